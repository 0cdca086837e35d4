// ------------------------------------------------------------------
// probe_dff.v: one-flop designs for the weighting probe
// ------------------------------------------------------------------
module probe_top (CLK, D, Q);
  input  CLK;
  input  D;
  output Q;

  probe_dff flop (.CLK(CLK), .D(D), .Q(Q));
endmodule

module probe_split_top (CLK, D, Q);
  input  CLK;
  input  D;
  output Q;

  probe_dff_split flop (.CLK(CLK), .D(D), .Q(Q));
endmodule
