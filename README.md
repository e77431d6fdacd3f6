# Slorq

Slorq is a 4.0 GHz integer-N charge-pump PLL, hard IP on SKY130 (sky130A) for a
multi-lane serial receiver. From a 122 to 128 MHz reference and N = 32, a
cross-coupled LC oscillator (3.904 to 4.096 GHz, 16 switched-capacitor bands
and a MOS varactor) drives a CML divide-by-2 whose four 2.0 GHz quadrature
phases, buffered to CMOS, feed the lanes' phase interpolators over 150 fF of
clock spine each. A second CML divide-by-2 and a TSPC divide-by-8 close the
loop through a TSPC phase-frequency detector, a current-steering charge pump
(the refined block: complementary UP/DN paths steer each mirror current,
through cascode devices that stay saturated while the output moves, between
the output and a dump node that a follower holds at the output's voltage, so
the long-channel mirrors stay in saturation and their drains take no share
of a pulse's charge) and a third-order passive loop filter. Every block is hand-written
SPICE on the kit's devices. The specification is the Slorq specification;
its limits are in `signoff/slorq.limits.toml` (locked).

```
                 up,upb        icp          vtune            tp,tn 4.0 GHz      i,q,ib,qb 2.0 GHz
  ref ---> [pfd] ------> [cp] -----> [lf] ------> [vco]<->[coil] ------> [div2_cml] ------> [cml2cmos] x4 --> ph_i ph_q ph_ib ph_qb
  122-128    ^   dn,dnb   ^  ^                     ^  ^                  quadrature  |                        (150 fF of spine each)
  MHz        |            |  +-- iref -- [bias]    |  +-- band[3:0]                  | i
             |            +-- icp[3:0], cal_hold   +-- en_vco                        v
             |  fb 125 MHz                                                      [div2_cml] --> [cml2cmos] --> [div8_tspc] --+
             +------------------------------------------------------------------------------------------------------------+
  up/dn --> [retime] --> lock_smp --> logic (SystemVerilog, ref/2): sequencer, band search, lock / loss of lock, APB registers
                                        --> band[3:0] icp[3:0] cal_hold en_bias en_vco en_cp rst_div
```

## Results

<!-- results: begin -->
| row | figure | limit | worst figure | where | netlist | status |
|---|---|---|---|---|---|---|
| osc_low_end | osc.f_lo_ghz | ≤ 3.904 GHz | 3.76 GHz | fast | extracted layout (oscillator), schematic (other blocks) | met |
| osc_high_end | osc.f_hi_ghz | ≥ 4.096 GHz | 4.233 GHz | slow | extracted layout (oscillator), schematic (other blocks) | met |
| osc_band_overlap | osc.overlap_min_pct | ≥ 25 % | 38.17 % | slow | extracted layout (oscillator), schematic (other blocks) | met |
| loop_bandwidth_low | model.bw_min_mhz | ≥ 1.5 MHz | 1.621 MHz | slow | model | met |
| loop_bandwidth_high | model.bw_max_mhz | ≤ 4 MHz | 3.154 MHz | typical | model | met |
| loop_phase_margin | model.pm_min_deg | ≥ 50 deg | 55.05 deg | fast | model | met |
| lock_time | model.lock_time_us | ≤ 10 us | 7.901 us | fast | model | met |
| random_jitter | noise.rj_ps | ≤ 1.5 ps rms | 0.4806 ps rms | slow | estimate | met |
| lock_typical | loop.locked | ≥ 1 | 1 | typical | extracted layout (pump, oscillator), schematic (other blocks) | met |
| lock_every_corner | loop.locked | ≥ 1 | 1 | typical | extracted layout (pump, oscillator), schematic (other blocks) | met |
| static_phase_error | loop.phase_error_ps | ≤ 100 ps | 16.76 ps | slow | extracted layout (pump, oscillator), schematic (other blocks) | met |
| static_phase_error_stretch | loop.phase_error_ps | ≤ 40 ps | 16.76 ps | slow | extracted layout (pump, oscillator), schematic (other blocks) | stretch, met |
| reference_spur | loop.spur_dbc | ≤ -40 dBc | -77.42 dBc | slow | extracted layout (pump, oscillator), schematic (other blocks) | met |
| reference_spur_spectrum | loop.spur_fft_dbc | ≤ -40 dBc | -78.1 dBc | slow | extracted layout (pump, oscillator), schematic (other blocks) | met |
| reference_spur_stretch | loop.spur_dbc | ≤ -45 dBc | -77.42 dBc | slow | extracted layout (pump, oscillator), schematic (other blocks) | stretch, met |
| reference_spur_spectrum_stretch | loop.spur_fft_dbc | ≤ -45 dBc | -78.1 dBc | slow | extracted layout (pump, oscillator), schematic (other blocks) | stretch, met |
| power | loop.power_mw | ≤ 40 mW | 37.85 mW | typical | extracted layout (pump, oscillator), schematic (other blocks) | met |
| model_agrees_settling | loop.settle_err_pct | ≤ 20 % | 6.971 % | typical | extracted layout (pump, oscillator), schematic (other blocks) | met |
| model_agrees_overshoot | loop.overshoot_err_pct | ≤ 20 % | 12.34 % | typical | extracted layout (pump, oscillator), schematic (other blocks) | met |
| model_agrees_gain | loop.gain_est_ratio | ≥ 0.85, ≤ 1.15 | 1.073 | typical | extracted layout (pump, oscillator), schematic (other blocks) | met |
| quadrature_mismatch | quad.spacing_err_ps | ≤ 4 ps | 2.966 ps | typical, 3sigma of 30 samples | extracted layout (oscillator), schematic (other blocks) | met |
| quadrature_corners | quad.spacing_err_ps | ≤ 4 ps | 0.4784 ps | fast | extracted layout (oscillator), schematic (other blocks) | met |
| logic_bench | logic.failures | ≤ 0 | 0 | typical | model | met |
| logic_bench_cases | logic.cases | ≥ 6 | 23 | typical | model | met |
| logic_reset | reset.unknown_bits | ≤ 0 | 0 | typical | model | met |
| logic_reset_coverage | reset.bits_checked | ≥ 32 | 54 | typical | model | met |
| bringup | bringup.failures | ≤ 0 | 0 | typical | model | met |
| bringup_cases | bringup.cases | ≥ 4 | 15 | typical | model | met |
| flow_period | flow.period_ns | ≤ 15.625 ns | 15.62 ns | typical | configured | met |
| flow_derate | flow.derate_pct | ≥ 5 % | 5 % | typical | configured | met |
| flow_setup_slow | flow.setup_slack_slow_ns | ≥ 0 ns | 0.3698 ns | typical | configured | met |
| flow_hold_slow | flow.hold_slack_slow_ns | ≥ 0 ns | 0.4649 ns | typical | configured | met |
| flow_setup_fast | flow.setup_slack_fast_ns | ≥ 0 ns | 2.767 ns | typical | configured | met |
| flow_hold_fast | flow.hold_slack_fast_ns | ≥ 0 ns | 0.1181 ns | typical | configured | met |
| flow_route | flow.route_violations | ≤ 0 | 0 | typical | configured | met |

Generated by `docs/results.py` from the whole run of c68be00 (.ci/run on a clean clone, 2026-12-22): the worst figure over every corner (and sample set) that the run measured (where a corner gave no value, the others' from the benches' logs); 'schematic' is the transistor-level SPICE of the blocks with estimated wire loads between them; 'extracted layout (pump), schematic (other blocks)', 'extracted layout (oscillator), schematic (other blocks)' and 'extracted layout (pump, oscillator), schematic (other blocks)' the same with the drawn blocks' capacitance extractions in place of their schematics (signoff's values name them 'schematic'); 'model' the loop model, or the logic on the real-number models, from the corner's block runs; 'estimate' the noise budget; 'configured' the logic's flow, which simulates no netlist. Rows that are not met stand in `signoff/pending` with the reason shown.
<!-- results: end -->

### The spread-spectrum mode (signoff/ssc.toml, the specification's section 6)

<!-- results ssc: begin -->
| row | figure | limit | worst figure | where | netlist | status |
|---|---|---|---|---|---|---|
| ssc_depth_low | ssc.depth_min_ppm | ≥ 4500 ppm | 4898 ppm | typical | model | met |
| ssc_depth_high | ssc.depth_max_ppm | ≤ 5000 ppm | 4910 ppm | fast | model | met |
| ssc_rate_low | ssc.fmod_min_khz | ≥ 30 kHz | 30.74 kHz | slow | model | met |
| ssc_rate_high | ssc.fmod_max_khz | ≤ 33 kHz | 32.26 kHz | fast | model | met |
| ssc_lock_held | ssc.lol_events | ≤ 0 | 0 | typical | model | met |
| ssc_tuning_headroom | ssc.vtune_margin_v | ≥ 0 V | 0.008126 V | fast | model | met |
| frac_jitter | noise.rj_frac_ps | ≤ 1.5 ps rms | 0.6568 ps rms | slow | estimate | met |
| frac_lock | fracloop.locked | ≥ 1 | not measured |  |  | pending: not built: the transistor loop with the phase-switching stage in the analog top and the modulator co-simulated through d_cosim (bench fracloop); the stage is built (analog/phsel.spice, its bench inside bench ssc) but not yet in analog/pll_analog.spice |
| frac_spur | fracloop.spur_dbc | ≤ -40 dBc | not measured |  |  | pending: not built: as frac_lock (bench fracloop) |
| frac_spur_stretch | fracloop.spur_dbc | ≤ -50 dBc | not measured |  |  | stretch (gates nothing) |

Generated by `docs/results.py` from the whole run of c68be00 (.ci/run on a clean clone, 2026-12-22): the worst figure over every corner (and sample set) that the run measured (where a corner gave no value, the others' from the benches' logs); 'schematic' is the transistor-level SPICE of the blocks with estimated wire loads between them; 'extracted layout (pump), schematic (other blocks)', 'extracted layout (oscillator), schematic (other blocks)' and 'extracted layout (pump, oscillator), schematic (other blocks)' the same with the drawn blocks' capacitance extractions in place of their schematics (signoff's values name them 'schematic'); 'model' the loop model, or the logic on the real-number models, from the corner's block runs; 'estimate' the noise budget; 'configured' the logic's flow, which simulates no netlist. Rows that are not met stand in `signoff/pending` with the reason shown.
<!-- results ssc: end -->

## Set-up and use

```
make             # the main job: the closed loop on transistors at the typical corner, printing its figures
make test        # the tests: measurement, model and logic tests, then signoff run on each configuration in signoff/
```

Both install the Python packages that the project imports
(`requirements.txt`) first, and build the pump's and the oscillator's
layouts from their scripts (`make layout`: Magic draws each, extracts it
flat and joins its parallel unit cells). `make test` runs the logic's lint (Verilator, Yosys), then,
side by side, the measurement, model and logic and bring-up parsers' tests
(pytest, the layout's centroid test on the map that the build writes), the
real-number models' known-answer benches (Icarus and Verilator) and
`signoff run` on each configuration: `signoff/slorq.toml` (every row of
sections 1 to 4 of the specification), `signoff/cp.toml` (the drawn pump,
kind analog), `signoff/vco.toml` (the drawn oscillator, kind analog) and
`signoff/ssc.toml` (the spread-spectrum mode); it fails if any of them
fails. slorq.toml runs with every bench up to its loops started at once,
its model and noise benches at nice 10 below the three loops, the longest
path; beside it ssc.toml runs, four runs at a time (its characterisations at nice 10)
(its bench ssc characterises every block at each corner), and cp.toml and
vco.toml one after another, two runs at a time (docs/failures/ci-under-load.md); each line of their output headed by the configuration's name, each
whole log in `build/signoff-NAME.log`, and each run's wall and CPU time,
which `.ci/run` prints with its own. `make` runs the typical corner's loop
alone and shows its stages (the band's characterisation, the oscillator's
settling run, the first runs, the closed loop) and, in the closed loop,
the simulated time against the stop time about once a minute, from the
run's own log. The last whole run, `.ci/run` on a clean clone of c68be00 (the spread-spectrum mode built but its transistor loop) with an empty HOME on 8 cores, 2026-12-22: 82.8 minutes, rc 2, 597.2 CPU-minutes (a 2-core machine would need at least 298.6 minutes); `signoff run signoff/slorq.toml` SIGNOFF PASS (32 of 32 spec items met, the nine faults caught; 78.5 minutes, 383.0 CPU-minutes), `signoff run signoff/cp.toml` SIGNOFF PASS (9.7 minutes), `signoff run signoff/vco.toml` SIGNOFF PASS (21.3 minutes), `signoff run signoff/ssc.toml` SIGNOFF FAIL (81.3 minutes, 168.3 CPU-minutes): its seven built rows met and its fault caught, frac_lock and frac_spur pending as not built, but the pending list held a row for the stretch row frac_spur_stretch, under which nothing fails (a stretch row's miss gates nothing): the rc 2. The commit after it takes that row out (and the modulator's bench, which no row reads, out of ssc.toml: the tests run it); `signoff run signoff/ssc.toml` on a clean clone of that commit is recorded in the datasheet's section "Run times and what was not run". pytest 823 passed, the real-number models' 180 known-answer cases passed. The whole run is past CI's 60-minute aim: the six block characterisations (slorq.toml's model bench and ssc.toml's ssc bench, three corners each) and the phase-switching stage's bench ran beside the loops at a load of 30 to 39 (docs/failures/ci-ssc-run-time.md). The results tables above are of c68be00's run. The runs before the mode: bff1ae5, 52.7 minutes, rc 0, 282.8 CPU-minutes (slorq.toml, cp.toml and vco.toml SIGNOFF PASS, ssc.toml OPEN with the mode not built); 12a11ab, 71.8 minutes, rc 2 on one stale test (docs/failures/ci-test-runner-argument.md). The machine's speed varies by about 1.5 times
from hour to hour: the run of dfc5311 (the design before the PFD's and
the divider's device-rating changes) took 67.8 minutes and 372.6
CPU-minutes, the figure to plan with. Each run's parts' times are in the datasheet (section "Run times and what
was not run"). `make sim BENCH=osc
CORNER=typical` runs one bench at one corner through `signoff sim`; `make
params` recharacterises the typical corner and regenerates the
pump-current table, the models' include and the register map; `make
loop-presets` reruns the model bench at every corner and writes the loop
bench's preset bands; `make loop-range` runs the loop at 122 and 128 MHz;
`make flow`, `make bringup` and `make noise-plot` run those benches alone;
`make help` lists the rest.

The drawn pump's configuration (`signoff/cp.toml`): the pump drawn by
`layout/cp.tcl` (`make layout`), DRC- and LVS-clean, its extracted netlist
at every corner: pump_compliance (pump.range_err_pct ≤ 10 %) 1.45 % at
typical, 4.25 % at slow and 1.67 % at fast (the whole run of 12a11ab;
1.44 / 4.26 / 1.66 % on the schematic, `signoff sim signoff/cp.toml pump
--corner X --schematic`), area 30,987 µm²;
a planted layout fault (a missing drain via) caught by LVS.
`signoff/slorq.toml` simulates the same extraction in every bench that
holds the pump (the characteriser, the model, the noise budget and the
transistor loop).

The drawn oscillator's configuration (`signoff/vco.toml`): the oscillator
drawn by `layout/vco.tcl` (`make layout`; the coil stays a pi model outside
the cell), DRC- and LVS-clean (85 devices and 11 ports), area 27,130 µm²; its
planted layout fault (bit 2's switch left off its plates) caught by LVS
(the whole run of 12a11ab). Its row osc_range_drawn (osc.range_margin_pct ≥ 0 % at −40 and
85 °C and 1.71 and 1.89 V at each corner) and the stretch row (2 %) on its extraction: 5.88 to 6.34 % at typical, 3.04 to 3.42 % at slow, 3.27 to
3.69 % at fast (the whole run of 12a11ab); on the
schematic alone, which carries none of the drawn wiring, −2.88 to −2.38 %
at fast (`--schematic`): the sizes are set on the extraction. Each tank
node carries 302 fF of extracted wiring (62.4 fF of it from tp to tn).
`signoff/slorq.toml` simulates the same extraction in every bench that
holds the oscillator (osc, quad, model, noise, loop); the whole run of
12a11ab is the first whole run on it (its figures are in the datasheet,
each section naming its run).

The project needs `signoff`, the sign-off command installed on this kind of
machine (`signoff help`), with ngspice and the sky130A kit under `$PDK_ROOT`.
signoff runs the benches at the typical, slow and fast corners and holds each
figure to the specification; rows not met yet stand in `signoff/pending` with
their reasons, and a run whose only failures are pending ends SIGNOFF OPEN.
**Only a run whose last line is SIGNOFF PASS is signed off.**

## Blocks and ports

The specification's page of blocks fixes each block's ports; where a circuit
needed more, a port was added, and this table lists every block's ports as
the `.subckt` lines in `analog/` have them (added ports in bold).

| block | ports (order of the .subckt) | added, and why |
|---|---|---|
| pfd | ref fb up upb dn dnb **updn** vdd vss | updn: UP OR DN, the lock detector's retiming flop's data, from the PFD's own gates |
| cp | up upb dn dnb icp0 icp1 icp2 icp3 cal_hold iref out **en** vdd vss | en: the sequencer's en_cp: low turns every leg, the follower's tails and the rails' biases off |
| lf | in out vss | |
| vco | tp tn vtune band0 band1 band2 band3 en iref vdd vss | |
| coil | tp tn vss | |
| div2_cml | ckp ckn ip in qp qn iref vdd vss | |
| cml2cmos | inp inn out iref vdd vss | |
| div8_tspc | ck out rstb vdd vss | |
| bias | en iref_cp iref_vco iref_cml **iref_div iref_bi iref_bq iref_bib iref_bqb iref_bfb** vdd vss | one iref a block that needs a current: the second divider, the four phase buffers and the feedback buffer |
| retime | d ck q vdd vss | |
| phsel | qi qib qq qqb op on ph_adv ph_n0 ph_n1 ph_n2 **fck fb rstb** iref vdd vss | the quadrature divider's pairs as they are (qi/qib, qq/qqb) in, op/on (the page's outp/outn) to the second divider; the step controls are the logic's request ph_adv, ph_n; fck and fb: the stage finds the feedback period's step slots from them; rstb = rst_div: holds it at I while the divider is reset |
| pll_analog | ref fb lock_smp ph_i ph_q ph_ib ph_qb band0..3 icp0..3 cal_hold en_bias en_vco en_cp rst_div vtune vdd vss **vdda vssa sub** | vdda/vssa: the oscillator's own supply pair (the oscillator, the coil's returns, the quadrature divider, the loop filter's ground), so that the switching of the other blocks on vdd/vss stays off it; sub: the die's substrate, taken to the board's ground by the package (analog/pll_analog.spice's header) |

## Layout of the project

| path | what |
|---|---|
| `analog/` | one block a file, hand-written SPICE subcircuits; `pll_analog.spice` is the analog top (blocks and wires) |
| `benches/` | ngspice decks (one a bench) and the loop bench's driver `loop.py` |
| `meas/` | the measurement code: waveforms to figures (lock, phase error, spur, quadrature, step, power, the phase-switching stage's steps and glitches `phsel.py`, the spread profile's depth, rate, loss of lock and tuning margin `ssc.py`) |
| `model/` | the linear loop model (`loop.py`), the characteriser (`characterise.py`: signoff's command benches `model`, `loop` and `noise`), the noise budget (`noise.py`), the model over every band (`bands.py`), the pump-current table's generator (`pump_table.py`), the real-number models' include writer (`rn_params.py`), the environment the benches give ngspice (`spice_run.py`: glibc's malloc tunable that makes the loop deck about twice as fast, the same results) and the typical corner's parameters (`params_typical.json`, generated) |
| `rtl/` | the logic, synthesisable SystemVerilog clocked at the reference divided by 2: `pll_ctrl` (top), `sequencer`, `band_search`, `lock_detect`, `apb_regs`, synchronisers; the spread-spectrum mode in fb's domain: `ssc_ctrl` (its configuration and crossings), `ssc_profile` (the triangle), `ssc_dsm` (the MASH 1-1-1), `ssc_add`; `slorq_regs*.sv` are generated from the register map |
| `rtl/model/` | real-number SystemVerilog models of the analog blocks with assertions (`pll_analog_model`), reading the corner's `slorq_params.svh` (`params_typical.svh` committed, generated) |
| `regmap/` | the register map's single source (`slorq_regs.toml`), its generator (`gen_regs.py`), and the pump-current table's reset values (`pump_table.json`, generated by the model) |
| `tb/` | Icarus benches of the logic: `logic` (closed around the models), `reset`, the band search's unit bench, the lock-time run, the spread-spectrum mode on the models (`ssc.py`, `tb_ssc.sv`), the modulator's own bench (`run_dsm.py`, `tb_dsm.sv`) and the clock-domain crossing check (`cdc_check.py`, in `make lint`); `tb/model/` the models' known-answer benches |
| `fw/` | the bring-up code (`pll_bringup.c`, `.h`), `pll_regs.h` (the register map's C header, generated), and `fw/test/` its Verilator harness |
| `layout/` | the drawn pump: `cp.tcl` (Magic, from the kit's device generators; it also writes the mirror arrays' cell map, build/layout/cp_cells.json), `cp_ext.tcl` (its capacitance extraction), `merge_parallel.py` (parallel unit cells into m = N); the drawn oscillator: `vco.tcl` (Magic, from the kit's device generators), `vco_ext.tcl` (its flat capacitance extraction); `layout_png.py` (either layout's PNG) |
| `flow/` | the logic through the kit's stock OpenROAD flow: `run_flow.sh`, `config.mk`, `constraint.sdc`, and the bench `flow_bench.py` |
| `signoff/` | the sign-off configuration, the locked limits, the pending list |
| `tests/` | tests of the measurement code and the model; `tests/faults/` holds the planted faults |
| `docs/failures/` | one note a design failure: what was seen, cause, fix |
| `docs/results.py` | writes the table of results above and the datasheet's figure tables from a run's logs (generated sections say so) |
| `DATASHEET.md` | every figure measured so far, tagged model, schematic or extracted layout; `docs/regmap.md` is the register map (generated) |

## Ports of the blocks

The port order of each `.subckt`. blocks.md of the specification fixes the
names; ports added here are marked (+).

| block | ports |
|---|---|
| pfd | ref fb up upb dn dnb updn(+) vdd vss; updn = UP or DN, for the lock detector |
| cp | up upb dn dnb icp0 icp1 icp2 icp3 cal_hold iref out en(+) vdd vss; en = the pump's enable (en_cp) |
| lf | in out vss |
| vco | tp tn vtune band0 band1 band2 band3 en iref vdd vss |
| coil | tp tn vss |
| div2_cml | ckp ckn ip in qp qn iref vdd vss |
| cml2cmos | inp inn out iref vdd vss |
| div8_tspc | ck out rstb vdd vss |
| bias | en iref_cp iref_vco iref_cml iref_div(+) iref_bi(+) iref_bq(+) iref_bib(+) iref_bqb(+) iref_bfb(+) vdd vss; one current a block: the second divider, the four phase buffers, the feedback buffer |
| retime | d ck q vdd vss; d = the PFD's updn, ck = ref |
| phsel | qi qib qq qqb op on ph_adv ph_n0 ph_n1 ph_n2 fck(+) fb(+) rstb(+) iref vdd vss; the spread-spectrum mode's phase-switching stage (not yet in pll_analog) |
| pll_analog | ref fb lock_smp ph_i ph_q ph_ib ph_qb band0..3 icp0..3 cal_hold en_bias en_vco en_cp rst_div vtune vdd vss vdda(+) vssa(+) sub(+); vdda/vssa = the oscillator's own supply pair, sub = the die's substrate |

Conventions: every bias current is sourced by `bias` into a diode-connected
NMOS at the receiving block's `iref` pin (20 uA for the pump, 100 uA for the
oscillator, 50 uA for each CML block and buffer). The pump current is
30 uA x icp[3:0]. Band code 0 is the highest frequency. `rst_div` is the
divider's reset and is active low (it is div8_tspc's `rstb`); the other
controls are active high.
