// Known answer of tb/cdc_check.py: one error. A register on clk_ref (hold)
// resets fb's domain through reset_sync u_rh (a reset synchroniser: passes)
// and also clears the fb flop bad directly (a reset from another domain:
// fails).
module cdc_reset_cross (
  input  logic clk_ref,
  input  logic fb,
  input  logic rst_n,
  output logic good,
  output logic bad
);
  logic rst_r, rst_h, hold;
  reset_sync u_rr (.clk(clk_ref), .rst_n(rst_n), .rst_n_sync(rst_r));
  always_ff @(posedge clk_ref or negedge rst_r)
    if (!rst_r) hold <= 1'b0;
    else        hold <= ~hold;
  reset_sync u_rh (.clk(fb), .rst_n(rst_n & hold), .rst_n_sync(rst_h));
  always_ff @(posedge fb or negedge rst_h)
    if (!rst_h) good <= 1'b0;
    else        good <= ~good;
  always_ff @(posedge fb or negedge hold)
    if (!hold) bad <= 1'b0;
    else       bad <= ~bad;
endmodule
