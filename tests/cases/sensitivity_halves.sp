* Sensitivity parser case: a stage of halves with dummies

.subckt tda_nand2 A B Y VDD VSS
xpa Y A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
xna Y A mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
xnb mid B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends tda_nand2

.subckt tda_latch_core S R Q QB VDD VSS
xsn Q S VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3
xfn QB R VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.6
.ends tda_latch_core

.subckt tda_xor A B Y VDD VSS
xn Y A B VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends tda_xor

.subckt tda_half IN CLAMP LONG_OTHER LONG Q QB OUT VDD VSS
xclamp IN CLAMP c VDD VSS tda_nand2
xdelay LONG c VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.6
xmim LONG VSS sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7
xlatch c LONG_OTHER Q QB VDD VSS tda_latch_core
xfilter Q QB OUT VDD VSS tda_xor
.ends tda_half

* two live halves, dummies at both ends
.subckt case_stage IN_P IN_N OUT_P OUT_N VDD VSS
xa IN_P clamp ln lp qa qba OUT_P VDD VSS tda_half
xb IN_N clamp lp ln qb qbb OUT_N VDD VSS tda_half
xd1 VSS clamp VSS d1_long d1_q d1_qb d1_out VDD VSS tda_half
xd2 VSS clamp VSS d2_long d2_q d2_qb d2_out VDD VSS tda_half
.ends case_stage

* a dummy whose second input is a live long path
.subckt case_stage_live_other IN_P IN_N OUT_P OUT_N VDD VSS
xa IN_P clamp ln lp qa qba OUT_P VDD VSS tda_half
xb IN_N clamp lp ln qb qbb OUT_N VDD VSS tda_half
xd1 VSS clamp ln d1_long d1_q d1_qb d1_out VDD VSS tda_half
.ends case_stage_live_other

* a dummy whose filter output is the stage output
.subckt case_stage_shared_out IN_P IN_N OUT_P OUT_N VDD VSS
xa IN_P clamp ln lp qa qba OUT_P VDD VSS tda_half
xb IN_N clamp lp ln qb qbb OUT_N VDD VSS tda_half
xd1 VSS clamp VSS d1_long d1_q d1_qb OUT_P VDD VSS tda_half
.ends case_stage_shared_out
