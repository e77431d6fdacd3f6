// tb_logic: self-checking bench of the Slorq logic (pll_ctrl) closed around
// the real-number model of the analog top (pll_analog_model, with the
// corner include slorq_params.svh found on the include path).
//
// Cases (each counted in `cases`; every failed check adds one to
// `failures` and prints a line "FAIL: case: what"):
//   lock_122, lock_125, lock_128  enable to lock at each reference: lock
//       within 10 us, calibration done and not failed, status agrees with
//       the outputs, icp = table[band], the oscillator within 100 ppm of 32
//       fref and vtune inside 0.45 to 1.35 V after 2 us of lock, and the
//       search done once (no second search)
//       lock_125 runs with a non-uniform pump table (the reset codes on even
//       bands, each odd band moved by 1 or 2 codes off both its neighbours:
//       every two neighbours differ, checked), written and read back,
//       and checks icp against it; the others run with the reset table
//   lock_b0 (134.26 MHz), lock_b15 (114.2 MHz)  locks in the end bands: the
//       search ends on band 0 / 15 and the end band's failure test passes
//       (references outside 122 to 128 MHz: no lock-time limit; the other
//       checks of a lock case). 134.26 MHz puts band 0 within 0.01 % of the
//       reference at the hold voltage and band 1 1.25 % below it; 114.2
//       MHz puts band 15 0.19 % below it (the band-15 test's sure pass and
//       the search's sure high both hold; rtl/band_search.sv)
//   range_high (140 MHz), range_low (110 MHz), and just outside each end:
//       range_high_135p9, range_high_136p1 (beyond band 0's 135.77 MHz at
//       1.4 V) and range_low_112p9 (below band 15's 113.05 MHz at 0.4 V)
//       out of reach of every band at this corner, and range_high_135p1,
//       where band 0 would need 0.60 % above its hold frequency (vtune near
//       1.2 V), beyond the 0.39 % past which band 0's end test fails for
//       certain (rtl/band_search.sv: a reference the loop might hold, refused
//       by the rule; a margin of 0.78 % would pass it for certain), and
//       range_low_113p5, 0.43 % below band 15's hold frequency (113.99 MHz
//       at this corner; band 15 reaches 113.05 MHz at 0.4 V): beyond the
//       0.39 % past which band 15's end test fails for certain, and at the
//       window's end its count is exactly its threshold's (N = 257 of 256
//       reference cycles, the accumulator 0), so the test's ">= 0" there
//       decides it: cal_fail set with its direction, state 8, the band at
//       the end it stopped on (0 / 15), never locked, the controls on
//   lol_relock  a step of the reference from 125 to 127 MHz while locked
//       (beyond what the band follows): loss of lock seen (lol_count 1), one
//       new search, relock on a band between those of 125 and 128 MHz;
//       clear_lol; restart (a new power-up and search, and lock)
//   lol_enable  the loss-of-lock count over an enable cycle: lock at 125
//       MHz, the same step to 127 MHz, the loss seen and lol_count above 0,
//       enable low then high (no clear_lol): lol_count reads 0
//   regs  register access: id, reset values (the pump table's from
//       +icp_reset, which the runner reads from regmap/pump_table.json), the
//       16 table entries written (16 different codes) and read back, icp =
//       table[band] for each of the 16 bands under the band override, and
//       the icp override, lock thresholds (lock_n's 6 bits), pslverr on an
//       unmapped address and on a write to status, restart
//   reset_mid  rst_n during the search and during lock: every output back
//       to its reset value at once (icp to the reset table's entry of the
//       band's reset value 8), registers to their reset values, then a lock
//       again
//   band_ovr  band override: no search (state 5 never seen), the band is the
//       override, lock at 125 MHz with the band found by lock_125
//   align_timeout  the sequencer's phase alignment when no sample comes
//       inside the retiming window: lock_smp's synchronised sample is forced
//       outside from ACQUIRE on (band overridden to lock_125's), so the
//       alignment must end at its bound (T_AL_MAX cycles, not sooner), hold
//       the divider once (T_RST cycles) with cal_hold high, release it,
//       release cal_hold after it, and lock once the force is lifted
//   lock_count  the lock detector's thresholds counted exactly, at two
//       settings (lock_n 5, lock_m 3; lock_n 63, lock_m 1): its synchronised
//       input forced sample by sample with the loop closed (band
//       overridden): lock_n - 1 samples inside, one outside (the run starts
//       again), then lock at exactly the lock_n-th inside; lock_m - 1
//       outside, one inside, then loss at exactly the lock_m-th outside
//   lock_n63  lock at 122 MHz with lock_n = 63 (the field's largest):
//       within 10 us, with the checks of a lock case
//   retry_lock  the detector's input forced outside until the first
//       acquisition has timed out: status acq_timeouts 1 and a second
//       search, then (force lifted) lock with acq_timeouts back to 0
//   lock_fail  the detector's input forced outside throughout (the loop
//       locks, the logic cannot see it): three acquisitions, three
//       searches, then state 8 with lock_fail and acq_timeouts 3, cal_fail
//       low, cal_hold high; enable low clears both
//   count_window  the run's count windows and alignments, summed: at least
//       one window seen, one test that ran to its end, the longest count
//       WIN cycles, at least one alignment checked
// Every search's counting window drives the model's count_window hook
// (below), so the model's assertions on it (no band change inside a count,
// no count opened within VCO_SETTLE_S of a band change) run on every test;
// the bench checks that no test counts longer than WIN cycles, that the
// tests that ran to their end (no early decision) counted exactly WIN, and
// that at least one did, and that every window opened at least
// SETTLE_NEED_NS after the band last changed. Every phase alignment after a
// search is checked on its slipped band (the result's slower neighbour, 14
// for 15) and, below band 15, on the oscillator running below 32 fref.
// Every lock case also checks the phase error on which the loop closed
// (the first whole reference cycle after cal_hold falls: UP's time minus
// DN's): at most 0.25 of a period (the alignment's bound; docs/failures/
// rn-vtune-excursion-at-release.md).
// The model's own assertions (n_err of pll_analog_model) count as failures.
// Figures: lock_time_122_us, lock_time_125_us, lock_time_128_us,
// band_122, band_125, band_128, vtune_122_v, ..., count_settle_min_ns,
// count_cycles_max, count_tests, count_full_tests, slip_checks, then cases
// and failures.
`timescale 1ns/1fs
`include "slorq_params.svh"

module tb_logic;
  // ---------------- reference ----------------
  real  fref_hz = 125e6;
  logic ref_clk = 1'b0;
  initial forever begin
    #(0.5e9 / fref_hz) ref_clk = 1'b1;
    #(0.5e9 / fref_hz) ref_clk = 1'b0;
  end

  // ---------------- DUT and model ----------------
  logic        rst_n;          // x until the run asserts it (a real edge for the flops)
  logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [7:0]  paddr = '0;
  logic [31:0] pwdata = '0;
  logic [31:0] prdata;
  logic        pready, pslverr, pclk;
  logic        fb, lock_smp;
  logic [3:0]  band, icp;
  logic        cal_hold, en_bias, en_vco, en_cp, rst_div, locked, cal_fail;
  real         vtune, fosc_hz;

  pll_ctrl u_ctrl (
    .clk_ref(ref_clk), .rst_n(rst_n),
    .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
    .prdata(prdata), .pready(pready), .pslverr(pslverr), .pclk(pclk),
    .fb(fb), .lock_smp(lock_smp),
    .band(band), .icp(icp), .cal_hold(cal_hold), .en_bias(en_bias), .en_vco(en_vco),
    .en_cp(en_cp), .rst_div(rst_div), .locked(locked), .cal_fail(cal_fail)
  );

  // out-of-range references are fed on purpose: the bench checks the range
  pll_analog_model #(.CHECK_REF_RANGE(0), .CHECK_VTUNE(1)) u_ana (
    .\ref (ref_clk), .fb(fb), .lock_smp(lock_smp), .band(band), .icp(icp),
    .cal_hold(cal_hold), .en_bias(en_bias), .en_vco(en_vco), .en_cp(en_cp),
    .rst_div(rst_div), .vtune(vtune), .fosc_hz(fosc_hz)
  );

  // ---------------- bookkeeping ----------------
  int    failures = 0;
  int    cases = 0;

  // the phase error on which the loop closed (rel_err_ns, n_rel)
  `include "release_err.svh"
  string cname = "";
  logic [63:0] icp_reset;
  int    n_search = 0;              // searches started (sequencer enters state 5)
  logic  saw_search = 1'b0;
  always @(posedge pclk)
    if (u_ctrl.u_seq.search_start) n_search++;
  always @(posedge pclk)
    if (u_ctrl.state == 4'd5) saw_search = 1'b1;

  // ---------------- the model's count window ----------------
  // band_search's test adds, at each clk edge in S_MEAS, the fb edges
  // between the crossing's first-stage samples three and two clk edges
  // before (two sync2 stages and bin_prev). The window of counted fb edges
  // therefore opens at the clk edge where S_SETTLE's counter reaches
  // SETTLE - 2 and closes at the test's decision (a superset by two
  // cycles at its end; the band changes two cycles after the decision).
  // States of band_search: 1 S_SETTLE, 2 S_MEAS.
  // (band_search's parameters, read where they are used: a hierarchical
  // name is not a constant in Icarus)
  int BS_SETTLE, BS_WIN, BS_EARLY;
  initial begin
    BS_SETTLE = u_ctrl.u_search.SETTLE;
    BS_WIN    = u_ctrl.u_search.WIN;
    BS_EARLY  = u_ctrl.u_search.EARLY;
  end
  // the oscillator bench's slowest settling to 0.01 % after a band change
  // (transistors, settle_b7b8_0p01pct_ns at slow, 44.8 ns), twice
  localparam real   SETTLE_NEED_NS = 90.0;
  real t_band_chg = -1.0e9;
  real count_settle_min_ns = 1.0e9;
  int  count_cycles_max = 0, count_tests = 0, count_full_tests = 0, n_acc = 0;
  bit  bs_decided, bs_early;
  always @(band) t_band_chg = $realtime;
  always @(posedge pclk) begin
    #0.01;   // after this edge's updates
    if (u_ana.count_window !== 1'b1) begin
      if (u_ctrl.u_search.st == 2'd1 && u_ctrl.u_search.t == 8'(BS_SETTLE - 2)) begin
        u_ana.count_window = 1'b1;
        n_acc = 0;
        count_tests++;
        if ($realtime - t_band_chg < count_settle_min_ns) count_settle_min_ns = $realtime - t_band_chg;
        check($realtime - t_band_chg >= SETTLE_NEED_NS,
              $sformatf("a count opened %0.1f ns after a band change (at least %0.1f ns)",
                        $realtime - t_band_chg, SETTLE_NEED_NS));
      end
    end else if (u_ctrl.u_search.st == 2'd2) n_acc++;
    else if (u_ctrl.u_search.st != 2'd1) begin
      // the test ended: decided (S_NEXT after a search test; done or fail
      // after an end band's test) or aborted by the sequencer
      u_ana.count_window = 1'b0;
      bs_decided = (u_ctrl.u_search.st == 2'd3) || u_ctrl.u_search.done || u_ctrl.u_search.fail;
      if (n_acc > count_cycles_max) count_cycles_max = n_acc;
      check(n_acc <= BS_WIN, $sformatf("a test counted %0d clk cycles, more than WIN = %0d", n_acc, BS_WIN));
      // acc holds the accumulator at the decision (and acc15 band 15's, in
      // trial 15's test, which ends when both are decided): within EARLY,
      // the test ran to its end
      bs_early = u_ctrl.u_search.acc >= BS_EARLY || u_ctrl.u_search.acc <= -BS_EARLY ||
                 (u_ctrl.u_search.trial == 4'd15 && !u_ctrl.u_search.endtest &&
                  (u_ctrl.u_search.acc15 >= BS_EARLY || u_ctrl.u_search.acc15 <= -BS_EARLY));
      if (bs_decided && !bs_early) begin
        count_full_tests++;
        check(n_acc == BS_WIN, $sformatf("a test with no early decision counted %0d clk cycles, not WIN = %0d",
                                         n_acc, BS_WIN));
      end
    end
  end

  // ---------------- the phase alignment's slip ----------------
  // In each search's alignment (P_SLIP, band not overridden), once its
  // skip of T_AL_SKIP cycles has passed: the band at the oscillator is the
  // search's result's slower neighbour (14 for 15), and below 15 the
  // oscillator runs below 32 fref (the feedback loses phase, so the error
  // passes through zero). Checked once an alignment; slip_checks counts them.
  int  SEQ_AL_SKIP;
  initial SEQ_AL_SKIP = u_ctrl.u_seq.T_AL_SKIP;
  int  slip_checks = 0;
  always @(posedge pclk) begin
    logic [3:0] res, want;
    #0.02;
    if (u_ctrl.u_seq.slip === 1'b1 && u_ctrl.band_ovr_en === 1'b0 && u_ctrl.u_seq.cnt == 11'(SEQ_AL_SKIP)) begin
      res  = u_ctrl.search_band;
      want = (res == 4'd15) ? 4'd14 : res + 4'd1;
      slip_checks++;
      check(band == want, $sformatf("band %0d in the alignment after a search that found %0d, not %0d", band, res, want));
      if (res != 4'd15)
        check(fosc_hz < 32.0 * fref_hz, $sformatf("oscillator %0.4f GHz in the alignment, not below 32 fref (%0.4f GHz)",
                                                  fosc_hz * 1e-9, 32e-9 * fref_hz));
    end
  end

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL: %s: %s", cname, what);
      $fflush();
    end
  endtask

  task automatic begin_case(input string n);
    cname = n;
    cases++;
    $display("# case %s at %0.3f us", n, $realtime * 1e-3);
    $fflush();
  endtask

  // ---------------- APB3 master on pclk ----------------
  task automatic apb_write(input logic [7:0] a, input logic [31:0] d, output logic err);
    @(posedge pclk); #1;
    psel = 1'b1; penable = 1'b0; pwrite = 1'b1; paddr = a; pwdata = d;
    @(posedge pclk); #1;
    penable = 1'b1;
    do @(posedge pclk); while (pready !== 1'b1);
    err = pslverr;
    #1 psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
  endtask

  task automatic apb_read(input logic [7:0] a, output logic [31:0] d, output logic err);
    @(posedge pclk); #1;
    psel = 1'b1; penable = 1'b0; pwrite = 1'b0; paddr = a;
    @(posedge pclk); #1;
    penable = 1'b1;
    do @(posedge pclk); while (pready !== 1'b1);
    d = prdata;
    err = pslverr;
    #1 psel = 1'b0; penable = 1'b0;
  endtask

  task automatic wr(input logic [7:0] a, input logic [31:0] d);
    logic e;
    apb_write(a, d, e);
    check(e === 1'b0, $sformatf("pslverr on a write to 0x%02h", a));
  endtask

  task automatic rd(input logic [7:0] a, output logic [31:0] d);
    logic e;
    apb_read(a, d, e);
    check(e === 1'b0, $sformatf("pslverr on a read of 0x%02h", a));
    check(!$isunknown(d), $sformatf("unknown bits read from 0x%02h: %h", a, d));
  endtask

  localparam logic [7:0] A_CTRL = 8'h00, A_STATUS = 8'h04, A_LOCK = 8'h08, A_ID = 8'h0C,
                         A_TAB0 = 8'h10, A_TAB1 = 8'h14;

  function automatic logic [3:0] tab_of(input logic [63:0] t, input logic [3:0] b);
    return t[4*b +: 4];
  endfunction

  // a non-uniform pump table: the reset codes on even bands; on each odd
  // band the first of its reset code +1, -1, +2, -2 (within 1 to 15) that
  // differs from both even neighbours' codes, so that every two neighbours
  // differ whatever the reset table holds, and a pump code taken from a
  // neighbouring entry is seen
  function automatic logic [63:0] alt_table(input logic [63:0] t);
    logic [63:0] r;
    int c, lo, hi;
    int steps [4] = '{1, -1, 2, -2};
    r = t;
    for (int b = 1; b < 16; b += 2) begin
      lo = t[4*(b-1) +: 4];
      hi = (b < 15) ? int'(t[4*(b+1) +: 4]) : -1;
      for (int k = 0; k < 4; k++) begin
        c = int'(t[4*b +: 4]) + steps[k];
        if (c >= 1 && c <= 15 && c != lo && c != hi) begin
          r[4*b +: 4] = 4'(c);
          break;
        end
      end
    end
    return r;
  endfunction

  task automatic write_table(input logic [63:0] t);
    logic [31:0] d;
    wr(A_TAB0, t[31:0]);
    wr(A_TAB1, t[63:32]);
    rd(A_TAB0, d); check(d == t[31:0], $sformatf("table 0-7 read back %h, written %h", d, t[31:0]));
    rd(A_TAB1, d); check(d == t[63:32], $sformatf("table 8-15 read back %h, written %h", d, t[63:32]));
  endtask

  // the lock detector's input (lock_smp synchronised, u_ctrl.out_win),
  // forced by the cases that count its thresholds or keep lock from it
  logic ow_force = 1'b1;

  // drive the detector's input to v for up to `count` clk cycles, one
  // sample a cycle (set after a falling edge of pclk, sampled at the rising
  // one); k: the sample (1..count) at whose edge locked changed, 0 if none
  task automatic samples(input logic v, input int count, output int k);
    logic l0;
    bit   moved;
    l0 = locked;
    k = 0;
    moved = 1'b0;
    for (int i = 1; i <= count && !moved; i++) begin
      @(negedge pclk); ow_force = v;
      @(posedge pclk); #0.1;
      if (locked !== l0) begin k = i; moved = 1'b1; end
    end
  endtask

  // lock after exactly n samples inside, loss after exactly m outside, each
  // after a run cut one short; the detector's input forced (ow_force)
  task automatic count_thresholds(input int n, input int m);
    int k; bit ok;
    ok = 1'b0;
    fork
      begin wait (u_ctrl.ld_en === 1'b1); ok = 1'b1; end
      #20_000;
    join_any
    disable fork;
    check(ok, "the lock detector not enabled within 20 us");
    check(locked === 1'b0, "locked before any sample inside the window");
    if (n > 1) begin
      samples(1'b0, n - 1, k);
      check(k == 0, $sformatf("lock declared at sample %0d of %0d inside (lock_n %0d)", k, n - 1, n));
    end
    samples(1'b1, 1, k);
    samples(1'b0, n + 1, k);
    check(k == n, $sformatf("lock declared after %0d samples inside, not lock_n = %0d", k, n));
    $display("lock_after_%0d_samples = %0d", n, k);
    if (m > 1) begin
      samples(1'b1, m - 1, k);
      check(k == 0, $sformatf("loss declared at sample %0d of %0d outside (lock_m %0d)", k, m - 1, m));
      samples(1'b0, 1, k);
      check(k == 0, "loss declared on a sample inside the window");
    end
    samples(1'b1, m + 1, k);
    check(k == m, $sformatf("loss declared after %0d samples outside, not lock_m = %0d", k, m));
    $display("loss_after_%0d_samples = %0d", m, k);
    // the sequencer searches again (acquires again under the override)
    ok = 1'b0;
    fork
      begin wait (u_ctrl.ld_en === 1'b0); ok = 1'b1; end
      #1_000;
    join_any
    disable fork;
    check(ok, "the lock detector still enabled 1 us after the loss");
  endtask

  // wait for lock; t_us from now
  task automatic wait_lock(input real timeout_us, output bit ok, output real t_us);
    real t0;
    t0 = $realtime;
    ok = 1'b0;
    fork
      begin wait (locked === 1'b1); ok = 1'b1; end
      #(timeout_us * 1e3);
    join_any
    disable fork;
    t_us = ($realtime - t0) * 1e-3;
  endtask

  task automatic set_fref(input real f);
    fref_hz = f;
    repeat (4) @(posedge ref_clk);
  endtask

  // enable to lock at one reference, with the checks of a lock case
  // in_spec: the reference lies in 122 to 128 MHz, where the 10 us limit holds
  task automatic lock_case(input real f, input string tag, input logic [63:0] tab, input bit in_spec,
                           output logic [3:0] band_found);
    bit ok; real t_us; logic [31:0] st; int n0; real err_ppm;
    begin_case({"lock_", tag});
    set_fref(f);
    n0 = n_search;
    wr(A_CTRL, 32'h1);
    wait_lock(30.0, ok, t_us);
    check(ok, "no lock within 30 us");
    if (in_spec) check(t_us <= 10.0, $sformatf("lock took %0.3f us (limit 10 us)", t_us));
    $display("lock_time_%s_us = %0.4f", tag, t_us);
    rd(A_STATUS, st);
    check(st[3:0] == 4'd7, $sformatf("state %0d, not 7 (locked)", st[3:0]));
    check(st[16] == 1'b1 && st[17] == 1'b1 && st[18] == 1'b0 && st[20] == 1'b0 && st[22:21] == 2'd0,
          $sformatf("status locked/cal_done/cal_fail/lock_fail = %b%b%b%b, acq_timeouts %0d, not 1100 and 0",
                    st[16], st[17], st[18], st[20], st[22:21]));
    check(st[11:8] == band, "status band differs from the band output");
    check(icp == tab_of(tab, band), $sformatf("icp %0d, table[band %0d] = %0d", icp, band, tab_of(tab, band)));
    check(cal_hold === 1'b0 && en_bias && en_vco && en_cp && rst_div, "controls not all on / cal_hold not released");
    #2000;
    err_ppm = (fosc_hz / (32.0 * fref_hz) - 1.0) * 1e6;
    check(locked === 1'b1, "lock not held for 2 us");
    check(err_ppm < 100.0 && err_ppm > -100.0, $sformatf("fosc %0.1f ppm off 32 fref after 2 us of lock", err_ppm));
    check(vtune > 0.45 && vtune < 1.35, $sformatf("vtune %0.3f V not well inside 0.4 to 1.4 V", vtune));
    check(n_search - n0 == 1, $sformatf("%0d searches, not 1", n_search - n0));
    check(rel_err_ns <= 0.25e9 / f && rel_err_ns >= -0.25e9 / f,
          $sformatf("the loop closed on a phase error of %0.3f ns (more than 0.25 of a period)", rel_err_ns));
    $display("band_%s = %0d", tag, band);
    $display("release_err_%s_ns = %0.4f", tag, rel_err_ns);
    $display("vtune_%s_v = %0.4f", tag, vtune);
    band_found = band;
    wr(A_CTRL, 32'h0);
    #200;
    check(!en_bias && !en_vco && !en_cp && !rst_div && !cal_hold, "enable low left a control on");
  endtask

  task automatic range_case(input real f, input string tag, input bit dir, input logic [3:0] end_band);
    bit ok; real t_us; logic [31:0] st;
    begin_case({"range_", tag});
    set_fref(f);
    wr(A_CTRL, 32'h1);
    wait_lock(20.0, ok, t_us);
    check(!ok, "locked where the calibration must fail (a reference beyond the end band's test)");
    rd(A_STATUS, st);
    check(st[18] == 1'b1 && cal_fail === 1'b1, "cal_fail not set");
    check(st[19] == dir, $sformatf("cal_dir %0d, not %0d", st[19], dir));
    check(st[3:0] == 4'd8, $sformatf("state %0d, not 8 (failed)", st[3:0]));
    check(st[17] == 1'b0, "cal_done set on a failed search");
    check(band == end_band, $sformatf("ended on band %0d, not %0d", band, end_band));
    check(cal_hold === 1'b1, "cal_hold released after a failed search");
    $display("cal_fail_%s = %0d", tag, st[18]);
    wr(A_CTRL, 32'h0);
    #200;
    rd(A_STATUS, st);
    check(st[18] == 1'b0 && st[3:0] == 4'd0, "cal_fail or state not cleared by enable low");
  endtask

  // ---------------- the run ----------------
  logic [3:0] b122, b125, b128, bx;
  logic [63:0] alt;
  logic [31:0] d;
  logic e;
  bit ok;
  real t_us;

  initial begin
    if (!$value$plusargs("icp_reset=%h", icp_reset)) begin
      $display("FAIL: setup: no +icp_reset=<64-bit hex> (the pump table's codes, band 15 first)");
      failures++;
      icp_reset = 'x;
    end
    #1 rst_n = 1'b0;
    #100 rst_n = 1'b1;
    #100;

    // ---- registers at reset, table, override, errors ----
    begin_case("regs");
    rd(A_ID, d);   check(d == 32'h510A_0002, $sformatf("id %h, not 510A0002", d));
    rd(A_CTRL, d); check(d == 32'h0008_0000, $sformatf("ctrl reset %h, not 00080000", d));
    rd(A_LOCK, d); check(d == 32'h0000_0420, $sformatf("lock_cfg reset %h, not 00000420", d));
    rd(A_STATUS, d); check(d == 32'h0000_0800, $sformatf("status after reset %h, not 00000800 (off, band 8)", d));
    rd(A_TAB0, d); check(d == icp_reset[31:0], $sformatf("table 0-7 reset %h, pump table %h", d, icp_reset[31:0]));
    rd(A_TAB1, d); check(d == icp_reset[63:32], $sformatf("table 8-15 reset %h, pump table %h", d, icp_reset[63:32]));
    check(icp == icp_reset[4*8 +: 4], $sformatf("icp %0d after reset, not table[8]", icp));
    check(band == 4'd8, $sformatf("band %0d after reset, not 8", band));
    // 16 different codes (band 15 takes 1): every entry distinguishable
    write_table(64'h1FED_CBA9_8765_4321);
    @(posedge pclk); @(posedge pclk);
    check(icp == 4'h9, $sformatf("icp %0d, table[8] = 9", icp));     // band rests at 8 after reset
    // icp = table[band] for every band, the band set by the override
    for (int b = 0; b < 16; b++) begin
      logic [3:0] want;
      want = tab_of(64'h1FED_CBA9_8765_4321, 4'(b));
      wr(A_CTRL, 32'h10 | (b << 8));
      @(posedge pclk); @(posedge pclk); #1;
      check(band == 4'(b) && icp == want, $sformatf("band %0d icp %0d under the band override %0d, table entry %0d",
                                                    band, icp, b, want));
    end
    wr(A_CTRL, 32'h0);
    wr(A_CTRL, 32'h0003_1000);   // icp override, code 3
    @(posedge pclk); @(posedge pclk);
    check(icp == 4'd3, $sformatf("icp %0d under override 3", icp));
    rd(A_CTRL, d); check(d == 32'h0003_1000, $sformatf("ctrl read back %h", d));
    wr(A_CTRL, 32'h0000_0000);
    wr(A_LOCK, 32'h0000_0A20);
    rd(A_LOCK, d); check(d == 32'h0000_0A20, $sformatf("lock_cfg read back %h", d));
    wr(A_LOCK, 32'hFFFF_FFFF);
    rd(A_LOCK, d); check(d == 32'h0000_FF3F, $sformatf("lock_cfg read back %h after all ones, not 0000FF3F (lock_n 6 bits)", d));
    apb_write(8'h40, 32'hFFFF_FFFF, e); check(e === 1'b1, "no pslverr on a write to an unmapped address");
    apb_read(8'h40, d, e);  check(e === 1'b1, "no pslverr on a read of an unmapped address");
    apb_write(A_STATUS, 32'hFFFF_FFFF, e); check(e === 1'b1, "no pslverr on a write to status");
    apb_write(A_ID, 32'h0, e); check(e === 1'b1, "no pslverr on a write to id");
    rd(A_ID, d); check(d == 32'h510A_0002, "id changed by a write");
    rd(A_STATUS, d); check(d[3:0] == 4'd0, "status changed by a write");
    // back to the pump table's values and the default thresholds
    wr(A_TAB0, icp_reset[31:0]);
    wr(A_TAB1, icp_reset[63:32]);
    wr(A_LOCK, 32'h0000_0420);

    // ---- lock at the three references (125 MHz with the non-uniform table) ----
    lock_case(122e6, "122", icp_reset, 1'b1, b122);
    alt = alt_table(icp_reset);
    for (int b = 0; b < 15; b++)
      check(tab_of(alt, 4'(b)) != tab_of(alt, 4'(b + 1)),
            $sformatf("the non-uniform table has equal entries at bands %0d and %0d", b, b + 1));
    write_table(alt);
    lock_case(125e6, "125", alt, 1'b1, b125);
    write_table(icp_reset);
    lock_case(128e6, "128", icp_reset, 1'b1, b128);
    check(b122 >= b125 && b125 >= b128, $sformatf("bands %0d, %0d, %0d at 122, 125, 128 MHz: a higher reference must not take a higher code",
                                                    b122, b125, b128));

    // ---- locks in the end bands ----
    lock_case(134.26e6, "b0", icp_reset, 1'b0, bx);
    check(bx == 4'd0, $sformatf("locked on band %0d at 134.26 MHz, not 0", bx));
    lock_case(114.2e6, "b15", icp_reset, 1'b0, bx);
    check(bx == 4'd15, $sformatf("locked on band %0d at 114.2 MHz, not 15", bx));

    // ---- out of reach on both sides, far and just outside ----
    range_case(140e6, "high", 1'b1, 4'd0);
    range_case(135.9e6, "high_135p9", 1'b1, 4'd0);
    range_case(136.1e6, "high_136p1", 1'b1, 4'd0);
    range_case(135.1e6, "high_135p1", 1'b1, 4'd0);
    range_case(110e6, "low", 1'b0, 4'd15);
    range_case(112.9e6, "low_112p9", 1'b0, 4'd15);
    range_case(113.5e6, "low_113p5", 1'b0, 4'd15);

    // ---- loss of lock and relock ----
    begin_case("lol_relock");
    set_fref(125e6);
    wr(A_CTRL, 32'h1);
    wait_lock(30.0, ok, t_us);
    check(ok, "no first lock");
    #1000;
    rd(A_STATUS, d); check(d[31:24] == 8'd0, $sformatf("lol_count %0d before the step", d[31:24]));
    begin
      int n0; bit lost;
      n0 = n_search;
      @(posedge ref_clk); fref_hz = 127e6;   // a step of +1.6 %: beyond what the loop follows in band
      lost = 1'b0;
      fork
        begin wait (locked === 1'b0); lost = 1'b1; end
        #3000;
      join_any
      disable fork;
      check(lost, "lock not lost after a reference step from 125 to 127 MHz");
      wait_lock(30.0, ok, t_us);
      check(ok, "no relock within 30 us after the loss");
      $display("relock_time_us = %0.4f", t_us);
      rd(A_STATUS, d);
      check(d[31:24] == 8'd1, $sformatf("lol_count %0d, not 1", d[31:24]));
      check(n_search - n0 == 1, $sformatf("%0d searches after the loss, not 1", n_search - n0));
      check(band <= b125 && band >= b128,
            $sformatf("relocked at 127 MHz on band %0d, outside the bands of 125 and 128 MHz (%0d, %0d)", band, b125, b128));
      $display("band_127 = %0d", band);
      wr(A_CTRL, 32'h4 | 32'h1);    // clear_lol
      rd(A_STATUS, d); check(d[31:24] == 8'd0, "lol_count not cleared by clear_lol");
    end
    // restart: back through the power-up and a new search, lock again
    begin
      int n0;
      n0 = n_search;
      wr(A_CTRL, 32'h2 | 32'h1);
      #50;
      check(locked === 1'b0, "restart left lock asserted");
      wait_lock(30.0, ok, t_us);
      check(ok && n_search - n0 == 1, "no new search and lock after restart");
    end
    wr(A_CTRL, 32'h0);
    #200;

    // ---- the loss-of-lock count over an enable cycle ----
    begin_case("lol_enable");
    set_fref(125e6);
    wr(A_CTRL, 32'h1);
    wait_lock(30.0, ok, t_us);
    check(ok, "no first lock");
    #1000;
    begin
      bit lost;
      @(posedge ref_clk); fref_hz = 127e6;
      lost = 1'b0;
      fork
        begin wait (locked === 1'b0); lost = 1'b1; end
        #3000;
      join_any
      disable fork;
      check(lost, "lock not lost after a reference step from 125 to 127 MHz");
      #200;
      rd(A_STATUS, d);
      check(d[31:24] > 8'd0, "lol_count 0 after a loss of lock");
      $display("lol_count_before_enable_low = %0d", d[31:24]);
      wr(A_CTRL, 32'h0);
      #200;
      wr(A_CTRL, 32'h1);
      rd(A_STATUS, d);
      check(d[31:24] == 8'd0, $sformatf("lol_count %0d after enable low then high, not 0", d[31:24]));
    end
    wr(A_CTRL, 32'h0);
    #200;

    // ---- reset during operation ----
    begin_case("reset_mid");
    set_fref(125e6);
    wr(A_TAB0, 32'h7777_7777);            // must come back to the pump table after reset
    wr(A_CTRL, 32'h1);
    wait (u_ctrl.state == 4'd5);
    #700;                                  // in the middle of the search
    // the reset ends the count under way (band_search is cleared, the band
    // goes to 8): the hook is closed first, as the search's window is
    u_ana.count_window = 1'b0;
    rst_n = 1'b0;
    #1;
    check(!en_bias && !en_vco && !en_cp && !rst_div && !cal_hold && !locked && !cal_fail,
          "controls not off at once in reset (search)");
    check(band == 4'd8 && icp == icp_reset[4*8 +: 4],
          $sformatf("band %0d icp %0d in reset, not band 8 and the reset table's entry 8 (%0d)",
                    band, icp, icp_reset[4*8 +: 4]));
    check(!($isunknown(band) || $isunknown(icp) || $isunknown(prdata) || $isunknown(pready) || $isunknown(pslverr)), $sformatf("unknown outputs in reset: band %b icp %b prdata %h pready %b pslverr %b", band, icp, prdata, pready, pslverr));
    #100 rst_n = 1'b1;
    #100;
    rd(A_CTRL, d); check(d == 32'h0008_0000, "ctrl not at its reset value after reset");
    rd(A_TAB0, d); check(d == icp_reset[31:0], "table not back to the pump table after reset");
    rd(A_STATUS, d); check(d[3:0] == 4'd0, "state not off after reset");
    wr(A_CTRL, 32'h1);
    wait_lock(30.0, ok, t_us);
    check(ok, "no lock after reset in the search");
    #500;
    rst_n = 1'b0;                          // now in lock
    #1;
    check(!en_bias && !en_vco && !en_cp && !rst_div && !cal_hold && !locked,
          "controls not off at once in reset (lock)");
    #100 rst_n = 1'b1;
    #100;
    rd(A_STATUS, d); check(d[3:0] == 4'd0 && d[16] == 1'b0, "status not reset after reset in lock");
    check(en_bias === 1'b0, "the PLL powered up by itself after reset");
    wr(A_CTRL, 32'h1);
    wait_lock(30.0, ok, t_us);
    check(ok, "no lock after reset in lock");
    wr(A_CTRL, 32'h0);
    #200;

    // ---- band override ----
    begin_case("band_ovr");
    set_fref(125e6);
    saw_search = 1'b0;
    wr(A_CTRL, 32'h1 | 32'h10 | ({28'd0, b125} << 8));
    @(posedge pclk); @(posedge pclk);
    check(band == b125, $sformatf("band %0d, override %0d", band, b125));
    wait_lock(30.0, ok, t_us);
    check(ok, "no lock with the band overridden");
    check(!saw_search, "a search ran with the band overridden");
    check(band == b125, "band moved off the override");
    rd(A_STATUS, d); check(d[17] == 1'b1 && d[11:8] == b125, "status: cal_done or band wrong under override");
    check(icp == tab_of(icp_reset, b125), "icp not table[override band]");
    $display("lock_time_ovr_us = %0.4f", t_us);
    wr(A_CTRL, 32'h0);
    #200;

    // ---- the alignment's bound: no sample inside the window ----
    begin_case("align_timeout");
    set_fref(125e6);
    begin
      real t_acq, t_rst, t_div_up, t_rel, tclk;
      int  rel0;
      tclk = 2.0e9 / fref_hz;
      rel0 = n_rel;
      wr(A_CTRL, 32'h1 | 32'h10 | ({28'd0, b125} << 8));
      wait (u_ctrl.state == 4'd6);
      force u_ctrl.out_win_ref = 1'b1;
      t_acq = $realtime;
      fork
        begin wait (rst_div === 1'b0); end
        #10_000;
      join_any
      disable fork;
      t_rst = $realtime;
      check(rst_div === 1'b0, "the divider not held within 10 us of ACQUIRE");
      check(cal_hold === 1'b1, "cal_hold not high while the divider is held");
      check(t_rst - t_acq >= (u_ctrl.u_seq.T_AL_MAX - 1) * tclk,
            $sformatf("the alignment ended %0.1f ns after ACQUIRE, before its bound of %0d cycles",
                      t_rst - t_acq, u_ctrl.u_seq.T_AL_MAX));
      release u_ctrl.out_win_ref;
      wait (rst_div === 1'b1);
      t_div_up = $realtime;
      check(t_div_up - t_rst > (u_ctrl.u_seq.T_RST - 0.5) * tclk && t_div_up - t_rst < (u_ctrl.u_seq.T_RST + 0.5) * tclk,
            $sformatf("the divider held %0.1f ns, not %0d cycles", t_div_up - t_rst, u_ctrl.u_seq.T_RST));
      check(cal_hold === 1'b1, "cal_hold released before the divider");
      wait (cal_hold === 1'b0);
      t_rel = $realtime;
      check(t_rel - t_div_up > (u_ctrl.u_seq.T_REL - 0.5) * tclk,
            $sformatf("cal_hold released %0.1f ns after the divider, not %0d cycles", t_rel - t_div_up, u_ctrl.u_seq.T_REL));
      wait_lock(30.0, ok, t_us);
      check(ok, "no lock after the alignment's bound");
      check(band == b125, "band moved off the override");
      check(rst_div === 1'b1, "the divider held after lock");
      check(n_rel - rel0 == 1, $sformatf("%0d releases of cal_hold, not 1", n_rel - rel0));
      $display("release_err_timeout_ns = %0.4f", rel_err_ns);
      $display("lock_time_timeout_us = %0.4f", (t_rel - t_acq) * 1e-3 + t_us);
    end
    wr(A_CTRL, 32'h0);
    #200;

    // ---- the lock detector's thresholds, counted exactly ----
    begin_case("lock_count");
    set_fref(125e6);
    ow_force = 1'b1;
    force u_ctrl.out_win = ow_force;
    wr(A_LOCK, 32'h0000_0305);            // lock_n 5, lock_m 3
    rd(A_LOCK, d); check(d == 32'h0000_0305, $sformatf("lock_cfg read back %h, not 00000305", d));
    wr(A_CTRL, 32'h1 | 32'h10 | ({28'd0, b125} << 8));
    count_thresholds(5, 3);
    wr(A_LOCK, 32'h0000_013F);            // lock_n 63, lock_m 1
    rd(A_LOCK, d); check(d == 32'h0000_013F, $sformatf("lock_cfg read back %h, not 0000013F", d));
    count_thresholds(63, 1);
    release u_ctrl.out_win;
    wr(A_LOCK, 32'h0000_0420);
    wr(A_CTRL, 32'h0);
    #200;

    // ---- the largest lock_n: the lock time at the slowest reference ----
    wr(A_LOCK, 32'h0000_043F);
    rd(A_LOCK, d); check(d == 32'h0000_043F, $sformatf("lock_cfg read back %h, not 0000043F", d));
    lock_case(122e6, "n63", icp_reset, 1'b1, bx);
    check(bx == b122, $sformatf("band %0d at 122 MHz with lock_n 63, lock_122 found %0d", bx, b122));
    wr(A_LOCK, 32'h0000_0420);

    // ---- one acquisition without lock, then lock ----
    begin_case("retry_lock");
    set_fref(125e6);
    begin
      int n0;
      n0 = n_search;
      ow_force = 1'b1;
      force u_ctrl.out_win = ow_force;
      wr(A_CTRL, 32'h1);
      ok = 1'b0;
      fork
        begin wait (u_ctrl.u_seq.acq_timeouts == 2'd1); ok = 1'b1; end
        #40_000;
      join_any
      disable fork;
      check(ok, "the first acquisition did not time out within 40 us");
      rd(A_STATUS, d);
      check(d[22:21] == 2'd1 && d[20] == 1'b0 && d[18] == 1'b0 && d[16] == 1'b0 && (d[3:0] == 4'd5 || d[3:0] == 4'd6),
            $sformatf("status %h after the first time-out: not acq_timeouts 1, searching, no fail", d));
      release u_ctrl.out_win;
      wait_lock(40.0, ok, t_us);
      check(ok, "no lock within 40 us after the force was lifted");
      rd(A_STATUS, d);
      check(d[3:0] == 4'd7 && d[16] == 1'b1 && d[22:21] == 2'd0 && d[20] == 1'b0,
            $sformatf("status %h in lock: not locked with acq_timeouts 0", d));
      check(n_search - n0 == 2, $sformatf("%0d searches, not 2", n_search - n0));
      check(band == b125, $sformatf("locked on band %0d, lock_125 found %0d", band, b125));
    end
    wr(A_CTRL, 32'h0);
    #200;

    // ---- no lock in three acquisitions: lock_fail ----
    begin_case("lock_fail");
    set_fref(125e6);
    begin
      int n0;
      real t0;
      n0 = n_search;
      ow_force = 1'b1;
      force u_ctrl.out_win = ow_force;
      wr(A_CTRL, 32'h1);
      t0 = $realtime;
      for (int k = 1; k <= 2; k++) begin
        ok = 1'b0;
        fork
          begin wait (u_ctrl.u_seq.acq_timeouts == 2'(k)); ok = 1'b1; end
          #40_000;
        join_any
        disable fork;
        check(ok, $sformatf("acquisition %0d did not time out within 40 us", k));
        rd(A_STATUS, d);
        check(d[22:21] == 2'(k) && d[20] == 1'b0 && d[3:0] != 4'd8,
              $sformatf("status %h after time-out %0d: not acq_timeouts %0d and going on", d, k, k));
      end
      ok = 1'b0;
      fork
        begin wait (u_ctrl.u_seq.lock_fail === 1'b1); ok = 1'b1; end
        #40_000;
      join_any
      disable fork;
      check(ok, "no lock_fail within 40 us of the second time-out");
      $display("lock_fail_time_us = %0.4f", ($realtime - t0) * 1e-3);
      #2000;
      rd(A_STATUS, d);
      check(d[3:0] == 4'd8 && d[20] == 1'b1 && d[22:21] == 2'd3,
            $sformatf("status %h: not state 8 with lock_fail and acq_timeouts 3", d));
      check(d[18] == 1'b0 && cal_fail === 1'b0 && d[17] == 1'b1 && d[16] == 1'b0 && locked === 1'b0,
            $sformatf("status %h, cal_fail output %b: not cal_done without cal_fail, unlocked", d, cal_fail));
      check(d[11:8] == band && band == b125, $sformatf("status band %0d, band %0d, lock_125 found %0d", d[11:8], band, b125));
      check(cal_hold === 1'b1 && en_bias && en_vco && en_cp && rst_div, "controls not on with vtune held after lock_fail");
      check(n_search - n0 == 3, $sformatf("%0d searches, not 3", n_search - n0));
      $display("lock_fail_acq_timeouts = %0d", d[22:21]);
      wr(A_CTRL, 32'h0);
      #200;
      rd(A_STATUS, d);
      check(d[3:0] == 4'd0 && d[20] == 1'b0 && d[22:21] == 2'd0,
            $sformatf("status %h after enable low: lock_fail or acq_timeouts not cleared", d));
      release u_ctrl.out_win;
    end

    // ---- the count windows over the whole run ----
    begin_case("count_window");
    check(count_tests > 0, "no count window seen");
    check(count_full_tests >= 1, "no test ran to its end: the window's length unchecked");
    check(count_cycles_max == BS_WIN, $sformatf("longest count %0d clk cycles, not WIN = %0d", count_cycles_max, BS_WIN));
    check(slip_checks > 0, "no phase alignment's slip checked");
    $display("slip_checks = %0d", slip_checks);
    $display("count_settle_min_ns = %0.3f", count_settle_min_ns);
    $display("count_cycles_max = %0d", count_cycles_max);
    $display("count_tests = %0d", count_tests);
    $display("count_full_tests = %0d", count_full_tests);

    // ---- the model's assertions ----
    if (u_ana.n_err != 0) begin
      failures++;
      $display("FAIL: model: %0d assertion errors in pll_analog_model", u_ana.n_err);
    end
    $display("model_errors = %0d", u_ana.n_err);
    $display("model_warnings = %0d", u_ana.n_warn);
    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end

  // a bound on simulated time: a hang is a failure, never a pass
  initial begin
    #800_000;
    $display("FAIL: bench: simulated time bound (800 us) reached in case %s", cname);
    $display("cases = %0d", cases);
    $display("failures = %0d", failures + 1);
    $finish;
  end
endmodule
