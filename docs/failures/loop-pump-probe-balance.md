# loop: the pump-current probe against the filter's charge

- Seen: the loop bench's pump-current column icp (the sum of the currents of
  the elements on the loop filter's input net) integrated to +1.91 pC over a
  whole typical run in which the filter's nodes fell by 57 mV (about
  -1.6 pC on 28 pF); read per reference cycle it gave 146 uA of charge per
  second of phase error, where the pump's code asks for 200 uA.
- Checked, on a diagnostic run of the loop deck (typical, band 7, code 8,
  the previous start at vt0 = 1.024 V, first 200 ns, every element of the
  filter and the pump's output devices saved; schematic):
  - each capacitor's integrated current equals its C dV: C1 -2005.2 fC
    against 27.27 pF x dV = -2005.1 fC; C2 -112.6 against -112.6 fC; C3
    -74.36 against -74.48 fC (ngspice gives a capacitor's and a resistor's
    current positive from its first node into it; `[capacitance]` includes
    the instance multiplier);
  - R3's current integrates to 482.48 fC, and so does (v(in) - v(out)) /
    9.26 kohm;
  - the six terms of the probe (C2, the head resistor and input-end
    parasitic of R1 and of R3, the icp wire) are every element of the
    filter on that net, each with the right sign. No term is missing.
- Cause of the imbalance: a DC current into the oscillator's tuning input.
  On vtune, R3 delivered +482 fC while vtune's capacitors (C3, R3's
  output-end parasitic, the vtune wire) lost 80 fC: 562 fC went into the
  varactors in 200 ns, 3 to 5 uA from 50 ns on (vtune at 0.74 to 0.81 V).
  The gates' bias nodes sit above their bias string in oscillation (gb1 30
  to 40 mV above vbh, through the 20 kohm gate resistors): the DC leaves
  through the gate bias network. The oscillator alone (vco, coil, div2_cml
  load, vtune from a source through 100 ohm, typical, mean over 40 to 80 ns
  by the integral of the source's current): 0.83 uA at vtune 0.75 V, 1.50 uA
  at 1.0 V, 0.87 uA at 1.25 V. The charge that the pump supplies for it goes
  through the filter into the oscillator, not into a capacitor of the
  filter: the probe is right, the balance lacked that term (over the
  earlier whole run about 3.5 pC, a mean of 2.2 uA).
- The 146 uA is the pump's gain in that loop, not a probe error: the pump's
  output switches' own currents give the same (DN switch charge per unit
  phase error 178 uA; the UP switch's charge per cycle, at a constant UP
  pulse of 206 ps, grows by 35.5 uA per unit error; net 142.6 uA against
  140.2 uA from the probe, per-cycle least squares over the 21 cycles).
  See loop-overshoot-against-model.md.
- Fix (bench): the probe keeps its six terms. benches/loop.sp also records
  ivco, R3's current less that of vtune's capacitors, and meas.charge
  balance (new, tests/test_meas_charge.py) counts its charge with the
  filter's (--leak). benches/loop.py prints charge_balance_pct (the worst
  reference period's |probe - filter| as a share of the filter's charge
  swing), charge_probe_pc, charge_filter_pc, charge_vco_pc, and leaves out
  the figures made from icp (pump_gain_ua, spur_dbc) when the balance is
  worse than 2 %.
- Open (oscillator): a DC load of 1 to 5 uA on vtune that varies with vtune
  and with the varactors' bias: the pump supplies it in lock, through a
  static phase error of about I / Icp x Tref (1.5 uA at 200 uA: 60 ps).
- Runs with the fix (benches/loop.py, typical, band 7, code 8, phase step
  from the lock voltage; schematic): charge_balance_pct 0.012 over 0.32 us
  (probe -0.378 pC, filter and oscillator input -0.378 pC, of which 0.93 pC
  into the oscillator) and 0.025 over 1.336 us (4.937 against 4.936 pC;
  2.70 pC into the oscillator, 2.0 uA on average).
