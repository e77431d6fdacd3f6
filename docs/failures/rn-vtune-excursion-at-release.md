# Real-number loop: vtune leaves the tuning range when the loop closes on a large phase error

- Seen (model, Icarus, typical placeholder include): (1) the first
  closed-loop run of tb/model/tb_rn_loop.sv held the divider in reset
  while the pump biased; the PFD's UP stayed on (reference edges, no
  feedback edge) and vtune ran to 3.3 V, above the supply, before the
  feedback started. (2) In the logic's lock-time bench (tb/lock_time.py at
  125 MHz), cal_hold was released with the reference about 4.6 ns (0.57 of
  a period) ahead of the feedback: vtune went from the hold's 0.904 V to
  1.62 V within two reference cycles and stayed above 1.4 V for 56 cycles
  (0.45 us) before the loop pulled the phase in and locked (at 122 MHz: 24
  cycles, peak 1.43 V; at 128 MHz: 38 cycles, 1.59 V).
- Cause: (1) a tri-state PFD with no feedback edge keeps UP on, so a
  running pump with a held divider charges the filter without end; the
  model's pump was an ideal current with no headroom limit, so nothing
  stopped vtune at the rail. (2) The filter's proportional path: with a
  phase error of a share d of the period, the pump node sits about
  d x Icp x R1 (0.57 x 201 uA x 13.96 kohm = 1.6 V) above C1 while the
  error lasts, and vtune follows through R3. The transistor pump keeps its
  currents within 10 % only up to 1.56 V at typical (1.45 V slow).
- Fix: (1) the bench releases the divider before the pump biases (the
  logic's order: divider, then the pump with cal_hold). cp_model now tapers
  UP to 0 between CP_V_HI_V and the supply and DN to 0 between CP_V_LO_V
  and ground (a linear taper, not a measured curve), so the pump node stays
  between the rails as on transistors. (2) pll_analog_model reports an
  excursion of vtune outside 0.4 to 1.4 V with the loop closed as a
  warning when it ends (peak and length), and as an error when it lasts
  more than VTUNE_GRACE = 128 reference cycles (1 us: a loop that runs away
  or sits at a rail); VTUNE_GRACE = 0 makes any excursion an error.
- Open, for the logic (not done here): closing the loop on a small phase
  error would avoid the excursion, e.g. releasing cal_hold just after a
  feedback edge that the divider's release has aligned with the
  reference. The excursion's figures above come from the placeholder
  parameters (DATASHEET.md typical figures), not from a characterised
  corner.
