Inverter driving 100 fF, one rise of its output per 4 ns conversion

.subckt inverter a y vdd vss wn=1
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={2*wn} l=0.15 ad={0.58*wn} as={0.58*wn} pd={2*(2*wn+0.29)} ps={2*(2*wn+0.29)}
.ends inverter

* supply with a sense source, and the input falling once per conversion
vdd vdd 0 {vdd}
vsense vdd vdd_inverter 0
vin in 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
xinv in out vdd_inverter 0 inverter wn=1
cload out 0 100f

.control
save i(vsense) v(vdd)
tran 5p 18.5n
meas tran rail avg v(vdd) from=2.5n to=18.5n
meas tran supply avg i(vsense) from=2.5n to=18.5n
.endc
.end
