Cells
=====

The cells of this release are drawn on the row template (:doc:`template`), so every cell is 5.46 um high and a
whole number of 0.48 um sites wide, with guard rings of its own. The first release holds six cells and the
second adds five: a second inverter drive, two buffers and the tie cells.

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
   * - ``detff_c_x1``
     - 40
     - 19.20 x 5.46
     - 104.83
     - C-element double-edge flip-flop, Q takes D at both edges of CLK
     - 48, MN1, MN2, MP1, MP2, MNA1 to MPB7, MNQ8 and MPQ8
   * - ``dicelat_x1``
     - 25
     - 12.00 x 5.46
     - 65.52
     - DICE latch, Q follows D while G is high and holds while G is low
     - 26, MN1 to MP4, MNA1 to MPA4 and six inverters
   * - ``inv_x2``
     - 5
     - 2.40 x 5.46
     - 13.10
     - inverter at twice the drive, Y = NOT A
     - 4, MN1, MN2, MP1, MP2
   * - ``buf_x1``
     - 6
     - 2.88 x 5.46
     - 15.72
     - buffer, X = A
     - 4, MN1, MP1 (input stage), MN2, MP2
   * - ``buf_x2``
     - 7
     - 3.36 x 5.46
     - 18.35
     - buffer at twice the output drive, X = A
     - 6, MN1, MP1 (input stage), MN2, MN3, MP2, MP3
   * - ``tiehi_x1``
     - 5
     - 2.40 x 5.46
     - 13.10
     - tie-high, HI = 1
     - 3, MP1, MN1, MN2
   * - ``tielo_x1``
     - 5
     - 2.40 x 5.46
     - 13.10
     - tie-low, LO = 0
     - 3, MN1, MP1, MP2

The schematic of each cell is the hand-written CDL netlist ``cells/NAME/NAME.cdl``, which LVS compares with the
layout. It is never derived from the layout. Every cell has the supply ports VDD and VSS on the rails.

In ``signoff run signoff/esguard.toml`` the checks drc, abutment, lvs, pex, lef, original, rebuilt, lock, logic,
liberty, arcs and faults pass on these eleven cells at tt and ss (see the Characterisation page for the Liberty
files), the truth benches ``cel2_truth``, ``detff_truth`` and ``dicelat_truth`` and the glitch benches
``detff_glitch2`` and ``detff_glitch4`` pass at tt and ss with the held-state current of each truth bench (see
the Benches page), and ``routed`` passes on the block ``rowtest`` (see the Block page). The run ends in
``SIGNOFF OPEN``, with spec open only for the row ``detff_area``, because signoff's spec check measures the
bounding box of the drawn shapes, with the NWell past the cell's sides, and not the cell's outline (see the
``detff_c_x1`` section). ``dicelat_area`` passes even on that bounding box. signoff's arcs check has no arc to
simulate in the tie cells, so it does not simulate their leakage again, and their leakage deck is compared with
the kit's tie cells instead (see ``tiehi_x1`` and ``tielo_x1``).

Device sizes
------------

Every device is ``sg13_lv_nmos`` or ``sg13_lv_pmos`` at L = 0.13 um, with W_n = 0.74 um and W_p = 1.12 um, but
for the storage devices of ``dicelat_x1`` (see its section) and the input stage of ``buf_x1``. These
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
routing tracks, with the same readings. The committed bench ``cel2_truth`` below has since taken its place.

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

The bench ``benches/cel2_truth.sp`` runs in ``signoff run`` on the extracted netlist at tt and ss. Each input is
driven through a switch onto 5 fF, so that an opened switch leaves the input floating at its last level, as a
latch in its high-impedance state leaves the input of the C-element that it feeds. The bench takes 22 rows of
4 ns. The first nine drive both inputs through 00 and 11 and enter each hold row from both sides, and the rest
float A at 1 and at 0, then B, while the other input moves. Q is read 2 ns after the input edge of each row,
against 90% and 10% of the supply, and the bench prints the number of rows that differ from the table as
``mismatches``. ``signoff run signoff/esguard.toml`` gave 0 at tt and 0 at ss.

The planted fault ``tests/faults/cel2_hold_lost.patch`` ties off the gates of MN1 and MP1 and gives MN6 and MP6
the input B in place of Q, in the schematic and the layout alike, so that LVS stays clean and Q follows B. The
faults check of the same run caught it with 5 mismatching rows at tt and at ss.

detff_c_x1
----------

``detff_c_x1`` is the double-edge flip-flop of Anti-Interference Low-Power Double-Edge Triggered Flip-Flop Based
on C-Elements (Sections 3.1 to 3.3, Figure 11). Q takes the value of D at every rising and every falling edge of
CLK and holds it between edges.

====  =========
port  direction
====  =========
CLK   input
D     input
Q     output
====  =========

Schematic
~~~~~~~~~

Section 3.1 describes the flip-flop as a clock tree of the inverters INV1 and INV2, the two latches LA and LB
built from the improved static C-element, and an output stage. Section 3.2 says that LA and LB latch D while the
clock is high and while it is low, that a latch in its turn-off state is in high impedance and does not affect
the C-element that it feeds, that at most one of A and B is in that state at any time, and that Q equals D only
when A and B agree. Table 1 gives the output stage's rule for A, B and Q with the high-impedance rows.

The reading taken here is that INV1 drives CKB from CLK and INV2 drives CK from CKB, that LA is a C-element on D
and CK with output A, that LB is one on D and CKB with output B, and that the output stage is one on A and B that
drives Q. LA drives A when D equals CK and holds it otherwise, which is its high-impedance state, and LB drives B
when D equals CKB. Exactly one latch drives at any time, so at most one of A and B is held, as Section 3.2 says.
A can then only rise while CLK is high and only fall while CLK is low, and B the reverse, so each changes at most
once in a clock phase, whatever D does. At a clock edge the latch that has just been released takes D, A and B
agree, and Q takes D. Between edges A and B differ whenever D has changed, so the output stage holds Q, which
is the behaviour of the glitch waveform of Section 3.3.

Each of the three stages is the static C-element of ``cel2_x1``: the inner node (YA, YB, YQ) is the majority
complement of the two inputs and the stage output, in three series pairs per half, and an inverter drives the stage
output from it. In the output stage that inverter (MNQ7, MPQ7) drives the inner node QF, which gates the series
pairs, and a second inverter (MNQ8, MPQ8) drives Q from YQ. The stage therefore holds its new state as soon as QF
has switched, so its hold time does not depend on the load on Q. The flip-flop has 48 transistors, against the 32 of
the paper's Table 2. The text copy of the paper lacks the transistor diagram of Figure 10, so the split of the
paper's 32 among its stages is not known. The three stages keep the 14-transistor form of ``cel2_x1``, with the
second inverter beside the output stage, so that one derivation and one layout pattern serve every C-element of the
library. A merged form with a parallel pair per half (12 transistors a stage) would save six transistors but was not
drawn, and the area row ``detff_area`` (110 um2) is met without it.

=====================  =========================  ==================  ==============  =================
stage                  function                   devices             inner node      series middles
=====================  =========================  ==================  ==============  =================
INV1                   CKB = NOT CLK              MN1, MP1
INV2                   CK = NOT CKB               MN2, MP2
LA                     A = C(D, CK)               MNA1 to MPA7        YA              ma, za1, za2, pa,
                                                                                      wa1, wa2
output stage           QF = C(A, B), Q = QF       MNQ1 to MPQ8        YQ              mq, zq1, zq2, pq,
                                                                                      wq1, wq2
LB                     B = C(D, CKB)              MNB1 to MPB7        YB              mb, zb1, zb2, pb,
                                                                                      wb1, wb2
=====================  =========================  ==================  ==============  =================

Every device has W_n = 0.74 um or W_p = 1.12 um at L = 0.13 um, as in ``cel2_x1``. The output inverter MNQ8 and
MPQ8 has the devices of the kit's ``sg13g2_inv_1``, so Q drives like an x1 cell.

Layout
~~~~~~

The cell is 40 sites wide (19.20 um, 104.83 um2). From left to right it holds the two clock inverters on one
strip, then LA, the output stage, the output inverter on a strip of its own and LB. The output stage lies
between LA and LB, so that A and B are as far apart as the row allows.

Each stage lies on one strip of Activ per half, with the gate columns in1, in2, in2, o, o, in1 and Y from left to
right, where o is the stage output and in1 and in2 are its inputs (D and CK for LA, B and A for the output
stage, D and CKB for LB). Along the strip the diffusions are Y, m, VSS, z1, Y, z2, VSS and the stage output, so the
series pairs in1 with in2, in2 with o and o with in1 share their Y and VSS diffusions with their neighbours. The two o columns are 0.96 um apart, with the Y drain between them, so that
its strap can rise between their gate contacts and its underpass contact keeps Gat.b to theirs on the other
track. Y runs on the lower underpass to the gate of the stage's inverter, and the stage output runs on the upper
underpass from the inverter drain to the two o columns. The two in2 columns are joined in both gate-contact rows
and cross the middle band on one strap. In the output stage the stage output is QF, and YQ's lower underpass
continues to the gate of the output inverter MNQ8 and MPQ8, whose strip has Q at its left and the supplies at
its right.

CK reaches LA's in2 strap on the upper underpass, under LA's Y and D straps. A continues on LA's upper underpass
into the output stage, to its in2 strap. D, CKB and B cross other stages in Metal2, on horizontal lines at
y = 2.07, 2.52 and 2.93 um, which the LEF covers with OBS. The pins CLK, D and Q are vertical Metal1 straps
centred on the routing tracks at x = 1.20, 3.12 and 12.72 um. The inner-stripe contacts are at sites 0, 8, 18,
28, 31 and 39 (``INNER_CONTACT_SITES``), in gaps between straps that the column positions keep free. The nets
A, B, CK, CKB, YA, YB, YQ and QF are labelled on Metal1 with the schematic's names.

A and B are a critical pair. Their drain diffusions are the Activ of the drains of MNA7 and MPA7, at x = 6.695
to 7.035 um, and of MNB7 and MPB7, at x = 18.125 to 18.465 um, in the NMOS zone (y = 0.48 to 1.22 um) and the
PMOS zone (y = 3.86 to 4.98 um). The spacings below follow from those drawn coordinates, and
``esguard pairs detff_c_x1`` in ``make decks`` gave the same values (see the QA decks page).

============  ==============  =============
A drain       B drain         spacing (um)
============  ==============  =============
NMOS          NMOS            11.09
PMOS          PMOS            11.09
NMOS          PMOS            11.40
PMOS          NMOS            11.40
============  ==============  =============

The spec row ``detff_area`` (at most 110 um2) holds for the outline of 104.83 um2, which is the figure
``detff_c_x1.area_um2`` that signoff's lvs check reports and the LEF size. Signoff's spec check reads the same
figure as the bounding box of all drawn shapes instead, 20.00 by 6.10 um (122.0 um2), because the NWell reaches
0.40 um past each side of the cell and above the VDD rail so that abutted wells merge. The row is therefore on the
pending list with a reason that starts with 'tool:', and ``tests/test_area.py`` holds the outline in
``lef/esguard.lef`` to the row's limit in its place. The stretch row ``detff_area_goal`` (66 um2) is not met.

Simulation
~~~~~~~~~~

The bench ``benches/detff_truth.sp`` runs in ``signoff run`` on the extracted netlist at tt and ss, with 80 ps
edges and 4 fF on Q. Two clock edges with D low set A, B and Q, and then the clock runs in phases of 6 ns while D
moves 2 ns and 4 ns into a phase, rising and falling in both phases, and changes and returns within a phase four
times. A, B and Q are sampled 1.5 ns after each of the 21 edges that follow, read as 1 above 90% and as 0 below
10% of the supply, and compared with the values that the reading above gives for D and CLK. Each sample also
reaches two rows of Table 1, the row of its A and B and the high-impedance row of the latch that D and CLK turn
off, where every row but 00 and 11 needs Q unchanged since the previous sample. The bench prints the count of
wrong A, B and Q values plus the rows of Table 1 that were never reached as ``mismatches``.
``signoff run signoff/esguard.toml`` gave 0 at tt and 0 at ss.

The planted fault ``tests/faults/clk_swap.patch`` gives latch LA the clock CKB in place of CK, in the schematic and
the layout, where LA's in2 strap leaves the CK underpass and takes a via on the CKB line in Metal2. LA and LB are
then the same circuit and A equals B at every sample. The faults check of the same run caught it with 20
mismatches at tt and at ss. On the faulted schematic, ``signoff sim signoff/esguard.toml detff_truth
--schematic`` also gave 20 at both corners, of which 18 are wrong values and 2 are the unreached rows 01 and 10.

dicelat_x1
----------

``dicelat_x1`` is a latch, transparent while G is high: Q follows D while G is high and keeps the value that D had
at the fall of G while G is low. Its state is held by the four nodes X1 to X4 of the dual interlocked storage
cell of Upset Hardened Memory Design for Submicron CMOS Technology (Calin, Nicolaidis and Velazco).

====  =========
port  direction
====  =========
D     input
G     input
Q     output
====  =========

Schematic
~~~~~~~~~

The PMOS of node Xi is gated by the node before it and its NMOS by the node after it, in the ring X1 X2 X3 X4:
MP1 on X4 and MN1 on X2, MP2 on X1 and MN2 on X3, MP3 on X2 and MN3 on X4, MP4 on X3 and MN4 on X1. The cell holds
X1 = X3 and X2 = X4 = NOT X1. A node flipped alone turns on one device of each neighbour and turns off the other,
so the neighbours keep their values and the flipped node is driven back by its own devices. Two nodes of a pair
(X1 with X3, or X2 with X4) flipped together flip the cell, which is why those pairs are placed apart.

While G is high, a transmission gate on each node (MNAi on G and MPAi on GB) writes X1 and X3 from DP, a copy of
D, and X2 and X4 from DN, its complement, so each pair is written together and all four nodes are driven. GB
comes from the enable inverter MNGB and MPGB. D drives gates only: MNDN and MPDN drive DN from D, and MNDI and
MPDI drive DI from D, from which MNDP and MPDP drive DP. The output inverter MNQ and MPQ drives Q from X4, which
holds the complement of D, and touches the storage ring with its gate alone. The cell has 26 transistors.

==============================  ===================================  ========================  ==================
devices                         function                             W_n / W_p (um)            nets
==============================  ===================================  ========================  ==================
MNDN, MPDN                      DN = NOT D                           0.74 / 1.12               D, DN
MNDI, MPDI                      DI = NOT D                           0.74 / 1.12               D, DI
MNDP, MPDP                      DP = NOT DI                          0.74 / 1.12               DI, DP
MNGB, MPGB                      GB = NOT G                           0.74 / 1.12               G, GB
MNA1 to MPA4                    transmission gates of X1 to X4       0.74 / 1.12               G, GB, DP, DN
MN1 to MP4                      storage ring                         0.30 / 0.42               X1 to X4
MNQ, MPQ                        Q = NOT X4                           0.74 / 1.12               X4, Q
==============================  ===================================  ========================  ==================

The write path and its sizes follow from two runs of the truth walk below on the schematic, in ngspice with the
kit's models, made while the cell was designed. Their scratch scripts were not kept, so these figures stand as
design notes and not as results of the project's benches.

* The first form had all devices at 0.74 / 1.12 um and DP driven from DN by one inverter. It failed the walk at
  every corner: at tt it printed 12 mismatches. When G opened, the storage devices of X2 and X4 held DN down
  through their gates (to 0.29 V at ss), so DP, taken from DN, never fell and X1 and X3 were not written either.
* With the storage devices at W_n = 0.30 and W_p = 0.42 um and the DP path driven from D through DI, the walk
  printed 0 mismatches at ss (1.08 V, 125 C), tt (1.2 V, 25 C), ff (1.32 V, -40 C), sf and fs (1.08 V, at -40 C
  and 125 C), and still 0 everywhere with the three inverters of DN, DI and DP scaled down to half their widths.
  With the storage devices at 0.74 / 1.12 um and the same path, the walk passed at full width but failed at every
  one of these corners except fs at -40 C once those three inverters were scaled to 0.7.

The write wins because each node is driven through a transmission gate of W_n = 0.74 and W_p = 1.12 um, from an
inverter of the same size, against one storage device: a node falling to 0 through the NMOS of its gate meets a
storage PMOS of 0.42 um, and a node rising to 1 through the PMOS of its gate meets a storage NMOS of 0.30 um.
As soon as the pair falling to 0 passes the switching point of the ring, the two storage devices that fought the
write turn off and the ring completes it. At ss both device types are slow together, so these ratios hold as at
tt; the corners that move the ratio are sf and fs, which the run above covered. DP does not depend on DN, so the
fight on DN while the ring flips cannot hold back the write of X1 and X3. The storage widths are close to the
0.42 um keepers of the kit's ``sg13g2_dlhq_1``.

Layout
~~~~~~

The cell is 25 sites wide (12.00 um, 65.52 um2). From left to right it holds the DN and DI drivers on one strip;
then one strip with the enable inverter, the DP driver and the access and storage columns of X1 and X2; the strip
of X3 and X4; and the output inverter. A node strip has, on each half, the columns access, storage, storage,
access, with the two storage columns sharing their supply contact. Each node's drain lies between its access
column and its storage column, which are 0.86 um apart, the least that keeps their two contacts Cnt.b apart, so
that the drain strap rises between their gate contacts. The storage devices are narrower, so the drain's Activ
and its Metal1 pad step down to their height beside them. DP's drain lies between its driver and the first access
column in the same way. DN's strap from the NMOS to the PMOS pad is at the right end of the X3 X4 strip.

Inside a strip, the NMOS gate of one storage column and the drain of the next node meet on a Metal1 link between
the inner stripes, and a drain meets the PMOS gate of the next storage column on a second link above it. G runs on
the lower underpass from its pin to the four access columns, and DI on the upper underpass under the G pin to the
DP driver. X1, X3, X2, X4 and GB cross the strips in Metal2 on horizontal lines at y = 1.44, 1.85, 2.67, 3.15
and 3.64 um; GB's vias on the PMOS gate pads of the access columns have their Metal1 pads turned along the line.
DN and DP run in Metal2 over the device zones, at y = 0.545 and 0.955 um on the NMOS pads and 4.66 and 4.25 um
on the PMOS pads, because each joins its NMOS and PMOS pads at one strap only, DP's beside its driver and DN's at
the end of the X3 X4 strip. The LEF covers every Metal2 line with
OBS, and the pins D, G and Q are vertical Metal1 straps at x = 1.02, 2.965 and 10.57 um. The inner-stripe
contacts are at sites 0, 4, 14 and 24 (``INNER_CONTACT_SITES``), in the two breaks between strips and at the
ends. X1 to X4, GB, DN, DI and DP are labelled on Metal1 with the schematic's names.

The drain diffusions of X1 and X3, and of X2 and X4, are 2.52 um apart, edge to edge, in each half, so the pairs
of the critical-pair table are apart by more than the 2.0 um limit; the neighbours' NMOS-to-PMOS spacings are
larger still. The table gives each spacing as drawn. Each diffusion is the Activ between a node's access gate and
its storage gate: X1 at x = 4.40 to 5.13 um, X2 at 5.77 to 6.50, X3 at 7.65 to 8.38 and X4 at 9.02 to 9.75, in
the NMOS zone (y = 0.48 to 1.22 um, and to 0.78 um beside the storage gate) and the PMOS zone (y = 3.86 to
4.98 um, and from 4.56 um beside the storage gate). The full-height part of a drain reaches 0.34 um from its
access gate (to x = 4.74 um for X1, from x = 6.16 um for X2), and a mixed pair meets at the corners of those
parts, 2.64 um apart in y. The values follow from those coordinates, and ``esguard pairs dicelat_x1`` in
``make decks`` gave the same (see the QA decks page).

======  ======  =============  =============
node    node    diffusions     spacing (um)
======  ======  =============  =============
X1      X3      NMOS, NMOS     2.520
X1      X3      PMOS, PMOS     2.520
X2      X4      NMOS, NMOS     2.520
X2      X4      PMOS, PMOS     2.520
X1      X2      NMOS, PMOS     2.998
X1      X2      PMOS, NMOS     2.998
X2      X3      NMOS, PMOS     2.880
X2      X3      PMOS, NMOS     2.880
X3      X4      NMOS, PMOS     2.998
X3      X4      PMOS, NMOS     2.998
X4      X1      NMOS, PMOS     5.273
X4      X1      PMOS, NMOS     5.273
======  ======  =============  =============

The spec row ``dicelat_area`` (at most 80 um2) passes in ``signoff run signoff/esguard.toml`` at 78.08 um2, the
bounding box of all drawn shapes (12.80 by 6.10 um, with the NWell past the sides), and the outline is 65.52 um2.
The stretch row ``dicelat_area_goal`` (62 um2) is not met, by either measure.

Simulation
~~~~~~~~~~

The bench ``benches/dicelat_truth.sp`` runs in ``signoff run`` on the extracted netlist at tt and ss, with 80 ps
edges and 4 fF on Q. One edge of G or of D comes every 4 ns from 1 ns. G opens with D low, D rises and falls
twice, and G falls with D high; D then toggles three times. G opens with D low, D rises and falls, and G falls
with D low; D toggles three times again. G then opens with D high and closes 4 ns later, after a write from 0 to
1, and D toggles three times once more. Q is sampled 1.5 ns after each of the 20 edges, read as 1 above 90% and
as 0 below 10% of the supply, and compared with D while G is high and with the value at the last fall of G while
G is low. The bench prints the count of wrong samples as ``mismatches``. ``signoff run signoff/esguard.toml`` gave
0 at tt and 0 at ss.

The planted fault ``tests/faults/dicelat_q_from_x3.patch`` gives the output inverter X3 in place of X4, in the
schematic and the layout, where its gate strap leaves X4's Metal2 line and takes a via on X3's. Q is then the
complement of the right value at every sample. The faults check of the same run caught it with 20 mismatches at
tt and at ss, and ``signoff run --only drc,lvs`` on a faulted copy passed, so DRC and LVS stay clean under it.

inv_x2
------

The inverter at twice the drive holds two fingers of the ``inv_x1`` devices on each half, MN1 and MN2 (0.74 um)
and MP1 and MP2 (1.12 um), which share the Y drain. The contact columns of the two fingers are 0.86 um apart
across that drain, the least that keeps the contacts Cnt.b apart, so that the Y strap rises between the gate
contacts. A joins the two gate columns on the lower underpass, under the Y strap. The cell is 5 sites wide, and
its ports are A (input) and Y (output).

buf_x1
------

The buffer is an input inverter (MN1 0.37 um, MP1 0.56 um) that drives the internal net Y, and an output inverter
at the ``inv_x1`` sizes (MN2 0.74 um, MP2 1.12 um) that drives X. The stage ratio is 2. A then loads its driver
at about half the load of ``inv_x1``, and the input stage drives the output stage at a fan-out near two. In a
schematic sweep at tt (0.0966 ns input, 23.4 fF load), run once for the sizing and not kept, a ratio of 1 gave 139 and 133 ps rise and fall delay, 2
gave 157 and 154 ps and 2.9 gave 167 and 170 ps. The ratio of 2 keeps A's load low at a delay within 13% of the
fastest. The two inverters lie on strips of their own, each with its supply at the left, and their gates are
1.035 um apart so that the Y stub keeps Metal1 space to the output stage's supply pad. The cell is 6 sites wide,
and its ports are A (input) and X (output).

buf_x2
------

The buffer at twice the output drive is an input inverter at the ``inv_x1`` sizes (MN1, MP1) and an output
inverter of two fingers on each half (MN2 and MN3 at 0.74 um, MP2 and MP3 at 1.12 um) that share the X drain.
The stage ratio is 2, so A loads its driver as ``inv_x1`` does. In the same sweep a ratio of 1.4 gave 111 and
111 ps, 2 gave 120 and 121 ps, and 2.9 gave 133 and 136 ps. One strip on each half holds, from left to right,
the Y drain, the input gate, the supply shared with the first output finger, that finger, the X drain and the
second finger. Y runs on the lower underpass from its drain strap to both output gate columns. The cell is 7
sites wide, and separate strips would take 8.

tiehi_x1 and tielo_x1
---------------------

A tie cell holds an input of another cell at a rail through a device, so that no gate oxide of the block sits on
a supply net alone. In ``tiehi_x1``, MP1 drives HI from VDD with its gate on the inner net n. MN1, whose gate is
HI, holds n at VSS. MN2 is an NMOS diode on n (gate and drain on n, source on VSS). It pulls n down at power-up,
and it removes the second stable state with n high and HI floating low. Without MN2, ``esguard static`` finds
that state and reports HI and n without a hold path. ``tielo_x1`` is the dual, with MN1 driving LO to VSS from
the inner net n, MP1 holding n at VDD with its gate on LO, and the PMOS diode MP2 on n. Every device has the unit
width of its type, because in the held state no device carries a current and a wider one only restores the
output faster after a disturbance. The two devices of one type share the n diffusion, with the gates 0.85 um
apart and a contact column for each, so that the strap to the diode's gate keeps Metal1 space. This takes 1.66 um
of Activ, so each cell is 5 sites wide. The LEF classes are CORE TIEHIGH and CORE TIELOW.

The Liberty view of a tie cell has the output's constant function, no timing group and the leakage of its one
state (see the Characterisation page). ``tests/test_tie.py`` runs the same leakage deck on the kit's
``sg13g2_tiehi`` and ``sg13g2_tielo`` netlists and meets the kit's Liberty leakage within 5%.

Datasheet
---------

The tables give the characterised cells at one point of their tables beside the kit's cells at the same point of
the kit's Liberty file for the same corner. Delays and output slews are taken at an input slew of 0.0966 ns and a
load of 0.0234 pF (index 1 of both axes, the entry that the Verilog ``specify`` delays take). The kit's
``sg13g2_inv_2`` and ``sg13g2_buf_2`` have 0.0468 pF as the second point of their load axis, so their entries at
0.0234 pF are interpolated linearly between 0.001 and 0.0468 pF. Setup and hold are
taken at a slew of 0.51636 ns on both pins (index 1 of the constraint tables), as the greater of D rising and D
falling. The clock energy is the clock pin's internal power of one edge at 0.0966 ns with D steady. For the kit's
cells it is the mean of the groups where D equals Q (and ``RESET_B`` is high). The figures are read from
``lib/esguard_typ_1p20V_25C.lib`` and ``lib/esguard_slow_1p08V_125C.lib`` as written by ``make lib`` of this
release, and ``esguard datasheet`` writes the tables.

.. include:: datasheet.inc

The tie cells' table gives the area from the Liberty and the leakage of their one state.

``inv_x1`` has the device sizes of ``sg13g2_inv_1`` and its delays are 6 to 10% shorter at tt and 4 to 8%
shorter at ss. The kit's tables come from a characterisation whose netlist and settings are not part of the kit,
so the difference has not been traced. ``cel2_x1`` takes two to two and a half times the delay of the inverter,
because Q follows the internal node Y through the output inverter and Y is pulled through stacks of two devices.

``inv_x2`` is within 7% of ``sg13g2_inv_2`` in delay (5 to 7% slower at tt, 0 to 3% at ss) and has shorter
output slews. ``buf_x2`` is within 3% of ``sg13g2_buf_2`` at both corners. ``buf_x1`` is 9 to 13% slower than
``sg13g2_buf_1``, because its input stage is half the size of ``inv_x1``, which keeps the load on A near half of
``inv_x1``'s. Every new cell is larger than its kit cell, because each carries its own guard rings and a whole
number of sites of 0.48 um. The tie cells are 13.10 um2 against the kit's 7.26 um2, with about three quarters of
the kit's leakage (42.0 against 58.1 pW at tt). The figures of both tie cells are the same, because their
leakage is the gate leakage of the two devices that conduct.

``detff_c_x1`` samples D at both clock edges, so at equal data rate it runs at half the clock of ``sg13g2_dfrbp_1``.
Its clock-to-Q is 529 to 603 ps at tt, about twice the kit flip-flop's, because after the two clock inverters Q
passes through two C-element stages, the latch and the output stage, each of them a stack of two devices followed by
an inverter. Its setup is shorter than the kit flip-flop's, but its hold is 623 to 649 ps at tt against the kit's
-94 ps. D must stay until the latch that the clock edge closes has switched, because a C-element latch holds by
disagreement of its inputs, so a D that turns back before the latch output has moved cancels the capture. The
``dicelat_x1`` hold is negative (-288 ps at tt), because D reaches the transmission gates through one or two
inverters, and its setup of 556 ps is longer than its D to Q delay of 293 to 312 ps.
