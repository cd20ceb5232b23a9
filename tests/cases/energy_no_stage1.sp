Power deck that does not include stage 1

vdd vdd 0 {vdd}
cload out 0 100f

.control
save i(vdd)
tran 5p 10n
meas tran supply avg i(vdd) from=1n to=9n
.endc
.end
