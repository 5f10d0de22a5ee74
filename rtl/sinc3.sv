// ------------------------------------------------------------------------------
// sinc3.sv   third-order decimator of the modulator bitstream
// ------------------------------------------------------------------------------
module sinc3 (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        mode,
  input  logic        bit_in,
  output logic [15:0] data,
  output logic        valid
);

  localparam int WIDTH         = 17;
  localparam int RESET_WORDS   = 3;
  localparam int MODE_WORDS    = 6;

  logic signed [WIDTH-1:0] sample;
  logic signed [WIDTH-1:0] integral1, integral2, integral3;
  logic signed [WIDTH-1:0] delay1, delay2, delay3;
  logic signed [WIDTH-1:0] comb1, comb2, comb3, scaled;
  logic        [4:0]       phase;
  logic        [2:0]       holdoff;
  logic                    mode_used, word_end, mode_change;

  // ============================================================================
  // Integrators at fs on +-1
  // ============================================================================

  // The state wraps modulo 2^17, which the combs undo as long as a word
  // stays within +-65535; full scale in the quiet mode is +-32768.
  assign sample = bit_in ? WIDTH'(1) : -WIDTH'(1);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      integral1 <= '0;
      integral2 <= '0;
      integral3 <= '0;
    end else begin
      integral1 <= integral1 + sample;
      integral2 <= integral2 + integral1;
      integral3 <= integral3 + integral2;
    end

  // ============================================================================
  // Word phase and mode
  // ============================================================================

  assign mode_change = (mode != mode_used);
  assign word_end    = (phase == (mode_used ? 5'd15 : 5'd31));

  // The mode is taken on the clock while RST_N is low, which the running
  // clock of the reset allows, because a flop cannot load an input
  // asynchronously. At the release mode_used already equals MODE, so a
  // release that meets this flop's setup or hold leaves it unchanged.
  /* verilator lint_off SYNCASYNCNET */
  always_ff @(posedge clk)
    if (!rst_n || mode_change)
      mode_used <= mode;
  /* verilator lint_on SYNCASYNCNET */

  // A MODE change restarts the word, so the first word of the new mode is
  // a whole one and the hold-off counts words of the new length.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      phase <= '0;
    else if (mode_change)
      phase <= '0;
    else
      phase <= word_end ? '0 : phase + 5'd1;

  // ============================================================================
  // Combs at fs / R
  // ============================================================================

  assign comb1 = integral3 - delay1;
  assign comb2 = comb1 - delay2;
  assign comb3 = comb2 - delay3;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      delay1 <= '0;
      delay2 <= '0;
      delay3 <= '0;
    end else if (word_end && !mode_change) begin
      delay1 <= integral3;
      delay2 <= comb1;
      delay3 <= comb2;
    end

  // ============================================================================
  // Scale, clip and hold-off
  // ============================================================================

  // R^3 is 32768 quiet and 4096 fast, so the fast word is shifted by three
  assign scaled = mode_used ? (comb3 <<< 3) : comb3;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      data    <= '0;
      valid   <= 1'b0;
      holdoff <= 3'(RESET_WORDS);
    end else if (mode_change) begin
      valid   <= 1'b0;
      holdoff <= 3'(MODE_WORDS);
    end else if (word_end) begin
      data    <= (scaled > WIDTH'(32767)) ? 16'sd32767 : scaled[15:0];
      valid   <= (holdoff == '0);
      holdoff <= (holdoff == '0) ? '0 : holdoff - 3'd1;
    end else begin
      valid <= 1'b0;
    end

endmodule
