// search_hooks.svh: included inside a bench module that instantiates the
// logic as u_ctrl and the real-number models as u_ana (tb/tb_lock_time.sv,
// tb/tb_ssc.sv), with pclk, band and vtune in scope.
// * The band search's counting window drives the model's hook: it opens at
//   the clk edge where band_search's S_SETTLE (state 1) counter reaches
//   SETTLE - 2 (three edges before the first accumulation) and closes when
//   the test leaves S_MEAS (state 2).
// * Progress, flushed at each change of the sequencer's state, so that a
//   run that dies still shows how far it came.
  int bs_settle;
  initial bs_settle = u_ctrl.u_search.SETTLE;
  always @(posedge pclk) begin
    #0.01;
    if (u_ana.count_window !== 1'b1) begin
      if (u_ctrl.u_search.st == 2'd1 && u_ctrl.u_search.t == 8'(bs_settle - 2)) u_ana.count_window = 1'b1;
    end else if (u_ctrl.u_search.st != 2'd1 && u_ctrl.u_search.st != 2'd2) u_ana.count_window = 1'b0;
  end

  always @(u_ctrl.state) begin
    $display("# %0.3f us: state %0d, band %0d, vtune %0.3f V", $realtime * 1e-3, u_ctrl.state, band, vtune);
    $fflush();
  end
