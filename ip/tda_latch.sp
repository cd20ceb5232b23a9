* NAND SR latch with MIM loads

.subckt tda_latch S R Q QB VDD VSS wn=2 wf=0.5 wp=1 ws=3 mim=3
* set side: S low holds Q high
xsp Q S VDD VDD sky130_fd_pr__pfet_01v8 w={ws} l=0.15 ad={0.29*ws} as={0.29*ws} pd={2*(ws+0.29)} ps={2*(ws+0.29)}
xfp Q QB VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xsn Q S qs VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xfn qs QB VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wf} l=0.15 ad={0.29*wf} as={0.29*wf} pd={2*(wf+0.29)} ps={2*(wf+0.29)}
xcq Q VSS sky130_fd_pr__cap_mim_m3_1 w={mim} l={mim}

* reset side, mirror of the set side
xrp QB R VDD VDD sky130_fd_pr__pfet_01v8 w={ws} l=0.15 ad={0.29*ws} as={0.29*ws} pd={2*(ws+0.29)} ps={2*(ws+0.29)}
xgp QB Q VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xrn QB R qr VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xgn qr Q VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wf} l=0.15 ad={0.29*wf} as={0.29*wf} pd={2*(wf+0.29)} ps={2*(wf+0.29)}
xcqb QB VSS sky130_fd_pr__cap_mim_m3_1 w={mim} l={mim}
.ends tda_latch
