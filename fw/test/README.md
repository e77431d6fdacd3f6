# Bring-up tests (Verilator)

The C bring-up code (`fw/pll_bringup.c`, `fw/pll_bringup.h`) against the
logic (`rtl/pll_ctrl.sv`) closed around the real-number models of the
analog top (`rtl/model/`) with the typical corner's include
(`rtl/model/params_typical.svh`).

| file | what it is |
|---|---|
| bringup_top.sv | the Verilator top: pll_ctrl, pll_analog_model, a reference clock at the frequency the harness sets, the APB port left to the harness, outputs for the harness's checks (the analog controls, pump code, oscillator frequency, vtune, the model's assertion counts, searches started, the oscillator's reach over the tuning table; the input force_out_win) |
| bringup_main.cpp | the harness: a bus-functional APB3 master on pclk behind the code's `read32`/`write32` (setup cycle, access cycle, back to back: two cycles of the logic's clock an access), and the cases |

Cases: `lock_125` (reset values of the pump table checked), `lock_122` (a
programmed non-uniform table, each even band moved 1 or 2 codes off its
reset value and off both neighbours', read back and applied), `lock_128`, `lock_b0` (134.26 MHz: the
search ends on band 0 and its end test passes), `lock_b15` (114.2 MHz,
the reset codes with each odd band moved off its neighbours: band 15 and
its entry), `range_high`
(138 MHz, above the whole tuning table: cal_fail, direction "reference
high", band 0), `range_high_135p9` (just above band 0's reach),
`range_low` (110 MHz: direction "reference low", band 15),
`range_low_112p9` (just below band 15's reach), `lol_relock` (125 MHz,
step to 127 MHz, loss of lock, the logic's new search, relock,
loss-of-lock count cleared), `lock_timeout` (a poll bound shorter than a
calibration: one restart, the time-out reported, then the lock),
`lock_fail` (the logic's lock_smp input held outside the window by
bringup_top's `force_out_win`: the code reports the logic's failed lock,
lock_fail and acq_timeouts 3, three searches, no restart),
`clear_lol_stuck` (the bus drops clear_lol: pll_monitor reports that the
count did not clear). Each checks what the code reports against the status
register, the logic's outputs and the expected table (`+icp_reset`, from
`regmap/pump_table.json`), and each lock the oscillator within 100 ppm of
32 fref 2 us later.

    python3 tb/run_bringup.py [--work DIR]                       # build and run (default build/bringup)
    signoff sim signoff/slorq.toml bringup --corner typical        # the same through signoff

stdout: `FAIL: case: what` lines and figures (`cases`, `failures` among
them); everything else on stderr, with the register sequence of each
bring-up.
