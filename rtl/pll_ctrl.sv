// pll_ctrl: the logic of the Slorq PLL (top).
//
// Clocks. clk_ref is the reference (122 to 128 MHz). One flop toggling on
// clk_ref makes the logic's clock clk (the reference / 2, 61 to 64 MHz, 15.6
// ns at the fastest reference); every other flop here runs on clk, except
// band_search's feedback counter and the modulator's domain (ssc_ctrl),
// which run on fb (the modulator's four output flops on its falling edge),
// and out_win_ref, on clk_ref's falling edge. clk leaves as pclk: the APB master runs on it (the
// APB port is synchronous to the logic's clock).
//
// Resets. rst_n is asynchronous, active low. reset_sync makes clk's reset
// (asserted at once, released on the second clk edge); the divider flop
// itself and out_win_ref are cleared by rst_n directly (out_win_ref's first
// sample after the release only matters in ACQUIRE, long after). Every
// output is a flop's output or a constant, reset to a known value:
// everything off, rst_div low.
//
// Synchronisers on the analog's outputs:
// * lock_smp (the retiming flop's output, 1 = phase error beyond the window;
//   it moves up to 0.29 ns after the reference's rising edge, where clk's
//   edges also fall): sync2, two flops on clk, then lock_detect; and one
//   flop on the reference's falling edge for the sequencer, which closes the
//   loop on a sample inside the window (see below).
// * fb (fosc/32, its own clock): counted in its own domain by band_search's
//   6-bit Gray counter, whose register crosses into clk through sync2 (one
//   bit changes an fb edge, so each sample is a valid count).
//
// Crossings into fb's domain (ssc_ctrl, whose header gives the reasoning):
// * the modulator's enable dsm_on: sync2 u_ssc.u_sync_on on fb;
// * the profile's run (spread on and the sequencer locked): sync2
//   u_ssc.u_sync_run on fb;
// * the mode's latched configuration (u_ssc.qs_period, qs_inc, qs_word:
//   the period, the profile's step, the midpoint or the fixed fraction):
//   quasi-static, constant from two clk cycles before dsm_on rises until 4
//   clk cycles after it falls, through sync2 u_ssc.u_sync_cfg (79 bits) on
//   fb, whose output fb's domain reads only while its synchronised enable
//   is high;
// * rst_div with rst_n: reset_sync u_ssc.u_fb_rst on fb (fb stops while
//   the divider is held: the modulator is reset then), as band_search's
//   u_fb_rst takes rst_n.
// Nothing of the modulator crosses back into clk.
//
// Spread-spectrum and fixed-fraction modes (ssc_ctrl: configuration in
// clk, the triangular profile ssc_profile and the MASH 1-1-1 modulator
// ssc_dsm in fb's domain): ph_adv and ph_n, registered on fb's FALLING
// edge (the modulator forms them on the rising edge before; u_ssc's four
// flops on the falling edge are the outputs, a half-period path of fb's
// own domain), ask the phase-switching stage for |y| steps of half an
// oscillator cycle in the feedback period that begins at fb's next rising
// edge (advance when ph_adv): they change only after fb's falling edge,
// within 4.0 ns of it (the flow's bound; 2.52 ns at the slow Liberty), and
// hold until the next falling edge; the stage reads them at the 3rd rising
// edge of its 1 GHz clock after the next rising edge (ssc_ctrl's header
// gives the margins). In integer mode (ssc.en and frac.en both 0, their reset) ph_n
// is 0 always and the divider is the integer /32 of before. The sequencer,
// band search and lock detector are those of integer mode: with the spread
// on, the modulator runs at the spread's centre fraction through search
// and acquisition, and the profile runs while the sequencer is locked.
//
// Blocks: sequencer (power-up order and waits, search, the phase alignment
// before the loop closes, lock, loss of lock),
// band_search (binary search of band[3:0] against the reference), lock_detect
// (lock after lock_n in-window samples, loss after lock_m outside), apb_regs
// (APB3 registers: control, status, lock thresholds, pump-current table;
// icp = table[band] unless overridden, registered, and at reset the table's
// reset entry of the band's reset value BAND_RESET). See each file's header.
module pll_ctrl (
  input  logic        clk_ref,
  input  logic        rst_n,
  // APB3, synchronous to pclk
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,
  output logic        pclk,       // the logic's clock, the reference / 2
  // from the analog
  input  logic        fb,
  input  logic        lock_smp,
  // to the analog
  output logic [3:0]  band,
  output logic [3:0]  icp,
  output logic        cal_hold,
  output logic        en_bias,
  output logic        en_vco,
  output logic        en_cp,
  output logic        rst_div,    // active low: the divider's reset
  // to the phase-switching stage (registered on fb's falling edge)
  output logic        ph_adv,     // 1: advance steps (y > 0), 0: retard (y <= 0)
  output logic [2:0]  ph_n,       // |y|, 0..4 steps; 0 always in integer mode
  // status
  output logic        locked,
  output logic        cal_fail
);
  // ---------------- clock and reset ----------------
  logic clk;
  logic rst_n_clk;
  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) clk <= 1'b0;
    else        clk <= ~clk;
  assign pclk = clk;

  reset_sync u_rst (.clk(clk), .rst_n(rst_n), .rst_n_sync(rst_n_clk));

  // ---------------- registers ----------------
  logic       enable, restart, clear_lol, band_ovr_en;
  logic [3:0] band_ovr;
  logic [5:0] lock_n;
  logic [7:0] lock_m;
  logic [3:0] state;
  logic       cal_done, cal_dir, lock_fail;
  logic [1:0] acq_timeouts;
  logic [7:0] lol_count;
  logic        ssc_en, frac_en, dsm_on, ssc_run;
  logic [3:0]  ssc_depth;
  logic [15:0] ssc_period;
  logic [23:0] frac_word;

  // ---------------- lock_smp ----------------
  logic out_win;
  sync2 #(.W(1), .RST_VAL(1'b1)) u_sync_lock (.clk(clk), .rst_n(rst_n_clk), .d(lock_smp), .q(out_win));

  // lock_smp for the sequencer's phase alignment, where every reference
  // cycle of delay costs phase (sequencer.sv): one flop on the reference's
  // falling edge. The retiming flop is clocked by the reference's rising
  // edge and its output settles 0.16 to 0.23 ns after it (bench retime,
  // q_tcq_ps, over the corners), so this flop samples it half a period
  // after that edge (3.9 ns at 128 MHz for a reference of 50 % duty), more
  // than 3.6 ns after it moved: a synchronous input of clk_ref (for the
  // flow: an input delay of 0.3 ns on clk_ref's rising edge, captured on
  // its falling edge), not a crossing. The sync2 above samples on clk,
  // whose edges lag the reference's rising edge by one flop and so race
  // lock_smp. clk's next rising edge reads it half a period later.
  logic out_win_ref;
  always_ff @(negedge clk_ref or negedge rst_n)
    if (!rst_n) out_win_ref <= 1'b1;
    else        out_win_ref <= lock_smp;

  // ---------------- sequencer, search, lock ----------------
  logic       search_start, search_abort, search_done, search_fail, search_dir, search_busy;
  logic       ld_en, lol, lock_i, slip;
  logic [3:0] search_band;

  sequencer u_seq (
    .clk(clk), .rst_n(rst_n_clk), .enable(enable), .restart(restart),
    .band_ovr_en(band_ovr_en), .locked(lock_i), .out_win(out_win_ref),
    .search_done(search_done), .search_fail(search_fail),
    .en_bias(en_bias), .en_vco(en_vco), .en_cp(en_cp), .rst_div(rst_div),
    .cal_hold(cal_hold), .slip(slip), .search_start(search_start), .search_abort(search_abort),
    .ld_en(ld_en), .lol(lol), .cal_done(cal_done), .cal_fail(cal_fail),
    .lock_fail(lock_fail), .acq_timeouts(acq_timeouts), .state(state)
  );

  band_search u_search (
    .clk(clk), .rst_n(rst_n_clk), .rst_n_async(rst_n), .fb(fb),
    .start(search_start), .abort(search_abort),
    .band(search_band), .busy(search_busy), .done(search_done), .fail(search_fail),
    .fail_dir(search_dir)
  );

  lock_detect u_lock (
    .clk(clk), .rst_n(rst_n_clk), .en(ld_en), .out_win(out_win),
    .lock_n(lock_n), .lock_m(lock_m), .locked(lock_i)
  );
  assign locked = lock_i;

  // band at the oscillator: registered, so a search step, the sequencer's
  // slip or an override reaches the bank glitch-free. slip (the phase
  // alignment before the loop closes, see sequencer.sv) sets the band next
  // to the search's result: one code slower, or 14 when the result is 15,
  // which has no slower neighbour. Never under the override.
  // BAND_RESET: band_search's first trial, so the first test sees no band
  // change; apb_regs resets icp to the table's reset entry of this band.
  localparam logic [3:0] BAND_RESET = 4'd8;
  logic [3:0] slip_band;
  assign slip_band = (search_band == 4'd15) ? 4'd14 : search_band + 4'd1;
  always_ff @(posedge clk or negedge rst_n_clk)
    if (!rst_n_clk)       band <= BAND_RESET;
    else if (band_ovr_en) band <= band_ovr;
    else if (slip)        band <= slip_band;
    else                  band <= search_band;

  // direction of a failed search; loss-of-lock count (saturating, cleared
  // by clear_lol and while enable is low)
  always_ff @(posedge clk or negedge rst_n_clk)
    if (!rst_n_clk) begin
      cal_dir   <= 1'b0;
      lol_count <= '0;
    end else begin
      if (search_fail) cal_dir <= search_dir;
      else if (!enable || restart) cal_dir <= 1'b0;
      if (clear_lol || !enable) lol_count <= '0;
      else if (lol && lol_count != 8'hFF) lol_count <= lol_count + 1'b1;
    end

  apb_regs #(.BAND_RESET(BAND_RESET)) u_apb (
    .clk(clk), .rst_n(rst_n_clk),
    .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
    .prdata(prdata), .pready(pready), .pslverr(pslverr),
    .enable(enable), .restart(restart), .clear_lol(clear_lol),
    .band_ovr_en(band_ovr_en), .band_ovr(band_ovr), .lock_n(lock_n), .lock_m(lock_m),
    .st_state(state), .st_band(band), .st_locked(lock_i), .st_cal_done(cal_done),
    .st_cal_fail(cal_fail), .st_cal_dir(cal_dir), .st_lock_fail(lock_fail),
    .st_acq_timeouts(acq_timeouts), .st_lol_count(lol_count),
    .ssc_en(ssc_en), .ssc_depth(ssc_depth), .ssc_period(ssc_period),
    .frac_en(frac_en), .frac_word(frac_word),
    .st_dsm_on(dsm_on), .st_ssc_run(ssc_run),
    .band(band), .icp(icp)
  );

  // ---------------- spread-spectrum and fixed-fraction modes ----------------
  // the profile runs in the sequencer's locked state (state 7)
  ssc_ctrl u_ssc (
    .clk(clk), .rst_n(rst_n_clk), .rst_n_async(rst_n), .rst_div(rst_div), .fb(fb),
    .ssc_en(ssc_en), .ssc_depth(ssc_depth), .ssc_period(ssc_period),
    .frac_en(frac_en), .frac_word(frac_word), .seq_locked(state == 4'd7),
    .ph_adv(ph_adv), .ph_n(ph_n), .st_dsm_on(dsm_on), .st_ssc_run(ssc_run)
  );

  // search_busy is for debug probes only
  logic unused_ok;
  assign unused_ok = search_busy;
endmodule
