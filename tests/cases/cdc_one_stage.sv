// Known answer of tb/cdc_check.py: fails, a synchroniser with one stage.
// Read with this file's own sync2 (one flop) and rtl/reset_sync.sv, not
// rtl/sync2.sv.
module sync2 #(
  parameter int W = 1,
  parameter logic [W-1:0] RST_VAL = '0
) (
  input  logic         clk,
  input  logic         rst_n,
  input  logic [W-1:0] d,
  output logic [W-1:0] q
);
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) q <= RST_VAL;
    else        q <= d;
endmodule

module cdc_one_stage (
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
  sync2 u_s (.clk(clk_ref), .rst_n(rst_r), .d(t), .q(t_s));
  always_ff @(posedge clk_ref or negedge rst_r)
    if (!rst_r) seen <= 1'b0;
    else        seen <= t_s;
endmodule
