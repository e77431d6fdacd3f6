// ssc_profile: the spread-spectrum mode's triangular profile, clocked by
// fb (one step a feedback period; in lock the feedback's mean frequency is
// the reference's, so a period of P feedback periods is P reference
// cycles).
//
// It gives the modulator's fraction alpha (frac = alpha * 2^24): 0 at the
// nominal frequency (N = 32), alpha_peak = 64 d at the bottom of the
// down-spread (N = 32 - alpha_peak / 2 = 32 (1 - d)), d the depth.
// The depth: 0.049 % a code (ssc_ctrl: alpha_peak = code * 526133 / 2^24,
// 64 x 0.049 % = 0.03136 a code rounded down), so the 0.5 % setting (code
// 10, the register's reset) puts the bottom at alpha_peak = 0.3135997,
// d = 4899.995 ppm (N = 31.8432), not at the 0.5 % bound itself: the loop
// overshoots each turn of the triangle by 25 to 40 ppm
// (docs/failures/ssc-depth-overshoot.md), and the 100 ppm below the bound
// hold that overshoot. Codes 11 to 15 act as 10.
//
// Topology: a position counter q over 1..P (the step about to be taken,
// counted from 1), a phase register (rise, fall, dwell) and an accumulator
// acc of 32 bits (alpha * 2^32) that adds inc in the rise, subtracts it in
// the fall and holds in the dwell, H = floor(P/2):
//   rise  q = 1..H        (acc goes from 0 to inc * H)
//   fall  q = H+1..2H     (back to 0)
//   dwell q = 2H+1 = P    (an odd period only: one more period at 0, the
//                          top frequency)
// so alpha(pos) = inc * tri(pos), tri = pos (0..H), 2H - pos (H..2H), and
// the repetition is exactly P feedback periods. The steps are exact
// integers: the accumulator returns to 0 each period and never drifts. inc
// is floor(alpha_peak * 2^32 / H) (ssc_ctrl's divider), so the peak inc * H
// is alpha_peak less the division's remainder (under H / 2^32, 4.6e-7 at
// the default H = 1984): never beyond the programmed depth. frac is acc's
// top 24 bits. In the fixed-fraction mode the profile never runs and acc
// holds the fixed fraction (centre), so the modulator's input is this
// register in both modes (no selection in front of its first adder).
// For fb's period at the slow Liberty every decision is a register or an
// equality: the phase changes where q equals H, 2H or P (equalities with
// the period's own bits, no arithmetic), q's increment and the add or
// subtract are each one parallel-prefix adder (ssc_add), the latter of acc
// and inc or its complement.
//
// Start and stop: while run is low (band search and acquisition, or a
// loss of lock) or en is low, the profile sits at its midpoint: q =
// floor(H/2) + 1 in the rise, acc = centre = inc * floor(H/2) (ssc_ctrl
// computes it: half the peak for an even H), the rising half's middle.
// When run rises (the sequencer's locked state, through sync2 in ssc_ctrl)
// the profile moves on from there, so the fraction the loop locked at is
// the first of the profile: no step. When run falls it returns to the
// midpoint at once.
//
// inc, centre and period are quasi-static: ssc_ctrl holds them constant
// from before en rises until after it falls (see ssc_ctrl's header).
module ssc_profile (
  input  logic        clk,       // fb
  input  logic        rst_n,     // fb domain
  input  logic        en,        // the spread mode on (modulator running on this profile)
  input  logic        run,       // the profile runs (lock); else held at its midpoint
  input  logic [30:0] inc,       // step a feedback period, alpha * 2^32
  input  logic [31:0] centre,    // the midpoint inc * floor(H/2), or the fixed fraction (alpha * 2^32)
  input  logic [15:0] period,    // P, at least 2
  output logic [23:0] frac       // alpha * 2^24
);
  typedef enum logic [1:0] {RISE = 2'd0, FALL = 2'd1, DWELL = 2'd2} ph_t;
  ph_t         ph;
  logic [15:0] q;
  logic [31:0] acc;

  logic [15:0] half;     // H
  logic [15:0] twoh;     // 2H
  logic [15:0] q_mid;    // floor(H/2) + 1: q at the midpoint
  logic [15:0] q_inc;
  logic        unused_c_mid, unused_c_inc;
  assign half  = {1'b0, period[15:1]};
  assign twoh  = {period[15:1], 1'b0};
  // x + 1 as the parallel-prefix adder (ssc_add): a look-ahead increment
  // written as such was rebuilt by synthesis as a chain of half adders
  ssc_add #(.W(16)) u_inc_mid (.a({2'b00, period[15:2]}), .b(16'd0), .cin(1'b1), .s(q_mid), .cout(unused_c_mid));
  ssc_add #(.W(16)) u_inc_q   (.a(q), .b(16'd0), .cin(1'b1), .s(q_inc), .cout(unused_c_inc));

  logic at_h, at_2h, at_p;
  assign at_h  = (q == half);
  assign at_2h = (q == twoh);
  assign at_p  = (q == period);

  // the next phase and position
  ph_t         ph_nx;
  logic [15:0] q_nx;
  always_comb begin
    ph_nx = ph;
    q_nx  = q_inc;
    if (at_p) begin
      q_nx  = 16'd1;
      ph_nx = RISE;
    end else if (at_2h) ph_nx = DWELL;   // (only reached with q < P: an odd period)
    else if (at_h)      ph_nx = FALL;
  end

  // the step: acc + inc (rise) or acc - inc = acc + ~inc + 1 (fall), its
  // operand and carry-in registered with the phase they serve (stepv,
  // sub_q), so the adder's inputs are registers
  logic [31:0] stepv;
  logic        sub_q;
  logic [31:0] sum;
  logic        unused_cout;
  ssc_add #(.W(32)) u_add (.a(acc), .b(stepv), .cin(sub_q), .s(sum), .cout(unused_cout));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      ph    <= RISE;
      q     <= 16'd1;
      acc   <= '0;
      stepv <= '0;
      sub_q <= 1'b0;
    end else if (!en || !run) begin
      ph    <= RISE;
      q     <= q_mid;
      acc   <= centre;
      stepv <= {1'b0, inc};
      sub_q <= 1'b0;
    end else begin
      if (ph != DWELL) acc <= sum;
      ph    <= ph_nx;
      q     <= q_nx;
      stepv <= (ph_nx == FALL) ? ~{1'b0, inc} : {1'b0, inc};
      sub_q <= (ph_nx == FALL);
    end

  assign frac = acc[31:8];
  logic [7:0] unused_lsb;   // below the fraction's 2^-24
  assign unused_lsb = acc[7:0];
endmodule
