TDA pseudo-random sequence with a power cycle

.include ip/tda_top.sp
.include benches/fixture.inc
.include benches/stimulus/sequence.inc

.control
save v(in_p) v(in_n) v(out_p) v(out_n) v(en)
tran 5p 253n
set wr_singlescale
set wr_vecnames
wrdata sequence.dat v(in_p) v(in_n) v(out_p) v(out_n) v(en)
.endc
.end
