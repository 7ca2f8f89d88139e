read_liberty $::env(EPRED_LIBERTY)
puts "lib_cells [llength [get_lib_cells */*]]"
