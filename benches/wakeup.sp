TDA wake-up from sleep

.include ip/tda_top.sp
.include benches/fixture.inc
.include benches/stimulus/wakeup.inc

* start with both virtual supplies discharged
.ic v(xdut.xs1.vddv)=0 v(xdut.xs2.vddv)=0

* KLU solver
.options klu

.control
save v(in_p) v(in_n) v(out_p) v(out_n) v(en)
tran 5p 65.5n
set wr_singlescale
set wr_vecnames
wrdata wakeup.dat v(in_p) v(in_n) v(out_p) v(out_n) v(en)

* run cost for make bench-cost
rusage tranpoints totalcputime
.endc
.end
