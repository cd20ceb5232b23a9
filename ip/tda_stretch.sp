* Falling-edge stretch between the stages

.include tda_logic.sp

.subckt tda_stretch A Y VDD VSS wp=0.5 lp=0.15 mim=2
* slow rise of n1 after A falls sets the stretch: 0.5 um PMOS into a 2 um MIM gives
* 323, 611 and 213 ps at tt, ss_cold and ff_hot (scripts/characterize.py)
x1 A n1 VDD VSS tda_invp wn=1 wp={wp} lp={lp}
xc1 n1 VSS sky130_fd_pr__cap_mim_m3_1 w={mim} l={mim}
x2 n1 n2 VDD VSS tda_inv wn=0.5 wp=1
x3 A n2 n3 VDD VSS tda_nor2 wn=0.5 wp=2
x4 n3 Y VDD VSS tda_inv wn=1 wp=2
.ends tda_stretch
