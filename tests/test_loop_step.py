"""The loop bench's step figures (benches/loop.py step_figures): the record and
the loop model at the preset read by one routine on the record's own
reference edges, and the record's loop gain against the model's.

Records here are made by the loop model itself (model/bands.py
step_error_at) at a known gain, on reference edges 8 ns apart, with a
standing phase error: a record made at 1.5 times the model's gain must show
as 1.5 (gain_est_ratio) and as the bandwidth of that gain (bw_est_mhz),
whether or not the agreement rows pass.
"""
import json
import math
from pathlib import Path

import numpy as np
import pytest

from benches import loop
from model import bands

TREF = 8e-9
S = 0.1 * TREF
T_STEP = 30e-9
# the typical loop at the preset: the pump's gain at code 15, the oscillator's
# slope, the filter with the pump's output capacitance beside C2 and the
# oscillator's load in C3, the tuning path's pole-zero pair
MODEL = {"icp_a": 320e-6, "icp_dc_a": 381e-6, "kvco_hz_v": 60e6, "n": 32.0,
         "filt": [13.96e3, 27.28e-12, 0.726e-12 + 0.2e-12, 9.26e3, 0.424e-12 + 0.365e-12],
         "pz": [26.8e6, 23.9e6]}
P = {"fref_hz": 125e6, "settle_s": 1.1e-6, "overshoot_pct": 21.0}


def record(g, n=400, offset=-25e-12, lead=-1):
    """(te, pe): the model's loop at g times its gain after a step of -S (the
    feedback leads), on reference edges from the step; the first pair sits
    0.8 ns before the step time when the reference leads (lead -1)."""
    te = T_STEP + lead * S + np.arange(n) * TREF
    tau = te - te[0]
    e = bands.step_error_at(g * MODEL["icp_a"], MODEL["kvco_hz_v"], MODEL["n"], tuple(MODEL["filt"]),
                            tuple(MODEL["pz"]), tau)
    return te, -S * e + offset


def figs(tmp_path, te, pe, model=MODEL, t_step=T_STEP):
    p = dict(P, model=model) if model is not None else dict(P)
    return dict(loop.step_figures(tmp_path, p, te, pe, t_step))


def bw(g):
    return bands.bandwidth_3db(g * MODEL["icp_a"], MODEL["kvco_hz_v"], MODEL["n"], tuple(MODEL["filt"]),
                               tuple(MODEL["pz"])) / 1e6


def test_same_loop_agrees_and_estimates_its_own_bandwidth(tmp_path):
    te, pe = record(1.0)
    f = figs(tmp_path, te, pe)
    assert f["settle_err_pct"] == pytest.approx(0.0, abs=0.5, rel=0)
    assert f["overshoot_err_pct"] == pytest.approx(0.0, abs=0.5, rel=0)
    assert f["gain_est_ratio"] == pytest.approx(1.0, rel=0.01, abs=0)
    assert f["bw_est_mhz"] == pytest.approx(f["model_bw_mhz"], rel=0.01, abs=0)
    assert f["model_bw_mhz"] == pytest.approx(bw(1.0), rel=1e-9, abs=0)
    assert f["model_icp_ua"] == pytest.approx(320.0, rel=1e-9, abs=0)
    assert f["model_icp_dc_ua"] == pytest.approx(381.0, rel=1e-9, abs=0)
    # the preset's own long-record figures are printed as they were
    assert f["model_settle_us"] == pytest.approx(1.1, rel=1e-12, abs=0)
    # the model's series is written, on the record's samples
    rows = (tmp_path / "model_step.txt").read_text().splitlines()
    assert len(rows) == 1 + len(te)


def test_gain_error_of_one_and_a_half_shows_both_ways(tmp_path):
    for g in (1.5, 1 / 1.5):
        te, pe = record(g)
        f = figs(tmp_path, te, pe)
        assert f["gain_est_ratio"] == pytest.approx(g, rel=0.02, abs=0)
        assert f["bw_est_mhz"] == pytest.approx(bw(g), rel=0.02, abs=0)
        assert f["bw_est_mhz"] / f["model_bw_mhz"] == pytest.approx(bw(g) / bw(1.0), rel=0.02, abs=0)
        # the bandwidth moves by more than 20 % either way: the estimate
        # shows the gain error whatever the agreement rows read
        assert abs(f["bw_est_mhz"] / f["model_bw_mhz"] - 1) > 0.2
        assert "settle_err_pct" in f


def test_feedback_first_pair_after_the_step_time(tmp_path):
    # the feedback lags (lead +1): the first pair at the step time plus the
    # step; the same answers
    te, pe = record(1.5, lead=1)
    f = figs(tmp_path, te, -pe, t_step=te[0] - 1e-12)
    assert f["gain_est_ratio"] == pytest.approx(1.5, rel=0.02, abs=0)


def test_no_model_no_agreement(tmp_path, capsys):
    te, pe = record(1.0)
    f = figs(tmp_path, te, pe, model=None)
    assert "settle_err_pct" not in f and "bw_est_mhz" not in f and "overshoot_err_pct" not in f
    assert f["model_settle_us"] == pytest.approx(1.1, rel=1e-12, abs=0)
    assert "no loop model" in capsys.readouterr().err
    # a garbled model is refused the same way
    f = figs(tmp_path, te, pe, model=dict(MODEL, filt=[1.0, 2.0]))
    assert "settle_err_pct" not in f
    # the preset written by the characteriser is read when the preset given holds none
    (tmp_path / "preset.json").write_text(json.dumps({"model": MODEL}))
    f = figs(tmp_path, te, pe, model=None)
    assert f["gain_est_ratio"] == pytest.approx(1.0, rel=0.01, abs=0)


def test_short_record(tmp_path, capsys):
    # a record that ends early (60 cycles) is read alike on both sides (its
    # final value is its own last 10 %, the model's too) and the gain still
    # comes out; one too short to read gives no figure of either kind
    te, pe = record(1.0, n=60)
    f = figs(tmp_path, te, pe)
    assert f["settle_err_pct"] == pytest.approx(0.0, abs=0.5, rel=0)
    assert f["gain_est_ratio"] == pytest.approx(1.0, rel=0.01, abs=0)
    te, pe = record(1.0, n=8)
    f = figs(tmp_path, te, pe)
    assert "settle_err_pct" not in f and "gain_est_ratio" not in f
    assert "could not be read" in capsys.readouterr().err


def test_reference_edges_unevenly_spaced(tmp_path):
    # a transistor record's reference edges are not evenly spaced (the
    # crossings fall between time points): the model is read at them as
    # they come, and a 1.5 times gain still reads 1.5
    te, pe = record(1.5)
    jit = 15e-12 * np.sin(np.arange(len(te)) * 1.7)
    te = te + jit
    pe = pe + 0.0
    f = figs(tmp_path, te, pe)
    assert f["gain_est_ratio"] == pytest.approx(1.5, rel=0.02, abs=0)
    assert "settle_err_pct" in f


def test_step_error_at_against_the_even_grid():
    # at uneven times, the same values as the model's own step response on
    # a fine even grid (model/bands.py step_response)
    filt, pz = tuple(MODEL["filt"]), tuple(MODEL["pz"])
    t = np.arange(0, 300) * TREF
    tj = t + 20e-12 * np.cos(np.arange(len(t)) * 0.9)
    tj[0] = 0.0
    got = bands.step_error_at(MODEL["icp_a"], MODEL["kvco_hz_v"], 32, filt, pz, tj)
    tt, e = bands.step_response(MODEL["icp_a"], MODEL["kvco_hz_v"], 32, filt, pz, t_stop=tj[-1] + TREF,
                                points=200001)
    assert np.max(np.abs(got - np.interp(tj, tt, e))) < 1e-5
    assert got[0] == pytest.approx(1.0, abs=1e-9, rel=0)
    with pytest.raises(ValueError):
        bands.step_error_at(MODEL["icp_a"], MODEL["kvco_hz_v"], 32, filt, pz, tj[::-1])


def test_short_transistor_record(tmp_path):
    # a real record: the first 0.5 us of the typical loop on transistors
    # (tests/cases/loop/step_short_typical.*, 61 reference cycles after
    # the step), against the loop model at its preset (the pump's gain at
    # code 15 and vt0, 331 uA of 381 DC; 74.9 MHz/V). The model's response,
    # fitted, follows the record within 1 % of the step, with 1.12 times the
    # model's loop gain (the value this record gave when the bench was made;
    # kept so that a change in the reading shows)
    from meas.step import read_series
    case = Path(__file__).resolve().parent / "cases" / "loop"
    doc = json.loads((case / "step_short_typical.json").read_text())
    te, pe = read_series(case / "step_short_typical.txt")
    p = dict(P, settle_s=doc["model_step"]["settle_s"], overshoot_pct=doc["model_step"]["overshoot_pct"],
             model=doc["model"])
    f = dict(loop.step_figures(tmp_path, p, te, pe, doc["t_step_s"]))
    assert f["step_fit_rms_pct"] < 1.0
    assert f["gain_est_ratio"] == pytest.approx(1.124, rel=0.01, abs=0)
    assert f["model_bw_mhz"] == pytest.approx(2.644, rel=0.001, abs=0)
    assert f["bw_est_mhz"] == pytest.approx(2.968, rel=0.01, abs=0)
    # the record's first pair carries the step, a tenth of the period
    assert abs(pe[0]) == pytest.approx(0.8e-9, rel=0.01, abs=0)


# --- the tuning path's pole-zero pair (model/bands.py: pz = (fz, fp)) -------

def _g(f, pz):
    return bands.open_loop(2j * math.pi * np.asarray(f, dtype=float), MODEL["icp_a"], MODEL["kvco_hz_v"],
                           32, tuple(MODEL["filt"]), pz)


def _closed_form_step(pz, tau):
    """The step error E(s)/s built here from the filter's polynomials
    (model/loop.py zf_poly, pinned in tests/test_loop_model.py) and the pair
    (1 + s/wz) / (1 + s/wp) written out: E = s D Q / (s D Q + k A P),
    Zf = A / D, k = Icp KVCO / N; scipy's step on a fine even grid."""
    from scipy import signal
    from model import loop as lm
    a, d = lm.zf_poly(*MODEL["filt"])
    wz, wp = 2 * math.pi * pz[0], 2 * math.pi * pz[1]
    k = MODEL["icp_a"] * MODEL["kvco_hz_v"] / 32
    num_e = np.polymul(np.polymul(d, [1.0, 0.0]), [1 / wp, 1.0])
    den_e = np.polyadd(num_e, k * np.polymul(a, [1 / wz, 1.0]))
    w0 = 2 * math.pi * 2e6                    # time in units of 1 / w0: a tame polynomial
    sc = lambda q: np.array([c * w0 ** (len(q) - 1 - i) for i, c in enumerate(q)])  # noqa: E731
    ne, de = sc(num_e), sc(den_e)
    grid = np.linspace(0.0, tau[-1] * w0, 400001)
    _, y = signal.step(signal.lti(ne / de[0], de / de[0]), T=grid)
    return np.interp(tau * w0, grid, y)


def test_tuning_pair_at_one_frequency_is_flat():
    # a zero on its pole cancels: the same open loop, margin, bandwidth and step
    f = np.logspace(3, 10, 71)
    for f0 in (1e6, 25e6, 1e9):
        assert np.allclose(_g(f, (f0, f0)), _g(f, None), rtol=1e-12, atol=0)
    args = (MODEL["icp_a"], MODEL["kvco_hz_v"], 32, tuple(MODEL["filt"]))
    assert bands.phase_margin(*args, (25e6, 25e6)) == pytest.approx(bands.phase_margin(*args), rel=1e-9, abs=0)
    assert bands.bandwidth_3db(*args, (25e6, 25e6)) == pytest.approx(bands.bandwidth_3db(*args), rel=1e-9, abs=0)
    tau = np.arange(0, 400) * TREF
    with_pair = bands.step_error_at(*args, (25e6, 25e6), tau)
    without = bands.step_error_at(*args, None, tau)
    assert np.allclose(with_pair, without, rtol=0, atol=1e-9)


@pytest.mark.parametrize("pz", [(26.8e6, 23.9e6), (23.9e6, 26.8e6), (1.0e6, 4.0e6), (4.0e6, 1.0e6)])
def test_tuning_pair_zero_and_pole_in_place(pz):
    # G with the pair over G without it is (1 + j f/fz) / (1 + j f/fp); far
    # above both it is fp / fz (26.8 / 23.9: 0.892; swapped 1.121), far below 1
    f = np.logspace(3, 11, 81)
    want = (1 + 1j * f / pz[0]) / (1 + 1j * f / pz[1])
    assert np.allclose(_g(f, pz) / _g(f, None), want, rtol=1e-12, atol=0)
    assert abs(_g([1e11], pz)[0] / _g([1e11], None)[0]) == pytest.approx(pz[1] / pz[0], rel=1e-3, abs=0)
    assert abs(_g([1e3], pz)[0] / _g([1e3], None)[0]) == pytest.approx(1.0, rel=1e-5, abs=0)


@pytest.mark.parametrize("pz", [(1.0e6, 4.0e6), (4.0e6, 1.0e6)])
def test_tuning_pair_step_against_its_closed_form(pz):
    # step_error_at and step_response against the transfer written out here;
    # the pair swapped moves the step by far more than the tolerance
    args = (MODEL["icp_a"], MODEL["kvco_hz_v"], 32, tuple(MODEL["filt"]))
    tau = np.arange(0, 250) * TREF
    want = _closed_form_step(pz, tau)
    got = bands.step_error_at(*args, pz, tau)
    assert np.max(np.abs(got - want)) < 1e-4
    tt, e = bands.step_response(*args, pz, t_stop=tau[-1], points=200001)
    assert np.max(np.abs(np.interp(tau, tt, e) - want)) < 1e-4
    swapped = _closed_form_step(pz[::-1], tau)
    assert np.max(np.abs(swapped - want)) > 0.05
