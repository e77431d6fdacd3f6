# vco: varactor bias settled in about 100 ns, and the bank's off nodes swung above the supply

- Seen: a review of the first loop ran one 800 ns transient of the
  oscillator bench's circuit (vco, coil, first div2_cml; band 7, vtune
  0.97 V through 100 ohm; typical): 3.9922 GHz at 5 ns, 3.9936 GHz at
  10 ns (where the osc bench measured), 3.9973 GHz at 100 ns, 4.0003 GHz
  from 600 ns on, while the varactor gates' mean fell from 1.034 to
  0.979 V. The bench measured from 5 to 11.2 ns, inside that transient, so
  every tuning figure (band edges, overlap, KVCO, the lock voltage) carried
  it. A scratch rerun of the same circuit here, with vtune behind the loop
  filter, gave 3.9970 GHz at 5 ns and 4.0025 GHz at 140 ns, still rising.
  The same run showed the off-state bank node of bit 3 reaching 2.43 V
  with the switch's gate at 0 V: 2.3 to 2.5 V across gate and drain, where
  the kit documents its 1.8 V devices for 0 to 1.95 V.
- Cause: the gates' mean level has no DC path but their bias resistors.
  The tank's common-mode step at start-up (0.9 V held level to the 1.04 V
  running level) reaches the gates through the 1 pF coupling MIMs and
  decays through Rb (22.9 kohm) and the bias string's Thevenin resistance
  (44 and 29 kohm) into about 2.2 pF of coupling and varactor capacitance:
  90 to 125 ns at typical. The same path lets about 8 % of a vtune step
  reach the oxide only with that time constant, a pole-zero pair near
  1.4 MHz, at the loop's crossover. The bank's PMOS pull-ups held the off
  nodes at vdd, and those nodes follow about 92 % of the tank swing.
- Fix (analog/vco.spice, its header gives the sizes and reasons): a
  0.22 mA res_high_po_1p41 string (Thevenin 1.2 and 2.0 kohm), Rb 4.8
  kohm, coupling MIMs of 0.66 pF, 0.21 pF on each level: the
  vtune-to-gate pick-up (8 % and 15 % of a fast vtune step for the two
  varactor groups at typical) has its pole at 25 and 32 MHz at typical
  (6.3 and 5.0 ns), 20 and 25 MHz at slow, 32 and 40 MHz at fast (AC
  analysis at the operating point, band 7, vtune 0.9 V, 20 points a
  decade; a scratch deck).
  The off-state bank nodes are held at vbl (0.97 V) through a resistor
  and an NMOS that an inverter of the band bit turns on, and the switch
  gates are decoupled. With the on-state nodes at vss the bench still read
  1.959 V at fast (the on switch's nodes swing about 0.07 V below vss with
  the tank, under a gate at vdd); they are now held at vbz, 0.14 V at the
  bias string's foot. The osc bench (benches/osc.sp) now holds the tank
  at its running level in the operating point, drives vtune through the
  loop filter, measures after 10 ns, prints the worst device voltage
  (vdev_max_v) and times the settling after en and after band changes;
  its header gives the long-run check. Figures (`signoff sim
  signoff/slorq.toml osc --corner X`, schematic; typical / slow / fast):
  f_lo_ghz 3.692 / 3.512 / 3.884, f_hi_ghz 4.292 / 4.114 / 4.485,
  overlap_min_pct 48.5 / 41.3 / 51.4, vdev_max_v 1.80 / 1.71 / 1.90 V
  (was 2.3 V or more), vamp_min_v 0.522 / 0.425 / 0.612 V, i_vco_ma
  3.53 / 3.43 / 3.62 (3.40 before, at typical).
- Open: the bench still reads up to 1.1 MHz off the long run in band 0
  (all bank bits off) at 10 ns: vtune's start-up kick through the filter's
  R3 and vbl's recovery from the bank's rectified charge. A bank bias of
  its own, apart from the varactors' vbl, would take out the second part
  and shorten the 0.01 % settling after a band change (45 to 51 ns now).
