module pledith_dither (
  input  logic clk,
  input  logic reset_n,
  input  logic dither_enable,
  output logic dither_up,
  output logic dither_down
);

  localparam logic [22:0] Seed = 23'h000001;

  logic [1:0]  enable_sync;
  logic [22:0] state;
  logic        feedback;

  // enable synchroniser
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) enable_sync <= 2'b00;
    else          enable_sync <= {enable_sync[0], dither_enable};
  end

  // x^23 + x^18 + 1, with the zero state spliced into the sequence
  assign feedback = state[22] ^ state[17] ^ ~|state[21:0];

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) state <= Seed;
    else          state <= {state[21:0], feedback};
  end

  assign dither_up   = enable_sync[1] &  state[22];
  assign dither_down = enable_sync[1] & ~state[22];

endmodule
