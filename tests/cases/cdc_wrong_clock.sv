// Known answer of tb/cdc_check.py: fails, the synchroniser clocked from the
// sending domain (fb), so its output reaches clk_ref's flop unsynchronised.
module cdc_wrong_clock (
  input  logic clk_ref,
  input  logic fb,
  input  logic rst_n,
  output logic seen
);
  logic rst_r, rst_f;
  reset_sync u_rr (.clk(clk_ref), .rst_n(rst_n), .rst_n_sync(rst_r));
  reset_sync u_rf (.clk(fb), .rst_n(rst_n), .rst_n_sync(rst_f));
  logic t, t_s;
  always_ff @(posedge fb or negedge rst_f)
    if (!rst_f) t <= 1'b0;
    else        t <= ~t;
  sync2 u_s (.clk(fb), .rst_n(rst_f), .d(t), .q(t_s));
  always_ff @(posedge clk_ref or negedge rst_r)
    if (!rst_r) seen <= 1'b0;
    else        seen <= t_s;
endmodule
