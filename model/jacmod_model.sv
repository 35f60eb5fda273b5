// Real-number model of the JACMOD modulator at the clock level.
// Each clock the first integrator's input units sample at the end of P1 and
// both integrators transfer charge in P2, with the OTA's finite and
// swing-dependent gain, two-pole settling, slewing and clipping. The comparator
// decides on the second integrator as CLK rises, and its bit drives both DACs
// in the following P2. Noise enters as seeded sources sized from .noise
// estimates (kT/C, OTA1 thermal, OTA1 flicker), so every noise figure that the
// model produces is itself a .noise estimate.

`timescale 1ns / 1ps

module jacmod_model (
  input  logic clk,   // CLK: P1 while high, P2 while low
  input  real  vin,   // VINP - VINN in volts, full scale +/-0.5 V
  input  logic hold,  // HOLD: every input unit samples VCM
  input  logic unit,  // UNIT: unit 0 samples VREFP/VREFN (+0.5 V differential) in P1
  output logic dout   // DOUT: 1 for a positive input, changes on the falling edge of clk
);

  localparam real PI = 3.14159265358979;
  localparam real BOLTZMANN = 1.380649e-23;
  localparam int FLICKER_POLES = 19;

  // parameters, typical defaults
  real temp_c = 27.0;
  real vref_v = 0.5;
  real cs1_unit_pf = 0.5;
  real unit0_weight = 1.0;
  real ci1_pf = 4.0;
  real cp1_pf = 0.2;
  real cs2_pf = 0.25;
  real ci2_pf = 0.5;
  real cp2_pf = 0.05;
  real p2_delay_ns = 5.0;
  real ota1_gain_db = 72.7;
  real ota1_gain_c2 = 0.0;
  real ota1_gain_c4 = 0.0;
  real ota1_swing_v = 0.8;
  real ota1_clip_v = 0.85;
  real ota1_unity_mhz = 5.58;
  real ota1_phase_margin_deg = 68.8;
  real ota1_slew_v_us = 20.0;
  real ota2_gain_db = 65.4;
  real ota2_clip_v = 0.85;
  real ota2_unity_mhz = 3.59;
  real ota2_phase_margin_deg = 80.0;
  real ota2_slew_v_us = 10.0;
  real comparator_offset_mv = 0.0;
  real comparator_decision_ns = 5.0;
  real comparator_tau_ns = 0.4;
  real noise_ota1_thermal_v2 = 6.7e-11;
  real noise_ota1_flicker_v2 = 2.7e-11;
  real noise_enable = 1.0;

  // state
  real y1;
  real y2;
  logic bit_q;
  logic hold_latched;
  logic unit_latched;
  real rise_time;
  real period_ns;
  real p1_ns;
  longint unsigned rng_state;
  real flicker_state [FLICKER_POLES];
  real flicker_pole [FLICKER_POLES];
  real flicker_drive [FLICKER_POLES];
  int undecided_count;
  int clipped_count;

  // seeded generator (xorshift64*), the same sequence in every simulator
  function automatic real uniform();
    longint unsigned x;
    x = rng_state;
    x = x ^ (x >> 12);
    x = x ^ (x << 25);
    x = x ^ (x >> 27);
    rng_state = x;
    x = x * 64'h2545F4914F6CDD1D;
    return (real'(x >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gaussian();
    real u1, u2;
    u1 = uniform();
    u2 = uniform();
    return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * PI * u2);
  endfunction

  // Icarus 13 compares strings in a case statement wrongly, so an if chain
  function automatic void set_parameter(string name, real value);
    if (name == "temp_c") temp_c = value;
    else if (name == "vref_v") vref_v = value;
    else if (name == "cs1_unit_pf") cs1_unit_pf = value;
    else if (name == "unit0_weight") unit0_weight = value;
    else if (name == "ci1_pf") ci1_pf = value;
    else if (name == "cp1_pf") cp1_pf = value;
    else if (name == "cs2_pf") cs2_pf = value;
    else if (name == "ci2_pf") ci2_pf = value;
    else if (name == "cp2_pf") cp2_pf = value;
    else if (name == "p2_delay_ns") p2_delay_ns = value;
    else if (name == "ota1_gain_db") ota1_gain_db = value;
    else if (name == "ota1_gain_c2") ota1_gain_c2 = value;
    else if (name == "ota1_gain_c4") ota1_gain_c4 = value;
    else if (name == "ota1_swing_v") ota1_swing_v = value;
    else if (name == "ota1_clip_v") ota1_clip_v = value;
    else if (name == "ota1_unity_mhz") ota1_unity_mhz = value;
    else if (name == "ota1_phase_margin_deg") ota1_phase_margin_deg = value;
    else if (name == "ota1_slew_v_us") ota1_slew_v_us = value;
    else if (name == "ota2_gain_db") ota2_gain_db = value;
    else if (name == "ota2_clip_v") ota2_clip_v = value;
    else if (name == "ota2_unity_mhz") ota2_unity_mhz = value;
    else if (name == "ota2_phase_margin_deg") ota2_phase_margin_deg = value;
    else if (name == "ota2_slew_v_us") ota2_slew_v_us = value;
    else if (name == "comparator_offset_mv") comparator_offset_mv = value;
    else if (name == "comparator_decision_ns") comparator_decision_ns = value;
    else if (name == "comparator_tau_ns") comparator_tau_ns = value;
    else if (name == "noise_ota1_thermal_v2") noise_ota1_thermal_v2 = value;
    else if (name == "noise_ota1_flicker_v2") noise_ota1_flicker_v2 = value;
    else if (name == "noise_enable") noise_enable = value;
    else $fatal(1, "jacmod_model: unknown parameter %s", name);
  endfunction

  task automatic read_parameters(string file_name);
    int fd, count;
    string line, name;
    real value;
    fd = $fopen(file_name, "r");
    if (fd == 0) $fatal(1, "jacmod_model: cannot open %s", file_name);
    while (!$feof(fd)) begin
      if ($fgets(line, fd) == 0) break;
      name = "";
      count = $sscanf(line, "%s %f", name, value);
      if (count <= 0 || name.len() == 0 || name[0] == "#") continue;
      if (count != 2) $fatal(1, "jacmod_model: no value in line '%s' of %s", line, file_name);
      set_parameter(name, value);
    end
    $fclose(fd);
  endtask

  // One-sided density of a one-pole section x[n] = a x[n-1] + w[n] with unit
  // white drive, at frequency f for the clock rate fs.
  function automatic real pole_density(real a, real f, real fs);
    real w;
    w = 2.0 * PI * f / fs;
    return 2.0 / fs / (1.0 + a * a - 2.0 * a * $cos(w));
  endfunction

  // Flicker as a bank of one-pole sections, three a decade from 0.1 Hz to
  // 100 kHz, driven with equal variance so that the sum falls as 1/f. The
  // drive is scaled so that 8 Hz to 1 kHz holds noise_ota1_flicker_v2.
  task automatic setup_flicker(real fs);
    real band, f, df, scale;
    for (int k = 0; k < FLICKER_POLES; k++) begin
      flicker_pole[k] = $exp(-2.0 * PI * 0.1 * $pow(10.0, k / 3.0) / fs);
      flicker_drive[k] = $sqrt(1.0 - flicker_pole[k] * flicker_pole[k]);
    end
    band = 0.0;
    for (int i = 0; i < 400; i++) begin
      f = 8.0 * $pow(125.0, (i + 0.5) / 400.0);
      df = f * $ln(125.0) / 400.0;
      for (int k = 0; k < FLICKER_POLES; k++)
        band += flicker_drive[k] * flicker_drive[k] * pole_density(flicker_pole[k], f, fs) * df;
    end
    scale = (noise_ota1_flicker_v2 > 0.0) ? $sqrt(noise_ota1_flicker_v2 / band) : 0.0;

    // each section starts from its stationary spread, so the slow ones need
    // no warm-up
    for (int k = 0; k < FLICKER_POLES; k++) begin
      flicker_drive[k] *= scale;
      flicker_state[k] = flicker_drive[k] / $sqrt(1.0 - flicker_pole[k] * flicker_pole[k]) * gaussian();
    end
  endtask

  function automatic real flicker_step();
    real sum;
    sum = 0.0;
    for (int k = 0; k < FLICKER_POLES; k++) begin
      flicker_state[k] = flicker_pole[k] * flicker_state[k] + flicker_drive[k] * gaussian();
      sum += flicker_state[k];
    end
    return sum;
  endfunction

  // OTA1 gain in dB against differential output, held at the edge of the
  // fitted range
  function automatic real ota1_gain(real v);
    real x;
    x = (v < 0.0) ? -v : v;
    if (x > ota1_swing_v) x = ota1_swing_v;
    return $pow(10.0, (ota1_gain_db + ota1_gain_c2 * x * x + ota1_gain_c4 * x * x * x * x) / 20.0);
  endfunction

  // Error left of a unit step after t seconds in a two-pole loop with
  // crossover wc and phase margin pm. A margin of 90 degrees or more means
  // less than one pole of lag at crossover (a zero leads), so the loop
  // settles as a single pole there.
  function automatic real step_error(real t, real wc, real pm_deg);
    real p2, wu, wn, zeta, wd, s1, s2;
    if (t <= 0.0) return 1.0;
    if (pm_deg >= 89.9) return $exp(-wc * t);
    p2 = wc * $tan(pm_deg * PI / 180.0);
    wu = wc * $sqrt(1.0 + (wc / p2) * (wc / p2));
    wn = $sqrt(wu * p2);
    zeta = p2 / (2.0 * wn);
    if (zeta < 0.999) begin
      wd = wn * $sqrt(1.0 - zeta * zeta);
      return $exp(-zeta * wn * t) * ($cos(wd * t) + zeta / $sqrt(1.0 - zeta * zeta) * $sin(wd * t));
    end
    if (zeta > 1.001) begin
      s1 = wn * (zeta - $sqrt(zeta * zeta - 1.0));
      s2 = wn * (zeta + $sqrt(zeta * zeta - 1.0));
      return (s2 * $exp(-s1 * t) - s1 * $exp(-s2 * t)) / (s2 - s1);
    end
    return (1.0 + wn * t) * $exp(-wn * t);
  endfunction

  // Output reached after a wanted step of d volts in t seconds: slewing at
  // sr V/s while the linear rate d wc would exceed it, then linear settling.
  function automatic real settle(real d, real t, real unity_mhz, real pm_deg, real slew_v_us);
    real wc, sr, ad, sgn, t_slew, left;
    wc = 2.0 * PI * unity_mhz * 1e6;
    sr = slew_v_us * 1e6;
    ad = (d < 0.0) ? -d : d;
    sgn = (d < 0.0) ? -1.0 : 1.0;
    if (ad * wc <= sr) return d * (1.0 - step_error(t, wc, pm_deg));
    t_slew = ad / sr - 1.0 / wc;
    if (t_slew >= t) return sgn * sr * t;
    left = sr / wc;
    return sgn * (ad - left * step_error(t - t_slew, wc, pm_deg));
  endfunction

  function automatic real clip(real v, real limit);
    if (v > limit) begin
      clipped_count++;
      return limit;
    end
    if (v < -limit) begin
      clipped_count++;
      return -limit;
    end
    return v;
  endfunction

  // integrators at zero, then parameters and seed
  initial begin
    string file_name;
    int seed;
    y1 = 0.0;
    y2 = 0.0;
    bit_q = 1'b0;
    dout = 1'b0;
    rise_time = -1.0;
    period_ns = 1953.125;
    p1_ns = 976.5625;
    undecided_count = 0;
    clipped_count = 0;
    seed = 1;
    if ($value$plusargs("model_params=%s", file_name)) read_parameters(file_name);
    void'($value$plusargs("model_seed=%d", seed));
    rng_state = 64'h9E3779B97F4A7C15 ^ longint'(seed);
    for (int i = 0; i < 8; i++) void'(uniform());
    setup_flicker(1.0e9 / period_ns);
  end

  // HOLD and UNIT latch, transparent in P2
  always_latch
    if (!clk) begin
      hold_latched = hold;
      unit_latched = unit;
    end

  // comparator at the start of P1
  always @(posedge clk) begin
    real v, t_needed, t_free;
    if (rise_time >= 0.0) period_ns = $realtime - rise_time;
    rise_time = $realtime;

    // comparator_offset_mv is the trip point, so the latch sees y2 less it.
    // An input too small to regenerate within P1 leaves both outputs below
    // the threshold inverters, so the SR latch keeps its previous bit.
    v = y2 - 1e-3 * comparator_offset_mv;
    t_free = p1_ns;
    if (v == 0.0)
      t_needed = 1e30;
    else
      t_needed = comparator_decision_ns + comparator_tau_ns * $ln(1e-3 / ((v < 0.0) ? -v : v));
    if (t_needed <= t_free)
      bit_q = (v > 0.0);
    else
      undecided_count++;
  end

  // end of P1: sample, then the P2 transfer of both integrators
  always @(negedge clk) begin
    real cu, q1, cs1_sum, vdac, noise1, noise2, kelvin;
    real a1, a2, den, y1_target, y2_target, y1_sampled, t_p2;
    if (rise_time >= 0.0) p1_ns = $realtime - rise_time;
    dout <= bit_q;

    // input units: unit 0 first, then the three equal ones
    cu = cs1_unit_pf * 1e-12;
    vdac = bit_q ? vref_v : -vref_v;
    cs1_sum = cu * (3.0 + unit0_weight);
    q1 = 0.0;
    if (unit_latched)
      q1 += unit0_weight * cu * (vref_v - vdac);
    else if (hold_latched)
      q1 += unit0_weight * cu * (0.0 - vdac);
    else
      q1 += unit0_weight * cu * (vin - vdac);
    q1 += 3.0 * cu * ((hold_latched ? 0.0 : vin) - vdac);

    // noise referred to the sampled input, every term a .noise estimate:
    // kT/C of sampling and transfer (2 x 2kT/Cs1 differential), OTA1 sampled
    // thermal (the in-band figure times OSR 256) and OTA1 flicker
    kelvin = temp_c + 273.15;
    noise1 = 0.0;
    noise2 = 0.0;
    if (noise_enable != 0.0) begin
      noise1 = $sqrt(4.0 * BOLTZMANN * kelvin / cs1_sum) * gaussian()
             + $sqrt(256.0 * noise_ota1_thermal_v2) * gaussian()
             + flicker_step();
      noise2 = $sqrt(4.0 * BOLTZMANN * kelvin / (cs2_pf * 1e-12)) * gaussian();
    end
    q1 += cs1_sum * noise1;

    t_p2 = (period_ns - p1_ns - p2_delay_ns) * 1e-9;
    y1_sampled = y1;

    // first integrator: charge conservation on the summing node with gain a1
    a1 = ota1_gain(y1 + q1 / (ci1_pf * 1e-12));
    den = ci1_pf * 1e-12 + (ci1_pf * 1e-12 + cs1_sum + cp1_pf * 1e-12) / a1;
    y1_target = (y1 * (ci1_pf * 1e-12 + (ci1_pf * 1e-12 + cp1_pf * 1e-12) / a1) + q1) / den;
    y1 = clip(y1 + settle(y1_target - y1, t_p2, ota1_unity_mhz, ota1_phase_margin_deg, ota1_slew_v_us),
              ota1_clip_v);

    // second integrator samples the first output of the P1 just ended
    a2 = $pow(10.0, ota2_gain_db / 20.0);
    den = ci2_pf * 1e-12 + (ci2_pf * 1e-12 + cs2_pf * 1e-12 + cp2_pf * 1e-12) / a2;
    y2_target = (y2 * (ci2_pf * 1e-12 + (ci2_pf * 1e-12 + cp2_pf * 1e-12) / a2)
               + cs2_pf * 1e-12 * (y1_sampled + noise2 - vdac)) / den;
    y2 = clip(y2 + settle(y2_target - y2, t_p2, ota2_unity_mhz, ota2_phase_margin_deg, ota2_slew_v_us),
              ota2_clip_v);

    // a parameter set outside the equations' range gives NaN, never a bitstream
    if (y1 != y1 || y2 != y2)
      $fatal(1, "jacmod_model: integrator state is not a number at %t", $realtime);
  end

endmodule
