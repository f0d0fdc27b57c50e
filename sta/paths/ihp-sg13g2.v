// ----------------------------------------------------------------------------
// ihp-sg13g2.v  timed path of the sg13g2 CI sample, port to port
// ----------------------------------------------------------------------------
module path_ihp_sg13g2 (DIN, DOUT);
  input  DIN;
  output DOUT;

  wire n1, n2, n3, n4;

  sg13g2_inv_1    u1 (.A(DIN), .Y(n1));
  sg13g2_buf_1    u2 (.A(n1), .X(n2));
  sg13g2_nand2_1  u3 (.A(n2), .B(1'b1), .Y(n3));
  sg13g2_ebufn_2  u4 (.A(n3), .TE_B(1'b0), .Z(n4));
  sg13g2_buf_8    u5 (.A(n4), .X(DOUT));
endmodule
