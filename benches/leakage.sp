TDA supply current asleep

.include ip/tda_top.sp
.include benches/fixture.inc

* asleep: reset released, EN low, clock stopped, inputs low
vclk clk 0 0
vrst rst_n_source 0 pwl(0 0 0.5n 0 0.55n {vdd})
rrst rst_n_source rst_n 200
ven en 0 0
vinp in_p 0 0
vinn in_n 0 0

* The operating point puts VDDV at its asleep level, and the run below checks that it stays there.
* Gear integration: the trapezoidal rule rings on the idle nodes at these long steps
.option method=gear

* KLU solver
.options klu

.control
save i(vdd) v(xdut.xs1.vddv) v(xdut.xs2.vddv)
tran 10n 20u 0 50n

* The current counts only once the virtual supplies have settled: C dVDDV/dt below 1% of it,
* with C taken as 9 pF and 23 pF, above the largest VDDV capacitance of either stage.
meas tran current find i(vdd) at=20u
meas tran early1 find v(xdut.xs1.vddv) at=19u
meas tran late1 find v(xdut.xs1.vddv) at=20u
meas tran early2 find v(xdut.xs2.vddv) at=19u
meas tran late2 find v(xdut.xs2.vddv) at=20u
let slope1 = (late1 - early1) / 1u
let slope2 = (late2 - early2) / 1u
let leakage_ua = -current * 1e6
let settle_pct = 100 * (9p * abs(slope1) + 23p * abs(slope2)) / abs(current)
print settle_pct
if settle_pct < 1
  print leakage_ua
else
  echo "leakage: VDDV still moving, no figure"
end

* run cost for make bench-cost
rusage tranpoints totalcputime
.endc
.end
