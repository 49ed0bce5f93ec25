// the loop in the normalised units of the loop design script: time in clock periods, y1 = x1 / a1,
// y2 = x2 / a1a2, and inputs over the 1 V full scale
//
//   p1' = (u - v_fir - g y2 - leak1 y1) / rc1      y1' = (p1 - y1) / delay1
//   p2' = (y1 - v_comp - leak2 y2) / rc2           y2' = (p2 - y2) / delay2
//
// p is an integrator's charge and y its output. The OTA's unity-gain frequency in its integrator loop
// makes the output lag the charge by delay_ns = 1/(2 pi f_u), which leaves the ramp slope (and so rc)
// alone, so the FIR pulse reaches x2 late by delay1 + delay2 and the compensation pulse by delay2, and
// the tail of each pulse falls after the decision at the edge that ends it. The finite DC gain holds
// the summing node at -x/A, which draws a leak through every resistor on that node.

module sibstream_model (
  input  logic clk,
  input  logic int_rst,
  input  real  vin,
  output logic bs = 1'b0,
  output real  x1 = 0.0,
  output real  x2 = 0.0
);

  timeunit 1ns;
  timeprecision 1fs;

  localparam int TAPS = 4;
  localparam int STATES = 4;
  localparam int INPUTS = 3;
  localparam int P1 = 0, Y1 = 1, P2 = 2, Y2 = 3;
  localparam int U = 0, FIR = 1, COMP = 2;
  localparam int AUGMENTED = STATES + INPUTS;
  localparam real FULL_SCALE = 1.0;
  localparam real VREF_SWING = 0.4;
  localparam real PI = 3.14159265358979323846;

  // an interval more than this far from half a period (in periods) gets its own exponential
  localparam real FIRST_ORDER_LIMIT = 0.01;

  // loop counts held in variables keep Verilator from unrolling the exponential into pages of code
  typedef real augmented_t[AUGMENTED][AUGMENTED];
  int augmented_size = AUGMENTED;
  int taylor_terms = 20;

  // parameter file; the names are one string, split at time 0, since a table of string constants
  // trips Verilator's reloop pass
  localparam string NAME_LIST = {"ts_ns a1 a1a2 rc1 rc2 gain1_db gain2_db delay1_ns delay2_ns g ",
                                 "fir0_pos fir1_pos fir2_pos fir3_pos fir0_neg fir1_neg fir2_neg fir3_neg ",
                                 "comp0_pos comp1_pos comp2_pos comp3_pos comp0_neg comp1_neg comp2_neg comp3_neg ",
                                 "offset_mv hysteresis_mv tcq_ns noise_nv_rthz trim1_code trim2_code"};
  string names[$];
  real values[string];

  real ts_ns, a1, a1a2, rc1, rc2, gain1_db, gain2_db, delay1_ns, delay2_ns, g;
  real fir_pos[TAPS], fir_neg[TAPS], comp_pos[TAPS], comp_neg[TAPS];
  real offset_mv, hysteresis_mv, tcq_ns, noise_nv_rthz;

  // the trim codes only name the corner's setting, whose effect rc1 and rc2 carry
  real trim_codes[2];

  // loop equations and the map of a nominal half period
  real drift[STATES][STATES];
  real drive[STATES][INPUTS];
  real phi[STATES][STATES];
  real gamma[STATES][INPUTS];
  real stretched_phi[STATES][STATES];
  real stretched_gamma[STATES][INPUTS];

  // random streams of the edge times and the input noise
  longint unsigned jitter_stream, noise_stream;
  real jitter_rms;   // periods
  real noise_rms;    // volts, the white density averaged over half a period

  // loop state
  real state[STATES];
  logic [TAPS-1:0] taps;
  logic last_bit;

  // interval opened at the last clock edge
  logic clock_level;
  bit started;
  real opened_at, opened_error;
  real opened_drive[INPUTS];

  function automatic string trimmed(string text);
    int first = 0;
    int last = text.len() - 1;
    while (first <= last && (text[first] == " " || text[first] == "\t" || text[first] == "\n" || text[first] == "\r"))
      first++;
    while (last >= first && (text[last] == " " || text[last] == "\t" || text[last] == "\n" || text[last] == "\r"))
      last--;
    return first > last ? "" : text.substr(first, last);
  endfunction

  function automatic bit known_name(string name);
    bit found = 0;
    foreach (names[i]) if (names[i] == name) found = 1;
    return found;
  endfunction

  // sign, digits with one point at most, exponent; simulators differ in what their %f swallows
  function automatic bit is_number(string text);
    int i = 0;
    int digits = 0;
    if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
    while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin
      i++;
      digits++;
    end
    if (i < text.len() && text[i] == ".") begin
      i++;
      while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin
        i++;
        digits++;
      end
    end
    if (digits == 0) return 0;
    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
      digits = 0;
      while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin
        i++;
        digits++;
      end
      if (digits == 0) return 0;
    end
    return i == text.len();
  endfunction

  // one case a name, since a loop over the taps with string keys trips Verilator's reloop pass
  function automatic void take(string name, real value);
    case (name)
      "ts_ns": ts_ns = value;
      "a1": a1 = value;
      "a1a2": a1a2 = value;
      "rc1": rc1 = value;
      "rc2": rc2 = value;
      "gain1_db": gain1_db = value;
      "gain2_db": gain2_db = value;
      "delay1_ns": delay1_ns = value;
      "delay2_ns": delay2_ns = value;
      "g": g = value;
      "fir0_pos": fir_pos[0] = value;
      "fir1_pos": fir_pos[1] = value;
      "fir2_pos": fir_pos[2] = value;
      "fir3_pos": fir_pos[3] = value;
      "fir0_neg": fir_neg[0] = value;
      "fir1_neg": fir_neg[1] = value;
      "fir2_neg": fir_neg[2] = value;
      "fir3_neg": fir_neg[3] = value;
      "comp0_pos": comp_pos[0] = value;
      "comp1_pos": comp_pos[1] = value;
      "comp2_pos": comp_pos[2] = value;
      "comp3_pos": comp_pos[3] = value;
      "comp0_neg": comp_neg[0] = value;
      "comp1_neg": comp_neg[1] = value;
      "comp2_neg": comp_neg[2] = value;
      "comp3_neg": comp_neg[3] = value;
      "offset_mv": offset_mv = value;
      "hysteresis_mv": hysteresis_mv = value;
      "tcq_ns": tcq_ns = value;
      "noise_nv_rthz": noise_nv_rthz = value;
      "trim1_code": trim_codes[0] = value;
      "trim2_code": trim_codes[1] = value;
      default: $fatal(1, "sibstream_model: no parameter %s", name);
    endcase
  endfunction

  function automatic void read_parameters(string path);
    int file, equals, line_number, first;
    string line, body, name, text;
    real value;

    names = {};
    first = 0;
    for (int i = 0; i <= NAME_LIST.len(); i++)
      if (i == NAME_LIST.len() || NAME_LIST[i] == " ") begin
        names.push_back(NAME_LIST.substr(first, i - 1));
        first = i + 1;
      end

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "sibstream_model: cannot open the parameter file %s", path);
    line_number = 0;
    // no break or continue here: Verilator 5.046 mistakes what a loop with them leaves behind
    while ($fgets(line, file) > 0) begin
      line_number++;
      body = trimmed(line);
      if (body.len() > 0 && body[0] != "#") begin
        equals = -1;
        for (int i = body.len() - 1; i >= 0; i--)
          if (body[i] == "=") equals = i;
        if (equals <= 0) $fatal(1, "sibstream_model: %s line %0d is not name = value: %s", path, line_number, body);
        name = trimmed(body.substr(0, equals - 1));
        text = trimmed(body.substr(equals + 1, body.len() - 1));
        if (!is_number(text) || $sscanf(text, "%f", value) != 1)
          $fatal(1, "sibstream_model: %s line %0d holds no number: %s", path, line_number, body);
        if (!known_name(name))
          $fatal(1, "sibstream_model: %s line %0d names no parameter: %s", path, line_number, name);
        if (values.exists(name)) $fatal(1, "sibstream_model: %s gives %s twice", path, name);
        values[name] = value;
      end
    end
    $fclose(file);
    foreach (names[i]) begin
      if (!values.exists(names[i])) $fatal(1, "sibstream_model: %s lacks %s", path, names[i]);
      take(names[i], values[names[i]]);
    end

    // values the loop cannot run with
    if (ts_ns <= 0 || a1 <= 0 || a1a2 <= 0 || rc1 <= 0 || rc2 <= 0 || gain1_db <= 0 || gain2_db <= 0 || g < 0)
      $fatal(1, "sibstream_model: %s holds a period, scaling, time constant or gain that is not positive", path);
    if (delay1_ns < 0 || delay2_ns < 0 || noise_nv_rthz < 0 || tcq_ns < 0)
      $fatal(1, "sibstream_model: %s holds a negative delay or noise density", path);
    if (tcq_ns >= ts_ns / 2)
      $fatal(1, "sibstream_model: clock-to-q of %g ns leaves no time before the pulse at half a period", tcq_ns);
    foreach (trim_codes[i])
      if (trim_codes[i] != $floor(trim_codes[i]) || trim_codes[i] < 0 || trim_codes[i] > 7)
        $fatal(1, "sibstream_model: %s holds a trim code that is not 0 to 7: %g", path, trim_codes[i]);
  endfunction

  function automatic real magnitude(real value);
    return value < 0 ? -value : value;
  endfunction

  // equations
  function automatic void build_equations();
    real leak1, leak2, conductance1, conductance2, lag1, lag2;

    // summing-node conductance over 1/rin and over 1/r12, from the mean tap weights
    conductance1 = 1.0 + g / a1a2;
    conductance2 = 1.0;
    for (int i = 0; i < TAPS; i++) begin
      conductance1 += (magnitude(fir_pos[i]) + magnitude(fir_neg[i])) / 2 / VREF_SWING;
      conductance2 += a1 * (magnitude(comp_pos[i]) + magnitude(comp_neg[i])) / 2 / VREF_SWING;
    end
    leak1 = a1 * conductance1 / 10.0 ** (gain1_db / 20);
    leak2 = a1a2 / a1 * conductance2 / 10.0 ** (gain2_db / 20);
    lag1 = delay1_ns / ts_ns;
    lag2 = delay2_ns / ts_ns;

    foreach (drift[i, j]) drift[i][j] = 0.0;
    foreach (drive[i, j]) drive[i][j] = 0.0;
    drift[P1][Y1] = -leak1 / rc1;
    drift[P1][Y2] = -g / rc1;
    drive[P1][U] = 1.0 / rc1;
    drive[P1][FIR] = -1.0 / rc1;
    drift[P2][Y1] = 1.0 / rc2;
    drift[P2][Y2] = -leak2 / rc2;
    drive[P2][COMP] = -1.0 / rc2;

    // outputs lag their charge; with no delay an output moves with its charge, and both start at zero
    for (int k = 0; k < 2; k++) begin
      int p = k == 0 ? P1 : P2;
      int y = k == 0 ? Y1 : Y2;
      real lag = k == 0 ? lag1 : lag2;
      if (lag > 0) begin
        drift[y][p] = 1.0 / lag;
        drift[y][y] = -1.0 / lag;
      end else begin
        for (int j = 0; j < STATES; j++) drift[y][j] = drift[p][j];
        for (int j = 0; j < INPUTS; j++) drive[y][j] = drive[p][j];
      end
    end
  endfunction

  function augmented_t product(input augmented_t left, input augmented_t right);
    augmented_t result;
    for (int i = 0; i < augmented_size; i++)
      for (int j = 0; j < augmented_size; j++) begin
        result[i][j] = 0.0;
        for (int m = 0; m < augmented_size; m++) result[i][j] += left[i][m] * right[m][j];
      end
    return result;
  endfunction

  // x(t + length) = phi x(t) + gamma w for inputs w held over the interval, from the exponential of
  // the augmented matrix [drift drive; 0 0] by scaling, a Taylor series and squaring
  function void interval_map(input real length, output real map_phi[STATES][STATES],
                             output real map_gamma[STATES][INPUTS]);
    augmented_t scaled, term, result;
    real norm, row;
    int squarings;

    norm = 0.0;
    for (int i = 0; i < augmented_size; i++) begin
      row = 0.0;
      for (int j = 0; j < augmented_size; j++) begin
        scaled[i][j] = i >= STATES ? 0.0 : j < STATES ? drift[i][j] * length : drive[i][j - STATES] * length;
        row += magnitude(scaled[i][j]);
      end
      if (row > norm) norm = row;
    end
    squarings = norm > 0 ? $clog2(int'($ceil(norm))) + 1 : 0;

    for (int i = 0; i < augmented_size; i++)
      for (int j = 0; j < augmented_size; j++) begin
        scaled[i][j] /= 2.0 ** squarings;
        result[i][j] = i == j ? 1.0 : 0.0;
      end
    term = result;
    for (int k = 1; k < taylor_terms; k++) begin
      term = product(term, scaled);
      for (int i = 0; i < augmented_size; i++)
        for (int j = 0; j < augmented_size; j++) begin
          term[i][j] /= k;
          result[i][j] += term[i][j];
        end
    end
    repeat (squarings) result = product(result, result);

    for (int i = 0; i < STATES; i++) begin
      for (int j = 0; j < STATES; j++) map_phi[i][j] = result[i][j];
      for (int j = 0; j < INPUTS; j++) map_gamma[i][j] = result[i][STATES + j];
    end
  endfunction

  // splitmix64, then Box-Muller; the same stream on every simulator
  function automatic longint unsigned mixed(inout longint unsigned stream);
    longint unsigned z;
    stream += 64'h9E3779B97F4A7C15;
    z = stream;
    z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
    z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
    return z ^ (z >> 31);
  endfunction

  function automatic real gaussian(inout longint unsigned stream);
    real first, second;
    first = (real'(longint'(mixed(stream) >> 11)) + 1.0) / 2.0 ** 53;
    second = real'(longint'(mixed(stream) >> 11)) / 2.0 ** 53;
    return $sqrt(-2.0 * $ln(first)) * $cos(2.0 * PI * second);
  endfunction

  // a new seed and jitter restart both streams; a bench running several records calls this in reset
  function automatic void restart(int seed, real jitter_ps);
    longint unsigned origin;
    origin = longint'(seed);
    jitter_stream = mixed(origin);
    noise_stream = mixed(origin);
    jitter_rms = jitter_ps * 1e-3 / ts_ns;
  endfunction

  function automatic void clear();
    foreach (state[i]) state[i] = 0.0;
    taps = '0;
    last_bit = 1'b0;
  endfunction

  // tap charges at their polarity, as pulse heights over half a period; the weights are magnitudes, and
  // a negative one stands for a tap wired the other way round
  function automatic real pulse_height(input real pos[TAPS], input real neg[TAPS]);
    real sum = 0.0;
    for (int i = 0; i < TAPS; i++) sum += taps[i] ? 2.0 * pos[i] : -2.0 * neg[i];
    return sum;
  endfunction

  // one interval; a clock edge late by delta periods stretches it, and to first order the state runs on
  // by delta times its slope at the end, while an interval far from half a period gets its own map
  function automatic void advance(input real length);
    real next[STATES], slope[STATES];
    real delta;

    delta = length - 0.5;
    if (delta > FIRST_ORDER_LIMIT || delta < -FIRST_ORDER_LIMIT) begin
      interval_map(length, stretched_phi, stretched_gamma);
      for (int i = 0; i < STATES; i++) begin
        next[i] = 0.0;
        for (int j = 0; j < STATES; j++) next[i] += stretched_phi[i][j] * state[j];
        for (int j = 0; j < INPUTS; j++) next[i] += stretched_gamma[i][j] * opened_drive[j];
      end
      state = next;
    end else begin
      for (int i = 0; i < STATES; i++) begin
        next[i] = 0.0;
        for (int j = 0; j < STATES; j++) next[i] += phi[i][j] * state[j];
        for (int j = 0; j < INPUTS; j++) next[i] += gamma[i][j] * opened_drive[j];
      end
      for (int i = 0; i < STATES; i++) begin
        slope[i] = 0.0;
        for (int j = 0; j < STATES; j++) slope[i] += drift[i][j] * next[j];
        for (int j = 0; j < INPUTS; j++) slope[i] += drive[i][j] * opened_drive[j];
      end
      for (int i = 0; i < STATES; i++) state[i] = next[i] + delta * slope[i];
    end
  endfunction

  // comparator with offset and hysteresis; the threshold sits half the hysteresis past the offset,
  // against the last decision, and a negative hysteresis favours a change
  function automatic logic decision();
    real level;
    level = a1a2 * state[Y2] - 1e-3 * offset_mv + (last_bit ? 0.5 : -0.5) * 1e-3 * hysteresis_mv;
    return level >= 0.0;
  endfunction

  initial begin
    string path;
    int seed;
    real jitter_ps;

    if (!$value$plusargs("params=%s", path)) $fatal(1, "sibstream_model: no +params=FILE");
    read_parameters(path);
    if (!$value$plusargs("jitter_ps=%f", jitter_ps)) jitter_ps = 0.0;
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if (jitter_ps < 0) $fatal(1, "sibstream_model: negative jitter %g ps", jitter_ps);

    build_equations();
    interval_map(0.5, phi, gamma);
    restart(seed, jitter_ps);
    noise_rms = noise_nv_rthz * 1e-9 / $sqrt(ts_ns * 1e-9) / FULL_SCALE;
    started = 1'b0;
    clear();
  end

  // int_rst clears at once, between edges too, and is taken at the edges: an interval whose closing
  // edge sees it low is integrated whole, which is exact for a release on the edge that opens it; the
  // outputs change by nonblocking assignment, so that a reader on the same edge sees the edge before
  always @(posedge clk or negedge clk or posedge int_rst) begin
    real now, edge_error;

    if (started && clk === clock_level) clear();
    else begin
      clock_level = clk;
      now = $realtime;
      edge_error = jitter_rms > 0 ? jitter_rms * gaussian(jitter_stream) : 0.0;

      if (int_rst) clear();
      else if (started) advance((now - opened_at) / ts_ns + edge_error - opened_error);

      // decision at the rising edge, and the taps shift on it; the latch's clock-to-q ends long before
      // the pulse of d0 starts at the falling edge, so bs changes with the edge
      if (clk && !int_rst) begin
        last_bit = decision();
        taps = {taps[TAPS-2:0], last_bit};
      end

      // the next interval; every DAC drives while the clock is low
      started = 1'b1;
      opened_at = now;
      opened_error = edge_error;
      opened_drive[U] = vin / FULL_SCALE + (noise_rms > 0 ? noise_rms * gaussian(noise_stream) : 0.0);
      opened_drive[FIR] = !clk && !int_rst ? pulse_height(fir_pos, fir_neg) : 0.0;
      opened_drive[COMP] = !clk && !int_rst ? pulse_height(comp_pos, comp_neg) : 0.0;
    end
    bs <= last_bit;
    x1 <= a1 * state[Y1];
    x2 <= a1a2 * state[Y2];
  end

endmodule
