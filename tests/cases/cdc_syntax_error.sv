// Known answer of tb/cdc_check.py: the check can't run (Yosys refuses this
// file): exit 2, never a pass.
module cdc_syntax_error (input logic clk_ref, output logic q);
  always_ff @(posedge clk_ref) q <= ;
endmodule
