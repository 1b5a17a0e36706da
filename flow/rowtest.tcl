# Places and routes the block rowtest on the esguard row template, for signoff's routed check.
# Run from the project's root as `openroad -exit -no_init flow/rowtest.tcl`; it writes build/block/.
# Every step that fails stops the script with its message, and the script fails if the router leaves
# a violation.

set out build/block
file mkdir $out
set tech $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef

# The kit's technology LEF and the library's LEF alone: no Liberty exists yet, so the netlist is linked
# against the LEF macros and nothing below is timing-driven.
read_lef $tech
read_lef lef/esg_site.lef
read_lef lef/esguard.lef
read_verilog flow/rowtest.v
link_design rowtest

# Floorplan: 13 rows of esg_site (5.46 um) and 140 sites (0.48 um) a row. The core's corner lies on a
# multiple of 0.48 um in x and of 5.46 um (13 tracks of 0.42 um) in y, so the tracks below meet the
# cells' pins. The core is
# about twice the area of the cells, so that placement leaves gaps between them.
set site_w 0.48
set row_h 5.46
set core_x [expr {20 * $site_w}]
set core_y [expr {2 * $row_h}]
set sites 140
set rows 13
set core_w [expr {$sites * $site_w}]
set core_h [expr {$rows * $row_h}]
initialize_floorplan -site esg_site \
    -die_area [list 0 0 [expr {2 * $core_x + $core_w}] [expr {2 * $core_y + $core_h}]] \
    -core_area [list $core_x $core_y [expr {$core_x + $core_w}] [expr {$core_y + $core_h}]]

# Tracks: 0.48 um in x and 0.42 um in y on Metal1 to Metal5. make_tracks puts x tracks on the site
# edges by default, while the cells' pins lie on the site centres, so the x offset is half a site from
# the core's corner. TopMetal1 and TopMetal2 keep the technology LEF's pitch and offset.
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset [expr {$site_w / 2}] -x_pitch $site_w -y_offset 0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.64 -x_pitch 3.28 -y_offset 1.64 -y_pitch 3.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0

# Block pins on Metal3 and Metal4, clear of the cells' Metal1 pins and Metal2 nets
place_pins -hor_layers Metal3 -ver_layers Metal4

# Taps: tap_x1 at both ends of every row and every 20 um along it. Every row cell ties its own guard
# rings to the rails, so the taps are not what holds the kit's latch-up rules; at 20 um no point of a
# row lies more than 10 um from a tap column, half the 20 um of LU.a and LU.b, which the tap distance of
# the rings specification must be tighter than.
tapcell -distance 20 -tapcell_master tap_x1 -endcap_master tap_x1

# Gaps of one and two sites that the fill must close (finding R2): three inverters fixed in row 6, with
# one site between the first two and two sites between the second and the third, midway between tap
# columns.
set row_y [expr {$core_y + 6 * $row_h}]
set first 12
set inv_w 4
foreach {name site} [list inv0 $first inv1 [expr {$first + $inv_w + 1}] inv2 [expr {$first + 2 * $inv_w + 3}]] {
    place_inst -name $name -location [list [expr {$core_x + $site * $site_w}] $row_y] -orientation R0 -status FIRM
}

# Power: Metal1 followpins on the cells' rails and vertical straps on TopMetal1, because straps on
# Metal2 block the cells' Metal1 pins; the straps carry the block's VDD and VSS pins.
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -power VDD -ground VSS
define_pdn_grid -name core -pins TopMetal1
add_pdn_stripe -grid core -layer Metal1 -width 0.44 -followpins
add_pdn_stripe -grid core -layer TopMetal1 -width 2.2 -pitch 20.0 -offset 6.0
add_pdn_connect -grid core -layers {Metal1 TopMetal1}
pdngen

# Placement well below full density, then fill with fill_x1
global_placement -density 0.55 -skip_io
detailed_placement
report_design_area
filler_placement fill_x1
check_placement -verbose

# Routing, not timing-driven
set_routing_layers -signal Metal2-Metal5
global_route
detailed_route -output_drc $out/route_drc.rpt -verbose 0
set violations [detailed_route_num_drvs]
puts "rowtest: detailed_route left $violations violations"
if {$violations != 0} {
    error "rowtest: detailed_route left $violations violations, listed in $out/route_drc.rpt"
}

write_db $out/rowtest.odb
write_def $out/rowtest.def
