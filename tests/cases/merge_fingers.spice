* hand-written: two header fingers, one of them with source and drain swapped, a third finger
* of another length, an inverter pair, a MIM and two capacitors
.subckt stage A Y VDD VSS
X0 VDD g out VDD sky130_fd_pr__pfet_01v8 ad=1 pd=10 as=2 ps=20 w=5 l=0.25
X1 out g VDD VDD sky130_fd_pr__pfet_01v8 ad=3 pd=30 as=4 ps=40 w=5 l=0.25
X2 VDD g out VDD sky130_fd_pr__pfet_01v8 ad=1 pd=10 as=1 ps=10 w=5 l=0.5
X3 Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58
+ as=0.29 ps=2.58 w=1 l=0.15
X4 Y A VDD VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X5 out VSS sky130_fd_pr__cap_mim_m3_1 l=2 w=2
C0 out VSS 1.5e-15
C1 Y A 2e-16
.ends
