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
``detff_hold_load``  ``detff_c_x1``  ``lost``, the captures that Q does not keep when D moves back at the Liberty's
                                     hold with Q loaded (``esguard holdload``)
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

The figures of ``cel2_truth`` and ``dicelat_truth`` below come from ``signoff run signoff/esguard.toml`` in the
``make budget`` run of this release, and those of ``detff_truth`` from ``signoff sim signoff/esguard.toml
detff_truth detff_glitch2 detff_glitch4 detff_kit detff_chain detff_charge dicelat_charge detff_hold_load --corner
tt,ss -j 3``, in nA. Every truth bench gave 0 mismatches at both corners.

=================  ======  ======
bench              tt      ss
=================  ======  ======
``cel2_truth``     42.0    50.7
``detff_truth``    51.0    78.1
``dicelat_truth``  0.64    4.25
=================  ======  ======

The planted fault ``pmos_held_on`` holds MPA4 of latch LA of ``detff_c_x1`` on, with its gate on VSS in the
schematic and the layout. While CLK is low, MPA3 and MPA4 then pull YA up, and in the held state with CLK low and
D and A high they fight MNA5 and MNA6, which hold YA low. The faults check of ``signoff run
signoff/esguard.toml`` catches it through ``detff_iddq``. On the faulted copy, ``signoff sim signoff/esguard.toml
detff_truth --corner tt,ss`` read 105,808 nA at tt and 60,316 nA at ss, from its samples after the falling clock
edges at 27 ns and 39 ns, while its walk gave no mismatch. The DRC, LVS and abutment of the faulted copy pass.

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
cell's D pin the slew (20 to 80%), measured over every edge of D in a copy of ``detff_glitch2`` run on the same
netlists, is 68 to 70 ps rising and 50 to 51 ps falling at tt and 103 to 106 ps and 81 to 83 ps at ss, so the width
is more than twice the slew. The greatest hold time of D in the Liberty files is 2.10 ns (``hold_falling`` at ss)
and the greatest setup time 1.30 ns (``setup_rising`` at tt), over both files, both clock edges and every entry of
the tables. The pulses therefore start 1.10 ns after the hold time, and D settles 3.42 ns (two pulses) or 1.42 ns
(four pulses) before the setup time of the next edge, so that no pulse is a data change that the cell may take at
either corner.

A transition is a crossing of half the supply. ``q_extra`` is the number of Q transitions in each phase less the
one that a data change at its opening edge expects, summed over the phases, so that a missed data change counts
too. ``a_most`` and ``b_most`` are the most transitions of A and of B within one phase, counted from D's first
crossing after the opening edge. Until then D stands still, through the hold time and its margin, so a crossing
of A or B before it is the update that the edge causes. ``q_bump_mv`` is the largest excursion of Q from its rail
between edges. ``e_clean_fj`` and ``e_pulses_fj`` are the energy drawn from each flip-flop's supply between 10 ns
and 90 ns, divided by the four clock periods. Each bench also checks its drive, one clock edge and the expected
number of D crossings at the pins in each phase, and prints an error instead of its figures when one is missing.

The figures below were printed by ``signoff sim signoff/esguard.toml detff_truth detff_glitch2 detff_glitch4
detff_kit detff_chain detff_charge dicelat_charge detff_hold_load --corner tt,ss -j 3`` on the netlists that it
extracted. The same run judged ``q_extra``, ``a_most``, ``b_most`` and ``q_bump_mv`` of both benches at both corners
against the rows of the specification, and every row was met.

=================  ======  =========  ========  ========  =========  ==========  ===========
bench              corner  q_extra    a_most    b_most    q_bump_mv  e_clean_fj  e_pulses_fj
=================  ======  =========  ========  ========  =========  ==========  ===========
``detff_glitch2``  tt      0          1         1         0.80       102.33      154.98
``detff_glitch2``  ss      0          1         1         1.02       82.43       124.92
``detff_glitch4``  tt      0          1         1         0.80       102.28      155.05
``detff_glitch4``  ss      0          1         1         1.02       82.37       125.00
=================  ======  =========  ========  ========  =========  ==========  ===========

Q moves by about 1 mV at most while the pulses pass, and never crosses half the supply. In a copy of
``detff_glitch2`` that writes its waveforms, run on the same netlists, Q moved most at the first pulse of the
phase, where A or B flips, in 15 of the 16 phases at tt and ss. The energy with pulses is the same for two and
four pulses, because each phase with pulses costs one flip of A or B and its return at the next edge, whatever
the number of pulses.

The counting was shown to fail. ``tests/test_glitch.py`` runs both benches at tt on
``tests/cases/glitch/transparent_latch.spice``, a latch under the flip-flop's pin names whose Q follows D while
CLK is high, with its storage node named a and a node that follows D named b. It printed ``q_extra`` = 20,
``a_most`` = 5 and ``b_most`` = 5 in ``detff_glitch2`` and 36, 9 and 9 in ``detff_glitch4``, and the test
asserts that ``q_extra`` is above 0 and ``a_most`` or ``b_most`` above 1.

The same test compares ``e_clean_fj`` of ``detff_glitch2`` at tt with the energy of the clean walk computed from
the typical Liberty. Between 10 ns and 90 ns five clock edges leave Q where it was, and their energy is CLK's
internal power. Three edges move Q (rising twice), and their energy is Q's internal power from CLK plus
C V\ :sup:`2` of the 4 fF load for each rise. D moves four times while Q holds, and its energy is D's internal
power. At a slew of 60 ps and a load of 4 fF the committed typical Liberty gives 108.4 fJ for each period,
against the bench's figure at tt in the table above, so the two agree within 6%.

Comparison benches
------------------

The library is measured beside the kit's own cells in the same ngspice run, so that each ratio of the
specification holds at its corner on the extracted netlists of both. ``signoff`` supplies the kit's cells to a
bench that instantiates them by name. Each cell has its own supply and its own ideal ramp sources of 0.0966 ns
from 20 to 80% on its clock and data pins, and 23.4 fF on Q, which is the operating point of ``detff_edges`` and
the Liberty's second slew and load. The energy of a cell is what its supply and its own clock and data sources
deliver, so a cell with a heavier input pin pays for it only through its own internal power (an ideal source
takes back on the falling edge what it gave the pin on the rising one).

``detff_kit`` feeds ``detff_c_x1`` and ``sg13g2_dfrbp_1`` (RESET_B high) the same 32-bit pattern of 16 changes, one
bit every 4 ns. The kit flip-flop is clocked at 4 ns and the DETFF at 8 ns, so both run at the same data rate, and
each DETFF edge case occurs four times. Clock-to-Q is the mean over the pattern's edges of each case. The energy per
bit is taken over 32 bits after four settling bits, once with the clean pattern, once with two 0.5 ns pulses on D
inside every bit and once with D held (the clock energy). The least D-to-Q is found by moving D towards the
capturing edge in trials of 40 ps and then of 5 ps near the first wrong capture, within one ngspice process
(43 trials at tt and 31 at ss). ``mismatches`` counts the bits that either cell gives wrongly in the clean and the
pulsed runs.

``dicelat_kit`` runs ``dicelat_x1`` beside ``sg13g2_dlhq_1``. A walk of 16 ns gives G to Q (D set before G
opens) and D to Q (G held open), rising and falling. A 16-bit pattern of 8 changes, one enable pulse every 4 ns,
then gives the energy per bit, clean, with D held and with two pulses on D while G is low, and ``mismatches``
counts every bit of six latches (a clean, a steady and a pulsed pair) that is wrong while G is low.

``detff_chain`` shifts a 24-bit pattern through two ``detff_c_x1`` whose clocks come from two ideal sources
120 ps apart, with D moving at both edges, and counts the bits that the second cell takes wrongly. It also prints
``skew_ps`` as built and ``hold_margin_ps``, the least time from the second cell's clock edge to the first cell's
Q change.

The figures of ``detff_kit`` and ``detff_chain`` below were printed by ``signoff sim signoff/esguard.toml
detff_truth detff_glitch2 detff_glitch4 detff_kit detff_chain detff_charge dicelat_charge detff_hold_load --corner
tt,ss -j 3``, on the netlists that it extracted. Delays are in ps and energies in fJ per bit.

=================================  ==========================  ============================
figure                             tt                          ss
=================================  ==========================  ============================
DETFF clock-to-Q rr, rf, fr, ff    545.4, 567.2, 529.3, 614.3  865.8, 894.4, 834.5, 964.1
kit flip-flop clock-to-Q r, f      257.7, 247.0                388.5, 380.7
``detff_kit.tcq_ratio``            2.384                       2.482
DETFF least D-to-Q rr, rf, fr, ff  631.2, 621.5, 546.9, 720.1  1005.7, 1004.5, 875.6, 1168.4
kit flip-flop least D-to-Q r, f    438.6, 415.2                696.9, 657.7
``detff_kit.dq_ratio``             1.642                       1.677
energy, DETFF and kit              66.88, 47.40                54.02, 38.48
``detff_kit.energy_ratio``         1.411                       1.404
clock energy, DETFF and kit        19.41, 22.89                15.65, 18.54
energy with pulses, DETFF and kit  95.35, 82.17                77.38, 66.46
``detff_kit.mismatches``           0                           0
``detff_chain.mismatches``         0                           0
``detff_chain.hold_margin_ps``     378.5                       665.5
=================================  ==========================  ============================

The figures of ``dicelat_kit`` below were printed by ``signoff sim signoff/esguard.toml detff_kit dicelat_kit
--corner tt,ss`` in ``make study`` at the revision that the Comparison page names, in the same units.

=================================  ==========================  ============================
figure                             tt                          ss
=================================  ==========================  ============================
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
=================================  ==========================  ============================

The DETFF misses ``detff_tcq`` (at most 1.25) and ``detff_dq`` (at most 1.5), which stand on the pending list until
its redraw, and meets ``detff_energy`` (at most 1.5) and ``detff_kit_pattern``. The DICE latch meets
``dicelat_tcq``, ``dicelat_dq`` and ``dicelat_kit_pattern``, and misses the stretch row ``dicelat_dq_goal``. Each
pulse on D switches the DICE latch's input inverters, so its energy with pulses is 2.7 times its clean energy,
against 1.4 times for the kit latch. Moving the second clock of ``detff_chain`` further in copies of the bench run
on the same netlists, the chain held 150 ps of skew at tt and failed at 165 ps, and held 250 ps at ss and failed at
350 ps. The tolerance at tt is therefore 30 to 45 ps above the row's 120 ps, which matters for the fast corner that
finding R19 of the design review names.

Two figures are compared with a second calculation in ``tests/test_study_figures.py``, on a run of ``detff_kit``
at tt. The clock-to-Q of ``detff_c_x1`` must lie within 5% of the project's Liberty at the same point and that of
``sg13g2_dfrbp_1`` within 15% of the kit's Liberty, which comes from the kit's own characterisation (10% apart on
the rising Q here). Because the DETFF's rr and rf lie only 4% apart, the test also requires the order of any two
cases of one cell that the Liberty puts more than 10 ps apart, so a swapped edge fails. The energy per bit of
``sg13g2_dfrbp_1`` is summed from the kit's Liberty over the bench's pattern: the internal energy of each clock
edge in its state, of Q and Q_N where they switch (Q at 23.4 fF, Q_N unloaded) and of D where it changes, and the
leakage. The kit's output internal energy grows by half of V\ :sup:`2` per pF on each edge, so it already holds the
load's energy. The sum is 60.1 fJ per bit against 47.4 fJ from the bench, within the test's 25%. Q_N's share of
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

``detff_c_x1`` is struck at its labelled nodes A, B, YA, YB, YQ, QF and Q in its eight held states (CLK, Q and D
each at either level), 208 transients a corner. ``dicelat_x1`` is struck at X1 to X4 alone and at every pair of them
together, in its four held states (G low, Q and D each at either level), 188 transients a corner. The figures below
were printed by ``signoff sim signoff/esguard.toml detff_truth detff_glitch2 detff_glitch4 detff_kit detff_chain
detff_charge dicelat_charge detff_hold_load --corner tt,ss -j 3``, in fC. The state is that of the least figure, at
both corners unless the table names one.

=======================  =====  =====  ==============================================
node                     tt     ss     state of the least
=======================  =====  =====  ==============================================
``detff_c_x1`` A         39.57  31.89  CLK high, Q high, D low
``detff_c_x1`` B         42.91  34.58  CLK low, Q high, D low
``detff_c_x1`` YA        23.07  18.59  CLK low, Q low, D high
``detff_c_x1`` YB        23.07  19.10  CLK high, Q low, D high
``detff_c_x1`` YQ        24.35  20.71  CLK low, Q low, D high
``detff_c_x1`` QF        34.58  27.12  CLK high at tt and low at ss, Q high, D low
``detff_c_x1`` Q         500    500    holds at 500 fC in every state
``dicelat_x1`` X1 to X4  500    500    holds at 500 fC in every state
``dicelat_x1`` X1+X2     7.63   6.49   G low, Q low, D low
``dicelat_x1`` X2+X3     7.84   6.67   G low, Q high, D low
``dicelat_x1`` X3+X4     9.47   7.84   G low, Q low, D low
``dicelat_x1`` X1+X4     9.73   8.05   G low, Q high, D low
``dicelat_x1`` X1+X3     15.81  12.74  G low, Q high, D low
``dicelat_x1`` X2+X4     17.61  14.19  G low, Q low, D low
=======================  =====  =====  ==============================================

``qcrit_fc`` of ``detff_c_x1`` lies at YA, the inner node of latch LA, with CLK low, Q low and D high. D then
differs from Q, latch LB has taken D and latch LA has not, so a strike that turns LA over makes A agree with B, and
the output stage passes the new value to Q. At tt YB gives the same figure in the mirrored state, with CLK high,
where latch LA has taken D and LB has not. The figure meets ``detff_qcrit`` (at least 16 fC) and misses its stretch
row (40 fC). Q drives no gate in the cell, so a strike on Q cannot turn the output stage over, and Q returns to the
level that YQ sets once the pulse has passed. The DICE latch holds a single strike of 500 fC at each of its storage
nodes X1 to X4, as its design intends. A strike that pulls the enable complement GB low while G is low fails: it
opens all four transmission gates and writes D into the latch, at a charge far below 500 fC. The latch falls to
6.49 fC at ss when two neighbouring nodes (X1 and X2) take the charge together. The neighbour pairs are weaker than
the pairs X1-X3 and X2-X4, whose nodes hold the same value, by about half.

To show that the labelled nodes carry the least figure, every net of the extracted ``detff_c_x1`` on a MOS drain or
source, but the supplies, CLK and D, was struck once in all eight states with ``esguard charge detff_c_x1 --sweep
-j 3`` on the netlists and headers of that ``signoff sim`` run, at tt and ss (566 and 557 transients). In this mode
a net that lies between the rails at the strike is driven away from the nearer rail. The figures are in fC.

=====================  ==============  ==============
net                    tt              ss
=====================  ==============  ==============
ya and ma              23.07, 23.07    18.59, 18.59
yb and mb              23.07, 23.07    19.10, 19.10
yq and mq              24.35, 25.01    20.71, 20.71
pa and pb              27.87, 27.87    21.28, 21.28
pq                     30.21           23.70
qf                     34.58           27.12
a and b                39.57, 42.91    31.89, 34.58
ck and ckb             40.66, 41.77    32.76, 33.66
wq1 and wq2            49.11, 47.80    59.32, 64.32
wa2 and wb2            49.11, 51.83    86.55, 96.41
wa1 and wb1            71.65, 75.62    60.94, 66.08
q and za1 to zq2       500             500
=====================  ==============  ==============

No unlabelled net lies below the labelled least. The stack nodes ma and mb tie with their C-elements' inner nodes
YA and YB, and mq ties with YQ at ss, because a conducting NMOS joins each to its inner node in the least state. At
tt the figure of mq is the charge at which YQ flipped, one step of the search above the figure of YQ.

Two checks compare the bench with a second calculation, in ``tests/test_charge.py``. One pulse of 100 fC into
1 pF moves the capacitor by 0.09998921 V, 0.011% from the charge over 1 pF. The other strikes YA with CLK low, Q low
and D high at ss and sets the bench's figure against C V/2, where C is YA's capacitance with its devices from an AC
run at the held state's operating point and V the supply, and requires the two to lie within a factor of three.
The keepers restore part of the charge while the 50 ps pulse lasts, which is why the critical charge lies above
C V/2. The same calculation, run on the netlists of that ``signoff sim`` run at each labelled node in the state of
its least figure, gives the capacitances (in fF) and factors below. Q holds 500 fC in every state and has no
factor.

====  ==============  =============  ==============  =============
node  C at tt         factor at tt   C at ss         factor at ss
====  ==============  =============  ==============  =============
A     13.32           4.95           13.11           4.50
B     15.99           4.47           15.75           4.06
YA    12.40           3.10           12.65           2.72
YB    12.25           3.14           12.50           2.83
YQ    15.19           2.67           15.38           2.49
QF    8.47            6.80           8.38            5.99
====  ==============  =============  ==============  =============

The test holds the factor at YA at ss alone, where the row's figure lies. A, B and QF, whose driving inverters
restore more of the charge, lie furthest above C V/2. The extracted wiring capacitance of YA alone is 4.05 fF,
which holds 2.19 fC at half the supply at ss, 8.5 times under the bench's figure there, so the wiring alone is too
small to serve.

Hold under load
---------------

``detff_hold_load`` is a bench command (``esguard holdload CELL``), which ``signoff`` runs once for each corner on
its own extraction. ``spec/hold_load.yaml`` names the loads on Q, the slew, the thresholds of the slew and the
timing. Each case loads Q with 108 or 300 fF, the fifth and the last of the seven loads of the Liberty's delay
tables, the latter its ``max_capacitance`` of Q, and drives CLK and D with linear ramps of 0.0966 ns from 20 to 80%. From
power-up, the case clocks the complement of the value to capture through a full clock cycle whose levels last 6 ns,
sets D to the value to capture 3 ns before the measured edge, and moves D back by the hold after that edge, with a
largest time step of 20 ps. The hold is that of the committed Liberty of the corner, from its ``hold_rising`` or
``hold_falling`` table of D to CLK, the ``rise_constraint`` where D rises back and the ``fall_constraint`` where it
falls back, at 0.0966 ns on both axes and linear between the table's points. The command refuses a Liberty whose
time unit is not 1 ns, whose slews are not taken between 20 and 80%, or whose nominal voltage is not the corner's
supply. Q is read 8 ns after the edge, and a capture counts as lost when Q is not then within 10% of the supply of
the captured value. A case whose Q is not at the complement before the edge tests no capture, and the command exits
with an error. Both loads, both clock edges and both directions of D make eight cases a corner, which run in
parallel with one ngspice thread each. ``lost`` counts the lost captures, and the row ``detff_hold_load`` allows
none.

The figures below were printed by ``signoff sim signoff/esguard.toml detff_truth detff_glitch2 detff_glitch4
detff_kit detff_chain detff_charge dicelat_charge detff_hold_load --corner tt,ss -j 3``, which read the holds from
the typical Liberty at tt and from the slow Liberty at ss. The holds are in ps and apply to both loads.

===========  ============  ======  ======
clock edge   D moves back  tt      ss
===========  ============  ======  ======
rising       rising        341.3   505.1
rising       falling       310.8   465.7
falling      rising        392.0   581.8
falling      falling       285.6   428.1
``lost``                   0       0
===========  ============  ======  ======

Every case kept its capture at both loads, and Q ended each case at the rail of the captured value, so the row is
met at both corners.

``tests/test_holdload.py`` compares the hold that the command reads from the typical Liberty for two of the four
tables with a hand calculation of the interpolation between the table's entries, and checks that the Liberty's
nominal voltage is read. For each clock edge and direction of D it reads the deck's sources and checks that D's last
crossing of half the supply comes the hold after the clock's last, that D crosses 3 ns before the measured edge,
that every ramp takes 0.0966 ns from 20 to 80%, and that Q carries the load. On the schematic of ``detff_c_x1`` with
1 fF on Q at tt, a hold of 2 ns loses none of the four captures and a hold of 0 loses all four, and a netlist whose
Q is tied low, so that Q never stands high before a capture of a low level, stops the command. The command is shown
to refuse a missing or garbled Liberty, a Liberty without the hold table, an unknown corner, a hold that moves D
back before it is set, a garbled spec, and a spec with an unknown or missing key, a load in fF, a slew given as text
or a setup past the half period.
