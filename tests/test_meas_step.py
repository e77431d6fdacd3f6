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
    assert r["overshoot"] == pytest.approx(30.0, abs=0.01)
    assert r["settle"] == pytest.approx((2 - 0.02 / 0.3) * US, rel=1e-6)


def test_negative_step_with_offset():
    t, e = pwl_series(step=-S, final=-25e-12)
    r = step_response(t, e, S, T0)
    assert r["initial_sign"] == -1
    assert r["overshoot"] == pytest.approx(30.0, abs=0.01)
    assert r["settle"] == pytest.approx((2 - 0.02 / 0.3) * US, rel=1e-6)
    assert r["final"] == pytest.approx(-25e-12, abs=1e-15)


def test_exponential_no_overshoot():
    tau = 0.5 * US
    t = grid()
    e = np.where(t > T0, S * np.exp(-(t - T0) / tau), 0.0)
    r = step_response(t, e, S, T0)
    assert r["overshoot"] == 0.0
    assert r["settle"] == pytest.approx(tau * math.log(50), rel=2e-3)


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
    assert r["overshoot"] == pytest.approx(100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2)), abs=0.1)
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
    assert err_pct(12.0, 10.0) == pytest.approx(20.0)
    assert err_pct(8.0, 10.0) == pytest.approx(20.0)
    assert err_pct(10.0, 20.0) == pytest.approx(50.0)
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
    assert np.allclose(ts, ts2) and np.allclose(es, es2)
    r = step_response(ts, es, step, t0)
    # per-cycle samples: the first edge after t0 is at 208 ns
    assert r["overshoot"] == 0.0
    assert r["settle"] == pytest.approx(tau * math.log(50), abs=tref)


def write_series(tmp_path, t, e, name):
    p = tmp_path / name
    write_wrdata(p, ["time", "phase_error"], [t, e])
    return p


def test_cli_known_answer(tmp_path):
    f = write_series(tmp_path, *pwl_series(), "tr.txt")
    rc, figs, out, err = cli("meas.step", f, "--step-ps", 800, "--t0-ns", 1000)
    assert rc == 0, err
    assert set(figs) == {"settle_us", "overshoot_pct"}
    assert figs["settle_us"] == pytest.approx(2 - 0.02 / 0.3, abs=1e-5)
    assert figs["overshoot_pct"] == pytest.approx(30.0, abs=0.01)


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
    assert figs["overshoot_err_pct"] == pytest.approx(20.0, abs=0.05)
    settle_tr, settle_mo = 2 - 0.02 / 0.3, 2 - 0.02 / 0.36
    assert figs["settle_err_pct"] == pytest.approx(abs(settle_mo - settle_tr) / settle_tr * 100, abs=1e-3)
    # an exponential model has no overshoot: 100% off the transistors' 30%
    e = np.where(t > T0, S * np.exp(-(t - T0) / tau), 0.0)
    mo2 = write_series(tmp_path, t, e, "mo2.txt")
    rc, figs, out, err = cli("meas.step", tr, "--step-ps", 800, "--t0-ns", 1000, "--model", mo2)
    assert rc == 0, err
    assert figs["overshoot_err_pct"] == pytest.approx(100.0, abs=1e-6)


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
