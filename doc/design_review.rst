Design review
=============

The plan was reviewed against the specification before any circuit was built, by working concrete cases
through it. The table keeps each finding with its failing case, severity, fix and the bench, row or test
that covers it now. Rows R1 to R12 come from the first review, S1 to S3 from a second reading of the plan, and
R13 to R23 from the review of the first transistor-level cut, R24 from the review of what CI costs, and R25 to
R32 from the review of the power, the drawn stage 1, the offset at corners and the wake-up's EN phase.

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
     - Stage 2 is a pipeline stage. The first cut put it behind a falling-edge stretch; it now holds its own
       inputs (R13).
     - sweep and sequence count missing edges (rows function, function_typical); sweep prints
       stage2_margin_ns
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
     - benches/stages.sp, which the model bench runs at every corner for the model's τ and T_off (row
       model_gain) and make characterize runs for doc/sizing.rst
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
     - offset (30 samples, met); the model gives each group's share from the sensitivity study
       (``python3 model/tda.py BLOCKS --sensitivity CSV``, doc/model.rst)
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
       synthesised netlist); wakeup at every corner; the flow bench, whose SDC holds CLAMP1_N and CLAMP2_N to
       0.2 ns to 1.2 ns after CLK (rows setup_slack_slow and hold_slack_fast)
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
     - a transistor-level run of the synthesised sequencer showed both cancel cases; the logic bench checks EN
       low for one, two and three cycles against its reference model (row logic_bench), and the planted fault
       tests/faults/seq_cancel.patch drops the cancel rule from the second power-down state
   * - S3
     - A 2.0 ns input pulse loses the stage-2 edge at ss_cold, and IN_P falling well before IN_N can flip a latch.
     - serious
     - Each long path is gated by the early tap of the input whose short path drives the same latch, and stage 2
       holds its own inputs, so the pulse width no longer limits it (README, Ports, after R19).
     - sequence (random falling skew of ±300 ps)
   * - R13
     - At ss, 1.62 V, 125 °C stage 2 decided 0.47 ns after its stretched inputs had fallen, and with ±300 ps of
       falling skew the sequence bench lost 6 of 48 output edges.
     - serious
     - ss_hot is a corner of the locked limits. Stage 2 holds its inputs (ip/tda_hold.sp) until both of its
       filters have decided and the stage-1 pulses have ended. The sweep's inputs fall with skews up to ±300 ps.
     - sweep at every corner (function), function_mismatch (5 samples at ss_hot), sequence; the sweep prints
       stage2_margin_ns (0.28 ns at ss_cold and 0.29 ns at ss_hot in the sign-off run)
   * - R14
     - At ff, 1.98 V, −40 °C T_off1 is shortest and the linearity reached 9.4% of full scale.
     - serious
     - ff_cold is a corner; T_off1 and the stage-2 range are sized there, and a gate load on the stage-1 fall
       nodes keeps G1 from rising at ff_cold.
     - sweep at ff_cold (linearity)
   * - R15
     - Each device's current mismatch moves the offset by about 40 ps × δ ln I in either stage; enlarging devices
       in place slowed stage 2 past its stretch.
     - serious
     - The offset is budgeted per group and every offset-critical device was enlarged (three recorded attempts,
       doc/failures.rst); with held inputs no timing races a fixed stretch. Once drawn, stage 1's widths were
       doubled against its wiring (stage-1 offset attempt 3, doc/failures.rst).
     - offset (30 samples); make sensitivity (scripts/sensitivity.py, table in doc/sizing.rst)
   * - R16
     - The offset row is a sigma about the mean, so a shift common to every sample passes; 1 fF on cp moved the
       offset by 5.24 ps with every row met.
     - serious
     - The project's own rows hold the systematic offset within ±1 ps at every corner, with stage 1 extracted
       from its layout.
     - systematic_offset of signoff/tda.toml (sweep.offset_ps) and of signoff/tda_stage1.toml
       (stage1_offset.offset_ps), both on the extracted stage 1; the fault tests/faults/stage1_clamp_detour.patch
       loads one clamp output with a detour and fails the second
   * - R17
     - The first layout plan put the two inputs' paths of one role on opposite sides of the axis.
     - serious
     - The matched pairs are the two inputs' paths of the same role, each in common centroid with dummies.
     - layout/tda_stage1.py: four translated half columns A B B A between two dummy halves (doc/sizing.rst,
       Layout); offset (30 samples) of signoff/tda_stage1.toml and systematic_offset rows on the extracted stage
   * - R18
     - σ(Vth) was scaled by 1/√(WL) from a 2 µm device, which misses the kit's width and length factor.
     - moderate
     - σ(Vth) is read from the kit's expression at each size.
     - scripts/sensitivity.py (its table in doc/sizing.rst, with a test of the expression at known sizes)
   * - R19
     - The README allowed ±300 ps of falling skew but asked for 2.5 ns high and 1.5 ns low.
     - minor
     - README Ports asks for at least 2.2 ns high and 1.2 ns low on each input, with the falls within ±300 ps.
     - README; sweep and sequence drive IN_N 2.2 ns to 2.8 ns high
   * - R20
     - With a data-dependent release at ss_hot, the previous conversion leaked into the next through the fall
       nodes and latch nodes (4.1% linearity against 0.5%).
     - serious
     - Each fall node has a reset PMOS, and the holds drive early resets of the latch nodes; every stage-2 latch
       and fall node must be within 0.5% of VDDV at the next stage-2 input edge.
     - make characterize (recovery figure at five corners, 0.03% at ss_hot); sweep prints stage2_recovery_pct
   * - R21
     - An out-of-range input leaves a stage-2 latch metastable at a corner-dependent input, and a backstop that
       clears and sets from the same pulse left OUT_P stuck.
     - serious
     - A stage-1 pulse that finds the holds stale clears both and blocks its own set until it ends.
     - recovery at every corner (bisection to the metastable input, then that input, its mirror and lone edges)
   * - R22
     - The header charged VDDV in 8.2 ns at ss_hot and drew 26.2 mA at ff_cold.
     - moderate
     - Charge budgeted at ss_hot (8 ns), inrush at ff_cold (30 mA); headers resized.
     - make gate at five corners (6.4 ns, 24.3 mA); wakeup at every corner
   * - R23
     - Systematic mismatch of six layout pairs adds with its sign and grows at ss_cold, up to 1.9 ps.
     - moderate
     - Each pair is held to about 0.1 ps at ss_cold; a layout report prints the pair capacitances.
     - make layout-report (every budgeted pair within its budget but qa against qb, 0.014 fF over, in
       doc/sizing.rst); systematic_offset rows on the extracted stage 1
   * - R24
     - A clean-clone CI with an empty HOME on 8 cores failed after 6,899 s, because the sweep and the sequence
       at tt ran past signoff's 30 minutes for one run. .ci/run started both configurations side by side, each
       on every core, so 16 simulations shared 8 cores. A quiet run passed in 2,027 s and used 13,293
       core-seconds, which a two-core machine needs about 6,650 s of its 7,200 s for.
     - serious
     - .ci/run runs the configurations one after the other, each with ``signoff run -j $(nproc)``, and prints
       its wall and CPU time. The decks use KLU, start converting as soon as the sequencer allows, end 6.5 ns
       after their last input edge and keep only the conversions that their figures need, and the recovery
       bisection takes ten steps (twelve since R31). Every figure stays within a tenth of its distance to its limit.
     - .ci/run's closing line; ``make bench-cost`` and the cost and before-and-after tables in doc/sizing.rst
       (Simulation cost)
   * - R25
     - Power at tt 3.40 mW against 2.5 mW: stage 1 1.77, stage 2 1.60, sequencer 0.03. At a given node
       delay σ(Vth)² times a static gate's energy is fixed, so stage 1's gates cannot shrink without
       raising its offset, and the earlier attempts changed only stage 2's MIMs.
     - serious
     - Budget 2.3 mW at tt (stage 1 1.45, stage 2 0.8, the rest 0.05). Stage 2 takes τ2 and T_off2 from a
       lower g_m (1.2 µm channels on the deciding latch NMOS and the delay NMOS), its static gates and
       resets shrink, and every attempt is recorded with its breakdown. The row stays pending with its
       best figure (doc/failures.rst, Power within 2.5 mW).
     - power row (pending); ``make power`` (power per block) and ``make energy`` (C VDD² per group of
       cells, doc/energy.rst); both offset rows
   * - R26
     - Stage 1's latches carried no MIM, although the specification names MIM-loaded NAND latches in each
       stage. Two 1 µm halves per node raise τ1 and G1 by about 5% and the ff_cold linearity to about 7.7%.
     - serious
     - Every latch node of both stages carries a cap_mim_m3_1. In stage 1 it is 1 µm in each half, drawn
       over the latch row, and the long path's MIM grew from 2.7 µm to 3.1 µm to hold G1 (4.84 at tt).
       The plan no longer claims that the latch MIMs cancel the capacitor corner in stage 1.
     - LVS of the drawn stage 1 against ip/tda_half.sp with its MIMs (signoff run signoff/tda_stage1.toml);
       sweep at five corners; make layout-report
   * - R27
     - The first conversion after the clamp release read 26% low at ss_cold, so the wake-up figure came from
       a later conversion. The headers were sized for estimated stage currents of about half the measured.
     - moderate
     - The wake-up deck measures VDDV at the first input edge after the release against the settled edge
       (within 1.8 mV at ss_cold and ss_hot), so the header was not the cause. The clamp driver was, sized for
       standard-cell loads where the drawn stage 1 has six 6 µm NAND2 gates and 36 fF of wiring. It is now
       10/4 µm, and the gate bench takes the measured currents.
     - wakeup at every corner (the first conversion after the release is good, doc/failures.rst); make
       gate with the measured currents (inrush 24.4 mA at ff_cold)
   * - R28
     - The stage-2 busy time was 3.71 ns at ss_hot against 3.6 ns, and a stage-2 change that slows its
       decision by 11% uses up the margin.
     - minor
     - The stage-2 timing margin at ss_hot stays at 0.25 ns or more through every power attempt.
     - sweep at ss_hot (stage2_margin_ns); recovery at every corner
   * - R29
     - Linearity under mismatch at fast, cold crossings reached 9.78% against 7.48% without mismatch.
     - moderate
     - The nominal linearity at ff_cold stays at 7.3% or lower through every later change.
     - linearity row at ff_cold
   * - R30
     - Offset sigma at ss_cold was 2.64 ps (30 samples) against 1.49 ps at tt, where the row is judged.
     - serious
     - ``make offset-corners`` measures the offset sigma at ss_cold with 30 samples outside CI, its figures
       are recorded before and after every change in doc/sizing.rst and given in the datasheet, and no change
       may raise it. The aim is 2 ps at every corner.
     - make offset-corners (doc/sizing.rst, Power); offset row at tt
   * - R31
     - The offset row holds at every corner; 60 samples read 2.37 ps at ss_cold and 2.59 ps at ss_hot.
     - serious
     - T_off1 shortened and flattened over the corners, edge devices widened.
     - offset_slow row; make offset-corners
   * - R32
     - The wake-up table claimed EN to output for any EN phase; EN just after a CLK edge waits a period.
     - minor
     - The condition names EN 1 ns before the sampling edge, with the extra period noted.
     - wakeup row; datasheet
