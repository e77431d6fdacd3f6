// sequencer: start-up, calibration and closed loop of the Slorq PLL.
//
// Topology: one state machine with one wait counter, in the logic's clock
// (clk = the reference / 2: 16.4 ns at 122 MHz, 15.6 ns at 128 MHz). The
// waits are counted in clk cycles and sized for the fastest reference (128
// MHz), so they are longer at slower ones.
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
//   ACQUIRE cal_hold low: the loop pulls in; lock_detect is enabled. Lock ->
//           LOCKED; no lock within T_ACQ = 1024 cycles (16 us) -> SEARCH
//           again (ACQUIRE again with the band overridden).
//   LOCKED  loss of lock -> SEARCH again (ACQUIRE with the band overridden),
//           and a pulse on lol for the loss-of-lock count.
//   FAIL    everything on, cal_hold high, the band where the search ended;
//           stays until enable falls or restart.
// enable low sends every state to OFF at once; restart goes to OFF for one
// cycle and starts again from BIAS if enable is high.
module sequencer #(
  parameter int T_BIAS = 12,
  parameter int T_VCO  = 16,
  parameter int T_DIV  = 2,
  parameter int T_CP   = 13,
  parameter int T_ACQ  = 1024
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       restart,
  input  logic       band_ovr_en,
  input  logic       locked,        // from lock_detect
  input  logic       search_done,
  input  logic       search_fail,
  output logic       en_bias,
  output logic       en_vco,
  output logic       en_cp,
  output logic       rst_div,       // active low: the divider's reset
  output logic       cal_hold,
  output logic       search_start,  // pulse
  output logic       search_abort,  // level: the search must stop
  output logic       ld_en,         // lock detector enabled (loop closed)
  output logic       lol,           // pulse: loss of lock
  output logic       cal_done,
  output logic       cal_fail,
  output logic [3:0] state
);
  typedef enum logic [3:0] {
    OFF = 4'd0, BIAS = 4'd1, VCO = 4'd2, DIV = 4'd3, PUMP = 4'd4,
    SEARCH = 4'd5, ACQUIRE = 4'd6, LOCKED = 4'd7, FAIL = 4'd8
  } st_t;
  st_t st;
  logic [10:0] cnt;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      st           <= OFF;
      cnt          <= '0;
      search_start <= 1'b0;
      lol          <= 1'b0;
      cal_done     <= 1'b0;
      cal_fail     <= 1'b0;
    end else begin
      search_start <= 1'b0;
      lol          <= 1'b0;
      if (!enable || restart) begin
        st       <= OFF;
        cnt      <= '0;
        cal_done <= 1'b0;
        cal_fail <= 1'b0;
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
              cal_done <= 1'b1;
            end
          end
          ACQUIRE: begin
            if (locked) begin
              st  <= LOCKED;
              cnt <= '0;
            end else if (cnt == 11'(T_ACQ - 1)) begin
              cnt <= '0;
              if (band_ovr_en) st <= ACQUIRE;
              else begin
                st           <= SEARCH;
                search_start <= 1'b1;
                cal_done     <= 1'b0;
              end
            end
          end
          LOCKED: begin
            cnt <= '0;
            if (!locked) begin
              lol <= 1'b1;
              if (band_ovr_en) st <= ACQUIRE;
              else begin
                st           <= SEARCH;
                search_start <= 1'b1;
                cal_done     <= 1'b0;
              end
            end
          end
          FAIL:    cnt <= '0;
          default: st <= OFF;
        endcase
      end
    end

  // Outputs to the analog: decoded from the state and registered, so that no
  // decoding glitch reaches an enable or the divider's reset (one cycle late).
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
      rst_div  <= (st != OFF) && (st != BIAS) && (st != VCO);
      en_cp    <= (st != OFF) && (st != BIAS) && (st != VCO) && (st != DIV);
      cal_hold <= (st == PUMP) || (st == SEARCH) || (st == FAIL);
      ld_en    <= (st == ACQUIRE) || (st == LOCKED);
    end
  assign search_abort = (st != SEARCH);
  assign state = st;
endmodule
