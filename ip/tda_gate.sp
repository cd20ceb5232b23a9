* tda_gate power-gating header

* Junction rule for every MOSFET: ad=as=0.29*w um^2 and pd=ps=2*(w+0.29) um per
* finger, summed over the fingers of an nf device.
*
* Figures below are schematic runs of scripts/gate_bench.py ("gate bench") at
* the five corners, with the stage loads that it takes from the power bench at tt
* (0.98/0.89 mA average, 2.66/3.62 mA pulses) and 3/8 pF of own capacitance.
* Where a figure comes from sizes varied one at a time around the chosen ones
* with the first cut's loads of 0.45/0.7 mA, it says so ("sweep"). "Wakeup
* bench" figures are the whole circuit with stage 1 extracted.
* The defaults are stage 1. Stage 2 passes
*   header_fingers=315 ramp_width=6.1 kick_width=6 miller_side=20 decap_fingers=32
* and its reasons are given beside each parameter.

.subckt tda_gate VDD VSS SLEEP CLAMP_N VDDV CLAMPD_N
+ header_fingers=200 ramp_width=3 kick_width=3 miller_side=14 decap_fingers=8

* sleep inverter
* drives about 0.1 pF of driver gates; hvt because pfet_01v8 at L=0.15 leaks 190 nA/um at ff_hot (model DC run)
XP_WAKE wake SLEEP VDD VDD sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN_WAKE wake SLEEP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* header turn-off
* gate within 10 mV of VDD at most 4.4/7.2 ns after SLEEP rises, stage 1/2, at ff_cold, the slowest corner (gate bench)
XP_OFF gate wake VDD VDD sky130_fd_pr__pfet_01v8_hvt w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=22.32 ps=22.32

* slowed turn-on
* The gate falls by a current into the Miller capacitor, so VDDV rises at
* ramp current / Miller capacitance whatever its load. L=1 keeps that current
* within 5% between ss_cold and ff_hot in saturation. At ss_cold the gate
* plateau sits near 0.4 V, where the ramp device is in triode, so VDDV rises
* there at 0.6 times its ff_hot rate.
* ramp_width 3/6.1: charge 6.44/6.34 ns at ss_hot, the slowest corner, and an inrush of
* 24.4 mA for both stages at ff_cold, the fastest (gate bench; 6.36/5.67 ns and 16.3 mA
* in the wakeup bench). At the first input edge after the clamp release
* VDDV is within 1.8 mV of its value ten conversions later at every corner, but
* at ss_hot the gate is still falling, so stage 1's first decision sees 50 mV of
* droop against 23 mV settled. Its output moves by 0.1% (wakeup bench).
XN_RAMP gate wake VSS VSS sky130_fd_pr__nfet_01v8 w={ramp_width} l=1
+ ad={0.29*ramp_width} as={0.29*ramp_width} pd={2*(ramp_width+0.29)} ps={2*(ramp_width+0.29)}
* miller_side 14/20 um (0.40/0.81 pF at tt): it loads the gate during the kick. The first cut's
* 17/24 um with the ramp scaled alike charged as fast at ss_hot and raised the ff_cold inrush by 1.0 mA (sweep)
XC_MILLER gate VDDV sky130_fd_pr__cap_mim_m3_1 w={miller_side} l={miller_side}

* fast kick to the header threshold
* The ramp alone is too slow to bring the gate from VDD to the header
* threshold at ss_cold. The kick pulls it there fast and stops once a replica
* of the header carries the sink current, which tracks the header threshold
* over corners. The sense latch is reset while SLEEP is high.
* 8 header fingers against the sink: the kick stops with the header below its plateau current, so
* at ff_cold the handover peak of both stages together is 1.9 mA above their mid-charge current (gate bench)
XP_SENSE sense gate VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.25 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64
* L=1 so that the trip current is the same at every corner; the trip turns it off and latches sense high
XN_SINK sense go VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum size, since it only has to hold sense while the header gate is near VDD
XN_RESET sense SLEEP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* strong pull-down so that go falls early on a rising sense; hvt for leakage asleep
XP_GO go sense VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN_GO go sense VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* kick_width 3/6: trip 2.9/2.5 ns after SLEEP falls at ss_hot and 1.4/1.3 ns at ff_cold (gate bench).
* Twice these widths overshoot the plateau at ff_cold and bring the inrush to 36.4 mA (sweep).
* At L=0.5 its current moves 15% over corners (model DC run).
XN_KICK gate go kick_tail VSS sky130_fd_pr__nfet_01v8 w={kick_width} l=0.5
+ ad={0.29*kick_width} as={0.29*kick_width} pd={2*(kick_width+0.29)} ps={2*(kick_width+0.29)}
* twice the kick width at minimum length, so the enable switch drops little
XN_KICKEN kick_tail wake VSS VSS sky130_fd_pr__nfet_01v8 w={2*kick_width} l=0.15
+ ad={0.58*kick_width} as={0.58*kick_width} pd={2*(2*kick_width+0.29)} ps={2*(2*kick_width+0.29)}

* header
* L=0.25 because the pfet_01v8 model leaks 190 nA/um at L=0.15 and 0.7 to 4.7 nA/um
* at L=0.18 at ff_hot, against 12 to 25 pA/um at L=0.25 (model DC runs, 2 to 7 um
* per finger). The width is set by the droop, not by the DC drop. A wider header
* also turns on more steeply, which raises the inrush peak.
* header_fingers 200/315 of 5 um: droop 18.1/15.6 mV at ss_cold, the worst corner, DC drop
* at most 7.5/4.0 mV (ss_hot), leakage 15.6/24.5 nA at ff_hot (gate bench).
* The whole circuit draws its current in sharper peaks than the bench's 0.5 ns
* pulses: 24 to 36 mV of droop in each decision, and 6.1/3.6 mV of DC drop (wakeup bench).
XP_HEADER VDDV gate VDD VDD sky130_fd_pr__pfet_01v8 w={5*header_fingers} l=0.25 nf={header_fingers}
+ ad={0.29*5*header_fingers} as={0.29*5*header_fingers}
+ pd={2*(5+0.29)*header_fingers} ps={2*(5+0.29)*header_fingers}

* decoupling
* A MOS capacitor stores about 8 fF/um^2 against 2 fF/um^2 for cap_mim_m3_1,
* and leaves the MIM layer to the latch loads. Its capacitance drops below
* threshold, which only shortens the start of the charge. The header sets the
* droop of a 0.5 ns pulse, and every pF on VDDV adds to the inrush, so the
* decap is kept for current edges faster than that.
* decap_fingers 8/32 of 4x4 um: VDDV 6.2/15.7 pF with 3/8 pF of stage load, 22.0 pF for both
* at ss_hot, the largest corner (gate bench). 2.9 pF more on stage 2 raised the ff_cold inrush
* by 0.7 mA, lengthened the ss_hot charge by 0.2 ns and left the droop within 0.1 mV (sweep).
XN_DECAP VSS VDDV VSS VSS sky130_fd_pr__nfet_01v8 w={4*decap_fingers} l=4 nf={decap_fingers}
+ ad={0.29*4*decap_fingers} as={0.29*4*decap_fingers}
+ pd={2*(4+0.29)*decap_fingers} ps={2*(4+0.29)*decap_fingers}

* clamp driver
* Stage 1's drawn clamp net carries six 6/6 um clamp NAND2 inputs and 36 fF of wiring, and
* the first cut's 2/1 um output stage took 1.73 ns from CLAMP_N to 90% of VDD there at ss_cold.
* The first input edge after the release then met half-open clamp gates, and stage 1 read
* 91.5 ps against 122 ps settled (wakeup bench). 10/4 um: 0.54 ns, 0.49 ns before that edge
* (wakeup bench), 226 ps at most at CLAMPD_N (gate bench, with each stage's clamp inputs).
* hvt PMOS, because they sit on VDD and leak while asleep.
XP_CLAMPA clamp_b CLAMP_N VDD VDD sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN_CLAMPA clamp_b CLAMP_N VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XP_CLAMPB CLAMPD_N clamp_b VDD VDD sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
XN_CLAMPB CLAMPD_N clamp_b VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
.ends tda_gate
