// ----------------------------------------------------------------------------
// lna_model_measure.sv : figures and power sweep of the LNA model
// ----------------------------------------------------------------------------

module lna_model_measure #(
  parameter real SAMPLE_RATE_HZ = 320.0e6
);

  timeunit 1ns;
  timeprecision 1fs;

  localparam real BOLTZMANN      = 1.380649e-23;
  localparam real T0             = 290.0;
  localparam real SMALL_DBM      = -40.0;
  localparam real PAIR_DBM       = -30.0;
  localparam real SEARCH_LOW_DBM = -60.0;
  localparam real SEARCH_TOP_DBM = 40.0;
  localparam int  SEARCH_STEPS   = 32;

  `include "lna_model_records.svh"

  // ----------------------------------------------------------------------------
  // Stimulus
  // ----------------------------------------------------------------------------

  real supply;

  task automatic step(real rail, real incident_i, real incident_q);
    vdd  = rail;
    in_i = incident_i;
    in_q = incident_q;
    #(HALF_PERIOD) clk = 1'b1;
    #(HALF_PERIOD) clk = 1'b0;
  endtask

  // ----------------------------------------------------------------------------
  // Measurements
  // ----------------------------------------------------------------------------

  task automatic settle_bias();
    repeat (int'($ceil((quiet.bias_delay_s + 40.0 * quiet.bias_tau_s) * SAMPLE_RATE_HZ))) step(supply, 0.0, 0.0);
  endtask

  task automatic single_tone(real dbm, output real out_dbm);
    run_tones(supply, amplitude_of(dbm), 0.0);
    out_dbm = dbm_of(bin_amplitude(0, TONE_POINTS));
  endtask

  // The worse IM3 product is the larger one, set against the carrier tone
  task automatic tone_pair(real dbm, output real fundamental_dbm, output real im3_dbm);
    real lower, upper;
    run_tones(supply, amplitude_of(dbm), amplitude_of(dbm));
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
    real power;
    real bandwidth_hz = real'(CHANNEL_BINS) * SAMPLE_RATE_HZ / real'(NOISE_POINTS);
    channel_power(supply, power);
    power  = power / (2.0 * RS);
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
