# char_vco: the settling deck stopped where the oscillator's enable rose

- Seen: the first cut of benches/char_vco.sp (the oscillator's settling
  after en_vco rises and after a band change) stopped at about 2 ns, where
  en rose: "Timestep too small ... trouble with node xvco.tail" (then
  "node en"), at typical, with the enable's edge 100 ps or 1 ns long, with
  and without the kick current, and with `rshunt` or an `.ic` on the tail.
- Cause: the deck fed the oscillator's iref from an ideal 100 uA source, as
  benches/osc.sp does with en high throughout. With en low the vco's diode
  is switched off at its source (Mden), so that current has nowhere to go
  and drives iref far outside the rails; when en rises the solver has to
  pull the node back in one step.
- Fix: the deck biases the oscillator and the first divider from the bias
  block itself (analog/bias.spice, enabled from the start, the unused
  outputs into diode loads as in benches/loop_spur.sp), as the loop does;
  a mirror output has a compliance. The run then goes through: 120 ns in
  about 90 s on one core.
- Run: development runs of benches/char_vco.sp at typical (schematic).
