TDA wake-up from sleep

.include ip/tda_top.sp
.include benches/fixture.inc
.include benches/stimulus/wakeup.inc

* start with both virtual supplies discharged
.ic v(xdut.xs1.vddv)=0 v(xdut.xs2.vddv)=0

.control
save v(in_p) v(in_n) v(out_p) v(out_n) v(en)
tran 5p 101n
set wr_singlescale
set wr_vecnames
wrdata wakeup.dat v(in_p) v(in_n) v(out_p) v(out_n) v(en)
.endc
.end
