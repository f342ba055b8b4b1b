# 10 MHz calibration clock, ports and 5 % derates for dpa_cal
set period 100.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.5 [get_clocks clk]

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# The comparator's SR latch changes cmp after the rising edge, and rst_n, vcc_ok, en and
# cal_req come from the same supply domain. vcc_ok, en and cal_req are asynchronous and each
# goes through a two-flop synchroniser, so their input delay only bounds the wire to the
# first stage. A fall of en also clears its synchroniser, like rst_n, so en's recovery and
# removal are timed like rst_n's.
set inputs [get_ports {rst_n cmp vcc_ok en cal_req}]
set_input_delay -clock clk -max 20.0 $inputs
set_input_delay -clock clk -min 0.0 $inputs
set_output_delay -clock clk -max 20.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}
