// Runs the VCO model at the points of a file and prints its frequency, current and swing at each.
`timescale 1ps/1fs
module model_compare;
  import vco_model_text::*;

  localparam int SETTLE_PERIODS = 20;
  localparam int MEASURED_PERIODS = 256;
  localparam real READY_TIMEOUT_PS = 1.0e6;  // 1 us
  localparam real EDGE_TIMEOUT_PS = 1.0e6;
  localparam real SUPPLY_EDGE_PS = 100.0;
  localparam real BANK_SETTLE_PS = 100.0e3;  // beyond the bank's delay at every corner

  real vtune = 0.0;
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

  // POINTS
  // Each line of a points file is 'code vtune vdd'. The start-up file is optional.
  int point_codes[$];
  real point_vtunes[$];
  real point_vdds[$];
  int startup_codes[$];
  real startup_vtunes[$];
  real startup_vdds[$];
  string points_file;
  string startups_file;

  int codes[$];
  real tunes[$];
  real supplies[$];

  task automatic read_points(input string path);
    string line;
    string token;
    int handle;
    int line_number = 0;
    real vtune_value;
    real vdd_value;
    codes.delete();
    tunes.delete();
    supplies.delete();
    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "model_compare: cannot open points file %s", path);
    while ($fgets(line, handle) > 0) begin
      line_number++;
      if (word_count(line) == 0) continue;
      if (word_count(line) != 3)
        $fatal(1, "model_compare: %s line %0d: %0d words, 'code vtune vdd' expected", path,
               line_number, word_count(line));
      token = word(line, 0);
      if (token != "0" && token != "1" && token != "2" && token != "3")
        $fatal(1, "model_compare: %s line %0d: code '%s' is not 0, 1, 2 or 3", path,
               line_number, token);
      codes.push_back(token.atoi());
      for (int i = 1; i <= 2; i++) begin
        token = word(line, i);
        if (!is_number(token))
          $fatal(1, "model_compare: %s line %0d: '%s' is not a number", path, line_number,
                 token);
      end
      token = word(line, 1);
      void'($sscanf(token, "%f", vtune_value));
      token = word(line, 2);
      void'($sscanf(token, "%f", vdd_value));
      tunes.push_back(vtune_value);
      supplies.push_back(vdd_value);
    end
    $fclose(handle);
    if (codes.size() == 0) $fatal(1, "model_compare: %s holds no point", path);
  endtask

  // EDGES
  bit edge_seen;
  real last_edge_ps;
  int point_index;

  task next_rising_edge;
    edge_seen = 0;
    fork
      begin
        @(posedge outp);
        edge_seen = 1;
      end
      #(EDGE_TIMEOUT_PS);
    join_any
    disable fork;
    if (!edge_seen)
      $fatal(1, "model_compare: no OUTP rising edge within 1 us at point %0d", point_index);
    if (!($realtime > last_edge_ps))
      $fatal(1, "model_compare: OUTP period of %g ps at point %0d is not positive",
             $realtime - last_edge_ps, point_index);
    last_edge_ps = $realtime;
  endtask

  task set_code(input int code);
    b1 = code[1];
    b0 = code[0];
  endtask

  // From 0 V with the inputs set, and timed from the supply step
  real edge_ps;
  real startup_seconds;

  task power_up(input int code, input real tune, input real supply);
    vdd = 0.0;
    set_code(code);
    vtune = tune;
    #(SUPPLY_EDGE_PS);
    edge_ps = $realtime;
    vdd = supply;
    fork
      wait (ready === 1'b1);
      #(READY_TIMEOUT_PS);
    join_any
    disable fork;
    if (ready !== 1'b1)
      $fatal(1, "model_compare: READY did not rise within 1 us of the supply edge in code %0d at %g V",
             code, tune);
    startup_seconds = ($realtime - edge_ps) * 1.0e-12;
  endtask

  // RUN
  real first_edge_ps;
  real frequency;

  initial begin
    if (!$value$plusargs("points=%s", points_file))
      $fatal(1, "model_compare: no +points=FILE plusarg names the points file");
    read_points(points_file);
    point_codes = codes;
    point_vtunes = tunes;
    point_vdds = supplies;
    if ($value$plusargs("startups=%s", startups_file)) begin
      read_points(startups_file);
      startup_codes = codes;
      startup_vtunes = tunes;
      startup_vdds = supplies;
    end

    // Power up at the first point
    power_up(point_codes[0], point_vtunes[0], point_vdds[0]);
    $display("startup_s = %.9e", startup_seconds);

    last_edge_ps = -1.0;
    for (point_index = 0; point_index < point_codes.size(); point_index++) begin
      if (point_index > 0 && point_codes[point_index] != point_codes[point_index - 1]) begin
        set_code(point_codes[point_index]);
        #(BANK_SETTLE_PS);
      end
      vtune = point_vtunes[point_index];
      vdd = point_vdds[point_index];
      repeat (SETTLE_PERIODS) next_rising_edge();
      first_edge_ps = last_edge_ps;
      repeat (MEASURED_PERIODS) next_rising_edge();
      frequency = MEASURED_PERIODS / ((last_edge_ps - first_edge_ps) * 1.0e-12);
      $display("point %0d code %0d vtune %.9e frequency_hz %.9e current_a %.9e amplitude_vpp %.9e",
               point_index, point_codes[point_index], vtune, frequency, core_current, amplitude);
    end
    $display("points = %0d", point_codes.size());

    foreach (startup_codes[i]) begin
      power_up(startup_codes[i], startup_vtunes[i], startup_vdds[i]);
      $display("startup %0d code %0d vtune %.9e startup_s %.9e amplitude_vpp %.9e", i,
               startup_codes[i], startup_vtunes[i], startup_seconds, amplitude);
    end
    $display("startups = %0d", startup_codes.size());
    $finish;
  end

endmodule
