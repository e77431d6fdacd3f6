# layout cp: via1 without its metal1 surround on every row's tap tie

- Seen: first build of layout/cp.tcl, `signoff run signoff/cp.toml --only
  drc,lvs`: LVS matched (143 devices, 63 nets after merging), the KLayout deck
  gave no error, and Magic's full rules gave 280 errors 'Metal1 overlap of
  Via1 < 0.03um in one direction (via.5a - via.4a)', four corners a via, at
  x = 44.3 um in every row (the first being at (44.155, 153.325)).
- Layout: the tap tie at the left end of each row, a metal1 line from the tap
  strip up to the row's body track (vss or the row's well net).
- Cause: that line is 0.23 um wide, and its via1 was drawn 0.26 um square
  with no pad, so Magic's via area (cut plus 0.055 um) stood out of the line
  on both sides and had no 0.03 um surround in either direction. Every other
  via sits on a 0.26 x 0.32 um pad (0.03 um above and below the via).
- Fix: the tap tie gets the same 0.26 x 0.32 um pad at its track. The next
  run: Magic and KLayout DRC clean, LVS unchanged.
