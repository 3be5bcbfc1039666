read_liberty $::env(MADRA_LIBERTY)
read_verilog $::env(MADRA_NETLIST)
link_design madra_logic

# STOPPED CLOCK
# No clock is defined and no pin toggles, so the report holds leakage alone. Every pin is taken
# as high half the time, which weights the state-dependent leakage of each cell evenly.
set_power_activity -global -density 0 -duty 0.5
report_power
