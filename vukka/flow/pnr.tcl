# Vukka place and route: plain OpenROAD Tcl in the Vukka template. The netlist stays as
# written (no buffering, no resizing, no tie insertion). Every number and name comes from
# pnr.py as VK_* (vukka/spec.py PNR and the template): none is typed here.
set_thread_count $::env(VK_THREADS)
read_lef $::env(VK_TECH_LEF)
read_lef $::env(VK_LEF)
if {$::env(VK_LIB) ne ""} { read_liberty $::env(VK_LIB) }
read_verilog $::env(VK_VERILOG)
link_design $::env(VK_TOP)
initialize_floorplan -site vukka -die_area $::env(VK_DIE) -core_area $::env(VK_CORE)
# tracks (vukka/spec.py PNR): "layer x_offset x_pitch y_offset y_pitch" per layer, ";" between
foreach t [split $::env(VK_TRACKS) ";"] {
  lassign $t layer xo xp yo yp
  make_tracks $layer -x_offset $xo -x_pitch $xp -y_offset $yo -y_pitch $yp
}
place_pins -hor_layers $::env(VK_PIN_HOR) -ver_layers $::env(VK_PIN_VER)
# taps every 2*D in a row, offset D between rows; Magic's full DRC checks the reach
tapcell -distance $::env(VK_TAP_DISTANCE) -tapcell_master $::env(VK_TAP)
add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
add_global_connection -net VGND -pin_pattern {^VGND$} -ground
add_global_connection -net VPWR -pin_pattern {^VPB$}
add_global_connection -net VGND -pin_pattern {^VNB$}
global_connect
set_voltage_domain -power VPWR -ground VGND
define_pdn_grid -name core
add_pdn_stripe -grid core -layer $::env(VK_RAIL_LAYER) -width $::env(VK_RAIL_WIDTH) -followpins
add_pdn_stripe -grid core -layer $::env(VK_STRAP_LAYER) -width $::env(VK_STRAP_WIDTH) \
  -pitch $::env(VK_STRAP_PITCH) -offset $::env(VK_STRAP_OFFSET)
add_pdn_connect -grid core -layers [list $::env(VK_RAIL_LAYER) $::env(VK_STRAP_LAYER)]
pdngen
global_placement -density $::env(VK_DENSITY)
# a free site beside every cell, and every free site filled with tapped cells (decaps
# with their own taps where they fit, taps elsewhere): a small cell between checkerboard
# taps spread wide for the widest (self-tapped) master is still in reach
set_placement_padding -global -right $::env(VK_PADDING)
detailed_placement
check_placement
set_placement_padding -global -right 0
filler_placement -prefix GAPFILL_ [split $::env(VK_GAPFILL)]
check_placement
set_routing_layers -signal $::env(VK_SIGNAL_LAYERS)
global_route
# a fixed seed: the same block routes the same way every run
detailed_route -or_seed $::env(VK_SEED) -output_drc $::env(VK_OUT)/drt.rpt
filler_placement $::env(VK_FILLERS)
check_placement
write_def $::env(VK_OUT)/$::env(VK_TOP).def
write_verilog $::env(VK_OUT)/$::env(VK_TOP).routed.v
write_cdl -masters [split $::env(VK_CDLS)] $::env(VK_OUT)/$::env(VK_TOP).cdl
exit
