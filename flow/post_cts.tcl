# Clock tree of tda_seq after CTS

# Drive the six flops straight from CLK. The tree builder always adds a root and a level of
# sink buffers, 0.4 ns at the slow corner, and with them the clamp outputs switch later than
# 1.2 ns after CLK. remove_buffers without arguments removes every buffer, the hold buffers of
# the repair after CTS among them, and the repair after global routing inserts those again.
puts "post_cts: removing the clock tree's [llength [get_cells clkbuf_*]] buffers and every other buffer"
remove_buffers
