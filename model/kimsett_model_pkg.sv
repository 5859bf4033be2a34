package kimsett_model_pkg;

  timeunit 1fs;
  timeprecision 1fs;

  localparam int BANDS      = 32;
  localparam int UNITS      = BANDS - 1;
  localparam int MAX_POINTS = 256;

  typedef real table_t[MAX_POINTS];

  // a loop filter state that holds from t0 on while the input current stays constant
  typedef struct {
    real t0;
    real vctrl;
    real vint;
    real current;
  } filter_segment_t;

  // oscillator phase, in ring cycles, linearised around the vctrl of its anchor
  typedef struct {
    real             t0;
    real             phase;
    real             frequency;
    real             gain;
    real             running;
    filter_segment_t filter;
  } phase_segment_t;

  // fitted parameters
  bit     loaded = 1'b0;
  real    vdd;
  real    temp_cold;
  real    temp_hot;
  int     pump_states;
  table_t pump_trim_band;
  int     pump_points;
  table_t pump_vctrl;
  int     pump_up_values;
  table_t pump_up;
  int     pump_down_values;
  table_t pump_down;
  real    pump_offset;
  real    dead_zone;
  real    leakage_cold;
  real    leakage_hot;
  int     shape_bands;
  table_t shape_band;
  int     shape_points;
  table_t shape_vctrl;
  int     shape_values;
  table_t shape_cold;
  table_t shape_hot;
  table_t band_cold;
  table_t band_hot;
  real    divider_delay;
  real    window_high;
  real    window_low;
  real    inner_high;
  real    inner_low;
  real    window_step;
  real    comparator_delay;
  real    precharge_level;
  real    loop_r;
  real    loop_c1;
  real    loop_c2;
  real    hop_up_delay;
  real    hop_up_rise;
  int     hop_up_points;
  table_t hop_up_time;
  table_t hop_up_share;
  real    hop_down_delay;
  real    hop_down_rise;
  int     hop_down_points;
  table_t hop_down_time;
  table_t hop_down_share;

  // the step set: one locked band against vctrl at one temperature
  bit     step_set = 1'b0;
  int     step_band;
  real    step_temp;
  int     step_points;
  table_t step_vctrl;
  table_t step_frequency;

  // parameter file
  localparam int NAMES = 41;

  string names[NAMES] = '{
    "vdd_v", "temp_cold_c", "temp_hot_c", "pump_trim_band",
    "pump_vctrl_v", "pump_up_a", "pump_down_a", "pump_offset_s", "dead_zone_s",
    "vctrl_leakage_cold_a", "vctrl_leakage_hot_a",
    "shape_band", "shape_vctrl_v", "shape_cold", "shape_hot", "band_cold_hz", "band_hot_hz",
    "divider_delay_s",
    "window_high_v", "window_low_v", "inner_high_v", "inner_low_v", "window_step_v",
    "comparator_delay_s", "precharge_v",
    "loop_r_ohm", "loop_c1_f", "loop_c2_f",
    "hop_up_delay_s", "hop_up_rise_s", "hop_up_time_s", "hop_up_share",
    "hop_down_delay_s", "hop_down_rise_s", "hop_down_time_s", "hop_down_share", "vctrl_span_v",
    "step_band", "step_temp_c", "step_vctrl_v", "step_frequency_hz"
  };

  // A file that holds step_band is a step set. It carries only what a step response in lock
  // uses, and every other lookup stops the model. Its pump tables are the locked band's trim
  // state alone.
  localparam int STEP_NAMES = 19;

  string step_names[STEP_NAMES] = '{
    "vdd_v", "temp_cold_c", "temp_hot_c",
    "pump_vctrl_v", "pump_up_a", "pump_down_a", "pump_offset_s", "dead_zone_s",
    "vctrl_leakage_cold_a", "vctrl_leakage_hot_a", "divider_delay_s",
    "loop_r_ohm", "loop_c1_f", "loop_c2_f", "vctrl_span_v",
    "step_band", "step_temp_c", "step_vctrl_v", "step_frequency_hz"
  };

  real vctrl_span_low;
  real vctrl_span_high;

  function automatic bit numeric(string token);
    bit digit = 0;
    for (int i = 0; i < token.len(); i++) begin
      byte c = token.getc(i);
      if (c >= "0" && c <= "9")
        digit = 1;
      else if (!(c == "." || c == "-" || c == "+" || c == "e" || c == "E"))
        return 0;
    end
    return digit;
  endfunction

  function automatic bit in_step_set(string name);
    for (int i = 0; i < STEP_NAMES; i++)
      if (step_names[i] == name)
        return 1'b1;
    return 1'b0;
  endfunction

  function automatic bit step_only(string name);
    return name.len() > 5 && name.substr(0, 4) == "step_";
  endfunction

  function automatic int name_index(string name);
    for (int i = 0; i < NAMES; i++)
      if (names[i] == name)
        return i;
    return -1;
  endfunction

  function automatic int split(string line, ref string tokens[$]);
    string token = "";
    tokens.delete();
    for (int i = 0; i < line.len(); i++) begin
      byte c = line.getc(i);
      if (c == " " || c == "\t" || c == "\n" || c == "\r") begin
        if (token.len() > 0)
          tokens.push_back(token);
        token = "";
      end else begin
        token = {token, string'(c)};
      end
    end
    if (token.len() > 0)
      tokens.push_back(token);
    return tokens.size();
  endfunction

  function automatic void need_count(string path, int line, string name, int count, int wanted);
    if (count != wanted)
      $fatal(1, "%s line %0d: %s has %0d values, %0d expected", path, line, name, count, wanted);
  endfunction

  function automatic void store_table(string path, int line, string name, real values[$], ref table_t destination,
                                      ref int count);
    if (values.size() < 2 || values.size() > MAX_POINTS)
      $fatal(1, "%s line %0d: %s has %0d values, 2 to %0d expected", path, line, name, values.size(), MAX_POINTS);
    if (count != 0 && count != values.size())
      $fatal(1, "%s line %0d: %s has %0d values, its grid has %0d", path, line, name, values.size(), count);
    count = values.size();
    for (int i = 0; i < count; i++)
      destination[i] = values[i];
  endfunction

  function automatic void store_bands(string path, int line, string name, real values[$], ref table_t destination);
    need_count(path, line, name, values.size(), BANDS);
    for (int i = 0; i < BANDS; i++) begin
      if (values[i] <= 0)
        $fatal(1, "%s line %0d: %s holds a frequency that is not positive", path, line, name);
      destination[i] = values[i];
    end
  endfunction

  function automatic void rising(string path, string name, table_t grid, int count);
    for (int i = 1; i < count; i++)
      if (grid[i] <= grid[i - 1])
        $fatal(1, "%s: the grid %s does not rise at point %0d", path, name, i);
  endfunction

  task automatic load(string path);
    int    file;
    int    line = 0;
    bit    seen[NAMES];
    string text;
    string tokens[$];
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "cannot open the model parameter file %s", path);
    pump_states  = 0;
    pump_points  = 0;
    pump_up_values   = 0;
    pump_down_values = 0;
    shape_bands  = 0;
    shape_points = 0;
    shape_values    = 0;
    hop_up_points   = 0;
    hop_down_points = 0;
    step_points  = 0;
    while ($fgets(text, file) > 0) begin
      real values[$];
      int  index;
      line++;
      if (split(text, tokens) == 0 || tokens[0].getc(0) == "#")
        continue;
      index = name_index(tokens[0]);
      if (index < 0)
        $fatal(1, "%s line %0d: unknown parameter %s", path, line, tokens[0]);
      if (seen[index])
        $fatal(1, "%s line %0d: parameter %s is given twice", path, line, tokens[0]);
      seen[index] = 1;
      if (tokens.size() < 2)
        $fatal(1, "%s line %0d: parameter %s has no value", path, line, tokens[0]);
      for (int i = 1; i < tokens.size(); i++) begin
        real value;
        if (!numeric(tokens[i]))
          $fatal(1, "%s line %0d: %s value %s is not a finite number", path, line, tokens[0], tokens[i]);
        value = tokens[i].atoreal();
        if (value != value || value > 1e300 || value < -1e300)
          $fatal(1, "%s line %0d: %s value %s is not a finite number", path, line, tokens[0], tokens[i]);
        values.push_back(value);
      end
      case (tokens[0])
        "pump_vctrl_v":  store_table(path, line, tokens[0], values, pump_vctrl, pump_points);
        "pump_trim_band": begin
          if (values.size() > BANDS)
            $fatal(1, "%s line %0d: pump_trim_band has %0d values, 1 to %0d expected", path, line, values.size(),
                   BANDS);
          pump_states = values.size();
          for (int i = 0; i < pump_states; i++)
            pump_trim_band[i] = values[i];
        end
        "pump_up_a":     store_table(path, line, tokens[0], values, pump_up, pump_up_values);
        "pump_down_a":   store_table(path, line, tokens[0], values, pump_down, pump_down_values);
        "shape_band":    store_table(path, line, tokens[0], values, shape_band, shape_bands);
        "shape_vctrl_v": store_table(path, line, tokens[0], values, shape_vctrl, shape_points);
        "shape_cold":      store_table(path, line, tokens[0], values, shape_cold, shape_values);
        "shape_hot":       store_table(path, line, tokens[0], values, shape_hot, shape_values);
        "hop_up_time_s":   store_table(path, line, tokens[0], values, hop_up_time, hop_up_points);
        "hop_up_share":    store_table(path, line, tokens[0], values, hop_up_share, hop_up_points);
        "hop_down_time_s": store_table(path, line, tokens[0], values, hop_down_time, hop_down_points);
        "hop_down_share":  store_table(path, line, tokens[0], values, hop_down_share, hop_down_points);
        "step_vctrl_v":      store_table(path, line, tokens[0], values, step_vctrl, step_points);
        "step_frequency_hz": store_table(path, line, tokens[0], values, step_frequency, step_points);
        "band_cold_hz":  store_bands(path, line, tokens[0], values, band_cold);
        "band_hot_hz":   store_bands(path, line, tokens[0], values, band_hot);
        "vctrl_span_v": begin
          need_count(path, line, tokens[0], values.size(), 2);
          vctrl_span_low  = values[0];
          vctrl_span_high = values[1];
        end
        default: begin
          need_count(path, line, tokens[0], values.size(), 1);
          case (tokens[0])
            "vdd_v":                vdd = values[0];
            "temp_cold_c":          temp_cold = values[0];
            "temp_hot_c":           temp_hot = values[0];
            "pump_offset_s":        pump_offset = values[0];
            "dead_zone_s":          dead_zone = values[0];
            "vctrl_leakage_cold_a": leakage_cold = values[0];
            "vctrl_leakage_hot_a":  leakage_hot = values[0];
            "divider_delay_s":      divider_delay = values[0];
            "window_high_v":        window_high = values[0];
            "window_low_v":         window_low = values[0];
            "inner_high_v":         inner_high = values[0];
            "inner_low_v":          inner_low = values[0];
            "window_step_v":        window_step = values[0];
            "comparator_delay_s":   comparator_delay = values[0];
            "precharge_v":          precharge_level = values[0];
            "loop_r_ohm":           loop_r = values[0];
            "loop_c1_f":            loop_c1 = values[0];
            "loop_c2_f":            loop_c2 = values[0];
            "hop_up_delay_s":       hop_up_delay = values[0];
            "hop_up_rise_s":        hop_up_rise = values[0];
            "hop_down_delay_s":     hop_down_delay = values[0];
            "hop_down_rise_s":      hop_down_rise = values[0];
            "step_temp_c":          step_temp = values[0];
            "step_band": begin
              if (values[0] != $floor(values[0]) || values[0] < 0 || values[0] > UNITS)
                $fatal(1, "%s line %0d: step_band %g is not a band code", path, line, values[0]);
              step_band = int'(values[0]);
            end
            default:                $fatal(1, "%s line %0d: parameter %s is not handled", path, line, tokens[0]);
          endcase
        end
      endcase
    end
    $fclose(file);

    step_set = seen[name_index("step_band")];
    for (int i = 0; i < NAMES; i++) begin
      bit wanted = step_set ? in_step_set(names[i]) : !step_only(names[i]);
      if (wanted && !seen[i])
        $fatal(1, "%s: parameter %s is missing", path, names[i]);
      if (!wanted && seen[i])
        $fatal(1, "%s: parameter %s does not belong in a %s set", path, names[i], step_set ? "step" : "full");
    end

    // consistency
    rising(path, "pump_vctrl_v", pump_vctrl, pump_points);
    if (step_set)
      pump_states = 1;
    else if (pump_trim_band[0] != 0.0)
      $fatal(1, "%s: pump_trim_band must start at band 0", path);
    for (int i = 0; i < pump_states; i++) begin
      if (pump_trim_band[i] != $floor(pump_trim_band[i]) || pump_trim_band[i] > real'(UNITS))
        $fatal(1, "%s: pump_trim_band %g is not a band code", path, pump_trim_band[i]);
      if (i > 0 && pump_trim_band[i] <= pump_trim_band[i - 1])
        $fatal(1, "%s: pump_trim_band does not rise at state %0d", path, i);
    end
    if (pump_up_values != pump_states * pump_points || pump_down_values != pump_states * pump_points)
      $fatal(1, "%s: the pump tables hold %0d and %0d values, %0d trim states of %0d expected", path, pump_up_values,
             pump_down_values, pump_states, pump_points);
    if (!(temp_hot > temp_cold))
      $fatal(1, "%s: temp_hot_c must lie above temp_cold_c", path);
    if (loop_r <= 0 || loop_c1 <= 0 || loop_c2 <= 0 || divider_delay < 0 || dead_zone < 0)
      $fatal(1, "%s: R, C1, C2 must be positive and the delays not negative", path);
    if (vctrl_span_low < pump_vctrl[0] || vctrl_span_high > pump_vctrl[pump_points - 1])
      $fatal(1, "%s: vctrl_span_v reaches past the pump table", path);
    if (step_set) begin
      rising(path, "step_vctrl_v", step_vctrl, step_points);
      rising(path, "step_frequency_hz", step_frequency, step_points);
      if (step_frequency[0] <= 0)
        $fatal(1, "%s: step_frequency_hz holds a frequency that is not positive", path);
    end else begin
      rising(path, "shape_vctrl_v", shape_vctrl, shape_points);
      rising(path, "shape_band", shape_band, shape_bands);
      if (shape_band[0] != 0.0 || shape_band[shape_bands - 1] != real'(UNITS))
        $fatal(1, "%s: shape_band must run from band 0 to band %0d", path, UNITS);
      for (int i = 0; i < shape_bands; i++)
        if (shape_band[i] != $floor(shape_band[i]))
          $fatal(1, "%s: shape_band %g is not a band code", path, shape_band[i]);
      if (shape_values != shape_bands * shape_points)
        $fatal(1, "%s: the shape tables hold %0d values, %0d bands of %0d expected", path, shape_values,
               shape_bands, shape_points);
      for (int i = 0; i < shape_values; i++)
        if (shape_cold[i] <= 0 || shape_hot[i] <= 0)
          $fatal(1, "%s: a shape table holds a value that is not positive", path);
      rising(path, "hop_up_time_s", hop_up_time, hop_up_points);
      rising(path, "hop_down_time_s", hop_down_time, hop_down_points);
      if (!(window_low < inner_low && inner_low < inner_high && inner_high < window_high))
        $fatal(1, "%s: the window edges are out of order", path);
      if (vctrl_span_low < shape_vctrl[0] || vctrl_span_high > shape_vctrl[shape_points - 1])
        $fatal(1, "%s: vctrl_span_v reaches past the oscillator tables", path);
      if (hop_up_share[0] != 0.0 || hop_up_share[hop_up_points - 1] != 1.0)
        $fatal(1, "%s: hop_up_share must run from 0 to 1", path);
      if (hop_down_share[0] != 0.0 || hop_down_share[hop_down_points - 1] != 1.0)
        $fatal(1, "%s: hop_down_share must run from 0 to 1", path);
    end
    loaded = 1'b1;
  endtask

  // lookups, a table of several rows read from row's first value on
  function automatic real lookup(string what, real x, table_t grid, table_t values, int count, int row = 0);
    int k;
    if (!(x >= grid[0] && x <= grid[count - 1]))
      $fatal(1, "%s asked at %g, outside the measured %g to %g", what, x, grid[0], grid[count - 1]);
    k = 0;
    while (k < count - 2 && x > grid[k + 1])
      k++;
    return values[row + k] + (values[row + k + 1] - values[row + k]) * (x - grid[k]) / (grid[k + 1] - grid[k]);
  endfunction

  function automatic real temperature_share(real temperature);
    if (!(temperature >= temp_cold && temperature <= temp_hot))
      $fatal(1, "oscillator asked at %g C, outside the measured %g to %g C", temperature, temp_cold, temp_hot);
    return (temperature - temp_cold) / (temp_hot - temp_cold);
  endfunction

  // the pump's trim state in a band code: the last state whose first band is at or below it
  function automatic int trim_state(int code);
    int state = 0;
    if (step_set)
      return 0;
    while (state < pump_states - 1 && real'(code) >= pump_trim_band[state + 1])
      state++;
    return state;
  endfunction

  function automatic real pump_up_current(real vctrl, int state);
    return lookup("pump up current", vctrl, pump_vctrl, pump_up, pump_points, state * pump_points);
  endfunction

  function automatic real pump_down_current(real vctrl, int state);
    return lookup("pump down current", vctrl, pump_vctrl, pump_down, pump_points, state * pump_points);
  endfunction

  function automatic real leakage(real temperature);
    real share = temperature_share(temperature);
    return leakage_cold + share * (leakage_hot - leakage_cold);
  endfunction

  // the band position is fractional while a unit ramps, and log f is interpolated between codes
  function automatic real band_frequency(real position, real temperature);
    int  code;
    real share = temperature_share(temperature);
    real low, high;
    if (!(position >= 0.0 && position <= real'(UNITS)))
      $fatal(1, "band position %g outside 0 to %0d", position, UNITS);
    code = int'($floor(position));
    if (code == UNITS)
      code = UNITS - 1;
    low  = $ln(band_cold[code]) + share * ($ln(band_hot[code]) - $ln(band_cold[code]));
    high = $ln(band_cold[code + 1]) + share * ($ln(band_hot[code + 1]) - $ln(band_cold[code + 1]));
    return $exp(low + (position - code) * (high - low));
  endfunction

  // log S is linear in band position between the measured shape bands on either side
  function automatic real vctrl_shape(real position, real vctrl, real temperature);
    real share = temperature_share(temperature);
    real weight;
    real below, above;
    int  k = 0;
    while (k < shape_bands - 2 && position > shape_band[k + 1])
      k++;
    weight = (position - shape_band[k]) / (shape_band[k + 1] - shape_band[k]);
    below  = (1.0 - share) * $ln(lookup("oscillator vctrl shape", vctrl, shape_vctrl, shape_cold, shape_points,
                                        k * shape_points))
             + share * $ln(lookup("oscillator vctrl shape", vctrl, shape_vctrl, shape_hot, shape_points,
                                  k * shape_points));
    above  = (1.0 - share) * $ln(lookup("oscillator vctrl shape", vctrl, shape_vctrl, shape_cold, shape_points,
                                        (k + 1) * shape_points))
             + share * $ln(lookup("oscillator vctrl shape", vctrl, shape_vctrl, shape_hot, shape_points,
                                  (k + 1) * shape_points));
    return $exp(below + weight * (above - below));
  endfunction

  function automatic real ring_frequency(real position, real vctrl, real temperature);
    if (step_set) begin
      if (position != real'(step_band))
        $fatal(1, "band position %g asked, but the step set holds band %0d only", position, step_band);
      if (temperature != step_temp)
        $fatal(1, "oscillator asked at %g C, but the step set holds %g C only", temperature, step_temp);
      return lookup("locked band frequency", vctrl, step_vctrl, step_frequency, step_points);
    end
    return band_frequency(position, temperature) * vctrl_shape(position, vctrl, temperature);
  endfunction

  // the shape is piecewise linear, so its slope is taken over 5 mV either side
  function automatic real ring_gain(real position, real vctrl, real temperature);
    real step  = 5e-3;
    real first = step_set ? step_vctrl[0] : vctrl_span_low;
    real last  = step_set ? step_vctrl[step_points - 1] : vctrl_span_high;
    real low   = (vctrl - step < first) ? first : vctrl - step;
    real high  = (vctrl + step > last) ? last : vctrl + step;
    return (ring_frequency(position, high, temperature) - ring_frequency(position, low, temperature)) / (high - low);
  endfunction

  // share of a unit's step reached after its code change, from the measured hop of that direction
  function automatic real hop_progress(real elapsed, bit up);
    if (step_set)
      $fatal(1, "a slewed unit asked for the hop ramp, which the step set does not hold");
    if (up) begin
      if (elapsed <= hop_up_time[0])
        return 0.0;
      if (elapsed >= hop_up_time[hop_up_points - 1])
        return 1.0;
      return lookup("hop up ramp", elapsed, hop_up_time, hop_up_share, hop_up_points);
    end
    if (elapsed <= hop_down_time[0])
      return 0.0;
    if (elapsed >= hop_down_time[hop_down_points - 1])
      return 1.0;
    return lookup("hop down ramp", elapsed, hop_down_time, hop_down_share, hop_down_points);
  endfunction

  function automatic void check_vctrl(real vctrl, real t);
    if (!(vctrl >= vctrl_span_low && vctrl <= vctrl_span_high))
      $fatal(1, "vctrl reached %g V at %0.3f ns, outside the measured %g to %g V", vctrl, t * 1e9, vctrl_span_low,
             vctrl_span_high);
  endfunction

  // loop filter: C2 on vctrl, R to vint, C1 on vint, current into vctrl
  function automatic real filter_tau();
    return loop_r * loop_c1 * loop_c2 / (loop_c1 + loop_c2);
  endfunction

  function automatic filter_segment_t filter_at(filter_segment_t segment, real t);
    filter_segment_t next;
    real elapsed    = t - segment.t0;
    real total      = loop_c1 + loop_c2;
    real tau        = filter_tau();
    real charge     = loop_c2 * segment.vctrl + loop_c1 * segment.vint + segment.current * elapsed;
    real final_diff = segment.current * tau / loop_c2;
    real difference = final_diff + (segment.vctrl - segment.vint - final_diff) * $exp(-elapsed / tau);
    next.t0      = t;
    next.vctrl   = (charge + loop_c1 * difference) / total;
    next.vint    = (charge - loop_c2 * difference) / total;
    next.current = segment.current;
    return next;
  endfunction

  // integral of vctrl over the elapsed time of a segment
  function automatic real vctrl_integral(filter_segment_t segment, real elapsed);
    real total      = loop_c1 + loop_c2;
    real tau        = filter_tau();
    real charge     = loop_c2 * segment.vctrl + loop_c1 * segment.vint;
    real final_diff = segment.current * tau / loop_c2;
    real start_diff = segment.vctrl - segment.vint;
    real difference = final_diff * elapsed + (start_diff - final_diff) * tau * (1.0 - $exp(-elapsed / tau));
    return (charge * elapsed + 0.5 * segment.current * elapsed * elapsed + loop_c1 * difference) / total;
  endfunction

  function automatic real phase_at(phase_segment_t segment, real t);
    real elapsed = t - segment.t0;
    real swing   = vctrl_integral(segment.filter, elapsed) - segment.filter.vctrl * elapsed;
    return segment.phase + segment.running * (segment.frequency * elapsed + segment.gain * swing);
  endfunction

  function automatic real frequency_at(phase_segment_t segment, real t);
    filter_segment_t now = filter_at(segment.filter, t);
    return segment.running * (segment.frequency + segment.gain * (now.vctrl - segment.filter.vctrl));
  endfunction

  // time at which the phase reaches target, by Newton steps from the linear guess
  function automatic real phase_crossing(phase_segment_t segment, real target);
    real t = segment.t0 + (target - segment.phase) / segment.frequency;
    for (int i = 0; i < 20; i++) begin
      real error = phase_at(segment, t) - target;
      real slope = frequency_at(segment, t);
      if (slope <= 0)
        $fatal(1, "the ring frequency is not positive at %0.3f ns", t * 1e9);
      t = t - error / slope;
      if (error < 1e-9 && error > -1e-9)
        break;
    end
    return t;
  endfunction

endpackage
