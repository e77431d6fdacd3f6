# loop: static phase error above 100 ps with the drawn pump at the band search's lock voltages

- Seen: the loop bench, `signoff sim signoff/slorq.toml loop --corner X` at
  typical, slow and fast (extracted layout (pump), schematic (other
  blocks); the characteriser on the bias block's currents, code 15 in
  every band, the phase step towards the middle of the tuning range):
  every corner locked, with phase_error_ps 169.6 / 100.5 / 134.0 (row at
  most 100), pe_pp_ps 0.71 / 5.72 / 0.46, at lock voltages 0.735 / 0.743 /
  0.843 V (bands 6 / 2 / 11).
- Earlier figures for the same row: on the schematic pump with the earlier
  table (band 7 at about 1.1 V, code 13) 21.8 ps at typical and 39.2 ps at
  slow; on the drawn pump's extraction with that earlier table (the same
  band and code, a run of this round) 53.7 ps at typical.
- What the runs' own records give (bench figures, same runs):
  - charge_vco_pc, the charge that the oscillator's tuning input took over
    the run: 5.60 / 1.69 / 4.35 pC over 1.33 / 1.44 / 1.22 us of run,
    about 4.2 / 1.2 / 3.6 uA on average (about 1.4 uA near 1.1 V at typical
    in earlier runs): the pump must supply it through a standing error;
  - pump_gain_ua, the pump's charge per cycle over the phase error: 278 /
    259 / 329 uA against its DC 381 / 324 / 463 uA (0.73 / 0.80 / 0.71:
    its gain on a moving output, docs/failures/cp-long-pulse-charge-
    sharing.md);
  - pump_offset_fc, the charge per cycle at zero phase error: -9.7 /
    -21.1 / -13.5 fC (the schematic pump: +0.9 fC at typical, +2.7 fC at
    slow): the drawn pump's switch-drive wiring
    (docs/failures/layout-drive-wiring-charge.md).
  At typical, 4.2 uA x 8 ns / 278 uA is about 121 ps and 9.7 fC / 278 uA
  about 35 ps: 156 ps of the 170 ps; at slow 37 + 81 ps.
- Cause, as far as analysed: (1) the band search on the bias block's
  currents puts the lock voltage near 0.7 to 0.85 V, where the varactors
  draw several times the tuning current they draw near 1.1 V; (2) the
  drawn pump's drive wiring unbalances the charge per cycle by 10 to 20
  fC. Not run apart: which of the oscillator's devices carries the DC
  tuning current at 0.7 V (the varactors' gate tunnelling or their
  junctions).
- Levers, not tried yet: drivers re-balanced for the drawn loads
  (cp.spice and the layout), a band search that puts the lock voltage
  nearer 1.1 V (the search's threshold), and a varactor whose DC draw does
  not grow at low tuning voltages (vco-kvco-flatness.md's attempt 3 drew
  20 uA). No attempt on this row has been made yet; it stays pending.
