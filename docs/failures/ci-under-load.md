# CI under load: verdicts that hung on how long a low-priority run waited

- Seen: a clean-clone `.ci/run` of 24e9859 on 8 cores with other work
  beside it (five other processes and four simulations at a mix of
  priorities, load 25 to 60) ended after 193.8 minutes (582 CPU-minutes)
  with `signoff/cp.toml` SIGNOFF FAIL and `signoff/slorq.toml` SIGNOFF FAIL
  (spec 26 of 31 rows, faults 5 of 7). The benches that ran at nice 19
  behind the loops had not finished within their time-outs: the pump bench
  at every corner (60 minutes, doubled by patience; about 2 minutes
  alone), the model bench at every corner and the noise bench (90
  minutes; 4 and 5 minutes alone). The three loops, at nice 0, came in
  with every figure equal to the last sign-off run's. The logic bench in
  the planted-fault run `logic_band_search_direction` ended on its own
  wall-clock bound (tb/ivrun.py: "vvp did not end within 1200 s"; about 6
  minutes with a load of 50), so the fault read as not caught.
- Cause: two things made a verdict depend on the machine's load rather
  than on the design. (1) A bound in seconds inside a bench (tb/ivrun.py's
  1200 s, tb/model/rn_sim.py's 1800 s), below signoff's own time-out. (2)
  Priorities: at nice 19 a process has a CFS weight of 15 against a nice-0
  process's 1024, so beside other nice-0 work it gets about 1.5 % of a
  core and waits, in effect, until that work ends; its time-out counts the
  wait.
- Fix: (1) the logic and the real-number models' benches have no
  wall-clock bound of their own: each is bounded by simulated time
  (tb_logic.sv's 800 us bound prints a failure and ends the run; the
  known-answer benches end with their finite stimulus), and signoff's
  time-out is the one bound in seconds. (2) The drawn blocks'
  configurations and the second mode's (cp.toml, vco.toml, ssc.toml) run
  at the normal priority, one after another with two runs each at a time,
  beside slorq.toml (Makefile, target signoff): they wait on nothing of
  slorq.toml and get their share of a loaded machine. slorq.toml's command
  benches model and noise run at nice 10 (weight 110, about a tenth of a
  shared core), not 19, with the model bench's pool at up to 4 runs a
  corner (was 8), so that on a quiet machine the loops still keep whole
  cores (model/spice_run.py, model/characterise.py MODEL_RUNS_MAX).
- Not done: a run beside other work has not been repeated on the new
  order; the clean-clone run's times on a quiet machine are in the
  datasheet's run-time section.
