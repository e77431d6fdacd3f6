// reset_sync: reset for one clock domain from the asynchronous rst_n.
// Topology: two flops clocked by the domain's clock and cleared by rst_n:
// the reset asserts at once (asynchronously) and releases on the second
// clock edge after rst_n rises, so no flop of the domain sees the release
// near its clock edge. A domain whose clock is stopped (fb while the divider
// is held in reset) stays in reset until its clock runs.
module reset_sync (
  input  logic clk,
  input  logic rst_n,
  output logic rst_n_sync
);
  logic r1;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      r1         <= 1'b0;
      rst_n_sync <= 1'b0;
    end else begin
      r1         <= 1'b1;
      rst_n_sync <= r1;
    end
endmodule
