# flow: the logic's stock OpenROAD run took twice its budget on one core

- Seen: the first whole run of flow/run_flow.sh (NUM_CORES=1; core
  utilisation 35 %, placement density 0.55) routed pll_ctrl with no
  violation and no negative slack, in 22 minutes of one core against the
  bench's budget of 10. Of its 1,272 s of steps, 5_1_grt took 312 and
  5_2_route 871; everything before them took 1 minute. The same run on two
  threads (bench `flow` under `signoff sim`, NUM_CORES=2): 13 minutes, the
  same result.
- Where the time went (the steps' own logs): pin access, 248 s before
  global routing and again 285 s at the start of detailed routing, for
  about 1,200 pins of some 150 unique instances; then seven router
  iterations (475, 229, 207, 2, 1, 1, 0 violations, mostly met1 shorts and
  spacing) of 1 to 2 minutes each.
- Cause: the stock flow computes pin access twice, and at this placement
  density the router needs three more iterations to clear the last
  violations. The tools' own speed on this machine is what it is: about
  0.2 s a pin for access points.
- Fix, in flow/config.mk:
  1. DETAILED_ROUTE_ARGS adds -no_pin_access to the stock arguments: the
     router reuses the access points that global routing wrote into the
     database. A run with only this change gave the same violations at each
     iteration and the same slacks at both corners; 13.7 minutes on one
     core.
  2. Core utilisation 20 % and placement density 0.40 (25 % and 0.45 were
     tried too: 10.5 minutes, four iterations): the router clears its
     violations in six iterations (508, 227, 128, 21, 1, 0) of 292 s in
     all. Bench `flow` under `signoff sim` (typical, NUM_CORES unset, so
     one thread): 10.7 minutes for the whole bench, 5_1_grt 224 s (187 of
     them pin access) and 5_2_route 292 s; no violation, slack positive at
     both corners. The same bench on two threads (NUM_CORES=2): 7.2
     minutes, the same figures.
- What is left: pin access before global routing (about 3 minutes) is
  part of the stock global-route step and has no setting. On one core the
  bench is still some 7 % over its 10-minute budget (a shared machine,
  about 9 runs on 8 cores at the time); on two threads it is under it.

## Later: the spread-spectrum logic, and the router's own pin access again

The logic grew with the spread-spectrum mode (about 5,600 cells, was
1,700), and `-no_pin_access` (item 1 above) was taken out of
DETAILED_ROUTE_ARGS: a diode that antenna repair inserts after the first
pin access had none, and detailed routing stopped on it
(docs/failures/flow-antenna-diode-pin-access.md). The bench now takes
about 20 minutes on one core (`python3 flow/flow_bench.py` on the tree
with the mode's logic, 2026-12-22: 20.2 minutes, the flow 19.7), pin
access about 3 minutes each of the up to three times it runs. The times
above are of the logic before the mode.
