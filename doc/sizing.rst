Stage sizing and characterisation
=================================

Each stage delays one input by the offset T_off against the other and lets two MIM-loaded NAND
latches resolve the difference. Its gain is about 2τ/T_off − 1. T_off comes from an lvt NMOS
discharging the long path's fall node, and τ from the latch's lvt feedback NMOS regenerating its
nodes. In stage 2 both devices use the same channel length, so the ratio follows the corners; in both
stages the share of gate and MIM capacitance on each node sets how far the capacitor corner cancels,
and stage 1 sets its tracking with a gate load on the long fall node. Stage 2 holds its
own inputs until both of its latches have decided, and its T_off is about G1 times stage 1's.

Stage 1 is drawn (see Layout), in four halves, with a 1 µm MIM on each latch node in each half.
The block figures below and every whole-circuit figure of the README come from its extracted layout,
with stage 2 as a schematic with the estimated wire loads of its stage file.

Sizes and the tables
--------------------

The first-cut sizes follow from the gm/ID and inverter delay tables that ``scripts/tables.py``
writes to ``build/tables/`` (model DC sweeps and inverter chains at tt, ss_cold and ff_hot). You can
make them with ``make tables``. The nfet current at VDD/2 spreads 15 to 1 over those corners,
against 1.5 to 1 at full gate drive, and the latch starts to regenerate from a large imbalance with
its NMOS near full drive. The latch is therefore sized against the delay cell and not from C/g_m at
VDD/2. The MIM sizes of the tables are a first order only. The figures that the model uses are those
of the stage runs below.

The present sizes are set by matching at the slow corners, where the offset is largest (doc/failures.rst,
Offset at the slow corners). Stage 1 is given per half; the stage has two halves of each input:

.. list-table:: Offset-critical devices (both stages unless noted)
   :header-rows: 1

   * - Device
     - Size (µm)
     - Note
   * - latch feedback NMOS, nfet_01v8_lvt
     - 4 / 1.2 (stage 1), 2.8 / 1.7 (stage 2)
     - the deciding device; the first cut's 0.5 / 0.15 gave 2.1 ps of offset sigma each
   * - latch set NMOS, nfet_01v8
     - 6 / 0.45 (stage 1), 4 / 0.3 (stage 2)
     -
   * - latch feedback PMOS, pfet_01v8
     - 8 / 0.3 (stage 1), 2 / 0.3 (stage 2)
     - recharges the winning node, which the filter follows
   * - latch reset PMOS, pfet_01v8
     - 6 / 0.15 (stage 1), 3 / 0.15 (stage 2)
     - recharges the larger stage-1 nodes before the next edge at ss_hot
   * - delay NMOS, nfet_01v8_lvt
     - 4 / 0.6 (stage 1), 2.8 / 1.7 (stage 2)
     - stage 2: the latch's channel length
   * - fall-node gate load
     - nfet_01v8 8 / 0.6 (stage 1), nfet_01v8_lvt 7.15 / 0.6 (stage 2)
     - beside a 2 µm MIM in each half of stage 1 and a 7.6 µm MIM in stage 2; stage 1's gate flattens
       T_off1 over the corners
   * - clamp NAND2
     - 8 (stage 1), 3 (stage 2)
     -
   * - path inverters
     - 4 / 8 (stage 1), 2 / 4 (stage 2)
     - NMOS / PMOS
   * - AND2 (latch input drivers)
     - 4 (stage 1), 2 (stage 2), NAND2 NMOS
     -
   * - filter PMOS, pfet_01v8_lvt
     - 4.8 / 1.0
     -
   * - filter pull-down NMOS
     - 1 / 0.3
     -
   * - filter buffer, first inverter
     - 3 / 0.3 NMOS
     - switches on the slow filter node

Block characterisation
----------------------

The block deck ``benches/stages.sp`` instantiates ``tda_stage1`` feeding ``tda_stage2`` exactly as
``tda_top`` does, with each stage's own header and wire loads, SLEEP low from the operating point and
CLAMP_N released at 2 ns, one period before the first input, as the sequencer releases it. IN_P and
IN_N are driven through 200 Ω with 50 ps edges, 2.5 ns high and 1.5 ns low. OUT_P and OUT_N carry
the top level's output clamp devices (held off), a sky130_fd_sc_hd__buf_4 input and 20 fF. One run
converts a warm-up pulse, the nine inputs from −20 ps to +20 ps in steps of 5 ps (in the order 0,
+20, −20, +5, −15, +15, −5, +10, −10 ps) and a tail pulse, and only the nine are measured. Every
edge is timed at VDD/2 by a ``.meas`` of the deck (``benches/stimulus/stages_meas.inc``, generated
with the stimulus by ``scripts/stimulus.py``), and ``benches/stages.py`` only checks that each edge
lies in its own conversion and fits the figures. ``make characterize`` runs the deck at the five
corners on the extracted stage 1 (``build/extracted/tda_stage1_merged.spice``) and prints the tables
below. The model bench runs the same deck at each corner for the model's τ and T_off (doc/model.rst).

The figures are defined as follows:

- T_off is the time from S to R at the latch pins at ΔT = 0, averaged over latches A and B.
- τ is the negative slope of T_out against ln Δ, where Δ = t(R) − t(S) at the latch pins and T_out
  runs from R to the rising edge of that latch's filter output. Both latches are pooled over the
  nine inputs.
- G is the best-fit slope of the stage's output difference against its input difference.
- The decision time runs from the stage's own input edge (the earlier input for stage 1, the earlier
  hold output for stage 2) to the later filter output at ±20 ps.
- The fall margin runs from the decision to the fall of the stage's own inputs, the input pulse for
  stage 1 and the hold release for stage 2.
- The recovery is the largest share by which any latch node or delay-line fall node of the stage
  differs from its VDDV where the next conversion's earlier input edge starts (2% of its swing),
  over the nine conversions. Stage 2's budget is 0.5% at every corner.

.. list-table:: Stage 1 (extracted, make characterize, benches/stages.sp)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - T_off1 (ps)
     - 73.9
     - 81.9
     - 112.8
     - 51.0
     - 68.9
   * - τ1 (ps)
     - 354.4
     - 464.3
     - 510.7
     - 235.0
     - 267.2
   * - 2τ1/T_off1 against tt
     - reference (9.59)
     - +18.3%
     - −5.6%
     - −3.9%
     - −19.2%
   * - G1 (best fit)
     - 8.78
     - 10.76
     - 8.17
     - 8.53
     - 6.76
   * - Decision after the input edge, ±20 ps (ns)
     - 1.49
     - 1.79
     - 2.20
     - 1.03
     - 1.37
   * - Margin to the input fall (ns)
     - 1.01
     - 0.70
     - 0.30
     - 1.47
     - 1.13
   * - Recovery at the next edge
     - 0.08%
     - 0.09%
     - 0.08%
     - 0.08%
     - 0.08%

.. list-table:: Stage 2 behind stage 1 (extracted stage 1, make characterize, benches/stages.sp)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - T_off2 (ps)
     - 611.3
     - 818.7
     - 1055.0
     - 385.7
     - 597.5
   * - τ2 (ps)
     - 883.2
     - 1076.0
     - 1492.0
     - 536.5
     - 927.6
   * - 2τ2/T_off2 against tt
     - reference (2.89)
     - −9.0%
     - −2.1%
     - −3.7%
     - +7.5%
   * - G2 (best fit)
     - 1.94
     - 1.66
     - 1.84
     - 1.94
     - 2.13
   * - Decision after the hold edge, ±20 ps (ns)
     - 1.57
     - 1.84
     - 2.21
     - 1.16
     - 1.46
   * - Hold release after the decision (ns)
     - 0.64
     - 0.56
     - 0.29
     - 1.24
     - 0.65
   * - Recovery at the next edge
     - 0.002%
     - 0.005%
     - 0.002%
     - 0.002%
     - 0.001%

Stage 2's decision is slowest at ss_hot (2.20 ns), where the regeneration is slowest, and the holds are
then released 0.29 ns after it. At tt and the fast corners the release waits instead for the stage-1
pulses to end. At ss_hot every stage-2 latch and fall node is back within 0.01% of VDDV at the next
stage-2 input edge. Stage 2's tracking of 2τ/T_off stays within the −15% to +25% band, but stage 1's
falls to −19.2% of its tt value at ff_hot, and characterize flags it: from tt to ff_hot τ1 falls by 25%
and T_off1 by 7% (−5.0% before the offset sizes of the slow corners). The whole circuit's gain stays
within 14.4 to 17.9 over the corners (sweep rows), far inside the specification's 8 to 32, so the band
is spent here on the offset at the slow corners. Stage 1's latch nodes are 0.08% to 0.09% from VDDV at
the next edge at every corner. Stage 1 has no recovery budget, and the sweep's linearity covers it.

The block runs before the drawn stage 1 took the schematic stage 1 (T_off1 70.1 ps and τ1 206.7 ps at
tt) from a deck written by the script itself, and also gave the time from the last instant a node
was 0.5% away from VDDV to the next edge. That figure needs the waveform and is no longer taken; the
sweep bench prints it for stage 2 on the whole circuit.

The sweep bench prints the same stage-2 recovery on the whole circuit, with the falling skews and
the shuffled input order of the sweep, as ``stage2_margin_ns`` and ``stage2_recovery_pct``.

Header
------

``scripts/gate_bench.py`` (``make gate``) runs the header of each stage as a block at the five
corners. It runs three plain decks, ``benches/gate_transient.sp``, ``gate_capacitance.sp`` and
``gate_leakage.sp``, whose ``.meas`` lines take every edge, peak and mean of the transient. The script
fits the capacitance over its AC band and reads the leakage once the VDDV ramp has settled. The stage
loads are current sources taken from the power bench at tt (``signoff sim signoff/tda.toml power
--corner tt``, stage 1 extracted). Each stage draws its mean current (0.98 mA and 0.89 mA) and, once a
conversion, a 0.5 ns pulse that brings it to the largest mean over 0.5 ns of its current (3.64 mA and
4.51 mA), read from the stage currents of the same deck and corner written out with ``wrdata``. Each stage also carries 3 pF and 8 pF of own capacitance and the gate inputs
of its clamp net (``benches/gate_clamp_load.inc``). Every budget is met:

.. list-table:: Header (schematic, make gate)
   :header-rows: 1

   * - Budget
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - VDDV charge, stage 1 / 2, at most 8 ns (ns)
     - 4.07 / 4.07
     - 5.03 / 5.07
     - 6.44 / 6.34
     - 2.70 / 2.74
     - 3.80 / 3.79
   * - Inrush of both headers, at most 30 mA (mA)
     - 14.2
     - 12.0
     - 7.9
     - 24.4
     - 14.9
   * - VDDV capacitance of both stages, under 30 pF (pF)
     - 21.6
     - 21.8
     - 22.0
     - 21.3
     - 21.4
   * - Droop in the decision window, stage 1 / 2, at most 20 mV (mV)
     - 14.0 / 12.0
     - 18.1 / 15.6
     - 17.6 / 15.1
     - 11.0 / 9.5
     - 12.2 / 10.5
   * - DC drop, stage 1 / 2, at most 40 mV (mV)
     - 5.2 / 3.0
     - 6.7 / 3.8
     - 7.5 / 4.0
     - 4.0 / 2.3
     - 4.7 / 2.6
   * - CLAMP_N to CLAMPD_N, rise or fall, 50 ps to 300 ps (ps)
     - 99 to 152
     - 140 to 226
     - 135 to 200
     - 107 to 218
     - 110 to 192

The charge binds at ss_hot and the inrush at ff_cold, as the plan expects. The headers leak 24 nA at
ss_hot and 40 nA at ff_hot asleep (125 °C), against 0.5 µA.

The wake-up bench (``signoff sim signoff/tda.toml wakeup --corner CORNER --samples 0``, stage 1
extracted) prints the same figures on the whole circuit, from ``.meas`` lines of ``benches/wakeup.sp``.
The first input edge after the clamp release is its reference. VDDV is read there and at the same input
ten conversions later, and the droop is the fall of VDDV from the input edge within the decision (1.5 ns
for stage 1, the whole period for stage 2). The clamp time runs from CLAMP1_N at half VDD to stage 1's
clamp net at 90% of VDD, and its margin from there to the input edge.

.. list-table:: Header in the whole circuit (stage 1 extracted, wakeup bench)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - VDDV charge, stage 1 / 2 (ns)
     - 4.09 / 3.60
     - 4.86 / 4.43
     - 6.36 / 5.67
     - 2.71 / 2.41
     - 3.92 / 3.36
   * - Inrush of both headers (mA)
     - 9.5
     - 8.4
     - 5.5
     - 16.3
     - 10.0
   * - VDDV below its settled value at the first input edge, stage 1 / 2 (mV)
     - −0.04 / −1.66
     - 0.04 / −1.77
     - −0.09 / −0.84
     - 0.06 / 0.07
     - −0.11 / 0.55
   * - Droop in the first decision, stage 1 / 2 (mV)
     - 34.4 / 33.8
     - 29.8 / 6.4
     - 49.9 / 8.8
     - 34.6 / 36.4
     - 41.9 / 38.9
   * - Droop in a settled decision, stage 1 / 2 (mV)
     - 28.3 / 31.2
     - 24.9 / 24.1
     - 23.5 / 27.2
     - 33.5 / 36.4
     - 31.6 / 37.3
   * - DC drop, stage 1 / 2 (mV)
     - 5.3 / 3.1
     - 5.9 / 3.6
     - 6.1 / 3.6
     - 4.6 / 2.6
     - 5.7 / 3.2
   * - Stage-1 clamp net at 90% after CLAMP1_N, margin to the input edge (ns)
     - 0.34, 0.88
     - 0.54, 0.49
     - 0.46, 0.61
     - 0.49, 0.80
     - 0.44, 0.84
   * - Stage-1 output of the first conversion after the release, settled (ps)
     - 104.9, 105.1
     - 125.0, 123.2
     - 96.3, 96.2
     - 111.4, 111.9
     - 97.8, 97.9
   * - Wake-up, EN to the first good output (ns)
     - 13.36
     - 13.99
     - 14.92
     - 12.46
     - 13.19

The first conversion after the release is the first good one at every corner. The wake-up bench counts
its conversions from EN, and the two before the release fall while both stages are clamped, so it
prints good_conversion = 2. Negative entries mean that VDDV is higher at the first edge than later.
Stage 1's VDDV stands a few millivolts above VDD at each input edge, and the mean over a period gives
the DC drop.

Note that the droop in the whole circuit is above the plan's 20 mV in every settled decision. The
stages draw their charge in peaks of about 0.1 ns (6.1 mA and 9.5 mA over the sharpest 0.1 ns in the
same written-out run), which the gate bench spreads over 0.5 ns. The droop is common to both latches of
a stage, and the stage-1 outputs of the first and the settled conversions agree within 1.5% at every corner, also at
ss_hot, where the header gate is still falling at the first conversion. The gain and linearity rows
judge its effect.

With the measured loads the header sizes are unchanged. The clamp driver grew, because the drawn
stage 1 loads its clamp net with six 6/6 µm clamp NAND2 inputs and 36 fF of wiring, and the first
cut's driver left the first conversion after the release 26% low at ss_cold (doc/failures.rst).

Offset
------

``scripts/sensitivity.py`` (``make sensitivity``) runs both stages as the characterisation does,
with one warm-up conversion and conversions at ±2 ps, and finds the input-referred offset as the
zero of the best-fit line. It moves the threshold of one MOSFET at a time by 10 mV and puts 1 fF on
one signal net at a time, and it multiplies each sensitivity by σ(Vth) (or σ(C) of a MIM) evaluated
from the kit's own mismatch expression at that device's size. The table below is its output for
the present sizes, included as it was written.

.. include:: sensitivity.rst

The prediction (1.79 ps) agrees with the offset row's 30 fixed-seed mismatch samples at tt, which
give 1.76 ps (``signoff sim signoff/tda.toml offset --corner tt --samples 30``, schematic). Stage 2
is within its 1.0 ps budget. Stage 1's delay paths and its latches and filters are still above
theirs, and the total meets the specification's 2 ps but not the plan's 1.5 ps. The three sizing
attempts are recorded in doc/failures.rst.

The nfet_01v8 expression carries a width and length factor on top of Pelgrom's law (20.4 mV at
1 µm by 0.15 µm, 55.5 mV at 0.42 µm by 0.15 µm), the lvt NMOS and the PMOS types do not, so σ(Vth) is
read from the kit at each size and never scaled from one width.

Layout
------

Stage 1 is drawn by ``layout/tda_stage1.py`` (``make layout``, gdstk), which writes
build/layout/tda_stage1.gds. Its schematic, ip/tda_stage1.sp, is the circuit that LVS compares: four
halves of ip/tda_half.sp, each one input's clamp gate, early tap, short and long paths, two AND2
drivers, half a latch and half a filter. Each half carries the sizes of ip/tda_half.sp, which the
offset at the slow corners set (doc/failures.rst, Offset at the slow corners). The halves of one input share only the
input, the latch nodes and the output, so the drawing joins nothing else between them. A half is
drawn once, as one column of five device rows with met1 tracks between the N and P devices and met2
lanes between the rows, and placed six times in a row: a dummy, A, B, B, A and a dummy. A is IN_P and
B is IN_N. Every matched pair of the two inputs is therefore in common centroid with the same
neighbours on both sides, and its routes are translated copies of one route. The dummies are the
same half with its input held at ground, so they are static. Ground walls on met1 and met2 run along
the column edges. The shared nets (inputs, clamp, the cross-coupled long outputs, the latch nodes and
the outputs) run on met3 lines in channels between the rows. Each pair of lines lies between ground
shields, and every line runs on over the dummies, so that no matched half sees a line end. The header
lies below the core and feeds its rails from both sides.

The channel's order sets the stage gain as much as the pair matching does. On the first drawn stage,
at the undrawn widths, lines of one latch's two nodes side by side (qa beside qba) raised G1 from 4.9 to 7.0 at tt, because their coupling adds to
the regenerating nodes twice, and lines that stop at the dummies left the long outputs 1.6 fF lighter
and G1 at 5.6 (``signoff sim signoff/tda_stage1.toml stage1_offset --corner tt``, extracted). The
committed order keeps the two inputs' latch lines side by side and each latch's nodes apart.

Each latch node carries a 1 µm cap_mim_m3_1 in each of its two halves, about 5.5 fF in all, drawn at the
top of the latch row on met3 and met4 over the latch devices. Its top plate joins the node's lane over the N
devices and its bottom plate drops to the row's ground rail on a lane of its own. Every column draws it
alike, so its routes are copies too. Each latch node carries 41.9 fF of extracted wiring (qa, make
layout-report), beside the gates and drains of its devices. The long path's fall node carries a 2 µm MIM
at the top of the long row and an nfet_01v8 gate of 8/0.6 µm in each half. Each path's keeper is 0.84 µm
in each half, and the short path's reset PMOS shares the keeper's diffusion at the same width. The clamp
NAND2's NMOS are two stacks of 4 µm side by side, their middle nodes joined on a track, so that the row
keeps the 4 µm height of its other devices.

The layout is clean in KLayout's and Magic's DRC and matches in LVS (``signoff run
signoff/tda_stage1.toml``). The sign-off simulates Magic's extraction with its parallel fingers merged
into one device each (``make extracted``, ``scripts/merge_parallel.py``), 319 MOSFETs where Magic gives
643, which takes about a fifth off every simulation. At tt the stage-1 offset bench gave 0.1473 ps and a
gain of 4.838 on the merged netlist, against 0.1471 ps and 4.845 on Magic's (``signoff sim`` at tt
without mismatch, the stage before its latch MIMs). ``make layout-report`` extracts it (``signoff extract layout/extract.toml``)
and prints the wiring capacitance of every matched pair against the plan's budgets. Its output for the layout
as committed:

.. code-block:: text

   pair                           net A        net B             A fF      B fF    A-B fF  budget fF
   clamp output, side 1           xa1_c        xb1_c          13.1968   13.1965   +0.0003      0.020
   clamp output, side 2           xa2_c        xb2_c          13.1962   13.1944   +0.0018      0.020
   latch node Q                   qa           qb             41.8920   41.8160   +0.0760      0.040  OVER
   latch node QB                  qba          qbb            41.2159   41.2421   -0.0262      0.040
   set input, side 1              xa1_set      xb1_set         6.1823    6.1821   +0.0001      0.040
   set input, side 2              xa2_set      xb2_set         6.1822    6.1825   -0.0003      0.040
   short-path fall node, side 1   xa1_fall_s   xb1_fall_s      3.4347    3.4347   -0.0000      0.060
   short-path fall node, side 2   xa2_fall_s   xb2_fall_s      3.4349    3.4329   +0.0020      0.060
   long-path fall node, side 1    xa1_fall_l   xb1_fall_l      6.7323    6.7325   -0.0002      0.080
   long-path fall node, side 2    xa2_fall_l   xb2_fall_l      6.7323    6.7325   -0.0002      0.080
   reset input, side 1            xa1_reset    xb1_reset       5.5823    5.5822   +0.0001      0.080
   reset input, side 2            xa2_reset    xb2_reset       5.5822    5.5823   -0.0001      0.080
   early tap, side 1              xa1_early    xb1_early       5.6647    5.6647   +0.0001          -
   early tap, side 2              xa2_early    xb2_early       5.6647    5.6647   +0.0001          -
   short-path first node, side 1  xa1_xshort_n1 xb1_xshort_n1    4.1146    4.1138   +0.0008          -
   short-path first node, side 2  xa2_xshort_n1 xb2_xshort_n1    4.1132    4.1042   +0.0090          -
   long-path first node, side 1   xa1_xlong_n1 xb1_xlong_n1    4.3284    4.3283   +0.0002          -
   long-path first node, side 2   xa2_xlong_n1 xb2_xlong_n1    4.3285    4.3282   +0.0003          -
   short-path output, side 1      xa1_short    xb1_short       8.6293    8.6300   -0.0007          -
   short-path output, side 2      xa2_short    xb2_short       8.6291    8.6299   -0.0008          -
   long output, side 1            lp_1         ln_1           10.4004   10.3993   +0.0011          -
   long output, side 2            lp_2         ln_2           10.4039   10.3959   +0.0080          -
   filter node, side 1            xa1_xfilter_x xb1_xfilter_x    3.8193    3.8198   -0.0006          -
   filter node, side 2            xa2_xfilter_x xb2_xfilter_x    3.8194    3.8193   +0.0000          -
   filter done, side 1            xa1_done     xb1_done        3.7441    3.7437   +0.0004          -
   filter done, side 2            xa2_done     xb2_done        3.7438    3.7439   -0.0001          -
   input                          IN_P         IN_N           20.6854   20.7929   -0.1075          -
   output                         OUT_P        OUT_N          17.4054   17.3463   +0.0591          -

   area of tda_stage1: 50.700 um by 116.100 um, 5886.3 um^2 (bounding box, drawn layout)

The latch node pair qa and qb is 0.036 fF over its budget (0.017 fF before the offset sizes of
ip/tda_half.sp). The two nets are drawn alike in every column, and the difference comes from the
channel: twisting the lines at the middle of the row and giving the dummies the via stacks of their A
neighbours left it within 0.01 fF on the first drawn stage, and a channel that is its own mirror image met
every budget but raised G1 to 7.0 (above). It is a systematic offset, which the systematic_offset rows
read on the extracted stage at every corner: at most 0.11 ps for stage 1 alone and 0.50 ps for the
whole amplifier, against ±1 ps. The latch node pair qba
and qbb is 0.026 fF apart, within its 0.04 fF, and the other budgeted pairs lie within 0.002 fF.

.. image:: layout.png
   :width: 300

The picture is rendered from the GDS by ``scripts/render_layout.py`` (``make layout-picture``).

Crossings
---------

``scripts/crossings.py`` (``make crossings``) runs the sweep deck and the recovery bench once,
outside CI, at crossings of the specification's ranges that the five corners leave out: the fast
process at the low supply, passives against the slow and fast transistors, and the skewed processes
at both ends.

.. include:: crossings.rst

Power
-----

``make power`` runs ``benches/power.sp``, the sweep's stimulus and window on the blocks of ``tda_top``
with a sense source into the supply of each, stage 1 extracted and stage 2 as a schematic. At tt it
gives (``signoff sim signoff/tda.toml power --corner tt``, the present circuit):

.. list-table:: Supply power at tt, 250 MS/s (stage 1 extracted)
   :header-rows: 1

   * - Block
     - Power (mW)
     - Energy per conversion (pJ)
   * - stage 1
     - 2.330
     - 9.32
   * - stage 2
     - 1.361
     - 5.44
   * - sequencer
     - 0.026
     - 0.10
   * - output clamp driver of the top level
     - 0.000
     - 0.00
   * - all, from the one VDD source
     - 3.717
     - 14.87

The parts add up to the whole to every printed digit, and the whole equals the sweep's power row
(3.717 mW). The architecture's budget is 2.3 mW: stage 1 1.45 mW, stage 2 0.8 mW and the rest
0.05 mW. The offset sizes of the slow corners raised stage 1 from 1.80 mW and stage 2 from 1.12 mW
(doc/failures.rst). The energy study below is of an earlier circuit (commit 5076b23, 3.398 mW).

``make energy`` (``scripts/energy.py``) divides each block's power among its groups of cells by the
capacitance that each net switches. It runs the power bench once more at tt with every net saved, stage 1
extracted and stage 2 as a schematic, and sets C VDD² of each group beside the block powers of the same
run. A net belongs to the group of the cell that drives it, so a clamp output with the gates of both paths
on it counts as a clamp, and the early taps, which drive only the AND2s, count with the AND2s. The run
costs about 3 core-minutes. The table below is its output, included as it was written.

.. include:: energy.rst

C VDD² accounts for 1.656 mW of stage 1's 1.770 mW and 1.487 mW of stage 2's 1.602 mW (make energy, the
circuit of commit 5076b23, stage 1 extracted). The 0.11 mW left in each stage is mostly short-circuit
current, drawn while slow ramps (the long-path fall nodes, the filter nodes and the latch nodes while they
resolve) pass the middle of the supply, with some leakage. The count is an estimate within a few percent,
because it counts a capacitance between two switching nets at both ends and charges the overshoot that
coupling adds to a rise. That is why it exceeds the sequencer's measure by 0.005 mW. On an inverter that
drives 100 fF (tests/test_energy.py) it agrees with the energy that the supply delivers within 0.3%. The
bench's own sources charge the inputs, CLK and the nodes of the output load buffers (0.106 mW), which no
block figure contains.

In stage 1 the delay paths (0.56 mW) and the AND2s with their early taps (0.40 mW) lead, ahead of the
filters (0.29 mW) and the latches (0.26 mW). Its wiring carries 479 fF of the 2045 fF that it switches
per conversion, about 0.39 mW. Less wiring is the one saving that lowers both power and offset, because
the same capacitance slows the nodes on which mismatch acts.

In stage 2 the holds (0.40 mW), the latches with their resets (0.37 mW) and the delay paths (0.31 mW)
lead. The architecture's budget takes stage 2 to 0.8 mW by replacing its latch and delay capacitance with
a lower g_m and by shrinking its holds, clamps, paths and AND2s about twofold, which costs little offset
because stage 2's static gates are referred to the input through G1. The table shows where the 0.8 mW can
come from:

- The latch MIMs carry 0.27 mW of the latches' 0.37 mW. Most of it goes when τ2 comes from a lower g_m
  on the deciding devices, and a small MIM stays on every latch node.
- The two long-path fall nodes carry 0.21 mW. Their MIMs (57 fF each, 0.09 mW) and the 14.3 µm gate load
  beside each (59 fF, about 0.10 mW) set T_off2, which a lower g_m on the delay devices can set instead.
- The holds (0.40 mW), the AND2s with their early taps (0.19 mW), the clamps (0.05 mW) and the rest of
  the paths (0.10 mW) are nearly all device capacitance, so shrinking them about twofold saves about
  0.36 mW.

Together that is at most about 0.8 mW, less the latch MIM that stays and the gate capacitance that the
longer channels of a lower g_m add.

The offset grows at the slow corners, where the overdrive of every static gate falls, and the offset row
holds at every corner. The row offset judges 30 samples at tt and the row offset_slow 10 samples at
ss_cold and at ss_hot in every sign-off run. ``make offset-corners`` runs the offset bench with 60
fixed-seed samples at each of the five corners (or the corners that ``OFFSET_CORNERS`` names) outside
CI, and ``scripts/offset_corners.py`` gives the sigma about the mean, as signoff takes it. For the
present circuit, stage 1 extracted:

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

Before the offset sizes of the slow corners, the same bench's 60 samples gave 1.46 ps at tt, 2.37 ps at
ss_cold and 2.59 ps at ss_hot (doc/failures.rst, Offset at the slow corners).

Simulation cost
---------------

CI runs both sign-off configurations whole on every landing, and a CI machine may have only two cores,
so every bench is budgeted in core-seconds. ``make bench-cost`` (``scripts/bench_cost.py``) prints each
bench at each corner or mismatch sample from the run folders of the last sign-off run: its ngspice runs,
their core-seconds, the simulated time, the conversions and the transient time points. The core-seconds
are the elapsed time that ngspice reports for each run (``rusage totalcputime``, which ngspice 45 gives as
elapsed time), and they equal its CPU time only because .ci/run never starts more runs than there are
cores. In the CI run below they add up to 5,416 s, against 5,516 s of CPU time that .ci/run measured for
everything that it ran, the build and the tests included.

The decks were shortened without changing what they judge:

- Every transient deck uses KLU (``.options klu``). The .noise deck of the jitter bench keeps Sparse,
  because KLU breaks .noise.
- EN is high from the start, so the sequencer wakes at the first CLK edge (1.5 ns, 1 ns after RST_N
  rises), and the first conversion still comes one period after the clamp release. The stage-1 offset
  deck starts awake from the operating point, so VDDV starts settled, and releases the clamp one period
  before its first conversion. The wake-up deck enables at the second CLK edge and still starts from
  VDDV at 0 V.
- Each deck ends 6.5 ns after its last input edge, when the outputs have fallen again at ss_hot (5.3 ns
  after the edge in the sweep).
- The offset decks convert 0, +4 and −4 ps instead of six inputs, the sequence converts 16 times on
  either side of its power cycle instead of 24, and the wake-up deck converts 14 times instead of 20.
  The first good wake-up conversion is the fourth at ss_cold, so eight are left for the settled outputs.
- The recovery judged run ends like the decks. Its bisection took ten steps instead of twelve until the
  offset sizes of the slow corners, with which ten left latch B decided at ff_cold; it takes twelve again
  (doc/failures.rst).
- The sweep keeps its 17 conversions, and every deck keeps its 5 ps largest step (doc/failures.rst, Time
  step of the whole-circuit benches).

The table gives the cost of each bench before and after, in core-seconds. Before is the sign-off run of
commit c6f6d21, both configurations side by side with ``-j 5`` and ``-j 3`` on 8 cores, timed from its
run folders' file times because those decks printed no rusage. After is the CI run of commit f190b82 in
a clean clone (``make bench-cost``). The simulated time, conversions and time points are those of one
run, before and after.

.. code-block:: text

   run         bench          corner or sample   runs  before s  after s   sim ns       conversions  points
   tda         sweep          tt, each corner       5      1529      644   97.0 / 85.5   17 / 17    20095 / 17753
   tda         sweep          ss_hot, 5 samples     5      1032      631   97.0 / 85.5   17 / 17    20095 / 17753
   tda         sequence       tt                    1       865      254  253.0 / 177.5  48 / 32    52642 / 36886
   tda         offset         tt, 30 samples       30      5686     1257   53.0 / 29.5    6 / 3     10890 / 6053
   tda         wakeup         each corner           5      1340      450  101.0 / 65.5   20 / 14    20883 / 13567
   tda         recovery       each corner       93 / 83   1817     1157  268.0 / 237.5  53 / 49    54829 / 48629
   tda         jitter         each corner          10       150       92   17.5 / 17.5    4 / 4      9229 / 9229
   tda         leakage        each corner, 125 C    5        37       23   20 us          0          - / 426
   tda         fault stage2_latch_load, sweep tt    1       187      121   97.0 / 85.5   17 / 17    20095 / 17753
   tda_stage1  stage1_offset  each corner           5       332       98   45.0 / 21.5    6 / 3      9131 / 4366
   tda_stage1  stage1_offset  tt, 30 samples       30      1865      603   45.0 / 21.5    6 / 3      9131 / 4366
   tda_stage1  fault stage1_clamp_detour            5       347       86   45.0 / 21.5    6 / 3      9131 / 4366
   all                                                    15187     5416

The recovery and jitter figures of one run are those at tt. There the recovery bench ran 17 trials and
its judged run before and 15 trials after (15 to 21 trials at the other corners before, 13 to 19 after),
and the jitter bench runs a transient and a .noise analysis.
The offset samples took 190 s each before and 42 s after, and the stage-1 offset samples 62 s and 20 s.
The longest single run is now the sequence (254 s), and the longest bench at one corner the recovery at
ss_hot (257 s in 20 runs), both within the 600 core-seconds that one simulation may take. The whole
``.ci/run`` took 900 s of wall time and 5,516 s of CPU time on 8 cores, against 2,027 s and 13,293 s in
the CI run of the same circuit before (R24 in doc/design_review.rst), so a two-core machine needs about
46 minutes of its two hours. A second clean-clone CI run of the same decks (commit e25d661) gave the same
figures to every digit in 1,016 s and 6,289 s of CPU time (6,182 core-seconds in ``make bench-cost``,
the offset samples 53 s each against 42 s). The same run costs about 15% more or less from one CI run to
the next on this machine, so the 7,000 core-seconds that the CI may spend before the model and the flow
are built leave about a tenth in hand.

Every figure of the two runs was compared by ``scripts/compare_runs.py signoff/NAME.toml BEFORE AFTER``,
which holds each figure to a tenth of its distance to its nearer limit, each error count to the same
value, each offset sigma to 0.05 ps and each offset sample to 0.1 ps. None moved by more. The table gives
the largest change of each row, against what it may move, with the corner where it lies:

.. code-block:: text

   run         row                 figures  largest change at     before     after    change  allowed
   tda         gain_typical          1      tt                    16.245    16.246   +0.0004    0.375
   tda         gain                  5      ff_cold               16.549    16.550   +0.0009    0.855
   tda         linearity             5      ff_cold (%)            7.309     7.299   -0.010     0.269
   tda         function              5      every corner           0         0        0         0
   tda         function_typical      1      tt                     0         0        0         0
   tda         offset sigma          1      tt, 30 samples (ps)    1.4735    1.4875  +0.014     0.05
   tda         offset samples       30      sample 2 (ps)         -1.1501   -1.1829  -0.033     0.1
   tda         wakeup                5      every corner (ns)     equal to 0.1 ps
   tda         power                 1      tt (mW)                3.3980    3.3980   -0.000002  0.090
   tda         jitter                5      every corner          equal to every printed digit
   tda         leakage               5      ff_cold (uA)           0.065397  0.065397 +0.0000007 0.094
   tda         recovery              5      every corner           0         0        0         0
   tda         systematic_offset     5      ff_cold (ps)           0.1784    0.1794   +0.001     0.082
   tda         function_mismatch     5      every sample           0         0        0         0
   tda_stage1  offset sigma          1      tt, 30 samples (ps)    1.0846    1.0914  +0.0069    0.05
   tda_stage1  offset samples       30      sample 17 (ps)         1.7525    1.7719  +0.019     0.1
   tda_stage1  systematic_offset     5      tt (ps)                0.1473    0.1493  +0.002     0.085

The logic and flow benches run no ngspice. Each records the CPU time of the tools that it ran (Icarus,
or the stock flow and OpenSTA) in cpu.txt in its run folder, which ``make bench-cost`` reads instead.

The model bench came after these runs. At each corner it runs the block deck (47 s to 60 s) and the
sweep deck (131 s to 176 s), about 1,060 core-seconds over the five corners (``signoff sim`` at each
corner alone, the machine partly loaded), and its planted fault stage2_delay_mim runs the sweep at tt
once more. The CI run of the model's commit gives the whole table with ``make bench-cost``.

What was and was not run
------------------------

The block tables (``make characterize``, extracted stage 1), the power table, the layout report and the
offset table of ``make offset-corners`` are of the present circuit. The energy table (``make energy``)
is of the circuit before the stage-1 latch MIMs and the stage-2 changes for power, and was not rerun
since. The header bench, the offset sensitivity tables (doc/sensitivity.rst and
doc/sensitivity_ss_cold.rst) and the crossings above are schematic runs at tran 5p, of the stages as
they stood before stage 1 was drawn, and were not repeated since; the sensitivity figures beside the
devices of ip/tda_half.sp and ip/tda_stage2.sp come from scratch runs of the same deck on the 71
largest devices (doc/failures.rst, Offset at the slow corners). The G1 figures of the channel order
are of the first drawn stage, at the undrawn widths. The README's results are from the sign-off run
with stage 1 extracted and stage 2 as a schematic, where mismatch was run on the offset bench at tt
(30 samples) and at ss_cold and ss_hot (10 samples each, the offset_slow row), on the stage-1 offset
bench at tt (30 samples, signoff/tda_stage1.toml) and on the sweep at ss_hot (5 samples, the
function_mismatch row). The cost tables above are of earlier sign-off runs and were not repeated on
another machine; a two-core figure is the CPU time divided by two and was not run.
