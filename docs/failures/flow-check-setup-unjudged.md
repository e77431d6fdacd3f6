# flow: check_setup's findings were printed, not judged

- Seen (review of flow/flow_bench.py): the timing run ended with
  `check_setup -verbose`, whose findings (unconstrained endpoints, ports
  without delays, unclocked registers, loops) went to the log and were
  never read: a new unconstrained endpoint would have left every figure
  as it was. The last whole run's log held three: rst_n without an input
  delay, pclk without an output delay, pclk unconstrained.
- Fix: the bench reads the check_setup section (between its own marker
  line and the end line), checks each finding's count against the names
  listed, and fails on any finding that ACCEPTED_CHECK_SETUP does not list
  with its reason (those three: the asynchronous reset whose paths are
  false, and the clock output). A section missing or unreadable fails.
- Check: tests/test_flow_bench.py on typed-in sections
  (tests/cases/flow/check_setup_*.log): the accepted three, a new
  unconstrained endpoint, a new port without a delay, an unclocked
  register, an accepted object under another kind, a count short of its
  names, a garbled line, no end, two sections, none.
