// ssc_add: a W-bit adder with carry-in and carry-out, s = a + b + cin, as a
// Kogge-Stone parallel-prefix network, for the modulator's and the
// profile's paths in fb's domain (7.0 ns at the slow Liberty) and the mode's
// arithmetic in clk's.
//
// Topology: bit generate g = a & b and propagate p = a ^ b, the carry-in
// folded into bit 0's generate (g0 | p0 & cin); ceil(log2 W) prefix levels,
// level l joining each bit i with bit i - 2^l (G = G_i | P_i & G_j,
// P = P_i & P_j; the bits below 2^l pass); then s_i = p_i ^ G_(i-1)
// (s_0 = p_0 ^ cin) and cout = G_(W-1). Why: a ripple chain of 24 bits is
// 24 full adders in series, about 9 ns at the typical Liberty and 20 ns at
// the slow one; the prefix network is 5 levels of and-or for 24 bits, 6
// for 31. Each level's generates and propagates are kept wires (keep), so
// that synthesis keeps the levels: without them the flow's full-adder
// extraction rebuilt the carries as chains of full adders (a ripple of 4
// to 5 in series between the levels, 13.2 ns at the slow Liberty on the
// profile's step). Each level is one assignment of whole vectors, so a
// simulator evaluates it once an input change, not once a bit.
module ssc_add #(
  parameter int W = 24
) (
  input  logic [W-1:0] a,
  input  logic [W-1:0] b,
  input  logic         cin,
  output logic [W-1:0] s,
  output logic         cout
);
  localparam int L = $clog2(W);

  (* keep *) logic [W-1:0] p0;
  (* keep *) logic [W-1:0] g0;
  assign p0 = a ^ b;
  assign g0 = (a & b) | {{(W-1){1'b0}}, p0[0] & cin};

  for (genvar l = 0; l < L; l++) begin : g_lvl
    (* keep *) logic [W-1:0] g;
    (* keep *) logic [W-1:0] p;
    logic [W-1:0] gi, pi;   // the level's inputs
    if (l == 0) begin : g_first
      assign gi = g0;
      assign pi = p0;
    end else begin : g_next
      assign gi = g_lvl[l-1].g;
      assign pi = g_lvl[l-1].p;
    end
    assign g = gi | (pi & (gi << (1 << l)));
    assign p = pi & ((pi << (1 << l)) | ((W'(1) << (1 << l)) - W'(1)));
  end

  logic [W-1:0] gc;   // group generate of bits 0..i, the carry-in included
  assign gc   = g_lvl[L-1].g;
  assign s    = p0 ^ {gc[W-2:0], cin};
  assign cout = gc[W-1];

  // the last level's propagates are not needed (the carries are the generates)
  logic [W-1:0] unused_p;
  assign unused_p = g_lvl[L-1].p;
endmodule
