// Real-number model of the docfin converter, run sample by sample from a parameter file and a stimulus file.
module docfin_model;

  localparam int BITS = 15;
  localparam int MAX_CROSSINGS = 128;
  localparam int MID_CODE = 16;
  localparam real PI = 3.14159265358979323846;

  // PARAMETERS FROM THE BLOCK SIMULATIONS
  real corner;                       // T/H track bandwidth, Hz
  real aperture;                     // sampling instant after the clock edge, s
  real track_start;                  // T/H returns to track this long after the clock edge, s
  real transfer [4];                 // static T/H transfer, v = sum transfer[k] y^k
  real hold_error [4];               // hold-mode error, sum hold_error[k] v^k
  real noise_sigma;                  // input noise referred to the T/H output, V rms
  real trim_step;                    // crossing shift per trim code, V
  real residue [4];                  // share of the previous sample kept by each stage
  int  stage_of [BITS];
  real saturation [BITS];
  int  count [BITS];
  real zero [BITS][MAX_CROSSINGS];   // crossing positions in v, increasing
  real slope [BITS][MAX_CROSSINGS];  // dF/dv at each crossing

  // STIMULUS
  int  trim_code;
  longint unsigned state;            // noise generator
  real first_edge, period;
  int  samples;
  string kind;
  real sine_offset, sine_amplitude, sine_frequency, sine_phase;
  real pwl_time [], pwl_value [];

  // DECODER
  logic [14:0] word;
  logic [6:0]  code;
  logic        ovr;

  docfin_decode decoder (.word(word), .code(code), .ovr(ovr));

  // FILE READING
  int fd;

  function automatic void expect_label(input string want);
    string label;
    if ($fscanf(fd, "%s", label) != 1 || label != want)
      $fatal(1, "model: expected '%s' in the input, read '%s'", want, label);
  endfunction

  function automatic real read_real(input string want);
    real value;
    expect_label(want);
    if ($fscanf(fd, "%f", value) != 1)
      $fatal(1, "model: no number after '%s'", want);
    return value;
  endfunction

  function automatic int read_int(input string want);
    int value;
    expect_label(want);
    if ($fscanf(fd, "%d", value) != 1)
      $fatal(1, "model: no integer after '%s'", want);
    return value;
  endfunction

  function automatic real read_next();
    real value;
    if ($fscanf(fd, "%f", value) != 1)
      $fatal(1, "model: the input ends early");
    return value;
  endfunction

  task automatic read_parameters(input string path);
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "model: cannot open %s", path);
    corner = read_real("corner");
    aperture = read_real("aperture");
    track_start = read_real("track_start");
    expect_label("transfer");
    for (int k = 0; k < 4; k++) transfer[k] = read_next();
    expect_label("hold_error");
    for (int k = 0; k < 4; k++) hold_error[k] = read_next();
    noise_sigma = read_real("noise");
    trim_step = read_real("trim_step");
    expect_label("residue");
    for (int k = 0; k < 4; k++) residue[k] = read_next();
    for (int comparator = 0; comparator < BITS; comparator++) begin
      if (read_int("comparator") != comparator) $fatal(1, "model: comparators out of order at %0d", comparator);
      stage_of[comparator] = read_int("stage");
      saturation[comparator] = read_real("saturation");
      count[comparator] = read_int("crossings");
      if (count[comparator] < 1 || count[comparator] > MAX_CROSSINGS)
        $fatal(1, "model: comparator %0d has %0d crossings", comparator, count[comparator]);
      for (int k = 0; k < count[comparator]; k++) begin
        zero[comparator][k] = read_next();
        slope[comparator][k] = read_next();
        if (k > 0 && zero[comparator][k] <= zero[comparator][k - 1])
          $fatal(1, "model: crossings of comparator %0d do not increase", comparator);
      end
    end
    expect_label("end");
    $fclose(fd);
  endtask

  task automatic read_stimulus(input string path);
    int points;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "model: cannot open %s", path);
    trim_code = read_int("code");
    state = longint'(read_int("seed")) * 64'h9E3779B97F4A7C15 + 64'd1;
    first_edge = read_real("first");
    period = read_real("period");
    samples = read_int("samples");
    expect_label("kind");
    void'($fscanf(fd, "%s", kind));
    if (kind == "sine") begin
      sine_offset = read_next();
      sine_amplitude = read_next();
      sine_frequency = read_next();
      sine_phase = read_next();
    end else if (kind == "pwl") begin
      points = read_int("points");
      if (points < 2) $fatal(1, "model: a PWL input needs two points");
      pwl_time = new[points];
      pwl_value = new[points];
      for (int k = 0; k < points; k++) begin
        pwl_time[k] = read_next();
        pwl_value[k] = read_next();
        if (k > 0 && pwl_time[k] <= pwl_time[k - 1]) $fatal(1, "model: PWL times do not increase");
      end
    end else
      $fatal(1, "model: unknown input kind '%s'", kind);
    expect_label("end");
    $fclose(fd);
  endtask

  // INPUT x(t)
  int segment = 0;

  function automatic real input_at(input real t);
    if (kind == "sine") return sine_offset + sine_amplitude * $sin(2.0 * PI * sine_frequency * t + sine_phase);
    if (t <= pwl_time[0]) return pwl_value[0];
    if (t >= pwl_time[pwl_time.size() - 1]) return pwl_value[pwl_time.size() - 1];
    while (segment > 0 && pwl_time[segment] > t) segment--;
    while (pwl_time[segment + 1] < t) segment++;
    return pwl_value[segment] + (pwl_value[segment + 1] - pwl_value[segment])
           * (t - pwl_time[segment]) / (pwl_time[segment + 1] - pwl_time[segment]);
  endfunction

  // T/H TRACK: ONE POLE, EXACT FOR A SINE AND FOR EACH LINEAR PIECE
  function automatic real sine_particular(input real t);
    real ratio = sine_frequency / corner;
    return sine_offset + sine_amplitude / $sqrt(1.0 + ratio * ratio)
           * $sin(2.0 * PI * sine_frequency * t + sine_phase - $atan(ratio));
  endfunction

  function automatic real linear_step(input real y, input real x0, input real x1, input real h);
    real rate = 2.0 * PI * corner;
    real lag = (x1 - x0) / h / rate;
    return x1 - lag + (y - x0 + lag) * $exp(-rate * h);
  endfunction

  function automatic real track(input real y, input real from, input real to);
    real t, next;
    if (to <= from) return y;
    if (kind == "sine")
      return sine_particular(to) + (y - sine_particular(from)) * $exp(-2.0 * PI * corner * (to - from));
    t = from;
    while (t < to) begin
      void'(input_at(t));   // moves segment to t, so the search for the next corner starts there
      next = to;
      for (int k = segment + 1; k < pwl_time.size(); k++)
        if (pwl_time[k] > t) begin
          if (pwl_time[k] < next) next = pwl_time[k];
          break;
        end
      y = linear_step(y, input_at(t), input_at(next), next - t);
      t = next;
    end
    return y;
  endfunction

  // HELD VALUE: STATIC TRANSFER, HOLD ERROR, NOISE
  function automatic real cubic(input real c [4], input real x);
    return c[0] + x * (c[1] + x * (c[2] + x * c[3]));
  endfunction

  function automatic real uniform();
    state ^= state >> 12;
    state ^= state << 25;
    state ^= state >> 27;
    return (real'((state * 64'h2545F4914F6CDD1D) >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gaussian();
    real radius = $sqrt(-2.0 * $ln(uniform()));
    return radius * $cos(2.0 * PI * uniform());
  endfunction

  // QUANTIZER: FOLDING SIGNAL THROUGH THE MEASURED CROSSINGS
  function automatic real magnitude(input real value);
    return value < 0 ? -value : value;
  endfunction

  function automatic real limit(input real value, input real bound);
    return value > bound ? bound : value < -bound ? -bound : value;
  endfunction

  function automatic real fold(input int comparator, input real v);
    int low, high, middle;
    real rising, falling;
    int last = count[comparator] - 1;
    if (v <= zero[comparator][0]) return limit(slope[comparator][0] * (v - zero[comparator][0]), saturation[comparator]);
    if (v >= zero[comparator][last]) return limit(slope[comparator][last] * (v - zero[comparator][last]), saturation[comparator]);
    low = 0;
    high = last;
    while (high - low > 1) begin
      middle = (low + high) / 2;
      if (zero[comparator][middle] <= v) low = middle;
      else high = middle;
    end
    rising = slope[comparator][low] * (v - zero[comparator][low]);
    falling = slope[comparator][high] * (v - zero[comparator][high]);
    // the nearer crossing sets the level, with the sign of the piece
    if (magnitude(falling) < magnitude(rising)) rising = rising > 0 ? magnitude(falling) : -magnitude(falling);
    return limit(rising, saturation[comparator]);
  endfunction

  // SAMPLE LOOP
  initial begin
    string parameter_path, stimulus_path, output_path;
    int out;
    real y, held, level, v, previous, shift, clock_edge, track_from;
    real stage_input [4];

    if (!$value$plusargs("parameters=%s", parameter_path) || !$value$plusargs("stimulus=%s", stimulus_path)
        || !$value$plusargs("output=%s", output_path))
      $fatal(1, "model: +parameters=, +stimulus= and +output= are needed");
    read_parameters(parameter_path);
    read_stimulus(stimulus_path);
    out = $fopen(output_path, "w");
    if (out == 0) $fatal(1, "model: cannot write %s", output_path);
    $fwrite(out, "sample input held word code ovr\n");

    shift = (trim_code - MID_CODE) * trim_step;
    y = input_at(0.0);
    track_from = 0.0;
    for (int n = 0; n < samples; n++) begin
      clock_edge = first_edge + n * period;

      // track until the sampling instant, then hold
      y = track(y, track_from, clock_edge + aperture);
      held = y;
      level = cubic(transfer, held);
      v = level + cubic(hold_error, level) + noise_sigma * gaussian();
      if (n == 0) previous = v;

      // every stage keeps part of the previous sample
      for (int s = 0; s < 4; s++) stage_input[s] = v + residue[s] * (previous - v);
      for (int comparator = 0; comparator < BITS; comparator++)
        word[comparator] = fold(comparator, stage_input[stage_of[comparator]] - shift) > 0.0;
      #1;
      $fwrite(out, "%0d %.9e %.9e %04h %0d %0d\n", n, input_at(clock_edge), v, word, code, ovr);

      previous = v;
      track_from = clock_edge + track_start;
    end
    $fclose(out);
    $finish;
  end

endmodule
