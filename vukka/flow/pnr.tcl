# Vukka place and route: plain OpenROAD Tcl in the Vukka template. The netlist stays as
# written (no buffering, no resizing, no tie insertion). Variables come from pnr.py.
set_thread_count $::env(VK_THREADS)
read_lef $::env(VK_TECH_LEF)
read_lef $::env(VK_LEF)
if {$::env(VK_LIB) ne ""} { read_liberty $::env(VK_LIB) }
read_verilog $::env(VK_VERILOG)
link_design $::env(VK_TOP)
initialize_floorplan -site vukka -die_area $::env(VK_DIE) -core_area $::env(VK_CORE)
# tracks: li1 and met2 on the site grid, met1 on the 0.34 track grid (pins sit on both)
make_tracks li1 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.17 -y_pitch 0.34
make_tracks met1 -x_offset 0.17 -x_pitch 0.34 -y_offset 0.17 -y_pitch 0.34
make_tracks met2 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.23 -y_pitch 0.46
make_tracks met3 -x_offset 0.34 -x_pitch 0.68 -y_offset 0.34 -y_pitch 0.68
make_tracks met4 -x_offset 0.46 -x_pitch 0.92 -y_offset 0.46 -y_pitch 0.92
make_tracks met5 -x_offset 1.70 -x_pitch 3.40 -y_offset 1.70 -y_pitch 3.40
place_pins -hor_layers met3 -ver_layers met2
# taps every 2*D in a row, offset D between rows; Magic's full DRC checks the reach
tapcell -distance $::env(VK_TAP_DISTANCE) -tapcell_master $::env(VK_TAP)
add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
add_global_connection -net VGND -pin_pattern {^VGND$} -ground
add_global_connection -net VPWR -pin_pattern {^VPB$}
add_global_connection -net VGND -pin_pattern {^VNB$}
global_connect
set_voltage_domain -power VPWR -ground VGND
define_pdn_grid -name core
add_pdn_stripe -grid core -layer met1 -width 0.70 -followpins
add_pdn_stripe -grid core -layer met4 -width 1.6 -pitch 20 -offset 5
add_pdn_connect -grid core -layers {met1 met4}
pdngen
global_placement -density $::env(VK_DENSITY)
# a free site beside every cell, and every free site filled with tapped cells (decaps
# with their own taps where they fit, taps elsewhere): a small cell between checkerboard
# taps spread wide for the widest (self-tapped) master is still in reach
set_placement_padding -global -right 1
detailed_placement
check_placement
set_placement_padding -global -right 0
filler_placement -prefix GAPFILL_ [split $::env(VK_GAPFILL)]
check_placement
set_routing_layers -signal met1-met4
global_route
detailed_route -output_drc $::env(VK_OUT)/drt.rpt
filler_placement $::env(VK_FILLERS)
check_placement
write_def $::env(VK_OUT)/$::env(VK_TOP).def
write_verilog $::env(VK_OUT)/$::env(VK_TOP).routed.v
write_cdl -masters [split $::env(VK_CDLS)] $::env(VK_OUT)/$::env(VK_TOP).cdl
exit
