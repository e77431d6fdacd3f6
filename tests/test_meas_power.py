"""Tests of meas.power on synthetic supply currents with known means."""

import pathlib
import re
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas.power import mean_power  # noqa: E402
from meas.wave import MeasureError, write_wrdata  # noqa: E402

FIGURE = re.compile(r"^\s*[A-Za-z_][\w.]*\s*=\s*[-+0-9.]")
FREF = 125e6
TREF = 1 / FREF


def ref_clock(t):
    return 0.9 * (1 + np.tanh(20 * np.sin(2 * np.pi * t / TREF)))


def record(periods=40, i_of_t=None, step=10e-12):
    t = np.arange(0, periods * TREF, step)
    return t, ref_clock(t), i_of_t(t)


def cli(*args):
    p = subprocess.run([sys.executable, "-m", "meas.power"] + [str(a) for a in args], cwd=ROOT,
                       capture_output=True, text=True, timeout=60)
    figs = {ln.split("=")[0].strip(): float(ln.split("=")[1]) for ln in p.stdout.splitlines()
            if FIGURE.match(ln)}
    return p.returncode, figs


def test_constant_current_known_power():
    # 10 mA drawn from 1.8 V is 18 mW; a factor of 2 in vdd or current would show
    t, ref, i = record(i_of_t=lambda t: -10e-3 + 0 * t)
    assert mean_power(t, ref, i, 1.8, 32) == pytest.approx(18e-3, rel=1e-6, abs=0)


def test_pulsed_current_mean_over_whole_periods():
    # 5 mA steady plus 20 mA for a tenth of each period: 7 mA mean, 12.6 mW
    def i(t):
        ph = (t % TREF) / TREF
        return -(5e-3 + np.where(ph < 0.1, 20e-3, 0.0))
    t, ref, cur = record(i_of_t=i, step=5e-12)
    assert mean_power(t, ref, cur, 1.8, 32) == pytest.approx(12.6e-3, rel=2e-3, abs=0)


def test_only_the_final_periods_count():
    # the current halves after 6.5 periods; the last 32 whole periods (edges 7 to 39) see only the lower value
    t, ref, cur = record(i_of_t=lambda t: np.where(t < 6.5 * TREF, -20e-3, -10e-3))
    assert mean_power(t, ref, cur, 1.8, 32) == pytest.approx(18e-3, rel=1e-3, abs=0)


def test_swapped_sign_fails():
    t, ref, cur = record(i_of_t=lambda t: +10e-3 + 0 * t)
    with pytest.raises(MeasureError):
        mean_power(t, ref, cur, 1.8, 32)


def test_too_few_periods_fails():
    t, ref, cur = record(periods=10, i_of_t=lambda t: -10e-3 + 0 * t)
    with pytest.raises(MeasureError):
        mean_power(t, ref, cur, 1.8, 32)


def test_cli_known_answer_and_bad_input(tmp_path):
    t, ref, cur = record(i_of_t=lambda t: -10e-3 + 0 * t)
    good = tmp_path / "p.txt"
    write_wrdata(good, ["time", "v(ref)", "isup"], [t, ref, cur])
    rc, figs = cli(good, "--vdd", 1.8, "--periods", 32)
    assert rc == 0 and figs["power_mw"] == pytest.approx(18.0, rel=1e-4, abs=0)
    rc, figs = cli(tmp_path / "missing.txt", "--vdd", 1.8, "--periods", 32)
    assert rc != 0 and not figs
    bad = tmp_path / "bad.txt"
    bad.write_text(good.read_text().replace("-1.0", "x1.0", 3))
    rc, figs = cli(bad, "--vdd", 1.8, "--periods", 32)
    assert rc != 0 and not figs
    nocol = tmp_path / "nocol.txt"
    write_wrdata(nocol, ["time", "v(ref)"], [t, ref])
    rc, figs = cli(nocol, "--vdd", 1.8, "--periods", 32)
    assert rc != 0 and not figs


def test_ramp_reads_the_final_periods():
    # the current grows linearly, -(5 mA + 10 mA t / (40 TREF)): the mean over the
    # last 32 whole periods (edges 7 to 39, centre 23 TREF) is 10.75 mA, 19.35 mW;
    # the first 32 (centre 17) would read 16.65 mW, the last 16 (centre 31) 22.95 mW
    t, ref, cur = record(i_of_t=lambda t: -(5e-3 + 10e-3 * t / (40 * TREF)))
    assert mean_power(t, ref, cur, 1.8, 32) == pytest.approx(19.35e-3, rel=1e-3, abs=0)
    assert mean_power(t, ref, cur, 1.8, 16) == pytest.approx(22.95e-3, rel=1e-3, abs=0)


def test_cli_ramp(tmp_path):
    t, ref, cur = record(i_of_t=lambda t: -(5e-3 + 10e-3 * t / (40 * TREF)))
    p = tmp_path / "ramp.txt"
    write_wrdata(p, ["time", "v(ref)", "isup"], [t, ref, cur])
    rc, figs = cli(p, "--vdd", 1.8, "--periods", 32)
    assert rc == 0 and figs["power_mw"] == pytest.approx(19.35, rel=1e-3, abs=0)
