// ============================================================================
// ulb_pkg.sv  shared constants and dead-time decoder table
// ============================================================================

`timescale 1ns/1ps

package ulb_pkg;

  localparam logic [5:0] CODE_MAX   = 6'd63;
  localparam logic [5:0] CODE_START = 6'b100000;
  localparam int         INDEX_LEAD = 3;

  // --------------------------------------------------------------------------
  // Dead-time decoder table
  // --------------------------------------------------------------------------

  // Thermometer code, one bit per delay leg switched on. Index 0 is the
  // 20 mV setting and also the fixed maximum dead time. The rows come from
  // the dead-time error against legs at 20, 60, 100 and 150 mV on the
  // extracted delay element at the four corners and from the codes that
  // the converter tracks: 150 mV (codes 32 to 45 between corners) takes six
  // legs, 100 mV (codes 20 to 28) four.
  function automatic logic [6:0] sw_decode(input logic [3:0] index);
    case (index)
      4'd0:    sw_decode = 7'b0000000;
      4'd1:    sw_decode = 7'b0000000;
      4'd2:    sw_decode = 7'b0000001;
      4'd3:    sw_decode = 7'b0000011;
      4'd4:    sw_decode = 7'b0000111;
      4'd5:    sw_decode = 7'b0001111;
      4'd6:    sw_decode = 7'b0001111;
      4'd7:    sw_decode = 7'b0001111;
      4'd8:    sw_decode = 7'b0111111;
      4'd9:    sw_decode = 7'b0111111;
      4'd10:   sw_decode = 7'b0111111;
      4'd11:   sw_decode = 7'b0111111;
      4'd12:   sw_decode = 7'b0111111;
      4'd13:   sw_decode = 7'b0111111;
      default: sw_decode = 7'b1111111;
    endcase
  endfunction

  // Upper four bits of the code plus three, saturated at 63
  function automatic logic [3:0] sw_index(input logic [5:0] code);
    logic [6:0] lead;
    lead = {1'b0, code} + 7'(INDEX_LEAD);
    if (lead > 7'(CODE_MAX))
      lead = 7'(CODE_MAX);
    sw_index = lead[5:2];
  endfunction

endpackage
