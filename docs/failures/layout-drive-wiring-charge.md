# layout cp: the switch drives' wiring unbalances the lock-like net charge

- Seen: `signoff run signoff/cp.toml` on the drawn pump with every strap in
  the metal3 channel: pump_compliance as on the schematic (range_err_pct
  3.96 / 9.07 / 3.82 % at typical / slow / fast), but the pump bench's
  q_net_fc, the net charge a cycle of 150 ps UP and DN pulses at code 8 and
  0.9 V, went from 0.95 fC (DN wins) on the schematic to 13.4 fC (UP wins) at
  typical and 13.2 fC at slow; q_net_worst_fc 14.3 fC at typical against 6.8.
- Run that found the cause: the bench's pulse run alone (code 8, 0.9 V,
  typical) on the sign-off's named extraction of that layout, with groups of
  wiring capacitors taken out: all in, 18.3 fC; none, -0.95 fC (the
  schematic's figure); without those on sp and sn, 18.5 fC; without those on
  dump, 18.4 fC; without those on guo, gud, gdo and gdd, 1.2 fC.
- Cause: each switch drive carried about 40 fF of wiring (a channel strap
  from the NMOS driver row to the PMOS driver row and three tracks into the
  channel). The drivers were sized for equal UP and DN charge with the
  switch gates alone as load; the NMOS switches' gates (w=5 l=0.15) are far
  lighter than the PMOS ones (w=20 l=0.35), so the same added load slows the
  DN switch's edges more than the UP one's.
- Fix in the layout: the four drives get short straps of their own over the
  first devices of the driver and switch rows, where the switches are; about
  20 fF each. The same pulse run on that layout's extraction: 6.5 fC. The
  rest would need the drivers re-balanced for the drawn loads, a change of
  the schematic that was not made; the spec row does not bound this figure.
