# vco bench: meas result lines read as figures

- Seen: the scratch single-point bench printed its `meas` results
  (`ta = 6.02e-09` and so on) and signoff took every one of them as a
  figure (`ta=6.0208e-09..6.1776e-09, tb=...` in its summary).
- Cause: ngspice's `meas` in a .control block prints `name = value` on
  stdout, and signoff parses every line with " = ".
- Fix: benches/osc.sp sends each `meas` line's output to meas.log in the
  run folder (`meas ... >> meas.log`), presets each result to an invalid
  value before the `meas` (a failed `meas` keeps the old value) and prints
  only its own figures with `echo`.
