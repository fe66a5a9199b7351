`timescale 1ns/1ps

// Real-number model of one kamfe channel. A charge on the input steps the CSPA's output,
// which Mf drains, and the pole-zero pair hands the same charge, plus a residual share of
// Mf's current, to the real-pole amplifier. The shaper's two poles and the restorer's
// high-pass form the pulse at shout, which the discriminator compares with vth. The states
// advance at a fixed step, and the parameters are block simulations at one corner.
module kamfe_channel (
  input  real        vinj,
  input  real        vth,
  input  real        vblr,
  input  logic       strobe,
  input  logic       settle,
  input  logic [2:0] trim,
  output logic       hit,
  output real        shout
);

  localparam real STEP_NS = 20.0;
  localparam real STEP = STEP_NS * 1e-9;
  localparam int  PARAMETERS = 28;

  // Parameters, in SI units
  real trim_code;          // code at which the parameters were taken
  real ut;                 // thermal voltage
  real cf;                 // feedback capacitance, out step per charge
  real f0;                 // Mf's saturation current
  real pz_residual;        // Mpz current beyond N times Mf's, in parts of it
  real pz_gain;            // real-pole amplifier, V per A of charge current
  real pz_a;               // 1 + a s + b s^2, its own pole and the CSPA's and OTA's lag
  real pz_b;
  real shaper_gain;
  real shaper_a;           // 1 + a s + b s^2
  real shaper_b;
  real blr_tau;
  real blr_fast_tau;
  real baseline_offset;    // shout against vblr at rest
  real pz_swing;           // pzout's swing from rest before it saturates, signal way
  real pz_swing_back;      // the same the other way
  real pz_knee;            // sharpness of that saturation
  real pz_knee_back;
  real shaper_swing;
  real shaper_swing_back;
  real shaper_knee;
  real shaper_knee_back;
  real disc_offset;
  real disc_delay;
  real cinj;
  real noise_sigma;        // rms noise at shout
  real cspa_swing;         // out's rise above rest before it saturates
  real cspa_knee;

  // States
  real mf_excess;          // exp(v / Ut) - 1, v = out above its rest level
  real pz;                 // real-pole amplifier, volts below VR2
  real pz_slope;
  real shaped;             // shaper output above rest, before its swing limit
  real shaped_slope;
  real hold;               // restorer's correction at shout
  real pending;            // charge waiting for the next step
  real noise_scale;        // charge per step of the noise source
  real scale;              // capacitor ratio of the trim code to the extraction's code
  real mf_decay;
  logic [2:0] trim_applied;
  bit  noisy;
  int  seed;
  logic above;

  // Parameter file
  // Every name must appear exactly once, in any order.
  function automatic string parameter_name(input int index);
    case (index)
      0: return "trim_code";
      1: return "ut_v";
      2: return "cf_f";
      3: return "f0_a";
      4: return "pz_residual";
      5: return "pz_gain_ohm";
      6: return "pz_a_s";
      7: return "pz_b_s2";
      8: return "shaper_gain";
      9: return "shaper_a_s";
      10: return "shaper_b_s2";
      11: return "blr_tau_s";
      12: return "blr_fast_tau_s";
      13: return "baseline_offset_v";
      14: return "pz_swing_v";
      15: return "pz_swing_back_v";
      16: return "pz_knee";
      17: return "pz_knee_back";
      18: return "shaper_swing_v";
      19: return "shaper_swing_back_v";
      20: return "shaper_knee";
      21: return "shaper_knee_back";
      22: return "disc_offset_v";
      23: return "disc_delay_s";
      24: return "cinj_f";
      25: return "noise_v";
      26: return "cspa_swing_v";
      27: return "cspa_knee";
      default: return "";
    endcase
  endfunction

  task automatic read_parameters(input string file);
    int    fd;
    int    count;
    int    index;
    string line;
    string name;
    string rest;
    real   value;
    real   values [PARAMETERS];
    bit    seen [PARAMETERS];

    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "kamfe_channel: no parameter file %s", file);
    for (int position = 0; position < PARAMETERS; position++) seen[position] = 0;
    while ($fgets(line, fd)) begin
      name = "";
      rest = "";
      count = $sscanf(line, "%s = %f %s", name, value, rest);
      if (count == 0 || name.substr(0, 0) == "#") continue;
      if (count != 2) $fatal(1, "kamfe_channel: garbled line in %s: %s", file, line);
      index = -1;
      for (int position = 0; position < PARAMETERS; position++)
        if (parameter_name(position) == name) index = position;
      if (index < 0) $fatal(1, "kamfe_channel: unknown parameter %s in %s", name, file);
      if (seen[index]) $fatal(1, "kamfe_channel: %s given twice in %s", name, file);
      seen[index] = 1;
      values[index] = value;
    end
    $fclose(fd);
    for (int position = 0; position < PARAMETERS; position++)
      if (!seen[position]) $fatal(1, "kamfe_channel: no %s in %s", parameter_name(position), file);

    trim_code = values[0];
    ut = values[1];
    cf = values[2];
    f0 = values[3];
    pz_residual = values[4];
    pz_gain = values[5];
    pz_a = values[6];
    pz_b = values[7];
    shaper_gain = values[8];
    shaper_a = values[9];
    shaper_b = values[10];
    blr_tau = values[11];
    blr_fast_tau = values[12];
    baseline_offset = values[13];
    pz_swing = values[14];
    pz_swing_back = values[15];
    pz_knee = values[16];
    pz_knee_back = values[17];
    shaper_swing = values[18];
    shaper_swing_back = values[19];
    shaper_knee = values[20];
    shaper_knee_back = values[21];
    disc_offset = values[22];
    disc_delay = values[23];
    cinj = values[24];
    noise_sigma = values[25];
    cspa_swing = values[26];
    cspa_knee = values[27];
  endtask

  // Saturation of an amplifier's output, x above rest in the signal's direction
  function automatic real swing_limit(input real x, input real swing, input real swing_back,
                                      input real knee, input real knee_back);
    real limit;
    real sharpness;
    limit = x >= 0 ? swing : swing_back;
    sharpness = x >= 0 ? knee : knee_back;
    return x / $pow(1.0 + $pow($abs(x) / limit, sharpness), 1.0 / sharpness);
  endfunction

  // Mf's current, drain over source through exp(v / Ut) - 1
  function automatic real mf_current(input real excess);
    return f0 * excess / (1.0 + excess);
  endfunction

  // Runge-Kutta scratch
  localparam int STATES = 5;
  real state [STATES];
  real trial [STATES];
  real rate [STATES];
  real sum [STATES];

  // Trim
  // The code moves Cf2 and the shaper's two capacitors together, so the real-pole
  // amplifier's own pole and both of the shaper's scale with the capacitance. The
  // amplifiers' lag, the faster root of the real-pole stage, stays.
  real pz_a_now;
  real pz_b_now;
  real shaper_a_now;
  real shaper_b_now;

  task automatic retrim(input real new_scale);
    real discriminant;
    real slow;
    scale = new_scale;
    discriminant = pz_a * pz_a - 4.0 * pz_b;
    slow = discriminant > 0.0 ? 0.5 * (pz_a + $sqrt(discriminant)) : 0.5 * pz_a;
    pz_a_now = pz_a + (scale - 1.0) * slow;
    pz_b_now = pz_b * scale;
    shaper_a_now = shaper_a * scale;
    shaper_b_now = shaper_b * scale * scale;
  endtask

  // Derivatives of the linear chain
  // The real-pole amplifier sees the charge current, the shaper sees the amplifier's limited
  // output, and the restorer pulls shout back to its rest level.
  task automatic derivatives(input real current, input real hold_tau);
    real drive;
    drive = swing_limit(trial[0], pz_swing, pz_swing_back, pz_knee, pz_knee_back);
    rate[0] = trial[1];
    rate[1] = (pz_gain * current - trial[0] - pz_a_now * trial[1]) / pz_b_now;
    rate[2] = trial[3];
    rate[3] = (shaper_gain * drive - trial[2] - shaper_a_now * trial[3]) / shaper_b_now;
    rate[4] = -(swing_limit(trial[2], shaper_swing, shaper_swing_back, shaper_knee,
                            shaper_knee_back) + trial[4]) / hold_tau;
  endtask

  // One fixed step
  // A charge arrives as a step of out, limited by the CSPA's swing, and the charge that
  // out's step passes through Cpz is an impulse into the real-pole amplifier. Charge that
  // the CSPA cannot follow is dropped. Mf's recovery has an exact solution, in which
  // exp(v / Ut) - 1 decays with Ut Cf / f0. The linear states take a fourth-order
  // Runge-Kutta step.
  task automatic advance(input real charge, input real noise_charge);
    real current;
    real hold_tau;
    real previous;
    real level;
    real passed;

    passed = 0.0;
    if (charge != 0.0) begin
      previous = ut * $ln(1.0 + mf_excess);
      level = previous + charge / cf;
      if (level > 0.0) level = swing_limit(level, cspa_swing, cspa_swing, cspa_knee, cspa_knee);
      passed = cf * (level - previous);
      mf_excess = $exp(level / ut) - 1.0;
    end
    pz_slope += pz_gain * (passed + noise_charge) / pz_b_now;

    current = pz_residual * mf_current(mf_excess);
    hold_tau = settle === 1'b1 ? blr_fast_tau : blr_tau;
    state[0] = pz;
    state[1] = pz_slope;
    state[2] = shaped;
    state[3] = shaped_slope;
    state[4] = hold;
    for (int index = 0; index < STATES; index++) begin
      trial[index] = state[index];
      sum[index] = 0.0;
    end
    for (int stage = 0; stage < 4; stage++) begin
      derivatives(current, hold_tau);
      for (int index = 0; index < STATES; index++) begin
        sum[index] += (stage == 0 || stage == 3 ? 1.0 : 2.0) * rate[index];
        trial[index] = state[index] + (stage < 2 ? 0.5 : 1.0) * STEP * rate[index];
      end
    end
    pz = state[0] + STEP / 6.0 * sum[0];
    pz_slope = state[1] + STEP / 6.0 * sum[1];
    shaped = state[2] + STEP / 6.0 * sum[2];
    shaped_slope = state[3] + STEP / 6.0 * sum[3];
    hold = state[4] + STEP / 6.0 * sum[4];

    mf_excess = mf_excess * mf_decay;
  endtask

  function automatic real output_level();
    return vblr + baseline_offset + hold
         + swing_limit(shaped, shaper_swing, shaper_swing_back, shaper_knee, shaper_knee_back);
  endfunction

  task automatic clear_states();
    mf_excess = 0.0;
    pz = 0.0;
    pz_slope = 0.0;
    shaped = 0.0;
    shaped_slope = 0.0;
    hold = 0.0;
    pending = 0.0;
  endtask

  // Noise
  // White charge at each step into the real-pole amplifier, scaled so that the rms at
  // shout is the .noise figure. The scale is the chain's own impulse response, summed in
  // squares over 80 us.
  task automatic calibrate_noise();
    real squares;
    real unit;
    unit = 1e-15;
    clear_states();
    squares = 0.0;
    advance(0.0, unit);
    for (int index = 0; index < 4000; index++) begin
      squares += (shaped / unit) ** 2;
      advance(0.0, 0.0);
    end
    clear_states();
    noise_scale = noise_sigma / $sqrt(squares);
  endtask

  function automatic real gaussian();
    return $dist_normal(seed, 0, 1000000) * 1e-6;
  endfunction

  // Detector charge
  task deposit(input real charge_fc);
    pending += charge_fc * 1e-15;
  endtask

  // Injector, Cinj times vinj on the rising strobe and the opposite charge on the falling one
  always @(posedge strobe) pending += cinj * vinj;
  always @(negedge strobe) pending -= cinj * vinj;

  // Discriminator, with its offset and delay
  always @(above) hit <= #(disc_delay * 1e9) above;

  initial begin
    string file;
    int    noise_switch;

    if (!$value$plusargs("params=%s", file)) file = "model/typical.params";
    read_parameters(file);
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    noisy = 1;
    if ($value$plusargs("noise=%d", noise_switch)) noisy = noise_switch != 0;
    mf_decay = $exp(-STEP * f0 / (ut * cf));
    trim_applied = 3'($rtoi(trim_code));
    retrim(1.0);
    calibrate_noise();

    hit = 1'b0;
    above = 1'b0;
    shout = vblr + baseline_offset;
    forever begin
      real charge;
      #(STEP_NS);
      if (!$isunknown(trim) && trim != trim_applied) begin
        trim_applied = trim;
        retrim((0.8 + 0.0575 * trim) / (0.8 + 0.0575 * trim_code));
      end
      charge = pending;
      pending = 0.0;
      advance(charge, noisy ? noise_scale * gaussian() : 0.0);
      shout = output_level();
      above = shout > vth + disc_offset;
    end
  end

endmodule
