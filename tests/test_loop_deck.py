"""The loop bench's deck builder (benches/loop.py build_deck): the first run,
the probe and the closed loop differ only where the bench says they do."""
import re

import pytest

from benches import loop

P = {"band": 7, "icp": 13, "vt0": 1.1, "fref_hz": 125e6, "tstop_s": 2.0e-6,
     "model_step": {"settle_s": 0.9e-6, "overshoot_pct": 17.0}}
START = ({"xpll.xvco.vbl": 0.93}, (1.02, 1.02), 4.0e9)


@pytest.fixture
def deck_env(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    return tmp_path


def params(text):
    """name -> value of the deck's .param and .csparam lines."""
    out = {}
    for line in text.splitlines():
        if line.startswith((".param ", ".csparam ")):
            for k, v in re.findall(r"(\w+)=(\S+)", line):
                out[k] = v
    return out


def test_first_run_has_pump_off_and_no_probe_stop(deck_env):
    path = loop.build_deck(deck_env, loop.check_preset(P), "a.sp", 28e-9, START, ref=None)
    q = params(path.read_text())
    assert q["en_cp_on"] == "0" and q["closed"] == "0"
    assert float(q["tprobe"]) == 0.0
    # no reference edge inside the run
    assert float(q["tref0"]) > 28e-9 and float(q["tref1"]) > 28e-9


def test_probe_is_the_closed_deck_with_the_whole_stop_time(deck_env):
    tstop = 2.013e-6
    path = loop.build_deck(deck_env, loop.check_preset(P), "p.sp", tstop, START, ref=None,
                           tprobe=15.0e-9)
    q = params(path.read_text())
    assert q["en_cp_on"] == "1" and q["closed"] == "1"
    assert float(q["tprobe"]) == pytest.approx(15.0e-9)
    assert float(q["tstop"]) == pytest.approx(tstop)
    # the reference's first edges come after the whole run, so never in the probe
    assert float(q["tref0"]) > tstop and float(q["tref1"]) > tstop


def test_closed_loop_deck_differs_from_the_probe_only_in_reference_and_stop(deck_env):
    tstop = 2.013e-6
    pr = loop.build_deck(deck_env, loop.check_preset(P), "p.sp", tstop, START, ref=None,
                         tprobe=15.0e-9).read_text()
    cl = loop.build_deck(deck_env, loop.check_preset(P), "c.sp", tstop, START,
                         ref=(13.9e-9, 4.0e-9, 21.9e-9)).read_text()
    diff = [(a, b) for a, b in zip(pr.splitlines(), cl.splitlines()) if a != b]
    assert len(pr.splitlines()) == len(cl.splitlines())
    assert len(diff) == 2
    assert "tref0" in diff[0][0] and "tprobe" in diff[1][0]
    q = params(cl)
    assert float(q["tprobe"]) == 0.0 and float(q["tref0"]) == pytest.approx(13.9e-9)


def test_deck_stops_on_tprobe_only_when_set():
    body = (loop.ROOT / "benches" / "loop.sp").read_text()
    assert re.search(r"if tprobe > 0\s+stop when time > \$&tprobe\s+end", body)
