`timescale 1ns/1ps
// behaviour of the kit's clock gate for Icarus, whose kit model uses timing forms Icarus lacks
module sg13g2_lgcp_1 (
  output GCLK,
  input  CLK,
  input  GATE
);

  reg enable;

  always @(CLK or GATE)
    if (!CLK) enable = GATE;

  assign GCLK = CLK & enable;

endmodule
