# Test misses

Test cases that fail and stay in the suite, marked
`@pytest.mark.xfail(strict=False, reason=...)`, each with its reason.

None marked. The last run of `python3 -m pytest -q tests` on the
working tree (2026-12-22, 15:27 to 15:30 UTC, with the spread-spectrum
logic's work in it, uncommitted) gave 799 passed, 1 failed, none marked
xfail. The failure: `tests/test_logic_regmap.py::test_reset_bench_runs_and_counts`
expects `bits_checked = 50` from the reset bench, which now checks 54 (the
logic's two new outputs ph_adv and ph_n[2:0]); its expected count comes
with that part. A test that needs ngspice fails where ngspice is absent;
one that needs python-control (`tests/test_loop_control.py`) fails where it
is not installed; one that needs Yosys or OpenSTA (`tests/test_cdc_check.py`,
the exception tests of `tests/test_flow_bench.py`) fails where it is absent;
none is ever skipped.

## Tolerances

Every `pytest.approx` gives both `rel` and `abs`, and every `np.allclose`
both `rtol` and `atol`, in every file of `tests/`. With `rel`
alone, pytest still passes anything within an absolute 1e-12, which is
more than any value here in coulombs, seconds, amperes or farads: the
known answer of the pump probe's charge balance
(`test_balance_known_answer`) expected 272 fC where the measurement gives
182.2 fC (the first period's average holds part of the first pulse), and
passed under that floor. Its expected value is now worked out in the
test's comment and held to 1e-6.
