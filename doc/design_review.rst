Design review
=============

The plan was reviewed against the specification before any circuit was built, by working concrete cases
through it. The table keeps each finding with its failing case, severity, fix and the bench, row or test
that covers it now. Rows R1 to R12 come from the first review, S1 to S3 from a second reading of the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - ff_hot with cap low shrinks T_off1, so ±20 ps becomes a large share of it and both log laws bend past
       10% of full scale.
     - serious
     - T_off1 is sized for ff_hot (65 ps at tt, about 46 ps at ff_hot, where ±20 ps is 0.43 T_off1). Full scale
       is the best-fit output at +20 ps.
     - sweep at ff_hot, row linearity
   * - R2
     - At ss_cold, stage 2 decides after a 2.5 ns input pulse has fallen, and the edge is lost.
     - serious
     - Stage 2 is a pipeline stage behind a falling-edge stretch, so it resolves while stage 1 resets.
     - sweep and sequence count missing edges (rows function, function_typical); sweep prints
       decision_margin_ns, the time from the latest stage-2 decision to the fall of its inputs
   * - R3
     - At reset the short path falls first, the latch is set the other way for T_off, and a second output edge
       follows.
     - serious
     - Delay lines delay rising edges only. Every path ends in an AND2 gated by an early tap, and each long path
       is gated by the early tap of the input whose short path drives the same latch, so R never falls after S.
     - sequence requires exactly one rising edge per output per conversion, with up to ±300 ps of falling
       skew; sweep at ss_cold counts extra edges at ±20 ps
   * - R4
     - Two stages at 2τ/T_off = 5 give a best-fit gain near 17.7, not 16, because the log laws expand.
     - serious
     - Every gain figure is the best fit over the 17 sweep points, and the stages are set by the whole-circuit
       sweep.
     - sweep, rows gain_typical and gain
   * - R5
     - τ taken as C/g_m at VDD/2 misses the latch's real regeneration, and a 10% error in τ is a 25% gain error.
     - serious
     - τ is the slope of T_out against ln Δ from the later edge, on the latch with its own edges, load and filter.
     - scripts/characterize.py (doc/sizing.rst); the model that uses it comes later (signoff/pending, model)
   * - R6
     - Near ΔT = 0 the sign of a correct output is set by the residual offset, so a sign test fails.
     - serious
     - The sign is judged against the input less the best-fit zero crossing, only where that is 1 ps or more.
     - tests/test_transfer.py (a known line with an offset)
   * - R7
     - Stage-2 offsets scale with T_off2, so dividing by G1 does not shrink them, and the 30-sample sigma exceeds
       2 ps.
     - serious
     - Stage 2 gets its own share of the budget, and sizes come from the kit's mismatch expressions.
     - offset (30 samples); the first cut misses this row and it stands in signoff/pending with its figure
   * - R8
     - A decap for a whole conversion cannot charge in one cycle at 20 mA, and the header is three times weaker
       at ss_cold, so the first good output comes near 28 ns.
     - serious
     - VDDV stays under 30 pF, the header gate edge is slowed for the inrush, the clamps release two cycles after
       SLEEP, and the bench starts with VDDV at 0 V.
     - wakeup at every corner; scripts/gate_bench.py
   * - R9
     - One conversion's Δout/ΔT differs from the best-fit slope by up to 22%, so a settled conversion fails a
       10% test against the slope.
     - serious
     - Each conversion after EN is compared with the same input converted later in the run, within 10% of full
       scale, besides the gain limits.
     - wakeup; tests/test_transfer.py (a curved transfer)
   * - R10
     - At ss_cold the clamps could switch on the input edges, and at disable they could cut a live conversion.
     - minor
     - Inputs come 1.5 ns after CLK, the clamps switch 0.2 ns to 1.2 ns after it, and stage 2 is clamped one
       cycle after stage 1.
     - the sequencer's clock-to-output at three corners (0.23 ns to 0.84 ns, transistor-level run of the
       synthesised netlist); wakeup at every corner; the flow slack rows come later (signoff/pending)
   * - R11
     - A short transient after SLEEP rises reads the header at a small VDS.
     - minor
     - The current is read only once C dVDDV/dt is below 1% of it.
     - leakage at every corner and 125 °C
   * - R12
     - The lagging latch at full-scale input decides 0.2 ns to 0.3 ns later than at ΔT = 0.
     - minor
     - Decision times are taken at full scale and at the highest gain.
     - sweep at ss_cold (decision_margin_ns over all 17 inputs)
   * - S1
     - The monotonic sweep hides memory between conversions: a residue y[n] = G(x[n] + 0.06 x[n−1]) reads as a
       straight line.
     - serious
     - The 17 sweep inputs run in a fixed shuffled order at every corner, with full-scale steps of 40 ps both
       ways.
     - sweep at every corner (rows linearity and function)
   * - S2
     - EN rising again during power-down has no defined outcome.
     - serious
     - EN sampled high before SLEEP has risen cancels the power-down, keeps SLEEP low and releases the clamps two
       cycles later. This is written in rtl/tda_seq.sv.
     - a transistor-level run of the synthesised sequencer showed both cancel cases; the logic bench that checks
       EN low for one, two and three cycles comes later (signoff/pending)
   * - S3
     - A 2.0 ns input pulse loses the stage-2 edge at ss_cold, and IN_P falling well before IN_N can flip a latch.
     - serious
     - The input pulses must be at least 2.5 ns high and 1.5 ns low (README, Ports). Each long path is gated by the
       early tap of the input whose short path drives the same latch.
     - sequence (random falling skew of ±300 ps)
