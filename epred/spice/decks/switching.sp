EPRED DC switching point %{cell} %{pin} %{corner} %{source}
%{models}
.include %{netlist}
.temp %{temp}
.options reltol=1e-6

vdd vdd 0 %{vdd}
vss vss 0 0
vin %{pin} 0 0
%{sources}
xdut %{pins} %{cell}

.control
set num_threads=1
dc vin 0 %{vdd} 0.0005
meas dc switching_point find v(%{pin}) when v(%{output})=%{half}
print switching_point
echo "epred_done = 1"
.endc
.end
