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
//   f_ref. So E >= +1024 proves r > 1 - D/1024 and E <= -1024 proves r < 1 -
//   D/1024 (1.25 counts are asked for, see SETTLE below): the test ends there (a band a step or more from the threshold
//   ends early). Otherwise it ends at t = 2 WIN = 256 reference cycles
//   (2.1 us at 122 MHz), where "high" is N >= ceil(256 (1 - 5/1024)) = 255:
//   certain above r = 255/256 (-0.39 %), certainly low below 254/256
//   (-0.78 %).
// * The chosen band b therefore has f_b(0.9 V) >= 32 fref (1 - 0.78 %) and
//   f_b+1(0.9 V) < 32 fref (1 - 0.39 %): f_b(0.9 V) - 32 fref lies in
//   [-0.78 %, step - 0.39 %], that is -31 to +26 MHz for a 42 MHz step and
//   -31 to +14 MHz for a 30 MHz step, inside the +-35 to +-40 MHz that the
//   band reaches from 0.9 V: vtune settles between about 0.5 and 1.3 V.
//   A longer window would centre it better but costs lock time: four tests
//   of at most 2.2 us (with SETTLE) against the 10 us from enable to lock.
// * Failure: when the result is 0, band 0 itself is tested against
//   1 - D_END/1024 (-0.78 %); when it is 15, band 15 is tested against
//   1 + D_END/1024 (+0.78 %). A fail says the reference is beyond what the
//   bands reach from about 0.9 V with margin: fail_dir = 1 when it is above
//   band 0, 0 when below band 15. The search ends on that band.
// * Before each test the band is applied and SETTLE clk cycles pass (8, at
//   least 125 ns). The oscillator's settling after a band change is being
//   re-measured; the models take 1 % of the step in 500 ns (vco.settle_s),
//   an exponential of tau = 500 ns / ln 100 = 109 ns. A count needs only the
//   phase that the tail leaves: (df / 32) tau exp(-SETTLE/tau), at most
//   0.18 fb cycle for the search's largest change (4 bands, 170 MHz; the
//   band rests at 8, the first trial, from reset, so the first test sees no
//   change), 0.05 for one band. The early decision therefore asks for 1.25
//   counts (EARLY = 1280), not 1. SETTLE is a parameter, to be revisited
//   with the oscillator's measured settling. The first test starts
//   more than 30 clk cycles after rst_div rose (the sequencer's waits), so
//   the divider's short first period after its reset is never counted.
module band_search #(
  parameter int WIN    = 128,  // longest test, clk cycles (2 WIN reference cycles)
  parameter int SETTLE = 8,    // clk cycles between a band change and its test
  parameter int D_STEP = 5,    // threshold of the search, 1/1024 below the reference
  parameter int D_END  = 8,    // margin of the end bands' failure tests, 1/1024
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

  // one clk cycle: 2 reference cycles at (1024 - D)/1024 each
  always_comb begin
    if (!endtest)            dec = 24'(2 * (1024 - D_STEP));
    else if (res == 4'd0)    dec = 24'(2 * (1024 - D_END));
    else                     dec = 24'(2 * (1024 + D_END));
  end
  assign acc_next = acc + $signed({{(EW-CW-10){1'b0}}, delta, 10'd0}) - dec;

  always_comb begin
    decided = 1'b0;
    high    = 1'b0;
    if (acc_next >= ONE)            begin decided = 1'b1; high = 1'b1; end
    else if (acc_next <= -ONE)      begin decided = 1'b1; high = 1'b0; end
    else if (t == 8'(WIN - 1))      begin decided = 1'b1; high = (acc_next >= 0); end
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      st       <= S_IDLE;
      acc      <= '0;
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
              t   <= '0;
              acc <= '0;
              st  <= S_MEAS;
            end else t <= t + 1'b1;
          end
          S_MEAS: begin
            acc <= acc_next;
            t   <= t + 1'b1;
            if (decided) begin
              t <= '0;
              if (endtest) begin
                // res == 0: band 0 must be fast enough; res == 15: band 15 must not be too fast
                if ((res == 4'd0) ? !high : high) begin
                  fail     <= 1'b1;
                  fail_dir <= (res == 4'd0);
                end else done <= 1'b1;
                st <= S_IDLE;
              end else begin
                if (high) res <= trial;
                st <= S_NEXT;
              end
            end
          end
          S_NEXT: begin
            if (bitn == 2'd0) begin
              trial <= res;
              if (res == 4'd0 || res == 4'd15) begin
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
