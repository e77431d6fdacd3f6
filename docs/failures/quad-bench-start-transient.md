# quad: the bench's start-up transient in the measured record

- Seen: the first draft of benches/quad.sp started the oscillator with a
  differential .ic on the tank (tp 0.95 V, tn 0.85 V), ran 12 ns and wrote
  the phases from 4 ns. At typical, nominal devices, it printed
  spacing_err_ps = 0.858, and the spacing error over 4 ns windows of a
  longer run of that draft fell with time: 3.47 ps from 2 ns, 2.45 ps from
  3 ns, 1.68 ps from 4 ns, 0.65 ps from 6 ns, 0.26 ps from 8 ns. The mean of
  v(ckpi) - v(ckni) at the quadrature divider's clock gates was -55 mV in
  the first ns and -22, -10, -5 mV at 4, 7, 10 ns.
- Cause: the .ic holds the tank 0.1 V apart while the operating point is
  found, so the divider's AC-coupling capacitors start charged to that
  difference. Once the tank oscillates about its own mean, the offset
  appears at the clock gates and decays through the 3 um xhigh_po bias
  resistors with a 3 to 4 ns time constant; an offset on the clock moves
  the crossing of the master and slave clocks, that is, the I-to-Q spacing.
  The AC-coupled inputs of the buffers and the divider's bias also settle
  over a few ns after the start.
- Fix: no .ic; a 0.5 mA, 50 ps differential current pulse into the tank
  (Iktank) starts the oscillator from its operating point, and the record is
  written from 12 ns to 20 ns (16 periods of 2 GHz, 15 whole chains). Run
  to 40 ns at typical, nominal devices, the kicked start gave 2.62, 1.09,
  0.68, 0.58, 0.567, 0.559 ps over 4 ns windows starting at 1, 5, 9, 13,
  17 and 21 ns, and 0.551 ps at 33 ns; the 12 to 20 ns window gives 0.577
  ps, within 0.03 ps of the settled value. A 2 ps step gives the same
  spacing errors as 1 ps to 0.001 ps, so the bench runs at 2 ps (125 steps
  a 4 GHz cycle, 39 s a run on one core).
- Bench: benches/quad.sp (typical), and development runs of it to 40 ns.
