Design failures
===============

Each note gives what failed, where it was seen, the cause and the fix. Figures are from the schematic.

Delay lines slower than the latch at ss_cold
--------------------------------------------

The first stage-1 cut used standard-threshold inverter pairs for the delay lines, both loaded with MIM, and a
1 µm LVT feedback NMOS in the latch. Its 2τ/T_off fell to 78% of the tt value at ss_cold (block bench, τ 189 ps
and T_off 78 ps at tt, 265 ps and 140 ps at ss_cold), so the total gain would have dropped by about 40%. The cause
is the PMOS-driven rising node of the delay pair: a standard PMOS at −40 °C and 1.62 V loses far more drive than
the latch's regeneration does. The delay was moved onto one NMOS-driven falling node with an LVT inverter behind a
sharp edge, and the latch got a 0.5 µm LVT feedback NMOS, whose regeneration slows at ss_cold about as much as
the delay does. 2τ/T_off then stayed within −6% and −7% of tt at ss_cold and ff_hot in the same block bench.
A stronger feedback NMOS (2 µm) moved the ratio the other way, to +47% at ff_hot.

Stage 2 lost every output after the first at ss_cold
----------------------------------------------------

With a stretch built on a 0.5 µm long PMOS, the stage-2 inputs fell 1.4 ns after the stage-1 outputs at ss_cold.
That left them low for only 0.5 ns before the next conversion, so the stage-2 latches recovered to about half of
VDD, and the MIM-loaded long paths had not fallen when the next edge came. R then rose with the early tap, T_off2
vanished and no output edge followed. The stretch now uses a 0.15 µm PMOS, which still keeps the stage-2 inputs
high for 0.44 ns after the latest stage-2 decision at ss_cold (sweep at ss_cold, decision_margin_ns), and the
stage-2 delay inverter got a 6 µm PMOS that recharges its MIM in the low time.

Stage 2 gain of 1.7
-------------------

The first two-stage run paired an 8 µm stage-2 latch MIM with a 9 µm long-path MIM, which gave T_off2 of 310 ps
where G1 T_off1 called for about 265 ps. 2τ2/T_off2 was then near 2.7 and the stage-2 gain 1.7 at tt. The long-path
MIM was cut to 8 µm (T_off2 266 ps at tt), and the latch MIM was set by the whole-circuit sweep (7.9 µm gives a
total gain of 17.1 at tt, where 8.3 µm gave 18.9, too close to the ceiling of 20).

Leakage read from numerical ringing
-----------------------------------

The first leakage run at tt and 125 °C read 4.8 µA. The supply current alternated sign from one time step to
the next: the trapezoidal rule rang on the idle nodes of the sequencer at 50 ns steps. The leakage deck now
integrates with Gear, and the same circuit reads 24 nA at tt and 61 nA at ff_hot, in agreement with an
operating point.

Time step of the whole-circuit benches
--------------------------------------

A sweep with 1 ps steps took 6 minutes at tt. With 20 ps steps the linearity read 11% against 3.0%, because
the output crossings were interpolated across the regeneration. With 5 ps steps the gain agrees with the 1 ps
run within 0.01% and the linearity within 0.03 points, in a quarter of the time, so every bench uses 5 ps.

Offset above its limit
----------------------

The first cut uses minimum-length devices in the latches, the delay lines and the filters. Thirty mismatch
samples at tt give an input-referred offset sigma of 5.56 ps against the 2 ps limit (signoff run, offset row).
A study on the offset bench at tt (not kept as a project script), which turned mismatch on one block at a
time and shifted the Vth of one device at a time by 10 mV, showed the
offset spread over the whole signal path: the stage-1 clamp NAND2 (2.1 ps), delay paths (2.0 ps), latches
(2.9 ps, most of it from the 0.5 µm by 0.15 µm lvt feedback NMOS) and filters (1.4 ps), and the stage-2 latches
(2.8 ps). Only gate area lowers these figures, because the sensitivities hardly change when a device is made
faster.

Attempt 1 enlarged every offset-critical device: clamp NAND2 4 µm, delay NMOS 3 µm by 0.9 µm lvt, latch set
NMOS 4 µm by 0.3 µm, feedback NMOS 2 µm by 0.9 µm (stage 1) and 3 µm by 1.35 µm (stage 2), filter PMOS 2.4 µm
by 1.0 µm, with the MIM sizes retuned. It gave 1.39 ps sigma over 16 seeds at tt and a gain of 17.3, but it
was not taken: at ff, 1.62 V and 125 °C the long lvt devices slow stage 2 so much that its inputs fall 0.13 ns
before it decides, and the output edge is lost (scripts/characterize.py at the crossing ff_hot_low). Its
2τ2/T_off2 also fell 20.5% at ss_cold, outside the −15% band, the stage-1 latch nodes became mostly gate
capacitance (1 µm MIM), so the capacitor corner no longer cancels in stage 1, and power rose to 2.0 mW at tt. A stretch whose
delay comes from the same long lvt NMOS would follow stage 2 at that crossing better (0.74 of its ss_cold delay
at ff_hot_low, against 0.48 for the present PMOS stretch, in a stretch-only run), but not by enough on its own.
The offset row stays in signoff/pending with the first cut's figure.

Stage 2 not reset in time at ss_cold
------------------------------------

With the 3 µm reset PMOS of stage 1, the stage-2 latch outputs at ss_cold were back within 10% of VDD only
0.15 ns after the stage-2 inputs rose for the next conversion (scripts/characterize.py, ss_cold). The 130 fF MIM
of stage 2 charges through that PMOS. Stage 2 now uses a 6 µm reset PMOS, and the recovery comes 0.36 ns before
the next input edge at ss_cold.
