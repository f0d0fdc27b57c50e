// ----------------------------------------------------------------------------
// ccs_net.v  One inverter driving one clock inverter
// ----------------------------------------------------------------------------

module ccs_net (
  input  wire in,
  output wire out
);

  wire drive;

  sky130_fd_sc_hd__inv_1    driver   (.A(in),    .Y(drive));
  sky130_fd_sc_hd__clkinv_8 receiver (.A(drive), .Y(out));

endmodule
