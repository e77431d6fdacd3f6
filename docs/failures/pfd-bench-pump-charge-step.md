# pfd bench: pump charge near zero phase error wrong at a 5 ps step

- Seen: benches/pfd.sp at fast, every run at a max step of 5 ps: the
  pump's charge q(e) near zero moved in uneven steps (-0.85, -0.66, -0.63,
  -0.30, -0.14 fC at e = -2, -1, 0, 1, 2 ps: 28 to 336 uA a step), so the
  slope at zero read 177 uA against 191 uA far from zero, as if the pump
  had a dead zone.
- Cause: the integral of the 0.9 V source's current needs the pump's
  switching spikes resolved, and ngspice took the 5 ps step almost
  everywhere: 2210 to 2254 points over the 10.9 ns run, with reltol 1e-4
  or with trtol 1 alike, and neither gave a smooth q(e). At 1 ps the same points gave -1.214, -0.992, -0.770 fC
  (222 uA a step); at 2 ps -1.238, -1.013, -0.784, -0.552, -0.320 fC
  (225 to 233 uA a step), within 0.024 fC of 1 ps. The PFD's own figures
  (UP minus DN area) moved by 0.005 ps at 5 ps against 1 ps.
- Fix: the transfer points with |e| <= 10 ps run at a 2 ps max step, the
  others and fmax at 5 ps; the +-1 ps points were dropped for run time.
- Bench: benches/pfd.sp; the 1, 2 and 5 ps comparison in development runs
  of its circuit at fast.
