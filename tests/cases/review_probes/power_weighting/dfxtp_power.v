// ------------------------------------------------------------------
// dfxtp_power.v: one dfxtp_1 flop for power checks
// ------------------------------------------------------------------
module dfxtp_power_top (CLK, D, Q);
  input  CLK;
  input  D;
  output Q;

  sky130_fd_sc_hd__dfxtp_1 flop (.CLK(CLK), .D(D), .Q(Q));
endmodule
