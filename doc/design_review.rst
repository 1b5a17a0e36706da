Design review
=============

The plan of esguard has had four design reviews. The design review of the first plan raised nine findings
(R1 to R9), each shown with a failing case, and the plan was fixed for each. The second review of the plan
raised two cases, both against decks that are not built yet. The third review read the revised plan with the
first four cells as built and raised three findings (R10 to R12). The fourth review read the decks static and
match and the glitch benches against the six cells as built and raised five findings (R13 to R17). The tables below give, for every finding,
the test or run that is to catch it again, and whether that test exists now or which step of the plan's order
of work (steps 1 to 11) brings it. Step 1 took the template, ``inv_x1``, ``tap_x1``, ``fill_x1`` and
``cel2_x1`` through layout and ``signoff run`` in CI. Step 2 drew ``detff_c_x1`` and ``dicelat_x1``, which are
in place now with their truth benches and the faults ``clk_swap`` and ``dicelat_q_from_x3``. Step 3 placed and
routed the block ``rowtest`` (see the Block page). Step 4 has characterised all six cells into Liberty at tt and
ss, with arcs at both clock edges of ``detff_c_x1`` (see the Characterisation page). Step 6 has built the rings
deck and the hardened deck with their faults, step 7 the pairs deck and step 8 the static deck (see
:doc:`decks`).

First plan
----------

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
     - pSD over the NMOS half turns every NMOS into a p+ device
     - high
     - pSD over the PMOS half and the p+ ring only, with pSD.i, pSD.j and pSD.d1 kept by the written edges of
       the :doc:`template`
     - LVS of ``inv_x1``, ``tap_x1``, ``fill_x1`` and ``cel2_x1`` in ``signoff run signoff/esguard.toml``,
       and a hardened-deck case with pSD over an NFET
     - LVS of the four cells passes in ``signoff run signoff/esguard.toml`` (step 1). The hardened-deck case
       exists (step 6). ``tests/test_drc.py`` draws pSD over the NFET of ``inv_x1``, and ``ESG.psd.edge``
       reports it (see :doc:`decks`).
   * - R2
     - placement gaps of one or two sites break NW.b, pSD.b and Act.b, and no fill cell is in the first
       release
     - high
     - ``fill_x1`` joins the first release as one merged stripe column, and the block runs
       ``filler_placement`` below full density
     - ``fill_x1`` as a first-release cell, rows with gaps of one and two sites through the kit DRC with and
       without fill, and the ``routed`` check on ``rowtest``
     - ``fill_x1`` exists now (step 1), and the routed block is in place (step 3). ``rowtest`` has a gap of one
       site and one of two sites, made by three fixed inverters in row 6, and ``fill_x1`` closes both; its
       ``routed`` check passes, with no KLayout DRC violation. The same block with its fill removed
       (``remove_fillers`` in OpenROAD, streamed by ``flow/stream.py``) was run once through the same check
       with a scratch configuration. It failed pSD.b at x = 17.52 um in the one-site gap and NW.b at
       x = 20.16 um in the two-site gap, as well as NW.b, Act.b and NBL.b at gaps that placement left
       elsewhere. That run is not part of CI.
   * - R3
     - the CI stages add up to the whole 60 minutes on two cores, with no set-up and no margin
     - high
     - one ngspice process per table, bisection inside the deck, 3 by 3 constraint tables, a run count per
       cell, 10 minutes of margin, and ``make budget`` pinned to two cores
     - the stage times that ``.ci/run`` prints on every run, and ``make budget``
     - The stage times exist now (step 1), and the stage that extracts and characterises is built, with one
       ngspice process per table, 3 by 3 constraint tables bisected inside their deck, and a transient count per
       cell and corner (step 4). The budget figures are in :doc:`budget`.
   * - R4
     - with the keeper of LA removed, node A is on no loop, so ``static`` drops it and exits 0
     - high
     - every internal net that drives a gate is a candidate, the middle nodes of series stacks drop out, and a
       sequential cell with no candidate exits 2
     - the ``keeper_removed`` fault (exit 1, naming node and state), the clean cells (exit 0), and a
       sequential CDL with no candidate (exit 2)
     - In place (step 8). The faults check of ``signoff run signoff/esguard.toml`` catches
       ``keeper_removed``, where ``esguard static`` names YA and a state in which it floats.
       ``tests/test_static.py`` holds the eleven library schematics (exit 0), a latch whose feedback is gone
       (exit 1, naming the node) and a cross-coupled pair whose only nodes are three-state outputs, which
       stores state with no candidate (exit 2).
   * - R5
     - ``signoff`` does not read a ``clocked_on_also`` group, so a Liberty without the falling-edge arcs still
       passes, and a C-element written as a latch gives OpenSTA warning 1121
     - medium
     - statetables for the C-element and both DETFFs
     - the ``falling_arc_dropped`` fault, which the liberty check must fail, and the liberty check on every
       landing
     - ``cel2_x1`` and ``detff_c_x1`` are statetables in both Liberty files, and OpenSTA and Yosys read them
       with no complaint in the liberty check. The ``falling_arc_dropped`` fault is caught by the liberty check
       (``detff_c_x1/tt/complete``: CLK fall to Q rise and CLK fall to Q fall are missing).
   * - R6
     - inner ring stripes tied only through the rail contacts fail LU.d and LU.d1 in cells as wide as the
       DETFF
     - medium
     - both inner stripes contacted at the first and the last site and at most every 5 um between, on
       positions kept free of crossing straps (``INNER_CONTACT_SITES``)
     - the contacted inner stripes drawn by the template, the kit DRC of ``cel2_x1`` in signoff's drc check,
       and the kit DRC of ``detff_c_x1`` and ``dicelat_x1``
     - The contacted inner stripes exist (step 1). The kit DRC of ``cel2_x1`` (15 sites, 7.20 um wide, with
       an intermediate inner-stripe contact at site 8) passes in signoff's drc check in
       ``signoff run signoff/esguard.toml``. With its end contacts alone, no stripe Activ would lie more than
       3.36 um from a contact, within LU.d (6 um), so this cell does not show the failure. The kit DRC of
       ``detff_c_x1`` (37 sites, 17.76 um wide, with inner-stripe contacts at sites 0, 8, 18, 28 and 36)
       passes in the same check, and so does that of ``dicelat_x1`` (25 sites, 12.00 um wide, with
       inner-stripe contacts at sites 0, 4, 14 and 24).
   * - R7
     - ``signoff run --only drc`` judges the configured cells instead of the given GDS, and empties
       ``build/signoff/esguard/``
     - medium
     - a configuration written from the GDS's top cells, ``--out build/esguard/drc``, exit 2 for a top cell
       with no drc item, and an open item counted as a violation
     - cases with a one-cell GDS, an extra cell, a block GDS and a pending miss, each leaving
       ``build/signoff/`` untouched
     - In place (step 6). ``tests/test_drc.py`` runs ``esguard drc`` on ``tap_x1`` alone (exit 0), on a GDS
       with an extra top cell that breaks a kit rule (exit 1), on a block of ``tap_x1``, ``inv_x1`` and
       ``tap_x1`` written as ``row = false``, and on a miss that ``signoff``'s own pending list holds (exit 1).
       Each runs in a scratch project root, and a marker file in its ``build/signoff/`` is unchanged
       afterwards.
   * - R8
     - none of the planned faults trips ``drc --deck hardened``, so a deck that reads a wrong layer stays
       green
     - medium
     - the ``nwell_edge_moved`` fault and a case just past each hardened limit on each side
     - ``nwell_edge_moved`` in signoff's faults check, and the limit cases
     - In place (step 6). ``nwell_edge_moved`` draws the NWell lower edge of ``inv_x1`` 0.05 um above its
       written position, and the faults check of ``signoff run`` catches it through ``ESG.nw.edge``.
       ``tests/test_drc.py`` holds a case just inside and one just past each limit of the hardened deck, on
       each side where a limit has two.
   * - R9
     - ``la_leg_long`` built with ``esguard build`` only leaves the old extracted netlist, so ``match``
       misses it, and the leg capacitance has no second computation
     - medium
     - ``match`` runs ``signoff extract`` first, with one hand calculation of a known Metal1 wire and a case
       with the long wire on the LB side
     - ``la_leg_long`` built with ``esguard build`` only, the LB-side case, and the hand-calculation test
     - In place (step 9). ``esguard match`` runs ``signoff extract`` before it reads the netlist, and the
       faults check builds ``la_leg_long`` with ``esguard build cells/detff_c_x1`` alone and catches it on
       ``cap/ya``. ``tests/test_match.py`` extracts an older layout with a floating Metal3 plate first and
       shows that the command judges the drawn one, and holds leg mismatches just inside and just past the
       limit with the heavier net on the LA side and on the LB side. ``tests/test_wirecap.py`` compares the
       summed capacitance of two Metal1 wires with the kit's area and fringe capacitance.

The ring strips of 8.16 um and 14.4 um that showed R6 are not built as cases, and no step of the order of work
adds them.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 25 17 23

   * - case
     - failing case
     - fix
     - test
     - status
   * - 1
     - In a DICE latch holding 0101, the sensitive drains of the pair X1, X2 are the off PMOS of X1 and the
       off NMOS of X2. ``pairs`` compares NMOS with NMOS and PMOS with PMOS only, so it never measures this
       spacing, and the template can place the two drains 2.38 um apart in one column (1.96 um when the
       template had 12 tracks).
     - ``pairs`` also measures the NMOS drains of each net against the PMOS drains of the other net, and
       holds each mixed spacing to the pair's limit.
     - a case where only the mixed spacing fails
     - In place (step 7). ``esguard pairs`` measures every combination that ``spec/pairs.yaml`` names, and
       the mixed combinations of each neighbour pair of ``dicelat_x1`` and of A and B in ``detff_c_x1``
       are named there. ``tests/test_pairs.py`` draws a pair whose NMOS drain of one net lies just under
       2.0 um from the PMOS drain of the other while every other combination lies 2.5 um or more apart,
       and only the mixed combination fails (see :doc:`decks`).
   * - 2
     - A storage node on the output pin Q is a port, so it is never a candidate and any path to it counts as
       a hold path. With its keeper removed, the node passes.
     - ``static`` takes every output pin as a candidate too, and accepts only a path to a supply or to an
       input pin as a hold path.
     - the keeper removed from a storage node on Q
     - In place (step 8). ``tests/test_static.py`` holds a transmission-gate latch whose Q drives no gate
       inside and has lost its keeper, and ``esguard static`` fails it on Q.

Third review
------------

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
     - A cell may join its inner nets with Via1 and horizontal Metal2 where the underpasses are taken. The
       LEF covers that Metal2 with OBS, and pins stay on Metal1.
     - drc and lvs of ``detff_c_x1`` and ``dicelat_x1`` in ``signoff run signoff/esguard.toml``, the test
       that every Metal2 shape of ``detff_c_x1`` and ``dicelat_x1`` is under OBS in its LEF, and ``routed``
       on ``rowtest``
     - ``detff_c_x1`` carries D, CKB and B in Metal2, and ``dicelat_x1`` carries X1 to X4 and GB across its
       strips and DN and DP over its device zones. The drc, lvs and lef checks of both pass. ``routed`` passes
       on ``rowtest`` (step 3). OpenROAD reached every pin of the ten DETFFs and ten DICE latches, and
       ``detailed_route`` left no violation.
   * - R11
     - With latch LA on CKB, LA and LB are the same circuit and A equals B at every sample. Every observed
       (A, B, Q) is then a valid row of Table 1, so a bench that judges Q against the table for the A and B
       that it sees prints no mismatch.
     - medium
     - ``detff_truth`` compares A, B and Q at every sample with the values expected from D and CLK, moves D
       in both clock phases, and counts a row of Table 1 that the walk never reached as a mismatch.
     - the ``clk_swap`` fault in the faults check of ``signoff run signoff/esguard.toml``
     - In place (step 2). The faults check catches ``clk_swap`` with 20 mismatches at tt and at ss, where the
       clean cell gives 0.
   * - R12
     - After the lock is copied in, the new binding rows ``detff_area`` and ``dicelat_area`` fail with no
       layout and no pending row, so ``signoff run`` ends FAIL.
     - medium
     - The issue that copies the lock adds a pending row for each new row, ``esguard:spec:detff_area``,
       ``esguard:spec:dicelat_area`` and ``esguard:spec:dicelat_truth``, and drops each once it passes.
     - the verdict of ``signoff run signoff/esguard.toml`` in CI
     - ``dicelat_area`` and ``dicelat_truth`` pass and their rows are dropped. ``detff_area`` holds for the
       outline, but its row stays, with a reason that starts with 'tool:', because signoff's spec check reads
       the bounding box of the drawn shapes (see the Cells page).

Fourth review
-------------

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
     - the ``la_leg_long`` and ``keeper_removed`` entries in the faults check, and a test with a missing
       figure from ``signoff sim``
     - In place (steps 8 and 9). The command of ``keeper_removed`` is
       ``esguard static cells/detff_c_x1/detff_c_x1.cdl --pending signoff/pending`` as ``make all`` runs
       it, and its words are ``no static hold path``, which only a violation line prints. ``esguard match``
       runs ``signoff sim signoff/esguard.toml detff_edges --corner C`` for each corner and reads the four
       figures from what it prints. The command of ``la_leg_long`` is the match run of ``make all``, and
       its words are ``cap/ya: leg capacitance mismatch``, which the clean run never prints.
       ``tests/test_match.py`` holds a missing, an unreadable and a negative figure, a line of another corner,
       two lines and no line, each refused, and a garbled ``signoff sim`` in front of the command (exit 2).
   * - R14
     - The legs of ``detff_c_x1`` are unbalanced as drawn (A 4.58 fF, B 6.78 fF), so a longer LA wire first
       improves the balance.
     - high
     - CK and CKB are not like nets, the clean mismatch stands as a listed miss until the redraw, and
       ``la_leg_long`` lengthens YA.
     - ``la_leg_long`` in the faults check, and the listed rows ``decks:match:detff_c_x1/*``
     - In place (step 9). ``spec/match.yaml`` pairs CK with CKB as the legs' clock inputs and not as like
       nets. The match deck measures A at 4.584 fF against B's 6.784 fF, and Q falling 44.5 ps (tt) and
       69.6 ps (ss) later at the falling edge. These stand as the narrowed rows ``decks:match:detff_c_x1/cap/a``,
       ``tt/q_fall`` and ``ss/q_fall``. ``la_leg_long`` adds two Metal2 spurs to YA (4.052 to 5.055 fF), and
       on that copy only ``cap/ya`` fails, while the kit's DRC, LVS and abutment, the truth and glitch
       benches and the arcs check pass.
   * - R15
     - A nodeset cannot show a floating node drifting, because ngspice releases it and the node settles at
       its leakage level from either start.
     - medium
     - The second simulation starts the node with ``.ic`` (without ``uic``) and states the state, the level
       and the time.
     - the test of the second simulation of ``static``
     - In place (step 8). ``tests/test_static_drift.py`` holds the ``keeper_removed`` copy of
       ``detff_c_x1`` at CLK = 0 and D = 1, the state that ``static`` names, with YA started at 0 V by
       ``.ic``, on the netlist that ``signoff extract`` writes, at tt. YA rises by more than 0.12 V within
       20 us, while YA of the clean cell stays within 5 mV.
   * - R16
     - A latch output that drives no gate inside and loses its keeper floats, yet ``static`` exits 0 when
       only nets that drive gates are candidates.
     - medium
     - Every output port is a candidate unless it is named three-state.
     - that latch as a case (fails on Q), and a named three-state output (passes)
     - In place (step 8). Both cases are in ``tests/test_static.py``, and the same three-state output not
       named fails.
   * - R17
     - The locked pending list held no row for the next release's voters, scan options and charge-injection
       benches, and the project may add only 'tool:' rows.
     - medium
     - The locked list holds ``brief:cell:tmr_voter``, ``brief:cell:scan_options`` and
       ``brief:bench:charge_injection``.
     - signoff's lock check with those rows copied into ``signoff/pending``
     - In place. The three rows are copied into ``signoff/pending``, and the lock check passes.
