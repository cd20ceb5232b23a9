* Stage 1

.include tda_logic.sp
.include tda_gate.sp
.include tda_half.sp

.subckt tda_stage1 IN_P IN_N OUT_P OUT_N SLEEP CLAMP_N VDD VSS
* power gate, sizes of the tda_gate defaults: 6.1 pF on VDDV with the stage's own 3 pF estimate (scripts/gate_bench.py, tt)
xgate VDD VSS SLEEP CLAMP_N vddv clamp
+ tda_gate

* Four halves in a row, A B B A, in common centroid: each input has one half at either end
* of the row. The latch of each input is one latch drawn in two halves, and each side of
* the row pairs an A half with a B half through their long paths. T_off1 and tau1 are set
* with the drawn wiring (layout/tda_stage1.py): each latch node carries two 1 um MIMs and
* about 42 fF of extracted wiring, which gives G1 of 8.37 at tt (signoff run
* signoff/tda_stage1.toml, stage1_offset at tt, extracted).
xa1 IN_P clamp ln_1 lp_1 qa qba OUT_P vddv VSS tda_half
xb1 IN_N clamp lp_1 ln_1 qb qbb OUT_N vddv VSS tda_half
xb2 IN_N clamp lp_2 ln_2 qb qbb OUT_N vddv VSS tda_half
xa2 IN_P clamp ln_2 lp_2 qa qba OUT_P vddv VSS tda_half

* dummy halves at both ends of the row, inputs held low, so that every matched half has
* the same neighbours on both sides
xd1 VSS clamp VSS xd1_LONG xd1_Q xd1_QB xd1_OUT vddv VSS tda_half
xd2 VSS clamp VSS xd2_LONG xd2_Q xd2_QB xd2_OUT vddv VSS tda_half
.ends tda_stage1
