// ----------------------------------------------------------------------------
// sky130hd.v  timed path of the sky130hd CI sample
// ----------------------------------------------------------------------------
module path_sky130hd (CLK, DIN);
  input CLK;
  input DIN;

  wire clock_n, launch_q, n1, n2, n3, n4, capture_d;

  sky130_fd_sc_hd__clkinv_8  uclock   (.A(CLK), .Y(clock_n));
  sky130_fd_sc_hd__dfxtp_1   ulaunch  (.CLK(clock_n), .D(DIN), .Q(launch_q));
  sky130_fd_sc_hd__inv_1     u1       (.A(launch_q), .Y(n1));
  sky130_fd_sc_hd__buf_1     u2       (.A(n1), .X(n2));
  sky130_fd_sc_hd__nand2_1   u3       (.A(n2), .B(1'b1), .Y(n3));
  sky130_fd_sc_hd__ebufn_4   u4       (.A(n3), .TE_B(1'b0), .Z(n4));
  sky130_fd_sc_hd__clkinv_8  u5       (.A(n4), .Y(capture_d));
  sky130_fd_sc_hd__dfxtp_1   ucapture (.CLK(clock_n), .D(capture_d), .Q());
endmodule
