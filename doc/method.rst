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

The equations are in ``epred/device/bsim3.py``. They compute what ngspice's BSIM3 (level 8, version 3.2.2,
the ``bsim3v32`` device) computes for every term that the fit uses, with its guards, its smoothing functions
and its rounded constants (q = 1.60219e-19 C, k/q = 8.617087e-5 V/K, the permittivities 1.03594e-10 and
3.453133e-11 F/m). The card written from the fitted parameters is therefore the model itself. They cover these
effects, with the manual's parameter names:

- threshold with body effect (K1, K2), lateral doping (NLX), narrow width (K3, K3B, W0, DVT0W, DVT1W, DVT2W),
  and roll-off (DVT0, DVT1, DVT2) and DIBL (ETA0, ETAB, DSUB) through the characteristic length
- the bounded effective body bias Vbseff with Vbsc, and the code's forms of Phis and its root under forward
  body bias
- the smoothed gate overdrive Vgsteff with NFACTOR, CDSC, CDSCD, CDSCB, CIT and VOFF, including the code's
  strong-inversion and deep-subthreshold branches
- mobility by mobMod 1, 2 or 3, Esat, Vdsat with Lambda (A1, A2) and the series resistance (RDSW, PRWG, PRWB,
  WR), Vdseff with DELTA, and the bias-dependent width (DWG, DWB)
- Abulk with A0, AGS, B0, B1 and KETA
- the Early voltages of channel-length modulation (PCLM), DIBL (PDIBLC1, PDIBLC2, PDIBLCB, DROUT, PVAG) and
  substrate current (PSCBE1, PSCBE2)

Some parameters can drive a factor through zero (the mobility denominator, Abulk, n, ETA0 + ETAB Vbseff, the
DVT2 factor and the KETA, PRWG, PDIBLCB and PVAG factors). Each is bent below the same knot and in the same form
as in the model code. TNOM is the corner temperature, so no temperature coefficient acts, and TOXM equals TOX.

``tests/test_card.py`` writes cards from six parameter sets (the three mobility modes, a negative A1, the
narrow-width and lateral terms, and every guard active) and compares the equations with ngspice's operating
point of the card at nine biases each, among them a reversed device and forward body bias. They agree to the
six digits that ngspice prints, after the 1e-14 A of junction current that the card carries at zero area.

Model choices
-------------

We use mobMod 2 of the BSIM3v3.2.2 manual (section 3.2, Unified Mobility Expression), which takes
the vertical field from Vgsteff alone. Under mobMod 1 the field also carries 2 Vth, and our fits shaped the gate
dependence with a negative UA and a positive UB, whose combined slope made the mobility rise with reverse body
bias. At Vgs = 1.2 V and Vds = 50 mV the NMOS at L = 0.13 um loses 25.6% of its current from Vbs = 0 to -1.2 V
in PSP, 13% in the mobMod 1 fit and 21.7% in the mobMod 2 fit, where UC alone carries the body bias.
mobMod 1 and 3 stay in the code, and the manual's figures are computed with mobMod 1.

We stay with BSIM3 rather than BSIM4. BSIM4 (level 54) computes the roll-off factor as
0.5 / (cosh(DVT1 Leff / lt) - 1), which cannot give the manual's ratio of roll-off at 0.18 and 0.5 um, and its
mobility modes differ, so its card could not carry these equations. BSIM3 has no pocket term (BSIM4's DVTP0
and DVTP1), which the first slice used for the kit's NMOS threshold. That threshold falls by about 45 mV from
Vds = 0.05 to 0.6 V and by 19 mV from 0.6 to 1.2 V (L = 0.18 um, Vbs = 0), while BSIM3's DIBL is linear in Vds.
Refitted without the pocket term by ``make device`` with the first slice's settings, four NMOS study devices
missed the bound on the held-out grid (up to 7.27% at L = 0.18 um, Vgs = 0.3375 V, Vds = 1.1875 V). The model was too steep just
below threshold at high drain voltage, and CDSCD had gone negative to shorten the swing there.

BSIM3 can take up a threshold shift that saturates with Vds through Lambda. With A2 well below 1, Vasat is small
near threshold, and the factor 1 + (Vds - Vdseff) / Va raises the current less and less as Vds grows. With A1
positive, Lambda rises towards 1 as Vgsteff grows, so the output conductance at high overdrive is left to the
other Early terms. A1 and A2 are therefore fitted in the drive stage, A2 may fall to 0.02 and A1 may reach 50.
In the run that the Results note reports, the NMOS bins end with A2 between 0.02 and 0.11 and A1 between 1.7
and 4.7, and four of the seven PMOS bins, whose threshold has no such bend, at A2 = 1.

Each geometry is its own bin, and every bin parameter is fitted per geometry. The length series still sets
DVT0, DVT1, ETA0 and DSUB from its constant-current thresholds, and that fit is reported. With one VTH0 for all
lengths it cannot follow the kit's reverse short-channel effect (the NMOS threshold rises towards short
lengths), so its terms are not carried into the bins.

Fit
---

``epred/device/fit.py`` fits each geometry with lmfit's least squares in two stages.

- The drive stage fits threshold, mobility and saturation. UA and UB are fitted together with VSAT, and RDSW,
  A0, A1, A2, DELTA and PCLM are fitted with them.
- The bin stage then fits every bin parameter together. Six more rounds weigh up the points with the largest
  share of their bound, and we keep the round whose worst share over the fit grid is least.

Each point's residual is its error over its bound, in one of three forms:

- above the threshold, the log of the current ratio over log(1.05), so that a share of one is at most 5%
- from the threshold down to half a decade below the threshold current, the same log over log(1.1), which
  gets the slope right where the current enters the threshold
- further down, the absolute error over 1% of Idsat

TOX (3 nm, electrical) and XJ are held. CIT, B0, B1, WR, K3, K3B, NLX, DVT0W, DWG and DWB are switched off,
because each bin has one width and one length. PSCBE2 is kept above zero, where the card's model would warn.

The first slice's settings (the stages, the rounds, the near-threshold rows and the low-drain row) were chosen
while looking at the unseen-grid figures of the typ_1p20V_25C sweep. The A1 and A2 ranges, their place in the
drive stage and the half decade were chosen while reading both the unseen and the held-out figures of five
NMOS study devices at typ. At typ both grids are therefore validation grids. No unseen or held-out point enters
any residual. The probe's points were first read after these settings were fixed, and the other corners'
sweeps have not been run.

The DC switching points hold their limits at typ without any extra weight on the cells' switching biases
(inv_1 0.13 mV against a limit of 0.74 mV), so the fit carries no such weight yet. The fast corner, where the
limit is about 0.4 mV, will show whether it needs one.

Device accuracy
---------------

The accuracy check runs on the unseen and the held-out grid alike. Above the constant-current threshold
(100 nA times W/L, found per Vds and Vbs from the PSP data) the worst relative error must be at most 5%. Below
it the worst absolute error must be at most 1% of the device's Idsat. This device gate runs in ``make check``
and not in ``make device`` (design review P4), so that a planted fault's build runs to the end and shows its
effect on an arc. It is an accuracy gate, and a device that misses fails the check and is never listed in
``signoff/pending``.

A probe in ``make check`` sweeps PSP at Vbs = -0.2 V in 5 mV steps of Vgs and Vds for every fitted geometry,
points that lie on no grid of the device step, and holds the equations there to the same bounds. A geometry
that misses at the probe's points stands in ``signoff/pending`` by name as a weakness found by a probe.

Card
----

``make device`` writes ``build/devices/CORNER/card.lib`` with ``epred/device/card.py``. Each fitted geometry is
one model of a binned set (``epred_lv_nmos.1`` and so on, level 8, version 3.2.2), and LMIN, LMAX, WMIN and WMAX
let ngspice pick the bin by the instance's per-finger size. The widths split the plane into columns at the
geometric means of neighbouring widths, and each column's lengths split it into bins the same way, so that
every size falls into exactly one bin. Every parameter that the equations carry is written, and the effects
that they do not carry are set to the values that switch them off: the junction and overlap capacitances,
the temperature coefficients, LINT, WINT, NGATE, RSH and the substrate current. The card is a DC model, and
the stage step takes its charges from its own C-V tables.

Subcircuits ``sg13_lv_nmos`` and ``sg13_lv_pmos`` with the kit's instance parameters wrap the binned models,
so the kit's cell netlists run on the card unchanged. Each finger is its own instance of the per-finger width,
repeated for the finger counts that the built cells use, because no m= is put on the card's own devices. Any
other finger count names a model that does not exist, and ngspice stops. The mos_tt card of the built cells
is kept as a sample in ``doc/samples/card_mos_tt.lib``.

The card is played back in ``make check``, one ngspice run a device kind over the unseen and held-out bulk
voltages at the steps of the PSP sweep, with ``reltol`` at 1e-6 because the default of 1e-3 leaves 0.1% in
the currents of a DC sweep. The card must equal the equations within 0.5% above threshold and 0.1% of Idsat
below, since both are one model and a larger gap is a transcription fault. The card against PSP must meet the
device bound on both grids. A warning from ngspice about the card fails the check as a refusal would.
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

``make check`` runs the device gate, the card's playback and the probe first. It then compares the stage model with direct ngspice runs of the kit's netlist driving a lumped capacitor
at six points per arc and edge:

- the slowest transition with the lightest load
- the fastest transition with the heaviest load
- a point off the grid in both axes
- three points drawn with a fixed seed

No fit or calibration uses stage points, so all six are unseen. The worst error of each arc must be at most 5% or
2 ps, whichever is larger.

The same step compares each arc's DC switching point in the model and on the card with PSP's, each from the
kit's netlist with the side inputs at the arc's state (design review P2). The limit of an arc is half its stage
bound at the slowest transition into the lightest load, taken from the ngspice delays of the first check point,
and turned into volts by the input ramp's slope there (VDD times the slew thresholds' span over the
transition). The tighter edge sets it. For inv_1 at typ, half of 5% of the 103.2 ps rise delay at 2.5074 ns
and the ramp's 0.287 V/ns give 0.74 mV. The DC sweeps step the input by 0.5 mV with ``reltol`` at 1e-6.

The check step also maps a small design with Yosys onto the written Liberty and records the CPU time that a
check point costs in the model and in ngspice (``benchmark.csv``).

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
- internal power and leakage

Two rules from the design review (second review, cases S1 and S2) already bind the wire step. SPEF is taken to
hold wire capacitance only. Each receiver's pin capacitance, characterised at the corner, is added at its sink
node before any moment is computed, while the ngspice reference uses real receivers and no added capacitors.
Where a sink's m2 equals m1 squared within a relative tolerance, its response is one pole with time constant -m1.
A sink at the driver node (m1 = 0) takes the driver waveform unchanged.
