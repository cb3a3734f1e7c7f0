// ============================================================================
// vcd_dump.sv  switching activity dump of the controller
// ============================================================================

`timescale 1ns/1ps

`ifndef DUT_SCOPE
  `define DUT_SCOPE logic_tb.dut
`endif

module vcd_dump;

  string path;

  initial begin
    if (!$value$plusargs("vcd=%s", path))
      $fatal(1, "vcd_dump: no +vcd=FILE given");
    $dumpfile(path);
    $dumpvars(0, `DUT_SCOPE);
  end

endmodule
