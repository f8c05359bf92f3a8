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
    parameter string PARAMETER_FILE = "",
    parameter bit TABULATE = 1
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
  localparam int ITERATIONS = 8;
  localparam real CONVERGED = 1.0e-10;  // relative frequency step that ends the iteration
  localparam real START_FREQUENCY_HZ = 5.0e9;
  localparam real SEED_VPP = 1.0e-3;
  localparam real EDGE_TOLERANCE_PS = 0.5e-3;  // half the time precision
  localparam real SUPPLY_MIN_V = 1.08;
  localparam real TUNE_MIN_V = 0.1;
  localparam real TUNE_MAX_V = 1.0;
  localparam real GRID_VOLTS = 0.01;
  localparam real GRID_VPP = 0.02;
  localparam int GRID_SWINGS = 201;  // 0 to 4 Vpp

  // Time from the start of exponential growth to 90% of the final swing, beyond tau ln(A/seed),
  // for an envelope that limits as dA/dt = (A/tau)(1 - A^2/A_final^2): tau ln(0.81/0.19)/2
  localparam real LIMITING_TAUS = 0.72498;

  // PARAMETERS
  real inductance_h;
  real c_fixed_f;
  real c_bank_f[$];
  real varactor_volts[$];
  real varactor_f[$];
  real varactor_gate_share[$];
  real tank_hz[$];
  real tank_ohm[$];          // code 3 at 1.0 V
  real tank_ohm_code0[$];    // code 0 at 0.1 V
  real core_knee_v;
  real core_dc_knee_v;
  real core_dc_slope_a_per_v;
  real core_slope_a_per_v;
  real core_a_per_vpp;
  real amplitude_gain;        // code 3
  real amplitude_gain_code0;
  real amplitude_ceiling_vpp_per_v;
  real startup_supply_v;
  real startup_conductance_s;
  real startup_conductance_s_per_v;
  real startup_bias_tau_s;
  real pushing_hz_per_v;
  real corner_supply_v;
  real bank_delay_s;

  localparam int NAME_COUNT = 24;
  string names[NAME_COUNT];
  int defined_on_line[NAME_COUNT];
  real line_values[$];
  string file_name;
  int line_number;

  // STATE
  bit loaded = 0;
  bit supply_up = 0;
  bit band_known = 1;
  bit starts = 1;
  bit running = 0;
  bit band_reported = 0;
  bit supply_warned = 0;
  bit tune_warned = 0;
  bit gain_warned = 0;
  bit phase = 0;
  int changes = 0;
  int state_changes = 0;  // supply, band or start condition only
  int seen_changes;
  real frequency_hz = START_FREQUENCY_HZ;
  real amplitude_vpp = 0.0;
  real running_current_a = 0.0;
  real half_period_ps;
  real startup_ps;
  real start_ps;
  real next_edge_ps;
  bit starting = 0;

  // BANK
  // The bank's cells hold the code of its bit filters, which is 0 (every cell on) at power-up and
  // takes the pins' code bank_delay_s after they change
  int pin_code = -1;
  int bank_code = 0;
  int start_code;
  real bank_due_ps = 0.0;
  int bank_requests = 0;
  int bank_seen;
  real bank_sleep_ps;

  // Read by the benchmark: C-V points evaluated since time 0
  longint capacitance_lookups = 0;

  // TABLE
  // The swing-averaged C-V on a grid of tuning voltage and swing, each node worked out the first
  // time that it is needed
  int grid_tunes;
  real grid_value[];
  bit grid_known[];
  // Sized at time 0, and the average loops to their size: with a constant bound Verilator
  // unrolls that loop inside every inlined call and writes about 150 MB of C++
  real cosines[];
  real weights[];

  // PARAMETER FILE
  function automatic int name_index(input string name);
    for (int i = 0; i < NAME_COUNT; i++)
      if (names[i] == name) return i;
    return -1;
  endfunction

  function automatic bit is_table(input string name);
    return name == "varactor_volts" || name == "varactor_f" || name == "varactor_gate_share" ||
           name == "tank_hz" || name == "tank_ohm" || name == "tank_ohm_code0";
  endfunction

  // Values a parameter must have, 0 for a table of two or more
  function automatic int value_count(input string name);
    if (name == "c_bank_f") return 4;
    if (is_table(name)) return 0;
    return 1;
  endfunction

  function automatic bit must_be_positive(input string name);
    return name == "inductance_h" || name == "c_fixed_f" || name == "c_bank_f" ||
           name == "varactor_f" || name == "tank_ohm" || name == "tank_ohm_code0" ||
           name == "core_slope_a_per_v" || name == "core_dc_slope_a_per_v" ||
           name == "amplitude_gain" || name == "amplitude_gain_code0" ||
           name == "amplitude_ceiling_vpp_per_v" ||
           name == "startup_supply_v" || name == "startup_conductance_s" ||
           name == "corner_supply_v";
  endfunction

  // Icarus mis-compiles a case statement on strings, so names are compared one by one
  task automatic store(input string name);
    if (name == "inductance_h") inductance_h = line_values[0];
    else if (name == "c_fixed_f") c_fixed_f = line_values[0];
    else if (name == "c_bank_f") c_bank_f = line_values;
    else if (name == "varactor_volts") varactor_volts = line_values;
    else if (name == "varactor_f") varactor_f = line_values;
    else if (name == "varactor_gate_share") varactor_gate_share = line_values;
    else if (name == "tank_hz") tank_hz = line_values;
    else if (name == "tank_ohm") tank_ohm = line_values;
    else if (name == "tank_ohm_code0") tank_ohm_code0 = line_values;
    else if (name == "core_knee_v") core_knee_v = line_values[0];
    else if (name == "core_dc_knee_v") core_dc_knee_v = line_values[0];
    else if (name == "core_dc_slope_a_per_v") core_dc_slope_a_per_v = line_values[0];
    else if (name == "core_slope_a_per_v") core_slope_a_per_v = line_values[0];
    else if (name == "core_a_per_vpp") core_a_per_vpp = line_values[0];
    else if (name == "amplitude_gain") amplitude_gain = line_values[0];
    else if (name == "amplitude_gain_code0") amplitude_gain_code0 = line_values[0];
    else if (name == "amplitude_ceiling_vpp_per_v") amplitude_ceiling_vpp_per_v = line_values[0];
    else if (name == "startup_supply_v") startup_supply_v = line_values[0];
    else if (name == "startup_conductance_s") startup_conductance_s = line_values[0];
    else if (name == "startup_conductance_s_per_v") startup_conductance_s_per_v = line_values[0];
    else if (name == "startup_bias_tau_s") startup_bias_tau_s = line_values[0];
    else if (name == "pushing_hz_per_v") pushing_hz_per_v = line_values[0];
    else if (name == "corner_supply_v") corner_supply_v = line_values[0];
    else if (name == "bank_delay_s") bank_delay_s = line_values[0];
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
              "varactor_gate_share", "tank_hz", "tank_ohm", "tank_ohm_code0", "core_knee_v",
              "core_dc_knee_v", "core_dc_slope_a_per_v", "core_slope_a_per_v", "core_a_per_vpp",
              "amplitude_gain", "amplitude_gain_code0", "amplitude_ceiling_vpp_per_v",
              "startup_supply_v", "startup_conductance_s", "startup_conductance_s_per_v",
              "startup_bias_tau_s", "pushing_hz_per_v", "corner_supply_v", "bank_delay_s"};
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
      if (must_be_positive(name)) check_positive(name);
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
    check_lengths("tank_hz", tank_hz.size(), "tank_ohm_code0", tank_ohm_code0.size());
  endtask

  task automatic prepare_table;
    real theta;
    cosines = new[THETA_STEPS];
    weights = new[THETA_STEPS];
    for (int k = 0; k < THETA_STEPS; k++) begin
      theta = (k + 0.5) * 2.0 * PI / THETA_STEPS;
      cosines[k] = $cos(theta);
      weights[k] = 2.0 * $sin(theta) * $sin(theta);
    end
    grid_tunes = $rtoi((varactor_volts[varactor_volts.size() - 1] - varactor_volts[0]) /
                       GRID_VOLTS) + 1;
    grid_value = new[grid_tunes * GRID_SWINGS];
    grid_known = new[grid_tunes * GRID_SWINGS];
    foreach (grid_known[i]) grid_known[i] = 0;
  endtask

  // INTERPOLATION
  // Linear between the points of a table and held at its end values, like numpy.interp
  function automatic real between(input real x, input real x0, input real x1, input real y0,
                                  input real y1);
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0);
  endfunction

  function automatic real code3_resistance(input real frequency);
    int last = tank_hz.size() - 1;
    if (frequency <= tank_hz[0]) return tank_ohm[0];
    for (int i = 1; i <= last; i++)
      if (frequency <= tank_hz[i])
        return between(frequency, tank_hz[i - 1], tank_hz[i], tank_ohm[i - 1], tank_ohm[i]);
    return tank_ohm[last];
  endfunction

  function automatic real code0_resistance(input real frequency);
    int last = tank_hz.size() - 1;
    if (frequency <= tank_hz[0]) return tank_ohm_code0[0];
    for (int i = 1; i <= last; i++)
      if (frequency <= tank_hz[i])
        return between(frequency, tank_hz[i - 1], tank_hz[i], tank_ohm_code0[i - 1],
                       tank_ohm_code0[i]);
    return tank_ohm_code0[last];
  endfunction

  // The loss between the two tables is given to the bank's switches, so it scales with the
  // number of unit cells that are on (three in code 0, none in code 3)
  function automatic real tank_resistance(input real frequency, input int code);
    int cells_on = (code[0] ? 0 : 1) + (code[1] ? 0 : 2);
    real code3 = 1.0 / code3_resistance(frequency);
    real code0 = 1.0 / code0_resistance(frequency);
    return 1.0 / (code3 + (code0 - code3) * cells_on / 3.0);
  endfunction

  function automatic real small_signal_capacitance(input real volts);
    int last = varactor_volts.size() - 1;
    capacitance_lookups++;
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
  // Describing-function average of the small-signal C-V over the gate swing
  function automatic real varactor_average(input real tune, input real swing);
    real gate = gate_share(tune) * swing / 4.0;
    real sum = 0.0;
    for (int k = 0; k < cosines.size(); k++)
      sum += weights[k] * small_signal_capacitance(tune - gate * cosines[k]);
    return sum / THETA_STEPS;
  endfunction

  function automatic real grid_node(input int tune_index, input int swing_index);
    int index = tune_index * GRID_SWINGS + swing_index;
    if (!grid_known[index]) begin
      grid_value[index] = varactor_average(varactor_volts[0] + tune_index * GRID_VOLTS,
                                           swing_index * GRID_VPP);
      grid_known[index] = 1;
    end
    return grid_value[index];
  endfunction

  // Bilinear on the grid inside it, the average itself outside
  function automatic real varactor_capacitance(input real tune, input real swing,
                                               input bit tabulated);
    real x;
    real y;
    int i;
    int j;
    real low;
    real high;
    if (!tabulated) return varactor_average(tune, swing);
    x = (tune - varactor_volts[0]) / GRID_VOLTS;
    y = swing / GRID_VPP;
    if (x < 0.0 || y < 0.0 || x >= grid_tunes - 1 || y >= GRID_SWINGS - 1)
      return varactor_average(tune, swing);
    i = $rtoi(x);
    j = $rtoi(y);
    x -= i;
    y -= j;
    low = grid_node(i, j);
    low += (grid_node(i + 1, j) - low) * x;
    high = grid_node(i, j + 1);
    high += (grid_node(i + 1, j + 1) - high) * x;
    return low + (high - low) * y;
  endfunction

  function automatic real resonance(input real capacitance);
    return 1.0 / (2.0 * PI * $sqrt(inductance_h * capacitance));
  endfunction

  // Running, the current moves with the swing, I = slope (VDD - knee) + a_per_vpp A. Still, it
  // follows the DC line, dc_slope (VDD - dc_knee), which the running line does not reach at A = 0.
  function automatic real core_current(input real supply, input real swing);
    real current = core_slope_a_per_v * (supply - core_knee_v) + core_a_per_vpp * swing;
    return current > 0.0 ? current : 0.0;
  endfunction

  function automatic real dc_current(input real supply);
    real current = core_dc_slope_a_per_v * (supply - core_dc_knee_v);
    return current > 0.0 ? current : 0.0;
  endfunction

  // A = gain (8/pi) I R(f) with I from the line above, solved for A, up to the ceiling. The gain
  // moves from its code-3 value to its code-0 value with the number of cells on, as the loss does.
  function automatic real amplitude(input real frequency, input int code, input real supply);
    int cells_on = (code[0] ? 0 : 1) + (code[1] ? 0 : 2);
    real gain = amplitude_gain + (amplitude_gain_code0 - amplitude_gain) * cells_on / 3.0;
    real transfer = gain * 8.0 / PI * tank_resistance(frequency, code);
    real swing;
    real ceiling = amplitude_ceiling_vpp_per_v * supply;
    if (transfer * core_a_per_vpp >= 1.0) return ceiling;
    swing = transfer * core_slope_a_per_v * (supply - core_knee_v) /
            (1.0 - transfer * core_a_per_vpp);
    if (swing < 0.0) return 0.0;
    return swing < ceiling ? swing : ceiling;
  endfunction

  // Steady frequency and swing, and the frequency moved by the supply about its reference
  real solved_hz;
  real solved_vpp;

  function automatic void operating_point(input int code, input real tune, input real supply,
                                          input bit tabulated);
    real frequency = START_FREQUENCY_HZ;
    real previous;
    real swing = 0.0;
    for (int i = 0; i < ITERATIONS; i++) begin
      swing = amplitude(frequency, code, supply);
      previous = frequency;
      frequency = resonance(c_fixed_f + c_bank_f[code] +
                            varactor_capacitance(tune, swing, tabulated));
      if (frequency - previous < CONVERGED * frequency &&
          previous - frequency < CONVERGED * frequency) break;
    end
    solved_hz = frequency + pushing_hz_per_v * (supply - corner_supply_v);
    solved_vpp = swing;
  endfunction

  // For the benchmark and the testbench
  function automatic real frequency_at(input int code, input real tune, input real supply,
                                       input bit tabulated);
    operating_point(code, tune, supply, tabulated);
    return solved_hz;
  endfunction

  // START-UP
  // The pairs' conductance rises to G as their bias settles, G (1 - exp(-t/tau_b)), and the
  // envelope grows at (G R - 1)/(2 R C) from the seed, so it reaches ln(A/seed) plus the limiting
  // part after (2 R C (ln(A/seed) + limiting) + G R tau_b) / (G R - 1), once t is well beyond
  // tau_b. R and C are the tank's at small swing. A negative delay, or no growth, is -1.
  function automatic real startup_delay(input int code, input real tune, input real supply,
                                        input real swing);
    real capacitance = c_fixed_f + c_bank_f[code] + varactor_capacitance(tune, 0.0, TABULATE);
    real resistance = tank_resistance(resonance(capacitance), code);
    real gain = (startup_conductance_s + startup_conductance_s_per_v *
                 (supply - corner_supply_v)) * resistance;
    real growth = swing > SEED_VPP ? $ln(swing / SEED_VPP) + LIMITING_TAUS : LIMITING_TAUS;
    real delay;
    if (gain <= 1.0) return -1.0;
    delay = (2.0 * resistance * capacitance * growth + gain * startup_bias_tau_s) / (gain - 1.0);
    return delay > 0.0 ? delay : 0.0;
  endfunction

  // OPERATING POINT
  // With the band unknown, the frequency and swing keep their last values and the clocks are x
  task automatic update;
    bit was_up = supply_up;
    bit was_known = band_known;
    bit did_start = starts;
    if (!loaded) return;
    supply_up = VDD >= startup_supply_v;
    // Icarus 13 reports $isunknown of any concatenation as 1, so each bit is tested alone
    band_known = !$isunknown(B1) && !$isunknown(B0);
    if (supply_up && !was_up) begin
      bank_code = 0;
      pin_code = -1;
    end

    if (band_known) begin
      band_reported = 0;
      if ({30'd0, B1, B0} != pin_code) begin
        pin_code = {30'd0, B1, B0};
        bank_due_ps = $realtime + 1.0e12 * bank_delay_s;
        bank_requests++;
        if (bank_delay_s <= 0.0) bank_code = pin_code;
      end
      operating_point(bank_code, VTUNE, VDD, TABULATE);
      frequency_hz = solved_hz;
      amplitude_vpp = solved_vpp;
      running_current_a = core_current(VDD, amplitude_vpp);
      if (!running) time_startup(starting ? start_ps : $realtime);
    end else if (supply_up && !band_reported) begin
      $error("vco_model: band code B1 B0 = %b%b is unknown, so OUTP and OUTN are unknown", B1, B0);
      band_reported = 1;
    end

    // WARNINGS
    // Each is given once until the input comes back into its range
    if (supply_up && VDD < SUPPLY_MIN_V) begin
      if (!supply_warned)
        $warning("vco_model: VDD %.3f V is below %.2f V, where the model is not calibrated", VDD,
                 SUPPLY_MIN_V);
      supply_warned = 1;
    end else supply_warned = 0;
    if (supply_up && (VTUNE < TUNE_MIN_V || VTUNE > TUNE_MAX_V)) begin
      if (!tune_warned)
        $warning("vco_model: VTUNE %.3f V is outside %.1f to %.1f V", VTUNE, TUNE_MIN_V,
                 TUNE_MAX_V);
      tune_warned = 1;
    end else tune_warned = 0;
    if (supply_up && band_known && !starts) begin
      if (!gain_warned)
        $warning("vco_model: loop gain at or below one in code %0d at %.3f V, no start-up",
                 {B1, B0}, VTUNE);
      gain_warned = 1;
    end else gain_warned = 0;

    half_period_ps = 0.5e12 / frequency_hz;
    drive_levels();
    changes++;
    if (supply_up != was_up || band_known != was_known || starts != did_start) state_changes++;
  endtask

  // Only while not running, since the start-up needs it and a VTUNE update should not. Where the
  // bank takes the pins' code during the start-up, the envelope grows in the bank's code until
  // then and in the pins' code after, each at its own rate, and the swing is ready no sooner
  // than the bank.
  task automatic time_startup(input real from_ps);
    int code = starting ? start_code : bank_code;
    real lag = 1.0e-12 * (bank_due_ps - from_ps);
    real target;
    real first;
    real delay;
    operating_point(pin_code, VTUNE, VDD, TABULATE);
    target = startup_delay(pin_code, VTUNE, VDD, solved_vpp);
    if (code == pin_code || lag <= 0.0) delay = target;
    else begin
      operating_point(code, VTUNE, VDD, TABULATE);
      first = startup_delay(code, VTUNE, VDD, solved_vpp);
      if (target < 0.0) delay = -1.0;
      else if (first < 0.0) delay = lag + target;
      else if (first <= lag) delay = lag;
      else delay = lag + (1.0 - lag / first) * target;
    end
    starts = delay >= 0.0;
    startup_ps = 1.0e12 * delay;
  endtask

  // Below the start level, and until the swing has grown, the core draws its DC current
  task automatic drive_levels;
    if (!loaded) return;
    CORE_CURRENT = running ? running_current_a : dc_current(VDD);
    AMPLITUDE = running ? amplitude_vpp : 0.0;
  endtask

  always @(VTUNE or VDD or B1 or B0) update();

  // The bank takes the pins' code once no newer code has reached it for bank_delay_s
  initial begin
    wait (loaded);
    forever begin
      wait (bank_code != pin_code && pin_code >= 0);
      bank_seen = bank_requests;
      bank_sleep_ps = bank_due_ps - $realtime > 1.0e-3 ? bank_due_ps - $realtime : 1.0e-3;
      // verilator lint_off ZERODLY
      fork
        #(bank_sleep_ps);
        wait (bank_requests != bank_seen);
      join_any
      disable fork;
      // verilator lint_on ZERODLY
      if (bank_requests == bank_seen && pin_code >= 0) begin
        bank_code = pin_code;
        update();
      end
    end
  end

  // CLOCKS
  task automatic drive_clocks;
    if (supply_up && !band_known) {OUTP, OUTN} = 2'bxx;
    else if (READY) {OUTP, OUTN} = {phase, !phase};
    else {OUTP, OUTN} = 2'b00;
  endtask

  task automatic wait_change;
    seen_changes = changes;
    wait (changes != seen_changes);
  endtask

  task automatic wait_state_change;
    seen_changes = state_changes;
    wait (state_changes != seen_changes);
  endtask

  // Sleeps for a delay, or until the next input change (or the next change of state only). The
  // delay is at least 1 fs, so an edge due within half a femtosecond never spins at a zero delay.
  // The waits read module variables only, because Verilator 5 dereferenced a freed task argument
  // in a forked wait that outlived its task.
  real sleep_ps;

  task sleep(input real delay_ps, input bit state_only);
    sleep_ps = delay_ps > 1.0e-3 ? delay_ps : 1.0e-3;
    seen_changes = state_only ? state_changes : changes;
    // verilator lint_off ZERODLY
    if (state_only) begin
      fork
        #(sleep_ps);
        wait (state_changes != seen_changes);
      join_any
      disable fork;
    end else begin
      fork
        #(sleep_ps);
        wait (changes != seen_changes);
      join_any
      disable fork;
    end
    // verilator lint_on ZERODLY
  endtask

  initial begin
    READY = 0;
    {OUTP, OUTN} = 2'b00;
    CORE_CURRENT = 0.0;
    AMPLITUDE = 0.0;
    read_parameters();
    prepare_table();
    loaded = 1;
    update();

    forever begin
      // WAITING
      // Start-up is timed from the later of the supply passing the start level and the band
      // code becoming known, and a supply under the start level arms it again
      running = 0;
      READY = 0;
      drive_levels();
      drive_clocks();
      while (!(supply_up && band_known && starts)) begin
        wait_change();
        drive_clocks();
      end

      // START-UP
      start_ps = $realtime;
      start_code = bank_code;
      starting = 1;
      time_startup(start_ps);
      while (supply_up && band_known && starts &&
             start_ps + startup_ps - $realtime >= EDGE_TOLERANCE_PS) begin
        sleep(start_ps + startup_ps - $realtime, 0);
        drive_clocks();
      end
      starting = 0;
      if (!(supply_up && band_known && starts)) continue;

      // RUNNING
      // Edges are placed on the exact half-period grid, so rounding to 1 fs never accumulates.
      // An unknown band code drops READY and makes the clocks unknown until it is known again.
      running = 1;
      READY = 1;
      phase = 1;
      drive_levels();
      drive_clocks();
      next_edge_ps = $realtime;
      while (supply_up) begin
        if (!band_known) begin
          READY = 0;
          drive_clocks();
          while (supply_up && !band_known) wait_state_change();
          if (!supply_up) break;
          READY = 1;
          drive_clocks();
          next_edge_ps = $realtime;
        end
        next_edge_ps += half_period_ps;
        while (supply_up && band_known && next_edge_ps - $realtime >= EDGE_TOLERANCE_PS) begin
          sleep(next_edge_ps - $realtime, 1);
          drive_clocks();
        end
        if (supply_up && band_known) begin
          phase = !phase;
          drive_clocks();
        end
      end
    end
  end

endmodule
