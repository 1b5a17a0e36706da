Characterisation
================

``esguard characterize`` writes the Liberty files of the library, one for each corner of the specification, from
ngspice runs on the netlists that ``signoff extract`` writes to ``build/extracted/NAME.spice``. These are the
netlists that ``signoff`` simulates in its arcs check, so the tables and the check see the same devices and the
same parasitic capacitances. ``make lib`` runs the extraction, the characteriser and ``esguard verilog``, and
``make views`` copies the results to ``lib/`` and ``verilog/``, where signoff's rebuilt check compares them with a
fresh build.

============================================  ==============================================================
file                                          contents
============================================  ==============================================================
``lib/esguard_typ_1p20V_25C.lib``             corner tt: ``mos_tt``, 1.2 V, 25 C
``lib/esguard_slow_1p08V_125C.lib``           corner ss: ``mos_ss``, 1.08 V, 125 C
``verilog/esguard.v``                         each cell's Verilog model with the typical delays and timing
                                              checks in ``specify``
``cells/NAME/char.yaml``                      what is measured on each cell: pins, function, arcs,
                                              constraints and routes
============================================  ==============================================================

The corners come from the specification's limits file (``[[corner]]``, with its process, supply, temperature and
Liberty file name) and are never written a second time. The device models are the kit's ``cornerMOSlv.lib``
section of the corner's process, with the PSP103 OSDI models. The library header is taken from the kit's
standard-cell Liberty at the same supply and temperature: the units, the thresholds, the defaults, the operating
conditions and the table templates ``TIMING_DELAY_7x7ds1``, ``POWER_7x7ds1`` and ``passive_POWER_7x1ds1``. The
constraint templates ``CONSTRAINT_3x3`` and ``mpw_CONSTRAINT_3x1`` are the project's own, on three of the kit's
constraint index values. The files are written with the ``liberty-parser`` package, and their first lines say
that they are generated and by which command.

Cell models
-----------

================  ============================================================================================
cell              Liberty model
================  ============================================================================================
``inv_x1``        combinational, Y = !A, with a negative-unate arc from A
``cel2_x1``       ``statetable ("A B", "IQ")`` with the rows L L to L, H H to H and hold (N) otherwise, Q = IQ,
                  positive-unate arcs from A and from B, and the internal power of A and B while Q holds
``detff_c_x1``    ``statetable ("CLK D", "IQ")`` that loads D at R and at F and holds while CLK is steady, Q = IQ;
                  ``rising_edge`` and ``falling_edge`` arcs from CLK; ``setup_rising``, ``hold_rising``,
                  ``setup_falling`` and ``hold_falling`` of D; ``min_pulse_width`` of CLK high and low; the
                  internal power of CLK and of D while Q holds
``dicelat_x1``    ``latch (IQ, IQN)`` with enable G and data D, Q = IQ; a ``rising_edge`` arc from G and a
                  positive-unate arc from D; ``setup_falling`` and ``hold_falling`` of D; ``min_pulse_width``
                  of G high; the internal power of G and of D while Q holds
``inv_x2``        as ``inv_x1``
``buf_x1``        combinational, X = A, with a positive-unate arc from A
``buf_x2``        as ``buf_x1``
``tiehi_x1``      the output HI with ``function : "1"``, no timing group, and the leakage of its one state
``tielo_x1``      the output LO with ``function : "0"``, the same
``tap_x1``        area and the supply pins VDD and VSS, with ``dont_touch`` and ``dont_use``
``fill_x1``       the same, and ``is_filler_cell``
================  ============================================================================================

Every cell has the ``pg_pin`` groups VDD (``primary_power``) and VSS (``primary_ground``), with a ``voltage_map``
of the corner's supply, and CLK and G carry ``clock : true``. The area is the LEF outline of the cell.

Routes
------

The inputs of a cell are walked into the state before each measured edge along a route, a list of input vectors
in ``char.yaml`` that starts from the operating point of its first vector. The characteriser evaluates the
function, the statetable or the latch along each route. It refuses a route whose last step does not make the
stated output edge or moves more than one input, a constraint route whose last two steps are not the two edges in
their due order, and a route for the internal power of an input that moves an output.

Where the first vector does not set the stored level, the route gives it (``00/0``), and ngspice reaches it
through nodesets on the outputs and on the internal nets that the route names. ``detff_c_x1``'s routes start in
the state that D and the clock leave when D has stood long before the edge: the latch that D reaches through its
clock at D's level, and the other latch and Q at the level they held. So its delay tables need one step, the
clock edge. Where a setup starts, both latches are at Q's level, so that D's edge must move the latch that it
reaches first. With only Q set, the operating point left the other latch at either level, and in signoff's arcs
check the cell still failed 15 ps past the table's setup of D falling at the falling clock edge.
``dicelat_x1``'s routes start with G high, where the latch is transparent.

The edges of a route are 50 ps ramps. The first lies 0.3 ns after the start. An edge that leaves the outputs
where they were is followed by 1 ns, and an edge that moves an output by 1 ns plus 15 ns for each picofarad of
load. The measured edge is the last.

Where a table has several routes, each entry is the greatest value of any route. The input-power tables have two
routes, one for each level that the output holds. ``cel2_x1``'s delay tables had a second route for each output
edge at first, one that switches the output the other way before, which leaves other charges on the
series-stack nodes. The two routes differed by at most 1.5% in delay and in energy and by 0.4% in slew, at both
corners, and the second was dropped to keep the stage within its CI budget.

Delay, slew and energy
----------------------

The delay and slew tables are 7 by 7, over the kit's input slews 0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263 and
2.5074 ns and loads 0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18 and 0.3 pF. The measured input is a straight ramp
whose whole swing lasts the table slew divided by 0.6, the share of the swing between the slew thresholds, as
``signoff`` drives it. Delay runs from the input's 50% crossing to the output's 50% crossing, and the output
slew from its 20% to its 80% crossing (rising) or 80% to 20% (falling). The load is a capacitor from the output to
ground.

Every point of one table of one cell at one corner runs in one ngspice process. A ``.control`` loop walks the
slews and, inside them, the loads, alters the PWL sources and the load capacitor, and runs one transient for each
route. The models are loaded once for the table. The transients use Gear integration with ``reltol`` 1e-3,
``chgtol`` 1e-16 and a largest time step of 5 ps. A table's ``cell_rise``, ``rise_transition`` and
``rise_power`` come from the same transients, and so do their falling counterparts. The output must stand within
2% of its rail before the measured edge and at the end of the run.

Internal energy is the charge that the VDD source delivers from the start of the measured edge to the end of the
run, times the supply. For a rising output the charge that the load still draws after the run, its capacitance
times the swing that is left, is added, and the energy of the load, C times VDD squared, is taken off. So
``rise_power`` and ``fall_power`` of an output hold the cell's own energy for each edge, in pJ. The run ends
before the output has fully settled at heavy loads, so the current there is not taken off as leakage. Leakage
over the run is under 0.01 fJ. Against runs that waited 45 ns per picofarad, ``cel2_x1``'s B to Q rise energy at
ss differed by at most 0.3%. The internal power of an input pin is measured in the same way on routes whose last
edge leaves Q where it was, at the first load, on the passive template over input slew. That of CLK and G is the
clock energy of an edge with D steady.

The input capacitance is the charge that the input's source delivers during the measured edge over the swing. It
is taken at the second slew (0.0966 ns) and the first load (1 fF) of every table that moves the pin, as
``rise_capacitance`` and ``fall_capacitance`` for the greatest value of each edge, and ``capacitance`` is their
mean.

Leakage
-------

Leakage is taken from an operating point for each state, each in a deck of its own. The outputs and the internal
nets that the route names are given nodesets at the state's levels, and the run is refused when an output ends
elsewhere. An operating point of all the states as copies of the cell in one deck fell back to gmin stepping,
which loses the nodesets, and ``detff_c_x1``'s Q then ended at 0 where the state held 1. A tie cell has no input and one state, so its leakage is one operating point with the output's nodeset at its
constant level, and ``leakage_power`` is given with a ``when`` of that level (``HI`` or ``!LO``). The power counts every
source, the supply and the inputs. ``leakage_power`` is given for each state with a ``when`` of the input and
output levels, and ``cell_leakage_power`` is their mean. A transient would not serve here, because the
series-stack nodes that an NMOS device charges towards VDD creep for microseconds. In ``cel2_x1``'s state A = 0,
B = 1 the supply current was 9.8 nA between 5 and 10 ns after the edge and still 0.47 nA after 200 ns, against
0.16 nA at the operating point.

Setup, hold and pulse width
---------------------------

A setup or hold is the least interval at which Q still takes D with a clock-to-Q at most 10% above its value at a
long interval. The interval runs from the 50% crossing of the first edge to that of the second, in their due
order: D then the clock for a setup, the clock then D for a hold. The delay is taken from the edge that switches Q
(the clock edge of the flip-flop, or D's edge for the latch's setup) to Q's last 50% crossing. Where Q does not
move (the latch's hold, when G falls and D changes after it), a run works when Q stays within 10% of the swing of
its level. A pulse width is the least width, between the two 50% crossings of the pin, at which Q takes D in the
same way. A pulse that still works when its two ramps meet is given as that width, since a narrower one never
reaches the rail.

Each table is one ngspice deck. The tables are 3 by 3, over the slews 0.0186, 0.51636 and 2.5074 ns of D
(``index_1``) and of the clock (``index_2``). Pulse widths are 3 by 1, over the pin's slew. The outputs carry 1 fF.
For each point the deck first runs the long interval (1 ns plus both ramps) for the reference delay, once for each
clock slew where the clock's edge switches Q. It then brackets the answer and bisects until the bracket is 10 ps
wide, with at most 16 runs in one bracket. The first point's bracket spans the long interval both ways. Each later
point is seeded from its neighbours: the point before it in the row, or the point above it plus the step between its
left neighbour and the one above that. The bracket's half-width is 40 ps plus half the difference of the ramps from
the point before, or plus 1.5 times that step. A bracket that no run closed from one side is moved four widths past
that side, four times at most, and a point that is still not bracketed, or whose long interval fails, stops the
characterisation.

The constraint runs use a largest time step of 20 ps to keep the stage within its budget. ``detff_c_x1``'s
``setup_rising`` of D rising at tt was run both at 20 ps and at 5 ps. The nine entries differed by at most 8 ps
(at D 2.5074 ns and CLK 0.51636 ns) and the reference delays by at most 3.2 ps. The table took 35 s at 20 ps, and
99 s at 5 ps with six other tables running beside it. Signoff's arcs check simulates each constraint again
at one table point: the cell must work at the table's value and be disturbed 30% short of it. Every such item
passes at tt and ss.

Verilog
-------

``esguard verilog`` writes ``verilog/esguard.v`` from each cell's ``cells/NAME/NAME.v``, with one ``specify`` path
for each delay arc of the typical Liberty file. The rise and fall delays of a path are the ``cell_rise`` and
``cell_fall`` entries at the second input slew (index 1, 0.0966 ns) and the second load (index 1, 0.0234 pF).
The flip-flop has an edge path for each clock edge, ``(posedge CLK => (Q +: D))`` and ``(negedge CLK => (Q +:
D))``, and the latch one for G rising and a plain path from D. Each clock edge that D is checked against has a
``$setuphold`` check, the setup and the hold check of that edge in one, which unlike ``$hold`` takes a negative
limit. Its setup and hold are the greater of the ``rise_constraint`` and ``fall_constraint`` entries at the second
slew of both pins (index 1, 0.51636 ns). A test compares every path and check with those entries of the committed
Liberty file.

Errors
------

The characteriser exits with 2 and names the cause for a missing extracted netlist or LEF, netlist ports that do
not match ``char.yaml``, an error in ngspice, a measure that never triggers, an output that does not switch or
does not settle within 2% of the supply, a leakage state that the operating point does not hold, a constraint
point that is never bracketed, a corner that the limits file does not hold, a kit other than ``ihp-sg13g2``, and a
limits or ``char.yaml`` file that cannot be read. The Liberty file of each corner is deleted at the start and
written only when every table of every cell has been simulated, so a failed run leaves none.

With ``--reuse`` a table is read from its run folder, where the deck there is the same text but for its
``.include`` path and its log is complete. The deck holds the sha256 of the netlist, so a changed netlist is run
again. The planted fault ``falling_arc_dropped`` rebuilds the Liberty files this way in its copy of the project.

Transient counts
----------------

These counts were printed by ``esguard characterize`` of this release, run on all eleven cells on a machine with 8
cores.

=====================  ====  ====  ==================================================================
cell                   tt    ss    tables
=====================  ====  ====  ==================================================================
``inv_x1``             98    98    two arcs of 49 points, one route each
``cel2_x1``            252   252   four arcs of 49 points, four input-power tables of 7 points with two
                                   routes each
``detff_c_x1``         954   1012  four arcs of 49 points, eight setup and hold tables and two pulse
                                   widths by bisection, four input-power tables
``dicelat_x1``         617   640   four arcs of 49 points, four setup and hold tables and one pulse
                                   width by bisection, four input-power tables
``inv_x2``             98    98    two arcs of 49 points, one route each
``buf_x1``             98    98    the same
``buf_x2``             98    98    the same
``tiehi_x1``           0     0     no arc, one leakage operating point
``tielo_x1``           0     0     the same
=====================  ====  ====  ==================================================================

Leakage adds one operating point for each state of each cell. The time on two cores is on the CI budget page.
