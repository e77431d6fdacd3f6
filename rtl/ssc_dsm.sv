// ssc_dsm: the delta-sigma modulator of the fractional-N feedback divider
// (MASH 1-1-1), clocked by fb, the divider's output.
//
// Each feedback period k it gives y_k in -3..+4, whose mean is the fraction
// alpha = frac / 2^24 (0 <= alpha < 1); the period's modulus is
// N_k = 32 - y_k / 2 (the phase-switching stage takes |y_k| quadrature steps
// of half an oscillator cycle: advance for y > 0, retard for y < 0), so the
// mean modulus is 32 - alpha / 2.
//
// Topology: three first-order accumulators of W = 24 bits in a pipelined
// chain: stage 1 adds the fraction and a dither bit (its carry-in) to its
// register; stage 2 adds stage 1's register to its own; stage 3 adds stage
// 2's register to its own. Each stage's carry out is its one-bit output c_i;
// the accumulators' contents e_i are their quantisation errors. Stage i + 1
// takes stage i's error one period late (a register between every two
// adders, so the longest path is one 24-bit adder), and the
// error-cancellation network matches those delays:
//   y[n] = c1[n-2] + (c2[n-1] - c2[n-2]) + (c3[n] - 2 c3[n-1] + c3[n-2])
// In z: 2^24 Y = z^-2 (X + D) - (1 - z^-1)^3 E3: the fraction (delayed two
// periods) plus the third stage's error shaped by (1 - z^-1)^3, a noise
// transfer rising 60 dB a decade at low frequency. c1 is 0..1, the second
// term -1..+1, the third -2..+2: y in -3..+4. The modulator's own phase on
// the feedback edge, sum over i <= k of (y_i - alpha), is
// -(e3[k] - 2 e3[k-1] + e3[k-2]) / 2^24 (delayed as above; the sign is
// that of e3 as this register holds it): less than 2 steps in magnitude.
// The modulator's bench (tb/run_dsm.py) checks the mean, the range, the
// phase's peak-to-peak (under 4 steps) and the shaping (54 to 66 dB a
// decade over fs/1024 to fs/64) on this file in Icarus.
// The carries are registered once more (c1 three periods, c2 and c3 one to
// three) and y is formed from registers alone, so the outputs are a
// register's and the adders' paths end at registers: y[n] leaves one period
// after it is formed. ph_adv = (y > 0), ph_n = |y| (0..4), both registered
// on fb's rising edge; ssc_ctrl registers them once more on fb's falling
// edge into pll_ctrl's outputs (the interface; ssc_ctrl's header gives the
// timing and the latency: the fraction at edge n moves feedback edge n+5).
// The adders are ssc_add's parallel-prefix networks, so each path in fb's
// domain fits its period (flow/constraint.sdc: 7.0 ns) at the slow Liberty.
//
// Dither: a 23-bit maximal-length LFSR (x^23 + x^18 + 1, period 2^23 - 1
// feedback periods) gives one bit a period, added as stage 1's carry-in: a
// dither of one LSB (2^-24) with mean 2^-25. Without it a fraction of few
// significant bits (0.5, 0.25, 0) gives short output cycles, which are
// spurs; with it every fraction's sequence is aperiodic over the LFSR's
// period (about 67 ms at 125 MHz). The LFSR starts from the fixed seed
// LFSR_SEED each time the modulator starts, so a run is reproducible. The
// mean of y is alpha + 2^-25 (the mean modulus 1.5e-8 lower, 4.7e-10 of
// it: 1.9 Hz of a 4 GHz carrier); the largest fraction, 1 - 2^-24, with
// the dither's 1 is 2^24, which the first adder (25 bits wide) takes
// without overflow.
//
// en low clears every accumulator, carry and output: y = 0, ph_n = 0 (the
// integer divider, unchanged). rst_n is the fb domain's reset (asserted
// while the divider is held: fb does not run then).
module ssc_dsm #(
  parameter int          W         = 24,
  parameter logic [22:0] LFSR_SEED = 23'h2D_59A3   // nonzero
) (
  input  logic         clk,      // fb
  input  logic         rst_n,    // fb domain, asynchronous assert
  input  logic         en,       // 0: integer mode, every register cleared
  input  logic [W-1:0] frac,     // alpha * 2^24
  output logic         ph_adv,   // 1: y > 0 (advance steps), 0: y <= 0
  output logic [2:0]   ph_n      // |y|, 0..4
);
  // ---------------- dither ----------------
  logic [22:0] lfsr;
  logic        dither;
  assign dither = lfsr[0];
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)   lfsr <= LFSR_SEED;
    else if (!en) lfsr <= LFSR_SEED;
    else          lfsr <= {lfsr[21:0], lfsr[22] ^ lfsr[17]};

  // ---------------- accumulators ----------------
  // each a parallel-prefix adder (ssc_add: one 24-bit `+` rippled through
  // 24 full adders, beyond fb's period at the slow Liberty)
  logic [W-1:0] e1, e2, e3;        // the stages' registers (their errors)
  logic [W:0]   s1, s2, s3;        // sums, carry at bit W
  ssc_add #(.W(W)) u_add1 (.a(e1), .b(frac), .cin(dither), .s(s1[W-1:0]), .cout(s1[W]));
  ssc_add #(.W(W)) u_add2 (.a(e2), .b(e1),   .cin(1'b0),   .s(s2[W-1:0]), .cout(s2[W]));
  ssc_add #(.W(W)) u_add3 (.a(e3), .b(e2),   .cin(1'b0),   .s(s3[W-1:0]), .cout(s3[W]));

  // carries: c1 delayed 1..3, c2 and c3 delayed 1..3 (index = periods of delay)
  logic c1_d1, c1_d2, c1_d3;
  logic c2_d1, c2_d2, c2_d3;
  logic c3_d1, c3_d2, c3_d3;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      e1 <= '0; e2 <= '0; e3 <= '0;
      {c1_d1, c1_d2, c1_d3} <= '0;
      {c2_d1, c2_d2, c2_d3} <= '0;
      {c3_d1, c3_d2, c3_d3} <= '0;
    end else if (!en) begin
      e1 <= '0; e2 <= '0; e3 <= '0;
      {c1_d1, c1_d2, c1_d3} <= '0;
      {c2_d1, c2_d2, c2_d3} <= '0;
      {c3_d1, c3_d2, c3_d3} <= '0;
    end else begin
      e1 <= s1[W-1:0];
      e2 <= s2[W-1:0];
      e3 <= s3[W-1:0];
      c1_d1 <= s1[W]; c1_d2 <= c1_d1; c1_d3 <= c1_d2;
      c2_d1 <= s2[W]; c2_d2 <= c2_d1; c2_d3 <= c2_d2;
      c3_d1 <= s3[W]; c3_d2 <= c3_d1; c3_d3 <= c3_d2;
    end

  // ---------------- error cancellation ----------------
  // y one period late, from registers: c1[n-3] + c2[n-2] - c2[n-3]
  // + c3[n-1] - 2 c3[n-2] + c3[n-3]
  logic [2:0] pos;   // 0..4
  logic [2:0] neg;   // 0..3
  assign pos = {2'b00, c1_d3} + {2'b00, c2_d2} + {2'b00, c3_d1} + {2'b00, c3_d3};
  assign neg = {2'b00, c2_d3} + {1'b0, c3_d2, 1'b0};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      ph_adv <= 1'b0;
      ph_n   <= '0;
    end else if (!en) begin
      ph_adv <= 1'b0;
      ph_n   <= '0;
    end else begin
      ph_adv <= (pos > neg);
      ph_n   <= (pos > neg) ? pos - neg : neg - pos;
    end
endmodule
