// ------------------------------------------------------------------------------
// decim_tb.sv   sinc3 on the model bitstream against a reference
// ------------------------------------------------------------------------------
module decim_tb;

  typedef int weights_t[];

  localparam int QUIET_RATIO = 32;
  localparam int FAST_RATIO  = 16;
  localparam int FULL_SCALE  = 32768;
  localparam int RESET_WORDS = 3;
  localparam int MODE_WORDS  = 6;
  localparam int MESSAGES    = 10;

  // The three integrators are registered in series, so the word written at
  // clock n ends with the bit sampled three clocks earlier.
  localparam int LATENCY = 3;

  logic        clk, rst_n, mode, bit_in, bit_out, valid;
  logic        use_model, constant;
  logic [15:0] data;
  real         vin, x1, x2;

  bit       history[];
  weights_t quiet_kernel, fast_kernel;
  int       failures = 0;

  modulator_model model (
    .clk     (clk),
    .vin     (vin),
    .bit_out (bit_out),
    .x1      (x1),
    .x2      (x2)
  );

  sinc3 dut (
    .clk    (clk),
    .rst_n  (rst_n),
    .mode   (mode),
    .bit_in (bit_in),
    .data   (data),
    .valid  (valid)
  );

  assign bit_in = use_model ? bit_out : constant;

  initial clk = 1'b0;
  always #5 clk = ~clk;

  // ============================================================================
  // Reference sinc3
  // ============================================================================

  function automatic weights_t convolve(weights_t first, weights_t second);
    weights_t result = new[first.size() + second.size() - 1];

    foreach (result[i]) result[i] = 0;
    foreach (first[i])
      foreach (second[j])
        result[i + j] += first[i] * second[j];
    return result;
  endfunction

  // Three boxcars of length R give the 3R - 2 taps of the sinc3 response
  function automatic weights_t sinc3_kernel(int ratio);
    weights_t box;

    box = new[ratio];
    foreach (box[i]) box[i] = 1;
    return convolve(convolve(box, box), box);
  endfunction

  // Direct sum over the bits that end at clock last, scaled to +-32768 and clipped
  function automatic int reference_word(bit fast, int last);
    weights_t kernel;
    int       ratio, sum;

    kernel = fast ? fast_kernel : quiet_kernel;
    ratio  = fast ? FAST_RATIO : QUIET_RATIO;
    sum    = 0;
    foreach (kernel[j])
      sum += kernel[j] * (history[last - j] ? 1 : -1);

    sum = sum * (FULL_SCALE / (ratio * ratio * ratio));
    return (sum > FULL_SCALE - 1) ? FULL_SCALE - 1 : sum;
  endfunction

  task automatic fail(string message);
    failures++;
    if (failures <= MESSAGES) $display("decim_tb: %s", message);
  endtask

  // ============================================================================
  // Run
  // ============================================================================

  initial begin
    string stream;
    int    clocks, switch_at, start, holdoff, ratio, steps, expected, words;
    bit    positive, word_end, due;
    real   x1_peak, x2_peak;

    stream    = model_config::text("stream", "model");
    clocks    = int'(model_config::number("clocks", 16384.0));
    switch_at = int'(model_config::number("switch_at", 0.0));
    vin       = model_config::number("dc", 0.0);
    positive  = $test$plusargs("positive");
    mode      = (model_config::text("mode", "quiet") == "fast");

    if (stream != "model" && stream != "ones" && stream != "zeros")
      $fatal(1, "decim_tb: stream must be model, ones or zeros, not %s", stream);
    use_model = (stream == "model");
    constant  = (stream == "ones");

    quiet_kernel = sinc3_kernel(QUIET_RATIO);
    fast_kernel  = sinc3_kernel(FAST_RATIO);
    history      = new[clocks + 1];
    words        = 0;
    x1_peak      = 0.0;
    x2_peak      = 0.0;

    // Reset across four clocks, released after a falling edge
    rst_n = 1'b0;
    repeat (4) @(negedge clk);
    rst_n   = 1'b1;
    start   = 0;
    holdoff = RESET_WORDS;

    // Inputs are set and recorded after each falling edge, and the outputs
    // of rising edge n are read at the falling edge that follows it.
    for (int n = 1; n <= clocks; n++) begin
      if (n == switch_at) begin
        mode    = !mode;
        start   = n;
        holdoff = MODE_WORDS;
      end
      history[n] = bit_in;

      @(negedge clk);

      if ((x1 < 0.0 ? -x1 : x1) > x1_peak) x1_peak = (x1 < 0.0) ? -x1 : x1;
      if ((x2 < 0.0 ? -x2 : x2) > x2_peak) x2_peak = (x2 < 0.0) ? -x2 : x2;

      // Strobe schedule from the last reset or MODE change
      ratio    = mode ? FAST_RATIO : QUIET_RATIO;
      steps    = n - start;
      word_end = (steps > 0) && (steps % ratio == 0);
      due      = word_end && (steps / ratio > holdoff);

      if (valid !== due)
        fail($sformatf("clock %0d, word %0d after %s: VALID %b, expected %b",
                       n, steps / ratio, (start == 0) ? "reset" : "MODE change", valid, due));
      if (valid !== 1'b1) continue;
      words++;

      // Word against the reference
      if (n - LATENCY - (3 * ratio - 2) < 0) begin
        fail($sformatf("clock %0d: VALID before a whole window of bits since reset", n));
        continue;
      end
      expected = reference_word(mode, n - LATENCY);
      if (data !== 16'(expected))
        fail($sformatf("clock %0d: DATA %0d, expected %0d", n, $signed(data), expected));
      if (positive && (data[15] !== 1'b0 || data === 16'd0))
        fail($sformatf("clock %0d: DATA %0d is not positive", n, $signed(data)));
    end

    $display("decim_tb: stream %s, %0d words checked, x1 peak %.3f V, x2 peak %.3f V",
             stream, words, x1_peak, x2_peak);
    $display("decim_tb: result %0d failures", failures);
    $finish;
  end

endmodule
