// Self-checking testbench of the VCO model on one parameter file.
`timescale 1ps/1fs
module vco_model_tb;
  import vco_model_text::*;

  localparam int CODES = 4;
  localparam int TUNINGS = 5;
  localparam int SUPPLIES = 10;
  localparam int SETTLE_PERIODS = 20;
  localparam int MEASURED_PERIODS = 64;
  localparam real TIMEOUT_PS = 1.0e6;
  localparam real STARTUP_TOLERANCE_PS = 1.0;
  localparam real NOMINAL_VDD = 1.2;

  real vtune = 0.1;
  real vdd = 0.0;
  logic b1 = 0;
  logic b0 = 0;
  logic outp;
  logic outn;
  logic ready;
  real core_current;
  real amplitude;

  vco_model #(.PARAMETER_FILE("+parameters")) vco (
      .VTUNE(vtune),
      .VDD(vdd),
      .B1(b1),
      .B0(b0),
      .OUTP(outp),
      .OUTN(outn),
      .CORE_CURRENT(core_current),
      .AMPLITUDE(amplitude),
      .READY(ready)
  );

  // FAILURES
  int failure_count = 0;
  string failures = "";

  task fail(input string text);
    $display("failed: %s", text);
    if (failure_count < 20) failures = {failures, "\n  ", text};
    failure_count++;
  endtask

  // FILE VALUES
  string parameter_file;
  real core_knee_v;
  real startup_t0_s;
  real startup_tau_s;

  task automatic read_value(input string name, output real value);
    string line;
    string token;
    int handle;
    bit found = 0;
    handle = $fopen(parameter_file, "r");
    if (handle == 0) $fatal(1, "vco_model_tb: cannot open %s", parameter_file);
    while ($fgets(line, handle) > 0)
      if (word(line, 0) == name) begin
        token = word(line, 1);
        if (!is_number(token)) $fatal(1, "vco_model_tb: %s: %s is not a number", parameter_file, name);
        void'($sscanf(token, "%f", value));
        found = 1;
      end
    $fclose(handle);
    if (!found) $fatal(1, "vco_model_tb: %s holds no %s", parameter_file, name);
  endtask

  // MONITORS
  // Every output change is checked, from the end of the model's time-0 set-up
  bit checking = 0;

  always @(outp or outn or ready or core_current or amplitude) begin
    if (checking) begin
      if ($isunknown(outp) || $isunknown(outn) || $isunknown(ready))
        fail($sformatf("unknown output at %0.3f ps: OUTP %b OUTN %b READY %b", $realtime, outp,
                       outn, ready));
      if (core_current != core_current || amplitude != amplitude)
        fail($sformatf("CORE_CURRENT or AMPLITUDE is not a number at %0.3f ps", $realtime));
      if (ready === 1'b1 && outn !== ~outp)
        fail($sformatf("OUTN %b is not the complement of OUTP %b at %0.3f ps", outn, outp,
                       $realtime));
      if (ready === 1'b0 && (outp !== 1'b0 || outn !== 1'b0))
        fail($sformatf("clocks not held at 0 while READY is low at %0.3f ps", $realtime));
    end
  end

  // STEPS
  task set_code(input int code);
    b1 = code[1];
    b0 = code[0];
  endtask

  bit ready_seen;

  task wait_ready;
    ready_seen = 0;
    fork
      begin
        wait (ready === 1'b1);
        ready_seen = 1;
      end
      #(TIMEOUT_PS);
    join_any
    disable fork;
  endtask

  bit edge_seen;

  task next_rising_edge;
    edge_seen = 0;
    fork
      begin
        @(posedge outp);
        edge_seen = 1;
      end
      #(TIMEOUT_PS);
    join_any
    disable fork;
  endtask

  // Starts from a supply below the knee
  real supply_edge_ps;
  real expected_ps;

  task start_up(input int code, input real tune);
    set_code(code);
    vtune = tune;
    #100;
    supply_edge_ps = $realtime;
    vdd = NOMINAL_VDD;
    wait_ready();
    if (!ready_seen) begin
      fail($sformatf("READY did not rise within 1 us in code %0d at %0.2f V", code, tune));
      return;
    end
    expected_ps = 1.0e12 * (startup_t0_s + startup_tau_s * $ln(amplitude / 1.0e-3));
    $display("start-up in code %0d at %0.2f V: %0.3f ps, %0.3f ps expected", code, tune,
             $realtime - supply_edge_ps, expected_ps);
    if (!($realtime > supply_edge_ps))
      fail($sformatf("READY rose with the supply edge in code %0d at %0.2f V", code, tune));
    if ($realtime - supply_edge_ps > expected_ps + STARTUP_TOLERANCE_PS ||
        $realtime - supply_edge_ps < expected_ps - STARTUP_TOLERANCE_PS)
      fail($sformatf("READY rose %0.3f ps after the supply edge in code %0d at %0.2f V, %0.3f ps expected",
                     $realtime - supply_edge_ps, code, tune, expected_ps));
  endtask

  real first_edge_ps;

  task measure(output real frequency);
    frequency = 0.0;
    repeat (SETTLE_PERIODS) begin
      next_rising_edge();
      if (!edge_seen) begin
        fail($sformatf("no OUTP edge within 1 us at %0.3f ps", $realtime));
        return;
      end
    end
    first_edge_ps = $realtime;
    repeat (MEASURED_PERIODS) begin
      next_rising_edge();
      if (!edge_seen) begin
        fail($sformatf("no OUTP edge within 1 us at %0.3f ps", $realtime));
        return;
      end
    end
    frequency = MEASURED_PERIODS / (($realtime - first_edge_ps) * 1.0e-12);
  endtask

  task expect_stopped(input string when);
    if (ready !== 1'b0 || outp !== 1'b0 || outn !== 1'b0 || core_current != 0.0 || amplitude != 0.0)
      fail($sformatf("%s: READY %b OUTP %b OUTN %b CORE_CURRENT %g AMPLITUDE %g, all 0 expected",
                     when, ready, outp, outn, core_current, amplitude));
  endtask

  // SEQUENCE
  real tunings[TUNINGS];
  real frequencies[CODES][TUNINGS];
  real supplies[SUPPLIES];
  real last_current;
  logic unknown_probe;

  initial begin
    tunings = '{0.1, 0.25, 0.55, 0.85, 1.0};
    if (!$value$plusargs("parameters=%s", parameter_file))
      $fatal(1, "vco_model_tb: no +parameters=FILE plusarg");

    // The model reads and checks its file at time 0
    #1;
    read_value("core_knee_v", core_knee_v);
    read_value("startup_t0_s", startup_t0_s);
    read_value("startup_tau_s", startup_tau_s);
    checking = 1;
    expect_stopped("before the supply edge");

    // START-UP
    start_up(0, 0.1);

    // FREQUENCY
    for (int code = 0; code < CODES; code++)
      for (int i = 0; i < TUNINGS; i++) begin
        set_code(code);
        vtune = tunings[i];
        measure(frequencies[code][i]);
        $display("code %0d vtune %0.2f frequency_hz %.9e", code, tunings[i], frequencies[code][i]);
      end
    for (int code = 0; code < CODES; code++)
      for (int i = 1; i < TUNINGS; i++)
        if (!(frequencies[code][i] > frequencies[code][i - 1]))
          fail($sformatf("code %0d: frequency does not rise from %0.2f to %0.2f V", code,
                         tunings[i - 1], tunings[i]));
    for (int i = 0; i < TUNINGS; i++)
      for (int code = 1; code < CODES; code++)
        if (!(frequencies[code][i] > frequencies[code - 1][i]))
          fail($sformatf("%0.2f V: frequency does not rise from code %0d to %0d", tunings[i],
                         code - 1, code));

    // SUPPLY
    vdd = 0.0;
    #1;
    expect_stopped("after the supply fell to 0 V");
    supplies = '{0.0, 0.3, 0.6, core_knee_v - 0.01, core_knee_v + 0.01, 0.8, 1.0, 1.08, 1.2, 1.32};
    last_current = 0.0;
    foreach (supplies[i]) begin
      vdd = supplies[i];
      #1;
      $display("vdd %0.4f core_current_a %.6e", vdd, core_current);
      if (vdd < core_knee_v) begin
        expect_stopped($sformatf("at %0.4f V, below the knee", vdd));
      end else begin
        if (!(core_current > last_current))
          fail($sformatf("current %g A at %0.4f V does not rise above %g A", core_current, vdd,
                         last_current));
        last_current = core_current;
      end
    end
    vdd = 0.5;
    #1;
    expect_stopped("after the supply fell to 0.5 V");
    start_up(3, 1.0);

    // UNKNOWN BAND
    unknown_probe = 1'bx;
    if ($isunknown(unknown_probe)) begin
      checking = 0;
      $display("the model reports the unknown band code next");
      b1 = 1'bx;
      #1;
      if (!$isunknown(outp) || !$isunknown(outn))
        fail($sformatf("B1 unknown leaves OUTP %b OUTN %b known", outp, outn));
      b1 = 1'b1;
      #1;
      checking = 1;
      if ($isunknown(outp) || $isunknown(outn) || outn !== ~outp)
        fail($sformatf("OUTP %b OUTN %b after B1 is known again", outp, outn));
      measure(frequencies[0][0]);
    end else begin
      $display("unknown band code not run: this simulator has two-state logic only");
    end

    if (failure_count > 0) $fatal(1, "vco_model_tb: %0d checks failed:%s", failure_count, failures);
    $display("PASS");
    $finish;
  end

endmodule
