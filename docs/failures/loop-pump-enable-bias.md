# loop: the pump needs tens of nanoseconds to bias after its enable

- Seen: with the pump enabled half a reference period after the first
  feedback edge (a first attempt at a clean start), the UP pulses of 0.8 ns
  delivered about 10 fC a cycle instead of 160 fC, and the net charge then
  turned negative (-30 to -87 fC a cycle from 77 to 117 ns) while the
  reference still led; vtune fell.
- Cause: while en is low the pump's leg gate lines sit at the rails and the
  PMOS reference at vdd. When en rises, the NMOS gate lines (about 2 pF)
  share their charge with the 20 uA reference diode: its gate fell from
  0.725 V to 0.09 V and recovered at about 25 mV/ns, and the PMOS reference
  (vbp, on about 8 pF of gates) waits for it; UP and DN come up at
  different times (a debug run of the loop deck, 32 ns, saving the pump's
  bias nodes).
- Fix (bench): the loop bench enables the pump from the start and presets
  the PFD clear instead (loop-pfd-initial-state.md).
- Consequence for the logic: after en_cp rises, wait at least 200 ns (a
  margin over the ~100 ns seen) before releasing cal_hold; the pump's
  enable settling is to be measured on the pump bench at each corner when
  the logic is built. A pump whose gate lines are precharged to vbn/vbp
  while disabled would start faster; not done in this cut.
