"""Tests of the noise budget's measurements (model/noise.py): known answers,
signs and edges, and inputs that must fail."""

import json
import math
from pathlib import Path

import numpy as np
import pytest

from model import noise as nz

CASES = Path(__file__).resolve().parent / "cases" / "noise"


# --- integration ---------------------------------------------------------

def test_white_integral_and_jitter():
    f = np.array([1e3, 1e9])
    s0 = 1e-14                                    # rad^2/Hz
    got = nz.integrate_psd(f, [s0, s0], 10e3, 40e6)
    assert got == pytest.approx(s0 * (40e6 - 10e3), rel=1e-9, abs=0)
    rj = nz.jitter_rms_s(f, [s0, s0], 2e9)
    assert rj == pytest.approx(math.sqrt(s0 * (40e6 - 10e3)) / (2 * math.pi * 2e9), rel=1e-9, abs=0)


def test_white_through_first_order_low_pass():
    # white S0 through |1 / (1 + j f / fc)|^2: S0 fc (atan(fh/fc) - atan(fl/fc))
    s0, fc = 3e-13, 2e6
    f = np.logspace(3, 9, 2001)
    s = s0 / (1 + (f / fc) ** 2)
    want = s0 * fc * (math.atan(40e6 / fc) - math.atan(10e3 / fc))
    assert nz.integrate_psd(f, s) == pytest.approx(want, rel=2e-4, abs=0)
    # a factor 2 in the corner is well outside the tolerance
    assert nz.integrate_psd(f, s0 / (1 + (f / (2 * fc)) ** 2)) > 1.5 * want


def test_halving_the_range():
    f = np.array([1e3, 1e9])
    a = 1e-3                                      # S = a / f^2 (exact in log-log)
    full = nz.integrate_psd(f, a / f ** 2, 10e3, 40e6)
    half = nz.integrate_psd(f, a / f ** 2, 10e3, 20e6)
    assert full == pytest.approx(a * (1 / 10e3 - 1 / 40e6), rel=1e-6, abs=0)
    assert full - half == pytest.approx(a * (1 / 20e6 - 1 / 40e6), rel=1e-4, abs=0)
    # white: half the range (from 10 kHz to the mid-point) gives about half
    w_full = nz.integrate_psd(f, [1.0, 1.0], 10e3, 40e6)
    w_half = nz.integrate_psd(f, [1.0, 1.0], 10e3, 10e3 + (40e6 - 10e3) / 2)
    assert w_half == pytest.approx(w_full / 2, rel=1e-9, abs=0)


def test_integration_fails_on_bad_input():
    with pytest.raises(nz.NoiseError):
        nz.integrate_psd([1e5, 1e9], [1, 1], 10e3, 40e6)      # does not cover 10 kHz
    with pytest.raises(nz.NoiseError):
        nz.integrate_psd([1e3, 1e9], [1, 0], 10e3, 40e6)      # a zero
    with pytest.raises(nz.NoiseError):
        nz.integrate_psd([1e3, 1e9], [1, float("nan")])
    with pytest.raises(nz.NoiseError):
        nz.integrate_psd([1e9, 1e3], [1, 1])                  # falling frequencies
    with pytest.raises(nz.NoiseError):
        nz.integrate_psd([1e3, 1e9], [1, 1], 40e6, 10e3)


def test_sampled_jitter_psd_holds_its_variance():
    sig, fs, fc = 50e-15, 125e6, 125e6
    s = nz.sampled_jitter_psd(sig, fs, fc)
    assert s * fs / 2 == pytest.approx((2 * math.pi * fc * sig) ** 2, rel=1e-12, abs=0)


# --- impulse-sensitivity function ------------------------------------------

def test_isf_of_a_sine_gives_its_rms_and_dc():
    x = np.linspace(0, 2 * math.pi, 32, endpoint=False) + 0.05
    amp, dc = 0.8, 0.1
    coef = nz.fourier_fit(x, dc + amp * np.sin(x - 0.3))
    rms, c0 = nz.isf_stats(coef)
    assert c0 == pytest.approx(dc, abs=1e-12, rel=0)
    assert rms == pytest.approx(math.sqrt(dc ** 2 + amp ** 2 / 2), rel=1e-9, abs=0)
    # the sign of the DC part is kept
    assert nz.isf_stats(nz.fourier_fit(x, -dc + amp * np.sin(x)))[1] == pytest.approx(-dc, rel=1e-9, abs=0)


def _crossings_with_kicks(h, t_period=250e-12, n_cycles=400, kicks=(), q=1.0):
    """Rising crossings of an oscillator whose phase steps by h(x) q at each
    kick time (x its phase then); returns the crossing times."""
    t = []
    shift = 0.0                     # time shift of the crossings (delay > 0)
    kick_i = 0
    kicks = sorted(kicks)
    for n in range(n_cycles):
        tn = n * t_period + shift
        while kick_i < len(kicks) and kicks[kick_i] < tn:
            tk = kicks[kick_i]
            x = 2 * math.pi * ((tk - shift) / t_period % 1.0)
            dphi = h(x) * q
            shift -= dphi / (2 * math.pi) * t_period
            kick_i += 1
            tn = n * t_period + shift
        t.append(tn)
    return np.array(t)


def test_phase_steps_known_isf_and_sign():
    tp = 250e-12
    kicks = [12.09e-9 + k * 8.618 * tp for k in range(32)]
    def h(x):
        return 0.02 * np.cos(x) + 0.005
    e = _crossings_with_kicks(h, tp, 1200, kicks)
    x, dphi, t_mean = nz.phase_steps(e, np.array(kicks), 12e-9 - 9 * tp)
    assert t_mean == pytest.approx(tp, rel=1e-6, abs=0)
    assert np.allclose(dphi, h(x), atol=1e-9, rtol=0)
    assert nz.max_gap(x) < 3.0 / 32
    coef = nz.fourier_fit(x, dphi)
    rms, dc = nz.isf_stats(coef)
    assert dc == pytest.approx(0.005, rel=1e-4, abs=0)
    assert rms == pytest.approx(math.sqrt(0.005 ** 2 + 0.02 ** 2 / 2), rel=1e-4, abs=0)
    # a kick that delays the crossings is a negative step
    e2 = _crossings_with_kicks(lambda x: -0.01, tp, 1200, kicks)
    _, d2, _ = nz.phase_steps(e2, np.array(kicks), 12e-9 - 9 * tp)
    assert np.all(d2 < 0) and np.allclose(d2, -0.01, atol=1e-9, rtol=0)


def test_phase_steps_fail_on_unsettled_or_short_input():
    tp = 250e-12
    kicks = [12.09e-9 + k * 8.618 * tp for k in range(4)]
    e = _crossings_with_kicks(lambda x: 0.0, tp, 200, kicks)
    e_bad = e + 200e-15 * np.sin(np.arange(len(e)) * 1.7)   # crossings off any line
    with pytest.raises(nz.NoiseError):
        nz.phase_steps(e_bad, np.array(kicks), 12e-9 - 9 * tp)
    with pytest.raises(nz.NoiseError):
        nz.phase_steps(e[:40], np.array(kicks), 12e-9 - 9 * tp)  # record ends before the kicks
    with pytest.raises(nz.NoiseError):
        nz.fourier_fit(np.arange(5.0), np.arange(5.0))            # too few samples


def test_max_gap_in_both_orders():
    x = np.array([0.0, 0.1, 0.5, 2.0, 2.1]) * 2 * math.pi / 2.5
    g1 = nz.max_gap(x)
    g2 = nz.max_gap(x[::-1])
    assert g1 == g2 == pytest.approx((2.0 - 0.5) / 2.5, rel=1e-9, abs=0)


# --- the oscillator's phase-rate PSD ---------------------------------------

def test_osc_rate_psd_known_answers():
    ph = np.linspace(0, 2 * math.pi, 16, endpoint=False)
    a = 3e11                                       # rad/C
    hp = a * np.sin(ph)
    hn = a * np.sin(ph + math.pi)                  # = -hp
    z = np.zeros(16)
    sdd = np.full(16, 4e-22)
    white, flick = nz.osc_rate_psd(hp, hn, sdd, sdd, z, sdd, z, z)
    # b = hp - hn = 2 a sin: mean(b^2) S_dd = 2 a^2 S_dd
    assert white == pytest.approx(2 * a ** 2 * 4e-22, rel=1e-9, abs=0)
    assert flick == 0
    # a DC part in the ISF turns common-mode flicker into phase noise
    c0 = 2e10
    bcc = np.full(16, 1e-17)
    _, fl = nz.osc_rate_psd(hp + c0, hn + c0, z, z, z, z, bcc, z)
    assert fl == pytest.approx((2 * c0) ** 2 * 1e-17, rel=1e-9, abs=0)
    with pytest.raises(nz.NoiseError):
        nz.osc_rate_psd(hp, hn[:8], sdd, sdd, z, sdd, z, z)


def test_fit_flicker_recovers_a_and_b():
    f = np.logspace(3, 6, 7)
    a, b = 4e-22, 4e-16
    got = nz.fit_flicker(f, a + b / f)
    assert got[0] == pytest.approx(a, rel=1e-6, abs=0)
    assert got[1] == pytest.approx(b, rel=1e-6, abs=0)


# --- the filter, the coil, the reference ---------------------------------

def test_filter_noise_transfers_limits():
    r1, c1, c2, r3, c3 = 16e3, 30e-12, 0.8e-12, 10.8e3, 0.8e-12
    h1, h3 = nz.filter_noise_transfers(2j * math.pi * 1e3, r1, c1, c2, r3, c3)
    assert abs(h1) == pytest.approx(c1 / (c1 + c2 + c3), rel=1e-3, abs=0)
    assert abs(h3) == pytest.approx((c1 + c2) / (c1 + c2 + c3), rel=1e-3, abs=0)
    h1h, h3h = nz.filter_noise_transfers(2j * math.pi * 1e10, r1, c1, c2, r3, c3)
    assert abs(h1h) < 1e-3 and abs(h3h) < 1e-2


def test_coil_effective_inductance_and_loss():
    s_diff, s_node, l_eff = nz.coil_noise(4.0e9, 300.0)
    assert l_eff == pytest.approx(1.21e-9, rel=0.01, abs=0)       # analog/coil.spice's figure
    w = 2 * math.pi * 4e9
    assert s_diff == pytest.approx(4 * nz.K_B * 300 * 2.89 / (2.89 ** 2 + (w * 1.2e-9) ** 2), rel=1e-9, abs=0)
    assert s_node > 0


def test_reference_assumption_levels():
    l10k = 10 * math.log10(nz.ref_psd(np.array([1e4]))[0] / 2)
    lfloor = 10 * math.log10(nz.ref_psd(np.array([1e8]))[0] / 2)
    assert l10k == pytest.approx(-140.0, abs=0.2, rel=0)
    assert lfloor == pytest.approx(-155.0, abs=0.1, rel=0)


# --- files ------------------------------------------------------------------

def test_read_spectrum_good_file():
    f, s2, _ = nz.read_spectrum(CASES / "white_2e-11.txt")
    assert list(f) == [1e3, 1e4, 1e5, 1e6]
    assert np.allclose(s2, 4e-22, rtol=1e-9, atol=0)


@pytest.mark.parametrize("name", ["garbled.txt", "ragged.txt", "missing.txt"])
def test_read_spectrum_bad_files_fail(name):
    with pytest.raises(nz.NoiseError):
        nz.read_spectrum(CASES / name)


def test_interpolation_outside_the_data_fails():
    with pytest.raises(nz.NoiseError):
        nz.loglog_interp([1e10], [1e3, 1e9], [1.0, 1.0])


def test_stage_jitter_psd_direct_and_folded():
    fv = np.array([1e3, 1e11])
    sv = np.array([1e-16, 1e-16])                # white, V^2/Hz
    slope, fs = 5e9, 2e9
    got = nz.stage_jitter_psd(np.array([1e6]), fv, sv, slope, fs)[0]
    folded = 1e-16 * (1e11 - 1e9) / 1e9          # what lies above fs/2, over 0 .. fs/2
    assert got == pytest.approx((1e-16 + folded) / slope ** 2, rel=1e-9, abs=0)
    # twice the slope, a quarter of the PSD
    assert nz.stage_jitter_psd(np.array([1e6]), fv, sv, 2 * slope, fs)[0] == pytest.approx(got / 4, rel=1e-9, abs=0)
    with pytest.raises(nz.NoiseError):
        nz.stage_jitter_psd(np.array([1e6]), np.array([1e3, 5e8]), np.array([1e-16, 1e-16]), slope, fs)


def test_flicker_scale_in_both_orders():
    # the shortfall of the ISF's prediction scales the flicker term up, never down
    assert nz.flicker_scale(-0.8e12, -0.4e12) == pytest.approx(4.0, rel=1e-9, abs=0)
    assert nz.flicker_scale(-0.4e12, -0.8e12) == 1.0
    assert nz.flicker_scale(0.8e12, -0.4e12) == pytest.approx(4.0, rel=1e-9, abs=0)
    with pytest.raises(nz.NoiseError):
        nz.flicker_scale(1e12, 0.0)
    with pytest.raises(nz.NoiseError):
        nz.flicker_scale(float("nan"), 1e12)


def test_isf_fit_separates_the_drift_from_the_response():
    k = np.arange(34)
    x = 2 * math.pi * ((k * 12.618) % 1.0)
    signs = np.where(k % 2 == 0, 1.0, -1.0)
    q = 10e-15
    h = 2.3e11 * np.sin(x - 0.4) + 3e10                 # rad/C, DC 3e10
    drift = 4e-4 + 2e-4 * (k / 33.0)                   # rad a step, either sign
    coef = nz.isf_fit(x, signs * q * h + drift, signs, q)
    rms, dc = nz.isf_stats(coef)
    assert dc == pytest.approx(3e10, rel=1e-6, abs=0)
    assert rms == pytest.approx(math.sqrt(3e10 ** 2 + 2.3e11 ** 2 / 2), rel=1e-6, abs=0)
    # kicks of one sign cannot tell the drift from the DC: it moves by drift / q
    coef_plain = nz.fourier_fit(x, (q * h + drift) / q)
    assert nz.isf_stats(coef_plain)[1] == pytest.approx(3e10 + 5e-4 / q, rel=1e-3, abs=0)
    with pytest.raises(nz.NoiseError):
        nz.isf_fit(x, signs * q * h, np.ones(34), q)   # one sign: drift and DC inseparable
    with pytest.raises(nz.NoiseError):
        nz.isf_fit(x, signs * q * h, signs * 2, q)


def test_characteriser_is_the_running_script_when_it_dispatches(monkeypatch):
    import sys
    import types
    fake = types.ModuleType("__main__")
    fake.__file__ = str(nz.ROOT / "model" / "characterise.py")
    monkeypatch.setitem(sys.modules, "__main__", fake)
    assert nz._ch() is fake
    other = types.ModuleType("__main__")
    other.__file__ = str(nz.ROOT / "model" / "noise.py")
    monkeypatch.setitem(sys.modules, "__main__", other)
    assert nz._ch().__name__ == "model.characterise"


# --- the budget's composition (budget, at_phase, bench_noise) ----------------
#
# tests/cases/noise/budget_case.json: flat spectra and a constant open loop
# G = g0 = 3 at the case's point (T = G / (1 + G) = 0.75, E = 1 / (1 + G) =
# 0.25), which stands in for model/bands.py open_loop; it scales as Icp KVCO
# / N, so a wrong N, Icp or KVCO handed to it moves T and E. Every source's
# PSD then has a closed form, written out here apart from the product's code.

TWO_PI = 2 * math.pi


def _case():
    c = json.loads((CASES / "budget_case.json").read_text())
    op = dict(c["op"], filt=tuple(c["op"]["filt"]))
    cpn = {k: np.array(v, dtype=float) for k, v in c["cpn"].items()}
    osc = dict(c["osc"])
    osc["fg"], osc["sg"] = np.array(osc["fg"]), np.array(osc["sg"])
    buf = osc.pop("buf")
    osc["stages"] = _stages(buf)
    return c, op, cpn, osc, np.array(c["f_hz"])


# each stage of the case: the case's flat 1e-16 (V or A)^2/Hz spectrum to
# 100 GHz, a gain and an input slope of its own, so that a stage put in
# another's role, or its gain or slope taken for another's, moves a figure
STAGE_CASE = {"divq": (2.0, 20e9), "buf_out": (0.5, 6e9), "divf": (1.5, 5e9), "buf_fb": (0.6, 8e9),
              "tspc1": (3.0, 14e9), "tspc2": (2.5, 12e9), "tspc3": (4.0, 13e9)}


def _stages(buf, names=tuple(STAGE_CASE)):
    return {k: {"gain": STAGE_CASE[k][0] * buf["gain"] / 2.0, "f": np.array(buf["f"], dtype=float),
                "s": np.array(buf["s"], dtype=float), "slope": STAGE_CASE[k][1], "f_sig": 1e9, "edges": 4}
            for k in names}


@pytest.fixture
def const_loop(monkeypatch):
    """model/bands.py open_loop replaced by G = g0 (Icp / 100 uA) (KVCO / 50 MHz/V) (32 / N)."""
    from model import bands
    seen = []

    def fake(s, icp, kvco, n, filt, pz=None):
        seen.append((icp, kvco, n, filt, pz))
        return np.full(np.shape(s), 3.0 * (icp / 100e-6) * (kvco / 50e6) * (32 / n), dtype=complex)
    monkeypatch.setattr(bands, "open_loop", fake)
    return seen


def _lf_by_nodes(f, r1, c1, c2, r3, c3):
    """|H1|^2, |H3|^2 from the series noise voltages of R1 and R3 to vtune, the
    pump node open: the two nodal equations solved numerically at each f."""
    h1, h3 = [], []
    for fk in f:
        s = TWO_PI * 1j * fk
        y1, g3, y2, y3 = 1 / (r1 + 1 / (s * c1)), 1 / r3, s * c2, s * c3
        y = np.array([[y1 + y2 + g3, -g3], [-g3, g3 + y3]])
        h1.append(np.linalg.solve(y, [y1, 0])[1])
        h3.append(np.linalg.solve(y, [-g3, g3])[1])
    return np.abs(np.array(h1)) ** 2, np.abs(np.array(h3)) ** 2


def _expected(op, f, pz=None):
    """Each source's PSD at 4.0 GHz for the case, by hand."""
    t2, e2 = 0.75 ** 2, 0.25 ** 2
    kpd = (TWO_PI * 32 / 100e-6) ** 2           # (2 pi N / Icp)^2 = (2.0106e6 rad/A)^2 = 4.0426e12
    d = 0.1
    s_cp_i = d * 1e-22 + (1 - d) * 4e-24       # 1.36e-23 A^2/Hz (the white on-level by d, off by 1 - d)
    out = {"cp": np.full(len(f), s_cp_i * kpd * t2)}
    # into the pump: d^2 gain^2 S = 0.01 x 0.25 x 1e-24; into the oscillator:
    # (df/dI)^2 S / f^2 = (2e12)^2 1e-24 / f^2 = 4 / f^2, by E^2
    out["bias"] = 0.01 * 0.25 * 1e-24 * kpd * t2 + (2e12) ** 2 * 1e-24 / f ** 2 * e2
    r1, c1, c2, r3, c3 = op["filt"]
    a1, a3 = _lf_by_nodes(f, r1, c1, c2, r3, c3)
    p2 = 1.0 if pz is None else (1 + (f / pz[0]) ** 2) / (1 + (f / pz[1]) ** 2)
    kt4 = 4 * 1.380649e-23 * 300.0
    out["lf_r1"] = kt4 * r1 * a1 * (50e6 / f) ** 2 * p2 * e2
    out["lf_r3"] = kt4 * r3 * a3 * (50e6 / f) ** 2 * p2 * e2
    out["lf"] = out["lf_r1"] + out["lf_r3"]
    out["vco_free"] = (1e3 + 1e9 / f) / (TWO_PI * f) ** 2 + (50e6) ** 2 * 1e-18 / f ** 2
    out["vco"] = out["vco_free"] * e2
    out["ref"] = 32 ** 2 * 2 * (1e-14 * (1e4 / f) ** 2 + 10 ** -15.5) * t2
    # a stage: (S + the part above fs / 2 folded into 0 .. fs / 2) / (gain x
    # slope)^2, at the 2.0 GHz phase (2 pi 2 GHz)^2; the feedback stages by
    # |T|^2 (edge at fref), the phase buffer as it is (edge at 2 GHz), the
    # quadrature divider its direct and 2 GHz-folded part by |E|^2, the rest
    # of its fref-folded part by |T|^2
    def timing(name, fs):
        g, sl = STAGE_CASE[name]
        return (1e-16 + 1e-16 * (1e11 - fs / 2) / (fs / 2)) / (g * sl) ** 2
    w2 = (TWO_PI * 2e9) ** 2
    st = {k: np.full(len(f), w2 * timing(k, 125e6) * t2) for k in ("divf", "buf_fb", "tspc1", "tspc2", "tspc3")}
    st["buf_out"] = np.full(len(f), w2 * timing("buf_out", 2e9))
    g, sl = STAGE_CASE["divq"]
    a_ph = 1e-16 * (1e11 - 1e9) / 1e9 / (g * sl) ** 2
    a_fb = 1e-16 * (1e11 - 62.5e6) / 62.5e6 / (g * sl) ** 2
    st["divq"] = np.full(len(f), w2 * ((1e-16 / (g * sl) ** 2 + a_ph) * e2 + (a_fb - a_ph) * t2))
    out["stages"] = st
    out["div"] = 4 * sum(st.values())
    return out


def test_budget_known_answers(const_loop):
    c, op, cpn, osc, f = _case()
    got = nz.budget(op, cpn, osc, f)
    want = _expected(op, f)
    # the pump's figure by hand: 1.36e-23 x 4.0426e12 x 0.5625 = 3.0926e-11 rad^2/Hz
    assert want["cp"][0] == pytest.approx(3.0926e-11, rel=1e-4, abs=0)
    for k in ("cp", "bias", "lf", "vco", "vco_free", "ref", "div"):
        assert np.allclose(got[k], want[k], rtol=1e-9, atol=0), k
    assert set(got["stages"]) == set(STAGE_CASE)
    for k in STAGE_CASE:
        assert np.allclose(got["stages"][k], want["stages"][k], rtol=1e-9, atol=0), k
    # integer mode: no modulator, no phase-switching stage
    assert "dsm" not in got and "phsel" not in got
    # the loop was asked at the case's Icp, KVCO and N = 32
    assert {x[:3] for x in const_loop} == {(100e-6, 50e6, 32)}


def test_budget_case_tells_each_term_apart():
    # the case is made so that each slip moves a figure by far more than the
    # tolerance: R3's share of the filter's noise (two thirds and more), and
    # the bias term's two paths (the oscillator's below 1 MHz, the pump's at
    # 40 MHz)
    c, op, cpn, osc, f = _case()
    w = _expected(op, f)
    assert np.max(w["lf_r3"] / w["lf"]) > 0.2
    share_osc = (4 / f ** 2 * 0.0625) / w["bias"]
    assert share_osc[0] > 0.5 and share_osc[-1] < 0.5


@pytest.mark.parametrize("pz", [(1e6, 4e6), (4e6, 1e6)])
def test_budget_tuning_pair_in_the_filter_term(const_loop, pz):
    # the filter's noise reaches the oscillator through the tuning path's pair
    # (1 + s/wz) / (1 + s/wp): at 10 MHz |P|^2 = 101 / 7.25 = 13.9, swapped 0.072
    c, op, cpn, osc, f = _case()
    op = dict(op, pz=pz)
    got = nz.budget(op, cpn, osc, f)
    assert np.allclose(got["lf"], _expected(op, f, pz)["lf"], rtol=1e-9, atol=0)
    # the pump, the reference and the oscillator do not see it (G is held here)
    assert np.allclose(got["cp"], _expected(op, f)["cp"], rtol=1e-9, atol=0)


@pytest.mark.parametrize("dfdi", [1e12, 2e12, 4e12])
def test_budget_bias_goes_with_dfdi_squared(const_loop, dfdi):
    c, op, cpn, osc, f = _case()
    got = nz.budget(op, cpn, dict(osc, dfdi=dfdi), f)
    want = 0.01 * 0.25 * 1e-24 * (TWO_PI * 32 / 100e-6) ** 2 * 0.5625 + dfdi ** 2 * 1e-24 / f ** 2 * 0.0625
    assert np.allclose(got["bias"], want, rtol=1e-9, atol=0)


@pytest.mark.parametrize("key,bad", [("s_off", [4e-24, float("nan")]), ("s_bias_vco", [1e-24, 0.0]),
                                     ("f", [1e5, 1e9])])
def test_budget_fails_on_a_garbled_or_short_spectrum(const_loop, key, bad):
    # a non-finite or zero density, or a spectrum that does not reach 10 kHz
    c, op, cpn, osc, f = _case()
    cpn[key] = np.array(bad)
    with pytest.raises(nz.NoiseError):
        nz.budget(op, cpn, osc, f)


def test_at_phase_is_a_quarter():
    # each 2.0 GHz phase has half the 4.0 GHz phase: its PSD a quarter (-6.02 dB)
    out = {k: np.array([4e-10, 8e-12]) * (i + 1) for i, k in enumerate(nz.SOURCES)}
    ph = nz.at_phase(out)
    assert set(ph) == set(nz.SOURCES)
    for i, k in enumerate(nz.SOURCES):
        base = np.array([1e-10, 2e-12]) * (i + 1)
        assert np.allclose(ph[k], base, rtol=1e-12, atol=0), k
    assert 10 * math.log10(ph["cp"][0] / out["cp"][0]) == pytest.approx(-6.0206, abs=1e-4, rel=0)


def test_phase_noise_in_dbc_and_jitter_at_the_phase():
    # L = S_phi / 2: S_phi = 2e-10 rad^2/Hz is -100 dBc/Hz
    assert float(nz.l_dbc(2e-10)) == pytest.approx(-100.0, abs=1e-9, rel=0)
    # the jitter's carrier is the 2.0 GHz phase by default: a white 1e-12 rad^2/Hz
    # over 10 kHz .. 40 MHz is sqrt(1e-12 x 39.99e6) / (2 pi 2e9) = 503.2 fs
    f = np.array([1e3, 1e9])
    rj = nz.jitter_rms_s(f, [1e-12, 1e-12])
    assert rj == pytest.approx(math.sqrt(1e-12 * 39.99e6) / (TWO_PI * 2e9), rel=1e-9, abs=0)
    assert rj == pytest.approx(503.2e-15, rel=1e-4, abs=0)
    # the same oscillator read at 4.0 GHz (its PSD four times the phase's) gives
    # the same time jitter: the conversion is a quarter, not a half
    ph = nz.at_phase({k: np.array([4e-12, 4e-12]) for k in nz.SOURCES})
    expect = nz.jitter_rms_s(f, [4e-12, 4e-12], 4e9)
    assert nz.jitter_rms_s(f, ph["cp"]) == pytest.approx(expect, rel=1e-9, abs=0)


def _fake_bench(monkeypatch, tmp_path):
    """bench_noise on the case: every deck replaced by the case's figures."""
    import types
    from model import bands
    c, op, cpn, osc, f = _case()
    emitted = {}
    ch = types.SimpleNamespace(
        CharError=RuntimeError,
        read_loop_band=lambda corner: 7,
        read_pump_table=lambda: {7: 12},
        characterise_band=lambda corner, run_dir, band: {"c_load": lambda v: 0.0, "iup": None,
                                                         "idn": None, "pz": op["pz"]},
        char_cp_gain=lambda *a, **k: None,
        char_pfd=lambda run_dir: (None, *c["pfd_widths_s"]),
        emit=lambda pairs: emitted.update(dict(pairs)))
    monkeypatch.setattr(nz, "_ch", lambda: ch)
    monkeypatch.setattr(bands, "vt_for", lambda chk, band, fo: 0.9)
    monkeypatch.setattr(bands, "with_gain", lambda chk, g: chk)
    monkeypatch.setattr(bands, "kvco_at", lambda chk, band, vt: op["kvco_hz_v"])
    monkeypatch.setattr(bands, "icp_of", lambda chk, code, vt: op["icp_a"])
    monkeypatch.setattr(bands, "filter_at", lambda chk, vt: op["filt"])
    monkeypatch.setattr(bands, "point_figures", lambda *a: {"bw_hz": 2e6})
    # the oscillator's runs: a frequency per run (the bias runs at 0.95 and 1.05
    # of the bias), an ISF constant over the cycle (c0), flat point spectra
    runs = c["bias_runs_hz"]
    monkeypatch.setattr(nz, "run_osc", lambda run_dir, sub, *a, **k: (sub,))
    monkeypatch.setattr(nz, "freq_of", lambda sub: runs[sub])
    c0 = 1e10
    ph16 = TWO_PI * np.arange(16) / 16
    coef = (c0, np.zeros(nz.N_HARM), np.zeros(nz.N_HARM))
    monkeypatch.setattr(nz, "isf_from_run", lambda *a: (coef, None, None, 0.25e-9,
                                                        (ph16, np.zeros(16), np.zeros(16)), 0.5))
    flat = {"white": [1e-24] * 16, "flick": [0.0] * 16}
    # the ISF's df/dI, mean(hp dIp + hn dIn) / 2 pi, equal to the bias runs' 2e12
    didc = np.full(16, 2e12 * math.pi / c0)
    opn = {"p": flat, "n": flat, "c": flat, "d": flat, "didc": {"p": didc, "n": didc}}
    monkeypatch.setattr(nz, "run_osc_op", lambda *a: (opn, (osc["fg"], osc["sg"])))
    monkeypatch.setattr(nz, "run_cp_noise", lambda *a: dict(cpn, fig={"i_bias_vco_a": 100e-6, "i_bias_cml_a": 50e-6,
                                                                     "i_bias_cp_a": 20e-6, "iref_cp_used_a": 20e-6}))
    monkeypatch.setattr(nz, "tank_levels", lambda *a: (0.95, 0.6, 4e9))
    monkeypatch.setattr(nz, "run_div_chain", lambda run_dir, v, a, fo: {"tank": (v, a, fo)})
    monkeypatch.setattr(nz, "run_stage_noise", lambda run_dir, pts: dict(osc["stages"]))
    monkeypatch.setattr(nz, "netlist_has_phsel", lambda: False)
    monkeypatch.setenv("SIGNOFF_TEMP", "26.85")
    return emitted


def test_bench_noise_composes_its_figures(monkeypatch, tmp_path, const_loop):
    emitted = _fake_bench(monkeypatch, tmp_path)
    total = nz.bench_noise("typical", tmp_path)
    c, op, cpn, osc, f = _case()
    # df/dI from the bias runs: 20 MHz over 10 uA (0.95 to 1.05 of 100 uA) = 2 MHz/uA
    assert emitted["vco_dfdi_mhz_ua"] == pytest.approx(2.0, rel=1e-9, abs=0)
    assert emitted["vco_dfdi_isf_mhz_ua"] == pytest.approx(2.0, rel=1e-9, abs=0)
    assert emitted["vco_flicker_scale"] == pytest.approx(1.0, rel=1e-9, abs=0)
    assert emitted["pfd_on_share"] == pytest.approx(0.1, rel=1e-9, abs=0)
    # the pump's jitter at the 2.0 GHz phase: its flat 3.0926e-11 rad^2/Hz at 4 GHz,
    # a quarter at the phase, over 10 kHz .. 40 MHz: sqrt(7.7314e-12 x 39.99e6)
    # / (2 pi 2e9) = 1.3993 ps
    w = _expected(op, f)
    span = 40e6 - 10e3
    rj_cp = math.sqrt(w["cp"][0] / 4 * span) / (TWO_PI * 2e9)
    assert rj_cp == pytest.approx(1.3993e-12, rel=1e-4, abs=0)
    assert emitted["rj_cp_ps"] == pytest.approx(rj_cp * 1e12, rel=1e-9, abs=0)
    # the bias: the pump's white part and the oscillator's 0.25 / f^2 (at 4 GHz)
    p1 = 0.01 * 0.25 * 1e-24 * (TWO_PI * 32 / 100e-6) ** 2 * 0.5625
    a2 = (2e12) ** 2 * 1e-24 * 0.0625
    rj_bias = math.sqrt((p1 * span + a2 * (1 / 10e3 - 1 / 40e6)) / 4) / (TWO_PI * 2e9)
    # (a white part plus a 1/f^2 part is no single power law: the bench's
    # log-log integration on its 501 points is within 2e-7 of the closed form)
    assert emitted["rj_bias_ps"] == pytest.approx(rj_bias * 1e12, rel=1e-5, abs=0)
    # the reference: 32^2 x 2 (1e-14 (1e4/f)^2 + 10^-15.5) x 0.5625, a quarter at the phase
    a_ref = 32 ** 2 * 2 * 1e-14 * 1e8 * 0.5625
    w_ref = 32 ** 2 * 2 * 10 ** -15.5 * 0.5625
    rj_ref = math.sqrt((a_ref * (1 / 10e3 - 1 / 40e6) + w_ref * span) / 4) / (TWO_PI * 2e9)
    assert emitted["rj_ref_ps"] == pytest.approx(rj_ref * 1e12, rel=1e-5, abs=0)
    # the total is the sources' root sum of squares, in seconds returned and ps printed
    rss = math.sqrt(sum(emitted[f"rj_{k}_ps"] ** 2 for k in nz.SOURCES))
    assert emitted["rj_ps"] == pytest.approx(rss, rel=1e-12, abs=0)
    assert total * 1e12 == pytest.approx(rss, rel=1e-12, abs=0)
    # the phase noise printed is at the 2.0 GHz phase; the free oscillator's at 4.0 GHz.
    # The oscillator here: the ISF c0 = 1e10 rad/C on both nodes (a = 2 c0, b = 0)
    # against 1e-24 A^2/Hz of common-mode current: 4 c0^2 1e-24 = 4e-4; the coil's
    # substrate branches (400 ohm, 30 fF, each node): 2 c0^2 4kT Re(Y) at 4 GHz,
    # Re(Y) = 400 / (400^2 + (1 / (2 pi 4e9 30e-15))^2) = 2.085e-4 S, 6.91e-4;
    # the varactor gates: KVCO^2 1e-18 / f^2
    xc = 1 / (TWO_PI * 4e9 * 30e-15)
    white = 4 * 1e20 * 1e-24 + 2 * 1e20 * 4 * 1.380649e-23 * 300.0 * 400 / (400 ** 2 + xc ** 2)
    assert white == pytest.approx(1.0908e-3, rel=1e-3, abs=0)
    f1 = np.array([1e6])
    vco_free = white / (TWO_PI * 1e6) ** 2 + 50e6 ** 2 * 1e-18 / 1e6 ** 2
    assert emitted["vco_free_pn_1mhz_dbc_hz"] == pytest.approx(10 * math.log10(vco_free / 2), abs=1e-6, rel=0)
    w1 = _expected(op, f1)
    tot = (w1["cp"] + w1["bias"] + w1["lf"] + vco_free * 0.0625 + w1["ref"] + w1["div"])[0] / 4
    assert emitted["pn_1mhz_dbc_hz"] == pytest.approx(10 * math.log10(tot / 2), abs=1e-6, rel=0)
    csv = (tmp_path / "phase_noise.csv").read_text().splitlines()
    assert csv[0].startswith("f_hz,l_total_dbc_hz") and len(csv) == 502
    # each stage by name, at the phase; the divider term is their sum
    for k in STAGE_CASE:
        assert emitted[f"rj_st_{k}_ps"] == pytest.approx(
            nz.jitter_rms_s(f, w["stages"][k]) * 1e12, rel=1e-9, abs=0), k
    assert emitted["rj_div_ps"] == pytest.approx(nz.jitter_rms_s(f, w["div"] / 4) * 1e12, rel=1e-9, abs=0)
    # without the phase-switching stage in the netlist the fractional total is
    # not printed (the figure would leave out one of its sources), its parts are
    assert "rj_frac_ps" not in emitted and "rj_frac_phsel_ps" not in emitted
    assert emitted["rj_frac_dsm_ps"] > 0 and "rj_frac_without_phsel_ps" in emitted
    parts = [emitted[f"rj_frac_{k}_ps"] for k in nz.FRAC_SOURCES if k != "phsel"]
    assert emitted["rj_frac_without_phsel_ps"] == pytest.approx(math.sqrt(sum(x * x for x in parts)),
                                                                rel=1e-12, abs=0)
    assert (tmp_path / "phase_noise_frac.csv").exists()


def test_bench_noise_with_the_phase_switching_stage(monkeypatch, tmp_path, const_loop):
    # with phsel in the netlist its own term is in both modes (it carries the
    # feedback edge in either), and the fractional total is printed
    emitted = _fake_bench(monkeypatch, tmp_path)
    c, op, cpn, osc, f = _case()
    ps = {"gain": 1.0, "f": np.array([1e3, 1e11]), "s": np.array([1e-16, 1e-16]), "slope": 7e9,
          "f_sig": 2e9, "edges": 4}
    monkeypatch.setattr(nz, "netlist_has_phsel", lambda: True)
    monkeypatch.setattr(nz, "run_phsel_noise", lambda run_dir, pts: ps)
    nz.bench_noise("typical", tmp_path)
    # the stage as a feedback stage: (1e-16 + 1e-16 (1e11 - 62.5e6) / 62.5e6) / 7e9^2 x
    # (2 pi 2 GHz)^2 x |T|^2 (N = 31.84 in fractional mode: G = 3 x 32 / 31.84)
    g = 3.0 * 32 / 31.84
    t2 = (g / (1 + g)) ** 2
    want = (TWO_PI * 2e9) ** 2 * 1e-16 * (1 + (1e11 - 62.5e6) / 62.5e6) / 7e9 ** 2 * t2
    assert emitted["rj_frac_phsel_ps"] == pytest.approx(
        math.sqrt(want * (40e6 - 10e3)) / (TWO_PI * 2e9) * 1e12, rel=1e-6, abs=0)
    assert "rj_st_phsel_ps" in emitted and "rj_frac_st_phsel_ps" in emitted
    parts = [emitted[f"rj_frac_{k}_ps"] for k in nz.FRAC_SOURCES]
    assert emitted["rj_frac_ps"] == pytest.approx(math.sqrt(sum(x * x for x in parts)), rel=1e-12, abs=0)
    assert "rj_frac_without_phsel_ps" not in emitted


def test_bench_noise_fails_on_a_pfd_share_out_of_range(monkeypatch, tmp_path, const_loop):
    # a PFD pulse of half the reference period or more is no usable share
    emitted = _fake_bench(monkeypatch, tmp_path)
    ch = nz._ch()
    monkeypatch.setattr(ch, "char_pfd", lambda run_dir: (None, 4e-9, 4e-9))
    with pytest.raises(nz.NoiseError):
        nz.bench_noise("typical", tmp_path)
    assert "rj_ps" not in emitted


# --- the modulator's quantisation noise (fractional mode) -------------------

def _mash111(alpha_word, bits, n):
    """A MASH 1-1-1 written out here apart from the product: y in -3..+4, and
    the phase p_k = sum (y_i - alpha) in steps."""
    m = 1 << bits
    a1 = a2 = a3 = 0
    c2d = c3d = c3dd = 0
    y = np.zeros(n)
    for k in range(n):
        a1 += alpha_word
        c1, a1 = a1 >= m, a1 % m
        a2 += a1
        c2, a2 = a2 >= m, a2 % m
        a3 += a2
        c3, a3 = a3 >= m, a3 % m
        y[k] = int(c1) + (int(c2) - c2d) + (int(c3) - 2 * c3d + c3dd)
        c2d, c3dd, c3d = int(c2), c3d, int(c3)
    return y, np.cumsum(y - alpha_word / m)


def test_dsm_psd_holds_the_mash_phase_variance():
    # a MASH 1-1-1's phase p = e3[k] - 2 e3[k-1] + e3[k-2] has variance
    # (1 + 4 + 1) / 12 = 0.5 steps^2: the PSD integrated over 0 .. fref / 2
    # gives (2 pi 0.5)^2 x 0.5 = 4.9348 rad^2 (a factor 2 in the step gives
    # 4x, the two-sided density half, order 2 gives (1 + 1) / 12)
    fref = 125e6
    f = np.linspace(0, fref / 2, 200001)
    s = nz.dsm_phase_psd(f)
    var = float(np.trapezoid(s, f)) if hasattr(np, "trapezoid") else float(np.trapz(s, f))
    assert var == pytest.approx((2 * math.pi * 0.5) ** 2 * 0.5, rel=1e-6, abs=0)
    assert var == pytest.approx(4.9348, rel=1e-4, abs=0)
    # the modulator itself at alpha = 0.32 (24 bits): y in -3..+4, mean alpha,
    # and its phase's variance within 3 % of 0.5 steps^2
    y, p = _mash111(round(0.32 * 2 ** 24), 24, 40000)
    assert y.min() >= -3 and y.max() <= 4
    assert float(np.mean(y)) == pytest.approx(0.32, rel=1e-3, abs=0)
    p = p[100:] - np.mean(p[100:])
    assert float(np.var(p)) == pytest.approx(0.5, rel=0.03, abs=0)


def test_dsm_psd_shape_against_the_modulator():
    # the simulated phase's spectrum, averaged over bands, follows the
    # formula's |2 sin(pi f / fref)|^4 (a wrong order is off by 10x and more
    # in the lowest band)
    fref = 125e6
    y, p = _mash111(round(0.32 * 2 ** 24), 24, 1 << 16)
    p = p - np.mean(p)
    n = len(p)
    win = np.hanning(n)
    spec = np.abs(np.fft.rfft(p * win)) ** 2 / (fref * np.sum(win ** 2)) * 2    # steps^2/Hz, one-sided
    fk = np.fft.rfftfreq(n, 1 / fref)
    model = nz.dsm_phase_psd(fk) / (2 * math.pi * 0.5) ** 2                      # steps^2/Hz
    for lo, hi in ((2e6, 4e6), (8e6, 16e6), (30e6, 60e6)):
        sel = (fk >= lo) & (fk < hi)
        assert float(np.mean(spec[sel]) / np.mean(model[sel])) == pytest.approx(1.0, rel=0.25, abs=0), (lo, hi)


def test_dsm_through_an_ideal_low_pass_against_the_closed_form(monkeypatch):
    # the loop replaced by an ideal low-pass of 2 MHz (T = 1 below, 0 above):
    # the modulator's term at the 2.0 GHz phase is the closed form of
    # (2 pi 0.5)^2 2 / (12 fref) 16 sin^4(pi f / fref) over 10 kHz .. 2 MHz,
    # a quarter of it at the phase (the 4.0 to 2.0 GHz conversion), over
    # 2 pi 2 GHz
    from model import bands
    fc = 2e6
    seen = []

    def ideal(s, icp, kvco, n, filt, pz=None):
        seen.append(n)
        fa = np.abs(np.asarray(s)) / (2 * math.pi)
        return np.where(fa <= fc, 1e12, 1e-12).astype(complex)
    monkeypatch.setattr(bands, "open_loop", ideal)
    c, op, cpn, osc, _ = _case()
    f = np.unique(np.concatenate((np.logspace(3, 8, 501), [fc, fc * (1 + 1e-7)])))
    out = nz.budget(op, cpn, osc, f, n=nz.N_FRAC, frac=True)
    assert seen == [31.84]
    fref = 125e6
    x = math.pi / fref

    def i16(a, b):          # the integral of 16 sin^4(pi f / fref) df from a to b
        return 16 * (3 / 8 * (b - a) - (math.sin(2 * x * b) - math.sin(2 * x * a)) / (4 * x)
                     + (math.sin(4 * x * b) - math.sin(4 * x * a)) / (32 * x))
    var4 = (2 * math.pi * 0.5) ** 2 * 2 / (12 * fref) * i16(10e3, fc)
    want = math.sqrt(var4 / 4) / (2 * math.pi * 2e9)
    got = nz.jitter_rms_s(f, nz.at_phase(out, nz.FRAC_SOURCES)["dsm"])
    assert got == pytest.approx(want, rel=2e-3, abs=0)
    # the figure by hand (f^4 in place of sin^4: 9.87 x 1.333e-9 x
    # (2 pi / fref)^4 x 2e6^5 / 5 = 5.376e-7 rad^2 at 4 GHz; sin^4 against f^4 is
    # 0.1 % lower at 2 MHz)
    assert var4 == pytest.approx(5.376e-7, rel=0.005, abs=0)
    # no phase-switching stage among the stages: its term is zero, not absent
    assert np.all(out["phsel"] == 0)


# --- each stage's conversion -----------------------------------------------

def test_stage_timing_parts_gain_slope_and_folding():
    fv = np.array([1e3, 1e11])
    sv = np.array([1e-16, 1e-16])
    d, a = nz.stage_timing_parts(np.array([1e6]), fv, sv, 0.5, 6e9, 2e9)
    # slope at the figure = gain x input slope = 3 V/ns
    assert d[0] == pytest.approx(1e-16 / 3e9 ** 2, rel=1e-9, abs=0)
    assert a == pytest.approx(1e-16 * (1e11 - 1e9) / 1e9 / 3e9 ** 2, rel=1e-9, abs=0)
    # a gain half as large (one side driven) is four times the PSD
    d2, a2 = nz.stage_timing_parts(np.array([1e6]), fv, sv, 0.25, 6e9, 2e9)
    assert d2[0] == pytest.approx(4 * d[0], rel=1e-9, abs=0) and a2 == pytest.approx(4 * a, rel=1e-9, abs=0)
    # the same as stage_jitter_psd at the slope gain x slope_in
    assert d[0] + a == pytest.approx(nz.stage_jitter_psd(np.array([1e6]), fv, sv, 3e9, 2e9)[0], rel=1e-12, abs=0)
    for bad in ((0.0, 6e9), (0.5, 0.0), (float("nan"), 6e9), (0.5, -1e9)):
        with pytest.raises(nz.NoiseError):
            nz.stage_timing_parts(np.array([1e6]), fv, sv, bad[0], bad[1], 2e9)


def test_sine_diff_slope_is_both_sides():
    # two antiphase sines of 0.26 V peak at 2 GHz: 2 x 2 pi 2e9 x 0.26 = 6.535 V/ns
    assert nz.sine_diff_slope(0.26, 2e9) == pytest.approx(6.5345e9, rel=1e-4, abs=0)
    with pytest.raises(nz.NoiseError):
        nz.sine_diff_slope(0.0, 2e9)


F0 = 4e9
VDD = 1.8


def _chain_waves(t_end=26e-9, dt=1e-12, drop=None, q1_falling=False):
    """Synthetic waveforms of benches/noise_div.sp with known slopes and
    levels: every pair two antiphase sines, each CMOS node a sine about
    vdd / 2."""
    t = np.arange(0, t_end, dt)
    w = lambda f, d=0.0: 2 * math.pi * f * (t - d)
    v = {"time": t}
    v["v(tp)"], v["v(tn)"] = 0.95 + 0.6 * np.sin(w(F0)), 0.95 - 0.6 * np.sin(w(F0))
    v["v(xdivq.ckpi)"], v["v(xdivq.ckni)"] = 1.2 + 0.4 * np.sin(w(F0)), 1.2 - 0.4 * np.sin(w(F0))
    # I rises 30 ps after a clock crossing (one every 125 ps), Q a quarter period later
    v["v(qi)"], v["v(qib)"] = 1.5 + 0.25 * np.sin(w(F0 / 2, 30e-12)), 1.5 - 0.25 * np.sin(w(F0 / 2, 30e-12))
    v["v(qq)"], v["v(qqb)"] = 1.5 + 0.25 * np.sin(w(F0 / 2, 155e-12)), 1.5 - 0.25 * np.sin(w(F0 / 2, 155e-12))
    v["v(xdivf.ckpi)"], v["v(xdivf.ckni)"] = 1.15 + 0.3 * np.sin(w(F0 / 2, 30e-12)), 1.15 - 0.3 * np.sin(w(F0 / 2, 30e-12))
    v["v(fi)"], v["v(fib)"] = 1.3 + 0.3 * np.sin(w(F0 / 4, 70e-12)), 1.3 - 0.3 * np.sin(w(F0 / 4, 70e-12))
    v["v(fq)"], v["v(fqb)"] = 1.3 + 0.3 * np.sin(w(F0 / 4, 320e-12)), 1.3 - 0.3 * np.sin(w(F0 / 4, 320e-12))
    h = VDD / 2
    v["v(fck)"] = h + h * np.sin(w(F0 / 4, 250e-12))
    q1 = h + h * np.sin(w(F0 / 8, 400e-12))
    v["v(xdiv8.q1)"] = -q1 + VDD if q1_falling else q1
    v["v(xdiv8.q2)"] = h + h * np.sin(w(F0 / 16, 600e-12))
    v["v(xdiv8.q3)"] = h - h * np.sin(w(F0 / 32, 900e-12))
    for k in (1, 2, 3):
        v[f"v(xdiv8.x{k}.x)"] = np.full_like(t, 0.1 * k)
    # y of stages 1 and 2 falls 20 and 30 ps after its clock's rising crossing
    v["v(xdiv8.x1.y)"] = h - h * np.sin(w(F0 / 4, 270e-12))
    v["v(xdiv8.x2.y)"] = h - h * np.sin(w(F0 / 8, 430e-12))
    v["v(xdiv8.x3.y)"] = np.full_like(t, 1.7)
    if drop:
        del v[drop]
    return v


def test_stage_points_known_slopes_and_levels():
    pts = nz.stage_points(_chain_waves(), VDD)
    two_pi = 2 * math.pi
    # differential slopes: both sides, 2 x 2 pi f A
    assert pts["divq"]["slope"] == pytest.approx(2 * two_pi * F0 * 0.4, rel=1e-3, abs=0)
    assert pts["divf"]["slope"] == pytest.approx(2 * two_pi * F0 / 2 * 0.3, rel=1e-3, abs=0)
    assert pts["buf_out"]["slope"] == pytest.approx(2 * two_pi * F0 / 2 * 0.25, rel=1e-3, abs=0)
    assert pts["buf_fb"]["slope"] == pytest.approx(2 * two_pi * F0 / 4 * 0.3, rel=1e-3, abs=0)
    # the TSPC stages: their clock's single-ended slope at vdd / 2
    assert pts["tspc1"]["slope"] == pytest.approx(two_pi * F0 / 4 * 0.9, rel=1e-3, abs=0)
    assert pts["tspc2"]["slope"] == pytest.approx(two_pi * F0 / 8 * 0.9, rel=1e-3, abs=0)
    assert pts["tspc3"]["slope"] == pytest.approx(two_pi * F0 / 16 * 0.9, rel=1e-3, abs=0)
    # levels at the launch: the clock crossing 30 ps before I's rising
    # crossing, where qi = 1.5 - 0.25 sin(2 pi 2 GHz 30 ps) = 1.40806 V (a
    # falling crossing taken instead gives 1.59194 V)
    lv = pts["divq"]["levels"]
    assert lv["ip"] == pytest.approx(1.5 - 0.25 * math.sin(two_pi * 2e9 * 30e-12), rel=1e-4, abs=0)
    assert lv["ip"] == pytest.approx(1.40806, rel=1e-4, abs=0)
    assert lv["in"] == pytest.approx(3.0 - lv["ip"], rel=1e-4, abs=0)
    assert lv["ck"] == pytest.approx(1.2, rel=1e-4, abs=0)
    # the Q pair 125 ps behind: qq = 1.5 - 0.25 sin(2 pi 2 GHz 155 ps) = 1.2739 V
    assert lv["qp"] == pytest.approx(1.5 - 0.25 * math.sin(two_pi * 2e9 * 155e-12), rel=1e-4, abs=0)
    assert pts["buf_out"]["levels"]["cm"] == pytest.approx(1.5, rel=1e-4, abs=0)
    assert pts["buf_out"]["levels"]["qq"] == pytest.approx(1.5 - 0.25 * math.sin(two_pi * 2e9 * 125e-12),
                                                           rel=1e-4, abs=0)
    # tspc1 launches at fck's rising crossing 150 ps before q1's: q1 there is
    # 0.9 + 0.9 sin(-2 pi 500 MHz 150 ps) = 0.4955 V; x, y as written
    t1 = pts["tspc1"]["levels"]
    assert t1["q"] == pytest.approx(0.9 + 0.9 * math.sin(-two_pi * 5e8 * 150e-12), rel=1e-3, abs=0)
    assert t1["ck"] == pytest.approx(0.9, rel=1e-3, abs=0)
    assert t1["x"] == pytest.approx(0.1, rel=1e-9, abs=0)
    assert t1["y"] == pytest.approx(0.9 + 0.9 * math.sin(two_pi * 1e9 * 20e-12), rel=1e-3, abs=0)
    # each current figure's integration time: launch to its node's crossing (I:
    # 30 ps; fi: 40 ps after the second divider's clock crossing; y: 20 and
    # 30 ps; q3: 300 ps after q2's rising crossing); none for the buffers
    for k, tau in (("divq", 30e-12), ("divf", 40e-12), ("tspc1", 20e-12), ("tspc2", 30e-12),
                   ("tspc3", 300e-12)):
        assert pts[k]["tau"] == pytest.approx(tau, rel=2e-3, abs=0), k
    assert pts["buf_out"]["tau"] is None and pts["buf_fb"]["tau"] is None
    # tspc3: the edge is q3's falling one (fb's rising edge)
    assert pts["tspc3"]["levels"]["q"] == pytest.approx(
        0.9 - 0.9 * math.sin(two_pi * 125e6 * (-300e-12)), rel=1e-3, abs=0)
    assert pts["tspc3"]["edges"] == 2 and pts["divq"]["edges"] == 32
    # frequencies: each stage's input
    assert pts["divq"]["f_sig"] == pytest.approx(F0, rel=1e-6, abs=0)
    assert pts["tspc3"]["f_sig"] == pytest.approx(F0 / 16, rel=1e-6, abs=0)
    # the parameter lines name every stage's levels and frequency
    lines = "\n".join(nz.stage_param_lines(pts))
    for key in ("q_ip=", "f_qn=", "bo_cm=", "bf_cm=", "t1_y=", "t3_ck=", "f_t3=", ".csparam f_bo"):
        assert key in lines, key


@pytest.mark.parametrize("drop", ["v(xdiv8.q2)", "v(xdivf.ckni)", "time"])
def test_stage_points_fail_on_a_missing_vector(drop):
    with pytest.raises(nz.NoiseError):
        nz.stage_points(_chain_waves(drop=drop), VDD)


def test_stage_points_fail_on_a_stage_that_does_not_switch_or_late_edges():
    w = _chain_waves()
    w["v(xdiv8.q3)"] = np.full_like(w["time"], 0.9)
    with pytest.raises(nz.NoiseError):
        nz.stage_points(w, VDD)
    w = _chain_waves()
    with pytest.raises(nz.NoiseError):          # no edge after the settling time
        nz.stage_points(w, VDD, t_from=30e-9)
    w = _chain_waves()
    w["time"] = w["time"][::-1].copy()
    with pytest.raises(nz.NoiseError):
        nz.stage_points(w, VDD)


def test_stage_terms_each_stage_in_its_role():
    # T = 0.75, E = 0.25: a feedback stage by T^2 (folded at fref), the phase
    # buffer unfiltered (folded at 2 GHz), the quadrature divider in both
    f = np.array([1e4, 1e6, 4e7])
    t_cl = np.full(3, 0.75 + 0j)
    e_cl = np.full(3, 0.25 + 0j)
    st = _stages({"gain": 2.0, "f": [1e3, 1e11], "s": [1e-16, 1e-16]})
    got = nz.stage_terms(f, st, t_cl, e_cl)
    w2 = (TWO_PI * 2e9) ** 2

    def tm(name, fs):
        g, sl = STAGE_CASE[name]
        return (1e-16 + 1e-16 * (1e11 - fs / 2) / (fs / 2)) / (g * sl) ** 2
    for k in ("divf", "buf_fb", "tspc1", "tspc2", "tspc3"):
        assert np.allclose(got[k], w2 * tm(k, 125e6) * 0.5625, rtol=1e-9, atol=0), k
    assert np.allclose(got["buf_out"], w2 * tm("buf_out", 2e9), rtol=1e-9, atol=0)
    g, sl = STAGE_CASE["divq"]
    a_ph, a_fb = [1e-16 * (1e11 - fs / 2) / (fs / 2) / (g * sl) ** 2 for fs in (2e9, 125e6)]
    want = w2 * ((1e-16 / (g * sl) ** 2 + a_ph) * 0.0625 + (a_fb - a_ph) * 0.5625)
    assert np.allclose(got["divq"], want, rtol=1e-9, atol=0)
    # the phase buffer taken for a feedback stage would be 16x smaller here (fold
    # at fref 16x larger times T^2 = 0.5625 ...): the roles are told apart
    assert not np.allclose(got["buf_out"], w2 * tm("buf_out", 125e6) * 0.5625, rtol=0.1, atol=0)
    # a stage missing fails
    del st["tspc2"]
    with pytest.raises(nz.NoiseError):
        nz.stage_terms(f, st, t_cl, e_cl)


def test_netlist_has_phsel(tmp_path):
    p = tmp_path / "cells.spice"
    p.write_text("* cells\n.subckt div2_cml a b\n.ends\n.SUBCKT phsel qi qib\n.ends phsel\n")
    assert nz.netlist_has_phsel(p) is True
    p.write_text("* phsel is named in a comment only\n.subckt div2_cml a b\nXphsel a b phsel2\n.ends\n")
    assert nz.netlist_has_phsel(p) is False
    with pytest.raises(nz.NoiseError):
        nz.netlist_has_phsel(tmp_path / "missing.spice")


def test_stage_timing_held_current_is_band_limited_by_its_integration_time():
    # a held node's white current S0, integrated over tau = 50 ps before its
    # edge: equivalent bandwidth 1 / (2 tau) = 10 GHz; folded part over the
    # edge rate's half band: S0 / (pi tau) (pi / 2 - atan(pi tau fs / 2)) / (fs / 2)
    s0, tau, fs, g, sl = 1e-22, 50e-12, 2e9, 1e-3, 2e10
    for f_end in (2e11, 1e12):
        fv = np.logspace(3, math.log10(f_end), int(20 * math.log10(f_end / 1e3)) + 1)
        d, a = nz.stage_timing_parts(np.array([1e6]), fv, np.full(len(fv), s0), g, sl, fs, tau)
        want = s0 / (math.pi * tau) * (math.pi / 2 - math.atan(math.pi * tau * fs / 2)) / (fs / 2) / (g * sl) ** 2
        assert a == pytest.approx(want, rel=5e-3, abs=0), f_end
        assert d[0] == pytest.approx(s0 / (g * sl) ** 2, rel=1e-6, abs=0)
    # twice the time, about half the folded part (the bandwidth halves)
    _, a2 = nz.stage_timing_parts(np.array([1e6]), fv, np.full(len(fv), s0), g, sl, fs, 2 * tau)
    assert a2 / a == pytest.approx((math.pi / 2 - math.atan(math.pi * 2 * tau * fs / 2))
                                   / (math.pi / 2 - math.atan(math.pi * tau * fs / 2)) / 2, rel=5e-3, abs=0)
    for bad in (0.0, -1e-12, float("inf")):
        with pytest.raises(nz.NoiseError):
            nz.stage_timing_parts(np.array([1e6]), fv, np.full(len(fv), s0), g, sl, fs, bad)


def test_varactor_mean_line_weights_by_gate_area():
    # the oscillator's 16 and 11 units a side (W = 3, L = 1): 48 and 33 um2
    line = nz.varactor_mean_line({"ga1": 48.0, "ga2": 48.0, "gb1": 33.0, "gb2": 33.0})
    assert line.startswith("Bg hg 0 v=")
    terms = dict((t.split("*")[1], float(t.split("*")[0])) for t in line.split("v=", 1)[1].split("+"))
    assert terms["v(xvco.ga1)"] == pytest.approx(48 / 162, rel=1e-5, abs=0)
    assert terms["v(xvco.gb2)"] == pytest.approx(33 / 162, rel=1e-5, abs=0)
    assert sum(terms.values()) == pytest.approx(1.0, rel=1e-5, abs=0)
    for bad in ({}, {"ga1": 0.0}, {"ga1": float("nan")}):
        with pytest.raises(nz.NoiseError):
            nz.varactor_mean_line(bad)


def test_osc_op_deck_takes_its_weights_and_bias_from_the_netlist(monkeypatch, tmp_path):
    # the deck's Bg line is written from the netlist's varactors (16 and 11
    # units a side in the case, not the placeholder's equal weights) and its
    # bias is the one handed in
    import types
    from model import characterise as real
    seen = {}

    def run_deck(bench, run_dir, sub, lines=(), may_fail=(), replace=()):
        seen.update(bench=bench, lines=list(lines), replace=list(replace))
        raise RuntimeError("stop here")
    ch = types.SimpleNamespace(varactor_gate_areas=real.varactor_gate_areas, run_deck=run_deck)
    monkeypatch.setattr(nz, "_ch", lambda: ch)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "vco_varactors.spice"))
    pts = (np.zeros(16), np.zeros(16), np.zeros(16))
    with pytest.raises(RuntimeError):
        nz.run_osc_op(tmp_path, 3, 0.7, pts, 86.6e-6)
    assert seen["bench"] == "noise_osc_op.sp"
    (old, new), = seen["replace"]
    assert old == nz.BG_LINE
    assert "0.296296*v(xvco.ga1)" in new and "0.203704*v(xvco.gb1)" in new      # 48 / 162, 33 / 162
    assert any("ib_vco=8.660000e-05" in ln for ln in seen["lines"])
    # the placeholder line stands in the deck once, as build_deck needs
    deck = (Path(__file__).resolve().parent.parent / "benches" / "noise_osc_op.sp").read_text().splitlines()
    assert deck.count(nz.BG_LINE) == 1
    with pytest.raises(nz.NoiseError):
        nz.run_osc_op(tmp_path, 3, 0.7, pts, 0.0)
