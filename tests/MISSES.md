# Test misses

Test cases that fail and stay in the suite, marked
`@pytest.mark.xfail(strict=False, reason=...)`, each with its reason.

None at present. The last run of `python3 -m pytest -q tests` on the
working tree (2026-12-21, 20:31 to 20:34 UTC) gave 626 passed, none
failed, none marked xfail. A test that needs ngspice fails where
ngspice is absent; one that needs python-control
(`tests/test_loop_control.py`) fails where it is not installed; neither is
ever skipped.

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
