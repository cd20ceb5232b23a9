* Stage 2

.include tda_logic.sp
.include tda_gate.sp
.include tda_delay.sp
.include tda_latch.sp
.include tda_xor.sp
.include tda_hold.sp

* Estimated wire loads: 0.15 fF per um of routed metal, at the lengths noted per net.
* The MIM loads dominate every delay node, so nets inside the leaf cells carry none.

.subckt tda_stage2 IN_P IN_N OUT_P OUT_N SLEEP CLAMP_N VDD VSS
* power gate: 15.5 pF on VDDV with the stage's own 8 pF estimate (scripts/gate_bench.py, tt)
xgate VDD VSS SLEEP CLAMP_N vddv clamp
+ tda_gate header_fingers=315 ramp_width=6.1 kick_width=6 miller_side=20 decap_fingers=32

* input holds: set by the stage-1 edges, released together once both outputs are high
xhold IN_P IN_N decideda decidedb clamp hp hn rstp rstn vddv VSS tda_hold

* offset delay lines: T_off2 from a lower g_m rather than capacitance, so the delay NMOS is the
* latch's 2/1.2 um feedback device and 2 tau2 / T_off2 tracks; the 4.0 um MIM and 7.15 um gate
* load are what is left of 5.2 um and 14.3 um at 0.6 um channels. Clamp gates, AND2s and path
* inverters are half of stage 1's, since their offset is referred through G1. The 10 um reset
* PMOS brings the long fall nodes back within 0.5% of VDDV before the next edge at ss_hot.
xdelay hp hn rstp rstn clamp sa ra sb rb cp cn vddv VSS tda_delay mim=4.0 wrs=2 wrl=10 wn=2 l=1.2 wd=7.15 ld=0.6 wa=2 wc=3 wi=1 wo=1

* latches: tau2 from 1.2 um deciding NMOS and a 5.0 um MIM, where 0.6 um needed 8.5 um; total
* gain 15.3 at tt on the sweep. The 10 um early resets recharge the smaller nodes from the
* hold's release within the recovery budget at ss_hot
xlatcha sa ra qa qba vddv VSS tda_latch mim=5.0 ws=3 lfb=1.2
xlatchb sb rb qb qbb vddv VSS tda_latch mim=5.0 ws=3 lfb=1.2
xreseta qa qba rstp rstn vddv tda_latch_reset w=10
xresetb qb qbb rstn rstp vddv tda_latch_reset w=10

* metastability filters and output drivers
xxora qa qba OUT_P decideda vddv VSS tda_xor
xxorb qb qbb OUT_N decidedb vddv VSS tda_xor

* wire loads: 60 um from stage 1, 20 um to the output pins
cwinp IN_P VSS 9f
cwinn IN_N VSS 9f
cwclamp clamp VSS 9f
cwhp hp VSS 1.5f
cwhn hn VSS 1.5f
cwcp cp VSS 3f
cwcn cn VSS 3f
cwsa sa VSS 3f
cwra ra VSS 3f
cwsb sb VSS 3f
cwrb rb VSS 3f
cwqa qa VSS 4.5f
cwqba qba VSS 4.5f
cwqb qb VSS 4.5f
cwqbb qbb VSS 4.5f
cwoutp OUT_P VSS 3f
cwoutn OUT_N VSS 3f
.ends tda_stage2
