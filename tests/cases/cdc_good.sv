// Known answer of tb/cdc_check.py: passes. A level on fb (a toggle) crosses
// into clk (clk_ref / 2, one toggling flop) through sync2; a level from clk
// crosses into fb through sync2; each domain's reset through reset_sync.
// Crossings: fb -> clk and clk -> fb (1 bit each), both synchronisers.
module cdc_good (
  input  logic       clk_ref,
  input  logic       fb,
  input  logic       rst_n,
  output logic       seen,
  output logic       back
);
  logic clk, rst_clk, rst_fb;
  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) clk <= 1'b0;
    else        clk <= ~clk;
  reset_sync u_rc (.clk(clk), .rst_n(rst_n), .rst_n_sync(rst_clk));
  reset_sync u_rf (.clk(fb), .rst_n(rst_n), .rst_n_sync(rst_fb));

  logic tog, tog_s;
  always_ff @(posedge fb or negedge rst_fb)
    if (!rst_fb) tog <= 1'b0;
    else         tog <= ~tog;
  sync2 u_s (.clk(clk), .rst_n(rst_clk), .d(tog), .q(tog_s));
  always_ff @(posedge clk or negedge rst_clk)
    if (!rst_clk) seen <= 1'b0;
    else          seen <= tog_s ^ seen;

  logic lvl, lvl_s;
  always_ff @(posedge clk or negedge rst_clk)
    if (!rst_clk) lvl <= 1'b0;
    else          lvl <= seen;
  sync2 u_b (.clk(fb), .rst_n(rst_fb), .d(lvl), .q(lvl_s));
  always_ff @(posedge fb or negedge rst_fb)
    if (!rst_fb) back <= 1'b0;
    else         back <= lvl_s;
endmodule
