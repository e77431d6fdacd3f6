# cp: pfet_01v8_lvt at L = 0.15 um has no model

- Seen: the first run of benches/cp.sp stopped with "could not find a valid
  modelname" for the transmission-gate PMOS (pfet_01v8_lvt, w=1 l=0.15).
- Cause: the kit bins pfet_01v8_lvt from L = 0.35 um only.
- Fix: every pfet_01v8_lvt in analog/cp.spice has L >= 0.35 um (switches
  w=20 l=0.35, gates w=1 l=0.35); the regular pfet_01v8 keeps L = 0.15 in logic.
