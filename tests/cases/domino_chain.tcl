# OpenSTA on the domino chain; LIB is set by the caller (tests/test_views.py)
read_liberty $LIB
read_verilog [file dirname [info script]]/domino_chain.v
link_design domino_chain
create_clock -name clk -period 4 [get_ports clk]
set_input_delay 0.1 -clock clk [get_ports q]
set_output_delay 0 -clock clk [get_ports y]
set_load 0.005 [get_ports y]
# evaluate: CLK rise -> u1/Y rise, then the data arcs, checked against CLK fall (setup)
report_checks -path_delay max -rise_from [get_pins u1/CLK] -digits 4
# precharge: CLK fall -> u1/Y fall, checked at u2/A (hold: inputs stay high through evaluate)
report_checks -path_delay min -fall_from [get_pins u1/CLK] -digits 4
# footless u4: its input may rise only after CLK rises (hold_rising)
report_checks -path_delay min -to [get_pins u4/A] -rise_to [get_pins u4/A] -digits 4
report_check_types -min_pulse_width -violators
