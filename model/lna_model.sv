// ----------------------------------------------------------------------------
// lna_model.sv : real-number envelope model of the LNA
// ----------------------------------------------------------------------------

// The parameter file is PARAM_FILE unless +lna_params=PATH is given at run
// time, so one binary can run several files.
module lna_model #(
  parameter string     PARAM_FILE     = "",
  parameter real       SAMPLE_RATE_HZ = 320.0e6,
  parameter bit [63:0] SEED           = 64'd1,
  parameter bit        NOISE          = 1'b1
) (
  input  logic clk,
  input  real  vdd,
  input  real  in_i,
  input  real  in_q,
  output real  out_i,
  output real  out_q
);

  localparam real PI = 3.14159265358979323846;

  typedef struct {
    real re;
    real im;
  } complex_t;

  // ----------------------------------------------------------------------------
  // Complex arithmetic
  // ----------------------------------------------------------------------------

  function automatic complex_t sum(complex_t a, complex_t b);
    return '{a.re + b.re, a.im + b.im};
  endfunction

  function automatic complex_t product(complex_t a, complex_t b);
    return '{a.re * b.re - a.im * b.im, a.re * b.im + a.im * b.re};
  endfunction

  function automatic complex_t quotient(complex_t a, complex_t b);
    real norm = b.re * b.re + b.im * b.im;
    return '{(a.re * b.re + a.im * b.im) / norm, (a.im * b.re - a.re * b.im) / norm};
  endfunction

  function automatic complex_t scaled(real k, complex_t a);
    return '{k * a.re, k * a.im};
  endfunction

  function automatic complex_t polar(real magnitude, real degrees);
    return '{magnitude * $cos(degrees * PI / 180.0), magnitude * $sin(degrees * PI / 180.0)};
  endfunction

  // ----------------------------------------------------------------------------
  // Parameter file
  // ----------------------------------------------------------------------------

  real carrier_hz, gm_s, gm_deg, input_f_hz, input_q, zt_ohm, zt_deg;
  real tank_f_hz, tank_q, ip3_current_a, noise_v2_hz, bias_on_v, bias_delay_s, bias_tau_s;

  function automatic bit is_space(byte character);
    return character inside {" ", "\t", "\r", "\n", "\f", "\v"};
  endfunction

  function automatic bit is_digit(byte character);
    return character >= "0" && character <= "9";
  endfunction

  // Decimal literals only, so nan, inf and hexadecimal never reach atoreal()
  function automatic bit is_number(string text);
    int position = 0;
    int digits   = 0;

    if (position < text.len() && text[position] inside {"+", "-"}) position++;
    while (position < text.len() && is_digit(text[position])) begin
      position++;
      digits++;
    end
    if (position < text.len() && text[position] == ".") begin
      position++;
      while (position < text.len() && is_digit(text[position])) begin
        position++;
        digits++;
      end
    end
    if (digits == 0) return 1'b0;

    if (position < text.len() && text[position] inside {"e", "E"}) begin
      position++;
      if (position < text.len() && text[position] inside {"+", "-"}) position++;
      digits = 0;
      while (position < text.len() && is_digit(text[position])) begin
        position++;
        digits++;
      end
      if (digits == 0) return 1'b0;
    end
    return position == text.len();
  endfunction

  task automatic read_parameters();
    string names[14] = '{"carrier_hz", "gm_s", "gm_deg", "input_f_hz", "input_q",
                         "zt_ohm", "zt_deg", "tank_f_hz", "tank_q", "ip3_current_a",
                         "noise_v2_hz", "bias_on_v", "bias_delay_s", "bias_tau_s"};
    bit    known[string];
    real   value[string];
    string path = PARAM_FILE;
    string line;
    string tokens[$];
    int    file;
    int    line_number = 0;
    int    start;

    foreach (names[i]) known[names[i]] = 1'b1;

    void'($value$plusargs("lna_params=%s", path));
    if (path == "") $fatal(1, "lna_model: no parameter file, set PARAM_FILE or +lna_params=PATH");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "lna_model: cannot open parameter file %s", path);

    while ($fgets(line, file) > 0) begin
      line_number++;

      // split into tokens up to a comment
      tokens.delete();
      start = -1;
      for (int position = 0; position <= line.len(); position++) begin
        if (position == line.len() || line[position] == "#" || is_space(line[position])) begin
          if (start >= 0) tokens.push_back(line.substr(start, position - 1));
          start = -1;
          if (position < line.len() && line[position] == "#") break;
        end else if (start < 0) begin
          start = position;
        end
      end
      if (tokens.size() == 0) continue;

      // check and store
      if (tokens.size() != 2)
        $fatal(1, "lna_model: %s line %0d: expected a name and one value", path, line_number);
      if (!known.exists(tokens[0]))
        $fatal(1, "lna_model: %s line %0d: unknown name %s", path, line_number, tokens[0]);
      if (value.exists(tokens[0]))
        $fatal(1, "lna_model: %s line %0d: %s is given twice", path, line_number, tokens[0]);
      if (!is_number(tokens[1]))
        $fatal(1, "lna_model: %s line %0d: %s is not a number: %s", path, line_number,
               tokens[0], tokens[1]);
      value[tokens[0]] = tokens[1].atoreal();
      if (value[tokens[0]] - value[tokens[0]] != 0.0)
        $fatal(1, "lna_model: %s line %0d: %s is not finite: %s", path, line_number,
               tokens[0], tokens[1]);
      if (tokens[0] == "bias_delay_s") begin
        if (value[tokens[0]] < 0.0)
          $fatal(1, "lna_model: %s line %0d: %s must not be negative", path, line_number, tokens[0]);
      end else if (!(tokens[0] inside {"gm_deg", "zt_deg"}) && !(value[tokens[0]] > 0.0))
        $fatal(1, "lna_model: %s line %0d: %s must be positive", path, line_number, tokens[0]);
    end
    $fclose(file);

    foreach (names[i])
      if (!value.exists(names[i])) $fatal(1, "lna_model: %s: %s is missing", path, names[i]);

    carrier_hz    = value["carrier_hz"];
    gm_s          = value["gm_s"];
    gm_deg        = value["gm_deg"];
    input_f_hz    = value["input_f_hz"];
    input_q       = value["input_q"];
    zt_ohm        = value["zt_ohm"];
    zt_deg        = value["zt_deg"];
    tank_f_hz     = value["tank_f_hz"];
    tank_q        = value["tank_q"];
    ip3_current_a = value["ip3_current_a"];
    noise_v2_hz   = value["noise_v2_hz"];
    bias_on_v     = value["bias_on_v"];
    bias_delay_s  = value["bias_delay_s"];
    bias_tau_s    = value["bias_tau_s"];
  endtask

  // ----------------------------------------------------------------------------
  // Noise source
  // ----------------------------------------------------------------------------

  bit [63:0] noise_state;

  // xorshift64*, seeded through one splitmix64 step so that small seeds
  // do not start on a run of nearly zero words
  function automatic bit [63:0] scramble(bit [63:0] word);
    word = word + 64'h9E37_79B9_7F4A_7C15;
    word = (word ^ (word >> 30)) * 64'hBF58_476D_1CE4_E5B9;
    word = (word ^ (word >> 27)) * 64'h94D0_49BB_1331_11EB;
    return word ^ (word >> 31);
  endfunction

  // Uniform in (0, 1], so the logarithm below stays finite
  function automatic real uniform();
    noise_state ^= noise_state >> 12;
    noise_state ^= noise_state << 25;
    noise_state ^= noise_state >> 27;
    return real'(((noise_state * 64'h2545_F491_4F6C_DD1D) >> 11) + 64'd1) * 2.0 ** -53;
  endfunction

  function automatic complex_t gaussian_pair(real sigma);
    real radius = sigma * $sqrt(-2.0 * $ln(uniform()));
    real angle  = 2.0 * PI * uniform();
    return '{radius * $cos(angle), radius * $sin(angle)};
  endfunction

  // ----------------------------------------------------------------------------
  // Coefficients
  // ----------------------------------------------------------------------------

  complex_t gm, zt, input_gain, input_pole, tank_gain, tank_pole;
  real      ip3_squared, peak_current, noise_sigma, bias_decay;
  longint   delay_samples;

  // Both band filters use the bilinear transform, which keeps the gain at the
  // carrier at exactly 1 and gives an offset df the analog response at
  // (f_s / pi) tan(pi df / f_s), 1.3 % above df at 20 MHz and 320 MHz.
  task automatic band_filter(input real resonance_hz, input real q,
                             output complex_t gain, output complex_t pole);
    complex_t analog = '{PI * resonance_hz / q, 2.0 * PI * (carrier_hz - resonance_hz)};
    complex_t twice_rate = '{2.0 * SAMPLE_RATE_HZ, 0.0};
    pole = quotient(sum(twice_rate, scaled(-1.0, analog)), sum(twice_rate, analog));
    gain = scaled(0.5, sum('{1.0, 0.0}, scaled(-1.0, pole)));
  endtask

  initial begin
    if (!(SAMPLE_RATE_HZ > 0.0)) $fatal(1, "lna_model: SAMPLE_RATE_HZ must be positive");
    read_parameters();

    gm = polar(gm_s, gm_deg);
    zt = polar(zt_ohm, zt_deg);
    band_filter(input_f_hz, input_q, input_gain, input_pole);
    band_filter(tank_f_hz, tank_q, tank_gain, tank_pole);
    ip3_squared  = ip3_current_a ** 2;
    peak_current = 2.0 / (3.0 * $sqrt(3.0)) * ip3_current_a;
    noise_sigma  = $sqrt(noise_v2_hz * SAMPLE_RATE_HZ);
    bias_decay   = $exp(-1.0 / (SAMPLE_RATE_HZ * bias_tau_s));
    delay_samples = longint'($rtoi(bias_delay_s * SAMPLE_RATE_HZ + 0.5));
    noise_state  = scramble(SEED);
    if (noise_state == 64'd0) noise_state = 64'd1;
  end

  // ----------------------------------------------------------------------------
  // Signal path
  // ----------------------------------------------------------------------------

  complex_t input_state, tank_state;
  real      bias;
  longint   supplied;

  initial begin
    input_state = '{0.0, 0.0};
    tank_state  = '{0.0, 0.0};
    bias        = 0.0;
    supplied    = 0;
  end

  always @(posedge clk) begin
    automatic complex_t noise, source, input_band, drain, compressed, tank_band, load;
    automatic real      drain_squared, squeeze, bias_target;

    // source EMF
    noise  = NOISE ? gaussian_pair(noise_sigma) : '{0.0, 0.0};
    source = sum(scaled(2.0, '{in_i, in_q}), noise);

    // input network and device
    input_band   = sum(product(input_gain, source), input_state);
    input_state <= sum(product(input_gain, source), product(input_pole, input_band));
    drain        = scaled(bias, product(gm, input_band));

    // third-order compression
    drain_squared = drain.re ** 2 + drain.im ** 2;
    squeeze       = drain_squared < ip3_squared / 3.0 ? 1.0 - drain_squared / ip3_squared
                                                      : peak_current / $sqrt(drain_squared);
    compressed    = scaled(squeeze, drain);

    // tank transimpedance
    tank_band   = sum(product(tank_gain, compressed), tank_state);
    tank_state <= sum(product(tank_gain, compressed), product(tank_pole, tank_band));
    load        = product(zt, tank_band);

    // bias settling after its dead time
    bias_target = vdd >= bias_on_v && supplied >= delay_samples ? 1.0 : 0.0;
    bias       <= bias_target + (bias - bias_target) * bias_decay;
    supplied   <= vdd >= bias_on_v ? supplied + 1 : 0;

    out_i <= load.re;
    out_q <= load.im;
  end

endmodule
