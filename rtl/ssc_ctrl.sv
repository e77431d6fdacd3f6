// ssc_ctrl: the spread-spectrum and fixed-fraction modes of the Slorq logic:
// their configuration in the logic's clock (clk, the reference / 2), the
// crossing into the feedback's clock (fb), the triangular profile
// (ssc_profile) and the MASH 1-1-1 modulator (ssc_dsm) in fb's domain, and
// the modulator's outputs ph_adv, ph_n to the phase-switching stage.
//
// Modes (register fields, apb_regs): ssc_en 1: the spread, depth code
// ssc_depth (0.049 % a code, 11..15 act as 10) and period ssc_period
// reference cycles (below 2 acts as 2); else frac_en 1: the fixed fraction
// frac_word / 2^24; else integer mode: the modulator is off and ph_n = 0
// always (the integer /32 of before, unchanged).
//
// clk domain: a small state machine.
//   C_OFF   modulator off. When ssc_en or frac_en is set: the fields are
//           latched into the quasi-static registers qs_* (the depth and
//           period clamped), -> C_DIV.
//   C_DIV   31 cycles of a restoring division: qs_inc = floor(alpha_peak *
//           2^32 / H), H = floor(P/2), alpha_peak = depth * 526133 / 2^24
//           (64 x 0.049 % = 0.03136 a code, 526133.49 x 2^-24 rounded down:
//           0.3135997 at code 10, a bottom of 4899.995 ppm, N = 31.8432;
//           the depth is never above 0.049 % a code); the remainder r is
//           kept. Why 0.049 % and not 0.05 %: the loop (type 2) overshoots
//           each turn of the triangle by 25 to 40 ppm beyond the divider's
//           own bottom (the ssc bench at every corner with a bottom of
//           exactly 0.32: 5003.8 to 5010.7 ppm against the 5000 ppm bound,
//           docs/failures/ssc-depth-overshoot.md); code 10, the 0.5 %
//           setting, programs 4900 ppm and leaves 100 ppm for it. Ten codes
//           of 0.049 % are steps within the specification's 0.05 %.
//   C_CTR   top = inc * H = alpha_peak * 2^32 - r, from the remainder
//           (registered). -> C_MID.
//   C_MID   qs_word = the midpoint inc * floor(H/2): top halved (H even) or
//           top less inc, halved (H odd); for the fixed fraction qs_word
//           keeps its word (frac_word * 2^8: alpha * 2^32, the profile's
//           scale; the profile holds it, as it holds a midpoint). -> C_SET.
//   C_SET   one cycle. -> C_ON.
//           Each step's arithmetic is one parallel-prefix adder (ssc_add)
//           between registers, and alpha_peak a table of the 11 codes.
//   C_ON    dsm_on rises one cycle later (a register): every qs_* register
//           has been constant for two clk cycles (31 ns at 128 MHz, more
//           than 3 fb periods) before it does.
//           A field that differs from its latched copy (ssc_en, and for the
//           spread depth or period, for the fixed fraction frac_word), or
//           both enables low, -> C_DROP at once, dsm_on falls at that edge.
//   C_DROP  T_DROP = 4 cycles (62 ns at 128 MHz, against the 3 fb periods,
//           under 30 ns, that fb's domain takes to see dsm_on low and stop)
//           with every qs_* register held, -> C_OFF (and from there at once
//           again into C_DIV when a mode is still asked for: the new fields
//           are taken).
// run_req = dsm_on, the spread, and the sequencer in its locked state
// (registered): the profile runs. The sequencer leaves LOCKED on a loss of
// lock (to a new search), and enable low takes it to OFF: either stops the
// profile, which returns to its midpoint (the centre fraction).
// Band search and acquisition with the spread on therefore run the
// modulator at the centre fraction (alpha_peak / 2): the band is the one
// for the spread's centre, and the profile starts from that midpoint on
// lock (no step). Turning the spread on while locked in integer mode steps
// the fraction from 0 to the centre (d/2: 0.245 % at the 0.5 % setting)
// and starts the profile; turning it off steps it back to 0 from wherever
// the profile is (at most d).
//
// Crossings from clk into fb (named here and in flow/constraint.sdc):
//   1. dsm_on -> u_sync_on (sync2, two flops on fb): the modulator's
//      enable, a level.
//   2. run_req -> u_sync_run (sync2 on fb): the profile's run, a level.
//   3. the latched configuration qs_period, qs_inc, qs_word (79 bits) ->
//      u_sync_cfg (sync2 on fb, 79 bits): quasi-static. They
//      change only in C_OFF, C_DIV and C_CTR, while dsm_on is low and has
//      been low for T_DROP cycles, and are constant from two clk cycles
//      before dsm_on rises until T_DROP cycles after it falls. A bus
//      through a two-flop synchroniser is safe only for such a bus: each
//      bit's first stage may resolve a change a fb period late, but every
//      change ends more than 3 fb periods before u_sync_on's output rises
//      (its first stage samples dsm_on after the bus has been constant for
//      two clk cycles), so u_sync_cfg's output is the latched value,
//      constant, whenever fb's domain uses it (while u_sync_on's output is
//      high, from two fb edges after dsm_on rises to three after it falls;
//      the profile reloads its midpoint from it every fb period until
//      then; the modulator starts a fb period after that output rises, so
//      after the fb domain's reset, when both synchronisers' outputs arrive
//      on one edge, the profile has taken its midpoint first). The flow
//      bounds the paths into u_sync_cfg's first stage by a fb period
//      (set_max_delay, no hold check).
//   4. rst_div (the sequencer's register, active low) with rst_n ->
//      u_fb_rst (reset_sync on fb): fb stops while the divider is held, so
//      the modulator's domain is reset then (asserted at once, released on
//      fb's second edge after rst_div rises): the modulator starts from
//      cleared accumulators, the profile from its midpoint, each time the
//      divider starts.
// Nothing crosses from fb back into clk: status's dsm_on and ssc_run are
// the clk domain's own registers (the request, not the fb domain's view).
//
// Timing in fb's domain: fb is the oscillator / 32 (125 MHz at 4.0 GHz); a
// period with y = +4 is 30 oscillator cycles (7.5 ns at 4.0 GHz, 7.3 ns at
// 4.096 GHz); the flow times it at 7.0 ns. Each path in fb's domain is one
// parallel-prefix adder (ssc_add) of 24 bits (the modulator) or 32 bits
// (the profile) between registers: fb's register paths met with 0.81 ns to
// spare at the slow Liberty (ss, 1.60 V, 100 C) on the routed block of a
// diagnostic flow run (docs/failures/ssc-flow-antenna-diode-fb.md); the
// outputs ph_adv, ph_n, then registered on fb's rising edge, reached the
// port 2.52 ns after it there (docs/failures/ssc-ph-output-timing.md).
//
// The outputs ph_adv, ph_n (the interface to the phase-switching stage):
// ssc_dsm registers them on fb's rising edge; here they are registered once
// more on fb's FALLING edge (ph_adv, ph_n of this module: four flops,
// cleared with fb's domain by u_fb_rst), half a period after the modulator
// formed them, and leave the logic from those flops alone. They change only
// after fb's falling edge; the flow bounds them at 4.0 ns after it
// (flow/constraint.sdc). OpenSTA on the placed block after clock-tree
// synthesis (4_cts.odb of a flow run of this logic, no wire parasitics):
// 2.15 ns after the fall at ss, 1.60 V, 100 C (tree 0.94, clock-to-q 0.79,
// output buffer 0.42 ns; setup slack 1.65 ns), 0.66 to 0.78 ns at ff,
// 1.95 V, -40 C (hold slack 0.61 ns); the routed diagnostic run of the
// earlier rising-edge outputs, the same tree, had 2.52 ns at slow (tree
// 1.48, clock-to-q 0.81, buffer 0.24 ns), the figure used below. They hold
// until the next falling edge. The stage reads them at the 3rd rising edge
// of its 1 GHz clock after fb's NEXT rising edge (2.5 ns or more after it,
// analog/phsel.spice; the third edge of a 1 GHz clock, at most about
// 3.3 ns) and steps in the period that begins at that rising edge; it takes
// the live inputs only at that edge and makes its later steps from its own
// registers, so a new request arriving in slots 4 to 8 of the period before
// does not disturb the steps of the one before it. The arithmetic, with fb's period at its
// shortest (y = +4 at 4.096 GHz: 30 oscillator cycles, 7.32 ns) and its
// fall at 15.5 to 16.5 cycles after its rise (only the step of slot 3
// comes before the fall: 3.78 to 4.03 ns at 4.096 GHz):
//   setup: from a fall to the next rise at least 30 - 15.5 = 14.5 cycles
//     (3.54 ns), so the stage reads at least 3.54 + 2.5 = 6.04 ns after
//     the fall: 3.5 ns after the change at slow (2.52 ns), 2.0 ns after
//     the flow's bound (4.0 ns);
//   hold: the next change comes at least 15.5 cycles (3.78 ns) after that
//     next rise, plus the path: 0.48 ns after the stage's latest read (3.3
//     ns) with no path at all, 1.1 ns with the fast corner's shortest path
//     (0.66 ns) against that latest read, 3.0 ns at slow (2.52 ns).
// The half-period path from ssc_dsm's flops (rising edge) to these (falling
// edge) is a wire: one clock-to-q in the 3.5 ns that the flow gives it
// (the same placed block at slow: setup slack 2.19 ns, hold 3.88 ns).
// Latency: the fraction at fb edge n -> y in ssc_dsm's output flops at
// edge n+3 -> these flops at the fall after it -> read by the stage after
// edge n+4 -> the feedback edge n+5 moved (tb/ssc.py: DSM_LATENCY = 5).
module ssc_ctrl #(
  parameter int T_DROP = 4
) (
  input  logic        clk,          // the logic's clock
  input  logic        rst_n,        // clk domain's reset (synchronous release)
  input  logic        rst_n_async,  // pll_ctrl's rst_n, for fb's reset_sync
  input  logic        rst_div,      // the sequencer's divider reset (active low), a register on clk
  input  logic        fb,
  // configuration (apb_regs)
  input  logic        ssc_en,
  input  logic [3:0]  ssc_depth,
  input  logic [15:0] ssc_period,
  input  logic        frac_en,
  input  logic [23:0] frac_word,
  input  logic        seq_locked,   // the sequencer's locked state
  // to the phase-switching stage, registered on fb's falling edge
  output logic        ph_adv,
  output logic [2:0]  ph_n,
  // status (clk domain)
  output logic        st_dsm_on,
  output logic        st_ssc_run
);
  localparam logic [22:0] DEPTH_UNIT = 23'd526133;   // 64 x 0.049 % = 0.03136, x 2^24 rounded down
  localparam logic [3:0]  DEPTH_MAX  = 4'd10;

  // ---------------- clk domain ----------------
  typedef enum logic [2:0] {C_OFF = 3'd0, C_DIV = 3'd1, C_CTR = 3'd2, C_MID = 3'd3, C_SET = 3'd4,
                            C_ON = 3'd5, C_DROP = 3'd6} cst_t;
  cst_t cst;

  logic [3:0]  depth_c;
  logic [15:0] period_c;
  assign depth_c  = (ssc_depth > DEPTH_MAX) ? DEPTH_MAX : ssc_depth;
  assign period_c = (ssc_period < 16'd2) ? 16'd2 : ssc_period;

  // the quasi-static registers (crossing 3); qs_depth stays in clk
  logic        qs_ssc;
  logic [3:0]  qs_depth;
  logic [15:0] qs_period;
  logic [30:0] qs_inc;
  logic [31:0] qs_word;    // alpha * 2^32: the spread's midpoint, or the fixed fraction

  logic        want;      // a mode is asked for
  logic        changed;   // a field differs from its latched copy
  assign want    = ssc_en | frac_en;
  assign changed = (ssc_en != qs_ssc) ||
                   (qs_ssc ? (depth_c != qs_depth || period_c != qs_period) : (frac_word != qs_word[31:8]));

  // alpha_peak * 2^24 of a depth code: code * DEPTH_UNIT (0..10)
  function automatic logic [22:0] peak_of(input logic [3:0] code);
    case (code)
      4'd0:    return 23'd0;
      4'd1:    return 23'(1 * DEPTH_UNIT);
      4'd2:    return 23'(2 * DEPTH_UNIT);
      4'd3:    return 23'(3 * DEPTH_UNIT);
      4'd4:    return 23'(4 * DEPTH_UNIT);
      4'd5:    return 23'(5 * DEPTH_UNIT);
      4'd6:    return 23'(6 * DEPTH_UNIT);
      4'd7:    return 23'(7 * DEPTH_UNIT);
      4'd8:    return 23'(8 * DEPTH_UNIT);
      4'd9:    return 23'(9 * DEPTH_UNIT);
      default: return 23'(10 * DEPTH_UNIT);
    endcase
  endfunction

  // the division: numerator alpha_peak * 2^32 (31 bits), divisor H (15 bits)
  logic [30:0] num;
  logic [30:0] num_sh;    // the numerator's bits, shifted out; then inc * H
  logic [14:0] half;
  logic [14:0] rem;
  logic [15:0] trial;
  logic [15:0] diff;      // trial - H
  logic        ge;        // trial >= H: the carry out of trial + ~H + 1
  logic [4:0]  cnt;
  logic [30:0] top;       // num - rem = inc * H
  logic [30:0] mid2;      // 2 * centre: top - inc (H odd) or top
  logic        unused_c1, unused_c2;
  assign num   = {peak_of(qs_depth), 8'd0};
  assign half  = qs_period[15:1];
  assign trial = {rem, num_sh[30]};
  ssc_add #(.W(16)) u_sub_div (.a(trial), .b(~{1'b0, half}), .cin(1'b1), .s(diff), .cout(ge));
  ssc_add #(.W(31)) u_sub_top (.a(num), .b(~{16'd0, rem}), .cin(1'b1), .s(top), .cout(unused_c1));
  logic [30:0] top_less_inc;
  ssc_add #(.W(31)) u_sub_mid (.a(num_sh), .b(~qs_inc), .cin(1'b1), .s(top_less_inc), .cout(unused_c2));
  assign mid2  = qs_period[1] ? top_less_inc : num_sh;
  logic unused_mid2_lsb;   // 0: mid2 is inc times an even number
  assign unused_mid2_lsb = mid2[0];
  logic unused_diff_msb;   // 0 when trial >= H: the remainder is below H
  assign unused_diff_msb = diff[15];

  logic dsm_on;
  logic run_req;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      cst       <= C_OFF;
      qs_ssc    <= 1'b0;
      qs_depth  <= '0;
      qs_period <= 16'd2;
      qs_inc    <= '0;
      qs_word   <= '0;
      num_sh    <= '0;
      rem       <= '0;
      cnt       <= '0;
      dsm_on    <= 1'b0;
      run_req   <= 1'b0;
    end else begin
      dsm_on  <= (cst == C_ON) && want && !changed;
      run_req <= (cst == C_ON) && want && !changed && dsm_on && qs_ssc && seq_locked;
      case (cst)
        C_OFF: if (want) begin
          qs_ssc    <= ssc_en;
          qs_depth  <= depth_c;
          qs_period <= period_c;
          qs_word   <= {frac_word, 8'd0};
          qs_inc    <= '0;
          rem       <= '0;
          num_sh    <= {peak_of(depth_c), 8'd0};
          cnt       <= '0;
          cst       <= C_DIV;
        end
        C_DIV: begin
          rem    <= ge ? diff[14:0] : trial[14:0];
          qs_inc <= {qs_inc[29:0], ge};
          num_sh <= {num_sh[29:0], 1'b0};
          cnt    <= cnt + 5'd1;
          if (cnt == 5'd30) cst <= C_CTR;
        end
        C_CTR: begin
          num_sh <= top;      // inc * H
          cst    <= C_MID;
        end
        C_MID: begin
          if (qs_ssc) qs_word <= {2'b00, mid2[30:1]};
          cst <= C_SET;
        end
        C_SET: cst <= C_ON;
        C_ON: if (!want || changed) begin
          cst <= C_DROP;
          cnt <= '0;
        end
        C_DROP: begin
          cnt <= cnt + 5'd1;
          if (cnt == 5'(T_DROP - 1)) cst <= C_OFF;
        end
        default: cst <= C_OFF;
      endcase
    end

  assign st_dsm_on  = dsm_on;
  assign st_ssc_run = run_req;

  // ---------------- fb domain ----------------
  // crossing 4: the divider's reset with the asynchronous reset
  logic fb_rst_in, fb_rst_n;
  assign fb_rst_in = rst_n_async & rst_div;
  reset_sync u_fb_rst (.clk(fb), .rst_n(fb_rst_in), .rst_n_sync(fb_rst_n));

  // crossings 1 and 2
  logic on_fb, run_fb;
  sync2 #(.W(1), .RST_VAL(1'b0)) u_sync_on  (.clk(fb), .rst_n(fb_rst_n), .d(dsm_on),  .q(on_fb));
  sync2 #(.W(1), .RST_VAL(1'b0)) u_sync_run (.clk(fb), .rst_n(fb_rst_n), .d(run_req), .q(run_fb));

  // crossing 3: the latched configuration, quasi-static
  logic [15:0] cfg_period;
  logic [30:0] cfg_inc;
  logic [31:0] cfg_word;
  sync2 #(.W(79), .RST_VAL(79'd0)) u_sync_cfg (
    .clk(fb), .rst_n(fb_rst_n), .d({qs_period, qs_inc, qs_word}),
    .q({cfg_period, cfg_inc, cfg_word})
  );

  // the modulator's fraction: the profile's register in both modes (in the
  // fixed-fraction mode run_req is low and the profile holds cfg_word)
  logic [23:0] frac_fb;
  ssc_profile u_prof (
    .clk(fb), .rst_n(fb_rst_n), .en(on_fb), .run(run_fb),
    .inc(cfg_inc), .centre(cfg_word), .period(cfg_period), .frac(frac_fb)
  );

  // the modulator starts one fb period after u_sync_on's output rises: after
  // the fb domain's reset both synchronisers' outputs arrive on one edge,
  // and the profile takes its midpoint from u_sync_cfg at the next one
  logic dsm_en;
  always_ff @(posedge fb or negedge fb_rst_n)
    if (!fb_rst_n) dsm_en <= 1'b0;
    else           dsm_en <= on_fb;

  logic       dsm_adv;
  logic [2:0] dsm_n;
  ssc_dsm u_dsm (
    .clk(fb), .rst_n(fb_rst_n), .en(dsm_en), .frac(frac_fb), .ph_adv(dsm_adv), .ph_n(dsm_n)
  );

  // the outputs: the modulator's request once more on fb's falling edge (a
  // half-period path of fb's own domain; see the header), cleared with the
  // domain (fb_rst_n asserts at once while the divider is held, so the
  // stage never reads a request of before the hold, and is released just
  // after a rising edge of fb, half a period before these flops' next edge)
  always_ff @(negedge fb or negedge fb_rst_n)
    if (!fb_rst_n) begin
      ph_adv <= 1'b0;
      ph_n   <= '0;
    end else begin
      ph_adv <= dsm_adv;
      ph_n   <= dsm_n;
    end
endmodule
