* tda_gate power-gating header

* Junction rule for every MOSFET: ad=as=0.29*w um^2 and pd=ps=2*(w+0.29) um per
* finger, summed over the fingers of an nf device.
*
* Figures below are schematic runs of scripts/gate_bench.py ("gate bench").
* The defaults are stage 1. Stage 2 passes
*   header_fingers=225 ramp_width=5.2 kick_width=12 miller_side=24 decap_fingers=98
* and its reasons are given beside each parameter.

.subckt tda_gate VDD VSS SLEEP CLAMP_N VDDV CLAMPD_N
+ header_fingers=120 ramp_width=2.6 kick_width=6 miller_side=17 decap_fingers=29

* sleep inverter
* drives about 0.1 pF of driver gates; hvt because pfet_01v8 at L=0.15 leaks 190 nA/um at ff_hot (model DC run)
XP_WAKE wake SLEEP VDD VDD sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN_WAKE wake SLEEP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* header turn-off
* gate within 10 mV of VDD at most 3.0/5.7 ns after SLEEP rises, stage 1/2, every corner (gate bench)
XP_OFF gate wake VDD VDD sky130_fd_pr__pfet_01v8_hvt w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=22.32 ps=22.32

* slowed turn-on
* The gate falls by a current into the Miller capacitor, so VDDV rises at
* ramp current / Miller capacitance whatever its load. L=1 keeps that current
* within 5% between ss_cold and ff_hot in saturation. At ss_cold the gate
* plateau sits near 0.4 V, where the ramp device is in triode, so VDDV rises
* there at 0.6 times its ff_hot rate.
* ramp_width 2.6/5.2: 13.7 mA at mid-charge and 17.1 mA peak at ff_hot, charge 6.5 ns at ss_cold (gate bench)
XN_RAMP gate wake VSS VSS sky130_fd_pr__nfet_01v8 w={ramp_width} l=1
+ ad={0.29*ramp_width} as={0.29*ramp_width} pd={2*(ramp_width+0.29)} ps={2*(ramp_width+0.29)}
* miller_side 17/24 um (0.58/1.15 pF): half the header gate and many times its 0.03/0.06 pF overlap Cgd, so the ramp sets the slew
XC_MILLER gate VDDV sky130_fd_pr__cap_mim_m3_1 w={miller_side} l={miller_side}

* fast kick to the header threshold
* The ramp alone is too slow to bring the gate from VDD to the header
* threshold at ss_cold. The kick pulls it there fast and stops once a replica
* of the header carries the sink current, which tracks the header threshold
* over corners. The sense latch is reset while SLEEP is high.
* 8 header fingers against the sink: the kick stops early enough that the handover peak is 17.1 mA at ff_hot (gate bench)
XP_SENSE sense gate VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.25 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64
* L=1 so that the trip current is the same at every corner; the trip turns it off and latches sense high
XN_SINK sense go VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum size, since it only has to hold sense while the header gate is near VDD
XN_RESET sense SLEEP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* strong pull-down so that go falls early on a rising sense; hvt for leakage asleep
XP_GO go sense VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN_GO go sense VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* kick_width 6/12: gate at the trip point 1.3/1.4 ns after SLEEP falls at ss_cold (gate bench); at L=0.5 its current moves 15% over corners (model DC run)
XN_KICK gate go kick_tail VSS sky130_fd_pr__nfet_01v8 w={kick_width} l=0.5
+ ad={0.29*kick_width} as={0.29*kick_width} pd={2*(kick_width+0.29)} ps={2*(kick_width+0.29)}
* twice the kick width at minimum length, so the enable switch drops little
XN_KICKEN kick_tail wake VSS VSS sky130_fd_pr__nfet_01v8 w={2*kick_width} l=0.15
+ ad={0.58*kick_width} as={0.58*kick_width} pd={2*(2*kick_width+0.29)} ps={2*(2*kick_width+0.29)}

* header
* L=0.25 because the pfet_01v8 model leaks 190 nA/um at L=0.15 and 0.7 to 4.7 nA/um
* at L=0.18 at ff_hot, against 12 to 25 pA/um at L=0.25 (model DC runs, 2 to 7 um
* per finger). The width is set by the droop, not by the DC drop.
* header_fingers 120/225 of 5 um: droop 16.8/17.6 mV and DC drop 3.4/3.6 mV at ss_cold, leakage 9.4/17.5 nA at ff_hot (gate bench)
XP_HEADER VDDV gate VDD VDD sky130_fd_pr__pfet_01v8 w={5*header_fingers} l=0.25 nf={header_fingers}
+ ad={0.29*5*header_fingers} as={0.29*5*header_fingers}
+ pd={2*(5+0.29)*header_fingers} ps={2*(5+0.29)*header_fingers}

* decoupling
* A MOS capacitor stores about 8 fF/um^2 against 2 fF/um^2 for cap_mim_m3_1,
* and leaves the MIM layer to the latch loads. Its capacitance drops below
* threshold, which only shortens the start of the charge.
* decap_fingers 29/98 of 4x4 um: VDDV 8.1/21.6 pF with 3/6 pF of stage load, 29.7 pF for both at ss_cold, the largest corner (gate bench)
XN_DECAP VSS VDDV VSS VSS sky130_fd_pr__nfet_01v8 w={4*decap_fingers} l=4 nf={decap_fingers}
+ ad={0.29*4*decap_fingers} as={0.29*4*decap_fingers}
+ pd={2*(4+0.29)*decap_fingers} ps={2*(4+0.29)*decap_fingers}

* clamp driver
* two inverters into four NAND2 inputs and 7 fF: 169/156 ps at ss_cold, 99/90 ps at ff_hot, rise/fall (gate bench)
XP_CLAMPA clamp_b CLAMP_N VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN_CLAMPA clamp_b CLAMP_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP_CLAMPB CLAMPD_N clamp_b VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN_CLAMPB CLAMPD_N clamp_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends tda_gate
