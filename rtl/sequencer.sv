// sequencer: start-up, calibration and closed loop of the Slorq PLL.
//
// Topology: one state machine with one wait counter, in the logic's clock
// (clk = the reference / 2: 16.4 ns at 122 MHz, 15.6 ns at 128 MHz), and a
// phase register inside ACQUIRE. The waits are counted in clk cycles and
// sized for the fastest reference (128 MHz), so they are longer at slower
// ones.
//
//   OFF     everything off, rst_div low (divider held), cal_hold low
//   BIAS    en_bias; wait T_BIAS = 12 cycles (>= 187 ns): the bias bench
//           (benches/bias.sp, schematic) starts up in 60 ns typical, 105 ns
//           slow, 30 ns fast; 12 cycles is 1.8 times the slow corner's.
//   VCO     + en_vco; wait T_VCO = 16 cycles (>= 250 ns). The oscillator's
//           settling after en_vco and after a band change is being
//           re-measured; this is a safe count and a parameter. Its first
//           frequency test comes T_VCO + T_DIV + T_CP + SETTLE (band_search)
//           = 39 cycles (>= 609 ns) after en_vco.
//   DIV     + rst_div high (divider released); wait T_DIV = 2 cycles. The
//           divider's first period after its release can be short
//           (docs/failures/loop-divider-first-period.md); band_search counts
//           nothing before T_CP + SETTLE later.
//   PUMP    + en_cp and cal_hold (vtune held at about 0.9 V); wait T_CP = 13
//           cycles (>= 203 ns): the pump takes 50 to 100 ns to bias after
//           en_cp (docs/failures/loop-pump-enable-bias.md asks for 200 ns
//           before cal_hold is released; the search adds more).
//   SEARCH  band_search runs with cal_hold high (skipped when the band is
//           overridden); on failure -> FAIL, else -> ACQUIRE.
//   ACQUIRE the phase alignment with cal_hold still high (below), then
//           cal_hold low: the loop pulls in; lock_detect is enabled. Lock ->
//           LOCKED; no lock within T_ACQ = 1024 cycles (16 us) of the loop
//           closing -> SEARCH again (ACQUIRE again with the band overridden),
//           and acq_timeouts counts it; the ACQ_TRIES-th (3rd) acquisition in
//           a row without lock -> FAIL with lock_fail, so that a loop that
//           cannot lock is reported, not searched again for ever.
//           acq_timeouts is cleared by a lock, enable low and restart.
//   LOCKED  loss of lock -> SEARCH again (ACQUIRE with the band overridden),
//           and a pulse on lol for the loss-of-lock count.
//   FAIL    everything on, cal_hold high (vtune held), the band where the
//           search ended (cal_fail) or the band of the last acquisition
//           (lock_fail); stays until enable falls or restart.
// enable low sends every state to OFF at once; restart goes to OFF for one
// cycle and starts again from BIAS if enable is high.
//
// The spread-spectrum mode (ssc_ctrl) reads this machine's state and
// changes nothing in it: with the spread on, the modulator runs at the
// spread's centre fraction through SEARCH and ACQUIRE (the band is the one
// for the spread's centre, and the alignment and pull-in see that fraction),
// the profile runs while the state is LOCKED (from its midpoint, the
// fraction it locked at) and returns to the centre when the state leaves
// LOCKED (a loss of lock, a new search); OFF (enable low, restart) holds
// the divider and so resets the modulator's domain (rst_div low). The
// divider's hold in P_RST resets it too: it starts again at the centre.
//
// Why ACQUIRE aligns the phase before it releases cal_hold. While vtune is
// held, the divider runs on the band's frequency at the hold voltage, which
// is not 32 fref, so the phase between the reference and the feedback
// drifts and the tri-state PFD sits anywhere in its range, -1 to +1
// period. Released on a large error e, the loop swings vtune far out of the
// tuning range while it pulls the phase in (the pump node sits about
// e/T Icp R1 above C1; docs/failures/rn-vtune-excursion-at-release.md).
// On the real-number models with cal_hold released as soon as the search
// ended: 5.83 ns (0.75 T, UP) at 128 MHz slow, vtune to 1.61 V and above
// 1.4 V for 129 reference cycles on band 0, whose lock point is 1.03 V (the
// models' error); 6.22 ns (0.80 T) at 128 MHz typical, 1.70 V for 67
// cycles, lock point 0.93 V. A sweep of the error on the model at 128 MHz
// (the bands above): 1.15 ns (0.15 T) peaks at 1.31 V at typical, 0.90 ns
// at 1.23 V at slow; 1.87 to 2.1 ns (0.24 to 0.27 T) reaches 1.41 to
// 1.47 V. Re-timing the divider's reset on a reference edge does not make
// the error small: the divide-by-8 gives its first edge on the fourth edge
// of its free-running 1 GHz input after the release, 3/8 to 1/2 of a
// period later (3.81 ns on the transistor divider at 125 MHz, y preset;
// 3.07 to 3.80 ns on the model at 128 MHz), and the logic has no finer
// phase than the reference's. So the error is watched, with lock_smp (the
// retiming flop: the last cycle's error inside its window, +-0.47 to
// +-0.95 ns over the corners), read on the reference's falling edge
// (out_win_ref in pll_ctrl: no synchroniser's delay). ACQUIRE has these
// phases, cal_hold high in all but the last:
//   P_SLIP  the band next to the search's result b (slip, applied in
//           pll_ctrl; not under the band override): b + 1, or 14 when b is
//           15. band_search's b is the slowest band it found at least
//           1 - 5/1024 of the reference; b + 1 was tested and read low,
//           which proves it slower than 1 - 1/256: its feedback loses at
//           least 0.39 % of a period each reference cycle, and the
//           error passes through zero (from -1 towards +1) within 256
//           reference cycles (128 clk). Band 14 against 15 gains one band
//           step, 0.75 to 1.05 % (bench osc), on a band 15 that its end test
//           (band_search.sv: the count against 1 + 4/1024 in the search's
//           last window) has let through. Under the override the band
//           stays and the error moves at that band's own rate, which may be
//           nil. After T_AL_SKIP = 4 cycles (the oscillator's settling after
//           the band change: 24 to 36 ns to 0.1 % on the models), the first
//           sample inside the window ends P_SLIP; T_AL_MAX = 144 cycles
//           (2.25 us at 128 MHz, 2.36 us at 122) bounds it: the 128 of a
//           whole slip at 0.39 %, the skip, and margin.
//           At that sample the band goes back to b at once (slip is decoded
//           from it) and cal_hold falls one cycle later, so the band is back
//           2 reference cycles before the loop closes. clk reads every other
//           report; the band returns 1 to 2 reference cycles after the edge
//           of the report it acts on. Over the 9 cases of the lock-time
//           bench (122, 125, 128 MHz at typical, slow, fast) the loop closed
//           on -0.30 to +0.85 ns and vtune stayed within 0.76 to 1.37 V.
//   P_RST, P_REL  only when T_AL_MAX passed with no sample inside the
//           window: the divider is held T_RST = 2 cycles and released on a
//           clk edge (a reference rising edge), the band at b; T_REL = 3
//           cycles later (the feedback's first edge and first period have
//           passed: the PFD starts clean, UP leading by the divider's 3/8
//           to 1/2 period) cal_hold falls. A bounded error, not a small one
//           (3.44 ns, 0.43 T, on the model at 125 MHz typical: vtune to
//           1.59 V for 55 cycles), where a drifting one could be a whole
//           period.
//   P_LOOP  cal_hold low, lock_detect enabled; T_ACQ counts from here.
// The state register reads ACQUIRE (6) through all of them.
module sequencer #(
  parameter int T_BIAS    = 12,
  parameter int T_VCO     = 16,
  parameter int T_DIV     = 2,
  parameter int T_CP      = 13,
  parameter int T_AL_SKIP = 4,
  parameter int T_AL_MAX  = 144,
  parameter int T_RST     = 2,
  parameter int T_REL     = 3,
  parameter int T_ACQ     = 1024,
  parameter int ACQ_TRIES = 3      // acquisitions without lock before FAIL (1 to 3: acq_timeouts has 2 bits)
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       restart,
  input  logic       band_ovr_en,
  input  logic       locked,        // from lock_detect
  input  logic       out_win,       // synchronised lock_smp: 1 = the last error outside the window
  input  logic       search_done,
  input  logic       search_fail,
  output logic       en_bias,
  output logic       en_vco,
  output logic       en_cp,
  output logic       rst_div,       // active low: the divider's reset
  output logic       cal_hold,
  output logic       slip,          // level: the band one code slower (phase alignment)
  output logic       search_start,  // pulse
  output logic       search_abort,  // level: the search must stop
  output logic       ld_en,         // lock detector enabled (loop closed)
  output logic       lol,           // pulse: loss of lock
  output logic       cal_done,
  output logic       cal_fail,
  output logic       lock_fail,     // ACQ_TRIES acquisitions in a row without lock: stopped in FAIL
  output logic [1:0] acq_timeouts,  // acquisitions ended without lock since the last lock, enable or restart
  output logic [3:0] state
);
  typedef enum logic [3:0] {
    OFF = 4'd0, BIAS = 4'd1, VCO = 4'd2, DIV = 4'd3, PUMP = 4'd4,
    SEARCH = 4'd5, ACQUIRE = 4'd6, LOCKED = 4'd7, FAIL = 4'd8
  } st_t;
  typedef enum logic [1:0] {
    P_SLIP = 2'd0, P_RST = 2'd1, P_REL = 2'd2, P_LOOP = 2'd3
  } ph_t;
  st_t st;
  ph_t ph;
  logic [10:0] cnt;
  logic in_win;    // P_SLIP, past its skip, and lock_smp's sample inside the window
  assign in_win = (st == ACQUIRE) && (ph == P_SLIP) && (cnt >= 11'(T_AL_SKIP - 1)) && !out_win;
  logic acq_to;    // no lock within T_ACQ of the loop closing
  logic lost;      // lock lost
  logic give_up;   // acq_to on the ACQ_TRIES-th acquisition in a row: FAIL
  logic again;     // search again (ACQUIRE again under the band override)
  assign acq_to  = (st == ACQUIRE) && (ph == P_LOOP) && !locked && (cnt == 11'(T_ACQ - 1));
  assign lost    = (st == LOCKED) && !locked;
  assign give_up = acq_to && (acq_timeouts == 2'(ACQ_TRIES - 1));
  assign again   = (acq_to && !give_up) || lost;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      st           <= OFF;
      ph           <= P_SLIP;
      cnt          <= '0;
      search_start <= 1'b0;
      lol          <= 1'b0;
      cal_done     <= 1'b0;
      cal_fail     <= 1'b0;
      lock_fail    <= 1'b0;
      acq_timeouts <= '0;
    end else begin
      search_start <= 1'b0;
      lol          <= 1'b0;
      if (!enable || restart) begin
        st           <= OFF;
        ph           <= P_SLIP;
        cnt          <= '0;
        cal_done     <= 1'b0;
        cal_fail     <= 1'b0;
        lock_fail    <= 1'b0;
        acq_timeouts <= '0;
      end else begin
        cnt <= cnt + 1'b1;
        case (st)
          OFF:  begin st <= BIAS; cnt <= '0; end
          BIAS: if (cnt == 11'(T_BIAS - 1)) begin st <= VCO;  cnt <= '0; end
          VCO:  if (cnt == 11'(T_VCO - 1))  begin st <= DIV;  cnt <= '0; end
          DIV:  if (cnt == 11'(T_DIV - 1))  begin st <= PUMP; cnt <= '0; end
          PUMP: if (cnt == 11'(T_CP - 1)) begin
            cnt <= '0;
            if (band_ovr_en) begin
              st       <= ACQUIRE;
              ph       <= P_SLIP;
              cal_done <= 1'b1;
            end else begin
              st           <= SEARCH;
              search_start <= 1'b1;
            end
          end
          SEARCH: begin
            cnt <= '0;
            if (search_fail) begin
              st       <= FAIL;
              cal_fail <= 1'b1;
            end else if (search_done) begin
              st       <= ACQUIRE;
              ph       <= P_SLIP;
              cal_done <= 1'b1;
            end
          end
          ACQUIRE: case (ph)
            P_SLIP:
              if (in_win) begin
                ph  <= P_LOOP;
                cnt <= '0;
              end else if (cnt == 11'(T_AL_MAX - 1)) begin
                ph  <= P_RST;
                cnt <= '0;
              end
            P_RST: if (cnt == 11'(T_RST - 1)) begin ph <= P_REL;  cnt <= '0; end
            P_REL: if (cnt == 11'(T_REL - 1)) begin ph <= P_LOOP; cnt <= '0; end
            default: begin   // P_LOOP
              if (locked) begin
                st           <= LOCKED;
                cnt          <= '0;
                acq_timeouts <= '0;
              end else if (cnt == 11'(T_ACQ - 1)) begin
                cnt <= '0;
              end
            end
          endcase
          LOCKED: begin
            cnt <= '0;
            if (!locked) lol <= 1'b1;
          end
          FAIL:    cnt <= '0;
          default: st <= OFF;
        endcase
        if (acq_to) acq_timeouts <= acq_timeouts + 1'b1;
        if (give_up) begin
          st        <= FAIL;
          lock_fail <= 1'b1;
        end
        if (again) begin
          ph <= P_SLIP;
          if (band_ovr_en) st <= ACQUIRE;
          else begin
            st           <= SEARCH;
            search_start <= 1'b1;
            cal_done     <= 1'b0;
          end
        end
      end
    end

  // Outputs to the analog: decoded from the state and registered, so that no
  // decoding glitch reaches an enable or the divider's reset (one cycle late).
  logic closing;   // ACQUIRE before the loop closes: cal_hold stays high
  assign closing = (st == ACQUIRE) && (ph != P_LOOP);
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      en_bias  <= 1'b0;
      en_vco   <= 1'b0;
      rst_div  <= 1'b0;
      en_cp    <= 1'b0;
      cal_hold <= 1'b0;
      ld_en    <= 1'b0;
    end else begin
      en_bias  <= (st != OFF);
      en_vco   <= (st != OFF) && (st != BIAS);
      rst_div  <= (st != OFF) && (st != BIAS) && (st != VCO) && !(closing && ph == P_RST);
      en_cp    <= (st != OFF) && (st != BIAS) && (st != VCO) && (st != DIV);
      cal_hold <= (st == PUMP) || (st == SEARCH) || (st == FAIL) || closing;
      ld_en    <= ((st == ACQUIRE) && (ph == P_LOOP)) || (st == LOCKED);
    end
  // slip goes to pll_ctrl's band register, which registers it: the band
  // returns at the clock edge where ph leaves P_SLIP, and cal_hold, decoded
  // from ph, falls one cycle (two reference cycles) later
  assign slip = (st == ACQUIRE) && (ph == P_SLIP) && !in_win;
  assign search_abort = (st != SEARCH);
  assign state = st;
endmodule
