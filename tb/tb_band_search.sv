// tb_band_search: unit bench of band_search, the frequency comparison and
// the binary search, on synthetic feedback clocks with known answers.
//
// The feedback is an ideal clock at f(band)/32, where f(band) = 4.0 GHz x
// (1 + (7 - band) x 1 %): band 7 at 4.0 GHz, one band step 1 % (40 MHz),
// code 0 the highest. It follows the band at its next edge (no settling).
// The logic's clock is the reference / 2. Each case sets the reference so
// that the target 32 fref sits at a chosen offset from one band's f, runs
// one search and checks the band (and fail, fail_dir). Offsets are chosen
// outside the comparison's uncertain zone (the threshold is -0.59 % +-0.2 %
// of the target, rtl/band_search.sv), so each answer is exact:
//   at f(b) exactly, at f(b) - 0.2 % and at f(b) + 0.1 % of the target -> b
//   (with a 1 % step, band b+1 is then -1.2 % or -0.9 % off: certainly low)
//   (b = 1, 3, 7, 12, 14): a search that steps the wrong way or a
//   comparison of the wrong sign gives another band (the planted fault
//   tests/faults/logic_band_search_direction.patch fails all 23 cases)
//   f(0) x 1.02 (far above band 0)  -> fail, fail_dir 1, band 0
//   f(15) x 0.98 (far below 15)     -> fail, fail_dir 0, band 15
//   at f(0), at f(0) + 0.1 % of the target, at f(15) and at f(15) - 0.2 %
//   of the target -> bands 0 and 15, no fail (the end bands' tests pass for
//   certain when the end band reaches the target at the hold voltage, and
//   band 15's up to 0.39 % beyond it; rtl/band_search.sv)
//   target 0.5 % above f(0), 0.5 % below f(15) -> fail, fail_dir 1 / 0
//   (the end tests fail for certain 0.39 % or more beyond the end band: a
//   reference just out of reach, where the earlier margin of 0.78 % and more
//   passed)
// Prints search_us_max (the longest search), cases and failures.
`timescale 1ns/1fs

module tb_band_search;
  real  fref_hz = 125e6;
  logic clk = 1'b0, fb = 1'b0;
  logic rst_n;
  logic start = 1'b0, abort = 1'b0;
  logic [3:0] band;
  logic busy, done, fail, fail_dir;

  initial forever #(1e9 / fref_hz) clk = ~clk;          // the reference / 2

  function automatic real f_band(input logic [3:0] b);
    return 4.0e9 * (1.0 + (7.0 - real'(b)) * 0.01);
  endfunction
  initial begin
    #0.3;
    forever #(0.5e9 * 32.0 / f_band(band)) fb = ~fb;
  end

  band_search u_dut (
    .clk(clk), .rst_n(rst_n), .rst_n_async(rst_n), .fb(fb), .start(start), .abort(abort),
    .band(band), .busy(busy), .done(done), .fail(fail), .fail_dir(fail_dir)
  );

  logic [3:0] want_bands [5] = '{4'd1, 4'd3, 4'd7, 4'd12, 4'd14};
  int  failures = 0, cases = 0;
  real search_us_max = 0.0;

  task automatic one(input real target_hz, input logic [3:0] want, input bit want_fail,
                     input bit want_dir, input string what);
    real t0, t;
    bit got_done, got_fail, got_dir;
    cases++;
    fref_hz = target_hz / 32.0;
    repeat (4) @(posedge clk);
    #1 start = 1'b1;
    @(posedge clk); #1 start = 1'b0;
    t0 = $realtime;
    got_done = 1'b0; got_fail = 1'b0; got_dir = 1'b0;
    fork
      begin
        @(posedge clk);
        while (!(done || fail)) @(posedge clk);
        got_done = done; got_fail = fail; got_dir = fail_dir;
      end
      #20_000;
    join_any
    disable fork;
    t = ($realtime - t0) * 1e-3;
    if (t > search_us_max) search_us_max = t;
    if (!(got_done || got_fail)) begin
      failures++;
      $display("FAIL: %s: no end of search within 20 us", what);
    end else if (got_fail != want_fail || band != want || (want_fail && got_dir != want_dir)) begin
      failures++;
      $display("FAIL: %s: band %0d fail %0d dir %0d, expected band %0d fail %0d dir %0d",
               what, band, got_fail, got_dir, want, want_fail, want_dir);
    end
    repeat (4) @(posedge clk);
  endtask

  initial begin
    #1 rst_n = 1'b0;
    #50 rst_n = 1'b1;
    #100;
    foreach (want_bands[i]) begin
      logic [3:0] b;
      b = want_bands[i];
      one(f_band(b), b, 1'b0, 1'b0, $sformatf("target at band %0d", b));
      one(f_band(b) / 0.998, b, 1'b0, 1'b0, $sformatf("band %0d 0.2 %% below the target", b));
      one(f_band(b) / 1.001, b, 1'b0, 1'b0, $sformatf("band %0d 0.1 %% above the target", b));
    end
    one(f_band(0) * 1.02, 4'd0, 1'b1, 1'b1, "target 2 % above band 0");
    one(f_band(15) * 0.98, 4'd15, 1'b1, 1'b0, "target 2 % below band 15");
    one(f_band(0), 4'd0, 1'b0, 1'b0, "target at band 0");
    one(f_band(0) / 1.001, 4'd0, 1'b0, 1'b0, "band 0 0.1 % above the target");
    one(f_band(15), 4'd15, 1'b0, 1'b0, "target at band 15");
    one(f_band(15) / 0.998, 4'd15, 1'b0, 1'b0, "band 15 0.2 % below the target");
    one(f_band(0) / 0.995, 4'd0, 1'b1, 1'b1, "target 0.5 % above band 0");
    one(f_band(15) / 1.005, 4'd15, 1'b1, 1'b0, "target 0.5 % below band 15");
    $display("search_us_max = %0.4f", search_us_max);
    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
