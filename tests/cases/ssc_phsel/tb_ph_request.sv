// Known-answer bench of pll_analog_model's assertion on the phase-switching
// request (tests/test_rn_params.py): the request (ph_adv, ph_n) may change
// only while fb is low, no later than 2.5 ns after fb's falling edge (the
// logic registers it on that edge). The model at the parameters of
// tests/cases/rn/params_known.json (4.0 GHz at band 0, 0.9 V: fb's low
// phase is 4 ns), the loop open (pump off, cal_hold high), the divider
// running. Four phases of stimulus, each over feedback periods counted
// from fb's edges, and the model's error count printed after each
// (`n_err_<phase> N`):
//   a  20 requests, each 0.5 ns after a falling edge of fb: no error
//   b  one request 0.5 ns after a RISING edge (a flop on the wrong edge):
//      one error
//   c  one request 3.0 ns after a falling edge (fb still low, but late):
//      one error
//   d  one request 2.4 ns after a falling edge: no error
// and the request changed while the divider is held (rst_div low): no
// error (`n_err_e`).
`timescale 1ns/1fs
module tb_ph_request;
  logic ref_clk = 1'b0;
  logic fb, lock_smp;
  logic en_bias = 1'b0, en_vco = 1'b0, rst_div = 1'b0;
  real  vtune, fosc;
  logic ph_adv = 1'b0;
  logic [2:0] ph_n = 3'd0;
  always #4.0 ref_clk = ~ref_clk;   // 125 MHz

  pll_analog_model #(.CHECK_VTUNE(0), .VT0(0.9)) u_ana (
    .\ref (ref_clk), .fb(fb), .lock_smp(lock_smp), .band(4'd0), .icp(4'd8), .cal_hold(1'b1),
    .en_bias(en_bias), .en_vco(en_vco), .en_cp(1'b0), .rst_div(rst_div), .vtune(vtune),
    .fosc_hz(fosc), .ph_adv(ph_adv), .ph_n(ph_n)
  );

  task automatic after_fall(input real d);
    @(negedge fb);
    #(d);
    ph_adv = ~ph_adv;
    ph_n = (ph_n == 3'd4) ? 3'd1 : ph_n + 3'd1;
  endtask

  initial begin
    en_bias = 1'b1;
    #200 en_vco = 1'b1;
    #3000 rst_div = 1'b1;          // the oscillator settled; the divider runs
    repeat (4) @(posedge fb);
    for (int i = 0; i < 20; i++) after_fall(0.5);
    repeat (2) @(posedge fb);
    $display("n_err_a %0d", u_ana.n_err);
    @(posedge fb);
    #0.5 ph_n = 3'd2;              // while fb is high
    repeat (2) @(posedge fb);
    $display("n_err_b %0d", u_ana.n_err);
    after_fall(3.0);
    repeat (2) @(posedge fb);
    $display("n_err_c %0d", u_ana.n_err);
    after_fall(2.4);
    repeat (2) @(posedge fb);
    $display("n_err_d %0d", u_ana.n_err);
    @(posedge fb);
    #0.5 rst_div = 1'b0;           // the divider held: fb stops low
    #20 ph_n = 3'd3;
    #20 ph_adv = ~ph_adv;
    #20;
    $display("n_err_e %0d", u_ana.n_err);
    $finish;
  end
endmodule
