* Stage 1

.include tda_logic.sp
.include tda_gate.sp
.include tda_delay.sp
.include tda_latch.sp
.include tda_xor.sp

* Estimated wire loads: 0.15 fF per um of routed metal, at the lengths noted per net.
* The MIM loads dominate every delay node, so nets inside the leaf cells carry none.

.subckt tda_stage1 IN_P IN_N OUT_P OUT_N SLEEP CLAMP_N VDD VSS
* power gate, sizes of the tda_gate defaults: 6.1 pF on VDDV with the stage's own 3 pF estimate (scripts/gate_bench.py, tt)
xgate VDD VSS SLEEP CLAMP_N vddv clamp
+ tda_gate

* offset delay lines: T_off1 70 ps at tt and 45 ps at ff_cold, the shortest, where the sweep's
* linearity is 5.5% of full scale (scripts/characterize.py, signoff sim sweep); the gate load
* keeps 2 tau1 / T_off1 within -4% and +8% of tt
xdelay IN_P IN_N IN_P IN_N clamp sa ra sb rb cp cn vddv VSS tda_delay mim=2.7 wrs=1 wrl=2 wd=6.5 ld=0.6

* latches: the devices carry most of the node capacitance; a 1 um MIM gives tau1 207 ps and
* G1 of 5.0 at tt (scripts/characterize.py)
xlatcha sa ra qa qba vddv VSS tda_latch mim=1.0
xlatchb sb rb qb qbb vddv VSS tda_latch mim=1.0

* metastability filters, straight into the stage-2 holds
xxora qa qba OUT_P decideda vddv VSS tda_xor
xxorb qb qbb OUT_N decidedb vddv VSS tda_xor

* wire loads
cwinp IN_P VSS 4.5f
cwinn IN_N VSS 4.5f
cwclamp clamp VSS 9f
cwcp cp VSS 3f
cwcn cn VSS 3f
cwsa sa VSS 2.25f
cwra ra VSS 2.25f
cwsb sb VSS 2.25f
cwrb rb VSS 2.25f
cwqa qa VSS 3f
cwqba qba VSS 3f
cwqb qb VSS 3f
cwqbb qbb VSS 3f
cwoutp OUT_P VSS 1.5f
cwoutn OUT_N VSS 1.5f
.ends tda_stage1
