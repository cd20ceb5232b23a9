* run at tt, 1.8 V, 27 C
.param vdd=1.8
vinp in_p_source 0 pwl(0.0000n 0 15.0000n 0 15.0500n {vdd} 17.5000n {vdd} 17.5500n 0 19.0000n 0 19.0500n {vdd} 21.5000n {vdd} 21.5500n 0 23.0000n 0 23.0500n {vdd} 25.5000n {vdd} 25.5500n 0)
rinp in_p_source in_p 200
vinn in_n_source 0 pwl(0.0000n 0 15.0000n 0 15.0500n {vdd} 17.5000n {vdd} 17.5500n 0 19.0040n 0 19.0540n {vdd} 21.5000n {vdd} 21.5500n 0 22.9960n 0 23.0460n {vdd} 25.5000n {vdd} 25.5500n 0)
rinn in_n_source in_n 200
c1 in_p 0 1p
c2 in_n 0 1p
.control
tran 5p 29.5n
rusage tranpoints totalcputime
.endc
.end
