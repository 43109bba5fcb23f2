// ----------------------------------------------------------------------------
// lna_model_tb.sv : self-checking testbench of the LNA model
// ----------------------------------------------------------------------------

module lna_model_tb #(
  parameter real SAMPLE_RATE_HZ = 320.0e6
);

  timeunit 1ns;
  timeprecision 1fs;

  localparam real SUPPLY = 1.8;

  `include "lna_model_records.svh"

  // ----------------------------------------------------------------------------
  // Tolerances
  // ----------------------------------------------------------------------------

  localparam real GAIN_TOLERANCE_DB = 0.01;
  localparam real IIP3_TOLERANCE_DB = 0.2;

  // At 320 MHz the noise check averages 256 records of 64 channel bins, 16384
  // periodogram values whose mean has a standard error of 0.78 % (0.034 dB).
  // 0.15 dB is about 4.4 standard errors and also covers the 0.002 dB band
  // shape.
  localparam real NOISE_TOLERANCE_DB = 0.15;

  // The bias starts on the first sample at or above V_on, up to one period
  // after the ideal crossing, and the two band filters delay the envelope by
  // about a quarter period.
  localparam real SETTLE_TOLERANCE_PERIODS = 1.5;

  // ----------------------------------------------------------------------------
  // Stimulus and checks
  // ----------------------------------------------------------------------------

  int  failures      = 0;
  int  bad_samples   = 0;
  int  unknown_clock = 0;
  function automatic bit is_finite(real x);
    return x - x == 0.0;
  endfunction

  task automatic step(real supply, real incident_i, real incident_q);
    vdd  = supply;
    in_i = incident_i;
    in_q = incident_q;
    #(HALF_PERIOD) clk = 1'b1;
    #(HALF_PERIOD) clk = 1'b0;
    if ($isunknown(clk)) unknown_clock++;
    if (!(is_finite(quiet_i) && is_finite(quiet_q) && is_finite(noisy_i) && is_finite(noisy_q)))
      bad_samples++;
  endtask

  task automatic check(string name, real measured, real expected, real tolerance);
    bit pass = measured - expected <= tolerance && expected - measured <= tolerance;
    $display("%s  %-24s measured %10.4f  expected %10.4f  tolerance %6.4f",
             pass ? "pass" : "FAIL", name, measured, expected, tolerance);
    if (!pass) failures++;
  endtask

  // Analog one-pole band shape, normalised at the carrier
  function automatic real band_gain(real resonance_hz, real q, real offset_hz);
    real carrier = 2.0 * q * (quiet.carrier_hz - resonance_hz) / resonance_hz;
    real offset  = 2.0 * q * (quiet.carrier_hz + offset_hz - resonance_hz) / resonance_hz;
    return $sqrt((1.0 + carrier ** 2) / (1.0 + offset ** 2));
  endfunction

  // ----------------------------------------------------------------------------
  // Checks
  // ----------------------------------------------------------------------------

  initial begin
    real gain_db, amplitude, iip3_db, iip3_lower, iip3_upper, offset_hz;
    real fundamental, intermodulation, density, expected_density, start_s;
    real final_amplitude, crossing_s, expected_s, fraction;
    real envelope[];
    int  ramp_points, ramp_samples;

    // rest sample, while both models read their parameter files
    step(0.0, 0.0, 0.0);

    // supply ramp
    amplitude    = amplitude_of(-40.0);
    ramp_samples = int'($ceil(RAMP_S * SAMPLE_RATE_HZ));
    ramp_points  = int'($ceil((RAMP_S + (quiet.bias_delay_s + 40.0 * quiet.bias_tau_s)) * SAMPLE_RATE_HZ));
    envelope     = new[ramp_points];
    for (int n = 0; n < ramp_points; n++) begin
      step(n < ramp_samples ? SUPPLY * real'(n) / real'(ramp_samples) : SUPPLY, amplitude, 0.0);
      envelope[n] = $sqrt(quiet_i ** 2 + quiet_q ** 2);
    end
    final_amplitude = envelope[ramp_points - 1];
    crossing_s      = -1.0;
    for (int n = 1; n < ramp_points && crossing_s < 0.0; n++)
      if (envelope[n] >= 0.99 * final_amplitude) begin
        fraction   = (0.99 * final_amplitude - envelope[n - 1]) / (envelope[n] - envelope[n - 1]);
        crossing_s = (real'(n - 1) + fraction) / SAMPLE_RATE_HZ;
      end
    start_s    = quiet.bias_on_v / SUPPLY * RAMP_S;
    expected_s = start_s + quiet.bias_delay_s + quiet.bias_tau_s * $ln(100.0);
    check("99 % settling (ns)", crossing_s * 1.0e9, expected_s * 1.0e9,
          SETTLE_TOLERANCE_PERIODS * 1.0e9 / SAMPLE_RATE_HZ);

    // gain at the carrier
    run_tones(SUPPLY, amplitude, 0.0);
    gain_db = 20.0 * $log10(bin_amplitude(0, TONE_POINTS) / amplitude);
    check("gain at carrier (dB)", gain_db, 20.0 * $log10(2.0 * quiet.gm_s * quiet.zt_ohm),
          GAIN_TOLERANCE_DB);

    // two-tone IIP3, the worse side against the carrier tone
    amplitude = amplitude_of(-30.0);
    offset_hz = real'(OFFSET_BIN) * SAMPLE_RATE_HZ / real'(TONE_POINTS);
    run_tones(SUPPLY, amplitude, amplitude);
    fundamental     = bin_amplitude(0, TONE_POINTS);
    intermodulation = bin_amplitude(-OFFSET_BIN, TONE_POINTS);
    if (bin_amplitude(2 * OFFSET_BIN, TONE_POINTS) > intermodulation)
      intermodulation = bin_amplitude(2 * OFFSET_BIN, TONE_POINTS);
    iip3_db    = -30.0 + (dbm_of(fundamental) - dbm_of(intermodulation)) / 2.0;

    // closed form at the carrier, lowered by the band shapes that the
    // offset tone and the worse IM3 product see
    iip3_lower = 10.0 * $log10(band_gain(quiet.input_f_hz, quiet.input_q, offset_hz)
                               * band_gain(quiet.tank_f_hz, quiet.tank_q, -offset_hz));
    iip3_upper = 10.0 * $log10(band_gain(quiet.input_f_hz, quiet.input_q, offset_hz) ** 2
                               * band_gain(quiet.tank_f_hz, quiet.tank_q, 2.0 * offset_hz));
    check("IIP3 (dBm)", iip3_db,
          10.0 * $log10((quiet.ip3_current_a / quiet.gm_s) ** 2 / (8.0 * RS) / 1.0e-3)
          - (iip3_lower > iip3_upper ? iip3_lower : iip3_upper), IIP3_TOLERANCE_DB);

    // output noise density in the channel
    channel_power(SUPPLY, density);
    density          = density / real'(CHANNEL_BINS) * real'(NOISE_POINTS) / (2.0 * SAMPLE_RATE_HZ);
    expected_density = quiet.noise_v2_hz * (quiet.gm_s * quiet.zt_ohm) ** 2;
    check("noise density (dBV2/Hz)", 10.0 * $log10(density), 10.0 * $log10(expected_density),
          NOISE_TOLERANCE_DB);

    // non-finite and unknown samples
    $display("%s  non-finite output samples %0d, unknown clock samples %0d",
             bad_samples + unknown_clock == 0 ? "pass" : "FAIL", bad_samples, unknown_clock);
    failures += bad_samples + unknown_clock;

    $display("failures = %0d", failures);
    if (failures > 0) $fatal(1, "lna_model_tb: %0d failure(s)", failures);
    $finish;
  end

endmodule
