=====================
Flowell design review
=====================

1. Scope
========

The document *Flowell design review* lists seventeen findings against the plan in *Flowell
architecture*: R1 to R11 from the first review, R12 from a second reading of the plan, and
R13 to R17 from the review of the parts built after the first two cells. The plan carries the
fix of every finding. Section 2 names, for each finding, the test or run in this repository
that covers it. A finding whose test or run is not built yet stands in ``signoff/pending`` as
``review:R<n>``. Section 3 holds the review of one change made while the leakage check was
built, R18 to R24. Section 4 names what covers the parts built for the two isolation cells and
the worker pool, section 5 holds the review of the plan for lpflow_inputisolatch_1, R30 to
R41, section 6 the review of the device range check, R42 to R47, section 7 the review of the
leakage gmin, R48, and section 8 the review of the receiver drives, R49.

2. Findings
===========

The findings, their fixes and what covers them are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 28 28

   * - Id
     - Severity
     - Failing case
     - Fix in the plan
     - Test or run that covers it
   * - R1
     - serious
     - CCS vectors that start at the input's 50% crossing lose the charge that flows before it
       (about 36% of C·ΔV on clkinvkapwr_4 A→Y fall at 1.5 ns and 0.5 fF).
     - Vectors run on the input ramp's time axis from 0.5% to 99.5% of the charge
       (*Flowell architecture*, section 3.4).
     - ``flowell playback``, run for every cell by ``make check-ccs`` in CI, plays every vector
       of every arc at every grid point and corner into its load in ngspice and compares the
       charge with C·ΔV within 2% and the delay with the written one within 5% or 2 ps.
       ``CheckPlaybackJudge.*`` fail a vector just past each bound, a swapped edge and a
       doubled value, and ``OutputCurrent.ChargeBeforeTheReferenceTimeIsKept`` keeps the charge
       that flows before ``reference_time``. The failing case itself, lpflow_clkinvkapwr_4 A→Y
       fall at 1.5 ns and 0.5 fF, is played at every corner and passes. The second case of the
       finding, lpflow_isobufsrc_2 SLEEP→X, is played once that cell is characterised.
   * - R2
     - serious
     - OpenSTA's ``ccs_ceff`` stops with "VDD not defined in library" when ``voltage_map`` has
       no VDD.
     - ``voltage_map("VDD", VPWR)`` in every header (section 4).
     - The writer puts VDD in every header, and ``Writer.VoltageMapOfABiasedCorner`` tests it.
       The path timed with ``ccs_ceff`` and the ``report_dcalc`` test are not built yet.
       Pending as ``review:R2``.
   * - R3
     - serious
     - A path through lpflow_inputisolatch_1 gets no arrival at Q from a plain input.
     - Transparent path with ``set_case_analysis``, opening path with a clock on SLEEP_B
       (section 6).
     - Not built yet: the paths. Pending as ``review:R3``.
   * - R4
     - serious
     - Latch leakage from an operating point lands on whichever stored state Newton finds.
     - Six states including Q, written by a transient and checked after the operating point
       (section 3.4).
     - ngspice's operating point always starts from its own junction guesses and lands on
       Q = D with SLEEP_B low, so each state's operating point is the settled end of the
       transient that writes Q (R36 below). The characterisation's leakage session of the
       latch (``decks/leakage_latch.sp``) writes and checks Q in all six states at every corner.
       ``MeasureSettledLeakage.HeldOutputJustPastItsLevelFails``,
       ``MeasureSettledLeakage.NodeJustPastItsBandFails`` and
       ``MeasureSettledLeakage.OperatingPointJustPastOnePercentFails`` fail a record just past
       each limit, ``LatchLeakageNgspice.SettledStatesHoldAndAgreeWithTheirOperatingPoints``
       holds both stored levels of a state out to the run's end, and
       ``CheckLeakageLatch.*`` and ``CheckLeakageNgspice.CharacterisedLatchPassesAndDoubledFails``
       seed the stored state in the leakage check.
   * - R5
     - serious
     - Constraint probes on the losing side were failed points, so the latch dropped out.
     - Held or lost is a result; each bracket must have one held and one lost end (section 3.2).
     - ``SearchRun.LostFirstProbeDoesNotFailTheSearch`` and
       ``SearchBracket.LostBelowHeldAboveIsABracket`` keep a lost end as a result;
       ``SearchBracket.TwoHeldEndsFailNamingBothEnds`` and
       ``SearchBracket.TwoLostEndsFailNamingBothEnds`` fail. ``ConstraintLatch.LostSetupProbeLeavesNoErrorLine``
       runs a lost setup probe of the latch in ngspice and finds no error line. The latch's
       constraint searches run at every corner in ``flowell characterise``.
   * - R6
     - serious
     - The receiver capacitance check compared only the 50% time, which C1 alone sets.
     - 50%-to-50% delay for C1 and 50%-to-90% time for C2, each read back from the Liberty
       (section 5.2).
     - ``flowell playback`` compares the 50%-to-50% delay and the pin's 50%-to-90% time of
       the pin driven through 5 kohm with those of the same driver into C1 and C2 read back
       from the library, each within 3%, on both edges of every input pin at every corner, and
       ``flowell characterise`` runs the same comparison before it writes a pin's tables.
       ``CheckReceiverNgspice.DoubledSecondCapacitanceFails`` and
       ``CheckReceiverNgspice.SecondCapacitanceSwappedBetweenTheEdgesFails`` fail a library
       whose C1 and C2 otherwise meet the transistor run within 0.2%. The tables measured for
       the three cells miss the check (finding R15), so they are left out of the libraries.
   * - R7
     - serious
     - CI on 2 cores counted at 46 to 60 minutes against a budget of 45.
     - Sessions span all six corners, grids are refined once and committed, and the bias fault
       re-simulates one corner through the block cache (sections 3.1, 3.3, 3.5 and 10).
     - The stage table printed by ``.ci/run``, and ``make bench``, which writes points a
       second, core-minutes and the share of model loading by session kind to
       ``reports/bench.md``.
   * - R8
     - moderate
     - A session held one corner, so models loaded six times an arc.
     - One session a cell's arc across all corners (section 3.1).
     - ``SessionDeck.SixBlocksOneACorner`` and ``SessionDeck.ModelsAreLoadedOnce``: the deck of
       one arc holds six corner blocks and loads the models once.
   * - R9
     - moderate
     - The cache key used file dates, and a stored entry was trusted without a digest.
     - Key on file contents through nested includes; an entry stores its own digest; a bad
       entry is deleted, logged and simulated again (sections 3.3 and 11).
     - ``CacheSession.TruncatedEntryIsSimulatedAgain``,
       ``CacheSession.EntryWithAFlippedDigitIsSimulatedAgain`` and
       ``CacheSession.ChangedNestedIncludeSimulatesEveryBlockAgain``, each with real ngspice
       runs.
   * - R10
     - moderate
     - Refinement treated a table outside the 2.5% target as a miss, and four added points
       left isobufsrc_2 SLEEP→X fall short.
     - Refine toward half the bound, list only tables that miss the full bound, six points an
       axis and three rounds (section 3.5).
     - The refinement itself is built and tested (``Refine.*``). The grid record of
       lpflow_isobufsrc_2 (``config/grids/sky130_fd_sc_hd__lpflow_isobufsrc_2.toml``, written by
       ``make grids`` for the corners of 112ce7c) reached 12 slews by 12 loads in two rounds,
       with five points added on each axis. Its worst probe is SLEEP→X
       cell_fall at tt_027C_1v80 (slew 1.288 ns, load 1.79 fF), 2.82% or 0.88 ps, which is
       0.44 of the full bound, so the last slew interval of SLEEP→X fall now meets half the
       bound.
   * - R11
     - moderate
     - A rise and fall swap in ``internal_power`` passed both signoff and the planned check.
     - Read ``rise_power`` and ``fall_power`` back and compare each with its own edge (section
       5.2).
     - ``flowell crosscheck --figure energy``, run by ``make crosscheck`` in CI, reads
       ``rise_power`` and ``fall_power`` back from every merged library and compares each
       with its own edge simulated again, within 2%. ``CheckEnergyRows.SwappedEdgesFail``,
       ``CheckEnergyRows.DoubledRisePowerFails`` and ``CheckEnergyRows.DoubledFallPowerFails``
       fail a library with the two tables swapped or one doubled, and
       ``CheckEnergyNgspice.DoubledRisePowerFailsAndTheSameFallPowerPasses`` does so through
       ngspice.
   * - R12
     - serious
     - The XScale leakage ratio of a path through lpflow_inputisolatch_1 with SLEEP_B low can
       compare two operating points whose stored Q differs, so the ratio mixes a change of
       state with the effect of bias.
     - Q is written by a transient and checked after the operating point in both halves of
       the ratio, and the ratio is reported for each stored value (section 7).
     - The case holds: the deck ``tests/cases/review/r12_latch_stored_q.sp`` (ngspice 45,
       125 C, D high, SLEEP_B low, operating point only) gave Q at 0 V with no bias at 1.80 V
       but at 1.80 V with 0.6 V of reverse bias at the same VPWR, and with that bias Q fell to
       0 V at 1.90 V and rose to 1.95 V at 1.95 V. The study is not built yet. Pending as
       ``review:R12``.
   * - R13
     - serious
     - A timing window accepted at 80% of the swing leaves up to a fifth of the load's charge
       outside the output current vector.
     - A window must reach 0.5% of the swing from the final rail, sized so that most points
       need no extension, and may be doubled three times (section 3.2).
     - The window rule is built (``method.final_rail_pct``, four windows at most), and
       ``MeasureEnergy.RisingEndJustShortOfTheFinalRailFails`` and
       ``MeasureEnergy.FallingEndJustShortOfTheFinalRailFails`` fail a record that ends short
       of it. ``flowell playback`` compares the charge of every vector, the largest load of
       every arc included, with C·ΔV within 2%, and every vector of the three cells passes.
   * - R14
     - serious
     - Latch decks that start with SLEEP_B low leave Q to the operating point, so no edge of
       SLEEP_B→Q switches.
     - Q is written opposite the measured edge by a SLEEP_B pulse and checked before the edge
       (section 3.6).
     - Every SLEEP_B→Q point of the characterisation writes Q and checks it at the offset, at
       every corner, and so do the input session's rising SLEEP_B edge, the energy and receiver
       checks and the width probes. ``MeasureWrittenStart.OutputJustPastTenPercentOfItsRailFails``,
       ``MeasureWrittenStart.OutputAtTheOtherRailFailsNamingBothLevels``,
       ``ConstraintClassifier.WidthProbeWhoseQStartsAtTheWrongLevelFails``,
       ``LatchReceiverHeld.OutputJustPastTenPercentOfItsWrittenRailFails`` and
       ``LatchEnergyLog.OutputJustPastTheHeldShareAtTheOffsetFails`` fail a Q that starts at the
       wrong level. The write rests the cell 100 ms before the edge (R34 below).
   * - R15
     - serious
     - The receiver capacitance check drives the pin through 5 kohm but read C1 and C2 at the
       fastest slew, so a correct library missed.
     - C1 and C2 are read at the 20%-to-80% time that the pin shows in the transistor run
       (section 5.2).
     - ``flowell playback`` measures the pin's own 20%-to-80% time in the transistor run and
       interpolates C1 and C2 at it, and a time outside the table's index fails the row.
       ``CheckReceiverNgspice.PinSlewOutsideTheIndexFailsTheRow`` and
       ``CheckCcsInterpolate.SlewOutsideTheIndexFails`` cover the index. The fix does not make
       a correct library pass. With C1 and C2 taken over the input's ramp before and after its
       threshold, the driven pin's 50%-to-90% time differs from the model's by 3.3% to 3.9%
       (lpflow_clkbufkapwr_8), 10% to 12% (lpflow_clkbufkapwr_1) and 10% to 30%
       (lpflow_clkinvkapwr_4), because the input charge that the output's swing draws through
       the gate-to-drain capacitance flows at other times on a 5 kohm edge than on a ramp.
       Taking C2 to the end of the window instead gave 13% to 37% on the buffers. The tables
       are left out of every library, and
       ``CheckReceiverNgspice.MeasuredTablesMissAtTheirOwnCornerAsListed`` holds the measured
       miss of lpflow_clkbufkapwr_1. Pending as ``review:R15`` and
       ``ccs:receiver_capacitance``.
   * - R16
     - serious
     - Constraint searches of ten probes from the neighbour's result cannot reach 1 ps where
       the kit's tables move by hundreds of picoseconds between neighbours.
     - The bracket grows by doubling steps until one end holds and one is lost, then bisects
       to 1 ps, in at most 16 probes (sections 3.6 and 10).
     - ``SearchRun.GrowsFromANeighbour200psAway``, ``SearchRun.ASeventeenthProbeFailsNamingBothEnds``,
       ``SearchGrid.UnequalNeighboursInBothOrders`` and
       ``SearchRun.GrowthClampedAtTheBoundConvergesThere``; the latch's setup, hold and pulse-width
       tables at every corner in ``flowell characterise``, and the own check of each at one grid
       point (``flowell crosscheck --figure constraint``).
   * - R17
     - serious
     - A pulse narrower than its ramp time gives PWL times that go backwards, and ngspice only
       warns and draws another edge.
     - The width is taken between the 50% crossings, a narrower pulse is a triangle at the
       table's slope, and the warning fails the session (sections 3.2 and 3.4).
     - ``ConstraintPulse.NarrowerThanTheRampIsATriangle``, ``ConstraintPulse.WiderThanTheRampIsFlatAtTheTop``,
       ``ConstraintPulse.ExactlyTheRampHasOnePeakPoint`` and
       ``ConstraintPulse.OnePicosecondPeaksJustAboveHalf`` draw the pulse below, at and above
       the ramp time with strictly increasing times; ``ConstraintOutput.BackwardsPwlFailsNamingItsProbe``
       runs a backwards PWL in ngspice and fails the session naming the probe.

3. Review of the leakage check's figure
=======================================

The plan's own leakage check compared each state with the sum of the off devices of the cell,
each simulated alone at the cell's node voltages. Run by ``make crosscheck`` on the three
cells at six corners, 34 of 36 rows agreed within 1.4%, but lpflow_clkinvkapwr_4 in state !A
missed by 25.1% at tt_027C_1v80_rbb0v30 and by 50.2% at tt_027C_1v80_rbb0v60, while its
library value agreed with the cell's own operating point within 0.1%. At 27 C the four off
nfets leak about 38 fW each, and each of the six on pfets adds 6 fW to 13 fW of junction power
between VPB and its drain and source. ``CheckLeakageOffDevices.InverterLowInputNeedsTheOnDevicesToo``
keeps the records of that run.

The proposed change, to sum every device alone at the cell's node voltages, was given with
the requirements alone to one reviewer who had no part in it. The reviewer ran the three cells
at six corners with decks of their own and about 150 rows with faults put into both runs. The
findings and what was done are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 9 38 48

   * - Id
     - Severity
     - Finding
     - Action and test
   * - R18
     - serious
     - Every device alone at the cell's own node voltages gives the cell's supply power again
       (within 0.26% at every row), so it passed every row of a run whose operating point was
       wrong in the same way on both sides: an input left at 0.9 V or 1.5 V, or the bias sign
       swapped.
     - Each device alone is held at the rail levels that a switch-level evaluation of the
       state gives its nodes, with the bulk at VPB or VNB, and the sum of every device is the
       figure. The reviewer's decks gave this sum within 0.25% of the cell at every right row
       and caught each of those faults. ``CheckLeakageRails.*`` and
       ``CheckLeakageSession.LoneDevicesTakeTheRailLevelsOfTheirNodes``.
   * - R19
     - moderate
     - The figure of the plan ("off devices") and the leakage definition (power from every
       source) disagree under reverse bias.
     - The off devices' share is printed with every row as a figure, not a gate; the plan's
       check in *Flowell characterisation method*, section 11, names the sum of every device.
   * - R20
     - moderate
     - A setting used by both runs is not seen: a gmin of 1e-12 in both moved no row by more
       than 0.003%.
     - The check takes the temperature and supplies from the library's
       ``operating_conditions`` and ``voltage_map`` (``CheckLeakageCorner.*``) and writes gmin
       1e-19 in its own deck, and
       ``CheckLeakageSession.CharacterisersLeakageDeckUsesTheMethodsGmin`` holds the
       characteriser's leakage deck to the method's gmin, which must lie above it.
   * - R21
     - moderate
     - ``cell_leakage_power`` was not checked, so a mean written as a sum passed.
     - A row compares it with the mean of the simulated states within 10%
       (``CheckLeakageLibrary.MeanWrittenAsTheSumFails``,
       ``CheckLeakageLibrary.MeanJustEitherSideOfTheBound``).
   * - R22
     - minor
     - The two states of lpflow_clkbufkapwr_1 agree within 0.01% at every corner, so a swap of
       its states can't be seen there; in the other two cells they differ by 50% or more.
     - No action; ``CheckLeakageLibrary.SwappedStatesFailInBothOrders`` uses unequal values.
   * - R23
     - minor
     - A wrong unit is caught only if the unit is read back.
     - The check requires the library's ``leakage_power_unit`` to read as the kit's
       (``CheckLeakageLibrary.OtherPowerUnitThrows``).
   * - R24
     - minor
     - The off and on rule used the VPWR swing, while these devices are on KAPWR.
     - The rule uses the higher of VPWR and KAPWR, which are equal at every corner.

The reviewer also noted that a cell with a series stack of off devices will need each such
stack simulated as one unit, because its middle node lies at no rail. None of the three cells
has one, but both isolation cells do, so the check stands in ``signoff/pending`` as
``crosscheck:leakage_stacks``.

4. Isolation cells and the worker pool
======================================

The parts built for lpflow_isobufsrc_2 and lpflow_inputiso1p_1 and for the one worker pool of
all cells follow the plan (*Flowell architecture*, sections 3.5, 3.6, 4 and 10), so they had no
review of their own. The test or run that covers each part is listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Part
     - Test or run that covers it
   * - Arcs, senses and side states from the kit's ``function``
     - ``When.KitCellsArcsAndSenses`` reads both cells from the kit header and checks every
       arc's ``timing_sense`` and ``when``; ``When.IsolationAndArcs`` and
       ``When.IsolationOrArcs`` give the ``when`` of each arc of both functions.
       ``Arcs.InputWithoutSensitisingStateFails`` and ``Arcs.FunctionNamingAnAbsentPinFails``
       fail with the cell and pin named, and ``When.LibraryWhenNamingAnAbsentPinFails`` does so
       for a ``when`` read back from a library.
   * - The slowest sensitising side state
     - ``SideState.SlowerSecondStateIsChosen`` and ``SideState.SlowerFirstStateIsChosen`` give two
       unequal states in both orders; ``SideState.NoStateFails`` and
       ``SideState.NonFiniteSumFails`` fail. Each arc of the five cells has one sensitising
       state, so no written arc depends on the choice. Signoff's ``arcs`` check times every
       delay at the slowest state its ``when`` allows, at every corner.
   * - Isolation attributes and pg_pins
     - Signoff's ``liberty`` and ``logic`` checks read both cells at six corners; the written
       ``is_isolation_cell``, ``isolation_cell_enable_pin``, ``isolation_cell_data_pin`` and
       ``power_down_function`` are those of the kit header.
   * - Grids
     - The grid records of both cells in ``config/grids/`` (R10 above).
   * - One pool, longest first, split by edge
     - ``Pool.LongerSecondSessionStartsFirst`` and ``Pool.LongerFirstSessionStartsFirst`` give
       unequal sizes in both orders; ``SessionDeck.SplitSessionsHoldOneInputEdgeEach`` checks
       the two halves of a split session. The characterisation stage before and after the pool
       is in *Flowell characterisation report*, section 7.
   * - Interrupts and lost work
     - ``InterruptSession.KilledAfterTheSecondBlockKeepsExactlyTwo`` and
       ``InterruptSession.CutInsideTheLastPointOfBlockTwoKeepsOne`` keep the complete blocks of a
       cut run; ``InterruptFlowell.SigintStopsEveryRunAndWritesNoLibrary`` and
       ``InterruptFlowell.SigtermStopsEveryRunAndWritesNoLibrary`` send the signal to flowell
       alone and find no ngspice left, no library and a non-zero exit.
   * - Leakage check of the off stacks
     - ``CheckLeakageStacks.*`` find the stack of each state of both cells, and
       ``CheckLeakageNgspice.IsolationCellsMatchTheirOwnPowerInEveryState`` compares the devices
       and stacks with the cell at six corners; ``make crosscheck`` runs the check on both cells.
   * - The tail of a node left between two off paths
     - ``MeasureEnergy.*`` and ``CheckEnergyRecord.*`` fail a record just outside each limit of
       the tail, and ``CheckEnergyNgspice.StackNodeTailIsInBothRunsAndTheyAgree`` runs the
       characteriser and the energy check on lpflow_isobufsrc_2 SLEEP→X at tt_125C_1v80.
       ``TailFromEndNgspice.Capacitor*`` run the tail from the window's end on a capacitor
       released through a resistor, against its energy and decay in closed form, and
       ``TailFromEndNgspice.AgreesWithTheWholeRun*`` compare it with a run of the whole edge at
       two points of every arc that tails, at every corner; ``TailComparison.*`` fail a
       comparison just past 1% either way.

5. Review of the latch's plan
=============================

The plan for lpflow_inputisolatch_1 (its arcs and edges, the write of Q before an edge held by
SLEEP_B, leakage with the stored Q, the constraint searches and their runner, the own
constraint check and the budget) was given with the requirements alone to one reviewer who had
no part in it. The reviewer read the two and ran about 40 ngspice decks of their own on the
kit's tt models. It confirmed that an operating point with SLEEP_B low lands on Q = D whatever a
transient wrote before, that a transient settled out to 1 s gives the operating point's power
within 0.003% where the inputs set Q, that a stored Q opposite D holds out to 1 s, that the
write works at 125 C with 0.6 V of bias, and that held and lost are monotone in the separation
near every boundary it swept, with a metastable band narrower than 0.2 ps. The runner's pipe
mode was read, not run. The findings and what was done are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 9 38 48

   * - Id
     - Severity
     - Finding
     - Action and test
   * - R30
     - serious
     - The budget: CI already took about 47 minutes with five cells, and a probe costs 0.16 s
       to 0.26 s with a 5 ps largest step (1.67 s with ngspice's default), so the searches
       alone come to about 12 core-minutes.
     - Every probe has a 5 ps largest step and a fixed window; the pool, make, the unit tests
       and every fault's build run one worker a core; each CCS fault checks the cell its
       ``says`` line names; the kit's model section is loaded as one flattened file. A written
       timing point runs its window and tail in one transient, and every other point starts
       its tail from the state at the window's end; the bias fault's build characterises one
       cell again and merges it alone (``CHARACTERISE_CELL``); ccache serves each fault's copy
       the main build's objects. The stage table of *Flowell characterisation report*,
       section 7, gives the runs that measure them: 37.8 minutes at 39e9d9e and 27.9 minutes
       at 5ae1ef7 on 2 cores, and 15.9 minutes at 0e3fd37 on 8.
   * - R31
     - serious
     - ``meas ... find ... at=`` the stop time fails with "out of interval" in about 30% of
       runs, and an error line fails the session.
     - Q's final level is the last sample (``decks/constraint.sp``); no meas is taken at a
       stop time.
   * - R32
     - serious
     - A lost setup probe never crosses 50%, so a ``meas ... when`` on Q prints an error line
       and fails the session.
     - The probe takes only measures that can't fail, and takes the crossing only where Q's
       largest and least levels span it (an ``if`` in ``decks/constraint.sp``). ``ConstraintLatch.LostSetupProbeLeavesNoErrorLine`` and
       ``ConstraintOutput.QThatNeverCrossesPrintsNoErrorLine``.
   * - R33
     - serious
     - The search and the own check judged probes differently, so a correct library would
       fail the check (setup at 0.01 ns and 1.5 ns: push-out boundary at −323 ps, capture lost
       only below −331 ps).
     - One classifier, ``flow::probe_held``, decides held or lost for the search and for the
       check, and "must not" means classed lost. ``ConstraintClassifier.*`` and
       ``CheckConstraintLatch.SetupTenPicosecondsTooSmallFails``.
   * - R34
     - serious
     - Nodes of the D input stage and of the feedback still move 1 ns after D's move with the
       latch closed (up to 84 mV/ns at 125 C with 0.6 V of bias), which moved SLEEP_B→Q delays
       by 1.1 ps to 5.0 ps and energies by 0.65% to 1.56%.
     - The cell rests ``write_rest_ms`` (100 ms) after D's move, stepped coarsely, with
       breakpoints through the window; a written point fails when a node moved by more than
       0.5% of the swing over the last decade of the rest.
       ``MeasureWrittenStart.NodeMovingJustPastTheSettleBandFails``. Times after the rest are
       measured as differences from the offset, because a meas result keeps seven digits
       (*Flowell characterisation method*, section 3).
   * - R35
     - serious
     - ngspice writes errors and the PWL warning to stderr, out of order with stdout, and an
       undrained stderr or a block-buffered stdout could hang the runner.
     - stderr is joined to stdout in the child, output is read while commands are written,
       the marker is matched as a whole line, and end of file is a simulator fault. A timeout
       in seconds was not added, because the project limits by count.
       ``InteractiveStandIn.TwoHundredKilobytesOnStandardErrorAndALateMarkerDoNotHang``,
       ``InteractiveStandIn.EndBeforeTheMarkerIsASimulatorFault`` and
       ``ConstraintOutput.BackwardsPwlFailsNamingItsProbe``.
   * - R36
     - moderate
     - The leakage deck's operating point took its PWL sources' t = 0 levels, a SLEEP_B = 0
       state, and missed by 1.8% at 125 C for no real reason.
     - D and SLEEP_B are altered to constant levels first, and the operating point's inputs
       are recorded and checked. ``MeasureSettledLeakage.InputAwayFromItsLevelFails`` and
       ``LatchLeakageSession.OperatingPointHoldsEveryInputAtItsLevel``.
   * - R37
     - moderate
     - Without ``destroy all`` after each probe, memory grew by 1.8 MB a probe.
     - Every probe ends with ``destroy all`` (``decks/constraint.sp``). No test measures the
       memory.
   * - R38
     - moderate
     - Signoff's run 30% short of a constraint is near the boundary for small or negative
       values.
     - That run is signoff's own; the project does not test signoff's checks. The own check
       runs 5 ps either side of every written value.
   * - R39
     - moderate
     - The setup delay and the probe window were undefined; a Q that crosses 50% three times
       on slow edges gave two ratios.
     - The delay runs to Q's last 50% crossing, the window is fixed after the last input edge
       and never doubled, and a Q at neither rail at its end is lost.
       ``ConstraintOutput.TheLastOfThreeCrossingsCounts`` and
       ``ConstraintClassifier.QAtMidRailAtTheEndIsLost``.
   * - R40
     - moderate
     - Growth of a width search could step past its range bound.
     - Each step is clamped to the range, and the bound is probed before the search fails.
       ``SearchRun.GrowthClampedAtTheBoundConvergesThere`` and
       ``SearchRun.GrowthClampedAtTheBoundFailsThere``.
   * - R41
     - moderate
     - Edges that change no output draw energy: SLEEP_B falling with Q held costs 8.36 fJ, and
       D switching while the latch is closed about ±2 fJ, but no input pin carries
       ``internal_power``.
     - Not built. Pending as ``review:R41``.

6. Review of the device range check
===================================

The plan for ``flowell range`` and the choice of the upper reverse-bias setting was given with
its requirements alone to one reviewer who had no part in it. The reviewer read the two and ran
nothing. Two further findings, on the copy of the locked limits file and on the report's
statements of the range, are met by ``signoff lock`` and by section 1 of *Flowell
characterisation report*. The other findings and what was done are listed in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 5 9 38 48

   * - Id
     - Severity
     - Finding
     - Action and test
   * - R42
     - serious
     - A latch state taken at the end of its 1 s run may lie short of its operating point where
       a node floats between off devices, and the margin at the chosen setting is about 40 mV.
     - Every node of a latch state must move by less than 1 mV over the run's last decade
       (``RangeSettled.NodeMovingJustPastOneMillivoltFails``). Every node of all six latch
       states at 125 C with 0.6 V of bias was equal, to the six digits ngspice prints, at the
       end of 1 s and of 100 s runs of the leakage deck of 112ce7c, at gmin 1e-15 and at
       1e-19.
   * - R43
     - moderate
     - A static state that the leakage session leaves out is never judged.
     - The leakage states are every input combination and, for the latch, both levels of Q
       where SLEEP_B holds it (``Arcs.LeakageStatesOfThreeInputs``,
       ``Latch.SixLeakageStatesNameTheOutput``).
   * - R44
     - moderate
     - The case that shows the fault must be the configured 0.6 V corner, fail on the range
       alone, and cover a pfet whose source is an inner node.
     - ``RangeNgspice.LatchPassDeviceLeavesTheRangeAt0v60And125C`` builds the corner from its
       process, temperature, supply and bias and finds X5 at about −2.19 V;
       ``RangeNgspice.IsolationStackPfetLeavesTheRangeAt0v60And125C`` finds X2 of
       lpflow_isobufsrc_2 at about +2.11 V. Every point must pass the characteriser's own tests
       first, so a failed run is an error, not a miss.
   * - R45
     - moderate
     - 0.35 V rests on one figure of one device at 125 C.
     - ``make crosscheck`` runs the check on all six cells at all six corners in CI, and
       section 1 of the report gives each cell's worst figures at each setting.
   * - R46
     - minor
     - A value printed or compared with too few digits can round onto an inclusive limit.
     - Values are compared as ngspice prints them (six digits), a limit is inclusive to within
       1 µV, and rows are printed to 1 mV (``RangeLimits.*``, with a computed −1.95 V and a
       value of +1.952 V).
   * - R47
     - moderate
     - The check reads the corners of ``config/flowell.toml`` while signoff reads its own.
     - Signoff simulates each corner as its own configuration defines it and compares the
       library, whose ``voltage_map`` comes from ``config/flowell.toml``; the ``bias_sign``
       fault shows that a corner whose bias differs fails there. No own test was added.

7. Review of the leakage gmin
=============================

The change of ``leakage_gmin`` from 1e-15 to 1e-18 was given with its requirements alone to one
reviewer, who ran nothing. The finding that changed the plan is listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 9 38 48

   * - Id
     - Severity
     - Finding
     - Action and test
   * - R48
     - serious
     - No independent reference holds a state to 5%.
     - Each state that the inputs determine is held within 5% of the whole cell at gmin 1e-19
       (``CheckLeakageLibrary.WholeCell*``).

8. Review of the receiver drives
================================

The receiver check through 2, 5 and 15 kohm from two slews was given with its requirements
alone to one reviewer, who ran nothing. The finding that added a test is listed in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 5 9 38 48

   * - Id
     - Severity
     - Finding
     - Action and test
   * - R49
     - serious
     - Nothing shows that a miss at one new drive alone leaves a corner's tables out.
     - ``CheckReceiverDrives.AnyFailingRowLeavesOnlyItsCornerOut``, and the run at 4dfbcf8,
       which left lpflow_isobufsrc_2 pin A out at both corners that carried it.
