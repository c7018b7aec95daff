# OpenSTA on the domino chain; LIB and SDC are set by the caller (tests/test_views.py):
# the SDC is vukka.sdc's text of the bench domino_chain (clock, delays, load: vukka/spec.py)
read_liberty $LIB
read_verilog [file dirname [info script]]/domino_chain.v
link_design domino_chain
read_sdc $SDC
# evaluate: CLK rise -> u1/Y rise, then the data arcs, checked against CLK fall (setup)
report_checks -path_delay max -rise_from [get_pins u1/CLK] -digits 4
# precharge: CLK fall -> u1/Y fall, checked at u2/A (hold: inputs stay high through evaluate)
report_checks -path_delay min -fall_from [get_pins u1/CLK] -digits 4
# footless u4: its input may rise only after CLK rises (hold_rising)
report_checks -path_delay min -to [get_pins u4/A] -rise_to [get_pins u4/A] -digits 4
report_check_types -min_pulse_width -violators
