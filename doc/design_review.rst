=====================
Flowell design review
=====================

1. Scope
========

The document *Flowell design review* lists eleven findings, R1 to R11, against the plan in
*Flowell architecture*, and the plan carries the fix of every finding. This table names, for each finding, the test or run in this
repository that covers it. A finding whose test or run is not built yet stands in
``signoff/pending`` as ``review:R<n>``.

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
     - Not built yet: the CCS writer and its playback. Pending as ``review:R1``.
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
     - Not built yet: lpflow_inputisolatch_1. Pending as ``review:R4``.
   * - R5
     - serious
     - Constraint probes on the losing side were failed points, so the latch dropped out.
     - Held or lost is a result; each bracket must have one held and one lost end (section 3.2).
     - Not built yet: constraint searches. Pending as ``review:R5``.
   * - R6
     - serious
     - The receiver capacitance check compared only the 50% time, which C1 alone sets.
     - 50%-to-50% delay for C1 and 50%-to-90% time for C2, each read back from the Liberty
       (section 5.2).
     - Not built yet: receiver capacitance. Pending as ``review:R6``.
   * - R7
     - serious
     - CI on 2 cores counted at 46 to 60 minutes against a budget of 45.
     - Sessions span all six corners, grids are refined once and committed, and the bias fault
       re-simulates one corner through the block cache (sections 3.1, 3.3, 3.5 and 10).
     - The stage table printed by ``.ci/run``, and ``make bench`` with points a second and
       core-minutes by session kind.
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
     - The refinement itself is built and tested (``Refine.*``), and the grid records of both
       built cells hold their probe errors. The record of lpflow_isobufsrc_2 is not made yet.
       Pending as ``review:R10``.
   * - R11
     - moderate
     - A rise and fall swap in ``internal_power`` passed both signoff and the planned check.
     - Read ``rise_power`` and ``fall_power`` back and compare each with its own edge (section
       5.2).
     - Not built yet: internal power. Pending as ``review:R11``.
