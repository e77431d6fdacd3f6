#!/usr/bin/env python3
"""Slorq noise budget: the random jitter of each 2.0 GHz phase (bench `noise`).

    python3 model/noise.py                 the bench's entry (main below)
    python3 model/characterise.py noise    through signoff: that script hands
                                           its process over to this one
                                           (os.execv) and imports nothing
                                           of it; this file uses its decks

It reads SIGNOFF_CORNER, SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_VDD and SIGNOFF_TEMP as model/characterise.py does, and build every
deck as it does (its build_deck and run_deck: the bench's title, the
corner's models, the leaf blocks, parameter lines, the bench).

ngspice has no periodic noise analysis and its devices are silent in
transient, so every figure here is an estimate from simulated sensitivities
and device noise, and is printed as one. No noiseless transient's jitter is
taken as random jitter.

The operating point (the loop bench's): the corner's band from
benches/loop_presets.json and the pump code that the register table gives
it (model/characterise.py read_loop_band, read_pump_table); the
characteriser's one-band characterisation (characterise_band: the
oscillator's sweep of that band, the pump's currents, the filter, the load
on vtune and the tuning path's pole-zero pair) gives vt0 (the vtune at 32 x
125 MHz) and KVCO there; benches/char_cp_gain.sp at that code and vt0 the
loop's Icp (the pump's charge per cycle against error on a moving output,
not its DC current) and the pump's output capacitance beside C2; so the
loop's transfer functions are the model bench's (model/bands.py open_loop). char_pfd gives the PFD's pulse
widths in lock.

Sources, each a phase-noise PSD at the 4.0 GHz oscillator, then shaped by
the loop (G the open loop, T = G / (1 + G)):

  cp    the pump's output noise current (benches/noise_cp.sp, .noise with
        out held at vt0): at the lock's two bias points, both mirrors on
        out (the PFD's reset pulse, share d of the reference period) and
        both on the dump node (the rest). Weighting: the on-state's white
        level (its value at 1 GHz, where the spectrum is flat) by d, the
        rest of its spectrum (flicker and the mirrors' noise, which their
        gate lines band-limit below the reference) by d^2, as a slow
        current sampled by the on-window; the off-state by (1 - d).
        phi_out = i (2 pi N / Icp) T.
  bias  the bias block's iref_cp and iref_vco output noise currents
        (noise_cp.sp). Into the pump: the pump's gain from iref to its net
        output current in the on-state (|onoise / inoise|, so the UP and
        DN paths' common part cancels as it does in lock), weighted by d^2;
        into the oscillator: its frequency's sensitivity to its bias
        current, df/dI (two runs of benches/noise_osc.sp at 0.95 and 1.05
        of its bias), S_phi = (df/dI)^2 S_i / f^2, then shaped by 1 / (1 + G).
  lf    the filter's R1 and R3 (thermal, 4kTR at the corner's
        temperature, the characterised values), each a series noise voltage
        carried to vtune by the filter's own network (the pump node open),
        then phi_out = v (2 pi KVCO P(s) / s) / (1 + G), P the tuning path's
        pole-zero pair.
  vco   the oscillator (Hajimiri's method). Its impulse-sensitivity
        function from one transient (benches/noise_osc.sp, band and vt0 as
        above, after a run without kicks that measures the period at the
        kick run's own 1.25 ps step): N_KICK charge kicks of +-Q_KICK_C
        (alternating) into tp, (M_KICK + 0.618) periods apart,
        each read as the step between lines fitted to the zero crossings
        of v(tp) - v(tn) before and after it (the first SKIP_CYCLES after a
        kick left out); a Fourier series of the steps, fitted with a slow
        drift term that takes the same value for either sign, gives h_p(x)
        [rad/C] over the cycle (x = 0 at the rising zero crossing), and by
        the tank's symmetry h_n(x) = h_p(x + pi). The
        core's noise currents into tp and tn from .noise at 16 points of
        the cycle (benches/noise_osc_op.sp; quasi-static: the circuit
        frozen at each point): white (at f0) S_phi = mean over the cycle of
        [a^2 S_cc + b^2 S_dd + 2 a b (S_pp - S_nn) / 4] / w^2, a = h_p +
        h_n, b = h_p - h_n, c = (p + n)/2 and d = (p - n)/2 the common and
        differential noise currents; flicker (A + B/f fitted from 1 kHz to
        1 MHz at each point) S_phi = {[mean a sqrt(B_cc)]^2 + [mean b
        sqrt(B_dd)]^2} / f / w^2: each mode's flicker taken as one slow
        process modulated over the cycle (its DC part, the flicker
        upconversion), the common and differential modes uncorrelated (an
        upper estimate where several devices share a mode), scaled up by
        (df/dI direct / df/dI from the ISF)^2 where the ISF's quasi-static
        prediction of the bias sensitivity (the change of the DC tank
        currents at the 16 points for a 5 % bias step, weighted by the ISF)
        falls short of the bias runs' direct figure. Plus the coil
        (its element values: the series branch's 4kT Re(1/(Rs + jwLs)) as a
        differential current, each substrate branch's 4kT Re(Y) at its
        node) and the varactor gates' bias noise (noise_osc_op.sp's mean
        gate voltage, which moves the frequency by -KVCO per volt). Shaped
        by 1 / (1 + G).
  ref   the reference: an ASSUMPTION, not simulated: L_ref = -140 dBc/Hz at
        10 kHz falling 20 dB a decade, on a -155 dBc/Hz floor (a 125 MHz
        crystal oscillator's class), times N^2 |T|^2.
  div   the dividers and buffers: an ESTIMATE from a short .noise, stated
        as one: every divider and buffer stage is taken as the phase
        buffer's first stage (benches/noise_buf.sp: cml2cmos at its
        self-biased switching point, its noise voltage spectrum there and
        its gain at 2 GHz), its edge's slope that gain times the divider's
        swing (BUF_IN_PEAK_V a side, not simulated here) at the stage's
        signal frequency; the noise below half the edge rate maps to
        timing directly, the rest folds down evenly. The feedback path (CML
        /2, its buffer, three TSPC stages: FB_STAGES, the edge at fref) acts
        as the reference does (N^2 |T|^2); the quadrature /2 and the phase
        buffer (OUT_STAGES) add to each 2.0 GHz phase unfiltered.

Each 2.0 GHz phase has half the oscillator's phase (its PSD a quarter,
-6 dB); L(f) = S_phi / 2. The jitter: rj = sqrt(integral of S_phi over 10
kHz to 40 MHz) / (2 pi 2.0 GHz), by source and in all (the sources
uncorrelated).

Prints (`name = number`; every note to standard error, where each figure
is said to be an estimate): rj_ps, rj_cp_ps, rj_bias_ps, rj_lf_ps,
rj_vco_ps, rj_ref_ps, rj_div_ps, pn_<offset>_dbc_hz (the total at each 2.0
GHz phase at 10 kHz, 100 kHz, 1 MHz, 10 MHz, 40 MHz),
vco_free_pn_1mhz_dbc_hz (the free-running oscillator at 4.0 GHz),
gamma_rms, gamma_dc (the ISF normalised by the tank's charge swing q_max =
C_node A, C_node = 2 / (w0^2 L_eff), A the single-ended amplitude),
vco_dfdi_mhz_ua and vco_dfdi_isf_mhz_ua (the bias sensitivity, direct and
from the ISF) with vco_flicker_scale, and the operating point (band,
icp_code, vt0_v, kvco_mhz_v, icp_ua, bw_mhz, pfd_on_share, f_isf_ghz,
vco_amp_v, buf_gain_a1). Writes phase_noise.csv (L(f) by source, dBc/Hz at
each 2.0 GHz phase, 1 kHz to 100 MHz) in the run folder;
model/noise_plot.py draws it.

Run time at slow: 3.0 to 3.5 minutes on two ngspice processes, 3.9 to 4.4
minutes of CPU in all (two signoff sims with other runs on the machine):
the one-band characterisation 40 s, the kick run 150 s, the three runs
without kicks 25 s each, char_pfd 22 s, the .noise decks 1 s each.

Checks made once by hand on that run's files (not part of the bench): kicks
of 20 fC give Gamma rms and DC within 0.4 % and 0.8 % of those of 10 fC
(linear); leaving 8 cycles after each kick out of the line fits instead of
5 moves Gamma rms by +1.6 % and its DC by +4.5 % (the phase still creeps
for some cycles after a kick); the flicker scale takes up what is left.

Any failure (a deck that fails, a missing or garbled file, kicks that do not
spread over the cycle, a fit that is not linear) exits non-zero.
"""

import concurrent.futures
import math
import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import numpy as np                      # noqa: E402

K_B = 1.380649e-23
F_LO_HZ = 10e3              # the specification's integration range
F_HI_HZ = 40e6
F_PHASE_HZ = 2.0e9          # each quadrature phase
FREF_HZ = 125e6
N = 32
F_OSC_HZ = N * FREF_HZ      # 4.0 GHz
N_POINTS = 16               # cycle points of noise_osc_op.sp

# the impulse-sensitivity run
Q_KICK_C = 10e-15           # about 1 % of the tank's charge swing
W_KICK_S = 5e-12
N_KICK = 34                 # a Fibonacci number: golden-ratio steps spread evenly
M_KICK = 12                 # cycles between kicks
SKIP_CYCLES = 5             # cycles after a kick left out of the line fits (the
                            # amplitude's recovery bends the phase for 3 to 5)
N_DRIFT = 3                 # polynomial terms of the slow drift in the ISF fit
T_K0_S = 12e-9              # first kick (the slow nodes settled: osc.sp's 10 ns)
TSTEP_S = 1.25e-12          # 200 steps a cycle
N_HARM = 5                  # Fourier harmonics of the fitted ISF
MAX_GAP_SHARE = 3.0 / N_KICK  # largest gap between kick phases, share of a cycle
LINEAR_RESID_S = 20e-15     # largest rms residual of a segment's line fit
IB_STEP = 0.05              # the bias runs: 1 -+ this share

# the reference (assumption) and the dividers (estimate)
REF_L10K_DBC = -140.0
REF_FLOOR_DBC = -155.0
BUF_IN_PEAK_V = 0.26        # the divider's output swing a side at the buffer (cml2cmos's runs)
FB_STAGES = 5               # CML /2, its buffer, three TSPC /2 (the feedback edge at fref)
FB_SIGNAL_HZ = 1.0e9        # the feedback buffer's input (the second /2's output)
OUT_STAGES = 2              # the quadrature CML /2 and the phase buffer (each 2.0 GHz phase)

OFFSETS_HZ = (10e3, 100e3, 1e6, 10e6, 40e6)
SOURCES = ("cp", "bias", "lf", "vco", "ref", "div")


class NoiseError(RuntimeError):
    """A noise-budget step failed or got an unusable input."""


def log(msg):
    sys.stderr.write(msg.rstrip() + "\n")
    sys.stderr.flush()


# --------------------------------------------------------------------------
# pure functions (tests/test_noise.py)
# --------------------------------------------------------------------------

def _finite(a, name):
    a = np.asarray(a, dtype=float)
    if a.size == 0 or not np.all(np.isfinite(a)):
        raise NoiseError(f"{name} is empty or not finite")
    return a


def loglog_interp(f_new, f, s):
    """s(f) interpolated linearly in log f and log s (s > 0); constant beyond
    the ends is not allowed: f_new must lie within f."""
    f = _finite(f, "f")
    s = _finite(s, "the PSD")
    f_new = np.asarray(f_new, dtype=float)
    if f.shape != s.shape or f.ndim != 1 or len(f) < 2 or np.any(np.diff(f) <= 0) or np.any(f <= 0):
        raise NoiseError("a PSD needs 2 or more points at rising positive frequencies")
    if np.any(s <= 0):
        raise NoiseError("a PSD holds a value <= 0")
    if np.min(f_new) < f[0] * (1 - 1e-12) or np.max(f_new) > f[-1] * (1 + 1e-12):
        raise NoiseError(f"the PSD covers {f[0]:.4g} to {f[-1]:.4g} Hz, not {np.min(f_new):.4g} "
                         f"to {np.max(f_new):.4g} Hz")
    return np.exp(np.interp(np.log(f_new), np.log(f), np.log(s)))


def integrate_psd(f, s, f_lo=F_LO_HZ, f_hi=F_HI_HZ):
    """The integral of a single-sided PSD s(f) from f_lo to f_hi, with s
    taken as a power law between its points (log-log interpolation), each
    segment integrated exactly; f must cover [f_lo, f_hi]."""
    if not (0 < f_lo < f_hi):
        raise NoiseError(f"the integration range {f_lo} to {f_hi} Hz is not a range")
    f = _finite(f, "f")
    s = _finite(s, "the PSD")
    inner = f[(f > f_lo) & (f < f_hi)] if f.shape == s.shape else f
    g = np.concatenate(([f_lo], inner, [f_hi]))
    sg = loglog_interp(g, f, s)
    r = g[1:] / g[:-1]
    alpha = np.log(sg[1:] / sg[:-1]) / np.log(r)
    ap1 = alpha + 1
    small = np.abs(ap1) < 1e-9
    seg = np.where(small, sg[:-1] * g[:-1] * np.log(r),
                   sg[:-1] * g[:-1] * (np.power(r, np.where(small, 1.0, ap1)) - 1)
                   / np.where(small, 1.0, ap1))
    return float(np.sum(seg))


def jitter_rms_s(f, s_phi, f_carrier=F_PHASE_HZ, f_lo=F_LO_HZ, f_hi=F_HI_HZ):
    """rms jitter [s] of a carrier whose phase has the single-sided PSD
    s_phi [rad^2/Hz] (= 2 L(f)), over f_lo to f_hi."""
    if not f_carrier > 0:
        raise NoiseError("the carrier frequency must be > 0")
    return math.sqrt(integrate_psd(f, s_phi, f_lo, f_hi)) / (2 * math.pi * f_carrier)


def fourier_fit(x, h, n_harm=N_HARM):
    """Least-squares Fourier series of samples h at phases x [rad]:
    returns (c0, a[1..n], b[1..n]) with h(x) = c0 + sum a_k cos kx + b_k sin kx."""
    x = _finite(x, "the phases")
    h = _finite(h, "the samples")
    if x.shape != h.shape or x.ndim != 1:
        raise NoiseError("phases and samples differ in shape")
    if len(x) < 2 * n_harm + 3:
        raise NoiseError(f"{len(x)} samples are too few for {n_harm} harmonics")
    cols = [np.ones_like(x)]
    for k in range(1, n_harm + 1):
        cols += [np.cos(k * x), np.sin(k * x)]
    m = np.stack(cols, axis=1)
    c, *_ = np.linalg.lstsq(m, h, rcond=None)
    return float(c[0]), np.array(c[1::2]), np.array(c[2::2])


def isf_fit(x, dphi, signs, q, n_harm=N_HARM, n_drift=N_DRIFT):
    """The ISF [rad/C] from kicks of charge signs[k] q at phases x[k] that
    made the phase steps dphi[k]: least squares of dphi_k = signs_k q h(x_k)
    + D(u_k), h a Fourier series of n_harm harmonics and D a polynomial of
    n_drift terms in u_k = k / (K - 1) (the oscillator's slow drift, which
    adds the same to a step of either sign). Returns h's (c0, a, b)."""
    x = _finite(x, "the phases")
    dphi = _finite(dphi, "the steps")
    sg = _finite(signs, "the signs")
    if not (x.shape == dphi.shape == sg.shape) or x.ndim != 1:
        raise NoiseError("phases, steps and signs differ in shape")
    if not np.all(np.abs(sg) == 1):
        raise NoiseError("the kicks' signs must be +1 or -1")
    if not q > 0:
        raise NoiseError("the kick's charge must be > 0")
    npar = 2 * n_harm + 1 + n_drift
    if len(x) < npar + 2:
        raise NoiseError(f"{len(x)} kicks are too few for {npar} terms")
    if n_drift and abs(float(np.sum(sg))) > 0.25 * len(sg):
        raise NoiseError("the kicks' signs must be balanced to tell the drift from the response")
    # the columns in rad (h q), so that they compare with the drift's
    cols = [sg]
    for k in range(1, n_harm + 1):
        cols += [sg * np.cos(k * x), sg * np.sin(k * x)]
    u = np.linspace(0.0, 1.0, len(x))
    cols += [u ** j for j in range(n_drift)]
    m = np.stack(cols, axis=1)
    if np.linalg.matrix_rank(m) < npar:
        raise NoiseError("the kicks' phases and signs cannot tell the ISF's terms from the drift")
    c, *_ = np.linalg.lstsq(m, dphi, rcond=None)
    c = c / q
    return float(c[0]), np.array(c[1:2 * n_harm + 1:2]), np.array(c[2:2 * n_harm + 1:2])


def fourier_eval(coef, x):
    c0, a, b = coef
    x = np.asarray(x, dtype=float)
    y = np.full_like(x, c0)
    for k in range(1, len(a) + 1):
        y = y + a[k - 1] * np.cos(k * x) + b[k - 1] * np.sin(k * x)
    return y


def isf_stats(coef):
    """(rms, dc) over a cycle of a Fourier series (c0, a, b)."""
    c0, a, b = coef
    return math.sqrt(c0 ** 2 + 0.5 * float(np.sum(a ** 2 + b ** 2))), float(c0)


def phase_steps(t_cross, t_kicks, t_pre, skip_cycles=SKIP_CYCLES, resid_max=LINEAR_RESID_S):
    """The phase step that each kick makes, from the rising zero crossings.

    t_cross: crossing times (rising, in order); t_kicks: the kicks' centre
    times (rising); t_pre: the start of the undisturbed stretch before the
    first kick. Between successive kicks (and before the first, from t_pre)
    a line t = c + T n is fitted to the crossings (n their index), leaving
    out the first skip_cycles after a kick; a kick's step is the later
    line minus the earlier at the kick's fractional index, so the phase
    step is dphi = -2 pi dt / T (a crossing that comes earlier is a phase
    advance). Returns (x [rad, the kick's phase from the last crossing],
    dphi [rad], T [s, mean]). NoiseError on a stretch with fewer than 3
    crossings or a line fit whose rms residual exceeds resid_max."""
    e = _finite(t_cross, "the crossings")
    tk = _finite(t_kicks, "the kick times")
    if np.any(np.diff(e) <= 0) or np.any(np.diff(tk) <= 0):
        raise NoiseError("crossings and kicks must rise")
    idx = np.arange(len(e), dtype=float)
    t_ref = float(np.median(np.diff(e)))
    bounds = [t_pre] + list(tk) + [e[-1] + 0.5 * t_ref]
    lines = []
    for j in range(len(bounds) - 1):
        lo = bounds[j] + (skip_cycles * t_ref if j > 0 else 0.0)
        sel = (e > lo) & (e < bounds[j + 1])
        if np.count_nonzero(sel) < 3:
            raise NoiseError(f"the stretch {j} between kicks holds {np.count_nonzero(sel)} crossings, "
                             "fewer than 3")
        p = np.polyfit(idx[sel], e[sel], 1)
        r = e[sel] - np.polyval(p, idx[sel])
        if float(np.sqrt(np.mean(r ** 2))) > resid_max:
            raise NoiseError(f"the crossings of stretch {j} do not lie on a line "
                             f"(rms {np.sqrt(np.mean(r ** 2)) * 1e15:.1f} fs): not settled or not linear")
        lines.append(p)
    xs, dphis, ts = [], [], []
    for k, t in enumerate(tk):
        pb, pa = lines[k], lines[k + 1]
        nk = (t - pb[1]) / pb[0]
        dt = np.polyval(pa, nk) - np.polyval(pb, nk)
        tp = 0.5 * (pb[0] + pa[0])
        xs.append(2 * math.pi * (nk - math.floor(nk)))
        dphis.append(-2 * math.pi * dt / tp)
        ts.append(tp)
    return np.array(xs), np.array(dphis), float(np.mean(ts))


def max_gap(x):
    """The largest gap between phases x [rad] around the cycle, as a share of it."""
    s = np.sort(np.mod(np.asarray(x, dtype=float), 2 * math.pi))
    if len(s) == 0:
        return 1.0
    gaps = np.diff(np.concatenate((s, [s[0] + 2 * math.pi])))
    return float(np.max(gaps) / (2 * math.pi))


def fit_flicker(f, s2, f_max=1e6):
    """Fit s2(f) = A + B / f [A^2/Hz] over f <= f_max (least squares,
    weighted by 1/s2 so that each point counts alike); returns (A, B), each
    clipped at 0."""
    f = _finite(f, "f")
    s2 = _finite(s2, "the PSD")
    sel = f <= f_max
    if np.count_nonzero(sel) < 3:
        raise NoiseError("fewer than 3 points below the flicker fit's limit")
    f, s2 = f[sel], s2[sel]
    m = np.stack([np.ones_like(f), 1 / f], axis=1) / s2[:, None]
    c, *_ = np.linalg.lstsq(m, np.ones_like(f), rcond=None)
    return max(float(c[0]), 0.0), max(float(c[1]), 0.0)


def osc_rate_psd(hp, hn, w_pp, w_nn, w_cc, w_dd, b_cc, b_dd):
    """The oscillator's phase-rate PSD from the cycle's points (arrays over
    the points, equally spaced in phase): white part W [rad^2/s^2/Hz] and
    flicker part F [rad^2/s^2] (the phase-rate PSD is W + F / f). hp, hn:
    the ISF of tp and tn at the points [rad/C]; w_*: white PSDs of the
    currents into tp (pp), tn (nn), their mean (cc) and half-difference (dd)
    [A^2/Hz]; b_*: flicker coefficients of cc and dd [A^2]."""
    arrs = [_finite(v, "an oscillator point list") for v in (hp, hn, w_pp, w_nn, w_cc, w_dd, b_cc, b_dd)]
    if len({a.shape for a in arrs}) != 1:
        raise NoiseError("the oscillator's point lists differ in length")
    hp, hn, w_pp, w_nn, w_cc, w_dd, b_cc, b_dd = arrs
    a = hp + hn
    b = hp - hn
    white = float(np.mean(a ** 2 * w_cc + b ** 2 * w_dd + 2 * a * b * (w_pp - w_nn) / 4))
    flick = float(np.mean(a * np.sqrt(np.maximum(b_cc, 0))) ** 2
                  + np.mean(b * np.sqrt(np.maximum(b_dd, 0))) ** 2)
    if white < 0:
        raise NoiseError("the oscillator's white phase-rate PSD came out negative")
    return white, flick


def flicker_scale(dfdi_direct, dfdi_isf):
    """The factor on the oscillator's ISF flicker term: (direct / ISF)^2 of
    the frequency's sensitivity to the bias current when the ISF's
    prediction is the smaller in magnitude, else 1. Both must be finite and
    the ISF's non-zero."""
    if not (math.isfinite(dfdi_direct) and math.isfinite(dfdi_isf)) or dfdi_isf == 0:
        raise NoiseError(f"the bias sensitivities {dfdi_direct!r}, {dfdi_isf!r} are not usable")
    return max(1.0, (abs(dfdi_direct) / abs(dfdi_isf)) ** 2)


def filter_noise_transfers(s, r1, c1, c2, r3, c3):
    """Transfers from the series noise voltages of R1 and of R3 to vtune, the
    pump node open (the pump is a current source): (H1(s), H3(s)).
    Nodes a (pump) and b (vtune): R1 + C1 from a to ground, C2 at a, R3 from
    a to b, C3 (the drawn C3 and the load) at b; a source v1 in series with
    R1 (a -> ground branch), v3 in series with R3 (a -> b)."""
    s = np.asarray(s, dtype=complex)
    y1 = 1 / (r1 + 1 / (s * c1))
    g3 = 1 / r3
    y2 = s * c2
    y3 = s * c3
    # KCL: a: (Va - v1) y1 + Va y2 + (Va - Vb + v3) g3 = 0
    #      b: -(Va - Vb + v3) g3 + Vb y3 = 0
    det = (y1 + y2 + g3) * (g3 + y3) - g3 * g3
    # v1 = 1, v3 = 0: rhs a = y1, b = 0
    h1 = (y1 * g3) / det
    # v1 = 0, v3 = 1: rhs a = -g3, b = g3
    h3 = ((y1 + y2 + g3) * g3 - g3 * g3) / det
    return h1, h3


def ref_psd(f):
    """The reference's assumed phase noise: S_phi [rad^2/Hz] (= 2 L)."""
    f = np.asarray(f, dtype=float)
    l_lin = 10 ** (REF_L10K_DBC / 10) * (1e4 / f) ** 2 + 10 ** (REF_FLOOR_DBC / 10)
    return 2 * l_lin


def sampled_jitter_psd(sigma_s, f_sample, f_carrier):
    """White jitter of sigma_s a sample, sampled at f_sample, as the phase
    PSD [rad^2/Hz] of a carrier f_carrier: (2 pi f_c sigma)^2 spread
    evenly over 0 .. f_sample / 2."""
    return (2 * math.pi * f_carrier * sigma_s) ** 2 * 2 / f_sample


def stage_jitter_psd(f, f_v, s_v, slope, f_sample):
    """An edge's jitter PSD [s^2/Hz] at offsets f from a stage's noise
    voltage s_v(f_v) [V^2/Hz] at its switching node, whose signal crosses
    with slope [V/s], the edge sampled at f_sample: the noise below
    f_sample / 2 maps to timing directly (s_v / slope^2), and what lies
    above (up to the spectrum's end) folds down, spread evenly over 0 ..
    f_sample / 2."""
    if not (slope > 0 and f_sample > 0):
        raise NoiseError("a stage's slope and sample rate must be > 0")
    f_v = _finite(f_v, "f")
    if f_v[-1] <= f_sample / 2:
        raise NoiseError("the stage's noise spectrum ends below half its sample rate")
    alias = integrate_psd(f_v, s_v, f_sample / 2, f_v[-1]) / (f_sample / 2)
    return (loglog_interp(f, f_v, s_v) + alias) / slope ** 2


def coil_noise(f0, temp_k, ls=1.2e-9, rs=2.89, cp=30e-15, rsub=400.0):
    """The coil's noise currents at f0 (analog/coil.spice's element values):
    (S_diff, S_node) [A^2/Hz]: the series branch's as a current between tp
    and tn, and each substrate branch's into its own node; and L_eff [H]
    of the whole model."""
    w = 2 * math.pi * f0
    y_s = 1 / (rs + 1j * w * ls)
    y_sub = 1 / (rsub + 1 / (1j * w * cp))
    s_diff = 4 * K_B * temp_k * y_s.real
    s_node = 4 * K_B * temp_k * y_sub.real
    # the whole model between tp and tn: the series branch with both shunt
    # branches in series across it
    z = 1 / (y_s + y_sub / 2)
    return s_diff, s_node, float(z.imag / w)


def read_columns(path, ncol=None, min_rows=3):
    """A wrdata file (wr_vecnames, wr_singlescale) as (header, array);
    NoiseError on a missing, empty, short, ragged or non-numeric file."""
    p = Path(path)
    try:
        lines = [ln for ln in p.read_text(encoding="ascii", errors="strict").splitlines() if ln.strip()]
    except (OSError, UnicodeDecodeError) as e:
        raise NoiseError(f"{p.name}: cannot be read ({e})") from None
    if len(lines) < 1 + min_rows:
        raise NoiseError(f"{p.name}: fewer than {min_rows} rows")
    head = lines[0].split()
    try:
        d = np.array([[float(x) for x in ln.split()] for ln in lines[1:]])
    except ValueError:
        raise NoiseError(f"{p.name}: a non-numeric entry") from None
    if d.ndim != 2 or d.shape[1] != len(head) or (ncol is not None and len(head) != ncol):
        raise NoiseError(f"{p.name}: columns do not match its header")
    if not np.all(np.isfinite(d)):
        raise NoiseError(f"{p.name}: a non-finite entry")
    return head, d


def read_spectrum(path, ncol=2):
    """A noise spectrum file: (f [Hz], first density column squared [A^2/Hz
    or V^2/Hz], and the array)."""
    head, d = read_columns(path, ncol)
    if head[0].lower() != "frequency":
        raise NoiseError(f"{Path(path).name}: the first column is not frequency")
    f = d[:, 0]
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise NoiseError(f"{Path(path).name}: frequencies do not rise")
    if np.any(d[:, 1] <= 0):
        raise NoiseError(f"{Path(path).name}: a density <= 0")
    return f, d[:, 1] ** 2, d


# --------------------------------------------------------------------------
# the decks
# --------------------------------------------------------------------------

def _ch():
    """model/characterise.py, whose decks (run_deck, characterise_band,
    char_cp_gain, char_pfd, ...) this bench runs: the running script itself
    when it is the main program (one copy of its module, so that its
    CharError is the one that is caught), else the imported module (the
    bench's entry, main below, runs as `python3 model/noise.py`, to which
    characterise.py's `noise` hands its process over). The dependency goes
    one way: characterise.py imports nothing of this file."""
    main = sys.modules.get("__main__")
    if Path(getattr(main, "__file__", "") or "").resolve() == ROOT / "model" / "characterise.py":
        return main
    from model import characterise as ch
    return ch


def band_bits(band, prefix="d"):
    return " ".join(f"{prefix}{k}={(int(band) >> k) & 1}" for k in range(4))


def run_osc(run_dir, sub, band, vt, kick, t_osc, ib_scale=1.0):
    """benches/noise_osc.sp: returns (t, v(tp), v(tn))."""
    from meas.wave import read_wrdata, MeasureError
    ch = _ch()
    if kick:
        t_stop = T_K0_S + N_KICK * (M_KICK + 0.618) * t_osc + (M_KICK + 1) * t_osc
    else:
        t_stop = 16.2e-9
    line = (f".param vt_run={vt:.6f} {band_bits(band)} kick={int(kick)} q_kick={Q_KICK_C:.4e} "
            f"w_kick={W_KICK_S:.4e} n_kick={N_KICK} m_kick={M_KICK} t_osc={t_osc:.8e} "
            f"t_k0={T_K0_S:.4e} t_stop={t_stop:.6e} tstep={TSTEP_S:.4e} ib_scale={ib_scale:.6f}")
    _, d = ch.run_deck("noise_osc.sp", run_dir, sub, [line])
    try:
        w = read_wrdata(d / "noise_osc.txt")
        return w.time, w["v(tp)"], w["v(tn)"]
    except (MeasureError, KeyError) as e:
        raise NoiseError(f"noise_osc.sp ({sub}): {e}") from None


def tank_crossings(t, vp, vn):
    from meas.edges import crossings
    vd = np.asarray(vp) - np.asarray(vn)
    sw = float(np.max(vd) - np.min(vd))
    if not sw > 0.1:
        raise NoiseError("the tank does not oscillate")
    return crossings(t, vd, 0.0, hysteresis=0.05 * sw)


def freq_of(t, vp, vn, t_from=10e-9, cycles=20):
    e = tank_crossings(t, vp, vn)
    e = e[e >= t_from]
    if len(e) < cycles + 1:
        raise NoiseError("too few cycles after the slow nodes settle")
    return cycles / (e[cycles] - e[0])


def isf_from_run(t, vp, vn, t_osc):
    """The ISF of tp from the kick run: (Fourier coefficients [rad/C], the
    kick phases and steps, the mean period, one undisturbed cycle's
    (phase, tp, tn) at N_POINTS points, the single-ended amplitude)."""
    e = tank_crossings(t, vp, vn)
    t_kper = (M_KICK + 0.618) * t_osc
    tk = T_K0_S + np.arange(N_KICK) * t_kper + 0.5 * W_KICK_S + 0.5e-12
    x, dphi, tmean = phase_steps(e, tk, T_K0_S - 9 * t_osc, SKIP_CYCLES, LINEAR_RESID_S)
    gap = max_gap(x)
    if gap > MAX_GAP_SHARE:
        raise NoiseError(f"the kicks leave a gap of {gap:.2f} of the cycle (at most {MAX_GAP_SHARE:.2f})")
    signs = np.where(np.arange(N_KICK) % 2 == 0, 1.0, -1.0)
    coef = isf_fit(x, dphi, signs, Q_KICK_C)
    # the last whole cycle before the first kick
    pre = e[e < T_K0_S]
    if len(pre) < 2:
        raise NoiseError("no whole cycle before the first kick")
    t0, t1 = pre[-2], pre[-1]
    ph = 2 * math.pi * np.arange(N_POINTS) / N_POINTS
    ts = t0 + (t1 - t0) * ph / (2 * math.pi)
    tp_pts = np.interp(ts, t, vp)
    tn_pts = np.interp(ts, t, vn)
    sel = (t >= t0) & (t <= t1)
    amp = 0.5 * float(np.max(vp[sel]) - np.min(vp[sel]))
    return coef, x, dphi, tmean, (ph, tp_pts, tn_pts), amp


def run_osc_op(run_dir, band, vt, pts):
    """benches/noise_osc_op.sp at the cycle's points: per point the white
    (at f0) and flicker PSDs of p, n, c, d, and the gate-mean spectrum."""
    ch = _ch()
    ph, vp, vn = pts
    lines = [f".param vt_run={vt:.6f} {band_bits(band)}"]
    for k in range(N_POINTS):
        lines += [f".param vp_{k}={vp[k]:.6f} vn_{k}={vn[k]:.6f}",
                  f".csparam vp_{k}={{vp_{k}}}", f".csparam vn_{k}={{vn_{k}}}"]
    fig, d = ch.run_deck("noise_osc_op.sp", run_dir, "osc_op", lines)
    if fig.get("noise_osc_op_points") != N_POINTS:
        raise NoiseError("noise_osc_op.sp did not finish its points")
    out = {o: {"white": [], "flick": []} for o in "pncd"}
    for k in range(N_POINTS):
        for o in "pncd":
            f, s2, _ = read_spectrum(d / f"nz_{k}_{o}.txt")
            out[o]["white"].append(float(loglog_interp([F_OSC_HZ], f, s2)[0]))
            out[o]["flick"].append(fit_flicker(f, s2)[1])
    fg, sg, _ = read_spectrum(d / "nz_0_g.txt")
    try:
        out["didc"] = {o: np.array([fig[f"idc_105_{o}{k}_a"] - fig[f"idc_100_{o}{k}_a"]
                                    for k in range(N_POINTS)]) / 5e-6 for o in "pn"}
    except KeyError as e:
        raise NoiseError(f"noise_osc_op.sp printed no {e}") from None
    return out, (fg, sg)


def run_cp_noise(run_dir, code, vt):
    ch = _ch()
    line = f".param vt_run={vt:.6f} {band_bits(code, 'c')}"
    fig, d = ch.run_deck("noise_cp.sp", run_dir, "cp_noise", [line, ".csparam vdd={vdd}"])
    for k in ("i_bias_cp_a", "i_bias_vco_a"):
        if k not in fig:
            raise NoiseError(f"noise_cp.sp printed no {k}")
    f_on, s_on, d_on = read_spectrum(d / "nz_cp_on.txt", 3)
    f_off, s_off, _ = read_spectrum(d / "nz_cp_off.txt", 3)
    gain_on = d_on[:, 1] / d_on[:, 2]          # |d i_out / d iref| in the on-state
    f_bcp, s_bcp, _ = read_spectrum(d / "nz_bias_cp.txt")
    f_bvco, s_bvco, _ = read_spectrum(d / "nz_bias_vco.txt")
    for f2 in (f_off, f_bcp, f_bvco):
        if f2.shape != f_on.shape or np.any(np.abs(f2 / f_on - 1) > 1e-6):
            raise NoiseError("noise_cp.sp's spectra are not on one frequency list")
    return {"f": f_on, "s_on": s_on, "s_off": s_off, "gain_on": gain_on,
            "s_bias_cp": s_bcp, "s_bias_vco": s_bvco, "fig": fig}


def run_buf_noise(run_dir):
    """benches/noise_buf.sp: the first stage's gain at 2 GHz and its noise spectrum."""
    ch = _ch()
    fig, d = ch.run_deck("noise_buf.sp", run_dir, "buf_noise")
    if "buf_gain_a1" not in fig:
        raise NoiseError("noise_buf.sp printed no buf_gain_a1")
    f, s2, _ = read_spectrum(d / "nz_buf.txt")
    return {"gain": fig["buf_gain_a1"], "f": f, "s": s2}


# --------------------------------------------------------------------------
# the budget
# --------------------------------------------------------------------------

def budget(op, cpn, osc, f):
    """Phase-noise PSDs at the oscillator [rad^2/Hz] on the grid f, by
    source (before the division to 2.0 GHz; 'div_out' is at the 2.0 GHz
    phase already). op: the loop's point; cpn: run_cp_noise; osc: the
    oscillator's terms."""
    from model import bands
    s = 2j * math.pi * f
    g = bands.open_loop(s, op["icp_a"], op["kvco_hz_v"], N, op["filt"], op["pz"])
    t_cl = g / (1 + g)
    e_cl = 1 / (1 + g)
    pz = op["pz"]
    p = (1 + s / (2 * math.pi * pz[0])) / (1 + s / (2 * math.pi * pz[1])) if pz else 1.0
    kv = 2 * math.pi * op["kvco_hz_v"] * p / s            # rad/s per V -> rad per V
    d = op["on_share"]
    # the pump: white level (its 1 GHz value) by d, the rest by d^2, off by (1 - d)
    fc = cpn["f"]
    s_w = float(cpn["s_on"][-1])
    s_rest = np.maximum(cpn["s_on"] - s_w, 1e-60)
    s_cp_i = d * s_w + d * d * loglog_interp(f, fc, s_rest) + (1 - d) * loglog_interp(f, fc, cpn["s_off"])
    g_cp = np.abs(2 * math.pi * N / op["icp_a"] * t_cl) ** 2
    out = {"cp": s_cp_i * g_cp}
    # the bias block: into the pump (gain in the on-state, by d^2) and the oscillator
    s_bcp = d * d * loglog_interp(f, fc, cpn["s_bias_cp"] * cpn["gain_on"] ** 2)
    s_bvco = osc["dfdi"] ** 2 * loglog_interp(f, fc, cpn["s_bias_vco"]) / f ** 2
    out["bias"] = s_bcp * g_cp + s_bvco * np.abs(e_cl) ** 2
    # the filter's resistors
    r1, c1, c2, r3, c3 = op["filt"]
    h1, h3 = filter_noise_transfers(s, r1, c1, c2, r3, c3)
    kt4 = 4 * K_B * op["temp_k"]
    s_vt = kt4 * r1 * np.abs(h1) ** 2 + kt4 * r3 * np.abs(h3) ** 2
    out["lf"] = s_vt * np.abs(kv * e_cl) ** 2
    # the oscillator: core (white and flicker), coil, varactor gates
    w = 2 * math.pi * f
    s_vco_free = (osc["white"] + osc["flick"] / f) / w ** 2
    s_vco_free = s_vco_free + op["kvco_hz_v"] ** 2 * loglog_interp(f, osc["fg"], osc["sg"]) / f ** 2
    out["vco"] = s_vco_free * np.abs(e_cl) ** 2
    out["vco_free"] = s_vco_free
    # the reference (assumption) and the dividers (estimate)
    out["ref"] = N ** 2 * ref_psd(f) * np.abs(t_cl) ** 2
    # each stage's edge jitter from the phase buffer's first stage (.noise at its
    # switching point), its input slope from the divider's swing (an estimate)
    bf = osc["buf"]
    slope_out = bf["gain"] * 2 * math.pi * F_PHASE_HZ * BUF_IN_PEAK_V
    slope_fb = bf["gain"] * 2 * math.pi * FB_SIGNAL_HZ * BUF_IN_PEAK_V
    st_fb = FB_STAGES * stage_jitter_psd(f, bf["f"], bf["s"], slope_fb, FREF_HZ)
    out["div"] = (2 * math.pi * F_OSC_HZ) ** 2 * st_fb * np.abs(t_cl) ** 2
    st_out = OUT_STAGES * stage_jitter_psd(f, bf["f"], bf["s"], slope_out, F_PHASE_HZ)
    out["div_out"] = (2 * math.pi * F_PHASE_HZ) ** 2 * st_out
    return out


def at_phase(out):
    """Each source's phase PSD at a 2.0 GHz phase [rad^2/Hz]."""
    ph = {k: out[k] / 4 for k in SOURCES}
    ph["div"] = ph["div"] + out["div_out"]
    return ph


def l_dbc(s_phi):
    return 10 * np.log10(np.asarray(s_phi) / 2)


def write_csv(path, f, ph):
    cols = ["total"] + list(SOURCES)
    tot = sum(ph[k] for k in SOURCES)
    with open(path, "w") as fh:
        fh.write("f_hz," + ",".join(f"l_{c}_dbc_hz" for c in cols) + "\n")
        for i in range(len(f)):
            vals = [tot[i]] + [ph[k][i] for k in SOURCES]
            fh.write(f"{f[i]:.6e}," + ",".join(f"{l_dbc(v):.3f}" for v in vals) + "\n")


def bench_noise(corner, run_dir):
    from model import bands
    ch = _ch()
    run_dir = Path(run_dir)
    t0 = time.time()
    band = ch.read_loop_band(corner)
    code = ch.read_pump_table()[band]
    chk = ch.characterise_band(corner, run_dir, band)
    vt0 = bands.vt_for(chk, band, F_OSC_HZ)
    # the loop's gain is the pump's charge per cycle against error on a moving
    # output (benches/char_cp_gain.sp at this code and vt0), not its DC
    # current: the pump's noise is referred to the phase through it, and its
    # output capacitance stands beside C2, as in the model's rows
    v = round(float(vt0), 4)
    chk = bands.with_gain(chk, ch.char_cp_gain(run_dir, [(int(code), v)], chk["c_load"](v),
                                               chk["iup"], chk["idn"], sub="cp_gain_noise"))
    kvco = bands.kvco_at(chk, band, vt0)
    icp = bands.icp_of(chk, code, vt0)
    filt = bands.filter_at(chk, vt0)
    pz = chk["pz"]
    pt = bands.point_figures(chk, band, code, vt0, kvco)
    t_osc = 1 / F_OSC_HZ
    log(f"noise: band {band}, pump code {code}, vt0 {vt0:.4f} V, KVCO {kvco / 1e6:.2f} MHz/V, "
        f"Icp {icp * 1e6:.1f} uA, bandwidth {pt['bw_hz'] / 1e6:.3f} MHz (model)")

    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as ex:
        def osc_chain():
            # the period at vt0 with the kick run's own time step sets the kicks' spacing
            t_nom = 1 / freq_of(*run_osc(run_dir, "osc_nom", band, vt0, 0, t_osc))
            r = run_osc(run_dir, "osc_isf", band, vt0, 1, t_nom)
            isf = isf_from_run(*r, t_nom)
            opn = run_osc_op(run_dir, band, vt0, isf[4])
            return r, isf, opn

        def the_rest():
            lo = run_osc(run_dir, "osc_ib_lo", band, vt0, 0, t_osc, 1 - IB_STEP)
            hi = run_osc(run_dir, "osc_ib_hi", band, vt0, 0, t_osc, 1 + IB_STEP)
            cpn = run_cp_noise(run_dir, code, vt0)
            pfd = ch.char_pfd(run_dir)
            buf = run_buf_noise(run_dir)
            return lo, hi, cpn, pfd, buf
        f_osc = ex.submit(osc_chain)
        f_rest = ex.submit(the_rest)
        _, isf, (opn, (fg, sg)) = f_osc.result()
        lo, hi, cpn, (_, up_s, dn_s), buf = f_rest.result()

    coef, x, dphi, tmean, pts, amp = isf
    ph = pts[0]
    hp = fourier_eval(coef, ph)
    hn = fourier_eval(coef, ph + math.pi)
    white, flick = osc_rate_psd(hp, hn, opn["p"]["white"], opn["n"]["white"], opn["c"]["white"],
                                opn["d"]["white"], opn["c"]["flick"], opn["d"]["flick"])
    temp_k = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    f_isf = 1 / tmean
    s_diff, s_node, l_eff = coil_noise(f_isf, temp_k)
    # the coil: differential (b) and each node (hp, hn) terms, stationary
    white += float(np.mean((hp - hn) ** 2)) * s_diff + float(np.mean(hp ** 2 + hn ** 2)) * s_node
    f_lo_ib = freq_of(*lo)
    f_hi_ib = freq_of(*hi)
    dfdi = (f_hi_ib - f_lo_ib) / (2 * IB_STEP * 100e-6)
    # the same from the ISF and the quasi-static change of the tank currents
    # (a check of the method; the budget uses the bias runs' figure)
    dfdi_isf = float(np.mean(hp * opn["didc"]["p"] + hn * opn["didc"]["n"])) / (2 * math.pi)
    # the flicker part rides on the same slow modulation of the core's currents;
    # where the ISF's quasi-static prediction of df/dI falls short of the bias
    # runs (which also hold the change of the devices' capacitances), it is
    # scaled up by the square of the shortfall: an upper estimate
    fl_scale = flicker_scale(dfdi, dfdi_isf)
    flick *= fl_scale
    on_share = 0.5 * (up_s + dn_s) * FREF_HZ
    if not (0 < on_share < 0.5):
        raise NoiseError(f"the PFD's pulse share {on_share:.4f} of the reference period is not usable")
    c_node = 2 / ((2 * math.pi * f_isf) ** 2 * l_eff)
    qmax = c_node * amp
    g_rms, g_dc = isf_stats(coef)
    op = {"icp_a": icp, "kvco_hz_v": kvco, "filt": filt, "pz": pz, "on_share": on_share,
          "temp_k": temp_k}
    osc = {"white": white, "flick": flick, "fg": fg, "sg": sg, "dfdi": dfdi, "buf": buf}
    f = np.logspace(3, 8, 501)
    out = budget(op, cpn, osc, f)
    phs = at_phase(out)
    rj = {k: jitter_rms_s(f, phs[k]) for k in SOURCES}
    total = math.sqrt(sum(v ** 2 for v in rj.values()))
    write_csv(run_dir / "phase_noise.csv", f, phs)
    tot_psd = sum(phs[k] for k in SOURCES)
    log("noise: every figure below is an ESTIMATE from simulated sensitivities and device noise "
        "(ngspice has no periodic noise analysis; its devices are silent in transient); the "
        f"reference's phase noise is an ASSUMPTION ({REF_L10K_DBC:.0f} dBc/Hz at 10 kHz, "
        f"{REF_FLOOR_DBC:.0f} dBc/Hz floor) and the dividers' and buffers' jitter an ESTIMATE "
        f"(every stage taken as the phase buffer's first stage, from its .noise at its switching "
        f"point and an input swing of {BUF_IN_PEAK_V} V a side)")
    ch.emit([("rj_ps", total * 1e12)] + [(f"rj_{k}_ps", rj[k] * 1e12) for k in SOURCES])
    for fo in OFFSETS_HZ:
        name = f"{fo / 1e6:g}mhz" if fo >= 1e6 else f"{fo / 1e3:g}khz"
        ch.emit([(f"pn_{name}_dbc_hz", float(l_dbc(loglog_interp([fo], f, tot_psd))[0]))])
    ch.emit([("vco_free_pn_1mhz_dbc_hz", float(l_dbc(loglog_interp([1e6], f, out["vco_free"]))[0])),
          ("gamma_rms", g_rms * qmax), ("gamma_dc", g_dc * qmax),
          ("band", band), ("icp_code", code), ("vt0_v", vt0), ("kvco_mhz_v", kvco / 1e6),
          ("icp_ua", icp * 1e6), ("bw_mhz", pt["bw_hz"] / 1e6), ("pfd_on_share", on_share),
          ("f_isf_ghz", f_isf / 1e9), ("vco_dfdi_mhz_ua", dfdi * 1e-12),
          ("vco_dfdi_isf_mhz_ua", dfdi_isf * 1e-12), ("vco_flicker_scale", fl_scale),
          ("vco_amp_v", amp), ("buf_gain_a1", buf["gain"])])
    log(f"noise: phase_noise.csv written (L(f) at each 2.0 GHz phase by source); the bench took "
        f"{time.time() - t0:.0f} s")
    return total


def main(argv=None):
    """The noise bench's entry: bench_noise at the corner that signoff
    names (SIGNOFF_CORNER, SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST,
    SIGNOFF_VDD, SIGNOFF_TEMP), at the background priority
    (model/spice_run.py). Exit 0 with the figures printed, 2 when it is not
    run through signoff (or given arguments), 1 on any failure."""
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        log("usage: python3 model/noise.py (run through signoff: python3 model/characterise.py noise)")
        return 2
    missing = [k for k in ("SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                           "SIGNOFF_VDD", "SIGNOFF_TEMP") if not os.environ.get(k)]
    if missing:
        log(f"noise: {' '.join(missing)} not set (run through signoff)")
        return 2
    from model import bands
    from model.spice_run import run_in_background
    ch = _ch()
    corner, run_dir = os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_DIR"]
    t0 = time.time()
    # below the loop bench's closed loops, the whole run's longest path
    log(f"noise: bench noise runs at niceness {run_in_background()} from here")
    try:
        bench_noise(corner, run_dir)
    except (NoiseError, ch.CharError, bands.ParamsError, ValueError) as e:
        log(f"noise: FAILED: {e}")
        return 1
    except Exception:
        import traceback
        log(traceback.format_exc())
        log("noise: FAILED")
        return 1
    log(f"noise: bench noise at {corner} done in {time.time() - t0:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
