// ============================================================================
// logic_tb.sv  controller around the cycle model, self-checking
// ============================================================================

`timescale 1ns/1ps

module logic_tb;

  localparam realtime PERIOD = 20000.0;
  localparam realtime T_NON  = 1000.0;
  localparam int      TRACK_CYCLES = 12;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       en = 1'b0;
  logic       ready = 1'b0;
  logic       cmp_hi = 1'b0;
  logic       cmp_valid = 1'b0;
  logic [5:0] code;
  logic [6:0] sw;
  logic       run;
  logic       bias_en;
  logic       lock;

  ulb_ctrl  dut (.*);
  ulb_model model ();

  always #(PERIOD / 2) clk = ~clk;

  // --------------------------------------------------------------------------
  // Plant: one model cycle for each NON
  // --------------------------------------------------------------------------

  // NON rises with clk and switches only while run is high. The comparator
  // is cleared as NON falls and decides about 1 us later, long before the
  // controller samples it at the next rising edge. drop_decision makes the
  // next switching cycle end without a strobe.
  real vin = 0.1;
  bit  drop_decision = 1'b0;
  int  switching = 0;

  always @(posedge clk) begin
    bit  switched;
    switched = run;
    #(T_NON);
    cmp_valid = 1'b0;
    cmp_hi    = 1'b0;
    if (switched) begin
      switching++;
      model.cycle(vin, code, model.ADAPTIVE, 1'b0);
      #(100.0);
      if (drop_decision) begin
        drop_decision = 1'b0;
      end else begin
        cmp_hi    = model.cmp_hi;
        cmp_valid = 1'b1;
      end
    end
  end

  // --------------------------------------------------------------------------
  // Check bookkeeping
  // --------------------------------------------------------------------------

  int passed = 0;
  int failed = 0;

  task automatic check(input bit condition, input string what);
    if (condition) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL at %0.3f us, Vin %0.0f mV: %s (code %0d, run %b, lock %b)",
               $realtime / 1000.0, vin * 1e3, what, code, run, lock);
    end
  endtask

  function automatic int distance(input int a, input int b);
    return (a > b) ? a - b : b - a;
  endfunction

  task automatic edges(input int count);
    repeat (count) @(posedge clk);
    #1;
  endtask

  // --------------------------------------------------------------------------
  // Search and tracking at one Vin
  // --------------------------------------------------------------------------

  // The model's code is the lowest code that reads low; tracking dithers
  // between it and the code below.
  task automatic search(input string wake);
    int target, decisions;
    target = model.lock_code(vin, model.ADAPTIVE);

    wait (run);
    @(posedge clk) #1;
    check(code == 6'd32, $sformatf("%s: search starts at 32", wake));
    decisions = switching;
    wait (lock);
    #1;
    decisions = switching - decisions;
    check(decisions == 6, $sformatf("%s: %0d decisions in the search", wake, decisions));
    check(distance(code, target) <= 1,
          $sformatf("%s: search ends at %0d, model's code %0d", wake, code, target));

    for (int cycle = 0; cycle < TRACK_CYCLES; cycle++) begin
      edges(1);
      check(lock, $sformatf("%s: lock held", wake));
      check(distance(code, target) <= 1,
            $sformatf("%s: tracking at %0d, model's code %0d", wake, code, target));
    end
  endtask

  // --------------------------------------------------------------------------
  // Sequence
  // --------------------------------------------------------------------------

  real inputs [4] = '{0.020, 0.040, 0.100, 0.150};

  initial begin
    int held;

    foreach (inputs[index]) begin
      vin   = inputs[index];
      rst_n = 1'b0;
      en    = 1'b0;
      ready = 1'b0;
      edges(2);
      rst_n = 1'b1;
      edges(1);

      // cold wake, bias ready two cycles later
      en = 1'b1;
      edges(2);
      ready = 1'b1;
      search("cold wake");

      // a cycle without a decision counts as too short
      held = code;
      drop_decision = 1'b1;
      edges(1);
      check(code == ((held == 63) ? 63 : held + 1),
            $sformatf("missing decision steps up from %0d, now %0d", held, code));
      edges(4);

      // EN low keeps the code and stops switching
      en = 1'b0;
      edges(3);
      held = code;
      check(!run, "run low after EN low");
      check(!lock, "lock low after EN low");
      edges(5);
      check(code == held, $sformatf("code kept while disabled, %0d then %0d", held, code));

      // a new wake searches again
      en = 1'b1;
      search("second wake");

      // RST_N during the wind-down: run low from the next falling edge on
      en = 1'b0;
      @(posedge clk);
      #(PERIOD / 4);
      rst_n = 1'b0;
      #(PERIOD / 4 + 1);
      check(!run, "run low at the falling edge after RST_N");
      #(PERIOD / 8);
      rst_n = 1'b1;
      for (int cycle = 0; cycle < 4; cycle++) begin
        @(negedge clk) #1;
        check(!run, "run stays low after reset in the wind-down");
      end
    end

    $display("logic_tb summary checks=%0d failures=%0d", passed + failed, failed);
    $finish;
  end

  // a stuck bench fails rather than hangs
  initial begin
    #(PERIOD * 2000);
    $display("logic_tb: time-out");
    $finish;
  end

endmodule
