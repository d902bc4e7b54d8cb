# KIT_LIBERTY and OBP_LIBERTY name the kit's and our Liberty of one corner
read_liberty $::env(KIT_LIBERTY)
read_liberty $::env(OBP_LIBERTY)
read_verilog [file join [file dirname [info script]] pgen_chain.v]
link_design pgen_chain

create_clock -name clk -period 4 [get_ports clk]
set_propagated_clock [get_clocks clk]
set_input_transition 0.0186 [get_ports {clk d}]
set_input_delay 0 -clock clk [get_ports d]
set_output_delay 0 -clock clk [get_ports q]

foreach latch {upper lower} {
  report_checks -path_delay max -to [get_pins $latch/D] -format full_clock_expanded -fields {slew cap} -digits 6
  report_checks -path_delay min -to [get_pins $latch/D] -format full_clock_expanded -fields {slew cap} -digits 6
}
report_checks -path_delay min_max -to [get_pins last/D] -digits 4
report_clock_min_period
report_check_types -min_pulse_width -verbose
report_check_types -max_slew -max_capacitance -max_fanout -verbose
