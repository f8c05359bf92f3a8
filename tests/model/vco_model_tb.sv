// Self-checking testbench of the VCO model on one parameter file.
`timescale 1ps/1fs
module vco_model_tb;
  import vco_model_text::*;

  localparam int CODES = 4;
  localparam int TUNINGS = 7;
  localparam int SETTLE_PERIODS = 20;
  localparam int MEASURED_PERIODS = 64;
  localparam real TIMEOUT_PS = 1.0e6;
  localparam real STARTUP_TOLERANCE_PS = 1.0;
  localparam real NOMINAL_VDD = 1.2;
  localparam real PI = 3.14159265358979323846;

  // KNOWN ANSWERS
  // The values of tests/cases/model/flat.params, typed again so that a file or an equation that
  // changes them fails. With flat tables every output has a closed form.
  localparam real FLAT_INDUCTANCE = 2.0e-9;
  localparam real FLAT_FIXED = 200.0e-15;
  localparam real FLAT_VARACTOR = 150.0e-15;
  localparam real FLAT_CODE3_OHM = 400.0;
  localparam real FLAT_CODE0_OHM = 200.0;
  localparam real FLAT_KNEE = 0.7;
  localparam real FLAT_DC_KNEE = 0.6;
  localparam real FLAT_DC_SLOPE = 3.0e-3;
  localparam real FLAT_SLOPE = 4.0e-3;
  localparam real FLAT_PER_VPP = -0.5e-3;
  localparam real FLAT_GAIN = 2.0;
  localparam real FLAT_GAIN_CODE0 = 1.5;
  localparam real FLAT_CEILING = 1.8;
  localparam real FLAT_START_SUPPLY = 0.8;
  localparam real FLAT_CONDUCTANCE = 8.0e-3;
  localparam real FLAT_CONDUCTANCE_PER_V = 10.0e-3;
  localparam real FLAT_BIAS_TAU = 1.0e-9;
  localparam real FLAT_PUSHING = 50.0e6;
  localparam real FLAT_CORNER_SUPPLY = 1.2;
  localparam real FLAT_BANK_DELAY = 4.0e-9;
  localparam real BANK_SETTLE_PS = 100.0e3;  // beyond the bank's delay at every corner
  localparam real RELATIVE_TOLERANCE = 1.0e-6;

  real flat_bank[CODES] = '{200.0e-15, 150.0e-15, 100.0e-15, 50.0e-15};

  real vtune = 0.5;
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

  function automatic bit close_to(input real value, input real expected);
    real difference = value - expected;
    if (difference < 0.0) difference = -difference;
    return difference <= RELATIVE_TOLERANCE * (expected < 0.0 ? -expected : expected);
  endfunction

  task check(input string what, input real value, input real expected);
    $display("%s: %.9e, %.9e expected", what, value, expected);
    if (!close_to(value, expected))
      fail($sformatf("%s is %.9e, %.9e expected", what, value, expected));
  endtask

  // READY moves on the model's 1 fs grid, so a delay is held to a picosecond
  task check_delay(input string what, input real value_ps, input real expected_ps);
    $display("%s: %.3f ps, %.3f ps expected", what, value_ps, expected_ps);
    if (value_ps > expected_ps + STARTUP_TOLERANCE_PS || value_ps < expected_ps - STARTUP_TOLERANCE_PS)
      fail($sformatf("%s is %.3f ps, %.3f ps expected", what, value_ps, expected_ps));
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

  // From 0 V, returns the time from the supply step to READY, or -1
  real supply_edge_ps;

  task start_up(input int code, input real tune, input real supply, output real delay_ps);
    vdd = 0.0;
    set_code(code);
    vtune = tune;
    #100;
    supply_edge_ps = $realtime;
    vdd = supply;
    wait_ready();
    delay_ps = ready_seen ? $realtime - supply_edge_ps : -1.0;
    if (!ready_seen)
      fail($sformatf("READY did not rise within 1 us in code %0d at %0.2f V", code, tune));
  endtask

  task expect_down(input string when);
    if (ready !== 1'b0 || outp !== 1'b0 || outn !== 1'b0 || amplitude != 0.0)
      fail($sformatf("%s: READY %b OUTP %b OUTN %b AMPLITUDE %g, all 0 expected", when, ready, outp,
                     outn, amplitude));
  endtask

  // CLOSED FORMS
  function automatic real flat_capacitance(input int code);
    return FLAT_FIXED + flat_bank[code] + FLAT_VARACTOR;
  endfunction

  // Code 0 has three unit cells on and code 3 none, and the loss of each cell is a third of the
  // difference between the two tables
  function automatic real flat_resistance(input int code);
    real cells_on = code == 0 ? 3.0 : code == 1 ? 2.0 : code == 2 ? 1.0 : 0.0;
    return 1.0 / (1.0 / FLAT_CODE3_OHM + (1.0 / FLAT_CODE0_OHM - 1.0 / FLAT_CODE3_OHM) * cells_on / 3.0);
  endfunction

  function automatic real flat_swing(input int code, input real supply);
    real cells_on = code == 0 ? 3.0 : code == 1 ? 2.0 : code == 2 ? 1.0 : 0.0;
    real gain = FLAT_GAIN + (FLAT_GAIN_CODE0 - FLAT_GAIN) * cells_on / 3.0;
    real transfer = gain * 8.0 / PI * flat_resistance(code);
    real swing = transfer * FLAT_SLOPE * (supply - FLAT_KNEE) / (1.0 - transfer * FLAT_PER_VPP);
    return swing < FLAT_CEILING * supply ? swing : FLAT_CEILING * supply;
  endfunction

  function automatic real flat_current(input int code, input real supply);
    return FLAT_SLOPE * (supply - FLAT_KNEE) + FLAT_PER_VPP * flat_swing(code, supply);
  endfunction

  function automatic real flat_frequency(input int code, input real supply);
    return 1.0 / (2.0 * PI * $sqrt(FLAT_INDUCTANCE * flat_capacitance(code))) +
           FLAT_PUSHING * (supply - FLAT_CORNER_SUPPLY);
  endfunction

  function automatic real flat_gain(input int code, input real supply);
    return (FLAT_CONDUCTANCE + FLAT_CONDUCTANCE_PER_V * (supply - FLAT_CORNER_SUPPLY)) *
           flat_resistance(code);
  endfunction

  function automatic real flat_delay_ps(input int code, input real supply);
    real gain = flat_gain(code, supply);
    return 1.0e12 * (2.0 * flat_resistance(code) * flat_capacitance(code) *
                     ($ln(flat_swing(code, supply) / 1.0e-3) + 0.5 * $ln(0.81 / 0.19)) +
                     gain * FLAT_BIAS_TAU) / (gain - 1.0);
  endfunction

  // From power-up the bank holds code 0 for the bank delay, so the envelope grows in code 0 until
  // then and in the pins' code after
  function automatic real flat_ready_ps(input int code, input real supply);
    real first = flat_delay_ps(0, supply);
    real lag = 1.0e12 * FLAT_BANK_DELAY;
    if (code == 0) return first;
    if (first <= lag) return lag;
    return lag + (1.0 - lag / first) * flat_delay_ps(code, supply);
  endfunction

  // SEQUENCES
  real tunings[TUNINGS];
  real frequencies[CODES][TUNINGS];
  real frequency;
  real delay_ps;
  real tabulated_hz;
  real direct_hz;
  real worst;
  logic unknown_probe;
  real sweep[5] = '{1.08, 1.14, 1.2, 1.26, 1.32};
  real last_current;
  real last_swing;

  task known_answers;
    // Below the start level the core draws its DC current and never starts
    vdd = FLAT_START_SUPPLY - 0.05;
    #1;
    expect_down("below the start level");
    check("DC current below the start level", core_current,
          FLAT_DC_SLOPE * (FLAT_START_SUPPLY - 0.05 - FLAT_DC_KNEE));
    wait_ready();
    if (ready_seen) fail("READY rose below the start level");

    // START-UP, FREQUENCY, CURRENT AND SWING
    for (int code = 0; code < CODES; code++) begin
      start_up(code, 0.5, NOMINAL_VDD, delay_ps);
      check_delay($sformatf("start-up delay in code %0d", code), delay_ps,
            flat_ready_ps(code, NOMINAL_VDD));
      measure(frequency);
      check($sformatf("frequency in code %0d, Hz", code), frequency,
            flat_frequency(code, NOMINAL_VDD));
      check($sformatf("swing in code %0d, Vpp", code), amplitude, flat_swing(code, NOMINAL_VDD));
      check($sformatf("current in code %0d, A", code), core_current,
            flat_current(code, NOMINAL_VDD));
    end

    // A supply on the ceiling moves the frequency by the pushing term
    vdd = 1.32;
    measure(frequency);
    check("frequency in code 3 at 1.32 V, Hz", frequency, flat_frequency(3, 1.32));
    check("swing at 1.32 V on the ceiling, Vpp", amplitude, FLAT_CEILING * 1.32);
    check("current at 1.32 V, A", core_current, flat_current(3, 1.32));

    // VTUNE outside its range gives a warning, which tests/model/run_tests.tcl looks for
    vtune = 1.1;
    #1;
    vtune = 0.5;
    #1;

    // A dip under the start level arms the start-up again
    vdd = FLAT_START_SUPPLY - 0.01;
    #1;
    expect_down("during a dip under the start level");
    #1000;
    supply_edge_ps = $realtime;
    vdd = NOMINAL_VDD;
    wait_ready();
    check_delay("start-up delay after a dip", $realtime - supply_edge_ps,
          flat_ready_ps(3, NOMINAL_VDD));

    // A new code reaches the tank after the bank delay
    set_code(1);
    #(0.5e12 * FLAT_BANK_DELAY);
    check("swing half the bank delay after a change to code 1, Vpp", amplitude,
          flat_swing(3, NOMINAL_VDD));
    #(0.5e12 * FLAT_BANK_DELAY + 1.0);
    check("swing just after the bank delay, Vpp", amplitude, flat_swing(1, NOMINAL_VDD));
    set_code(3);
    #(BANK_SETTLE_PS);

    // Start-up timed from the band code becoming known
    unknown_probe = 1'bx;
    if ($isunknown(unknown_probe)) begin
      checking = 0;
      vdd = 0.0;
      b1 = 1'bx;
      b0 = 1'b0;
      #100;
      vdd = NOMINAL_VDD;
      #(10.0 * flat_delay_ps(2, NOMINAL_VDD));
      if (ready !== 1'b0) fail($sformatf("READY is %b with the band code unknown", ready));
      if (!$isunknown(outp) || !$isunknown(outn))
        fail($sformatf("OUTP %b OUTN %b with the band code unknown at power-up", outp, outn));
      supply_edge_ps = $realtime;
      b1 = 1'b1;
      #1;
      checking = 1;
      wait_ready();
      check_delay("start-up delay from the band code becoming known",
            $realtime - supply_edge_ps, flat_ready_ps(2, NOMINAL_VDD));
    end else begin
      $display("unknown band code not run: this simulator has two-state logic only");
    end

    // Code 0 at 0.85 V is over the start level but under a loop gain of one, so it never starts
    vdd = 0.0;
    set_code(0);
    #100;
    vdd = 0.85;
    wait_ready();
    if (ready_seen) fail("READY rose in code 0 at 0.85 V, where the loop gain is under one");
    $display("no start-up in code 0 at 0.85 V with a loop gain of %.3f", flat_gain(0, 0.85));
  endtask

  task generic;
    tunings = '{0.1, 0.25, 0.4, 0.55, 0.7, 0.85, 1.0};
    start_up(0, 0.1, NOMINAL_VDD, delay_ps);
    if (!(delay_ps > 0.0)) fail("READY rose with the supply edge");

    // FREQUENCY
    for (int code = 0; code < CODES; code++)
      for (int i = 0; i < TUNINGS; i++) begin
        set_code(code);
        if (i == 0) #(BANK_SETTLE_PS);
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

    // TABLE AGAINST THE EQUATIONS
    worst = 0.0;
    for (int code = 0; code < CODES; code++)
      for (int step = 0; step <= 120; step++)
        for (int level = 0; level < 3; level++) begin
          tabulated_hz = vco.frequency_at(code, -0.1 + 0.01 * step, 1.08 + 0.12 * level, 1);
          direct_hz = vco.frequency_at(code, -0.1 + 0.01 * step, 1.08 + 0.12 * level, 0);
          if ((tabulated_hz - direct_hz) / direct_hz > worst)
            worst = (tabulated_hz - direct_hz) / direct_hz;
          if ((direct_hz - tabulated_hz) / direct_hz > worst)
            worst = (direct_hz - tabulated_hz) / direct_hz;
        end
    $display("table against the equations: %.3g%% worst", 100.0 * worst);
    if (worst > 1.0e-4)
      fail($sformatf("tabulated frequency %.3g%% from the equations, 0.01%% allowed", 100.0 * worst));

    // UNKNOWN BAND WHILE RUNNING
    unknown_probe = 1'bx;
    if ($isunknown(unknown_probe)) begin
      checking = 0;
      $display("the model reports the unknown band code next");
      b1 = 1'bx;
      #1;
      if (!$isunknown(outp) || !$isunknown(outn) || ready !== 1'b0)
        fail($sformatf("B1 unknown leaves OUTP %b OUTN %b READY %b", outp, outn, ready));
      b1 = 1'b1;
      #1;
      checking = 1;
      if (ready !== 1'b1 || outn !== ~outp)
        fail($sformatf("OUTP %b OUTN %b READY %b after B1 is known again", outp, outn, ready));
      measure(frequency);
    end else begin
      $display("unknown band code not run: this simulator has two-state logic only");
    end

    // SUPPLY SWEEP
    // Running, the current and the swing rise with the supply over its range
    last_current = 0.0;
    last_swing = 0.0;
    foreach (sweep[i]) begin
      vdd = sweep[i];
      #1;
      $display("vdd %0.2f core_current_a %.6e amplitude_vpp %.6e", vdd, core_current, amplitude);
      if (!(core_current > last_current))
        fail($sformatf("current %g A at %0.2f V does not rise above %g A", core_current, vdd,
                       last_current));
      if (!(amplitude > last_swing))
        fail($sformatf("swing %g Vpp at %0.2f V does not rise above %g Vpp", amplitude, vdd,
                       last_swing));
      last_current = core_current;
      last_swing = amplitude;
    end

    // SUPPLY DOWN
    vdd = 0.5;
    #1;
    expect_down("after the supply fell to 0.5 V, under the start level");
    vdd = 0.0;
    #1;
    expect_down("after the supply fell to 0 V");
    if (core_current != 0.0) fail($sformatf("CORE_CURRENT %g A at 0 V", core_current));
  endtask

  initial begin
    if (!$value$plusargs("parameters=%s", failures))
      $fatal(1, "vco_model_tb: no +parameters=FILE plusarg");
    failures = "";

    // The model reads and checks its file at time 0
    #1;
    checking = 1;
    expect_down("before the supply edge");
    if ($test$plusargs("known_answers")) known_answers();
    else generic();

    if (failure_count > 0) $fatal(1, "vco_model_tb: %0d checks failed:%s", failure_count, failures);
    $display("PASS");
    $finish;
  end

endmodule
