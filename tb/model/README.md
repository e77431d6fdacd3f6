# Benches of the real-number models (rtl/model/)

| bench | what it checks (known answers from tests/cases/rn/params_known.json) |
|---|---|
| tb_rn_vco.sv | vco_model frequency at a table point, between points and beyond the table; settling after en and a band change (100 ns time constant); the tuning path's pole-zero pair; no oscillation with en low; div32_model: fb held low in reset, first edge on the 4th edge of ck_div4, period 32 / fosc |
| tb_rn_lf.sv | lf_model step response against the closed form of Zf(s) (model/loop.py, scipy.signal.step), the final slope I / Ctot, charge conservation for both signs, preset |
| tb_rn_pfdcp.sv | pfd_model and cp_model: charge for a known phase error in both signs and at zero, pulse widths, codes 1, 8, 15 with UP 25 uA and DN 24 uA a code (a swapped UP/DN shows), UP held over two reference edges, the taper beyond the pump's range, the hold's current and clamp, enable and bias delay |
| tb_rn_retime.sv | retime_model: lock_smp 0 inside the 500 ps window, 1 outside, both signs, 490/510 ps, its 200 ps delay, a stopped feedback |
| tb_rn_checks.sv | pll_analog_model's assertions fire once each when they should and not when disabled: reference 116 and 134 MHz, icp 0 with en_cp, cal_hold released before the pump biased, a band change in a count window, a count window opened before settle_s, vtune at a rail with the loop closed (error) and a transient excursion (warning) |
| tb_rn_hold.sv | the pump's hold from a discharged filter through pll_analog_model reaches 0.9 V on every node |
| tb_rn_loop.sv | closed loop without the logic (fixed band and code, 125 MHz): lock from a preset vtune, then a phase step of a tenth of a period; run by rn_step.py, which compares the step with the linear model |

    python3 tb/model/run_tests.py                     # every known-answer bench, Icarus and Verilator
    python3 tb/model/rn_step.py [--sim verilator]     # closed-loop step against model/loop.py

`run_tests.py` prints `failures = N` and `cases = N` and exits non-zero on
any failed check or any bench that does not compile, run or print its
totals. Under Verilator the benches run with `+verilator+error+limit+1000`
(the assertion bench provokes errors on purpose).
