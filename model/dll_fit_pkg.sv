// Line and detector fit

package dll_fit_pkg;

  localparam int  COARSE_CODES    = 32;
  localparam int  FINE_TOP        = 32;
  localparam int  POINTS_MAX      = 12;
  localparam int  ARBITERS        = 16;
  localparam int  RATES           = 3;
  localparam int  KEYS            = 16;

  // Thresholds lie within a quarter period at 4.0 GHz, beyond which the
  // level-sensitive detector decides on the other edge.
  localparam real LEAD_RANGE_PS   = 62.5;

  // A coarse code and the first point of the fine curve are one reading, written twice
  localparam real SAME_READING_PS = 0.01;

  // Fit in force, once one has loaded without a fault
  bit    loaded;
  string corner;
  bit    full;
  int    lock_coarse;
  int    lock_fine;
  int    points;
  int    fine_codes [POINTS_MAX];
  real   fine_ps [POINTS_MAX];
  real   coarse_ps [COARSE_CODES];
  real   fine_range_ps [COARSE_CODES];
  real   thresholds_ps [ARBITERS];
  real   cal_rates_ghz [RATES];
  real   cal_counts [RATES];
  real   cal_count;
  int    relock_coarse;
  int    relock_fine;
  int    drifts;
  real   drift_temps_c [2];
  real   drift_ps [2];

  // Line model
  function automatic real fine_curve(input real units);
    for (int i = 1; i < points; i++)
      if (units <= fine_codes[i] || i == points - 1)
        return fine_ps[i - 1] + (units - fine_codes[i - 1]) * (fine_ps[i] - fine_ps[i - 1])
                                / (fine_codes[i] - fine_codes[i - 1]);
    return 0.0;
  endfunction

  // A local fit holds the lock code's coarse code alone
  function automatic bit holds_coarse(input int coarse);
    return full || coarse == lock_coarse;
  endfunction

  // Other coarse codes take the fine curve's shape, scaled to their own fine range
  function automatic real code_delay(input int coarse, input int units);
    real bend;
    real span;
    if (coarse == lock_coarse || !full) return fine_curve(units);
    bend = fine_curve(units) - fine_curve(0);
    span = fine_curve(FINE_TOP) - fine_curve(0);
    return coarse_ps[coarse] + bend * fine_range_ps[coarse] / span;
  endfunction

  // Slope of the one-unit segment at lock_fine, upward where it was measured
  function automatic real unit_ps();
    for (int i = 0; i < points - 1; i++)
      if (fine_codes[i] == lock_fine && fine_codes[i + 1] == lock_fine + 1)
        return fine_ps[i + 1] - fine_ps[i];
    for (int i = 1; i < points; i++)
      if (fine_codes[i] == lock_fine && fine_codes[i - 1] == lock_fine - 1)
        return fine_ps[i] - fine_ps[i - 1];
    return 0.0;
  endfunction

  // Mean fine unit of a coarse code, which a handover's step is judged in
  function automatic real mean_unit_ps(input int coarse);
    if (coarse == lock_coarse || !full) return (fine_curve(FINE_TOP) - fine_curve(0)) / FINE_TOP;
    return fine_range_ps[coarse] / FINE_TOP;
  endfunction

  // Zero-point count at a period, linear in period between the measured rates and held past them
  function automatic real cal_count_at(input real period_ps);
    real periods [RATES];
    if (!full) return cal_count;
    foreach (periods[i]) periods[i] = 1000.0 / cal_rates_ghz[i];

    // Rates rise, so periods fall
    if (period_ps >= periods[0]) return cal_counts[0];
    if (period_ps <= periods[RATES - 1]) return cal_counts[RATES - 1];
    for (int i = 1; i < RATES; i++)
      if (period_ps >= periods[i])
        return cal_counts[i] + (period_ps - periods[i]) * (cal_counts[i - 1] - cal_counts[i])
                               / (periods[i - 1] - periods[i]);
    return cal_counts[RATES - 1];
  endfunction

  // Temperatures of the drift holds, 40 C either side of the corner's own within -40 to 125 C
  function automatic real drift_temperature(input string name, input int index);
    real own;
    int  found = 0;
    own = name == "tt" ? 25.0 : name == "ss" ? 125.0 : -40.0;
    for (int sign = -1; sign <= 1; sign += 2)
      if (own + sign * 40.0 >= -40.0 && own + sign * 40.0 <= 125.0) begin
        if (found == index) return own + sign * 40.0;
        found++;
      end
    return 1.0e9;
  endfunction

  function automatic int drift_holds(input string name);
    return name == "tt" ? 2 : 1;
  endfunction

  // File reading
  // Tab, line feed and carriage return are compared by code, because Icarus
  // reads the escape \r in a string literal as the letter r.
  string words [$];

  function automatic int split_words(input string text);
    int  start = -1;
    byte letter;
    words.delete();
    for (int i = 0; i <= text.len(); i++) begin
      letter = i < text.len() ? text[i] : " ";
      if (letter == "#" && words.size() == 0 && start < 0) return 0;
      if (letter == " " || letter == 8'd9 || letter == 8'd10 || letter == 8'd13) begin
        if (start >= 0) words.push_back(text.substr(start, i - 1));
        start = -1;
      end else if (start < 0) begin
        start = i;
      end
    end
    return words.size();
  endfunction

  // A word as a finite number, left in word_value
  real word_value;

  function automatic bit finite_number(input string word);
    string rest;
    word_value = 0.0;
    if ($sscanf(word, "%f%s", word_value, rest) != 1) return 1'b0;
    return word_value == word_value && word_value < 1.0e30 && word_value > -1.0e30;
  endfunction

  // Report one fault of a fit file
  int faults;

  function automatic void fault(input string path, input int number, input string what);
    faults++;
    if (number > 0) $display("  fit: error: %s line %0d: %s", path, number, what);
    else            $display("  fit: error: %s: %s", path, what);
  endfunction

  // Read a fit file into the package, and return the number of faults
  // Every key must come once, in file order, with its number of values, so
  // that a garbled file fails instead of running on defaults. A wanted corner
  // of "" takes whichever the file names.
  function automatic int load(input string path, input string wanted);
    string names [KEYS] = '{"corner", "kind", "lock_coarse", "lock_fine", "fine_codes", "fine_ps", "coarse_ps",
                            "fine_range_ps", "thresholds_ps", "cal_rates_ghz", "cal_counts", "cal_count",
                            "relock_coarse", "relock_fine", "drift_temps_c", "drift_ps"};
    bit    local_keys [KEYS] = '{1, 1, 1, 1, 1, 1, 0, 0, 1, 0, 0, 1, 0, 0, 0, 0};
    int    least [KEYS] = '{1, 1, 1, 1, 3, 0, 32, 32, 16, 3, 3, 1, 1, 1, 1, 0};
    int    most [KEYS]  = '{1, 1, 1, 1, 12, 0, 32, 32, 16, 3, 3, 1, 1, 1, 2, 0};
    bit    found [KEYS];
    bit    integer_key;
    real   values [32];
    string kind = "";
    string text;
    string key;
    int    fd;
    int    number = 0;
    int    which;
    int    last = -1;
    int    size;
    faults = 0;
    loaded = 1'b0;
    points = 0;
    drifts = 0;
    corner = "";
    foreach (found[k]) found[k] = 1'b0;
    fd = $fopen(path, "r");
    if (fd == 0) begin
      fault(path, 0, "cannot be read");
      return faults;
    end
    while ($fgets(text, fd) != 0) begin
      number++;
      if (split_words(text) == 0) continue;
      key   = words[0];
      which = -1;
      foreach (names[k]) if (names[k] == key) which = k;
      if (which < 0) begin
        fault(path, number, {"unknown key ", key});
        continue;
      end
      if (found[which]) begin
        fault(path, number, {key, " given twice"});
        continue;
      end
      if (which < last) fault(path, number, {key, " is out of order"});
      found[which] = 1'b1;
      last         = which;

      // Check the number of values, which for two keys is that of the key before
      size = words.size() - 1;
      if (key == "fine_ps") least[which] = points;
      if (key == "drift_ps") least[which] = drifts;
      if (most[which] == 0) most[which] = least[which];
      if (size < least[which] || size > most[which]) begin
        fault(path, number, $sformatf("%s holds %0d values, not %0d to %0d", key, size, least[which], most[which]));
        continue;
      end

      // Take the words
      if (key == "corner") begin
        corner = words[1];
        continue;
      end
      if (key == "kind") begin
        kind = words[1];
        continue;
      end
      integer_key = key == "lock_coarse" || key == "lock_fine" || key == "fine_codes" || key == "relock_coarse"
                    || key == "relock_fine";
      for (int i = 0; i < size; i++) begin
        if (!finite_number(words[i + 1]))
          fault(path, number, {words[i + 1], " is not a finite number"});
        else if (integer_key && word_value != $floor(word_value))
          fault(path, number, {words[i + 1], " is not an integer"});
        values[i] = word_value;
      end

      // Load the package
      // Icarus compares a string case item as a vector, so test with == instead
      if (key == "lock_coarse")        lock_coarse   = $rtoi(values[0]);
      else if (key == "lock_fine")     lock_fine     = $rtoi(values[0]);
      else if (key == "cal_count")     cal_count     = values[0];
      else if (key == "relock_coarse") relock_coarse = $rtoi(values[0]);
      else if (key == "relock_fine")   relock_fine   = $rtoi(values[0]);
      else if (key == "fine_codes") begin
        points = size;
        for (int i = 0; i < size; i++) fine_codes[i] = $rtoi(values[i]);
      end
      else if (key == "fine_ps")       for (int i = 0; i < size; i++) fine_ps[i] = values[i];
      else if (key == "coarse_ps")     for (int i = 0; i < size; i++) coarse_ps[i] = values[i];
      else if (key == "fine_range_ps") for (int i = 0; i < size; i++) fine_range_ps[i] = values[i];
      else if (key == "thresholds_ps") for (int i = 0; i < size; i++) thresholds_ps[i] = values[i];
      else if (key == "cal_rates_ghz") for (int i = 0; i < size; i++) cal_rates_ghz[i] = values[i];
      else if (key == "cal_counts")    for (int i = 0; i < size; i++) cal_counts[i] = values[i];
      else if (key == "drift_temps_c") begin
        drifts = size;
        for (int i = 0; i < size; i++) drift_temps_c[i] = values[i];
      end
      else if (key == "drift_ps")      for (int i = 0; i < size; i++) drift_ps[i] = values[i];
    end
    $fclose(fd);

    // Check the keys against the kind
    full = kind == "full";
    if (kind != "full" && kind != "local") fault(path, 0, {"kind ", kind, " is not full or local"});
    foreach (names[k])
      if (!found[k] && (full || local_keys[k])) fault(path, 0, {"lacks ", names[k]});
      else if (found[k] && !full && !local_keys[k]) fault(path, 0, {"a local fit holds no ", names[k]});
    if (faults != 0) return faults;

    // Check the values that the models run on
    if (corner != "tt" && corner != "ss" && corner != "ff") fault(path, 0, {"corner ", corner, " is unknown"});
    if (wanted != "" && corner != wanted) fault(path, 0, {"corner ", corner, " is not ", wanted});
    if (lock_coarse < 0 || lock_coarse >= COARSE_CODES || lock_fine < 0 || lock_fine > FINE_TOP)
      fault(path, 0, "the lock code is out of range");
    if (fine_codes[0] != 0 || fine_codes[points - 1] != FINE_TOP) fault(path, 0, "fine codes do not span 0 to 32");
    for (int i = 1; i < points; i++)
      if (fine_codes[i] <= fine_codes[i - 1] || fine_ps[i] <= fine_ps[i - 1])
        fault(path, 0, "fine codes or delays do not rise");
    if (fine_ps[0] <= 0.0) fault(path, 0, "fine delays are not positive");
    if (unit_ps() <= 0.0) fault(path, 0, "fine codes lack lock_fine and a code next to it");
    foreach (thresholds_ps[i])
      if (thresholds_ps[i] < -LEAD_RANGE_PS || thresholds_ps[i] > LEAD_RANGE_PS)
        fault(path, 0, $sformatf("threshold %0d lies outside +-%.1f ps", i, LEAD_RANGE_PS));
    if (cal_count < 0.0 || cal_count > ARBITERS) fault(path, 0, "cal_count is not a count of 0 to 16");
    if (!full) begin
      loaded = faults == 0;
      return faults;
    end

    foreach (coarse_ps[i])
      if (coarse_ps[i] <= 0.0 || fine_range_ps[i] <= 0.0) fault(path, 0, "a coarse delay or fine range is not positive");
    if (coarse_ps[lock_coarse] - fine_ps[0] > SAME_READING_PS || fine_ps[0] - coarse_ps[lock_coarse] > SAME_READING_PS)
      fault(path, 0, "coarse_ps at the lock code differs from fine_ps at fine 0");
    if (cal_rates_ghz[0] != 2.5 || cal_rates_ghz[1] != 3.2 || cal_rates_ghz[2] != 4.0)
      fault(path, 0, "cal_rates_ghz are not 2.5 3.2 4.0");
    foreach (cal_counts[i])
      if (cal_counts[i] < 0.0 || cal_counts[i] > ARBITERS) fault(path, 0, "a cal count is not a count of 0 to 16");
    if (relock_coarse < 0 || relock_coarse >= COARSE_CODES || relock_fine < 0 || relock_fine > FINE_TOP)
      fault(path, 0, "the relock code is out of range");
    if (drift_holds(corner) != drifts) fault(path, 0, "drift temperatures do not suit the corner");
    else
      for (int i = 0; i < drifts; i++) begin
        if (drift_temps_c[i] != drift_temperature(corner, i))
          fault(path, 0, "drift temperatures do not suit the corner");
        if (drift_ps[i] == 0.0) fault(path, 0, "a drift is 0");
      end
    loaded = faults == 0;
    return faults;
  endfunction

endpackage
