# cp: UP 1.7 % above DN at 0.9 V from channel-length modulation

- Seen: first cut, benches/cp.sp at typical: i_up_ua = 204.5, i_dn_ua = 201.0,
  mismatch_pct = 1.72 (target under 2 %, too little margin).
- Cause: the NMOS leg that feeds the PMOS reference diode sits at
  Vds = vdd - Vsg(p), about 1.0 V, against 0.72 V on the NMOS diode it copies,
  and the PMOS legs see Vsd near 0.9 V against the diode's Vsg; both errors
  raise UP only.
- Fix: that leg (XMNRP) is w=2.92 in place of the 3 um cell (about 2.7 %
  narrower, set after the PMOS cells grew to w=12). mismatch_pct = 0.12 at
  typical, 0.40 slow, 0.91 fast (with the 16-cell reference branch).
