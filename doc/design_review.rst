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
     - ``NetlistKit.HdAndHdllNfetsAreDifferentDeviceTypes``. The tables themselves are not built yet.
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
     - Not built yet (device tables).
   * - 7
     - On inv_8 at 5 fF a 1% current error moves the output by 28.5 mV and a 3% capacitance error by 67 mV. The first 200 vectors of sleep equal random, so the sleep was never compared.
     - high
     - Table bounds of 0.3%, a 50 mV capacitance grid, a 0.5 ps reference compared at ngspice's own time points, windows at vectors 1 to 100 of random and 801 to 900 of sleep.
     - Not built yet (device tables and solver).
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
     - Not built yet (device tables).
   * - S1
     - The stress waveform is simulated at the timing corner, not at the mission's stress temperature and supply, so a floating stack node that leaks away at 125 °C is held near 1.2 V at 25 °C and ageing is understated.
     - high
     - Device tables, the golden workload and its ngspice comparison are to run at the mission's stress conditions, and the shifts are applied at every timing corner. The digital golden of today takes no node voltage, so the case cannot show yet.
     - ``ReviewCases.StackNodesDrainAtMissionTemperature`` shows the case in ngspice: with the stack nodes started at 1.2 V, the middle nfet's stress after 10 us is -0.016 V at 25 °C (the nodes charge to VDD) and 0.307 V at 125 °C. The fix is not built yet (device tables and solver), and ``spec:stress_conditions`` stands on ``signoff/pending``.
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
