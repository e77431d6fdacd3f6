# phsel: the steering gate that turns off fell before the one that turns on rose

Block: analog/phsel.spice (the phase-switching stage), first cut.

## What was seen
A development deck of benches/phsel.sp's circuit (typical, schematic, the
4.0 GHz ideal drive, one retard request then one advance request, 100 ns):
the retard period came out at 7623 ps against the 8125 ps it asks for, an
advance period at 7378 ps against 7875 ps, and the second divider's output
(fi - fib) had a half period of 161 ps: a double edge at the step.

## Cause
The steering gates were driven by inverters with a 0.42/0.5 um PMOS pull-up
and a 0.42/2 um NMOS pull-down. The gate that turns on (e.g. the Q tail's
straight pair) took 1.37 ns to reach 0.9 V after the phase register moved,
while the gate that turns off had fallen below 1.4 V after 0.74 ns: for a
while neither steering device of a tail conducted, its current stopped and
the output's zero crossing went astray.

## Fix
Pull-up PMOS 1/0.15 um (each gate that turns on reaches 0.9 V about 0.26 ns
after the phase register), pull-down NMOS 0.42/1 um (NAND drivers 0.42/0.5
twice in series). Same deck: retard period 8123.8 ps, advance 7874.9 ps,
half periods of fi - fib 395 to 612 ps, no double edge. The bench's own
figures are in the cell's header.

Later (the cut that was signed off on the bench): the pull-down went to
0.42/0.5 um (NAND drivers 0.42/0.25 twice in series), since at slow the
output's phase was still moving 1 ns after a step's register had changed;
the pull-up stays 1/0.15 um.
