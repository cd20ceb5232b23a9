Latch noise at the crossing
vsrcp srcp 0 1.8
rsrcp srcp in_p 200
c1 in_p 0 1p
.control
op
noise v(in_p) vsrcp dec 20 1e6 1e10
rusage totalcputime
.endc
.end
