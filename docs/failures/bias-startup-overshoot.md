# bias: output overshoot of 3.6 times on start-up

- Seen: benches/bias.sp at typical: i_cp peaked at 72 uA (final 20.3 uA)
  about 80 ns after en rose, 102 uA at fast, settling only after 300 ns.
- Cause: a 1 pF MIM capacitor at the core's node y put a second slow pole
  beside the output gate line vbp (about 14 pF of mirror gates, estimated from gate area, fed by a 25 uA
  diode), so the loop overshot while the start-up pull-down held vbp low.
- Fix: the capacitor at y was taken out, leaving vbp the one dominant pole.
  overshoot_pct = 0.02 at typical, 0.04 slow, 0.002 fast; startup_ns = 60,
  105 and 30.
