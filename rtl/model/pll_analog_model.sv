// pll_analog_model: real-number model of the Slorq analog top
// (analog/pll_analog.spice), wired as that netlist wires its blocks:
//
//   ref -> pfd -> cp -> lf -> vtune -> vco (with the free-running CML /2,
//   /2 from its phase) -> div32 (TSPC /8) -> fb -> pfd;
//   pfd updn + ref -> retime -> lock_smp;
//   bias -> enables of the oscillator and the pump.
//
// Ports are the analog top's (band and icp as buses; the phase outputs
// are not modelled); fosc_hz is added for benches. ph_adv and ph_n, the
// phase-switching stage's request of the spread-spectrum mode, default to
// integer mode (0), so a bench that leaves them unconnected runs the
// integer divider; the stage itself is modelled in vco_model. `ref` is a keyword of
// SystemVerilog, so the port is the escaped name \ref  (connect it as
// .\ref (clk) , or by position). Every corner figure comes from the
// include slorq_params.svh (model/rn_params.py writes it from a corner's
// params.json; rtl/model/params_typical.svh is the typical one), found on
// the include path under that name.
//
// Parameters:
//   CHECK_REF_RANGE  1: the reference must lie in 122 to 128 MHz (the
//                    specification's range); 0 for benches that feed an
//                    out-of-range reference on purpose
//   CHECK_VTUNE      1: vtune must stay in the tuning range (VTUNE_MIN_V to
//                    VTUNE_MAX_V, inside the pump's compliance range) while
//                    the loop is closed
//   VTUNE_GRACE      reference cycles in a row that vtune may spend outside
//                    that range before it is an error (128: 1 us, about the
//                    loop's settling time; 0: any excursion is an error).
//                    A phase acquisition from a large phase error swings
//                    vtune out for a few hundred ns (the pump's proportional
//                    path, Icp R1 times the duty of the error, is up to
//                    about 1.6 V at typical); that is a warning. A loop that
//                    runs away or sits at a rail is an error.
//   VT0              every loop-filter node at time 0 [V] (0: discharged)
//   TICK_S           the loop filter's publishing interval (lf_model)
//
// Assertions (each an $error, counted in n_err; checked at each rising
// edge of the reference unless said):
//   - reference frequency inside 122 to 128 MHz (CHECK_REF_RANGE), measured
//     over the last 16 periods
//   - vtune inside the tuning range while the loop is closed (pump biased
//     and running, cal_hold low, oscillator on), outside it at VTUNE_GRACE
//     reference edges in a row at most (CHECK_VTUNE)
//   - icp nonzero while en_cp is high
//   - cal_hold released (falling) while en_cp is high but the pump has not
//     biased yet (CP_ENABLE_S after en_cp)
//   - band not changed while count_window is high, and count_window not
//     raised sooner than VCO_SETTLE_S after a band change or the
//     oscillator's enable: count_window is a hook (a variable of this
//     module, 0 unless driven) that a bench drives from the logic's
//     counting window, e.g. `always @* u_ana.count_window = u_ctrl...;`
//   - Icarus only (four-state): no x or z on band, icp, the controls or
//     the phase-switching request while en_bias is high
//   - the phase-switching request (ph_adv, ph_n): ph_n at most 4, and,
//     while the divider runs, changed only between fb's falling edge and
//     2.5 ns after it (fb low, PH_REQ_LATE_NS after its fall at most): the
//     interface of the mode, in which the logic registers the request on
//     fb's falling edge and the stage reads it at the 3rd rising edge of
//     ck_div4 after fb's next rising edge (vco_model), so a request that
//     moves while fb is high, or late in its low phase, is an error. (The
//     flow's own bound at the logic's port is 4.0 ns after the fall, for
//     the cell delays; this model checks the logic's change, in a
//     simulation without them, against the tighter 2.5 ns, which any flop
//     on the wrong edge misses.)
// Warnings ($warning, counted in n_warn): each excursion of vtune outside
// the tuning range with the loop closed, with its peak and length, when it
// ends; the band changed while the loop is closed; en_vco or en_cp raised
// before the bias is up (the block then starts when the bias is up).
// Under Verilator an $error stops the run unless it is given
// +verilator+error+limit+N.
`timescale 1ns/1fs
// Lint (Verilator -Wall): a behavioural model, not synthesised; its event
// processes use blocking assignments, initialised variables, inputs read
// both in edge and level processes, and delays computed at run time, on
// purpose.
/* verilator lint_off BLKSEQ */
/* verilator lint_off PROCASSINIT */
/* verilator lint_off SYNCASYNCNET */
`include "slorq_params.svh"

module pll_analog_model #(
  parameter int  CHECK_REF_RANGE = 1,
  parameter int  CHECK_VTUNE = 1,
  parameter int  VTUNE_GRACE = 128,
  parameter real VT0 = 0.0,
  parameter real TICK_S = 200e-12
) (
  input  logic       \ref ,
  output logic       fb,
  output logic       lock_smp,
  input  logic [3:0] band,
  input  logic [3:0] icp,
  input  logic       cal_hold,
  input  logic       en_bias,
  input  logic       en_vco,
  input  logic       en_cp,
  input  logic       rst_div,
  output real        vtune,
  output real        fosc_hz,
  // the phase-switching stage's request (pll_ctrl's ph_adv, ph_n: registered
  // on fb's falling edge); the defaults are integer mode
  input  logic       ph_adv = 1'b0,
  input  logic [2:0] ph_n = 3'd0
);
  import slorq_params::*;

  localparam real REF_MIN_HZ = 122e6;   // the specification's reference range
  localparam real REF_MAX_HZ = 128e6;

  logic bias_ok, cp_biased, ck_div4, up, dn, updn;
  real  i_cp, v_cp, vtune_avg;
  wire  vco_en = en_vco & bias_ok;
  wire  cp_en  = en_cp & bias_ok;

  bias_model u_bias (.en(en_bias), .ok(bias_ok));
  pfd_model  u_pfd  (.\ref (\ref ), .fb(fb), .up(up), .dn(dn), .updn(updn));
  cp_model   u_cp   (.up(up), .dn(dn), .icp(icp), .cal_hold(cal_hold), .en(cp_en),
                     .v_out(v_cp), .i_out(i_cp), .biased(cp_biased));
  lf_model #(.TICK_S(TICK_S), .V0(VT0))
             u_lf   (.i_in(i_cp), .v_in(v_cp), .vtune(vtune), .vtune_avg(vtune_avg));
  vco_model  u_vco  (.en(vco_en), .band(band), .vtune(vtune_avg), .ck_div4(ck_div4), .fosc_hz(fosc_hz),
                     .fb(fb), .ph_adv(ph_adv), .ph_n(ph_n));
  div32_model u_div (.ck_div4(ck_div4), .rst_n(rst_div), .fb(fb));
  retime_model u_ret (.d(updn), .ck(\ref ), .q(lock_smp));

  // ------------------------------------------------------------------
  // assertions
  // ------------------------------------------------------------------
  int   n_err = 0;
  int   n_warn = 0;
  logic count_window = 1'b0;      // hook: the logic's counting window
  wire  loop_closed = cp_biased & (cal_hold === 1'b0) & vco_en;

  localparam int REF_AVG = 16;
  real  t_ref_ns [0:REF_AVG-1];   // the last REF_AVG rising edges of ref
  int   n_ref = 0;
  int   n_vt_out = 0;              // reference edges in a row with vtune outside
  real  vt_peak = 0.0;             // the excursion's farthest vtune
  real  t_band_ns = 0.0;          // last band change or oscillator enable
  real  f_ref;
  bit   ref_bad = 1'b0, vt_bad = 1'b0, icp_bad = 1'b0, x_bad = 1'b0;

  always @(posedge \ref ) begin
    // reference frequency over the last REF_AVG periods (a phase step of
    // the reference is not a frequency error)
    if (n_ref >= REF_AVG) begin
      f_ref = REF_AVG * 1e9 / ($realtime - t_ref_ns[n_ref % REF_AVG]);
      if (CHECK_REF_RANGE != 0 && (f_ref < REF_MIN_HZ * (1.0 - 1e-9) ||
                                   f_ref > REF_MAX_HZ * (1.0 + 1e-9))) begin
        if (!ref_bad) begin
          n_err++;
          $error("pll_analog_model: reference at %.4f MHz, outside 122 to 128 MHz",
                 f_ref * 1e-6);
        end
        ref_bad = 1'b1;
      end else ref_bad = 1'b0;
    end
    t_ref_ns[n_ref % REF_AVG] = $realtime;
    n_ref++;

    if (CHECK_VTUNE != 0 && loop_closed && (vtune < VTUNE_MIN_V || vtune > VTUNE_MAX_V)) begin
      if (n_vt_out == 0 || (vtune - 0.9) * (vtune - 0.9) > (vt_peak - 0.9) * (vt_peak - 0.9))
        vt_peak = vtune;
      n_vt_out++;
      if (n_vt_out > VTUNE_GRACE && !vt_bad) begin
        n_err++;
        vt_bad = 1'b1;
        $error("pll_analog_model: vtune %.4f V outside %.2f to %.2f V for %0d reference cycles with the loop closed (band %0d, fosc %.4f GHz)",
               vtune, VTUNE_MIN_V, VTUNE_MAX_V, n_vt_out, band, fosc_hz * 1e-9);
      end
    end else begin
      if (n_vt_out > 0 && !vt_bad) begin
        n_warn++;
        $warning("pll_analog_model: vtune was outside %.2f to %.2f V for %0d reference cycles with the loop closed (peak %.4f V)",
                 VTUNE_MIN_V, VTUNE_MAX_V, n_vt_out, vt_peak);
      end
      n_vt_out = 0;
      vt_bad = 1'b0;
    end

    if (en_cp === 1'b1 && icp === 4'd0) begin
      if (!icp_bad) begin
        n_err++;
        $error("pll_analog_model: pump enabled with icp code 0");
      end
      icp_bad = 1'b1;
    end else icp_bad = 1'b0;

    // (^ of a vector is x when any bit is x or z; $isunknown of a
    // concatenation is wrong in Icarus 13)
    if (en_bias === 1'b1 && (^{band, icp, cal_hold, en_vco, en_cp, rst_div, ph_adv, ph_n}) === 1'bx) begin
      if (!x_bad) begin
        n_err++;
        $error("pll_analog_model: unknown control input: band %b icp %b cal_hold %b en_vco %b en_cp %b rst_div %b ph_adv %b ph_n %b",
               band, icp, cal_hold, en_vco, en_cp, rst_div, ph_adv, ph_n);
      end
      x_bad = 1'b1;
    end else x_bad = 1'b0;
  end

  always @(negedge cal_hold)
    if (en_cp === 1'b1 && cp_biased !== 1'b1) begin
      n_err++;
      $error("pll_analog_model: cal_hold released before the pump biased (%.0f ns after en_cp are needed)",
             CP_ENABLE_S * 1e9);
    end

  always @(band) begin
    if (count_window === 1'b1) begin
      n_err++;
      $error("pll_analog_model: band changed to %0d during a count window", band);
    end
    if (loop_closed) begin
      n_warn++;
      $warning("pll_analog_model: band changed to %0d with the loop closed", band);
    end
    t_band_ns = $realtime;
  end

  always @(posedge vco_en) t_band_ns = $realtime;

  // the phase-switching stage's request: at most 4 steps a feedback period,
  // and changed only between fb's falling edge and PH_REQ_LATE_NS after it
  // (the logic registers it on that edge; the stage reads it at the 3rd
  // rising edge of ck_div4 after fb's next rising edge)
  localparam real PH_REQ_LATE_NS = 2.5;
  real  t_fb_fall_ns = -1.0;
  always @(negedge fb) t_fb_fall_ns = $realtime;
  always @(ph_adv or ph_n) begin
    #0.001;   // a reset that changes the request with rst_div in the same step
    if ((^ph_n) !== 1'bx && ph_n > 3'd4) begin
      n_err++;
      $error("pll_analog_model: ph_n %0d, more than the 4 steps of a feedback period", ph_n);
    end
    if (rst_div === 1'b1 && vco_en && t_fb_fall_ns >= 0.0 &&
        (fb !== 1'b0 || $realtime - t_fb_fall_ns > PH_REQ_LATE_NS + 0.001)) begin
      n_err++;
      $error("pll_analog_model: ph_adv/ph_n changed with fb %b, %.3f ns after its falling edge (only while fb is low, at most %.1f ns after the fall)",
             fb, $realtime - t_fb_fall_ns, PH_REQ_LATE_NS);
    end
  end

  always @(posedge count_window)
    if (($realtime - t_band_ns) * 1e-9 < VCO_SETTLE_S) begin
      n_err++;
      $error("pll_analog_model: count window opened %.1f ns after a band change or the oscillator's enable; the oscillator settles in %.1f ns",
             $realtime - t_band_ns, VCO_SETTLE_S * 1e9);
    end

  always @(posedge en_vco)
    if (bias_ok !== 1'b1) begin
      n_warn++;
      $warning("pll_analog_model: en_vco raised before the bias is up");
    end
  always @(posedge en_cp)
    if (bias_ok !== 1'b1) begin
      n_warn++;
      $warning("pll_analog_model: en_cp raised before the bias is up");
    end

  // preset every loop-filter node to v (benches)
  task automatic preset_vtune(input real v);
    u_lf.preset(v);
  endtask
endmodule
/* verilator lint_on BLKSEQ */
/* verilator lint_on PROCASSINIT */
/* verilator lint_on SYNCASYNCNET */
