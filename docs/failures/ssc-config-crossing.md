# ssc: the mode's configuration crossed into fb's domain without a synchroniser

- Seen: the first ssc_ctrl fed its latched configuration (mode, fraction
  word, profile step, midpoint, period: registers on clk, constant while
  the modulator's enable is high) straight into the profile's and the
  modulator's registers on fb. tb/cdc_check.py (`make lint`) reported 12
  unlisted crossings (u_ssc.qs_* into u_ssc.u_prof.acc, .pos and
  u_ssc.u_dsm.e1, c1_d1), and the flow's timing exceptions for them would
  have ended on those registers, not on a synchroniser's first stage.
- Cause: quasi-static values are safe to read unsynchronised, but nothing in
  the netlist said which registers read them, and the exceptions needed to
  time them had no synchroniser to end on.
- Fix: the 79 bits (mode, period, step, the word: the midpoint or the fixed
  fraction, one register shared) go through sync2 u_ssc.u_sync_cfg on fb,
  and the clk domain raises the enable two cycles after the last of them
  is written, so the synchroniser's output is constant whenever fb's
  domain uses it (rtl/ssc_ctrl.sv, crossing 3). cdc_errors = 0; the flow
  bounds the paths into u_sync_cfg.meta by one fb period. Cost: 158 flops.
