MOSFET with a multiplier, which the capacitance count does not take

vdd vdd 0 {vdd}
xn out in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2
cload out 0 100f

.control
tran 5p 10n
.endc
.end
