EPRED pin charge curve %{cell} %{pin} %{corner} driven by %{driver} into %{drive_load} F
.lib cornerMOSlv.lib %{section}
.include %{netlist}
.temp %{temp}
.options reltol=1e-4

vdd vdd 0 %{vdd}
vss vss 0 0
vin drive_in 0 pwl(%{ramp})
xdrive %{driver_pins} %{driver}
cdrive drive_out 0 %{drive_load}
vmeter drive_out %{pin} 0
%{sources}
xdut %{pins} %{cell}
%{load}

.control
set num_threads=1
tran %{step} %{stop} 0 %{max_step}
%{measures}
echo "epred_done = 1"
.endc
.end
