// Real-number model of the bosun-tap VCO for the PLL simulations.
`timescale 1ps/1fs

// TEXT HELPERS
// Shared with the benches that read plain-text inputs. A word ends at white space, and a line
// ends at its first '#'.
package vco_model_text;

  // Icarus reads "\r" as a plain r, so the control characters are given as codes
  function automatic bit is_space(input byte character);
    return character == " " || character == 8'd9 || character == 8'd10 || character == 8'd13;
  endfunction

  function automatic int word_count(input string text);
    int count = 0;
    bit in_word = 0;
    for (int i = 0; i < text.len(); i++) begin
      if (text[i] == "#") break;
      if (is_space(text[i])) in_word = 0;
      else if (!in_word) begin
        in_word = 1;
        count++;
      end
    end
    return count;
  endfunction

  function automatic string word(input string text, input int index);
    int count = -1;
    int start = 0;
    bit in_word = 0;
    for (int i = 0; i <= text.len(); i++) begin
      if (i == text.len() || text[i] == "#" || is_space(text[i])) begin
        if (in_word && count == index) return text.substr(start, i - 1);
        in_word = 0;
        if (i == text.len() || text[i] == "#") break;
      end else if (!in_word) begin
        in_word = 1;
        count++;
        start = i;
      end
    end
    return "";
  endfunction

  function automatic bit is_digit(input byte character);
    return character >= "0" && character <= "9";
  endfunction

  // $sscanf("%f") takes any numeric prefix (and the two simulators differ on "1e"), so a word is
  // checked here to be one number and nothing more.
  function automatic bit is_number(input string text);
    int i = 0;
    int digits = 0;
    if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
    while (i < text.len() && is_digit(text[i])) begin
      i++;
      digits++;
    end
    if (i < text.len() && text[i] == ".") begin
      i++;
      while (i < text.len() && is_digit(text[i])) begin
        i++;
        digits++;
      end
    end
    if (digits == 0) return 0;
    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
      digits = 0;
      while (i < text.len() && is_digit(text[i])) begin
        i++;
        digits++;
      end
      if (digits == 0) return 0;
    end
    return i == text.len();
  endfunction

endpackage

module vco_model #(
    // A name that begins with '+' names a plusarg that holds the file name, for example
    // "+parameters" reads +parameters=FILE, so that a compiled bench can take any file.
    parameter string PARAMETER_FILE = ""
) (
    input  real  VTUNE,         // V
    input  real  VDD,           // V
    input  logic B1,
    input  logic B0,
    output logic OUTP,
    output logic OUTN,
    output real  CORE_CURRENT,  // A
    output real  AMPLITUDE,     // differential tank swing, Vpp
    output logic READY
);
  import vco_model_text::*;

  localparam real PI = 3.14159265358979323846;
  localparam int THETA_STEPS = 64;
  localparam int ITERATIONS = 6;
  localparam real START_FREQUENCY_HZ = 5.0e9;
  localparam real SEED_VPP = 1.0e-3;
  localparam real EDGE_TOLERANCE_PS = 0.5e-3;  // half the time precision

  // PARAMETERS
  real inductance_h;
  real c_fixed_f;
  real c_bank_f[$];
  real varactor_volts[$];
  real varactor_f[$];
  real varactor_gate_share[$];
  real core_knee_v;
  real core_slope_a_per_v;
  real tank_hz[$];
  real tank_ohm[$];
  real amplitude_ceiling_vpp_per_v;
  real startup_t0_s;
  real startup_tau_s;

  localparam int NAME_COUNT = 13;
  string names[NAME_COUNT];
  int defined_on_line[NAME_COUNT];
  real line_values[$];
  string file_name;
  int line_number;

  // STATE
  bit loaded = 0;
  bit supply_up = 0;
  bit band_known = 1;
  bit band_reported = 0;
  bit phase = 0;
  int changes = 0;
  int seen_changes;
  real frequency_hz = START_FREQUENCY_HZ;
  real amplitude_vpp = 0.0;
  real half_period_ps;
  real startup_ps;
  real supply_edge_ps;
  real next_edge_ps;

  // PARAMETER FILE
  function automatic int name_index(input string name);
    for (int i = 0; i < NAME_COUNT; i++)
      if (names[i] == name) return i;
    return -1;
  endfunction

  // Values a parameter must have, 0 for a table of two or more
  function automatic int value_count(input string name);
    if (name == "c_bank_f") return 4;
    if (is_table(name)) return 0;
    return 1;
  endfunction

  function automatic bit is_table(input string name);
    return name == "varactor_volts" || name == "varactor_f" || name == "varactor_gate_share" ||
           name == "tank_hz" || name == "tank_ohm";
  endfunction

  // Icarus mis-compiles a case statement on strings, so names are compared one by one
  task automatic store(input string name);
    if (name == "inductance_h") inductance_h = line_values[0];
    else if (name == "c_fixed_f") c_fixed_f = line_values[0];
    else if (name == "c_bank_f") c_bank_f = line_values;
    else if (name == "varactor_volts") varactor_volts = line_values;
    else if (name == "varactor_f") varactor_f = line_values;
    else if (name == "varactor_gate_share") varactor_gate_share = line_values;
    else if (name == "core_knee_v") core_knee_v = line_values[0];
    else if (name == "core_slope_a_per_v") core_slope_a_per_v = line_values[0];
    else if (name == "tank_hz") tank_hz = line_values;
    else if (name == "tank_ohm") tank_ohm = line_values;
    else if (name == "amplitude_ceiling_vpp_per_v") amplitude_ceiling_vpp_per_v = line_values[0];
    else if (name == "startup_t0_s") startup_t0_s = line_values[0];
    else if (name == "startup_tau_s") startup_tau_s = line_values[0];
    else $fatal(1, "vco_model: %s: parameter %s has no storage", file_name, name);
  endtask

  task automatic check_rising(input string name);
    for (int i = 1; i < line_values.size(); i++)
      if (line_values[i] <= line_values[i - 1])
        $fatal(1, "vco_model: %s line %0d: parameter %s does not rise (value %0d, %g, after %g)",
               file_name, line_number, name, i + 1, line_values[i], line_values[i - 1]);
  endtask

  task automatic check_positive(input string name);
    for (int i = 0; i < line_values.size(); i++)
      if (!(line_values[i] > 0.0))
        $fatal(1, "vco_model: %s line %0d: parameter %s must be positive (value %0d is %g)",
               file_name, line_number, name, i + 1, line_values[i]);
  endtask

  task automatic check_lengths(input string first, input int first_size, input string second,
                               input int second_size);
    if (first_size != second_size)
      $fatal(1, "vco_model: %s: parameter %s has %0d values but %s has %0d, the lengths must match",
             file_name, second, second_size, first, first_size);
  endtask

  task automatic read_parameters;
    string plusarg;
    string line;
    string name;
    string token;
    int handle;
    int index;
    int expected;
    real value;

    names = '{"inductance_h", "c_fixed_f", "c_bank_f", "varactor_volts", "varactor_f",
              "varactor_gate_share", "core_knee_v", "core_slope_a_per_v", "tank_hz", "tank_ohm",
              "amplitude_ceiling_vpp_per_v", "startup_t0_s", "startup_tau_s"};
    foreach (defined_on_line[i]) defined_on_line[i] = 0;

    file_name = PARAMETER_FILE;
    if (file_name == "")
      $fatal(1, "vco_model: PARAMETER_FILE is empty, so there is no parameter file to read");
    if (file_name[0] == "+") begin
      plusarg = {file_name.substr(1, file_name.len() - 1), "=%s"};
      if (!$value$plusargs(plusarg, file_name))
        $fatal(1, "vco_model: no %s=FILE plusarg names the parameter file", PARAMETER_FILE);
    end
    handle = $fopen(file_name, "r");
    if (handle == 0) $fatal(1, "vco_model: cannot open parameter file %s", file_name);

    // LINES
    line_number = 0;
    while ($fgets(line, handle) > 0) begin
      line_number++;
      if (word_count(line) == 0) continue;
      name = word(line, 0);
      index = name_index(name);
      if (index < 0)
        $fatal(1, "vco_model: %s line %0d: unknown parameter %s", file_name, line_number, name);
      if (defined_on_line[index] != 0)
        $fatal(1, "vco_model: %s line %0d: parameter %s is repeated, first given on line %0d",
               file_name, line_number, name, defined_on_line[index]);
      defined_on_line[index] = line_number;

      line_values.delete();
      for (int i = 1; i < word_count(line); i++) begin
        token = word(line, i);
        if (!is_number(token))
          $fatal(1, "vco_model: %s line %0d: parameter %s: value '%s' is not a number",
                 file_name, line_number, name, token);
        void'($sscanf(token, "%f", value));
        line_values.push_back(value);
      end

      expected = value_count(name);
      if (expected > 0 && line_values.size() != expected)
        $fatal(1, "vco_model: %s line %0d: parameter %s has %0d values, %0d expected",
               file_name, line_number, name, line_values.size(), expected);
      if (expected == 0 && line_values.size() < 2)
        $fatal(1, "vco_model: %s line %0d: parameter %s has %0d values, a table needs at least 2",
               file_name, line_number, name, line_values.size());
      if (name == "varactor_volts" || name == "tank_hz") check_rising(name);
      if (name == "inductance_h" || name == "c_fixed_f" || name == "c_bank_f" ||
          name == "varactor_f" || name == "tank_ohm" || name == "startup_tau_s" ||
          name == "core_slope_a_per_v" || name == "amplitude_ceiling_vpp_per_v")
        check_positive(name);
      store(name);
    end
    $fclose(handle);

    // WHOLE FILE
    for (int i = 0; i < NAME_COUNT; i++)
      if (defined_on_line[i] == 0)
        $fatal(1, "vco_model: %s: missing parameter %s", file_name, names[i]);
    check_lengths("varactor_volts", varactor_volts.size(), "varactor_f", varactor_f.size());
    check_lengths("varactor_volts", varactor_volts.size(), "varactor_gate_share",
                  varactor_gate_share.size());
    check_lengths("tank_hz", tank_hz.size(), "tank_ohm", tank_ohm.size());
  endtask

  // INTERPOLATION
  // Linear between the points of a table and held at its end values, like numpy.interp
  function automatic real between(input real x, input real x0, input real x1, input real y0,
                                  input real y1);
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0);
  endfunction

  function automatic real tank_resistance(input real frequency);
    int last = tank_hz.size() - 1;
    if (frequency <= tank_hz[0]) return tank_ohm[0];
    for (int i = 1; i <= last; i++)
      if (frequency <= tank_hz[i])
        return between(frequency, tank_hz[i - 1], tank_hz[i], tank_ohm[i - 1], tank_ohm[i]);
    return tank_ohm[last];
  endfunction

  function automatic real small_signal_capacitance(input real volts);
    int last = varactor_volts.size() - 1;
    if (volts <= varactor_volts[0]) return varactor_f[0];
    for (int i = 1; i <= last; i++)
      if (volts <= varactor_volts[i])
        return between(volts, varactor_volts[i - 1], varactor_volts[i], varactor_f[i - 1],
                       varactor_f[i]);
    return varactor_f[last];
  endfunction

  function automatic real gate_share(input real volts);
    int last = varactor_volts.size() - 1;
    if (volts <= varactor_volts[0]) return varactor_gate_share[0];
    for (int i = 1; i <= last; i++)
      if (volts <= varactor_volts[i])
        return between(volts, varactor_volts[i - 1], varactor_volts[i],
                       varactor_gate_share[i - 1], varactor_gate_share[i]);
    return varactor_gate_share[last];
  endfunction

  // EQUATIONS
  function automatic real core_current(input real supply);
    return supply > core_knee_v ? core_slope_a_per_v * (supply - core_knee_v) : 0.0;
  endfunction

  function automatic real amplitude(input real current, input real frequency, input real supply);
    real limited = 8.0 / PI * current * tank_resistance(frequency);
    real ceiling = amplitude_ceiling_vpp_per_v * supply;
    return limited < ceiling ? limited : ceiling;
  endfunction

  // Describing-function average of the small-signal C-V over the gate swing
  function automatic real varactor_capacitance(input real tune, input real swing);
    real share = gate_share(tune);
    real sum = 0.0;
    real theta;
    for (int k = 0; k < THETA_STEPS; k++) begin
      theta = (k + 0.5) * 2.0 * PI / THETA_STEPS;
      sum += 2.0 * $sin(theta) * $sin(theta) *
             small_signal_capacitance(tune - share * (swing / 4.0) * $cos(theta));
    end
    return sum / THETA_STEPS;
  endfunction

  function automatic real oscillation_frequency(input real capacitance);
    return 1.0 / (2.0 * PI * $sqrt(inductance_h * capacitance));
  endfunction

  // A delay below zero, from a swing under the 1 mV seed, is clamped at zero
  function automatic real startup_delay(input real swing);
    real delay = startup_t0_s + startup_tau_s * $ln(swing / SEED_VPP);
    return delay > 0.0 ? delay : 0.0;
  endfunction

  // OPERATING POINT
  // With the band unknown, the frequency and swing keep their last values and the clocks are x
  task automatic update;
    real current;
    real frequency;
    real swing;
    if (!loaded) return;
    current = core_current(VDD);
    supply_up = VDD > core_knee_v;
    // Icarus 13 reports $isunknown of any concatenation as 1, so each bit is tested alone
    band_known = !$isunknown(B1) && !$isunknown(B0);

    if (band_known) begin
      band_reported = 0;
      frequency = START_FREQUENCY_HZ;
      repeat (ITERATIONS) begin
        swing = amplitude(current, frequency, VDD);
        frequency = oscillation_frequency(c_fixed_f + c_bank_f[{B1, B0}] +
                                          varactor_capacitance(VTUNE, swing));
      end
      frequency_hz = frequency;
      amplitude_vpp = swing;
    end else if (supply_up && !band_reported) begin
      $error("vco_model: band code B1 B0 = %b%b is unknown, so OUTP and OUTN are unknown", B1, B0);
      band_reported = 1;
    end

    CORE_CURRENT = supply_up ? current : 0.0;
    AMPLITUDE = supply_up ? amplitude_vpp : 0.0;
    half_period_ps = 0.5e12 / frequency_hz;
    startup_ps = supply_up ? 1.0e12 * startup_delay(amplitude_vpp) : 0.0;
    changes++;
  endtask

  always @(VTUNE or VDD or B1 or B0) update();

  // CLOCKS
  task automatic drive_clocks;
    if (supply_up && !band_known) {OUTP, OUTN} = 2'bxx;
    else if (READY) {OUTP, OUTN} = {phase, !phase};
    else {OUTP, OUTN} = 2'b00;
  endtask

  // Sleeps for a delay, or until the next input change. The delay is at least 1 fs, so an edge
  // due within half a femtosecond never spins at a zero delay.
  task sleep(input real delay_ps);
    int seen;
    seen = changes;
    fork
      // verilator lint_off ZERODLY
      #(delay_ps > 1.0e-3 ? delay_ps : 1.0e-3);
      // verilator lint_on ZERODLY
      wait (changes != seen);
    join_any
    disable fork;
  endtask

  initial begin
    READY = 0;
    {OUTP, OUTN} = 2'b00;
    CORE_CURRENT = 0.0;
    AMPLITUDE = 0.0;
    read_parameters();
    loaded = 1;
    update();

    forever begin
      // SUPPLY DOWN
      READY = 0;
      drive_clocks();
      while (!supply_up) begin
        seen_changes = changes;
        wait (changes != seen_changes);
      end

      // START-UP
      supply_edge_ps = $realtime;
      drive_clocks();
      while (supply_up && supply_edge_ps + startup_ps - $realtime >= EDGE_TOLERANCE_PS) begin
        sleep(supply_edge_ps + startup_ps - $realtime);
        drive_clocks();
      end
      if (!supply_up) continue;

      // RUNNING
      // Edges are placed on the exact half-period grid, so rounding to 1 fs never accumulates
      READY = 1;
      phase = 1;
      drive_clocks();
      next_edge_ps = $realtime;
      while (supply_up) begin
        next_edge_ps += half_period_ps;
        while (supply_up && next_edge_ps - $realtime >= EDGE_TOLERANCE_PS) begin
          sleep(next_edge_ps - $realtime);
          drive_clocks();
        end
        if (supply_up) begin
          phase = !phase;
          drive_clocks();
        end
      end
    end
  end

endmodule
