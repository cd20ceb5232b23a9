* Sensitivity parser case: leaf cells

.subckt case_inv A Y VDD VSS wn=0.5 wp=1
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn}
xp Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 ad={0.29*wp} as={0.29*wp}
.ends case_inv

.subckt case_buffer A Y VDD VSS wb=1
x1 A n VDD VSS case_inv wn={wb} wp={2*wb}
x2 n Y VDD VSS case_inv wn={2*wb} wp={4*wb}
* load MIM
xc n VSS sky130_fd_pr__cap_mim_m3_1 w={wb+1} l=3
.ends case_buffer
