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
pinned to 2 of them (``nproc`` of 2 within the run), on the tree whose output stage of ``detff_c_x1`` has the inner
node QF and whose bench ``detff_hold_load`` loads Q (commit 8925c32). No other job ran on the machine. The library
held eleven cells, all characterised at tt and ss. The five QA decks ran on the library, and the benches
``cel2_truth``, ``detff_truth``, ``dicelat_truth``, ``detff_glitch2``, ``detff_glitch4``, ``detff_kit``,
``dicelat_kit``, ``detff_chain``, ``detff_charge`` and ``detff_hold_load`` ran at tt and ss. The ten faults were
planted, and the block ``rowtest`` was placed, routed, streamed and judged by ``routed``. The stages took 1527 s
together.

==========================================  =========  ==========
stage                                       time (s)   limit (s)
==========================================  =========  ==========
set-up                                      24         120
build all cells                             3          60
QA decks                                    43         180
extract and characterise                    484        1200
route and stream                            12         120
``signoff run``, with faults                514        600
pytest                                      447        720
==========================================  =========  ==========

All stages were within their limits, and ``make budget`` exited with 0. The sign-off ended in ``SIGNOFF OPEN``,
with spec open for the pending rows only. Its spec check took 371 s and its faults check 141 s, and the 631 pytest
cases passed. The sign-off stage is the closest to its limit, at 86% of it. In that run ``detff_charge`` took
about 160 s at each corner and ``detff_hold_load`` about 10 s, the two corners running side by side.

Two earlier runs of the same stages on this machine, on the trees that added the bench and the inner node QF
(commits 7889cb9 and f9bfc32), gave 650 s and 582 s for the sign-off and 638 s and 661 s for pytest. The first run
failed ``make budget``, with the sign-off stage over its limit, while its characterisation took 655 s, 33% more
than the run on commit 397aca1 below in the tables of the cells that had not changed. The pytest time of both runs
came from ``holdload.py``, which then imported the Liberty parser, and with it sympy, at every start of the
command line. That import now waits until a Liberty
file is read, and ``tests/test_modules.py`` checks that the command line starts without it. The tree before
either change (commit 397aca1), run with ``bash .ci/stages budget`` on cores 2 and 3 while the run on f9bfc32 used
cores 0 and 1, gave 477 s for the characterisation, 588 s for the sign-off and 426 s for pytest.

The same stages do not always take the same time here. The run before the study's benches, on the tree that added
the five cells of the second release, took 2059 s, with 953 s for the characterisation, 497 s for the sign-off and
463 s for pytest, on the same decks for the characterisation. With the same ngspice decks, the characterisation took
634 s in the run before the glitch benches, 607 s in a run made when only the rings and hardened decks had been
added, and 904 s in the run before any deck was added. That run's characterisation took 1790 s of ngspice time on
the two cores: ``detff_c_x1``'s setup, hold and pulse-width tables 562 s and its delay tables 408 s,
``dicelat_x1``'s delay tables 287 s and its constraint tables 170 s, ``cel2_x1``'s delay tables 152 s, and the
input-power and inverter tables the rest. The limits were set against the slower runs and are left as they are.
