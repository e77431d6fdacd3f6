# vco: the osc bench lost the band 7 -> 8 run's final value at slow

- Seen: `signoff sim signoff/slorq.toml osc --corner slow` on the
  oscillator with the resized varactor groups
  (docs/failures/vco-varactor-oxide-range.md) printed "ERROR: the band 7
  -> 8 run gave no final frequency or did not settle to 0.01 % within 15
  ns of its end", and so no tuning row was measured at slow; typical and
  fast printed every figure.
- Cause: the run's final frequency is its mean over 16 cycles from the
  first rising zero crossing after a time before the end; that time was
  t_run - 4.5 ns, and 17 crossings fit in 4.5 ns at every phase only above
  about 3.78 GHz (16 periods plus up to one more before the first). Band
  8 at slow runs at 3.77 GHz: the first crossing came 0.26 ns after the
  start (85.76 ns) and the 17th fell 8 ps past the 90 ns end (meas.log:
  tfb out of interval). It passed before only by the phase the earlier
  netlist happened to give. The frequency itself had settled: a scratch
  copy of the run lasting 140 ns at slow stayed within 100 ppm of its
  end value from about 57 ns (42 ns after the band change) and within 25
  ppm from 87 ns.
- Fix (benches/osc.sp): the final window starts 6 ns before the end (17
  crossings fit at any phase down to 2.8 GHz). The rerun of all three
  corners with it: analog/vco.spice's header.
