* Stage netlist whose include is missing

.include energy_nowhere.sp

.subckt stage a y vdd vss
xinv a y vdd vss inverter
.ends stage
