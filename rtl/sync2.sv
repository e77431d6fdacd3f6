// sync2: two-flop synchroniser for a level from another clock domain.
// Topology: two D flops in series on the receiving clock, reset to RST_VAL by
// the receiving domain's reset (asynchronous). The first flop may go
// metastable; it has one whole receiving period to resolve before the second
// samples it. Use it only for levels (or Gray-coded buses, where one bit
// changes at a time); it passes no pulse shorter than a receiving period.
module sync2 #(
  parameter int W = 1,
  parameter logic [W-1:0] RST_VAL = '0
) (
  input  logic         clk,
  input  logic         rst_n,
  input  logic [W-1:0] d,
  output logic [W-1:0] q
);
  logic [W-1:0] meta;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      meta <= RST_VAL;
      q    <= RST_VAL;
    end else begin
      meta <= d;
      q    <= meta;
    end
endmodule
