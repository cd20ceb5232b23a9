* NAND SR latch with MIM loads

* Channel sizes are set by matching (scripts/sensitivity.py, doc/sizing.rst) and the MIM by
* tau (scripts/characterize.py). The defaults are the first drawn sizes; stage 1 (tda_half.sp) and
* stage 2 (tda_stage2.sp) pass their own, with the reasons beside them.
.subckt tda_latch_core S R Q QB VDD VSS wn=4 lset=0.3 wf=2 lfb=0.6 wp=2 lp=0.3 ws=3
* set side: S low holds Q high
* ws: reset PMOS, recharges the MIM while S is low
xsp Q S VDD VDD sky130_fd_pr__pfet_01v8 w={ws} l=0.15 ad={0.29*ws} as={0.29*ws} pd={2*(ws+0.29)} ps={2*(ws+0.29)}
* wp, lp: feedback PMOS at 0.3 um, where 1/0.15 um gave 0.43 ps of offset sigma per device (sensitivity run)
xfp Q QB VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={lp} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
* wn, lset: set NMOS, 4/0.3 um for a full-drive start of the discharge and 6 mV sigma(Vth)
xsn Q S qs VSS sky130_fd_pr__nfet_01v8 w={wn} l={lset} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
* wf, lfb: lvt feedback NMOS, the deciding device. 2/0.6 um keeps the first cut's W/L with 16 times
* its gate area (5 mV sigma(Vth) against 20 mV)
xfn qs QB VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wf} l={lfb} ad={0.29*wf} as={0.29*wf} pd={2*(wf+0.29)} ps={2*(wf+0.29)}

* reset side, mirror of the set side
xrp QB R VDD VDD sky130_fd_pr__pfet_01v8 w={ws} l=0.15 ad={0.29*ws} as={0.29*ws} pd={2*(ws+0.29)} ps={2*(ws+0.29)}
xgp QB Q VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={lp} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xrn QB R qr VSS sky130_fd_pr__nfet_01v8 w={wn} l={lset} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xgn qr Q VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wf} l={lfb} ad={0.29*wf} as={0.29*wf} pd={2*(wf+0.29)} ps={2*(wf+0.29)}
.ends tda_latch_core

.subckt tda_latch S R Q QB VDD VSS wn=4 lset=0.3 wf=2 lfb=0.6 wp=2 lp=0.3 ws=3 mim=3
xcore S R Q QB VDD VSS tda_latch_core wn={wn} lset={lset} wf={wf} lfb={lfb} wp={wp} lp={lp} ws={ws}
* mim: sets tau with the device load; each stage passes its own
xcq Q VSS sky130_fd_pr__cap_mim_m3_1 w={mim} l={mim}
xcqb QB VSS sky130_fd_pr__cap_mim_m3_1 w={mim} l={mim}
.ends tda_latch

* Early reset of a stage-2 latch, from the hold's reset outputs. It starts the
* recharge of the MIM loads three gates before S and R fall.
* 16 um: every stage-2 latch and fall node is back within 0.03% of VDDV at the next input
* edge at ss_hot (scripts/characterize.py)
.subckt tda_latch_reset Q QB RST_Q RST_QB VDD w=16
xq Q RST_Q VDD VDD sky130_fd_pr__pfet_01v8 w={w} l=0.15 ad={0.29*w} as={0.29*w} pd={2*(w+0.29)} ps={2*(w+0.29)}
xqb QB RST_QB VDD VDD sky130_fd_pr__pfet_01v8 w={w} l=0.15 ad={0.29*w} as={0.29*w} pd={2*(w+0.29)} ps={2*(w+0.29)}
.ends tda_latch_reset
