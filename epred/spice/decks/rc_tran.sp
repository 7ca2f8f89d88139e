EPRED RC reference %{cell} %{arc} into %{net} %{corner} at %{transition} s
.lib cornerMOSlv.lib %{section}
.include %{netlist}
.temp %{temp}
.options reltol=1e-4

vdd vdd 0 %{vdd}
vss vss 0 0
vin %{input} 0 pwl(%{ramp})
%{sides}
xdrv %{driver_pins} %{cell}

* NET
%{network}

* RECEIVERS
%{receivers}

.control
set num_threads=1
tran %{step} %{stop} 0 %{max_step}
%{measures}
rusage time
echo "epred_done = 1"
.endc
.end
