Results
=======

We built sg13g2_inv_1 and sg13g2_nand2_1 at typ_1p20V_25C and slow_1p08V_125C and fitted the devices of all
seven library cells at every section of ``cornerMOSlv.lib``. Unless a figure says otherwise it comes from one
CI run, ``HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`` on a clean clone of commit 8f71539 with a
copy of shared/ beside it, on two cores of this machine. That run built the three Liberty corners afresh and
ended with ``SIGNOFF OPEN`` and only rows of ``signoff/pending`` failing, so CI passed. The figures of the
sf_1p20V_25C and fs_1p20V_25C sections, which CI no longer runs, come from the CI run of commit 91b2a28. The
device files of typ, slow and fast and the typ Liberty of the two runs are byte for byte the same, since the
sweeps and fits are deterministic. The pin capacitances, the wire step, the receiver case and the sign-off come
from the CI run of commit 6cd6e3c, ``HOME=$(mktemp -d) CI=true bash .ci/run`` on a clean clone with a copy of
shared/ beside it on all eight cores, which also ended with ``SIGNOFF OPEN`` and only listed rows failing.
CI's sample, the performance figures and CI's time come from ``make run`` at commit 0752f78 and the CI runs of
commit 2ce8520, as their sections say. The committed models, the zero-bias band's figures at every section and
every figure of mos_sf come from ``make run`` at commit 1852acd, whose device files of typ, slow, fast and
mos_fs are byte for byte those of 0752f78.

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
     - every geometry passes, worst 4.87% held-out (n_w10p000_l0p130), 4.54% on the zero-bias band
       (n_w1p000_l0p500)
     - built: card, Liberty of inv_1 and nand2_1
   * - mos_ss
     - slow_1p08V_125C (1.08 V, 125 C)
     - every geometry passes, worst 4.37% held-out (n_w1p000_l0p180), 3.83% on the zero-bias band
       (n_w0p420_l0p130)
     - built: card, Liberty of inv_1 and nand2_1
   * - mos_sf
     - sf_1p20V_25C (1.2 V, 25 C)
     - every geometry passes, worst 4.92% held-out (n_w10p000_l0p130), 3.56% on the zero-bias band
       (n_w10p000_l0p130)
     - card, no Liberty corner
   * - mos_fs
     - fs_1p20V_25C (1.2 V, 25 C)
     - every geometry passes, worst 4.47% held-out (n_w10p000_l0p130), 3.89% on the zero-bias band
       (n_w1p000_l0p130)
     - card, no Liberty corner
   * - mos_ff
     - fast_1p32V_m40C (1.32 V, -40 C)
     - seven NMOS miss, up to 10.62% unseen (n_w1p000_l0p130) and 5.99% on the zero-bias band
     - left out, no card (``own:device:section:mos_ff``)

Every PMOS of every section passes, the worst at 4.18% (p_w0p150_l0p130 at mos_ff). The pocket shift of the
method note brought mos_ss and mos_sf under the bound, where the NMOS at L = 0.13 um had missed by up to 6.34%
and 5.18%. The mos_ff misses lie at Vds = 27.5 and 41 mV in moderate inversion. The section stands in
``signoff/pending`` with these figures and gets no card.

At mos_sf the fit's third pass fitted n_w1p000_l0p250 again: the set from its chain missed the bound on the
gap row by 5.28%. The set it keeps scores 0.957 of its aim over its fit points with the gap row, and gives
3.37% unseen, 4.71% held-out and 3.06% on the zero-bias band. No other geometry of any section misses on the
gap row.

Bins
----

At every section the shared set, one set over the eleven geometries of a kind with the geometry terms, misses
the device bound at every geometry (``bins.csv``). Its worst unseen-grid error at typ is 31.37% (NMOS, W = 0.15
um) and 20.61% (PMOS). Every geometry therefore carries a bin of its own, 22 parameter sets a section
(pending ``own:device:length-terms``).

Device currents at typ
----------------------

Worst errors of the fitted BSIM3 currents against PSP (``make check``, ``accuracy.csv``, ``bins.csv`` and
``rails.csv``). "Above" is the worst relative error above the constant-current threshold, "below" the worst
absolute error below it as a share of Idsat. The held-out columns include the band just above threshold, and
the zero-bias band's columns come from ``make run`` at 1852acd. The bounds are 5% above and 1% of Idsat below,
on each grid and inside the rails only. The last two columns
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
     - zero-bias band above %
     - zero-bias band below % Idsat
     - shared set unseen above %
     - past rails above %
     - past rails below % Idsat
   * - n_w0p150_l0p130
     - 3.98
     - 0.006
     - 4.10
     - 0.006
     - 1.74
     - 0.002
     - 31.37
     - 51.4
     - 0.04
   * - n_w0p420_l0p130
     - 3.13
     - 0.007
     - 4.08
     - 0.008
     - 2.91
     - 0.005
     - 27.66
     - 36.5
     - 0.05
   * - n_w0p550_l0p130
     - 3.28
     - 0.006
     - 3.93
     - 0.008
     - 3.11
     - 0.005
     - 23.58
     - 36.2
     - 0.05
   * - n_w0p740_l0p130
     - 3.38
     - 0.007
     - 4.34
     - 0.009
     - 3.36
     - 0.006
     - 22.51
     - 34.7
     - 0.05
   * - n_w10p000_l0p130
     - 4.25
     - 0.006
     - 4.87
     - 0.006
     - 2.35
     - 0.002
     - 24.69
     - 34.8
     - 0.03
   * - n_w1p000_l0p130
     - 3.60
     - 0.007
     - 4.13
     - 0.008
     - 3.51
     - 0.004
     - 23.82
     - 31.6
     - 0.05
   * - n_w1p000_l0p180
     - 3.74
     - 0.004
     - 4.49
     - 0.004
     - 2.77
     - 0.002
     - 22.83
     - 42.9
     - 0.04
   * - n_w1p000_l0p250
     - 3.35
     - 0.003
     - 3.97
     - 0.003
     - 3.00
     - 0.003
     - 14.50
     - 43.2
     - 0.03
   * - n_w1p000_l0p500
     - 3.65
     - 0.002
     - 3.76
     - 0.003
     - 4.54
     - 0.004
     - 13.46
     - 44.6
     - 0.02
   * - n_w1p000_l1p000
     - 3.67
     - 0.001
     - 3.89
     - 0.002
     - 2.84
     - 0.002
     - 19.22
     - 48.3
     - 0.02
   * - n_w1p000_l2p000
     - 2.99
     - 0.002
     - 3.41
     - 0.002
     - 3.20
     - 0.002
     - 19.03
     - 44.8
     - 0.02
   * - p_w0p150_l0p130
     - 2.45
     - 0.006
     - 3.06
     - 0.006
     - 2.10
     - 0.005
     - 20.08
     - 30.0
     - 0.05
   * - p_w0p420_l0p130
     - 1.63
     - 0.005
     - 2.04
     - 0.007
     - 1.65
     - 0.004
     - 20.61
     - 36.3
     - 0.14
   * - p_w0p840_l0p130
     - 1.82
     - 0.006
     - 2.11
     - 0.008
     - 1.96
     - 0.004
     - 17.93
     - 37.2
     - 0.15
   * - p_w10p000_l0p130
     - 1.74
     - 0.007
     - 2.26
     - 0.008
     - 1.99
     - 0.004
     - 17.14
     - 40.4
     - 0.10
   * - p_w1p000_l0p130
     - 1.90
     - 0.007
     - 2.09
     - 0.008
     - 1.99
     - 0.004
     - 18.38
     - 43.7
     - 0.10
   * - p_w1p000_l0p180
     - 1.87
     - 0.010
     - 2.33
     - 0.010
     - 1.82
     - 0.002
     - 17.54
     - 41.8
     - 0.11
   * - p_w1p000_l0p250
     - 2.46
     - 0.008
     - 3.46
     - 0.013
     - 2.30
     - 0.008
     - 14.51
     - 34.1
     - 0.14
   * - p_w1p000_l0p500
     - 2.68
     - 0.008
     - 2.96
     - 0.009
     - 1.79
     - 0.002
     - 7.59
     - 45.0
     - 0.09
   * - p_w1p000_l1p000
     - 2.42
     - 0.008
     - 3.03
     - 0.010
     - 3.12
     - 0.010
     - 10.17
     - 39.4
     - 0.10
   * - p_w1p000_l2p000
     - 2.70
     - 0.006
     - 3.14
     - 0.008
     - 2.25
     - 0.006
     - 13.90
     - 37.8
     - 0.11
   * - p_w1p120_l0p130
     - 1.83
     - 0.006
     - 2.04
     - 0.008
     - 1.92
     - 0.005
     - 17.32
     - 41.7
     - 0.09

At mos_ss the worst errors above threshold are 4.05% unseen and 4.37% held-out (NMOS) and 2.63% and 2.69%
(PMOS). At mos_sf they are 3.62% and 4.92% (NMOS) and 2.65% and 3.43% (PMOS), and at mos_fs 4.42% and 4.47%
(NMOS) and 2.63% and 3.01% (PMOS). On the zero-bias band the worst PMOS are 3.12% (typ), 2.30% (mos_ss), 3.53%
(mos_sf), 2.51% (mos_fs) and 3.61% (mos_ff). Below threshold no section passes 0.016% of Idsat. Past the rails the worst
errors are 51% (typ), 65% (mos_ss), 57% (mos_sf), 49% (mos_fs) and 94% (mos_ff), all at +0.2 V of forward
body bias with the drain under the source.

Short-channel figures at typ
----------------------------

Constant-current threshold at Vds = 0.05 V and Vbs = 0, its roll-off (the longest length's threshold less
this one's) and DIBL (the threshold at 0.05 V less the one at VDD) over the length series, kit beside EPRED
(``short_channel.csv``). The kit's NMOS threshold rises by 250 mV towards short lengths, so its roll-off is
negative. EPRED's figures are those of each length's own bin. Over the other sections the NMOS errors stay within 1.9 mV
(threshold), 2.5 mV (roll-off) and 2.9 mV (DIBL) at mos_ss, 1.2, 0.9 and 2.1 mV at mos_sf, 1.3, 1.8 and 1.8 mV
at mos_fs, and 3.3, 2.4 and 4.2 mV at mos_ff, and the PMOS errors within 1.7 mV.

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
     - -1.0
     - -250.0
     - +1.6
     - 74.0
     - +0.2
   * - n_w1p000_l0p180
     - 0.18
     - 384.0
     - +0.6
     - -180.8
     - -0.0
     - 63.7
     - +1.5
   * - n_w1p000_l0p250
     - 0.25
     - 331.0
     - +0.8
     - -127.8
     - -0.2
     - 55.7
     - +1.6
   * - n_w1p000_l0p500
     - 0.5
     - 263.3
     - +1.6
     - -60.1
     - -1.0
     - 43.5
     - +2.4
   * - n_w1p000_l1p000
     - 1.0
     - 226.6
     - +0.5
     - -23.4
     - +0.1
     - 35.9
     - +1.4
   * - n_w1p000_l2p000
     - 2.0
     - 203.2
     - +0.6
     - 0.0
     - +0.0
     - 30.4
     - +1.7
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
     - 1.0
     - 363.9
     - -1.5
     - -7.3
     - +0.7
     - 13.1
     - -0.3
   * - p_w1p000_l2p000
     - 2.0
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
subthreshold to 1% of Idsat only, so EPRED's off-current is 0.11 to 0.88 times the kit's and any leakage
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
     - 7.8e-12
     - 0.34
   * - n_w0p550_l0p130
     - 87.4
     - 78.1
     - 83.8
     - 80.0
     - 1.1e-11
     - 0.51
   * - n_w0p740_l0p130
     - 87.2
     - 77.9
     - 83.6
     - 79.3
     - 1.6e-11
     - 0.48
   * - n_w10p000_l0p130
     - 85.1
     - 76.3
     - 81.8
     - 80.6
     - 5.7e-10
     - 0.88
   * - n_w1p000_l0p130
     - 86.9
     - 77.3
     - 83.3
     - 74.3
     - 2.4e-11
     - 0.23
   * - n_w1p000_l0p180
     - 81.8
     - 74.3
     - 78.9
     - 72.5
     - 5.2e-11
     - 0.35
   * - n_w1p000_l0p250
     - 78.9
     - 71.6
     - 76.4
     - 67.9
     - 1.0e-10
     - 0.27
   * - n_w1p000_l0p500
     - 75.7
     - 70.0
     - 73.9
     - 67.5
     - 2.2e-10
     - 0.44
   * - n_w1p000_l1p000
     - 74.4
     - 68.1
     - 72.8
     - 65.6
     - 2.5e-10
     - 0.46
   * - n_w1p000_l2p000
     - 73.8
     - 68.0
     - 72.4
     - 65.9
     - 2.1e-10
     - 0.55
   * - p_w0p150_l0p130
     - 83.3
     - 79.3
     - 81.1
     - 76.2
     - 2.0e-12
     - 0.20
   * - p_w0p420_l0p130
     - 97.3
     - 102.5
     - 92.3
     - 86.0
     - 2.0e-11
     - 0.16
   * - p_w0p840_l0p130
     - 94.8
     - 101.5
     - 89.4
     - 85.2
     - 3.7e-11
     - 0.24
   * - p_w10p000_l0p130
     - 91.5
     - 97.9
     - 85.4
     - 79.2
     - 3.2e-10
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
     - 1.6e-11
     - 0.37
   * - p_w1p000_l0p250
     - 85.1
     - 83.1
     - 80.5
     - 77.8
     - 9.0e-12
     - 0.11
   * - p_w1p000_l0p500
     - 79.7
     - 81.8
     - 76.4
     - 81.3
     - 4.7e-12
     - 0.74
   * - p_w1p000_l1p000
     - 77.3
     - 76.4
     - 74.8
     - 74.1
     - 3.0e-12
     - 0.18
   * - p_w1p000_l2p000
     - 76.3
     - 76.2
     - 74.3
     - 74.1
     - 2.1e-12
     - 0.16
   * - p_w1p120_l0p130
     - 94.0
     - 101.5
     - 88.4
     - 82.9
     - 4.6e-11
     - 0.18

At the other sections the off-current ratio spans 0.13 to 1.43 (mos_ss), 0.09 to 0.89 (mos_sf), 0.12 to 1.28
(mos_fs) and 0.02 to 0.56 (mos_ff). The swing at VDD is at most 10.9 mV per decade steeper than the kit's
(mos_sf), and at mos_ff up to 20.3 mV per decade shallower.

Physical guards
---------------

``guards.csv`` counts, for every bin, the points of its whole swept box (rails included) past each guard. At
every section every Vdsat and Early voltage is positive, and no bin reaches the bent mobility denominator.
What remains stands in ``signoff/pending`` for each section with a card (``own:device:guards:CORNER``):

.. list-table::
   :header-rows: 1

   * - guard
     - typ
     - mos_ss
     - mos_sf
     - mos_fs
   * - n below 1 (NMOS, PMOS bins)
     - 5, 10
     - 9, 9
     - 7, 8
     - 6, 9
   * - ETA floor (NMOS, PMOS bins)
     - 9, 2
     - 4, 5
     - 6, 7
     - 8, 4
   * - PRWG factor bent (NMOS, PMOS bins)
     - 0, 3
     - 8, 4
     - 0, 3
     - 0, 4
   * - other factors bent
     - none
     - DVT2 in one NMOS bin, PVAG in one PMOS bin
     - PDIBLCB in 6 PMOS bins
     - Abulk at one point of one NMOS bin
   * - current falling with Vds deep below threshold (NMOS, PMOS bins)
     - 0, 6
     - 7, 4
     - 1, 6
     - 0, 2

The ETA floor (ETA0 + ETAB Vbseff under 1e-4) acts where the fit has taken DIBL to zero and left the drain
dependence of the threshold to the pocket shift and Lambda.

Every parameter lies inside the range of ngspice's BSIM3v3.2 parameter check (``ranges.csv``), CDSCD below zero
with its written reason.

The stage step's driver evaluated the NMOS at Vgs from -0.010 to 1.286 V, Vds from -0.104 to 1.336 V and Vbs up
to 0.086 V, and the PMOS at Vds from -0.161 to 1.325 V, all inside the region that the fit covers (Vgs from
-0.05 V to VDD + 0.1 V, Vds 0.2 V past either rail, Vbs up to 0.1 V).

Card playback
-------------

``make check`` ran each card in ngspice over the unseen and held-out grids, the band included, and the zero-bias band, of all 22
geometries, one run a device kind, every geometry through the kit-name subcircuits and so through the pocket
shift's gate source (``card_playback.csv``). Against the equations the worst gap was 0.002 of the allowance of
0.05% above threshold and 0.01% of Idsat below at mos_tt, mos_sf and mos_fs, and 0.0015 at mos_ss. Against PSP
the cards give the tables above. ngspice printed no warning about any card, and each section's two runs took
9.1 to 9.9 s of ngspice CPU in ``make run`` at 1852acd, the zero-bias band included (4.2 to 4.5 s without it). No card is written for mos_ff.

Probe
-----

The equations against PSP at Vbs = -0.2 V in 5 mV steps of Vgs and Vds, points on no grid of the device step
(``make check``, ``probe.csv``), hold the device bounds at every geometry of every section with a card. At typ
the worst are n_w0p740_l0p130 4.32% (at Vgs = 0.46 V, Vds = 0.185 V) and p_w1p000_l0p250 2.77% above
threshold. The two geometries that an earlier probe found past the bound, n_w1p000_l0p180 and n_w1p000_l1p000,
are at 3.89% and 3.59%. The worst NMOS at the other sections are 4.09% (mos_ss), 4.18% (mos_sf) and 4.27%
(mos_fs).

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

Every arc holds its limit, inv_1 with the least margin (0.552 of 0.741 mV). The bins of the cells' own devices
are those of the run before the pocket shift, because their fits without the shift already met the retry share.

Stage delays
------------

The own stage check (``make check``, ``stage_accuracy.csv``) runs six points per arc and edge against direct
ngspice runs of the kit's netlist into a lumped load. The worst error of each arc, as a share of its allowance
(5% or 2 ps), is 0.407 for inv_1 A-Y, 0.318 for nand2_1 A-Y and 0.263 for nand2_1 B-Y.

The written Liberty grids are 18 by 19 points (inv_1) and 20 by 19 (nand2_1), refined from the kit's 7 by 7
until the midpoint interpolation error was within its share or five rounds had passed. For inv_1 the last
round left a midpoint error of 1.17 times its share.

Slow corner
-----------

slow_1p08V_125C is built on the mos_ss card with the thresholds, slew derate and units of the kit's slow
Liberty and each cell's index from its tables. The grids came out 21 by 19 (inv_1) and 20 by 18 (nand2_1),
and no midpoint miss remained after refinement. The own checks of ``make check`` at this corner:

.. list-table::
   :header-rows: 1

   * - check
     - inv_1 A-Y
     - nand2_1 A-Y
     - nand2_1 B-Y
   * - stage, worst share of the bound over six points an edge
     - 0.439
     - 0.190
     - 0.339
   * - switching point, EPRED - PSP (mV)
     - +0.094
     - +0.075
     - -0.289
   * - switching-point limit (mV)
     - 1.125
     - 1.316
     - 1.770
   * - card on the kit netlist - PSP (mV)
     - +0.094
     - +0.075
     - -0.289

With the settled pin capacitance of the run of 8f71539 (3.557 fF) OpenSTA with the written Liberty was +5.56%
off ngspice in the receiver case here; with the charge to the input threshold it is within 0.073 of the stage
bound (Receiver case below). nand2_1's driver took its NMOS to
Vgs = 1.1802 V and Vbs = 0.1002 V, 0.2 mV past the region the fit covers, where a stack node dips under
ground (``own:stage:visited:slow_1p08V_125C``). Yosys's abc refuses the two-cell library as it does at typ
(``own:yosys:map:slow_1p08V_125C``). fast_1p32V_m40C is not built, because its mos_ff fits miss the device
bound; CI runs its device step and device checks, which print the listed misses.

Pin capacitance
---------------

The pin step wrote these rise and fall capacitances (fF) at each built corner (``build/pins/CORNER.json``), the
charge drawn until the input crosses 50% over the swing to that point. The Liberty of each corner carries those
of its built cells, and the wire step adds them at its sinks.

.. list-table::
   :header-rows: 1

   * - cell pin
     - typ rise
     - typ fall
     - slow rise
     - slow fall
   * - sg13g2_inv_1 A
     - 2.769
     - 2.684
     - 2.566
     - 2.474
   * - sg13g2_nand2_1 A
     - 2.734
     - 2.654
     - 2.547
     - 2.439
   * - sg13g2_nand2_1 B
     - 2.708
     - 2.664
     - 2.522
     - 2.473
   * - sg13g2_nand3_1 A
     - 2.715
     - 2.620
     - 2.538
     - 2.405
   * - sg13g2_nand3_1 B
     - 2.681
     - 2.635
     - 2.505
     - 2.442
   * - sg13g2_nand3_1 C
     - 2.710
     - 2.655
     - 2.526
     - 2.476
   * - sg13g2_buf_8 A
     - 7.263
     - 6.976
     - 6.754
     - 6.450

The settled charge of the earlier definition was 3.749 fF for inv_1 A at typ. The pins of a21oi_1, mux2_1 and
dfrbp_1 wait for their arcs (``own:pins:CELL``).

Wire step
---------

``make wire`` reduced the 18 generated test nets (``tests/cases/nets``) and the 62 routed nets of the comparator
(``tests/fixtures/routed``) at both built corners in 2.4 and 3.0 CPU-s, every net a tree. The wire check ran
every sink against ngspice of its RC net at 18.6, 329.4 and 2507.4 ps, both edges
(``build/check/CORNER/wire_accuracy.csv``), as signoff's bench ``wire``. Worst errors at typ, from its
command log:

.. list-table::
   :header-rows: 1

   * - class
     - sink points
     - delay %
     - slew %
     - share of bound
     - two-pole delay %
     - two-pole slew %
     - Elmore delay %
   * - short
     - 24
     - 1.16
     - 0.00
     - 0.000
     - 1.16
     - 0.00
     - 1.16
   * - medium
     - 30
     - 0.02
     - 0.00
     - 0.000
     - 0.19
     - 0.11
     - 17.33
   * - shielded
     - 18
     - 0.00
     - 0.00
     - 0.000
     - 0.12
     - 0.58
     - 32.01
   * - fanout
     - 156
     - 0.06
     - 0.03
     - 0.005
     - 4.27
     - 14.69
     - 128.15
   * - degenerate
     - 18
     - 0.09
     - 0.00
     - 0.000
     - 0.09
     - 0.00
     - 0.09
   * - routed
     - 558
     - 1.13
     - 0.00
     - 0.000
     - 1.13
     - 0.00
     - 1.13

The percentages of the short and routed nets are of delays under 1 ps, where the 2 ps floor sets the bound. The
slow corner gave the same shares, with the fanout class at 0.005 and the two-pole slew at 14.52%. The two-pole
columns leave out the sink of fanout_7_shallow that has no two-pole response. Elmore under the slowest input
stayed within 0.324 of the bound at typ and 0.322 at slow (``wire_elmore_CORNER``).

Elmore departs from the simulated 50% delay by more than 10% or 2 ps at 54 sink points at each corner, none of
them routed (``build/check/CORNER/wire_elmore.csv``). At typ:

.. list-table::
   :header-rows: 1

   * - class
     - reason
     - sink points
     - Elmore error %
   * - fanout
     - near sink of a fanout
     - 20
     - +51.0 to +128.2
   * - fanout
     - resistive shielding
     - 16
     - +15.0 to +30.5
   * - fanout
     - one dominant pole
     - 8
     - +19.0 to +47.0
   * - shielded
     - resistive shielding
     - 8
     - +28.6 to +32.0
   * - medium
     - resistive shielding
     - 2
     - +17.3

The largest departures are the near sinks of fanout_8 (+128.2%) and fanout_3_chain (+101.2%) at the fastest
input. Histograms of the Elmore, two-pole and EPRED delay errors per class are in
``build/check/CORNER/wire_histogram_CLASS.png`` and ``wire_histogram.csv``.

CPU in the same runs, signoff's bench sharing the cores with its other checks (``wire_benchmark.csv``):
EPRED took 0.26 to 8.1 CPU-s a class for moments, projection, two-pole and the closed-form delays and slews,
and ngspice 0.7 to 19.4 CPU-s, a ratio of 2 to 15. Those figures include a read of the kit's Liberty at every
sink point, which the commit after 5f0dbb6 removed. ``python -m epred wire-check`` at that commit, on a typ
build of this machine with the same nets, gave EPRED 0.06 to 2.3 CPU-s a class against ngspice's 0.8 to 26,
a ratio of 6 to 37. The closed form's crossings, found by a Python root search at every sink point twice
(projection and two-pole), take most of what remains. The moment pass on
random trees took 4.2 ms for 1,000 nodes and 49.8 ms for 10,000 nodes, 11.7 times for ten times the nodes.

Receiver case
-------------

sg13g2_inv_1 drives 20 um of Metal2 (50.7 ohm, 3.38 fF in ten segments) into a second inv_1
(``build/check/CORNER/receiver.csv``). The lumped runs put a capacitor of the pin capacitance of the edge in
place of the receiver. At typ:

.. list-table::
   :header-rows: 1

   * - driver output
     - transition ns
     - delay, lumped against real
     - sink slew, lumped against real
     - OpenSTA delay against real
   * - fall
     - 0.0966
     - +0.64%
     - -7.45%
     - -0.12%
   * - rise
     - 0.0966
     - +0.69%
     - -14.09%
     - +0.56%
   * - rise
     - 0.0186
     - +1.76%
     - -18.40%
     -
   * - rise
     - 2.5074
     - -2.45%
     - -11.43%
     -

OpenSTA with the written Liberty is now within 0.111 of the stage bound (0.073 at slow), where the settled
charge had put it at +5.97%. The delays of the lumped runs hold the load's share of the stage bound (1% or
0.4 ps) at the pin step's transition, 0.69 of it at typ and 0.57 at slow, but the slews miss it by up to 14
times, and at the smallest and largest transitions the delays miss it too (``own:wire:pin-capacitance`` and
``own:wire:pin-capacitance:probe:CORNER``).

Stage through wires
-------------------

``make stage``, ``make wire``, ``make nets``, ``make check`` and ``make rc-check`` at typ and slow on this
machine (eight cores), on the tree committed as cffb8be: every built arc (inv_1 A-Y, nand2_1 A-Y and B-Y)
into every net of both test designs at the four unseen transitions of each cell's index (0.0424, 0.4594,
1.7796 and 2.5074 ns), both edges, against ngspice of the kit cell driving the full RC net into its real
receivers (``build/check/CORNER/rc_accuracy.csv``). The driver runs on two branches on 60 of the 80 nets and on
the pi model on the other 20, with the receivers at transistor level. The figures are the worst share of the
bound (5% or 2 ps) over the driver pin and every sink, delay and slew, against the same figures of c8d3519,
where charge curves stood in for the receivers and the driver ran on the pi model:

.. list-table::
   :header-rows: 1

   * - class
     - pin points a corner
     - typ
     - slow
     - typ at c8d3519
     - slow at c8d3519
   * - short
     - 168
     - 0.363
     - 0.557
     - 0.738
     - 0.827
   * - medium
     - 240
     - 0.390
     - 0.531
     - 0.579
     - 0.629
   * - shielded
     - 144
     - 0.422
     - 0.547
     - 1.187
     - 0.686
   * - fanout
     - 744
     - 0.368
     - 0.502
     - 0.714
     - 0.714
   * - degenerate
     - 120
     - 0.336
     - 0.530
     - 0.456
     - 0.733
   * - routed
     - 3720
     - 0.564
     - 0.727
     - 2.270
     - 2.029

Every row passes. The worst point at both corners is inv_1 into net2 of the routed design (three nand2_1 and
one inv_1 receiver) at 0.0424 ns, falling, sink _71_:A, whose slew is 2.82% short at typ and 3.64% at slow;
the charge curves had left it 11.35% and 10.14% short. Delay errors stay within 2.02% at typ and 2.73% at slow,
and slew errors within 2.82% and 3.64%. inv_1 into shielded_m2_2000 at 0.0424 ns, falling, is now -0.15% in
driver delay at typ (300.9 against 301.4 ps) and -2.73% at slow, where the pi model had given -5.94% at typ.
The nets into one buf_8 receiver that came out 6% long in slew at the slowest inputs (net9, falling, at 1.7796
ns) are now within 0.34% at typ and 0.93% at slow.

Ceff converged at every point, in at most 7 rounds. The delay of the lumped stage at Ceff is 24 to 27% off
ngspice on the shielded nets and within 6.83% elsewhere, so Ceff stays a printed figure beside the gated one.

The receiver case (inv_1 into 20 um of Metal2 and a real inv_1 at 0.0966 ns) through the stage passes, worst
sink slew on the falling edge at -1.54% (0.301 of the bound) at typ and -2.54% (0.508) at slow (``make check``,
``receiver.csv``, rows marked through wires). The case's receiver drives nothing in its deck, so the stage's
receiver carries no output load there. With the lightest load of its grid (1 fF), as the RC reference and the
nets step give every receiver, the rising sink slew at typ came out 47.65 ps against 51.17 ps, which is why
``own:stage:receivers:output-load`` stands in ``signoff/pending``.

Histograms of the delay and slew errors at typ, per cell and per net class, are in ``doc/figures`` (from
``build/check/typ_1p20V_25C/rc_histogram_*.png`` and ``rc_histogram.csv`` of the same run):

.. image:: figures/rc_histogram_class_routed.png
.. image:: figures/rc_histogram_class_shielded.png
.. image:: figures/rc_histogram_cell_sg13g2_inv_1.png
.. image:: figures/rc_histogram_cell_sg13g2_nand2_1.png

CPU in the same runs (``rc_benchmark.csv``), the nets step against the ngspice decks of the same points
(each deck holds both edges):

.. list-table::
   :header-rows: 1

   * - design, corner
     - EPRED ms a point
     - ngspice ms a point
     - ratio
   * - generated nets, typ
     - 224 to 353
     - 247 to 343
     - 1.0 to 1.3
   * - generated nets, slow
     - 264 to 418
     - 235 to 300
     - 0.6 to 0.9
   * - routed nets, typ
     - 66 to 79
     - 245 to 283
     - 3.2 to 4.3
   * - routed nets, slow
     - 60 to 81
     - 174 to 222
     - 2.7 to 3.7

The aim of 0.8 ms a point is missed (``own:perf:stage-through-wires``). Every point of a batch evaluates
every receiver kind that the batch holds, most of them with a count of nought, which made the routed points
about three times dearer than with the charge curves. The nets step took 225 and 245 CPU-s for its 1920
points at typ and slow. The pin step no longer runs charge curves, and took 7.8 s of wall time at typ.

Sign-off
--------

CI on a clean clone of commit ad01a30 (the code of cffb8be) with a copy of shared/ beside it (``HOME=$(mktemp
-d) CI=true taskset -c 0,1 bash .ci/run``) took 47 min 21 s of wall time (``make test took 2841 s``) and
79 min of user CPU on two cores and passed: ``signoff run signoff/epred.toml`` ended ``SIGNOFF OPEN`` with only
rows of ``signoff/pending`` failing.

- lock, reference, arcs (48 of 48) and logic passed. The liberty check failed only on the five cells that
  ``signoff/pending`` lists as not built at both corners.
- spec: 28 of 42 rows passed, every wire and rc row of typ and slow among them. The rc figures in report.json
  are those of the table in the stage-through-wires section above, to the last digit. The 14 failing rows are
  the fast corner's, listed as not built.
- faults: 4 of 4 caught in 681 s. The pi-model swap, which reaches the driver through the two branches built
  on the pi model, put ``rc_shielded_slow_1p08V_125C`` at 4.519 of the bound.

The steps of that run, wall time on the two cores (``time`` lines of the log): unit tests 45 s (710 tests),
device steps 853, 797 and 1121 s at once (typ, slow, fast), stage 117 and 135 s, pins 10 and 10 s, nets 229
and 244 s, check 109 and 117 s, rc check 193 and 207 s, signoff 731 s.

The run before this change: CI on a clean clone of commit c8d3519 with a copy of shared/ beside it (``HOME=$(mktemp -d) CI=true taskset -c
0,1 bash .ci/run``) took 51 min 3 s of wall time and 84 min of user CPU on two cores and failed, because
``signoff run signoff/epred.toml`` ended ``SIGNOFF FAIL``:

- lock, reference, arcs (48 of 48) and logic passed. The liberty check failed only on the five cells that
  ``signoff/pending`` lists as not built at both corners.
- spec: 25 of 42 rows passed. ``rc_shielded_typ_1p20V_25C`` (1.187), ``rc_routed_typ_1p20V_25C`` (2.27) and
  ``rc_routed_slow_1p08V_125C`` (2.029) missed (stage through wires, above). Every other failing row is a fast
  corner row listed as not built. Every wire row of typ and slow passed.
- faults: the three earlier faults were caught. The pi-swap fault, then run at typ, could catch nothing,
  because its row already failed on the design. It now runs at the slow corner (commit 3b81656), and
  ``signoff run signoff/epred.toml --only faults`` on the same CI build caught all four, the pi swap putting
  ``rc_shielded_slow_1p08V_125C`` at 4.522 of the bound.

The steps of that run, wall time on the two cores (``time`` lines of the log): unit tests 53 s, device steps
720, 854 and 1247 s at once, stage 114 and 130 s, pins 41 and 42 s, nets 142 and 158 s, check 108 and 110 s,
rc check 235 and 238 s (the ngspice references, 426 and 432 CPU-s), signoff 797 s of which the faults took
726 s.

Committed models and CI's sample
--------------------------------

``make run`` on a clean tree at commit 1852acd, on all eight cores, wrote the 15 files of ``models/`` (1.0 MB:
five ``params.json`` of 92 kB, four cards of 36 kB, four cell tables of 39 to 84 kB and two Liberty files of
56 kB). It took 69 min 40 s of wall time (03:55:00 to 05:04 UTC on 2026-12-25), with another fit of mos_sf and
the unit tests sharing the cores for part of it. Of its files only the mos_sf parameters and card differ
from those that ``make run`` at 0752f78 wrote (b605c79): the third pass fitted n_w1p000_l0p250 again. The
fits printed 1496 (mos_tt), 1355 (mos_ss), 2959 (mos_ff), 1273 (mos_sf) and 1371 CPU-s (mos_fs), with all
five sections' device steps sharing the cores. At 0752f78, on a quieter machine, they printed 711, 653, 1398,
567 and 685 CPU-s, and ``make run`` took 21 min 31 s.

Every parameter file, card, stage result and Liberty of the 0752f78 run is byte for byte the one of the CI run of
52a937a, which fitted in one process a kind, apart from the stage step's CPU figure, which the stage result
no longer holds. So the Jacobian columns evaluated by helper processes leave every fit as it was, and the
stage step's and nets step's pools leave their results as they were: the stage step of 11ed38d on a copy of
that build wrote the same two typ stage results, and the nets step of 0752f78 on a copy of the CI build of
52a937a the same through-wire results.

Performance
-----------

The device step's fits by section on one core, ``EPRED_WORKERS=1 taskset -c N make device`` on a clean clone
of commit 91b2a28, before the fits were split:

.. list-table::
   :header-rows: 1

   * - section
     - user + system CPU (s)
     - wall
     - fits (CPU-s)
   * - mos_tt
     - 531 + 3
     - 8 min 54 s
     - 498
   * - mos_ss
     - 490 + 3
     - 8 min 13 s
     - 458
   * - mos_ff
     - 991 + 3
     - 16 min 34 s
     - 954

A section thus costs 493 to 994 CPU-s against the aim of 300 (pending ``own:perf:device-step``). The helpers
cut the wall time, not the CPU, and add to it: with every core in use the fits of ``make run`` cost 36 to 47%
more CPU than in one process (711 against 498 CPU-s at mos_tt), from the pipes, the helper processes forked for
each solve, the columns of a last Jacobian that a solve stops before it reads, and eight cores shared by
three sections' helpers. In CI, with typ the only section fitted, the typ fits took 590 CPU-s (18% more) and
the device step 153 s of wall time on eight cores, against 450 s in the CI run of 52a937a. One NMOS bin's solve on this machine took 11 to 17 s in one process and 4.5 s with eight.

The stage step cost 9.8 ms of CPU a point for inv_1 (2590 points) and 14.5 ms for nand2_1 (5772 points) at typ,
and 12.4 and 16.2 ms at slow, in ``make run`` of 0752f78, against the aim of 5 ms (pending
``own:perf:stage-point``). Its wall time fell with the pool of its rounds: 37 and 43 s a corner in the CI run
of 2ce8520 on eight cores against 118 and 139 s in that of 52a937a.

``make grid-benchmark-CORNER`` (``grid_benchmark.csv``) ran ngspice with the kit netlist at every written point
of every table, on the build of ``make run`` at 0752f78 with the code of caef5c8, and set its CPU against the
stage step's CPU for the same tables, the refinement and midpoint points included:

.. list-table::
   :header-rows: 1

   * - corner, cell
     - written points
     - EPRED CPU-s (ms a written point)
     - ngspice CPU-s (ms a point)
     - ngspice over EPRED
     - worst share of the bound
   * - typ, inv_1
     - 684
     - 25.5 (37.2)
     - 484 (708)
     - 19.0
     - 0.407
   * - typ, nand2_1
     - 1520
     - 83.6 (55.0)
     - 1651 (1086)
     - 19.8
     - 0.332
   * - slow, inv_1
     - 798
     - 37.5 (47.0)
     - 556 (697)
     - 14.8
     - 0.478
   * - slow, nand2_1
     - 1440
     - 88.5 (61.5)
     - 1476 (1025)
     - 16.7
     - 0.373

The aim is 20 times (pending ``own:perf:liberty-build``). Every written point whose ngspice run finished lies
within the stage bound, the worst at 0.478 of it (inv_1's falling output slew at 0.0381 ns and 6.6 fF at
slow, 39.81 ps against 40.78 ps). ngspice stopped with "Timestep too small" at the end of the input ramp at one
grid point, 0.3294 ns and 0.0648 pF, in every arc and edge of both cells at both corners (12 runs); those
points have no value and are listed in ``grid_failed.csv`` (pending ``own:check:reference-abort``). Both
sides' CPU was measured with the other corner's steps or the benchmark's own ngspice runs filling the cores.

The nets step, one job a design, cell and arc, took 75 and 81 s of wall time on eight cores in the CI run of
2ce8520 against 253 and 270 s in one process in that of 52a937a, for 261 and 278 CPU-s.

CI time
-------

CI fits typ afresh, takes the slow and fast parameters from ``models/``, stages the sample (inv_1 and nand2_1,
today every built cell) at typ and slow, and runs every check as before. The steps of the corners run at once
(``make corners``) and the log prints each step's time (``time`` lines).

On eight cores, ``HOME=$(mktemp -d) CI=true bash .ci/run`` on a clean clone of commit 2ce8520 with a copy of
shared/ beside it took 13 min 43 s of wall time (07:46:55 to 08:00:38 UTC), ``make test took 823 s``, and
passed: ``SIGNOFF OPEN`` with only rows of ``signoff/pending`` failing. That meets the aim of 15 minutes, and
so did the CI run of 3349108 (14 min 15 s), but the CI run of e0d018e, whose code differs only in docstrings,
took 18 min 43 s (``make test took 1123 s``), with every step's CPU about 45% higher on the same machine (the
typ fit 925 CPU-s, signoff 1587). The aim therefore holds only on a quiet machine (pending
``own:perf:ci-eight-cores``).

.. list-table:: CPU of each step in the eight-core run, user plus system (s), and the wall time of its slowest corner in each run
   :header-rows: 1

   * - step
     - typ_1p20V_25C
     - slow_1p08V_125C
     - fast_1p32V_m40C
     - eight cores, wall s
     - two cores, wall s
   * - device
     - 629 (fit)
     - 37 (sweeps)
     - 44 (sweeps)
     - 153
     - 410
   * - pins
     - 10
     - 10
     - 2
     - 6
     - 10
   * - stage
     - 92
     - 108
     - 2
     - 43
     - 107
   * - wire
     - 2
     - 2
     - 2
     - 2
     - 2
   * - nets
     - 261
     - 278
     - 2
     - 81
     - 259
   * - check
     - 113
     - 119
     - 16
     - 81
     - 118
   * - rc check
     - 462
     - 417
     - 2
     - 64 and 58
     - 196 and 196

The unit tests took 60 CPU-s (753 tests) and ``signoff run`` 1064 CPU-s over 246 s of wall time, of which the
faults check took 231 s. Its four fault builds ran side by side: the length fault's device step 699 CPU-s
(168 s of wall time), its pin step 12 and its stage step 96 (inv_1, and nand2_1 whose devices it shares), the
VSAT fault's pin and stage steps 13 and 25, the Elmore fault's pin and wire steps 13 and 4, and the pi swap's
pin, wire and nets steps 13, 4 and 12 CPU-s. All four were caught with the figures of the run before. The
whole run took about 3730 CPU-s, so about 4.5 of the eight cores were busy. ``rebuilt`` passed 7 of 8 items; the
eighth, the typ card, which signoff reads as Liberty, is a ``tool:`` row, and ``make rebuilt-cards`` found the
typ and slow cards equal to the committed ones.

On two cores, ``HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`` on a clean clone of the same commit with
a copy of shared/ beside it took 33 min 32 s of wall time (08:02:46 to 08:36:18 UTC), ``make test took 2012 s``,
and passed with the same verdict and figures: every rc row of typ and slow as in the stage-through-wires
section, four of four faults caught with the same figures, 7 of 8 ``rebuilt`` items and the eighth a ``tool:``
row. The run before the sample, that of b649f1c, took 59 min 33 s. The typ fits took 557 CPU-s (12% more
than in one process) and the device step 410 s of wall time. The whole took about 3520 CPU-s, so about 1.75
cores were busy. ``signoff run`` took 1032 CPU-s over 629 s of wall time, its faults check 583 s: the length
fault's device step 674 CPU-s (511 s of wall time), its pin and stage steps 12 and 96; the VSAT fault's 12 and
25, the Elmore fault's 13 and 5, and the pi swap's 15, 5 and 13 CPU-s. The two-core run met the 60 minutes
with 26 minutes to spare.

On 2026-12-25 the same two-core run on a clean clone of 76651f5 took 62 min 8 s (05:47:59 to 06:50:07 UTC,
``make test took 3728 s``, about 6350 CPU-s) and passed with the same verdict, four of four faults caught: over
the 60 minutes (pending ``own:perf:ci-two-cores``). Every step took 1.6 to 2.1 times its wall time of the
2ce8520 run, the steps that the changes since did not touch among them (nets 512 and 530 s against 259,
stage 183 and 200 against 107, the unit tests 95 s against 53), and signoff 1136 s against 629. The
zero-bias band's sweeps and checks came in between; their CPU was not measured apart. The eight-core run of
13160bf on the same day took 27 min 19 s (``make test took 1638 s``).

Projection to seven cells at three corners under this sample. From the eight-core run: the typ fit about
630 CPU-s and the other corners' sweeps 40 each; a corner's pins about 20 with seven cells, its stage of the
sample about 100, its wire step 2, and, for the three arcs built now, its nets step about 270, its check about
116 (about 40 of it the device gate and playback, the rest about 25 an arc) and its rc check about 440.
signoff's own runs took about 170 CPU-s for two cells at two corners, and the fault builds about 890.
If the nets step, the rc check and the check's stage comparison keep judging every built cell, as they do now,
they scale with the 22 delay arcs of the seven cells against 3 and the whole comes to about 20000 CPU-s, far
past the budget. If they too follow the sample, while ``make run`` judges the other cells and signoff's arcs
and ``[[rebuilt]]`` hold their committed tables, a corner costs about 950 CPU-s and the whole about 5400:
about 50 minutes on two cores at the 1.75 busy cores of the two-core run, and about 20 minutes on eight at
4.5. Neither is built: the sample does not yet reach the nets step, the rc check or the check step (pending
``own:perf:ci-projection``), and the fast corner and the BSIM4 fit, whose cost is not measured, are not built.

What missed
-----------

- The NMOS fits of mos_ff miss the device bound by up to 10.62%, so that section stands in
  ``signoff/pending`` by name with its errors and gets no card.
- One set over every geometry of a kind misses everywhere, so every geometry carries its own bin
  (pending ``own:device:length-terms``). The card fails at sizes between the swept ones
  (``own:device:between-sizes``), and no held-out points lie below the fit's low-drain row
  (``own:device:low-drain-band``).
- Guards remain active in the bins of every section with a card (n just under 1, the ETA floor, the current
  falling with Vds deep below threshold), pending ``own:device:guards:CORNER``.
- The device step of one section costs 493 to 994 CPU-s on one core against 300
  (``own:perf:device-step``), and the stage step's cost per point misses the 5 ms aim.
- Every device grid is a validation grid now (``own:device:untouched-grid``).
- Yosys's abc refuses a library of two cell classes, so the written typ Liberty cannot map a design
  (pending ``own:yosys:map:typ_1p20V_25C``). The project's tests map a small design onto a toy library of
  more cells written by the same writer.
- A capacitor of the pin capacitance puts the receiver case's slews up to 14% short of the real receiver at
  the pin step's transition and up to 18% at the smallest, and its delays 1.8% and 2.5% off at the smallest
  and largest transitions (pending ``own:wire:pin-capacitance`` and ``own:wire:pin-capacitance:probe:CORNER``).
  The two-pole sink responses miss the slew bound at near sinks of fanout trees (14.69%), so the gated response
  is the projection and the two-pole figures are reported only.
- inv_1's tables end five refinement rounds with a midpoint interpolation error of 1.17 times its share
  (pending ``own:liberty:midpoint:sg13g2_inv_1/typ_1p20V_25C``); signoff's arcs between grid points pass.
- The fast corner is not built, because the mos_ff fits miss (``own:device:section:mos_ff``), and its wire rows
  stand in ``signoff/pending`` (``epred:spec:wire_*_fast_1p32V_m40C``).
- At the slow corner nand2_1's driver goes 0.2 mV past
  the fitted region, and Yosys cannot map the two-cell library, each listed by name.
- CI's sample is built, but the nets step, the rc check and the check step's stage comparison still judge every
  built cell, so the projection of CI to seven cells at three corners misses 60 minutes on two cores
  (``own:perf:ci-projection``).
- The stage step costs 9.8 to 16.2 ms of CPU a point against 5 ms (``own:perf:stage-point``), and over the
  whole written grid ngspice costs 14.8 to 19.8 times as much, against 20 (``own:perf:liberty-build``).
- ngspice's reference run stops with "Timestep too small" at one grid point of every arc
  (``own:check:reference-abort``).
- Chains of the built cells timed with the written Liberty fail the 10% path bound, fast (``own:path:accuracy``).
- signoff's ``[[rebuilt]]`` reads the committed card as Liberty, so that item is a ``tool:`` row and
  ``make rebuilt-cards`` compares the cards in its place.

