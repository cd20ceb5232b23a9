wrdata format probe
* IN_N rises 10 ps after IN_P, both with 50 ps ramps
vp in_p 0 pulse(0 1.8 1n 50p 50p 2.45n 4n)
vn in_n 0 pulse(0 1.8 1.01n 50p 50p 2.45n 4n)
rp in_p out_p 1k
cp out_p 0 100f
rn in_n out_n 1k
cn out_n 0 100f
ven en 0 pwl(0 0 1n 1.8)
.tran 10p 10n
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata transfer_probe.dat v(in_p) v(in_n) v(out_p) v(out_n) v(en)
.endc
.end
