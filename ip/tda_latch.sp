* NAND SR latch with MIM loads

* Sizes below come from a block scan of wf, wp and wn at three corners (not kept) and from
* scripts/characterize.py; stage 2 passes its own mim and ws.
.subckt tda_latch S R Q QB VDD VSS wn=4 lset=0.3 wf=2 lfb=0.6 wp=2 lp=0.3 ws=3 mim=3
* set side: S low holds Q high
* ws: reset PMOS, recharges the MIM while S is low (recovery 0.82 ns before the next edge at ss_cold, stage 1)
xsp Q S VDD VDD sky130_fd_pr__pfet_01v8 w={ws} l=0.15 ad={0.29*ws} as={0.29*ws} pd={2*(ws+0.29)} ps={2*(ws+0.29)}
* wp: feedback PMOS; 0.5 um let 2 tau / T_off fall 26% at ss_cold in the scan, 1 um keeps it within 8%
xfp Q QB VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={lp} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
* wn: set NMOS, 2 um for 11 mV sigma(Vth) (gmid_tt.csv) and a full-drive start of the discharge
xsn Q S qs VSS sky130_fd_pr__nfet_01v8 w={wn} l={lset} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
* wf: weak lvt feedback NMOS; its regeneration slows at ss_cold as the lvt delay NMOS does
* (0.5 um: -8% at ss_cold, +4% at ff_hot; 1 um gave -29% at ss_cold in the scan)
xfn qs QB VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wf} l={lfb} ad={0.29*wf} as={0.29*wf} pd={2*(wf+0.29)} ps={2*(wf+0.29)}
* mim: sets tau (3 um: 173 ps at tt in stage 1; 7.9 um: 664 ps in stage 2)
xcq Q VSS sky130_fd_pr__cap_mim_m3_1 w={mim} l={mim}

* reset side, mirror of the set side
xrp QB R VDD VDD sky130_fd_pr__pfet_01v8 w={ws} l=0.15 ad={0.29*ws} as={0.29*ws} pd={2*(ws+0.29)} ps={2*(ws+0.29)}
xgp QB Q VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={lp} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xrn QB R qr VSS sky130_fd_pr__nfet_01v8 w={wn} l={lset} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xgn qr Q VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wf} l={lfb} ad={0.29*wf} as={0.29*wf} pd={2*(wf+0.29)} ps={2*(wf+0.29)}
xcqb QB VSS sky130_fd_pr__cap_mim_m3_1 w={mim} l={mim}
.ends tda_latch

* Early reset of a stage-2 latch, from the hold's reset outputs. It starts the
* recharge of the MIM loads three gates before S and R fall.
.subckt tda_latch_reset Q QB RST_Q RST_QB VDD w=12
xq Q RST_Q VDD VDD sky130_fd_pr__pfet_01v8 w={w} l=0.15 ad={0.29*w} as={0.29*w} pd={2*(w+0.29)} ps={2*(w+0.29)}
xqb QB RST_QB VDD VDD sky130_fd_pr__pfet_01v8 w={w} l=0.15 ad={0.29*w} as={0.29*w} pd={2*(w+0.29)} ps={2*(w+0.29)}
.ends tda_latch_reset
