EPRED device C-V sweep %{device} %{section} %{temp} C
.lib cornerMOSlv.lib %{section}
.temp %{temp}
.options gmin=1e-15

vg g 0 0
vd d 0 0
vs s 0 0
%{instances}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(g) v(d) %{capacitances}
foreach vsb %{source_values}
  alter vs dc = $vsb
  dc vd %{low} %{high} %{step} vg %{low} %{high} %{step}
  wrdata cv_$vsb v(g) v(d) %{capacitances}
  destroy all
end
echo "epred_done = 1"
.endc
.end
