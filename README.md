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
| osc_low_end | osc.f_lo_ghz | ≤ 3.904 GHz | 3.882 GHz | fast | schematic | met |
| osc_high_end | osc.f_hi_ghz | ≥ 4.096 GHz | 4.136 GHz | slow | schematic | met |
| osc_band_overlap | osc.overlap_min_pct | ≥ 25 % | 42 % | slow | schematic | met |
| loop_bandwidth_low | model.bw_min_mhz | ≥ 1.5 MHz | not measured |  |  | pending: the model bench (characteriser and loop model at each corner) is not built yet |
| loop_bandwidth_high | model.bw_max_mhz | ≤ 4 MHz | not measured |  |  | pending: the model bench (characteriser and loop model at each corner) is not built yet |
| loop_phase_margin | model.pm_min_deg | ≥ 50 deg | not measured |  |  | pending: the model bench (characteriser and loop model at each corner) is not built yet |
| lock_time | model.lock_time_us | ≤ 10 us | not measured |  |  | pending: the logic and its model bench are not built yet |
| random_jitter | noise.rj_ps | ≤ 1.5 ps rms | not measured |  |  | pending: the noise budget is not built yet |
| lock_typical | loop.locked | ≥ 1 | 1 | typical | schematic | met |
| lock_every_corner | loop.locked | ≥ 1 | 1 | typical | schematic | pending: the loop bench has a preset for the typical corner only; slow and fast come with the corner work |
| static_phase_error | loop.phase_error_ps | ≤ 100 ps | 9.796 ps | typical | schematic | pending: measured at typical; the slow and fast loop runs come with the corner work |
| static_phase_error_stretch | loop.phase_error_ps | ≤ 40 ps | 9.796 ps | typical | schematic | stretch, met |
| reference_spur | loop.spur_dbc | ≤ -40 dBc | -91.27 dBc | typical | schematic | pending: measured at typical; the slow and fast loop runs come with the corner work |
| reference_spur_spectrum | loop.spur_fft_dbc | ≤ -40 dBc | -68.13 dBc | typical | schematic | pending: measured at typical; the slow and fast loop runs come with the corner work |
| reference_spur_stretch | loop.spur_dbc | ≤ -45 dBc | -91.27 dBc | typical | schematic | stretch, met |
| reference_spur_spectrum_stretch | loop.spur_fft_dbc | ≤ -45 dBc | -68.13 dBc | typical | schematic | stretch, met |
| power | loop.power_mw | ≤ 40 mW | 34.05 mW | typical | schematic | met |
| model_agrees_settling | loop.settle_err_pct | ≤ 20 % | not measured |  |  | pending: the model-against-transistors phase-step comparison is not built yet |
| model_agrees_overshoot | loop.overshoot_err_pct | ≤ 20 % | not measured |  |  | pending: the model-against-transistors phase-step comparison is not built yet |
| quadrature_mismatch | quad.spacing_err_ps | ≤ 4 ps | 7.304 ps | typical, 3sigma of 30 samples | schematic | pending: missed: 7.30 ps at 3 sigma over 30 seeds (limit 4 ps), set by the phase buffers' mismatch; attempt 1 of 3 in docs/failures/quad-buffer-mismatch.md (the next: a faster first stage, or one bias shared by the four buffers) |
| quadrature_corners | quad.spacing_err_ps | ≤ 4 ps | 0.2798 ps | slow | schematic | met |
| logic_bench | logic.failures | ≤ 0 | not measured |  |  | pending: the SystemVerilog logic and its self-checking bench are not built yet |
| logic_bench_cases | logic.cases | ≥ 6 | not measured |  |  | pending: the SystemVerilog logic and its self-checking bench are not built yet |
| logic_reset | reset.unknown_bits | ≤ 0 | not measured |  |  | pending: the Icarus reset test comes with the logic |
| logic_reset_coverage | reset.bits_checked | ≥ 32 | not measured |  |  | pending: the Icarus reset test comes with the logic |
| bringup | bringup.failures | ≤ 0 | not measured |  |  | pending: the C bring-up code and its Verilator tests are not built yet |
| bringup_cases | bringup.cases | ≥ 4 | not measured |  |  | pending: the C bring-up code and its Verilator tests are not built yet |
| flow_period | flow.period_ns | ≤ 15.625 ns | not measured |  |  | pending: the logic's OpenROAD flow script is not built yet |
| flow_derate | flow.derate_pct | ≥ 5 % | not measured |  |  | pending: the logic's OpenROAD flow script is not built yet |
| flow_setup_slow | flow.setup_slack_slow_ns | ≥ 0 ns | not measured |  |  | pending: the logic's OpenROAD flow script is not built yet |
| flow_hold_slow | flow.hold_slack_slow_ns | ≥ 0 ns | not measured |  |  | pending: the logic's OpenROAD flow script is not built yet |
| flow_setup_fast | flow.setup_slack_fast_ns | ≥ 0 ns | not measured |  |  | pending: the logic's OpenROAD flow script is not built yet |
| flow_hold_fast | flow.hold_slack_fast_ns | ≥ 0 ns | not measured |  |  | pending: the logic's OpenROAD flow script is not built yet |
| flow_route | flow.route_violations | ≤ 0 | not measured |  |  | pending: the logic's OpenROAD flow script is not built yet |

Generated by `docs/results.py` from `.ci/run` (`make test`, `signoff run signoff/slorq.toml`) on a clean clone of commit 9c67c4e: the worst figure over every corner (and sample set) that the run measured (where a corner gave no value, the others' from the benches' logs); 'schematic' is the transistor-level SPICE of the blocks with estimated wire loads (no block is drawn yet). Rows that are not met stand in `signoff/pending` with the reason shown.
<!-- results: end -->

## Set-up and use

```
make             # the main job: the closed loop on transistors at the typical corner, printing its figures
make test        # the tests: measurement and model tests, then signoff run on each configuration in signoff/
```

Both install the Python packages that the project imports
(`requirements.txt`) first. Run times on 8 cores, from the clean-clone run
of `.ci/run` on commit 9c67c4e: `make test` 83 minutes, of which the spec
check took 4280 s (the closed loop at typical, 1.6 µs simulated on one core,
4257 s of it, with the other benches beside it at first) and the planted
fault 631 s (the same loop with UP and DN swapped, which ends where vtune
leaves the tuning range); `make` runs that loop alone, 55 to 70 minutes.
The aims of 15 minutes for the loop and 30 for the whole are missed
(docs/failures/loop-run-time.md). `.ci/run` checks the tools and calls `make test`.
`make sim BENCH=osc CORNER=typical` runs one bench at one corner through
`signoff sim`; `make help` lists the rest.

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
