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
