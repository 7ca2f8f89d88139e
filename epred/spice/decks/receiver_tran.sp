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
* driver output falls, then rises
meas tran t_input_rise when v(%{input})=%{input_rise_level} rise=1
meas tran t_output_fall when v(%{output})=%{output_fall_level} fall=1
meas tran t_output_fall_early when v(%{output})=%{upper_fall_level} fall=1
meas tran t_output_fall_late when v(%{output})=%{lower_fall_level} fall=1
meas tran t_sink_fall when v(%{sink})=%{input_fall_level} fall=1
meas tran t_sink_fall_early when v(%{sink})=%{upper_fall_level} fall=1
meas tran t_sink_fall_late when v(%{sink})=%{lower_fall_level} fall=1
meas tran t_input_fall when v(%{input})=%{input_fall_level} fall=1
meas tran t_output_rise when v(%{output})=%{output_rise_level} rise=1
meas tran t_output_rise_early when v(%{output})=%{lower_rise_level} rise=1
meas tran t_output_rise_late when v(%{output})=%{upper_rise_level} rise=1
meas tran t_sink_rise when v(%{sink})=%{input_rise_level} rise=1
meas tran t_sink_rise_early when v(%{sink})=%{lower_rise_level} rise=1
meas tran t_sink_rise_late when v(%{sink})=%{upper_rise_level} rise=1
let fall_delay = t_output_fall - t_input_rise
let fall_slew = (t_output_fall_late - t_output_fall_early) / %{derate}
let fall_sink_delay = t_sink_fall - t_input_rise
let fall_sink_slew = (t_sink_fall_late - t_sink_fall_early) / %{derate}
let rise_delay = t_output_rise - t_input_fall
let rise_slew = (t_output_rise_late - t_output_rise_early) / %{derate}
let rise_sink_delay = t_sink_rise - t_input_fall
let rise_sink_slew = (t_sink_rise_late - t_sink_rise_early) / %{derate}
print fall_delay fall_slew fall_sink_delay fall_sink_slew
print rise_delay rise_slew rise_sink_delay rise_sink_slew
echo "epred_done = 1"
.endc
.end
