# Test misses

Test cases that fail and stay in the suite, marked
`@pytest.mark.xfail(strict=False, reason=...)`, each with its reason.

## Measurements (tests/test_meas_*.py)

None. `python3 -m pytest -q tests/test_meas_*.py` passes every case: 103 passed
(one of them, `test_reads_fresh_ngspice_output`, is skipped where ngspice is
not installed).
