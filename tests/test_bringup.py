"""The bring-up bench's reading of the harness's output (tb/run_bringup.py
parse) on known outputs in tests/cases/bringup/, and its refusal of what it
can't read: a garbled line, a missing count, a count of FAIL lines that
differs from failures, a figure printed twice, a fraction. The runner's
failure paths: a missing tool, a harness that exits non-zero, output it
can't read, each a non-zero exit, never a pass."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))
import run_bringup  # noqa: E402

CASES = ROOT / "tests" / "cases" / "bringup"


def read(name):
    return (CASES / name).read_text()


def test_known_output():
    figs, fails = run_bringup.parse(read("harness_ok.txt"))
    assert fails == []
    assert figs["cases"] == 7
    assert figs["failures"] == 0
    assert figs["band_125"] == 7
    assert figs["band_122"] == 10
    assert figs["band_128"] == 4
    assert figs["cal_dir_high"] == 1
    assert figs["cal_dir_low"] == 0
    assert figs["band_high"] == 0
    assert figs["band_low"] == 15
    assert figs["lock_time_125_us"] == pytest.approx(6.272, rel=1e-9, abs=0)
    assert figs["relock_time_us"] == pytest.approx(5.4882, rel=1e-9, abs=0)


def test_fail_lines_counted_in_order():
    figs, fails = run_bringup.parse(read("harness_two_fails.txt"))
    assert figs["failures"] == 2
    assert figs["cal_dir_low"] == 1
    assert fails == ["FAIL: lock_122: pump code at the pump 13, table[band 10] = 14",
                     "FAIL: range_low: reported miss 1, not 2 (reference low)"]


@pytest.mark.parametrize("name, what", [
    ("harness_fail_count_differs.txt", "FAIL lines"),
    ("harness_no_cases.txt", "missing figure: cases"),
    ("harness_no_failures.txt", "missing figure: failures"),
    ("harness_garbled.txt", "unparsed line"),
    ("harness_truncated.txt", "missing figure"),
    ("harness_twice.txt", "printed twice"),
    ("harness_fraction.txt", "not a count"),
])
def test_bad_output_refused(name, what):
    with pytest.raises(run_bringup.BenchError, match=what):
        run_bringup.parse(read(name))


def test_empty_output_refused():
    with pytest.raises(run_bringup.BenchError, match="missing figure"):
        run_bringup.parse("")


def test_negative_count_refused():
    with pytest.raises(run_bringup.BenchError, match="not a count"):
        run_bringup.parse("cases = -1\nfailures = 0\n")


def test_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(run_bringup.shutil, "which", lambda tool: None)
    with pytest.raises(run_bringup.BenchError, match="not found"):
        run_bringup.build(tmp_path)


def _fake_harness(tmp_path, body):
    exe = tmp_path / "fake_harness"
    exe.write_text("#!/bin/sh\n" + body)
    exe.chmod(0o755)
    return exe


def test_harness_exit_nonzero_fails(tmp_path):
    exe = _fake_harness(tmp_path, "echo 'cases = 0'\necho 'failures = 0'\nexit 1\n")
    with pytest.raises(run_bringup.BenchError, match="exited with 1"):
        run_bringup.run(exe, tmp_path)


def test_main_exits_nonzero_on_garbled_output(tmp_path, monkeypatch, capsys):
    exe = _fake_harness(tmp_path, "echo 'cases = 7'\necho 'something else'\necho 'failures = 0'\n")
    monkeypatch.setattr(run_bringup, "build", lambda work: exe)
    assert run_bringup.main(["--work", str(tmp_path)]) == 2
    out = capsys.readouterr()
    assert "failures" not in out.out
    assert "unparsed line" in out.err


def test_main_exits_nonzero_when_build_fails(tmp_path, monkeypatch, capsys):
    def broken(work):
        raise run_bringup.BenchError("verilator build failed (1)")
    monkeypatch.setattr(run_bringup, "build", broken)
    assert run_bringup.main(["--work", str(tmp_path)]) == 2
    assert capsys.readouterr().out == ""


def test_main_relays_figures(tmp_path, monkeypatch, capsys):
    exe = _fake_harness(tmp_path, "cat " + str(CASES / "harness_two_fails.txt") + "\n")
    monkeypatch.setattr(run_bringup, "build", lambda work: exe)
    assert run_bringup.main(["--work", str(tmp_path)]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[:2] == ["FAIL: lock_122: pump code at the pump 13, table[band 10] = 14",
                       "FAIL: range_low: reported miss 1, not 2 (reference low)"]
    assert "failures = 2" in out and "cases = 7" in out
