* Garbled capacitor value, hand-made
.subckt garbled VSS
Cw0 xa1_c VSS 1.5e-15
Cw1 xb1_c VSS 1.5x-15
.ends garbled
