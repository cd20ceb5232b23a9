tda_gate block bench, wake-up, loads, clamp and sleep

.include header.spice
.include cells.spice
.include gate_params.spice
.include gate_clamp_load.inc

* Timeline (s): SLEEP falls, VDDV charges, the clamp releases and the average load starts,
* the DC drop is read, six load pulses come, then clamp, load and SLEEP in reverse
.param sleep_fall=2n clamp_rise=12n load_on=12n load_edge=1n
.param drop_from=20n drop_to=24n
.param pulse_first=24n pulse_width=0.5n pulse_period=4n pulse_count=6
.param last_pulse={pulse_first + (pulse_count - 1) * pulse_period}
.param clamp_fall=48n load_off=50n sleep_rise=52n t_stop=64n
.param edge=50p source_ohms=200 start_bleed_ohms=1meg

* Charged: VDDV at this fraction of VDD. Off: the header gate within this of VDD.
.param charged=0.98 gate_off=10m

vdd vdd 0 {vdd}
vsleep sleep_src 0 pwl(0 {vdd} {sleep_fall} {vdd} {sleep_fall + edge} 0
+ {sleep_rise} 0 {sleep_rise + edge} {vdd})
rsleep sleep_src sleep {source_ohms}

* Stage 1. vsupply1 reads its supply current.
vsupply1 vdd vdd1 0
vclamp1 clamp_src1 0 pwl(0 0 {clamp_rise} 0 {clamp_rise + edge} {vdd}
+ {clamp_fall} {vdd} {clamp_fall + edge} 0)
rclamp1 clamp_src1 clamp1 {source_ohms}
x1 vdd1 0 sleep clamp1 vddv1 clampd1 tda_gate header_fingers={header_fingers1}
+ ramp_width={ramp_width1} kick_width={kick_width1} miller_side={miller_side1}
+ decap_fingers={decap_fingers1}
cown1 vddv1 0 {own_cap1}
rbleed1 vddv1 0 {start_bleed_ohms}
iaverage1 vddv1 0 pwl(0 0 {load_on} 0 {load_on + load_edge} {average1}
+ {load_off} {average1} {load_off + load_edge} 0)
ipulse1 vddv1 0 pulse(0 {pulse1} {pulse_first} {edge} {edge} {pulse_width - edge}
+ {pulse_period} {pulse_count})
xclamp1 clampd1 vddv1 gate_clamp_load1

* Stage 2, alike
vsupply2 vdd vdd2 0
vclamp2 clamp_src2 0 pwl(0 0 {clamp_rise} 0 {clamp_rise + edge} {vdd}
+ {clamp_fall} {vdd} {clamp_fall + edge} 0)
rclamp2 clamp_src2 clamp2 {source_ohms}
x2 vdd2 0 sleep clamp2 vddv2 clampd2 tda_gate header_fingers={header_fingers2}
+ ramp_width={ramp_width2} kick_width={kick_width2} miller_side={miller_side2}
+ decap_fingers={decap_fingers2}
cown2 vddv2 0 {own_cap2}
rbleed2 vddv2 0 {start_bleed_ohms}
iaverage2 vddv2 0 pwl(0 0 {load_on} 0 {load_on + load_edge} {average2}
+ {load_off} {average2} {load_off + load_edge} 0)
ipulse2 vddv2 0 pulse(0 {pulse2} {pulse_first} {edge} {edge} {pulse_width - edge}
+ {pulse_period} {pulse_count})
xclamp2 clampd2 vddv2 gate_clamp_load2

.tran 2p {t_stop} 0 5p

* Inrush of both headers: peak VDD current from SLEEP falling to the clamp release (A)
.meas tran inrush max par('-i(vdd)') from={sleep_fall} to={clamp_rise}

* Stage 1
* charge: SLEEP falling to the last rise of VDDV through the charged level before the loads start (s);
* charge_short: how far VDDV is below that level when they start, at most 0 (V)
.meas tran charge1 trig v(sleep) val={vdd/2} fall=1
+ targ v(vddv1) val={charged*vdd} rise=last to={load_on}
.meas tran charge_short1 find par('charged*vdd - v(vddv1)') at={load_on}
* inrush: peak supply current over the same window as both (A)
.meas tran inrush1 max i(vsupply1) from={sleep_fall} to={clamp_rise}
* drop: mean of VDD - VDDV under the average load, before the pulses (V)
.meas tran drop1 avg par('vdd - v(vddv1)') from={drop_from} to={drop_to}
* droop, sag_peak less sag_start: VDD - VDDV at the start of the last pulse and its largest
* within three pulse widths (V). Each is read from VDD down, because ngspice prints a measure
* to 7 digits and two readings near 1.8 V would lose the droop's last digit.
.meas tran sag_start1 find par('vdd - v(vddv1)') at={last_pulse}
.meas tran sag_peak1 max par('vdd - v(vddv1)') from={last_pulse} to={last_pulse + 3*pulse_width}
* clamp: CLAMP_N to CLAMPD_N at half VDD, rising and falling (s)
.meas tran clamp_rise1 trig v(clamp1) val={vdd/2} rise=1 td={clamp_rise}
+ targ v(clampd1) val={vdd/2} rise=1 td={clamp_rise}
.meas tran clamp_fall1 trig v(clamp1) val={vdd/2} fall=1 td={clamp_fall}
+ targ v(clampd1) val={vdd/2} fall=1 td={clamp_fall}
* off: SLEEP rising to the header gate within gate_off of VDD (s)
.meas tran off1 trig v(sleep) val={vdd/2} rise=1 td={sleep_rise - 1n}
+ targ v(x1.gate) val={vdd - gate_off} rise=1 td={sleep_rise}
* overshoot: peak of VDDV above VDD after SLEEP rises (V)
.meas tran overshoot1 max par('v(vddv1) - vdd') from={sleep_rise} to={t_stop}

* Stage 2, alike
.meas tran charge2 trig v(sleep) val={vdd/2} fall=1
+ targ v(vddv2) val={charged*vdd} rise=last to={load_on}
.meas tran charge_short2 find par('charged*vdd - v(vddv2)') at={load_on}
.meas tran inrush2 max i(vsupply2) from={sleep_fall} to={clamp_rise}
.meas tran drop2 avg par('vdd - v(vddv2)') from={drop_from} to={drop_to}
.meas tran sag_start2 find par('vdd - v(vddv2)') at={last_pulse}
.meas tran sag_peak2 max par('vdd - v(vddv2)') from={last_pulse} to={last_pulse + 3*pulse_width}
.meas tran clamp_rise2 trig v(clamp2) val={vdd/2} rise=1 td={clamp_rise}
+ targ v(clampd2) val={vdd/2} rise=1 td={clamp_rise}
.meas tran clamp_fall2 trig v(clamp2) val={vdd/2} fall=1 td={clamp_fall}
+ targ v(clampd2) val={vdd/2} fall=1 td={clamp_fall}
.meas tran off2 trig v(sleep) val={vdd/2} rise=1 td={sleep_rise - 1n}
+ targ v(x2.gate) val={vdd - gate_off} rise=1 td={sleep_rise}
.meas tran overshoot2 max par('v(vddv2) - vdd') from={sleep_rise} to={t_stop}

.end
