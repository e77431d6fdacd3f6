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
<!-- results: end -->

## Set-up and use

```
make             # the main job: the closed loop on transistors at the typical corner, printing its figures
make test        # the tests: measurement and model tests, then signoff run on each configuration in signoff/
```

Both install the Python packages that the project imports
(`requirements.txt`) first. Run times on 8 cores: `make` about 40 minutes
alone (the closed loop simulates 1.6 µs on one core; 66 minutes with other
runs beside it), `make test` about two hours, most of it the loop at typical
and the planted fault, which reruns that loop with UP and DN swapped (the
aims of 15 and 30 minutes are missed; docs/failures/loop-run-time.md). `.ci/run` checks the tools and calls `make test`.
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
| `model/` | the linear loop model (`loop.py`) |
| `signoff/` | the sign-off configuration, the locked limits, the pending list |
| `tests/` | tests of the measurement code and the model; `tests/faults/` holds the planted faults |
| `docs/failures/` | one note a design failure: what was seen, cause, fix |
| `docs/results.py` | writes the table of results above and the datasheet's figure tables from a run's logs (generated sections say so) |
| `DATASHEET.md` | every figure measured so far, tagged model, schematic or extracted layout |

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
