"""Tests of meas.spur: FM sidebands of known index, pump-current harmonics of known amplitude,
and the phase-only sideband (from the oscillator's zero crossings)."""

import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas.spur import current_harmonics, spur_fft, spur_formula, spur_phase  # noqa: E402
from meas.wave import MeasureError, write_wrdata  # noqa: E402

from climeas import FIGURE, run_module  # noqa: E402
FREF = 125e6
TREF = 1 / FREF
N = 32
M = 16


def cli(*args):
    return run_module(list(args))


def bessel_j(n, x, terms=30):
    """J_n(x) by its power series: sum_m (-1)^m (x/2)^(2m+n) / (m! (m+n)!)."""
    return sum((-1) ** m * (x / 2) ** (2 * m + n) / (math.factorial(m) * math.factorial(m + n))
               for m in range(terms))


def fm_dbc(beta):
    return 20 * math.log10(bessel_j(1, beta) / bessel_j(0, beta))


def time_grid(periods, step=5e-12, seed=3):
    rng = np.random.default_rng(seed)
    dt = rng.uniform(0.6 * step, 1.4 * step, size=int(periods * TREF / step) + 10)
    t = np.concatenate(([0.0], np.cumsum(dt)))
    return t[t <= periods * TREF + 0.37e-9]


def fm_wave(t, betas, ppm=0.0):
    """0.5 cos(2 pi N FREF t + sum_k beta_k sin(2 pi k FREF t + k)), betas for k = 1, 2, 3."""
    ph = 2 * np.pi * N * FREF * (1 + ppm * 1e-6) * t
    for k, b in enumerate(betas, start=1):
        ph = ph + b * np.sin(2 * np.pi * k * FREF * t + k)
    return 0.5 * np.cos(ph)


def test_bessel_series():
    assert bessel_j(0, 1.0) == pytest.approx(0.7651976866, abs=1e-9, rel=0)
    assert bessel_j(1, 1.0) == pytest.approx(0.4400505857, abs=1e-9, rel=0)


@pytest.mark.parametrize("beta", [0.02, 0.2])
def test_fm_single_tone(beta):
    t = time_grid(M + 1)
    r = spur_fft(t, fm_wave(t, [beta]), FREF, n=N, periods=M)
    assert r["dbc"] == pytest.approx(fm_dbc(beta), abs=0.5, rel=0)
    assert r["k_dbc"][0] == pytest.approx(fm_dbc(beta), abs=0.5, rel=0)
    assert r["carrier_hz"] == pytest.approx(N * FREF, abs=1.0, rel=0)


def test_worst_at_k3():
    t = time_grid(M + 1)
    r = spur_fft(t, fm_wave(t, [0.005, 0.0, 0.03]), FREF, n=N, periods=M)
    assert r["k_dbc"][0] == pytest.approx(fm_dbc(0.005), abs=0.5, rel=0)
    assert r["k_dbc"][2] == pytest.approx(fm_dbc(0.03), abs=0.5, rel=0)
    assert r["dbc"] == pytest.approx(fm_dbc(0.03), abs=0.5, rel=0)


def test_worst_at_k1():
    t = time_grid(M + 1)
    r = spur_fft(t, fm_wave(t, [0.03, 0.0, 0.005]), FREF, n=N, periods=M)
    assert r["k_dbc"][2] == pytest.approx(fm_dbc(0.005), abs=0.5, rel=0)
    assert r["dbc"] == pytest.approx(fm_dbc(0.03), abs=0.5, rel=0)


def test_carrier_between_bins():
    # carrier 300 ppm off n fref (a fifth of a bin): the level is still read within 0.5 dB
    t = time_grid(M + 1)
    r = spur_fft(t, fm_wave(t, [0.02], ppm=300), FREF, n=N, periods=M)
    assert r["dbc"] == pytest.approx(fm_dbc(0.02), abs=0.5, rel=0)


def test_clean_carrier_is_low():
    t = time_grid(M + 1)
    assert spur_fft(t, fm_wave(t, []), FREF, n=N, periods=M)["dbc"] < -80


def test_too_few_periods():
    t = time_grid(M - 1)
    with pytest.raises(MeasureError):
        spur_fft(t, fm_wave(t, [0.02]), FREF, n=N, periods=M)


def icp_sines(t, amps, phases=(0.3, 1.1, -0.7), dc=-3e-6):
    i = np.full_like(t, dc)
    for k, (a, p) in enumerate(zip(amps, phases), start=1):
        i = i + a * np.cos(2 * np.pi * k * FREF * t + p)
    return i


ZF = (2000.0, 900.0, 500.0)
KVCO = 400e6


def expected_dbc(amps):
    return [20 * math.log10(a * z * KVCO / (2 * k * FREF)) for k, (a, z) in enumerate(zip(amps, ZF), start=1)]


def test_harmonics_of_sines():
    t = time_grid(M + 1, step=20e-12)
    amps = (2e-6, 0.5e-6, 3e-6)
    got = current_harmonics(t, icp_sines(t, amps), FREF, M)
    assert np.allclose(got, amps, rtol=1e-3, atol=0)


def test_harmonics_of_pulse_train():
    # trapezoidal pulses of height ip, width w at half height, ramps tr, one each period:
    # I_k = 2 ip (w/T) |sinc(k w/T) sinc(k tr/T)|, sinc(x) = sin(pi x)/(pi x)
    ip, w, tr = 100e-6, 200e-12, 20e-12
    corners = []
    for m in range(M + 2):
        c = m * TREF + 1e-9
        corners += [c - w / 2 - tr / 2, c - w / 2 + tr / 2, c + w / 2 - tr / 2, c + w / 2 + tr / 2]
    corners = np.array(corners)
    t = np.union1d(np.arange(0, (M + 1) * TREF + 0.2e-9, 5e-12), corners)
    shape = np.tile([0.0, ip, ip, 0.0], M + 2)
    i = np.interp(t, corners, shape)
    got = current_harmonics(t, i, FREF, M)
    sinc = lambda x: math.sin(math.pi * x) / (math.pi * x)  # noqa: E731
    want = [2 * ip * (w / TREF) * abs(sinc(k * w / TREF) * sinc(k * tr / TREF)) for k in (1, 2, 3)]
    assert np.allclose(20 * np.log10(got), 20 * np.log10(want), atol=0.02, rtol=0)


@pytest.mark.parametrize("amps", [(4e-6, 1e-6, 0.5e-6), (0.5e-6, 1e-6, 6e-6)])
def test_formula_worst_either_end(amps):
    t = time_grid(M + 1, step=20e-12)
    r = spur_formula(t, icp_sines(t, amps), FREF, M, ZF, KVCO)
    want = expected_dbc(amps)
    assert np.allclose(r["k_dbc"], want, atol=0.1, rtol=0)
    assert r["dbc"] == pytest.approx(max(want), abs=0.1, rel=0)


def test_cli_fft(tmp_path):
    t = time_grid(M + 1)
    v = fm_wave(t, [0.005, 0.0, 0.03])
    p = tmp_path / "osc.txt"
    write_wrdata(p, ["time", "v(tp)", "v(tn)"], [t, 0.9 + v / 2, 0.9 - v / 2])
    rc, figs, out, err = cli("meas.spur", "fft", p, "--fref-hz", FREF, "--n", N, "--periods", M)
    assert rc == 0, err
    assert figs["spur_fft_dbc"] == pytest.approx(fm_dbc(0.03), abs=0.5, rel=0)
    assert figs["spur_fft_k3_dbc"] == pytest.approx(fm_dbc(0.03), abs=0.5, rel=0)
    assert figs["spur_fft_k1_dbc"] == pytest.approx(fm_dbc(0.005), abs=0.5, rel=0)


def test_cli_formula(tmp_path):
    t = time_grid(M + 1, step=20e-12)
    amps = (4e-6, 1e-6, 0.5e-6)
    p = tmp_path / "icp.txt"
    write_wrdata(p, ["time", "i(vicp)"], [t, icp_sines(t, amps)])
    p2 = tmp_path / "icp2.txt"
    write_wrdata(p2, ["time", "icp"], [t, icp_sines(t, amps)])
    rc, figs, out, err = cli("meas.spur", "formula", p2, "--fref-hz", FREF, "--periods", M,
                             "--zf-ohm", *ZF, "--kvco-hz-v", KVCO)
    assert rc == 0, err
    want = expected_dbc(amps)
    assert figs["spur_dbc"] == pytest.approx(max(want), abs=0.1, rel=0)
    for k in (1, 2, 3):
        assert figs["spur_k%d_dbc" % k] == pytest.approx(want[k - 1], abs=0.1, rel=0)
    # a file without a column named icp fails
    rc, figs, out, err = cli("meas.spur", "formula", p, "--fref-hz", FREF, "--periods", M,
                             "--zf-ohm", *ZF, "--kvco-hz-v", KVCO)
    assert rc == 2 and figs == {}


def bad_file(tmp_path, case, column):
    p = tmp_path / "bad.txt"
    if case == "missing":
        return p
    t = time_grid(M - 2 if case == "short_record" else M + 1)
    v = fm_wave(t, [0.02]) if column == "osc" else icp_sines(t, (1e-6, 1e-6, 1e-6))
    write_wrdata(p, ["time", column], [t, v])
    lines = p.read_text().splitlines()
    if case == "garbled":
        lines[1000] = lines[1000].replace(".", ",", 1)
    if case == "few_rows":
        lines = lines[:4]
    if case == "no_header":
        lines = lines[1:]
    p.write_text("\n".join(lines) + "\n")
    return p


@pytest.mark.parametrize("case", ["missing", "short_record", "garbled", "few_rows", "no_header"])
@pytest.mark.parametrize("mode", ["fft", "formula"])
def test_cli_bad_input(tmp_path, case, mode):
    if mode == "fft":
        args = ["meas.spur", "fft", bad_file(tmp_path, case, "osc"), "--fref-hz", FREF, "--n", N,
                "--periods", M]
    else:
        args = ["meas.spur", "formula", bad_file(tmp_path, case, "icp"), "--fref-hz", FREF,
                "--periods", M, "--zf-ohm", *ZF, "--kvco-hz-v", KVCO]
    rc, figs, out, err = cli(*args)
    assert rc == 2 and figs == {} and out == "" and "error:" in err
    assert not any(FIGURE.match(ln) for ln in err.splitlines())


def test_cli_formula_two_impedances_is_an_error(tmp_path):
    t = time_grid(M + 1, step=20e-12)
    p = tmp_path / "icp.txt"
    write_wrdata(p, ["time", "icp"], [t, icp_sines(t, (1e-6, 1e-6, 1e-6))])
    rc, figs, out, err = cli("meas.spur", "formula", p, "--fref-hz", FREF, "--periods", M,
                             "--zf-ohm", 100, 200, "--kvco-hz-v", KVCO)
    assert rc == 2 and figs == {}


# --------------------------------------------------------------------------
# sidebands unequal at +k and -k: the worst of the pair, in both orders
# --------------------------------------------------------------------------

WC = 2 * np.pi * N * FREF


def sidebands(t, upper, lower, k=1, lower_phase=0.0):
    """0.5 [cos(wc t) + upper cos((wc + k wr) t) + lower cos((wc - k wr) t + lower_phase)].

    Each sideband's level is 20 log10 of its amplitude (dBc). The phase of
    the sum, to first order, is upper sin(k wr t) - lower sin(k wr t - lower_phase):
    in phase (lower_phase = 0) the phase tone's peak is |upper - lower|, in
    antiphase (pi) it is upper + lower.
    """
    wm = 2 * np.pi * k * FREF
    return 0.5 * (np.cos(WC * t) + upper * np.cos((WC + wm) * t) + lower * np.cos((WC - wm) * t + lower_phase))


@pytest.mark.parametrize("upper,lower", [(0.02, 0.004), (0.004, 0.02)])
def test_fft_unequal_sidebands_both_orders(upper, lower):
    t = time_grid(M + 1)
    r = spur_fft(t, sidebands(t, upper, lower, k=2), FREF, n=N, periods=M)
    assert r["k_dbc"][1] == pytest.approx(20 * math.log10(0.02), abs=0.3, rel=0)
    assert r["dbc"] == pytest.approx(20 * math.log10(0.02), abs=0.3, rel=0)
    assert r["k_dbc"][0] < -80 and r["k_dbc"][2] < -80


# --------------------------------------------------------------------------
# the window is the last M periods: a record whose modulation grows over time
# --------------------------------------------------------------------------

def ramp_fm(t, beta_end, t_end):
    """FM at fref whose index grows linearly from 0 at t = 0 to beta_end at t_end.

    Over a window the sideband reads (within 0.05 dB here) as the index at
    the window's centre: the last M of 2M periods read beta_end * 3/4, the
    first M read beta_end / 4 (9.5 dB lower), the last M/2 read beta_end * 7/8
    (1.3 dB higher).
    """
    beta = beta_end * t / t_end
    return 0.5 * np.cos(WC * t + beta * np.sin(2 * np.pi * FREF * t + 1.0))


def test_fft_reads_the_last_periods():
    t = time_grid(2 * M)
    r = spur_fft(t, ramp_fm(t, 0.04, t[-1]), FREF, n=N, periods=M)
    t_mid = t[-1] - M * TREF / 2
    assert r["k_dbc"][0] == pytest.approx(20 * math.log10(0.04 * t_mid / t[-1] / 2), abs=0.3, rel=0)


def ramp_icp(t, amp_end, t_end):
    """A first harmonic whose amplitude grows linearly from 0 at t = 0 to amp_end at t_end."""
    return -3e-6 + amp_end * t / t_end * np.cos(2 * np.pi * FREF * t + 0.3)


def test_formula_reads_the_last_periods():
    t = time_grid(2 * M, step=20e-12)
    amp = 4e-6
    r = spur_formula(t, ramp_icp(t, amp, t[-1]), FREF, M, ZF, KVCO)
    t_mid = t[-1] - M * TREF / 2
    assert r["harmonics"][0] == pytest.approx(amp * t_mid / t[-1], rel=0.01, abs=0)
    assert r["k_dbc"][0] == pytest.approx(expected_dbc([amp * t_mid / t[-1]])[0], abs=0.1, rel=0)


# --------------------------------------------------------------------------
# a zero or DC-only pump current holds no pump pulse: the formula must fail
# --------------------------------------------------------------------------

@pytest.mark.parametrize("dc", [0.0, -3e-6, 150e-6])
def test_formula_flat_current_fails(dc):
    t = time_grid(M + 1, step=20e-12)
    with pytest.raises(MeasureError):
        spur_formula(t, np.full_like(t, dc), FREF, M, ZF, KVCO)


@pytest.mark.parametrize("dc", [0.0, -3e-6])
def test_cli_formula_flat_current_fails(tmp_path, dc):
    t = time_grid(M + 1, step=20e-12)
    p = tmp_path / "icp.txt"
    write_wrdata(p, ["time", "icp"], [t, np.full_like(t, dc)])
    rc, figs, out, err = cli("meas.spur", "formula", p, "--fref-hz", FREF, "--periods", M,
                             "--zf-ohm", *ZF, "--kvco-hz-v", KVCO)
    assert rc == 2 and figs == {} and out == "" and "error:" in err


@pytest.mark.parametrize("dc,noise", [(0.0, 0.4e-12), (-3e-6, 0.4e-12), (10e-3, 2e-12)])
def test_formula_dc_with_rounding_noise_fails(dc, noise):
    # a DC current with noise of a few pA (at most 1 pA peak-to-peak, or at
    # most 1e-6 of the DC) is still flat: no pump pulse
    t = time_grid(M + 1, step=20e-12)
    rng = np.random.default_rng(7)
    with pytest.raises(MeasureError):
        spur_formula(t, dc + noise * rng.uniform(-1, 1, len(t)), FREF, M, ZF, KVCO)


def test_formula_small_pulse_on_dc_is_measured():
    # a 2 nA first harmonic on -3 uA of DC is a pump current, not a flat one
    t = time_grid(M + 1, step=20e-12)
    r = spur_formula(t, icp_sines(t, (2e-9, 0.0, 0.0)), FREF, M, ZF, KVCO)
    assert r["k_dbc"][0] == pytest.approx(expected_dbc([2e-9])[0], abs=0.1, rel=0)


# --------------------------------------------------------------------------
# the phase-only sideband (spur_phase): 20 log10(phi_peak / 2) per k
# --------------------------------------------------------------------------

def pm_dbc(phi_peak):
    return 20 * math.log10(phi_peak / 2)


@pytest.mark.parametrize("beta", [0.02, 0.2])
def test_phase_pure_pm_tone(beta):
    t = time_grid(M + 1)
    r = spur_phase(t, fm_wave(t, [beta]), FREF, n=N, periods=M)
    assert r["k_dbc"][0] == pytest.approx(pm_dbc(beta), abs=0.1, rel=0)
    assert r["phi_peak"][0] == pytest.approx(beta, rel=0.01, abs=0)
    assert r["dbc"] == pytest.approx(pm_dbc(beta), abs=0.1, rel=0)
    assert r["fosc_hz"] == pytest.approx(N * FREF, rel=1e-5, abs=0)
    assert r["k_dbc"][1] < pm_dbc(beta) - 40 and r["k_dbc"][2] < pm_dbc(beta) - 40


@pytest.mark.parametrize("betas,worst", [((0.005, 0.002, 0.03), 2), ((0.03, 0.002, 0.005), 0),
                                         ((0.004, 0.02, 0.002), 1)])
def test_phase_worst_either_end(betas, worst):
    t = time_grid(M + 1)
    r = spur_phase(t, fm_wave(t, list(betas)), FREF, n=N, periods=M)
    for k in (0, 1, 2):
        assert r["k_dbc"][k] == pytest.approx(pm_dbc(betas[k]), abs=0.1, rel=0)
    assert r["dbc"] == pytest.approx(pm_dbc(betas[worst]), abs=0.1, rel=0)


def test_phase_ignores_amplitude_modulation():
    # 10 % AM at fref: -26 dBc sidebands in the voltage spectrum, no phase tone
    t = time_grid(M + 1)
    m = 0.1
    v = 0.5 * (1 + m * np.cos(2 * np.pi * FREF * t + 0.4)) * np.cos(WC * t)
    assert spur_fft(t, v, FREF, n=N, periods=M)["dbc"] == pytest.approx(20 * math.log10(m / 2), abs=0.3, rel=0)
    assert spur_phase(t, v, FREF, n=N, periods=M)["dbc"] < 20 * math.log10(m / 2) - 60


@pytest.mark.parametrize("upper,lower", [(0.02, 0.0), (0.0, 0.02)])
def test_phase_single_sideband_either_side(upper, lower):
    # one sideband of amplitude a is half AM, half PM: a phase tone of peak a,
    # so the phase figure reads 6 dB below the voltage spectrum's
    t = time_grid(M + 1)
    v = sidebands(t, upper, lower)
    assert spur_fft(t, v, FREF, n=N, periods=M)["dbc"] == pytest.approx(20 * math.log10(0.02), abs=0.3, rel=0)
    assert spur_phase(t, v, FREF, n=N, periods=M)["dbc"] == pytest.approx(pm_dbc(0.02), abs=0.1, rel=0)


@pytest.mark.parametrize("upper,lower,lower_phase,peak", [
    (0.02, 0.005, 0.0, 0.015), (0.005, 0.02, 0.0, 0.015), (0.02, 0.005, math.pi, 0.025)])
def test_phase_unequal_sidebands(upper, lower, lower_phase, peak):
    t = time_grid(M + 1)
    r = spur_phase(t, sidebands(t, upper, lower, k=3, lower_phase=lower_phase), FREF, n=N, periods=M)
    assert r["k_dbc"][2] == pytest.approx(pm_dbc(peak), abs=0.1, rel=0)
    assert r["dbc"] == pytest.approx(pm_dbc(peak), abs=0.1, rel=0)


def test_phase_reads_the_last_periods():
    t = time_grid(2 * M)
    r = spur_phase(t, ramp_fm(t, 0.04, t[-1]), FREF, n=N, periods=M)
    t_mid = t[-1] - M * TREF / 2
    assert r["k_dbc"][0] == pytest.approx(pm_dbc(0.04 * t_mid / t[-1]), abs=0.2, rel=0)


def test_phase_clean_carrier_is_low():
    t = time_grid(M + 1)
    assert spur_phase(t, fm_wave(t, []), FREF, n=N, periods=M)["dbc"] < -90


def test_phase_slow_drift_is_not_a_spur():
    # the carrier's frequency drifting by 50 ppm over the window (a parabola in
    # phase, 0.3 rad from end to end): its leakage to fref stays below -90 dBc
    t = time_grid(M + 1)
    T = t[-1]
    ph = WC * (t + 50e-6 * t * t / (2 * T))
    assert spur_phase(t, 0.5 * np.cos(ph), FREF, n=N, periods=M)["dbc"] < -90


def test_phase_bad_signals_fail():
    t = time_grid(M + 1)
    v = fm_wave(t, [0.02])
    with pytest.raises(MeasureError):
        spur_phase(t, v, FREF, n=N, periods=7)                  # fewer than 8 periods
    with pytest.raises(MeasureError):
        spur_phase(t, v, FREF, n=N, periods=M + 2)              # record shorter than the window
    with pytest.raises(MeasureError):
        spur_phase(t, v, FREF, n=16, periods=M)                 # carrier not at n fref
    with pytest.raises(MeasureError):
        spur_phase(t, 0 * v, FREF, n=N, periods=M)              # dead oscillator
    lost = v.copy()
    lost[(t > 100e-9) & (t < 100.45e-9)] = -0.5                 # a cycle held low: crossings lost
    with pytest.raises(MeasureError):
        spur_phase(t, lost, FREF, n=N, periods=M)


def test_cli_phase(tmp_path):
    t = time_grid(M + 1)
    v = fm_wave(t, [0.005, 0.0, 0.03])
    p = tmp_path / "osc.txt"
    write_wrdata(p, ["time", "v(tp)", "v(tn)"], [t, 0.9 + v / 2, 0.9 - v / 2])
    rc, figs, out, err = cli("meas.spur", "phase", p, "--fref-hz", FREF, "--n", N, "--periods", M)
    assert rc == 0, err
    assert set(figs) == {"spur_phase_dbc", "spur_phase_k1_dbc", "spur_phase_k2_dbc", "spur_phase_k3_dbc"}
    assert figs["spur_phase_dbc"] == pytest.approx(pm_dbc(0.03), abs=0.1, rel=0)
    assert figs["spur_phase_k3_dbc"] == pytest.approx(pm_dbc(0.03), abs=0.1, rel=0)
    assert figs["spur_phase_k1_dbc"] == pytest.approx(pm_dbc(0.005), abs=0.1, rel=0)


@pytest.mark.parametrize("case", ["missing", "short_record", "garbled", "few_rows", "no_header"])
def test_cli_phase_bad_input(tmp_path, case):
    rc, figs, out, err = cli("meas.spur", "phase", bad_file(tmp_path, case, "osc"), "--fref-hz", FREF,
                             "--n", N, "--periods", M)
    assert rc == 2 and figs == {} and out == "" and "error:" in err
    assert not any(FIGURE.match(ln) for ln in err.splitlines())
