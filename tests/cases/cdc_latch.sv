// Known answer of tb/cdc_check.py: the check can't run (a latch, a cell that
// has no clock domain here): exit 2, never a pass.
module cdc_latch (
  input  logic clk_ref,
  input  logic psel,
  output logic q
);
  always_latch
    if (clk_ref) q = psel;
endmodule
