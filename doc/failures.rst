Design failures
===============

Each note gives what failed, where it was seen, the cause and the fix. Figures are from the schematic unless a
note says that stage 1 was extracted from its layout.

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
The offset row stayed in signoff/pending with the first cut's figure.

Before attempt 2, the stage-2 holds, the MIM-free short paths and a 4 µm clamp NAND2 were built for timing.
The sensitivity study (scripts/sensitivity.py, kept since) then predicted 5.6 ps, and 10 mismatch samples
gave 3.2 ps. Its largest terms were the four lvt feedback NMOS of either stage (about 2.1 ps each).

Attempt 2 (commit "Offset attempt 2") made the latch set NMOS 4/0.3 µm, the feedback NMOS 2/0.6 µm lvt in
stage 1 and 1/0.3 µm lvt in stage 2, the delay NMOS 4/0.6 µm lvt in stage 1 and 2/0.3 µm lvt in stage 2 (the
latch's channel in each stage), the AND2s and the first path inverters 2 µm, the filter PMOS 1.7/0.7 µm, its
pull-down 1/0.3 µm and its buffer 2 µm, and put a 6/0.6 µm gate load beside a 2.6 µm MIM on the stage-1 fall
nodes. Thirty samples at tt gave 3.04 ps against the study's 2.69 ps, so it missed. Its cost, schematic:

.. list-table:: Attempt 2 (scripts/characterize.py; sweep by signoff sim at each corner, without mismatch)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - 2τ1/T_off1 against tt
     - 5.22
     - +12.0%
     - −3.1%
     - +6.9%
     - −1.8%
   * - 2τ2/T_off2 against tt
     - 4.50
     - −12.6%
     - +4.7%
     - +2.2%
     - +1.0%
   * - Stage-2 margin (sweep, ns)
     - 0.74
     - 0.36
     - 0.31
     - 0.82
     - 0.91
   * - Power (sweep, mW)
     - 2.10
     - 1.70
     - 1.82
     - 2.45
     - 2.75
   * - Gain, linearity (sweep)
     - 15.6, 2.0%
     - 14.9, 1.9%
     - 15.4, 1.6%
     - 18.6, 7.1%
     - 15.6, 2.3%

Its largest terms were now the stage-2 feedback NMOS (1.1 ps each at 1/0.3 µm), the stage-1 filter buffer and
filter PMOS (0.6 ps each) and the stage-1 delay paths (1.0 ps as a group). Stage 2 could not take the 2/0.6 µm
feedback of stage 1 as it stood: with a MIM-only fall node its 2τ2/T_off2 fell 19% at ss_cold.

Attempt 3 gave stage 2 the 2/0.6 µm lvt feedback NMOS and the same 2/0.6 µm delay NMOS, with a 14.3/0.6 µm gate
load beside a 5.2 µm MIM on its fall nodes, and made the filter PMOS 3.4/0.7 µm, the filter buffer 3 µm, the
AND2s 4 µm, the clamp NAND2 6 µm and the latch feedback PMOS 2/0.3 µm, with the MIMs retuned. Thirty samples
gave 2.04 ps at that point. The output inverters of the delay paths were then made 2 µm and the filter
buffer's first inverter 0.3 µm long, and the MIMs retuned again. Thirty samples at tt give 1.76 ps
(``signoff sim signoff/tda.toml offset --corner tt --samples 30``, schematic), against the study's 1.79 ps, so
the specification's 2 ps is met on the schematic. The plan's 1.5 ps is not: the stage-1 delay paths (0.78 ps)
and latches and filters (1.26 ps) are above their budgets (doc/sizing.rst). Its cost, schematic:

.. list-table:: Attempt 3 (scripts/characterize.py; sweep from signoff run signoff/tda.toml)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - 2τ1/T_off1 against tt
     - 5.90
     - +8.2%
     - −3.6%
     - +4.9%
     - +0.4%
   * - 2τ2/T_off2 against tt
     - 4.05
     - −14.2%
     - +10.7%
     - −5.6%
     - +5.1%
   * - Stage-2 margin (sweep, ns)
     - 0.68
     - 0.28
     - 0.29
     - 0.78
     - 0.87
   * - Power (sweep, mW)
     - 2.40
     - 1.91
     - 2.04
     - 2.84
     - 3.22
   * - Gain, linearity (sweep)
     - 15.3, 2.5%
     - 13.3, 3.8%
     - 16.3, 2.7%
     - 15.7, 5.5%
     - 16.6, 1.8%

Against attempt 2 it costs 0.3 mW at tt (2.40 mW against the plan's 2.1 mW; the limit is 2.5 mW) and about
0.08 ns of stage-2 margin at the slow corners. Attempt 3 is the design.

Stage 2 not reset in time at ss_cold (first cut)
------------------------------------------------

With the 3 µm reset PMOS of stage 1, the stage-2 latch outputs at ss_cold were back within 10% of VDD only
0.15 ns after the stage-2 inputs rose for the next conversion (scripts/characterize.py, ss_cold). The 130 fF MIM
of stage 2 charges through that PMOS. Stage 2 now uses a 6 µm reset PMOS, and the recovery comes 0.36 ns before
the next input edge at ss_cold.

Stage 2 lost edges at ss, 1.62 V, 125 °C behind the fixed stretch
-----------------------------------------------------------------

Stage 2 decided 3.9 ns after IN_P at ss_hot, 0.47 ns after its stretched inputs had fallen, and with
falling edges up to ±300 ps apart the sequence bench lost 6 of 48 output edges. A fixed stretch cannot follow
the MIM-loaded regeneration, which is slowest when hot. The stretch was replaced by the stage-2 input holds
(ip/tda_hold.sp), which release both inputs together only once both stage-2 filters have decided and the
stage-1 pulses have ended.

Hold release too slow for the next conversion
---------------------------------------------

The first hold released through a NOR3 of the filter outputs, a NOR2 and a NAND latch, and the latch reset
waited for H to fall through the clamp gate, the early tap and the AND2. At ss_hot the release came 0.87 ns
after the decision, and the stage-2 latch nodes were still 1.5% to 14% below VDDV at the next stage-2 input
edge, so a -20 ps conversion after a +20 ps one came out at -71 ps instead of -440 ps (block run of both stages,
ss_hot). The release is now one compound keep gate from the filter nodes to each hold latch, each hold drives a
strong copy of itself (RST) that resets the fall nodes and the latch nodes directly, and the latch nodes
recover within 0.03% of VDDV at ss_hot (scripts/characterize.py).

Short-path latency used up the stage-2 period
---------------------------------------------

With a MIM on the rising and the falling node of every delay path, stage 2 took 489 ps from its input edge to
its latch S input at ss_hot. That latency adds to every decision and left 0.11 ns of busy-time margin at ss_hot
(scripts/characterize.py). Only the long paths now carry a MIM, sized for T_off alone, and the short paths are
gates only. The same change shortens the delay that mismatch acts on.

Holds started set after the operating point
-------------------------------------------

Block benches that tied CLAMP_N high from the start let the operating point choose the state of the hold
latches. In some runs both holds started set, the first stage-1 pulse then found them stale and blocked itself,
and the recovery bench at ff_cold failed with no output for its first reference conversion. The sequencer
always releases the clamps with the inputs low, so the block benches (scripts/characterize.py,
scripts/sensitivity.py, benches/recovery.py) now release CLAMP_N before the first input edge as well.

Recovery read at the middle of the next edge
--------------------------------------------

Judged at 10% of the next input edge, the stage-1 short-path fall nodes read 1.06% above VDDV. The reset PMOS
of stage 1 is gated by the input itself, so its gate was already rising and coupling into a node that has no
MIM. The recovery is now judged where the next edge starts (2% of its swing), before anything of the next
conversion reaches the node. Every node was back within 0.01% by then.

A subcircuit parameter named ln
-------------------------------

Naming the set NMOS length ``ln`` stopped every run with "Expression err: ln", because ngspice takes ``ln`` as
its natural logarithm in expressions. The parameter is now ``lset`` (and the feedback length ``lfb``).

Long-channel latches and corner tracking
----------------------------------------

With the latch feedback NMOS and the delay NMOS both on 0.6 µm lvt channels (attempt 2 and 3, below), 2τ/T_off
of stage 1 rose 15% at ff_cold and that of stage 2 fell 19% at ss_cold. The latch nodes hold gate and MIM
capacitance, the long-path fall nodes held MIM only, and the two move differently over the corners. A gate
load on each long-path fall node, beside a smaller MIM, brought the ratio within -4% to +8% (stage 1) and -14%
to +11% (stage 2) of tt (scripts/characterize.py, five corners).

Linearity at ff_cold with a low stage-2 gain
--------------------------------------------

To win stage-2 busy time, G2 was lowered to 2.8 with G1 at 5.4, and the sweep at ff_cold read 9.8% of full scale
against the 8% budget (10% limit). Stage 1's full-scale output then reaches 0.50 of T_off2 at ff_cold and both
log laws expand together. T_off2 and τ2 were raised by 6% and G1 lowered to 5.0, which gives 5.5% at ff_cold
(signoff sim sweep at ff_cold).

The first drawn stage 1 added 0.35 mW
-------------------------------------

The first layout gave every net its own met1 track in each zone of a row, stacked six rows per half and
crossed them on met2 lanes up to 36 µm long. Extracted, the toggling nets of stage 1 carried about 430 fF of
wiring, the latch nodes 29 fF each, and the sweep at tt read a gain of 25.6 and 2.73 mW (``signoff sim
signoff/tda.toml sweep --corner tt``, stage 1 extracted, a core-only extraction). The rows now share tracks
between nets whose spans do not meet, wide devices are folded, an N and a P finger on the same gate net share
one poly line and contact, and each half fits five rows. The latch MIMs were dropped, since the wiring of the
latch nodes is larger than the 1 µm MIM was. The gain is then 16.9 at tt with the whole stage extracted.

Matched pairs apart by up to 0.25 fF
------------------------------------

With the right pair of halves mirrored and the supply straps next to the first half, the extraction put
0.12 fF more on the first A half's clamp output than on its B neighbour, 0.18 fF on the short-path first
node, and 0.25 fF between the latch nodes qba and qbb (``signoff extract``, core only). The causes were the
neighbours: a mirrored half shows its other edge to its neighbour, the strap was no column, and the bus lines
ended inside the outer halves. Every half is now a translated copy of one column, a dummy half with its input
held at ground closes each end of the row, ground walls on met1 and met2 run along every column edge, each
pair of bus lines has a shield on both sides, and the lines cover whole columns. The internal pairs now agree
within 0.004 fF (make layout-report).

Recovery trials read before latch B decided
-------------------------------------------

With stage 1 extracted, the recovery bench stopped at its first trial at ss_hot: latch B's reset input was low
at the fixed instant 2.5 ns after the trial's input edge. Stage 2 holds its inputs until both of its latches
have decided, and the drawn stage 1 is slower, so the previous conversion's hold was released only 1.2 ns
after the trial edge and the trial's own inputs rose after the read. The trial now reads latch B 20 ps before
its inputs fall in the trial conversion, or at the end of the trial while it is still deciding near the
metastable input.

Power above its limit with stage 1 extracted
--------------------------------------------

The drawn stage 1 adds 0.28 mW of wiring power at tt: the sweep reads 2.66 mW against 2.5 mW, where the
schematic read 2.38 mW in halves and 2.40 mW before (``signoff sim signoff/tda.toml sweep --corner tt``).
Splitting the supplies in the same deck gives 1.03 mW for stage 1, 1.60 mW for stage 2 and 0.03 mW for the
sequencer. Stage 2's inputs hold 0.40 mW, its delay lines 0.62 mW, its latch reset and latches 0.44 mW and its
filters 0.13 mW. Three attempts were recorded, each a sweep at tt and ff_cold with stage 1 extracted:

.. list-table:: Power attempts (signoff sim signoff/tda.toml sweep, stage 1 extracted)
   :header-rows: 1

   * - Attempt
     - Change
     - Power at tt (mW)
     - Gain at tt
     - Linearity at ff_cold (%)
   * - none
     - the design as it stands
     - 2.66
     - 16.9
     - 8.5
   * - 1
     - compact stage-1 layout (above)
     - 2.73 to 2.66
     - 25.6 to 16.9
     - 8.5
   * - 2
     - stage-2 loads scaled: latch MIM 7.0 and 6.5 µm, fall MIM 4.4 µm, gate load 11 µm, resets 10 µm
     - 2.51 and 2.48
     - 18.7 and 17.0
     - 14.4 and 14.1
   * - 3a
     - stage-2 latch MIM 7.5 µm alone
     - 2.60
     - 15.7
     - 10.2
   * - 3b
     - stage-2 early resets and their driver at 11 µm
     - 2.56
     - 19.4
     - 11.2
   * - 3c
     - stage-2 clamp gate 4 µm, AND2 3 µm, filter buffer 2 µm
     - 2.56
     - 18.8
     - 11.0
   * - 3d
     - 3a and 3b together
     - 2.51
     - 16.1
     - 10.9

The linearity at ff_cold is the log laws' expansion at full scale: a cubic term in the fit of the sweep leaves
1.8% of full scale, and the previous input explains almost nothing more. Every stage-2 change that saves power
either shortens T_off2 or raises G2, and moves ff_cold past the 10% limit, which the design as it stood met
with 1.5 points to spare (the plan's budget there is 8%). No attempt met both rows, so the design keeps its
stage 2.

Stage 1's doubled widths (next section), which meet the offset rows, raise the power at tt to 3.40 mW
(``signoff run signoff/tda.toml``). They also lower G1 and leave ff_cold at 7.3%, 2.7 points inside its
limit; the stage-2 savings above cost 2.4 to 5.6 points there and save at most 0.18 mW, so none of them
brings the row back, and it stays in signoff/pending with 3.40 mW.

Stage-1 offset above its limit with stage 1 extracted
-----------------------------------------------------

Stage 1 alone, loaded by stage 2, gives an offset sigma of 1.48 ps over 30 samples at tt on its schematic in
halves, and 2.70 ps extracted, against 2 ps (``signoff sim signoff/tda_stage1.toml stage1_offset --corner tt``,
with and without ``--schematic``). The stage gain also spreads more between samples (sigma 0.15 against
0.058). The drawn wiring slows the nodes on which each device's mismatch acts, by 35% to 75% on the clamp
outputs, the first nodes of the paths, the short-path fall nodes, the filter nodes and the latch nodes, and a
threshold error turns into a time error in proportion to the node's capacitance. Two layouts were recorded,
each with 30 samples at tt:

.. list-table:: Stage-1 offset attempts (signoff sim signoff/tda_stage1.toml stage1_offset, 30 samples at tt)
   :header-rows: 1

   * - Attempt
     - Layout
     - G1
     - Offset sigma (ps)
   * - 1
     - lines ending at the matched halves, latch and output lines twisted at the middle
     - 5.6
     - 2.59
   * - 2
     - the committed layout, lines running on over the dummies
     - 4.9
     - 2.70

The same layout simulated from the merged netlist that the sign-off uses gave 2.85 ps (``signoff run
signoff/tda_stage1.toml``), a different set of draws over the merged devices, and the whole amplifier's
offset row 1.998 ps against its 2 ps.

Attempt 3 started from a sensitivity run on the merged extraction at tt (a scratch deck, not kept: the
stage1_offset deck with each MOSFET of the two IN_P halves and latch A moved by 10 mV in turn, times its
σ(Vth) from the kit's expression). It put the IN_P side at 1.57 ps and both sides at 2.22 ps, spread over
the whole path: latch A's feedback PMOS 0.75 ps, its feedback NMOS 0.47 and 0.29 ps per half, the filter
buffer NMOS 0.30 ps, the set NMOS 0.25 ps, and the path output PMOS, first inverters, set and reset NAND
inputs and clamp NAND inputs about 0.2 ps each. No few devices carry it, so every width of the half and
the long-path MIM area were doubled, which shrinks each device's σ(Vth) by √2 and the share of wiring on
each node. Edited into the merged extraction first (wiring as drawn), it gave 1.64 ps, then drawn and
extracted (the rows keep their x positions and grow in height), 1.08 ps:

.. list-table:: Stage-1 offset attempt 3 (30 samples at tt)
   :header-rows: 1

   * - Netlist
     - G1
     - Stage-1 offset sigma (ps)
     - Whole amplifier
   * - merged extraction, every width doubled in the netlist, wiring as drawn
     - 4.58
     - 1.64
     - gain 15.4, power 3.34 mW at tt; linearity 6.3% at ff_cold
   * - drawn with doubled widths, extracted (``signoff run`` of both configurations)
     - 4.84
     - 1.08
     - offset 1.47 ps, gain 16.2, power 3.40 mW at tt; linearity 7.3% at ff_cold

The drawn stage is 50.7 µm by 114.6 µm (from 93.6 µm), clean in DRC and matched in LVS, and the design
keeps it: both offset rows are met with margin, every other row that was met stays met, and the power
row, already unmet, moves from 2.66 to 3.40 mW (below).

CI above its 30 minutes with stage 1 doubled
--------------------------------------------

With stage 1 at twice its widths, a clean-clone CI run (``bash .ci/run`` with an empty HOME, 8 cores) took
2630 s against the 30 minutes that CI aims at, where the first drawn stage took 1598 s to 1746 s. The
whole-amplifier configuration alone, in a tree of its own, spent 1608 s in its rows and 203 s in its
fault, against 1544 s in all before. Between two CI runs, the last of the first drawn stage and the first
of the doubled one, each run took 47% to 82% longer (an offset sample 401 s against 273 s, the sweep at
tt 739 s against 468 s, the sequence 1398 s against 792 s, the wakeup at ss_cold 312 s against 171 s,
the recovery at ss_hot 542 s against 345 s; run folders' file times). Added up from the runs of the
configuration alone, the two configurations need about 16,000 core-seconds, about 33 minutes on 8 cores
before anything is built. The two offset benches with their 30 samples each are half of it.

A larger largest time step is not the fix: the offset deck at tt without mismatch with ``tran 5p 53n 0
20p`` ran in 53 s against 132 s but read a gain of 15.72 against 15.03, and with 50 ps 20.2, so the 5 ps
step stays (``signoff sim signoff/tda.toml offset --corner tt --samples 0``, scratch copies of the deck).
A later clean-clone run that had one more simulation beside it failed after 6,899 s, because .ci/run
started both configurations side by side, each on every core, so that 16 simulations shared 8 cores and
the sweep and the sequence at tt ran past signoff's 30 minutes for one run.

The fix is in the benches' own length and in the order of the runs (doc/sizing.rst, Simulation cost).
Every transient deck uses KLU, the decks start converting as soon as the sequencer allows and end 6.5 ns
after their last input edge, the offset decks convert three inputs, the sequence and the wake-up deck
fewer conversions, and the recovery bisection ten steps. .ci/run runs the configurations one after the
other, each on every core. The CI run of commit f190b82 in a clean clone took 900 s and 5,516 s of CPU
time on 8 cores, and every figure stayed within a tenth of its distance to its limit.

Block deck edges read to 0.1 ps
-------------------------------

The first block deck timed every edge with ``.meas tran NAME when v(NODE)=VDD/2 rise=K``. ngspice 45
prints such a result to six significant digits, so an edge at 40 ns was read to 0.1 ps, a tenth of the
smallest latch imbalance step of the fit. Each edge is now measured from its conversion's nominal start
(``trig at=START targ v(NODE) val=VDD/2 rise=K``), which prints the difference to seven digits, and
``benches/stages.py`` adds the start back. A ``find par('...')`` measure of the recovery failed in the
same deck, because ngspice evaluates par() through a hidden node that the deck's ``.save`` list left
out. The deck now computes each stage's spread in a B-source of its own whose node is saved.

Clamp outputs later than 1.2 ns after CLK in the stock flow
-----------------------------------------------------------

The design review holds CLAMP1_N and CLAMP2_N to 0.2 ns to 1.2 ns after CLK at every corner, and the flow's
SDC says so. With the stock flow's defaults the slow corner (ss_n40C_1v60, 5% derate, 50 ps of clock
uncertainty) missed it by 0.45 ns to 0.50 ns: the tree builder put two levels of clock buffers (0.42 ns)
before the flops, and buffer_ports a buf_6 (0.24 ns to 0.30 ns) after them. Without the port buffers the
miss was 0.24 ns, and a root buffer of clkbuf_16 changed nothing, because the tree builder always adds a
level of sink buffers. With the tree removed after CTS (flow/post_cts.tcl), so that CLK drives the six
flops as the PLL's own buffer would, the clamp flop still missed by 17 ps: synthesis had merged READY and
CLAMP1_N, which always hold the same value, into one flop that drove both ports (65 fF). Keeping every flop
apart (flow/synth_keep.tcl, as scripts/synth_seq.tcl does for the transistor netlist) met it. With the
PLL's drive modelled as a clkbuf_4 on CLK, CLAMP1_N switches 1.143 ns after CLK against 1.150 ns, and
every slack is positive (``signoff sim signoff/tda.toml flow``). SLEEP and READY only need to settle within
the cycle and are held to 3.0 ns.

Power: stage 2 built from a lower g_m
-------------------------------------

With the power breakdown in hand (stage 1 1.770 mW, stage 2 1.602 mW, sequencer 0.026 mW at tt, ``make
power``), the next lever was the one the earlier attempts left alone: stage 2's τ2 and T_off2 built from a
lower g_m instead of capacitance. The deciding feedback NMOS of both stage-2 latches and the delay NMOS of its
paths went from 0.6 µm to 1.2 µm of channel, the latch MIM and the long-path MIM and gate load were cut to
keep the gain, and in later steps the static gates of stage 2 were halved. Each step was run on a copy of
the project with stage 1 extracted (``signoff sim signoff/tda.toml sweep`` and ``power``, the offset rows
with their 30 samples), and none of it is in the design yet.

.. list-table:: Stage-2 g_m steps (signoff sim on copies, stage 1 extracted)
   :header-rows: 1

   * - Step
     - Change against the design
     - Power at tt: all, stage 2 (mW)
     - Gain tt / ff_cold / ss_hot
     - Linearity ff_cold (%)
     - Stage-2 margin ss_hot (ns)
   * - A
     - 1.2 µm channels, latch MIM 6.0 µm, long-path MIM 3.7 µm, gate load 7.15 µm, reset and latch
       PMOS halved
     - 3.141, 1.345
     - 20.7 / 22.4 / 18.6
     - 10.05
     - −3.23 (recovery 6.7%)
   * - B
     - A with the 16 µm resets kept, latch MIM 5.4 µm
     - 3.170
     - 17.2 / 18.6 / 16.4
     - 8.42
     - 0.22
   * - C
     - B with latch MIM 5.0 µm and long-path MIM 4.0 µm
     - 3.164, 1.368
     - 15.0 / 16.3 / 14.2
     - 7.21
     - 0.42
   * - D
     - C with stage 2's AND2s, clamp gates and path inverters halved, and the holds' set, output and
       keep gates halved
     - 2.973
     - 14.8 / 15.5 / 14.3
     - 5.76
     - 0.19
   * - E
     - D with the holds' output and keep gates kept
     - 2.994, 1.208
     - 14.8 / 15.5 / 14.3
     - 6.41
     - 0.37

Step C keeps every row of the sweep at five corners (gain 13.9 at ss_cold and 14.6 at ff_hot, linearity at
most 7.21%, systematic offset at most 0.75 ps at ss_hot) and saves 0.23 mW. Step A lost the stage-2
recovery at ss_hot with halved resets, and step D the R28 margin of 0.25 ns with slower holds. Step E meets
every sweep row at five corners, the recovery at ss_hot (0 errors), the wake-up at ss_cold (17.97 ns) and
the offset row at tt (1.528 ps against 1.487 ps), but raises the offset at ss_cold from 2.641 ps to
2.792 ps (30 samples each), which the power work must not do. Step C alone gives 1.486 ps at tt and
2.687 ps at ss_cold, so even the g_m lever raises the ss_cold figure, by 0.046 ps. Which devices add it
was not run (the sensitivity study was not repeated at ss_cold). Step E still leaves 2.99 mW against
2.5 mW, with stage 1 at 1.76 mW of it, so the row also needs stage 1's share (its wiring, its latch MIMs
and more overdrive at cold on its deciding devices), and it stays in signoff/pending.

The stage-1 latch MIMs were tried the same way, before drawing them: two 1 µm by 1 µm cap_mim_m3_1 on
each of the four latch nodes, added to the schematic and to the extracted netlist of a copy (not drawn, so
without their wiring). At tt the gain rose from 16.25 to 16.93 and the power from 3.398 to 3.408 mW, the
linearity at ff_cold rose from 7.30% to 7.67%, above the 7.3% that the power work must keep, and the
stage-2 margin at ss_hot fell to 0.26 ns against its 0.25 ns (``signoff sim signoff/tda.toml sweep`` at
tt, ff_cold and ss_hot). The MIMs therefore come with a lower τ1 or a longer T_off1 elsewhere in stage 1.

Stage-1 latch MIMs drawn
------------------------

Each latch node of stage 1 now carries a 1 µm cap_mim_m3_1 in each of its two halves, drawn at the top of
the latch row with its top plate joined to the node's lane over the N devices. As first drawn, with the
long path's MIM at 2.7 µm, the gain at tt rose from 16.25 to 17.90 and the linearity at ff_cold from
7.30% to 8.02% (``signoff sim signoff/tda.toml sweep`` at tt and ff_cold, extracted), twice the rise that
the MIMs alone gave on a copy (16.93 and 7.67%, above). The layout report put the cause in the wiring: the
MIM and its met4 riser add about 4.4 fF of extracted capacitance to each latch node on top of the MIM
itself (qa 34.04 fF against 29.66 fF), and the coupling of qa to qba rose from 5.86 fF to 7.04 fF, which
acts twice on a regenerating pair. Two other placements were drawn and extracted, the MIMs centred over
their own lanes with QB's 2.5 µm lower (qa to qba 7.38 fF) and both MIMs beside the cross-coupled pair
(6.93 fF, and a via2 within 0.1 µm of a plate), and neither took the coupling back, so the first placement
stays. The long path's MIM grew from 2.7 µm to 3.1 µm in each half instead, which lengthens T_off1 by
about as much as the MIMs lengthen τ1. G1 is 4.84 at tt as before (``signoff sim signoff/tda_stage1.toml
stage1_offset``), the gain at tt is 16.17, and the linearity at ff_cold fell to 6.33%, because ±20 ps is
now a smaller share of T_off1.

First conversion after the clamp release read low at ss_cold
-------------------------------------------------------------

The wake-up bench at ss_cold counted its first good conversion one period late (17.96 ns): the first
conversion after the clamp release read 236 ps against 320 ps settled. The header was the first suspect,
because the gate bench had sized it for estimated stage currents of 0.45 mA and 0.7 mA, where the power
bench measures 0.98 mA and 0.89 mA at tt. The VDDV measures that the wake-up deck now prints cleared it.
At the first input edge after the release, VDDV of both stages was within 1.8 mV of its value ten
conversions later at ss_cold and ss_hot, and only stage 1 read low (91.5 ps against 122 ps). Its clamp net
took 1.73 ns from CLAMP1_N to 90% of VDD and stood at 0.88 V when the input edge came, so the clamp NAND2
gates pulled their outputs down through a half-open NMOS. The clamp driver in tda_gate had been sized in
the gate bench against four standard-cell NAND2 inputs and 7 fF, while the drawn stage 1 loads it with six
6/6 µm clamp NAND2 inputs and 36 fF of wiring. Its output stage went from 2/1 µm to 10/4 µm, which brings
the net to 90% in 0.54 ns and 0.49 ns before the input edge at ss_cold. The first conversion after the
release is now good at every corner (``signoff sim signoff/tda.toml wakeup``, stage 1 extracted), and the
gate bench loads each driver with its own stage's clamp inputs.

The stronger driver also holds the clamp net during conversions. With the first cut's driver it moved by
about ±0.12 V at each input edge at ss_cold, through the clamp NAND2 gates and the net's coupling to IN_P
and IN_N. Holding it raised the gain and the ff_cold linearity a little (``signoff sim signoff/tda.toml
sweep``, stage 1 extracted, the first cut's driver run on a checkout of the previous commit):

.. list-table:: Sweep with the first cut's and the new clamp driver
   :header-rows: 1

   * - Corner
     - Gain, first cut / new
     - Linearity, first cut / new (%)
     - Stage-2 margin, first cut / new (ns)
   * - ss_cold
     - 15.85 / 15.97
     - 3.27 / 3.33
     - 0.381 / 0.382
   * - ss_hot
     - 16.73 / 16.89
     - 1.46 / 1.43
     - 0.275 / 0.272
   * - ff_cold
     - 16.55 / 16.57
     - 7.299 / 7.325
     - 0.815 / 0.815

With the first drawn stage 1 the ff_cold linearity was then 0.025 points above the 7.3% that the design
review holds it to. The latch MIMs and the longer T_off1 (above) took it to well below that, and the
figure of the design as it stands is in the README.

Header droop read low by the gate bench
---------------------------------------

With the stage loads taken from the power bench (0.98 mA and 0.89 mA at tt, and the largest mean over
0.5 ns of each stage's current as its pulse), the gate bench gives at most 18.1 mV of droop, within the
plan's 20 mV. The whole circuit reads 24 mV to 37 mV in every settled decision and 50 mV in stage 1's
first decision at ss_hot, where the header gate is still falling (wake-up bench, stage 1 extracted). The
stages draw their charge in peaks of about 0.1 ns, which the bench's 0.5 ns pulses spread out. The droop
is common to both latches of a stage and moves the first stage-1 output against the settled one by at
most 1.5%, so the header sizes were kept, and the wake-up deck now prints the droop of each corner.

Offset at ss_cold: lvt set NMOS in the stage-2 latches
-------------------------------------------------------

The sensitivity study at ss_cold (doc/sensitivity_ss_cold.rst, schematic) ranks the stage-2 latch set NMOS
(nfet_01v8, 4/0.3 µm, 0.48 ps each) behind the lvt feedback NMOS. The set and reset NMOS of both stage-2
latches were made nfet_01v8_lvt at the same 4/0.3 µm on a copy, for more overdrive at cold. Thirty samples
at ss_cold gave 2.980 ps against 2.641 ps before (``signoff sim signoff/tda.toml offset --corner ss_cold
--samples 30``, stage 1 extracted), so it was not taken. The lvt device's σ(Vth) at that size is 4.98 mV
against 3.96 mV, and the study shows that the set NMOS acts through its current in the stack during
regeneration, so the extra overdrive did not lower its sensitivity by as much. Its tt figure, sweep and
power were not run.

Power within 2.5 mW
-------------------

With the latch MIMs drawn in stage 1 (3.435 mW at tt, offset sigma 1.245 ps at tt and 2.140 ps at
ss_cold), three levers were tried on copies, each with ``signoff sim`` of the power bench at tt, the sweep
and the offset bench's 30 samples at tt and ss_cold (stage 1 extracted):

.. list-table:: Power attempts on the drawn stage 1 with its latch MIMs
   :header-rows: 1

   * - Lever
     - All / stage 1 / stage 2 at tt (mW)
     - Offset sigma tt / ss_cold (ps)
     - Kept
   * - stage 2 from a lower g_m with its static gates halved (step E above)
     - 3.031 / 1.798 / 1.207
     - 1.125 / 2.079
     - yes
   * - and stage 1's set and reset AND2s halved (4 µm to 2 µm in each half, drawn)
     - 2.850 / 1.618 / 1.207
     - 1.725 / 2.741
     - no
   * - and stage 2's resets sized for the recovery budget (16 µm to 10 µm, the hold's RST gate 6/16 µm
       to 4/10 µm)
     - 2.941 / 1.798 / 1.118
     - 1.098 / 2.031
     - yes

On this stage 1 the lower g_m of stage 2 lowers both offsets, where on the stage without latch MIMs it
raised the ss_cold figure (above). Stage 1's AND2s carry the largest share of its delay-path offset, and
halving them raised the ss_cold figure above its 2.641 ps before any change, so they were not kept. The
smaller resets keep the recovery at ss_hot (0 errors, ``signoff sim signoff/tda.toml recovery``) and the
stage-2 margin at ss_hot (0.369 ns). The best figure is 2.941 mW, 0.44 mW over the limit, with stage 1 at
1.80 mW against its 1.45 mW budget. Stage 1's static gates cannot shrink without raising its offset, so
the row stays in signoff/pending. Fewer gates on each timing path is the remaining lever, which is a change
of architecture and needs its own review before it is built.

Offset at the slow corners
--------------------------

The specification's offset row names no corner, so it holds at each of the five. The row of the
sign-off ran its 30 samples at tt only, and those seeds gave a low draw there (1.09 ps; seeds 31 to 60
of the same deck give 1.76 ps). With 60 samples of the offset bench (seeds 1 to 60, ``signoff sim
signoff/tda.toml offset --samples 60``, stage 1 extracted) the stage of commit 25e0793 read 1.46 ps at
tt, 2.37 ps at ss_cold and 2.59 ps at ss_hot, against 2 ps. At 1.62 V the slower edges turn the same
threshold mismatch into more time, and T_off1 is longest at ss_hot, while the offset of a current
mismatch scales with T_off1 (shared/architecture.md).
The row offset_slow now holds 10 samples at each slow corner to 2 ps in CI, and ``make offset-corners``
runs 60 samples at every corner.

Each attempt was a copy with ``signoff sim`` sweeps at tt, ss_cold, ss_hot and ff_cold and a scratch
sensitivity run (not kept: the deck and measure of scripts/sensitivity.py on the 71 devices that carried
the most at ss_cold, the two halves xa1 and xb1 standing for all four, schematic). The others add about
0.3 ps in quadrature.

.. list-table:: Offset attempts at the slow corners (sensitivity runs of the 71 devices, schematic)
   :header-rows: 1

   * - Attempt
     - ss_cold / ss_hot (ps)
     - Gain tt / ff_cold / ss_hot, linearity ff_cold
     - Kept
   * - 1: wider gates on every edge and longer deciding channels: stage-1 clamp NAND2 8/8 µm, early tap
       2/4 µm, path inverters 4/8 µm, set NMOS 6/0.45 µm, deciding NMOS 4/1.2 µm, latch PMOS 4/0.3 µm,
       filter PMOS 4.8/1.0 µm; stage 2 deciding and delay NMOS 2.8/1.7 µm with a 2 µm latch MIM,
       path inverters 2/4 µm, filter PMOS 4.8/1.0 µm
     - 1.88 / 1.97
     - 13.4 / 14.6 / 12.1, 3.3%; 14.3 at tt and 3.63 mW with stage 1 extracted
     - yes
   * - 2: and the stage-1 latch PMOS 8/0.3 µm, the filter PMOS of both stages 6.8/1.0 µm, stage 2's
       path inverters 4/8 µm
     - 1.86 / not measured
     - 10.1 at ss_cold against 11.6 (sensitivity deck); 8.5% linearity at ss_hot (sweep)
     - no
   * - 3: attempt 1 with T_off1 shorter (long-path MIM 4.4 to 3.8 µm) and stage 2's delay MIM 6.2 µm
     - 1.66 / 1.86
     - 14.3 / 15.6 / 12.9, 4.0%
     - yes
   * - 4: T_off1 flattened over the corners: an nfet_01v8 8/0.6 µm gate and a 2 µm MIM on each long
       fall node in place of the lvt 6.5/0.6 µm gate and the 3.8 µm MIM, the stage-1 latch PMOS
       8/0.3 µm, stage 2's delay MIM 7.0 µm
     - not run / 1.65
     - 15.1 / 15.3 / 13.4, 4.2%
     - yes

In attempt 2 the wider filter PMOS loaded the stage-2 latch nodes, which doubled the share of the
stage-2 latch PMOS, and G1 fell, so stage 2's part rose from 1.14 to 1.26 ps. In attempt 4 a gate takes
over from the MIM on the fall node. The MIM follows the corners' capacitors, 11% high at ss and 11% low
at ff, and a gate the oxide, which is thinner at ff, so T_off1 lengthens at ff_cold, where linearity
binds, and shortens at ss_hot, where the offset binds: the ss_hot gain is 0.88 of the ff_cold gain
against 0.83 before (sweeps, schematic).

Drawn and extracted with a 9/0.6 µm gate, a first cut of attempt 4 failed its ss_hot sweep (next note).
With the latch resets at 6 µm and stage 2's delay MIM at 7.6 µm, which brings the total gain at tt from
18.9 back to 17.0, attempt 4 is the design. The offset bench with stage 1 extracted gives:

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

The power at tt rises from 2.94 mW to 3.72 mW (stage 1 1.80 to 2.33 mW, stage 2 1.12 to 1.36 mW,
``make power``, stage 1 extracted); the power row was already unmet and stays in signoff/pending.

Latch nodes not recharged at ss_hot after the offset sizes
----------------------------------------------------------

The offset sizes of stage 1 (above) load each latch node with larger gates and drains. Drawn and extracted,
the sweep at ss_hot read 14.6% linearity (``signoff sim signoff/tda.toml sweep --corner ss_hot``), where
the schematic read 4.5%: stage 1's gain ranged from 3.7 to 10.5 by conversion, high after an input of the
other sign. The sweep's falling input edges are up to 0.3 ns apart, so the later latch starts its reset
up to 0.3 ns late, and with the 3 µm reset PMOS latch B's losing Q node was still 1.53 V, 90 mV low, at
the next input edge. The reset PMOS of both latch nodes were raised to 6 µm (two fingers of 3 µm in the
drawn row), and the same sweep reads 1.36%.

Recovery bench: latch B decided in the judged run at ff_cold
------------------------------------------------------------

With the offset sizes, the recovery bench at ff_cold failed its own check: the input that its ten-step
bisection found for a metastable latch B (37.759 ps, within 4.9 fs of the flip) left latch B 0.58 V apart
at the next input edge in the judged run, against the 0.25 VDD at which the bench counts a latch as
decided (``signoff run signoff/tda.toml``). Starting the judged run with the trials' own warm-up, so that
the event saw the same history as the trials, left it 0.60 V apart, so the history was not the cause:
4.9 fs off the flip is too far for the stage-2 latch at ff_cold. The bisection takes twelve steps again
(1.2 fs), two more trial runs at each corner.

CI above its core-second budget with the offset sizes
-----------------------------------------------------

The clean-clone CI run of commit 3643cf4 passed in 1,561 s of wall time on 8 cores and used 11,108 s of
CPU time, against the architecture's 10,000 core-seconds (8,436 s in the CI run before). The row
offset_slow adds 20 offset samples (about 65 s each), the recovery bisection two trials at each corner,
and the larger stage-1 devices slow every deck. A two-core machine needs about 93 minutes of its two
hours. Not mended yet: fewer samples in offset_slow would weaken the only CI check of the slow corners.
