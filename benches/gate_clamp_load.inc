* Clamp loads of the two tda_gate instances

* One clamp gate input, A low as when asleep or idle, B on the clamp net
.subckt gate_clamp_nand clampd vddv wn=6 wp=6
xpa out 0 vddv vddv sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb out clampd vddv vddv sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xna out 0 mid 0 sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb mid clampd 0 0 sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends gate_clamp_nand

* Stage 1: the clamp NAND2 of each of its six drawn halves and the clamp net's extracted
* capacitance (36 fF, build/extracted/tda_stage1_merged.spice)
.subckt gate_clamp_load1 clampd vddv
xnand1 clampd vddv gate_clamp_nand
xnand2 clampd vddv gate_clamp_nand
xnand3 clampd vddv gate_clamp_nand
xnand4 clampd vddv gate_clamp_nand
xnand5 clampd vddv gate_clamp_nand
xnand6 clampd vddv gate_clamp_nand
cwire clampd 0 36f
.ends gate_clamp_load1

* Stage 2: the two clamp NAND2 of its delay lines, the clamp inputs of its holds (the set
* enable NAND3 and two keep gates) and its 9 fF wire estimate
.subckt gate_clamp_load2 clampd vddv
xnandp clampd vddv gate_clamp_nand
xnandn clampd vddv gate_clamp_nand
xenable clampd vddv gate_clamp_nand wn=1.5 wp=1
xkeepp clampd vddv gate_clamp_nand wn=2 wp=1
xkeepn clampd vddv gate_clamp_nand wn=2 wp=1
cwire clampd 0 9f
.ends gate_clamp_load2
