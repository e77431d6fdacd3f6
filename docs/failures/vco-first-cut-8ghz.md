# vco: first cut oscillated near 8 GHz

- Seen: the first cut (1.5 nH coil, no fixed capacitor, 4 mA tail) ran at
  7.6 to 8.0 GHz in band 0 and 5.6 to 5.8 GHz in band 15 (scratch
  single-point transient of vco + coil + div2_cml, typical corner). Its
  swing was rail to rail (0.02 to 1.81 V at tp) and the tail node sat at
  0.10 to 0.15 V, so the tail was in triode and the core drew 2.5 to 3.2 mA
  instead of 4 mA.
- Cause: the tank capacitance other than the bank was about 0.26 pF
  differential (from the two band-code frequencies), not the 1 pF
  assumed; and 4 mA into the 1.5 nH coil's 380 ohm parallel loss
  resistance asks for about 1.9 V of differential amplitude (estimate,
  4/pi x I x R), more than the supply gives.
- Fix: coil 1.2 nH (parallel loss 308 ohm), a fixed MIM across tp-tn to
  set the centre frequency, 3.5 mA tail from wider mirror devices (W = 20,
  L = 0.5 a unit) and a wider PMOS pair to lift the common mode. Bench:
  benches/osc.sp (and the scratch single-point transient it grew from).
