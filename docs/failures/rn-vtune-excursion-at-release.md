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

## The logic's release at the slow corner (model)

- Seen (model, Icarus; the slow corner's include from a clean run of
  `signoff sim signoff/slorq.toml model --corner slow` at commit 2602147;
  tb/lock_time.py at 128 MHz): the search chose band 0, whose lock point
  is 1.03 V, and cal_hold fell as soon as the search ended, with the PFD
  in its UP state and the reference 5.83 ns (0.75 of a period) ahead:
  vtune went to 1.61 V and stayed above 1.4 V for 129 reference cycles,
  one more than VTUNE_GRACE, so the model bench gave no lock_time at slow.
  The same release at 122 and 125 MHz slow (3.70 and 5.08 ns) kept vtune
  above 1.4 V for 103 and 67 cycles, and at 128 MHz typical (6.22 ns, band
  4, lock point 0.93 V) for 67 cycles at 1.70 V. The excursion comes from
  the release's phase error, not from the bands' lock points: with the
  phase error swept on the model (divider released at steps of the
  reference period, then cal_hold) band 0 at 128 MHz slow stays inside
  0.4 to 1.4 V (peak 1.23 V) for a 0.90 ns error and reaches 1.41 V for
  1.87 ns; band 4 at typical peaks at 1.31 V for 1.15 ns and 1.47 V for
  2.1 ns. The error is arbitrary because the band's frequency at the hold
  voltage is not 32 fref (-0.34 % for band 0 at slow), so the phase drifts
  while vtune is held.
- Tried first, on the model: re-timing the divider's reset on a reference
  edge, then cal_hold. The divide-by-8's first edge comes on the fourth
  edge of its free-running 1 GHz input after the release, 3/8 to 1/2 of a
  period later (3.07 ns at 128 MHz typical, 3.80 ns slow; the transistor
  divider gave 3.81 ns at 125 MHz with its dynamic nodes preset,
  loop-divider-first-period.md): vtune to 1.54 V for 33 cycles at typical
  and 1.52 V for 89 cycles at slow. Released on the reference's falling
  edge the first edge comes just before the next rising edge, where the
  PFD, whose UP the held divider left set, reads almost a whole period.
  The logic has no finer phase than the reference's half period.
- Tried next: cal_hold kept high until the retiming flop's lock_smp
  reported a cycle inside its window, with the band one code slower
  during the wait so that the phase slips by a known sign and at least
  0.39 % of a period a cycle (band_search proved b + 1 slower than that),
  and lock_smp read through pll_ctrl's sync2 on clk. No model error at the
  9 cases (122, 125, 128 MHz at typical, slow and fast), but the loop
  closed on errors of up to 1.15 ns, UP (the report, the synchroniser,
  the band register and cal_hold's register: 8 to 9 reference cycles of
  slip at up to 1.46 % a cycle): vtune to 1.43 V for 24 cycles at 122 MHz typical
  (band 10, lock point 1.21 V) and 1.46 V for 31 cycles at 125 MHz fast
  (band 13, lock point 1.28 V). At 122 MHz fast the search ended on band
  15, which has no slower neighbour; without a slip the phase moved at
  +0.21 % a cycle, the wait ran to its bound and the divider was re-timed:
  lock in 10.67 us, above the 10 us of the specification.
- Fix (rtl/sequencer.sv, rtl/pll_ctrl.sv; the sequencer's header has the
  reasons): ACQUIRE holds vtune while the band is b + 1 (14 when b is 15;
  the band stays under the override), lock_smp is read by one flop on the
  reference's falling edge (it is launched by the reference's rising
  edge, so half a period later it is a settled synchronous input), and the
  first sample inside the window sends the band back to b and releases
  cal_hold one clk cycle later. After 144 clk cycles with no sample inside
  (more than a whole slip at 0.39 %), the divider is re-timed on a
  reference edge and cal_hold released 3 cycles after it: a bounded error
  of at most half a period (3.44 ns, 0.43 T, at 125 MHz typical under the
  override in tb/tb_logic.sv's align_timeout case, which forces it:
  vtune to 1.59 V for 55 cycles, a warning).
- Figures after the fix (tb/lock_time.py; typical: the committed include;
  slow and fast: the includes of the clean runs above), lock_time_us at
  122 / 125 / 128 MHz: typical 6.43 / 6.27 / 6.91 (before 6.13 / 6.10 /
  7.56), slow 6.38 / 7.04 / 5.36 (before 6.69 / 7.18 / none, the
  assertion), fast 8.02 / 7.82 / 5.11 (before 7.67 / 7.26 / 5.05). The
  loop closed on -0.30 to +0.85 ns at the 9 cases, vtune within 0.76 to
  1.37 V after the release, and the model warned of no excursion (before:
  6 excursions, one of them the error).
- Open: the divider model releases as the transistor divider does with
  its dynamic nodes discharged (first edge 3/8 to 1/2 period after the
  release); with them charged the transistor divider fires at the
  release (loop-divider-first-period.md), which the model does not follow.
  Only the bounded re-timing path depends on it. The re-timing path's
  error stays large (half a period); the override has no slip.
