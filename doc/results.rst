Results
=======

We built sg13g2_inv_1 and sg13g2_nand2_1 at typ_1p20V_25C and fitted the devices of all seven library cells at
every section of ``cornerMOSlv.lib``. Unless a figure says otherwise it comes from one CI run,
``HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`` on a clean clone of commit 118d1df with a copy of
shared/ beside it, on two cores of this machine. That run ended with ``SIGNOFF OPEN`` and only rows of
``signoff/pending`` failing, so CI passed. The device figures are the same in every run of this code, since the
sweeps and fits are deterministic, and an earlier run of commit 9064195 on eight cores gave the same.

Sections
--------

.. list-table::
   :header-rows: 1

   * - section
     - corner
     - device gate
     - state
   * - mos_tt
     - typ_1p20V_25C (1.2 V, 25 C)
     - every geometry passes
     - built: card, Liberty of inv_1 and nand2_1
   * - mos_fs
     - fs_1p20V_25C (1.2 V, 25 C)
     - every geometry passes
     - card, no Liberty corner
   * - mos_sf
     - sf_1p20V_25C (1.2 V, 25 C)
     - n_w1p000_l0p130 5.18% held-out
     - left out, no card (``own:device:section:mos_sf``)
   * - mos_ss
     - slow_1p08V_125C (1.08 V, 125 C)
     - five NMOS at L = 0.13 um, up to 6.34% held-out
     - left out, no card (``own:device:section:mos_ss``)
   * - mos_ff
     - fast_1p32V_m40C (1.32 V, -40 C)
     - nine NMOS, up to 11.54% held-out
     - left out, no card (``own:device:section:mos_ff``)

Every PMOS of every section passes. The NMOS misses at mos_ss, mos_ff and mos_sf lie in moderate inversion at
low and middle drain voltage, most of them at L = 0.13 um. The method note gives the reason (BSIM3 has no
drain-induced threshold shift of pocket implants). A section that is left out stands in ``signoff/pending``
with these figures and gets no card.

Bins
----

At every section the shared set, one set over the eleven geometries of a kind with the geometry terms, misses
the device bound at every geometry (``bins.csv``). Its worst unseen-grid error at typ is 36.7% (NMOS, W = 0.15
um) and 20.6% (PMOS). Every geometry therefore carries a bin of its own, 22 parameter sets a section
(pending ``own:device:length-terms``).

Device currents at typ
----------------------

Worst errors of the fitted BSIM3 currents against PSP (``make check``, ``accuracy.csv``, ``bins.csv`` and
``rails.csv``). "Above" is the worst relative error above the constant-current threshold, "below" the worst
absolute error below it as a share of Idsat. The held-out columns include the band just above threshold.
The bounds are 5% above and 1% of Idsat below, on both grids and inside the rails only. The last two columns
are reported and not gated: the errors over the whole rail sweep past the rails (every other point within
the region the driver visits is a fit point), where the largest errors lie at +0.2 V forward body bias with
the drain 0.2 V under the source.

.. list-table::
   :header-rows: 1

   * - geometry
     - unseen above %
     - unseen below % Idsat
     - held-out above %
     - held-out below % Idsat
     - shared set unseen above %
     - past rails above %
     - past rails below % Idsat
   * - n_w0p150_l0p130
     - 3.98
     - 0.006
     - 4.10
     - 0.006
     - 36.66
     - 51.4
     - 0.04
   * - n_w0p420_l0p130
     - 3.13
     - 0.007
     - 4.08
     - 0.008
     - 27.30
     - 36.5
     - 0.05
   * - n_w0p550_l0p130
     - 3.28
     - 0.006
     - 3.93
     - 0.008
     - 23.39
     - 36.2
     - 0.05
   * - n_w0p740_l0p130
     - 3.38
     - 0.007
     - 4.34
     - 0.009
     - 20.22
     - 34.7
     - 0.05
   * - n_w10p000_l0p130
     - 3.74
     - 0.006
     - 4.37
     - 0.007
     - 30.38
     - 35.2
     - 0.03
   * - n_w1p000_l0p130
     - 3.98
     - 0.008
     - 4.74
     - 0.008
     - 29.63
     - 34.9
     - 0.05
   * - n_w1p000_l0p180
     - 3.96
     - 0.004
     - 4.39
     - 0.006
     - 20.26
     - 43.7
     - 0.04
   * - n_w1p000_l0p250
     - 3.63
     - 0.004
     - 4.24
     - 0.004
     - 16.60
     - 44.4
     - 0.03
   * - n_w1p000_l0p500
     - 3.69
     - 0.002
     - 3.66
     - 0.003
     - 15.47
     - 41.2
     - 0.02
   * - n_w1p000_l1p000
     - 3.36
     - 0.001
     - 3.74
     - 0.002
     - 17.72
     - 47.1
     - 0.02
   * - n_w1p000_l2p000
     - 3.69
     - 0.003
     - 4.37
     - 0.003
     - 19.85
     - 46.1
     - 0.02
   * - p_w0p150_l0p130
     - 2.45
     - 0.006
     - 3.06
     - 0.006
     - 20.08
     - 30.0
     - 0.05
   * - p_w0p420_l0p130
     - 1.63
     - 0.005
     - 2.04
     - 0.007
     - 20.61
     - 36.3
     - 0.14
   * - p_w0p840_l0p130
     - 1.82
     - 0.006
     - 2.11
     - 0.008
     - 17.93
     - 37.2
     - 0.15
   * - p_w10p000_l0p130
     - 1.74
     - 0.007
     - 2.26
     - 0.008
     - 17.14
     - 40.4
     - 0.10
   * - p_w1p000_l0p130
     - 1.90
     - 0.007
     - 2.09
     - 0.008
     - 18.38
     - 43.7
     - 0.10
   * - p_w1p000_l0p180
     - 1.87
     - 0.010
     - 2.33
     - 0.010
     - 17.54
     - 41.8
     - 0.11
   * - p_w1p000_l0p250
     - 2.46
     - 0.008
     - 3.46
     - 0.013
     - 14.51
     - 34.1
     - 0.14
   * - p_w1p000_l0p500
     - 2.68
     - 0.008
     - 2.96
     - 0.009
     - 7.59
     - 45.0
     - 0.09
   * - p_w1p000_l1p000
     - 2.42
     - 0.008
     - 3.03
     - 0.010
     - 10.17
     - 39.4
     - 0.10
   * - p_w1p000_l2p000
     - 2.70
     - 0.006
     - 3.14
     - 0.008
     - 13.90
     - 37.8
     - 0.11
   * - p_w1p120_l0p130
     - 1.83
     - 0.006
     - 2.04
     - 0.008
     - 17.32
     - 41.7
     - 0.09

At fs_1p20V_25C every geometry passes too. The worst errors above threshold are 4.20% unseen
(n_w0p740_l0p130) and 4.43% held-out (n_w0p150_l0p130) for NMOS, 2.63% unseen and 3.01% held-out for PMOS,
and below threshold at most 0.012% of Idsat.

Short-channel figures at typ
----------------------------

Constant-current threshold at Vds = 0.05 V and Vbs = 0, its roll-off (the longest length's threshold less
this one's) and DIBL (the threshold at 0.05 V less the one at VDD) over the length series, kit beside EPRED
(``short_channel.csv``). The kit's NMOS threshold rises by 250 mV towards short lengths, so its roll-off is
negative. EPRED's figures are those of each length's own bin. At fs the errors stay within 1.3 mV (threshold), 1.8 mV
(roll-off) and 1.7 mV (DIBL).

.. list-table::
   :header-rows: 1

   * - geometry
     - L um
     - kit Vth mV
     - EPRED error mV
     - kit roll-off mV
     - EPRED error mV
     - kit DIBL mV
     - EPRED error mV
   * - n_w1p000_l0p130
     - 0.13
     - 453.2
     - +0.0
     - -250.0
     - +1.2
     - 74.0
     - +1.4
   * - n_w1p000_l0p180
     - 0.18
     - 384.0
     - -0.6
     - -180.8
     - +1.9
     - 63.7
     - +1.0
   * - n_w1p000_l0p250
     - 0.25
     - 331.0
     - -0.2
     - -127.8
     - +1.5
     - 55.7
     - +1.2
   * - n_w1p000_l0p500
     - 0.5
     - 263.3
     - +1.0
     - -60.1
     - +0.2
     - 43.5
     - +1.6
   * - n_w1p000_l1p000
     - 1
     - 226.6
     - +0.4
     - -23.4
     - +0.9
     - 35.9
     - +1.4
   * - n_w1p000_l2p000
     - 2
     - 203.2
     - +1.3
     - 0.0
     - +0.0
     - 30.4
     - +2.7
   * - p_w1p000_l0p130
     - 0.13
     - 450.7
     - -0.9
     - -94.1
     - -0.0
     - 67.3
     - -0.5
   * - p_w1p000_l0p180
     - 0.18
     - 427.8
     - -0.2
     - -71.2
     - -0.7
     - 40.1
     - +0.3
   * - p_w1p000_l0p250
     - 0.25
     - 407.5
     - -1.1
     - -50.9
     - +0.2
     - 27.3
     - -0.6
   * - p_w1p000_l0p500
     - 0.5
     - 378.9
     - -0.3
     - -22.3
     - -0.6
     - 16.7
     - -0.5
   * - p_w1p000_l1p000
     - 1
     - 363.9
     - -1.5
     - -7.3
     - +0.7
     - 13.1
     - -0.3
   * - p_w1p000_l2p000
     - 2
     - 356.6
     - -0.9
     - 0.0
     - +0.0
     - 11.4
     - +0.2

Swing and off-current at typ
----------------------------

Subthreshold swing over the decade centred one decade under the threshold current, in mV per decade, at
Vds = 0.05 V and VDD, and the off-current at Vgs = 0 and Vds = VDD (``swing.csv``). The fit holds deep
subthreshold to 1% of Idsat only, so EPRED's off-current is 0.11 to 1.27 times the kit's and any leakage
figure must come from PSP.

.. list-table::
   :header-rows: 1

   * - geometry
     - kit swing 50 mV
     - EPRED
     - kit swing VDD
     - EPRED
     - kit Ioff A
     - EPRED / kit Ioff
   * - n_w0p150_l0p130
     - 82.9
     - 82.4
     - 81.1
     - 77.1
     - 3.1e-12
     - 0.28
   * - n_w0p420_l0p130
     - 87.5
     - 79.0
     - 84.0
     - 78.2
     - 7.85e-12
     - 0.34
   * - n_w0p550_l0p130
     - 87.4
     - 78.1
     - 83.8
     - 80.0
     - 1.11e-11
     - 0.51
   * - n_w0p740_l0p130
     - 87.2
     - 77.9
     - 83.6
     - 79.3
     - 1.62e-11
     - 0.48
   * - n_w10p000_l0p130
     - 85.1
     - 76.9
     - 81.8
     - 81.9
     - 5.7e-10
     - 0.96
   * - n_w1p000_l0p130
     - 86.9
     - 77.6
     - 83.3
     - 79.6
     - 2.39e-11
     - 0.51
   * - n_w1p000_l0p180
     - 81.8
     - 71.8
     - 78.9
     - 80.6
     - 5.18e-11
     - 1.27
   * - n_w1p000_l0p250
     - 78.9
     - 71.5
     - 76.4
     - 76.4
     - 1.05e-10
     - 0.96
   * - n_w1p000_l0p500
     - 75.7
     - 73.2
     - 73.9
     - 66.3
     - 2.19e-10
     - 0.37
   * - n_w1p000_l1p000
     - 74.4
     - 68.2
     - 72.8
     - 65.8
     - 2.5e-10
     - 0.47
   * - n_w1p000_l2p000
     - 73.8
     - 69.1
     - 72.4
     - 66.1
     - 2.14e-10
     - 0.57
   * - p_w0p150_l0p130
     - 83.3
     - 79.3
     - 81.1
     - 76.2
     - 2.04e-12
     - 0.20
   * - p_w0p420_l0p130
     - 97.3
     - 102.5
     - 92.3
     - 86.0
     - 2e-11
     - 0.16
   * - p_w0p840_l0p130
     - 94.8
     - 101.5
     - 89.4
     - 85.2
     - 3.66e-11
     - 0.24
   * - p_w10p000_l0p130
     - 91.5
     - 97.9
     - 85.4
     - 79.2
     - 3.17e-10
     - 0.13
   * - p_w1p000_l0p130
     - 94.3
     - 98.8
     - 88.8
     - 87.2
     - 4.2e-11
     - 0.37
   * - p_w1p000_l0p180
     - 89.3
     - 93.1
     - 83.9
     - 83.9
     - 1.56e-11
     - 0.37
   * - p_w1p000_l0p250
     - 85.1
     - 83.1
     - 80.5
     - 77.8
     - 9.01e-12
     - 0.11
   * - p_w1p000_l0p500
     - 79.7
     - 81.8
     - 76.4
     - 81.3
     - 4.67e-12
     - 0.74
   * - p_w1p000_l1p000
     - 77.3
     - 76.4
     - 74.8
     - 74.1
     - 3e-12
     - 0.18
   * - p_w1p000_l2p000
     - 76.3
     - 76.2
     - 74.3
     - 74.1
     - 2.09e-12
     - 0.16
   * - p_w1p120_l0p130
     - 94.0
     - 101.5
     - 88.4
     - 82.9
     - 4.6e-11
     - 0.18

Physical guards
---------------

``guards.csv`` counts, for every bin, the points of its whole swept box (rails included) past each guard.
At typ no bin reaches the bent mobility denominator or Abulk floor, and every Vdsat and Early voltage is
positive. What remains stands in ``signoff/pending`` (``own:device:guards:typ_1p20V_25C``):

- n falls below 1, to 0.9995 at worst, in 8 NMOS and 10 PMOS bins
- the ETA floor (ETA0 + ETAB Vbseff under 1e-4) acts in 9 NMOS and 2 PMOS bins, where the fit has taken DIBL
  to zero and left the drain dependence of the threshold to Lambda
- the DVT2 factor bends in n_w1p000_l0p500, and the PRWG factor at up to 34 points in 3 PMOS bins
- the current falls with Vds deep below threshold, by at most 1.6 pA per mV, in 6 PMOS bins and one NMOS bin

Every parameter lies inside the range of ngspice's BSIM3v3.2 parameter check (``ranges.csv``), CDSCD below zero
with its written reason.

The stage step's driver evaluated the NMOS at Vgs from -0.010 to 1.286 V, Vds from -0.104 to 1.336 V and Vbs up
to 0.086 V, and the PMOS at Vds from -0.161 to 1.325 V, all inside the region that the fit covers (Vgs from
-0.05 V to VDD + 0.1 V, Vds 0.2 V past either rail, Vbs up to 0.1 V).

Card playback
-------------

``make check`` ran the mos_tt card in ngspice over the unseen and held-out grids, the band included, of all
22 geometries, one run a device kind (``card_playback.csv``). Against the equations the worst gap was
4.8e-5 of the allowance of 0.5% above threshold and 0.1% of Idsat below. Against PSP the card gives the
table above. ngspice printed no warning about the card, and the two runs took 3.8 s of ngspice CPU.
The fs card passes the same playback. No card is written for the sections left out.

Probe
-----

The equations against PSP at Vbs = -0.2 V in 5 mV steps of Vgs and Vds, points on no grid of the device step
(``make check``, ``probe.csv``), hold the device bounds at every geometry of typ. The worst are
n_w1p000_l2p000 4.65% (at Vgs = 0.2 V, Vds = 1.2 V), n_w1p000_l0p180 4.37% and n_w0p740_l0p130 4.32%
above threshold, and p_w1p000_l0p250 2.77%. The two geometries that an earlier probe found past the bound,
n_w1p000_l0p180 and n_w1p000_l1p000, are at 4.37% and 3.41%.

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
     - 606.450
     - 606.450
     - 605.898
     - +0.552
     - 0.741
   * - sg13g2_nand2_1
     - A-Y
     - 613.838
     - 613.838
     - 613.465
     - +0.373
     - 0.812
   * - sg13g2_nand2_1
     - B-Y
     - 609.807
     - 609.809
     - 609.470
     - +0.337
     - 1.222

Every arc holds its limit, inv_1 with the least margin (0.552 of 0.741 mV). The earlier fit had it at
0.125 mV, so the new bins, fitted with the band and the rails, sit further from PSP at the switching bias.

Stage delays
------------

The own stage check (``make check``, ``stage_accuracy.csv``) runs six points per arc and edge against direct
ngspice runs of the kit's netlist into a lumped load. The worst error of each arc, as a share of its allowance
(5% or 2 ps), is 0.407 for inv_1 A-Y, 0.318 for nand2_1 A-Y and 0.263 for nand2_1 B-Y.

The written Liberty grids are 18 by 19 points (inv_1) and 19 by 19 (nand2_1), refined from the kit's 7 by 7
until the midpoint interpolation error was within its share or five rounds had passed. For inv_1 the last
round left a midpoint error of 1.17 times its share.

Sign-off
--------

``signoff run signoff/epred.toml`` ended ``SIGNOFF OPEN``: lock, logic, reference, arcs and faults passed, and
the liberty check failed only on the five cells and two corners that ``signoff/pending`` lists as not built.
From ``build/signoff/epred/report.json``:

- arcs: 27 of 27 items passed.
- reference: the median error against the kit's shipped tables is 5.28% over 4408 entries (bound 25%),
  furthest for sg13g2_inv_1 at 6.68%.
- capacitance: inv_1 A 3.749 fF, which signoff compares only roughly with charge over swing in ngspice.
- faults: both were caught on arcs:sg13g2_inv_1/typ_1p20V_25C/delay/A-Y/fall, at 28.35 ps into 108 fF. VSAT
  times 1000 gave 137.5 ps against 258.9 ps (-46.9%) and the doubled NMOS length of W = 0.74 um gave 295.2 ps
  (+13.9%).

Performance
-----------

The device step's CPU by section, from the device steps of one run (``fits:`` lines and the C-V and I-V
runs), each kind's fits in a process of its own:

.. list-table::
   :header-rows: 1

   * - section
     - sweeps and C-V runs (CPU-s)
     - NMOS fits (CPU-s)
     - PMOS fits (CPU-s)
   * - mos_tt
     - 24
     - 228
     - 138
   * - mos_ss
     - 23
     - 294
     - 150
   * - mos_ff
     - 27
     - 408
     - 178
   * - mos_sf
     - 24
     - 248
     - 135
   * - mos_fs
     - 24
     - 291
     - 140

These are the process CPU times of ``fit.fit_kind`` for each section and kind, run one process each and eight
at a time on this machine with this commit's fit settings, and of ``flow.device_sweeps``. The CI run's device
steps printed fits of 346 (mos_tt), 405 (mos_ss), 576 (mos_ff), 354 (mos_sf) and 380 (mos_fs) CPU-s for
both kinds together. On one core, ``EPRED_WORKERS=1 taskset -c 2 make device`` on a clean clone of
commit 118d1df took 374 s of user and 2 s of system CPU (6 min 17 s of wall time, fits 335 CPU-s) at
typ_1p20V_25C and 584 s and 2 s (9 min 47 s, fits 549 CPU-s) with ``CORNER=fast_1p32V_m40C``. A section thus
costs 377 to 587 CPU-s against the aim of 300 (pending ``own:perf:device-step``). The NMOS fits cost more because their bins often need a second or later start.

The stage step cost 8.5 ms of CPU a grid point for inv_1 (2590 points) and 13.2 ms for nand2_1 (5772 points)
in the CI run, against the aim of 5 ms. The driver now also records the
terminal voltages it evaluates each device kind at. ``make check`` measures both sides in one run at its six
points per arc and edge (``benchmark.csv``): EPRED took 259 to 669 ms a point and ngspice 788 to 1142 ms, a
ratio of 1.7 to 3.3.

CI time
-------

The whole run took 37 min 40 s of wall time, of which ``make test`` took 2260 s, and 52 min 10 s of user and
35 s of system CPU, on two cores. The device steps and device checks of the five sections are most of it, the
mos_ff fits alone about 7 minutes of wall time with one process a device kind. The signoff faults check, which
runs the device step and stages inv_1 and nand2_1 again for the length fault and stages inv_1 for the VSAT
fault, took 408 s. At commit 2c0e562, with one section and two cells' devices, the same command took 11 min
41 s.

On eight cores, commit 9064195 took 39 min 28 s of wall time (``make test`` 2368 s) and 56 min 29 s of user
CPU, while another CI run shared the machine for most of it. Its faults check took 409 s.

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
     - 64.22 ps
     - +5.39%
     - 1.078
   * - rise
     - 64.87 ps
     - 68.91 ps
     - 68.75 ps
     - +5.97%
     - 1.194

OpenSTA stays within 0.9% of the lumped ngspice run, so the error lies in the pin capacitance and not in the
tables. The case misses the stage bound and stands in ``signoff/pending``
(``own:liberty:pin-capacitance:sg13g2_inv_1/typ_1p20V_25C``).

What missed
-----------

- The NMOS fits of mos_ss, mos_ff and mos_sf miss the device bound, so those sections stand in
  ``signoff/pending`` by name with their errors and get no card.
- One set over every geometry of a kind misses everywhere, so every geometry carries its own bin
  (pending ``own:device:length-terms``). Sizes between the swept ones are not checked
  (``own:device:between-sizes``).
- Guards remain active in the typ and fs bins (n just under 1, the ETA floor, the current falling with Vds
  deep below threshold), pending ``own:device:guards:typ_1p20V_25C`` and ``own:device:guards:fs_1p20V_25C``.
- The device step of one section costs 377 to 587 CPU-s on one core against 300
  (``own:perf:device-step``), and the stage step's cost per point misses the 5 ms aim.
- Every device grid is a validation grid now (``own:device:untouched-grid``).
- Yosys's abc refuses a library of two cell classes, so the written typ Liberty cannot map a design
  (pending ``own:yosys:map:typ_1p20V_25C``). The project's tests map a small design onto a toy library of
  more cells written by the same writer.
- OpenSTA with the written Liberty is 5.97% slow against ngspice when inv_1 drives a real inv_1 over 20 um
  of Metal2, because the written pin capacitance holds the receiver's Miller charge (pending
  ``own:liberty:pin-capacitance:sg13g2_inv_1/typ_1p20V_25C``).
- inv_1's tables end five refinement rounds with a midpoint interpolation error of 1.17 times its share
  (pending ``own:liberty:midpoint:sg13g2_inv_1/typ_1p20V_25C``); signoff's arcs between grid points pass.
