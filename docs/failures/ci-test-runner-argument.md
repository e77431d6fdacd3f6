# A test still passed the Icarus runner's removed time-out

- Seen: the clean-clone `.ci/run` of 12a11ab ended rc 2 with every
  configuration's verdict as it should be (slorq.toml, cp.toml and
  vco.toml SIGNOFF PASS, ssc.toml OPEN): pytest 657 passed and 1 failed,
  tests/test_logic_band_search.py, a TypeError: it called
  `ivrun.compile_run(..., timeout_s=300)`, an argument that tb/ivrun.py no
  longer takes since its wall-clock bound was removed (the logic benches
  are bounded by simulated time alone, docs/failures/ci-under-load.md).
  `make unit` failed, and the real-number models' known-answer benches
  (`make rn-test`, after it in the same sub-make) did not run.
- Cause: the change to tb/ivrun.py was checked with the benches that
  signoff runs, not with every caller of compile_run; the whole pytest
  run was not made before that commit.
- Fix: the test calls compile_run without the argument; the whole
  pytest run (`python3 -m pytest -q tests`) and `make rn-test` run before
  the next clean-clone run.
