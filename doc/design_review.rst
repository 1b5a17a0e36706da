Design review
=============

The plan of esguard has had five design reviews, and every finding of a review was shown with a failing case. The
design review of the first plan raised nine findings (R1 to R9), the second review raised two cases against the
pairs and static decks, and the third, fourth and fifth reviews raised R10 to R12, R13 to R17 and R18 to R22. For
every finding, the tables give its failing case, its severity, its fix and the test or run that covers it. The
status column names that test or run and says whether it exists now.

First plan
----------

The first review read the plan against the requirements before any cell was drawn, and the plan was fixed for
each of its nine findings.

.. list-table::
   :header-rows: 1
   :widths: 5 22 8 22 25 18

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - R1
     - pSD over the NMOS half turns every NMOS into a p+ device.
     - high
     - pSD is drawn over the PMOS half and the p+ ring only, with pSD.i, pSD.j and pSD.d1 kept by the written
       edges of the :doc:`template`.
     - LVS of ``inv_x1``, ``tap_x1``, ``fill_x1`` and ``cel2_x1`` in ``signoff run signoff/esguard.toml``, and
       the case in ``tests/test_drc.py`` that draws pSD over the NFET of ``inv_x1`` (reported by
       ``ESG.psd.edge``)
     - ``signoff run`` and ``tests/test_drc.py`` exist.
   * - R2
     - Placement gaps of one or two sites break NW.b, pSD.b and Act.b, and no fill cell is in the first
       release.
     - high
     - ``fill_x1`` joins the first release as one merged stripe column, and the block runs
       ``filler_placement`` below full density.
     - the ``routed`` check on ``rowtest`` (see :doc:`block`), whose row 6 holds a gap of one site and one of
       two sites that ``fill_x1`` closes, and the same block with its fill removed through the same check
     - ``routed`` in ``signoff run`` exists. The run without fill was made once with a scratch configuration
       and is not part of CI.
   * - R3
     - The CI stages add up to the whole 60 minutes on two cores, with no set-up and no margin.
     - high
     - One ngspice process per table, bisection inside the deck, 3 by 3 constraint tables, a run count per
       cell, 10 minutes of margin, and ``make budget`` pinned to two cores.
     - the stage times that ``.ci/run`` prints on every run, and ``make budget`` (see :doc:`budget`)
     - ``.ci/run`` and ``make budget`` exist.
   * - R4
     - With the keeper of LA removed, node A is on no loop, so ``static`` drops it and exits 0.
     - high
     - Every internal net that drives a gate is a candidate, the middle nodes of series stacks drop out, and a
       sequential cell with no candidate exits 2.
     - ``keeper_removed`` in the faults check of ``signoff run`` (exit 1, naming YA and a state in which it
       floats), and ``tests/test_static.py`` with the library's schematics (exit 0), a latch whose feedback is
       gone (exit 1) and a cross-coupled pair that stores state with no candidate (exit 2)
     - The faults check and ``tests/test_static.py`` exist.
   * - R5
     - ``signoff`` does not read a ``clocked_on_also`` group, so a Liberty without the falling-edge arcs still
       passes, and a C-element written as a latch gives OpenSTA warning 1121.
     - medium
     - Statetables for the C-element and both DETFFs.
     - the ``falling_arc_dropped`` fault, which the liberty check must fail, and the liberty check on every
       landing
     - The fault and the liberty check of ``signoff run`` exist.
   * - R6
     - Inner ring stripes tied only through the rail contacts fail LU.d and LU.d1 in cells as wide as the
       DETFF.
     - medium
     - Both inner stripes are contacted at the first and the last site and at most every 5 um between, on
       positions kept free of crossing straps (``INNER_CONTACT_SITES``).
     - the kit DRC of ``detff_c_x1``, ``dicelat_x1`` and ``cel2_x1`` in the drc check of ``signoff run``
       (``cel2_x1`` is too narrow to show the failure), and ring strips of 8.16 um and 14.4 um as cases
     - The drc check exists. The ring strips are not built as cases.
   * - R7
     - ``signoff run --only drc`` judges the configured cells instead of the given GDS, and empties
       ``build/signoff/esguard/``.
     - medium
     - A configuration is written from the GDS's top cells with ``--out build/esguard/drc``, a top cell with no
       drc item exits 2, and an open item counts as a violation.
     - ``tests/test_drc.py``, which runs ``esguard drc`` in a scratch project root on a one-cell GDS (exit 0),
       an extra top cell that breaks a kit rule (exit 1), a block GDS and a miss on signoff's pending list
       (exit 1), and finds ``build/signoff/`` unchanged afterwards
     - ``tests/test_drc.py`` exists.
   * - R8
     - None of the planned faults trips ``drc --deck hardened``, so a deck that reads a wrong layer stays
       green.
     - medium
     - The ``nwell_edge_moved`` fault and a case just past each hardened limit on each side.
     - ``nwell_edge_moved`` in the faults check (the NWell lower edge of ``inv_x1`` 0.05 um above its written
       position, caught by ``ESG.nw.edge``), and the cases in ``tests/test_drc.py`` just inside and just past
       each limit of the hardened deck
     - The faults check and ``tests/test_drc.py`` exist.
   * - R9
     - ``la_leg_long`` built with ``esguard build`` only leaves the old extracted netlist, so ``match`` misses
       it, and the leg capacitance has no second computation.
     - medium
     - ``match`` runs ``signoff extract`` first, with one hand calculation of a known Metal1 wire and a case
       with the long wire on the LB side.
     - ``la_leg_long`` built with ``esguard build cells/detff_c_x1`` alone in the faults check (caught on
       ``cap/ya``), ``tests/test_match.py`` (an older layout extracted first, and leg mismatches on the LA and
       the LB side), and ``tests/test_wirecap.py`` (two Metal1 wires against the kit's area and fringe
       capacitance)
     - The faults check, ``tests/test_match.py`` and ``tests/test_wirecap.py`` exist.

Second review
-------------

The second review raised two numbered cases against the pairs deck and the static deck (see :doc:`decks`).

.. list-table::
   :header-rows: 1
   :widths: 5 24 8 22 22 19

   * - case
     - failing case
     - severity
     - fix
     - test
     - status
   * - 1
     - In a DICE latch holding 0101, the sensitive drains of the pair X1, X2 are the off PMOS of X1 and the
       off NMOS of X2. ``pairs`` compares NMOS with NMOS and PMOS with PMOS only, so it never measures this
       spacing, and the template can place the two drains 2.38 um apart in one column.
     - not graded
     - ``pairs`` also measures the NMOS drains of each net against the PMOS drains of the other net, and holds
       each mixed spacing to the pair's limit.
     - the pair in ``tests/test_pairs.py`` whose mixed spacing alone lies under the limit, and which fails on
       that combination only
     - ``tests/test_pairs.py`` exists.
   * - 2
     - A storage node on the output pin Q is a port, so it is never a candidate and any path to it counts as a
       hold path. With its keeper removed, the node passes.
     - not graded
     - ``static`` takes every output pin as a candidate too, and accepts only a path to a supply or to an
       input pin as a hold path.
     - the transmission-gate latch in ``tests/test_static.py`` whose Q drives no gate inside and has lost its
       keeper (fails on Q)
     - ``tests/test_static.py`` exists.

Third review
------------

The third review read the revised plan with the first four cells as built and raised three findings.

.. list-table::
   :header-rows: 1
   :widths: 5 24 8 22 22 19

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - R10
     - In ``cel2_x1`` no horizontal Metal1 path is free across a C-element, because every net with NMOS and
       PMOS terminals is a vertical Metal1 strap across the middle band, and one C-element takes both
       underpass tracks over most of its width. In the order LA, output stage, LB, four nets must cross the
       output stage, and in the DICE order X1 X2 X3 X4 four nets must cross X2.
     - high
     - A cell may join its inner nets with Via1 and horizontal Metal2 where the underpasses are taken. The LEF
       covers that Metal2 with OBS, and pins stay on Metal1.
     - drc, lvs and lef of ``detff_c_x1`` and ``dicelat_x1`` in ``signoff run signoff/esguard.toml``,
       ``test_metal2_under_obs`` in ``tests/test_build.py``, and ``routed`` on ``rowtest``
     - ``signoff run`` and ``tests/test_build.py`` exist.
   * - R11
     - With latch LA on CKB, LA and LB are the same circuit and A equals B at every sample. Every observed
       (A, B, Q) is then a valid row of Table 1, so a bench that judges Q against the table for the A and B
       that it sees prints no mismatch.
     - medium
     - ``detff_truth`` compares A, B and Q at every sample with the values expected from D and CLK, moves D in
       both clock phases, and counts a row of Table 1 that the walk never reached as a mismatch.
     - the ``clk_swap`` fault in the faults check of ``signoff run signoff/esguard.toml``, which fails
       ``detff_truth``
     - The faults check exists.
   * - R12
     - After the lock is copied in, the new binding rows ``detff_area`` and ``dicelat_area`` fail with no
       layout and no pending row, so ``signoff run`` ends FAIL.
     - medium
     - The issue that copies the lock adds the pending rows ``esguard:spec:detff_area``,
       ``esguard:spec:dicelat_area`` and ``esguard:spec:dicelat_truth``, and each is dropped once its row
       passes.
     - the verdict of ``signoff run signoff/esguard.toml`` in CI
     - ``signoff run`` exists. ``esguard:spec:detff_area`` stays pending with a 'tool:' reason, and
       ``tests/test_area.py`` holds the outline (see the ``detff_c_x1`` section of :doc:`cells`).

Fourth review
-------------

The fourth review read the static and match decks and the glitch benches against the six cells of the first
release as built, and raised five findings.

.. list-table::
   :header-rows: 1
   :widths: 5 24 8 22 22 19

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - R13
     - ``match`` cannot read the independent run from signoff's report, which keeps one figure per row and is
       emptied at the start of a run. signoff refuses a fault's words when the clean run prints them, and a
       deck's table lists every node.
     - high
     - ``match`` runs ``signoff sim`` for each corner and reads what it prints. A fault's command is the
       pending-aware run of ``make all``, and its words are those of the violation line.
     - the ``la_leg_long`` and ``keeper_removed`` entries in the faults check, and ``tests/test_match.py`` with
       a missing, unreadable or garbled figure from ``signoff sim`` (exit 2)
     - The faults check and ``tests/test_match.py`` exist.
   * - R14
     - The legs of ``detff_c_x1`` are unbalanced as drawn (A 4.58 fF, B 6.78 fF), so a longer LA wire first
       improves the balance.
     - high
     - CK and CKB are not like nets, the clean mismatch stands as a listed miss until the redraw, and
       ``la_leg_long`` lengthens YA.
     - ``la_leg_long`` in the faults check (only ``cap/ya`` fails on that copy), and the listed rows
       ``decks:match:detff_c_x1/cap/a``, ``decks:match:detff_c_x1/tt/q_fall`` and
       ``decks:match:detff_c_x1/ss/q_fall``
     - The faults check exists, and the three rows stand on the pending list.
   * - R15
     - A nodeset cannot show a floating node drifting, because ngspice releases it and the node settles at its
       leakage level from either start.
     - medium
     - The second simulation starts the node with ``.ic`` (without ``uic``) and states the state, the level
       and the time.
     - ``tests/test_static_drift.py``, which starts YA of the ``keeper_removed`` copy at 0 V by ``.ic`` in the
       state that ``static`` names, on the extracted netlist at tt
     - ``tests/test_static_drift.py`` exists.
   * - R16
     - A latch output that drives no gate inside and loses its keeper floats, yet ``static`` exits 0 when only
       nets that drive gates are candidates.
     - medium
     - Every output port is a candidate unless it is named three-state.
     - ``tests/test_static.py`` with that latch (fails on Q), a named three-state output (passes) and the same
       output not named (fails)
     - ``tests/test_static.py`` exists.
   * - R17
     - The locked pending list held no row for the next release's voters, scan options and charge-injection
       benches, and the project may add only 'tool:' rows.
     - medium
     - The locked list holds ``brief:cell:tmr_voter``, ``brief:cell:scan_options`` and
       ``brief:bench:charge_injection``.
     - signoff's lock check with those rows copied into ``signoff/pending``
     - The lock check exists, and the three rows are on the pending list.

Fifth review
------------

The fifth review read the static deck's supply and diode rules, the study's comparison benches and rows, and the
redraw of the DETFF. It gave its findings no severity.

.. list-table::
   :header-rows: 1
   :widths: 5 24 8 22 22 19

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - R18
     - The redraw takes the keepers to minimum width for speed. The charge that flips a storage node scales
       with keeper width and no row of the redraw depends on it, so a redraw less hard than the first drawing,
       or than the kit's unhardened flip-flop, meets every row.
     - not graded
     - A binding row ``detff_qcrit`` on the least charge that flips Q from any single storage node in any held
       state, from the bench ``detff_charge`` that the redraw brings.
     - the row ``detff_qcrit`` (``detff_charge.qcrit_fc``, at least 16 fC) in
       ``signoff run signoff/esguard.toml``, and the first drawing's figure on the :doc:`benches` page
     - ``detff_charge`` exists, and ``signoff run`` judges ``detff_qcrit`` on it. The first drawing's figure
       is on the Benches page, by node and state.
   * - R19
     - Skew tolerance scales with gate delay, and the kit flip-flop's clock-to-Q at ff is about 0.7 times that
       at tt. A redraw that just meets the skew of ``detff_chain`` at tt tolerates about 0.7 times that skew
       at ff, so the row fails once the ff corner is added.
     - not graded
     - The redraw is sized for the row's skew at ff and shows it with ``signoff sim`` on a configuration that
       adds the ff corner.
     - ``signoff sim`` of ``detff_chain`` on that configuration, in the redraw's closing note, and the row
       ``detff_chain`` once ff is a corner
     - ``detff_chain`` exists and meets its row at tt and ss. The ff corner and the redraw do not exist yet.
   * - R20
     - The plan's cure for the chain is a delay on D, which raises setup by the same amount, and no row bounds
       setup. A redraw whose clock-to-Q meets its row can then be slower than the kit from D to Q. The
       comparison's setup columns cannot settle it, because they come from two characterisers that differ by
       6 to 11% on the kit's clock-to-Q.
     - not graded
     - ``detff_kit`` measures the least D-to-Q of both cells, and the row ``detff_dq`` bounds their ratio. The
       comparison page labels setup and hold by characteriser.
     - the row ``detff_dq`` (``detff_kit.dq_ratio``, at most 1.5)
     - ``detff_kit`` exists. The first drawing misses ``detff_dq``, which stands on the pending list with its
       figures, and the Comparison page labels setup and hold by characteriser.
   * - R21
     - ``keeper_removed``, ``clk_swap``, ``la_leg_long`` and ``pmos_held_on`` are patches cut against the
       present CDL and layout, so they no longer apply to a redrawn cell, and signoff's faults check counts a
       patch that fails to apply as not caught. Against a minimum-width keeper, ``pmos_held_on`` also flips YA
       instead of fighting it, so ``detff_iddq`` passes and the truth bench fails instead.
     - not graded
     - The redraw re-cuts every DETFF fault, each still caught by the check that the fault table names, and
       moves ``pmos_held_on`` to a device that a keeper still fights.
     - signoff's faults check on the redrawn cell, with ``keeper_removed``, ``clk_swap``, ``la_leg_long`` and
       ``pmos_held_on`` re-cut
     - The redraw does not exist yet. The four faults apply to the first drawing, and the faults check of
       ``signoff run`` catches each of them now.
   * - R22
     - Magic writes the channel terminals of a MOS in no electrical order, so a clamp rule that asks for gate
       equal to drain and source on a supply never fires, and ``static`` reports the bias node of a correct
       tie cell as floating. An extracted netlist also has no ``.PININFO``, so the output-port rule has no
       direction to read.
     - not graded
     - Source and drain are interchangeable in the clamp rule. An extracted netlist takes its port directions
       from the cell's CDL through ``esguard static --directions CDL``, which exits 2 for a port without one.
     - ``tests/test_static_extracted.py`` on the extracted ``tiehi_x1`` and ``tielo_x1`` (pass), the same with
       the diode-connected clamp device removed (fail, naming the bias node), and an extracted netlist without
       ``--directions`` (exit 2), with the clamp in both channel orders in ``tests/test_static.py``
     - ``tests/test_static_extracted.py`` and ``tests/test_static.py`` exist.

The fifth review also fixed two smaller findings without a number. The bump rows ``glitch2_qbump`` and
``glitch4_qbump`` were lowered to 5% of the slow corner's supply (54 mV), and ``signoff run`` judges them now on
the benches ``detff_glitch2`` and ``detff_glitch4``. The bench ``detff_kit`` must drive each cell from its own
ideal ramp sources rather than through kit buffers, so that its figures can be read against the Liberty, and its
energy counts what those sources deliver, and ``detff_kit`` is written so.

A random draw of 48 single-device mutants (seed 20261221) of ``detff_c_x1``, ``cel2_x1`` and ``dicelat_x1``,
judged by the truth benches on the schematic and by ``static``, left five survivors, all in the DICE latch. Two of
them delete the pull-up of the data driver DN or DP, which slows one data edge with no wrong bit, and the row
``dicelat_dq`` on the D-to-Q measured by ``dicelat_kit`` is to catch them. ``dicelat_kit`` exists and the row is
judged. A probe on the schematic at tt gave ``dq_ratio`` 1.65 with the pull-up of DN deleted and 1.252 with that
of DP deleted, just past the row's 1.25, and ``tcq_ratio`` 1.24 for the second, against 1. The probe is not part
of CI. The other three leave a transmission gate with one device,
which the node's keeper restores to a full level, and no present check is meant to catch them.

Defects
-------

Defects found in released cells are listed here with the bench that now catches them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 20 15

   * - id
     - failing case
     - fix
     - test or run
     - status
   * - D1
     - With 108 fF or more on Q, ``detff_c_x1`` lost a D change made at its Liberty hold, because Q gated
       the output stage's hold pairs.
     - QF gates them, and MNQ8 and MPQ8 drive Q.
     - the row ``detff_hold_load``
     - exists
