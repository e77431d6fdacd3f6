"""Tests of model/loop.py: known answers, sensitivity and bad inputs.

The known answers are the second-order charge-pump loop (R1 in series with
C1 alone, C2 = C3 = 0), whose open loop is G = K (1 + s tau) / s^2 with
K = Icp KVCO / (N C1), tau = R1 C1; wn = sqrt(K), zeta = tau wn / 2:
  crossover   wc^2 = (K^2 tau^2 + sqrt(K^4 tau^4 + 4 K^2)) / 2
  margin      pm = atan(wc tau)
  bandwidth   w3 = wn sqrt(1 + 2 zeta^2 + sqrt((1 + 2 zeta^2)^2 + 1))
  step        e(t) = exp(-zeta wn t) (cos wd t - zeta/sqrt(1-zeta^2) sin wd t)
"""

import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from model import loop  # noqa: E402

ICP, KVCO, N = 200e-6, 120e6, 32
R1, C1 = 10e3, 30e-12


def second_order_answers(icp=ICP, kvco=KVCO, n=N, r1=R1, c1=C1):
    k = icp * kvco / (n * c1)
    tau = r1 * c1
    wn = math.sqrt(k)
    zeta = tau * wn / 2
    wc = math.sqrt((k * k * tau * tau + math.sqrt(k ** 4 * tau ** 4 + 4 * k * k)) / 2)
    pm = math.degrees(math.atan(wc * tau))
    a = 1 + 2 * zeta ** 2
    w3 = wn * math.sqrt(a + math.sqrt(a * a + 1))
    return wn, zeta, wc / (2 * math.pi), pm, w3 / (2 * math.pi)


def test_second_order_crossover_margin_bandwidth():
    wn, zeta, fc, pm, f3 = second_order_answers()
    assert loop.crossover(ICP, KVCO, N, R1, C1, 0.0) == pytest.approx(fc, rel=0.02, abs=0)
    assert loop.phase_margin(ICP, KVCO, N, R1, C1, 0.0) == pytest.approx(pm, rel=0.02, abs=0)
    assert loop.bandwidth_3db(ICP, KVCO, N, R1, C1, 0.0) == pytest.approx(f3, rel=0.02, abs=0)


def test_second_order_underdamped_known_answers():
    # a small R1 gives zeta well below 1 and a margin far from 90 degrees
    r1 = 2e3
    wn, zeta, fc, pm, f3 = second_order_answers(r1=r1)
    assert zeta < 0.5
    assert loop.crossover(ICP, KVCO, N, r1, C1, 0.0) == pytest.approx(fc, rel=0.02, abs=0)
    assert loop.phase_margin(ICP, KVCO, N, r1, C1, 0.0) == pytest.approx(pm, rel=0.02, abs=0)
    assert loop.bandwidth_3db(ICP, KVCO, N, r1, C1, 0.0) == pytest.approx(f3, rel=0.02, abs=0)


def test_second_order_step_response():
    r1 = 4e3
    wn, zeta, *_ = second_order_answers(r1=r1)
    assert zeta < 1
    t, e = loop.step_response(ICP, KVCO, N, r1, C1, 0.0)
    wd = wn * math.sqrt(1 - zeta ** 2)
    ref = np.exp(-zeta * wn * t) * (np.cos(wd * t) - zeta / math.sqrt(1 - zeta ** 2) * np.sin(wd * t))
    assert np.max(np.abs(e - ref)) < 2e-3
    # overshoot of the closed form: the minimum of e, found on a fine grid
    ts, os_ = loop.settling(t, e)
    assert os_ == pytest.approx(-ref.min(), rel=0.02, abs=0)
    # settling of the closed form: last time |ref| > 2 %
    ts_ref = t[np.nonzero(np.abs(ref) > 0.02)[0][-1]]
    assert ts == pytest.approx(ts_ref, rel=0.02, abs=0)


def test_icp_factor_two_moves_crossover():
    f1 = loop.crossover(ICP, KVCO, N, 14e3, 27e-12, 0.7e-12, 9e3, 0.7e-12)
    f2 = loop.crossover(2 * ICP, KVCO, N, 14e3, 27e-12, 0.7e-12, 9e3, 0.7e-12)
    assert f2 / f1 > 1.4
    b1 = loop.bandwidth_3db(ICP, KVCO, N, 14e3, 27e-12, 0.7e-12, 9e3, 0.7e-12)
    b2 = loop.bandwidth_3db(ICP / 2, KVCO, N, 14e3, 27e-12, 0.7e-12, 9e3, 0.7e-12)
    assert b1 / b2 > 1.4


def test_zf_reduces_to_reference_form():
    # R3 = 0: Zf = 1/(s (C1 + C2)) (1 + s tau2) / (1 + s tau3)
    r1, c1, c2 = 14e3, 27e-12, 1e-12
    tau2 = r1 * c1
    tau3 = r1 * c1 * c2 / (c1 + c2)
    for f in (1e4, 1e6, 1e8):
        s = 2j * math.pi * f
        ref = 1 / (s * (c1 + c2)) * (1 + s * tau2) / (1 + s * tau3)
        assert abs(loop.zf(s, r1, c1, c2) - ref) / abs(ref) < 1e-9


def test_zf_third_pole_and_low_frequency():
    r1, c1, c2, r3, c3 = 14e3, 27e-12, 0.7e-12, 9e3, 0.7e-12
    s = 2j * math.pi * 0.01
    assert abs(loop.zf(s, r1, c1, c2, r3, c3) * s * (c1 + c2 + c3) - 1) < 1e-6
    # far above every pole: Zf -> 1 / (s^2 C2 R3 C3)
    s = 2j * math.pi * 1e11
    z = loop.zf(s, r1, c1, c2, r3, c3)
    assert abs(z * s * s * c2 * r3 * c3 - 1) < 1e-2


# the third-order filter of the typical loop (200 uA, 93.1 MHz/V, N = 32; C3 with
# 0.3 pF of varactor and wire load on vtune): a margin of 60.1 deg
TYP = {"icp": 200e-6, "kvco": 93.1e6, "n": 32}
TYP_LF = (13.96e3, 27.28e-12, 0.726e-12, 9.26e3, 0.424e-12 + 0.3e-12)


def zf_by_branches(s, r1, c1, c2, r3, c3):
    """Zf from the network's branches, independently of loop.zf's algebra: the
    pump node sees (R1 + 1/sC1) || 1/sC2 || (R3 + 1/sC3); the tuning node takes
    the divider 1/sC3 / (R3 + 1/sC3) = 1 / (1 + s R3 C3) of that node's voltage."""
    y = s * c2 + 1 / (r1 + 1 / (s * c1)) + 1 / (r3 + 1 / (s * c3))
    return (1 / y) / (1 + s * r3 * c3)


@pytest.mark.parametrize("f", [1e4, 3e5, 1e6, 1.27e6, 3e6, 1e7, 3e7, 1e8, 1e9])
def test_zf_third_order_mid_frequencies(f):
    # between the zero and the third pole (0.4 to 50 MHz here) every branch counts
    s = 2j * math.pi * f
    ref = zf_by_branches(s, *TYP_LF)
    assert abs(loop.zf(s, *TYP_LF) - ref) / abs(ref) < 1e-9
    num, den = loop.zf_poly(*TYP_LF)
    assert abs(np.polyval(num, s) / np.polyval(den, s) - ref) / abs(ref) < 1e-9


def test_zf_poly_orders():
    # third order: Zf = (1 + s R1 C1) / (s (a2 s^2 + a1 s + a0)), a0 = C1 + C2 + C3
    r1, c1, c2, r3, c3 = TYP_LF
    num, den = loop.zf_poly(*TYP_LF)
    assert np.allclose(num, [r1 * c1, 1.0], rtol=1e-12, atol=0)
    assert len(den) == 4 and den[-1] == 0.0
    assert den[2] == pytest.approx(c1 + c2 + c3, rel=1e-12, abs=0)
    assert den[0] == pytest.approx(c2 * r1 * c1 * r3 * c3, rel=1e-12, abs=0)
    assert den[1] == pytest.approx(c2 * (r1 * c1 + r3 * c3) + c1 * r3 * c3 + c3 * r1 * c1, rel=1e-12, abs=0)


def test_typical_loop_margin_and_bandwidth():
    # the figures of the typical loop, against the open loop built from the branches
    pm = loop.phase_margin(TYP["icp"], TYP["kvco"], TYP["n"], *TYP_LF)
    fc = loop.crossover(TYP["icp"], TYP["kvco"], TYP["n"], *TYP_LF)
    s = 2j * math.pi * fc
    g = TYP["icp"] * TYP["kvco"] * zf_by_branches(s, *TYP_LF) / (TYP["n"] * s)
    assert abs(g) == pytest.approx(1.0, rel=1e-6, abs=0)
    assert pm == pytest.approx(180 + math.degrees(np.angle(g)), abs=1e-6, rel=0)
    assert pm == pytest.approx(60.13, abs=0.05, rel=0)


def test_peak_phase_formula():
    # the reference: b = 15 gives a peak phase advance slightly above 60 degrees
    assert 60 < loop.phase_for_b(15) < 62
    for b in (5, 15, 40):
        assert loop.b_for_phase(loop.phase_for_b(b)) == pytest.approx(b, rel=1e-9, abs=0)


def test_design_hits_crossover_at_peak_margin():
    d = loop.design(ICP, KVCO, N, 1.6e6, 20, f3_ratio=15, c3_share=0.5)
    assert d["fc_hz"] == pytest.approx(1.6e6, rel=1e-3, abs=0)
    vals = (d["r1"], d["c1"], d["c2"], d["r3"], d["c3_total"])
    # the phase of G peaks at the crossover: lower a little below and above it
    def ang(f):
        return np.angle(loop.open_loop(2j * math.pi * f, ICP, KVCO, N, *vals), deg=True)
    fc = d["fc_hz"]
    assert ang(0.8 * fc) < ang(fc) and ang(1.25 * fc) < ang(fc)
    assert 180 + ang(fc) == pytest.approx(d["pm_deg"], abs=1e-6, rel=0)


def test_design_for_bandwidth_and_load():
    d = loop.design_for_bandwidth(ICP, KVCO, N, 2.5e6, 20, 15, 0.5, c_load=0.3e-12)
    assert d["bw_hz"] == pytest.approx(2.5e6, rel=1e-3, abs=0)
    assert d["c3"] == pytest.approx(d["c3_total"] - 0.3e-12, rel=1e-9, abs=0)
    with pytest.raises(ValueError):
        loop.design_for_bandwidth(ICP, KVCO, N, 2.5e6, 20, 15, 0.5, c_load=5e-12)


def test_settling_known_signals_and_sign():
    t = np.linspace(0, 10e-6, 100001)
    tau = 1e-6
    e = np.exp(-t / tau)
    ts, os_ = loop.settling(t, e)
    assert ts == pytest.approx(tau * math.log(50), rel=1e-3, abs=0)
    assert os_ == 0.0
    # a decaying oscillation: overshoot is the depth below zero, not the height above
    w = 2 * math.pi * 1e6
    e = np.exp(-t / tau) * np.cos(w * t)
    _, os_ = loop.settling(t, e)
    assert os_ == pytest.approx(-e.min(), rel=1e-6, abs=0)
    _, os_neg = loop.settling(t, -e)
    assert os_neg == pytest.approx(1.0, rel=1e-6, abs=0)


@pytest.mark.parametrize("bad", [-1.0, 0.0, None, float("nan"), float("inf"), "x"])
def test_bad_loop_inputs_raise(bad):
    with pytest.raises(ValueError):
        loop.crossover(bad, KVCO, N, R1, C1, 1e-12)
    with pytest.raises(ValueError):
        loop.phase_margin(ICP, bad, N, R1, C1, 1e-12)
    with pytest.raises(ValueError):
        loop.bandwidth_3db(ICP, KVCO, bad, R1, C1, 1e-12)
    with pytest.raises(ValueError):
        loop.zf(1j, bad, C1, 1e-12)
    with pytest.raises(ValueError):
        loop.design(ICP, KVCO, N, bad, 20)


def test_bad_filter_values_raise():
    with pytest.raises(ValueError):
        loop.zf(1j, R1, C1, -1e-12)
    with pytest.raises(ValueError):
        loop.zf(1j, R1, C1, 1e-12, -5.0, 1e-12)
    with pytest.raises(ValueError):
        loop.design(ICP, KVCO, N, 1.6e6, 0.5)        # b must exceed 1
    with pytest.raises(ValueError):
        loop.design(ICP, KVCO, N, 1.6e6, 20, c3_share=1.5)


def test_settling_bad_records_raise():
    t = np.linspace(0, 1e-6, 100)
    with pytest.raises(ValueError):
        loop.settling(t, np.ones(100))               # never settles
    with pytest.raises(ValueError):
        loop.settling(t, np.ones(99))                # lengths differ
    with pytest.raises(ValueError):
        loop.settling(t[::-1], np.zeros(100))        # time runs backwards
    e = np.zeros(100)
    e[5] = float("nan")
    with pytest.raises(ValueError):
        loop.settling(t, e)


def test_cli_prints_figures(capsys):
    loop.main(["--icp-ua", "200", "--kvco-mhz-v", "120", "--n", "32",
               "--r1-kohm", "14", "--c1-pf", "27", "--c2-pf", "0.72",
               "--r3-kohm", "9.3", "--c3-pf", "0.72"])
    out = capsys.readouterr().out
    figs = dict(ln.split(" = ") for ln in out.strip().splitlines())
    for k in ("bw_mhz", "pm_deg", "fc_mhz", "settle_us", "overshoot_pct"):
        assert math.isfinite(float(figs[k]))
    assert 1.5 < float(figs["bw_mhz"]) < 4
    assert float(figs["pm_deg"]) > 50


def test_cli_missing_or_negative_values_fail():
    with pytest.raises(SystemExit):
        loop.main(["--icp-ua", "200", "--kvco-mhz-v", "120", "--n", "32"])
    with pytest.raises(SystemExit):
        loop.main(["--kvco-mhz-v", "120", "--n", "32", "--r1-kohm", "14",
                   "--c1-pf", "27", "--c2-pf", "0.7"])
    with pytest.raises(ValueError):
        loop.main(["--icp-ua", "-200", "--kvco-mhz-v", "120", "--n", "32",
                   "--r1-kohm", "14", "--c1-pf", "27", "--c2-pf", "0.7"])


# --------------------------------------------------------------------------
# benches/loop_behav_plot.py: the model-against-bench comparison
# --------------------------------------------------------------------------

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import loop_behav_plot  # noqa: E402

LF = {"r1": 13.96e3, "c1": 27.28e-12, "c2": 0.726e-12, "r3": 9.26e3, "c3": 0.424e-12}


def _write_run(tmp_path, settle_scale=1.0, os_scale=1.0, drop=None):
    c3t = LF["c3"] + 0.3e-12
    t, e = loop.step_response(ICP, KVCO, N, LF["r1"], LF["c1"], LF["c2"], LF["r3"], c3t,
                              t_stop=2.5e-6, points=2501)
    ts, os_ = loop.settling(t, e)
    vals = dict(LF, c_load=0.3e-12, icp=ICP, kvco=KVCO, n=N, fref=125e6,
                settle_s=ts * settle_scale, overshoot_pct=os_ * 100 * os_scale, locked=1)
    if drop:
        vals.pop(drop)
    (tmp_path / "loop_behav_params.txt").write_text(
        "".join(f"{k} {v:.9e}\n" for k, v in vals.items()))
    with open(tmp_path / "loop_behav.dat", "w") as f:
        f.write(" time v(vtune) v(e)\n")
        for ti, ei in zip(t, e):
            f.write(f" {ti:.10e} 0.9 {ei:.10e}\n")
    return ts, os_


def _figures(out):
    return {a: float(b) for a, b in (ln.split(" = ") for ln in out.strip().splitlines())}


def test_post_agrees_with_itself(tmp_path, capsys):
    ts, os_ = _write_run(tmp_path)
    assert loop_behav_plot.main([str(tmp_path)]) == 0
    f = _figures(capsys.readouterr().out)
    assert f["model_settle_us"] == pytest.approx(ts * 1e6, rel=1e-3, abs=0)
    assert f["settle_err_pct"] < 0.5 and f["overshoot_err_pct"] < 0.5


def test_post_catches_factor_two(tmp_path, capsys):
    # the bench's settling twice the model's: |model - bench| / bench = 50 %
    _write_run(tmp_path, settle_scale=2.0, os_scale=0.5)
    loop_behav_plot.main([str(tmp_path)])
    f = _figures(capsys.readouterr().out)
    assert f["settle_err_pct"] == pytest.approx(50, abs=0.5, rel=0)
    assert f["overshoot_err_pct"] == pytest.approx(100, abs=1, rel=0)


def test_post_missing_or_garbled_input_fails(tmp_path):
    _write_run(tmp_path, drop="settle_s")
    with pytest.raises(ValueError):
        loop_behav_plot.main([str(tmp_path)])
    _write_run(tmp_path)
    with open(tmp_path / "loop_behav_params.txt", "a") as f:
        f.write("r1 12 extra\n")
    with pytest.raises(ValueError):
        loop_behav_plot.main([str(tmp_path)])
    _write_run(tmp_path)
    (tmp_path / "loop_behav.dat").write_text(" time v(vtune) v(e)\n 0 0.9\n")
    with pytest.raises(ValueError):
        loop_behav_plot.main([str(tmp_path)])
    with pytest.raises(OSError):
        loop_behav_plot.main([str(tmp_path / "absent")])
