# vco: core pairs modelled with single-finger diffusion areas

- Seen: analog/vco.spice gave its core pairs (Mn1, Mn2: nfet_01v8_lvt
  W=60, nf=12; Mp1, Mp2: pfet_01v8 W=160, nf=32) ad = as = 0.29 W (17.4
  and 46.4 um2) and the matching perimeters, as if every finger had a
  drain and a source of its own: about twice the junction area that the
  drawn devices will have, on the tank nodes. The bank switches (Msw0 to
  Msw3, nf = 2 to 16) and the string's switch Mben (nf = 40) already
  carried the shared-diffusion figures; every other device of the block
  has nf = 1.
- Cause: the areas were written per finger, not by the shared-diffusion
  rule.
- The kit's rule, as its generator draws it (Magic's sky130 device
  generator, $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tcl: diff_extension
  0.29 um beyond the end gates, and fingers overlapped by the contact row,
  pitch dx = fw - (2 x 0.06 + 0.17), which leaves 2 x gate_to_diffcont =
  0.29 um of diffusion between two gates); the kit's xschem symbols
  ($PDK_ROOT/sky130A/libs.tech/xschem/sky130_fd_pr/nfet_01v8.sym) write
  the same: ad = int((nf+1)/2) x W/nf x 0.29, as = int((nf+2)/2) x W/nf x
  0.29, pd = 2 int((nf+1)/2) (W/nf + 0.29), ps = 2 int((nf+2)/2) (W/nf +
  0.29).
- Fix: Mn1, Mn2 ad 8.7, as 10.15, pd 63.48, ps 74.06; Mp1, Mp2 ad 23.2,
  as 24.65, pd 169.28, ps 179.86 (drains on the tank, the fewer strips).
- Effect (scratch sweeps of the osc bench's circuit, bands 0, 7 and 15 at
  the bench's window, against the whole run of 24430cb's osc bench): the
  frequency rose by 29 to 31 MHz in band 0 and 21 MHz in band 15 at
  slow, by 20 to 26 MHz in bands 0 and 7 and 17 to 18 MHz in band 15 at
  fast; each band's mean gain over 0.4 to 1.4 V rose by about 2 %.
  Typical was not swept on this step. The fixed MIM
  (XCfix) that sets the range was then resized with the varactor change
  (docs/failures/vco-varactor-oxide-range.md).
