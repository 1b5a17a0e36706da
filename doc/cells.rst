Cells
=====

The cells of this release are drawn on the row template (:doc:`template`), so every cell is 5.46 um high and a
whole number of 0.48 um sites wide, with guard rings of its own. The C-element DETFF ``detff_c_x1`` and the DICE
latch ``dicelat_x1`` of the first release are not drawn yet.

.. list-table::
   :header-rows: 1
   :widths: 12 8 14 10 30 26

   * - cell
     - sites
     - size (um)
     - area (um2)
     - function
     - devices
   * - ``inv_x1``
     - 4
     - 1.92 x 5.46
     - 10.48
     - inverter, Y = NOT A
     - MN1, MP1
   * - ``tap_x1``
     - 2
     - 0.96 x 5.46
     - 5.24
     - well and substrate tie
     - none
   * - ``fill_x1``
     - 1
     - 0.48 x 5.46
     - 2.62
     - fill that carries the wells, implants and ring stripes across a placement gap
     - none
   * - ``cel2_x1``
     - 15
     - 7.20 x 5.46
     - 39.31
     - improved static C-element, Q follows A and B when they agree and holds otherwise
     - 14, MN1 to MN7 and MP1 to MP7

The schematic of each cell is the hand-written CDL netlist ``cells/NAME/NAME.cdl``, which LVS compares with the
layout. It is never derived from the layout. Every cell has the supply ports VDD and VSS on the rails.

In ``signoff run signoff/esguard.toml`` the checks drc, abutment, lvs, pex, lef, original, rebuilt and lock pass
on these four cells. The run ends in ``SIGNOFF OPEN``, with routed, logic, liberty, arcs and spec open on the
pending list, because the block, the Liberty files and the benches are not built yet.

Device sizes
------------

Every device is ``sg13_lv_nmos`` or ``sg13_lv_pmos`` at L = 0.13 um, with W_n = 0.74 um and W_p = 1.12 um. These
are the widths of the kit's x1 inverter ``sg13g2_inv_1`` in the CDL netlist of the kit's standard-cell library, so
the cells keep its drive ratio. The series stacks of the C-element are at the same unit sizes, as the series
devices of the kit's ``sg13g2_nand2_1`` and ``sg13g2_nor2_1`` are. The sizes of the papers are for predictive
32 nm and 22 nm models and are not carried over.

inv_x1
------

The inverter holds one NMOS and one PMOS device in one column. A is a Metal1 strap from the NMOS gate contact to
the PMOS gate contact, and Y is a Metal1 strap from drain to drain beside it. Both straps cross the inner stripes
between the inner-stripe contacts of the first and the last site.

====  =========
port  direction
====  =========
A     input
Y     output
====  =========

tap_x1
------

The tap cell is a contacted tap column from rail to rail in both rings. The whole cell is one merged stripe column
in each ring, p+ Activ under pSD from the VSS rail to the top of the inner p-stripe, and n+ Activ in NWell from
the bottom of the inner n-stripe to the VDD rail. Both columns are contacted along their length at the centre of
each site, and Metal1 joins those contacts to the rail of their ring. The cell has no devices and no ports other
than VDD and VSS, and its LEF class is CORE WELLTAP. In the block, OpenROAD's ``tapcell`` will place it at row
ends and at the interval that the rings spec gives.

fill_x1
-------

The fill cell is one site holding one merged stripe column in each ring, with the wells, the pSD bands and the
ring stripes of the template. In the block, ``filler_placement`` will place it in the gaps between cells, so that
the rings, wells and implants run on unbroken. Without it, a gap of one site leaves the side stripes of its
neighbours 0.18 um apart (Act.b is 0.21 um) and their side pSD 0.12 um apart (pSD.b is 0.31 um), and a gap of two
sites leaves their NWell 0.16 um apart (NW.b is 0.62 um). Its LEF class is CORE SPACER.

cel2_x1
-------

``cel2_x1`` is the improved static C-element of Anti-Interference Low-Power Double-Edge Triggered Flip-Flop Based
on C-Elements (Section 3.1, Figure 10). Q follows A and B when they agree and holds its last value when they
differ.

====  =========
port  direction
====  =========
A     input
B     input
Q     output
====  =========

==  ==  ====
A   B   Q
==  ==  ====
0   0   0
0   1   hold
1   0   hold
1   1   1
==  ==  ====

Schematic
~~~~~~~~~

The text copy of the paper lacks its transistor diagrams, so the schematic is derived from the paper's prose and
truth table. Section 2.2 gives the rule of the two-input C-element, whose circuit and truth table are Figure 4.
When both inputs are the same the output switches to the input value, and when they differ the previous output is
retained. Table 1 of Section 3.2 uses the same rule for the output stage of the flip-flop. Section 2.2 also says
that the C-element of Figure 4 reverses its input when the inputs agree. That inverting stage drives the internal
node Y here, and the output inverter gives Q the sense of Table 1. Section 3.1 adds a feedback loop to the
C-element (Figure 10), which makes it a latch that holds its output state statically, and says that the added
transistors strengthen the pull-up and pull-down and lower the delay.

The reading taken here is that Y is the complement of the majority of A, B and Q, with the pull-down
A·B + A·Q + B·Q and the dual pull-up, and that Q = NOT Y. When A and B agree, the A·B stack drives Y with no contention. When
they differ, the Q-gated paths hold Y, so no weak keeper fights a transition. Once Q switches, its paths add to
the A·B stack, which is the stronger pull-down and pull-up that the paper describes.

The branches are drawn as three series pairs, 14 transistors with the output inverter, rather than in a merged
form such as A·(B + Q) + B·Q, because each internal node then has two terminals, which the Metal1-only middle band
can wire.

==================  ===============  ===============  ==================
branch              pull-down        pull-up          middle nodes
==================  ===============  ===============  ==================
Q and A             MN1, MN2         MP1, MP2         z1, w1
A and B             MN3, MN4         MP3, MP4         m, n
B and Q             MN5, MN6         MP5, MP6         z2, w2
output inverter     MN7              MP7
==================  ===============  ===============  ==================

Layout
~~~~~~

The cell is 15 sites wide. Each series pair lies on one strip of Activ, with its middle node as the diffusion
shared by its two gates. The gate columns from left to right are Q, A, A, B, B, Q on both halves, with the NMOS
device of the output inverter one column right of the last Q column and its PMOS device one column left of the
first. A is a Metal1 strap over both A columns, joined in the NMOS gate-contact row, and B is one over both B
columns, joined in the PMOS gate-contact row. Y runs on the lower underpass and joins the Y drains of the stacks
with the gates of the output inverter at both ends. Q runs on the upper underpass and joins the two Q gate columns
with the drains of the output inverter. The inner-stripe contacts are at sites 0, 8 and 14
(``INNER_CONTACT_SITES``), clear of the straps that cross the inner stripes.

The internal node Y is labelled on Metal1, with the schematic's net name, for the later decks.

Simulation
~~~~~~~~~~

A one-off transient was run on the extracted netlist ``build/extracted/cel2_x1.spice``, written by
``signoff extract signoff/esguard.toml cel2_x1``, in ngspice with the kit's ``mos_tt`` models at 1.2 V and a
5 fF load on Q. A and B walked through the steps below, and Q was read at the end of each step. Q follows the truth table in every
step, with Q within 10 uV of a rail at every reading. The deck was written in a scratch folder and is not committed;
it was run again on the netlist extracted from the present layout, after the B and Q pin straps were widened to the
routing tracks, with the same readings. The committed truth-table bench ``cel2_truth`` comes with step 5 of the plan's order of work.

====  ==  ==  ==========  ======
step  A   B   Q expected  Q read
====  ==  ==  ==========  ======
1     0   0   0           0
2     1   0   0 (hold)    0
3     1   1   1           1
4     0   1   1 (hold)    1
5     0   0   0           0
6     0   1   0 (hold)    0
7     1   1   1           1
8     1   0   1 (hold)    1
9     0   0   0           0
====  ==  ==  ==========  ======
