"""Tests of meas.step on phase-error series with known settling and overshoot."""

import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas.lock import phase_error_series  # noqa: E402
from meas.step import err_pct, read_series, step_response  # noqa: E402
from meas.wave import MeasureError, write_wrdata  # noqa: E402

from climeas import FIGURE, run_module  # noqa: E402
TREF = 8e-9
S = 800e-12          # a tenth of the reference period
T0 = 1e-6
US = 1e-6


def cli(*args):
    return run_module(list(args))


def grid(t_end=T0 + 5 * US):
    return np.arange(0, t_end + TREF / 2, TREF)


def pwl_series(step=S, final=0.0):
    """From `step` at T0 down to -0.3 step at T0 + 1 us, back to 0 at T0 + 2 us, then 0.

    Overshoot 30%; |e| last equals 2% of the step at T0 + 2 us - (0.02 / 0.3) us.
    """
    t = grid()
    x = (t - T0) / US
    d = np.interp(x, [0, 1, 2, 10], [1, -0.3, 0, 0]) * step
    d[t <= T0] = 0
    return t, d + final


def test_pwl_known_answer():
    r = step_response(*pwl_series(), S, T0)
    assert r["overshoot"] == pytest.approx(30.0, abs=0.01, rel=0)
    assert r["settle"] == pytest.approx((2 - 0.02 / 0.3) * US, rel=1e-6, abs=0)


def test_negative_step_with_offset():
    t, e = pwl_series(step=-S, final=-25e-12)
    r = step_response(t, e, S, T0)
    assert r["initial_sign"] == -1
    assert r["overshoot"] == pytest.approx(30.0, abs=0.01, rel=0)
    assert r["settle"] == pytest.approx((2 - 0.02 / 0.3) * US, rel=1e-6, abs=0)
    assert r["final"] == pytest.approx(-25e-12, abs=1e-15, rel=0)


@pytest.mark.parametrize("over", [0.7, 1.2])
@pytest.mark.parametrize("sign", [+1, -1])
def test_initial_sign_when_the_overshoot_exceeds_half_the_step(over, sign):
    """From sign S at T0 to -sign over S at T0 + 1 us, back to 0 at T0 + 2 us.

    The initial error is the first sample at least |S| / 2 from the final (the
    step itself, sign), not a later one (the overshoot, -sign, is also beyond
    |S| / 2 here) and not the largest (at 1.2 the overshoot is larger than the
    step). Overshoot = over x 100 %; |e| last equals 2 % of S at
    T0 + (2 - 0.02 / over) us.
    """
    t = grid()
    x = (t - T0) / US
    e = sign * np.interp(x, [0, 1, 2, 10], [1, -over, 0, 0]) * S
    e[t <= T0] = 0
    r = step_response(t, e, S, T0)
    assert r["initial_sign"] == sign
    assert r["overshoot"] == pytest.approx(100 * over, abs=0.01, rel=0)
    assert r["settle"] == pytest.approx((2 - 0.02 / over) * US, rel=1e-6, abs=0)


def test_exponential_no_overshoot():
    tau = 0.5 * US
    t = grid()
    e = np.where(t > T0, S * np.exp(-(t - T0) / tau), 0.0)
    r = step_response(t, e, S, T0)
    assert r["overshoot"] == 0.0
    assert r["settle"] == pytest.approx(tau * math.log(50), rel=2e-3, abs=0)


def test_second_order_overshoot():
    # error of a second-order loop: e = S (1 - y), y the unit step response;
    # overshoot of y = exp(-pi zeta / sqrt(1 - zeta^2)) = 16.30% at zeta = 0.5
    zeta, wn = 0.5, 2 * np.pi * 1e6
    wd = wn * math.sqrt(1 - zeta ** 2)
    t = grid(T0 + 8 * US)
    x = np.clip(t - T0, 0, None)
    y = 1 - np.exp(-zeta * wn * x) * (np.cos(wd * x) + zeta / math.sqrt(1 - zeta ** 2) * np.sin(wd * x))
    e = np.where(t > T0, S * (1 - y), 0.0)
    r = step_response(t, e, S, T0)
    assert r["overshoot"] == pytest.approx(100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2)), abs=0.1, rel=0)
    # the 2% settling of this response lies between 4/(zeta wn) less one period and 4/(zeta wn) plus one
    assert abs(r["settle"] - 4 / (zeta * wn)) < 2 * np.pi / wd


def test_never_settles():
    t = grid()
    e = np.where(t > T0, S * np.cos(2 * np.pi * (t - T0) / US), 0.0)
    with pytest.raises(MeasureError):
        step_response(t, e, S, T0)


def test_no_step_in_series():
    t = grid()
    with pytest.raises(MeasureError):
        step_response(t, 0.1 * S * np.exp(-t / US), S, T0)


def test_err_pct():
    assert err_pct(12.0, 10.0) == pytest.approx(20.0, rel=1e-9, abs=0)
    assert err_pct(8.0, 10.0) == pytest.approx(20.0, rel=1e-9, abs=0)
    assert err_pct(10.0, 20.0) == pytest.approx(50.0, rel=1e-9, abs=0)
    with pytest.raises(ValueError):
        err_pct(1.0, 0.0)


def test_series_from_ref_fb(tmp_path):
    # fb delay jumps by 80 ps at 200 ns and decays with tau = 30 ns
    tref, step, t0, tau = TREF, 80e-12, 200e-9, 30e-9
    t = np.arange(0, 100 * tref, 20e-12)
    d = np.where(t > t0, step * np.exp(-(t - t0) / tau), 0.0)
    ref = 0.9 * (1 + np.tanh(8 * np.sin(2 * np.pi * t / tref)))
    fb = 0.9 * (1 + np.tanh(8 * np.sin(2 * np.pi * (t - d) / tref)))
    p = tmp_path / "wave.txt"
    write_wrdata(p, ["time", "v(ref)", "v(fb)"], [t, ref, fb])
    ts, es = read_series(p)
    ts2, es2 = phase_error_series(t, ref, fb)
    assert np.allclose(ts, ts2, rtol=1e-9, atol=0) and np.allclose(es, es2, rtol=1e-9, atol=0)
    r = step_response(ts, es, step, t0)
    # per-cycle samples: the first edge after t0 is at 208 ns
    assert r["overshoot"] == 0.0
    assert r["settle"] == pytest.approx(tau * math.log(50), abs=tref, rel=0)


def write_series(tmp_path, t, e, name):
    p = tmp_path / name
    write_wrdata(p, ["time", "phase_error"], [t, e])
    return p


def test_cli_known_answer(tmp_path):
    f = write_series(tmp_path, *pwl_series(), "tr.txt")
    rc, figs, out, err = cli("meas.step", f, "--step-ps", 800, "--t0-ns", 1000)
    assert rc == 0, err
    assert set(figs) == {"settle_us", "overshoot_pct"}
    assert figs["settle_us"] == pytest.approx(2 - 0.02 / 0.3, abs=1e-5, rel=0)
    assert figs["overshoot_pct"] == pytest.approx(30.0, abs=0.01, rel=0)


def test_cli_model_against_transistors(tmp_path):
    tr = write_series(tmp_path, *pwl_series(), "tr.txt")
    tau = 0.5 * US
    t = grid()
    # model: overshoot 36% (the transistors' 30% times 1.2), exponential settling otherwise
    x = (t - T0) / US
    d = np.interp(x, [0, 1, 2, 10], [1, -0.36, 0, 0]) * S
    d[t <= T0] = 0
    mo = write_series(tmp_path, t, d, "mo.txt")
    rc, figs, out, err = cli("meas.step", tr, "--step-ps", 800, "--t0-ns", 1000, "--model", mo)
    assert rc == 0, err
    assert figs["overshoot_err_pct"] == pytest.approx(20.0, abs=0.05, rel=0)
    settle_tr, settle_mo = 2 - 0.02 / 0.3, 2 - 0.02 / 0.36
    assert figs["settle_err_pct"] == pytest.approx(abs(settle_mo - settle_tr) / settle_tr * 100, abs=1e-3, rel=0)
    # an exponential model has no overshoot: 100% off the transistors' 30%
    e = np.where(t > T0, S * np.exp(-(t - T0) / tau), 0.0)
    mo2 = write_series(tmp_path, t, e, "mo2.txt")
    rc, figs, out, err = cli("meas.step", tr, "--step-ps", 800, "--t0-ns", 1000, "--model", mo2)
    assert rc == 0, err
    assert figs["overshoot_err_pct"] == pytest.approx(100.0, abs=1e-6, rel=0)


def bad_file(tmp_path, case):
    p = tmp_path / "bad.txt"
    if case == "missing":
        return p
    t, e = pwl_series()
    if case == "unsettled":
        e = np.where(t > T0, S * np.cos(2 * np.pi * (t - T0) / US), 0.0)
    if case == "three_columns":
        write_wrdata(p, ["time", "a", "b"], [t, e, e])
        return p
    write_series(tmp_path, t, e, "bad.txt")
    lines = p.read_text().splitlines()
    if case == "short":
        lines = lines[:5]
    if case == "decreasing_time":
        lines[300], lines[301] = lines[301], lines[300]
    if case == "non_numeric":
        lines[42] = lines[42] + "x"
    p.write_text("\n".join(lines) + "\n")
    return p


@pytest.mark.parametrize("case", ["missing", "unsettled", "three_columns", "short",
                                  "decreasing_time", "non_numeric"])
def test_cli_bad_input(tmp_path, case):
    rc, figs, out, err = cli("meas.step", bad_file(tmp_path, case), "--step-ps", 800, "--t0-ns", 1000)
    assert rc == 2 and figs == {} and out == "" and "error:" in err


def test_cli_zero_transistor_overshoot_fails(tmp_path):
    tau = 0.5 * US
    t = grid()
    e = np.where(t > T0, S * np.exp(-(t - T0) / tau), 0.0)
    tr = write_series(tmp_path, t, e, "tr.txt")
    mo = write_series(tmp_path, *pwl_series(), "mo.txt")
    rc, figs, out, err = cli("meas.step", tr, "--step-ps", 800, "--t0-ns", 1000, "--model", mo)
    assert rc == 2 and figs == {} and out == ""


# ------------------------------------------- the model read on the record's samples

from meas.step import agree, fit_gain, model_series  # noqa: E402


def second_order(g, tau, zeta0=0.5, f0=1.0e6):
    """The error of a second-order loop whose gain is g times a nominal one
    (wn = sqrt(g) wn0, zeta = sqrt(g) zeta0: a type-II loop with a zero),
    as a share of the step, at the times tau >= 0."""
    wn = math.sqrt(g) * 2 * math.pi * f0
    zeta = math.sqrt(g) * zeta0
    tau = np.asarray(tau, dtype=float)
    if zeta < 1:
        wd = wn * math.sqrt(1 - zeta ** 2)
        return np.exp(-zeta * wn * tau) * (np.cos(wd * tau) - zeta / math.sqrt(1 - zeta ** 2) * np.sin(wd * tau))
    a = zeta * wn
    b = wn * math.sqrt(zeta ** 2 - 1)
    return np.exp(-a * tau) * (np.cosh(b * tau) - a / b * np.sinh(b * tau))


def test_model_series_known_answer():
    t = T0 - 3 * TREF + np.arange(40) * TREF
    tau0 = 50e-9
    em = model_series(t, T0, -S, lambda tau: np.exp(-tau / tau0))
    assert np.all(em[:3] == 0.0)
    assert em[3] == pytest.approx(-S, rel=1e-12, abs=0)
    assert em[10] == pytest.approx(-S * math.exp(-7 * TREF / tau0), rel=1e-12, abs=0)
    # the sign is the record's: a positive step gives the mirror image
    assert model_series(t, T0, S, lambda tau: np.exp(-tau / tau0))[10] == pytest.approx(-em[10], rel=1e-12, abs=0)


def test_model_series_garbled_fails():
    t = T0 + np.arange(40) * TREF
    with pytest.raises(MeasureError):
        model_series(t, T0, S, lambda tau: np.ones(3))               # wrong length
    with pytest.raises(MeasureError):
        model_series(t, T0, S, lambda tau: np.full(len(tau), np.nan))
    with pytest.raises(MeasureError):
        model_series(t[::-1], T0, S, lambda tau: np.ones(len(tau)))   # time falls
    with pytest.raises(MeasureError):
        model_series(t, t[-3], S, lambda tau: np.ones(len(tau)))       # too few after the step


def _record(g, t, offset=0.0, first=None):
    """A record made by the second-order family at gain g: the step of -S at
    the first sample, a standing offset (the static phase error), on the
    record's reference edges t."""
    first = t[0] if first is None else first
    return model_series(t, first, -S, lambda tau: second_order(g, tau)) + offset


def _undershoot_pct(e, final=0.0):
    """-min(e - final) over all but the last 10 % of the samples, as a share
    of S in percent (the step is -S: the overshoot lies above the final)."""
    n = len(e) - max(1, int(round(0.1 * len(e))))
    return max(0.0, float(np.max(e[:n] - final))) / S * 100


def test_agree_reads_model_and_record_alike():
    # the same loop in the model and the record, with the record's standing
    # offset: read alike they agree exactly, and the overshoot is the
    # series' own (its peak above the final value, the step being -S)
    t = T0 + np.arange(0, 400) * TREF
    rec = _record(1.0, t, offset=-20e-12)
    em = _record(1.0, t)
    a = agree(t, rec, em, S, T0 - 1e-12)
    assert a["settle_err_pct"] == pytest.approx(0.0, abs=1e-9, rel=0)
    assert a["overshoot_err_pct"] == pytest.approx(0.0, abs=1e-9, rel=0)
    assert a["rec"]["overshoot"] == pytest.approx(a["model"]["overshoot"], rel=1e-9, abs=0)
    fin = float(np.mean(em[-40:]))
    assert a["model"]["overshoot"] == pytest.approx(_undershoot_pct(em, fin), rel=1e-9, abs=0)
    assert 15 < a["model"]["overshoot"] < 40


def test_agree_sees_a_gain_error_in_both_orders():
    # the record's loop has 1.5 times (or 1 / 1.5 times) the model's gain:
    # its overshoot and settling move, and the agreement gives |m - r| / r
    t = T0 + np.arange(0, 400) * TREF
    em = _record(1.0, t)
    m_over = _undershoot_pct(em, float(np.mean(em[-40:])))
    seen = []
    for g in (1.5, 1 / 1.5):
        rec = _record(g, t)
        a = agree(t, rec, em, S, T0 - 1e-12)
        r_over = _undershoot_pct(rec, float(np.mean(rec[-40:])))
        assert a["rec"]["overshoot"] == pytest.approx(r_over, rel=1e-9, abs=0)
        assert a["overshoot_err_pct"] == pytest.approx(abs(m_over - r_over) / r_over * 100, rel=1e-9, abs=0)
        seen.append(a["rec"]["overshoot"])
    # more gain, more damping here (zeta goes with sqrt(g)): less overshoot
    assert seen[0] < m_over < seen[1]


def test_agree_zero_overshoot_leaves_it_undefined():
    t = T0 + np.arange(0, 400) * TREF
    rec = model_series(t, t[0], -S, lambda tau: np.exp(-tau / 0.2e-6))
    a = agree(t, rec, _record(1.0, t), S, T0 - 1e-12)
    assert a["overshoot_err_pct"] is None and a["settle_err_pct"] is not None
    with pytest.raises(MeasureError):
        agree(t, rec, _record(1.0, t)[:-1], S, T0 - 1e-12)


def test_fit_gain_known_answer_both_directions():
    # a record at 1.5 and at 1 / 1.5 times the model's gain, with a static
    # offset and a deterministic ripple of 2 ps: the fit gives the gain
    t = T0 + np.arange(0, 300) * TREF
    ripple = 2e-12 * np.sin(np.arange(len(t)) * 2.1)
    for g in (1.5, 1 / 1.5, 1.0):
        rec = _record(g, t, offset=35e-12) + ripple
        f = fit_gain(t, rec, T0 - 1e-12, t[0], second_order)
        assert f["gain_ratio"] == pytest.approx(g, rel=0.01, abs=0)
        assert f["offset"] == pytest.approx(35e-12, abs=2e-12, rel=0)
        assert f["amp"] == pytest.approx(-S, rel=0.01, abs=0)
        assert f["rms_share"] < 0.01
    # a factor of 2 is not a factor of 1.5
    f = fit_gain(t, _record(2.0, t), T0 - 1e-12, t[0], second_order)
    assert f["gain_ratio"] == pytest.approx(2.0, rel=0.01, abs=0)


def test_fit_gain_fails_out_of_range_or_without_a_step():
    t = T0 + np.arange(0, 300) * TREF
    with pytest.raises(MeasureError, match="outside"):
        fit_gain(t, _record(12.0, t), T0 - 1e-12, t[0], second_order)
    with pytest.raises(MeasureError):
        fit_gain(t[:8], _record(1.0, t)[:8], T0 - 1e-12, t[0], second_order)
    with pytest.raises(MeasureError):
        fit_gain(t, np.full(len(t), 5e-12) + 1e-13 * np.sin(np.arange(len(t))), T0 - 1e-12, t[0],
                 second_order)
