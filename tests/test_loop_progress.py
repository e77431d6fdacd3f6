"""Tests of the loop bench's progress output (benches/loop.py): the closed
loop's simulated time read from ngspice's progress records, the progress
line, the start-up file that turns the records on, and the settling run's
preset. The logs in tests/cases/loop/ are cut from an ngspice 45 batch run
of a small RC deck (records ended by carriage returns, as ngspice writes
them)."""
import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "loop"
sys.path.insert(0, str(ROOT))

_spec = importlib.util.spec_from_file_location("loop_bench_progress", ROOT / "benches" / "loop.py")
lb = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(lb)


def test_last_time_of_a_running_log_leaves_out_the_record_being_written():
    text = (CASES / "ngspice_progress_running.log").read_text()
    # four whole records (4.32485e-08 ... 1.74139e-07), then " Reference value :  2.1"
    # with no end yet: that one is not read
    assert lb.last_reference_time(text) == pytest.approx(1.74139e-07, rel=1e-9, abs=0)
    assert lb.log_progress_time(CASES / "ngspice_progress_running.log") == pytest.approx(1.74139e-07, rel=1e-9, abs=0)


def test_last_time_of_a_finished_log():
    # the last record (1.99622e-05) is followed by the run's end on a new line
    assert lb.log_progress_time(CASES / "ngspice_progress_done.log") == pytest.approx(1.99622e-05, rel=1e-9, abs=0)


def test_the_last_record_wins_whatever_the_order_of_values():
    # records out of order (no sort, no max): the last one is the time
    assert lb.last_reference_time(" Reference value :  3e-07\r Reference value :  1e-07\r") == \
        pytest.approx(1e-07, rel=1e-12, abs=0)
    assert lb.last_reference_time(" Reference value :  1e-07\r Reference value :  3e-07\r") == \
        pytest.approx(3e-07, rel=1e-12, abs=0)


def test_no_record_yet_is_none():
    assert lb.last_reference_time("Circuit: x\n\nInitial Transient Solution\n") is None
    assert lb.last_reference_time("") is None
    # a first record still being written is not one yet
    assert lb.last_reference_time("Circuit: x\n Reference value :  4.3") is None


def test_a_garbled_record_fails():
    with pytest.raises(lb.LoopError):
        lb.log_progress_time(CASES / "ngspice_progress_garbled.log")
    with pytest.raises(lb.LoopError):
        lb.last_reference_time(" Reference value :  nan\r")
    with pytest.raises(lb.LoopError):
        lb.last_reference_time(None)


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(lb.LoopError):
        lb.log_progress_time(tmp_path / "ngspice.log")


def test_progress_line_gives_the_share_and_the_pace():
    line = lb.progress_line(0.5e-6, 2.0e-6, 10.0)
    assert line.startswith("loop: closed loop at 0.5000 of 2.0000 us simulated (25 %) after 10.0 min")
    # a quarter in 10 minutes: 30 minutes to go (not 10, not 40)
    assert line.endswith("about 30 min to go at that pace")
    assert "=" not in line and "error" not in line.lower()   # never read as a figure or a failure
    early = lb.progress_line(None, 2.0e-6, 1.0)
    assert "no simulated time yet" in early and "=" not in early


def test_without_refvalues_keeps_the_other_lines():
    text = (CASES / "ngspice_progress_done.log").read_text()
    kept = lb.without_refvalues(text)
    assert "Reference value" not in kept
    assert "No. of Data Rows : 20024005" in kept and "Circuit: refvalue test" in kept


def test_refvalue_init_copies_the_given_start_up_file_but_norefvalue(tmp_path, monkeypatch):
    given = tmp_path / "spice"
    given.mkdir()
    (given / ".spiceinit").write_text("set num_threads=1\nset norefvalue\nset ngbehavior=hsa\n"
                                      "setcs sourcepath = ( $sourcepath 'x' )\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(given))
    run = tmp_path / "run"
    run.mkdir()
    folder = lb.refvalue_init(run)
    lines = (folder / ".spiceinit").read_text().splitlines()
    # every other line kept, in its order; the norefvalue line alone left out
    assert [ln for ln in lines if not ln.startswith("*")] == [
        "set num_threads=1", "set ngbehavior=hsa", "setcs sourcepath = ( $sourcepath 'x' )"]
    assert not any("set norefvalue" == ln.strip() for ln in lines)
    assert folder.parent == run


def test_refvalue_init_without_a_given_file_is_none(tmp_path, monkeypatch):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    assert lb.refvalue_init(tmp_path) is None
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path / "absent"))
    assert lb.refvalue_init(tmp_path) is None


def test_settle_preset_keeps_what_the_settling_run_reads_and_checks_it():
    full = {"band": 6, "icp": 15, "vt0": 0.6967, "fref_hz": 125e6, "tstop_s": 1.4e-6}
    assert lb.settle_preset(full) == {"band": 6, "vt0": 0.6967, "fref_hz": 125e6}
    # a preset that differs in what the run reads is not the same
    assert lb.settle_preset(dict(full, vt0=0.6968)) != lb.settle_preset(full)
    for bad in ({"band": 6, "vt0": 0.7}, dict(full, band=16), dict(full, band=True),
                dict(full, vt0=1.6), dict(full, vt0="x"), dict(full, fref_hz=1e9)):
        with pytest.raises(lb.LoopError):
            lb.settle_preset(bad)


def test_progress_thread_reports_the_log_and_stops(capfd):
    import time
    watch = lb.Progress(CASES / "ngspice_progress_running.log", 1.74139e-06, "the closed loop", every=0.05)
    watch.start()
    time.sleep(0.3)
    watch.stop()
    assert not watch.is_alive()
    err = capfd.readouterr().err
    assert "loop: closed loop at 0.1741 of 1.7414 us simulated (10 %)" in err
    missing = lb.Progress(CASES / "no_such.log", 1e-6, "the closed loop", every=0.05)
    missing.start()
    time.sleep(0.2)
    missing.stop()
    assert "its progress cannot be read" in capfd.readouterr().err
