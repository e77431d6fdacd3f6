"""Tests of the noise budget's measurements (model/noise.py): known answers,
signs and edges, and inputs that must fail."""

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
    assert got == pytest.approx(s0 * (40e6 - 10e3), rel=1e-9)
    rj = nz.jitter_rms_s(f, [s0, s0], 2e9)
    assert rj == pytest.approx(math.sqrt(s0 * (40e6 - 10e3)) / (2 * math.pi * 2e9), rel=1e-9)


def test_white_through_first_order_low_pass():
    # white S0 through |1 / (1 + j f / fc)|^2: S0 fc (atan(fh/fc) - atan(fl/fc))
    s0, fc = 3e-13, 2e6
    f = np.logspace(3, 9, 2001)
    s = s0 / (1 + (f / fc) ** 2)
    want = s0 * fc * (math.atan(40e6 / fc) - math.atan(10e3 / fc))
    assert nz.integrate_psd(f, s) == pytest.approx(want, rel=2e-4)
    # a factor 2 in the corner is well outside the tolerance
    assert nz.integrate_psd(f, s0 / (1 + (f / (2 * fc)) ** 2)) > 1.5 * want


def test_halving_the_range():
    f = np.array([1e3, 1e9])
    a = 1e-3                                      # S = a / f^2 (exact in log-log)
    full = nz.integrate_psd(f, a / f ** 2, 10e3, 40e6)
    half = nz.integrate_psd(f, a / f ** 2, 10e3, 20e6)
    assert full == pytest.approx(a * (1 / 10e3 - 1 / 40e6), rel=1e-6)
    assert full - half == pytest.approx(a * (1 / 20e6 - 1 / 40e6), rel=1e-4)
    # white: half the range (from 10 kHz to the mid-point) gives about half
    w_full = nz.integrate_psd(f, [1.0, 1.0], 10e3, 40e6)
    w_half = nz.integrate_psd(f, [1.0, 1.0], 10e3, 10e3 + (40e6 - 10e3) / 2)
    assert w_half == pytest.approx(w_full / 2, rel=1e-9)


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
    assert s * fs / 2 == pytest.approx((2 * math.pi * fc * sig) ** 2, rel=1e-12)


# --- impulse-sensitivity function ------------------------------------------

def test_isf_of_a_sine_gives_its_rms_and_dc():
    x = np.linspace(0, 2 * math.pi, 32, endpoint=False) + 0.05
    amp, dc = 0.8, 0.1
    coef = nz.fourier_fit(x, dc + amp * np.sin(x - 0.3))
    rms, c0 = nz.isf_stats(coef)
    assert c0 == pytest.approx(dc, abs=1e-12)
    assert rms == pytest.approx(math.sqrt(dc ** 2 + amp ** 2 / 2), rel=1e-9)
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
    assert t_mean == pytest.approx(tp, rel=1e-6)
    assert np.allclose(dphi, h(x), atol=1e-9)
    assert nz.max_gap(x) < 3.0 / 32
    coef = nz.fourier_fit(x, dphi)
    rms, dc = nz.isf_stats(coef)
    assert dc == pytest.approx(0.005, rel=1e-4)
    assert rms == pytest.approx(math.sqrt(0.005 ** 2 + 0.02 ** 2 / 2), rel=1e-4)
    # a kick that delays the crossings is a negative step
    e2 = _crossings_with_kicks(lambda x: -0.01, tp, 1200, kicks)
    _, d2, _ = nz.phase_steps(e2, np.array(kicks), 12e-9 - 9 * tp)
    assert np.all(d2 < 0) and np.allclose(d2, -0.01, atol=1e-9)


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
    assert white == pytest.approx(2 * a ** 2 * 4e-22, rel=1e-9)
    assert flick == 0
    # a DC part in the ISF turns common-mode flicker into phase noise
    c0 = 2e10
    bcc = np.full(16, 1e-17)
    _, fl = nz.osc_rate_psd(hp + c0, hn + c0, z, z, z, z, bcc, z)
    assert fl == pytest.approx((2 * c0) ** 2 * 1e-17, rel=1e-9)
    with pytest.raises(nz.NoiseError):
        nz.osc_rate_psd(hp, hn[:8], sdd, sdd, z, sdd, z, z)


def test_fit_flicker_recovers_a_and_b():
    f = np.logspace(3, 6, 7)
    a, b = 4e-22, 4e-16
    got = nz.fit_flicker(f, a + b / f)
    assert got[0] == pytest.approx(a, rel=1e-6)
    assert got[1] == pytest.approx(b, rel=1e-6)


# --- the filter, the coil, the reference ---------------------------------

def test_filter_noise_transfers_limits():
    r1, c1, c2, r3, c3 = 16e3, 30e-12, 0.8e-12, 10.8e3, 0.8e-12
    h1, h3 = nz.filter_noise_transfers(2j * math.pi * 1e3, r1, c1, c2, r3, c3)
    assert abs(h1) == pytest.approx(c1 / (c1 + c2 + c3), rel=1e-3)
    assert abs(h3) == pytest.approx((c1 + c2) / (c1 + c2 + c3), rel=1e-3)
    h1h, h3h = nz.filter_noise_transfers(2j * math.pi * 1e10, r1, c1, c2, r3, c3)
    assert abs(h1h) < 1e-3 and abs(h3h) < 1e-2


def test_coil_effective_inductance_and_loss():
    s_diff, s_node, l_eff = nz.coil_noise(4.0e9, 300.0)
    assert l_eff == pytest.approx(1.21e-9, rel=0.01)       # analog/coil.spice's figure
    w = 2 * math.pi * 4e9
    assert s_diff == pytest.approx(4 * nz.K_B * 300 * 2.89 / (2.89 ** 2 + (w * 1.2e-9) ** 2), rel=1e-9)
    assert s_node > 0


def test_reference_assumption_levels():
    l10k = 10 * math.log10(nz.ref_psd(np.array([1e4]))[0] / 2)
    lfloor = 10 * math.log10(nz.ref_psd(np.array([1e8]))[0] / 2)
    assert l10k == pytest.approx(-140.0, abs=0.2)
    assert lfloor == pytest.approx(-155.0, abs=0.1)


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
    assert got == pytest.approx((1e-16 + folded) / slope ** 2, rel=1e-9)
    # twice the slope, a quarter of the PSD
    assert nz.stage_jitter_psd(np.array([1e6]), fv, sv, 2 * slope, fs)[0] == pytest.approx(got / 4, rel=1e-9)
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
    assert dc == pytest.approx(3e10, rel=1e-6)
    assert rms == pytest.approx(math.sqrt(3e10 ** 2 + 2.3e11 ** 2 / 2), rel=1e-6)
    # kicks of one sign cannot tell the drift from the DC: it moves by drift / q
    coef_plain = nz.fourier_fit(x, (q * h + drift) / q)
    assert nz.isf_stats(coef_plain)[1] == pytest.approx(3e10 + 5e-4 / q, rel=1e-3)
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
