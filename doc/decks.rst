QA decks
========

The QA decks check what a radiation-tolerant storage cell needs and the kit's own decks do not check. This page
describes the five decks. ``esguard rings`` checks the guard rings, the tap distance and
the well ties of every top cell of a GDS. ``esguard drc`` runs the kit's DRC through ``signoff`` and then the
project's KLayout deck ``decks/hardened.drc``, which holds the row template's own rules. ``esguard pairs`` measures
the spacing between the drain diffusions of each critical pair of storage nodes, and ``esguard static`` finds
every storage node of a schematic that has no static hold path in some state. ``esguard match`` compares the
two clock edges and the two legs of a double-edge flip-flop.

Each command prints one table and exits with 0 when every check holds, 1 when a violation is found and 2 when it
cannot judge. A missing or garbled GDS, a GDS with no top cell, a spec file that does not validate, a kit other
than ``ihp-sg13g2``, a missing tool and a tool that crashes or writes no report all exit 2, and none of them
prints a pass. ``make decks``, which ``make all`` runs, runs the rings, pairs and hardened decks on
``build/gds/esguard.gds``, the static deck on the schematic of every cell and the match deck on ``detff_c_x1`` at
tt and ss, and CI prints their tables in the
stage "QA decks".

Rings specification
-------------------

The limits of the rings deck and the hardened deck are read from ``spec/rings.yaml``, which is validated on
load. An unknown key, a missing limit, a unit other than um and a kit other than ``ihp-sg13g2`` exit 2.

============  =======================================================================  =========
key           meaning                                                                  value
============  =======================================================================  =========
stripe_width  least width of tap Activ, which is the template's ring stripe width      0.30 um
tap_distance  greatest distance from any point of MOS diffusion to a tap contact       2.0 um
ties          rail of each tap type                                                    p-tap to VSS, n-tap to VDD
============  =======================================================================  =========

The kit's latch-up rules LU.a and LU.b (SG13G2 Layout Rules, section 7.2) allow 20 um from diffusion to a tie.
They guard against latch-up triggered from the pins and supplies. A heavy-ion strike injects its charge at the
device itself, and the well or substrate resistance between the device and its tie sets how far the local
potential moves. The specification therefore holds every device within 2.0 um of a tie contact. The template
places its device zones within 1.7 um of the rail contacts, so every cell drawn on it meets this limit.

The rings deck
--------------

``esguard rings GDS`` derives the tap and device layers of each top cell from the kit's layers.

================  ===================================================================
layer             derivation
================  ===================================================================
p-tap             Activ with pSD, outside NWell
n-tap             Activ inside NWell, without pSD
NMOS channel      GatPoly over Activ, outside NWell and without pSD
PMOS channel      GatPoly over Activ, inside NWell and with pSD
NMOS diffusion    Activ outside NWell and without pSD that holds an NMOS channel
PMOS diffusion    Activ inside NWell and with pSD that holds a PMOS channel
tap contact       Cont inside a tap of the given type
================  ===================================================================

It then runs six checks on each top cell.

=====================  ==================================================================================
item                   check
=====================  ==================================================================================
``closure_nmos``       every NMOS channel lies in a hole of a p-tap polygon
``closure_pmos``       every PMOS channel lies in a hole of an n-tap polygon
``tap_nmos``           every point of NMOS diffusion lies within ``tap_distance`` of a p-tap contact
``tap_pmos``           every point of PMOS diffusion lies within ``tap_distance`` of an n-tap contact
``tie_ntap``           every n-tap is contacted to VDD, and every NWell holds such an n-tap
``tie_ptap``           every p-tap is contacted to VSS, and every p-region holds such a p-tap
=====================  ==================================================================================

A p-region is a connected part of the cell's bounding box outside NWell. The nets come from a
``LayoutToNetlist`` extraction through Activ, Cont, Metal1, Via1 and Metal2, and they are named by the Metal1
labels. A check with nothing to judge, such as the tap distance of a cell without transistors, is shown as n/a.

The tap distance is measured to the contacts, where the tap is tied, and not to the tap Activ. This is stricter
than LU.a and LU.b, which measure to the tie Activ, and it needs no separate rule for the length of tie Activ
beyond its contacts (LU.d and LU.d1). The distance is found for each polygon of diffusion by bisection. The
contacts within reach are grown by a radius, with the arcs at their corners drawn as chords of a 128-gon
inscribed in the circle. The radius is doubled from 0.25 um until the grown contacts cover the polygon, and then
bisected to 1 nm. Because the chords lie inside the circle, the measured distance is never less than the true
one. A
polygon whose surroundings within 4 um repeat those of an earlier polygon, as in a placed block, takes that
polygon's result. The worst polygon of each type gives the table's figure and the place of the farthest point.

An open ring is reported with the place of its gap. The deck closes the taps of that type with a growth and
shrink of increasing size, in steps of 0.1 um up to 2 um, until the channel lies in a hole. Each piece that the
closing added and without which the hole would open again is a gap. A channel that no such closing encloses is
reported as having no ring.

The ``inv_x1`` figures were checked by hand from the drawn coordinates. ``MN1`` spans x = 0.425 to 1.235 um and
y = 0.48 to 1.22 um. The nearest p-tap contacts are the rail contacts at x = 0.64 to 0.80 and 1.12 to 1.28 um,
whose upper edge is at y = 0.08 um, and the inner-stripe contacts at x = 0.16 to 0.32 and 1.60 to 1.76 um,
whose lower edge is at y = 1.83 um. Both pairs are symmetric about x = 0.96 um, so the farthest point lies on
that line, where its distance to both pairs is the same. That point is at y = 1.0647 um, and its distance is
0.9976 um. The same construction for ``MP1`` gives 1.1934 um. The deck reports 0.998 and 1.194 um.

The hardened deck
-----------------

``esguard drc GDS --deck hardened`` first writes a ``signoff`` configuration for the GDS's top cells to
``build/esguard/drc.toml``. A top cell is a row cell when its prBoundary is one box at the origin, one site
high and a whole number of sites wide. A row cell needs its macro in the LEF (by default
``build/lef/esguard.lef``), and ``tap_x1`` must be in the same GDS, because ``signoff`` places row cells between
taps. Every other top cell is written as a ``[[cell]]`` with ``row = false``. The command then runs
``signoff run build/esguard/drc.toml --only drc --out build/esguard/drc`` and reads its ``report.json``. It never
writes to ``build/signoff/``, where CI's own report lies (finding R7 of the design review). A top cell with no
drc item in that report exits 2, and an item that is not a pass counts as a violation, even where ``signoff``
holds it open.

It then runs ``decks/hardened.drc`` in KLayout once for each top cell and reads the report database that the deck
writes to ``build/esguard/drc/hardened/CELL.lyrdb``. A rule that is missing from the report exits 2. The deck
reads its values from ``cells/template.yaml`` and ``spec/rings.yaml``. The template rules ``ESG.nw.edge`` and
``ESG.psd.edge`` apply to row cells only. A top cell that is not on the template (a block, or a cell of another
height) shows both rows as n/a with the reason, such as an outline 3.780 um high, and the count line counts them
as n/a.

=================  ============================================================================================  ==========
rule               requirement                                                                                   cells
=================  ============================================================================================  ==========
``ESG.ring.w``     tap Activ (p-tap and n-tap) at least ``stripe_width`` wide                                    all
``ESG.ring.poly``  no GatPoly over tap Activ, so that no gate crosses a ring stripe                               all
``ESG.nw.edge``    the NWell edges exactly on the template's band                                                row cells
``ESG.psd.edge``   the pSD edges exactly on the template's bands, with the PMOS band only in a cell with PMOS    row cells
                   devices and one merged column in a cell without transistors
``ESG.tap.d``      every point of MOS diffusion within ``tap_distance`` of a tap contact of its type             all
=================  ============================================================================================  ==========

The edge rules compare the drawn edges with the written ones both ways, so an edge that has moved is reported
at its new place and at its written place. pSD drawn over an NFET (finding R1) is caught by ``ESG.psd.edge``.
``ESG.tap.d`` grows the tap contacts by a 128-gon inscribed in the circle of the limit, with its vertices rounded
towards the centre. It can therefore report a point up to about 1.2 nm inside the limit, but never passes one
outside it.

The pairs deck
--------------

``esguard pairs CELL ...`` reads the critical pairs of each named cell from ``spec/pairs.yaml`` and measures them
in the cell's layout in ``build/gds/esguard.gds`` (``--gds`` names another file). A strike whose charge reaches
both nodes of such a pair flips the cell, while one node alone is restored by the others, so the two nodes must
lie apart.

The sensitive area of a net is its drain diffusion, which is every piece of Activ outside GatPoly that a contact
ties to the net. It is split into NMOS diffusion (outside NWell and without pSD) and PMOS diffusion (inside NWell
and with pSD), so tap Activ is never part of it. The nets come from the same ``LayoutToNetlist`` extraction as in
the rings deck and are named by the Metal1 labels, which carry the schematic's net names. The spacing of a pair
is the least edge-to-edge distance between the two nets' diffusions, for each combination that the
specification names. ``nmos-pmos`` is the NMOS diffusion of the first net against the PMOS diffusion of the
second, so a neighbour pair names both ``nmos-pmos`` and ``pmos-nmos`` (finding 1 of the second review). A net of
the specification that has no label, a label that stands on two separate nets, and a net without the diffusion
that a combination needs exit 2 and name the net.

The specification holds these pairs, each with the pair limit of the first release, 2.0 um. The limit is written
once in the file and referred to by every pair.

==============  ============================  ================================================
cell            pairs                         combinations
==============  ============================  ================================================
``dicelat_x1``  X1 with X3, X2 with X4        NMOS with NMOS, PMOS with PMOS
``dicelat_x1``  X1-X2, X2-X3, X3-X4, X4-X1    NMOS of each with PMOS of the other, both ways
``detff_c_x1``  A with B                      all four
==============  ============================  ================================================

The file is validated on load like the rings specification. An unknown key, a missing limit, a wrong unit, a
combination other than the four, a pair of one net or a pair named twice exits 2.

The static deck
---------------

``esguard static CDL`` reads a cell's hand-written schematic and finds every storage node that holds its level on
its own capacitance in some state. Such a node loses its level to leakage and is an easy target for a strike, so
a hardened library must have none.

The CDL is read in the kit's form: ``.SUBCKT`` and ``.ENDS``, ``*.PININFO`` for the port directions, continuation
lines, MOS devices of the kit's models and ``X`` instances of other subcircuits of the file, which are
flattened. Resistors are read as closed switches. Capacitors and diodes (``DNAME N+ N- MODEL``, such as an
antenna diode) are left out, because they carry no hold current in normal operation, and the table's note counts
all three. With several subcircuits in the file, every one that no other instantiates is judged, or the one that
``--cell`` names. The reader is the module ``esguard/cdl.py``, which the match deck uses too. A missing file, a
file with no subcircuit, an unterminated subcircuit, a port with no direction, an instance of an unknown
subcircuit, a device model that is not the kit's, a diode line without its model and any other device letter
exit 2.

The supplies are the ports marked P or G in ``*.PININFO`` and the ports that ``--power`` and ``--ground`` name
(VDD and VSS by default, the template's rails), whatever direction they are marked with. Schematic tools
commonly mark supplies B, and such a port is still held at its level and never enumerated as an input, so no
printed state lists it. Every other port marked B is an input. A port named by ``--power`` that is marked G, or
the reverse, a port named by both options, and a name that is no port of the judged cell while the cell has no
port marked P (for ``--power``) or G (for ``--ground``) exit 2.

The deck also reads a netlist as ``signoff extract`` writes it, with the kit's MOS devices as ``X`` lines and
the parasitic capacitors, which are left out. Such a netlist has no ``*.PININFO``, so ``--directions CDL`` names
the cell's schematic, whose ``*.PININFO`` gives the directions of the ports. A port without a direction there,
and an extracted netlist judged without ``--directions``, exit 2. The extracted nets keep the spelling that Magic
gives them (``ya`` for the schematic's YA), and a pending row of the static deck must use that spelling.

The deck works at switch level. An NMOS conducts with its gate at 1 and a PMOS with its gate at 0, both ways
between source and drain. A candidate is every net that drives a gate and is neither a supply nor an input port,
and every output port unless ``--three-state`` names it (findings R4 and R16 of the design review). The middle
node of a series stack drives no gate and drops out. For every input vector the deck finds every stable state
that the cell can hold. Each net with a conducting path to a supply or an input port takes that level, no path
may join a 1 and a 0, and a net with no such path keeps its level. A MOS whose gate is on one of its channel
terminals and whose other channel terminal is on a supply of its own type (an NMOS to ground, a PMOS to power)
clamps that net at the supply's level, as the bias node of a tie cell is held, and the note names the net.
Source and drain are interchangeable here, because an extracted netlist writes them in no electrical order. An
NMOS wired that way to power, or a PMOS to ground, clamps nothing. Only the nets that propagation cannot decide
are branched on, which in practice are the nets of feedback loops. Power-up can leave the cell in any stable
state, so all of them count. A candidate with no conducting path to a supply or an input port in some stable
state has no static hold path, and the table gives the first such state. A cell with two or more stable states
under one input vector but no candidate exits 2, and so does a cell with an input vector that leaves no stable
state, which switch level cannot judge.

A scan flip-flop with asynchronous set and reset of 40 devices (``tests/cases/static/sdffrs.cdl``) has 80 stable
states under its 64 input vectors. ``tests/benchmarks/static_scan.py`` judged it in 0.007 s on a machine with 8
cores, and the whole command takes about 0.4 s, most of it to start Python.

Edge and leg balance
--------------------

``esguard match CELL --corners tt,ss`` judges the balance of a double-edge flip-flop. A cell that is faster at
one clock edge than at the other gives every second bit less time, and a leg that carries more wiring than its
twin needs a different charge to flip. The limits and the legs of each cell are in ``spec/match.yaml``.

==================  ==========================================================================  ===========
key                 meaning                                                                     value
==================  ==========================================================================  ===========
``slew``, ``load``  operating point, the Liberty's second input slew and second load            0.0966 ns, 23.4 fF
edge_difference     rising-edge against falling-edge clock-to-Q of one Q edge, in % of mean     at most 5%
leg_mismatch        summed capacitance of a like-net pair, difference in % of the larger         at most 10%
agreement           the deck's clock-to-Q against the bench ``detff_edges``, in % of the bench  at most 1%
==================  ==========================================================================  ===========

The spec file is validated on load like the others. An unknown key, a missing limit or pin, a unit other than
the one named above, a pair of one net, a net named twice and a kit other than ``ihp-sg13g2`` exit 2.

The command first runs ``signoff extract signoff/esguard.toml CELL`` and then reads
``build/extracted/CELL.spice``, so a cell rebuilt by ``esguard build`` alone is never judged on an older netlist
(finding R9 of the design review). Its logs go to ``build/esguard/match/``, never to ``build/signoff/``. The
netlist may hold only MOS devices of the kit and capacitors, so an unreadable line, such as the resistor that
Magic adds for a floating piece of metal, exits 2.

Like nets play the same part in the two legs. In ``detff_c_x1`` these are the inner nodes YA and YB, the
outputs A and B, and the middle nodes of the four series stacks of each leg. A leg's devices are those with a
drain or source on one of its like nets. CK and CKB are the legs' clock inputs but not like nets, because CKB
also drives the second clock inverter and runs in Metal2 beside D and B (finding R14). netgen then compares the
two legs with the kit's setup file, each written as one subcircuit whose pins are the like-net pairs, the clock
pair and the nets that both legs share (D, VDD and VSS). The legs are proved the same circuit only when netgen
finds a unique match, equal pin lists and no property error, so each like net is paired by the proof and not by
its name. A pairing that netgen does not confirm, a device net that reaches one leg only and a leg that differs
exit 2. The capacitance of a net is the sum of every extracted capacitor on it, to ground and coupling, in fF.
``tests/test_wirecap.py`` compares this sum for two Metal1 wires drawn alone (20 by 0.5 um and 20 by 5 um) with
the kit's Metal1 area and fringe capacitance (35.015 aF/um2 and 39.585 aF/um), and the two agree to six digits.

For each corner the deck writes an ngspice deck on the extracted cell and runs it with one thread. Clock and
data are straight ramps of the slew divided by 0.6, Q carries the load, and eight clock edges 4 ns apart walk
the cell so that Q rises and falls once at each edge, with D moved midway between edges. Clock-to-Q runs from
CLK to Q at half the supply. At the same time the bench ``benches/detff_edges.sp``, a plain ngspice deck that
shares no code with the match deck and uses another walk with 5 ns phases, runs through
``signoff sim signoff/esguard.toml detff_edges --corner C`` on signoff's own extraction (finding R13). The four
figures that it prints must agree with the deck's, and a failed run or a missing or unreadable figure exits 2.

On this release the command as ``make decks`` runs it
(``esguard match detff_c_x1 --corners tt,ss --pending signoff/pending``) gave these tables.

=======  ========  =========  ============
pair     LA (fF)   LB (fF)    mismatch
=======  ========  =========  ============
YA-YB    4.052     3.907      3.6%
A-B      4.584     7.201      36.3%, open
ma-mb    0.235     0.235      0.2%
pa-pb    0.353     0.354      0.4%
za1-zb1  0.235     0.235      0.1%
za2-zb2  0.235     0.235      0.0%
wa1-wb1  0.352     0.353      0.4%
wa2-wb2  0.353     0.352      0.2%
=======  ========  =========  ============

======  ======  ===================  ===================  ============  ======================================
corner  Q edge  rising edge (ps)     falling edge (ps)    difference    ``detff_edges`` (ps), rising, falling
======  ======  ===================  ===================  ============  ======================================
tt      rise    543.2                528.9                2.7%          543.6, 529.2
tt      fall    568.7                614.2                7.7%, open    569.0, 614.6
ss      rise    862.4                834.0                3.4%          862.9, 834.4
ss      fall    894.2                965.1                7.6%, open    894.6, 965.7
======  ======  ===================  ===================  ============  ======================================

The deck and the bench agree within 0.07% on every figure. Q rising at the rising edge and Q falling at the
falling edge pass through A and both clock inverters, and the other two through B and one inverter, so the two
edges differ by about one inverter delay. The A-B pair and the Q fall difference at both corners miss their
limits in the present DETFF. They stand as listed rows of ``signoff/pending`` until the cell is redrawn.

Results
-------

The figures below were printed by ``make decks`` on the eleven cells of this release. Every check of the rings,
pairs, static and hardened decks passed, and no row of ``signoff/pending`` names any of them. The match deck's
tables are in its section above. The rings deck gave these figures.

==============  ============  ============  ==================  ==================  ==============  ==============
cell            NMOS closed   PMOS closed   NMOS to p-tap (um)  PMOS to n-tap (um)  NWell on VDD    p-region on VSS
==============  ============  ============  ==================  ==================  ==============  ==============
``inv_x1``      1 of 1        1 of 1        0.998               1.194               1 of 1          1 of 1
``tap_x1``      n/a           n/a           n/a                 n/a                 1 of 1          1 of 1
``fill_x1``     n/a           n/a           n/a                 n/a                 1 of 1          1 of 1
``cel2_x1``     7 of 7        7 of 7        1.151               1.528               1 of 1          1 of 1
``detff_c_x1``  24 of 24      24 of 24      1.151               1.528               1 of 1          1 of 1
``dicelat_x1``  13 of 13      13 of 13      1.151               1.528               1 of 1          1 of 1
``inv_x2``      2 of 2        2 of 2        1.097               1.273               1 of 1          1 of 1
``buf_x1``      2 of 2        2 of 2        1.151               1.386               1 of 1          1 of 1
``buf_x2``      3 of 3        3 of 3        1.151               1.518               1 of 1          1 of 1
``tiehi_x1``    2 of 2        1 of 1        1.097               1.273               1 of 1          1 of 1
``tielo_x1``    1 of 1        2 of 2        1.097               1.273               1 of 1          1 of 1
==============  ============  ============  ==================  ==================  ==============  ==============

The pairs deck gave these spacings, in um, which are those of the drawn coordinates on the Cells page.

==============  ======  ================  ================  ================  ================
cell            pair    NMOS with NMOS    PMOS with PMOS    NMOS with PMOS    PMOS with NMOS
==============  ======  ================  ================  ================  ================
``dicelat_x1``  X1-X3   2.520             2.520
``dicelat_x1``  X2-X4   2.520             2.520
``dicelat_x1``  X1-X2                                       2.998             2.998
``dicelat_x1``  X2-X3                                       2.880             2.880
``dicelat_x1``  X3-X4                                       2.998             2.998
``dicelat_x1``  X4-X1                                       5.273             5.273
``detff_c_x1``  A-B     11.090            11.090            11.400            11.400
==============  ======  ================  ================  ================  ================

The static deck held every candidate of every cell. A cell without candidates prints an empty table, so its
count of stable states is not shown.

==============  ===================================  =============
cell            candidates                           stable states
==============  ===================================  =============
``inv_x1``      Y                                    2
``tap_x1``      none                                 none printed
``fill_x1``     none                                 none printed
``cel2_x1``     Q, Y                                 6
``detff_c_x1``  A, B, CK, CKB, Q, QF, YA, YB, YQ     12
``dicelat_x1``  DI, GB, Q, X1, X2, X3, X4            6
``inv_x2``      Y                                    2
``buf_x1``      X, Y                                 2
``buf_x2``      X, Y                                 2
``tiehi_x1``    HI, n                                1
``tielo_x1``    LO, n                                1
==============  ===================================  =============

In the same run ``esguard drc build/gds/esguard.gds --deck hardened`` found no violation of the kit's rules and
none of the five hardened rules in any of the eleven cells. A second run of the same command took 27 s on a
machine with 8 cores while a ``signoff run`` shared it, most of it in the kit's DRC.

The rings deck was also run once by hand on the routed block (``esguard rings build/block/rowtest.gds``). All 440
NMOS and 440 PMOS channels lay in closed rings, the farthest diffusion lay 1.151 um from a p-tap contact and
1.528 um from an n-tap contact, and each of the 7 NWell bands and 7 p-regions was tied. The run took 23 s. The
block is not part of ``make decks``.

Pending rows
------------

A deck's miss on a library cell stands only under a row of ``signoff/pending`` of the form
``decks:DECK:CELL/ITEM``, where ITEM is the item of the rings table (``closure_nmos`` and so on), the rule of
the drc table (``kit`` or ``ESG.nw.edge`` and so on) or the pair and combination of the pairs table
(``X1-X3.nmos-nmos``), the node of the static table or the item of the match tables (``cap/a``, ``tt/q_fall``),
and ``*`` may stand in CELL and ITEM. With
``--pending signoff/pending``, as in ``make all``, a listed miss is shown as open and does not fail, a miss that
no row lists fails, and a row of the deck under which nothing fails also fails, because it must be removed. A
match row of a corner that the run does not simulate is left out of that run. No row of the rings, drc, pairs
or static deck stands now. Three match rows stand for the present ``detff_c_x1``: ``cap/a``, ``tt/q_fall``
and ``ss/q_fall``, each with its measured figure.

Faults
------

Five planted faults prove that each deck can fail on the library. Each is a patch in ``tests/faults/`` with a
``[[fault]]`` entry in ``signoff/esguard.toml``, and the faults check of ``signoff run`` applies it to a copy,
rebuilds the cells and runs the deck's command from ``make all``.

====================  ==========================================================================  ===============================
fault                 change                                                                      caught by
====================  ==========================================================================  ===============================
``ring_open``         a 0.30 um gap is cut across the inner n-stripe of ``dicelat_x1`` at         ``esguard rings``, ``open ring``
                      x = 4.41 to 4.71 um, between its contacts at sites 4 and 14
``nwell_edge_moved``  the NWell lower edge of ``inv_x1`` is drawn 0.05 um above its written       ``esguard drc --deck hardened``,
                      position                                                                    ``ESG.nw.edge``
``dice_pair_close``   the X3 X4 strip of ``dicelat_x1`` is drawn mirrored, so that X4's drain     ``esguard pairs``,
                      lies next to the break, 1.15 um from X2's drain in both halves              ``pair too close``
``keeper_removed``    the A-gated devices of latch LA of ``detff_c_x1`` (MNA4, MNA5, MPA4 and     ``esguard static``,
                      MPA5) are held off with their gates on the rails, in schematic and layout   ``no static hold path``
``la_leg_long``       two Metal2 spurs of 4.44 um hang off YA of ``detff_c_x1`` along both         ``esguard match``,
                      rails, which raises YA from 4.052 to 5.055 fF against YB's 3.907 fF         ``cap/ya: leg capacitance
                                                                                                  mismatch``
====================  ==========================================================================  ===============================

On the faulted copy of ``dice_pair_close`` only X2-X4 fails, in its NMOS and its PMOS combination. X1-X3 grows
to 3.89 um, and every neighbour pair holds 2.99 um or more. The cell keeps its 25 sites and its schematic, and
``signoff``'s drc, lvs and abutment checks pass on that copy. Neither the rings deck nor the hardened deck
reports it.

With ``keeper_removed``, YA is driven only while D equals CK. ``esguard static`` names YA, floating at
CLK = 0 and D = 1 with YA = 1. The truth bench ``detff_truth`` still gives no mismatch on that copy, because it
reads each row 1.5 ns after its edge, long before YA has moved. The drift was simulated once in ngspice on the
netlist that ``signoff extract`` writes for the copy (finding R15). Held at CLK = 0 and D = 1 at tt, with YA
started at 0 V by ``.ic``, YA rose from 0.0001 V to 0.192 V in 20 us, while YA of the clean cell stayed at
0.3 uV. Started at the supply instead, the faulted YA fell only 0.117 V in 100 us, because its leakage level
lies near the supply. ``tests/test_static_drift.py`` runs this comparison. The kit's DRC, LVS and abutment pass
on the faulted copy.

The NWell edge is moved up and not down. Drawn 0.05 um lower, it leaves a 0.16 um notch under ``tap_x1`` where
``signoff``'s drc check places the tap between two inverters, and the kit's NW.b reports that notch.

``la_leg_long`` changes the layout of ``detff_c_x1`` alone, and its ``[[fault]]`` entry builds the copy with
``esguard build cells/detff_c_x1`` only, so the match deck must extract the copy itself (finding R9). The spurs
run on Via1 from YA's drain pads of MNA1 and MPA1 along the VSS and VDD rails, 0.12 um inside the cell edge. On
that copy the match deck fails on ``cap/ya`` alone (5.055 against 3.907 fF, 22.7%). The A-B pair and the Q fall
rows stay open, Q rise at ss grows to 4.7%, and the deck and the bench agree within 0.08%. ``signoff``'s drc, lvs
and abutment checks pass on the copy, and ``detff_truth``, ``detff_glitch2`` and ``detff_glitch4`` meet their
rows at tt and ss. The lengthened wire is YA and not A, because A is the lighter of its pair as
drawn, so more wire on A would first improve the balance (finding R14).
