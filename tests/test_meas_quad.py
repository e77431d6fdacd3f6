"""Tests of meas.quad on synthetic quadrature phases with known offsets."""

import os
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas.quad import quad_spacing  # noqa: E402
from meas.wave import MeasureError, write_wrdata  # noqa: E402

from climeas import FIGURE, run_module  # noqa: E402
T = 500e-12          # 2.0 GHz
VDD = 1.8
PS = 1e-12


def cli(*args, env=None):
    return run_module(list(args), env=env)


def phases(offsets=(0, 0, 0, 0), order=(0, 1, 2, 3), periods=12, swing=VDD, seed=1):
    """Four phases; phase j rises at order[j] * T/4 + offsets[j] (plus whole periods).

    Non-uniform time steps of 1 to 3 ps; tanh edges about 40 ps wide.
    """
    rng = np.random.default_rng(seed)
    dt = rng.uniform(1e-12, 3e-12, size=int(periods * T / 1e-12))
    t = np.concatenate(([0.0], np.cumsum(dt)))
    t = t[t <= periods * T + 100e-12]
    v = [swing / 2 * (1 + np.tanh(3 * np.sin(2 * np.pi * (t - order[j] * T / 4 - offsets[j]) / T)))
         for j in range(4)]
    return t, v


def write(tmp_path, t, v, name="quad.txt"):
    p = tmp_path / name
    write_wrdata(p, ["time", "v(ph_i)", "v(ph_q)", "v(ph_ib)", "v(ph_qb)"], [t] + list(v))
    return p


def test_ideal_phases():
    t, v = phases()
    r = quad_spacing(t, *v, vdd=VDD)
    assert r["worst"] < 0.05 * PS
    assert r["period"] == pytest.approx(T, abs=0.01 * PS, rel=0)


def test_q_offset_3ps():
    t, v = phases(offsets=(0, 3 * PS, 0, 0))
    r = quad_spacing(t, *v, vdd=VDD)
    assert r["worst"] == pytest.approx(3 * PS, abs=0.2 * PS, rel=0)
    assert r["errors"][0] == pytest.approx(3 * PS, abs=0.2 * PS, rel=0)
    assert r["errors"][1] == pytest.approx(-3 * PS, abs=0.2 * PS, rel=0)


def test_worst_first_spacing():
    # Q +3 ps, IB +1 ps: errors +3, -2, -1, 0 -> worst 3 at I->Q
    t, v = phases(offsets=(0, 3 * PS, 1 * PS, 0))
    r = quad_spacing(t, *v, vdd=VDD)
    assert r["worst_index"] == 0
    assert r["worst"] == pytest.approx(3 * PS, abs=0.2 * PS, rel=0)
    assert np.allclose(r["errors"], np.array([3, -2, -1, 0]) * PS, atol=0.2 * PS, rtol=0)


def test_worst_last_spacing():
    # IB -1 ps, QB -3 ps: errors 0, -1, -2, +3 -> worst 3 at QB->I
    t, v = phases(offsets=(0, 0, -1 * PS, -3 * PS))
    r = quad_spacing(t, *v, vdd=VDD)
    assert r["worst_index"] == 3
    assert r["worst"] == pytest.approx(3 * PS, abs=0.2 * PS, rel=0)
    assert np.allclose(r["errors"], np.array([0, -1, -2, 3]) * PS, atol=0.2 * PS, rtol=0)


@pytest.mark.parametrize("offsets,errors,index", [
    # Q -3 ps, IB -2 ps, QB -1 ps: errors -3, +1, +1, +1 (the largest signed error is +1)
    ((0, -3 * PS, -2 * PS, -1 * PS), (-3, 1, 1, 1), 0),
    # Q +3 ps, IB +2 ps, QB +1 ps: errors +3, -1, -1, -1 (the smallest signed error is -1)
    ((0, 3 * PS, 2 * PS, 1 * PS), (3, -1, -1, -1), 0),
    # the large error last, either sign: Q +1, IB +2, QB +3 ps: +1, +1, +1, -3;
    # Q -1, IB -2, QB -3 ps: -1, -1, -1, +3
    ((0, 1 * PS, 2 * PS, 3 * PS), (1, 1, 1, -3), 3),
    ((0, -1 * PS, -2 * PS, -3 * PS), (-1, -1, -1, 3), 3),
])
def test_worst_is_the_largest_magnitude_of_either_sign(offsets, errors, index):
    """The worst is max |error|: one large error of one sign against three small
    ones of the other must read 3 ps, whichever sign the large one has."""
    t, v = phases(offsets=offsets)
    r = quad_spacing(t, *v, vdd=VDD)
    assert np.allclose(r["errors"], np.array(errors) * PS, atol=0.1 * PS, rtol=0)
    assert r["worst"] == pytest.approx(3 * PS, abs=0.1 * PS, rel=0)
    assert r["worst"] > 0
    assert r["worst_index"] == index


def test_q_and_qb_swapped_is_large():
    # Q rises at 3T/4 and QB at T/4: every spacing reads 3T/4, so the error is T/2
    t, v = phases(order=(0, 3, 2, 1))
    r = quad_spacing(t, *v, vdd=VDD)
    assert r["worst"] == pytest.approx(T / 2, abs=1 * PS, rel=0)


def test_q_and_ib_swapped_is_large():
    # Q rises at T/2 and IB at T/4: spacings T/2, 3T/4, T/2, T/4, so the worst error is T/2
    t, v = phases(order=(0, 2, 1, 3))
    r = quad_spacing(t, *v, vdd=VDD)
    assert r["worst"] == pytest.approx(T / 2, abs=1 * PS, rel=0)
    assert r["worst_index"] == 1


def test_too_few_periods():
    t, v = phases(periods=7)
    with pytest.raises(MeasureError):
        quad_spacing(t, *v, vdd=VDD, min_periods=8)


def test_cli_known_answer(tmp_path):
    t, v = phases(offsets=(0, 0, -1 * PS, -3 * PS))
    rc, figs, out, err = cli("meas.quad", write(tmp_path, t, v), "--vdd", VDD)
    assert rc == 0, err
    assert set(figs) == {"spacing_err_ps", "quad_period_ps"}
    assert figs["spacing_err_ps"] == pytest.approx(3.0, abs=0.2, rel=0)
    assert figs["quad_period_ps"] == pytest.approx(500.0, abs=0.05, rel=0)


def test_cli_signoff_environment(tmp_path):
    # as a bench post script: the file named relative to $SIGNOFF_DIR, vdd from $SIGNOFF_VDD
    t, v = phases(offsets=(0, 3 * PS, 0, 0))
    write(tmp_path, t, v, "q.txt")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8")
    rc, figs, out, err = cli("meas.quad", "q.txt", env=env)
    assert rc == 0, err
    assert figs["spacing_err_ps"] == pytest.approx(3.0, abs=0.2, rel=0)
    env = {k: x for k, x in os.environ.items() if k not in ("SIGNOFF_VDD", "SIGNOFF_DIR")}
    rc, figs, out, err = cli("meas.quad", tmp_path / "q.txt", env=env)
    assert rc == 2 and figs == {}


def test_cli_swapped(tmp_path):
    t, v = phases(order=(0, 3, 2, 1))
    rc, figs, out, err = cli("meas.quad", write(tmp_path, t, v), "--vdd", VDD)
    assert rc == 0, err
    assert figs["spacing_err_ps"] == pytest.approx(250.0, abs=1.0, rel=0)


def bad_file(tmp_path, case):
    p = tmp_path / "bad.txt"
    if case == "missing":
        return p
    t, v = phases(periods=12)
    if case == "short_record":
        t, v = phases(periods=6)
    if case == "no_swing":
        v[1] = v[1] * 0.3
    if case == "absent_column":
        write_wrdata(p, ["time", "v(ph_i)", "v(ph_q)", "v(ph_ib)"], [t] + v[:3])
        return p
    write(tmp_path, t, v, "bad.txt")
    if case == "garbled":
        lines = p.read_text().splitlines()
        lines[100] = lines[100].replace("e", "#", 1)
        p.write_text("\n".join(lines) + "\n")
    if case == "truncated":
        p.write_text("\n".join(p.read_text().splitlines()[:6]) + "\n")
    return p


@pytest.mark.parametrize("case", ["missing", "short_record", "no_swing", "absent_column",
                                  "garbled", "truncated"])
def test_cli_bad_input(tmp_path, case):
    rc, figs, out, err = cli("meas.quad", bad_file(tmp_path, case), "--vdd", VDD)
    assert rc == 2 and figs == {} and out == "" and "error:" in err
    assert not any(FIGURE.match(ln) for ln in err.splitlines())


def trapezoids(rise=(0, 0, 0, 0), fall=(0, 0, 0, 0), periods=12, edge=40 * PS, seed=5):
    """Four phases of unequal duty: phase j rises (mid-swing) at j T/4 + rise[j] and falls
    at j T/4 + T/2 + fall[j], plus whole periods; linear edges `edge` wide, 0 to VDD,
    non-uniform time steps of 1 to 3 ps. Only the rising edges set the spacing."""
    rng = np.random.default_rng(seed)
    dt = rng.uniform(1e-12, 3e-12, size=int(periods * T / 1e-12))
    t = np.concatenate(([0.0], np.cumsum(dt)))
    t = t[t <= periods * T + 100e-12]
    v = []
    for j in range(4):
        corners, levels = [], []
        for m in range(-1, periods + 2):
            r = m * T + j * T / 4 + rise[j]
            f = m * T + j * T / 4 + T / 2 + fall[j]
            corners += [r - edge / 2, r + edge / 2, f - edge / 2, f + edge / 2]
            levels += [0.0, VDD, VDD, 0.0]
        v.append(np.interp(t, corners, levels))
    return t, v


def test_unequal_duty_falling_edges_do_not_count():
    # every phase's falling edge moved (Q's by 10 ps, I's by -10 ps, IB's by 25 ps):
    # the duty cycles differ, the rising edges do not, and the spacing error stays 0
    t, v = trapezoids()
    assert quad_spacing(t, *v, vdd=VDD)["worst"] < 0.05 * PS
    t, v = trapezoids(fall=(-10 * PS, 10 * PS, 25 * PS, 0))
    r = quad_spacing(t, *v, vdd=VDD)
    assert r["worst"] < 0.05 * PS
    assert r["period"] == pytest.approx(T, abs=0.01 * PS, rel=0)


def test_unequal_duty_rising_edge_counts():
    # Q's rising edge moved by 10 ps, its falling edge not: errors +10, -10, 0, 0
    t, v = trapezoids(rise=(0, 10 * PS, 0, 0))
    r = quad_spacing(t, *v, vdd=VDD)
    assert r["worst"] == pytest.approx(10 * PS, abs=0.1 * PS, rel=0)
    assert np.allclose(r["errors"], np.array([10, -10, 0, 0]) * PS, atol=0.1 * PS, rtol=0)
    # the same with every falling edge moved as well: unchanged
    t, v = trapezoids(rise=(0, 10 * PS, 0, 0), fall=(-10 * PS, 10 * PS, 25 * PS, 0))
    r = quad_spacing(t, *v, vdd=VDD)
    assert np.allclose(r["errors"], np.array([10, -10, 0, 0]) * PS, atol=0.1 * PS, rtol=0)


def test_cli_unequal_duty(tmp_path):
    t, v = trapezoids(rise=(0, 0, 0, -10 * PS), fall=(10 * PS, 0, 0, 10 * PS))
    rc, figs, out, err = cli("meas.quad", write(tmp_path, t, v), "--vdd", VDD)
    assert rc == 0, err
    assert figs["spacing_err_ps"] == pytest.approx(10.0, abs=0.1, rel=0)
