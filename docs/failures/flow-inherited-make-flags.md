# flow: the stock flow's make inherited a caller's -j and stopped at its floorplan

- Seen: in the clean-clone `.ci/run` of 549eb59 the flow bench failed at
  once, and the seven flow rows got no value: `make[2]: *** No rule to
  make target .../results/sky130hd/slorq_logic/base/2_1_floorplan.sdc,
  needed by .../2_floorplan.sdc. Stop.` (flow.log, four lines; no tool
  had run).
- Cause: that commit's `make test` ran its sub-targets with `$(MAKE) -j 3
  unit rn-test signoff`, so that the tests run beside the sign-off runs.
  A make passes its -j and its job server to every make below it through
  MAKEFLAGS in the environment: through `signoff run`, the flow bench and
  flow/run_flow.sh, the stock flow's Makefile ran with -j 3, and its
  targets are not written for a parallel make there.
- Fix: flow/run_flow.sh clears MAKEFLAGS, MFLAGS, MAKEOVERRIDES and
  MAKELEVEL before it starts the flow's make (its own parallelism is
  NUM_CORES, its tools' threads), whoever calls it; and `make test` starts
  its two sub-makes (the tests; the sign-off runs) side by side from the
  shell, each serial, so that no -j reaches signoff's fault builds either.
- Check: `make -j 3 flow` (the flow bench through `signoff sim`, under a
  parallel make) on the fixed script.
