* Stage-1 half circuit

.include tda_logic.sp
.include tda_delay.sp
.include tda_latch.sp
.include tda_xor.sp

* One input's half of stage 1. Stage 1 places four of them in common
* centroid (A B B A across the row), so every matched device of the two inputs has its
* halves on both sides of the centre. The halves of one input share the input, the
* latch nodes and the output, and nothing else, so no wire joins their inner nodes.
* LONG_OTHER is the other input's long path of the same side of the row.
* Every width and the long-path MIM are twice those of the first drawn stage: the drawn
* wiring (about 26 fF on each latch node, 9 fF on each clamp output) slowed the nodes on
* which mismatch acts, and doubling the devices took stage 1's offset sigma from 2.85 to
* 1.08 ps extracted, for about 0.7 mW (doc/failures.rst).
.subckt tda_half IN CLAMP LONG_OTHER LONG Q QB OUT VDD VSS

* clamp gate and early tap
xclamp IN CLAMP c VDD VSS tda_nand2 wn=6 wp=6
xearly c early VDD VSS tda_inv wn=1 wp=2

* short and long paths; keepers at twice the smallest width, 0.84 um in each half
xshort c IN fall_s short VDD VSS tda_path wn=4 l=0.6 wr=1 wi=2 wo=2 wk=0.84
xlong c IN fall_l long VDD VSS tda_path wn=4 l=0.6 wr=2 wi=2 wo=2 wk=0.84
* long-path MIM, two 3.1 um halves: 2.7 um held T_off1 before the latch MIMs, which raised
* the gain at tt from 16.2 to 17.9 and the ff_cold linearity to 8.0%; 3.1 um gives 16.2 and 6.3%
xmim fall_l VSS sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xload VSS fall_l VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6.5 l=0.6 ad=1.885 as=1.885 pd=13.58 ps=13.58

* latch inputs: the long path of the other input is gated by this input's early tap
xset short early set VDD VSS tda_and2 wa=4
xreset LONG_OTHER early reset VDD VSS tda_and2 wa=4

* latch half with a 1 um MIM on each node, drawn over the latch row; with the other half
* each node carries two, about 5.5 fF beside about 30 fF of drawn wiring
xlatch set reset Q QB VDD VSS tda_latch_core wn=4 wf=2 wp=2 ws=3
xmq Q VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xmqb QB VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* metastability filter half
xfilter Q QB OUT done VDD VSS tda_xor wpf=3.4 wnf=1 wb=3
.ends tda_half
