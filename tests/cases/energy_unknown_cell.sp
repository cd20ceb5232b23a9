Instance of a cell that no netlist defines

vdd vdd 0 {vdd}
xinv in out vdd 0 inverter_missing wn=1
cload out 0 100f

.control
tran 5p 10n
.endc
.end
