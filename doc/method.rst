Method
======

EPRED replaces the transistors of a cell by fitted BSIM3 equations and its nodes by charge tables, both
taken from our own ngspice runs of the kit's PSP models. It integrates the cell in time for every point of a
Liberty table at once and writes the tables as an NLDM Liberty. The wire step reduces each SPEF net to its
moments, a pi model and a response at every sink. We build the typ_1p20V_25C and slow_1p08V_125C corners for
sg13g2_inv_1 and sg13g2_nand2_1.

Device step
-----------

We sweep each section of ``cornerMOSlv.lib`` in one ngspice process per device kind. The process holds every
geometry as its own instance behind a 0 V source, so the model is loaded once, and a ``.control`` loop steps
the bulk voltage with ``alter`` around a two-level ``dc`` sweep. PMOS sweeps are mirrored, and all tables are
stored in NMOS sign convention.

Five sections are swept. The three Liberty corners use their own supply and temperature, and mos_sf and mos_fs,
which have no Liberty corner, run at 1.2 V and 25 C as the device-only corners ``sf_1p20V_25C`` and
``fs_1p20V_25C``.

The geometries are every distinct per-finger width and length of the transistors of the seven library cells
(inv_1, nand2_1, buf_8, nand3_1, a21oi_1, mux2_1 and dfrbp_1), read from the kit netlist, plus a length series
at W = 1 um (L = 0.13, 0.18, 0.25, 0.5, 1 and 2 um) and a width series at L = 0.13 um (W = 0.15, 1 and 10 um).
That is 11 NMOS and 11 PMOS geometries. Each sweep yields these grids.

.. list-table::
   :header-rows: 1

   * - grid
     - Vgs
     - Vds
     - Vbs
   * - fit
     - even multiples of VDD/48 (50 mV at 1.2 V)
     - even multiples of VDD/48, and VDD/96
     - 0, -0.3, -0.6, -0.9, -1.2 V
   * - fit band
     - steps of VDD/120 off the fit grid, 0.05 V under to 0.15 V over the threshold
     - VDD/24 to VDD in steps of VDD/12
     - as the fit grid
   * - unseen
     - odd multiples of VDD/48
     - odd multiples of VDD/48
     - -0.15, -0.45, -0.75 V
   * - held-out
     - odd multiples of VDD/96 from 3 VDD/96 upward
     - odd multiples of VDD/96 from 3 VDD/96 upward
     - -0.05, -0.375, -1.05 V
   * - held-out band
     - steps of VDD/240, 0.1 V under to 0.15 V over the threshold
     - odd multiples of VDD/48
     - -0.1, -0.25, -0.7 V
   * - zero-bias band
     - steps of VDD/600, 0.1 V under to 0.15 V over the threshold
     - 11 to 19 steps of VDD/240 but 15 (55 to 95 mV at 1.2 V, but 75 mV)
     - 0
   * - gap row
     - steps of VDD/600 off the fit grid's, 0.1 V under to 0.15 V over the threshold
     - 3 VDD/48 (75 mV at 1.2 V)
     - 0
   * - past the rails
     - from at least 0.2 V under 0 to as far over VDD, steps of VDD/24
     - as Vgs
     - +0.2, +0.1, 0, -0.6 V

The threshold of the bands and of the gap row is the constant-current threshold of each (Vds, Vbs) curve of
the same run. The held-out band looks at the region just above threshold, where a probe had found two fitted
geometries past the bound between the coarse grids. The zero-bias band looks at Vbs = 0 between the fit's
drain rows at 50 and 100 mV, in moderate inversion, where the fit grid steps the gate by 50 mV at 100 mV and no
other grid has a point; the gap row is the same sweep's row half-way between them. Of the rail sweep only the points outside the box of the other grids are
kept (Vgs or Vds outside 0 to VDD, or Vbs above 0). A last sweep at Vbs = 0 steps Vgs by VDD/240 at
Vds = 0.05 V and VDD for the swing, the off-current and the short-channel figures. Neither the unseen grid nor
the held-out grid and bands enters a fit. The gap row enters only the fit of a geometry that misses there (see
Fit).

The equations are in ``epred/device/bsim3.py``. They compute what ngspice's BSIM3 (level 8, version 3.2.2,
the ``bsim3v32`` device) computes for every term that the fit uses, with its guards, its smoothing functions
and its rounded constants (q = 1.60219e-19 C, k/q = 8.617087e-5 V/K, the permittivities 1.03594e-10 and
3.453133e-11 F/m). The card written from the fitted parameters is therefore the model itself. They cover these
effects, with the manual's parameter names:

- threshold with body effect (K1, K2), lateral doping (NLX), narrow width (K3, K3B, W0, DVT0W, DVT1W, DVT2W),
  and roll-off (DVT0, DVT1, DVT2) and DIBL (ETA0, ETAB, DSUB) through the characteristic length
- Leff and Weff from the drawn sizes through LINT and WINT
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
mobMod 3 was tried on two NMOS bins and fitted no better (worst share of the bound 3.21 against 3.23 for
W = 0.74 um at mos_ff, 2.58 against 1.79 for W = 0.42 um at typ).

BSIM3 has no drain-induced threshold shift of pocket implants. The kit's NMOS threshold falls by about 45 mV
from Vds = 0.05 to 0.6 V and by 19 mV from 0.6 to 1.2 V (L = 0.18 um, Vbs = 0), while BSIM3's DIBL is linear
in Vds. We add one term of our own, the pocket shift

    dVth = DITS0 exp(-DITS1 |Vds|)

which raises the threshold at low drain voltage and fades as |Vds| grows. Vds is taken in NMOS convention, and
a reversed device takes its gate from the acting source. It is not BSIM4's DVTP form, which
needs the swing factor n inside a logarithm. Because mobMod 2 takes Vgs only through Vgs - Vth, the shift is
exactly a gate shift, and the card carries it as a behavioural voltage source in series with the gate of each
finger (``bpocket`` in the kit-name wrapper), with the value of the finger's bin picked by the same LMIN, LMAX,
WMIN and WMAX as ngspice's binning. DITS0 lies between 0 and 0.3 V and DITS1 between 0.5 and 40 /V in the
fit, so that the shift fades over no less than twice the fit's low-drain row (12.5 mV at 1.2 V).

A1 and A2 are fitted in the drive stage too. With A2 well below 1, Vasat is small near threshold and the
factor 1 + (Vds - Vdseff) / Va raises the current less and less as Vds grows, and with A1 positive Lambda
rises towards 1 as Vgsteff grows, which takes up what the shift leaves.

Without the pocket shift the NMOS at L = 0.13 um missed the bound at mos_ss (up to 6.34%) and mos_sf (5.18%).
With it every NMOS geometry of mos_tt, mos_ss, mos_sf and mos_fs passes. At mos_ff (1.32 V, -40 C) seven NMOS
still miss, by up to 10.6%, at Vds = 27.5 and 41 mV in moderate inversion. At -40 C those drain voltages are
1.4 and 2 vt. Between Vgs = 0.5 and 0.66 V the ratio of the currents at Vds = 27.5 and 110 mV falls from
0.49 to 0.36 in PSP but only from 0.47 to 0.40 in a fit without the shift (n_w1p000_l0p130_ng1, Vbs = 0). We
take BSIM3's moderate-inversion transition, set by Vgsteff + 2 vt in Vdsat and in the bulk-charge factor, to
be the cause. These were tried at mos_ff and none passed every geometry:

- in single-geometry fits of n_w1p000_l0p130_ng1: the shift in this form and in a logarithmic one, DELTA up to
  0.5, and mobMod 1 and 3 with the shift
- in a whole-section fit: the shift in every drive stage and every solve of both kinds, with the second pass
  from 1 and no limit on the solves. Four NMOS missed, by up to 5.97%, but at mos_fs three NMOS and two PMOS
  then missed, by up to 5.67%.
- in the earlier fits without the shift: no rail points, no guards, CDSC below zero, mobMod 1 or 3, a fitted
  TOX and XJ, and twice the evaluations

mos_ff stands in ``signoff/pending`` with its figures.

Fit
---

``epred/device/fit.py`` fits each device kind of a section in one process.

First one set is fitted over every geometry of the kind together, with the geometry terms: NLX, K3, K3B, W0,
DVT0W, DVT1W, DVT2W, DSUB, LINT, WINT, DWG, DWB, PDIBLC1 and DROUT beside every bin parameter. It runs on every
third fit point, in the drive stage and then in the bin stage with the worst points weighed up. A geometry
whose worst share of its bound under this set passes 0.8 would get a bin of its own, and any other would use
the shared set. In every section so far the shared set misses at every geometry (``bins.csv`` gives its
unseen-grid error at each), so every geometry carries its own bin. ``own:device:length-terms`` stands in
``signoff/pending`` for this.

The bins are fitted in a chain. The first is the W = 1 um device at the shortest length, and each next one is
the unfitted geometry nearest in log width and log length to a fitted one. A bin starts from whichever set
scores best on its own fit points (the root mean square of its shares, guards included): its own drive-stage
start, the shared set or any bin fitted before it. Neighbouring widths at one length start each other well,
which neither the shared set nor a bin of another length does. Each start is fitted first without the pocket
shift. For the NMOS, where that result's worst share passes 0.9, the same start is fitted again with the shift.
While the result passes 0.9, the next attempt is made, up to four solves in all, and the best result is kept.
When the chain is done, a bin whose worst share still passes 1 is fitted once more from the other bins, those
fitted after it among them, and keeps the better result. Last, a geometry whose set misses the device bound
on the gap row (5% above the threshold, 1% of Idsat below) is fitted once more with the gap row among its fit
points, from its own set and every other bin, and keeps whichever set has the lower worst share over those
points. The fit grid's fine gate steps near threshold lie at 50 and 150 mV at Vbs = 0, and a bin left close to
its aim there can pass 5% in between.

Each solve is lmfit's least squares. The drive stage fits threshold, mobility and saturation, UA and UB
together with VSAT, and RDSW, A0, A1, A2, DELTA and PCLM with them. The bin stage fits every bin parameter
together, then three more rounds weigh up the points with the largest share of their bound, and the round whose
worst share over the fit points within the rails is least is kept.

Each point's residual is its error over its bound, in one of three forms:

- above the threshold, the log of the current ratio over log(1.05), so that a share of one is at most 5%
- from the threshold down to half a decade below the threshold current, the same log over log(1.1), which
  gets the slope right where the current enters the threshold
- further down, the absolute error over 1% of Idsat

Points past the rails enter the fit where the stage step's driver goes (Vgs from 0.05 V under 0 to 0.1 V over
VDD, Vds 0.2 V past either rail, Vbs up to +0.1 V), every other point of the rail sweep, at four times the
bound. They keep the model sane there without pulling it off inside the rails, where the bound applies. The
stage step records the terminal voltages its driver evaluates each device kind at (Newton's trial voltages
included), and the check step fails when they leave that region.

The physical guards join the residual as one penalty per guard: the root sum of squares, over the fit points,
of how far each point lies past the guard's knot, over 0.01. The guards are n of at least 1, the mobility
denominator at least 0.1 short of its bend, Abulk at least 0.05 short of its floor, the ETA, DVT2, KETA, PRWG,
PDIBLCB and PVAG factors short of their bends, and Vdsat and each Early voltage positive.

TOX (3 nm, electrical) and XJ are held. CIT, B0, B1 and WR are switched off. PSCBE2 is kept above zero, where
the card's model would warn. The lower limits of NFACTOR, CDSC, ETA0, DVT0, NLX, PDIBLC1, PDIBLC2 and DROUT
are zero, where the model code's parameter check warns. CDSCD may fall below zero, so that the swing can fall
with drain voltage as the kit's does, and the n guard keeps n at 1 or more.

The first slice's settings (the stages, the rounds, the near-threshold rows and the low-drain row) were chosen
while looking at the unseen-grid figures of the typ_1p20V_25C sweep. The A1 and A2 ranges, their place in the
drive stage and the half decade were chosen while reading both the unseen and the held-out figures of five
NMOS study devices at typ. The settings of the device step at every section (the chain, the four starts, the 0.9 retry
share, three reweighting rounds of 1200 evaluations and the aim of 10% just below threshold) were chosen while
reading the unseen and held-out figures, band included, of every NMOS geometry at typ and of some at the other
sections. The pocket shift, its ranges, its order in the attempts, the NMOS-only choice and the second pass
were chosen while reading the unseen and held-out figures of every NMOS geometry at all five sections, and the
third pass with its gap row while reading the zero-bias band's figures at all five sections.
Every grid of every section is therefore a validation grid now, not a held-out one. No unseen or held-out
point enters any residual.

The DC switching points hold their limits at typ without any extra weight on the cells' switching biases, so
the fit carries no such weight yet.

Device accuracy
---------------

The accuracy check runs on the unseen grid, the held-out grid with its band, and the zero-bias band, each
judged on its own and reported in its own columns of ``accuracy.csv``. Above the
constant-current threshold (100 nA times W/L, found per Vds and Vbs from the PSP data) the worst relative
error must be at most 5%. Below it the worst absolute error must be at most 1% of the device's Idsat. The bound
applies inside the rails. Past them the worst errors are reported per device (``rails.csv``) and not gated.

This device gate runs in ``make check`` and not in ``make device`` (design review P4), so that a planted
fault's build runs to the end and shows its effect on an arc. It is an accuracy gate. At a built corner a
device that misses fails the check and is never listed in ``signoff/pending``. A section whose corner is not
built, or that has none (mos_sf and mos_fs), may stand in ``signoff/pending`` as a whole
(``own:device:section:mos_ff`` and so on) with its measured errors. Its misses then print without failing the
check, and once it passes everywhere the listed row fails the check until it leaves.

The check step also writes the figures beside the gate, for every geometry:

- ``bins.csv``: the bin each geometry uses and the shared set's worst unseen-grid errors there
- ``short_channel.csv``: the constant-current threshold at Vds = 0.05 V, its roll-off against the longest length
  and the DIBL between 0.05 V and VDD, kit beside EPRED, over the length series. EPRED's figures are those of
  each length's own bin, not of characteristic-length terms.
- ``swing.csv``: the subthreshold swing over the decade centred one decade under the threshold current, at
  Vds = 0.05 V and VDD, and the off-current at Vgs = 0 and Vds = VDD, kit beside EPRED
- ``rails.csv``: the worst errors over the whole rail sweep past the rails, of which every other point within
  the region the driver visits is a fit point
- ``guards.csv``: the points of each bin's whole swept box, rails included, past each guard, and the points where
  the current falls as Vds rises by 1 mV
- ``ranges.csv``: every parameter against the ranges at which ngspice's BSIM3v3.2 parameter check warns or stops

A guard count above zero or a parameter outside its range without a written reason fails the check unless
``own:device:guards:CORNER`` stands in ``signoff/pending``. The written reason so far is CDSCD's.

A probe in ``make check`` sweeps PSP at Vbs = -0.2 V in 5 mV steps of Vgs and Vds for every fitted geometry,
points that lie on no grid of the device step, and holds the equations there to the same bounds. A geometry
that misses at the probe's points stands in ``signoff/pending`` by name as a weakness found by a probe.

Card
----

``make device`` writes ``build/devices/CORNER/card.lib`` with ``epred/device/card.py``. Each fitted geometry is
one model of a binned set (``epred_lv_nmos.1`` and so on, level 8, version 3.2.2), and LMIN, LMAX, WMIN and WMAX
let ngspice pick the bin by the instance's per-finger size. The widths split the plane into columns at the
geometric means of neighbouring widths, and each column's lengths split it into bins the same way, so that
every size falls into exactly one bin. A bin's comment line says whether it carries the shared set or a set of
its own. Every parameter that the equations carry is written, LINT and WINT among them, and the effects that
they do not carry are set to the values that switch them off: the junction and overlap capacitances, the
temperature coefficients, NGATE, RSH and the substrate current. The card is a DC model, and the stage step
takes its charges from its own C-V tables.

Subcircuits ``sg13_lv_nmos`` and ``sg13_lv_pmos`` with the kit's instance parameters wrap the binned models,
so the kit's cell netlists run on the card unchanged. Each finger is its own instance of the per-finger width,
repeated for the finger counts that the library cells use (1, 3 and 8), because no m= is put on the card's own
devices. Any other finger count, and any multiplier other than 1, names a model that does not exist, and
ngspice stops. The gate source of the pocket shift sits between the subcircuit's gate and the fingers' gates.
The playback runs every geometry through these subcircuits. The card of every section that meets the
device bound is committed in ``models/devices/SECTION/card.lib`` by ``make run``.

The card is played back in ``make check``, one ngspice run a device kind over the unseen and held-out bulk
voltages and the zero-bias band at the steps of the PSP sweep, with ``reltol`` at 1e-6 because the default of 1e-3 leaves 0.1% in
the currents of a DC sweep. The card must equal the equations within 0.05% above threshold and 0.01% of Idsat
below, since both are one model and a larger gap is a transcription fault. The allowance was 0.5% until design
review Q14 showed that 0.5% in both devices can move inv_1's switching point at mos_ff past its limit, while the
switching-point gate runs on the card and the stage step integrates the equations. The card against
PSP must meet the device bound on each grid of the device gate. A warning from ngspice about the card fails the check as a refusal would.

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
edge at the second transition index and the lightest load, with the side inputs at the arc's state. The pin step
(``make pins``) measures it at each built corner for every input pin of every library cell whose arcs can be
found, built or not (inv_1, nand2_1, nand3_1 and buf_8 so far), into ``build/pins/CORNER.json`` with a digest of
the corner, the cell and its arcs. The stage step reads that file and refuses one made from other inputs, and
the stage digest carries the cell's entry, so that the wire step can read the same figures (design review P3).

The written value is the charge drawn until the input crosses the header's input threshold (50%), over the
swing to that point (2.769 fF rising and 2.684 fF falling for inv_1 pin A at typ). A receiver loads its net
with this charge while the driver's delay is being set. Most of its Miller charge comes later, as its own
output swings, and the charge of a fully settled edge (3.749 fF) made inv_1 driving a real inv_1 over 20 um
of Metal2 about 6% slow in OpenSTA. The wire step adds the same values at its sinks, edge by edge, so the
Liberty and the moments use one definition.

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

The receiver case (``tests/cases/receiver``) has inv_1 driving 20 um of Metal2 into a second inv_1. Its wire
comes from the Metal2 resistance and capacitance per micron of the ORFS ihp-sg13g2 platform, and the SPEF is
read by the wire step's reader. The driver delay of each edge is taken three ways: ngspice with the real
receiver, ngspice with a capacitor of the pin capacitance of that edge in its place, and OpenSTA's
``report_dcalc`` with the written Liberty and the case's SPEF. At the second transition index, where the pin
capacitance is measured, the capacitor must stand in for the receiver to within 1% or 0.4 ps, the share of
the stage bound that the error budget gives the charges (``own:wire:pin-capacitance``), and the OpenSTA figure
must lie within the stage bound. The capacitor is also compared at the smallest and largest transitions
against the same share. One capacitor cannot follow the receiver's Miller charge over the whole range, so
those misses stand in ``signoff/pending`` as a weakness found by a probe.

Wire step
---------

``make wire`` reads every net of the test designs from SPEF and reduces it for each edge. Coupling capacitance
is taken to ground at each end with a factor of 1, and a coupling capacitor that both of its nets list counts
once. SPEF holds wire capacitance only, so each receiver's pin capacitance of that edge is added at its sink
node before any moment is computed. A port takes none.

The moments of each node's voltage transfer (H = 1 + m1 s + m2 s^2 + ...) come from path tracing on the tree
rooted at the driver pin, two passes over the tree for each order. The upward pass sums C m(k-1) over each
subtree, and the downward pass drops R times that sum along every path, so the Elmore delay of a node is -m1.
Moments up to m5 are kept. The driving-point admittance moments are y1 = sum C, y2 = sum C m1 and
y3 = sum C m2. A net whose resistors form a loop gets the same figures from a sparse nodal solve,
G m(k) = -C m(k-1) with the driver node held, and on every tree net of the test designs the two agree to
1e-9, which makes the nodal solve the second computation.

The pi model is O'Brien and Savarino's, C2 = y2^2 / y3, C1 = y1 - C2 and R = -y3^2 / y2^3.

Each sink's response comes from the whole net projected onto the span of its moment vectors m0 to m5. The
basis is orthonormalised, the conductance and capacitance matrices are reduced on it, and the reduced pencil
gives up to six poles with a residue at every node. Both reduced matrices stay symmetric and positive, so
every pole is real and negative, and the first six moments of every node are kept. A mode whose time constant
is under 1e-9 of the slowest acts at once and is left to the direct term. A sink at the driver node (m1 = 0)
takes the driver waveform unchanged. A net that cannot be projected has no responses, and the wire check
fails its sinks by net and sink.

The two-pole response is computed beside it for the report and is not gated. It is Pade [1/2] from m1 to m3,
or [0/2] from m1 and m2 where [1/2] has a pole that is not real and negative, with one pole at -1/m1 where m2
equals m1^2 within 1e-6. Two poles did not serve as the gated model:

- At the near sinks of the fanout trees the two-pole response put the 20-80% slew up to 14.7% short of
  ngspice at the fastest input (18.6 ps), because two poles cannot hold both a sink's own fast charging and
  the slow tail of the far branches.
- Pade [2/3] from m1 to m5 fixed those sinks, but on other trees its poles are complex. fanout_3_chain then
  falls to [1/2], 10.5% off in slew, and fanout_7_shallow has a sink (m2/m1^2 = 1.0025) where no two-pole
  approximant has real negative poles.

A probe of 300 random fanout trees (2 to 7 branches of 2 to 1260 um of Metal2 or Metal3, inv_1 pins at the
ends, 3621 sink points at the three transitions of the wire check) against each tree's exact modal solution
found the [2/3], [1/2] and [0/2] ladder of commit 972373d past the bound at 30 points, by up to 5.45 times,
and the projection nowhere, its worst at 0.51 of the bound. ``test_projection_on_random_fanout_trees`` keeps
60 such trees (seed 11) as a unit test of the projection, whose worst is 0.28 of the bound.

The response to an input is computed in closed form, since the input is taken as piecewise linear: each
change of slope starts a ramp, whose response is the ramp less sum k/p^2 (1 - e^(p t)). Delay runs from the
driver pin's output threshold to the sink's input threshold, and slew is taken between the slew thresholds
over the derate, all from the kit's Liberty header.

Wire check
----------

``make wire-check``, which signoff runs at every corner as the bench ``wire``, drives every net at its driver
pin in ngspice with a straight ramp at the smallest, the middle and the largest transition of inv_1's kit
index (18.6, 329.4 and 2507.4 ps), both edges, each edge on its own copy of the network with that edge's pin
capacitances as capacitors at the sinks. The run lasts ten times the net's whole R times its whole C past the
ramp, a figure taken from the net and never from the model. The response's delay and slew at every sink must
lie within 5% or 2 ps, whichever is larger, of ngspice. The worst share of that bound in each net class is
printed as ``CLASS_share`` and held by a ``spec`` row per class and corner. Under the slowest input the 50%
delay of every sink is -m1 itself, so the Elmore delay is held to the same bound there over every class
(``elmore_share``), which checks the moment pass against ngspice. The near sink of ``fanout_3_near``, 40 um
from the trunk while the other branch runs 600 um, has a row of its own (``near_sink_share``, the worse of
its response and its Elmore delay) for the planted fault.

.. list-table::
   :header-rows: 1

   * - class
     - nets
   * - short
     - 5 and 12 um on one layer, 18 um to two sinks
   * - medium
     - 50 and 300 um of Metal2, 120 um of Metal3, two coupled 200 um Metal3 lines
   * - shielded
     - 0.5, 1 and 2 mm of Metal2 (up to 5.07 kOhm, above inv_1's drive resistance)
   * - fanout
     - trees of 3, 5 and 8 sinks, each with a long and a short branch, and the two trees named above
   * - degenerate
     - one R into one C, and a port with no capacitance past the driver node
   * - routed
     - 62 nets of a four-bit comparator placed and routed with ORFS on ihp-sg13g2 (OpenRCX)

The same command writes the Elmore report. For every sink it compares the Elmore delay with the simulated 50%
delay and names each point where they differ by more than 10% or 2 ps, with a reason taken from the sink's
moments and the input transition:

- slew-dominated, where the input transition is at least ten times -m1
- near sink of a fanout, where m2/m1^2 exceeds 1.05, because -m1 counts the charge of the other branches,
  which reaches the sink late
- resistive shielding, where m2/m1^2 is below 0.95, because the far capacitance sits behind the wire's
  resistance and under a fast input the 50% point comes before -m1
- one dominant pole otherwise, where a fast input puts the 50% point at ln 2 of -m1

Histograms of the Elmore, two-pole and EPRED delay errors are written per class as CSV and PNG.

Stage through wires
-------------------

The nets step drives every test net with every built arc at four input transitions that no fit or
calibration used: the geometric mean of two neighbouring points of the cell's index_1 in its first, middle and
last interval, and the slowest point. The driver's channel-connected component is integrated on the net's
driving-point model, whose nodes are nodes of the same system, with every point of an arc and edge (each net
at each transition) a column of the same arrays. The model comes from the wire step, so the receivers' pin
capacitance of that edge is already in its moments. A run ends when the output and every branch node are
within 0.2% of the swing from the final rail.

The driving-point model is a capacitance C0 at the driver and two series R C branches to ground,
Y(s) = s C0 + sum s C / (1 + s R C), matched to the admittance moments y1 to y5. The branches' moments are
y_(j+1) = sum C (-tau)^j for j = 1 to 4, a two-term exponential sum: the time constants tau = R C are the
roots of the Prony recurrence of y2 to y5, the capacitances follow from y2 and y3, and C0 takes the rest of y1.
With one term this is O'Brien and Savarino's pi model. Where the roots are not real and negative, a
capacitance is not positive, C0 is negative, or y2 y4 - y3^2 (never negative for an RC net, and nought for one
time constant) is at most 1e-6 of y3^2, the net takes the pi model, and a net whose y2 is nil takes one capacitor. The branches
extend the pi model: y1 to y3 are taken from it, since it holds them exactly, and y4 and y5 from the moments. The pi model's
limit showed on inv_1 driving shielded_m2_2000 at the fastest unseen input at typ. In ngspice runs of the RC
reference deck with the net replaced by each model, the falling driver delay into the pi model came out 5.9%
under the full net and into the two branches 0.46% over (301.4, 283.6 and 302.8 ps).

The receivers are their kit cells at transistor level in the same system, from the same fitted device models
and charge tables as the driver: each receiver's pin on the net, its other inputs at the side state of its
own arc from that pin, and each output loaded by the lightest load of its kit grid, as in the reference.
Receivers of one cell and pin on a net are one instance with its device currents and charges multiplied by
their count, which is exact, since they sit on one node; a count of nought leaves an instance inert, so
every point of a batch has the same nodes. They sit at the node of the largest branch, or at the output of a
net without branches. Their pin capacitance, which the moments hold already, is taken back from that node,
and what it cannot give from C0 and then the other branch, so that no linear capacitance goes below nought.
Every receiver node carries 1e-18 F so that an absent one stays solvable.
A linear pin capacitance misses the receiver's Miller charge, which it draws after its own output starts to
swing; against ngspice with real receivers it put the sink slews of short nets 14 to 22% short. The charge
curves that stood in for the receivers before, measured in ngspice and keyed by the slew at the pin, left
net2 of the routed design 11% short in sink slew at the fastest input and the single buf_8 receivers 6% long
at the slowest, since the Miller charge follows the shape of the edge and the share of the load that the
receivers make, not its slew alone.

The driver-pin waveform then passes through each sink's response, the poles and residues of the net's
projection. The input is taken as piecewise linear between the integrator's points. Every change of slope c
at t_j starts a ramp whose response is the ramp less the sum of k/p^2 c (1 - e^(p (t - t_j))), so one state
per pole is carried from point to point by e^(p h) and each crossing is refined by bisection inside its
interval, where that form is exact. After the run the waveform goes to the rail in one more step and holds,
and the hold is sampled on a log scale for 40 of the sink's slowest time constants. The projection is linear
and holds the receivers' pin capacitance only, so the receivers' charge beyond it, drawn through the wire,
is added to each sink as an offset: the receivers' node less the response of a linear branch of the same R
and C to the same driver waveform, linear between samples and nil after the run, times the sink's delay
constant over R C of that branch, between 0 and 1. A sink on the driver node takes none of it. On net2 at
the fastest input at typ, inv_1's falling sink slews came out 4.7 to 6.2% short in a run of the same stage
with the offset left out, and 2.1 to 2.8% short with it (``make rc-check``).

The effective capacitance is iterated for every point beside the gated figure. It starts at C1 + C2, drives
that lumped load, and fits a ramp through the output's 50% point and the first slew threshold it passes. The
charge that this ramp puts into the pi model up to its 50% point, over the voltage there, is the next Ceff.
With tau = R C2 and T the ramp's time from its start to the 50% point, that is
C1 + C2 (1 - tau/T (1 - e^(-T/tau))). The iteration stops at a change below 1% or after 20 rounds, and a point
that has not converged gets no Ceff. Ceff is printed with the delay and slew of the lumped stage at it and that
delay's error, because that is the load a Liberty lookup would use.

The reference for the gate is ngspice of the kit netlist driving the full RC network of the net from SPEF, with
a kit receiver at every sink that is not a port (the SPEF's ``*D``), its other inputs at the side state of its
own arc from that pin and each output loaded by the lightest load of its kit grid. Coupling capacitors are
grounded. Delay and slew at the driver pin and at every sink must be within 5% or 2 ps, whichever is larger,
for every built cell, arc, edge, net class and corner. The runs are kept in
``build/check/CORNER/rc_reference.json`` by the digest of their deck, so that signoff's bench and a planted
fault's copy read them without running them again.

Committed models and CI's sample
--------------------------------

``make run`` fits every section and stages every built cell at every built corner, and copies the results
into ``models/`` byte for byte, with ``models/MANIFEST`` naming the command and commit that made them: each
section's ``params.json`` and card, each built cell's stage result (``models/cells/CORNER/CELL.json``) and
each built corner's Liberty. The stage result holds no CPU figure, which goes to ``CELL.cpu.json`` beside it,
so that it is the same from run to run. The sweep tables, C-V tables and waveforms are not committed.

CI (``make test``) builds a fixed sample (design review T4 and T5). It fits the typ section afresh and takes
the slow and fast parameters from ``models/`` (``epred device --params``), after making the sweeps and C-V runs
of every corner afresh, so that the device gate and the card playback of every corner judge the committed
parameters against fresh PSP data. It stages the sample cells afresh at every built corner (``epred stage
--sample``): the cells on the fixed test paths and the cells that the planted faults name, today
sg13g2_inv_1 and sg13g2_nand2_1, so the sample is every built cell. Every other built cell takes its committed
tables where their digest matches the current inputs, and is staged afresh where it does not, so a
committed table made from another fit never reaches a Liberty. Each corner's Liberty that signoff judges is
written into ``build/lib/`` from these tables, so a planted fault's rebuild of a sample cell reaches the file
whose arcs signoff simulates, and the faults name arcs of sample cells only. signoff's ``[[rebuilt]]`` holds
the typ parameters and card, the sample cells' tables and the Liberty of each built corner to the committed
files.

This works because the build is deterministic: the sweeps, C-V runs, fits and stage results of two CI runs
of the same code on two and on eight cores were byte for byte the same, apart from the stage's CPU figure,
which is why that figure moved out of the stage result.

The fits keep their chain: each kind's bins are fitted in turn, each from the best of the earlier results.
What is split across the cores is each solve's Jacobian. scipy's least squares estimates each Jacobian by
forward differences, one residual evaluation a parameter, at points that follow from the last point and the
bounds alone (a step of sqrt(eps) times the larger of one and the parameter's size, turned back or shortened
at a bound). When the first of those points arrives, the solve hands the last of them to helper processes,
forked once a solve and fed through pipes, and evaluates the first ones itself as the solver asks. Every
call is answered with the value for exactly its point, matched by the bytes of the parameter vector, and any
call that was not foreseen is evaluated directly, so the solver sees the same numbers in the same order and
the fit is the same to the last bit: the typ fit of the new code on eight cores wrote the same
``params.json`` and card, byte for byte, as the CI run of 52a937a. About 80% of a solve's time is residual
evaluation, 36 of every 37 evaluations are Jacobian columns, and the rest (the trust-region step, lmfit's
bookkeeping) stays serial. The stage step runs each refinement round's batches, one an arc and input edge,
and the nets step each design, cell and arc, as jobs of a pool; each job is the batch that one process would
run, so their results are the same too.

Not built yet
-------------

These parts are not built, and each stands in ``signoff/pending`` with its reason:

- SDF and the peer table with OpenSTA
- the fast corner, whose mos_ff fits miss the device bound
- the pin capacitance of sg13g2_a21oi_1, sg13g2_mux2_1 and sg13g2_dfrbp_1, whose arcs are not built
- the other five library cells, among them cells of several stages and arcs with several side states
- internal power and leakage
