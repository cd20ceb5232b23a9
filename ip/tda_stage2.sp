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

* offset delay lines: T_off2 356 ps at tt and 231 ps at ff_cold, where stage 1's full-scale
* output is 108 ps, so stage 2 sees at most 0.47 T_off2 (scripts/characterize.py). The delay
* NMOS is the latch's 2/0.6 um feedback device, and the 16 um reset PMOS brings the long fall
* nodes back within 0.5% of VDDV before the next edge at ss_hot.
xdelay hp hn rstp rstn clamp sa ra sb rb cp cn vddv VSS tda_delay mim=5.2 wrs=2 wrl=16 wn=2 l=0.6 wd=14.3 ld=0.6

* latches: the 8.5 um MIM sets tau2 to 719 ps and the total gain to 15.3 at tt on the sweep;
* the early resets start the recharge from the hold's release
xlatcha sa ra qa qba vddv VSS tda_latch mim=8.5 ws=6
xlatchb sb rb qb qbb vddv VSS tda_latch mim=8.5 ws=6
xreseta qa qba rstp rstn vddv tda_latch_reset w=16
xresetb qb qbb rstn rstp vddv tda_latch_reset w=16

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
