# logic: icp reset to the table's entry 0 while the band reset to 8

- Seen (review of rtl/apb_regs.sv): icp's register reset to the pump
  table's entry 0 (code 10 in the reset table) while the band register
  reset to 8 (band_search's first trial), whose entry is 12: for the
  first clk cycle after reset the pump code was not the band's. The
  benches checked icp only after some cycles, when it had followed
  table[band].
- Fix: pll_ctrl names the band's reset value (BAND_RESET = 8) and gives it
  to apb_regs, whose icp resets to the table's reset entry of that band.
- Check: the logic bench's reset_mid reads icp 1 ns into the reset (the
  table's entries 0 to 7 rewritten to 7 before it): band 8 and icp 12. The
  slip icp_reset_entry0 on a copy of rtl/ fails there
  (docs/failures/logic-bench-missed-slips.md).
