tda_gate block bench, VDDV capacitance awake

.include header.spice
.include cells.spice
.include gate_params.spice

* Hold VDDV 0.1 mV below VDD. At exactly VDD the header model's capacitance jumps by up to 25%
* from one finger count to the next, and a larger offset lets the header's transconductance,
* acting on the gate's small response, read as extra capacitance (1.5 pF at 5 mV). The band
* stays well below 10 MHz, above which the header gate follows VDDV through the Miller capacitor.
.param cap_below_vdd=0.1m

vdd vdd 0 {vdd}
vsleep sleep 0 0

vforce1 vddv1 0 dc {vdd - cap_below_vdd} ac 1
x1 vdd 0 sleep vdd vddv1 clampd1 tda_gate header_fingers={header_fingers1}
+ ramp_width={ramp_width1} kick_width={kick_width1} miller_side={miller_side1}
+ decap_fingers={decap_fingers1}

vforce2 vddv2 0 dc {vdd - cap_below_vdd} ac 1
x2 vdd 0 sleep vdd vddv2 clampd2 tda_gate header_fingers={header_fingers2}
+ ramp_width={ramp_width2} kick_width={kick_width2} miller_side={miller_side2}
+ decap_fingers={decap_fingers2}

.ac lin {cap_points} {cap_low} {cap_high}

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
run
let c1 = -imag(i(vforce1)) / (2 * pi * frequency)
let c2 = -imag(i(vforce2)) / (2 * pi * frequency)
wrdata capacitance.txt real(c1) real(c2)
.endc
.end
