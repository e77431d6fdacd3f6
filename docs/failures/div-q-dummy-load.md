# div2_cml: the Q pair's dummy load heavier than the I pair's real load

- Seen: with nominal devices at typical, benches/quad.sp gave a spacing
  error of 0.58 ps with the signs +0.52, -0.54, +0.58, -0.56 ps for I->Q,
  Q->IB, IB->QB, QB->I: Q and QB both about 0.55 ps late against I and IB.
- Cause: the I pair of the quadrature divider clocks the second div2_cml
  (an 8 x 8 um MIM into each clock gate node, with the gates of two
  16 um clock devices, 32 um in all); the Q pair carries a dummy of the
  same MIM and bias resistor into one NMOS with source, drain and bulk on
  vss, drawn 33 um wide. A gate over a channel held at vss is inverted the
  whole cycle, while the real clock devices switch and are off part of it,
  so 33 um of dummy loads the Q pair more than 32 um of real gates.
- Fix: the dummy device is 31 um wide. Spacing error at typical, nominal
  devices, same deck: 0.581 ps with 33 um, 0.285 ps with 32 um, 0.075 ps
  with 31 um (signs then -0.075, +0.057, -0.019, +0.036 ps).
- Bench: benches/quad.sp, typical; the dummy's width was varied in copies of
  the run's netlist.
