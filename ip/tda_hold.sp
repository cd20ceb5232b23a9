* Stage-2 input hold

.include tda_logic.sp

* Keep gate of one hold: KEEP_N = !(H & (DONE_A | DONE_B | PULSE) & BLOCK_N & CLAMP_N).
* The release through the three series PMOS is one gate from the filter nodes to the latch.
.subckt tda_hold_keep H DONE_A DONE_B PULSE BLOCK_N CLAMP_N KEEP_N VDD VSS wn=2 wp=6
xph KEEP_N H VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpa1 r1 DONE_A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpa2 r2 DONE_B r1 VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpa3 KEEP_N PULSE r2 VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb KEEP_N BLOCK_N VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc KEEP_N CLAMP_N VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnh KEEP_N H s1 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xna s1 DONE_A s2 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb s1 DONE_B s2 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnp s1 PULSE s2 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnbl s2 BLOCK_N s3 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnc s3 CLAMP_N VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends tda_hold_keep

* One hold: a set-dominant NAND latch, two gates from X to H. RST is a stronger copy
* of H that drives stage 2's early resets, so H itself stays lightly loaded.
.subckt tda_hold_channel X ENABLE DONE_A DONE_B PULSE BLOCK_N CLAMP_N H RST VDD VSS
xset X ENABLE set_n VDD VSS tda_nand2 wn=3 wp=1
* H's rising edge starts stage 2's conversion into its clamp gates, so this NAND2 is twice the
* first cut's 2/4 um
xout set_n keep_n H VDD VSS tda_nand2 wn=4 wp=8
* RST drives the 10 um resets of both latches and of a long fall node
xrst set_n keep_n RST VDD VSS tda_nand2 wn=4 wp=10
xkeep H DONE_A DONE_B PULSE BLOCK_N CLAMP_N keep_n VDD VSS tda_hold_keep
.ends tda_hold_channel

.subckt tda_hold X_P X_N DONE_P DONE_N CLAMP_N H_P H_N RST_P RST_N VDD VSS
* stage-1 pulse and stage-2 activity
xquiet X_P X_N quiet VDD VSS tda_nor2 wn=0.5 wp=2
xpulse quiet pulse VDD VSS tda_inv wn=1 wp=2
xidle H_P H_N busy_n VDD VSS tda_nor2 wn=0.5 wp=2
xbusy busy_n busy VDD VSS tda_inv wn=0.5 wp=1

* stale: held past the end of its stage-1 pulse and still waiting for done
xstale_t pulse stale_n stale_t VDD VSS tda_nand2
xstale busy stale_t stale_n VDD VSS tda_nand2

* block: a stage-1 pulse arrived while stale; it clears both holds and keeps
* them clear until that pulse has ended, so stage 2 skips this period
xblock_u stale_n block_n block_u VDD VSS tda_nand2
xblock pulse block_u block_n VDD VSS tda_nand2

* set enable
xenable_n stale_n block_n CLAMP_N enable_n VDD VSS tda_nand3
xenable enable_n enable VDD VSS tda_inv wn=1 wp=2

* holds; DONE_P and DONE_N are the inverted filter nodes, low once decided
xholdp X_P enable DONE_P DONE_N pulse block_n CLAMP_N H_P RST_P VDD VSS tda_hold_channel
xholdn X_N enable DONE_P DONE_N pulse block_n CLAMP_N H_N RST_N VDD VSS tda_hold_channel
.ends tda_hold
