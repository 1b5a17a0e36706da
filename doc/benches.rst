Benches
=======

The benches are plain ngspice decks in ``benches/``. ``signoff run signoff/esguard.toml`` runs each of them on the
extracted netlists at tt and ss, and its spec check judges the figures that they print against the rows of the
specification. ``signoff sim signoff/esguard.toml BENCH --corner tt`` prints every figure of one bench.

===================  ==============  ===============================================================================
bench                cell            prints
===================  ==============  ===============================================================================
``cel2_truth``       ``cel2_x1``     ``mismatches`` of the truth table, ``iddq_max_na``
``detff_truth``      ``detff_c_x1``  ``mismatches`` of the state table, ``iddq_max_na``
``dicelat_truth``    ``dicelat_x1``  ``mismatches`` of the latch's walk, ``iddq_max_na``
``detff_glitch2``    ``detff_c_x1``  ``q_extra``, ``a_most``, ``b_most``, ``q_bump_mv``, ``e_clean_fj``,
                                     ``e_pulses_fj``, with two pulses on D in every clock phase
``detff_glitch4``    ``detff_c_x1``  the same with four pulses
``detff_edges``      ``detff_c_x1``  ``tcq_rr_ps``, ``tcq_rf_ps``, ``tcq_fr_ps``, ``tcq_ff_ps``, clock-to-Q by clock
                                     edge and Q edge, the independent run of ``esguard match``
``detff_kit``        ``detff_c_x1``  clock-to-Q, least D-to-Q and energy beside ``sg13g2_dfrbp_1``, with
                                     ``tcq_ratio``, ``dq_ratio``, ``energy_ratio`` and ``mismatches``
``dicelat_kit``      ``dicelat_x1``  G to Q, D to Q and energy beside ``sg13g2_dlhq_1``, with ``tcq_ratio``,
                                     ``dq_ratio`` and ``mismatches``
``detff_chain``      ``detff_c_x1``  ``mismatches`` of a shift chain of two cells with the second clock 120 ps late
``detff_charge``     ``detff_c_x1``  ``qcrit_fc``, the least charge that flips Q from a storage node, and one figure
                                     for each node (``esguard charge``)
``dicelat_charge``   ``dicelat_x1``  the same for single nodes and for pairs of X1 to X4 (``qcrit_groups_fc``), with
                                     no row yet
===================  ==============  ===============================================================================

The walks of the truth benches are described with their cells on the Cells page. No row of the specification
reads ``detff_edges``, so ``signoff run`` does not run it. ``esguard match`` runs it through ``signoff sim`` at
each corner, and the QA decks page gives its figures.

Held-state current
------------------

A device held on against its keeper draws about 100 uA in the states where the two fight, and the truth walk
can pass all the same, because the stronger side still wins. Each truth bench therefore prints
``iddq_max_na``, the largest current through its VDD source at its sample points, in nA. The samples lie where
no input and no output moves (1.5 ns after each edge in ``detff_truth`` and ``dicelat_truth``, and 2.5 ns into
each row in ``cel2_truth``), so the load and the input sources draw nothing from VDD there. The middle nodes of
series pairs that an edge leaves floating still drain for tens of nanoseconds, so the reading lies above the
cell's leakage. It is an upper bound, and more than ten times under the limit of 1000 nA. A sample that cannot
be read stays at -1 and fails the row.

The figures below come from ``signoff run signoff/esguard.toml`` in the ``make budget`` run of this release, in
nA. Every truth bench still gave 0 mismatches at both corners.

=================  ======  ======
bench              tt      ss
=================  ======  ======
``cel2_truth``     42.0    50.7
``detff_truth``    50.9    77.6
``dicelat_truth``  0.64    4.25
=================  ======  ======

The planted fault ``pmos_held_on`` holds MPA4 of latch LA of ``detff_c_x1`` on, with its gate on VSS in the
schematic and the layout. While CLK is low, MPA3 and MPA4 then pull YA up, and in the held state with CLK low and
D and A high they fight MNA5 and MNA6, which hold YA low. The faults check catches it through ``detff_iddq``. In the same run, ``detff_truth`` read 105,809 nA at tt and
60,316 nA at ss on the faulted copy, from its samples after the falling clock edges at 27 ns and 39 ns, while
its walk gave no mismatch. The DRC, LVS and abutment of the faulted copy pass.

Glitch benches
--------------

The anti-interference claim of Anti-Interference Low-Power Double-Edge Triggered Flip-Flop Based on C-Elements
(Section 3 and its glitch figure) is that pulses on D between clock edges never reach Q, and move A or B at most
once a phase. ``detff_glitch2`` and ``detff_glitch4`` put two and four such pulses into every clock phase.

D and CLK reach the cell through ``inv_x1`` cells of the library, and Q carries 4 fF. A second flip-flop with
its own supply takes the same clock and the same data changes without the pulses, as the clean reference for the
energy. The inverters sit on a supply of their own, so the energy figures hold the flip-flops alone. Two clock
edges with D low set A, B and Q, and then eight phases of 10 ns open with edges from 10 ns to 80 ns.

=====  =====  ===  =========  ======================
phase  CLK    D    pulses     data change at its end
=====  =====  ===  =========  ======================
0      high   0    positive   none
1      low    0    positive   none
2      high   0    positive   to 1
3      low    1    negative   none
4      high   1    negative   to 0
5      low    0    positive   to 1
6      high   1    negative   none
7      low    1    negative   to 0
=====  =====  ===  =========  ======================

The pulses are 0.5 ns wide at half the supply and 1 ns apart, and the first starts 3.2 ns after the edge. At the
cell's D pin the slew (20 to 80%) is 66 ps rising and 49 ps falling at tt and 101 ps and 80 ps at ss, so the
width is more than twice the slew. The greatest hold time of D in the Liberty files is 2.09 ns (``hold_falling``
at ss) and the greatest setup time 1.29 ns (``setup_rising`` at tt), over both files, both clock edges and every
entry of the tables. The pulses therefore start 1.11 ns after the hold time, and D settles 3.43 ns (two pulses)
or 1.43 ns (four pulses) before the setup time of the next edge, so that no pulse is a data change that the cell
may take at either corner.

A transition is a crossing of half the supply. ``q_extra`` is the number of Q transitions in each phase less the
one that a data change at its opening edge expects, summed over the phases, so that a missed data change counts
too. ``a_most`` and ``b_most`` are the most transitions of A and of B within one phase, counted from D's first
crossing after the opening edge. Until then D stands still, through the hold time and its margin, so a crossing
of A or B before it is the update that the edge causes. ``q_bump_mv`` is the largest excursion of Q from its rail
between edges. ``e_clean_fj`` and ``e_pulses_fj`` are the energy drawn from each flip-flop's supply between 10 ns
and 90 ns, divided by the four clock periods. Each bench also checks its drive, one clock edge and the expected
number of D crossings at the pins in each phase, and prints an error instead of its figures when one is missing.

The figures below were printed by ``signoff sim signoff/esguard.toml BENCH --corner CORNER`` on the
netlists that the same ``make budget`` run extracted. The spec check of that run judged ``q_extra``, ``a_most``
and ``b_most`` of both benches at both corners, and every row was met.

=================  ======  =========  ========  ========  =========  ==========  ===========
bench              corner  q_extra    a_most    b_most    q_bump_mv  e_clean_fj  e_pulses_fj
=================  ======  =========  ========  ========  =========  ==========  ===========
``detff_glitch2``  tt      0          1         1         8.35       98.25       150.77
``detff_glitch2``  ss      0          1         1         7.03       79.16       121.54
``detff_glitch4``  tt      0          1         1         8.35       98.21       150.84
``detff_glitch4``  ss      0          1         1         7.03       79.10       121.62
=================  ======  =========  ========  ========  =========  ==========  ===========

Q moves by 5 to 8 mV at the first pulse of a phase, where A or B flips, and never crosses half the supply. The
energy with pulses is the same for two and four pulses, because each phase with pulses costs one flip of A or B
and its return at the next edge, whatever the number of pulses.

The counting was shown to fail. ``tests/test_glitch.py`` runs both benches at tt on
``tests/cases/glitch/transparent_latch.spice``, a latch under the flip-flop's pin names whose Q follows D while
CLK is high, with its storage node named a and a node that follows D named b. It printed ``q_extra`` = 20,
``a_most`` = 5 and ``b_most`` = 5 in ``detff_glitch2`` and 36, 9 and 9 in ``detff_glitch4``, and the test
asserts that ``q_extra`` is above 0 and ``a_most`` or ``b_most`` above 1.

The same test compares ``e_clean_fj`` of ``detff_glitch2`` at tt with the energy of the clean walk computed from
the typical Liberty. Between 10 ns and 90 ns five clock edges leave Q where it was, and their energy is CLK's
internal power. Three edges move Q (rising twice), and their energy is Q's internal power from CLK plus
C V\ :sup:`2` of the 4 fF load for each rise. D moves four times while Q holds, and its energy is D's internal
power. At a slew of 60 ps and a load of 4 fF this gives 103.6 fJ for each period, against 98.25 fJ from the
bench, so the two agree within 6%.

Comparison benches
------------------

The library is measured beside the kit's own cells in the same ngspice run, so that each ratio of the
specification holds at its corner on the extracted netlists of both. ``signoff`` supplies the kit's cells to a
bench that instantiates them by name. Each cell has its own supply and its own ideal ramp sources of 0.0966 ns
from 20 to 80% on its clock and data pins, and 23.4 fF on Q, which is the operating point of ``detff_edges`` and
the Liberty's second slew and load. The energy of a cell is what its supply and its own clock and data sources
deliver, so a cell with a heavier input pin pays for it only through its own internal power (an ideal source
takes back on the falling edge what it gave the pin on the rising one).

``detff_kit`` feeds ``detff_c_x1`` and ``sg13g2_dfrbp_1`` (RESET_B high) the same 32-bit pattern of 16 changes,
one bit every 4 ns. The kit flip-flop is clocked at 4 ns and the DETFF at 8 ns, so both run at the same data
rate, and each DETFF edge case occurs four times. Clock-to-Q is the mean over the pattern's edges of each case.
The energy per bit is taken over 32 bits after four settling bits, once with the clean pattern, once with two
0.5 ns pulses on D inside every bit and once with D held (the clock energy). The least D-to-Q is found by moving D
towards the capturing edge in trials of 40 ps and then of 5 ps near the first wrong capture, within one ngspice
process (36 to 42 trials a corner). ``mismatches`` counts the bits that either cell gives wrongly in the clean and
the pulsed runs.

``dicelat_kit`` runs ``dicelat_x1`` beside ``sg13g2_dlhq_1``. A walk of 16 ns gives G to Q (D set before G
opens) and D to Q (G held open), rising and falling. A 16-bit pattern of 8 changes, one enable pulse every 4 ns,
then gives the energy per bit, clean, with D held and with two pulses on D while G is low, and ``mismatches``
counts every bit of six latches (a clean, a steady and a pulsed pair) that is wrong while G is low.

``detff_chain`` shifts a 24-bit pattern through two ``detff_c_x1`` whose clocks come from two ideal sources
120 ps apart, with D moving at both edges, and counts the bits that the second cell takes wrongly. It also prints
``skew_ps`` as built and ``hold_margin_ps``, the least time from the second cell's clock edge to the first cell's
Q change.

The figures below were printed by ``signoff sim signoff/esguard.toml detff_kit dicelat_kit detff_chain --corner
tt,ss`` at the revision that the Comparison page names. Delays are in ps and energies in fJ per bit.

=================================  ==========================  ============================
figure                             tt                          ss
=================================  ==========================  ============================
DETFF clock-to-Q rr, rf, fr, ff    544.8, 555.2, 527.7, 599.5  862.0, 873.9, 829.2, 944.8
kit flip-flop clock-to-Q r, f      258.0, 246.3                388.4, 380.5
``detff_kit.tcq_ratio``            2.323                       2.433
DETFF least D-to-Q rr, rf, fr, ff  629.9, 610.0, 547.6, 708.7  1002.3, 989.3, 875.1, 1115.7
kit flip-flop least D-to-Q r, f    438.6, 415.1                697.2, 657.6
``detff_kit.dq_ratio``             1.616                       1.600
energy, DETFF and kit              64.57, 47.49                52.17, 38.49
``detff_kit.energy_ratio``         1.360                       1.355
clock energy, DETFF and kit        18.93, 22.83                15.28, 18.54
energy with pulses, DETFF and kit  92.96, 82.10                75.42, 66.48
``detff_kit.mismatches``           0                           0
DICE latch G to Q r, f             223.2, 236.9                334.0, 359.5
kit latch G to Q r, f              257.7, 262.0                391.4, 402.7
``dicelat_kit.tcq_ratio``          0.904                       0.893
DICE latch D to Q r, f             293.6, 312.4                453.5, 482.4
kit latch D to Q r, f              271.6, 239.6                413.0, 368.1
``dicelat_kit.dq_ratio``           1.150                       1.168
energy, DICE and kit latch         55.08, 37.88                44.09, 30.85
clock energy, DICE and kit latch   15.40, 19.84                12.65, 16.19
energy with pulses, DICE and kit   146.72, 52.65               120.06, 42.94
``dicelat_kit.mismatches``         0                           0
``detff_chain.mismatches``         0                           0
``detff_chain.hold_margin_ps``     376.3                       659.6
=================================  ==========================  ============================

The DETFF as first drawn misses ``detff_tcq`` (at most 1.25) and ``detff_dq`` (at most 1.5), which stand on the
pending list until its redraw, and meets ``detff_energy`` and ``detff_kit_pattern``. The DICE latch meets
``dicelat_tcq``, ``dicelat_dq`` and ``dicelat_kit_pattern``, and misses the stretch row ``dicelat_dq_goal``. Each
pulse on D switches the DICE latch's input inverters, so its energy with pulses is 2.7 times its clean energy,
against 1.4 times for the kit latch. Moving the second clock of ``detff_chain`` further in a copy of the bench, the
chain still held 150 ps of skew at tt and failed at 165 ps, and held 250 ps at ss and failed at 350 ps. The
tolerance at tt is therefore 30 to 45 ps above the row's 120 ps, which matters for the fast corner that finding
R19 of the design review names.

Two figures are compared with a second calculation in ``tests/test_study_figures.py``, on a run of ``detff_kit``
at tt. The clock-to-Q of ``detff_c_x1`` must lie within 5% of the project's Liberty at the same point and that of
``sg13g2_dfrbp_1`` within 15% of the kit's Liberty, which comes from the kit's own characterisation (10% apart on
the rising Q here). Because the DETFF's rr and rf lie only 2% apart, the test also requires the order of any two
cases of one cell that the Liberty puts more than 10 ps apart, so a swapped edge fails. The energy per bit of
``sg13g2_dfrbp_1`` is summed from the kit's Liberty over the bench's pattern: the internal energy of each clock
edge in its state, of Q and Q_N where they switch (Q at 23.4 fF, Q_N unloaded) and of D where it changes, and the
leakage. The kit's output internal energy grows by half of V\ :sup:`2` per pF on each edge, so it already holds the
load's energy. The sum is 60.1 fJ per bit against 47.5 fJ from the bench, within the test's 25%. Q_N's share of
the sum is 15.0 fJ. Leaving it out gives 45.1 fJ, within 5% of the bench, which suggests that the kit's Liberty
books the energy of a clock event on both outputs. A factor of two in either figure fails the test.

Charge injection
----------------

``detff_charge`` and ``dicelat_charge`` are bench commands (``esguard charge CELL``), which ``signoff`` runs once
for each corner on its own extraction. ``spec/charge.yaml`` names each cell's storage nodes and node groups, the
walks that write its held states, the strike, the charge range and the timing, so that another storage cell
needs only an entry there. For each node (or group) and each held state, the command writes the state from
power-up with a proper clock edge, and then injects a double-exponential current (5 ps rise, 50 ps fall) from the
node towards the rail that it is not at, 1 ns into the held state, with the same charge into every node of a
group. Q is read 2 ns after the strike and again 50 ps before the held state's 5 ns end, and the charge flips the
cell when Q is wrong at both reads. The search first tries 500 fC and stops there when Q holds. Otherwise it
tries 0.5 fC and then bisects on a log scale with 8 halvings, which leaves a bracket of 2.7%. Each printed figure
is the largest charge that Q was seen to survive, so it never lies above the critical charge. A case that holds at
500 fC prints 500, and a case that flips even at 0.5 fC prints 0, which fails any row. The walk is run alone
first for every state, and a walk that leaves Q at the wrong level, never moves Q before the final edge, or leaves
a struck node between the rails exits with an error, as does a node that the netlist lacks or a figure that ngspice
does not print. The nodes and states run in parallel, one ngspice thread each, on the cores that the process may
use.

``detff_c_x1`` is struck at its labelled nodes A, B, YA, YB, YQ and Q in its eight held states (CLK, Q and D each
at either level), 200 transients a corner. ``dicelat_x1`` is struck at X1 to X4 alone and at every pair of them
together, in its four held states (G low, Q and D each at either level), 188 transients a corner. The figures below
were printed by ``signoff sim signoff/esguard.toml detff_charge dicelat_charge --corner tt,ss`` on the tree that
added the bench, in fC. The state is that of the least figure at both corners.

=======================  =====  =====  ==============================
node                     tt     ss     state of the least
=======================  =====  =====  ==============================
``detff_c_x1`` A         39.57  31.89  CLK high, Q high, D low
``detff_c_x1`` B         41.77  34.58  CLK low, Q high, D low
``detff_c_x1`` YA        23.07  18.59  CLK low, Q low, D high
``detff_c_x1`` YB        23.70  19.10  CLK high, Q low, D high
``detff_c_x1`` YQ        21.86  17.61  CLK low, Q low, D high
``detff_c_x1`` Q         34.58  27.12  CLK low, Q high, D low
``dicelat_x1`` X1 to X4  500    500    holds at 500 fC in every state
``dicelat_x1`` X1+X2     7.63   6.49   G low, Q low, D low
``dicelat_x1`` X2+X3     7.84   6.67   G low, Q high, D low
``dicelat_x1`` X3+X4     9.47   7.84   G low, Q low, D low
``dicelat_x1`` X1+X4     9.73   8.05   G low, Q high, D low
``dicelat_x1`` X1+X3     15.81  12.74  G low, Q high, D low
``dicelat_x1`` X2+X4     17.61  14.19  G low, Q low, D low
=======================  =====  =====  ==============================

``qcrit_fc`` of ``detff_c_x1`` is 21.86 fC at tt and 17.61 fC at ss, at YQ, the output stage's inner node, with
CLK low, Q low and D high. D then differs from Q, latch LB has taken D and latch LA has not, so a strike that
turns the output stage's C-element over flips Q at once. It meets ``detff_qcrit`` (at least 16 fC) and misses its
stretch row (40 fC). YA in the same state gives 23.07 and 18.59 fC, in line with the earlier probe's 23.3 and
19.1 fC there, which did not strike YQ. The DICE latch holds a single strike of 500 fC at each of its storage
nodes X1 to X4, as its design intends. A strike that pulls the enable complement GB low while G is low fails: it
opens all four transmission gates and writes D into the latch, at a charge far below 500 fC. The latch falls to
6.49 fC at ss when two neighbouring nodes (X1 and X2) take the charge together. The
neighbour pairs are weaker than the pairs X1-X3 and X2-X4, whose nodes hold the same value, by about half.

To show that the labelled nodes carry the least figure, every net of the extracted ``detff_c_x1`` on a MOS drain or
source, but the supplies, CLK and D, was struck once in all eight states with ``esguard charge detff_c_x1 --sweep``
on the netlists and headers of that ``signoff sim`` run, at tt and ss (558 and 549 transients). In this mode a net
that lies between the rails at the strike is driven away from the nearer rail. The figures are in fC.

=====================  ==============  ==============
net                    tt              ss
=====================  ==============  ==============
yq and mq              21.86, 21.86    17.61, 17.61
ya and ma              23.07, 23.07    18.59, 18.59
yb and mb              23.70, 23.07    19.10, 19.10
pq                     26.40           20.71
pa and pb              27.87, 27.87    21.28, 21.86
q                      34.58           27.12
a and b                39.57, 41.77    31.89, 34.58
ck and ckb             40.66, 41.77    32.76, 33.66
wq1 and wq2            44.08, 44.08    51.83, 54.71
wa2 and wb2            49.11, 50.45    86.55, 96.41
wa1 and wb1            71.65, 73.61    60.94, 64.32
za1 to zq2             500             500
=====================  ==============  ==============

No unlabelled net lies below the labelled least. Each stack node ma, mb and mq ties with its C-element's inner
node, to which a conducting NMOS joins it in the least state.

Two checks compare the bench with a second calculation, in ``tests/test_charge.py``. One pulse of 100 fC into
1 pF moves the capacitor by 0.09998921 V, 0.011% from the charge over 1 pF. At YQ with CLK low, Q low and D high
at ss, where the row's figure lies, an AC run at the held state's operating point gives YQ 12.55 fF with its
devices, so half the supply (0.54 V) holds 6.78 fC, and the bench's 17.61 fC is 2.60 times that, within the
test's factor of three. The keepers restore part of the charge while the 50 ps pulse lasts, which is why the
critical charge lies above C V/2. The same calculation gives 2.96 at YQ at tt and 3.10 at YA at tt, and 4.2 to 6.8
at A, B and Q, whose driving inverters restore more of the charge. The test holds the factor at YQ at ss alone.
The extracted wiring capacitance of YQ alone is 3.96 fF, too small by about nine times to serve.

