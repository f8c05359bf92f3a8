// Speed of the VCO model in the two uses of a PLL simulation: VTUNE updates and output edges.
`timescale 1ps/1fs
module vco_model_bench #(
    parameter bit TABULATE = 1
);
  real vtune = 0.55;
  real vdd = 0.0;
  logic b1 = 1;
  logic b0 = 0;
  logic outp;
  logic outn;
  logic ready;
  real core_current;
  real amplitude;

  vco_model #(.PARAMETER_FILE("+parameters"), .TABULATE(TABULATE)) vco (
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

  int updates = 0;
  int edges = 0;
  longint lookups;

  initial begin
    void'($value$plusargs("updates=%d", updates));
    void'($value$plusargs("edges=%d", edges));
    #100;
    vdd = 1.2;
    wait (ready === 1'b1);

    // A loop filter moving VTUNE every 50 ps across the tuning range
    lookups = vco.capacitance_lookups;
    for (int i = 0; i < updates; i++) begin
      vtune = 0.1 + 0.9 * ((i * 7919) % 1000) / 1000.0;
      #50;
    end
    if (updates > 0)
      $display("lookups_per_update = %.3f", real'(vco.capacitance_lookups - lookups) / updates);

    vtune = 0.55;
    repeat (edges) @(outp);
    $display("updates = %0d", updates);
    $display("edges = %0d", edges);
    $finish;
  end

endmodule
