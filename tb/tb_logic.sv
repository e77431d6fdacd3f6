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
//   range_high (140 MHz), range_low (110 MHz)  out of reach of every band at
//       this corner: cal_fail set with its direction, state 8, the band at
//       the end it stopped on (0 / 15), never locked, the controls on
//   lol_relock  a step of the reference from 125 to 127 MHz while locked
//       (beyond what the band follows): loss of lock seen (lol_count 1), one
//       new search, relock on a band between those of 125 and 128 MHz;
//       clear_lol; restart (a new power-up and search, and lock)
//   regs  register access: id, reset values (the pump table's from
//       +icp_reset, which the runner reads from regmap/pump_table.json), the
//       16 table entries written and read back, icp following table[band]
//       and the override, lock thresholds, pslverr on an unmapped address and
//       on a write to status, restart
//   reset_mid  rst_n during the search and during lock: every output back
//       to its reset value at once, registers to their reset values, then
//       a lock again
//   band_ovr  band override: no search (state 5 never seen), the band is the
//       override, lock at 125 MHz with the band found by lock_125
//   align_timeout  the sequencer's phase alignment when no sample comes
//       inside the retiming window: lock_smp's synchronised sample is forced
//       outside from ACQUIRE on (band overridden to lock_125's), so the
//       alignment must end at its bound (T_AL_MAX cycles, not sooner), hold
//       the divider once (T_RST cycles) with cal_hold high, release it,
//       release cal_hold after it, and lock once the force is lifted
// Every lock case also checks the phase error on which the loop closed
// (the first whole reference cycle after cal_hold falls: UP's time minus
// DN's): at most 0.25 of a period (the alignment's bound; docs/failures/
// rn-vtune-excursion-at-release.md).
// The model's own assertions (n_err of pll_analog_model) count as failures.
// Figures: lock_time_122_us, lock_time_125_us, lock_time_128_us,
// band_122, band_125, band_128, vtune_122_v, ..., then cases and failures.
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
  task automatic lock_case(input real f, input string tag, input logic [63:0] tab,
                           output logic [3:0] band_found);
    bit ok; real t_us; logic [31:0] st; int n0; real err_ppm;
    begin_case({"lock_", tag});
    set_fref(f);
    n0 = n_search;
    wr(A_CTRL, 32'h1);
    wait_lock(30.0, ok, t_us);
    check(ok, "no lock within 30 us");
    check(t_us <= 10.0, $sformatf("lock took %0.3f us (limit 10 us)", t_us));
    $display("lock_time_%s_us = %0.4f", tag, t_us);
    rd(A_STATUS, st);
    check(st[3:0] == 4'd7, $sformatf("state %0d, not 7 (locked)", st[3:0]));
    check(st[16] == 1'b1 && st[17] == 1'b1 && st[18] == 1'b0,
          $sformatf("status locked/cal_done/cal_fail = %b%b%b, not 110", st[16], st[17], st[18]));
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
    check(!ok, "locked with the reference out of every band's reach");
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
    rd(A_ID, d);   check(d == 32'h510A_0001, $sformatf("id %h", d));
    rd(A_CTRL, d); check(d == 32'h0008_0000, $sformatf("ctrl reset %h, not 00080000", d));
    rd(A_LOCK, d); check(d == 32'h0000_0420, $sformatf("lock_cfg reset %h, not 00000420", d));
    rd(A_STATUS, d); check(d[3:0] == 4'd0 && d[18:16] == 3'b000, $sformatf("status after reset %h", d));
    rd(A_TAB0, d); check(d == icp_reset[31:0], $sformatf("table 0-7 reset %h, pump table %h", d, icp_reset[31:0]));
    rd(A_TAB1, d); check(d == icp_reset[63:32], $sformatf("table 8-15 reset %h, pump table %h", d, icp_reset[63:32]));
    check(icp == icp_reset[4*8 +: 4], $sformatf("icp %0d after reset, not table[8]", icp));
    wr(A_TAB0, 32'h8765_4321);
    wr(A_TAB1, 32'h1FED_CBA9);
    rd(A_TAB0, d); check(d == 32'h8765_4321, $sformatf("table 0-7 read back %h", d));
    rd(A_TAB1, d); check(d == 32'h1FED_CBA9, $sformatf("table 8-15 read back %h", d));
    @(posedge pclk); @(posedge pclk);
    check(icp == 4'h9, $sformatf("icp %0d, table[8] = 9", icp));     // band rests at 8 after reset
    wr(A_CTRL, 32'h0003_1000);   // icp override, code 3
    @(posedge pclk); @(posedge pclk);
    check(icp == 4'd3, $sformatf("icp %0d under override 3", icp));
    rd(A_CTRL, d); check(d == 32'h0003_1000, $sformatf("ctrl read back %h", d));
    wr(A_CTRL, 32'h0000_0000);
    wr(A_LOCK, 32'h0000_0A20);
    rd(A_LOCK, d); check(d == 32'h0000_0A20, $sformatf("lock_cfg read back %h", d));
    apb_write(8'h40, 32'hFFFF_FFFF, e); check(e === 1'b1, "no pslverr on a write to an unmapped address");
    apb_read(8'h40, d, e);  check(e === 1'b1, "no pslverr on a read of an unmapped address");
    apb_write(A_STATUS, 32'hFFFF_FFFF, e); check(e === 1'b1, "no pslverr on a write to status");
    apb_write(A_ID, 32'h0, e); check(e === 1'b1, "no pslverr on a write to id");
    rd(A_ID, d); check(d == 32'h510A_0001, "id changed by a write");
    rd(A_STATUS, d); check(d[3:0] == 4'd0, "status changed by a write");
    // back to the pump table's values and the default thresholds
    wr(A_TAB0, icp_reset[31:0]);
    wr(A_TAB1, icp_reset[63:32]);
    wr(A_LOCK, 32'h0000_0420);

    // ---- lock at the three references ----
    lock_case(122e6, "122", icp_reset, b122);
    lock_case(125e6, "125", icp_reset, b125);
    lock_case(128e6, "128", icp_reset, b128);
    check(b122 >= b125 && b125 >= b128, $sformatf("bands %0d, %0d, %0d at 122, 125, 128 MHz: a higher reference must not take a higher code",
                                                    b122, b125, b128));

    // ---- out of reach on both sides ----
    range_case(140e6, "high", 1'b1, 4'd0);
    range_case(110e6, "low", 1'b0, 4'd15);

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

    // ---- reset during operation ----
    begin_case("reset_mid");
    set_fref(125e6);
    wr(A_TAB0, 32'h7777_7777);            // must come back to the pump table after reset
    wr(A_CTRL, 32'h1);
    wait (u_ctrl.state == 4'd5);
    #700;                                  // in the middle of the search
    rst_n = 1'b0;
    #1;
    check(!en_bias && !en_vco && !en_cp && !rst_div && !cal_hold && !locked && !cal_fail,
          "controls not off at once in reset (search)");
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
    #400_000;
    $display("FAIL: bench: simulated time bound (400 us) reached in case %s", cname);
    $display("cases = %0d", cases);
    $display("failures = %0d", failures + 1);
    $finish;
  end
endmodule
