# Test misses

Test cases that fail and stay in the suite, marked
`@pytest.mark.xfail(strict=False, reason=...)`, each with its reason.

None at present: every case under `tests/` passed in the last run of
`python3 -m pytest -q tests` on the working tree (385 passed, none failed,
none marked xfail). A test that needs ngspice fails where ngspice is
absent; one that needs python-control (`tests/test_loop_control.py`) fails
where it is not installed; neither is ever skipped.
