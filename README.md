# Slorq

Slorq is a 4.0 GHz integer-N charge-pump PLL, hard IP on SKY130 (sky130A) for a
multi-lane serial receiver. From a 122 to 128 MHz reference and N = 32, a
cross-coupled LC oscillator (3.904 to 4.096 GHz, 16 switched-capacitor bands
and a MOS varactor) drives a CML divide-by-2 whose four 2.0 GHz quadrature
phases, buffered to CMOS, feed the lanes' phase interpolators over 150 fF of
clock spine each. A second CML divide-by-2 and a TSPC divide-by-8 close the
loop through a TSPC phase-frequency detector, a current-steering charge pump
(the refined block: complementary UP/DN paths steer each mirror current
between the output and a dump node that a follower holds at the output's
voltage, so the long-channel mirrors stay in saturation and charge sharing is
small) and a third-order passive loop filter. Every block is hand-written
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
| osc_low_end | osc.f_lo_ghz | ≤ 3.904 GHz | 3.884 GHz | fast | schematic | met |
| osc_high_end | osc.f_hi_ghz | ≥ 4.096 GHz | 4.114 GHz | slow | schematic | met |
| osc_band_overlap | osc.overlap_min_pct | ≥ 25 % | 41.31 % | slow | schematic | met |
| loop_bandwidth_low | model.bw_min_mhz | ≥ 1.5 MHz | 1.323 MHz | slow | model | pending: attempt 2 of 3: met at typical (1.93 MHz), missed at slow (1.32 MHz, band 1 at 1.4 V, 36 MHz/V, code 12) and fast (1.44 MHz, band 13 at 0.65 V, 42 MHz/V, code 14): each band is used at a corner on the flat end of its tuning curve, and one code a band is set at typical (attempt 1); attempt 2, a table over each band's whole sweep with its least slope derated, met the row at every corner with code 15 in every band, but the transistor loop's phase step then left the tuning range at typical and slow, so it is reverted (docs/failures/model-bandwidth-at-code-8.md, loop-step-below-range-at-code-15.md, vco-kvco-flatness.md) |
| loop_bandwidth_high | model.bw_max_mhz | ≤ 4 MHz | 4.053 MHz | slow | model | pending: attempt 2 of 3: met at typical (3.12 MHz) and fast (2.96 MHz), missed at slow (4.05 MHz, band 3 at 0.9 V, code 15, a code set for band 3's one in-window point at typical); attempt 2 as for loop_bandwidth_low, reverted (docs/failures/model-bandwidth-at-code-8.md) |
| loop_phase_margin | model.pm_min_deg | ≥ 50 deg | 50.7 deg | fast | model | met |
| lock_time | model.lock_time_us | ≤ 10 us | 8.015 us | fast | model | met |
| random_jitter | noise.rj_ps | ≤ 1.5 ps rms | not measured |  |  | pending: the noise budget is not built yet |
| lock_typical | loop.locked | ≥ 1 | not measured |  |  | not measured |
| lock_every_corner | loop.locked | ≥ 1 | not measured |  |  | pending: met at typical and slow; at fast the loop gives no figure: the loop deck's oscillator runs 28 MHz below the characterised tuning table at the preset, since the characteriser biases the blocks from ideal sources and the loop from the bias block (121 uA to the oscillator at fast; docs/failures/char-bias-currents-at-corners.md) |
| static_phase_error | loop.phase_error_ps | ≤ 100 ps | not measured |  |  | pending: met at typical (17.0 ps) and slow (42.5 ps); at fast the loop gives no figure: the loop deck's oscillator runs 28 MHz below the characterised tuning table at the preset, since the characteriser biases the blocks from ideal sources and the loop from the bias block (121 uA to the oscillator at fast; docs/failures/char-bias-currents-at-corners.md) |
| static_phase_error_stretch | loop.phase_error_ps | ≤ 40 ps | not measured |  |  | stretch (gates nothing) |
| reference_spur | loop.spur_dbc | ≤ -40 dBc | not measured |  |  | pending: met at typical (-78.9 dBc) and slow (-76.0 dBc); at fast the loop gives no figure: the loop deck's oscillator runs 28 MHz below the characterised tuning table at the preset, since the characteriser biases the blocks from ideal sources and the loop from the bias block (121 uA to the oscillator at fast; docs/failures/char-bias-currents-at-corners.md) |
| reference_spur_spectrum | loop.spur_fft_dbc | ≤ -40 dBc | not measured |  |  | pending: met at typical (-73.1 dBc) and slow (-79.0 dBc); at fast the loop gives no figure: the loop deck's oscillator runs 28 MHz below the characterised tuning table at the preset, since the characteriser biases the blocks from ideal sources and the loop from the bias block (121 uA to the oscillator at fast; docs/failures/char-bias-currents-at-corners.md) |
| reference_spur_stretch | loop.spur_dbc | ≤ -45 dBc | not measured |  |  | stretch (gates nothing) |
| reference_spur_spectrum_stretch | loop.spur_fft_dbc | ≤ -45 dBc | not measured |  |  | stretch (gates nothing) |
| power | loop.power_mw | ≤ 40 mW | not measured |  |  | not measured |
| model_agrees_settling | loop.settle_err_pct | ≤ 20 % | not measured |  |  | pending: attempt 2 of 3: met at typical (9.9 %), missed at slow (31.2 %: transistors 0.80 us against the model's 1.05 us), no figure at fast (see lock_every_corner); the pump delivers 0.70 to 0.79 of its DC current when its output moves (bench cp_pulse: its legs' drain capacitance follows the output through the steering switch), while the model takes the DC current; attempt 2, a cascode between the legs and the switches, fixed short pulses but not long ones and broke the pump's compliance at slow, so it is not in (docs/failures/cp-long-pulse-charge-sharing.md, loop-overshoot-against-model.md) |
| model_agrees_overshoot | loop.overshoot_err_pct | ≤ 20 % | not measured |  |  | pending: attempt 2 of 3: missed at typical (42.1 %: transistors 30.0 % against the model's 17.3 %) and slow (70.4 %: 58.3 % against 17.2 %), no figure at fast; the same cause and attempt as model_agrees_settling (docs/failures/cp-long-pulse-charge-sharing.md, loop-overshoot-against-model.md) |
| quadrature_mismatch | quad.spacing_err_ps | ≤ 4 ps | 4.689 ps | fast, 3sigma of 30 samples | schematic | pending: missed: 4.02 ps at 3 sigma over 30 seeds at typical (limit 4 ps; 3.74 ps on an earlier draw of the same design; 3.87 ps at slow and 4.69 ps at fast in a signoff sim that ran the seeds at every corner), set by the phase buffers' and the divider's mismatch; attempts 1 to 3 in docs/failures/quad-buffer-mismatch.md (the buffer in place is attempt 2's) |
| quadrature_corners | quad.spacing_err_ps | ≤ 4 ps | 0.3513 ps | slow | schematic | met |
| logic_bench | logic.failures | ≤ 0 | 0 | typical | model | met |
| logic_bench_cases | logic.cases | ≥ 6 | 10 | typical | model | met |
| logic_reset | reset.unknown_bits | ≤ 0 | 0 | typical | model | met |
| logic_reset_coverage | reset.bits_checked | ≥ 32 | 50 | typical | model | met |
| bringup | bringup.failures | ≤ 0 | not measured |  |  | pending: the C bring-up code and its Verilator tests are not built yet |
| bringup_cases | bringup.cases | ≥ 4 | not measured |  |  | pending: the C bring-up code and its Verilator tests are not built yet |
| flow_period | flow.period_ns | ≤ 15.625 ns | not measured |  |  | pending: the logic's OpenROAD flow script is not built yet |
| flow_derate | flow.derate_pct | ≥ 5 % | not measured |  |  | pending: the logic's OpenROAD flow script is not built yet |
| flow_setup_slow | flow.setup_slack_slow_ns | ≥ 0 ns | not measured |  |  | pending: the logic's OpenROAD flow script is not built yet |
| flow_hold_slow | flow.hold_slack_slow_ns | ≥ 0 ns | not measured |  |  | pending: the logic's OpenROAD flow script is not built yet |
| flow_setup_fast | flow.setup_slack_fast_ns | ≥ 0 ns | not measured |  |  | pending: the logic's OpenROAD flow script is not built yet |
| flow_hold_fast | flow.hold_slack_fast_ns | ≥ 0 ns | not measured |  |  | pending: the logic's OpenROAD flow script is not built yet |
| flow_route | flow.route_violations | ≤ 0 | not measured |  |  | pending: the logic's OpenROAD flow script is not built yet |

Generated by `docs/results.py` from `signoff sim` runs on a clean clone of commit 1e2927b (benches model at typical, slow and fast; osc, quad with its 30 seeds at every corner, logic and reset), merged; no loop run has been made on this commit yet, so the loop rows show no figure here: the figures in their pending reasons come from the sign-off run (`.ci/run`) on commit 943f8ab, whose blocks, characteriser and loop deck are this commit's apart from the loop bench's probe of the closed-loop deck: the worst figure over every corner (and sample set) that the run measured (where a corner gave no value, the others' from the benches' logs); 'schematic' is the transistor-level SPICE of the blocks with estimated wire loads (no block is drawn yet), 'model' the loop model, or the logic on the real-number models, from the corner's block runs on the schematic. Rows that are not met stand in `signoff/pending` with the reason shown.
<!-- results: end -->

## Set-up and use

```
make             # the main job: the closed loop on transistors at the typical corner, printing its figures
make test        # the tests: measurement, model and logic tests, then signoff run on each configuration in signoff/
```

Both install the Python packages that the project imports
(`requirements.txt`) first. `make test` runs the measurement, model and
logic tests (pytest), the logic's lint (Verilator, Yosys), the real-number
models' known-answer benches (Icarus and Verilator), then `signoff run` on
`signoff/cp.toml` (the pump, kind analog, no layout yet) and on
`signoff/slorq.toml` (every row of the specification). Run times on 8 cores,
from the clean-clone run of `.ci/run` on commit 943f8ab, with two `make
loop-range` runs and a development loop beside it: 99 minutes in all; the
tests about 3 minutes, `signoff run signoff/cp.toml` 10.5 minutes,
`signoff run signoff/slorq.toml` 85 minutes (the spec check 4454 s, of
which the loop bench 4155 s at typical and 4452 s at slow, each its
characterisation and then 2.1 to 2.4 µs of closed loop on one core; the
planted faults 665 s). That is within CI's 120 minutes on 8 cores, and would
not be on 2.
`make` runs the typical corner's characterisation and loop alone (about
70 minutes on one core). The aims of 20 minutes for one corner's loop and
30 for the whole are missed (docs/failures/loop-run-time.md). `.ci/run`
checks the tools and calls `make test`. `make sim BENCH=osc CORNER=typical`
runs one bench at one corner through `signoff sim`; `make params`
recharacterises the typical corner and regenerates the pump-current table,
the models' include and the register map; `make loop-range` runs the loop
at 122 and 128 MHz; `make help` lists the rest.

The drawn pump's configuration (`signoff/cp.toml`), in the same run: its
row pump_compliance (pump.range_err_pct ≤ 10 %) is held on the schematic,
3.96 % at typical, 9.07 % at slow and 3.82 % at fast (the same sign-off
run; schematic), and stays pending with the area until the layout exists.

The project needs `signoff`, the sign-off command installed on this kind of
machine (`signoff help`), with ngspice and the sky130A kit under `$PDK_ROOT`.
signoff runs the benches at the typical, slow and fast corners and holds each
figure to the specification; rows not met yet stand in `signoff/pending` with
their reasons, and a run whose only failures are pending ends SIGNOFF OPEN.
**Only a run whose last line is SIGNOFF PASS is signed off.**

## Layout of the project

| path | what |
|---|---|
| `analog/` | one block a file, hand-written SPICE subcircuits; `pll_analog.spice` is the analog top (blocks and wires) |
| `benches/` | ngspice decks (one a bench) and the loop bench's driver `loop.py` |
| `meas/` | the measurement code: waveforms to figures (lock, phase error, spur, quadrature, step, power) |
| `model/` | the linear loop model (`loop.py`), the characteriser (`characterise.py`: signoff's command benches `model` and `loop`), the model over every band (`bands.py`), the pump-current table's generator (`pump_table.py`), the real-number models' include writer (`rn_params.py`) and the typical corner's parameters (`params_typical.json`, generated) |
| `rtl/` | the logic, synthesisable SystemVerilog clocked at the reference divided by 2: `pll_ctrl` (top), `sequencer`, `band_search`, `lock_detect`, `apb_regs`, synchronisers; `slorq_regs*.sv` are generated from the register map |
| `rtl/model/` | real-number SystemVerilog models of the analog blocks with assertions (`pll_analog_model`), reading the corner's `slorq_params.svh` (`params_typical.svh` committed, generated) |
| `regmap/` | the register map's single source (`slorq_regs.toml`), its generator (`gen_regs.py`), and the pump-current table's reset values (`pump_table.json`, generated by the model) |
| `tb/` | Icarus benches of the logic: `logic` (closed around the models), `reset`, the band search's unit bench and the lock-time run; `tb/model/` the models' known-answer benches |
| `fw/` | `pll_regs.h`, the register map's C header (generated) for the bring-up code |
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
| pll_analog | ref fb lock_smp ph_i ph_q ph_ib ph_qb band0..3 icp0..3 cal_hold en_bias en_vco en_cp rst_div vtune vdd vss |

Conventions: every bias current is sourced by `bias` into a diode-connected
NMOS at the receiving block's `iref` pin (20 uA for the pump, 100 uA for the
oscillator, 50 uA for each CML block and buffer). The pump current is
25 uA x icp[3:0]. Band code 0 is the highest frequency. `rst_div` is the
divider's reset and is active low (it is div8_tspc's `rstb`); the other
controls are active high.
