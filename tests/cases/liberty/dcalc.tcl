read_liberty $::env(EPRED_LIBERTY)
read_verilog $::env(EPRED_NETLIST)
link_design one_inverter

# POINTS
# EPRED_POINTS holds transition and load pairs (ns, pF).
foreach {transition load} $::env(EPRED_POINTS) {
  set_input_transition $transition [get_ports a]
  set_load $load [get_ports y]
  puts "point $transition $load"
  report_dcalc -from [get_pins u1/A] -to [get_pins u1/Y] -digits 6
}
