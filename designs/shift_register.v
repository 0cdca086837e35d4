// ----------------------------------------------------------------------
// shift_register.v: four-stage shift register for mapping
// ----------------------------------------------------------------------
module shift_register (clk, din, dout);
  input  clk;
  input  din;
  output dout;

  reg [3:0] stages;

  always @(posedge clk)
    stages <= {stages[2:0], din};

  assign dout = stages[3];
endmodule
