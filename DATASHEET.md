# Slorq datasheet

A 4.0 GHz integer-N charge-pump PLL with four 2.0 GHz quadrature phases, hard
IP on SKY130 (sky130A), 1.8 V ±5 %, −40 to 85 °C, reference 122 to 128 MHz,
N = 32. This is the first cut: every analog block is a transistor-level
subcircuit and the closed loop has been run on transistors at the typical
corner; the logic, the block models, the noise budget and the layout are not
built yet.

Every figure below names the run that made it and is tagged **schematic**
(transistor-level SPICE of the blocks on the kit's devices, with junction
areas and estimated wire loads; no layout is extracted yet), **model** (the
linear loop model or behavioural blocks) or **extracted layout** (none yet).
Random jitter and phase noise are not given: the noise budget is not built
yet, and the jitter of a noiseless transient is never random jitter.

## Figures of the sign-off run

The specification's rows, with their limits, are in the README's table of
results. This table holds every figure that a bench printed, at each corner
(typical: tt, 1.80 V, 27 °C; slow: ss, 1.71 V, 85 °C, resistors and
capacitors high; fast: ff, 1.89 V, −40 °C, low). A bench that did not run at
a corner (the loop at slow and fast, whose presets come with the corner
work) shows no figure there.

<!-- figures: begin -->
<!-- figures: end -->

## The blocks

### Oscillator (vco, coil) — schematic, bench osc

Cross-coupled LC: an nfet_01v8_lvt pair and a PMOS pair on a 1.2 nH coil
(pi model, Q of 10 at 4.0 GHz: 2.89 Ω series, 30 fF and 400 Ω to substrate
on each side), a 4-bit binary MIM bank with NMOS switches (band code 0 is
the highest frequency) and pfet_01v8 MOS varactors on vtune. The tuning
range that the bench sweeps, 0.4 to 1.4 V, lies inside the pump's range (its
UP and DN currents within 10 % of their mid-range value from 0.20 to
1.56 V at typical). Tuning curves at typical (the plot is made by
`make plots` from the osc run at typical; schematic):

![tuning curves](docs/img/osc_tuning.png)

### Charge pump (cp) — schematic, benches cp and pfd

Current steering with an active dump node: the PMOS and NMOS mirror currents
run all the time and are steered between the output and a dump node that a
unity-gain follower (NMOS- and PMOS-input OTAs in parallel) holds at the
output's voltage, so the long-channel (L = 2 µm) mirrors stay in saturation
and the switches see no step of voltage when a pulse starts. Binary legs:
Icp = 25 µA × icp[3:0]. cal_hold holds the output near 0.9 V for band
search. After en_cp rises the pump needs tens of nanoseconds to bias
(docs/failures/loop-pump-enable-bias.md): the logic waits at least 200 ns
before it releases cal_hold.

### Phase-frequency detector (pfd) and retiming flop (retime) — schematic

Two TSPC flops, reset through a NAND and an inverter: about 218 ps of
overlap at zero phase error at typical, no dead zone at any corner (bench
pfd). The retiming flop samples the PFD's updn on the reference:
**lock_smp = 0 means that the last cycle's phase error was inside the
window** (about ±665 ps at typical, ±940 ps slow, ±460 ps fast; bench
retime); the logic inverts it and samples it later than 0.3 ns after the
reference's rising edge.

### Dividers and phase buffers (div2_cml, cml2cmos, div8_tspc) — schematic

A CML master-slave ÷2 on the tank gives I, Q, IB and QB at 2.0 GHz; four
CML-to-CMOS buffers drive 150 fF of spine each. A second CML ÷2 on the I
pair, a buffer and a TSPC ÷8 make the 125 MHz feedback. After rst_div rises
the feedback's first period can be short (7 of the ÷8's input cycles;
docs/failures/loop-divider-first-period.md): the logic does not count the
first period after the release.

### Bias and loop filter (bias, lf) — schematic

The bias block is resistor-referenced (res_high_po, Vgs over R) with a
start-up, and mirrors one current to each block. The loop filter is
third-order passive, res_high_po and cap_mim_m3_1, designed from the
oscillator's measured KVCO for a bandwidth near 2.5 MHz with b = tau2/tau3
set for peak phase margin ("Design of a Phase Locked Loop for a Low Power
Transceiver", chapter "Loop Filter"): the model gives 2.50 MHz and 60.8° at
icp = 8 on band 7 (model, `python3 -m model.loop`; the model bench over every
band and corner is not built yet).

## The closed loop on transistors — schematic, bench loop at typical

LOOP_BODY

## Notes

NOTES_BODY
