Card cut in the middle of a parameter expression

vdd vdd 0 {vdd}
xn out in 0 0 sky130_fd_pr__nfet_01v8 w={2*(1+0.29} l=0.15
cload out 0 100f

.control
tran 5p 10n
.endc
.end
