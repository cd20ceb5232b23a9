/* Three cells in the form Yosys writes */

module small(CLK, RST_N, A, Y);
  input CLK;
  wire CLK;
  input RST_N;
  wire RST_N;
  input A;
  wire A;
  output Y;
  wire Y;
  wire _0_;
  wire \held[1] ;
  sky130_fd_sc_hd__clkinv_1 _1_ (
    .A(A),
    .Y(_0_)
  );
  sky130_fd_sc_hd__dfrtp_1 \stage[1] (
    .CLK(CLK),
    .D(_0_),
    .Q(\held[1] ),
    .RESET_B(RST_N)
  );
  sky130_fd_sc_hd__nand2_1 _2_ (
    .B(\held[1] ),
    .A(A),
    .Y(Y)
  );
endmodule
