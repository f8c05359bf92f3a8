// Runs the VCO model at the points of a file and prints its frequency, current and swing at each.
`timescale 1ps/1fs
module model_compare;
  import vco_model_text::*;

  localparam int SETTLE_PERIODS = 20;
  localparam int MEASURED_PERIODS = 256;
  localparam real READY_TIMEOUT_PS = 1.0e6;  // 1 us
  localparam real EDGE_TIMEOUT_PS = 1.0e6;
  localparam real SUPPLY_EDGE_PS = 100.0;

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
  int point_codes[$];
  real point_vtunes[$];
  real point_vdds[$];
  string points_file;

  task automatic read_points;
    string line;
    string token;
    int handle;
    int line_number = 0;
    real vtune_value;
    real vdd_value;
    if (!$value$plusargs("points=%s", points_file))
      $fatal(1, "model_compare: no +points=FILE plusarg names the points file");
    handle = $fopen(points_file, "r");
    if (handle == 0) $fatal(1, "model_compare: cannot open points file %s", points_file);
    while ($fgets(line, handle) > 0) begin
      line_number++;
      if (word_count(line) == 0) continue;
      if (word_count(line) != 3)
        $fatal(1, "model_compare: %s line %0d: %0d words, 'code vtune vdd' expected", points_file,
               line_number, word_count(line));
      token = word(line, 0);
      if (token != "0" && token != "1" && token != "2" && token != "3")
        $fatal(1, "model_compare: %s line %0d: code '%s' is not 0, 1, 2 or 3", points_file,
               line_number, token);
      point_codes.push_back(token.atoi());
      for (int i = 1; i <= 2; i++) begin
        token = word(line, i);
        if (!is_number(token))
          $fatal(1, "model_compare: %s line %0d: '%s' is not a number", points_file, line_number,
                 token);
      end
      token = word(line, 1);
      void'($sscanf(token, "%f", vtune_value));
      token = word(line, 2);
      void'($sscanf(token, "%f", vdd_value));
      point_vtunes.push_back(vtune_value);
      point_vdds.push_back(vdd_value);
    end
    $fclose(handle);
    if (point_codes.size() == 0) $fatal(1, "model_compare: %s holds no point", points_file);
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

  // RUN
  real first_edge_ps;
  real frequency;

  initial begin
    read_points();

    // Power up at the first point
    set_code(point_codes[0]);
    vtune = point_vtunes[0];
    #(SUPPLY_EDGE_PS);
    vdd = point_vdds[0];
    fork
      wait (ready === 1'b1);
      #(READY_TIMEOUT_PS);
    join_any
    disable fork;
    if (ready !== 1'b1) $fatal(1, "model_compare: READY did not rise within 1 us of the supply edge");
    $display("startup_s = %.9e", ($realtime - SUPPLY_EDGE_PS) * 1.0e-12);

    last_edge_ps = -1.0;
    for (point_index = 0; point_index < point_codes.size(); point_index++) begin
      set_code(point_codes[point_index]);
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
    $finish;
  end

endmodule
