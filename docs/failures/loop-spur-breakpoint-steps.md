# loop: the largest spur line, at 2 fref, was the simulator's step cuts at the reference's corners

- Seen: in the last whole run (commit 24430cb; the pump's extracted
  layout, the other blocks' schematics) the loop bench's largest sideband
  was at 2 fref at every corner, in the tank's voltage spectrum
  (spur_fft_k2_dbc -81.86 / -81.49 / -82.67 dBc at typical / slow / fast)
  and in its phase alone (zero crossings; -82.4 / -82.4 / -83.8 dBc),
  35 / 18 / 23 dB above the spur formula's n = 2 term (-117.26 / -100.06 /
  -105.99 dBc). The ripple on vtune at 2 fref in the same records (29 uV at
  typical) accounts for -107.7 dBc only, so the line did not come through
  the tuning input.
- Read from the records (the typical loop record, last 32 periods): the
  phase spectrum holds the even harmonics alone, falling as 1/k (k = 2, 4,
  8, 16: -82.4, -88.7, -94.1, -97.4 dBc; the odd ones -96.7, -124.3,
  -129.7 dBc), the spectrum of a sawtooth with a 4 ns period. Folded over
  the reference period, the tank's crossings ramp linearly and jump ahead
  twice a period, by 0.52 mrad at the reference's rising edge and
  0.42 mrad at its falling edge, 16 tank cycles later. The record's time
  points show why: at each corner of the reference's pulse source (four a
  period, two at each edge, 100 ps apart) ngspice sets a breakpoint and
  cuts the step: 2.5, 0.5, 1, 2 and 4 ps, then 5 ps again. With trap, the
  phase the simulated tank gains in a step of h is 2 atan(w h / 2), short of
  w h by (w h)^3 / 12: ten picoseconds in those five steps lose less phase
  than in two steps of 5 ps, by w^3 / 12 x (2 x 125 - 88.75) ps^3 =
  0.21 mrad at 4.0 GHz; two breakpoints an edge give 0.43 mrad, the jump
  at the falling edge (the rising edge's 0.1 mrad more is the PFD's and
  the pump's). A sawtooth of 0.47 mrad steps every 4 ns has its first
  harmonic at 0.47 mrad / pi: -82.5 dBc, the line read.
- Shown (targeted runs in build/dev/supply/s1, each the settling deck of
  the last run's typical loop bench: the oscillator, its coil, the first
  divider and the bias block at vt0 1.2273 V, ideal supply, trap at 5 ps,
  40 to 360 ns): with a pulse source like the reference's (0 to 1.8 V,
  100 ps edges, 8 ns) that drives nothing but a 1 kohm resistor, from
  104 ns on, the tank's phase over 104 to 360 ns holds -82.1 / -88.8 /
  -93.1 / -96.5 dBc at 2 / 4 / 6 / 8 x 125 MHz (-129.4 dBc at 2 x 125 MHz
  over 40 to 104 ns, before the source starts). With a smooth source in
  its place (vdd/2 (1 + tanh(A sin(2 pi 125 MHz t))), 125 ps edges, no
  breakpoint), the same window reads -146.8 dBc at 2 x 125 MHz.
- Fix: benches/loop.sp's steady reference train is the smooth source
  (its header gives the expression; 100 ps from 10 to 90 %, the edges'
  midpoints where the pulse source put them). The first edge pulse keeps
  its breakpoints, once. The figures and the remaining lines: docs/spur.md.
- Not a circuit effect: the rows' figures (spur_fft_dbc) of the last runs
  were set by this line at every corner; the datasheet's account of the
  voltage spectrum's line as amplitude modulation does not hold for them.
