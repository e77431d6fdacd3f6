// lock_detect: lock and loss of lock from the retiming flop's lock_smp.
//
// lock_smp (analog block retime) is the PFD's updn sampled on the
// reference's rising edge: 1 when UP or DN is still on there, that is a
// phase error beyond the retiming window (about +-586 ps typical, +-809 ps
// slow, +-445 ps fast: the characteriser's window_ps, model bench). It arrives here through sync2 in
// pll_ctrl, sampled once a clk cycle (every other reference cycle; a loop of
// 1.5 to 4 MHz bandwidth moves its phase over tens of reference cycles, so
// the unseen cycles hide no lasting error).
// Topology: one 8-bit run counter. Out of lock it counts successive
// in-window samples and declares lock at lock_n of them; in lock it counts
// successive out-of-window samples and declares loss of lock at lock_m. Any
// sample of the other kind clears the run. A threshold of 0 acts as 1.
// Lock is declared at the clk edge of the lock_n-th in-window sample in a
// row and lost at the edge of the lock_m-th out-of-window one (the logic
// bench's lock_count case counts both exactly, at two settings each).
// While en is low (the loop is not closed) it holds "not locked".
//
// In the spread-spectrum and fixed-fraction modes (ssc_ctrl) the detector
// is unchanged. What the feedback edge carries there besides the loop's own
// error: the modulator's phase p_k = sum over i <= k of (y_i - alpha), in
// steps of half an oscillator cycle, is a second difference of the third
// stage's error (ssc_dsm): |p| < 2 steps, under 250 ps at 4.0 GHz (the
// modulator's bench tb/run_dsm.py prints its peak-to-peak, under 4 steps).
// The loop's low-pass leaves this high-pass phase on the edges: it adds to
// the static error (at most 100 ps, the specification's row) and to the
// error of tracking the profile's ramp. That ramp is the fraction's slope,
// 0.5 % of the frequency over half a period (15.9 us at 125 MHz): a
// relative frequency ramp of 315 /s, which a type-2 loop follows with a
// time error of about 315 / wn^2, 8 ps at wn = 2 pi 1 MHz and 32 ps at
// 2 pi 0.5 MHz, with a transient of the same order where the slope turns.
// The sum, 250 + 100 + 32 = 382 ps, lies inside the retiming window at
// every corner: +-445 ps fast (63 ps to spare), +-586 typical, +-809 slow
// (the characteriser's window_ps above); the interface of the mode gives
// +-437.5 / +-600 / +-837.5 ps, and at its fast figure 55 ps are left.
// The mode's own bench on the models (ssc, its lol_events) is the check of
// this arithmetic; it is not run here.
module lock_detect (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic       out_win,   // synchronised lock_smp: 1 = outside the window
  input  logic [5:0] lock_n,    // 6 bits: 63 at most (the lock time, regmap lock_cfg)
  input  logic [7:0] lock_m,
  output logic       locked
);
  logic [7:0] run;
  logic [7:0] n_eff;
  logic [7:0] m_eff;
  assign n_eff = (lock_n == 6'd0) ? 8'd1 : {2'b00, lock_n};
  assign m_eff = (lock_m == 8'd0) ? 8'd1 : lock_m;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      run    <= '0;
      locked <= 1'b0;
    end else if (!en) begin
      run    <= '0;
      locked <= 1'b0;
    end else if (!locked) begin
      if (out_win) run <= '0;
      else if (run + 1'b1 >= n_eff) begin
        run    <= '0;
        locked <= 1'b1;
      end else run <= run + 1'b1;
    end else begin
      if (!out_win) run <= '0;
      else if (run + 1'b1 >= m_eff) begin
        run    <= '0;
        locked <= 1'b0;
      end else run <= run + 1'b1;
    end
endmodule
