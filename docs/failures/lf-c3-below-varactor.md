# lf: C3 squeezed by the varactor load at high b

- Seen: `python3 -m model.loop ... --bw-mhz 2.5 --b 25` (and `--b 30`) with
  `--f3-ratio 15 --c3-share 0.5 --c-load-pf 0.3` raised "C3 total
  1.786e-13 F (1.605e-13 F) does not exceed the load 3.000e-13 F".
- Cause, twice: (1) design_for_bandwidth checked the load inside its
  search, and at the top of the bracket (crossover = bandwidth x 1.2) the
  capacitors are small enough to fail; (2) with Icp and KVCO fixed, R1 and
  C1 are set by the bandwidth, and a higher b leaves less for C2 + C3: at
  the 2.5 MHz design point b = 30 gives C3 total 0.51 pF, so the drawn C3
  would be 0.21 pF and the varactor (0.30 pF, estimated from
  analog/vco.spice's varactor geometry) would set the third pole, with its
  spread over vtune.
- Fix: the search brackets the crossover at bandwidth / 2.5 to / 1.1 and
  runs without the load check, which applies to the final design only;
  b = 20 keeps C2 + C3 total at 1.45 pF and the drawn C3 at 0.42 pF. A load
  of 0.15 to 0.45 pF moves the typical margin from 62.5 to 59.0 deg
  (model/loop.py).
