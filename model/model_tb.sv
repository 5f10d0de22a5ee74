// ------------------------------------------------------------------------------
// model_tb.sv   Verilator harness that drives the model and logs bits
// ------------------------------------------------------------------------------
module model_tb;

  logic clk;
  logic bit_out;
  real  vin, x1, x2;

  modulator_model dut (
    .clk     (clk),
    .vin     (vin),
    .bit_out (bit_out),
    .x1      (x1),
    .x2      (x2)
  );

  initial clk = 1'b0;
  always #5 clk = ~clk;

  initial begin
    string path, mode;
    real   fs, amplitude, frequency, dc, x1_peak, x2_peak;
    int    clocks, fd;

    mode      = model_config::text("mode", "quiet");
    fs        = model_config::sample_rate(mode);
    amplitude = model_config::number("amplitude", 0.0);
    frequency = model_config::number("frequency", 0.0);
    dc        = model_config::number("dc", 0.0);
    clocks    = int'(model_config::number("clocks", 65536.0));
    path      = model_config::text("out", "bits.txt");

    fd = $fopen(path, "w");
    if (fd == 0) $fatal(1, "model: cannot write %s", path);

    x1_peak = 0.0;
    x2_peak = 0.0;

    // Input set before each rising edge, decision and states read after it
    for (int n = 0; n < clocks; n++) begin
      vin = dc + amplitude * $sin(2.0 * model_config::PI * (frequency * n / fs));
      @(posedge clk);
      @(negedge clk);
      $fwrite(fd, "%0d\n", bit_out);
      if ((x1 < 0.0 ? -x1 : x1) > x1_peak) x1_peak = (x1 < 0.0) ? -x1 : x1;
      if ((x2 < 0.0 ? -x2 : x2) > x2_peak) x2_peak = (x2 < 0.0) ? -x2 : x2;
    end
    $fclose(fd);

    model_config::check_used();

    $display("x1_peak_v = %.9f", x1_peak);
    $display("x2_peak_v = %.9f", x2_peak);
    $finish;
  end

endmodule
