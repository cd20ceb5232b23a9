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
* The offset row holds at every corner, and the slow corners set the sizes: at 1.62 V the
* slower edges turn the same threshold mismatch into more time. The offset of a current
* mismatch scales with T_off1, so T_off1 is kept short and flat over the corners (the fall
* node's gate load), and the devices that set each edge are wide (doc/failures.rst, Offset at
* the slow corners).
.subckt tda_half IN CLAMP LONG_OTHER LONG Q QB OUT VDD VSS

* clamp gate and early tap: 8 um, so the common edge of both paths is fast; the early tap
* 2/4 um, because a late tap leaves the set edge to the AND2's early input
xclamp IN CLAMP c VDD VSS tda_nand2 wn=8 wp=8
xearly c early VDD VSS tda_inv wn=2 wp=4

* short and long paths; keepers at twice the smallest width, 0.84 um in each half. The path
* inverters are 4/8 um: their PMOS set the rising edges into the AND2s, and at 4/8 um each one
* still carries about 0.16 ps of offset sigma at ss_cold (sensitivity run, schematic). The short
* path's reset PMOS is the keeper's 0.84 um, so that both share one diffusion in the drawn row.
xshort c IN fall_s short VDD VSS tda_path wn=4 l=0.6 wr=0.84 wi=4 wo=4 wk=0.84
xlong c IN fall_l long VDD VSS tda_path wn=4 l=0.6 wr=2 wi=4 wo=4 wk=0.84
* Long-path load, two halves of each: a 2 um MIM and an nfet_01v8 gate of 8/0.6 um. The MIM
* follows the corners' capacitors, 11% high at ss and 11% low at ff, and a gate the oxide, thinner
* at ff, so with most of the node on a gate T_off1 is longer at ff_cold, where linearity binds,
* and shorter at ss_hot, where offset binds, than with most of it on a MIM. With a
* 3.8 um MIM and a 6.5/0.6 um lvt gate the gain fell from 15.6 at ff_cold to 12.9 at ss_hot;
* with these it is 16.3 and 15.1 (sweeps, schematic, stage 2's delay MIM at 7.0 um).
xmim fall_l VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xload VSS fall_l VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.6 ad=2.32 as=2.32 pd=16.58 ps=16.58

* latch inputs: the long path of the other input is gated by this input's early tap
xset short early set VDD VSS tda_and2 wa=4
xreset LONG_OTHER early reset VDD VSS tda_and2 wa=4

* latch half with a 1 um MIM on each node, drawn over the latch row; with the other half
* each node carries two, beside the drawn wiring and the device gates.
* wf, lfb 4/1.2 um: the deciding lvt NMOS with 4 times the area of 2/0.6 um (2.5 mV sigma(Vth) against 5.0 mV).
* wn, lset 6/0.45 um: set NMOS, 2.4 mV. wp 8/0.3 um: the feedback PMOS recharges the winning
* node after its dip, and the filter follows that node, so its current sets the output edge;
* at 4/0.3 um each one carried 0.41 ps of offset sigma at ss_hot (sensitivity run, schematic).
* ws 6 um: the larger nodes need it to recharge between conversions. At 3 um a losing Q node
* was still 90 mV low at the next input edge at ss_hot, and the extracted sweep read 14.6%
* linearity from that memory of the previous sign; 6 um gives 1.4% (doc/failures.rst).
xlatch set reset Q QB VDD VSS tda_latch_core wn=6 lset=0.45 wf=4 lfb=1.2 wp=8 ws=6
xmq Q VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xmqb QB VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* metastability filter half: 4.8/1.0 um lvt filter PMOS, 5.0 mV sigma(Vth) against 7.1 mV
* at 3.4/0.7 um; wider, they load the latch nodes and move the offset to the latch PMOS
xfilter Q QB OUT done VDD VSS tda_xor wpf=4.8 lpf=1.0 wnf=1 wb=3
.ends tda_half
