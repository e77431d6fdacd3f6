# cp: net charge per lock cycle rose to 3.3 fC after widening the UP switch

- Seen: benches/cp.sp q_net_fc went from 0.13 to 3.3 (signed -3.3: DN wins)
  when the PMOS steering switches went from w=10 to w=20 (for headroom).
  Separate UP-only and DN-only pulse runs gave 24.4 fC (120 ps effective of the
  150 ps pulse at 203 uA) and 28.2 fC (140 ps).
- Cause: the PMOS switch conducts only once its gate is below sp - |Vt|, about
  0.4 V, so a slow NAND fall (w=2 devices into a 60 fF gate) starts each UP
  pulse late while its rise ends it early.
- Fix: UP NAND w=5/5, the other three drivers sized to give the PFD equal loads
  (NAND 5/5 on up and dn, NOR n2/p9 on upb and dnb). UP-only and DN-only
  charges now agree within 1 fC; q_net_fc = 0.95 at typical. It still moves
  with vout (+4.9 fC at 0.4 V, -6.8 fC at 1.4 V), since both switch
  thresholds follow the output.
