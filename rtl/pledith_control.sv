module pledith_control (
  input  logic        clk,
  input  logic        reset_n,
  input  logic        test,
  input  logic        dither_enable,
  input  logic        \bit ,
  output logic        dither_up,
  output logic        dither_down,
  output logic        test_select,
  output logic [10:0] count,
  output logic        count_valid
);

  logic [1:0] reset_sync;
  logic       reset_sync_n;
  logic [1:0] test_sync;
  logic       test_delayed;
  logic       gate_enable;
  logic       gated_clk;
  logic       bit_sample;
  logic [4:0] wait_count;
  logic [9:0] clock_count;

  // reset asserts at once, releases on clk
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) reset_sync <= 2'b00;
    else          reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_sync_n = reset_sync[1];

  // test synchroniser
  always_ff @(posedge clk or negedge reset_sync_n) begin
    if (!reset_sync_n) begin
      test_sync    <= 2'b00;
      test_delayed <= 1'b0;
    end else begin
      test_sync    <= {test_sync[0], test};
      test_delayed <= test_sync[1];
    end
  end

  assign test_select = test_sync[1];

  pledith_dither dither (
    .clk           (clk),
    .reset_n       (reset_sync_n),
    .dither_enable (dither_enable),
    .dither_up     (dither_up),
    .dither_down   (dither_down)
  );

  // The gate stays open one clock after test falls, so the counters see
  // an edge with test low and clear before the next test.
  assign gate_enable = test_sync[1] | test_delayed;

  sg13g2_lgcp_1 clock_gate (
    .GCLK (gated_clk),
    .CLK  (clk),
    .GATE (gate_enable)
  );

  // bit settles from the rising edge, so take it on the falling one
  always_ff @(negedge gated_clk or negedge reset_sync_n) begin
    if (!reset_sync_n) bit_sample <= 1'b0;
    else               bit_sample <= \bit ;
  end

  // wait, then count ones over 1024 clocks
  always_ff @(posedge gated_clk or negedge reset_sync_n) begin
    if (!reset_sync_n) begin
      wait_count  <= '0;
      clock_count <= '0;
      count       <= '0;
      count_valid <= 1'b0;
    end else if (!test_sync[1]) begin
      wait_count  <= '0;
      clock_count <= '0;
      count       <= '0;
      count_valid <= 1'b0;
    end else if (!wait_count[4]) begin
      wait_count <= wait_count + 5'd1;
    end else if (!count_valid) begin
      count       <= count + {10'd0, bit_sample};
      clock_count <= clock_count + 10'd1;
      count_valid <= &clock_count;
    end
  end

endmodule
