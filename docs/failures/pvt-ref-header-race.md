# model/pvt.py: two runs of its pool started the same reference run

- Seen: `python3 model/pvt.py decks OUT COMBO... --bench pfd --jobs 3` on
  an OUT folder without the typical corner's reference run, with two
  combinations of process tt among the first three: `pvt: signoff sim lf
  --corner typical failed (exit 2)`, and the script stopped (exit 2) with
  three combinations not run. The runs already ended stood as recorded.
- Cause: each run of the pool wrote its combination's header when it
  started, and the header is read from a short signoff run of the
  process's corner (OUT/ref_lf_CORNER), started when that folder holds no
  deck. Two runs of process tt found none at the same moment and both
  started `signoff sim ... --out OUT/ref_lf_typical`, which empties its
  folder first: one of them lost its deck.
- Fix: `decks` writes every combination's header, one after the other,
  before its pool starts (model/pvt.py). The three combinations were then
  run again (`... decks OUT tt/-40/1.89 ff/85/1.71 ff/85/1.89 --bench pfd
  --jobs 3`, the references in place).
