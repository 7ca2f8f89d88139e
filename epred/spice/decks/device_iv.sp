EPRED device I-V sweep %{device} %{section} %{temp} C
.lib cornerMOSlv.lib %{section}
.temp %{temp}
.options gmin=1e-15

vg g 0 0
vd d 0 0
vb b 0 0
%{instances}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
* fit and unseen grids: Vgs and Vds from 0 to VDD
foreach vbs %{bulk_values}
  alter vb dc = $vbs
  dc vd 0 %{drain_stop} %{step} vg 0 %{drain_stop} %{step}
  wrdata iv_$vbs v(g) v(d) %{currents}
  destroy all
  alter vd dc = %{low_drain}
  dc vg 0 %{drain_stop} %{step}
  wrdata low_$vbs v(g) v(d) %{currents}
  destroy all
  alter vd dc = 0
end
* fit band: fine gate steps near threshold at the fit grid's bulk voltages
foreach vbs %{bulk_fit_values}
  alter vb dc = $vbs
  dc vd %{fit_band_drain_start} %{drain_stop} %{fit_band_drain_step} vg 0 %{band_gate_stop} %{fit_band_gate_step}
  wrdata fitband_$vbs v(g) v(d) %{currents}
  destroy all
end
* held-out grid
foreach vbs %{held_values}
  alter vb dc = $vbs
  dc vd 0 %{drain_stop} %{fine_step} vg 0 %{drain_stop} %{fine_step}
  wrdata held_$vbs v(g) v(d) %{currents}
  destroy all
end
* held-out band just above threshold: fine gate steps at bulk voltages between the fit grid's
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
* past the rails in Vgs and Vds, and into forward body bias
foreach vbs %{rail_values}
  alter vb dc = $vbs
  dc vd %{rail_start} %{rail_stop} %{rail_step} vg %{rail_start} %{rail_stop} %{rail_step}
  wrdata rail_$vbs v(g) v(d) %{currents}
  destroy all
end
* subthreshold swing, off-current and constant-current threshold at Vbs = 0
alter vb dc = 0
foreach vds %{swing_drains}
  alter vd dc = $vds
  dc vg %{swing_start} %{drain_stop} %{band_gate_step}
  wrdata swing_$vds v(g) v(d) %{currents}
  destroy all
end
echo "epred_done = 1"
.endc
.end
