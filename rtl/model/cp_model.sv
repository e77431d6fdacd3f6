// cp_model: real-number model of the Slorq charge pump (analog/cp.spice).
//
// The current-steering pump delivers, into the loop filter's input node,
// while it runs (en high and cal_hold low):
//   UP alone   i_out =  Gup(icp, v_out)
//   DN alone   i_out = -Gdn(icp, v_out)
//   both       i_out =  Iup(icp) - Idn(icp)
// Gup and Gdn are the pump's gains on a moving output (cp_gup, cp_gdn of
// the corner include at the points cp_gain_vt, linear in v_out between
// them and held beyond): the charge per cycle against a phase error that
// the transistors deliver while their output moves, less what the switched
// node that follows the output takes and gives back to the dump follower
// (benches/char_cp_gain.sp; model/rn_params.py). While both sides are on
// (the PFD's reset overlap) the output hardly moves and nothing is shared
// away: the net is the DC mismatch, Iup and Idn the measured UP-alone and
// DN-alone DC currents of each code (cp_iup, cp_idn, output at mid-range),
// so the UP/DN mismatch of every code is in the model. An include without
// a gain table gives the DC currents as the gain. Positive current raises
// vtune. The current is taken as
// independent of the output voltage inside the pump's range, where it
// stays within 10 % (CP_V_LO_V to CP_V_HI_V, bench cp vt_lo_v and vt_hi_v:
// 0.20 to 1.56 V at typical). Beyond it the source runs out of headroom:
// UP falls linearly from its value at CP_V_HI_V to 0 at VDD_V, DN from its
// value at CP_V_LO_V to 0 at 0 V, so the pump's node stays between the
// rails as on transistors (a linear taper, not a measured curve: outside
// the range the model is rough, and pll_analog_model flags vtune outside
// the tuning range, 0.4 to 1.4 V, while the loop is closed).
//
// cal_hold (with en): both currents go to the dump node and the follower
// holds the output at VTUNE_HOLD_V (bench cp v_hold_v) with a finite
// strength: a conductance that reaches the follower's largest current,
// CP_I_HOLD_A (bench cp i_hold_ua, its drive at 0.4 and 1.4 V), at 0.5 V
// from the hold voltage, and no more beyond:
//   i_out = clamp(CP_I_HOLD_A * (VTUNE_HOLD_V - v_out) / 0.5 V, +-CP_I_HOLD_A)
// en low: no current, no hold (the output is left undriven).
// After en rises the pump needs CP_ENABLE_S to bias (its gate lines and
// references recover; docs/failures/loop-pump-enable-bias.md): until then
// it gives no current and no hold; biased says when it has.
`timescale 1ns/1fs
`include "slorq_params.svh"

module cp_model (
  input  logic       up,
  input  logic       dn,
  input  logic [3:0] icp,
  input  logic       cal_hold,
  input  logic       en,        // en_cp and the bias up
  input  real        v_out,     // the pump's output (loop filter input) [V]
  output real        i_out,     // current into the filter [A]
  output logic       biased
);
  import slorq_params::*;

  localparam real V_HOLD_FULL = 0.5;   // deviation at which the hold gives CP_I_HOLD_A

  initial begin
    biased = 1'b0;
    forever begin
      biased = 1'b0;
      wait (en === 1'b1);
      fork
        #(CP_ENABLE_S * 1e9);
        wait (en !== 1'b1);
      join_any
      disable fork;
      if (en === 1'b1) begin
        biased = 1'b1;
        wait (en !== 1'b1);
      end
    end
  end

  function automatic real hold_current(input real v);
    real i;
    i = CP_I_HOLD_A * (VTUNE_HOLD_V - v) / V_HOLD_FULL;
    if (i > CP_I_HOLD_A) i = CP_I_HOLD_A;
    if (i < -CP_I_HOLD_A) i = -CP_I_HOLD_A;
    return i;
  endfunction

  // a gain table's value at the output voltage v: linear between the
  // points cp_gain_vt, held beyond them (dir 1: UP, 0: DN)
  function automatic real gain_at(input bit dir, input int c, input real v);
    real a, b, va, vb;
    int j;
    if (CP_GAIN_NV == 1 || v <= cp_gain_vt(0))
      return dir ? cp_gup(c, 0) : cp_gdn(c, 0);
    if (v >= cp_gain_vt(CP_GAIN_NV - 1))
      return dir ? cp_gup(c, CP_GAIN_NV - 1) : cp_gdn(c, CP_GAIN_NV - 1);
    j = 0;
    while (j < CP_GAIN_NV - 2 && v > cp_gain_vt(j + 1)) j = j + 1;
    va = cp_gain_vt(j);
    vb = cp_gain_vt(j + 1);
    a = dir ? cp_gup(c, j) : cp_gdn(c, j);
    b = dir ? cp_gup(c, j + 1) : cp_gdn(c, j + 1);
    return a + (b - a) * (v - va) / (vb - va);
  endfunction

  function automatic real pump_current(input logic u, input logic d, input logic [3:0] c,
                                       input real v);
    real i, k, iu, id;
    i = 0.0;
    // one side alone: its gain on a moving output; both: the DC currents
    iu = (d === 1'b1) ? cp_iup(int'(c)) : gain_at(1'b1, int'(c), v);
    id = (u === 1'b1) ? cp_idn(int'(c)) : gain_at(1'b0, int'(c), v);
    if (u === 1'b1) begin
      k = (v <= CP_V_HI_V) ? 1.0 : (VDD_V - v) / (VDD_V - CP_V_HI_V);
      if (k < 0.0) k = 0.0;
      i = i + k * iu;
    end
    if (d === 1'b1) begin
      k = (v >= CP_V_LO_V) ? 1.0 : v / CP_V_LO_V;
      if (k < 0.0) k = 0.0;
      i = i - k * id;
    end
    return i;
  endfunction

  initial i_out = 0.0;

  always @(up or dn or icp or cal_hold or biased or v_out) begin
    if (biased !== 1'b1)        i_out = 0.0;
    else if (cal_hold === 1'b1) i_out = hold_current(v_out);
    else if (cal_hold === 1'b0) i_out = pump_current(up, dn, icp, v_out);
    else                        i_out = 0.0;
  end
endmodule
