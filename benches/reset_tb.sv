// ============================================================================
// reset_tb.sv  ulb_ctrl outputs after reset from unknown inputs
// ============================================================================

`timescale 1ns/1ps

module reset_tb;

  localparam realtime PERIOD = 20000.0;

  logic       clk;
  logic       rst_n;
  logic       en;
  logic       ready;
  logic       cmp_hi;
  logic       cmp_valid;
  logic [5:0] code;
  logic [6:0] sw;
  logic       run;
  logic       bias_en;
  logic       lock;

  ulb_ctrl dut (.*);

  // --------------------------------------------------------------------------
  // Unknown output bits
  // --------------------------------------------------------------------------

  int checks  = 0;
  int unknown = 0;

  task automatic check(input string name);
    logic [15:0] outputs;
    int          count;
    outputs = {code, sw, run, bias_en, lock};
    count   = 0;
    foreach (outputs[index])
      if ($isunknown(outputs[index]))
        count++;
    checks++;
    unknown += count;
    $display("reset_tb check %s unknown=%0d code=%b sw=%b run=%b bias_en=%b lock=%b",
             name, count, code, sw, run, bias_en, lock);
  endtask

  // --------------------------------------------------------------------------
  // Clock, free only once the inputs are known
  // --------------------------------------------------------------------------

  bit clock_on = 1'b0;

  always begin
    wait (clock_on);
    #(PERIOD / 2) clk = 1'b1;
    #(PERIOD / 2) clk = 1'b0;
  end

  task automatic edges(input int count);
    repeat (count) @(posedge clk);
    #(PERIOD / 4);
  endtask

  // --------------------------------------------------------------------------
  // Sequence
  // --------------------------------------------------------------------------

  // Every input, the clock too, stays X until reset has been asserted. No
  // check is made before the inputs are known, because bias_en follows en
  // through logic alone.
  initial begin
    clk       = 1'bx;
    rst_n     = 1'bx;
    en        = 1'bx;
    ready     = 1'bx;
    cmp_hi    = 1'bx;
    cmp_valid = 1'bx;

    #1000 rst_n = 1'b0;

    #1000;
    clk       = 1'b0;
    en        = 1'b1;
    ready     = 1'b1;
    cmp_hi    = 1'b1;
    cmp_valid = 1'b1;
    #1000 check("reset");

    clock_on = 1'b1;
    edges(2);
    check("reset_clocked");

    #(PERIOD / 8) rst_n = 1'b1;
    #1000 check("released");

    edges(1);
    check("edge_1");
    edges(2);
    check("edge_3");
    edges(6);
    check("edge_9");

    $display("reset_tb summary checks=%0d unknown=%0d", checks, unknown);
    $finish;
  end

  initial begin
    #(40 * PERIOD);
    $display("reset_tb: time-out");
    $finish;
  end

endmodule
