Method
======

EPRED replaces the transistors of a cell by fitted BSIM3-style equations and its nodes by charge tables, both
taken from our own ngspice runs of the kit's PSP models. It integrates the cell in time for every point of a
Liberty table at once and writes the tables as an NLDM Liberty. We build the typ_1p20V_25C corner for
sg13g2_inv_1 and sg13g2_nand2_1.

Device step
-----------

We sweep each corner's section of ``cornerMOSlv.lib`` in one ngspice process per device kind. The process holds
every geometry as its own instance behind a 0 V source, so the model is loaded once, and a ``.control`` loop
steps the bulk voltage with ``alter`` around a two-level ``dc`` sweep. PMOS sweeps are mirrored, and all tables
are stored in NMOS sign convention.

The geometries are the per-finger width and length of every transistor in the built cells, plus a length series
at W = 1 um (L = 0.13, 0.18, 0.25, 0.5, 1 and 2 um). Each sweep yields three grids.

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
   * - held-out
     - odd multiples of VDD/96 from 3 VDD/96 upward
     - -0.05, -0.375, -1.05 V

The held-out grid comes from a finer ``dc`` of the same run. The fit grid also holds one low-drain row at
Vds = VDD/96 (12.5 mV at 1.2 V), at the fit grid's gate and bulk values, written by a second ``dc`` of the same
run. That row lies below the lowest drain voltage of the unseen grid (VDD/48), so it shares no point with it.
Neither the unseen nor the held-out grid enters a fit.

The equations are in ``epred/device/bsim3.py`` and use the parameter names of the BSIM3v3.2.2 manual. They
cover these effects:

- threshold with body effect (K1, K2), and roll-off (DVT0, DVT1, DVT2) and DIBL (ETA0, ETAB, DSUB) through the
  characteristic length
- the smoothed gate overdrive Vgsteff with NFACTOR, CDSC, CDSCD, CDSCB and VOFF
- mobility, Esat, Vdsat and Vdseff with DELTA, and the series resistance with RDSW, PRWG and PRWB
- Abulk with A0, AGS and KETA
- the Early voltages of channel-length modulation (PCLM), DIBL (PDIBLC1, PDIBLC2, PDIBLCB, DROUT, PVAG) and
  substrate current (PSCBE1, PSCBE2)

Some parameters can drive a factor through zero (the mobility denominator, Abulk, n, ETA0 + ETAB Vbs and the
KETA, PRWG and PDIBLCB factors). The equations bend each such factor smoothly, as the BSIM3v3 load code does, so
that the fit does not meet a pole.

Model choices
-------------

We use mobMod 2 of the BSIM3v3.2.2 manual (section 3.2, Unified Mobility Expression), which takes
the vertical field from Vgsteff alone. Under mobMod 1 the field also carries 2 Vth, and our fits shaped the gate
dependence with a negative UA and a positive UB, whose combined slope made the mobility rise with reverse body
bias. At Vgs = 1.2 V and Vds = 50 mV the NMOS at L = 0.13 um loses 25.6% of its current from Vbs = 0 to -1.2 V
in PSP, 13% in the mobMod 1 fit and 21.7% in the mobMod 2 fit, where UC alone carries the body bias. On the
fit grid of that device the rms share of the bound fell from 0.69 to 0.31 with nothing else changed.
mobMod 1 and 3 stay in the code, and the manual's figures are computed with mobMod 1.

The threshold carries BSIM4's drain-induced shift of pocket implants (DVTP0 and DVTP1). The kit's NMOS
threshold falls by about 52 mV from Vds = 0.05 to 0.6 V and by 22 mV from 0.6 to 1.2 V. BSIM3's DIBL is linear
in Vds, and without the pocket term it left up to 12 mV of threshold error at mid drain voltage.

Each geometry is its own bin, and every bin parameter is fitted per geometry. The length series still sets
DVT0, DVT1, ETA0 and DSUB from its constant-current thresholds, and that fit is reported. With one VTH0 for all
lengths it cannot follow the kit's reverse short-channel effect (the NMOS threshold rises towards short
lengths), so its terms are not carried into the bins.

Fit
---

``epred/device/fit.py`` fits each geometry with lmfit's least squares in two stages.

- The drive stage fits threshold, mobility and saturation. UA and UB are fitted together with VSAT, and RDSW,
  A0, DELTA and PCLM are fitted with them.
- The bin stage then fits every bin parameter together. Six more rounds weigh up the points with the largest
  share of their bound, and we keep the round whose worst share over the fit grid is least.

Each point's residual is its error over its bound, in one of three forms:

- above the threshold, the log of the current ratio over log(1.05), so that a share of one is at most 5%
- from the threshold down to one decade below the threshold current, the same log over log(1.1), which gets
  the slope right where the current enters the threshold
- further down, the absolute error over 1% of Idsat

TOX (3 nm, electrical) and XJ are held. CIT, B0, B1 and WR are switched off, because each bin has one width.

We chose the fit's settings (the stages, the rounds, the near-threshold rows and the low-drain row) while
looking at the unseen-grid figures of the typ_1p20V_25C sweep. No unseen point enters any residual, but the
unseen grid has guided the method, so its figures are those of a validation grid. The held-out grid was added
after the settings were fixed, and its figures were first read in the run that the Results note reports. The
unseen and held-out grids of the other corners have not been swept.

Device accuracy
---------------

The accuracy check runs on the unseen and the held-out grid alike. Above the constant-current threshold
(100 nA times W/L, found per Vds and Vbs from the PSP data) the worst relative error must be at most 5%. Below
it the worst absolute error must be at most 1% of the device's Idsat. A device that misses fails
``make device``. This is an accuracy gate, and it is not listed in ``signoff/pending``.

Charges
-------

Every transistor instance of the cells (with its drain and source areas and perimeters) gets a C-V sweep with
the bulk at 0. Gate and drain run from 0.25 V below the rails to 0.25 V above them in 50 mV steps, and the source
from 0.2 V below to 0.2 V above them in 0.1 V steps. PSP's operating-point capacitances come in three parts, and
each is integrated separately into terminal charges.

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

A cell is read from the kit's ``sg13g2_stdcell.spice`` and split into channel-connected components. The Liberty
function is the series-parallel reduction of each pull-down network, checked against a switch-level truth
table of the transistors. Each arc holds its side inputs at the state under which the output follows the
switching pin.

The input is a straight ramp. Its time between the slew thresholds of the kit's header, times the slew derate,
equals the Liberty transition index. The component's unknown node voltages are integrated with a variable-step
BDF2 method. Every point of an arc is one column of the same arrays and has its own step. A step is cut where
the predictor and corrector differ by more than 1 mV, and it always lands on the ramp's corners. The DC state at
the first input value comes from backward Euler steps of growing length. A point that does not finish within
6000 attempted steps fails the arc, and no table is written with a hole in it.

Each cell takes index_1, index_2 and max_capacitance from its own tables in the kit's Liberty. Points are added
where bilinear interpolation misses the model by more than 1% (or 0.4 ps) at the midpoint of a table cell's edge
or at its centre. An edge that misses splits its interval, and a centre that misses alone splits the axis with
the larger edge error. Refinement stops after five rounds, and a miss that remains is printed as a note.

Pin capacitance is charge over swing from an ngspice run of the kit's netlist, for a rising and a falling input
edge at the second transition index and the lightest load, with the side inputs at the arc's state.

The written value is the charge of a fully settled input edge over the swing (3.749 fF for inv_1 pin A at typ).
It therefore includes the Miller charge of the receiver's whole output swing. While the input is still ramping,
the charge drawn is 6 to 26% lower. The wire step, which adds receiver capacitance at the sinks, settles which
definition the Liberty must carry. The receiver case under Checks shows the miss, which stands in
``signoff/pending`` with its measured figure.

Checks
------

``make check`` compares the stage model with direct ngspice runs of the kit's netlist driving a lumped capacitor
at six points per arc and edge:

- the slowest transition with the lightest load
- the fastest transition with the heaviest load
- a point off the grid in both axes
- three points drawn with a fixed seed

No fit or calibration uses stage points, so all six are unseen. The worst error of each arc must be at most 5% or
2 ps, whichever is larger.

The same step compares each arc's DC switching point in the model and in PSP, which must agree within 2 mV. It
also maps a small design with Yosys onto the written Liberty and records the CPU time that a check point costs
in the model and in ngspice (``benchmark.csv``).

The receiver case (``tests/cases/receiver``) has inv_1 driving 20 um of Metal2 into a second inv_1, at the
second transition index of inv_1's grid. Its wire comes from the Metal2 resistance and capacitance per micron
of the ORFS ihp-sg13g2 platform. The driver delay of each edge is taken three ways: ngspice with the real
receiver, ngspice with a capacitor of the written pin capacitance in its place, and OpenSTA's ``report_dcalc``
with the written Liberty and the case's SPEF. The OpenSTA figure must lie within the stage bound of the first.

Not built yet
-------------

These parts are not built, and each stands in ``signoff/pending`` with its reason:

- the wire step (SPEF, moments, pi models and two-pole sink responses), the driver on the pi model, the
  effective-capacitance iteration, SDF and the peer table with OpenSTA
- the slow and fast corners
- the other five library cells, among them cells of several stages and arcs with several side states
- the model card and its playback in ngspice
- internal power and leakage

Two rules from the design review (second review, cases S1 and S2) already bind the wire step. SPEF is taken to
hold wire capacitance only. Each receiver's pin capacitance, characterised at the corner, is added at its sink
node before any moment is computed, while the ngspice reference uses real receivers and no added capacitors.
Where a sink's m2 equals m1 squared within a relative tolerance, its response is one pole with time constant -m1.
A sink at the driver node (m1 = 0) takes the driver waveform unchanged.
