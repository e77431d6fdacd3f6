# loop bench: the deck's own title read as an ngspice error

- Seen: a 50 ns development run of the loop bench at typical ran to its end
  (10465 rows written) and the bench still exited with "ngspice failed".
- Cause: the bench looked for the letters "rror" anywhere in ngspice's log,
  and ngspice echoes the deck's title ("... with a phase error") on its
  `Circuit:` line.
- Fix: `ngspice_errors()` in benches/loop.py takes a line as an error only
  when it starts with "error" or holds "error:" (any case), and skips the
  `Circuit:` line; the same scan now covers the second deck
  (benches/loop_spur.sp).
- Bench: benches/loop.py, typical, LOOP_DEV_TSTOP_US=0.05.
