// ============================================================================
// ulb_ctrl_cosim.sv  d_cosim wrapper of ulb_ctrl, simulation only
// ============================================================================

`timescale 1ns/1ps

module ulb_ctrl_cosim (
  input  logic [5:0]  din,
  output logic [15:0] dout_n
);

  // d_cosim maps its first bridge bit to the vector MSB
  logic [5:0] din_settled;
  logic [5:0] code;
  logic [6:0] sw;
  logic       run;
  logic       bias_en;
  logic       lock;

  // Inputs pass an inertial 1 ns delay. Icarus cannot step back when ngspice
  // rejects a time step, so an input edge can reach it twice within zero
  // time, and the delay swallows that runt.
  assign #1 din_settled = din;

  ulb_ctrl core (
    .clk       (din_settled[5]),
    .rst_n     (din_settled[4]),
    .en        (din_settled[3]),
    .ready     (din_settled[2]),
    .cmp_hi    (din_settled[1]),
    .cmp_valid (din_settled[0]),
    .code      (code),
    .sw        (sw),
    .run       (run),
    .bias_en   (bias_en),
    .lock      (lock)
  );

  // Every output leaves through a kit inverter in the SPICE wrapper
  assign dout_n = ~{code, sw, run, bias_en, lock};

endmodule
