# ssc: the spread's depth beyond 0.5 % at the profile's bottom (ssc_depth_high)

## Seen: the bottom exactly at the bound (0.05 % a depth code)

The depth code was 0.05 % (alpha_peak = code x 536870 / 2^24, 0.032 a code
rounded down), so the 0.5 % setting (code 10) put the profile's bottom at
alpha = 0.3199997, the 0.5 % bound itself.

- Seen: bench ssc (`python3 model/characterise.py ssc`: the logic on the
  real-number models, the mode on at the 0.5 % setting and the default
  period of 3968 reference cycles, references of 122, 125 and 128 MHz),
  with the drawn pump and oscillator as signoff/slorq.toml has them
  (model, the blocks characterised on their extractions and schematics):
  depth_max_ppm against the row's 5000 ppm:

  | corner | depth_min_ppm | depth_max_ppm | 122 / 125 / 128 MHz |
  |---|---|---|---|
  | typical | 4996.57 | 5007.96 | 5000.26 / 4996.57 / 5007.96 |
  | slow | 5001.31 | 5007.84 | 5001.31 / 5004.19 / 5007.84 |
  | fast | 5004.80 | 5010.70 | 5004.80 / 5007.69 / 5010.70 |

  The logic's runs again on the same corner parameters with the logic as
  it stood an hour later (its profile's start moved, so the triangle's
  bottom falls elsewhere in the windows): typical 5009.93 / 4996.57 /
  5007.96, slow 4999.54 / 5004.19 / 5004.94, fast 4999.55 / 5003.92 /
  5003.82 ppm.
  With every block as its schematic (signoff/ssc.toml's cells as they
  stand), at typical only: 5004.83 / 4998.33 / 4999.50 ppm. Every other row
  of the profile was met in all four runs (fmod 30.744 to 32.258 kHz,
  lol_events 0, vtune_margin_v 0.0094 V at the least, fast).
- Cause: the loop, not the divider. The modulator's fraction reaches
  0.319999 at the profile's bottom (the 0.5 % bound itself), and the
  divider's own modulus averaged over the same windows of 32 reference
  cycles reaches 4969 to 4971 ppm (the window's average around the
  triangle's corner). The oscillator follows the divider through the loop
  (type 2, 2.3 to 3.2 MHz bandwidth at typical) and overshoots each turn of
  the ramp: at typical its windowed frequency goes 25 to 37 ppm beyond the
  divider's at the bottom, and 1 to 6 ppm above 32 fref at the top. The
  same loop tracking a reference spread by exactly 0.5 % (the mode off)
  goes up to 4.2 ppm beyond it (typical, 128 MHz: 5004.22 ppm). A profile
  whose bottom is the bound itself leaves no room for that overshoot.

## Attempt 1 (the fix): 0.049 % a depth code, the bottom at 4900 ppm

rtl/ssc_ctrl.sv: alpha_peak = code x 526133 / 2^24 (64 x 0.049 % =
0.03136 a code, x 2^24 = 526133.49, rounded down): code 10, the 0.5 %
setting and the register's reset, programs alpha = 0.3135997 at the
bottom, d = 4899.995 ppm (N = 31.8432), and keeps 100 ppm below the bound
for the loop's overshoot (25 to 40 ppm above) and the window's average
(20 to 40 ppm below). Ten codes of 0.049 % are steps within the
specification's 0.05 %; codes 11 to 15 still act as 10. The arithmetic
stands in ssc_ctrl's and ssc_profile's headers and in the register's text
(regmap/slorq_regs.toml, `make regmap`).

- tb/run_dsm.py (Icarus, the logic alone): depth_ppm 4899.99 at code 10
  (periods 3968 and 4001), 2449.99 / 2450.00 at code 5, 2449.99 after the
  change from code 10 to 5 while running; 16 cases, 0 failures. Its known
  answers (490 ppm a code) and tests/test_dsm_bench.py (a profile of
  0.05 % a code is refused at code 10) follow; the bring-up case
  (fw/test/bringup_main.cpp: SSC_PPM_PER_CODE 490) too.
- The mode's bench, typical only (`SLORQ_MAX_RUNS=2 signoff sim
  signoff/ssc.toml ssc --corner typical`; model: the logic on the
  real-number models at the corner's parameters, signoff/ssc.toml's cells,
  the pump and the oscillator from their drawn layouts' extraction and the
  rest schematic: signoff prints "met on the schematic", not a sign-off),
  with the outputs ph_adv, ph_n on fb's falling edge
  (docs/failures/ssc-ph-output-timing.md): depth_ppm 4897.78 / 4904.39 /
  4901.57 at 122 / 125 / 128 MHz (depth_min_ppm 4897.78, depth_max_ppm
  4904.39: the overshoot now above a bottom of 4900 ppm, 95.6 ppm inside
  the 5000 ppm row), fmod 30.747 / 31.502 / 32.258 kHz, lol_events 0,
  vtune_margin_v 0.0806 V (122 MHz); the spread reference in integer mode:
  5000.84 / 4999.61 / 5004.22 ppm (that case's depth is the reference's,
  not a row), lol 0. Every row of the profile met at typical.
- Not run: the slow and fast corners of the same bench (in the first
  table, with the bottom at 0.32, their depth_max_ppm lay within 3 ppm of
  typical's).
