EPRED pin capacitance %{cell} %{pin} %{corner}
.lib cornerMOSlv.lib %{section}
.include %{netlist}
.temp %{temp}
.options reltol=1e-4

vdd vdd 0 %{vdd}
vss vss 0 0
vpin %{pin} 0 pwl(0 0 %{rise_start} 0 %{rise_end} %{vdd} %{fall_start} %{vdd} %{fall_end} 0)
%{sources}
xdut %{pins} %{cell}
%{load}

.control
set num_threads=1
tran %{step} %{stop} 0 %{max_step}
meas tran q_rise integ i(vpin) from=0 to=%{rise_middle}
meas tran q_fall integ i(vpin) from=%{fall_start} to=%{fall_middle}
let rise_capacitance = -q_rise / %{rise_swing}
let fall_capacitance = q_fall / %{fall_swing}
print rise_capacitance fall_capacitance
echo "epred_done = 1"
.endc
.end
