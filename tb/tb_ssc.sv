// tb_ssc: the spread-spectrum mode of the Slorq logic on the real-number
// models, at one reference, with the corner include slorq_params.svh on the
// include path (tb/ssc.py runs it; meas/ssc.py reads what it records).
//
// Cases (+case=N):
//   0 "on"         the reference at +fref_hz; the APB writes that tb/ssc.py
//                  gives (+n_wr, +wr<i>_addr, +wr<i>_data: the mode's
//                  register at the 0.5 % setting and the default period,
//                  then ctrl.enable), written in order after reset
//   1 "refspread"  the mode off (integer mode: only ctrl.enable written) and
//                  the reference itself spread: a triangular down-spread of
//                  +spread_ppm at +spread_hz, from its top (the nominal
//                  +fref_hz) at time 0; its period is set edge by edge from
//                  the triangle at that edge
// Each: enable (the last write), band search, lock (pll_ctrl's `locked`
// rising), then +periods (2) whole profile periods after lock (the profile's
// period: +period_cycles reference cycles in case 0, 1 / +spread_hz in case
// 1) and a tail of +tail_cycles reference cycles (the rate's measurement
// may use it). Bounded by simulated time: no lock within 40 us after enable
// ends the run with `locked_seen = 0`.
//
// The record (+record=FILE; meas/ssc.py's format, version 1): one row a
// reference cycle from the first rising reference edge at or after lock:
//   k         the cycle's index (from 0)
//   t_ref_ns  the rising reference edge that starts it
//   cyc       the oscillator's cycles at that edge: the integral of the
//             model's frequency fosc_hz (piecewise constant between its
//             events), from the oscillator's enable; the tank's phase, which
//             the phase-switching stage does not move
//   vt_min_v, vt_max_v  the least and greatest vtune over the cycle (every
//             change of vtune inside it, and its value at the edge)
//   e_ns      the PFD's phase error of that edge: the time of the nearest
//             rising feedback edge (within half a reference period) less the
//             reference edge's
//   y_acc     the modulator's output summed (advance +1, retard -1 a step)
//             over every step the phase-switching stage made before that
//             feedback edge (the model's ph_acc, negated)
//   alpha     the modulator's fraction at that feedback edge (the macro
//             SSC_FRAC of ssc_probe.svh, which tb/ssc.py writes: the logic's
//             fraction at its modulator's input, over 2^24); 0 in case 1
//   locked    pll_ctrl's locked at the edge
// and the header keys: case, fref_hz, period_ns, lock_ns, dsm_latency
// (+dsm_latency: feedback periods from the fraction at an fb edge to the
// steps that move the feedback edge, the logic's), lol_count_start and
// lol_count_end (status.lol_count read over APB at the span's start, just
// after lock, and at its end: +status_addr, +lol_lsb), then one `lol T`
// line for each fall of locked after lock, and `end`.
// Prints (figures): locked_seen, lock_time_us (enable written to lock),
// band, icp, rows, model_errors, ph_steps (steps made over the run), and
// n_edge_unpaired (reference edges after lock with no feedback edge within
// half a period; 0 expected).
`timescale 1ns/1fs
`include "slorq_params.svh"
`include "ssc_probe.svh"

module tb_ssc;
  real  fref_hz, spread_ppm, spread_hz;
  int   case_n, n_wr, periods, period_cycles, tail_cycles, dsm_latency, status_addr, lol_lsb;
  logic [31:0] wr_addr [0:7];
  logic [31:0] wr_data [0:7];
  string record;
  int   fd;

  logic ref_clk = 1'b0;
  logic rst_n;
  logic psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [7:0] paddr = '0;
  logic [31:0] pwdata = '0, prdata;
  logic pready, pslverr, pclk, fb, lock_smp, cal_hold, en_bias, en_vco, en_cp, rst_div, locked, cal_fail;
  logic ph_adv;
  logic [2:0] ph_n;
  logic [3:0] band, icp;
  real vtune, fosc_hz;

  initial begin
    string nm;
    bit ok;
    logic [31:0] w;
    ok = 1'b1;
    if (!$value$plusargs("fref_hz=%f", fref_hz)) ok = 1'b0;
    if (!$value$plusargs("case=%d", case_n)) ok = 1'b0;
    if (!$value$plusargs("record=%s", record)) ok = 1'b0;
    if (!$value$plusargs("n_wr=%d", n_wr)) ok = 1'b0;
    if (!$value$plusargs("periods=%d", periods)) ok = 1'b0;
    if (!$value$plusargs("tail_cycles=%d", tail_cycles)) ok = 1'b0;
    if (!$value$plusargs("dsm_latency=%d", dsm_latency)) ok = 1'b0;
    if (!$value$plusargs("status_addr=%d", status_addr)) ok = 1'b0;
    if (!$value$plusargs("lol_lsb=%d", lol_lsb)) ok = 1'b0;
    if (case_n == 0 && !$value$plusargs("period_cycles=%d", period_cycles)) ok = 1'b0;
    if (case_n == 1 && !($value$plusargs("spread_ppm=%f", spread_ppm) &&
                         $value$plusargs("spread_hz=%f", spread_hz))) ok = 1'b0;
    if (n_wr < 1 || n_wr > 8) ok = 1'b0;
    for (int i = 0; i < 8 && ok; i++) if (i < n_wr) begin
      nm = $sformatf("wr%0d_addr=%%h", i);
      if (!$value$plusargs(nm, w)) ok = 1'b0;
      wr_addr[i] = w;
      nm = $sformatf("wr%0d_data=%%h", i);
      if (!$value$plusargs(nm, w)) ok = 1'b0;
      wr_data[i] = w;
    end
    if (case_n != 0 && case_n != 1) ok = 1'b0;
    if (!ok) begin
      $display("# missing or bad plusargs");
      $display("bad_arguments = 1");
      $finish;
    end
  end

  // ------------------------------------------------ the reference
  real t_ref_start;
  function automatic real tri_wave(input real x);   // period 1: 0 at 0, 1 at 0.5
    real u;
    u = x - $floor(x);
    return (u < 0.5) ? 2.0 * u : 2.0 - 2.0 * u;
  endfunction
  initial begin
    real half_ns, f;
    #1;
    t_ref_start = $realtime;
    forever begin
      if (case_n == 1)
        f = fref_hz * (1.0 - spread_ppm * 1e-6 * tri_wave(spread_hz * ($realtime - t_ref_start) * 1e-9));
      else
        f = fref_hz;
      half_ns = 0.5e9 / f;
      #(half_ns) ref_clk = 1'b1;
      #(half_ns) ref_clk = 1'b0;
    end
  end

  pll_ctrl u_ctrl (
    .clk_ref(ref_clk), .rst_n(rst_n),
    .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
    .prdata(prdata), .pready(pready), .pslverr(pslverr), .pclk(pclk),
    .fb(fb), .lock_smp(lock_smp),
    .band(band), .icp(icp), .cal_hold(cal_hold), .en_bias(en_bias), .en_vco(en_vco),
    .en_cp(en_cp), .rst_div(rst_div), .locked(locked), .cal_fail(cal_fail),
    .ph_adv(ph_adv), .ph_n(ph_n)
  );
  pll_analog_model #(.CHECK_REF_RANGE(0), .CHECK_VTUNE(1)) u_ana (
    .\ref (ref_clk), .fb(fb), .lock_smp(lock_smp), .band(band), .icp(icp),
    .cal_hold(cal_hold), .en_bias(en_bias), .en_vco(en_vco), .en_cp(en_cp),
    .rst_div(rst_div), .vtune(vtune), .fosc_hz(fosc_hz), .ph_adv(ph_adv), .ph_n(ph_n)
  );

  // the band search's counting window and the progress lines
  `include "search_hooks.svh"

  // ------------------------------------------------ the oscillator's cycles
  real cyc = 0.0, f_cur = 0.0, t_f = 0.0;
  always @(fosc_hz) begin
    cyc = cyc + f_cur * ($realtime - t_f) * 1e-9;
    f_cur = fosc_hz;
    t_f = $realtime;
  end
  function automatic real cyc_now();
    return cyc + f_cur * ($realtime - t_f) * 1e-9;
  endfunction

  // ------------------------------------------------ vtune's extremes a cycle
  real vt_lo = 0.0, vt_hi = 0.0;
  always @(vtune) begin
    if (vtune < vt_lo) vt_lo = vtune;
    if (vtune > vt_hi) vt_hi = vtune;
  end

  // ------------------------------------------------ feedback edges: time, steps, fraction
  real  fb_t [0:3];
  real  fb_y [0:3];
  real  fb_a [0:3];
  int   n_fb = 0;
  always @(posedge fb) begin
    fb_t[n_fb % 4] = $realtime;
    fb_y[n_fb % 4] = -u_ana.u_vco.ph_acc;
`ifdef SSC_FRAC
    fb_a[n_fb % 4] = (case_n == 0) ? real'(`SSC_FRAC) / 16777216.0 : 0.0;
`else
    fb_a[n_fb % 4] = 0.0;
`endif
    n_fb++;
  end

  // ------------------------------------------------ the record
  bit  rec_on = 1'b0, rec_done = 1'b0;
  real t_lock_ns = 0.0;
  int  rows = 0, n_unpaired = 0, lol_falls = 0;
  real pend_t, pend_cyc, pend_vlo, pend_vhi;
  bit  pend = 1'b0;
  real half_ref_ns;
  always @(posedge ref_clk) begin
    real best, e, y, a;
    int  jb;
    half_ref_ns = 0.5e9 / fref_hz;
    if (rec_on && !rec_done) begin
      if (pend) begin
        // the previous edge's row: its nearest feedback edge is known by now
        jb = -1;
        best = 1e30;
        for (int j = 0; j < 4; j++) if (j < n_fb) begin
          e = fb_t[j] - pend_t;
          if ((e < 0 ? -e : e) < best) begin best = (e < 0 ? -e : e); jb = j; end
        end
        if (jb < 0 || best > half_ref_ns) begin
          n_unpaired++;
          e = 0.0; y = 0.0; a = 0.0;
        end else begin
          e = fb_t[jb] - pend_t;
          y = fb_y[jb];
          a = fb_a[jb];
        end
        if (vt_lo < pend_vlo) pend_vlo = vt_lo;
        if (vt_hi > pend_vhi) pend_vhi = vt_hi;
        $fdisplay(fd, "%0d %.6f %.9f %.6f %.6f %.6f %.0f %.9f %0d", rows, pend_t, pend_cyc,
                  pend_vlo, pend_vhi, e, y, a, locked === 1'b1);
        rows++;
      end
      pend = 1'b1;
      pend_t = $realtime;
      pend_cyc = cyc_now();
      pend_vlo = vtune;
      pend_vhi = vtune;
      vt_lo = vtune;
      vt_hi = vtune;
    end
  end
  always @(negedge locked) if (rec_on && !rec_done) begin
    $fdisplay(fd, "lol %.3f", $realtime);
    lol_falls++;
  end

  // ------------------------------------------------ APB
  task automatic apb_write(input logic [7:0] a, input logic [31:0] d);
    @(posedge pclk); #1;
    psel = 1'b1; pwrite = 1'b1; paddr = a; pwdata = d;
    @(posedge pclk); #1 penable = 1'b1;
    @(posedge pclk); #1 psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
  endtask
  task automatic apb_read(input logic [7:0] a, output logic [31:0] d);
    @(posedge pclk); #1;
    psel = 1'b1; pwrite = 1'b0; paddr = a;
    @(posedge pclk); #1 penable = 1'b1;
    @(posedge pclk); d = prdata; #1 psel = 1'b0; penable = 1'b0;
  endtask

  real t0, t_stop, span_ns;
  bit  got;
  logic [31:0] st0, st1;
  initial begin
    #2 rst_n = 1'b0;
    #100 rst_n = 1'b1;
    #100;
    for (int i = 0; i < n_wr; i++) apb_write(wr_addr[i][7:0], wr_data[i]);
    t0 = $realtime;
    got = 1'b0;
    fork
      begin wait (locked === 1'b1); got = 1'b1; end
      #40_000;
    join_any
    disable fork;
    if (!got) begin
      $display("locked_seen = 0");
      $display("model_errors = %0d", u_ana.n_err);
      $finish;
    end
    t_lock_ns = $realtime;
    fd = $fopen(record, "w");
    if (fd == 0) begin
      $display("# cannot write the record");
      $display("bad_arguments = 1");
      $finish;
    end
    span_ns = (case_n == 0) ? periods * period_cycles * 1e9 / fref_hz : periods * 1e9 / spread_hz;
    $fdisplay(fd, "# tb/tb_ssc.sv: the logic on the real-number models, corner %s", slorq_params::CORNER);
    $fdisplay(fd, "ssc_record 1");
    $fdisplay(fd, "case %s", case_n == 0 ? "on" : "refspread");
    $fdisplay(fd, "fref_hz %.3f", fref_hz);
    $fdisplay(fd, "period_ns %.6f", span_ns / periods);
    $fdisplay(fd, "lock_ns %.6f", t_lock_ns);
    $fdisplay(fd, "dsm_latency %0d", dsm_latency);
    $fdisplay(fd, "cols k t_ref_ns cyc vt_min_v vt_max_v e_ns y_acc alpha locked");
    rec_on = 1'b1;
    apb_read(status_addr[7:0], st0);
    // the span (two periods from the first edge after lock) and the tail
    #(span_ns);
    apb_read(status_addr[7:0], st1);
    #(tail_cycles * 1e9 / fref_hz);
    rec_done = 1'b1;
    $fdisplay(fd, "lol_count_start %0d", (st0 >> lol_lsb) & 32'hff);
    $fdisplay(fd, "lol_count_end %0d", (st1 >> lol_lsb) & 32'hff);
    $fdisplay(fd, "end");
    $fclose(fd);
    $display("locked_seen = 1");
    $display("lock_time_us = %0.4f", (t_lock_ns - t0) * 1e-3);
    $display("band = %0d", band);
    $display("icp = %0d", icp);
    $display("rows = %0d", rows);
    $display("ph_steps = %0d", u_ana.u_vco.ph_acc);
    $display("lol_falls = %0d", lol_falls);
    $display("n_edge_unpaired = %0d", n_unpaired);
    $display("model_errors = %0d", u_ana.n_err);
    $finish;
  end
endmodule
