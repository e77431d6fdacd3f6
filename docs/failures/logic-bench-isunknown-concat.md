# logic bench: $isunknown of a concatenation in Icarus 13

- Seen: tb/tb_logic.sv's reset-during-operation case failed "unknown
  outputs in reset" while the same line printed band 1000, icp 1000,
  prdata 00000000, pready 1, pslverr 0: every bit known.
- Cause: `$isunknown({band, icp, prdata, pready, pslverr})` returned true in
  Icarus 13 for that concatenation of known values (pready is a
  continuous assignment of a constant); each signal alone returns false.
  Not investigated further.
- Fix (bench): the check ORs $isunknown of each signal. The reset test
  looks at each bit on its own (=== 0, === 1) and does not use $isunknown.
