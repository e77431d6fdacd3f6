# cp: random UP/DN mismatch up to 2.1 % from a small PMOS reference

- Seen: signoff sim build/dev/cp.toml cp --samples 10 (benches/cp.sp, typical):
  mismatch_pct sigma 0.75 %, worst seed 2.07 % (nominal 0.10 %), i_up_ua
  sigma 2.16 uA against 1.57 uA for i_dn_ua.
- Cause: the NMOS leg and PMOS diode that make the PMOS reference were 4
  cells each (24 and 96 um2 of gate); their offsets reach UP only, while the
  iref diode's offset is common to both sides.
- Fix: that branch is 16 cells each (80 uA, 60 uA more supply). Same run:
  mismatch_pct sigma 0.33 %, worst 0.96 %; i_up_ua sigma 1.57 uA.
