current_design madra_logic

# CLOCK
set clk_period 400.0
create_clock -name clk -period $clk_period [get_ports clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT DRIVE AND LOAD
# Inputs are driven as by a kit inverter, and each output loads 20 fF of driver gate and wire.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs -no_clocks]
set_load 0.02 [all_outputs]

# CHIP INPUTS
# rst_n, cal_start and avg_log2 come from registers of the chip's own logic on the rising edge,
# with a quarter period for their wiring. rst_n and cal_start are synchronised inside.
set chip_inputs [get_ports {rst_n cal_start avg_log2[*]}]
set_input_delay -clock clk -max 100.0 $chip_inputs
set_input_delay -clock clk -min 0.5 $chip_inputs

# BIAS READY
# ready comes from the bias generator at any time and clears its synchroniser while it is low,
# so it is not timed.
set_false_path -from [get_ports ready]

# DECISIONS
# A decision latch is strobed about 1.7 ns after the clock edge that ends the phase it reads and
# settles within 3 ns of its strobe, then holds for a full cycle. Stage A's latches and the final
# pair are strobed after the falling edge, stage B's after the rising edge. We allow 6 ns at the
# latest and 1 ns at the earliest.
set fall_decisions [get_ports {a_hi a_lo x_hi x_lo}]
set rise_decisions [get_ports {b_hi b_lo}]
set_input_delay -clock clk -clock_fall -max 6.0 $fall_decisions
set_input_delay -clock clk -clock_fall -min 1.0 $fall_decisions
set_input_delay -clock clk -max 6.0 $rise_decisions
set_input_delay -clock clk -min 1.0 $rise_decisions

# SWITCH CONTROLS
# A control is gated by the phase it serves next, which rises 5.9 ns or more after the clock edge
# that moves the control (edge-order bench at its fastest crossing). Keeping the edge rows' 1 ns and
# about 1 ns for the wire to the stage leaves 4 ns from the edge to the control's pin. The output
# delay counts back from the next edge of the same sense.
set control_ns 4.0
set rise_controls [get_ports {a_vin a_cal_off a_cal_err b_force_en b_force_val}]
set fall_controls [get_ports {a_force_en a_force_val b_cal_off b_cal_err}]
set_output_delay -clock clk -max [expr {$clk_period - $control_ns}] $rise_controls
set_output_delay -clock clk -min 0.0 $rise_controls
set_output_delay -clock clk -clock_fall -max [expr {$clk_period - $control_ns}] $fall_controls
set_output_delay -clock clk -clock_fall -min 0.0 $fall_controls

# final is taken by a flip-flop of the clock generator on the rising edge, with 1 ns for its setup
# and the wire.
set_output_delay -clock clk -max 1.0 [get_ports final_decision]
set_output_delay -clock clk -min 0.0 [get_ports final_decision]

# RESULTS
# Codes and calibration results go to the chip's own logic, read on the rising edge with a
# quarter period for the wiring.
set results [get_ports {code[*] valid cal_busy offset[*] ratio_error_a[*] ratio_error_b[*]}]
set_output_delay -clock clk -max 100.0 $results
set_output_delay -clock clk -min 0.0 $results
