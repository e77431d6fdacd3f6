// Known answer of tb/cdc_check.py: fails, logic before the synchroniser's
// first stage (an AND of two fb registers, which can glitch into it).
module cdc_logic_before (
  input  logic clk_ref,
  input  logic fb,
  input  logic rst_n,
  output logic seen
);
  logic rst_r, rst_f;
  reset_sync u_rr (.clk(clk_ref), .rst_n(rst_n), .rst_n_sync(rst_r));
  reset_sync u_rf (.clk(fb), .rst_n(rst_n), .rst_n_sync(rst_f));
  logic [1:0] t;
  logic t_s;
  always_ff @(posedge fb or negedge rst_f)
    if (!rst_f) t <= '0;
    else        t <= t + 1'b1;
  sync2 u_s (.clk(clk_ref), .rst_n(rst_r), .d(t[0] & t[1]), .q(t_s));
  always_ff @(posedge clk_ref or negedge rst_r)
    if (!rst_r) seen <= 1'b0;
    else        seen <= t_s;
endmodule
