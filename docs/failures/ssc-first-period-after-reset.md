# ssc: one feedback period at the fraction 0 after the divider's release

- Seen: tb/run_dsm.py, profile cases: "the held fraction takes 2 values,
  not one". After rst_div rose, the first feedback period with the
  modulator enabled took the fraction 0, the next ones the spread's centre
  (2684348, depth code 10).
- Cause: after the fb domain's reset both synchronisers (u_sync_on, the
  enable, and u_sync_cfg, the configuration) reach their outputs on the
  same fb edge; the profile loads its midpoint from u_sync_cfg at every
  edge while it is held, so at that edge it loaded the synchroniser's
  reset value, 0, and the modulator ran one period on it.
- Fix: the modulator's enable is u_sync_on's output one fb period later
  (u_ssc.dsm_en), so the profile has loaded the midpoint first. All 16
  cases of tb/run_dsm.py pass; the held fraction is one value in each.
