/* a hand-typed netlist in the form yosys writes: two cells, an alias, a bus */
module epiq_ctrl(CLK, RDY, DET, \KT[0] , \KT[1] );
  input CLK;
  wire CLK;
  input RDY;
  wire RDY;
  output DET;
  wire DET;
  output \KT[0] ;
  wire \KT[0] ;
  output \KT[1] ;
  wire \KT[1] ;
  wire _0_;
  wire [1:0] q;
  sky130_fd_sc_hd__dfrtp_1 _1_ (
    .Q(q[0]),
    .RESET_B(RDY),
    .D(_0_),
    .CLK(CLK)
  );
  sky130_fd_sc_hd__nand2_1 _2_ (
    .Y(_0_),
    .B(RDY),
    .A(q[0])
  );
  sky130_fd_sc_hd__conb_1 _3_ (
    .LO(\KT[1] ),
    .HI()
  );
  assign DET = q[0];
  assign \KT[0] = _0_;
endmodule
