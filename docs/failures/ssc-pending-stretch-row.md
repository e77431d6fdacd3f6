# ssc.toml failed on a pending row for a stretch row

- Seen: the whole run of c68be00: `signoff run signoff/ssc.toml` SIGNOFF
  FAIL, "nothing fails under the pending row ssc:spec:frac_spur_stretch:
  remove the row" (its seven built rows met, frac_lock and frac_spur
  pending, the fault caught); the whole run's rc 2.
- Cause: a stretch row gates nothing, so its miss (here: no bench
  fracloop yet) fails nothing and a pending row for it is itself a
  failure.
- Fix: the row taken out of signoff/pending; `signoff run
  signoff/ssc.toml` on a clean clone of the commit that does it is
  recorded in the datasheet's section "Run times and what was not run".
