// ----------------------------------------------------------------------------
// lna_model_records.svh : stimulus and spectra shared by model tops
// ----------------------------------------------------------------------------

// Included inside a top module that declares step(rail, incident_i,
// incident_q) and the parameter SAMPLE_RATE_HZ.

localparam real     PI          = 3.14159265358979323846;
localparam real     RS          = 50.0;
localparam real     RAMP_S      = 1.0e-6;
localparam real     OFFSET_HZ   = 20.0e6;
localparam real     CHANNEL_HZ  = 20.0e6;
localparam realtime HALF_PERIOD = 0.5e9 / SAMPLE_RATE_HZ;

localparam int TONE_POINTS    = 4096;
localparam int TONE_SETTLE    = 256;
localparam int NOISE_POINTS   = 1024;
localparam int NOISE_AVERAGES = 256;
localparam int OFFSET_BIN     = int'(OFFSET_HZ / SAMPLE_RATE_HZ * TONE_POINTS);
localparam int CHANNEL_BINS   = int'(CHANNEL_HZ / SAMPLE_RATE_HZ * NOISE_POINTS);

// ----------------------------------------------------------------------------
// Models
// ----------------------------------------------------------------------------

logic clk     = 1'b0;
real  vdd     = 0.0;
real  in_i    = 0.0;
real  in_q    = 0.0;
real  silence = 0.0;
real  quiet_i, quiet_q, noisy_i, noisy_q;

// Tones are taken from a noiseless copy, because noise at -124 dBm per bin
// would move the IM3 products of the -30 dBm pair by around 0.3 dB.
lna_model #(.SAMPLE_RATE_HZ(SAMPLE_RATE_HZ), .NOISE(1'b0)) quiet (
  .clk, .vdd, .in_i, .in_q, .out_i(quiet_i), .out_q(quiet_q)
);

lna_model #(.SAMPLE_RATE_HZ(SAMPLE_RATE_HZ), .NOISE(1'b1), .SEED(64'd1)) noisy (
  .clk, .vdd, .in_i(silence), .in_q(silence), .out_i(noisy_i), .out_q(noisy_q)
);

// ----------------------------------------------------------------------------
// Records and spectra
// ----------------------------------------------------------------------------

real record_i[TONE_POINTS];
real record_q[TONE_POINTS];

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
task automatic run_tones(real rail, real carrier_amplitude, real offset_amplitude);
  real angle;
  for (int n = -TONE_SETTLE; n < TONE_POINTS; n++) begin
    angle = 2.0 * PI * real'((OFFSET_BIN * n) % TONE_POINTS) / real'(TONE_POINTS);
    step(rail, carrier_amplitude + offset_amplitude * $cos(angle),
         offset_amplitude * $sin(angle));
    if (n >= 0) begin
      record_i[n] = quiet_i;
      record_q[n] = quiet_q;
    end
  end
endtask

// Squared bin amplitudes of the noisy copy over the channel, averaged over records
task automatic channel_power(real rail, output real power);
  power = 0.0;
  for (int average = 0; average < NOISE_AVERAGES; average++) begin
    for (int n = 0; n < NOISE_POINTS; n++) begin
      step(rail, 0.0, 0.0);
      record_i[n] = noisy_i;
      record_q[n] = noisy_q;
    end
    for (int bin = -CHANNEL_BINS / 2; bin < CHANNEL_BINS / 2; bin++)
      power += bin_amplitude(bin, NOISE_POINTS) ** 2;
  end
  power = power / real'(NOISE_AVERAGES);
endtask
