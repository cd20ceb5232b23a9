# Flops of tda_seq kept apart

# READY and CLAMP1_N always hold the same value. Keep them on flops of their own, as
# scripts/synth_seq.tcl does, so that the clamp output carries no second port load.
yosys setattr -set keep 1 t:\$adff t:\$aldff
