Recovery trial with a lone IN_N edge
vsrcp srcp 0 pwl(0.000000000e+00 0 1.475000000e-09 0 1.525000000e-09 1.8 3.975000000e-09 1.8 4.025000000e-09 0)
vsrcn srcn 0 pwl(0.000000000e+00 0 1.475000000e-09 0 1.525000000e-09 1.8 3.975000000e-09 1.8 4.025000000e-09 0 5.475000000e-09 0 5.525000000e-09 1.8 7.975000000e-09 1.8 8.025000000e-09 0)
rsrcp srcp in_p 200
rsrcn srcn in_n 200
c1 in_p 0 1p
c2 in_n 0 1p
.control
tran 5p 10.5n 0 5p
rusage tranpoints totalcputime
.endc
.end
