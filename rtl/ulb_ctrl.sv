// ============================================================================
// ulb_ctrl.sv  on-time search and tracking controller
// ============================================================================

`timescale 1ns/1ps

module ulb_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic       ready,
  input  logic       cmp_hi,
  input  logic       cmp_valid,
  output logic [5:0] code,
  output logic [6:0] sw,
  output logic       run,
  output logic       bias_en,
  output logic       lock
);

  // --------------------------------------------------------------------------
  // Input synchronisers
  // --------------------------------------------------------------------------

  // The state, code and sw registers form the second stage, reached through
  // the next-state logic. A late-resolving en_meta could split them, which is
  // accepted because the 20 us period leaves microseconds of settling time.
  logic en_meta;
  logic ready_meta;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      en_meta    <= 1'b0;
      ready_meta <= 1'b0;
    end else begin
      en_meta    <= en;
      ready_meta <= ready;
    end

  // --------------------------------------------------------------------------
  // Decision qualification
  // --------------------------------------------------------------------------

  // run_seen holds run as sampled at the previous rising edge, which tells
  // whether the cycle just ended really switched.
  logic run_seen;
  logic consume;
  logic decision_low;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) run_seen <= 1'b0;
    else        run_seen <= run;

  assign consume      = run_seen;
  assign decision_low = cmp_valid & ~cmp_hi;

  // --------------------------------------------------------------------------
  // Next state and code
  // --------------------------------------------------------------------------

  typedef enum logic [1:0] {
    IDLE   = 2'd0,
    SEARCH = 2'd1,
    TRACK  = 2'd2
  } state_t;

  state_t     state;
  state_t     state_next;
  logic [5:0] code_next;
  logic [2:0] trial;
  logic [2:0] trial_next;

  always_comb begin
    state_next = state;
    code_next  = code;
    trial_next = trial;

    if (!en_meta) begin
      state_next = IDLE;
    end else begin
      case (state)
        IDLE:
          if (ready_meta) begin
            state_next = SEARCH;
            code_next  = ulb_pkg::CODE_START;
            trial_next = 3'd5;
          end

        SEARCH:
          if (consume) begin
            if (decision_low)
              code_next[trial] = 1'b0;
            if (trial == 3'd0) begin
              state_next = TRACK;
            end else begin
              code_next[trial - 3'd1] = 1'b1;
              trial_next              = trial - 3'd1;
            end
          end

        TRACK:
          if (consume) begin
            if (decision_low) begin
              if (code != 6'd0)
                code_next = code - 6'd1;
            end else if (code != ulb_pkg::CODE_MAX) begin
              code_next = code + 6'd1;
            end
          end

        default:
          state_next = IDLE;
      endcase
    end
  end

  // --------------------------------------------------------------------------
  // Rising-edge registers
  // --------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= IDLE;
      code  <= 6'd0;
      trial <= 3'd0;
      sw    <= ulb_pkg::sw_decode(ulb_pkg::sw_index(6'd0));
    end else begin
      state <= state_next;
      code  <= code_next;
      trial <= trial_next;
      sw    <= ulb_pkg::sw_decode(ulb_pkg::sw_index(code_next));
    end

  assign lock = (state == TRACK);

  // --------------------------------------------------------------------------
  // Falling-edge outputs
  // --------------------------------------------------------------------------

  // run and the bias hold move only at the falling edge so that NON, which
  // rises with clk, is never cut short. bias_q samples the raw en, because a
  // late or unsettled value only shortens the hold after run is already low.
  logic bias_q;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      run    <= 1'b0;
      bias_q <= 1'b0;
    end else begin
      run    <= (state != IDLE);
      bias_q <= en | run;
    end

  // run joins the OR because a search can start from a synchroniser stage that
  // still holds a short EN pulse, with en already low and bias_q clear.
  assign bias_en = en | run | bias_q;

endmodule
