# Vukka place and route: plain OpenROAD Tcl in the Vukka template. Every number and name
# comes from pnr.py as VK_* (vukka/spec.py PNR and the template): none is typed here.
# The netlist stays as written (no resizing, no tie insertion) unless a clock is given
# (VK_SDC): then nets past the Liberty's limits get buffers (VK_BUFFERS, the instances
# written stay untouched), the clock a tree of the library's clock buffers (VK_CTS_*),
# and the routed block its parasitics, one SPEF per RC corner (VK_RCX).
set_thread_count $::env(VK_THREADS)
read_lef $::env(VK_TECH_LEF)
read_lef $::env(VK_LEF)
if {$::env(VK_LIB) ne ""} { read_liberty $::env(VK_LIB) }
read_verilog $::env(VK_VERILOG)
link_design $::env(VK_TOP)
set timed [expr {$::env(VK_SDC) ne ""}]
if {$timed} { read_sdc $::env(VK_SDC) }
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
if {$timed} {
  # wire RC of the placement estimate: the tech LEF's values for the named layers
  set_wire_rc -signal -layer $::env(VK_RC_SIGNAL)
  set_wire_rc -clock -layer $::env(VK_RC_CLOCK)
  estimate_parasitics -placement
  # buffers only: no cell but the buffers may be used, so no instance written is resized
  set keep [split $::env(VK_BUFFERS)]
  foreach c [get_lib_cells */*] {
    if {[lsearch -exact $keep [get_property $c name]] < 0} { set_dont_use $c }
  }
  repair_design
  report_check_types -max_slew -max_capacitance -violators
}
# a free site beside every cell, and every free site filled with tapped cells (decaps
# with their own taps where they fit, taps elsewhere): a small cell between checkerboard
# taps spread wide for the widest (self-tapped) master is still in reach
set_placement_padding -global -right $::env(VK_PADDING)
detailed_placement
check_placement
if {$timed && $::env(VK_CTS_NETS) ne ""} {
  unset_dont_use [get_lib_cells [split "$::env(VK_CTS_ROOT) $::env(VK_CTS_BUFFERS)"]]
  clock_tree_synthesis -root_buf $::env(VK_CTS_ROOT) -buf_list [split $::env(VK_CTS_BUFFERS)] \
    -clk_nets [split $::env(VK_CTS_NETS)] -sink_clustering_enable
  detailed_placement
  check_placement
}
set_placement_padding -global -right 0
filler_placement -prefix GAPFILL_ [split $::env(VK_GAPFILL)]
check_placement
set_routing_layers -signal $::env(VK_SIGNAL_LAYERS)
global_route
# a fixed seed: the same block routes the same way every run
detailed_route -or_seed $::env(VK_SEED) -output_drc $::env(VK_OUT)/drt.rpt
filler_placement $::env(VK_FILLERS)
check_placement
# the supplies of every cell placed since the first connection (buffers, clock tree, gap taps)
global_connect
write_def $::env(VK_OUT)/$::env(VK_TOP).def
write_verilog $::env(VK_OUT)/$::env(VK_TOP).routed.v
write_cdl -masters [split $::env(VK_CDLS)] $::env(VK_OUT)/$::env(VK_TOP).cdl
if {$timed} {
  write_verilog -include_pwr_gnd $::env(VK_OUT)/$::env(VK_TOP).pwr.v
  # parasitics of the routed wires: "name rules-file" per RC corner, ";" between
  foreach c [split $::env(VK_RCX) ";"] {
    lassign $c name rules
    define_process_corner -ext_model_index 0 $name
    extract_parasitics -ext_model_file $rules
    write_spef $::env(VK_OUT)/$::env(VK_TOP).$name.spef
  }
}
exit
