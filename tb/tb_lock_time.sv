// tb_lock_time: enable to lock of the Slorq logic on the real-number model at
// one reference (+fref_hz=F, Hz), band search included, with the corner
// include slorq_params.svh on the include path.
// After reset (the pump table's reset values, no override) it writes
// ctrl.enable and waits for pll_ctrl's locked, at most 40 us of simulated
// time. Prints lock_time_us (enable written to lock asserted; the 40 us
// bound when no lock came), band, icp, cal_fail, locked (1 only if lock
// came and held for 1 us more), vtune_v and fosc_err_ppm at the end, and
// how the loop closed: release_err_ns, the phase error over the first whole
// reference cycle after cal_hold fell (UP's time minus DN's; + = the
// reference leads), and vtune_max_v, vtune_min_v, from then to the end.
// The band search's counting window drives the model's count_window hook,
// as in tb_logic.sv, so that the model's assertions on it (no band change
// inside a count, none opened within VCO_SETTLE_S of a band change) run at
// every corner this bench is given; an assertion fails the run.
`timescale 1ns/1fs
`include "slorq_params.svh"

module tb_lock_time;
  real  fref_hz;
  logic ref_clk = 1'b0;
  logic rst_n;
  logic psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [7:0] paddr = '0;
  logic [31:0] pwdata = '0, prdata;
  logic pready, pslverr, pclk, fb, lock_smp, cal_hold, en_bias, en_vco, en_cp, rst_div, locked, cal_fail;
  logic [3:0] band, icp;
  real vtune, fosc_hz;

  initial begin
    if (!$value$plusargs("fref_hz=%f", fref_hz)) begin
      $display("# no +fref_hz");
      $display("bad_arguments = 1");
      $finish;
    end
  end
  initial begin
    #1;
    forever #(0.5e9 / fref_hz) ref_clk = ~ref_clk;
  end

  pll_ctrl u_ctrl (
    .clk_ref(ref_clk), .rst_n(rst_n),
    .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
    .prdata(prdata), .pready(pready), .pslverr(pslverr), .pclk(pclk),
    .fb(fb), .lock_smp(lock_smp),
    .band(band), .icp(icp), .cal_hold(cal_hold), .en_bias(en_bias), .en_vco(en_vco),
    .en_cp(en_cp), .rst_div(rst_div), .locked(locked), .cal_fail(cal_fail)
  );
  pll_analog_model #(.CHECK_REF_RANGE(0), .CHECK_VTUNE(1)) u_ana (
    .\ref (ref_clk), .fb(fb), .lock_smp(lock_smp), .band(band), .icp(icp),
    .cal_hold(cal_hold), .en_bias(en_bias), .en_vco(en_vco), .en_cp(en_cp),
    .rst_div(rst_div), .vtune(vtune), .fosc_hz(fosc_hz)
  );

  // the band search's counting window and the progress lines
  `include "search_hooks.svh"

  // how the loop closed (the last release of cal_hold with the pump on):
  // its phase error (rel_err_ns), and vtune's range from it on
  `include "release_err.svh"
  real vt_max = 0.0, vt_min = 0.0;
  bit  released = 1'b0;
  always @(negedge cal_hold) if (en_cp === 1'b1) begin
    released = 1'b1;
    vt_max = vtune;
    vt_min = vtune;
  end
  always @(posedge ref_clk)
    if (released) begin
      if (vtune > vt_max) vt_max = vtune;
      if (vtune < vt_min) vt_min = vtune;
    end

  real t0, t_lock;
  bit  got, held;
  initial begin
    #2 rst_n = 1'b0;
    #100 rst_n = 1'b1;
    #100;
    @(posedge pclk); #1;
    psel = 1'b1; pwrite = 1'b1; paddr = 8'h00; pwdata = 32'h1;
    @(posedge pclk); #1 penable = 1'b1;
    @(posedge pclk); #1 psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
    t0 = $realtime;
    got = 1'b0;
    fork
      begin wait (locked === 1'b1); got = 1'b1; end
      #40_000;
    join_any
    disable fork;
    t_lock = got ? ($realtime - t0) * 1e-3 : 40.0;
    held = 1'b0;
    if (got) begin
      held = 1'b1;
      fork
        begin wait (locked !== 1'b1); held = 1'b0; end
        #1000;
      join_any
      disable fork;
    end
    $display("lock_time_us = %0.4f", t_lock);
    $display("band = %0d", band);
    $display("icp = %0d", icp);
    $display("cal_fail = %0d", cal_fail);
    $display("locked = %0d", held);
    $display("vtune_v = %0.4f", vtune);
    $display("fosc_err_ppm = %0.2f", (fosc_hz / (32.0 * fref_hz) - 1.0) * 1e6);
    $display("release_err_ns = %0.4f", rel_err_ns);
    $display("vtune_max_v = %0.4f", vt_max);
    $display("vtune_min_v = %0.4f", vt_min);
    $display("model_errors = %0d", u_ana.n_err);
    $finish;
  end
endmodule
