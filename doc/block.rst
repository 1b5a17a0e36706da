Block
=====

The block ``rowtest`` shows that the cells place, route and stream in a real block on the row template.
OpenROAD places and routes it, and ``signoff run signoff/esguard.toml`` runs the DRC and LVS of the result in its
``routed`` check. ``make block`` runs both steps, ``make all`` includes it, and CI runs it as the stage "route and
stream".

Netlist
-------

``flow/rowtest.v`` is a structural netlist of the library's cells, not synthesised, because the library has no
logic gates for synthesis. It is a chain of ten stages. Stage i:

* samples its input in a DETFF (``ff``\ i) at both edges of ``clk``;
* passes the flip-flop's output through a DICE latch (``lat``\ i) that is open while ``g`` is high;
* joins the flip-flop's and the latch's outputs in a C-element (``c``\ i);
* inverts the C-element's output (``inv``\ i) into the next stage.

With ``g`` high, the chain is a shift register of ten DETFFs. The last inverter is ``inv_x2``, which drives the
output ``y``. ``clk`` reaches the flip-flops through ``buf_x1`` and ``buf_x2`` in series. ``tiehi_x1`` holds the
G input of one more DICE latch high, so that the latch passes ``y`` on to the output ``t``, and ``tielo_x1``
holds the D input of one more DETFF low, so that its output ``z`` is cleared at the first clock edge. The block's
inputs are ``clk``, ``g`` and ``d`` and its outputs are ``y``, ``q``, ``l``, ``t`` and ``z``. The netlist does
not instantiate ``tap_x1`` or ``fill_x1``; OpenROAD places them.

Place and route
---------------

``flow/rowtest.tcl`` runs in ``openroad -exit -no_init -threads 2``. The script holds the reason for each of
these choices in its comments.

* **Linking.** It reads the kit's technology LEF (``sg13g2_tech.lef``), ``lef/esg_site.lef`` and
  ``lef/esguard.lef``, and links the netlist against the LEF macros alone. No Liberty exists yet, so nothing
  is timing-driven.
* **Core.** 13 rows of 140 sites (67.20 by 70.98 um) in a die of 86.40 by 92.82 um. The core's corner is at
  (9.60, 10.92) um, a multiple of the site width in x and of the row height in y.
* **Tracks.** 0.48 um in x and 0.42 um in y on Metal1 to Metal5. The x offset is half a site, so the tracks lie
  on the site centres, where the cells' pins are.
* **Pins.** The block pins are on Metal3 and Metal4.
* **Taps.** ``tapcell`` places ``tap_x1`` at both ends of every row and every 20 um along it. At 20 um no
  point of a row is more than 10 um from a tap column. That is half of the kit's LU.a and LU.b distance
  (20 um), which the tap distance of the rings specification must be tighter than. Every row cell ties its
  own rings, so the kit's latch-up rules do not rest on the taps.
* **Gaps.** Three inverters are fixed in row 6, at sites 12, 17 and 23. This leaves a gap of one site (site
  16) and a gap of two sites (sites 21 and 22). Without fill, those gaps would break NW.b and pSD.b
  (finding R2).
* **Power.** ``pdngen`` lays Metal1 followpins on the rails and vertical TopMetal1 straps, 2.2 um wide every
  20 um, which carry the block's VDD and VSS pins. Metal2 straps would block the cells' Metal1 pins.
* **Placement and fill.** Global placement runs at a target density of 0.55, then detailed placement, then
  ``filler_placement`` with ``fill_x1``.
* **Routing.** Global and detailed routing on Metal2 to Metal5. The script fails if ``detailed_route``
  leaves a violation.

The script writes ``build/block/rowtest.odb`` and ``build/block/rowtest.def``. ``flow/stream.py`` then reads the
DEF with KLayout's LEF/DEF reader and the kit's layer map. It fills every placed cell with its layout from
``build/gds/esguard.gds``, and writes ``build/block/rowtest.gds``. It fails if a placed cell has no layout.

Figures
-------

The figures below come from ``make block`` with the eleven cells of this release, with OpenROAD 26Q2, and from
the DEF that it wrote. A second run gave the same DEF.

==============  =========  ============
cell            instances  area (um2)
==============  =========  ============
``detff_c_x1``  11         1153.15
``dicelat_x1``  11         720.72
``cel2_x1``     10         393.12
``inv_x1``      9          94.35
``inv_x2``      1          13.10
``buf_x1``      1          15.72
``buf_x2``      1          18.35
``tiehi_x1``    1          13.10
``tielo_x1``    1          13.10
``tap_x1``      48         251.60
``fill_x1``     795        2083.54
==============  =========  ============

* **Taps.** The 48 taps are 26 at the row ends and 22 at the 20 um interval.
* **Utilisation.** The 46 logic cells fill 51.0% of the core (2434.72 of 4769.86 um2), and 56.3% with the
  taps. OpenROAD's ``report_design_area`` gave "Design area 2686 um^2 56% utilization" before the fill, and
  the fill closes the rest.
* **Gap fill.** Every gap between cells holds ``fill_x1``. This placement leaves no gap of one or two sites.
* **Routing.** ``detailed_route`` left 0 violations.
* **Sign-off.** In ``signoff run signoff/esguard.toml``, ``routed`` passes:

  * every cell is used as now drawn;
  * KLayout's DRC of the streamed block found no violation;
  * the LVS of the block against its netlist over the cells' schematics matched 992 devices;
  * the check reports 889 instances.

.. image:: block.png
   :width: 600
   :alt: the routed block rowtest

The picture is ``doc/block.png``, which ``flow/render.py`` draws from ``build/block/rowtest.gds`` in ``make docs``.
It shows Activ, GatPoly, Metal1 to Metal5, TopMetal1 and the cell outlines. The fill's ring stripes are the
green bands between the logic cells.
