`timescale 1ns/1ps
// d_cosim takes the inputs, then the outputs, in port order
module pledith_control_cosim (
  input         clk,
  input         reset_n,
  input         test,
  input         dither_enable,
  input         bit_in,
  output        dither_up,
  output        dither_down,
  output        test_select,
  output [10:0] count,
  output        count_valid
);

  pledith_control control (
    .clk           (clk),
    .reset_n       (reset_n),
    .test          (test),
    .dither_enable (dither_enable),
    .\bit          (bit_in),
    .dither_up     (dither_up),
    .dither_down   (dither_down),
    .test_select   (test_select),
    .count         (count),
    .count_valid   (count_valid)
  );

endmodule
