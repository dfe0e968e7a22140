# ---------------------------------------------------------------------------
# flow.tcl : place and route the OPL chain block in OpenROAD
# ---------------------------------------------------------------------------
#
# Run from the repository root by `make block`, with BLOCK_DIR (output
# folder), BLOCK_TOP, LEF_DIR (the library's LEF views) and PLATFORM_DIR set.

set out      $::env(BLOCK_DIR)
set top      $::env(BLOCK_TOP)
set lefs     $::env(LEF_DIR)
set platform $::env(PLATFORM_DIR)

# ---- floorplan geometry (um) -----------------------------------------------

# The core is 134 sites by 16 rows, wider than the 60 um that the platform's
# straps need, so that the phase generator fits right of the VDD strap.  The
# margin holds the power ring of pdn.tcl.
set site_w   0.48
set row_h    3.78
set core_x0  [expr {38 * $site_w}]
set core_y0  [expr {5 * $row_h}]
set core_x1  [expr {$core_x0 + 134 * $site_w}]
set core_y1  [expr {$core_y0 + 16 * $row_h}]
set die_x1   [expr {$core_x1 + $core_x0}]
set die_y1   [expr {$core_y1 + $core_y0}]

# The phase generator sits under the VDD strap that pdn.tcl puts at
# x = 69.64 um, with the poly line that crosses its middle rail centred on the
# strap, so the strap's via stack on that rail covers the crossing and the
# routed checks judge it.  PHASEGEN_CROSSING_X is the line's x in the cell,
# read from its GDS.
set strap_x  69.64
set phasegen_row 8

set phases   {CLK1 CLK2 CLK3 CLK4 CLK5 CLK6}
set fillers  {sg13g2_fill_2 sg13g2_fill_1}

# ---- step lines -------------------------------------------------------------

# edge_predict_sizer.flowrun echoes these lines and fails a run that misses
# one.  Tcl holds stdout in a full buffer when it is a pipe, so each line is
# flushed at once.
proc report_step {text} {
    puts "block flow: $text"
    flush stdout
}

proc instance_count {} {
    return [llength [[ord::get_db_block] getInsts]]
}

# ---- technology and cells ---------------------------------------------------

read_lef $platform/lef/sg13g2_tech.lef
read_lef $platform/lef/sg13g2_stdcell.lef
read_lef $lefs/opl_sites.lef
foreach lef [lsort [glob $lefs/opl_*.lef]] {
    if {[file tail $lef] ne "opl_sites.lef"} { read_lef $lef }
}
read_verilog $out/$top.v
link_design $top

set dbu      [[ord::get_db_tech] getDbUnitsPerMicron]
set crossing_x $::env(PHASEGEN_CROSSING_X)
set phasegen_site [expr {round(($strap_x - $core_x0 - $crossing_x) / $site_w)}]
set phasegen_origin [list [expr {$core_x0 + $phasegen_site * $site_w}] \
                         [expr {$core_y0 + $phasegen_row * $row_h}]]

# ---- floorplan --------------------------------------------------------------

# Rows are never flipped: -flip_sites would put the double-height cell's VDD
# rail on a VSS rail.
initialize_floorplan -die_area [list 0 0 $die_x1 $die_y1] \
    -core_area [list $core_x0 $core_y0 $core_x1 $core_y1] \
    -site CoreSite -additional_sites OplDoubleSite
source $platform/make_tracks.tcl
source $platform/pdn.tcl
pdngen

place_inst -name phasegen -origin $phasegen_origin -orientation R0 -status FIRM

foreach net $phases {
    set_dont_touch [get_nets $net]
}

set core    [[ord::get_db_block] getCoreArea]
set core_w  [format %.2f [expr {double([$core dx]) / $dbu}]]
set core_h  [format %.2f [expr {double([$core dy]) / $dbu}]]
report_step "floorplan done, core $core_w x $core_h um"

# ---- placement --------------------------------------------------------------

place_pins -hor_layers Metal3 -ver_layers Metal2 -random
global_placement -density 0.6 -skip_io
place_pins -hor_layers Metal3 -ver_layers Metal2
global_placement -density 0.6
detailed_placement
optimize_mirroring
check_placement -verbose
set placed   [instance_count]
filler_placement $fillers
check_placement -verbose
set filled   [expr {[instance_count] - $placed}]
report_step "placed $placed instances, $filled fillers"

# ---- routing ----------------------------------------------------------------

set_routing_layers -signal Metal2-Metal5
set_global_routing_layer_adjustment Metal2-Metal5 0.05
global_route -congestion_report_file $out/congestion.rpt
detailed_route -output_drc $out/route_drc.rpt -verbose 0
set violations [detailed_route_num_drvs]
report_step "routed, $violations violations"
if {$violations != 0} {
    puts "error: detailed route left $violations violations; see $out/route_drc.rpt"
    exit 1
}

# ---- results ----------------------------------------------------------------

write_db $out/$top.odb
write_def $out/$top.def
write_verilog $out/${top}_routed.v

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $platform/rcx_patterns.rules
write_spef $out/$top.spef
set nets [llength [[ord::get_db_block] getNets]]
report_step "extracted $nets nets"
