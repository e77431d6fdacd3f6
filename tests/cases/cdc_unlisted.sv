// Known answer of tb/cdc_check.py: fails, an unlisted crossing: a fb
// register read straight by a flop on clk_ref, no synchroniser. The other
// crossing (into u_s) is a good one.
module cdc_unlisted (
  input  logic clk_ref,
  input  logic fb,
  input  logic rst_n,
  output logic seen,
  output logic raw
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
    if (!rst_r) begin
      seen <= 1'b0;
      raw  <= 1'b0;
    end else begin
      seen <= t_s;
      raw  <= t;
    end
endmodule
