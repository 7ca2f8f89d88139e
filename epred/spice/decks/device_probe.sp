EPRED device probe %{device} %{section} %{temp} C at Vbs %{bulk} V
.lib cornerMOSlv.lib %{section}
.temp %{temp}
.options gmin=1e-15

vg g 0 0
vd d 0 0
vb b 0 %{bulk}
%{instances}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
dc vd 0 %{drain_stop} %{step} vg 0 %{drain_stop} %{step}
wrdata probe v(g) v(d) %{currents}
echo "epred_done = 1"
.endc
.end
