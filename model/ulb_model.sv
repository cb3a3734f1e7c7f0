// ============================================================================
// ulb_model.sv  real-number model of one switching cycle
// ============================================================================

`timescale 1ns/1ps

module ulb_model;

  // block parameters of the corner, written by the model bench
  `include "ulb_params.svh"

  // --------------------------------------------------------------------------
  // Bench constants
  // --------------------------------------------------------------------------

  localparam real L      = 10.0e-6;   // external inductor
  localparam real R_L    = 0.3;       // its series resistance, Q of 10
  localparam real T_NON  = 1.0e-6;    // NON width
  localparam real F_S    = 50.0e3;    // switching frequency
  localparam real T_S    = 1.0 / F_S;
  localparam real PI     = 3.14159265358979;

  localparam real T_STEP = (TON_63 - TON_0) / 63.0;

  // --------------------------------------------------------------------------
  // One cycle
  // --------------------------------------------------------------------------

  // Energies are per cycle and in joules, charges in coulombs. Time zero of
  // the dead time is the end of MN's channel current, tn_off after its gate.
  // Icarus has no unpacked structs, so a cycle leaves its results in the
  // variables below.
  real i_pk;       // inductor current at MN turn-off
  real t_acc;      // LX from 0 V to Vout
  real i_acc;      // inductor current as LX reaches Vout
  real t_dead;     // MN channel off to MP gate-on
  real dterr;      // t_dead - t_acc
  real i_on;       // inductor current at MP gate-on
  real i_off;      // inductor current at MP gate-off, the turn-off current
  real e_in;       // Vin times the charge through the inductor
  real e_out;      // Vout times the charge into the storage node, before control
  real e_dead;     // body diode over the dead time
  real e_hard;     // Cx charged from Vout when MP closes early
  real e_control;  // VDD and pFET driver charge, quiescent current, controller
  bit  cmp_hi;     // LX above Vout at the strobe: on-time too short

  // dead-time settings: the decoder's, the fixed maximum (M0 alone, the
  // 20 mV setting) and an accurate one that ends as LX reaches Vout
  localparam int FIXED    = 0;
  localparam int ADAPTIVE = 1;
  localparam int ACCURATE = 2;

  function automatic int legs(input logic [5:0] code, input int mode);
    logic [6:0] sw;
    sw = ulb_pkg::sw_decode(ulb_pkg::sw_index(code));
    legs = 0;
    if (mode == ADAPTIVE)
      for (int leg = 0; leg < 7; leg++)
        legs += sw[leg];
  endfunction

  function automatic real t_dead_of(input int legs);
    case (legs)
      0:       t_dead_of = TDEAD_0;
      1:       t_dead_of = TDEAD_1;
      2:       t_dead_of = TDEAD_2;
      3:       t_dead_of = TDEAD_3;
      4:       t_dead_of = TDEAD_4;
      5:       t_dead_of = TDEAD_5;
      6:       t_dead_of = TDEAD_6;
      default: t_dead_of = TDEAD_7;
    endcase
  endfunction

  // charge per cycle, linear between the codes of the block runs
  function automatic real per_code(input real code, input real q2, input real q8,
                                   input real q24, input real q38);
    if (code <= 8.0)
      per_code = q2 + (q8 - q2) * (code - 2.0) / 6.0;
    else if (code <= 24.0)
      per_code = q8 + (q24 - q8) * (code - 8.0) / 16.0;
    else
      per_code = q24 + (q38 - q24) * (code - 24.0) / 14.0;
  endfunction

  task automatic cycle(input real vin, input logic [5:0] code,
                       input int mode, input bit controller);
    real r_n, tau_n, t_n, q_in;
    real z, w, amp, phase, theta, v_dead;
    real t_diode, q_dead, q_hard;
    real r_p, tau_p, i_inf, t_on, q_on;
    real t_res, t_above, q_res, q_vdd, q_vout;

    // nFET ramp, Vin across L, R_L and MN
    r_n   = R_L + RON_N;
    tau_n = L / r_n;
    t_n   = T_NON + TN_OFF;
    i_pk  = vin / r_n * (1.0 - $exp(-t_n / tau_n));
    q_in  = vin / r_n * (t_n - tau_n * (1.0 - $exp(-t_n / tau_n)));

    // LX charging through Cx, a quarter sine from 0 V
    //   v(t) = Vin (1 - cos wt) + I_pk Z sin wt,  i(t) = I_pk cos wt + Vin/Z sin wt
    z      = $sqrt(L / CX);
    w      = 1.0 / $sqrt(L * CX);
    amp    = $sqrt(vin * vin + i_pk * i_pk * z * z);
    phase  = $atan2(vin, i_pk * z);
    t_dead = t_dead_of(legs(code, mode)) - TN_OFF;
    if (VOUT - vin < amp) begin
      t_acc = (phase + $asin((VOUT - vin) / amp)) / w;
      i_acc = $sqrt(i_pk * i_pk + (vin * vin - (VOUT - vin) * (VOUT - vin)) / (z * z));
    end else begin
      // LX peaks below Vout and waits for MP
      t_acc = (phase + PI / 2.0) / w;
      i_acc = 0.0;
    end
    if (mode == ACCURATE)
      t_dead = t_acc;
    dterr = t_dead - t_acc;

    // dead time: body diode after a late gate, hard charge after an early one
    e_hard = 0.0;
    e_dead = 0.0;
    q_hard = 0.0;
    q_dead = 0.0;
    if (dterr >= 0.0) begin
      // Vout + Vdiode across the diode, the current falls linearly
      t_diode = i_acc * L / (VOUT + VDIODE - vin);
      if (dterr < t_diode) begin
        i_on   = i_acc - (VOUT + VDIODE - vin) / L * dterr;
        q_dead = 0.5 * (i_acc + i_on) * dterr;
      end else begin
        i_on   = 0.0;
        q_dead = 0.5 * i_acc * t_diode;
      end
      e_dead = VDIODE * q_dead;
      q_in   = q_in + CX * VOUT + q_dead;
    end else begin
      theta  = w * t_dead;
      v_dead = vin * (1.0 - $cos(theta)) + i_pk * z * $sin(theta);
      i_on   = i_pk * $cos(theta) + vin / z * $sin(theta);
      q_hard = CX * (VOUT - v_dead);
      e_hard = 0.5 * CX * (VOUT - v_dead) * (VOUT - v_dead);
      q_in   = q_in + CX * v_dead;
    end

    // pFET ramp-down for the coded on-time, Vin - Vout across L, R_L and MP
    //   i(t) = -I_inf + (I_on + I_inf) exp(-t / tau)
    r_p   = R_L + RON_P;
    tau_p = L / r_p;
    i_inf = (VOUT - vin) / r_p;
    t_on  = TON_0 + T_STEP * code;
    i_off = -i_inf + (i_on + i_inf) * $exp(-t_on / tau_p);
    q_on  = -i_inf * t_on + (i_on + i_inf) * tau_p * (1.0 - $exp(-t_on / tau_p));

    // turn-off residue: forward current rings LX up, finishes in the body
    // diode once LX reaches Vout + Vdiode, and LX rings back down to Vout;
    // reverse current rings LX down into the damper at once
    if (i_off > 0.0 && i_off * z > VDIODE) begin
      t_res   = i_off * L / (VOUT + VDIODE - vin);
      q_res   = 0.5 * i_off * t_res;
      t_above = t_res + $acos((VOUT - vin) / (VOUT + VDIODE - vin)) / w;
    end else if (i_off > 0.0) begin
      q_res   = 0.0;
      t_above = 2.0 * $atan(i_off * z / (VOUT - vin)) / w;
    end else begin
      q_res   = i_off * $sqrt(L * CX);
      t_above = 0.0;
    end
    cmp_hi = (t_above > TCMP);

    // leakage over the whole cycle: MN from the input side, MP from the
    // storage node into LX, which the damper holds at Vin
    q_in  = q_in + q_on + q_res + ILEAK_N * T_S;
    e_in  = vin * q_in;
    e_out = VOUT * (q_dead + q_on + ((i_off > 0.0) ? q_res : 0.0) - q_hard
                    - ILEAK_P * T_S);

    // control energy from VDD and VOUT, both at the storage voltage
    q_vdd     = per_code(code, QVDD_2, QVDD_8, QVDD_24, QVDD_38);
    q_vout    = per_code(code, QVOUT_2, QVOUT_8, QVOUT_24, QVOUT_38);
    e_control = VOUT * (q_vdd + q_vout + IQ * T_S) + (controller ? PCTRL * T_S : 0.0);
  endtask

  // --------------------------------------------------------------------------
  // Locked state
  // --------------------------------------------------------------------------

  // Tracking steps up after a high decision and down after a low one, so
  // the loop settles on the lowest code that reads low and the one below.
  function automatic int lock_code(input real vin, input int mode);
    lock_code = 63;
    for (int code = 63; code >= 0; code--) begin
      cycle(vin, 6'(code), mode, 1'b0);
      if (!cmp_hi)
        lock_code = code;
    end
  endfunction

  // power over the locked pair, the worst dead-time error and current of it
  int  code_low;
  int  code_high;
  real p_in;         // W
  real p_out;        // W, before control
  real p_control;    // W
  real efficiency;   // %, (p_out - p_control) / p_in
  real p_dead;       // W, body diode over the dead time
  real lock_i_acc;   // A, mean of the pair
  real lock_t_dead;  // s, mean of the pair
  real lock_t_acc;   // s, mean of the pair
  real lock_dterr;   // s, the larger of the pair
  real lock_izcs;    // A, the larger of the pair

  task automatic locked(input real vin, input int mode, input bit controller);
    real first_dterr, first_izcs;
    code_high = lock_code(vin, mode);
    code_low  = (code_high > 0) ? code_high - 1 : 0;
    p_in = 0.0;  p_out = 0.0;  p_control = 0.0;  p_dead = 0.0;
    lock_i_acc = 0.0;  lock_t_dead = 0.0;  lock_t_acc = 0.0;
    for (int pass = 0; pass < 2; pass++) begin
      cycle(vin, 6'((pass == 0) ? code_low : code_high), mode, controller);
      p_in        += 0.5 * e_in * F_S;
      p_out       += 0.5 * e_out * F_S;
      p_control   += 0.5 * e_control * F_S;
      p_dead      += 0.5 * e_dead * F_S;
      lock_i_acc  += 0.5 * i_acc;
      lock_t_dead += 0.5 * t_dead;
      lock_t_acc  += 0.5 * t_acc;
      if (pass == 0) begin
        first_dterr = dterr;
        first_izcs  = i_off;
      end
    end
    lock_dterr = (dterr * dterr > first_dterr * first_dterr) ? dterr : first_dterr;
    lock_izcs  = (i_off * i_off > first_izcs * first_izcs) ? i_off : first_izcs;
    efficiency = 100.0 * (p_out - p_control) / p_in;
  endtask

endmodule
