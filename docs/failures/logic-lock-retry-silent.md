# logic: a loop that could not lock was searched again for ever, unreported

- Seen (review of rtl/sequencer.sv): when no lock came within T_ACQ (1024
  clk cycles, 16 us) of the loop closing, the sequencer searched the band
  again, with no count and no flag; where the loop truly cannot lock it
  did so for ever, and status showed only the states passing by. The
  bring-up code then ended at its poll bound with a time-out.
- Fix: the sequencer counts the acquisitions that end without lock
  (acq_timeouts, status bits 22:21, cleared by a lock, enable low and
  restart); the third in a row stops it in FAIL (state 8: everything on,
  vtune held) with lock_fail (status bit 20). The register map is version
  2. The bring-up code reads both, returns PLL_ERR_LOCK_FAIL (no restart:
  the logic has already retried twice) and its default poll bound is 3072
  status reads (96 us at 128 MHz), beyond the logic's give-up.
- Check (the logic's detector input held outside the window while the
  loop itself locks; `signoff sim signoff/slorq.toml logic` and `bringup`,
  typical include, the model): logic bench lock_fail, three searches,
  lock_fail 67.4 us after enable, acq_timeouts read 1, 2 then 3;
  retry_lock, one time-out then a lock with acq_timeouts back to 0;
  bring-up bench lock_fail, PLL_ERR_LOCK_FAIL after 74.2 us with
  acq_timeouts 3 and no restart. The slip no_give_up on a copy of rtl/
  fails lock_fail (docs/failures/logic-bench-missed-slips.md).
