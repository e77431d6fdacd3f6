# loop: fed through bond wires alone, the chip had no defined common level at the start

- Seen: the loop deck's first cut of the board-and-package supply
  (benches/loop.sp: the board's plane, one bond wire of 1 nH and 50 mohm a
  pin to VDD, VSS, VDDA, VSSA; the decoupling and wiring of
  analog/pll_analog.spice) in a development run of the loop bench at
  typical (`LOOP_DEV_TSTOP_US=0.06 signoff sim signoff/slorq.toml loop
  --corner typical`): the probe ended after two time points, on the stop
  `v(vtune) < 0.3`. At 50 fs every node of the chip read about -13.3 V
  against node 0 (ref -13.33 V, vtune -12.47 V), while vtune against the
  filter's ground stayed 0.8605 V. The first runs (no stop on vtune) had
  the same first point, then the chip's ground sat 10 to 17 mV below the
  board's for some 20 ns (the wires' L / R) before it came back.
- Cause: the chip met node 0 through the four wires' inductors only. The
  operating point holds the .ic nodes (the tank at its running levels, the
  filter, the PFD and the divider's dynamic nodes) with conductances to
  node 0, and those carried 2.7 mA net into the chip, which the wires
  supplied at the operating point (their currents summed to -2.7 mA).
  When the transient frees the holds the wires' currents must sum to zero
  at once, which an inductor cannot do: the first step threw the chip's
  common level by L di/dt. Nothing inside the chip sees it (every node
  moves together), but every reading against node 0 does, and the first
  runs' mean vtune carried the tail into the lock-voltage estimate.
- Fix: the die's back, the substrate, is a port of the analog top (sub),
  tied to each pair's ground by its spreading resistance (300 ohm each,
  analog/pll_analog.spice) and to the board's ground through the package's
  exposed pad (rpaddle = 10 ohm, benches/loop.sp and benches/loop_spur.sp,
  from benches/loop.py), as a wire-bonded part with an exposed pad is
  mounted. The stop on vtune and every vtune the bench reads are taken
  against the filter's ground (vt_lf, vtune_lf), not node 0.
- With the fix (the same development run, then the whole loop at
  typical): the probe's first points read -0.41 V against node 0 for some
  picoseconds (the 2.7 mA through the substrate's and the pad's
  resistance), the probe and the closed loop ran their whole length, and
  the loop locked (figures: docs/spur.md). The chip's ground still moves
  against the board's by some mV as its current changes (about -6 mV over
  4 to 10 ns and -18 mV over 12 to 14 ns in the probe's record, read at
  ref's low level): the wires' L di/dt, which the bench's figures, read
  against the filter's ground, do not take in.
