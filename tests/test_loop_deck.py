"""The loop bench's deck builder (benches/loop.py build_deck): the first run,
the probe and the closed loop differ only where the bench says they do."""
import re

import pytest

from benches import loop

P = {"band": 7, "icp": 13, "vt0": 1.1, "fref_hz": 125e6, "tstop_s": 2.0e-6, "kvco_hz_v": 60e6,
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
    assert float(q["tprobe"]) == pytest.approx(15.0e-9, rel=1e-9, abs=0)
    assert float(q["tstop"]) == pytest.approx(tstop, rel=1e-9, abs=0)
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
    assert float(q["tprobe"]) == 0.0 and float(q["tref0"]) == pytest.approx(13.9e-9, rel=1e-9, abs=0)


def test_deck_stops_on_tprobe_only_when_set():
    body = (loop.ROOT / "benches" / "loop.sp").read_text()
    assert re.search(r"if tprobe > 0\s+stop when time > \$&tprobe\s+end", body)


def test_step_leads_towards_the_middle_of_the_range():
    assert loop.step_lead(1.25) == 1 and loop.step_lead(loop.VT_MID) == 1
    assert loop.step_lead(0.62) == -1 and loop.step_lead(0.8999) == -1


def test_step_reference_edges_lag_or_lead_the_feedback_by_a_tenth():
    tref = 8e-9
    fb1, fb2 = 12.0e-9, 20.3e-9
    r0, w0, r1 = loop.step_reference(fb1, fb2, tref, 1)
    assert r0 + loop.TRISE / 2 == pytest.approx(fb1 + 0.8e-9, rel=1e-9, abs=0)
    assert r1 + loop.TRISE / 2 == pytest.approx(fb2 + 0.8e-9, rel=1e-9, abs=0)
    assert w0 == pytest.approx(0.5 * (fb2 - fb1), rel=1e-9, abs=0)
    r0, w0, r1 = loop.step_reference(fb1, fb2, tref, -1)
    assert r0 + loop.TRISE / 2 == pytest.approx(fb1 - 0.8e-9, rel=1e-9, abs=0)
    assert r1 + loop.TRISE / 2 == pytest.approx(fb2 - 0.8e-9, rel=1e-9, abs=0)
    with pytest.raises(loop.LoopError):
        loop.step_reference(fb1, fb2, tref, 0)


def _scripted_first_runs(monkeypatch, freqs):
    """first_edges replaced by runs whose oscillator gives freqs[k] at the
    vt0 asked (vbar = vt0: no droop); feedback edges 12 and 20 ns plus k ps."""
    calls = []

    def fake(run_dir, p, start, tag):
        calls.append(p["vt0"])
        return 12e-9 + tag * 1e-12, 20e-9 + tag * 1e-12, freqs[tag], p["vt0"]
    monkeypatch.setattr(loop, "first_edges", fake)
    return calls


def test_lock_voltage_stops_at_the_first_run_within_tolerance(monkeypatch):
    target = loop.N * 125e6
    calls = _scripted_first_runs(monkeypatch, [target * (1 - 800e-6), target * (1 + 20e-6)])
    p = loop.check_preset(P)
    vt, fb1, fb2, errs, err = loop.lock_voltage(None, p, START)
    # the second run is at vt0 moved by 800 ppm of 4 GHz over 60 MHz/V
    assert calls[1] == pytest.approx(1.1 + 800e-6 * target / 60e6, rel=1e-9, abs=0)
    assert vt == calls[1] and fb1 == pytest.approx(12.001e-9, rel=1e-9, abs=0)
    assert errs == pytest.approx([-800, 20], rel=1e-9, abs=0) and err == pytest.approx(20, rel=1e-9, abs=0)


def test_lock_voltage_takes_the_least_error_where_none_is_within(monkeypatch):
    target = loop.N * 125e6
    ppm = [-1184, -110, 377, 114, -294, -77]
    calls = _scripted_first_runs(monkeypatch, [target * (1 + x * 1e-6) for x in ppm])
    vt, fb1, fb2, errs, err = loop.lock_voltage(None, loop.check_preset(P), START)
    assert len(errs) == loop.VT_TRIES
    # the sixth run (-77 ppm) is the least; not the last-but-one (+114)
    assert err == pytest.approx(-77, abs=1e-6, rel=0) and vt == calls[5] and fb2 == pytest.approx(20.005e-9, rel=1e-9, abs=0)


def test_lock_voltage_fails_where_every_run_is_far(monkeypatch):
    target = loop.N * 125e6
    ppm = [-1184, 900, -700, 650, -600, 500]
    _scripted_first_runs(monkeypatch, [target * (1 + x * 1e-6) for x in ppm])
    with pytest.raises(loop.LoopError, match="no vtune within"):
        loop.lock_voltage(None, loop.check_preset(P), START)


# ------------------------------------------- the first feedback period's check

def test_first_period_of_n_cycles_passes():
    # 32 cycles at 4.0 GHz: 8 ns; 8.4 ns is 5 % off, inside the 10 %
    assert loop.check_first_period(10e-9, 18e-9, 4.0e9) == pytest.approx(8e-9, rel=1e-12, abs=1e-18)
    assert loop.check_first_period(10e-9, 18.4e-9, 4.0e9) == pytest.approx(8.4e-9, rel=1e-12, abs=1e-18)


@pytest.mark.parametrize("fb2", [10.53e-9, 14e-9, 26e-9, 9e-9])
def test_first_period_runt_half_double_or_reversed_fails(fb2):
    # a runt (0.53 ns), half the division (4 ns), twice it (16 ns), and the
    # edges swapped (a negative period)
    with pytest.raises(loop.LoopError, match="first feedback period"):
        loop.check_first_period(10e-9, fb2, 4.0e9)


def test_first_period_bound_is_relative_both_ways():
    # 10 % of 8 ns: 7.1 and 8.9 ns fail, 7.3 and 8.7 ns pass
    for p, ok in ((7.1e-9, False), (7.3e-9, True), (8.7e-9, True), (8.9e-9, False)):
        if ok:
            loop.check_first_period(0.0, p, 4.0e9)
        else:
            with pytest.raises(loop.LoopError):
                loop.check_first_period(0.0, p, 4.0e9)


@pytest.mark.parametrize("args", [(float("nan"), 8e-9, 4e9), (0.0, 8e-9, 0.0), (0.0, 8e-9, -4e9),
                                  (0.0, None, 4e9), (0.0, "8e-9", 4e9), (0.0, 8e-9, float("inf"))])
def test_first_period_garbled_input_fails(args):
    with pytest.raises(loop.LoopError):
        loop.check_first_period(*args)
