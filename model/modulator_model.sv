// ------------------------------------------------------------------------------
// modulator_model.sv   real-number model of the second-order loop
// ------------------------------------------------------------------------------
module modulator_model (
  input  logic clk,
  input  real  vin,
  output logic bit_out,
  output real  x1,
  output real  x2
);

  string mode;
  real   a1, b1, a2, b2, g, vref, a1_input;
  real   comparator_offset, input_offset, noise_sigma, half_period;
  real   gain[2], leak[2], tau[2], slew[2], vsat[2];
  longint unsigned noise_state;

  // ============================================================================
  // Nonideal integrator, after Davis and Fischer, "Behavioral modeling of
  // delta-sigma modulators", section 3
  // ============================================================================

  // Output step reached in the settling time, equation 3
  function automatic real settle(real step, real time_constant, real slew_rate, real period);
    real size, sign;

    size = (step < 0.0) ? -step : step;
    sign = (step < 0.0) ? -1.0 : 1.0;

    if (slew_rate <= 0.0)
      return step * (1.0 - $exp(-period / time_constant));
    if (time_constant <= 0.0)
      return (size <= slew_rate * period) ? step : sign * slew_rate * period;

    if (size <= slew_rate * time_constant)
      return step * (1.0 - $exp(-period / time_constant));
    if (size < slew_rate * (period + time_constant))
      return step - sign * slew_rate * time_constant
                  * $exp(-(period + time_constant - size / slew_rate) / time_constant);
    return sign * slew_rate * period;
  endfunction

  // Gain and leak, settling, then the output clip
  function automatic real integrate(bit k, real state, real delta);
    real target, next;

    target = leak[k] * state + gain[k] * delta;

    // Ideal settling takes the target itself, so the loop with every effect
    // off repeats the difference equations bit for bit.
    if (tau[k] <= 0.0 && slew[k] <= 0.0)
      next = target;
    else
      next = state + settle(target - state, tau[k], slew[k], half_period);

    if (vsat[k] > 0.0 && next > vsat[k])  next = vsat[k];
    if (vsat[k] > 0.0 && next < -vsat[k]) next = -vsat[k];
    return next;
  endfunction

  // ============================================================================
  // Seeded Gaussian noise
  // ============================================================================

  function automatic real uniform();
    longint unsigned z;

    noise_state = noise_state + 64'h9e3779b97f4a7c15;
    z = noise_state;
    z = (z ^ (z >> 30)) * 64'hbf58476d1ce4e5b9;
    z = (z ^ (z >> 27)) * 64'h94d049bb133111eb;
    z = z ^ (z >> 31);
    return (real'(z >> 11) + 1.0) * 2.0 ** -53;
  endfunction

  function automatic real gaussian();
    real radius, angle;

    radius = $sqrt(-2.0 * $ln(uniform()));
    angle  = 2.0 * model_config::PI * uniform();
    return radius * $cos(angle);
  endfunction

  // ============================================================================
  // Parameters
  // ============================================================================

  initial begin
    real  fs, gain_db, open_loop, gbw, beta, load, bench_load, scale;
    real  alpha_of[2];
    string name;

    mode = model_config::text("mode", "quiet");
    fs   = model_config::sample_rate(mode);

    a1   = model_config::number("a1", 0.2);
    b1   = model_config::number("b1", 0.2);
    a2   = model_config::number("a2", 0.4);
    b2   = model_config::number("b2", 0.16);
    g    = model_config::modal(mode, "g", model_config::resonator(mode));
    vref = model_config::number("vref", 0.6);

    // Cs carries both the input and the DAC charge in int1
    alpha_of[0] = a1 + g;
    alpha_of[1] = a2 + b2;

    half_period = 0.5 / fs - model_config::number("gap", 2e-9);
    if (half_period <= 0.0) $fatal(1, "model: gap leaves no settling time");

    for (int k = 0; k < 2; k++) begin
      name = $sformatf("ota%0d_", k + 1);

      gain_db = model_config::modal(mode, {name, "a0_db"}, 0.0);
      if (gain_db > 0.0) begin
        open_loop = 10.0 ** (gain_db / 20.0);
        gain[k]   = open_loop / (open_loop + 1.0 + alpha_of[k]);
        leak[k]   = (open_loop + 1.0) / (open_loop + 1.0 + alpha_of[k]);
      end else begin
        gain[k] = 1.0;
        leak[k] = 1.0;
      end

      // GBW and SR scale with load when the bench that measured them drove another one
      load       = model_config::modal(mode, {name, "load"}, 0.0);
      bench_load = model_config::modal(mode, {name, "bench_load"}, 0.0);
      scale      = (load > 0.0 && bench_load > 0.0) ? load / bench_load : 1.0;

      // ota2 has no parasitic estimate, so its default feedback factor is the capacitor ratio alone
      gbw     = model_config::modal(mode, {name, "gbw"}, 0.0);
      beta    = model_config::modal(mode, {name, "beta"}, (k == 0) ? 0.8 : 1.0 / (1.0 + alpha_of[k]));
      tau[k]  = model_config::modal(mode, {name, "tau"}, 0.0);
      if (tau[k] <= 0.0 && gbw > 0.0)
        tau[k] = scale / (2.0 * model_config::PI * gbw * beta);

      slew[k] = model_config::modal(mode, {name, "sr"}, 0.0) / scale;
      vsat[k] = model_config::modal(mode, {name, "vsat"}, 0.0);
    end

    comparator_offset = model_config::modal(mode, "comparator_offset", 0.0);
    input_offset      = model_config::modal(mode, "offset", 0.0);
    a1_input          = a1 * (1.0 + model_config::modal(mode, "cs_ratio", 0.0));

    // In-band rms over a white spectrum up to fs / 2
    noise_sigma = model_config::modal(mode, "noise_vrms", 0.0)
                * $sqrt(model_config::oversampling(mode));
    noise_state = longint'(model_config::number("seed", 1.0));

    x1 = 0.0;
    x2 = 0.0;
    bit_out = 1'b1;
  end

  // ============================================================================
  // One clock, decision at the start of p1 and integration in p2
  // ============================================================================

  always @(posedge clk) begin
    real y, u, delta1, delta2;

    y = (x2 >= comparator_offset) ? 1.0 : -1.0;
    bit_out <= (y > 0.0);

    u = vin + input_offset;
    if (noise_sigma > 0.0) u = u + noise_sigma * gaussian();

    delta1 = a1_input * u - b1 * vref * y - g * x2;
    delta2 = a2 * x1 - b2 * vref * y;

    x1 <= integrate(1'b0, x1, delta1);
    x2 <= integrate(1'b1, x2, delta2);
  end

endmodule
