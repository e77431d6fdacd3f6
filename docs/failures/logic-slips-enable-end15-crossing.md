# logic: three slips that the logic bench did not catch

- Seen: three single slips, each planted in a copy of rtl/, passed the
  logic bench (tb/tb_logic.sv, 21 cases, on the real-number models with
  the typical include):
  (a) the loss-of-lock count kept over an enable cycle (rtl/pll_ctrl.sv:
  `if (clear_lol) lol_count <= '0`, the clear on enable low removed);
  (b) band 15's end test deciding "too fast" at the window's end with
  `acc15_next > 0` for `>= 0` (rtl/band_search.sv);
  (c) the sync2 of band_search's Gray count clocked by fb, the sending
  domain, instead of clk (rtl/band_search.sv).
- Cause: (a) lol_relock clears the count with clear_lol before the next
  case, and no case read the count after an enable cycle. (b) No reference
  put band 15's count exactly at its threshold at the window's end: with
  `>` a count of N = 257 in 256 reference cycles passes, so a reference
  between 0.39 and about 0.6 % below band 15's hold frequency passes the
  end test and locks with vtune well below the hold voltage. (The unit
  bench, tb/tb_band_search.sv, did catch it: its case 0.5 % below band 15
  fails.) (c) A simulation has no metastability: the count sampled on fb
  and read on clk still gives the right bands.
- Fix: (a) case lol_enable (lock at 125 MHz, the reference stepped to
  127 MHz, the loss seen with lol_count 1, enable low then high: lol_count
  must read 0). (b) case range_low_113p5: 113.5 MHz, 0.43 % below band
  15's hold frequency at typical (113.99 MHz from rtl/model/params_typical.svh:
  band 15 at the hold voltage 0.906 V, over 32), inside band 15's reach
  (113.05 MHz at 0.4 V) and beyond the 0.39 % past which its end test fails
  for certain. (c) a crossing check on the netlist, tb/cdc_check.py (in
  `make lint`; tests/test_cdc_check.py), which gives every flop its clock
  domain and fails where a synchroniser is clocked from the sending domain
  and where a crossing reaches a flop that is no synchroniser's first stage.
  The slips are kept as deliberate-test-bug patches:
  tests/faults/logic_lol_count_kept_over_enable.patch,
  logic_band15_end_test_strict.patch, logic_gray_sync_on_fb.patch.
- Check (`python3 tb/run_logic.py` on a copy of the committed rtl/, tb/ and
  regmap/ with this bench, typical include, the model; about 2.3 minutes a
  run on one core), cases 23:

  | copy | failures | first check |
  |---|---|---|
  | no slip | 0 | - |
  | (a) lol_count kept over enable | 1 | lol_enable: lol_count 1 after enable low then high, not 0 |
  | (b) band 15's end test `> 0` | 5 | range_low_113p5: locked where the calibration must fail; cal_fail not set; state 7 |
  | (c) Gray sync2 on fb | 0 | (not a simulation's slip) |

  Slip (b) leaves the count exactly at the threshold there: it passes only
  because `> 0` and `>= 0` differ at an accumulator of 0. Slip (c):
  `python3 tb/cdc_check.py` on the copy fails with "synchroniser
  u_search.u_sync: clocked from the sending domain (fb) (bit 0, 1, 2, 3,
  4, 5)", ten unlisted crossings from u_search.u_sync.q (fb) into clk's
  registers (bin_prev, acc, acc15, ...) and two resets from clk's
  reset_sync into the fb-clocked stages; without the slip it passes (on
  the committed rtl/: 6 crossings, two through sync2 and four listed as
  related to clk_ref; with the spread-spectrum logic added, 14: five
  sync2 instances, one of them the 79-bit quasi-static configuration
  u_ssc.u_sync_cfg, the reset synchroniser u_ssc.u_fb_rst, and the same
  four related ones).
- Open: slips (a) and (b) have no signoff fault row yet (signoff/slorq.toml
  holds the fault rows).
