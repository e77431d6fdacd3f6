// vco_model: real-number model of the Slorq LC oscillator (analog/vco.spice
// with analog/coil.spice) and its coarse and fine tuning.
//
// Frequency: the settled frequency f_set(band, vtune) is the oscillator
// bench's tuning table (osc_f of the corner include: band code 0..15, 0 the
// highest, at the sweep's tuning voltages osc_vt), linear between points,
// so each band has one KVCO a segment; beyond the ends the end segment is
// extended. After en rises or the band changes, the frequency settles to
// f_set with one time constant:
//   f(t) = f_set(band, vtune(t)) + df * exp(-(t - t0) / tau)
// with, at en's rise, df = VCO_START_OFFSET_REL * f_set (the oscillator
// starts off its settled frequency while its varactor-gate bias settles),
// and at a band change, df = the frequency just before the change minus the
// new band's f_set (the frequency moves from the old band to the new one).
// tau makes the step settle in the measured time by the measurement's own
// definition: VCO_SETTLE_S is the time until the frequency stays within
// VCO_SETTLE_TOL of its final value, so
//   tau = VCO_SETTLE_S / ln(|df| / (VCO_SETTLE_TOL f_set));
// a step already inside that tolerance (or VCO_SETTLE_S = 0) is taken at
// once. This is a bound for the sequencer's waits more than a picture of
// the circuit, where a band switch moves the tank's capacitance at once
// and only the varactor-gate bias drifts after it.
//
// Tuning path: when the corner gives one (VCO_PZ_FZ_HZ > 0), the varactors'
// oxide voltage follows vtune through the pole-zero pair of the varactor
// gates' bias network, H(s) = (1 + s/wz) / (1 + s/wp) = r + (1 - r) wp / (s + wp)
// with r = wp / wz: a share r of a vtune step at once, the rest with the
// time constant 1/wp. The model tunes with
//   v_eff = r vtune + (1 - r) w,     dw/dt = wp (vtune - w),
// w solved exactly at each event for the vtune held since the last one.
// Without the pair, v_eff = vtune.
//
// Phase: an event-driven integral. phase (in cycles, counted within the
// present half period of ck_div4, 2 cycles) is integrated piecewise
// between events, with f held over each interval at its value at the
// interval's expected midpoint t_m (vtune is constant over the interval;
// the settling and the tuning path's lag, slow against it, are taken at
// t_m, which leaves an error of second order in the interval):
//   phase(t) = phase(t_e) + f(t_m) (t - t_e)
// Events are every change of vtune, band or en, and the crossings
// themselves: the next crossing is scheduled at
// t_e + (2 - phase(t_e)) / f(t_m) and rescheduled at each event, so the
// output's edges lie at the exact time the phase crosses (to the 1 fs
// time precision, which does not accumulate). The tuning input is the loop
// filter model's vtune_avg, the mean of vtune over each of its ticks, so
// the phase integral is exact over each whole tick.
// Output: ck_div4, the oscillator divided by 4, which is what the two CML
// divide-by-2 stages of the feedback chain (the quadrature divider's I
// output, then the second div2_cml) give: they have no reset and run
// free, so their output is a function of the oscillator's phase alone
// (rising every 4 cycles, falling 2 cycles later; its starting phase is
// arbitrary, as in the circuit). The 4.0 GHz tank itself and the 2.0 GHz
// phases are not toggled (no block of the model needs them).
// en low: no oscillation, ck_div4 low, fosc_hz = 0.
//
// The phase-switching stage (analog/phsel: between the quadrature
// divider's 2.0 GHz phases I, Q, IB, QB and the second div2_cml) is modelled
// here, since it acts on the phase from which ck_div4 is taken. It selects
// one phase, sel (0 I, 1 Q, 2 IB, 3 QB; I at time 0). A RETARD step moves sel
// from j to j+1 (mod 4) and puts ck_div4's next edges later by
// step_j = 2 PHSEL_STEP_S[j] / (PHSEL_STEP_S[0] + ... + PHSEL_STEP_S[3])
// oscillator cycles; an ADVANCE step moves sel from j to j-1 and puts them
// earlier by step_(j-1). The step is taken as that share of the 2.0 GHz
// period (half an oscillator cycle each when the four are equal), not as a
// time: the four phases are a quarter period apart at every frequency of
// the range, and the four steps of a whole turn then add to exactly one
// 2.0 GHz period, so a turn moves no frequency. PHSEL_STEP_S[j] is the
// phsel bench's change of the output's edge time for a retard step from
// phase j (nominally 125 ps at 4.0 GHz, the default of the include when no
// phsel figures are given). A step is a jump of the phase integral:
// ph -= step (retard) or ph += step (advance), just after a rising edge of
// ck_div4, so the next (falling) edge of ck_div4 comes step cycles later
// (earlier), as when the second divider's clock moves to the next phase.
// When: the request ph_adv (1 advance, 0 retard) and ph_n (steps, 0..4),
// which the logic registers on fb's falling edge (it holds from there to
// the next falling edge: pll_analog_model asserts it), are read at the
// PHSEL_FIRST_SLOT-th (3rd) rising edge of ck_div4 after fb's rising edge
// that follows (the request made at the fall of period n serves period
// n+1), and ph_n steps are made, one at each rising edge of ck_div4 from
// that one on (slots 3, 4, 5, 6 of the feedback period's 8), as the interface
// of the mode gives them and analog/phsel.spice's header states (its flops
// on fck find the 3rd rising edge after fb's, read the request there and
// step on that edge and the next three as ph_n asks). With ph_n = 0
// (integer mode) nothing here moves and the model is the integer one.
// ph_acc counts the steps made (+1 a retard, -1 an advance) for benches.
// Not modelled: the stage's own delay (a fixed delay of the feedback, as
// the divider chain's), the stage's reset (rstb, the top's rst_div, which
// holds it at I: the model's selection starts at I and is not reset, so a
// restart of the divider after steps is not modelled), and any error of a
// step's timing inside its slot.
`timescale 1ns/1fs
// Lint (Verilator -Wall): a behavioural model, not synthesised; its event
// processes use blocking assignments, initialised variables, inputs read
// both in edge and level processes, and delays computed at run time, on
// purpose.
/* verilator lint_off ZERODLY */
/* verilator lint_off BLKSEQ */
/* verilator lint_off PROCASSINIT */
`include "slorq_params.svh"

module vco_model (
  input  logic       en,        // en_vco and the bias up
  input  logic [3:0] band,
  input  real        vtune,
  output logic       ck_div4,   // oscillator / 4 (the CML dividers' output)
  output real        fosc_hz,   // present frequency [Hz]
  // the phase-switching stage's request (pll_ctrl's ph_adv, ph_n) and the
  // feedback divider's output, from which its slots are counted; the
  // defaults are integer mode
  input  logic       fb = 1'b0,
  input  logic       ph_adv = 1'b0,
  input  logic [2:0] ph_n = 3'd0
);
  import slorq_params::*;

  localparam real F_FLOOR_HZ = 1e8;       // far below any band: guards a division
  localparam real PH_EDGE = 2.0;          // cycles between edges of ck_div4

  real  ph;              // phase since the last edge of ck_div4 [cycles]
  real  t_e_ns;          // time of the last event [ns]
  real  f_hz;            // frequency since t_e [Hz]
  real  df_hz, t0_ns;    // settling offset and its start
  real  tau_s;
  logic [3:0] band_now;
  real  w, v_held;       // the tuning path's lagging part, and vtune since t_e
  real  r_pz, wp_pz;

  // the phase-switching stage
  localparam int PHSEL_FIRST_SLOT = 3;    // first step at this rising edge of ck_div4 after fb's
  localparam int SLOT_SAT = 1000;         // the slot count saturates here (fb stopped)
  real  step_cyc [0:3];  // retard step from phase j, in oscillator cycles
  int   sel = 0;         // the selected phase: 0 I, 1 Q, 2 IB, 3 QB
  int   slot = SLOT_SAT; // rising edges of ck_div4 since fb's last rising edge
  int   req_n = 0;       // the request read at the first slot
  logic req_adv = 1'b0;
  int   ph_acc = 0;      // steps made: +1 a retard, -1 an advance (benches read it)
  always @(posedge fb) slot = 0;

  // settled frequency of band b at tuning voltage v, linear in the table
  function automatic real f_set(input logic [3:0] b, input real v);
    int i;
    real v0, v1, f0, f1;
    i = 0;
    while (i < OSC_NV - 2 && v >= osc_vt(i + 1)) i++;
    v0 = osc_vt(i);   v1 = osc_vt(i + 1);
    f0 = osc_f(int'(b), i); f1 = osc_f(int'(b), i + 1);
    return f0 + (f1 - f0) * (v - v0) / (v1 - v0);
  endfunction

  // KVCO [Hz/V] of band b at tuning voltage v (the segment's slope)
  function automatic real kvco(input logic [3:0] b, input real v);
    int i;
    i = 0;
    while (i < OSC_NV - 2 && v >= osc_vt(i + 1)) i++;
    return (osc_f(int'(b), i + 1) - osc_f(int'(b), i)) / (osc_vt(i + 1) - osc_vt(i));
  endfunction

  // the settling time constant for a step df from a final frequency f; 0:
  // the step is taken at once
  function automatic real tau_for(input real df, input real f);
    real r;
    r = df / (VCO_SETTLE_TOL * f);
    if (r < 0.0) r = -r;
    if (VCO_SETTLE_S <= 0.0 || r <= 1.0) return 0.0;
    return VCO_SETTLE_S / $ln(r);
  endfunction

  // f at time t_ns; f_set is recomputed only when vtune or the band moved,
  // and the settling term is dropped once it is below 1 mHz
  real  fs_hz, v_c;
  logic [3:0] b_c;
  bit   fs_ok = 1'b0;
  // the tuning voltage the oscillator sees at t_ns (after the event at t_e)
  function automatic real v_eff(input real t_ns);
    if (wp_pz <= 0.0) return vtune;
    return vtune + (1.0 - r_pz) * (w - vtune) * $exp(-wp_pz * (t_ns - t_e_ns) * 1e-9);
  endfunction

  function automatic real f_now(input real t_ns);
    real f, s, v;
    v = v_eff(t_ns);
    if (!fs_ok || v != v_c || band_now !== b_c) begin
      fs_hz = f_set(band_now, v);
      v_c = v;
      b_c = band_now;
      fs_ok = 1'b1;
    end
    f = fs_hz;
    if (df_hz != 0.0) begin
      s = df_hz * $exp(-(t_ns - t0_ns) * 1e-9 / tau_s);
      if (s < 1e-3 && s > -1e-3) df_hz = 0.0;
      f = f + s;
    end
    if (f < F_FLOOR_HZ) f = F_FLOOR_HZ;
    return f;
  endfunction

  initial begin : phsel_steps
    real s;
    s = 0.0;
    for (int j = 0; j < 4; j++) s = s + phsel_step_s(j);
    for (int j = 0; j < 4; j++) step_cyc[j] = 2.0 * phsel_step_s(j) / s;
  end

  initial begin
    tau_s = 0.0;
    wp_pz = (VCO_PZ_FZ_HZ > 0.0) ? 2.0 * 3.141592653589793 * VCO_PZ_FP_HZ : 0.0;
    r_pz = (VCO_PZ_FZ_HZ > 0.0) ? VCO_PZ_FP_HZ / VCO_PZ_FZ_HZ : 1.0;
    w = 0.0;
    v_held = 0.0;
    ck_div4 = 1'b0;
    fosc_hz = 0.0;
    ph = 0.0;
    df_hz = 0.0;
    t0_ns = 0.0;
    band_now = 4'd0;
    forever begin
      if (en !== 1'b1) begin
        ck_div4 = 1'b0;
        fosc_hz = 0.0;
        ph = 0.0;
        wait (en === 1'b1);
        band_now = band;
        t0_ns = $realtime;
        w = vtune;
        v_held = vtune;
        df_hz = VCO_START_OFFSET_REL * f_set(band_now, vtune);
        tau_s = tau_for(df_hz, f_set(band_now, vtune));
        if (tau_s == 0.0) df_hz = 0.0;
        t_e_ns = $realtime;
      end
      // f over the coming interval: its value at the interval's expected
      // midpoint (the settling and the tuning path's lag move within it)
      f_hz = f_now($realtime);
      f_hz = f_now($realtime + 0.5 * (PH_EDGE - ph) / f_hz * 1e9);
      fosc_hz = f_hz;
      fork
        #((PH_EDGE - ph) / f_hz * 1e9);
        @(vtune or band or en);
      join_any
      disable fork;
      ph = ph + f_hz * ($realtime - t_e_ns) * 1e-9;
      if (wp_pz > 0.0) begin
        w = v_held + (w - v_held) * $exp(-wp_pz * ($realtime - t_e_ns) * 1e-9);
        v_held = vtune;
      end
      t_e_ns = $realtime;
      if (ph >= PH_EDGE - 1e-5) begin     // the crossing (1e-5 cycle = 2.5 fs)
        ph = ph - PH_EDGE;
        ck_div4 = ~ck_div4;
        if (ck_div4 === 1'b1) begin
          // a rising edge of ck_div4: the phase-switching stage's slot
          if (slot < SLOT_SAT) slot++;
          if (slot == PHSEL_FIRST_SLOT) begin
            req_adv = ph_adv;
            req_n = (^ph_n === 1'bx) ? 0 : int'(ph_n);
          end
          if (slot >= PHSEL_FIRST_SLOT && slot < PHSEL_FIRST_SLOT + req_n) begin
            if (req_adv === 1'b1) begin
              sel = (sel + 3) % 4;
              ph = ph + step_cyc[sel];
              ph_acc--;
            end else begin
              ph = ph - step_cyc[sel];
              sel = (sel + 1) % 4;
              ph_acc++;
            end
          end
        end
      end
      if (band !== band_now && en === 1'b1) begin
        df_hz = f_now($realtime) - f_set(band, v_eff($realtime));
        tau_s = tau_for(df_hz, f_set(band, v_eff($realtime)));
        if (tau_s == 0.0) df_hz = 0.0;
        band_now = band;
        t0_ns = $realtime;
      end
    end
  end
endmodule
/* verilator lint_on ZERODLY */
/* verilator lint_on BLKSEQ */
/* verilator lint_on PROCASSINIT */
