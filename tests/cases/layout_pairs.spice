* Pairs over and under budget, hand-made
.subckt pairs VSS
Cw0 xa1_c VSS 1.03e-15
Cw1 xb1_c VSS 1.00e-15
Cw2 xa2_c VSS 1.00e-15
Cw3 xb2_c VSS 1.03e-15
Cw4 xa1_set VSS 2.03e-15
Cw5 xb1_set VSS 2.00e-15
Cw6 qa VSS 3.00e-15
Cw7 qb VSS 3.05e-15
.ends pairs
