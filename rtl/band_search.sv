// band_search: binary search of the oscillator's band with vtune held.
//
// While it runs, the sequencer holds cal_hold high, so the pump holds vtune
// at about 0.9 V (the pump bench's v_hold_v: 0.90 V typical, 0.86 slow, 0.95
// fast) and the oscillator sits at f_b(0.9 V) of the band b under test. Band
// code 0 is the highest frequency; a higher code is a lower frequency.
//
// Topology.
// * fb domain: a 6-bit counter clocked by fb (the divider's output, fosc/32,
//   125 MHz nominal), held in a Gray-coded register (each fb edge changes
//   one bit), with its own reset_sync (fb stops while rst_div holds the
//   divider, so the counter's reset releases on fb's second edge).
// * Crossing: the Gray register goes through sync2 into the logic's clock
//   (clk, the reference / 2). Only one bit changes at a fb edge, so each
//   sample is the count just before or just after that edge, never a mix;
//   between two samples (16 ns) fb advances at most 3 counts (140 MHz at
//   band 0, fast corner), far below the 64 that the 6 bits hold. The sample
//   is converted back to binary and differenced each clk cycle.
// * clk domain: a signed accumulator E = 1024 N - t (1024 - D), N the fb
//   edges and t the reference cycles (2 a clk cycle) since the test began;
//   E >= 0 means fb ran at least (1 - D/1024) times the reference.
// * A successive-approximation register: bit 3 to bit 0, the trial code is
//   the result so far with the bit set; the bit stays set when the trial band
//   is fast enough (test "high"). The result is the highest code (lowest
//   frequency) whose f_b(0.9 V) is at least 32 fref (1 - D/1024).
//
// The counting window and the threshold, from the oscillator bench (bench
// osc, schematic, DATASHEET.md): next to 4.0 GHz one band step is 36 to 38
// MHz at typical and 30 to 42 MHz over the corners (0.75 to 1.05 % of fosc);
// each band spans 58 to 86 MHz over 0.4 to 1.4 V (adjacent bands overlap 42
// to 50 %), so from 0.9 V a band reaches about +-35 to +-40 MHz (+-0.9 %).
// * Threshold D_STEP = 5: 1 - 5/1024 = 1 - 0.49 %, half a step below the
//   target, so that the search rounds to the nearest band rather than to the
//   next slower one.
// * N over t reference cycles lies within (t r - 1, t r + 1), r = f_fb /
//   f_ref. So E >= +1280 (EARLY, 1.25 counts) proves r > 1 - D/1024 and
//   E <= -1280 proves r < 1 - D/1024: the test ends there (a band a step or
//   more from the threshold ends early). Otherwise it ends at t = 2 WIN =
//   256 reference cycles (2.1 us at 122 MHz), where "high" is N >= K,
//   K = ceil(256 (1 - D/1024)): certainly high for r >= K/256, certainly low
//   for r <= (K - 1)/256, either between. For the search (D_STEP = 5, K =
//   255): certain above r = 255/256 (-0.39 %), certainly low below 254/256
//   (-0.78 %).
// * The chosen band b therefore has f_b(0.9 V) > 32 fref (1 - 0.78 %) and
//   f_b+1(0.9 V) < 32 fref (1 - 0.39 %): f_b(0.9 V) - 32 fref lies in
//   [-0.78 %, step - 0.39 %], that is -31 to +26 MHz for a 42 MHz step and
//   -31 to +14 MHz for a 30 MHz step, inside the +-35 to +-40 MHz that the
//   band reaches from 0.9 V: vtune settles between about 0.5 and 1.3 V.
//   A longer window would centre it better but costs lock time: four tests
//   of at most 2.3 us (with SETTLE) against the 10 us from enable to lock.
// * Failure: when the result is 0, band 0 itself is tested against
//   1 - D_END0/1024 = 1 (K = 256), a test of its own after the search (the
//   search never tests band 0); band 15 is tested against 1 + D_END15/1024
//   = 1 + 4/1024 (K = 257) on the same count as the search's last trial,
//   which is band 15 itself (trial 15, reached with the result 14 so far):
//   a second accumulator with that threshold runs beside the first, and
//   the test goes on until both are decided (at most WIN, as any test),
//   unless band 15 reads too slow, which ends it with the result 14. (As a
//   test of its own after the search, band 15's test cost up to another
//   window: at the fast corner 122 MHz ends on band 15, and its lock on the
//   model took 9.67 us, against 7.16 us with the earlier, wider margin;
//   tb_lock_time with the last whole run's fast include.) By the rule above: band 0
//   passes for certain when it reaches the reference at the hold voltage
//   (r >= 1) and fails for certain when the reference lies 0.39 % or more
//   above it (r <= 255/256); band 15 passes for certain when the reference
//   lies at or above it (r <= 1) and fails for certain when the reference
//   lies 0.39 % or more below it (r >= 257/256). What the end bands reach
//   from the hold voltage to the end of the tuning range (the model
//   bench's tuning tables, params.json of each corner): band 0 +0.96 /
//   +1.01 / +0.92 % up to 1.4 V, band 15 -0.73 / -0.63 / -0.80 % down to
//   0.4 V (typical / slow / fast): a reference beyond either end fails
//   with 0.53 and 0.24 % to spare at the narrowest corner, and a reference
//   that passes needs the end band at most 0.39 % beyond its hold
//   frequency (vtune within about 0.25 V of the hold); one that needs
//   between 0 and 0.39 % may pass or fail. (The earlier margin
//   D_END = 8 passed band 0 for certain from r = -0.78 % up and either way
//   down to -1.17 %: 134.0 MHz, beyond band 0's 133.88 MHz at 1.4 V,
//   calibrated and locked with vtune at 1.45 V (tb_lock_time, typical
//   include); the logic bench's range_high_133p4, r = -0.60 %, fails only
//   with the present test; docs/failures/logic-end-band-test.md.) A fail
//   sets fail_dir = 1 when
//   the reference is above band 0, 0 when below band 15. The search ends on
//   that band.
// * Settling before each count. The band at the oscillator is pll_ctrl's
//   register of this block's band output, one clk cycle later; the test's
//   first accumulation, at the end of SETTLE clk cycles, adds the fb edges
//   between the crossing's first-stage samples three and two clk edges
//   before it (two sync2 stages and bin_prev). So the first fb edge counted
//   comes SETTLE - 3 = 7 clk cycles after the band reached the oscillator:
//   109 ns at 128 MHz, 115 ns at 122 MHz. (With SETTLE = 8 it was 5 cycles,
//   where this header gave 8, 125 ns: the logic bench on a copy with
//   SETTLE = 8 measured 78.1 ns at 128 MHz and 82.0 ns at 122 MHz.) The
//   oscillator bench's settling after a band change (transistors,
//   typical / slow / fast): to 0.1 % in 1.7 to 6.7 ns, to 0.01 % in 32 to
//   45 ns (settle_b7b8_*, settle_b7b3_*): the count starts at 2.4 times the
//   slowest 0.01 % settling, when the frequency is within 0.01 % (0.4 MHz,
//   a phase drift of 1e-4 of a count a reference cycle) and still
//   converging. The logic bench drives the model's count_window from this
//   block's window, checks every count against 90 ns and prints the
//   shortest band-change-to-count time it saw (count_settle_min_ns, 100.0
//   ns, at its 140 MHz case: 7 cycles of 14.3 ns); the model asserts at
//   least its VCO_SETTLE_S.
//   The window closes at the test's decision; the band changes two clk
//   cycles later, so no band change falls inside a count. The first test
//   starts more than 30 clk cycles after rst_div rose (the sequencer's
//   waits), so the divider's short first period after its reset is never
//   counted.
module band_search #(
  parameter int WIN    = 128,  // longest test, clk cycles (2 WIN reference cycles)
  parameter int SETTLE = 10,   // clk cycles from a band change to its test's first accumulation
  parameter int D_STEP = 5,    // threshold of the search, 1/1024 below the reference
  parameter int D_END0  = 0,   // band 0's failure test: threshold 1 - D_END0/1024
  parameter int D_END15 = 4,   // band 15's failure test: threshold 1 + D_END15/1024
  parameter int EARLY  = 1280  // early decision at |E| >= 1.25 counts (x1024)
) (
  input  logic       clk,
  input  logic       rst_n,      // clk domain, synchronous release
  input  logic       rst_n_async,// for the fb domain's reset_sync
  input  logic       fb,
  input  logic       start,      // pulse: search from the top bit
  input  logic       abort,      // level: stop and go idle
  output logic [3:0] band,
  output logic       busy,
  output logic       done,       // pulse: ended on a band
  output logic       fail,       // pulse: no band reaches the reference
  output logic       fail_dir    // with fail: 1 reference above band 0, 0 below band 15
);
  // ---------------- fb domain: Gray counter ----------------
  localparam int CW = 6;
  logic          fb_rst_n;
  logic [CW-1:0] fb_bin;
  logic [CW-1:0] fb_gray;
  logic [CW-1:0] fb_bin_next;

  reset_sync u_fb_rst (.clk(fb), .rst_n(rst_n_async), .rst_n_sync(fb_rst_n));

  assign fb_bin_next = fb_bin + 1'b1;
  always_ff @(posedge fb or negedge fb_rst_n)
    if (!fb_rst_n) begin
      fb_bin  <= '0;
      fb_gray <= '0;
    end else begin
      fb_bin  <= fb_bin_next;
      fb_gray <= fb_bin_next ^ (fb_bin_next >> 1);
    end

  // ---------------- crossing into clk ----------------
  logic [CW-1:0] gray_s;
  logic [CW-1:0] bin_s;
  logic [CW-1:0] bin_prev;
  logic [CW-1:0] delta;
  sync2 #(.W(CW)) u_sync (.clk(clk), .rst_n(rst_n), .d(fb_gray), .q(gray_s));

  function automatic logic [CW-1:0] gray2bin(input logic [CW-1:0] g);
    logic [CW-1:0] b;
    b[CW-1] = g[CW-1];
    for (int i = CW - 2; i >= 0; i--) b[i] = b[i+1] ^ g[i];
    return b;
  endfunction
  assign bin_s = gray2bin(gray_s);
  assign delta = bin_s - bin_prev;   // fb edges in the last clk cycle (mod 64)

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) bin_prev <= '0;
    else        bin_prev <= bin_s;

  // ---------------- clk domain: tests and the search ----------------
  typedef enum logic [1:0] {S_IDLE, S_SETTLE, S_MEAS, S_NEXT} st_t;
  st_t st;

  localparam int EW = 24;
  localparam logic signed [EW-1:0] ONE = EW'(EARLY);
  logic signed [EW-1:0] acc;
  logic signed [EW-1:0] acc_next;
  logic signed [EW-1:0] dec;      // subtracted each clk cycle: 2 (1024 - D)
  logic [7:0]  t;                 // clk cycles of the test (WIN <= 255)
  logic [3:0]  res;               // result so far
  logic [3:0]  trial;
  logic [1:0]  bitn;              // bit under test
  logic        endtest;           // the test under way is an end band's failure test
  logic        high;              // outcome of the test: fb fast enough
  logic        decided;
  // band 15's failure test, on the count of the search's trial 15
  logic        joint;             // the test under way is trial 15 (both thresholds)
  logic signed [EW-1:0] acc15;
  logic signed [EW-1:0] acc15_next;
  logic        high15;            // band 15 too fast for the reference: fail
  logic        decided15;
  logic        lo_done;           // trial 15: the search's comparison decided "high" (latched)

  // one clk cycle: 2 reference cycles at (1024 - D)/1024 each
  always_comb begin
    if (!endtest) dec = 24'(2 * (1024 - D_STEP));
    else          dec = 24'(2 * (1024 - D_END0));   // band 0's failure test
  end
  assign acc_next   = acc + $signed({{(EW-CW-10){1'b0}}, delta, 10'd0}) - dec;
  assign acc15_next = acc15 + $signed({{(EW-CW-10){1'b0}}, delta, 10'd0}) - 24'(2 * (1024 + D_END15));
  assign joint      = (trial == 4'd15) && !endtest;

  always_comb begin
    decided = 1'b0;
    high    = 1'b0;
    if (acc_next >= ONE)            begin decided = 1'b1; high = 1'b1; end
    else if (acc_next <= -ONE)      begin decided = 1'b1; high = 1'b0; end
    else if (t == 8'(WIN - 1))      begin decided = 1'b1; high = (acc_next >= 0); end
  end
  always_comb begin
    decided15 = 1'b0;
    high15    = 1'b0;
    if (acc15_next >= ONE)          begin decided15 = 1'b1; high15 = 1'b1; end
    else if (acc15_next <= -ONE)    begin decided15 = 1'b1; high15 = 1'b0; end
    else if (t == 8'(WIN - 1))      begin decided15 = 1'b1; high15 = (acc15_next >= 0); end
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      st       <= S_IDLE;
      acc      <= '0;
      acc15    <= '0;
      lo_done  <= 1'b0;
      t        <= '0;
      res      <= '0;
      trial    <= 4'd8;   // the first trial: no band change before the first test
      bitn     <= '0;
      endtest  <= 1'b0;
      done     <= 1'b0;
      fail     <= 1'b0;
      fail_dir <= 1'b0;
    end else begin
      done <= 1'b0;
      fail <= 1'b0;
      if (abort) begin
        st      <= S_IDLE;
        endtest <= 1'b0;
      end else begin
        case (st)
          S_IDLE: if (start) begin
            res      <= 4'd0;   // (trial goes to 8, a band change when re-searching)
            trial    <= 4'd8;
            bitn     <= 2'd3;
            endtest  <= 1'b0;
            fail_dir <= 1'b0;
            t        <= '0;
            st       <= S_SETTLE;
          end
          S_SETTLE: begin
            if (t == 8'(SETTLE - 1)) begin
              t       <= '0;
              acc     <= '0;
              acc15   <= '0;
              lo_done <= 1'b0;
              st      <= S_MEAS;
            end else t <= t + 1'b1;
          end
          S_MEAS: begin
            acc   <= acc_next;
            acc15 <= acc15_next;
            t     <= t + 1'b1;
            if (!joint) begin
              if (decided) begin
                t <= '0;
                if (endtest) begin
                  // band 0 must be fast enough
                  if (!high) begin
                    fail     <= 1'b1;
                    fail_dir <= 1'b1;
                  end else done <= 1'b1;
                  st <= S_IDLE;
                end else begin
                  if (high) res <= trial;
                  st <= S_NEXT;
                end
              end
            end else begin
              // trial 15: the search's comparison, and band 15's failure test
              // (a "low" ends the test at once, so a decided comparison
              // that stays is a "high")
              if (decided && !lo_done) lo_done <= 1'b1;
              if (!lo_done && decided && !high) begin
                // band 15 too slow: the result stays 14
                t  <= '0;
                st <= S_NEXT;
              end else if ((lo_done || decided) && decided15) begin
                // band 15 fast enough: the result is 15; it must not be too fast
                t   <= '0;
                res <= 4'd15;
                if (high15) begin
                  fail     <= 1'b1;
                  fail_dir <= 1'b0;
                end else done <= 1'b1;
                st <= S_IDLE;
              end
            end
          end
          S_NEXT: begin
            if (bitn == 2'd0) begin
              trial <= res;
              if (res == 4'd0) begin    // (15 is decided in trial 15's own test)
                endtest <= 1'b1;
                st      <= S_SETTLE;
              end else begin
                done <= 1'b1;
                st   <= S_IDLE;
              end
            end else begin
              bitn  <= bitn - 1'b1;
              trial <= res | (4'd1 << (bitn - 1'b1));
              st    <= S_SETTLE;
            end
          end
          default: st <= S_IDLE;
        endcase
      end
    end

  assign band = trial;
  assign busy = (st != S_IDLE);
endmodule
