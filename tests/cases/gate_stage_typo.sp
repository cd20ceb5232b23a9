* Stage with a mistyped header size

.subckt tda_stage2 IN_P IN_N OUT_P OUT_N SLEEP CLAMP_N VDD VSS
xgate VDD VSS SLEEP CLAMP_N vddv clamp
+ tda_gate header_fingers=3l5 ramp_width=6.1 kick_width=6 miller_side=20 decap_fingers=32
.ends tda_stage2
