# Reference spurs of the loop: which line is which

The loop bench (`signoff sim signoff/slorq.toml loop --corner X`,
benches/loop.py) prints three readings of the reference's sidebands over
the closed loop's final 32 reference periods (meas/spur.py):

- spur_fft_dbc (and _k1 .. _k3): the tank's differential voltage spectrum,
  the largest bin within one bin of carrier ± k fref, k = 1, 2, 3;
- spur_phase_dbc: the same sidebands of the tank's phase alone, from its
  rising zero crossings (the loop bench prints the worst of k = 1 .. 3; the
  k-by-k figures below are meas.spur's `phase` mode on the same records);
- spur_dbc (and spur_k1 .. _k3): the specification's formula, the pump
  current's k-th harmonic through |Zf(k fref)| into KVCO at the locked
  vtune, as narrow-band FM.

Every figure below is from the transistor loop deck: the pump from its
drawn layout's extraction, every other block from its schematic, at the
corner named. Where this page reads a record with its own analysis (k
above 3, folds, harmonics of other columns), it says so.

## The last whole run (commit 24430cb)

The records of the last whole CI run, read here (fft and formula as the
bench printed them; phase k = 1 .. 3 from meas.spur `phase` on the same
records; dBc):

| corner | k | fft | phase | formula |
|---|---|---|---|---|
| typical | 1 | -96.28 | -96.67 | -94.42 |
| typical | 2 | **-81.86** | **-82.44** | -117.26 |
| typical | 3 | -121.75 | -124.29 | -122.31 |
| slow | 1 | -85.61 | -85.78 | -85.15 |
| slow | 2 | **-81.49** | **-82.42** | -100.06 |
| slow | 3 | -108.32 | -108.78 | -108.58 |
| fast | 1 | -90.60 | -91.25 | -89.75 |
| fast | 2 | **-82.67** | **-83.80** | -105.99 |
| fast | 3 | -118.11 | -121.65 | -115.55 |

At k = 1 and 3 the three readings agree within 2.6 dB at typical and
slow and within 1.5 dB at fast, k = 1 (at fast, k = 3, the phase reads
6.1 dB under the formula): those lines are the pump's, as the formula
counts them. At k = 2 the voltage and the phase
spectra agree with each other (within 1.1 dB) and lie 18 to 35 dB above the
formula: a phase line that the pump's current does not make. Nor does
vtune carry it: the records' ripple on vtune at 2 fref, taken as FM with
the corner's KVCO, accounts for -107.7 / -101.6 / -103.5 dBc only.

### The line at 2 fref was the simulator's

Read further (this page's own analysis of the typical record): the
phase spectrum holds the even harmonics of fref alone, falling as 1/k
(k = 2, 4, 8, 16: -82.4, -88.7, -94.1, -97.4 dBc; odd k = 3, 5, 7:
-124.3, -129.7, -134.5 dBc); the slow and fast records have the same
shape. That is a sawtooth of the tank's phase with a 4 ns period. Folded
over the reference period, the tank's zero crossings ramp and jump ahead
twice a period: by 0.52 mrad at the reference's rising edge and 0.42 mrad
at its falling edge, 16 tank cycles later.

The jumps sit where the simulator cuts its step. The reference was a pulse
source, and ngspice sets a breakpoint at each of its corners (two an
edge, 100 ps apart) and steps 2.5, 0.5, 1, 2, 4 ps there before it returns
to the bench's 5 ps (the record's own time points). With trap, a step of h
gives the tank's phase 2 atan(w h / 2), short of w h by about (w h)^3 / 12;
the five short steps lose 0.21 mrad less than the two 5 ps steps they
replace (4.0 GHz), 0.43 mrad an edge: the falling edge's jump (the rising
edge's 0.1 mrad more is the PFD's and the pump's own kick, the k = 1
line). Steps of 0.47 mrad every 4 ns make a line of 0.47 mrad / pi at
2 fref: -82.5 dBc, the line read.

Two targeted runs showed it apart from the circuit (development decks,
no bench of the project; build/dev/supply/s1:
the last run's typical settling deck, the oscillator with its coil, first
divider and bias block at vt0 1.2273 V, ideal supply, trap at 5 ps, 40 to
360 ns; the tank's phase at k x 125 MHz over 104 to 360 ns):

| run | k = 1 | 2 | 4 | 6 | 8 |
|---|---|---|---|---|---|
| a pulse source like the reference's, from 104 ns, driving only a 1 kohm resistor | -106.7 | -82.1 | -88.8 | -93.1 | -96.5 |
| the same source made smooth (tanh of a sine, 125 ps edges, no breakpoint) | -108.7 | -146.8 | -154.1 | -159.7 | -173.9 |

(Before the pulse source starts, 40 to 104 ns, the first run reads
-129.4 dBc at 2 x 125 MHz.) A source wired to nothing moved the
oscillator's phase by the line's full size: the line was no property of
the circuit. The fix is in benches/loop.sp, whose steady reference is now
the smooth source (docs/failures/loop-spur-breakpoint-steps.md).

The datasheet's account of the voltage spectrum's 2 fref line as
amplitude modulation (from the dividers' and the PFD's switching through
the bias lines and the tail) does not hold for these runs: their voltage
and phase spectra agree at 2 fref, so the line was phase, and that phase
was the step cuts'. The older runs that account rested on (the circuits
of e91b16d, where the voltage spectrum read -68.1 dBc at 2 fref and the
phase -92.2 dBc) have no record on this machine and were not read again.

## The loop fed through a board and package, with the smooth reference

The loop deck now feeds the IP as a board and package would
(benches/loop.sp's header; analog/pll_analog.spice, pll_supply): the
board's 1.8 V plane to four pins, VDD / VSS (bias, PFD, pump, phase
buffers, feedback divider, div8_tspc, retime) and VDDA / VSSA (the
oscillator, the coil's substrate ties, the first divider and the loop
filter's ground), one bond wire each (1 nH, 50 mohm); the die's back to the
board's ground through the exposed pad (10 ohm) and to each pair's ground
ties through 300 ohm of substrate; 101.8 pF of MIM on VDD / VSS and 40.0 pF
on VDDA / VSSA (cap_mim_m3_1 and cap_mim_m3_2 stacked, 39 footprints of
30 x 30 um, 37,100 um2), most of each bank damped by a series resistor of
about sqrt(L / C); each block's supply and ground from its pads through an
estimated trunk resistance. The pairs' resonances, computed from the
element values: 353 MHz (VDD / VSS, peak 9.0 ohm, Q 1.2) and 563 MHz
(VDDA / VSSA, peak 14.2 ohm, Q 1.25); undamped they would peak at 66 and
125 ohm.

How much a ripple on each pair moves the tank's phase was measured apart
(targeted runs, build/dev/supply/tone: the loop_spur settling deck of a
development run of this deck at typical, band 7, vt0 0.8751 V, with the
same supply network; three tones of 5 mV at 125, 250 and 375 MHz in series
with one pin's wire from 200 ns; the tank's phase and the pair's on-chip
supply over 264 to 520 ns). The figure is the tank's peak frequency
deviation per mV of the pair's ripple (VDDA: across the core, vdd_vco to
vss_vco; VDD: across its pads):

| tones on | what changed | 125 MHz | 250 MHz | 375 MHz |
|---|---|---|---|---|
| VDDA | (as drawn) | 108 kHz/mV | 104 kHz/mV | 92 kHz/mV |
| VDD | (as drawn) | 18.6 kHz/mV | 14.0 kHz/mV | 9.2 kHz/mV |
| VDD | the bias block on the oscillator's pair | 0.28 kHz/mV | 0.89 kHz/mV | 1.51 kHz/mV |
| VDD | 10 pF from the oscillator's bias line (ib_vco) to its ground | 5.0 kHz/mV | 3.5 kHz/mV | 3.0 kHz/mV |

The complementary core hangs from VDDA directly: its frequency moves about
100 MHz/V with its own supply, 1.4 times its tuning gain. VDD reaches it
through the bias block's mirrors (their current into the oscillator's
bias diode follows VDD), about 19 MHz/V at fref. In the tone runs VDD
carries the bias block alone; in the loop it also carries the phase
buffers and the feedback divider, which load the first divider's outputs:
that path was not measured apart.

### The loop at typical with this supply

`signoff sim signoff/slorq.toml loop --corner typical` on this tree
(benches/loop.sp with the supply above and the smooth reference; the
pump's extracted layout, the other blocks' schematics; band 7, pump code
12, locked at vtune 0.860 V; the oscillator's netlist is this tree's, whose
device junction areas differ from 24430cb's). The bench's figures, and
meas.spur `phase` k by k on its record (dBc):

| k | fft | phase | formula |
|---|---|---|---|
| 1 | **-82.37** | **-83.95** | -87.20 |
| 2 | -83.01 | -90.35 | -103.22 |
| 3 | -83.98 | -94.43 | -114.71 |

The 2 fref sawtooth is gone (the phase spectrum falls from k = 1 on:
-83.9, -90.3, -94.4, -99.9 dBc at k = 1 .. 4, this page's own reading of
the record). What is left comes from the supply and the pump. The
record's ripple, its own harmonics over the final 32 periods (this page's
reading): across the VDD / VSS pads 0.78 / 2.29 / 3.25 mV at k = 1 / 2 / 3
(the pair's resonance at 2.8 fref; the board current's harmonics are
0.53 / 0.72 / 0.68 mA), across the oscillator's core 50 / 47 / 41 uV; on
vtune, against the filter's ground, 178 / 57 / 8 uV. Taken each alone
through the tone runs' transfers above as narrow-band FM:

| k | VDD ripple | VDDA ripple | vtune ripple (KVCO 74.0 MHz/V) | phase read | formula |
|---|---|---|---|---|---|
| 1 | -84.7 | -93.3 | -85.6 | -83.9 | -87.2 |
| 2 | -83.9 | -100.2 | -101.4 | -90.3 | -103.2 |
| 3 | -88.0 | -105.9 | -122.1 | -94.4 | -114.7 |

(each estimate a magnitude; the paths add with their phases, and the tone
runs' VDD carried the bias block alone, so the VDD column is an estimate
within some dB, not a figure of the loop). At fref the pump's line (formula
-87.2 dBc, vtune's ripple -85.6 dBc) and VDD's are of one size, and the
phase reads -83.9 dBc; at 2 and 3 fref only VDD's path is of the line's
size (its estimate 6 dB above the line read; every other term 10 dB or
more under it), and the formula's terms are 13 and 20 dB under the line. In the voltage spectrum the 2
and 3 fref lines stand 7.3 and 10.4 dB above the phase's: amplitude
modulation, which the tone runs show too (with tones on VDD the voltage
sidebands exceed the phase's by 5.4 / 9.1 / 12.2 dB at 125 / 250 /
375 MHz): VDD's ripple moves the bias block's currents into the
oscillator's tail. For this supply the datasheet's amplitude-modulation
account holds at 2 and 3 fref, through the bias lines; for the last whole
run's ideal supply it did not.

Against the last whole run (typical; its figures from its records):
spur_fft_dbc -82.37 against -81.86 dBc (now at k = 1, then at k = 2, the
artifact), spur_phase_dbc -83.95 against -82.44, spur_dbc -87.20 against
-94.42 (its k = 1 term: I_1 |Zf_1| KVCO, with this tree's oscillator at
0.86 V, |Zf_1| 284 against 317 ohm, KVCO 74.0 against 70.6 MHz/V).

## What would lower the lines

Measured (the tone runs above), not yet in a loop run:
- the bias block on the oscillator's pair (VDDA / VSSA): VDD's transfer
  falls by 36 / 24 / 16 dB at 1 / 2 / 3 fref (0.28 / 0.89 / 1.51 kHz/mV);
  VDD's path would then lie near -120 / -108 / -104 dBc, and the lines at
  fref would be the pump's (about -87 dBc) with VDDA's (-93 dBc);
- 10 pF from the oscillator's bias line to its ground (a block change in
  analog/vco.spice): VDD's transfer falls by 11 to 12 dB;
From the network alone (computed, not run): a second bond wire on each of
VDD and VSS halves that pair's inductance and about halves its impedance
at n fref (-6 dB on VDD's path); moving its resonance off 3 fref, or more
decoupling, lowers the 2 and 3 fref ripple.
The pump's line at fref (formula -87.2 dBc) is the loop's own: the
pump's current harmonics through |Zf|, which the filter and the pump's
charge balance set.

## Open

- Slow and fast have not been run with this supply and the smooth
  reference: their figures above are the last whole run's, whose 2 fref
  line was the artifact.
- The substrate's resistances (300 ohm a pair, 10 ohm to the exposed pad)
  and the trunks' lengths are estimates; no substrate extraction was made.
- VDD's path was measured with the bias block alone on VDD; the phase
  buffers' and the feedback divider's load on the first divider, which
  VDD's ripple also moves, was not measured apart.
