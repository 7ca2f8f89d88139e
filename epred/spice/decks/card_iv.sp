EPRED card playback I-V %{kind} %{section} %{temp} C
.include %{card}
.temp %{temp}
.options gmin=1e-15 reltol=1e-6 abstol=1e-15

vg g 0 0
vd d 0 0
vb b 0 0
%{instances}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
foreach vbs %{bulk_values}
  alter vb dc = $vbs
  dc vd 0 %{drain_stop} %{step} vg 0 %{drain_stop} %{step}
  wrdata iv_$vbs v(g) v(d) %{currents}
  destroy all
end
foreach vbs %{held_values}
  alter vb dc = $vbs
  dc vd 0 %{drain_stop} %{fine_step} vg 0 %{drain_stop} %{fine_step}
  wrdata held_$vbs v(g) v(d) %{currents}
  destroy all
end
foreach vbs %{band_values}
  alter vb dc = $vbs
  dc vd %{band_drain_start} %{band_drain_stop} %{band_drain_step} vg 0 %{band_gate_stop} %{band_gate_step}
  wrdata band_$vbs v(g) v(d) %{currents}
  destroy all
end
* held-out zero-bias band: fine gate steps at Vbs = 0 between the fit's drain rows near threshold
alter vb dc = %{zero_bulk}
dc vd %{zero_drain_start} %{zero_drain_stop} %{zero_drain_step} vg 0 %{zero_gate_stop} %{zero_gate_step}
wrdata zero v(g) v(d) %{currents}
destroy all
echo "epred_done = 1"
.endc
.end
