# logic: lock declared while the loop still rang

- Seen: in development of the logic bench (tb/tb_logic.sv) on a simple
  phase-domain loop standing in for the real-number models (a private stub,
  not committed; the models could not run yet), lock_detect declared lock
  0.3 us after cal_hold fell and lost it 0.13 us later; the sequencer then
  searched again, and the bench's loss-of-lock case read a loss before its
  own disturbance.
- Cause: with lock_n = 16 samples (32 reference cycles, 0.26 us) the phase
  error passed through the retiming window during the pull-in and stayed
  inside it long enough to count as lock, then left it on the next swing.
  The Slorq loop (1.5 to 4 MHz bandwidth) settles in about 1 us, longer than
  16 samples.
- Fix: lock_n's reset value is 32 (0.5 us) in regmap/slorq_regs.toml. Not
  yet checked on the real-number models (see the logic bench's run).
