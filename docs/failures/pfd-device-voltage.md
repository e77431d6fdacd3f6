# pfd: device voltages over the 1.95 V rating

- Check: benches/pfd.sp prints the largest |Vgs|, |Vgd|, |Vgb| and |Vds|
  over the 56 MOSFETs of analog/pfd.spice, over every time point of its 28
  transient runs (vdev_pfd_gs_v, vdev_pfd_gd_v, vdev_pfd_gb_v,
  vdev_pfd_ds_v); the rating it states is 1.95 V (SkyWater's SKY130 device
  documentation, as benches/osc.sp and benches/div.sp hold it).
- Seen (`signoff sim signoff/slorq.toml pfd --corner X`: the drawn pump's
  extraction, the pfd and the retiming flop schematic; 2026-12-21), gs /
  gd / gb / ds in V:
  - typical: 2.012 / 2.009 / 2.012 / 2.135
  - slow: 1.916 / 1.913 / 1.916 / 2.015
  - fast: 2.103 / 2.100 / 2.103 / 2.267
  The bench names the device of each: MNO (the updn output inverter's
  NMOS, gate orn) for gs, gd and gb at each corner; for ds MNNc (the reset
  NAND's second half, drain rn0, source nn2) at typical and slow, MNNa
  (the first half, drain rn0, source nn1) at fast. ds is over the rating at every corner, gs,
  gd and gb at typical and fast.
- Where (a development deck: the bench's circuit at typical, e = 0 only,
  every PFD net's extremes over 0 to 11.6 ns; its device figures are those
  of the bench's e = 0 run, 2.012 V on orn and 2.134 V across the NAND):
  - the NAND's inner nodes nn1 and nn2 (between the series NMOS of each
    half) sit at -0.33 V for the whole cycle: -0.117 V at 9.55 ns as ru
    and rd fall at the reset's end (9.547 ns at vdd/2), -0.319 V by
    9.60 ns, -0.334 V at 9.755 ns, still -0.329 V at 10.6 ns and -0.314 V
    at 9.2 ns before the next pulse. rn0 is then at vdd, so the upper
    device of each half (MNNa, MNNc) holds 1.8 + 0.33 = 2.13 V from drain
    to source between the pulses.
  - orn (the updn NOR's output) reaches 2.012 V at 9.255 ns, while ru and
    rd rise together through 0.83 V, before the NOR's 0.5 um NMOS pull it
    down (orn falls through vdd/2 at 9.291 ns); MNO's gate is orn.
  - other nets past the rails at e = 0: the PMOS stacks' inner nodes n1u,
    n1d (TSPC flops) 2.076 V and no1, no2 (NOR) 2.111 V, the flops' a
    nodes 1.914 V and -0.109 V, n2u, n2d -0.110 V; none of these sets a
    figure (their devices' terms stay below those above).
- Cause (read from those waveforms): both halves of the NAND turn off at
  once, as ru and rd fall together at the end of every reset; the inner
  node of each series stack is then left with no path to either rail and
  takes the charge of the two falling gates (their overlap and channel
  charge), and it returns towards 0 V only by the devices' leakage
  (5 mV from 9.75 to 10.6 ns). orn: the gates of the four NOR devices on it rise
  together (ru and rd) and couple into it through their gate-drain
  capacitance before the NMOS turn on; its own load (MNO 0.5 um, MPO 1 um
  of gate) is light.
- Attempts: none. analog/pfd.spice is not part of this change; the figures
  above are its present design. Candidates, not run: let the inner nodes
  of the NAND not float (a NAND whose lower device turns off after the
  upper one, or a small device that holds each inner node at ground
  between pulses), and a heavier or slower-edged orn (larger MNO/MPO);
  each changes the reset path's timing, so reset_pulse_ps and the
  transfer figures of benches/pfd.sp are to be rerun with it.
- Runs: `signoff sim signoff/slorq.toml pfd --corner typical|slow|fast`
  (the bench with the device check, 2026-12-21) and the development deck
  above.
