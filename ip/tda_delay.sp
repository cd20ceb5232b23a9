* Clamped offset delay lines

.include tda_logic.sp

.subckt tda_path A RST F Y VDD VSS wn=1 l=0.15 wr=1 wi=1 wo=1 wk=0.42
* sharp edge into the delay device
x1 A n1 VDD VSS tda_inv wn={wi} wp={2*wi}

* lvt delay NMOS: discharges the fall node F, whose MIM and gate load (long paths only) set T_off.
* In stage 2 it uses the channel length of the latch's feedback NMOS, so T_off follows tau over the
* corners; stage 1 keeps 0.6 um and sets its tracking with the fall node's gate load (tda_half.sp).
xdn F n1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}

* keeper: holds F high while a clamped stage sees its input high
xkp F n1 VDD VDD sky130_fd_pr__pfet_01v8 w={wk} l=0.15 ad={0.29*wk} as={0.29*wk} pd={2*(wk+0.29)} ps={2*(wk+0.29)}

* fall-node reset: RST rises before the discharge starts and falls with the input
xr F RST VDD VDD sky130_fd_pr__pfet_01v8 w={wr} l=0.15 ad={0.29*wr} as={0.29*wr} pd={2*(wr+0.29)} ps={2*(wr+0.29)}

* output inverter: switches on the fall node's ramp, so its threshold is offset-critical
x3 F Y VDD VSS tda_inv wn={wo} wp={2*wo}
.ends tda_path

* drives a latch input; 4 um halves the first cut's 0.54 ps of offset sigma on its NAND2 NMOS
.subckt tda_and2 A B Y VDD VSS wa=1
x1 A B n VDD VSS tda_nand2 wn={wa} wp={wa}
x2 n Y VDD VSS tda_inv wn={wa} wp={2*wa}
.ends tda_and2

.subckt tda_delay IN_P IN_N RST_P RST_N CLAMP_N SA RA SB RB CP CN VDD VSS
+ wn=4 l=0.6 wi=2 wo=2 wa=4 mim=3.5 wd=0.42 ld=0.15 wrs=1 wrl=1 wc=6
* clamp gates: 6 um, so the common edge of each input's paths is fast and its
* mismatch small (0.2 ps of offset sigma per input, sensitivity run)
xcp IN_P CLAMP_N CP VDD VSS tda_nand2 wn={wc} wp={wc}
xcn IN_N CLAMP_N CN VDD VSS tda_nand2 wn={wc} wp={wc}

* early taps
xep CP ep VDD VSS tda_inv wn=1 wp=2
xen CN en VDD VSS tda_inv wn=1 wp=2

* short and long paths of each input; only the long paths carry a MIM, so the short
* path adds no more latency or mismatch than its gates
xsp CP RST_P fall_sp sp VDD VSS tda_path wn={wn} l={l} wr={wrs} wi={wi} wo={wo}
xlp CP RST_P fall_lp lp VDD VSS tda_path wn={wn} l={l} wr={wrl} wi={wi} wo={wo}
xsn CN RST_N fall_sn sn VDD VSS tda_path wn={wn} l={l} wr={wrs} wi={wi} wo={wo}
xln CN RST_N fall_ln ln VDD VSS tda_path wn={wn} l={l} wr={wrl} wi={wi} wo={wo}
xmimp fall_lp VSS sky130_fd_pr__cap_mim_m3_1 w={mim} l={mim}
xmimn fall_ln VSS sky130_fd_pr__cap_mim_m3_1 w={mim} l={mim}

* Gate load beside each long-path MIM. A gate's capacitance moves over the corners unlike the
* MIM's, and the share of each on the fall node sets how T_off follows tau, whose nodes carry
* both. With the MIM alone, 2 tau / T_off of stage 1 rose 15% at ff_cold, and of stage 2 fell 19%
* at ss_cold (scripts/characterize.py).
xgatep VSS fall_lp VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wd} l={ld} ad={0.29*wd} as={0.29*wd} pd={2*(wd+0.29)} ps={2*(wd+0.29)}
xgaten VSS fall_ln VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wd} l={ld} ad={0.29*wd} as={0.29*wd} pd={2*(wd+0.29)} ps={2*(wd+0.29)}

* Each long path is gated by the early tap of the input whose short path drives the same latch,
* so R falls no later than S at any falling skew and a decided latch never flips during reset.
xas sp ep SA VDD VSS tda_and2 wa={wa}
xar ln ep RA VDD VSS tda_and2 wa={wa}
xbs sn en SB VDD VSS tda_and2 wa={wa}
xbr lp en RB VDD VSS tda_and2 wa={wa}
.ends tda_delay
