tda_gate block bench, leakage asleep

.include header.spice
.include cells.spice
.include gate_params.spice
.include gate_clamp_load.inc

vdd vdd 0 {vdd}
vsleep sleep 0 {vdd}

* Bleed each VDDV to VSS, so that the header sees the whole supply, its worst case for leakage.
* scripts/gate_bench.py reads the header current from leakage.txt once C dVDDV/dt has settled.
x1 vdd 0 sleep 0 vddv1 clampd1 tda_gate header_fingers={header_fingers1}
+ ramp_width={ramp_width1} kick_width={kick_width1} miller_side={miller_side1}
+ decap_fingers={decap_fingers1}
cown1 vddv1 0 {own_cap1}
rbleed1 vddv1 0 {bleed_ohms}
xclamp1 clampd1 vddv1 gate_clamp_load1

x2 vdd 0 sleep 0 vddv2 clampd2 tda_gate header_fingers={header_fingers2}
+ ramp_width={ramp_width2} kick_width={kick_width2} miller_side={miller_side2}
+ decap_fingers={decap_fingers2}
cown2 vddv2 0 {own_cap2}
rbleed2 vddv2 0 {bleed_ohms}
xclamp2 clampd2 vddv2 gate_clamp_load2

.ic v(vddv1)={vdd} v(vddv2)={vdd}
.options vntol=1e-9 abstol=1e-15
.tran 1n 60u 0 50n

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save vddv1 vddv2 vdd#branch
run
wrdata leakage.txt vddv1 vddv2 i(vdd)
.endc
.end
