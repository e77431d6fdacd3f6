"""Tests of meas.lock on synthetic reference, feedback and oscillator waveforms."""

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas.lock import lock_figures, phase_error_series  # noqa: E402
from meas.wave import MeasureError, write_wrdata  # noqa: E402

from climeas import FIGURE, run_module  # noqa: E402
FREF = 125e6
TREF = 1 / FREF
N = 32
PS = 1e-12


def cli(*args):
    return run_module(list(args))


def clock(t, delay):
    """CMOS clock at FREF, 0 to 1.8 V, rising mid-swing at m TREF + delay(t)."""
    return 0.9 * (1 + np.tanh(20 * np.sin(2 * np.pi * (t - delay) / TREF)))


def loop(periods=36, pe=37 * PS, wander_pp=0.0, ppm=0.0, seed=2):
    """ref, fb = ref delayed by pe plus a sine wander (8-cycle period), osc at N FREF (1 + ppm)."""
    rng = np.random.default_rng(seed)
    dt = rng.uniform(6e-12, 10e-12, size=int(periods * TREF / 6e-12))
    t = np.concatenate(([0.0], np.cumsum(dt)))
    t = t[t <= periods * TREF + 1e-9]
    d = pe + wander_pp / 2 * np.sin(2 * np.pi * t / (8 * TREF))
    ref = clock(t, 0.0)
    fb = clock(t, d)
    osc = 0.6 * np.sin(2 * np.pi * N * FREF * (1 + ppm * 1e-6) * t + 0.3)
    return t, ref, fb, osc


def write(tmp_path, t, ref, fb, osc, split=False, name="lock.txt"):
    p = tmp_path / name
    if split:
        write_wrdata(p, ["time", "v(ref)", "v(fb)", "v(tp)", "v(tn)"], [t, ref, fb, 0.9 + osc / 2, 0.9 - osc / 2])
    else:
        write_wrdata(p, ["time", "v(ref)", "v(fb)", "osc"], [t, ref, fb, osc])
    return p


def test_phase_error_positive():
    r = lock_figures(*loop(pe=37 * PS), n=N, cycles=32)
    assert r["locked"] == 1
    assert r["phase_error"] == pytest.approx(37 * PS, abs=0.3 * PS, rel=0)
    assert r["pe_mean"] == pytest.approx(37 * PS, abs=0.3 * PS, rel=0)
    assert r["fref"] == pytest.approx(FREF, rel=1e-6, abs=0)
    assert r["fosc_err_ppm"] < 5


def test_phase_error_negative_keeps_sign():
    r = lock_figures(*loop(pe=-37 * PS), n=N, cycles=32)
    assert r["phase_error"] == pytest.approx(37 * PS, abs=0.3 * PS, rel=0)
    assert r["pe_mean"] == pytest.approx(-37 * PS, abs=0.3 * PS, rel=0)
    assert r["locked"] == 1


@pytest.mark.parametrize("ppm,locked", [(200, 0), (-200, 0), (50, 1), (-50, 1)])
def test_frequency_offset(ppm, locked):
    r = lock_figures(*loop(ppm=ppm), n=N, cycles=32)
    assert r["fosc_err_ppm"] == pytest.approx(abs(ppm), abs=5, rel=0)
    assert r["locked"] == locked


@pytest.mark.parametrize("pp,locked", [(30 * PS, 0), (14 * PS, 1)])
def test_phase_wander(pp, locked):
    r = lock_figures(*loop(wander_pp=pp), n=N, cycles=32)
    assert r["pe_pp"] == pytest.approx(pp, abs=0.5 * PS, rel=0)
    assert r["locked"] == locked
    assert r["phase_error"] == pytest.approx(37 * PS, abs=1 * PS, rel=0)


def test_wrong_division_ratio_unlocked():
    t, ref, fb, osc = loop()
    assert lock_figures(t, ref, fb, osc, n=16, cycles=32)["locked"] == 0


def test_dead_oscillator_unlocked():
    t, ref, fb, osc = loop()
    r = lock_figures(t, ref, fb, 0 * osc, n=N, cycles=32)
    assert r["locked"] == 0 and r["fosc"] == 0


def test_series():
    t, ref, fb, osc = loop(pe=-20 * PS, periods=12)
    ts, es = phase_error_series(t, ref, fb)
    assert len(ts) == 12
    assert np.allclose(ts, np.arange(1, 13) * TREF, atol=0.3 * PS, rtol=0)
    assert np.allclose(es, -20 * PS, atol=0.3 * PS, rtol=0)


def test_too_few_cycles():
    with pytest.raises(MeasureError):
        lock_figures(*loop(periods=20), n=N, cycles=32)


def test_cli_known_answer(tmp_path):
    rc, figs, out, err = cli("meas.lock", write(tmp_path, *loop(pe=-37 * PS)), "--n", 32, "--cycles", 32,
                             "--series", tmp_path / "pe.txt")
    assert rc == 0, err
    assert figs["locked"] == 1
    assert figs["phase_error_ps"] == pytest.approx(37, abs=0.3, rel=0)
    assert figs["pe_pp_ps"] < 1
    assert figs["fosc_ghz"] == pytest.approx(4.0, abs=1e-5, rel=0)
    assert figs["fref_mhz"] == pytest.approx(125, abs=1e-4, rel=0)
    assert (tmp_path / "pe.txt").exists()


def test_cli_tp_tn_unlocked(tmp_path):
    rc, figs, out, err = cli("meas.lock", write(tmp_path, *loop(ppm=200), split=True), "--n", 32)
    assert rc == 0, err
    assert figs["locked"] == 0
    assert figs["fosc_err_ppm"] == pytest.approx(200, abs=5, rel=0)


def bad_file(tmp_path, case):
    p = tmp_path / "bad.txt"
    if case == "missing":
        return p
    if case == "empty":
        p.write_text("")
        return p
    t, ref, fb, osc = loop(periods=20 if case == "few_cycles" else 36)
    if case == "no_osc":
        write_wrdata(p, ["time", "v(ref)", "v(fb)"], [t, ref, fb])
        return p
    write(tmp_path, t, ref, fb, osc, name="bad.txt")
    lines = p.read_text().splitlines()
    if case == "ragged":
        lines[500] = lines[500].rsplit(" ", 1)[0]
    if case == "header_only":
        lines = lines[:1]
    p.write_text("\n".join(lines) + "\n")
    return p


@pytest.mark.parametrize("case", ["missing", "few_cycles", "no_osc", "ragged", "empty", "header_only"])
def test_cli_bad_input(tmp_path, case):
    rc, figs, out, err = cli("meas.lock", bad_file(tmp_path, case), "--n", 32, "--cycles", 32)
    assert rc == 2 and figs == {} and out == "" and "error:" in err
    assert not any(FIGURE.match(ln) for ln in err.splitlines())


# --------------------------------------------------------------------------
# the final 32 cycles, not the first ones nor half of them
# --------------------------------------------------------------------------

def drift_record(periods=48, pe0=10 * PS, pe_slope=0.0, ppm0=0.0, ppm_slope=0.0, seed=4):
    """ref; fb delayed by pe0 + pe_slope * (t / TREF); osc at N FREF (1 + ppm(t) 1e-6),
    ppm(t) = ppm0 + ppm_slope * (t / TREF) (the phase is the integral of that).

    The ref edges lie at 1 .. periods TREF; the final 32 cycles start at the
    edges periods-32 .. periods-1, so that their mean phase error is the
    delay at (periods - 16.5) TREF and their oscillator frequency the one at
    (periods - 16) TREF, the span's centre.
    """
    rng = np.random.default_rng(seed)
    dt = rng.uniform(6e-12, 10e-12, size=int(periods * TREF / 6e-12))
    t = np.concatenate(([0.0], np.cumsum(dt)))
    t = t[t <= periods * TREF + 1e-9]
    x = t / TREF
    ref = clock(t, 0.0)
    fb = clock(t, pe0 + pe_slope * x)
    ph = 2 * np.pi * N * FREF * (t + 1e-6 * TREF * (ppm0 * x + ppm_slope * x * x / 2))
    return t, ref, fb, 0.6 * np.sin(ph + 0.3)


def test_phase_error_over_the_final_cycles():
    # the error grows by 0.5 ps a cycle: the final 32 (starting at edges 16 to 47)
    # read a mean of 10 + 0.5 * 31.5 ps and a peak-to-peak of 0.5 * 31 ps; the first
    # 32 would read 18.25 ps, the final 16 29.75 ps and 7.5 ps
    r = lock_figures(*drift_record(pe_slope=0.5 * PS), n=N, cycles=32)
    assert r["pe_mean"] == pytest.approx(25.75 * PS, abs=0.3 * PS, rel=0)
    assert r["pe_pp"] == pytest.approx(15.5 * PS, abs=0.3 * PS, rel=0)
    assert r["locked"] == 1


def test_phase_error_falling_over_the_final_cycles():
    # the same with the error falling: a mean of -25.75 ps, pp 15.5 ps
    r = lock_figures(*drift_record(pe0=-10 * PS, pe_slope=-0.5 * PS), n=N, cycles=32)
    assert r["pe_mean"] == pytest.approx(-25.75 * PS, abs=0.3 * PS, rel=0)
    assert r["phase_error"] == pytest.approx(25.75 * PS, abs=0.3 * PS, rel=0)
    assert r["pe_pp"] == pytest.approx(15.5 * PS, abs=0.3 * PS, rel=0)


def test_frequency_over_the_final_cycles():
    # ppm rises by 12 a cycle from -334: at the final span's centre (32 TREF) 50 ppm,
    # locked; the first 32 cycles' centre (17 TREF) reads -130 ppm, the final 16's
    # (40 TREF) 146 ppm, both out of lock
    r = lock_figures(*drift_record(ppm0=-334.0, ppm_slope=12.0), n=N, cycles=32)
    assert r["fosc_err_ppm"] == pytest.approx(50, abs=3, rel=0)
    assert r["locked"] == 1


def test_frequency_settled_before_the_span():
    # 500 ppm off at the start, falling to 0 by edge 12, before the span (edges 16
    # to 48) starts: it does not count. The first 32 cycles would read about 45 ppm.
    t, ref, fb, _ = drift_record()
    x = t / TREF
    ppm = np.where(x < 12, 500.0 * (1 - x / 12), 0.0)
    ph = 2 * np.pi * N * FREF * np.concatenate(([0.0], np.cumsum(np.diff(t) * (1 + 1e-6 * ppm[1:]))))
    r = lock_figures(t, ref, fb, 0.6 * np.sin(ph), n=N, cycles=32)
    assert r["fosc_err_ppm"] < 3
    assert r["locked"] == 1


def test_frequency_off_in_the_final_cycles_only():
    # locked frequency for 16 cycles, then 500 ppm off from edge 14 on: the span
    # (edges 16 to 48) reads 500 ppm, out of lock
    t, ref, fb, _ = drift_record()
    x = t / TREF
    ppm = np.where(x < 14, 0.0, 500.0)
    ph = 2 * np.pi * N * FREF * np.concatenate(([0.0], np.cumsum(np.diff(t) * (1 + 1e-6 * ppm[1:]))))
    r = lock_figures(t, ref, fb, 0.6 * np.sin(ph), n=N, cycles=32)
    assert r["fosc_err_ppm"] == pytest.approx(500, abs=5, rel=0)
    assert r["locked"] == 0


# --------------------------------------------------------------------------
# a feedback edge missing in the final cycles
# --------------------------------------------------------------------------

def drop_fb_edge(t, fb, k):
    """fb held low over the pulse that starts at edge k (k TREF + delay)."""
    out = fb.copy()
    out[(t > (k - 0.2) * TREF) & (t < (k + 0.55) * TREF)] = 0.0
    return out


@pytest.mark.parametrize("k,locked,unpaired", [
    (16, 0, 1),       # the first cycle of the final 32
    (47, 0, 1),       # the last cycle of the final 32
    (30, 0, 1),
    (15, 1, 0)])      # the cycle before them: not judged
def test_missing_feedback_edge(k, locked, unpaired):
    t, ref, fb, osc = drift_record()
    r = lock_figures(t, ref, drop_fb_edge(t, fb, k), osc, n=N, cycles=32)
    assert r["unpaired"] == unpaired
    assert r["locked"] == locked
    assert r["phase_error"] == pytest.approx(10 * PS, abs=0.3 * PS, rel=0)


def test_cli_missing_feedback_edge(tmp_path):
    t, ref, fb, osc = drift_record()
    p = write(tmp_path, t, ref, drop_fb_edge(t, fb, 40), osc)
    rc, figs, out, err = cli("meas.lock", p, "--n", 32, "--cycles", 32)
    assert rc == 0, err
    assert figs["locked"] == 0
