# cp: tuning range top at 1.37 V at the slow corner

- Seen: benches/cp.sp at slow (1.71 V, 85 C): vt_hi_v = 1.37 with PMOS
  cells w=8 l=2 and PMOS switches w=10 (typical 1.50).
- Cause: at vout = 1.4 V only 0.31 V is left for the PMOS source and its
  switch; the switch alone dropped 0.10 V at 200 uA (sp = 1.49 V at typical).
- Fix: PMOS cells w=12 l=2 (lower overdrive) and PMOS switches w=20 l=0.35.
  vt_hi_v is now 1.56 at typical and 1.45 at slow.
