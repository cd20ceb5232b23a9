* Common bench fixture: supplies, the IP and its output loads

* supplies: the output load buffers have their own
vdd vdd 0 {vdd}
vload vload 0 {vdd}

xdut clk rst_n en in_p in_n out_p out_n ready vdd 0 tda_top

* loads: a buf_4 input and 20 fF on each output
xloadp out_p 0 0 vload vload loadp sky130_fd_sc_hd__buf_4
xloadn out_n 0 0 vload vload loadn sky130_fd_sc_hd__buf_4
cloadp out_p 0 20f
cloadn out_n 0 20f
cready ready 0 20f
