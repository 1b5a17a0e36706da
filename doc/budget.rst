CI budget
=========

CI must end within 60 minutes on a machine with 2 cores, for the whole library at every corner it holds. The run
is split into stages, and each stage is one target of the Makefile. CI runs the stages in the order below and
prints the wall time of each on every run, followed by a summary table. The stages together run exactly what
``make all`` and ``make test`` run, and CI stops with an error if ``make all`` gains a target that no stage runs.

``make budget`` runs the same stages pinned to two cores (``taskset -c 0,1``). It makes a new venv of its own
under ``build/`` and turns the pip cache off, so the set-up stage is timed as in a fresh clone, and the venv in
use is left alone. It fails when a stage fails or is over its limit. The limits are those of the esguard
architecture, section Budgets, and leave 10 minutes of margin. They are held once, in the stage table of
``.ci/stages``, where adding a stage is a change of one line.

Limits
------

==========================================  ===========  ==================
stage                                       make target  limit on 2 cores
==========================================  ===========  ==================
set-up (venv, packages)                     ``setup``    3 min
build all cells                             ``cells``    3 min
QA decks                                    ``decks``    3 min
extract and characterise, two corners       ``lib``      18 min
route and stream the block                  ``block``    5 min
``signoff run``, with faults                ``signoff``  10 min
pytest                                      ``test``     8 min
==========================================  ===========  ==================

The QA decks stage is not in the architecture's table. Its 3 minutes were taken from the sign-off stage, whose
limit went from 14 to 11 minutes, when the stage had taken 241 s of its 840 s. With the glitch benches the
pytest stage took 313 s on two cores, past its 5 minutes, so one more minute went from the sign-off stage (10
minutes, for the 283 s that it took in the same run) to pytest (6 minutes). The match deck's tests add two
extractions and two ngspice runs to pytest, so two more minutes went from the stage that extracts and
characterises (18 minutes, for the 663 s that it took in that run) to pytest (8 minutes). The limits still add
up to 50 minutes and keep the margin of 10.

A stage that has no make target yet is reported as not built, never as within its limit.

The signoff stage fails unless ``signoff run`` exits with 0 and its last line is ``SIGNOFF PASS`` or ``SIGNOFF
OPEN``. The pytest stage fails when pytest collects no tests (exit 5). The output of each stage is kept in
``build/TARGET.log`` as well (``build/signoff.log`` for the sign-off).

Figures
-------

The figures below were measured by ``make budget`` on a machine with 8 cores (``nproc`` of 8), with the stages
pinned to 2 of them (``nproc`` of 2 within the run), on the tree that added the glitch benches. The library held
``inv_x1``, ``tap_x1``, ``fill_x1``, ``cel2_x1``, ``detff_c_x1`` and ``dicelat_x1``, all six characterised at
tt and ss (126 ngspice decks). The four QA decks ran on the library, and the benches ``cel2_truth``,
``detff_truth``, ``dicelat_truth``, ``detff_glitch2`` and ``detff_glitch4`` ran at tt and ss. The faults
``cel2_hold_lost``, ``clk_swap``, ``dicelat_q_from_x3``, ``falling_arc_dropped``, ``ring_open``,
``nwell_edge_moved``, ``dice_pair_close``, ``keeper_removed`` and ``pmos_held_on`` were planted, and the block
``rowtest`` (1002 instances) was placed, routed, streamed and judged by ``routed``. The stages took 1333 s
together.

==========================================  =========  ==========
stage                                       time (s)   limit (s)
==========================================  =========  ==========
set-up                                      31         180
build all cells                             2          180
QA decks                                    27         180
extract and characterise                    663        1200
route and stream                            14         300
``signoff run``, with faults                283        600
pytest                                      313        360
==========================================  =========  ==========

All stages were within their limits, and ``make budget`` exited with 0. The sign-off ended in ``SIGNOFF OPEN``,
with spec open only for ``detff_area``, and its faults check took 102 s for the nine faults. The 386 pytest cases
passed. The pytest stage is the closest to its limit, at 87% of it. In a run before the glitch benches, the
pytest stage took 254 s, so their test, which extracts two netlists and runs ngspice three times, took about
60 s of it. In an earlier pytest run pinned to two cores, before the pairs and static decks, the set-up of
``tests/test_drc.py``, which starts its KLayout and ``signoff`` cases together, took 126 s of the 238 s.

The same stages do not always take the same time here. With the same ngspice decks, the characterisation took
634 s in the run before the glitch benches, 607 s in a run made when only the rings and hardened decks had been
added, and 904 s in the run before any deck was added. That run's characterisation took 1790 s of ngspice time on the two cores: ``detff_c_x1``'s setup,
hold and pulse-width tables 562 s and its delay tables 408 s, ``dicelat_x1``'s delay tables 287 s and its
constraint tables 170 s, ``cel2_x1``'s delay tables 152 s, and the input-power and inverter tables the rest. An
earlier run of that release took 1164 s, before the flip-flop's delay and hold routes started from the settled
state and ``cel2_x1`` dropped its second route, and ``cel2_x1``'s unchanged delay decks took 332 s in one
``make budget`` run and 424 s in another, 40 minutes later.
