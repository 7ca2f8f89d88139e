Results
=======

We built sg13g2_inv_1 and sg13g2_nand2_1 at typ_1p20V_25C. Unless a figure says otherwise it comes from one
CI run, ``HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`` on a clean clone of commit d1750a2 with a
copy of shared/ beside it, on two cores of this machine. That run ended with ``SIGNOFF OPEN`` and only rows of
``signoff/pending`` failing, so CI passed.

Device currents
---------------

Worst errors of the fitted BSIM3-style currents against PSP (``make device``, ``accuracy.csv``). "Above" is
the worst relative error above the constant-current threshold, "below" the worst absolute error below it as a
share of Idsat, and "delay" the worst relative error in the delay-setting region (Vgs from 0.4 V, Vds from
VDD/2). The bounds are 5% above and 1% of Idsat below, on both grids.

.. list-table::
   :header-rows: 1

   * - geometry
     - unseen above %
     - unseen below %
     - unseen delay %
     - held-out above %
     - held-out below %
     - held-out delay %
   * - n_w0p740_l0p130_ng1
     - 3.47
     - 0.008
     - 3.33
     - 3.75
     - 0.008
     - 3.75
   * - n_w1p000_l0p130_ng1
     - 3.61
     - 0.009
     - 3.61
     - 4.40
     - 0.009
     - 4.40
   * - n_w1p000_l0p180_ng1
     - 4.44
     - 0.005
     - 3.75
     - 4.37
     - 0.007
     - 4.16
   * - n_w1p000_l0p250_ng1
     - 3.29
     - 0.004
     - 3.29
     - 4.40
     - 0.004
     - 3.71
   * - n_w1p000_l0p500_ng1
     - 3.75
     - 0.003
     - 2.40
     - 3.06
     - 0.004
     - 2.75
   * - n_w1p000_l1p000_ng1
     - 4.06
     - 0.003
     - 2.14
     - 4.71
     - 0.004
     - 3.25
   * - n_w1p000_l2p000_ng1
     - 3.80
     - 0.002
     - 2.34
     - 4.41
     - 0.003
     - 3.21
   * - p_w1p000_l0p130_ng1
     - 1.39
     - 0.006
     - 1.07
     - 1.50
     - 0.006
     - 1.48
   * - p_w1p000_l0p180_ng1
     - 1.40
     - 0.008
     - 1.24
     - 1.95
     - 0.008
     - 1.20
   * - p_w1p000_l0p250_ng1
     - 1.49
     - 0.004
     - 1.19
     - 1.66
     - 0.007
     - 1.25
   * - p_w1p000_l0p500_ng1
     - 1.70
     - 0.007
     - 1.67
     - 2.53
     - 0.008
     - 2.14
   * - p_w1p000_l1p000_ng1
     - 2.86
     - 0.008
     - 2.15
     - 3.17
     - 0.010
     - 2.40
   * - p_w1p000_l2p000_ng1
     - 2.59
     - 0.004
     - 1.64
     - 3.17
     - 0.008
     - 2.46
   * - p_w1p120_l0p130_ng1
     - 1.28
     - 0.006
     - 1.16
     - 1.52
     - 0.006
     - 1.52

Every device passes on both grids, and the NMOS margin is small (4.71% at worst on the held-out grid). As the
method note says, the unseen grid guided the fit's settings, while the held-out grid was first read in this
run. The NMOS misses that the earlier settings left were all within a few tens of millivolts above threshold,
most at Vds = 25 mV.

The length series' roll-off fit (one VTH0 with DVT0, DVT1, ETA0 and DSUB for all lengths) misses the
constant-current thresholds by up to 202 mV (NMOS) and 97 mV (PMOS), read from ``params.json`` after
``make device`` of the same commit. The kit's NMOS threshold rises towards short lengths, which that form
cannot follow, so each geometry is its own bin.

The manual's default-parameter figures are recomputed in ``tests/test_bsim3.py``: Esat 2.39 V/um, Vdsat 0.70
and 0.30 V, roll-off 312, 49 and 4.5 mV and DIBL 64, 9.3 and 0.8 mV all match. The subthreshold swing of the
stated equations with the defaults is 95.2 mV/decade against the manual's 71
(``pytest -s tests/test_bsim3.py -k swing``), because n = 1 + NFACTOR Cd / Cox is about 1.6 for the defaults.

Switching points
----------------

DC switching point of each arc with the side inputs at the arc's state (``make check``, ``switching.csv``),
gated at 2 mV.

.. list-table::
   :header-rows: 1

   * - cell
     - arc
     - EPRED (mV)
     - PSP (mV)
     - difference (mV)
   * - sg13g2_inv_1
     - A-Y
     - 605.62
     - 605.90
     - -0.28
   * - sg13g2_nand2_1
     - A-Y
     - 613.33
     - 613.47
     - -0.14
   * - sg13g2_nand2_1
     - B-Y
     - 609.27
     - 609.46
     - -0.20

Stage delays
------------

The own stage check (``make check``, ``stage_accuracy.csv``) runs six points per arc and edge against direct
ngspice runs of the kit's netlist into a lumped load. The worst error of each cell is below half of its
allowance (5% or 2 ps).

.. list-table::
   :header-rows: 1

   * - cell
     - worst table and point
     - EPRED (ps)
     - ngspice (ps)
     - error
   * - sg13g2_inv_1
     - fall_transition, 2.5074 ns, 1 fF
     - 223.96
     - 220.53
     - +1.56%
   * - sg13g2_nand2_1
     - B-Y fall_transition, 0.18217 ns, 3.217 fF
     - 48.21
     - 49.27
     - -2.15%

The written Liberty grids are 18 by 19 points (inv_1) and 20 by 19 (nand2_1), refined from the kit's 7 by 7
until the midpoint interpolation error was within its share or five rounds had passed. For inv_1 the last
round left a midpoint error of 1.17 times its share.

Sign-off
--------

``signoff run signoff/epred.toml`` ended ``SIGNOFF OPEN``: lock, logic, reference, arcs and faults passed, and
the liberty check failed only on the five cells and two corners that ``signoff/pending`` lists as not built.
From ``build/signoff/epred/report.json``:

- arcs: 27 of 27 items passed. The largest table error was sg13g2_nand2_1 B-Y falling slew, 56.52 ps against
  57.60 ps in ngspice (1.9%).
- reference: the median error against the kit's shipped tables is 5.24% over 4408 entries (bound 25%),
  furthest for sg13g2_inv_1 at 6.5%.
- capacitance: inv_1 A 3.749 fF, nand2_1 A 3.749 fF and B 3.647 fF, which signoff compares only roughly
  with charge over swing in ngspice.
- faults: both were caught on arcs:sg13g2_inv_1/typ_1p20V_25C/delay/A-Y/fall. VSAT times 1000 gave
  163.8 ps against 259 ps (-36.8%) and the doubled NMOS length gave 295.4 ps (+14.1%).

Performance
-----------

The stage step integrates every point of an arc together. In this run it cost 7.2 ms of CPU a grid point for
inv_1 (2590 points) and 11.7 ms for nand2_1 (5772 points), against the aim of 5 ms. ``make check`` measures
both sides in one run at its six points per arc and edge (``benchmark.csv``): EPRED took 205 to 437 ms a
point and ngspice 608 to 942 ms, a ratio of 2.2 to 3.0. Six points share too few array steps to spread the
integrator's per-step cost, so the check's figure is the upper end of EPRED's cost. Each ngspice figure
includes its process start and model load.

CI time
-------

The whole run took 536 s of wall time, of which ``make test`` took 510 s, and 13 min 35 s of user and 12 s of
system CPU, on two cores. The signoff faults check, which rebuilds the device step and inv_1 twice, took
191 s of it.

At commit a579031 the same command took 601 s of wall time, of which ``make test`` took 600 s (the virtualenv
is now made by ``make test``), and 14 min 49 s of user and 13 s of system CPU, on two cores. The faults check
took 259 s. Its length fault now stages nand2_1 again as well as inv_1, because the refit changes the
parameters of the NMOS that both cells use and a stage result made from other inputs is never assembled.

Receiver case
-------------

sg13g2_inv_1 drives 20 um of Metal2 (50.7 ohm, 3.38 fF in ten segments) into a second inv_1, at an input
transition of 0.0966 ns. The figures below are from ``make check`` in the CI run of commit a579031
(``build/check/typ_1p20V_25C/receiver.csv``). The lumped run puts a capacitor of the written pin capacitance
(3.749 fF) in place of the receiver.

.. list-table::
   :header-rows: 1

   * - driver output
     - ngspice, real receiver
     - ngspice, lumped
     - OpenSTA, written Liberty
     - OpenSTA error
     - share of bound
   * - fall
     - 60.94 ps
     - 64.75 ps
     - 64.34 ps
     - +5.59%
     - 1.117
   * - rise
     - 64.87 ps
     - 68.91 ps
     - 68.79 ps
     - +6.03%
     - 1.207

OpenSTA stays within 0.6% of the lumped ngspice run, so the error lies in the pin capacitance and not in the
tables. The case misses the stage bound and stands in ``signoff/pending``
(``own:liberty:pin-capacitance:sg13g2_inv_1/typ_1p20V_25C``).

What missed
-----------

- Yosys's abc refuses a library of two cell classes, so the written typ Liberty cannot map a design
  (pending ``own:yosys:map:typ_1p20V_25C``). The project's tests map a small design onto a toy library of
  more cells written by the same writer.
- The fitted bins reach unphysical values of n and the bent mobility denominator inside the swept bias range
  (pending ``own:device:guards``), and the length terms are not carried in one parameter set (pending
  ``own:device:length-terms``).
- The stage step's cost per point misses the 5 ms aim.
- OpenSTA with the written Liberty is 6.03% slow against ngspice when inv_1 drives a real inv_1 over 20 um
  of Metal2, because the written pin capacitance holds the receiver's Miller charge (pending
  ``own:liberty:pin-capacitance:sg13g2_inv_1/typ_1p20V_25C``).
- inv_1's tables end five refinement rounds with a midpoint interpolation error of 1.17 times its share
  (pending ``own:liberty:midpoint:sg13g2_inv_1/typ_1p20V_25C``); signoff's arcs between grid points pass.
