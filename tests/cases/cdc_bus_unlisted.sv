// Known answer of tb/cdc_check.py: fails, a binary count of 2 bits through
// one sync2 (both bits may change at one edge, so a sample can mix them),
// an instance that SYNC_BUSES does not list as Gray-coded or quasi-static.
module cdc_bus_unlisted (
  input  logic       clk_ref,
  input  logic       fb,
  input  logic       rst_n,
  output logic [1:0] seen
);
  logic rst_r, rst_f;
  reset_sync u_rr (.clk(clk_ref), .rst_n(rst_n), .rst_n_sync(rst_r));
  reset_sync u_rf (.clk(fb), .rst_n(rst_n), .rst_n_sync(rst_f));
  logic [1:0] cnt;
  always_ff @(posedge fb or negedge rst_f)
    if (!rst_f) cnt <= '0;
    else        cnt <= cnt + 1'b1;
  sync2 #(.W(2)) u_s (.clk(clk_ref), .rst_n(rst_r), .d(cnt), .q(seen));
endmodule
