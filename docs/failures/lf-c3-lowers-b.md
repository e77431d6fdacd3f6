# lf: C3 lowered the phase margin below the b-formula's figure

- Seen: model/loop.py design with b = tau2/tau3 = 1 + C1/C2 = 14 (peak
  phase advance 60.1 deg by the reference's eq. 4.7) and C3 = 0.5 C2 gave
  a margin of 47 to 50 deg, not the 55 deg expected once the third pole's
  lag is taken off.
- Cause: below the R3-C3 pole, C3 stands across C2, so the pole of the
  zero/pole pair sits at 1 + C1/(C2 + C3), an effective b of 9.7 (54.6 deg)
  instead of 14.
- Fix: design() defines b = 1 + C1/(C2 + C3) and splits C2 + C3 by
  c3_share; the numerical solve then puts the crossover at the phase peak
  with the third pole included. b = 20, c3_share = 0.5, f3 = 15 fc: 60.8 deg
  at typical (model/loop.py, and benches/loop_behav.sp agrees on settling
  and overshoot within 0.2 %).
