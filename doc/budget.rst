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
extract and characterise, two corners       ``lib``      20 min
route and stream the block                  ``block``    5 min
``signoff run``, with faults                ``signoff``  14 min
pytest                                      ``test``     5 min
==========================================  ===========  ==================

A stage that has no make target yet is reported as not built, never as within its limit.

The signoff stage fails unless ``signoff run`` exits with 0 and its last line is ``SIGNOFF PASS`` or ``SIGNOFF
OPEN``. The pytest stage fails when pytest collects no tests (exit 5). The output of each stage is kept in
``build/TARGET.log`` as well (``build/signoff.log`` for the sign-off).

Figures
-------

The figures below were measured by ``make budget`` on a machine with 8 cores (``nproc`` of 8), with the stages
pinned to 2 of them (``nproc`` of 2 within the run). The library held ``inv_x1``, ``tap_x1``, ``fill_x1``,
``cel2_x1``, ``detff_c_x1`` and ``dicelat_x1``. ``inv_x1``, ``cel2_x1``, ``tap_x1`` and ``fill_x1`` were
characterised at tt and ss (24 ngspice decks with 1092 transients), the benches ``cel2_truth``, ``detff_truth``
and ``dicelat_truth`` ran at tt and ss, the faults ``cel2_hold_lost``, ``clk_swap`` and ``dicelat_q_from_x3``
were planted, and the block ``rowtest`` (1002 instances) was placed, routed, streamed and judged by ``routed``.
The stages took 686 s together.

==========================================  =========  ==========
stage                                       time (s)   limit (s)
==========================================  =========  ==========
set-up                                      46         180
build all cells                             4          180
extract and characterise                    339        1200
route and stream                            23         300
``signoff run``, with faults                203        840
pytest                                      71         300
==========================================  =========  ==========

All stages were within their limits, and ``make budget`` exited with 0. The characterisation time is mostly
``cel2_x1``'s eight delay tables, each of 98 transients, which took 68 to 81 s each on one core. The sign-off
ended in ``SIGNOFF OPEN``, with liberty and arcs open for ``detff_c_x1`` and ``dicelat_x1`` only, and spec open
for the glitch benches and ``detff_area``. The 149 pytest cases passed.
