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
set-up (venv, packages)                     ``setup``    2 min
build all cells                             ``cells``    1 min
QA decks                                    ``decks``    3 min
extract and characterise, two corners       ``lib``      20 min
route and stream the block                  ``block``    2 min
``signoff run``, with faults                ``signoff``  10 min
pytest                                      ``test``     12 min
==========================================  ===========  ==================

The QA decks stage is not in the architecture's table. Its 3 minutes were taken from the sign-off stage, whose
limit went from 14 to 11 minutes, when the stage had taken 241 s of its 840 s. With the glitch benches the
pytest stage took 313 s on two cores, past its 5 minutes, so one more minute went from the sign-off stage (10
minutes, for the 283 s that it took in the same run) to pytest (6 minutes). The match deck's tests add two
extractions and two ngspice runs to pytest, so two more minutes went from the stage that extracts and
characterises (18 minutes, for the 663 s that it took in that run) to pytest (8 minutes). With the five cells of
the second release, a ``make budget`` run, while a CI run used the other six cores, gave 45 s for the set-up, 7 s for the build, 20 s for the route and
932 s for the characterisation, and pytest took 554 s, past its 8 minutes. The limits were then set to the
library as it stands. The set-up went to 2 minutes, the build to 1 and the route to 2, and these four minutes
went to pytest (12 minutes). The characterisation got back its 2 minutes (20 minutes). The limits still add up
to 50 minutes and keep the margin of 10.

A stage that has no make target yet is reported as not built, never as within its limit.

The signoff stage fails unless ``signoff run`` exits with 0 and its last line is ``SIGNOFF PASS`` or ``SIGNOFF
OPEN``. The pytest stage fails when pytest collects no tests (exit 5). The output of each stage is kept in
``build/TARGET.log`` as well (``build/signoff.log`` for the sign-off).

Figures
-------

The figures below were measured by ``make budget`` on a machine with 8 cores (``nproc`` of 8), with the stages
pinned to 2 of them (``nproc`` of 2 within the run), on the tree that added the charge-injection bench
``detff_charge`` (commit 9796cb2). A CI run of a clean clone used the other six cores at the same time. The
library held eleven cells, all characterised at tt and ss. The five QA decks ran on the library, and the benches
``cel2_truth``, ``detff_truth``, ``dicelat_truth``, ``detff_glitch2``, ``detff_glitch4``, ``detff_kit``,
``dicelat_kit``, ``detff_chain`` and ``detff_charge`` ran at tt and ss. The ten faults were planted, and the
block ``rowtest`` was placed, routed, streamed and judged by ``routed``. The stages took 1291 s together.

==========================================  =========  ==========
stage                                       time (s)   limit (s)
==========================================  =========  ==========
set-up                                      32         120
build all cells                             5          60
QA decks                                    45         180
extract and characterise                    444        1200
route and stream                            9          120
``signoff run``, with faults                420        600
pytest                                      336        720
==========================================  =========  ==========

All stages were within their limits, and ``make budget`` exited with 0. The sign-off ended in ``SIGNOFF OPEN``,
with spec open for the pending rows only. Its spec check took 289 s and its faults check 128 s, and the 609 pytest
cases passed. The sign-off stage is the closest to its limit, at 70% of it. The previous ``make budget`` run, on
the tree that added the study's benches (commit 0af9f32), took 319 s for the sign-off with 196 s for its spec
check, so ``detff_charge`` added about 100 s to the stage on two cores. Pinned to two cores (4 and 5, while
another job ran on cores 0 and 1), ``signoff sim signoff/esguard.toml detff_charge --corner tt,ss`` took 2 min
14 s with its extraction, 200 transients a corner. The three study benches took 71 s of wall time at both corners on two cores
(``taskset -c 0,1 signoff sim signoff/esguard.toml detff_kit dicelat_kit detff_chain --corner tt,ss -j 2``), of
which ``detff_kit`` alone took 38 s, ``dicelat_kit`` 21 s and ``detff_chain`` 9 s. pytest runs ``detff_kit`` at
tt once more in ``tests/test_study_figures.py`` and ``esguard charge`` on one node and state at ss in
``tests/test_charge.py``.

The same stages do not always take the same time here. The run before the study's benches, on the tree that added
the five cells of the second release, took 2059 s, with 953 s for the characterisation, 497 s for the sign-off and
463 s for pytest, on the same decks for the characterisation. With the same ngspice decks, the characterisation took
634 s in the run before the glitch benches, 607 s in a run made when only the rings and hardened decks had been
added, and 904 s in the run before any deck was added. That run's characterisation took 1790 s of ngspice time on
the two cores: ``detff_c_x1``'s setup, hold and pulse-width tables 562 s and its delay tables 408 s,
``dicelat_x1``'s delay tables 287 s and its constraint tables 170 s, ``cel2_x1``'s delay tables 152 s, and the
input-power and inverter tables the rest. The limits were set against the slower runs and are left as they are.
