// ------------------------------------------------------------------------------
// decim_reset_tb.sv   unknown outputs of sinc3 after reset
// ------------------------------------------------------------------------------
`timescale 1ns / 1ps

module decim_reset_tb;

  logic        clk    = 1'b0;
  logic        rst_n  = 1'b1;
  logic        mode   = 1'b0;
  logic        bit_in = 1'b0;
  logic [15:0] data;
  logic        valid;

  int unsigned unknowns = 0;
  bit          armed    = 1'b0;
  int          seed     = 7;

  sinc3 dut (
    .clk    (clk),
    .rst_n  (rst_n),
    .mode   (mode),
    .bit_in (bit_in),
    .data   (data),
    .valid  (valid)
  );

  always #5 clk = ~clk;

  // ============================================================================
  // Unknown output bits
  // ============================================================================

  task automatic count_unknowns();
    logic [16:0] outputs;

    outputs = {data, valid};
    for (int i = 0; i < 17; i++)
      if (armed && (outputs[i] === 1'bx || outputs[i] === 1'bz)) unknowns++;
  endtask

  always @(negedge clk) count_unknowns();

  // ============================================================================
  // Stimulus
  // ============================================================================

  task automatic run(int clocks);
    repeat (clocks) begin
      @(negedge clk);
      bit_in = $random(seed);
    end
  endtask

  // Reset is asserted away from the clock edges and checked before the next
  // edge, so only the asynchronous path can clear the outputs.
  task automatic assert_reset();
    #2 rst_n = 1'b0;
    armed = 1'b1;
    #1 count_unknowns();
  endtask

  initial begin
    // Quiet mode from power-up, reset ahead of the first clock edge
    assert_reset();
    run(3);
    rst_n = 1'b1;
    run(8 * 32);

    // MODE change in mid-word
    run(13);
    mode = 1'b1;
    run(10 * 16);

    // Reset in the fast mode
    assert_reset();
    run(4);
    rst_n = 1'b1;
    run(8 * 16 + 5);

    // MODE change while reset is asserted
    assert_reset();
    run(2);
    mode = 1'b0;
    run(2);
    rst_n = 1'b1;
    run(10 * 32);

    // MODE change back to quiet in mid-word
    mode = 1'b1;
    run(16 * 4 + 9);
    mode = 1'b0;
    run(10 * 32);

    $display("unknowns = %0d", unknowns);
    $finish;
  end

endmodule
