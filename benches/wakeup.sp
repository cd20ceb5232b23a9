TDA wake-up from sleep

.include ip/tda_top.sp
.include benches/fixture.inc
.include benches/stimulus/wakeup.inc

* start with both virtual supplies discharged
.ic v(xdut.xs1.vddv)=0 v(xdut.xs2.vddv)=0

* KLU solver
.options klu

.control
save v(in_p) v(in_n) v(out_p) v(out_n) v(en) i(vdd) v(vdd)
save v(xdut.sleep) v(xdut.clamp1) v(xdut.clamp2) v(xdut.xs1.clamp) v(xdut.xs2.clamp) v(xdut.s2p) v(xdut.s2n)
save v(xdut.xs1.vddv) v(xdut.xs2.vddv)
tran 5p 65.5n
set wr_singlescale
set wr_vecnames
wrdata wakeup.dat v(in_p) v(in_n) v(out_p) v(out_n) v(en)

* sequence edges
meas tran rail avg v(vdd) from=0 to=1n
let half = rail / 2
let charged = 0.98 * rail
meas tran sleep_fall when v(xdut.sleep)=$&half fall=1
meas tran release1 when v(xdut.clamp1)=$&half rise=1
meas tran release2 when v(xdut.clamp2)=$&half rise=1
meas tran first_edge when v(in_p)=$&half rise=1 td=$&release1
let clamped = 0.9 * rail
meas tran clamped1 when v(xdut.xs1.clamp)=$&clamped rise=1
meas tran clamped2 when v(xdut.xs2.clamp)=$&clamped rise=1
let clamp1_ns = (clamped1 - release1) * 1e9
let clamp2_ns = (clamped2 - release2) * 1e9
let clamp1_margin_ns = (first_edge - clamped1) * 1e9
let clamp2_margin_ns = (first_edge - clamped2) * 1e9
let settled_edge = first_edge + 40n
let settled_end = settled_edge + 4n
let first_end = first_edge + 4n

* charge from SLEEP falling to VDDV at 98% of VDD, and the inrush of both headers before the release
meas tran charge1 trig v(xdut.sleep) val=$&half fall=1 targ v(xdut.xs1.vddv) val=$&charged rise=1
meas tran charge2 trig v(xdut.sleep) val=$&half fall=1 targ v(xdut.xs2.vddv) val=$&charged rise=1
meas tran supply_peak min i(vdd) from=$&sleep_fall to=$&release1
let charge1_ns = charge1 * 1e9
let charge2_ns = charge2 * 1e9
let inrush_ma = -supply_peak * 1000

* VDDV at the first input edge after the release and at the same input ten conversions later
meas tran vddv1_first find v(xdut.xs1.vddv) at=$&first_edge
meas tran vddv2_first find v(xdut.xs2.vddv) at=$&first_edge
meas tran vddv1_settled find v(xdut.xs1.vddv) at=$&settled_edge
meas tran vddv2_settled find v(xdut.xs2.vddv) at=$&settled_edge
let short1_mv = 1000 * (vddv1_settled - vddv1_first)
let short2_mv = 1000 * (vddv2_settled - vddv2_first)

* droop in each decision, the stage-1 one within 1.5 ns of its input edge and the stage-2
* one to the next input edge, and the DC drop over the conversion ten later
let first_decided = first_edge + 1.5n
let settled_decided = settled_edge + 1.5n
meas tran low1_first min v(xdut.xs1.vddv) from=$&first_edge to=$&first_decided
meas tran low2_first min v(xdut.xs2.vddv) from=$&first_edge to=$&first_end
meas tran low1_settled min v(xdut.xs1.vddv) from=$&settled_edge to=$&settled_decided
meas tran low2_settled min v(xdut.xs2.vddv) from=$&settled_edge to=$&settled_end
meas tran mean1 avg v(xdut.xs1.vddv) from=$&settled_edge to=$&settled_end
meas tran mean2 avg v(xdut.xs2.vddv) from=$&settled_edge to=$&settled_end
let droop1_first_mv = 1000 * (vddv1_first - low1_first)
let droop2_first_mv = 1000 * (vddv2_first - low2_first)
let droop1_settled_mv = 1000 * (vddv1_settled - low1_settled)
let droop2_settled_mv = 1000 * (vddv2_settled - low2_settled)
let drop1_mv = 1000 * (rail - mean1)
let drop2_mv = 1000 * (rail - mean2)

* stage-1 output of the first conversion after the release and of the one ten later
meas tran stage1_first trig v(xdut.s2p) val=$&half rise=1 targ v(xdut.s2n) val=$&half rise=1
meas tran stage1_settled trig v(xdut.s2p) val=$&half rise=11 targ v(xdut.s2n) val=$&half rise=11
let stage1_first_ps = stage1_first * 1e12
let stage1_settled_ps = stage1_settled * 1e12
print clamp1_ns clamp2_ns clamp1_margin_ns clamp2_margin_ns
print charge1_ns charge2_ns inrush_ma short1_mv short2_mv drop1_mv drop2_mv
print droop1_first_mv droop2_first_mv droop1_settled_mv droop2_settled_mv stage1_first_ps stage1_settled_ps

* run cost for make bench-cost
rusage tranpoints totalcputime
.endc
.end
