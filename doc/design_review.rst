Design review
=============

The plan was reviewed once before design work by reviewers who had only the specification and the plan. A
second set of cases, found by reading the plan and the specification, came with the first slice. The table
keeps every fault that held, its fix and what covers it now. A part that is not built yet is covered by its
row in ``signoff/pending``, and the rule stands in the plan until the part is built.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The 5% device bound is far looser than the stage bound. With the inv_1 NMOS 5% too strong at
       typ_1p20V_25C, 2.5074 ns into 1 fF, cell_fall moves from 144.6 to 132.6 ps and cell_rise from 103.2
       to 111.9 ps against a 5.2 ps allowance, while the switching point moves only a few millivolts.
     - high
     - Every above-threshold point of the fit carries the same 5% aim. A 2% aim in the delay-setting region
       (Vgs 0.4 V to VDD, Vds VDD/2 to VDD) was tried first and left NMOS study devices at 5.1 to 5.3% on the
       unseen grid near threshold, so it was dropped. The delay-region error is reported for every device,
       each arc's DC switching point is reported against PSP, and the slowest slew with the lightest load is
       always a stage check point. The specification's device bound is unchanged.
     - ``make device`` (``accuracy.csv``, delay-region column), ``make check`` (``switching.csv`` and the
       first row of every arc in ``stage_accuracy.csv``), signoff arcs
   * - R2
     - A single ramp through the Ceff waveform cannot represent a shielded net: inv_1 into 2 mm of Metal2
       puts the far-sink 50% delay 20 to 35% early and its slew up to 65% short.
     - high
     - The gated stage delay is the fitted driver integrated on the pi model, with the driver waveform passed
       through each sink's two-pole response. Ceff stays as the lumped equivalent for the peer table.
     - pending ``own:stage:driver-on-pi``, ``own:stage:ceff``; the integrator already carries resistor
       branches for the pi model (``stage/driver.py``)
   * - R3
     - Leaving out missed arcs inside the build hides regressions and makes planted faults uncatchable.
     - high
     - The leave-out list is the committed ``signoff/pending``. ``liberty`` assembly leaves out exactly the
       cells, corners and arcs it names. Own checks fail on a miss that is not listed and on a listed item
       that passes.
     - ``epred/pending.py``, ``flow.verdict`` and its tests; both planted faults name arcs that are not listed
   * - R4
     - One Python integration of a one-node inverter cost as much as the ngspice run it replaces, which puts
       three corners and fault rebuilds over the CI budget.
     - high
     - All points of an arc are integrated together as arrays, each with its own adaptive step. Fault
       builds remake one cell at one corner. CI time is recorded in CPU and wall time.
     - ``make stage`` prints CPU per point; ``doc/results.rst``
   * - R5
     - A CI sample of typical devices at one length cannot build the slow and fast Liberty files, and one
       length leaves DVT0, DVT1, ETA0 and DSUB degenerate with VTH0.
     - high
     - CI sweeps the cell geometries and the W = 1 um length series at every corner it builds. A corner not
       built has its lib dropped and a pending row. The length series' roll-off fit is reported; because the
       kit's NMOS threshold rises towards short lengths, that fit ends on its bounds, and each geometry is
       fitted as its own bin instead (D3 below).
     - ``make device``; the fast corner stands out through its section's row
       ``own:device:section:mos_ff`` (``pending.left_out_corners``), since signoff judges it through the wire
       bench and so no longer fails on its missing lib
   * - R6
     - The latches of dfrbp_1 feed each other's gates in a loop, so no topological order of its components
       exists.
     - medium
     - Components in a gate loop are merged into one block and integrated as one system.
     - ``netlist.order`` refuses a loop today (test on dfrbp_1); pending
       ``epred:liberty:sg13g2_dfrbp_1/typ_1p20V_25C/present``
   * - R7
     - On a uniform 1 mm Metal2 line the Elmore-upstream fault moves the far-end Elmore delay by only 3.3%,
       and placed in the shared moment pass it gives complex poles and a crash rather than a catch.
     - medium
     - The fault is judged at the near sink of a fanout net whose other branch is long. A failed [0/2]
       fallback is a failing check that names net and sink.
     - ``tests/faults/elmore_upstream.patch`` with its ``[[fault]]`` on ``wire_near_sink_typ_1p20V_25C``, the
       near branch lengthened to 40 um (W3 below); a sink with no model fails the wire check by net and sink
   * - R8
     - The pi-swap fault rebuilt only the stage step, so the copy read the clean pi file.
     - medium
     - Every fault has a build command that remakes each step downstream of the patched file, for one cell
       at one corner.
     - ``signoff/epred.toml`` fault entries; pending ``own:fault:pi-swap``
   * - R9
     - VSAT divided by 1000 cuts the current about 600 times, so the driver runs out of steps and the fault
       ends in a crash, not a catch. Its build also left out the check.
     - medium
     - VSAT is multiplied by 1000 where the stage step reads the fitted value, and the fault's build remakes
       the stage of inv_1.
     - ``tests/faults/vsat_times_1000.patch``, signoff faults
   * - R10
     - buf_8's kit tables load up to 2.4 pF, so a common 0.3 pF grid would make OpenSTA extrapolate.
     - low
     - Each cell takes index_1, index_2 and max_capacitance from its own kit tables, with added points.
     - ``kit.cell_grid``; ``stage/characterize.py``

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - SPEF from an extractor holds wire capacitance only. A 20 um net carries about 3.4 fF of wire and one
       inv_1 receiver about as much again, so moments from SPEF alone drive half the load, while ngspice
       (real receivers) and OpenSTA (Liberty pin capacitance) both count the pins.
     - high
     - SPEF is taken to hold wire capacitance only. The receivers' pin capacitance, characterised per corner
       before the wire step, is added at each sink node before any moment is computed. The ngspice
       reference uses real receivers and no added capacitors.
     - ``wire.step.pin_capacitance``, ``tests/test_tree.py`` (a pin at the sink moves the moments as the
       hand calculation gives), the wire check's reference with the same capacitors; the receiver case,
       pending ``own:wire:pin-capacitance``
   * - S2
     - A net of one R and one C has m2 = m1^2 and m3 = m1^3, so the Pade [1/2] system is singular and the
       [0/2] fallback has b2 = 0. Rounding then decides whether the sink gets a delay. A sink at the driver
       node (m1 = 0) fails the same way.
     - medium
     - A one-pole response with time constant -m1 is used where m2 equals m1^2 within a relative
       tolerance, and the driver waveform passes unchanged where m1 is zero. Both nets become test cases.
     - ``reduce.sink_response`` and ``tests/test_reduce.py``; the nets ``degenerate_single_rc`` and
       ``degenerate_sink_on_driver`` in the wire check

Review of the device-step changes
---------------------------------

The device step departs from the plan in its mobility mode, a pocket DIBL term, per-geometry bins, a low-drain
fit row, log weighting just below threshold and the dropped delay-region weight. A reviewer given only the
specification, the plan and the method note reviewed those changes.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - With one 5% aim for every above-threshold point, a device set can pass its gate and still fail the
       stage gate at the slowest slew and lightest load, where a 5% stronger NMOS moves inv_1's delays by
       8%. The 2 mV switching-point target was only reported.
     - high
     - The stage gate stays the guard for delay, and the slowest slew with the lightest load is a check point
       of every arc. The DC switching point is gated against PSP, first at 2 mV and now at each arc's own
       limit (P2 below). The 1% delay-region aim is not restored, because with it the NMOS study devices
       missed the device bound near threshold.
     - ``make check`` (``stage_accuracy.csv``, ``switching.csv``), ``check.step.switching_verdicts`` and its tests
   * - D2
     - The fit's settings were chosen while looking at the unseen grid, so its figures are those of a
       validation grid and cannot show the bound at points never looked at.
     - high
     - A held-out grid (odd multiples of VDD/96 in Vgs and Vds from 3 VDD/96, Vbs = -0.05, -0.375 and
       -1.05 V) comes from the same run, was added after the settings were fixed and gates like the unseen
       grid. The method note records how the unseen grid was used.
     - ``make device`` (``accuracy.csv``, held-out columns), ``sweep.held_out`` and its tests
   * - D3
     - BSIM3 (level 8) has no DVTP0 and DVTP1, so a BSIM3 card would either be refused or lose the pocket term
       that every bin's VTH0 has absorbed.
     - high
     - The pocket term left the fit, and Lambda (A1, A2) took up the bend of the NMOS threshold in Vds.
       The card is written for ngspice's BSIM3 (level 8, version 3.2.2) and played back (P1 below). The
       pocket shift has since come back as a term of our own that the card carries as a gate source (Q11
       to Q15 below).
     - ``make check`` (``card_playback.csv``), ``tests/test_card.py``
   * - D4
     - The stated reason for mobMod 2 read the body-bias figure the wrong way round.
     - medium
     - The note now gives the figure for PSP (25.6% loss from Vbs = 0 to -1.2 V), the mobMod 1 fit (13%) and
       the mobMod 2 fit (21.7%), and the fit-grid rms share of both. mobMod 3 was not tried.
     - ``doc/method.rst``
   * - D5
     - Per-geometry bins leave roll-off and DIBL through the characteristic length outside the written
       parameters, and NLX (BSIM3's reverse short-channel term) was not tried before binning.
     - medium
     - One set over every geometry of a kind, with NLX, K3, W0, LINT, WINT and the other geometry terms, is
       now fitted first, and a geometry gets a bin only where that set misses. It misses at every geometry of
       every section, so every geometry still carries its own bin.
     - ``bins.csv`` of ``make check``, pending ``own:device:length-terms``
   * - D6
     - The fit aimed at ln(ratio) / 0.05, so a share of one was already 5.13% above PSP.
     - low
     - The log aim is log(1.05) above threshold and log(1.1) just below it.
     - ``fit.Data`` and its test
   * - D7
     - The guards from the BSIM3v3 code let a fit reach unphysical values without notice. In the fitted
       typ bins n falls to 0.61 (NMOS) and 0.76 (PMOS) within the swept bias range, and in five of the seven
       NMOS bins the mobility denominator reaches its bent region (up to 784 of 21609 points of a 25 mV grid).
     - low
     - The guards join the fit as penalties, and ``make check`` counts every bin's points past each guard
       over its whole swept box. n now stays above 0.9995, but small counts remain at typ and fs.
     - ``guards.csv`` of ``make check``, pending ``own:device:guards:typ_1p20V_25C`` and
       ``own:device:guards:fs_1p20V_25C``

Review of the plan after the first slice
----------------------------------------

The plan was reviewed once more after the first slice, by one reviewer who had only the specification and the
plan. Its rows are kept here with what covers them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - P1
     - A BSIM4 (level 54) card cannot play back BSIM3 forms. Its roll-off factor,
       0.5 / (cosh(DVT1 Leff / lt) - 1), makes the roll-off at 0.18 um at least 7.7 times that at 0.5 um,
       where the manual's 312 and 49 mV need 6.4, so the 0.5% playback fails on the length series.
     - high
     - The card is the model. ``bsim3.py`` computes what ngspice's level 8 (version 3.2.2) computes, guards,
       branches and constants included. The pocket shift, which level 8 lacks, is a gate source in the
       card's kit-name wrapper.
     - ``tests/test_card.py`` (equations against ngspice on six parameter sets), ``make check`` (card
       against the equations and against PSP on the unseen and held-out grids, ``card_playback.csv``)
   * - P2
     - The 2 mV switching-point gate is looser than the point it guards. For inv_1's rise at
       fast_1p32V_m40C, 2.5074 ns into 1 fF, 1 mV moves the delay 3.2 ps against a 2.57 ps bound.
     - high
     - Each arc's limit is half its stage bound at the slowest slew and lightest load, in volts through the
       ramp's slope, for the equations and for the card on the kit netlist. At typ the switching points
       hold it without an extra fit weight.
     - ``check.step.switching_limit`` and its hand case (0.403 mV for the fast-corner figures), ``make check``
       (``switching.csv``, limit column)
   * - P3
     - Pin capacitance taken from the written Liberty is read before the stage step writes it, and a cell
       left out of the Liberty takes its pin capacitance off every net it loads.
     - high
     - Pin capacitance of every pin of every library cell is measured per built corner into its own file
       before the wire step, and the Liberty writer reads that file. The pin step does so for every cell
       whose arcs can be found; a21oi_1, mux2_1 and dfrbp_1 wait for their arcs.
     - ``make pins`` (``build/pins/CORNER.json``), ``tests/test_pins.py``; pending ``own:pins:CELL`` and,
       for the wire step's use of it, ``own:wire:pin-capacitance``
   * - P4
     - With one parameter set across geometries, the length-doubled NMOS fault leaves data that no set can
       fit, so its build stops in the device gate, which signoff counts as a crash.
     - medium
     - The device gate runs in ``make check``, not in ``make device``, so a fault's build runs to the end.
     - ``tests/test_probe.py`` (the device step never judges, the check step runs the gate), signoff faults
   * - P5
     - Seven cells at three corners with the faults' device refits come to about 120 CPU-minutes, against
       about 90 that 60 minutes on 2 cores give.
     - medium
     - Fit under 5 CPU-minutes a section, stage at 5 ms a point, fault builds of one cell at one corner, and
       CPU by step and by fault recorded at every landing.
     - ``doc/results.rst`` (CPU by step and by fault of each landing, and the projection to seven cells at
       three corners); pending ``own:perf:device-step``

Review of the device step at every section
------------------------------------------

The device step was changed to sweep every section, fit one shared set before the bins, add the bands, the
rail and swing sweeps and the guards, and let a section whose model misses be left out. One reviewer who had
only the specification and the plan, and a description of the change, reviewed it. The table keeps each row
with what we did about it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - Q1
     - A section's device misses can stand in ``signoff/pending`` while CI passes, and the cards of mos_sf and
       mos_fs are models that nothing else checks.
     - high
     - A built corner's device gate is never listed and fails CI. A section whose model misses is left out as
       the project's rules allow for a corner: it stands by name with its measured errors, gets no card, and
       runs no playback or later check. A listed section that passes fails the check until its row leaves.
       We keep the listing rather than failing CI on a section that is not built.
     - ``check.device.device_check``, ``device.step.device_step``, ``tests/test_probe.py``, pending
       ``own:device:section:mos_ss``, ``mos_ff`` and ``mos_sf``
   * - Q2
     - The settings were chosen while reading the unseen and held-out figures, so no grid is untouched.
     - high
     - The notes call every grid a validation grid. A fresh grid read once after the settings are frozen is
       not swept yet.
     - pending ``own:device:untouched-grid``
   * - Q3
     - With a bin per geometry nothing between the swept sizes is checked, and the roll-off and DIBL figures are
       those of each length's own bin, not of characteristic-length terms.
     - high
     - The short-channel report says that EPRED's figures are each bin's own. Sizes between the swept ones
       are not checked yet.
     - pending ``own:device:between-sizes`` and ``own:device:length-terms``
   * - Q4
     - A set past a guard (n below 1, the current falling with Vds) is still written and used.
     - medium
     - The guards are penalties of the fit and are counted over every bin's swept box. Counts above zero
       fail the check unless the corner's guard row stands in ``signoff/pending``, where they stand now
       with their figures. The largest counts are the current falling with Vds deep below threshold (at most
       1.6 pA per mV) and n just under 1 (down to 0.9995).
     - ``guards.csv``, pending ``own:device:guards:typ_1p20V_25C`` and ``own:device:guards:fs_1p20V_25C``
   * - Q5
     - Only typ is built in CI, and five sections of fits may not fit the budget.
     - medium
     - CI runs the device step and device checks of all five sections (``make sections``), and the CPU by
       step is recorded. The slow and fast Liberty corners belong to the next issue.
     - ``doc/results.rst``, pending ``own:perf:device-step``
   * - Q6
     - The sweeps take one finger, so ng = 3 and 8 are taken as repeated single fingers unchecked.
     - medium
     - Not built. The card repeats one instance per finger.
     - pending ``own:device:finger-count``
   * - Q7
     - The error past the rails comes partly from fit points and could be read as accuracy.
     - medium
     - ``rails.csv`` is named as a report over the whole rail sweep, of which every other point within the
       region the driver visits is a fit point. It is never gated.
     - ``doc/method.rst``
   * - Q8
     - The grid behind the bin decision and the choice of start is not stated.
     - medium
     - Both use fit points only (the fit grid and fit band within the rails, and for the start's score the
       rail points of the fit too).
     - ``fit.worst_share``, ``fit.objective_share``, ``tests/test_fit_chain.py``
   * - Q9
     - The new checks need their own tests.
     - medium
     - Tests cover the worst share and the chosen start in both orders, the guard and the visited-voltage
       limits on both sides, missing inputs, and hand calculations of a swing of 80 mV per decade and a DIBL
       of 30 mV.
     - ``tests/test_fit_chain.py``, ``tests/test_device_report.py``, ``tests/test_sweep_grids.py``
   * - Q10
     - The log aim stops half a decade under the threshold current, the band's drain voltages were not
       stated, and every bin must carry its version.
     - low
     - The half decade is the first slice's setting and stays. The bands' drain voltages are in the method
       note. Every model line of the card carries ``version=3.2.2``.
     - ``doc/method.rst``, ``tests/test_card.py``

Review of the pocket shift
--------------------------

The pocket shift DITS0 exp(-DITS1 |Vds|) joined the equations, and the card carries it as a behavioural source
in series with the gate of every finger, with the value of the finger's bin. One reviewer who had only the
specification, the plan, the model part of the method note and a description of the change reviewed it, with
ngspice runs on cards of its own. It showed the bin choice of the wrapper equal to ngspice's binning, the signs
right for a PMOS and a reversed device, and a nand3 transfer curve converging through Vds = 0 with the largest
shift.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - Q11
     - The wrapper takes ``m`` and ignores it, so a kit netlist with m = 2 would get the current of one
       device without a message.
     - high
     - The finger branches hold only for m = 1. Any other multiplier falls to the branch that names a missing
       model, and ngspice stops. Finger counts were already handled by one branch a count.
     - ``tests/test_card.py`` (m = 2 stops ngspice, ng = 3 gives three times one finger)
   * - Q12
     - With DITS1 up to 100 /V the shift changes mostly below the fit's lowest drain voltage. On a card of
       the reviewer's, DITS0 = 0.3 V and DITS1 = 100 /V moved the current 7.5% at 11.7 mV, where the stack
       devices of nand3_1 sit at its switching point.
     - high
     - DITS1 stops at 40 /V, so that the shift fades over no less than twice the fit's low-drain row
       (12.5 mV at 1.2 V). A held-out band below that row is not swept.
     - ``fit.RANGES``, pending ``own:device:low-drain-band``
   * - Q13
     - Every geometry has its own bin, so roll-off and DIBL cannot be told apart from VTH0 at one length, a
       new size takes the set of the bin whose box holds it, and DITS0 steps at every bin edge.
     - medium
     - No fix yet. The shared set over every geometry misses the bound, so the bins stay.
     - pending ``own:device:length-terms`` and ``own:device:between-sizes``
   * - Q14
     - The switching-point gate runs on the card while the stage integrates the equations, and the playback
       allowed 0.5% between them. At mos_ff, 0.5% more NMOS and 0.5% less PMOS current move inv_1's switching
       point by 0.69 mV in PSP, against a limit of 0.4 mV.
     - medium
     - The playback allowance is now 0.05% above threshold and 0.01% of Idsat below. The card and the
       equations agree to about 1e-6 at typ.
     - ``playback.SAME_ABOVE``, ``SAME_BELOW`` and their tests, ``make check`` (``card_playback.csv``)
   * - Q15
     - The method note wrote the shift with Vds, not |Vds|. A reversed device at Vds = -0.2 V and
       DITS1 = 100 /V would get a shift of about 1.5e8 V from the note's form.
     - low
     - The note gives |Vds| in NMOS convention, with the gate taken from the acting source.
     - ``doc/method.rst``, ``tests/test_bsim3.py`` (a reversed device with the shift is antisymmetric)
   * - Q16
     - No grid held Vbs = 0 between the fit's 50 and 100 mV rows, where mos_sf's L = 0.25 um bin missed.
     - medium
     - A held-out zero-bias band joins the gate; a geometry missing on its gap row is refitted.
     - ``accuracy.csv``, ``tests/test_zero_band_case.py``
   * - Q17
     - A narrow width's column holds only its L = 0.13 um bin, so a long device of that width runs on the
       short-channel set.
     - high
     - The README limits the card to the fitted sizes.
     - pending ``own:device:between-sizes``

Review of the wire step
-----------------------

The wire step departs from the plan in its sink responses, first a Pade ladder with a three-pole rung and then
the projection, and in the definition of the pin capacitance. One reviewer who had only the specification, the
plan and a description of the change (the ladder and the new pin capacitance) reviewed it. It worked its cases
in ngspice on the kit netlist and on random fanout trees against their exact modal solution, and stopped at
four faults.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - W1
     - A capacitor of the pin capacitance puts the receiver case's slews 7 to 18% short of the real receiver
       (rising sink slew -14.1% at 0.0966 ns, -18.4% at 0.0186 ns), and nothing measured slew. The settled
       charge misses both ways (+9.6% in delay, -10.9% in slew on short_m2_5).
     - high
     - The receiver case now measures delay and slew at the driver and receiver pins and gates all four at the
       load's share. The slews miss, so the case stands in ``signoff/pending`` with its figures. A second
       receiver capacitance for the charge past the input threshold, as in Liberty's receiver_capacitance1
       and 2, is not built.
     - ``make check`` (``receiver.csv``), ``receiver.load_judged`` and its tests; pending
       ``own:wire:pin-capacitance`` and ``own:wire:pin-capacitance:probe:CORNER``
   * - W2
     - The Pade ladder has gaps. On a tree of three sinks [2/3] has complex poles and [1/2] misses the slew by
       10.5% (1.74 of the bound). On a tree of seven sinks a sink with m2/m1^2 = 1.0025 gets no model at all,
       where one pole would be 0.03 of the bound. 9 of 12,720 random sink points missed.
     - high
     - The gated response is the net projected onto its moment vectors m0 to m5, whose poles are real and
       negative by construction. The two Pade rungs stay as the reported two-pole response. Both trees are
       test nets of the fanout class (fanout_3_chain, fanout_7_shallow) and pass.
     - ``reduce.projection``, ``tests/test_reduce.py`` (exact on a small net, six moments kept on a large one,
       60 random trees), ``make wire-check`` rows ``wire_fanout_CORNER``
   * - W3
     - The Elmore-upstream fault was caught only because every model vanished. The near sink (4 um) lies
       under the 2 ps floor, so a model with the faulty -m1 would pass, and any stable rung would hide it.
     - medium
     - The near branch is 40 um, and Elmore is held to ngspice under the slowest input, where the 50% delay
       is -m1 (worst 0.32 of the bound on a clean build). Under the fault the near sink's Elmore delay is
       4.4 times the bound and the worst over all sinks 8.5 times.
     - spec rows ``wire_near_sink_CORNER`` and ``wire_elmore_CORNER``, fault
       ``tests/faults/elmore_upstream.patch``
   * - W4
     - At the slowest transition the receiver capacitor alone moves the driver delay -2.45% in the receiver
       case (-3.96% on short_m2_5), which leaves too little of the stage bound for the device, the integration
       and the interpolation.
     - medium
     - No fix yet. The same capacitor cannot serve every transition, and the case stands in
       ``signoff/pending`` with the figures of both edges at the smallest and largest transition.
     - pending ``own:wire:pin-capacitance:probe:CORNER``

Checked while fixing: the reviewer's receiver-case delays (+0.70 and +0.64% at 0.0966 ns, +1.76 and +1.57% at
0.0186 ns, -2.45 and -2.16% at 2.5074 ns) were rerun by the check step and agree. The same run showed signoff
no longer failing on the fast corner's missing lib once the wire bench judges that corner, so the corner now
stands out through the row of its device section.

Receiver charge in the stage through wires
------------------------------------------

The stage through wires adds each receiver's charge curve beyond its pin capacitance at the pi model's far
node (method note, stage through wires). A fresh reviewer had only the specification, the plan and that
section of the method note. The table keeps each case, what was done and what covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - Cell-driven curves still leave routed sinks with four receivers 9 to 11% short in slew at the fastest
       unseen transition, past the gate.
     - high
     - No fix yet. The curve depends on the receivers' share of the load as well as on the slew. Four
       nand2_1 receivers behind the curve driver into 7.6 fF gave a 109.3 ps pin slew and 3.563 fC at 80% of
       the swing a receiver, against 109.5 ps and 3.544 fC in ngspice of net2, where one receiver at a
       similar slew gives 3.268 fC. Curves keyed by that share are not built. No class bound is widened.
     - spec rows ``rc_routed_CORNER``, which fail CI
   * - C2
     - The curves are a calibration from ngspice, driven by sg13g2_inv_1, a gated cell, at its fastest
       input into eight loads. The lightest loads are close to the short-net points of inv_1, and the choice
       of cell-driven over ramp-driven curves was made reading the routed gate points.
     - medium
     - The training circuits are listed in the method note. Curves from a driver that is not gated and the
       exclusion of gate points near a training circuit are not built.
     - pending ``own:stage:receiver-curves:held-apart``
   * - C3
     - A curve is measured with the receiver's output at the lightest load of its grid, as in the
       reference, so a receiver driving a real net draws its Miller charge later than the curve says.
     - medium
     - Not built. Curves at more output loads, and the path check, would show it.
     - pending ``own:stage:receiver-curves:output-load``
   * - C4
     - Every receiver's charge is taken at the far node, and the rule that moves it to the output when C2 is
       smaller than the pin capacitance is a step.
     - medium-low
     - Not built. A split of each receiver's charge between C1 and C2 would remove the step.
     - pending ``own:stage:receiver-curves:placement``
   * - C5
     - The second run keys each curve at the first run's sink slew and is not checked against its own
       result. Four runs instead of two moved net2's worst slew from -8.85% to -8.26%.
     - low-medium
     - Not built. A point whose key has not settled is not failed.
     - pending ``own:stage:receiver-curves:settled``
   * - C6
     - A slew outside the measured curves takes the end row with no count or refusal. The lookup in slew and
       level is a new interpolation.
     - low
     - Lookup tests off the grid, in the last interval and past both ends. The clamp is not counted.
     - ``tests/test_nets.py``, pending ``own:stage:receiver-curves:clamped``
   * - C7
     - The curve and the pin capacitance come from different runs (a driven pin against an ideal ramp), so
       the charge beyond the pin capacitance is not zero at the threshold.
     - low
     - Kept. The moments carry the linear pin capacitance of the ramp run and the curve adds what is beyond
       it at every tenth of the swing, whatever its value at the threshold.
     - ``make rc-check`` rows of every class
   * - C8
     - The curves and the two runs add to the CI budget.
     - low-medium
     - Curves at 4000 time points a run (0.3% from 20000), about 40 CPU-s a corner. The nets step is
       recorded in the results.
     - results, stage through wires

Receivers at transistor level and the two-branch driving point
--------------------------------------------------------------

The charge curves of the section above gave way to the receiver cells themselves in the driver's system, and
the pi model to two R C branches matched to y1 to y5 (method note, stage through wires). A fresh reviewer had
only the specification, the plan and that section of the method note. Cases C1, C2, C5 and C6 went with the
curves. C3 and C4 carry on as D7 and D4. The table keeps each new case, what was done and what covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - The note put the one-time-constant test as y3^2 - y2 y4 below 1e-6 of y3^2. That difference is never
       positive for an RC net, so read literally every net would take the pi model and shielded_m2_2000 would
       miss again.
     - high
     - The code tests y2 y4 - y3^2, which is C1 C2 tau1 tau2 (tau1 - tau2)^2 for two branches, and the note
       now says so. The shielded rows pass.
     - ``tests/test_reduce.py``, spec rows ``rc_shielded_CORNER``
   * - D2
     - The specification's planted fault swaps the pi model's C1 and C2. With the driver on two branches the
       swap would reach only Ceff, which is not gated, so it could not be caught.
     - high
     - The two branches extend the pi model: y1 to y3 are taken from the pi model, which holds them exactly,
       and y4 and y5 from the moments. The swap then reaches the gated driver run. The fault is unchanged.
     - ``[[fault]]`` ``tests/faults/pi_swap.patch``
   * - D3
     - Receivers moved to the output where the largest branch is under their pin capacitance would leave
       the output a negative linear capacitance (net _00_ of the routed design, C0 0.21 fF against 5.4 fF of
       pins).
     - high
     - The receivers now always sit at the largest branch of a net that has one. Their pin capacitance is
       taken back from that branch, and what it cannot give from C0 and then the other branch, so no linear
       capacitance goes below nought and the total is kept. A net that holds less than its pins is refused.
     - ``tests/test_wired.py``
   * - D4
     - Every receiver of a net sits on one node of the model, so a near receiver draws its Miller charge
       through the far branch, and each sink's share of the receivers' offset comes from its delay constant
       alone. Receivers far apart on one net are not told apart.
     - high
     - Not built. The fanout class (receivers on several branches) passes, but no net puts a heavy receiver
       near the driver and a light one far away.
     - pending ``own:stage:receivers:placement``
   * - D5
     - The placement and the offset rule were chosen reading net2 of the routed design, a gate net, at the
       fastest input.
     - medium
     - No parameter was fitted. A set of routed nets never read while the rule was chosen is not built.
     - pending ``own:stage:receivers:unseen-nets``
   * - D6
     - A receiver whose devices have no fitted model or charge table, or whose pin has no arc, has nothing to
       simulate.
     - medium
     - The nets step and ``epred delay`` stop with one line naming the receiver cell.
     - ``tests/test_nets.py``
   * - D7
     - Each receiver's outputs carry the lightest load of its grid, as in the reference, so a receiver that
       drives a long net of its own, and draws its Miller charge later, is not covered.
     - medium
     - Not built. The path check of the SDF issue will drive real nets behind each receiver.
     - pending ``own:stage:receivers:output-load``
   * - D8
     - The stage's sink responses are the projection, not the two-pole Pade response.
     - low
     - Kept. The wire check gates the projection, and the two-pole response is reported beside it.
     - spec rows ``wire_CLASS_CORNER``
   * - D9
     - A receiver's kickback could cross a sink threshold twice.
     - low
     - The stage and the reference both take the first crossing.
     - ``make rc-check`` rows of every class
   * - D10
     - The RC reference cache is keyed by the deck's text, not by the files it includes or the ngspice
       version.
     - low
     - CI removes build/ before it runs, so no cached run outlives the kit it was made with there. A local
       build keeps it.
     - pending ``own:check:rc-cache-key``
   * - D11
     - Nets of two branches, one branch and none share one batch.
     - low
     - A missing branch is tied to the output through 1 ohm with no capacitance, and each point has its own
       step. A mixed batch gives each column what it gives alone.
     - ``tests/test_wired.py``
   * - D12
     - Receivers at transistor level cost CPU, and a long net's run is long.
     - medium
     - The CPU a point is recorded in the results, and every run finished inside the step limit.
     - pending ``own:perf:stage-through-wires``
