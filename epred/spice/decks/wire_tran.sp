EPRED wire reference %{net} at %{transition} s
.options reltol=1e-6

* RISING COPY
vrise %{rise_driver} 0 pwl(%{rise_ramp})
%{rise_network}

* FALLING COPY
vfall %{fall_driver} 0 pwl(%{fall_ramp})
%{fall_network}

.control
set num_threads=1
tran %{step} %{stop} 0 %{max_step}
%{measures}
echo "epred_done = 1"
.endc
.end
