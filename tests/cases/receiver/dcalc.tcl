read_liberty $::env(EPRED_LIBERTY)
read_verilog $::env(EPRED_NETLIST)
link_design receiver_case
read_spef $::env(EPRED_SPEF)

# report_dcalc prints in the Liberty's time unit, which the writer holds at 1ns,
# and set_input_transition takes the command unit, so both are ns.
set_cmd_units -time ns
set_input_transition $::env(EPRED_TRANSITION) [get_ports a]
set_load 0 [get_ports y]
report_dcalc -from [get_pins u1/A] -to [get_pins u1/Y] -digits 6
