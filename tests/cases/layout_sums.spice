* Wiring sums, hand-made
.subckt tiny IN_P IN_N VSS
X0 xa1_c IN_P VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 xa1_c VSS 1.5e-15
Cw1 xa1_c xb1_c 0.25f
Cw2 xb1_c VSS 1.2e-15
Cw3 xb1_c
+ qa 100a
Cw4 QB VSS 0.002p
.ends tiny
