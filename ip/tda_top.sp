* Two-stage time difference amplifier

.include tda_stage1.sp
.include tda_stage2.sp
.include ../build/logic/tda_seq.sp

.subckt tda_top CLK RST_N EN IN_P IN_N OUT_P OUT_N READY VDD VSS
* power sequencer, always on
xseq CLK RST_N EN sleep clamp1 clamp2 READY VDD VSS tda_seq

* stages
xs1 IN_P IN_N s2p s2n sleep clamp1 VDD VSS tda_stage1
xs2 s2p s2n OUT_P OUT_N sleep clamp2 VDD VSS tda_stage2

* output clamps, always on: hold the outputs low while stage 2 is clamped
xhold clamp2 hold VDD VSS tda_inv wn=0.5 wp=1
xclampp OUT_P hold VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xclampn OUT_N hold VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends tda_top
