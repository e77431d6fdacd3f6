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
    assert f["settle_err_pct"] == pytest.approx(0.0, abs=0.5)
    assert f["overshoot_err_pct"] == pytest.approx(0.0, abs=0.5)
    assert f["gain_est_ratio"] == pytest.approx(1.0, rel=0.01)
    assert f["bw_est_mhz"] == pytest.approx(f["model_bw_mhz"], rel=0.01)
    assert f["model_bw_mhz"] == pytest.approx(bw(1.0), rel=1e-9)
    assert f["model_icp_ua"] == pytest.approx(320.0, rel=1e-9)
    assert f["model_icp_dc_ua"] == pytest.approx(381.0, rel=1e-9)
    # the preset's own long-record figures are printed as they were
    assert f["model_settle_us"] == pytest.approx(1.1, rel=1e-12)
    # the model's series is written, on the record's samples
    rows = (tmp_path / "model_step.txt").read_text().splitlines()
    assert len(rows) == 1 + len(te)


def test_gain_error_of_one_and_a_half_shows_both_ways(tmp_path):
    for g in (1.5, 1 / 1.5):
        te, pe = record(g)
        f = figs(tmp_path, te, pe)
        assert f["gain_est_ratio"] == pytest.approx(g, rel=0.02)
        assert f["bw_est_mhz"] == pytest.approx(bw(g), rel=0.02)
        assert f["bw_est_mhz"] / f["model_bw_mhz"] == pytest.approx(bw(g) / bw(1.0), rel=0.02)
        # the bandwidth moves by more than 20 % either way: the estimate
        # shows the gain error whatever the agreement rows read
        assert abs(f["bw_est_mhz"] / f["model_bw_mhz"] - 1) > 0.2
        assert "settle_err_pct" in f


def test_feedback_first_pair_after_the_step_time(tmp_path):
    # the feedback lags (lead +1): the first pair at the step time plus the
    # step; the same answers
    te, pe = record(1.5, lead=1)
    f = figs(tmp_path, te, -pe, t_step=te[0] - 1e-12)
    assert f["gain_est_ratio"] == pytest.approx(1.5, rel=0.02)


def test_no_model_no_agreement(tmp_path, capsys):
    te, pe = record(1.0)
    f = figs(tmp_path, te, pe, model=None)
    assert "settle_err_pct" not in f and "bw_est_mhz" not in f and "overshoot_err_pct" not in f
    assert f["model_settle_us"] == pytest.approx(1.1, rel=1e-12)
    assert "no loop model" in capsys.readouterr().err
    # a garbled model is refused the same way
    f = figs(tmp_path, te, pe, model=dict(MODEL, filt=[1.0, 2.0]))
    assert "settle_err_pct" not in f
    # the preset written by the characteriser is read when the preset given holds none
    (tmp_path / "preset.json").write_text(json.dumps({"model": MODEL}))
    f = figs(tmp_path, te, pe, model=None)
    assert f["gain_est_ratio"] == pytest.approx(1.0, rel=0.01)


def test_short_record(tmp_path, capsys):
    # a record that ends early (60 cycles) is read alike on both sides (its
    # final value is its own last 10 %, the model's too) and the gain still
    # comes out; one too short to read gives no figure of either kind
    te, pe = record(1.0, n=60)
    f = figs(tmp_path, te, pe)
    assert f["settle_err_pct"] == pytest.approx(0.0, abs=0.5)
    assert f["gain_est_ratio"] == pytest.approx(1.0, rel=0.01)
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
    assert f["gain_est_ratio"] == pytest.approx(1.5, rel=0.02)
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
    assert got[0] == pytest.approx(1.0, abs=1e-9)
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
    assert f["gain_est_ratio"] == pytest.approx(1.124, rel=0.01)
    assert f["model_bw_mhz"] == pytest.approx(2.644, rel=0.001)
    assert f["bw_est_mhz"] == pytest.approx(2.968, rel=0.01)
    # the record's first pair carries the step, a tenth of the period
    assert abs(pe[0]) == pytest.approx(0.8e-9, rel=0.01)
