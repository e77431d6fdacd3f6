# phsel: the step slots slipped at the slow corner (control timing)

Block: analog/phsel.spice, its control (flops clocked by fck).

## Attempt 1 (the first cut's control)
benches/phsel.sp at slow (`signoff sim` with a copy of signoff/slorq.toml
that lists the cell and the bench; schematic; 2026-12-22): the post script
stopped on the stimulus (a request moved 0.8 ns after the fb edge it was
meant to follow), because the periods before it had come out wrong: the
first requested period (y = -4) was 8508 ps (8500 asked), the next (y = +4)
7617 ps (7500 asked) and the one after 8125 ps (8250 asked): the fourth
advance step of the second period fell into the third. The output's phase
(against I) first moved 4.3 ns after the fb edge at slow against 3.2 ns at
typical: the steps came one fck edge late (slots 4 to 7). The same bench at
typical gave no glitch over 66 periods (steps 125.09 / 124.90 / 125.10 /
124.91 ps, delay 44.5 ps).
Cause: the flops' clocks ck and ckb come from two inverters in series (ckb
first, ck one inverter later), so for a moment at each rising edge the
master and the slave pass together; the fb sampling chain (d1 -> d2 -> d3)
had no delay between its flops, and at slow a new d1 raced through d2 on
the same edge, which moved the slot-3 flag by one edge.

## Attempt 2 (load devices on every logic node)
To bring the device voltages down (docs/failures/phsel-device-voltage.md),
an NMOS and a PMOS gate were hung on every flop and multiplexer node. A
development deck of the bench's first 40 ns (typical and slow): the flops'
clock-to-output rose to about 0.5 ns (d1 1.398 ns after fb against the
internal clock edge at 0.902 ns, typical), the internal clock lagged fck by
0.16 to 0.2 ns, and at slow d2 never rose: no step at all. Removed from the
flops and multiplexers.

## Attempt 3 (registered slot flag, hold buffers)
Two inverters between d1 and d2; the slot flag registered (s3 = d1 and not
d2 into a flop, high from the 2nd to the 3rd fck edge after fb); the
request's direction multiplexer in front of the Johnson counter's next-state
multiplexers. The same 40 ns deck: typical and fast right (8491 and 7497
ps, 8494 and 7513 ps for the y = -4 and +4 periods), slow 8508 ps and then
7618 ps: the step of slot 5 was lost. While advancing, the fck period is
875 ps; from b's flop to its own input there were three multiplexers (each
a transmission-gate pair and two inverters), about 1.08 ns at slow.

## Fix (attempt 4, kept)
From the Johnson counter's flops to their inputs: two transmission-gate
multiplexers in series (the direction one without its own output
inverters) and two inverters; the step and direction multiplexers give
both polarities, so no select inverter sits in the path. The same 40 ns
deck: 8491 / 7497 ps (typical), 8508 / 7494 ps (slow), 8494 / 7513 ps
(fast) for the first two requested periods. The whole bench's figures are
in the cell's header.
