TDA pseudo-random sequence with a power cycle

.include ip/tda_top.sp
.include benches/fixture.inc
.include benches/stimulus/sequence.inc

* KLU solver
.options klu

.control
save v(in_p) v(in_n) v(out_p) v(out_n)
tran 5p 177.5n
set wr_singlescale
set wr_vecnames
wrdata sequence.dat v(in_p) v(in_n) v(out_p) v(out_n)

* run cost for make bench-cost
rusage tranpoints totalcputime
.endc
.end
