// apb_regs: the APB3 register block of the Slorq logic.
// Topology: slorq_regs (generated from regmap/slorq_regs.toml by
// regmap/gen_regs.py: storage, decode, read mux, pslverr) and the pump-code
// selection: icp = the pump-current table's entry for the band at the
// oscillator, or icp_ovr when icp_ovr_en is set. The table's reset values
// are regmap/pump_table.json's codes (through slorq_regs_pkg). The icp
// output is registered, so a band change or a table write reaches the pump
// one clk cycle later and never as a decoding glitch; its reset value is
// the table's reset entry of BAND_RESET, the band's own reset value (in
// pll_ctrl), so that icp is the entry of the band in use from reset on.
// The spread-spectrum and fixed-fraction fields (registers ssc and frac)
// leave as they are stored, for ssc_ctrl, which latches them; status's
// dsm_on and ssc_run are ssc_ctrl's clk-domain registers.
module apb_regs #(
  parameter logic [3:0] BAND_RESET = 4'd8
) (
  input  logic        clk,
  input  logic        rst_n,
  // APB3, synchronous to clk
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,
  // control
  output logic        enable,
  output logic        restart,
  output logic        clear_lol,
  output logic        band_ovr_en,
  output logic [3:0]  band_ovr,
  output logic [5:0]  lock_n,
  output logic [7:0]  lock_m,
  // the spread-spectrum and fixed-fraction modes (ssc_ctrl)
  output logic        ssc_en,
  output logic [3:0]  ssc_depth,
  output logic [15:0] ssc_period,
  output logic        frac_en,
  output logic [23:0] frac_word,
  // status
  input  logic [3:0]  st_state,
  input  logic [3:0]  st_band,
  input  logic        st_locked,
  input  logic        st_cal_done,
  input  logic        st_cal_fail,
  input  logic        st_cal_dir,
  input  logic        st_lock_fail,
  input  logic [1:0]  st_acq_timeouts,
  input  logic [7:0]  st_lol_count,
  input  logic        st_dsm_on,
  input  logic        st_ssc_run,
  // pump code for the band at the oscillator
  input  logic [3:0]  band,
  output logic [3:0]  icp
);
  logic       icp_ovr_en;
  logic [3:0] icp_ovr;
  logic [3:0] tab [16];

  slorq_regs u_regs (
    .clk, .rst_n, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
    .ctrl_enable(enable), .ctrl_restart(restart), .ctrl_clear_lol(clear_lol),
    .ctrl_band_ovr_en(band_ovr_en), .ctrl_band_ovr(band_ovr),
    .ctrl_icp_ovr_en(icp_ovr_en), .ctrl_icp_ovr(icp_ovr),
    .status_state(st_state), .status_band(st_band), .status_locked(st_locked),
    .status_cal_done(st_cal_done), .status_cal_fail(st_cal_fail), .status_cal_dir(st_cal_dir),
    .status_lock_fail(st_lock_fail), .status_acq_timeouts(st_acq_timeouts),
    .status_lol_count(st_lol_count), .status_dsm_on(st_dsm_on), .status_ssc_run(st_ssc_run),
    .lock_cfg_lock_n(lock_n), .lock_cfg_lock_m(lock_m),
    .ssc_en(ssc_en), .ssc_depth(ssc_depth), .ssc_period(ssc_period),
    .frac_word(frac_word), .frac_en(frac_en),
    .icp_tab0_icp0(tab[0]),  .icp_tab0_icp1(tab[1]),  .icp_tab0_icp2(tab[2]),  .icp_tab0_icp3(tab[3]),
    .icp_tab0_icp4(tab[4]),  .icp_tab0_icp5(tab[5]),  .icp_tab0_icp6(tab[6]),  .icp_tab0_icp7(tab[7]),
    .icp_tab1_icp8(tab[8]),  .icp_tab1_icp9(tab[9]),  .icp_tab1_icp10(tab[10]), .icp_tab1_icp11(tab[11]),
    .icp_tab1_icp12(tab[12]), .icp_tab1_icp13(tab[13]), .icp_tab1_icp14(tab[14]), .icp_tab1_icp15(tab[15])
  );

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) icp <= slorq_regs_pkg::SLORQ_ICP_TABLE_RESET[4 * BAND_RESET +: 4];
    else        icp <= icp_ovr_en ? icp_ovr : tab[band];
endmodule
