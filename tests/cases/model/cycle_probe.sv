// ============================================================================
// cycle_probe.sv  one model cycle printed for the tests
// ============================================================================

`timescale 1ns/1ps

module cycle_probe;

  ulb_model model ();

  initial begin
    real vin;
    int  code, mode;
    if (!$value$plusargs("vin=%f", vin) || !$value$plusargs("code=%d", code)
        || !$value$plusargs("mode=%d", mode))
      $fatal(1, "cycle_probe needs +vin, +code and +mode");
    model.cycle(vin, 6'(code), mode, 1'b0);
    $display("i_pk %g t_acc %g i_acc %g t_dead %g i_on %g i_off %g e_in %g e_out %g e_dead %g cmp_hi %0d",
             model.i_pk, model.t_acc, model.i_acc, model.t_dead, model.i_on,
             model.i_off, model.e_in, model.e_out, model.e_dead, model.cmp_hi);
    $finish;
  end

endmodule
