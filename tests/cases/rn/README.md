# Known-answer parameters of the real-number models

`params_known.json` is a params dict (the characteriser's params.json
format) of made-up round figures, so that the benches in `tb/model/` can
check each model against answers worked by hand:

- oscillator: three tuning points (0.4, 0.9, 1.4 V); band b runs at
  3.95, 4.00 and 4.10 GHz less b x 20 MHz (KVCO 100 MHz/V below 0.9 V,
  200 MHz/V above); the oscillator starts 1 % low, and settle_s = 100 ns x
  ln(100) with settle_tol = 1e-4, so its start settles with 100 ns
  (0.01 / 1e-4 = 100); a band change of 100 MHz to 3.9 GHz settles with
  settle_s / ln(0.1 / 0.00039) = 83.0 ns; the tuning path's
  pole-zero pair has fp = 1/(2 pi 100 ns) and fz = fp / 0.8, so 80 % of a
  vtune step reaches the oscillator at once and the rest with 100 ns;
- pump: UP = code x 25 uA, DN = code x 24 uA (unequal, so a swapped UP and
  DN shows); hold 500 uA at most, reached 0.5 V from the 0.9 V hold; the
  pump biases 100 ns after its enable, the bias 50 ns after en_bias; its
  range is 0.2 to 1.6 V (UP half its value at 1.7 V, DN at 0.1 V);
- filter: R1 10 kohm, C1 20 pF, C2 1 pF, R3 5 kohm, C3 0.5 pF with a
  0.5 pF load (22 pF in all);
- PFD reset pulse 200 ps, lock-detector window 500 ps, its delay 200 ps.

It is also the "known" corner of `tests/test_rn_params.py`.
