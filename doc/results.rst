Results
=======

We built sg13g2_inv_1 and sg13g2_nand2_1 at typ_1p20V_25C. Unless a figure says otherwise it comes from one
CI run, ``HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`` on a clean clone of commit 949e262 with a
copy of shared/ beside it, on two cores of this machine. That run ended with ``SIGNOFF OPEN`` and only rows of
``signoff/pending`` failing, so CI passed.

Device currents
---------------

Worst errors of the fitted BSIM3 currents against PSP (``make check``, ``accuracy.csv``). "Above" is the worst
relative error above the constant-current threshold, "below" the worst absolute error below it as a share of
Idsat, and "delay" the worst relative error in the delay-setting region (Vgs from 0.4 V, Vds from VDD/2). The
bounds are 5% above and 1% of Idsat below, on both grids. The equations carry no pocket term.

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
     - 3.80
     - 0.006
     - 3.80
     - 4.64
     - 0.008
     - 4.64
   * - n_w1p000_l0p130_ng1
     - 3.73
     - 0.006
     - 3.32
     - 4.64
     - 0.007
     - 4.14
   * - n_w1p000_l0p180_ng1
     - 4.34
     - 0.005
     - 3.36
     - 4.94
     - 0.005
     - 4.06
   * - n_w1p000_l0p250_ng1
     - 3.56
     - 0.004
     - 2.24
     - 4.13
     - 0.004
     - 3.19
   * - n_w1p000_l0p500_ng1
     - 3.56
     - 0.002
     - 2.09
     - 4.49
     - 0.003
     - 2.72
   * - n_w1p000_l1p000_ng1
     - 3.32
     - 0.002
     - 2.37
     - 3.17
     - 0.003
     - 2.80
   * - n_w1p000_l2p000_ng1
     - 3.09
     - 0.002
     - 1.97
     - 4.49
     - 0.002
     - 3.00
   * - p_w1p000_l0p130_ng1
     - 1.13
     - 0.005
     - 0.93
     - 1.53
     - 0.005
     - 0.88
   * - p_w1p000_l0p180_ng1
     - 1.31
     - 0.010
     - 1.17
     - 2.10
     - 0.010
     - 1.42
   * - p_w1p000_l0p250_ng1
     - 1.77
     - 0.006
     - 1.69
     - 1.73
     - 0.010
     - 1.71
   * - p_w1p000_l0p500_ng1
     - 1.31
     - 0.008
     - 1.15
     - 1.90
     - 0.009
     - 1.14
   * - p_w1p000_l1p000_ng1
     - 2.03
     - 0.012
     - 1.43
     - 2.37
     - 0.014
     - 1.77
   * - p_w1p000_l2p000_ng1
     - 2.61
     - 0.007
     - 1.99
     - 3.56
     - 0.009
     - 2.55
   * - p_w1p120_l0p130_ng1
     - 1.24
     - 0.005
     - 1.24
     - 1.64
     - 0.005
     - 0.99

Every device passes on both grids. The NMOS margin is small, 4.94% at worst on the held-out grid
(n_w1p000_l0p180_ng1). As the method note says, both grids at typ were read while the A1 and A2 ranges were
chosen, so at typ they are validation grids.

Refitted without the pocket term but with the first slice's fit settings (a ``make device`` run of the new
equations that no commit keeps), four NMOS study devices missed the held-out grid: 5.78% (L = 0.13 um),
7.27% (0.18 um), 5.74% (0.25 um) and 5.18% (0.5 um), all just above threshold at Vds near 1.2 V.

The length series' roll-off fit is reported in ``params.json`` and, as before, cannot follow the kit's NMOS
threshold, which rises towards short lengths, so each geometry is its own bin. The manual's default-parameter
figures are recomputed in ``tests/test_bsim3.py`` with the model code's constants: Esat 2.39 V/um, Vdsat 0.70
and 0.30 V, roll-off 312, 49 and 4.5 mV and DIBL 64, 9.3 and 0.8 mV all match.

Card playback
-------------

``make check`` ran the mos_tt card in ngspice over the unseen and held-out grids of all fourteen geometries,
one run a device kind (``card_playback.csv``). Against the equations the worst gap was 2.4e-5% above
threshold and 7.9e-8% of Idsat below, 4.7e-5 of the allowance of 0.5% and 0.1% of Idsat. Against PSP the
card gives the table above to its last digit. ngspice printed no warning about the card, and the two runs
took 1.9 s of ngspice CPU.

The DC transfer curves of inv_1 and nand2_1 on the kit netlist, with the card in place of PSP, put every
switching point within 1 uV of the equations' own (table below).

Probe
-----

The equations against PSP at Vbs = -0.2 V in 5 mV steps of Vgs and Vds, points on no grid of the device step
(``make check``, ``probe.csv``). The bounds are those of the device gate.

.. list-table::
   :header-rows: 1

   * - geometry
     - worst above %
     - at Vgs (V)
     - at Vds (V)
     - EPRED (nA)
     - PSP (nA)
     - below % of Idsat
   * - n_w0p740_l0p130_ng1
     - 3.67
     - 0.410
     - 1.200
     - 660.6
     - 637.3
     - 0.007
   * - n_w1p000_l0p130_ng1
     - 4.27
     - 1.040
     - 0.005
     - 5419.0
     - 5197.3
     - 0.008
   * - n_w1p000_l0p180_ng1
     - 4.26
     - 0.350
     - 1.200
     - 677.6
     - 649.9
     - 0.006
   * - n_w1p000_l0p250_ng1
     - 4.07
     - 0.360
     - 0.055
     - 415.2
     - 432.8
     - 0.005
   * - n_w1p000_l0p500_ng1
     - 4.76
     - 0.250
     - 1.200
     - 246.6
     - 235.3
     - 0.004
   * - n_w1p000_l1p000_ng1
     - 3.21
     - 0.270
     - 0.025
     - 106.2
     - 102.9
     - 0.002
   * - n_w1p000_l2p000_ng1
     - 4.68
     - 0.200
     - 1.200
     - 55.5
     - 53.0
     - 0.003
   * - p_w1p000_l0p130_ng1
     - 1.25
     - 1.040
     - 0.005
     - 2042.3
     - 2017.1
     - 0.004
   * - p_w1p000_l0p180_ng1
     - 2.84
     - 0.450
     - 0.090
     - 544.6
     - 560.5
     - 0.011
   * - p_w1p000_l0p250_ng1
     - 1.82
     - 0.545
     - 0.105
     - 2442.3
     - 2398.5
     - 0.005
   * - p_w1p000_l0p500_ng1
     - 1.89
     - 0.405
     - 0.095
     - 197.4
     - 201.3
     - 0.008
   * - p_w1p000_l1p000_ng1
     - 2.48
     - 0.400
     - 0.100
     - 121.9
     - 125.0
     - 0.011
   * - p_w1p000_l2p000_ng1
     - 2.49
     - 0.475
     - 0.235
     - 298.8
     - 291.5
     - 0.008
   * - p_w1p120_l0p130_ng1
     - 1.26
     - 0.605
     - 0.095
     - 6052.5
     - 5977.1
     - 0.004

Every geometry passes. The probe of the first slice's fits (commit d824fb1) had found n_w1p000_l0p180_ng1 at
5.46% and n_w1p000_l1p000_ng1 at 5.23%. The fits without the pocket term hold them at 4.26% and 3.21%, so
neither stands in ``signoff/pending``.

Switching points
----------------

DC switching point of each arc with the side inputs at the arc's state (``make check``, ``switching.csv``).
The limit is half the arc's stage bound at 2.5074 ns into 1 fF, turned into volts by the ramp's slope.

.. list-table::
   :header-rows: 1

   * - cell
     - arc
     - EPRED (mV)
     - card (mV)
     - PSP (mV)
     - EPRED - PSP (mV)
     - limit (mV)
   * - sg13g2_inv_1
     - A-Y
     - 606.023
     - 606.023
     - 605.898
     - +0.125
     - 0.741
   * - sg13g2_nand2_1
     - A-Y
     - 613.535
     - 613.535
     - 613.465
     - +0.070
     - 0.812
   * - sg13g2_nand2_1
     - B-Y
     - 609.401
     - 609.402
     - 609.470
     - -0.069
     - 1.222

Stage delays
------------

The own stage check (``make check``, ``stage_accuracy.csv``) runs six points per arc and edge against direct
ngspice runs of the kit's netlist into a lumped load. The worst error of each cell is below a third of its
allowance (5% or 2 ps).

.. list-table::
   :header-rows: 1

   * - cell
     - worst table and point
     - EPRED (ps)
     - ngspice (ps)
     - error
     - share of bound
   * - sg13g2_inv_1
     - cell_fall, 0.0186 ns, 0.3 pF
     - 684.27
     - 674.68
     - +1.42%
     - 0.284
   * - sg13g2_nand2_1
     - A-Y cell_rise, 2.5074 ns, 1 fF
     - 114.27
     - 113.05
     - +1.07%
     - 0.215

The written Liberty grids are 18 by 19 points (inv_1) and 19 by 19 (nand2_1), refined from the kit's 7 by 7
until the midpoint interpolation error was within its share or five rounds had passed. For inv_1 the last
round left a midpoint error of 1.17 times its share.

Sign-off
--------

``signoff run signoff/epred.toml`` ended ``SIGNOFF OPEN``: lock, logic, reference, arcs and faults passed, and
the liberty check failed only on the five cells and two corners that ``signoff/pending`` lists as not built.
From ``build/signoff/epred/report.json``:

- arcs: 27 of 27 items passed. The largest table error was sg13g2_inv_1 falling slew between grid points,
  632.5 ps against 643.3 ps in ngspice (-1.67%).
- reference: the median error against the kit's shipped tables is 5.46% over 4256 entries (bound 25%),
  furthest for sg13g2_inv_1 at 6.51%.
- capacitance: inv_1 A 3.749 fF, nand2_1 A 3.749 fF and B 3.647 fF, which signoff compares only roughly
  with charge over swing in ngspice.
- faults: both were caught on arcs:sg13g2_inv_1/typ_1p20V_25C/delay/A-Y/fall. VSAT times 1000 gave
  146.6 ps against 258.9 ps (-43.4%) and the doubled NMOS length gave 297.6 ps (+14.9%). The length fault's
  build now runs to the end, because the device gate is no longer part of ``make device``.

Performance
-----------

The device step on one core, ``EPRED_WORKERS=1 taskset -c 2 make device`` on a clean clone of 949e262, took
390 s of user and 2 s of system CPU and 6 min 32 s of wall time, of which the fits of the fourteen geometries
took 370 CPU-s (26 CPU-s a geometry). At commit d824fb1 the same step took 312 CPU-s. The card playback took
1.9 s of ngspice CPU in the CI run.

The stage step cost 9.3 ms of CPU a grid point for inv_1 (2590 points) and 13.7 ms for nand2_1 (5476 points)
in the CI run, against the aim of 5 ms. A ``make stage`` run of the same code on eight cores gave 8.2 and
12.2 ms. ``make check`` measures both sides in one run at its six points per arc and
edge (``benchmark.csv``): EPRED took 230 to 772 ms a point and ngspice 750 to 1350 ms, a ratio of 1.7 to 3.3.
Six points share too few array steps to spread the integrator's per-step cost, so the check's figure is the
upper end of EPRED's cost. Each ngspice figure includes its process start and model load.

CI time
-------

The whole run took 12 min 32 s of wall time, of which ``make test`` took 752 s, and 18 min 37 s of user and
16 s of system CPU, on two cores (150% of one core on average). The signoff faults check, which runs the
device step and stages inv_1 and nand2_1 again for the length fault and stages inv_1 for the VSAT fault, took
304 s of it. At commit a579031 the same command took 601 s of wall time and 14 min 49 s of user CPU, with a
faults check of 259 s. The check step now also runs the card's playback, the probe and the card's DC
transfer curves.

On all eight cores, the same command on a clean clone of commit d8aec51 (this code with the notes) took
7 min 25 s of wall time, of which ``make test`` took 445 s, and 18 min 7 s of user and 15 s of system CPU.
Its faults check took 184 s. It ended ``SIGNOFF OPEN`` with the same open items.

Receiver case
-------------

sg13g2_inv_1 drives 20 um of Metal2 (50.7 ohm, 3.38 fF in ten segments) into a second inv_1, at an input
transition of 0.0966 ns (``build/check/typ_1p20V_25C/receiver.csv``). The lumped run puts a capacitor of the
written pin capacitance (3.749 fF) in place of the receiver.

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
     - 64.25 ps
     - +5.43%
     - 1.085
   * - rise
     - 64.87 ps
     - 68.91 ps
     - 68.64 ps
     - +5.81%
     - 1.162

OpenSTA stays within 0.8% of the lumped ngspice run, so the error lies in the pin capacitance and not in the
tables. The case misses the stage bound and stands in ``signoff/pending``
(``own:liberty:pin-capacitance:sg13g2_inv_1/typ_1p20V_25C``).

What missed
-----------

- Yosys's abc refuses a library of two cell classes, so the written typ Liberty cannot map a design
  (pending ``own:yosys:map:typ_1p20V_25C``). The project's tests map a small design onto a toy library of
  more cells written by the same writer.
- The fitted bins reach n = 0.68 (NMOS) and 0.69 (PMOS), and two of them the bent mobility denominator, at
  points of the fit grid (pending ``own:device:guards``). The length terms are not carried in one parameter
  set (pending ``own:device:length-terms``).
- The stage step's cost per point misses the 5 ms aim.
- OpenSTA with the written Liberty is 5.81% slow against ngspice when inv_1 drives a real inv_1 over 20 um
  of Metal2, because the written pin capacitance holds the receiver's Miller charge (pending
  ``own:liberty:pin-capacitance:sg13g2_inv_1/typ_1p20V_25C``).
- inv_1's tables end five refinement rounds with a midpoint interpolation error of 1.17 times its share
  (pending ``own:liberty:midpoint:sg13g2_inv_1/typ_1p20V_25C``); signoff's arcs between grid points pass.
