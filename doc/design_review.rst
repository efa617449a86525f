Design review
=============

The plan of idle-stress was reviewed before design work by reviewers who had only the specification and the plan. Each finding below is a failing case that they showed, the fix that went into the plan, and the test or run that now covers it. "Not built yet" means that the part which the finding concerns is not built, and the part stands on ``signoff/pending``. The figures in the failing cases come from the reviewers' own small ngspice 45 runs at tt and numerical models, and were not repeated here. The last three rows (S1 to S3) come from a second reading of the plan against the specification, in which nothing was simulated.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - 1
     - The Liberty templates hold placeholder indexes (1 to 7). Read as the grid, hdll nand3_1 would be characterised at slews of 1 to 7 ns and loads of 1 to 7 pF.
     - high
     - Index grids are read from each cell's own timing tables, per library.
     - ``LibertyKit.LoadAxisIsEachCellsOwn``: inv_8's load axis differs from nand3_1's and equals the kit cell's own, for hd and hdll.
   * - 2
     - hdll states ``slew_derate_from_library : 0.75``. Read but not written, OpenSTA takes 1.0 and misreads every slew by 33%.
     - medium
     - The derate is written into every header, input ramps use the index value times the derate, and stored slews are divided by it.
     - ``LibertyWriter.HeaderReadsBackAsTheKits``, a read-back of every header attribute; ``CharacteriseDeck.RampFollowsThresholdsAndDerate``; ``signoff run signoff/hdll.toml`` (arcs).
   * - 3
     - The hdll CDL adds sa, sb and sd, which change the nfet current by 5.9% at full bias and 2.5 times in weak inversion, so one shared table gives one library the wrong stack leakage.
     - medium
     - Four device types, one table each.
     - ``NetlistKit.HdAndHdllNfetsAreDifferentDeviceTypes`` and ``DeviceTable.HdAndHdllNfetsMapToDifferentTables`` (the two nfets of nand3_1 read different table files); ``signoff run signoff/device_tables.toml`` plays both tables back against ngspice.
   * - 4
     - Aged netlists written under a long corner name and looked up by signoff under a short one, and short cell names that let the twins overwrite each other.
     - medium
     - One corner name everywhere, and full cell names in every path.
     - ``signoff run signoff/hdll_aged.toml`` and ``signoff/hd_aged.toml``.
   * - 5
     - A 10 ps step cap everywhere gives 1e6 steps a workload, 158 s of occupancy a transistor and 2.2 GB of stress files.
     - high
     - The 1 ps cap holds only from a ramp start until the nodes settle, steps within 1 mV merge into constant-bias intervals, and defect cells below 1e-9 of the largest weight are dropped.
     - Not built yet (solver). The occupancy benchmark ``OccupancyBenchmark.AnalogGoldenOfOneTransistor`` runs 26,000 intervals of one transistor.
   * - 6
     - asinh(I / 1 fA) jumps within microvolts of Vd = Vs on an on device, so a 25 mV table gives 26 pA where ngspice gives 7.0 uA.
     - high
     - The channel part is stored divided by tanh((Vd - Vs) / 2 U_T), the common part and Ig separately.
     - ``DeviceTable.ChannelPartDividesByTheTanhFactor``, ``DeviceTable.ContinuousThroughVdEqualsVs``, and ``signoff run signoff/device_tables.toml``, whose playback holds 100 of its 1000 points a type within 50 mV of Vd = Vs on an on device. The solver node bench is not built yet.
   * - 7
     - On inv_8 at 5 fF a 1% current error moves the output by 28.5 mV and a 3% capacitance error by 67 mV. The first 200 vectors of sleep equal random, so the sleep was never compared.
     - high
     - Table bounds of 0.3%, a 50 mV capacitance grid, a 0.5 ps reference compared at ngspice's own time points, windows at vectors 1 to 100 of random and 801 to 900 of sleep.
     - The table bounds are the ``[[spec]]`` rows of ``signoff/parts/device_tables_hd.toml`` and ``device_tables_hdll.toml``, which ``signoff/device_tables.toml`` includes, on the 50 mV capacitance grid. The solver part is not built yet.
   * - 8
     - Relative coefficients a/d0 blow up where d0 crosses zero (inv_8 hd cell_fall).
     - high
     - Absolute coefficients are fitted and interpolated.
     - Not built yet (fit). Aged tables come from direct ngspice runs until then.
   * - 9
     - The slowest side state fitted as one table: o22ai_1 A1 to Y with both B nfets at 80 mV is 6.4% off.
     - high
     - Each side state keeps its own fit, and the maximum is taken after evaluation.
     - Not built yet (fit). The characterisation already keeps every side state and takes the slowest at each point.
   * - 10
     - Stress voltage referred to the corner's VDD gives tt, ss and ff the same capture and emission times.
     - medium
     - Vref is a number in ``config/pdo_assumed.toml`` (1.8 V).
     - ``OccupancyVoltage.DcShiftAt1v44IsBelowThatAt1v8``.
   * - 11
     - Aged leakage taken from fresh runs: inv_8 hd with A = 0 leaks 4.50 pA fresh and 1.06 pA aged.
     - medium
     - Leakage by state and pin capacitance of aged corners are measured on the aged netlist.
     - ``signoff run`` of both aged configurations (arcs: leakage and capacitance). Internal power is not built yet.
   * - 12
     - Occupancy at full time resolution leaves the solver only 5 times faster than ngspice.
     - high
     - Covered by the step and merge rule of row 5.
     - Not built yet (solver benchmark).
   * - 13
     - A 5 minute device-table budget cannot hold a 50 mV AC grid.
     - medium
     - The budget is 10 minutes a type, and AC decks place many device copies in one run.
     - The device-table run time of each type in ``reports/benchmarks.md``, as ``idle-stress devices`` prints it.
   * - S1
     - The stress waveform is simulated at the timing corner, not at the mission's stress temperature and supply, so a floating stack node that leaks away at 125 °C is held near 1.2 V at 25 °C and ageing is understated.
     - high
     - Device tables, the golden workload and its ngspice comparison are to run at the mission's stress conditions, and the shifts are applied at every timing corner. The digital golden of today takes no node voltage, so the case cannot show yet.
     - ``ReviewCases.StackNodesDrainAtMissionTemperature`` shows the case in ngspice: with the stack nodes started at 1.2 V, the middle nfet's stress after 10 us is -0.016 V at 25 °C (the nodes charge to VDD) and 0.307 V at 125 °C. ``StoredTables.Nand3StackNodesSettleWhereNgspicePutsThem`` runs the solver on the tables of stress_125C_1v80 against ngspice on the same case, both libraries: settled, the stack nodes lie at 0.0830 V (hdll) and 0.0827 V (hd) in both, and after 10 us from 1.2 V at 1.1386 V (ngspice 1.1385 V) and 1.0851 V (ngspice 1.0851 V), so the middle nfet's stress is 0.715 V on hd. That run starts from ngspice's operating point with the stack nodes held at 1.2 V, since the review's deck starts with uic and its sources step up from 0 V in the first step. The golden workload is not built yet, and ``spec:stress_conditions`` stands on ``signoff/pending``.
   * - S2
     - CI signed off the committed libraries, so a Liberty writer fault that keeps the delays passed CI, and only size-1 cells were in the sample.
     - medium
     - CI writes fresh and aged Liberty of every built cell, inv_8 included, and runs every sign-off configuration on the files it has just written. The committed files are compared with them by the ``rebuilt`` check.
     - ``.ci/run``, and the ``rebuilt`` item of each configuration.
   * - S3
     - A segment with one falling edge has no stress onset, so its frequency is zero and half a segment of stress is lost.
     - medium
     - Onsets are to be counted cyclically within each segment, including the step from its last level to its first.
     - Not built yet (compressions); ``spec:segment_onsets`` on ``signoff/pending``.

Occupancy change
----------------

A check of the shifts against an independent implementation of the article's eq. 1 to 6 found that the code followed the equations but that the assumed parameters and the defect grid were not credible. Rows P1 to P3 are those cases. The occupancy section of the plan was then changed (separate activation energies for capture and emission, new assumed distributions held to a growth band, a grid whose span follows the parameters and a weight floor of 1e-10 instead of 1e-9), and the changed section was reviewed against the specification alone, with numerical models of the plan's formulas. Rows R1 to R5 are that review's findings. Its figures come from the review's own numerical models and were not repeated, except where the covering test prints them. Rows P4 and P5 come from a second check against an independent implementation, which ran on the parameters of rows P1 to P3, and its figures are quoted as reported.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - P1
     - With every capture time below a few months at 125 °C, inv_8's pfet under the random workload shifted 30.38247 mV at 1e6 s and 30.38255 mV from 1e7 s to 1e10 s, so a ten-year corner equalled a four-month one.
     - high
     - Capture times are centred so far out that only part of the distribution has captured at ten years. The DC shift at vref and the mission temperature must grow 1.2 to 1.8 times from one to ten years, and a file outside that band is refused.
     - ``OccupancyBands.CommittedFileInsideEveryBand`` (1.280 for nbti and 1.312 for pbti on the parameters of rows P4 and P5) and ``OccupancyBands.FileJustOutsideEachBandIsRefused`` (files at 1.1994 and 1.8018 refused). ``reports/shifts/LIB.md`` gives every shift at 1, 3 and 10 years.
   * - P2
     - One activation energy moved capture and emission together, so the steady state did not depend on temperature and a 150 °C mission aged slightly less than a 25 °C one.
     - medium
     - Capture and emission each have an activation energy, capture the larger.
     - ``OccupancyTemperature.HotterMissionAgesMore``: ten years of DC at 1.8 V shift a pfet 43.15 mV at 125 °C and 19.26 mV at 25 °C, and with equal energies the steady state is the same at both.
   * - P3
     - The fixed grid from -10 to 10 decades held 97.66% of the nbti weight and 96.02% of the pbti weight, so every shift was 2 to 4% low, and the hand integral shared the grid.
     - high
     - Each axis spans the mean plus and minus 6.79 sigmas and two steps, at most 100 decades since row P4 (50 before). The kept cells may miss at most 1e-9 of the weight. The floor drops cells below 1e-10 of the largest weight, because the weight outside the contour where a bivariate normal falls to c times its peak is exactly c.
     - ``OccupancyGrid.WeightOutsideStaysBelowItsBound`` (9.7e-10 missed at a capture sigma of 8.17 passes, 1.01e-9 at 8.18 fails), ``OccupancyGrid.RimCarriesNoOccupancy``, and ``OccupancyDcStress.TenYearsMatchesHandIntegral`` on a grid of its own (0.05 decade, ten sigmas each way), within 1e-9 relative at one and ten years.
   * - R1
     - The plan named expm1 for B but not for A. Formed as P_ss + (P - P_ss) exp(-s), A cancels for slow defects, whose exponent in a 10 ns interval is 4e-17, and the ten-year DC shift split into 26,000 intervals came out 43% low.
     - high
     - None needed in the code, which forms every interval as P + (P - P_ss) expm1(-s) and splits expm1 of a cell into its capture and emission lines. The plan now states it.
     - ``OccupancySeries.ManyShortIntervalsAgeAsOneLong``: 2000 intervals of 5 ns against one DC interval, within 1e-8 relative.
   * - R2
     - An expm1 for every cell and interval costs 10 to 17 ns, so the analog golden of one transistor (26,000 intervals, 62,643 cells) would take 15 to 27 s against the 10 s budget.
     - medium
     - None needed. The code takes exp and expm1 once a capture line and once an emission line, and a cell costs one multiply-add.
     - ``OccupancyBenchmark.AnalogGoldenOfOneTransistor`` prints ``occupancy_ns_per_cell_interval`` (3.0 ns and 5.0 s in the run of this change).
   * - R3
     - Swapping capture and emission in the steady state negates every shift, so the growth band, the iteration test and the weight test cannot see it.
     - medium
     - The fault stays tied to the hand integral, which codes its own steady state and compares signed values.
     - The ``swapped_capture_emission`` fault entry of ``signoff/parts/faults.toml`` with ``OccupancyDcStress.*``, planted by ``signoff run signoff/ci_hdll_aged.toml`` in CI and by ``signoff/hdll_aged.toml`` in ``make signoff``. On the parameters of row P4 the patched copy gives -43.21 mV against the hand integral's 43.21 mV for ten years of pfet DC stress, a relative difference of 2.0 against the test's 1e-9.
   * - R4
     - A transistor never stressed was expected to shift by exactly zero, but a model that forms each interval from the two rates shifts by 3e-20 V.
     - low
     - None needed. The code computes the zero-stress steady state and the fresh state from the same numbers, so their difference is exactly zero.
     - ``OccupancyStress.UnstressedTransistorDoesNotShift`` (exact zero).
   * - R5
     - A sigma of 0.1 decade with its mean between two lattice points misses 5.4e-9 of the weight, and the message blamed the 50-decade span, which was not reached.
     - low
     - The message blames the span only when the span was cut, and otherwise a distribution too narrow for the lattice.
     - ``OccupancyGrid.WeightOutsideStaysBelowItsBound``, the case centred between two lattice points.
   * - P4
     - A second independent implementation of eq. 1 to 4 agreed with the shift tables to 3.3e-9, and found that a pfet recovered far slower than measured BTI does: after one year of DC at 1.8 V and 125 °C, 99.47% of the shift was left after 1e3 s of rest at 0 V and 93.4% after 1e5 s.
     - high
     - After 1e4 s of DC stress at vref and the mission temperature, rest at 0 V must remove at least 5% of the shift within 1 s and 20% to 60% within 1e3 s, and a file outside either band is refused. The new parameters are wide and strongly correlated lognormals (capture 10.5 and 3.3 decades, emission 14.5 and 4.3 decades, correlation 0.95), which need a lattice of up to 100 decades an axis.
     - ``OccupancyBands.CommittedFileInsideEveryBand`` prints 7.5% and 39.4% (nbti) and 7.1% and 39.3% (pbti), each against eq. 2 applied cell by cell. ``OccupancyBands.FileJustOutsideEachBandIsRefused`` refuses files at 4.97%, 19.8% and 60.05%. ``reports/shifts/LIB.md`` sets inv_8's shifts beside a year of DC stress and 1e3 s of rest.
   * - P5
     - The same check found the DC growth steeper than a power law at short ages: the pfet shifted 0.556 mV at 100 s, 1.3% of its ten-year value, with a local time exponent of 0.49 at 100 s and 0.36 at 1e4 s, inside 0.08 to 0.25 only from about 1e6 s.
     - medium
     - The local time exponent of the DC shift must lie within 0.08 to 0.3 over every decade from 1e4 s to ten years. Ages below 1e4 s are held to no band.
     - ``OccupancyBands.CommittedFileInsideEveryBand`` prints the exponents, 0.208 falling to 0.101 (nbti) and 0.221 to 0.111 (pbti), each against a difference of the DC shift. ``OccupancyBands.FileJustOutsideEachBandIsRefused`` refuses files at 0.07959 and 0.30089.

Device tables
-------------

A first hd nfet table on the plan's axes (Vg, Vd, Vs), probed at 300 points against ngspice before the playback bench was written, and the first playback of all four types found four more cases, rows D1 to D4. Row D5 comes from the playback's pfet capacitance misses, and row D6 from the first solver runs on the tables. Neither the probe nor that playback is kept, so their figures are quoted as they were printed, except where a covering test prints them again. The cases changed the axes and the charge fit of the tables.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - D1
     - BSIM4 swaps drain and source where Vds changes sign, so Cgd and Cgs trade places at Vd = Vs. On the hd nfet at Vg = 1.15 V and Vs = 0.55 V, Cgd is -0.158 fF at Vds = -1 mV and -0.381 fF at +1 mV. At exactly Vd = Vs the side that ngspice takes follows the rounding of the node voltages. In the probe the table missed a capacitance by 0.52 fF next to the diagonal, a hundred times the 0.005 fF bound, and a current 13 mV from it by 0.42%.
     - high
     - The tables hold the device in BSIM4's normal mode, on (Vg, Vds = abs(Vd - Vs), source level), and the model mirrors a bias the other way round. The Vds = 0 plane is simulated at 1 uV, so that every node lies on the normal side, which also gives the limit of the channel part without extrapolation.
     - ``ReviewCases.CapacitancesTradePlacesAtVdEqualsVs`` prints the swap from ngspice. ``DeviceSweeps.CoarseRunAgreesWithADirectRunAtAGridPoint`` compares an nfet and a pfet table with direct ngspice runs at one grid node, in normal mode and mirrored. ``signoff run signoff/device_tables.toml`` holds the playback to its bounds.
   * - D2
     - BSIM4's capacitances jump where a junction turns forward: the hd pfet's Css changes by more than 0.05 fF between Vs = 1.799 V and 1.801 V with the n-well at 1.8 V. With the lower terminal as the third axis of every type, that plane lay across the pfet's grid cells, and the first playback missed a pfet capacitance next to the VDD rail by 0.050 fF.
     - high
     - The source is the lower terminal of an nfet and the upper one of a pfet, so the plane where it reaches the body's rail is a grid plane of both. The playback draws its points between the rails, where a cell's nodes lie. Beyond them the grid only keeps a transient overshoot on the table.
     - ``ReviewCases.CapacitanceJumpsWhereAJunctionTurnsForward`` prints the jump from ngspice. ``signoff run signoff/device_tables.toml``.
   * - D3
     - Charges integrated along one path from the first corner gather the small error of every step, so two neighbouring columns differ by up to 0.03 fF times the step after 40 steps, and the capacitance of the interpolant between them missed by 0.03 fF. The capacitances also bend so sharply along Vds near 0 that a 50 mV Vds step missed by 0.02 fF.
     - high
     - The charges are the least-squares fit to the integral of every grid edge: first the nodes whose drain lies on the grid's span and whose junctions are not forward biased, then the others with those held (row D5 gives the edge weights). The Vds levels lie 12.5 mV apart at 0 and widen towards the end of the span.
     - ``DeviceTable.ChargesIntegrateTheirSlopes`` and ``signoff run signoff/device_tables.toml``.
   * - D4
     - The project's ngspice runs started without the kit's start-up settings, which the kit's own spinit and the sign-off both use (``set ngbehavior=hsa``). The hdll pfet (l 0.18 with sa, sb and sd) then conducts about 6% less: at the first playback point, Id was -3.078e-8 A in the project's run and -3.263e-8 A under ``signoff run signoff/device_tables.toml``, whose current rows for that pfet missed by up to 4.2%.
     - high
     - Every run folder gets ``decks/spiceinit`` as ``.spiceinit``, which ngspice reads ahead of the home folder's, so that every project run and every sign-off run simulates the same models.
     - ``JobsStartup.RunFolderStartupWinsOverTheHome``; ``signoff run signoff/device_tables.toml``; the libraries rebuilt with it and signed off by the four library configurations.
   * - D5
     - Both pfets missed the 0.005 fF capacitance bound (0.0109 fF hd, 0.0162 fF hdll, playback seed 1). The charges were fitted to ngspice's capacitances and then interpolated by a Hermite that took those same capacitances as its slopes. Because ngspice's capacitances are not the gradient of any charge (a curl of 6.5e-3 fF/V around one 50 mV face of the hd pfet's grid), the fitted charge differences disagree with the slopes, and the cubic between two Vds levels bulged: on the earlier tables ``StoredTables.CapacitanceErrorMidwayBetweenVdsLevelsIsNoLargerThanOnThem`` measured 0.0119 fF midway against 0.0043 fF on the levels (hd pfet) and 0.0156 against 0.0062 fF (hdll pfet). The hdll pfet's C(d, s) also steps by +0.0080 fF where Vgs passes -1.770 V, 7 mV from its miss.
     - medium
     - The charge interpolant takes its slopes from the charges themselves, one-sided at the border where a junction turns forward, so the capacitance that the model returns is the gradient of the charge that a solver integrates. The fit weighs each edge's misfit by its slope error per volt and the volume it stands for. A type that still misses stays on ``signoff/pending`` with its error and this cause.
     - ``StoredTables.CapacitanceErrorMidwayBetweenVdsLevelsIsNoLargerThanOnThem`` (``make check-tables``, in CI on the sample's hdll tables); ``PlaybackSpice.DrainChargeSlopesOfTheHdPfetCurlAroundAFace`` and ``PlaybackSpice.HdllPfetCapacitanceStepsNearVgsOfMinus1p770`` print the curl and the step from ngspice; ``DeviceTable.ChargeFitSharesALoopMisfitByTheEdgeWeights``, ``HermiteTable.FromValues*``; ``signoff run signoff/device_tables.toml``.
   * - D6
     - The drain and source charges were fitted each on its own, so at Vds = 0, where a mirrored bias takes the other terminal's charge, they differed by as much as 4.6 aC (hdll nfet) and 8.6 aC (hd pfet) at nine biases sampled on the tables of commit 91d8268: a bias crossing Vd = Vs moved that charge. The solver's Newton iteration then cycled on hdll nand3_1 held at A = 0, B = 1, C = 0, whose middle nfet sits at Vd = Vs, and the start did not settle in 200 steps.
     - high
     - The fit takes the sum of the drain and source charges, and their difference with the Vds = 0 plane held at 0, so they agree there exactly. It costs capacitance accuracy near Vd = Vs: the playback's worst capacitance grew from 0.0028 to 0.0046 fF (hd nfet), 0.0055 to 0.0086 fF (hd pfet) and 0.0113 to 0.0133 fF (hdll pfet).
     - ``DeviceTable.DrainAndSourceChargesAgreeAtVdsZero``; ``StoredTables.Nand3StackNodesSettleWhereNgspicePutsThem``, which settles; ``signoff run signoff/device_tables.toml``.

Third reading
-------------

The plan changed after the first landings: device tables in BSIM4's normal mode, decks that load only the FET models, bands on the assumed defect parameters, a CI sample with the full library built outside CI, and two cells added so that ABC maps. One reviewer who had no part in the changes read the specification and the plan, ran small ngspice decks and numerical models, and reported five cases, which are all built here. The figures in the failing cases are the reviewer's, except where the covering run prints them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - T1
     - CI at 3010 s on 2 cores (the project's own run of aded066) less one library's device tables is still 2545 s, above the planned 35 minutes, and one 100-vector window of the solver's ngspice reference at 0.5 ps and 125 °C takes 85 s (hd nand3_1, 10 fF) and 198 s (hd inv_8, 70 fF).
     - high
     - CI is budgeted from measured CPU-seconds of each part. Decks load the FET models alone (0.16 s instead of 9.8 s a run), the fault entries rebuild from the main build's objects, CI builds one library's device tables and the sample's three library corners, and the solver bench will share one ngspice reference a window between the node bench and the speed ratio.
     - The clean-clone run of ``.ci/run`` on commit 9afa7ac, on 2 cores with an empty HOME, passed in 1398 s (3418 s before), and ``reports/benchmarks.md`` gives it step by step with the CPU-seconds of each part. ``ModelLoad.*`` holds both model loads to byte-identical results.
   * - T2
     - With the analog path on hd only, the hdll aged corner of the sample needs hdll tables that CI does not build, and no hd netlist uses ``m`` (hd inv_8 is 16 devices, hdll inv_8 has m=8), so the solver's multipliers would never run in CI.
     - high
     - The analog path and the sample's aged corner are on hdll, and hd is sampled at its fresh corner.
     - ``sample_analog_library`` in ``config/cells.toml``; ``signoff/ci_device_tables.toml`` (the two hdll types) and ``signoff/ci_hdll_aged.toml`` in ``.ci/run``; ``SignoffParts.TheSampleFollowsTheProjectsAnalogLibraryAndWorkload``.
   * - T3
     - With ``[[rebuilt]]`` only in ``make signoff``, a landing that changes the defect parameters without ``make all`` leaves the committed libraries stale while CI passes.
     - medium
     - The committed ``lib/`` holds exactly the CI sample's libraries, which CI rebuilds and compares. The full library is a build product, and ``reports/signoff.md`` names the commit and command of the full run.
     - The ``[[rebuilt]]`` entries of ``signoff/ci_hdll.toml``, ``ci_hd.toml`` and ``ci_hdll_aged.toml`` (the three libraries of ``lib/`` and the sample's workloads) in ``.ci/run``.
   * - T4
     - The planned band "1% of the weight below 10 us" is met by fast-emission, slow-capture defects that are almost never occupied (1e-6 to 1e-9 of the occupancy), so it does not make the workload's timing matter. Passing sets keep about 155,000 cells, which at 26,000 intervals and 4 ns is 16 s against the 10 s occupancy budget.
     - medium
     - The band is dropped, and the README says that the order of the vectors within a period barely matters at this time scale until the frequency factor. The committed parameters keep 64,101 cells a polarity, and the occupancy budget is measured at that count.
     - ``OccupancyBenchmark.AnalogGoldenOfOneTransistor``: 64,101 cells and 26,000 intervals in 5.4 s (3.2 ns a cell and interval) on this machine. ``OccupancyBands.CommittedFileInsideEveryBand`` prints the share of the ten-year DC shift on defects that capture within 10 us (4e-5 for nbti, 2.2e-5 for pbti).
   * - T5
     - The verification table gave the device-table playback 1% or 10 fA and 3% or 0.01 fF, while the device-table section gives 0.3% and 0.3% or 0.005 fF. By the plan's own numbers 3% of capacitance is 67 mV on inv_8 at 5 fF.
     - low
     - One set of bounds, the device-table section's, in both places. The playback bounds are model bounds, listed by type with the measured error while they miss, and the solver bench stays an accuracy gate.
     - The ``[[spec]]`` rows of ``signoff/parts/device_tables_hd.toml`` and ``device_tables_hdll.toml`` hold the section's bounds, in ``signoff/device_tables.toml`` and in CI's ``signoff/ci_device_tables.toml``.

Found in use
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - U1
     - Tables held the recent edge's stack nodes only: hd nand3_1 C to Y ran 22% fast from DC.
     - high
     - Both histories run; tables lie between; stack cells take 10% or 4 ps.
     - ``idle-stress rest-bench`` in each library configuration.
