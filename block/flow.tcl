# ==============================================================
#  flow.tcl  OpenROAD place and route of the SEC-DED block
# ==============================================================

set tech_lef   $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
set liberty    build/lib/lugs_typ_1p20V_25C.lib
set netlist    build/block/secded.v
set out        build/block

# --------------------------------------------------------------
#  Template values
# --------------------------------------------------------------
# These repeat lugs/template.py; tests/test_block.py holds the two
# files equal.

set site_width     0.48
set row_height     5.04
set track_m1       0.42
set track_m1_start 0.21
set track_m2       0.48
set track_m2_start 0.24
set rail_width     0.44

# --------------------------------------------------------------
#  Flow settings
# --------------------------------------------------------------

set utilisation    0.50
set core_margin    10.08
set stripe_width   2.20
set stripe_pitch   50.40
set stripe_offset  10.08

# --------------------------------------------------------------
#  Read the design
# --------------------------------------------------------------

read_lef $tech_lef
read_lef build/lef/lugs_site.lef
foreach lef [lsort [glob build/lef/lugs_*.lef]] {
    if {[file tail $lef] ne "lugs_site.lef"} {
        read_lef $lef
    }
}
read_liberty $liberty
read_verilog $netlist
link_design secded

# --------------------------------------------------------------
#  Floorplan
# --------------------------------------------------------------
# The core is a whole number of sites and rows, and its corner lies
# a whole number of template tracks from the die's, so that the
# template's tracks land on every placed cell's pins.

set block [ord::get_db_block]
set dbu   [$block getDefUnits]
set cell_area 0.0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    set cell_area [expr {$cell_area + [$master getWidth] * [$master getHeight] / double($dbu * $dbu)}]
}
set side   [expr {sqrt($cell_area / $utilisation)}]
set rows   [expr {int(ceil($side / $row_height))}]
set sites  [expr {int(ceil($cell_area / $utilisation / ($rows * $row_height) / $site_width))}]
set core_x [expr {$sites * $site_width}]
set core_y [expr {$rows * $row_height}]

initialize_floorplan -site lugs_site \
    -die_area  [list 0 0 [expr {$core_x + 2 * $core_margin}] [expr {$core_y + 2 * $core_margin}]] \
    -core_area [list $core_margin $core_margin [expr {$core_margin + $core_x}] [expr {$core_margin + $core_y}]]
puts "flow: $rows rows of $sites sites, cell area [format %.1f $cell_area] um2"

# --------------------------------------------------------------
#  Tracks from the template
# --------------------------------------------------------------

foreach layer {Metal1 Metal3 Metal5} {
    make_tracks $layer -x_offset $track_m1_start -x_pitch $track_m1 \
                       -y_offset $track_m1_start -y_pitch $track_m1
}
foreach layer {Metal2 Metal4} {
    make_tracks $layer -x_offset $track_m2_start -x_pitch $track_m2 \
                       -y_offset $track_m2_start -y_pitch $track_m2
}
make_tracks TopMetal1 -x_offset 1.64 -x_pitch 3.28 -y_offset 1.64 -y_pitch 3.28
make_tracks TopMetal2 -x_offset 2.00 -x_pitch 4.00 -y_offset 2.00 -y_pitch 4.00

# --------------------------------------------------------------
#  Power grid
# --------------------------------------------------------------

add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS

define_pdn_grid -name core -voltage_domains CORE -pins TopMetal1
add_pdn_stripe -grid core -layer Metal1 -width $rail_width -followpins
add_pdn_stripe -grid core -layer TopMetal1 -width $stripe_width \
    -pitch $stripe_pitch -offset $stripe_offset
add_pdn_connect -grid core -layers {Metal1 TopMetal1}
pdngen

# --------------------------------------------------------------
#  Placement
# --------------------------------------------------------------

set_routing_layers -signal Metal2-Metal5
global_placement -density 0.60 -skip_io
place_pins -hor_layers Metal3 -ver_layers Metal2
global_placement -density 0.60
detailed_placement
check_placement -verbose

# --------------------------------------------------------------
#  Routing and fill
# --------------------------------------------------------------

set_global_routing_layer_adjustment Metal2-Metal5 0.05
global_route
filler_placement {lugs_fill_2 lugs_fill}
check_placement -verbose

# Every site must hold a cell, because the rings of a row are
# closed only by the side strips of abutting cells.
set used_area 0.0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    set used_area [expr {$used_area + [$master getWidth] * [$master getHeight] / double($dbu * $dbu)}]
}
if {abs($used_area - $core_x * $core_y) > 0.001} {
    puts "flow: FAIL, cells cover [format %.3f $used_area] of [format %.3f [expr {$core_x * $core_y}]] um2 of core"
    exit 1
}

detailed_route -output_drc $out/route_drc.rpt -verbose 0
set handle [open $out/route_drc.rpt]
set violations [regexp -all -line {^\s*violation type:} [read $handle]]
close $handle
if {$violations > 0} {
    puts "flow: FAIL, $violations routing violations in $out/route_drc.rpt"
    exit 1
}

# --------------------------------------------------------------
#  Results
# --------------------------------------------------------------

write_db      $out/6_final.odb
write_def     $out/6_final.def
write_verilog $out/6_final.v

set counts [dict create]
foreach inst [$block getInsts] {
    dict incr counts [[$inst getMaster] getName]
}
set report [open $out/report.txt w]
puts $report "core           [format %.2f $core_x] x [format %.2f $core_y] um, [format %.1f [expr {$core_x * $core_y}]] um2"
puts $report "rows           $rows of $sites sites"
puts $report "logic area     [format %.1f $cell_area] um2"
puts $report "utilisation    [format %.1f [expr {100.0 * $cell_area / ($core_x * $core_y)}]] %"
puts $report "violations     $violations"
foreach name [lsort [dict keys $counts]] {
    puts $report "cells          [format %-14s $name] [dict get $counts $name]"
}
close $report
tee -file $out/report.txt -append -quiet {report_wire_length -summary}
puts "flow: PASS, routed with no violation"
