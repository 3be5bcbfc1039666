current_design madra_logic
create_clock -name clk -period 400.0000 [get_ports {clk}]
set_propagated_clock [get_clocks {clk}]
set_load -pin_load 0.0200 [get_ports {a_cal_err}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
