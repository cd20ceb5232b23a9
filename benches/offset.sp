TDA input-referred offset

.include ip/tda_top.sp
.include benches/fixture.inc
.include benches/stimulus/offset.inc

.control
save v(in_p) v(in_n) v(out_p) v(out_n) v(en)
tran 5p 53n
set wr_singlescale
set wr_vecnames
wrdata offset.dat v(in_p) v(in_n) v(out_p) v(out_n) v(en)
.endc
.end
