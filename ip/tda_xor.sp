* PMOS metastability filter and output buffer

.subckt tda_xor A B OUT DONE_N VDD VSS wpf=3.4 lpf=0.7 wnf=1 lnf=0.3 wb=3 lb=0.3
* filter pair: each input drives one source and the other gate
* lvt lowers the filter threshold, so a latch is seen as decided sooner; 3.4/0.7 um
* halves the first cut's sigma(Vth) and pulls x up faster, which the buffer's timing needs
xpa x B A VDD sky130_fd_pr__pfet_01v8_lvt w={wpf} l={lpf} ad={0.29*wpf} as={0.29*wpf} pd={2*(wpf+0.29)} ps={2*(wpf+0.29)}
xpb x A B VDD sky130_fd_pr__pfet_01v8_lvt w={wpf} l={lpf} ad={0.29*wpf} as={0.29*wpf} pd={2*(wpf+0.29)} ps={2*(wpf+0.29)}

* pull-down stacks in both orders, so A and B see equal loads
* 1/0.3 um: they only hold x low while both latch nodes are high, but at 0.42/0.15 um their
* 55 mV sigma(Vth) gave 0.5 ps of offset each in stage 2 (sensitivity run)
xna1 x A na VSS sky130_fd_pr__nfet_01v8 w={wnf} l={lnf} ad={0.29*wnf} as={0.29*wnf} pd={2*(wnf+0.29)} ps={2*(wnf+0.29)}
xna2 na B VSS VSS sky130_fd_pr__nfet_01v8 w={wnf} l={lnf} ad={0.29*wnf} as={0.29*wnf} pd={2*(wnf+0.29)} ps={2*(wnf+0.29)}
xnb1 x B nb VSS sky130_fd_pr__nfet_01v8 w={wnf} l={lnf} ad={0.29*wnf} as={0.29*wnf} pd={2*(wnf+0.29)} ps={2*(wnf+0.29)}
xnb2 nb A VSS VSS sky130_fd_pr__nfet_01v8 w={wnf} l={lnf} ad={0.29*wnf} as={0.29*wnf} pd={2*(wnf+0.29)} ps={2*(wnf+0.29)}

* output buffer: fan-out of about 4 into a stage-2 hold or a buf_4 input with 20 fF;
* DONE_N, the inverted filter node, tells stage 2's holds that the latch has decided.
* The first inverter switches on the slow edge of x, so its threshold matters: 0.3 um length
xn1 DONE_N x VSS VSS sky130_fd_pr__nfet_01v8 w={wb} l={lb} ad={0.29*wb} as={0.29*wb} pd={2*(wb+0.29)} ps={2*(wb+0.29)}
xp1 DONE_N x VDD VDD sky130_fd_pr__pfet_01v8 w={2*wb} l={lb} ad={0.58*wb} as={0.58*wb} pd={2*(2*wb+0.29)} ps={2*(2*wb+0.29)}
xn2 OUT DONE_N VSS VSS sky130_fd_pr__nfet_01v8 w={2*wb} l=0.15 ad={0.58*wb} as={0.58*wb} pd={2*(2*wb+0.29)} ps={2*(2*wb+0.29)}
xp2 OUT DONE_N VDD VDD sky130_fd_pr__pfet_01v8 w={4*wb} l=0.15 ad={1.16*wb} as={1.16*wb} pd={2*(4*wb+0.29)} ps={2*(4*wb+0.29)}
.ends tda_xor
