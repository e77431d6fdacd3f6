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
    osc["buf"] = {"gain": osc["buf"]["gain"], "f": np.array(osc["buf"]["f"]), "s": np.array(osc["buf"]["s"])}
    return c, op, cpn, osc, np.array(c["f_hz"])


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
    # a stage: (S_v + the part above fs / 2 folded into 0 .. fs / 2) / slope^2,
    # slope = gain 2 x 2 pi f_signal x 0.26 V
    def stage(f_sig, fs):
        return (1e-16 + 1e-16 * (1e11 - fs / 2) / (fs / 2)) / (2.0 * TWO_PI * f_sig * 0.26) ** 2
    out["div"] = (TWO_PI * 4e9) ** 2 * 5 * stage(1e9, 125e6) * t2
    out["div_out"] = np.full(len(f), (TWO_PI * 2e9) ** 2 * 2 * stage(2e9, 2e9))
    return out


def test_budget_known_answers(const_loop):
    c, op, cpn, osc, f = _case()
    got = nz.budget(op, cpn, osc, f)
    want = _expected(op, f)
    # the pump's figure by hand: 1.36e-23 x 4.0426e12 x 0.5625 = 3.0926e-11 rad^2/Hz
    assert want["cp"][0] == pytest.approx(3.0926e-11, rel=1e-4, abs=0)
    for k in ("cp", "bias", "lf", "vco", "vco_free", "ref", "div", "div_out"):
        assert np.allclose(got[k], want[k], rtol=1e-9, atol=0), k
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


def test_at_phase_is_a_quarter_and_adds_the_output_stages():
    # each 2.0 GHz phase has half the 4.0 GHz phase: its PSD a quarter (-6.02 dB);
    # the output stages' own term (already at 2.0 GHz) is added as it is
    out = {k: np.array([4e-10, 8e-12]) * (i + 1) for i, k in enumerate(nz.SOURCES)}
    out["div_out"] = np.array([3e-13, 5e-13])
    ph = nz.at_phase(out)
    assert set(ph) == set(nz.SOURCES)
    for i, k in enumerate(nz.SOURCES):
        base = np.array([1e-10, 2e-12]) * (i + 1)
        want = base + out["div_out"] if k == "div" else base
        assert np.allclose(ph[k], want, rtol=1e-12, atol=0), k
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
    ph = nz.at_phase({k: np.array([4e-12, 4e-12]) for k in list(nz.SOURCES) + ["div_out"]})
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
    monkeypatch.setattr(nz, "run_cp_noise", lambda *a: dict(cpn, fig={}))
    monkeypatch.setattr(nz, "run_buf_noise", lambda run_dir: osc["buf"])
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
    tot = (w1["cp"] + w1["bias"] + w1["lf"] + vco_free * 0.0625 + w1["ref"] + w1["div"])[0] / 4 + w1["div_out"][0]
    assert emitted["pn_1mhz_dbc_hz"] == pytest.approx(10 * math.log10(tot / 2), abs=1e-6, rel=0)
    csv = (tmp_path / "phase_noise.csv").read_text().splitlines()
    assert csv[0].startswith("f_hz,l_total_dbc_hz") and len(csv) == 502


def test_bench_noise_fails_on_a_pfd_share_out_of_range(monkeypatch, tmp_path, const_loop):
    # a PFD pulse of half the reference period or more is no usable share
    emitted = _fake_bench(monkeypatch, tmp_path)
    ch = nz._ch()
    monkeypatch.setattr(ch, "char_pfd", lambda run_dir: (None, 4e-9, 4e-9))
    with pytest.raises(nz.NoiseError):
        nz.bench_noise("typical", tmp_path)
    assert "rj_ps" not in emitted
