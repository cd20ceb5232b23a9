TDA datasheet: two-stage time difference amplifier on SKY130
============================================================

The TDA multiplies the time difference between two rising edges by 16. You place it behind the
coarse time-to-digital converter of a power-gated all-digital PLL, where it stretches the coarse
residue of at most ±20 ps so that a fine converter with a gate-delay step can resolve it. Two
open-loop latch stages of gain about 4 are cascaded. A small power sequencer, clocked by the PLL's
250 MHz clock, powers both stages down between bursts and wakes them within 20 ns.

Each stage feeds its two inputs to two NAND SR latches through offset delay lines. Latch A sees
IN_P early and IN_N late by T_off, latch B the mirror image. Each latch resolves by the metastable
law T_out = τ (ln V_TH − ln αΔ), timed from its later input, so the stage output difference is
τ ln((T_off + ΔT)/(T_off − ΔT)) − ΔT, about (2τ/T_off − 1) ΔT. Stage 2 has T_off2 ≈ G1 T_off1, so
the amplifier keeps stage 1's input range. Stage 2 holds its own inputs until both of its latches
have decided, so its decision never races the width of stage 1's pulses.

.. code-block:: text

               +------------------ stage 1 ------------------+        +---------- stage 2 ----------+
    IN_P --+-->| clamp -> short ---------------> S  latch A -> XOR -+--> hold -->| same four parts,        |--> OUT_P
           |   |       \-> long (+T_off1) -+  +-> R                 |   (done)   | T_off2 = G1 T_off1      |
    IN_N --+-->| clamp -> short -----------\-/--> R  latch B -> XOR -+--> hold -->|                         |--> OUT_N
               |       \-> long (+T_off1) -/----> S                  |            |                         |
               | VDD -> pfet header -> VDDV1, input clamps, decap    |            | VDD -> header -> VDDV2  |
               +-----------------------------------------------------+            +-------------------------+
    CLK, RST_N, EN --> tda_seq (always on) --> SLEEP, CLAMP1_N, CLAMP2_N, READY

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Domain
     - Description
   * - VDD, VSS
     - supply
     -
     - 1.62 V to 1.98 V, −40 °C to 125 °C
   * - CLK
     - input
     - always on
     - 250 MHz; paces the power sequence only
   * - RST_N
     - input
     - always on
     - asynchronous reset, active low; puts both stages to sleep
   * - EN
     - input
     - always on
     - power enable, sampled on the rising CLK edge
   * - IN_P, IN_N
     - input
     - stage 1
     - return-to-zero pulses whose rising edges carry ΔT = t(IN_N) − t(IN_P)
   * - OUT_P, OUT_N
     - output
     - stage 2
     - pulses whose rising edges differ by G ΔT; held low while stage 2 is clamped
   * - READY
     - output
     - always on
     - high once the clamps are released

Operation
---------

Drive both inputs to rise 1.5 ns after the rising CLK edge, with ΔT within ±20 ps. Each input must
then stay high for at least 2.2 ns and low for at least 1.2 ns, and the falling edge of IN_N may lie
up to ±300 ps from that of IN_P. Drive them through about 200 Ω with 50 ps edges, as the benches do,
and load each output with no more than a sky130_fd_sc_hd__buf_4 input and 20 fF. The outputs follow
the inputs by up to about 4.4 ns at ss_hot, so stage 2's decision overlaps the next CLK cycle, and
you read OUT_N − OUT_P in the cycle after the input. An input outside ±20 ps can leave a stage-2
latch metastable. It then costs at most its own conversion and the next, and the conversion after
those is correct again.

Power sequence
--------------

RST_N puts both stages to sleep. On the first rising CLK edge with EN high, SLEEP falls and both
headers charge their virtual supplies through a slowed gate edge. Two cycles later CLAMP1_N,
CLAMP2_N and READY rise, and you can convert from the next input edge. When EN is sampled low,
CLAMP1_N and READY fall at that edge, CLAMP2_N one cycle later (after stage 2's last conversion)
and SLEEP one cycle after that. If EN is sampled high again before SLEEP has risen, the power-down
is cancelled: SLEEP stays low and the clamps are released two cycles after that edge. EN low during
the wake-up puts the stages back to sleep at once.

Sequencer
---------

The sequencer (rtl/tda_seq.sv) keeps every output on a flop of its own and resets asynchronously.
A self-checking testbench in Icarus (benches/logic/tda_seq_tb.sv) holds it to a reference model of
the power sequence over every state and transition, EN low for one, two and three cycles, RST_N
asserted in every state and 2,000 cycles of pseudo-random EN with a fixed seed, and a reset test
(benches/logic/tda_seq_reset_tb.sv) finds no unknown output once RST_N is low. The kit's stock
OpenROAD flow (flow/run.py) places and routes it on sky130hd and times it at ss_n40C_1v60 and
ff_n40C_1v95, each with a 5% derate. CLAMP1_N and CLAMP2_N switch between 0.2 ns and 1.2 ns after CLK
at both corners, before the input edges 1.5 ns after CLK, and SLEEP and READY within 3 ns. CLK drives
the six flops without a clock tree, so drive it from a buffer as strong as a clkbuf_4.

Electrical characteristics
--------------------------

The tables below are generated from a sign-off run (``signoff run`` of signoff/tda.toml and
signoff/tda_stage1.toml, as CI runs them) by ``scripts/datasheet.py`` (``make datasheet``). Every
transistor figure comes from stage 1 extracted from its layout with stage 2 as a schematic with
estimated wire loads, and the model figures from the Python model on the τ and T_off of block runs
at the same corner (doc/model.rst). Corners: tt (1.8 V, 27 °C), ss_cold and ss_hot (ss, 1.62 V,
−40 °C and 125 °C, R and C high), ff_cold and ff_hot (ff, 1.98 V, −40 °C and 125 °C, R and C low).
The jitter is an estimate from .noise at the latch crossing over its slew, because ngspice has no
periodic noise analysis.

.. include:: datasheet_tables.rst

The wake-up time runs from EN to the first output within the gain limits. EN that rises just after a
CLK edge waits up to one more period (4 ns).

The supply power of 3.72 mW at tt is above the specification's 2.5 mW. It stands as an open row in
signoff/pending, with the attempts to lower it in doc/failures.rst.

The offset holds at every corner. The table gives the sigma of 60 fixed-seed mismatch samples at each
corner (``make offset-corners``, stage 1 extracted, stage 2 schematic, untrimmed):

.. list-table:: Offset sigma, 60 fixed-seed samples at each corner (make offset-corners, stage 1 extracted)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Sigma (ps)
     - 0.880
     - 1.326
     - 1.544
     - 0.530
     - 0.769
   * - Mean (ps)
     - 0.019
     - −0.038
     - 0.428
     - 0.011
     - 0.205
   * - Smallest and largest sample (ps)
     - −1.683 and +2.139
     - −3.031 and +2.965
     - −2.717 and +4.332
     - −1.062 and +1.243
     - −1.374 and +2.035

Transfer
--------

.. image:: transfer.png
   :width: 480

The 17 sweep conversions at each corner and their deviation from the best-fit line (scripts/plot_transfer.py,
from the sign-off run of the circuit as committed, stage 1 extracted).
The log laws of both stages bend the transfer outwards at full scale.

.. image:: datasheet_gain.png
   :width: 400

Gain and deviation from the line against corner, the transistors beside the model. The band marks
the typical gain limits of 12 to 20, and the line the 10% deviation limit.

Offset
------

.. image:: datasheet_offset.png
   :width: 400

The input-referred offset of the 30 fixed-seed mismatch samples at tt, for the whole amplifier and
for stage 1 alone loaded by stage 2. The amplifier is not trimmed.

Wake-up
-------

.. image:: datasheet_wakeup.png
   :width: 480

EN, IN_P and both outputs at the corner that wakes slowest, with ±20 ps on every input edge from the
enabling edge on. The stages start from discharged virtual supplies. The dotted line marks the
wake-up time, the first output within the gain limits that the same input converted later confirms.

Layout
------

.. image:: layout.png
   :width: 240

Stage 1 is drawn in 50.7 µm by 116.1 µm, the header at the bottom. Its core is one column, one
input's half of the stage, placed six times in a row as a dummy, IN_P, IN_N, IN_N, IN_P and a dummy,
so that every matched pair of the two inputs is in common centroid with copied routes. It is clean
in KLayout's and Magic's DRC and matches its schematic in LVS. Stage 2 and the top level are not
drawn yet.
