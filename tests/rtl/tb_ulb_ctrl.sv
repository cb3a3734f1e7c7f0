// ============================================================================
// tb_ulb_ctrl.sv  self-checking testbench of ulb_ctrl
// ============================================================================

`timescale 1ns/1ps

module tb_ulb_ctrl;

  localparam realtime PERIOD = 20000.0;

  logic       clk = 1'b0;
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

  always #(PERIOD / 2) clk = ~clk;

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
      $display("FAIL at %t: %s (code %0d, sw %b, run %b, bias_en %b, lock %b)",
               $realtime, what, code, sw, run, bias_en, lock);
    end
  endtask

  function automatic bit outputs_known();
    return !$isunknown({code, sw, run, bias_en, lock});
  endfunction

  // --------------------------------------------------------------------------
  // Expected decoder, written out apart from the package
  // --------------------------------------------------------------------------

  int legs_at_index [16] = '{0, 0, 1, 2, 3, 4, 4, 4, 6, 6, 6, 6, 6, 6, 7, 7};

  function automatic logic [6:0] expected_sw(input int value);
    int index;
    index = ((value + 3 > 63) ? 63 : value + 3) / 4;
    return 7'((1 << legs_at_index[index]) - 1);
  endfunction

  // --------------------------------------------------------------------------
  // Comparator model
  // --------------------------------------------------------------------------

  // Answers high while code < target, three quarters into each cycle.
  // miss_every = 1 drops every decision, n drops every n-th one.
  int target     = 0;
  int miss_every = 0;
  int cmp_cycle  = 0;

  always @(negedge clk) begin
    #(PERIOD / 4);
    cmp_cycle++;
    if (miss_every != 0 && cmp_cycle % miss_every == 0) begin
      cmp_valid = 1'b0;
      cmp_hi    = 1'b0;
    end else begin
      cmp_valid = 1'b1;
      cmp_hi    = (int'(code) < target);
    end
  end

  // --------------------------------------------------------------------------
  // Reference model
  // --------------------------------------------------------------------------

  typedef enum {M_IDLE, M_SEARCH, M_TRACK} model_state_t;

  model_state_t model_state;
  int           model_code;
  int           model_bit;
  logic         model_en_sync;
  logic         model_ready_sync;
  logic         model_run;
  logic         model_run_seen;
  logic         model_bias_hold;

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      model_state      = M_IDLE;
      model_code       = 0;
      model_bit        = 0;
      model_en_sync    = 1'b0;
      model_ready_sync = 1'b0;
      model_run_seen   = 1'b0;
    end else begin
      bit used;
      bit low;
      used = model_run_seen;
      low  = cmp_valid && !cmp_hi;

      if (!model_en_sync) begin
        model_state = M_IDLE;
      end else if (model_state == M_IDLE) begin
        if (model_ready_sync) begin
          model_state = M_SEARCH;
          model_code  = 32;
          model_bit   = 5;
        end
      end else if (model_state == M_SEARCH && used) begin
        if (low)
          model_code -= (1 << model_bit);
        if (model_bit == 0) begin
          model_state = M_TRACK;
        end else begin
          model_bit--;
          model_code += (1 << model_bit);
        end
      end else if (model_state == M_TRACK && used) begin
        if (low)
          model_code = (model_code > 0) ? model_code - 1 : 0;
        else
          model_code = (model_code < 63) ? model_code + 1 : 63;
      end

      model_en_sync    = en;
      model_ready_sync = ready;
      model_run_seen   = model_run;
    end
  end

  always @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      model_run       = 1'b0;
      model_bias_hold = 1'b0;
    end else begin
      model_bias_hold = en | model_run;
      model_run       = (model_state != M_IDLE);
    end
  end

  // Compare 1 ns after every clock edge
  int model_edges      = 0;
  int model_mismatches = 0;

  always @(clk) begin
    #1;
    if (rst_n === 1'b1) begin
      model_edges++;
      if (code !== 6'(model_code) || sw !== expected_sw(model_code) || run !== model_run ||
          lock !== (model_state == M_TRACK) || bias_en !== (en | model_run | model_bias_hold)) begin
        model_mismatches++;
        if (model_mismatches <= 10)
          $display("MISMATCH at %t: code %0d/%0d sw %b/%b run %b/%b lock %b bias_en %b",
                   $realtime, code, model_code, sw, expected_sw(model_code),
                   run, model_run, lock, bias_en);
      end
    end
  end

  // --------------------------------------------------------------------------
  // Edge monitors
  // --------------------------------------------------------------------------

  realtime last_rise      = -1.0;
  realtime last_fall      = -1.0;
  realtime last_run_fall  = -1.0e9;
  realtime last_en_fall   = -1.0;
  realtime last_bias_fall = -1.0;
  int      run_off_edge   = 0;
  int      bias_off_edge  = 0;
  int      bias_early     = 0;
  int      sw_off_edge    = 0;
  int      run_rises      = 0;
  bit      code_seen [64];

  always @(posedge clk) last_rise = $realtime;
  always @(negedge clk) last_fall = $realtime;
  always @(negedge en)  last_en_fall = $realtime;

  always @(run) begin
    if (rst_n === 1'b1 && $realtime != last_fall) run_off_edge++;
    if (run === 1'b0) last_run_fall = $realtime;
    if (run === 1'b1) run_rises++;
  end

  // A fall that is not at a falling clock edge is allowed only where en
  // itself falls after the hold has already expired.
  always @(negedge bias_en) begin
    last_bias_fall = $realtime;
    #0;
    if (rst_n === 1'b1) begin
      if (run !== 1'b0 || $realtime - last_run_fall < PERIOD) bias_early++;
      if ($realtime != last_fall && $realtime != last_en_fall) bias_off_edge++;
    end
  end

  always @(sw) if (rst_n === 1'b1 && $realtime != last_rise) sw_off_edge++;

  int cold_run = 0;
  always @(run or bias_en) begin
    #0;
    if (rst_n === 1'b1 && run === 1'b1 && bias_en !== 1'b1) cold_run++;
  end

  always @(posedge clk) begin
    #1;
    if (rst_n === 1'b1 && !$isunknown(code)) code_seen[code] = 1'b1;
  end

  // --------------------------------------------------------------------------
  // Stimulus helpers
  // --------------------------------------------------------------------------

  task automatic after_rise(input real fraction);
    @(posedge clk);
    #(fraction * PERIOD);
  endtask

  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
    #1;
  endtask

  // run as it stood at the previous rising edge, as the design sees it
  logic run_at_rise = 1'b0;
  logic run_sample  = 1'b0;

  always @(posedge clk) begin
    run_at_rise = run_sample;
    run_sample  = run;
  end

  // Steps to the next rising edge that consumes a decision
  task automatic next_decision(output int edges);
    bit taken;
    edges = 0;
    do begin
      @(posedge clk);
      #1;
      taken = run_at_rise;
      edges++;
    end while (!taken && edges < 20);
  endtask

  task automatic en_pulse(input real at, input real width);
    after_rise(at);
    en = 1'b1;
    #(width * PERIOD);
    en = 1'b0;
  endtask

  task automatic go_idle();
    after_rise(0.3);
    en    = 1'b0;
    ready = 1'b0;
    cycles(4);
  endtask

  // --------------------------------------------------------------------------
  // Search and tracking with one target
  // --------------------------------------------------------------------------

  task automatic search_case(input int search_target, input int misses);
    int edges;
    int decisions;
    int expected;
    int previous;
    string tag;

    tag = $sformatf("target %0d, miss %0d", search_target, misses);
    go_idle();
    target     = search_target;
    miss_every = misses;

    after_rise(0.3);
    en    = 1'b1;
    ready = 1'b1;
    cycles(1);
    check(lock === 1'b0 && run === 1'b0, {tag, ": idle after first synchroniser edge"});
    cycles(1);
    check(code === 6'b100000 && lock === 1'b0, {tag, ": search starts at 32 on the second edge"});
    check(run === 1'b0, {tag, ": run still low on the search edge"});
    @(negedge clk);
    #1;
    check(run === 1'b1, {tag, ": run rises at the next falling edge"});

    decisions = 0;
    edges     = 2;
    while (lock !== 1'b1 && edges < 40) begin
      int step;
      next_decision(step);
      edges += step;
      decisions++;
    end
    check(decisions == 6, $sformatf("%s: lock after %0d decisions", tag, decisions));
    check(edges == 9, $sformatf("%s: lock on edge %0d after en", tag, edges));

    if (misses == 0) begin
      expected = (search_target == 0) ? 0 : (search_target > 63 ? 63 : search_target - 1);
      check(int'(code) == expected, $sformatf("%s: search result %0d", tag, expected));
    end
    if (misses == 1)
      check(code === 6'd63, {tag, ": all missing decisions search to 63"});

    previous = code;
    repeat (10) begin
      next_decision(edges);
      if (misses == 0 && search_target >= 1 && search_target <= 63) begin
        check(int'(code) == search_target - 1 || int'(code) == search_target,
              $sformatf("%s: tracking stays at %0d or %0d", tag, search_target - 1, search_target));
        check(int'(code) != previous, {tag, ": tracking dithers"});
      end
      if (misses == 0 && search_target == 0)
        check(code === 6'd0, {tag, ": tracking saturates at 0"});
      if (search_target >= 64 || misses == 1)
        check(code === 6'd63, {tag, ": tracking saturates at 63"});
      previous = code;
    end
    check(lock === 1'b1, {tag, ": lock held while tracking"});
  endtask

  // Bounded run time, so a stuck wait fails instead of hanging
  initial begin
    #(2000 * PERIOD);
    failed++;
    $display("FAIL: time-out after 2000 cycles");
    $display("%0d passed, %0d failed", passed, failed);
    $fatal(1);
  end

  // --------------------------------------------------------------------------
  // Test sequence
  // --------------------------------------------------------------------------

  initial begin
    int edges;
    int held;
    int rises;
    int codes_seen;

    $timeformat(-9, 0, " ns", 12);
    rst_n     = 1'b1;
    en        = 1'b0;
    ready     = 1'b0;
    cmp_hi    = 1'b0;
    cmp_valid = 1'b0;

    // Reset
    #5 rst_n = 1'b0;
    #5;
    check(outputs_known(), "no unknown output after reset, before any clock");
    check(code === 6'd0 && sw === 7'd0 && run === 1'b0 && lock === 1'b0 && bias_en === 1'b0,
          "reset values");
    cycles(2);
    check(outputs_known(), "no unknown output with reset held over clock edges");
    after_rise(0.4);
    rst_n = 1'b1;
    cycles(2);
    check(outputs_known() && lock === 1'b0 && run === 1'b0, "idle after reset release");

    // Search and tracking
    search_case(27, 0);
    search_case(3, 0);
    search_case(43, 0);
    search_case(63, 0);
    search_case(0, 0);
    search_case(1, 0);
    search_case(64, 0);
    search_case(20, 3);
    search_case(27, 1);

    // Missing decisions lift the code off 0
    search_case(0, 0);
    miss_every = 1;
    repeat (5) next_decision(edges);
    check(code === 6'd5, "missing decisions in tracking count up from 0");
    miss_every = 0;

    // Full climb and descent for saturation and every decoder index
    target = 64;
    repeat (70) next_decision(edges);
    check(code === 6'd63, "climb saturates at 63");
    target = 0;
    repeat (70) next_decision(edges);
    check(code === 6'd0, "descent saturates at 0");
    codes_seen = 0;
    foreach (code_seen[value])
      codes_seen += code_seen[value];
    check(codes_seen == 64, "every code seen with its decoder output");

    // Decoder spot values
    check(expected_sw(4) == 7'd0 && expected_sw(5) == 7'b0000001 && expected_sw(61) == 7'b1111111,
          "decoder table self-test");

    // Disable and bias hold
    target = 30;
    after_rise(0.3);
    en    = 1'b0;
    ready = 1'b0;
    cycles(1);
    check(lock === 1'b1, "still tracking on the first edge after en falls");
    cycles(1);
    check(lock === 1'b0 && run === 1'b1, "idle on the second edge, run still high");
    @(negedge clk);
    #1;
    check(run === 1'b0 && bias_en === 1'b1, "run falls at the next falling edge, bias held");
    cycles(3);
    check(bias_en === 1'b0 && last_bias_fall - last_run_fall == PERIOD,
          "bias falls one whole cycle after run");
    held = code;
    cycles(6);
    check(int'(code) == held && lock === 1'b0 && run === 1'b0, "code held while idle");

    // ready gates the search
    rises = run_rises;
    after_rise(0.3);
    en = 1'b1;
    #1;
    check(bias_en === 1'b1, "bias starts directly from en");
    cycles(6);
    check(run_rises == rises && lock === 1'b0 && int'(code) == held, "no search while ready is low");
    after_rise(0.3);
    ready = 1'b1;
    cycles(1);
    check(run === 1'b0 && int'(code) == held, "ready not yet through the synchroniser");
    cycles(1);
    check(code === 6'b100000, "search starts on the second edge after ready");
    go_idle();

    // Short en pulses with ready low
    held  = code;
    rises = run_rises;
    en_pulse(0.3, 0.9);
    cycles(6);
    check(run_rises == rises && lock === 1'b0 && int'(code) == held,
          "en pulse caught by one edge starts nothing");
    en_pulse(0.1, 0.1);
    cycles(4);
    check(run_rises == rises && int'(code) == held, "en pulse between edges starts nothing");

    // A short en pulse with ready high still runs one cycle, with the bias on
    ready = 1'b1;
    rises = run_rises;
    en_pulse(0.3, 0.9);
    cycles(6);
    check(run_rises == rises + 1, "en pulse caught by one edge with ready high runs once");
    ready = 1'b0;

    // Reset while tracking
    search_case(40, 0);
    after_rise(0.3);
    rst_n = 1'b0;
    #1;
    check(outputs_known() && code === 6'd0 && sw === 7'd0 && run === 1'b0 && lock === 1'b0,
          "asynchronous reset while tracking");
    check(bias_en === 1'b1, "bias follows en during reset");
    after_rise(0.4);
    en    = 1'b0;
    ready = 1'b0;
    rst_n = 1'b1;
    cycles(3);

    // Monitors
    check(run_off_edge == 0, $sformatf("run changes only at falling edges (%0d off)", run_off_edge));
    check(bias_off_edge == 0, $sformatf("bias_en falls only at falling edges (%0d off)", bias_off_edge));
    check(bias_early == 0, $sformatf("bias_en held a cycle after run (%0d early)", bias_early));
    check(cold_run == 0, $sformatf("bias_en high whenever run is high (%0d cold)", cold_run));
    check(sw_off_edge == 0, $sformatf("sw changes only at rising edges (%0d off)", sw_off_edge));
    check(model_edges > 500 && model_mismatches == 0,
          $sformatf("reference model agrees on %0d edges (%0d mismatches)", model_edges, model_mismatches));

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1);
    $finish(0);
  end

endmodule
