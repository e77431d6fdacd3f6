# retime: window delay too long in the first cut

- Seen: with the delay's long devices at L = 2 um, the delayed copy of updn
  never rose for a 1.2 ns updn pulse (phase error 1 ns), nor for 3 ns
  (typical): the window was above 3 ns.
- Cause: four starved stages of W/L = 0.42/2 gave several ns of rise delay.
- Fix: L = 0.65 um gives a rise delay of 847 ps at typical (1153 ps slow,
  624 ps fast), measured from updn rising to dly rising at vdd/2 with a
  3 ns updn pulse.
- Bench: development run of the pfd driving retime at e = 3 ns.
- Since then benches/retime.sp prints the delay as dly_rise_ps (e =
  +1500 ps): 846.8 ps typical, 1152.8 slow, 624.0 fast, and the window that
  it gives, window_pos_ps / window_neg_ps: 668.75 / 662.5 ps typical,
  943.75 / 943.75 slow, 462.5 / 462.5 fast.
