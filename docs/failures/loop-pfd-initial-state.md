# loop: the PFD started set, and the first run slewed away from lock

- Seen: in the first closed-loop runs at typical (band 7, code 8, vtune
  preset 1.024 V), vtune fell to 0.84 V before the first reference edge at
  26 ns, then to 0.1 V; the oscillator ended 1.4% slow and the phase error
  swept through a whole period (0.32 us run, not locked).
- Cause: with ref and fb both low at the operating point, the TSPC flops'
  second-stage nodes (bu, bd) are dynamic and undefined; the operating point
  left the DN flop set, so the pump sank its 200 uA until the first
  reference edge reset the PFD, 26 ns later (5 pC into the filter).
- Fix: benches/loop.py presets both nodes clear (`.ic` at vdd), as it
  presets vtune and the filter's nodes. In the product the PFD is cleared by
  the first reference and feedback edges after the divider's reset is
  released, before the logic closes the loop (cal_hold released); the logic
  must not rely on the PFD's state at power-up.
- Bench: benches/loop.py, typical, LOOP_DEV_TSTOP_US=0.32.
