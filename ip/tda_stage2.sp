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

* offset delay lines: T_off2 from a lower g_m rather than capacitance. The 2.8/1.7 um delay NMOS
* is the latch's deciding device, so 2 tau2 / T_off2 tracks, with a 7.6 um MIM and a 7.15 um gate
* load. The 7.6 um MIM sets G2 so that stage 1's higher G1 leaves the total gain at 17.0 at tt
* (sweep, stage 1 extracted); at 7.0 um it was 18.9. Clamp gates and AND2s are half of stage 1's,
* since their offset is referred through G1; the path inverters are 2/4 um, twice stage 2's first
* sizes, and each PMOS still carries about 0.25 ps of offset sigma at ss_cold (sensitivity run,
* schematic). The 10 um reset PMOS brings the long fall nodes back within 0.5% of VDDV before the
* next edge at ss_hot (stage2_margin_ns of the sweep).
xdelay hp hn rstp rstn clamp sa ra sb rb cp cn vddv VSS tda_delay mim=7.6 wrs=2 wrl=10 wn=2.8 l=1.7 wd=7.15 ld=0.6 wa=2 wc=3 wi=2 wo=2

* latches: tau2 from 2.8/1.7 um deciding NMOS (2.5 mV sigma(Vth) against 3.5 mV at 2/1.2 um) and a
* 2 um MIM, since the longer channel's gate carries most of the node. The 10 um early resets
* recharge the nodes from the hold's release within the recovery budget at ss_hot
xlatcha sa ra qa qba vddv VSS tda_latch mim=2.0 ws=3 wf=2.8 lfb=1.7
xlatchb sb rb qb qbb vddv VSS tda_latch mim=2.0 ws=3 wf=2.8 lfb=1.7
xreseta qa qba rstp rstn vddv tda_latch_reset w=10
xresetb qb qbb rstn rstp vddv tda_latch_reset w=10

* metastability filters and output drivers, with stage 1's 4.8/1.0 um filter PMOS (5.0 mV sigma(Vth)
* against 7.1 mV at 3.4/0.7 um); each still carries about 0.31 ps of offset sigma at ss_hot
* (sensitivity run, schematic)
xxora qa qba OUT_P decideda vddv VSS tda_xor wpf=4.8 lpf=1.0
xxorb qb qbb OUT_N decidedb vddv VSS tda_xor wpf=4.8 lpf=1.0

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
