`timescale 1ns / 1ps

module sdm;

  localparam real full_scale_v = 0.8;
  localparam real boltzmann = 1.380649e-23;
  localparam real pi = 3.14159265358979;

  real vref, a1, b1, g, a2, b2;
  real gain_m110_db, gain_m055_db, gain_db, gain_p055_db, gain_p110_db;
  real csum1, ci1, csum2, ci2, beta1, beta2;
  real ugf_hz, slew_vps, tau1_s, tau2_s, delay_s, overshoot, tphase_s;
  real temp_k, cnoise1_f, cnoise2_f, ota_noise_vrthz, ota_noise_inband_vrthz;
  real voffset, x_dc, amplitude, freq_hz, fs_hz, x_step;
  integer seed, cycles, step_cycle;
  string out;

  real sigma1, sigma2;
  real y1, y2, y1_peak, y2_peak;
  integer decision, count, out_file;
  integer random_state;
  real spare_normal;
  bit spare_ready;
  bit clk;

  // plusarg parsing

  function automatic bit is_number(input string text);
    int i, digits, exponent_digits;
    i = 0;
    digits = 0;
    if (text.len() > 0 && (text[0] == "+" || text[0] == "-"))
      i++;
    while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin
      digits++;
      i++;
    end
    if (i < text.len() && text[i] == ".") begin
      i++;
      while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin
        digits++;
        i++;
      end
    end
    if (digits == 0)
      return 0;
    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      if (i < text.len() && (text[i] == "+" || text[i] == "-"))
        i++;
      exponent_digits = 0;
      while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin
        exponent_digits++;
        i++;
      end
      if (exponent_digits == 0)
        return 0;
    end
    return i == text.len();
  endfunction

  function automatic bit is_integer(input string text);
    int i;
    i = (text.len() > 0 && (text[0] == "+" || text[0] == "-")) ? 1 : 0;
    if (i == text.len())
      return 0;
    for (; i < text.len(); i++)
      if (text[i] < "0" || text[i] > "9")
        return 0;
    return 1;
  endfunction

  function automatic string text_arg(input string name);
    string text;
    if (!$value$plusargs({name, "=%s"}, text) || text.len() == 0)
      $fatal(1, "error: parameter %s is missing (+%s=value)", name, name);
    return text;
  endfunction

  function automatic real real_arg(input string name);
    string text;
    real value;
    text = text_arg(name);
    if (!is_number(text) || $sscanf(text, "%g", value) != 1)
      $fatal(1, "error: parameter %s is not a number: %s", name, text);
    return value;
  endfunction

  function automatic integer integer_arg(input string name);
    string text;
    integer value;
    text = text_arg(name);
    if (!is_integer(text) || text.len() > 10 || $sscanf(text, "%d", value) != 1)
      $fatal(1, "error: parameter %s is not an integer: %s", name, text);
    return value;
  endfunction

  function automatic real positive(input string name, input real value);
    if (!(value > 0.0))
      $fatal(1, "error: parameter %s must be positive, not %g", name, value);
    return value;
  endfunction

  function automatic real non_negative(input string name, input real value);
    if (!(value >= 0.0))
      $fatal(1, "error: parameter %s must not be negative, not %g", name, value);
    return value;
  endfunction

  // loop elements

  // ota gain in dB over the output, held flat beyond 1.1 V
  function automatic real gain_at(input real y);
    real level[5], gain[5];
    int k;
    level = '{-1.1, -0.55, 0.0, 0.55, 1.1};
    gain = '{gain_m110_db, gain_m055_db, gain_db, gain_p055_db, gain_p110_db};
    if (y <= level[0])
      return gain[0];
    for (k = 1; k < 5; k++)
      if (y <= level[k])
        return gain[k - 1] + (gain[k] - gain[k - 1]) * (y - level[k - 1]) / (level[k] - level[k - 1]);
    return gain[4];
  endfunction

  // charge conservation at the virtual ground, with the ota input at -y/A in both phases, gives
  // p = (1 + A) / (1 + A + csum/ci), near 1 - (csum/ci)/A, where csum is every capacitor that
  // ph2 switches onto the virtual ground (sampling, feedback, resonator and plate wiring)
  function automatic real pole(input real y, input real csum, input real ci);
    real gain;
    gain = 10.0 ** (gain_at(y) / 20.0);
    return (1.0 + gain) / (1.0 + gain + csum / ci);
  endfunction

  // unsettled part of a step after a time in ph2
  // The output rests for delay_s, slews down to the knee at slew_vps tau / (1 + overshoot) and then
  // follows a double pole, knee e^-x (1 - overshoot x) with x the time since the knee over tau. The tail
  // leaves the knee at the slew rate and swings past the final value once, as integ_step does. A step
  // within the knee takes the same tail from its own size. The fit in benches/model_params.tcl solves
  // this law for its parameters, so change both together.
  function automatic real unsettled(input real step, input real tau, input real time_s);
    real size, knee, elapsed, slew_time, x;
    if (time_s <= delay_s)
      return step;
    size = (step < 0.0) ? -step : step;
    elapsed = time_s - delay_s;
    knee = slew_vps * tau / (1.0 + overshoot);
    if (size > knee) begin
      slew_time = (size - knee) / slew_vps;
      if (elapsed <= slew_time) begin
        size = size - slew_vps * elapsed;
        return (step < 0.0) ? -size : size;
      end
      elapsed = elapsed - slew_time;
      size = knee;
    end
    x = elapsed / tau;
    size = size * $exp(-x) * (1.0 - overshoot * x);
    return (step < 0.0) ? -size : size;
  endfunction

  // box-muller pair
  function real normal();
    real u1, u2, radius;
    if (spare_ready) begin
      spare_ready = 0;
      return spare_normal;
    end
    u1 = ($unsigned($random(random_state)) + 0.5) / 4294967296.0;
    u2 = ($unsigned($random(random_state)) + 0.5) / 4294967296.0;
    radius = $sqrt(-2.0 * $ln(u1));
    spare_normal = radius * $sin(2.0 * pi * u2);
    spare_ready = 1;
    return radius * $cos(2.0 * pi * u2);
  endfunction

  // the white density is sampled over the single-pole noise bandwidth (pi/2) ugf beta and folds
  // into 0 to fs/2. The excess of the 0 to 200 kHz average over it, which is flicker noise, is
  // spread evenly over fs/2 on top, so the in-band density equals the measured average
  function automatic real ota_variance(input real beta);
    real bandwidth, excess;
    bandwidth = pi / 2.0 * ugf_hz * beta;
    excess = ota_noise_inband_vrthz ** 2 - ota_noise_vrthz ** 2;
    return ota_noise_vrthz ** 2 * bandwidth + excess * fs_hz / 2.0;
  endfunction

  // kT/C on cnoise in each of the two branches, and the ota noise through csum, both at the output
  function automatic real output_sigma(input real cnoise, input real csum, input real ci, input real beta);
    real ktc, ota;
    ktc = 2.0 * boltzmann * temp_k * cnoise / (ci * ci);
    ota = ota_variance(beta) * (csum / ci) ** 2;
    return $sqrt(ktc + ota);
  endfunction

  // integ_step's long ph2, on a 10 ps grid
  // the settling time is the last entry into 0.5% of the step around the value at the end, as
  // measure::settle_time reads the transistors, and the residual is taken one normal ph2 after the start
  task automatic step_test();
    real step, length_s, final_value, band, value, entry, residual;
    integer points, n;
    bit outside, was_outside;
    step = real_arg("step_test_v");
    length_s = positive("step_length_s", real_arg("step_length_s"));
    slew_vps = positive("slew_vps", real_arg("slew_vps"));
    tau1_s = positive("tau1_s", real_arg("tau1_s"));
    delay_s = non_negative("delay_s", real_arg("delay_s"));
    overshoot = non_negative("overshoot", real_arg("overshoot"));
    tphase_s = positive("tphase_s", real_arg("tphase_s"));
    if (step == 0.0)
      $fatal(1, "error: parameter step_test_v must not be zero");
    if (length_s <= tphase_s)
      $fatal(1, "error: the long ph2 (%g s) must outlast a normal one (%g s)", length_s, tphase_s);

    final_value = step - unsettled(step, tau1_s, length_s);
    band = 0.005 * ((final_value < 0.0) ? -final_value : final_value);
    points = $rtoi(length_s / 10e-12);
    entry = 0.0;
    was_outside = 0;
    for (n = 0; n <= points; n++) begin
      value = step - unsettled(step, tau1_s, length_s * n / points);
      outside = (value - final_value > band) || (final_value - value > band);
      if (was_outside && !outside)
        entry = length_s * n / points;
      was_outside = outside;
    end
    residual = (step - unsettled(step, tau1_s, tphase_s)) - final_value;

    $display("model_settle_ns = %.4f", entry * 1e9);
    $display("model_residual_v = %.6e", residual);
  endtask

  // parameters

  initial begin
    if ($test$plusargs("step_test_v=")) begin
      step_test();
      $finish(0);
    end

    vref = real_arg("vref");
    a1 = real_arg("a1");
    b1 = real_arg("b1");
    g = real_arg("g");
    a2 = real_arg("a2");
    b2 = real_arg("b2");
    gain_m110_db = real_arg("gain_m110_db");
    gain_m055_db = real_arg("gain_m055_db");
    gain_db = real_arg("gain_db");
    gain_p055_db = real_arg("gain_p055_db");
    gain_p110_db = real_arg("gain_p110_db");
    csum1 = positive("csum1", real_arg("csum1"));
    ci1 = positive("ci1", real_arg("ci1"));
    csum2 = positive("csum2", real_arg("csum2"));
    ci2 = positive("ci2", real_arg("ci2"));
    beta1 = positive("beta1", real_arg("beta1"));
    beta2 = positive("beta2", real_arg("beta2"));
    ugf_hz = positive("ugf_hz", real_arg("ugf_hz"));
    slew_vps = positive("slew_vps", real_arg("slew_vps"));
    tau1_s = positive("tau1_s", real_arg("tau1_s"));
    tau2_s = positive("tau2_s", real_arg("tau2_s"));
    delay_s = non_negative("delay_s", real_arg("delay_s"));
    overshoot = non_negative("overshoot", real_arg("overshoot"));
    tphase_s = positive("tphase_s", real_arg("tphase_s"));
    temp_k = positive("temp_k", real_arg("temp_k"));
    cnoise1_f = positive("cnoise1_f", real_arg("cnoise1_f"));
    cnoise2_f = positive("cnoise2_f", real_arg("cnoise2_f"));
    ota_noise_vrthz = real_arg("ota_noise_vrthz");
    ota_noise_inband_vrthz = real_arg("ota_noise_inband_vrthz");
    voffset = real_arg("voffset");
    seed = integer_arg("seed");
    x_dc = real_arg("x_dc");
    amplitude = real_arg("amplitude");
    freq_hz = real_arg("freq_hz");
    fs_hz = positive("fs_hz", real_arg("fs_hz"));
    cycles = integer_arg("cycles");
    out = text_arg("out");

    // optional dc step, given as a pair
    step_cycle = -1;
    x_step = x_dc;
    if ($test$plusargs("step_cycle=") || $test$plusargs("x_step=")) begin
      step_cycle = integer_arg("step_cycle");
      x_step = real_arg("x_step");
      if (step_cycle < 0)
        $fatal(1, "error: parameter step_cycle must not be negative, not %0d", step_cycle);
    end

    if (beta1 > 1.0 || beta2 > 1.0)
      $fatal(1, "error: beta1 and beta2 must not exceed 1");
    if (ota_noise_vrthz < 0.0)
      $fatal(1, "error: parameter ota_noise_vrthz must not be negative: %g", ota_noise_vrthz);
    if (ota_noise_inband_vrthz < ota_noise_vrthz)
      $fatal(1, "error: ota_noise_inband_vrthz (%g) is below the white density ota_noise_vrthz (%g)",
             ota_noise_inband_vrthz, ota_noise_vrthz);
    if (cycles < 1)
      $fatal(1, "error: parameter cycles must be at least 1, not %0d", cycles);

    // derived constants

    sigma1 = output_sigma(cnoise1_f, csum1, ci1, beta1);
    sigma2 = output_sigma(cnoise2_f, csum2, ci2, beta2);
    random_state = seed;
    spare_ready = 0;

    y1 = 0.0;
    y2 = 0.0;
    y1_peak = 0.0;
    y2_peak = 0.0;
    count = 0;
    out_file = $fopen(out, "w");
    if (out_file == 0)
      $fatal(1, "error: cannot write %s", out);

    repeat (2 * cycles + 2)
      #(0.5e9 / fs_hz) clk = !clk;
    $fatal(1, "error: the clock stopped after %0d of %0d cycles", count, cycles);
  end

  // one clock cycle
  // the comparator latches y2[n-1] at the end of ph2. In ph1 the first stage samples vin[n] and,
  // through cg, y2[n-1], while the second samples y1[n-1]. Both take d[n] on their feedback
  // capacitors in ph2, and y1[n] and y2[n] are read at its end

  always @(posedge clk) begin : step
    real vin, level, target1, target2;

    decision = (y2 + voffset >= 0.0) ? 1 : -1;
    level = (step_cycle >= 0 && count >= step_cycle) ? x_step : x_dc;
    vin = full_scale_v * (level + amplitude * $sin(2.0 * pi * freq_hz * count / fs_hz));

    target1 = pole(y1, csum1, ci1) * y1 + a1 * vin - b1 * decision * vref - g * y2;
    target2 = pole(y2, csum2, ci2) * y2 + a2 * y1 - b2 * decision * vref;

    y1 <= target1 - unsettled(target1 - y1, tau1_s, tphase_s) + sigma1 * normal();
    y2 <= target2 - unsettled(target2 - y2, tau2_s, tphase_s) + sigma2 * normal();

    $fdisplay(out_file, "%0d", decision);
    count = count + 1;
  end

  // peaks and the end of the run

  always @(negedge clk) begin
    // no output can leave the supply, so a state beyond 10 V means the loop has run away
    if (y1 != y1 || y2 != y2 || y1 > 10.0 || y1 < -10.0 || y2 > 10.0 || y2 < -10.0)
      $fatal(1, "error: the loop is unstable, y1 = %g V and y2 = %g V at cycle %0d", y1, y2, count);
    if (y1 > y1_peak || -y1 > y1_peak)
      y1_peak = (y1 < 0.0) ? -y1 : y1;
    if (y2 > y2_peak || -y2 > y2_peak)
      y2_peak = (y2 < 0.0) ? -y2 : y2;

    if (count == cycles) begin
      $fclose(out_file);
      $display("cycles = %0d", count);
      $display("y1_peak_v = %.6f", y1_peak);
      $display("y2_peak_v = %.6f", y2_peak);
      $finish(0);
    end
  end

endmodule
