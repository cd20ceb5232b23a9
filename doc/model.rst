Model
=====

``model/tda.py`` is the amplifier's Python model. It takes each stage's τ and T_off from a block
simulation at the same corner and gives the transfer, the best-fit gain and the deviation from the
line over the sweep's 17 inputs, the offset from the per-device sensitivities and the jitter from
the .noise estimate. You can use it for records too long for the transistors, and the model bench
holds its gain to the transistors' at every corner.

Equations
---------

Latch A of a stage sees IN_P through the short path and IN_N through the long path, so its inputs
are Δ_A = T_off + ΔT apart, with ΔT = t(IN_N) − t(IN_P). Latch B sees the mirror image,
Δ_B = T_off − ΔT. Each latch output follows its later input by T_out = τ (ln V_TH − ln αΔ). Timed
from IN_P, latch A's later input comes at ΔT + T_off and latch B's at T_off, so the stage output is

    t(OUT_N) − t(OUT_P) = τ ln((T_off + ΔT) / (T_off − ΔT)) − ΔT

with a small-signal gain of 2τ/T_off − 1. The constant τ ln(V_TH/α) cancels in the difference. The
−ΔT is there because each latch is timed from its later edge. An input of T_off or more reverses a
latch's input order, which the law does not cover, and the model fails on it.

Stage 2 takes stage 1's output difference as its input, and the sign is kept through both stages.
The model fits a least-squares line over the 17 inputs from −20 ps to +20 ps in steps of 2.5 ps,
the same points as the sweep bench, and gives its gain, its zero crossing, its full scale (the line
at +20 ps) and the largest deviation from it as a share of full scale. The gain error against the
transistors is 100 |G_model / G_transistors − 1|.

The offset sigma is the RSS over every device of its sensitivity times its σ(Vth), the sensitivity
being the shift of the input-referred offset for 10 mV of threshold, and for a MIM the shift per fF
times its σ(C). The model reads them from the CSV of the sensitivity study (``make sensitivity``),
where σ(Vth) is evaluated from the kit's own mismatch expression at each device's size, and prints
the total and the share of every group of devices.

The jitter is an estimate, because ngspice has no periodic noise analysis and its devices are silent
in transient. Each stage's output difference holds two independent latches, so a stage adds
√2 σ_n / slew at its output, σ_n being the latch node's rms noise from .noise at its crossing and
slew its slew there. Stage 1's share is divided by G1 and stage 2's by G1 G2, and the shares add in
RSS. The jitter bench (``benches/jitter.py``) gives stage 1's share, and stage 2's is divided by
about 16.

τ and T_off
-----------

τ and T_off are defined as the architecture defines them, on the latches with their own edges,
loads and filters, and not from C/g_m. T_off is the time from S to R at the latch pins at ΔT = 0,
averaged over both latches. τ is the negative slope of T_out against ln Δ, T_out running from R to
the rising edge of that latch's filter output, pooled over both latches and nine inputs from −20 ps
to +20 ps. Both come from the block deck ``benches/stages.sp``, both stages in series as
``tda_top`` connects them, without the sequencer (doc/sizing.rst, Block characterisation).

Model bench
-----------

The model bench (``benches/model.py``, ``make model CORNER=tt``) runs at each corner on the
sign-off's netlist, stage 1 extracted and stage 2 as a schematic. It runs the block deck, writes its
τ and T_off to ``blocks.txt`` in its run folder, and models the cascade from that file. It then runs
its own transistor sweep, the sweep bench's deck on the same netlist, and prints the gain error
(``model.gain_error_pct``) with both gains, both deviations and the four block figures. Benches
share no results, so the sweep runs again here.

The model against the transistors at each corner, from ``signoff sim signoff/tda.toml model
--corner CORNER --samples 0`` on this commit's netlists (stage 1 extracted):

.. list-table:: Model against transistors
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - τ1 / T_off1 (ps)
     - 354.4 / 73.9
     - 464.3 / 81.9
     - 510.7 / 112.8
     - 235.0 / 51.0
     - 267.1 / 68.9
   * - τ2 / T_off2 (ps)
     - 883.2 / 611.3
     - 1076 / 818.7
     - 1492 / 1055.3
     - 536.5 / 385.7
     - 927.6 / 597.5
   * - Gain, model
     - 17.02
     - 17.52
     - 14.97
     - 16.45
     - 14.80
   * - Gain, transistors
     - 17.04
     - 17.87
     - 15.00
     - 16.46
     - 14.38
   * - Gain error, at most 10%
     - 0.10%
     - 1.93%
     - 0.20%
     - 0.08%
     - 2.89%
   * - Deviation from the line, model / transistors
     - 2.43% / 0.87%
     - 1.99% / 0.66%
     - 0.81% / 2.63%
     - 6.24% / 2.15%
     - 2.05% / 1.06%

The model's gain lies within 2.9% of the transistors' at every corner. The deviation of the model
and of the transistors is largest at ff_cold for the model (6.24%) and at ss_hot for the transistors
(2.63%), both far inside the 10% row.

Command line
------------

``python3 model/tda.py BLOCKS`` prints the model's figures for a block result file, one
``name = value`` line each, and ``--sensitivity build/sensitivity/sensitivity.csv`` adds the offset.
A block result file holds ``stage1.tau_ps``, ``stage1.t_off_ps``, ``stage2.tau_ps`` and
``stage2.t_off_ps``. The model bench and ``make characterize`` write one for each corner
(``blocks.txt``). The sensitivity study was last run on the schematic stage 1 at tt
(doc/sensitivity.rst) and was not repeated on the drawn stage, so the model's offset is not quoted
here.
