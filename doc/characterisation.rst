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
``verilog/esguard.v``                         each cell's Verilog model with the typical delays in ``specify``
``cells/NAME/char.yaml``                      what is measured on each cell: pins, function, arcs and routes
============================================  ==============================================================

The corners come from the specification's limits file (``[[corner]]``, with its process, supply, temperature and
Liberty file name) and are never written a second time. The device models are the kit's ``cornerMOSlv.lib``
section of the corner's process, with the PSP103 OSDI model. The library header is taken from the kit's
standard-cell Liberty at the same supply and temperature: the units, the thresholds, the defaults, the operating
conditions and the table templates ``TIMING_DELAY_7x7ds1``, ``POWER_7x7ds1`` and ``passive_POWER_7x1ds1``. The
files are written with the ``liberty-parser`` package, and their first lines say that they are generated and by
which command.

Cell models
-----------

==============  ==============================================================================================
cell            Liberty model
==============  ==============================================================================================
``inv_x1``      combinational, Y = !A, with a negative-unate arc from A
``cel2_x1``     ``statetable ("A B", "IQ")`` with the rows L L to L, H H to H and hold (N) otherwise, Q = IQ, and
                positive-unate arcs from A and from B, with the internal power of A and B while Q holds
``tap_x1``      area and the supply pins VDD and VSS, with ``dont_touch`` and ``dont_use``
``fill_x1``     the same, and ``is_filler_cell``
==============  ==============================================================================================

Every cell has the ``pg_pin`` groups VDD (``primary_power``) and VSS (``primary_ground``), with a ``voltage_map``
of the corner's supply. The area is the LEF outline of the cell. ``detff_c_x1`` and ``dicelat_x1`` are
characterised in the next step and are not in the Liberty files yet. Their Verilog models are in
``verilog/esguard.v`` without a ``specify`` block.

Routes
------

The inputs of a cell are walked into the state before each measured edge along a route, a list of input vectors
in ``char.yaml`` that starts from the operating point of its first vector. The first vector must set the state of
a holding cell, and ``cel2_x1``'s routes start at 00 or 11. The characteriser evaluates the function or the
statetable along each route and refuses a route whose last step does not make the stated output edge, moves more
than one input, or (for the internal power of an input) moves an output.

The edges of the route are 50 ps ramps. The first lies 0.3 ns after the start. An edge that leaves the outputs
where they were is followed by 1 ns, and an edge that moves an output by 1 ns plus 30 ns for each picofarad of
load, so that the output settles before the next edge. The measured edge is the last.

Where a table has several routes, each entry is the greatest value of any route. ``cel2_x1`` has two routes for
each output edge: the short one and one that first switches the output the other way, which leaves other charges
on the series-stack nodes. In the run whose counts are given below, the two routes of ``cel2_x1`` differed by at
most 1.5% in delay and in energy and by 0.4% in slew, at both corners.

Tables and waveform
-------------------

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
``rise_power`` come from the same transients, and so do their falling counterparts.

Each process runs in its own folder, ``build/char/CORNER/CELL/TABLE``, with one thread, and the processes share the
cores through a pool of ``-j`` workers (by default one for each core that the process may use). The
characteriser prints a line as each table finishes and, at the end, the number of transients of each cell and
corner.

Energy, capacitance and leakage
-------------------------------

Internal energy is taken from the charge that the VDD source delivers from the start of the measured edge to the
end of the run, less the standing current at the end times the same interval, times the supply. For a rising
output the energy of the load, C times VDD squared, is taken off, so ``rise_power`` and ``fall_power`` of the
output hold the cell's own energy for each edge, in pJ. The internal power of an input pin (``cel2_x1``'s A and
B) is measured in the same way on routes whose last edge leaves Q where it was, at the first load, on the passive
template over input slew.

The input capacitance is the charge that the input's source delivers during the measured edge, less its
standing current, over the swing. It is taken at the second slew (0.0966 ns) and the first load (1 fF) of every
arc that moves the pin, as ``rise_capacitance`` and ``fall_capacitance`` for the greatest value of each edge, and
``capacitance`` is their mean.

Leakage is taken from one operating point that holds one copy of the cell for each state, each copy with its own
sources. The outputs are given nodesets at their levels, so that a holding cell settles in the state that its
route reaches, and the run is refused when an output ends elsewhere. The power counts every source, the supply and
the inputs. ``leakage_power`` is given for each state with a ``when`` of the input and output levels, and
``cell_leakage_power`` is their mean. A transient would not serve here, because the series-stack nodes that an
NMOS device charges towards VDD creep for microseconds. In ``cel2_x1``'s state A = 0, B = 1 the supply current
was 9.8 nA between 5 and 10 ns after the edge and still 0.47 nA after 200 ns, against 0.16 nA at the operating
point.

Errors
------

The characteriser exits with 2 and names the cause for a missing extracted netlist or LEF, netlist ports that do
not match ``char.yaml``, an error in ngspice, a measure that never triggers, an output that does not switch or
does not settle within 2% of the supply, a corner that the limits file does not hold, a kit other than
``ihp-sg13g2``, and a limits or ``char.yaml`` file that cannot be read. The Liberty file of each corner is deleted
at the start and written only when every table of every cell has been simulated, so a failed run leaves none.

Verilog
-------

``esguard verilog`` writes ``verilog/esguard.v`` from each cell's ``cells/NAME/NAME.v``, with one ``specify`` path
for each timing arc of the typical Liberty file. The rise and fall delays of a path are the ``cell_rise`` and
``cell_fall`` entries at the second input slew (index 1, 0.0966 ns) and the second load (index 1, 0.0234 pF).
A test compares every path with that entry of the committed Liberty file.

Transient counts
----------------

These counts were printed by ``make lib`` of this release, on a machine with 8 cores.

========  ===========  ==========  =================================================================
corner    cell         transients  tables
========  ===========  ==========  =================================================================
tt        ``inv_x1``   98          two arcs of 49 points, one route each
tt        ``cel2_x1``  448         four arcs of 49 points, two routes each, and four input-power
                                   tables of 7 points, two routes each
ss        ``inv_x1``   98          as at tt
ss        ``cel2_x1``  448         as at tt
========  ===========  ==========  =================================================================

Leakage adds one operating point for each cell and corner. The run took 85 s on 8 cores. The time on two cores is
on the CI budget page.
