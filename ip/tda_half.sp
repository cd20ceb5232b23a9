* Stage-1 half circuit

.include tda_logic.sp
.include tda_delay.sp
.include tda_latch.sp
.include tda_xor.sp

* One input's half of stage 1 at half width. Stage 1 places four of them in common
* centroid (A B B A across the row), so every matched device of the two inputs has its
* halves on both sides of the centre. The halves of one input share the input, the
* latch nodes and the output, and nothing else, so no wire joins their inner nodes.
* LONG_OTHER is the other input's long path of the same side of the row.
.subckt tda_half IN CLAMP LONG_OTHER LONG Q QB OUT VDD VSS

* clamp gate and early tap
xclamp IN CLAMP c VDD VSS tda_nand2 wn=3 wp=3
xearly c early VDD VSS tda_inv wn=0.5 wp=1

* short and long paths; the 0.42 um keeper is the smallest, so stage 1 carries 0.84 um per path
xshort c IN fall_s short VDD VSS tda_path wn=2 l=0.6 wr=0.5 wi=1 wo=1
xlong c IN fall_l long VDD VSS tda_path wn=2 l=0.6 wr=1 wi=1 wo=1
* two halves of 1.91 um hold the area of one 2.7 um MIM
xmim fall_l VSS sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xload VSS fall_l VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.25 l=0.6 ad=0.9425 as=0.9425 pd=7.08 ps=7.08

* latch inputs: the long path of the other input is gated by this input's early tap
xset short early set VDD VSS tda_and2 wa=2
xreset LONG_OTHER early reset VDD VSS tda_and2 wa=2

* latch half; the drawn latch nodes carry about 26 fF of wiring each, more than the 1 um
* MIM that the schematic once held, so the latch has no MIM of its own
xlatch set reset Q QB VDD VSS tda_latch_core wn=2 wf=1 wp=1 ws=1.5

* metastability filter half
xfilter Q QB OUT done VDD VSS tda_xor wpf=1.7 wnf=0.5 wb=1.5
.ends tda_half
