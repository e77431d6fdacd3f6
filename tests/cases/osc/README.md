# Oscillator tuning table

`typical_tuning.dat` is the `osc_tuning.dat` that `benches/osc.sp` wrote at
the typical corner (schematic netlists of vco, coil and div2_cml; 16 band
codes x 5 vtune points, 0.4 to 1.4 V). The same table was also written by
the run in which the deck still computed its tuning figures inside its
ngspice control block; that run printed, for this table:

| figure | value |
|---|---|
| f_lo_ghz | 3.69452 |
| f_hi_ghz | 4.31073 |
| overlap_min_pct | 50.0357 |
| vt4g_b06_v, kvco4g_b06_mhz_v | 0.563336, 58.04 |
| vt4g_b07_v, kvco4g_b07_mhz_v | 1.0236, 92.8 |
| kvco_b07_mhz_v | 74.9 |

`tests/test_meas_osc.py` checks that `python3 -m meas.osc` reads the same
figures from this table.
