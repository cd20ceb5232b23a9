* Clamped offset delay lines

.include tda_logic.sp

.subckt tda_path A Y VDD VSS wn=1 wp=3 l=0.15 rise=1.5 fall=2
* sharp edge into the delay inverter
x1 A n1 VDD VSS tda_inv wn=1 wp=2
* lvt delay inverter: its NMOS discharges the fall MIM, and that delay tracks the latch's tau
* (2 tau / T_off1 -8% at ss_cold, +4% at ff_hot, scripts/characterize.py); the L = 0.35 lvt PMOS
* (3 um, 6 um in stage 2) recharges the MIM within the low time
x2 n1 n2 VDD VSS tda_invl wn={wn} wp={wp} l={l}
x3 n2 Y VDD VSS tda_inv wn=1 wp=2
* rise MIM is equal on both paths and adds no T_off; the fall MIM sets it
* (2 um short against 4 um long: T_off1 65 ps at tt, scripts/characterize.py)
xc1 n1 VSS sky130_fd_pr__cap_mim_m3_1 w={rise} l={rise}
xc2 n2 VSS sky130_fd_pr__cap_mim_m3_1 w={fall} l={fall}
.ends tda_path

.subckt tda_and2 A B Y VDD VSS
x1 A B n VDD VSS tda_nand2 wn=1 wp=1
x2 n Y VDD VSS tda_inv wn=1 wp=2
.ends tda_and2

.subckt tda_delay IN_P IN_N CLAMP_N SA RA SB RB VDD VSS wn=1 wp=3 l=0.15 rises=1.5 falls=2 risel=1.5 falll=4
* clamp gates
xcp IN_P CLAMP_N cp VDD VSS tda_nand2 wn=1 wp=1
xcn IN_N CLAMP_N cn VDD VSS tda_nand2 wn=1 wp=1

* early taps
xep cp ep VDD VSS tda_inv wn=1 wp=2
xen cn en VDD VSS tda_inv wn=1 wp=2

* short and long paths of each input
xsp cp sp VDD VSS tda_path wn={wn} wp={wp} l={l} rise={rises} fall={falls}
xlp cp lp VDD VSS tda_path wn={wn} wp={wp} l={l} rise={risel} fall={falll}
xsn cn sn VDD VSS tda_path wn={wn} wp={wp} l={l} rise={rises} fall={falls}
xln cn ln VDD VSS tda_path wn={wn} wp={wp} l={l} rise={risel} fall={falll}

* Each long path is gated by the early tap of the input whose short path drives the same latch,
* so R falls no later than S at any falling skew and a decided latch never flips during reset.
xas sp ep SA VDD VSS tda_and2
xar ln ep RA VDD VSS tda_and2
xbs sn en SB VDD VSS tda_and2
xbr lp en RB VDD VSS tda_and2
.ends tda_delay
