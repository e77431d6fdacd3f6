# loop-behav: measure results printed as figures

- Seen: signoff listed tset, emin, emax_end, th_a, th_b, th_max and th_min
  from benches/loop_behav.sp as figures: ngspice prints every `meas` result
  as `name = value`, and signoff reads each such line as a figure.
- Cause: the deck's own intermediate measures went to the log.
- Fix: each `meas` line is redirected (`>> loop_behav_meas.txt`, in the run
  folder); only the named figures are echoed. Failed measures are caught by
  presetting each result to a value that fails the checks that use it.
