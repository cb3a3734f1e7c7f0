// ============================================================================
// ulb_sweep.sv  Vin sweep of the cycle model
// ============================================================================

`timescale 1ns/1ps

module ulb_sweep;

  ulb_model model ();

  // --------------------------------------------------------------------------
  // Locked efficiency against Vin
  // --------------------------------------------------------------------------

  // Lines start with a keyword that the model bench parses: sweep for the
  // table, figure for a figure of the row tables.
  real vin;
  real adaptive_efficiency;
  real fixed_efficiency;
  int  adaptive_low;

  task automatic sweep_line(input real vin);
    model.locked(vin, model.ADAPTIVE, 1'b1);
    adaptive_efficiency = model.efficiency;
    adaptive_low        = model.code_low;
    $display("sweep vin_mv %0.1f code_low %0d code_high %0d eff_pct %0.4f pcontrol_uw %0.5f dterr_ns %0.4f izcs_ma %0.4f",
             vin * 1e3, model.code_low, model.code_high, model.efficiency,
             model.p_control * 1e6, model.lock_dterr * 1e9, model.lock_izcs * 1e3);
    model.locked(vin, model.FIXED, 1'b1);
    fixed_efficiency = model.efficiency;
    $display("fixed vin_mv %0.1f code_low %0d code_high %0d eff_pct %0.4f pcontrol_uw %0.5f dterr_ns %0.4f izcs_ma %0.4f",
             vin * 1e3, model.code_low, model.code_high, model.efficiency,
             model.p_control * 1e6, model.lock_dterr * 1e9, model.lock_izcs * 1e3);
  endtask

  // --------------------------------------------------------------------------
  // Dead-time loss against the body-diode formula
  // --------------------------------------------------------------------------

  // The fixed maximum dead time against an accurate one that ends as LX
  // reaches Vout, at the codes of the adaptive lock for both, against
  // Vdiode times the current at the crossing times the excess times fs. The
  // diode figure is the body-diode loss over the excess. The total figure is
  // the whole loss difference, in which the lower current left for MP also
  // shrinks the turn-off residue at the same code.
  task automatic dead_loss(input real vin, input string name);
    real diode, total, formula, excess, current;
    int  codes [2];
    model.locked(vin, model.ADAPTIVE, 1'b0);
    codes[0] = model.code_low;
    codes[1] = model.code_high;
    diode    = 0.0;
    total    = 0.0;
    formula  = 0.0;
    for (int pass = 0; pass < 2; pass++) begin
      model.cycle(vin, 6'(codes[pass]), model.ACCURATE, 1'b0);
      total += 0.5 * (model.e_out - model.e_in) * model.F_S;
      diode -= 0.5 * model.e_dead * model.F_S;
      model.cycle(vin, 6'(codes[pass]), model.FIXED, 1'b0);
      total   += 0.5 * (model.e_in - model.e_out) * model.F_S;
      diode   += 0.5 * model.e_dead * model.F_S;
      excess   = model.t_dead - model.t_acc;
      current  = model.i_acc;
      formula += 0.5 * model.VDIODE * current * excess * model.F_S;
    end
    $display("deadloss vin_mv %0.1f diode_nw %0.4f total_nw %0.4f formula_nw %0.4f excess_ns %0.4f i_acc_ma %0.4f",
             vin * 1e3, diode * 1e9, total * 1e9, formula * 1e9, excess * 1e9,
             current * 1e3);
    $display("figure deadloss%s_err_pct = %0.4f", name, 100.0 * (diode - formula) / formula);
    $display("figure deadtotal%s_err_pct = %0.4f", name, 100.0 * (total - formula) / formula);
  endtask

  // --------------------------------------------------------------------------
  // Figures
  // --------------------------------------------------------------------------

  initial begin
    for (int step = 0; step <= 26; step++)
      sweep_line(0.020 + 0.005 * step);

    sweep_line(0.040);
    $display("figure gain40_pt = %0.4f", adaptive_efficiency - fixed_efficiency);
    $display("figure code40_low = %0d", adaptive_low);

    sweep_line(0.100);
    $display("figure eff100_pct = %0.4f", adaptive_efficiency);
    model.locked(0.100, model.ADAPTIVE, 1'b0);
    $display("figure eff100_noctrl_pct = %0.4f", model.efficiency);
    $display("figure code100_low = %0d", model.code_low);

    dead_loss(0.020, "20");
    dead_loss(0.040, "40");
    dead_loss(0.100, "100");
    $finish;
  end

endmodule
