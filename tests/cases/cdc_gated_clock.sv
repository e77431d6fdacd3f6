// Known answer of tb/cdc_check.py: fails, a flop without a domain (its clock
// is clk_ref through an AND gate).
module cdc_gated_clock (
  input  logic clk_ref,
  input  logic psel,
  output logic q
);
  logic gclk;
  assign gclk = clk_ref & psel;
  always_ff @(posedge gclk)
    q <= ~q;
endmodule
