// ----------------------------------------------------------------------------
// lna_model_measure.sv : figures and power sweep of the LNA model
// ----------------------------------------------------------------------------

module lna_model_measure #(
  parameter real SAMPLE_RATE_HZ = 320.0e6
);

  timeunit 1ns;
  timeprecision 1fs;

  localparam real     PI          = 3.14159265358979323846;
  localparam real     BOLTZMANN   = 1.380649e-23;
  localparam real     T0          = 290.0;
  localparam real     RS          = 50.0;
  localparam real     RAMP_S      = 1.0e-6;
  localparam real     OFFSET_HZ   = 20.0e6;
  localparam real     CHANNEL_HZ  = 20.0e6;
  localparam realtime HALF_PERIOD = 0.5e9 / SAMPLE_RATE_HZ;

  localparam int  TONE_POINTS    = 4096;
  localparam int  TONE_SETTLE    = 256;
  localparam int  NOISE_POINTS   = 1024;
  localparam int  NOISE_AVERAGES = 256;
  localparam int  OFFSET_BIN     = int'(OFFSET_HZ / SAMPLE_RATE_HZ * TONE_POINTS);
  localparam int  CHANNEL_BINS   = int'(CHANNEL_HZ / SAMPLE_RATE_HZ * NOISE_POINTS);
  localparam real SMALL_DBM      = -40.0;
  localparam real PAIR_DBM       = -30.0;
  localparam real SEARCH_LOW_DBM = -60.0;
  localparam real SEARCH_TOP_DBM = 40.0;
  localparam int  SEARCH_STEPS   = 32;

  // ----------------------------------------------------------------------------
  // Models
  // ----------------------------------------------------------------------------

  logic clk     = 1'b0;
  real  vdd     = 0.0;
  real  in_i    = 0.0;
  real  in_q    = 0.0;
  real  silence = 0.0;
  real  quiet_i, quiet_q, noisy_i, noisy_q;

  // Tones are measured on a noiseless copy, because noise at -124 dBm per bin
  // would move the IM3 products of the -30 dBm pair by around 0.3 dB.
  lna_model #(.SAMPLE_RATE_HZ(SAMPLE_RATE_HZ), .NOISE(1'b0)) quiet (
    .clk, .vdd, .in_i, .in_q, .out_i(quiet_i), .out_q(quiet_q)
  );

  lna_model #(.SAMPLE_RATE_HZ(SAMPLE_RATE_HZ), .NOISE(1'b1), .SEED(64'd1)) noisy (
    .clk, .vdd, .in_i(silence), .in_q(silence), .out_i(noisy_i), .out_q(noisy_q)
  );

  // ----------------------------------------------------------------------------
  // Stimulus and records
  // ----------------------------------------------------------------------------

  real supply;
  real record_i[TONE_POINTS];
  real record_q[TONE_POINTS];

  task automatic step(real rail, real incident_i, real incident_q);
    vdd  = rail;
    in_i = incident_i;
    in_q = incident_q;
    #(HALF_PERIOD) clk = 1'b1;
    #(HALF_PERIOD) clk = 1'b0;
  endtask

  function automatic real amplitude_of(real dbm);
    return $sqrt(2.0 * RS * 1.0e-3 * 10.0 ** (dbm / 10.0));
  endfunction

  function automatic real dbm_of(real amplitude);
    return 10.0 * $log10(amplitude ** 2 / (2.0 * RS) / 1.0e-3);
  endfunction

  // Complex amplitude of one DFT bin of the record, as a magnitude
  function automatic real bin_amplitude(int bin, int points);
    real re = 0.0;
    real im = 0.0;
    real angle;
    for (int n = 0; n < points; n++) begin
      angle = -2.0 * PI * real'((bin * n) % points) / real'(points);
      re += record_i[n] * $cos(angle) - record_q[n] * $sin(angle);
      im += record_i[n] * $sin(angle) + record_q[n] * $cos(angle);
    end
    return $sqrt(re ** 2 + im ** 2) / real'(points);
  endfunction

  // Tone pair at the carrier and OFFSET_BIN, settled, then recorded
  task automatic run_tones(real carrier_amplitude, real offset_amplitude);
    real angle;
    for (int n = -TONE_SETTLE; n < TONE_POINTS; n++) begin
      angle = 2.0 * PI * real'((OFFSET_BIN * n) % TONE_POINTS) / real'(TONE_POINTS);
      step(supply, carrier_amplitude + offset_amplitude * $cos(angle),
           offset_amplitude * $sin(angle));
      if (n >= 0) begin
        record_i[n] = quiet_i;
        record_q[n] = quiet_q;
      end
    end
  endtask

  // ----------------------------------------------------------------------------
  // Measurements
  // ----------------------------------------------------------------------------

  task automatic settle_bias();
    repeat (int'($ceil((quiet.bias_delay_s + 40.0 * quiet.bias_tau_s) * SAMPLE_RATE_HZ))) step(supply, 0.0, 0.0);
  endtask

  task automatic single_tone(real dbm, output real out_dbm);
    run_tones(amplitude_of(dbm), 0.0);
    out_dbm = dbm_of(bin_amplitude(0, TONE_POINTS));
  endtask

  // The worse IM3 product is the larger one, set against the carrier tone
  task automatic tone_pair(real dbm, output real fundamental_dbm, output real im3_dbm);
    real lower, upper;
    run_tones(amplitude_of(dbm), amplitude_of(dbm));
    fundamental_dbm = dbm_of(bin_amplitude(0, TONE_POINTS));
    lower           = bin_amplitude(-OFFSET_BIN, TONE_POINTS);
    upper           = bin_amplitude(2 * OFFSET_BIN, TONE_POINTS);
    im3_dbm         = dbm_of(lower > upper ? lower : upper);
  endtask

  // Ramp from 0 V, from the supply crossing 90 % to the output staying within 1 %
  task automatic supply_ramp(output real settle_s);
    int  ramp_samples = int'($ceil(RAMP_S * SAMPLE_RATE_HZ));
    int  points       = int'($ceil((RAMP_S + (quiet.bias_delay_s + 40.0 * quiet.bias_tau_s)) * SAMPLE_RATE_HZ));
    real amplitude    = amplitude_of(SMALL_DBM);
    real envelope[];
    real deviation[];
    real band;
    int  last_outside = 0;

    envelope  = new[points];
    deviation = new[points];
    for (int n = 0; n < points; n++) begin
      step(n < ramp_samples ? supply * real'(n) / real'(ramp_samples) : supply, amplitude, 0.0);
      envelope[n] = $sqrt(quiet_i ** 2 + quiet_q ** 2);
    end

    band = 0.01 * envelope[points - 1];
    for (int n = 0; n < points; n++) begin
      deviation[n] = envelope[n] > envelope[points - 1] ? envelope[n] - envelope[points - 1]
                                                        : envelope[points - 1] - envelope[n];
      if (deviation[n] > band) last_outside = n;
    end
    settle_s = (real'(last_outside) + (deviation[last_outside] - band)
                / (deviation[last_outside] - deviation[last_outside + 1])) / SAMPLE_RATE_HZ
               - 0.9 * real'(ramp_samples) / SAMPLE_RATE_HZ;
  endtask

  task automatic noise_factor(real s21_db, output real factor);
    real power = 0.0;
    real bandwidth_hz = real'(CHANNEL_BINS) * SAMPLE_RATE_HZ / real'(NOISE_POINTS);
    for (int average = 0; average < NOISE_AVERAGES; average++) begin
      for (int n = 0; n < NOISE_POINTS; n++) begin
        step(supply, 0.0, 0.0);
        record_i[n] = noisy_i;
        record_q[n] = noisy_q;
      end
      for (int bin = -CHANNEL_BINS / 2; bin < CHANNEL_BINS / 2; bin++)
        power += bin_amplitude(bin, NOISE_POINTS) ** 2 / (2.0 * RS);
    end
    power  = power / real'(NOISE_AVERAGES);
    factor = 1.0 + power / (BOLTZMANN * T0 * bandwidth_hz * 10.0 ** (s21_db / 10.0));
  endtask

  // Bisection on the gain drop over a fixed number of steps
  task automatic compression_point(real s21_db, output real p1db_dbm);
    real low  = SEARCH_LOW_DBM;
    real high = SEARCH_TOP_DBM;
    real middle, out_dbm;

    single_tone(high, out_dbm);
    if (out_dbm - high > s21_db - 1.0)
      $fatal(1, "lna_model_measure: gain is not 1 dB down at %g dBm", high);
    single_tone(low, out_dbm);
    if (out_dbm - low <= s21_db - 1.0)
      $fatal(1, "lna_model_measure: gain is already 1 dB down at %g dBm", low);

    repeat (SEARCH_STEPS) begin
      middle = (low + high) / 2.0;
      single_tone(middle, out_dbm);
      if (out_dbm - middle > s21_db - 1.0) low = middle;
      else high = middle;
    end
    p1db_dbm = (low + high) / 2.0;
  endtask

  // ----------------------------------------------------------------------------
  // Plusargs
  // ----------------------------------------------------------------------------

  function automatic real number_plusarg(string name, bit required, real default_value);
    string text;
    if (!$value$plusargs({name, "=%s"}, text)) begin
      if (required) $fatal(1, "lna_model_measure: +%s= is required", name);
      return default_value;
    end
    if (!quiet.is_number(text))
      $fatal(1, "lna_model_measure: +%s=%s is not a number", name, text);
    return text.atoreal();
  endfunction

  // ----------------------------------------------------------------------------
  // Modes
  // ----------------------------------------------------------------------------

  initial begin
    string mode;
    real   s21_db, iip3_dbm, p1db_dbm, factor, settle_s;
    real   fundamental_dbm, im3_dbm, single_dbm, start_dbm, stop_dbm, step_db;
    int    points;

    // rest sample, while both models read their parameter files
    step(0.0, 0.0, 0.0);

    if (!$value$plusargs("mode=%s", mode) || !(mode inside {"figures", "sweep"}))
      $fatal(1, "lna_model_measure: +mode=figures or +mode=sweep is required");
    supply = number_plusarg("vdd", 1'b1, 0.0);
    if (supply < quiet.bias_on_v)
      $fatal(1, "lna_model_measure: +vdd=%g is below bias_on_v %g, so the model never biases",
             supply, quiet.bias_on_v);

    if (mode == "figures") begin
      supply_ramp(settle_s);
      single_tone(SMALL_DBM, s21_db);
      s21_db = s21_db - SMALL_DBM;
      tone_pair(PAIR_DBM, fundamental_dbm, im3_dbm);
      iip3_dbm = PAIR_DBM + (fundamental_dbm - im3_dbm) / 2.0;
      compression_point(s21_db, p1db_dbm);
      noise_factor(s21_db, factor);

      $display("s21_db    = %g", s21_db);
      $display("iip3_dbm  = %g", iip3_dbm);
      $display("p1db_dbm  = %g", p1db_dbm);
      $display("nf_db     = %g", 10.0 * $log10(factor));
      $display("settle_us = %g", settle_s * 1.0e6);
    end else begin
      start_dbm = number_plusarg("start", 1'b0, -35.0);
      stop_dbm  = number_plusarg("stop", 1'b0, -5.0);
      step_db   = number_plusarg("step", 1'b0, 1.0);
      if (!(step_db > 0.0) || stop_dbm < start_dbm)
        $fatal(1, "lna_model_measure: the sweep needs +step above 0 and +stop at or above +start");
      points = int'($floor((stop_dbm - start_dbm) / step_db + 1.0e-9)) + 1;

      settle_bias();
      $display("pin_dbm,single_out_dbm,fund_out_dbm,im3_out_dbm");
      for (int index = 0; index < points; index++) begin
        single_tone(start_dbm + real'(index) * step_db, single_dbm);
        tone_pair(start_dbm + real'(index) * step_db, fundamental_dbm, im3_dbm);
        $display("%g,%g,%g,%g", start_dbm + real'(index) * step_db, single_dbm,
                 fundamental_dbm, im3_dbm);
      end
    end

    // No $finish, because Verilator prints a line of its own on $finish. The
    // run ends when no events are left.
  end

endmodule
