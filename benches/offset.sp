TDA input-referred offset

.include ip/tda_top.sp
.include benches/fixture.inc
.include benches/stimulus/offset.inc

* KLU solver
.options klu

.control
save v(in_p) v(in_n) v(out_p) v(out_n)
tran 5p 29.5n
set wr_singlescale
set wr_vecnames
wrdata offset.dat v(in_p) v(in_n) v(out_p) v(out_n)

* run cost for make bench-cost
rusage tranpoints totalcputime
.endc
.end
