read_liberty $::env(MADRA_LIBERTY)
read_verilog $::env(MADRA_NETLIST)
link_design madra_logic
read_spef $::env(MADRA_SPEF)
create_clock -name clk -period $::env(MADRA_CLOCK_NS) [get_ports clk]

# ACTIVITY
# The dump comes from the netlist itself, replayed with the run's inputs, so every pin is annotated
# and nothing rests on propagated activity.
read_vcd -scope $::env(MADRA_SCOPE) $::env(MADRA_VCD)
report_activity_annotation

# POWER
report_power
