EPRED stage reference %{cell} %{arc} %{corner}
.lib cornerMOSlv.lib %{section}
.include %{netlist}
.temp %{temp}
.options reltol=1e-4

vdd vdd 0 %{vdd}
vss vss 0 0
%{sources}
xdut %{pins} %{cell}
%{load}

.control
set num_threads=1
tran %{step} %{stop} 0 %{max_step}
meas tran t_in when v(%{input})=%{input_level} %{input_edge}=1
meas tran t_mid when v(%{output})=%{mid_level} %{output_edge}=1
meas tran t_first when v(%{output})=%{first_level} %{output_edge}=1
meas tran t_second when v(%{output})=%{second_level} %{output_edge}=1
let delay = t_mid - t_in
let transition = t_second - t_first
print delay transition
echo "epred_done = 1"
.endc
.end
