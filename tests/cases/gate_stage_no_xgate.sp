* Stage without a header

.subckt tda_stage1 IN_P IN_N OUT_P OUT_N SLEEP CLAMP_N VDD VSS
xdelay IN_P IN_N clamp sa ra sb rb vddv VSS tda_delay falls=2 falll=4
.ends tda_stage1
