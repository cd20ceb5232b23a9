* Capacitor line with a missing field, hand-made
.subckt unparsed VSS
Cw0 xa1_c VSS 1.5e-15
Cw1 xb1_c 1.5e-15
.ends unparsed
