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
  fC.
- Where the tuning current goes, first looks (scratch decks, not benches):
  - the records' last 256 ns: the oscillator's tuning input takes 4.69 /
    0.91 / 4.32 uA on average at typical / slow / fast and the pump's
    output gives 4.81 / 0.57 / 4.17 uA, at vtune 0.736 / 0.743 / 0.843 V;
  - the only devices on vtune inside the oscillator are the four varactor
    groups (pfet_01v8, source, drain and bulk on vtune); a DC sweep of one
    such device at typical (gate 0 to 1.8 V, the rest at 0.72 V) gives no
    gate current at all (the kit's models carry no gate tunnelling there);
  - one group (m = 6) with its gate driven through 2 pF by a 4 GHz, 0.6 V
    sine and biased at 1.0 V through 4.8 kohm, 60 ns of transient at
    typical: the mean current into source, drain and bulk over 40 to
    60 ns is -0.43 / -0.15 / -0.05 / -0.09 uA with a print step of 0.5 /
    1 / 2 / 5 ps, and the gate bias source's +0.41 / +0.12 / +0.004 /
    -0.007 uA: a DC path that the DC analysis does not have and that moves
    with the time step. So a part of the tuning input's DC current in the
    loop may come from the transient's integration of the varactors'
    charge, not from a device current;
  - the loop bench's own first-run deck at typical (band 6, vt0 0.727 V,
    pump off; loop_pre0.sp of the run above with its stop time at 60 ns),
    run at its 5 ps step and at 2.5 ps: the tuning input takes 2.85 and
    3.92 uA over 20 to 40 and 40 to 60 ns at 5 ps, and 7.50 and 9.32 uA at
    2.5 ps (vtune, which sits I x R3 below the filter, at 0.675 V against
    0.584 V at 40 ns). The draw grows with a finer step: the figure is not
    converged in the time step;
  - the same deck at 1.25 ps: 6.71 and 7.03 uA; and at 5 ps with the
    deck's device bypass off (`.options ... bypass=0` in place of
    bypass=1, nothing else changed): -0.12 and -0.08 uA, vtune 0.711 to
    0.709 V. **The tuning input's DC current is an artefact of ngspice's
    device bypass** (a device whose terminal voltages moved less than the
    tolerances is not re-evaluated, and its charge is then not conserved
    under the tank's 4 GHz swing), not a current of the circuit: with the
    bypass off the varactors draw nothing, as the DC analysis says.
- So the row's figures above carry a false load on vtune of about 1 to 5
  uA: about 120 ps of the 170 ps at typical by the arithmetic above. What
  is left with the bypass off would be the pump's offset and the
  extraction's wiring (about 35 / 81 / 41 ps by that arithmetic; not run
  to a figure in this round). The bypass was put in for run time (1.6
  times less load time; docs/failures/loop-run-time.md): the closed loop
  without it costs more a point, and the whole CI run is already near its
  120 minutes on 8 cores, so the bench keeps it until the run time has
  room; the loop runs with the bypass off at the three corners were
  started as development runs (next entry).
- Levers, not tried yet: drivers re-balanced for the drawn loads
  (cp.spice and the layout), a band search that puts the lock voltage
  nearer 1.1 V (the search's threshold), and a varactor whose DC draw does
  not grow at low tuning voltages (vco-kvco-flatness.md's attempt 3 drew
  20 uA). No attempt on this row has been made yet; it stays pending.

## Fix made

- The loop deck runs with device bypass off (benches/loop.sp, bypass=0).
  The loop bench with it, `signoff sim signoff/slorq.toml loop --corner X`
  on the tree of 379b50e with only that option changed, the three corners
  at once beside the sign-off run (extracted layout (pump), schematic
  (other blocks)):

  | figure | typical | slow | fast |
  |---|---|---|---|
  | locked, phase_error_ps (row ≤ 100) | 1, 61.8 | 1, 78.0 | 1, 57.3 |
  | charge_vco_pc (into the tuning input over the run) | 0.033 | 0.047 | 0.035 |
  | pump_offset_fc | −20.2 | −21.9 | −18.3 |
  | settle_err_pct, overshoot_err_pct (rows ≤ 20) | 7.9, 6.4 | 16.6, 2.1 | 2.0, 0.26 |
  | spur_dbc, spur_fft_dbc | −84.9, −81.3 | −81.4, −81.8 | −83.6, −79.3 |
  | first runs to the lock voltage | 2 | 2 | 2 |
  | closed loop, ms a point; whole bench, wall | 16.12, 4735 s | 15.61, 4891 s | 16.98, 4558 s |

  The tuning input takes no current (tens of fC over a microsecond), the
  first runs no longer droop (two runs at every corner, against six, two
  and five with the bypass), and what is left of the static phase error
  is the drawn pump's charge offset (about −20 fC a cycle: 20 fC / 290 uA
  is about 70 ps at typical): static_phase_error, model_agrees_settling
  and model_agrees_overshoot are met at every corner in these runs. A
  closed-loop point costs about a tenth more (16.1 to 17.0 ms against 14.4
  to 15.2 ms in the sign-off run beside which they ran), which the fewer
  first runs about pay back.
- Left: the pump's charge offset of the drawn drives (stretch row, 40 ps,
  not met: docs/failures/layout-drive-wiring-charge.md), and the margin of
  the settling agreement at slow (16.6 % against 20).
