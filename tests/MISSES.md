# Test misses

Test cases that fail and stay in the suite, marked
`@pytest.mark.xfail(strict=False, reason=...)`, each with its reason.

None at present: every case under `tests/` passes in the last run of
`python3 -m pytest -q tests` (see the run named in README.md). A test that
needs ngspice fails where ngspice is absent; it is never skipped.
