* Every reported net, one long-path fall node of IN_N over budget, hand-made
.subckt full_over IN_P IN_N OUT_P OUT_N VSS
Cw0 xa1_c VSS 10.61e-15
Cw1 xb1_c VSS 10.60e-15
Cw2 xa2_c VSS 10.62e-15
Cw3 xb2_c VSS 10.62e-15
Cw4 qa VSS 19.70e-15
Cw5 qb VSS 19.73e-15
Cw6 qba VSS 19.28e-15
Cw7 qbb VSS 19.25e-15
Cw8 qa qba 9.0e-15
Cw9 qb qbb 9.0e-15
Cw10 xa1_set VSS 5.02e-15
Cw11 xb1_set VSS 5.01e-15
Cw12 xa2_set VSS 5.00e-15
Cw13 xb2_set VSS 5.00e-15
Cw14 xa1_fall_s VSS 3.16e-15
Cw15 xb1_fall_s VSS 3.16e-15
Cw16 xa2_fall_s VSS 3.15e-15
Cw17 xb2_fall_s VSS 3.17e-15
Cw18 xa1_fall_l VSS 5.50e-15
Cw19 xb1_fall_l VSS 5.53e-15
Cw20 xa2_fall_l VSS 5.50e-15
Cw21 xb2_fall_l VSS 5.60e-15
Cw22 xa1_reset VSS 4.38e-15
Cw23 xb1_reset VSS 4.38e-15
Cw24 xa2_reset VSS 4.40e-15
Cw25 xb2_reset VSS 4.36e-15
Cw26 xa1_early VSS 12.9e-15
Cw27 xb1_early VSS 12.9e-15
Cw28 xa2_early VSS 12.9e-15
Cw29 xb2_early VSS 12.9e-15
Cw30 xa1_xshort_n1 VSS 3.5e-15
Cw31 xb1_xshort_n1 VSS 3.5e-15
Cw32 xa2_xshort_n1 VSS 3.5e-15
Cw33 xb2_xshort_n1 VSS 3.5e-15
Cw34 xa1_xlong_n1 VSS 3.9e-15
Cw35 xb1_xlong_n1 VSS 3.9e-15
Cw36 xa2_xlong_n1 VSS 3.9e-15
Cw37 xb2_xlong_n1 VSS 3.9e-15
Cw38 xa1_short VSS 9.1e-15
Cw39 xb1_short VSS 9.1e-15
Cw40 xa2_short VSS 9.1e-15
Cw41 xb2_short VSS 9.1e-15
Cw42 lp_1 VSS 8.0e-15
Cw43 ln_1 VSS 8.2e-15
Cw44 lp_2 VSS 8.0e-15
Cw45 ln_2 VSS 8.0e-15
Cw46 xa1_xfilter_x VSS 4.2e-15
Cw47 xb1_xfilter_x VSS 4.2e-15
Cw48 xa2_xfilter_x VSS 4.2e-15
Cw49 xb2_xfilter_x VSS 4.2e-15
Cw50 xa1_done VSS 3.7e-15
Cw51 xb1_done VSS 3.7e-15
Cw52 xa2_done VSS 3.7e-15
Cw53 xb2_done VSS 3.7e-15
Cw54 IN_P VSS 23.4e-15
Cw55 IN_N VSS 23.5e-15
Cw56 OUT_P VSS 10.7e-15
Cw57 OUT_N VSS 10.6e-15
.ends full_over
