"""Cross-check of model/loop.py against python-control (PyPI package `control`).

The open loop is built here from the filter's branches with python-control's
own transfer-function algebra (not from loop.zf or loop.zf_poly):

    Zf = [1 / (s C2 + 1/(R1 + 1/(s C1)) + 1/(R3 + 1/(s C3)))] / (1 + s R3 C3)
    G  = Icp KVCO Zf / (N s),   T = G / (1 + G),   E = 1 / (1 + G)

and python-control gives the phase margin and crossover (control.margin),
the -3 dB bandwidth of T (control.bandwidth with a drop of 20 log10(1/sqrt 2)
dB, the model's definition; the default -3 dB is 0.1 % lower in frequency
here) and the step response of E (control.step_response), from which the
test takes settling (last sample with |e| > 2 %) and overshoot (-min e) by
itself. python-control missing fails the import, and so the test.
"""

import math
import pathlib
import sys

import control
import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from model import loop  # noqa: E402

DROP_DB = 20 * math.log10(1 / math.sqrt(2))


def _design():
    d = loop.design(200e-6, 120e6, 32, 1.6e6, 20, f3_ratio=15, c3_share=0.5)
    return (d["r1"], d["c1"], d["c2"], d["r3"], d["c3_total"])


# (icp, kvco, n, (r1, c1, c2, r3, c3 total))
CASES = {
    # the typical loop: 200 uA, 93.1 MHz/V, the filter with 0.3 pF on vtune
    "typical": (200e-6, 93.1e6, 32, (13.96e3, 27.28e-12, 0.726e-12, 9.26e3, 0.724e-12)),
    # the same filter with a steeper oscillator
    "kvco_120": (200e-6, 120e6, 32, (13.96e3, 27.28e-12, 0.726e-12, 9.26e3, 0.724e-12)),
    # half the pump current: a lower crossover, further below the filter's peak phase
    "icp_half": (100e-6, 93.1e6, 32, (13.96e3, 27.28e-12, 0.726e-12, 9.26e3, 0.724e-12)),
    # a loop of the model's own design (b = 20, third pole at 15 fc)
    "design": (200e-6, 120e6, 32, _design()),
    # second order with C2 (no R3, C3)
    "second_order": (200e-6, 120e6, 32, (10e3, 30e-12, 1.5e-12, 0.0, 0.0)),
}


def open_loop_tf(icp, kvco, n, r1, c1, c2, r3, c3):
    s = control.tf("s")
    y = c2 * s + 1 / (r1 + 1 / (c1 * s))
    if c3 > 0:
        y = y + 1 / (r3 + 1 / (c3 * s))
    zf = (1 / y) / (1 + r3 * c3 * s)
    return control.minreal(icp * kvco * zf / (n * s), verbose=False)


@pytest.mark.parametrize("case", sorted(CASES))
def test_margin_and_crossover(case):
    icp, kvco, n, lf = CASES[case]
    g = open_loop_tf(icp, kvco, n, *lf)
    _, pm, _, wc = control.margin(g)
    assert loop.phase_margin(icp, kvco, n, *lf) == pytest.approx(pm, abs=0.01, rel=0)
    assert loop.crossover(icp, kvco, n, *lf) == pytest.approx(wc / (2 * math.pi), rel=1e-5, abs=0)


@pytest.mark.parametrize("case", sorted(CASES))
def test_bandwidth(case):
    icp, kvco, n, lf = CASES[case]
    t_cl = control.feedback(open_loop_tf(icp, kvco, n, *lf), 1)
    assert control.dcgain(t_cl) == pytest.approx(1.0, rel=1e-9, abs=0)
    w3 = control.bandwidth(t_cl, dbdrop=DROP_DB)
    assert loop.bandwidth_3db(icp, kvco, n, *lf) == pytest.approx(w3 / (2 * math.pi), rel=1e-5, abs=0)


@pytest.mark.parametrize("case", sorted(CASES))
def test_step_response(case):
    icp, kvco, n, lf = CASES[case]
    e_tf = control.feedback(1, open_loop_tf(icp, kvco, n, *lf))
    t, e = loop.step_response(icp, kvco, n, *lf, t_stop=6e-6, points=6001)
    r = control.step_response(e_tf, T=t)
    ec = np.squeeze(np.asarray(r.outputs))
    assert np.max(np.abs(e - ec)) < 1e-6
    # settling and overshoot, taken here from python-control's response
    ts_c = t[np.nonzero(np.abs(ec) > 0.02)[0][-1]]
    os_c = max(0.0, -float(np.min(ec)))
    ts, os_ = loop.settling(t, e)
    assert abs(ts - ts_c) <= t[1] - t[0]
    assert os_ == pytest.approx(os_c, abs=1e-6, rel=0)


def test_typical_figures():
    # the typical loop's figures, both ways: 60.1 deg, 1.95 MHz, 20 % overshoot
    icp, kvco, n, lf = CASES["typical"]
    g = open_loop_tf(icp, kvco, n, *lf)
    _, pm, _, _ = control.margin(g)
    w3 = control.bandwidth(control.feedback(g, 1), dbdrop=DROP_DB)
    f = loop.loop_figures(icp, kvco, n, *lf)
    assert pm == pytest.approx(60.13, abs=0.05, rel=0) and f["pm_deg"] == pytest.approx(pm, abs=0.01, rel=0)
    assert w3 / (2 * math.pi) == pytest.approx(1.948e6, rel=1e-3, abs=0)
    assert f["bw_mhz"] == pytest.approx(w3 / (2 * math.pi) / 1e6, rel=1e-5, abs=0)
    assert f["overshoot_pct"] == pytest.approx(20.28, abs=0.05, rel=0)
