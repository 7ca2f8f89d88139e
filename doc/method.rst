Method
======

EPRED replaces the transistors of a cell by fitted equations and its nodes by charge tables, both taken from
our own ngspice runs of the kit's PSP models, and integrates the cell in time for every point of a Liberty
table at once. This note describes the parts that are built. The wire step, the pi-model load, SDF and the peer
table are not built yet and stand in ``signoff/pending``. Two rules from the second review already bind the
wire step. SPEF is taken to hold wire capacitance only, and each receiver's pin capacitance, characterised at
the corner, is added at its sink node before any moment is computed, while the ngspice reference uses real
receivers and no added capacitors. Where a sink's m2 equals m1 squared within a relative tolerance, its
response is one pole with time constant -m1, and a sink at the driver node (m1 = 0) takes the driver waveform
unchanged.

Device step
-----------

Each corner's section of ``cornerMOSlv.lib`` is swept in one ngspice process per device kind. The process
holds every geometry as its own instance behind a 0 V source, so the model is loaded once, and a ``.control``
loop steps the bulk voltage with ``alter`` around a two-level ``dc`` sweep. PMOS sweeps are mirrored, and all
tables are stored in NMOS sign convention.

The geometries are the per-finger width and length of every transistor in the built cells, plus the length
series at W = 1 um (L = 0.13, 0.18, 0.25, 0.5, 1 and 2 um).

.. list-table::
   :header-rows: 1

   * - grid
     - Vgs and Vds
     - Vbs
   * - fit
     - even multiples of VDD/48 (50 mV at 1.2 V)
     - 0, -0.3, -0.6, -0.9, -1.2 V
   * - unseen
     - odd multiples of VDD/48
     - -0.15, -0.45, -0.75 V

A third grid is held out: odd multiples of VDD/96 from 3 VDD/96 upward in Vgs and Vds, at Vbs = -0.05,
-0.375 and -1.05 V, from a finer ``dc`` of the same run. All grids come from the same run, and neither the
unseen nor the held-out grid enters a fit. The fit grid also holds one
low-drain row at Vds = VDD/96 (12.5 mV at 1.2 V), at the fit grid's gate and bulk values, written by a second
``dc`` of the same run; it lies below the unseen grid's lowest drain voltage (VDD/48) and never on it.

The equations are in ``epred/device/bsim3.py`` with the BSIM3v3.2.2 manual's parameter names: threshold with
body effect (K1, K2), roll-off (DVT0, DVT1, DVT2) and DIBL (ETA0, ETAB, DSUB) through the characteristic
length; Vgsteff with NFACTOR, CDSC, CDSCD, CDSCB and VOFF; mobility, Esat, Vdsat and Vdseff with DELTA and the
series resistance RDSW, PRWG, PRWB; Abulk with A0, AGS and KETA; the Early voltages of CLM (PCLM), DIBL
(PDIBLC1, PDIBLC2, PDIBLCB, DROUT, PVAG) and substrate current (PSCBE1, PSCBE2). Where a parameter could drive
a factor through zero (the mobility denominator, Abulk, the KETA, PRWG and PDIBLCB factors, n, ETA0 + ETAB
Vbs) the equations bend it smoothly as the BSIM3v3 load code does, so that the fit never meets a pole.

Three choices depart from the plan:

- The mobility is the manual's mobMod 2, which takes the vertical field from Vgsteff alone. With mobMod 1
  the field also carries 2 Vth, and the fits shaped the gate dependence with a negative UA and a positive UB,
  whose combined slope made the mobility rise with reverse body bias. At Vgs = 1.2 V and Vds = 50 mV the NMOS
  at L = 0.13 um loses 25.6% of its current from Vbs = 0 to -1.2 V in PSP, 13% in that mobMod 1 fit and 21.7%
  in the mobMod 2 fit, where UC alone carries the body bias. On the fit grid of that device the rms share of
  the bound fell from 0.69 to 0.31 with nothing else changed. mobMod 1 and 3 stay in the code, and the
  manual's figures are computed with mobMod 1.
- The threshold carries BSIM4's drain-induced shift of pocket implants, DVTP0 and DVTP1. The kit's NMOS
  threshold falls by about 52 mV from Vds = 0.05 to 0.6 V and by 22 mV from 0.6 to 1.2 V; BSIM3's DIBL is
  linear in Vds and left up to 12 mV of threshold error at mid drain voltage.
- Each geometry is its own bin, so every bin parameter is fitted per geometry. The length series still
  sets DVT0, DVT1, ETA0 and DSUB from its constant-current thresholds, and that fit is reported; with one
  VTH0 for all lengths it cannot follow the kit's reverse short-channel effect (the NMOS threshold rises
  towards short lengths), so its terms are not carried into the bins.

``epred/device/fit.py`` fits with lmfit's least squares in two stages. The drive stage fits threshold,
mobility and saturation (UA and UB together with VSAT, with RDSW, A0, DELTA and PCLM); the bin stage then
fits every bin parameter together, and six more rounds weigh up the points with the largest share of their
bound, keeping the round whose worst share over the fit grid is least. Each point's residual is its error
over its bound: above the threshold the log of the current ratio over log(1.05), so that a share of one is
never past 5%; down to one decade below the threshold current the same log over log(1.1), so that the slope
brought into the threshold is right; deeper, the absolute error over 1% of Idsat. TOX (3 nm, electrical) and XJ are held; CIT, B0, B1 and WR are switched
off, because each bin has one width.

The fit's settings (the stages, the rounds, the near-threshold rows and the low-drain row) were chosen while
looking at the unseen-grid figures of the typ_1p20V_25C sweep. No unseen point enters any residual, but the
unseen grid has guided the method, so its figures are those of a validation grid. The held-out grid was added
after the settings were fixed, and its figures were first read in the run that doc/results.rst reports. The
unseen and held-out grids of the other corners have not been swept.

The accuracy check runs on the unseen and the held-out grid alike. Above the constant-current threshold (100 nA times W/L, found per
Vds and Vbs from the PSP data) the worst relative error must be at most 5%. Below it the worst absolute error
must be at most 1% of the device's Idsat. A device that misses fails ``make device``; the accuracy gate never
stands in ``signoff/pending``.

Charges
-------

Every transistor instance of the cells (with its drain and source areas and perimeters) gets a C-V sweep over
gate, drain and source voltage with the bulk at 0, from 0.25 V below the rails to 0.25 V above them. PSP's
operating-point capacitances come in three parts, and each is integrated separately into terminal charges.

.. list-table::
   :header-rows: 1

   * - part
     - PSP outputs
   * - gate (intrinsic)
     - cgg, cgd, cgs, cdg, cdd, cds, csg, csd, css
   * - overlap
     - cgsol, cgdol
   * - junction
     - cjs, cjd

The integration runs along gate, then drain, then source voltage with the trapezoidal rule, and the three parts
are summed into one table per terminal. Because PSP's capacitances are derivatives of its charges, the path
does not matter beyond the grid's second-order error. The stage step interpolates the tables trilinearly, and
their slopes give the Newton Jacobian.

Stage step
----------

A cell is read from the kit's ``sg13g2_stdcell.spice`` and split into channel-connected components. The
Liberty function is the series-parallel reduction of each pull-down network, checked against a switch-level
truth table of the transistors. Each arc holds its side inputs at the state under which the output follows
the switching pin. Cells of several stages, and arcs with several such states, are not built yet.

The input is a straight ramp whose time between the slew thresholds of the kit's header, times the slew
derate, equals the Liberty transition index. The component's unknown node voltages are integrated with a
variable-step BDF2 method. Every point of an arc is one column of the same arrays, with its own step, which is
cut where the predictor and corrector differ by more than 1 mV and always lands on the ramp's corners. The
DC state at the first input value comes from backward Euler steps of growing length. A point that does not
finish within 6000 attempted steps fails the arc, and no table is written with a hole in it.

Each cell takes index_1, index_2 and max_capacitance from its own tables in the kit's Liberty. Points are
added where bilinear interpolation misses the model by more than 1% (or 0.4 ps) at the midpoint of a table
cell's edge or at its centre. An edge that misses splits its interval, and a centre that misses alone splits
the axis with the larger edge error.

Pin capacitance is charge over swing from an ngspice run of the kit's netlist, for a rising and a falling
input edge at the second transition index and the lightest load, with the side inputs at the arc's state.

Checks
------

``make check`` compares the stage model with direct ngspice runs of the kit's netlist driving a lumped
capacitor at six points per arc and edge: the slowest transition with the lightest load, the fastest
transition with the heaviest load, a point off the grid in both axes, and three points drawn with a fixed seed.
No fit or calibration uses stage points, so every one of them is unseen. The worst error of each arc must be at
most 5% or 2 ps, whichever is larger. The same step compares each arc's DC switching point in the model and in
PSP, which must agree within 2 mV, maps a small design with Yosys onto the written Liberty, and records the
CPU time a check point costs in the model and in ngspice (``benchmark.csv``).
