EPRED receiver case %{cell} %{receiver_kind} %{corner}
.lib cornerMOSlv.lib %{section}
.include %{netlist}
.temp %{temp}
.options reltol=1e-4

vdd vdd 0 %{vdd}
vss vss 0 0
vin %{input} 0 pwl(%{ramp})
xdrv %{driver_pins} %{cell}

* METAL2 LADDER
%{wire}

* RECEIVER
%{receiver}

.control
set num_threads=1
tran %{step} %{stop} 0 %{max_step}
meas tran t_input_rise when v(%{input})=%{input_rise_level} rise=1
meas tran t_output_fall when v(%{output})=%{output_fall_level} fall=1
meas tran t_input_fall when v(%{input})=%{input_fall_level} fall=1
meas tran t_output_rise when v(%{output})=%{output_rise_level} rise=1
let fall_delay = t_output_fall - t_input_rise
let rise_delay = t_output_rise - t_input_fall
print fall_delay rise_delay
echo "epred_done = 1"
.endc
.end
