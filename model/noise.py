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
widths in lock. The blocks' bias currents are the bias block's at the
corner, as the loop has them (benches/noise_cp.sp runs first and measures
its iref_cp, iref_vco and iref_cml outputs; the pump's, the oscillator's
and the first divider's decks take those currents, and every divider and
buffer deck has the bias block itself).

Two modes, the same sources: integer mode (N = 32; rj_ps, the row of
signoff/slorq.limits.toml) and fractional mode at N = 31.84 (the Slorq
specification, section 6: rj_frac_ps, the row of signoff/ssc.limits.toml),
where the loop's transfers are taken at N = 31.84 and two sources join:
the modulator's quantisation noise (dsm) and the phase-switching stage
(phsel).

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
  div   the dividers and buffers, each stage its own term (an ESTIMATE,
        stated as one). benches/noise_div.sp: the analog top's divider
        chain and phase buffers in one transient at the corner, on the
        bias block, the tank driven at the oscillator's own mean level and
        amplitude (from this bench's run without kicks); stage_points reads
        each stage's input slope at the crossing that launches its edge,
        its nodes' levels at that instant, and (for a held-node figure)
        the time from the launch to its node's crossing. Then
        benches/noise_stage.sp freezes each stage there (quasi-static):
        the quadrature div2_cml (divq) and the second div2_cml (divf),
        outputs and clock gates held, the figure the output pair's
        differential short-circuit current (its clock pair steering the
        tail), gain in A/V; the phase buffer (buf_out) and the feedback
        buffer (buf_fb, cml2cmos), inputs at the pair's crossing level,
        the figure the first stage's output a1, gain in V/V; div8_tspc's
        three stages (tspc1, tspc2: their rising q, whose decision node y
        the clock's NMOS discharges; tspc3: its falling q, fb's rising
        edge), clock, q, x and y held, the figure the decision node's
        short-circuit current, gain in A/V. Every gain is per volt of the
        stage's input with both inputs of a pair driven (+0.5, -0.5 V; one
        side alone gives half the gain). A stage's edge timing PSD: its
        figure's noise over (gain x input slope)^2 (stage_timing_parts),
        a held-node current weighted by its integration time's
        equivalent bandwidth 1 / (2 tau); the noise below half the edge
        rate maps directly, the rest folds down evenly. The feedback
        stages (divf, buf_fb, tspc1..3; the edge at fref) by |T|^2; the
        phase buffer, outside the loop, unfiltered (its edge at 2.0 GHz);
        the quadrature divider, which feeds both, by |1 - T|^2 on what the
        phases and the feedback see alike and |T|^2 on what only the
        feedback's slower sampling folds in (stage_terms). Each stage's
        share is printed by name. Not counted: the inverters after
        cml2cmos's first stage and div8_tspc's output inverter, which see
        edges many times steeper; the correlation between the stages'
        bias legs (one gate line in the bias block), taken as none.
  dsm   (fractional mode) the modulator's quantisation noise: MASH 1-1-1
        stepping the feedback phase by half an oscillator cycle once a
        reference period, S_phi = (2 pi 0.5)^2 2 / (12 fref) |2 sin(pi f /
        fref)|^4 at the oscillator (dsm_phase_psd: single-sided, as every
        S_phi here), times |T|^2 at N = 31.84.
  phsel (both modes, where the netlist holds the cell phsel) the
        phase-switching stage (benches/noise_phsel.sp: held at the I phase,
        its I pair at its crossing level from the chain's transient, the
        figure its output's difference, gain V/V, the slope the I pair's):
        a feedback stage, by |T|^2. It sits in the feedback path in either
        mode (in integer mode it holds one phase and still carries the
        feedback edge), so where the netlist holds it both rj_ps and
        rj_frac_ps count it; rj_frac_ps is printed only then, since the
        specification's figure includes it (without it the bench prints
        rj_frac_without_phsel_ps and says so).

Each 2.0 GHz phase has half the oscillator's phase (its PSD a quarter,
-6 dB); L(f) = S_phi / 2. The jitter: rj = sqrt(integral of S_phi over 10
kHz to 40 MHz) / (2 pi 2.0 GHz), by source and in all (the sources
uncorrelated).

Prints (`name = number`; every note to standard error, where each figure
is said to be an estimate). Integer mode (N = 32): rj_ps, rj_cp_ps,
rj_bias_ps, rj_lf_ps, rj_vco_ps, rj_ref_ps, rj_div_ps (all the divider and
buffer stages), rj_st_<stage>_ps for each stage (divq, buf_out, divf,
buf_fb, tspc1, tspc2, tspc3, and phsel where it is simulated; at the
2.0 GHz phase, each after its own shaping). Fractional mode (N = 31.84):
rj_frac_ps (only where the netlist holds phsel; else
rj_frac_without_phsel_ps), rj_frac_<source>_ps for the sources above and
dsm (and phsel), rj_frac_st_<stage>_ps. Then pn_<offset>_dbc_hz (integer
mode's total at each 2.0 GHz phase at 10 kHz, 100 kHz, 1 MHz, 10 MHz, 40
MHz), vco_free_pn_1mhz_dbc_hz (the free-running oscillator at 4.0 GHz),
gamma_rms, gamma_dc (the ISF normalised by the tank's charge swing q_max =
C_node A, C_node = 2 / (w0^2 L_eff), A the single-ended amplitude),
vco_dfdi_mhz_ua and vco_dfdi_isf_mhz_ua (the bias sensitivity, direct and
from the ISF) with vco_flicker_scale, the operating point (band,
icp_code, vt0_v, kvco_mhz_v, icp_ua, bw_mhz, pfd_on_share, f_isf_ghz,
vco_amp_v, div_tank_mean_v and div_tank_peak_v (the divider chain's
drive), iref_vco_ua, iref_cml_ua, iref_cp_ua (the bias block's currents
used)) and each stage's st_<stage>_gain and st_<stage>_slope_v_ns (its
input's slope at its launch). Writes phase_noise.csv and
phase_noise_frac.csv (L(f) by source, dBc/Hz at each 2.0 GHz phase, 1 kHz
to 100 MHz, in each mode) in the run folder; model/noise_plot.py draws
them.

Run time (`signoff sim signoff/slorq.toml noise --corner X`, two ngspice
processes, other runs on the machine): 146 s at slow, 137 s at typical,
157 s at fast; the one-band characterisation 25 to 31 s, char_cp_gain 44
s, the kick run 63 s, the runs without kicks 8 s each, char_pfd 15 s,
benches/noise_div.sp 17 s, benches/noise_stage.sp 9 s,
benches/noise_phsel.sp 2 s, the other .noise decks 1 to 5 s each.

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
import threading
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

# the reference (assumption)
REF_L10K_DBC = -140.0
REF_FLOOR_DBC = -155.0

# the divider and buffer stages (benches/noise_div.sp, benches/noise_stage.sp):
# each stage's role. The feedback path's stages (the edge at fref, shaped by
# the loop): the second div2_cml, the feedback buffer, div8_tspc's three
# stages; the phase-switching stage joins them where the netlist holds it.
# The quadrature div2_cml feeds both the feedback path and the phases; the
# phase buffer only the phases (outside the loop).
FB_STAGE_NAMES = ("divf", "buf_fb", "tspc1", "tspc2", "tspc3")
OUT_STAGE_NAMES = ("divq", "buf_out")
STAGE_NAMES = ("divq", "buf_out") + FB_STAGE_NAMES
NOISE_STAGE_KEYS = {"divq": "q", "divf": "f", "buf_out": "bo", "buf_fb": "bf",
                    "tspc1": "t1", "tspc2": "t2", "tspc3": "t3"}
DIV_T_FROM_S = 10e-9        # benches/noise_div.sp: the edges read from here on

# fractional mode (the Slorq specification, section 6): N = 32 - alpha / 2
# at alpha = 0.32; the modulator (MASH 1-1-1) steps the feedback phase by
# one quadrature phase, half an oscillator cycle, once a reference period
N_FRAC = 31.84
DSM_STEP_CYCLES = 0.5       # the phase step in oscillator cycles
DSM_ORDER = 3               # MASH 1-1-1

OFFSETS_HZ = (10e3, 100e3, 1e6, 10e6, 40e6)
SOURCES = ("cp", "bias", "lf", "vco", "ref", "div")
FRAC_SOURCES = SOURCES + ("dsm", "phsel")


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


def stage_timing_parts(f, f_v, s_v, gain, slope_in, f_sample, tau=None):
    """A stage's edge timing PSD [s^2/Hz] in two parts, (direct(f), folded):
    s_v(f_v) the noise of the stage's figure at its launch point [V^2/Hz or
    A^2/Hz], gain the figure's change per volt of the stage's input at the
    input's frequency [V/V or A/V], slope_in the input's slope at its
    crossing [V/s]: the figure crosses at gain x slope_in, and its noise
    shifts the crossing by noise / (gain x slope_in). direct: the noise
    below half the edge rate f_sample, at the offsets f; folded: the rest
    of the spectrum folded down, spread evenly over 0 .. f_sample / 2 (a
    constant).
    tau (for a figure that is a held node's short-circuit current, which
    no bandwidth of its own limits): the time from the launch to the
    node's crossing, over which the node integrates the noise current
    before its edge. The edge sees the current's mean over tau, whose
    equivalent noise bandwidth is 1 / (2 tau): the spectrum is weighted by
    1 / (1 + (pi f tau)^2), a pole at 1 / (pi tau) with that bandwidth, and
    the part beyond the spectrum's last point is added in closed form
    (its last density times the pole's tail, 1 / (pi^2 tau^2 f_end)).
    Without tau (a node voltage, which its own circuit band-limits) the
    spectrum is taken as it is, up to its last point."""
    if not (gain > 0 and math.isfinite(gain)):
        raise NoiseError(f"a stage's gain {gain!r} must be finite and > 0")
    if not (slope_in > 0 and math.isfinite(slope_in)):
        raise NoiseError(f"a stage's input slope {slope_in!r} must be finite and > 0")
    if not f_sample > 0:
        raise NoiseError("a stage's sample rate must be > 0")
    if tau is not None and not (tau > 0 and math.isfinite(tau)):
        raise NoiseError(f"a stage's integration time {tau!r} must be finite and > 0")
    f_v = _finite(f_v, "f")
    s_v = _finite(s_v, "the PSD")
    if f_v[-1] <= f_sample / 2:
        raise NoiseError("the stage's noise spectrum ends below half its sample rate")
    sl2 = (gain * slope_in) ** 2
    if tau is None:
        alias = integrate_psd(f_v, s_v, f_sample / 2, f_v[-1]) / (f_sample / 2)
        return loglog_interp(f, f_v, s_v) / sl2, alias / sl2
    win = 1 / (1 + (math.pi * f_v * tau) ** 2)
    tail = s_v[-1] * win[-1] * (1 + (math.pi * f_v[-1] * tau) ** 2) / (math.pi ** 2 * tau ** 2 * f_v[-1])
    alias = (integrate_psd(f_v, s_v * win, f_sample / 2, f_v[-1]) + tail) / (f_sample / 2)
    return loglog_interp(f, f_v, s_v * win) / sl2, alias / sl2


def sine_diff_slope(amp_side, f_sig):
    """The slope [V/s] at the crossing of the difference of two antiphase
    sines of peak amp_side each (a pair driven from both sides): 2 x 2 pi f
    amp_side; a single-ended input's is half of it."""
    if not (amp_side > 0 and f_sig > 0):
        raise NoiseError("a swing and a frequency must be > 0")
    return 2 * 2 * math.pi * f_sig * amp_side


def dsm_phase_psd(f, fref=FREF_HZ, step_cycles=DSM_STEP_CYCLES, order=DSM_ORDER):
    """The modulator's quantisation noise as the feedback divider's phase,
    referred to the oscillator [rad^2/Hz, single-sided, as every S_phi
    here]: an order-m MASH's last quantiser error e (uniform over one step,
    variance 1/12, white at fref: single-sided 2 / (12 fref) a step^2 a
    Hz) reaches the modulus through (1 - z^-1)^m and the phase, its sum,
    through (1 - z^-1)^(m - 1); a step is step_cycles of the oscillator,
    2 pi step_cycles rad:
        S_phi(f) = (2 pi step_cycles)^2 2 / (12 fref) |2 sin(pi f / fref)|^(2 (m - 1)).
    Its integral over 0 .. fref / 2 is the phase's variance, (2 pi
    step_cycles)^2 C(2m - 2, m - 1) / 12 (for m = 3: 6 / 12 steps^2, the
    sum of p = e3[k] - 2 e3[k-1] + e3[k-2]'s squared weights over 12).
    (The same expression without the factor 2 is the two-sided density,
    which is L(f).)"""
    f = np.asarray(f, dtype=float)
    if not (fref > 0 and step_cycles > 0 and int(order) == order and order >= 1):
        raise NoiseError("the modulator's rate, step and order must be > 0")
    w = (2 * math.pi * step_cycles) ** 2 * 2 / (12 * fref)
    return w * np.abs(2 * np.sin(math.pi * f / fref)) ** (2 * (int(order) - 1))


def _at(t, v, tc):
    return np.interp(tc, t, v)


def _slope_at(t, v, tc):
    return np.interp(tc, t, np.gradient(v, t))


def _launches(t_in, t_out, what):
    """For each output crossing, the last input crossing before it."""
    t_in = np.asarray(t_in)
    t_out = np.asarray(t_out)
    idx = np.searchsorted(t_in, t_out) - 1
    ok = idx >= 0
    if not np.any(ok):
        raise NoiseError(f"{what}: no input crossing before any output crossing")
    return t_in[idx[ok]]


def stage_points(w, vdd, t_from=DIV_T_FROM_S):
    """Each stage's launch point from benches/noise_div.sp's waveforms w (a
    mapping of vector names to arrays, 'time' among them): per stage the
    mean over its edges after t_from of its input's slope at the crossing
    that launches the edge [V/s] and of its nodes' levels at that instant
    [V], with its input frequency [Hz] and the number of edges.
    - div2_cml (divq, divf): the output pair's rising crossing (ip - in);
      the launch is the last crossing, either way, of its clock gates'
      difference (ckpi - ckni) before it; slope of that difference,
      levels of the four outputs and of the gates' mean.
    - cml2cmos (buf_out on qi/qib, buf_fb on fi/fib): the rising crossing
      of inp - inn, which launches out's rising edge; slope of the
      difference, the pair's mean level.
    - div8_tspc stages: the clock's last rising crossing of vdd / 2 before
      the edge that the next stage takes (a rising q1, q2; a falling q3,
      fb's rising edge); the clock's slope, the clock's, q's, x's and
      y's levels.
    NoiseError on a missing vector, a stage with no edge after t_from or
    a slope that is not > 0."""
    from meas.edges import crossings
    try:
        t = np.asarray(w["time"], dtype=float)
        v = {k: np.asarray(w[f"v({k})"], dtype=float) for k in (
            "tp", "tn", "qi", "qib", "qq", "qqb", "fi", "fib", "fq", "fqb", "fck", "xdivq.ckpi",
            "xdivq.ckni", "xdivf.ckpi", "xdivf.ckni", "xdiv8.q1", "xdiv8.q2", "xdiv8.q3",
            "xdiv8.x1.x", "xdiv8.x1.y", "xdiv8.x2.x", "xdiv8.x2.y", "xdiv8.x3.x", "xdiv8.x3.y")}
    except KeyError as e:
        raise NoiseError(f"noise_div.sp wrote no {e}") from None
    if len(t) < 100 or np.any(np.diff(t) <= 0):
        raise NoiseError("noise_div.sp's time points are too few or do not rise")

    def xings(vd, rising=True, level=0.0, hyst_share=0.1):
        sw = float(np.max(vd) - np.min(vd))
        if not sw > 0.05:
            raise NoiseError("a stage's node does not switch")
        c = crossings(t, vd, level, rising=rising, hysteresis=hyst_share * sw)
        return c

    def finish(name, tl, slopes, levels, f_sig, t_node=None):
        keep = tl >= t_from
        if not np.any(keep):
            raise NoiseError(f"stage {name}: no edge after {t_from * 1e9:g} ns")
        sl = np.abs(slopes[keep])
        if not np.all(sl > 0):
            raise NoiseError(f"stage {name}: an input slope that is not > 0")
        out = {"slope": float(np.mean(sl)), "f_sig": f_sig, "edges": int(np.count_nonzero(keep)),
               "levels": {k: float(np.mean(x[keep])) for k, x in levels.items()}, "tau": None}
        if t_node is not None:
            # the first crossing of the figure's node after each launch
            t_node = np.asarray(t_node)
            j = np.searchsorted(t_node, tl[keep])
            if np.any(j >= len(t_node)):
                raise NoiseError(f"stage {name}: a launch with no crossing of its node after it")
            tau = t_node[j] - tl[keep]
            if not np.all(tau > 0):
                raise NoiseError(f"stage {name}: its node crosses before its launch")
            out["tau"] = float(np.mean(tau))
        return out

    pts = {}
    t_osc = np.diff(xings(v["tp"] - v["tn"]))
    f_osc = 1 / float(np.median(t_osc[len(t_osc) // 2:]))
    for name, ck, ip, inn, qp, qn, f_sig in (
            ("divq", "xdivq", "qi", "qib", "qq", "qqb", f_osc),
            ("divf", "xdivf", "fi", "fib", "fq", "fqb", f_osc / 2)):
        cd = v[f"{ck}.ckpi"] - v[f"{ck}.ckni"]
        t_in = np.sort(np.concatenate((xings(cd, True), xings(cd, False))))
        t_out = xings(v[ip] - v[inn], True)
        tl = _launches(t_in, t_out, name)
        lev = {"ip": _at(t, v[ip], tl), "in": _at(t, v[inn], tl), "qp": _at(t, v[qp], tl),
               "qn": _at(t, v[qn], tl),
               "ck": 0.5 * (_at(t, v[f"{ck}.ckpi"], tl) + _at(t, v[f"{ck}.ckni"], tl))}
        pts[name] = finish(name, tl, _slope_at(t, cd, tl), lev, f_sig, t_out)
    for name, a, b, f_sig in (("buf_out", "qi", "qib", f_osc / 2), ("buf_fb", "fi", "fib", f_osc / 4)):
        d = v[a] - v[b]
        tl = xings(d, True)
        lev = {"cm": 0.5 * (_at(t, v[a], tl) + _at(t, v[b], tl))}
        if name == "buf_out":
            # the Q pair's levels then: the phase-switching stage's other inputs
            lev.update(qq=_at(t, v["qq"], tl), qqb=_at(t, v["qqb"], tl))
        pts[name] = finish(name, tl, _slope_at(t, d, tl), lev, f_sig)
    for k, (ck, f_sig, rising_q) in enumerate((("fck", f_osc / 4, True), ("xdiv8.q1", f_osc / 8, True),
                                               ("xdiv8.q2", f_osc / 16, False)), start=1):
        q = v[f"xdiv8.q{k}"]
        t_ck = xings(v[ck], True, 0.5 * vdd)
        tl = _launches(t_ck, xings(q, rising_q, 0.5 * vdd), f"tspc{k}")
        lev = {"ck": _at(t, v[ck], tl), "q": _at(t, q, tl), "x": _at(t, v[f"xdiv8.x{k}.x"], tl),
               "y": _at(t, v[f"xdiv8.x{k}.y"], tl)}
        # the decision node: y falling (a rising q) or q falling
        node = q if not rising_q else v[f"xdiv8.x{k}.y"]
        t_node = xings(node, False, 0.5 * vdd, hyst_share=0.1)
        pts[f"tspc{k}"] = finish(f"tspc{k}", tl, _slope_at(t, v[ck], tl), lev, f_sig, t_node)
    return pts


def stage_param_lines(pts):
    """benches/noise_stage.sp's parameter lines from stage_points."""
    out = []
    for name, key in NOISE_STAGE_KEYS.items():
        p = pts[name]
        lv = p["levels"]
        if name in ("divq", "divf"):
            out.append(f".param {key}_ip={lv['ip']:.6f} {key}_in={lv['in']:.6f} {key}_qp={lv['qp']:.6f} "
                       f"{key}_qn={lv['qn']:.6f} {key}_ck={lv['ck']:.6f}")
        elif name.startswith("buf"):
            out.append(f".param {key}_cm={lv['cm']:.6f}")
        else:
            out.append(f".param {key}_ck={lv['ck']:.6f} {key}_q={lv['q']:.6f} {key}_x={lv['x']:.6f} "
                       f"{key}_y={lv['y']:.6f}")
        out.append(f".param f_{key}={p['f_sig']:.6e}")
        out.append(f".csparam f_{key}={{f_{key}}}")
    return out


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


def run_osc(run_dir, sub, band, vt, kick, t_osc, ib, ib_scale=1.0):
    """benches/noise_osc.sp: returns (t, v(tp), v(tn))."""
    from meas.wave import read_wrdata, MeasureError
    ch = _ch()
    if kick:
        t_stop = T_K0_S + N_KICK * (M_KICK + 0.618) * t_osc + (M_KICK + 1) * t_osc
    else:
        t_stop = 16.2e-9
    line = (f".param vt_run={vt:.6f} {band_bits(band)} kick={int(kick)} q_kick={Q_KICK_C:.4e} "
            f"w_kick={W_KICK_S:.4e} n_kick={N_KICK} m_kick={M_KICK} t_osc={t_osc:.8e} "
            f"t_k0={T_K0_S:.4e} t_stop={t_stop:.6e} tstep={TSTEP_S:.4e} ib_scale={ib_scale:.6f} "
            f"ib_vco={ib[0]:.6e} ib_cml={ib[1]:.6e}")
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


def tank_levels(t, vp, vn, t_from=10e-9):
    """The tank node tp's mean and single-ended peak [V] after t_from, and
    the tank's frequency [Hz]: the drive of benches/noise_div.sp."""
    t = np.asarray(t, dtype=float)
    sel = t >= t_from
    if np.count_nonzero(sel) < 100:
        raise NoiseError("too few points of the tank after the slow nodes settle")
    x = np.asarray(vp, dtype=float)[sel]
    return float(np.mean(x)), 0.5 * float(np.max(x) - np.min(x)), freq_of(t, vp, vn, t_from)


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


BG_LINE = "Bg hg 0 v=0.25*(v(xvco.ga1)+v(xvco.ga2)+v(xvco.gb1)+v(xvco.gb2))"


def varactor_mean_line(areas):
    """benches/noise_osc_op.sp's Bg line: the mean of the varactor gates'
    voltages weighted by the gate area each carries (a mapping of gate net
    to um2, model/characterise.py varactor_gate_areas of the netlist)."""
    if not areas:
        raise NoiseError("no varactor gates to weight")
    for g, a in areas.items():
        if not (isinstance(a, (int, float)) and math.isfinite(a) and a > 0):
            raise NoiseError(f"varactor gate {g}: area {a!r} is not a positive number")
    tot = float(sum(areas.values()))
    terms = "+".join(f"{a / tot:.6f}*v(xvco.{g})" for g, a in sorted(areas.items()))
    return f"Bg hg 0 v={terms}"


def run_osc_op(run_dir, band, vt, pts, ib_vco):
    """benches/noise_osc_op.sp at the cycle's points: per point the white
    (at f0) and flicker PSDs of p, n, c, d, and the gate-mean spectrum.
    The varactor gates' weights come from the netlist's vco subcircuit."""
    ch = _ch()
    ph, vp, vn = pts
    if not ib_vco > 0:
        raise NoiseError("the oscillator's bias current must be > 0")
    areas = ch.varactor_gate_areas(Path(os.environ["SIGNOFF_NETLIST"]).read_text(errors="replace"))
    lines = [f".param vt_run={vt:.6f} {band_bits(band)} ib_vco={ib_vco:.6e}", ".csparam ib_vco={ib_vco}"]
    for k in range(N_POINTS):
        lines += [f".param vp_{k}={vp[k]:.6f} vn_{k}={vn[k]:.6f}",
                  f".csparam vp_{k}={{vp_{k}}}", f".csparam vn_{k}={{vn_{k}}}"]
    fig, d = ch.run_deck("noise_osc_op.sp", run_dir, "osc_op", lines,
                         replace=[(BG_LINE, varactor_mean_line(areas))])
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
                                    for k in range(N_POINTS)]) / (0.05 * ib_vco) for o in "pn"}
    except KeyError as e:
        raise NoiseError(f"noise_osc_op.sp printed no {e}") from None
    return out, (fg, sg)


def run_cp_noise(run_dir, code, vt):
    ch = _ch()
    line = f".param vt_run={vt:.6f} {band_bits(code, 'c')}"
    fig, d = ch.run_deck("noise_cp.sp", run_dir, "cp_noise", [line, ".csparam vdd={vdd}"])
    for k in ("i_bias_cp_a", "i_bias_vco_a", "i_bias_cml_a", "iref_cp_used_a"):
        if not fig.get(k, 0) > 0:
            raise NoiseError(f"noise_cp.sp printed no positive {k}")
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


def run_div_chain(run_dir, v_tank, a_tank, f_osc):
    """benches/noise_div.sp at the oscillator's mean level and amplitude:
    each stage's launch point (stage_points)."""
    from meas.wave import read_wrdata, MeasureError
    ch = _ch()
    if not (a_tank > 0 and f_osc > 0):
        raise NoiseError("the tank's amplitude and frequency must be > 0")
    line = f".param v_tank={v_tank:.6f} a_tank={a_tank:.6f} f_osc={f_osc:.6e}"
    fig, d = ch.run_deck("noise_div.sp", run_dir, "div_chain", [line])
    if not fig.get("noise_div_points", 0) > 100:
        raise NoiseError("noise_div.sp did not finish its transient")
    try:
        w = read_wrdata(d / "noise_div.txt")
    except MeasureError as e:
        raise NoiseError(f"noise_div.sp: {e}") from None
    return stage_points(w, float(os.environ["SIGNOFF_VDD"]))


def run_stage_noise(run_dir, pts):
    """benches/noise_stage.sp at the launch points: per stage its gain, its
    noise spectrum, its input slope and frequency."""
    ch = _ch()
    fig, d = ch.run_deck("noise_stage.sp", run_dir, "stage_noise", stage_param_lines(pts))
    if fig.get("noise_stage_runs") != len(NOISE_STAGE_KEYS):
        raise NoiseError("noise_stage.sp did not finish its stages")
    out = {}
    for name, key in NOISE_STAGE_KEYS.items():
        if f"gain_{key}" not in fig:
            raise NoiseError(f"noise_stage.sp printed no gain_{key}")
        f, s2, _ = read_spectrum(d / f"nz_st_{key}.txt")
        out[name] = {"gain": fig[f"gain_{key}"], "f": f, "s": s2, "slope": pts[name]["slope"],
                     "f_sig": pts[name]["f_sig"], "edges": pts[name]["edges"], "tau": pts[name]["tau"]}
    return out


def netlist_has_phsel(path=None):
    """True when the netlist that signoff gives ($SIGNOFF_NETLIST) holds the
    phase-switching stage's subcircuit (phsel)."""
    p = Path(path or os.environ["SIGNOFF_NETLIST"])
    try:
        text = p.read_text(errors="replace")
    except OSError as e:
        raise NoiseError(f"the netlist cannot be read ({e})") from None
    return any(ln.split()[:2] == [".subckt", "phsel"] for ln in text.lower().splitlines() if ln.strip())


def run_phsel_noise(run_dir, pts):
    """benches/noise_phsel.sp at the I pair's crossing (stage_points'
    buf_out point, the same nodes): the stage's gain, noise spectrum, its
    input's slope and frequency."""
    ch = _ch()
    p = pts["buf_out"]
    lv = p["levels"]
    lines = [f".param ps_cm={lv['cm']:.6f} ps_qq={lv['qq']:.6f} ps_qqb={lv['qqb']:.6f} f_ps={p['f_sig']:.6e}",
             ".csparam f_ps={f_ps}"]
    fig, d = ch.run_deck("noise_phsel.sp", run_dir, "phsel_noise", lines)
    if fig.get("noise_phsel_runs") != 1 or "gain_ps" not in fig:
        raise NoiseError("noise_phsel.sp did not finish")
    f, s2, _ = read_spectrum(d / "nz_st_ps.txt")
    return {"gain": fig["gain_ps"], "f": f, "s": s2, "slope": p["slope"], "f_sig": p["f_sig"],
            "edges": p["edges"], "tau": None}


# --------------------------------------------------------------------------
# the budget
# --------------------------------------------------------------------------

def stage_terms(f, stages, t_cl, e_cl, fb_names=FB_STAGE_NAMES):
    """Each divider and buffer stage's phase PSD at a 2.0 GHz phase
    [rad^2/Hz] on the grid f, by name, from its timing PSD
    (stage_timing_parts; stages: run_stage_noise's mapping):
    - a feedback stage (fb_names): its edge reaches the detector once a
      reference period (folded at fref) and the loop moves the oscillator
      to follow it: (direct + folded at fref) |T|^2;
    - the phase buffer (buf_out), outside the loop: (direct + folded at
      2.0 GHz), unfiltered;
    - the quadrature div2_cml (divq), ahead of both: the phases take its
      edges at 2.0 GHz and the feedback the same edges once a reference
      period; what both see alike (the direct part and the part folded at
      2.0 GHz, which lands on the same offsets at fref) goes to the phases
      less the loop's correction, |1 - T|^2 = |E|^2; what only the
      feedback's sampling folds in (folded at fref less folded at 2.0 GHz)
      reaches the phases through the loop, |T|^2.
    Timing [s^2/Hz] to the phase's rad^2/Hz: (2 pi 2.0 GHz)^2."""
    need = set(fb_names) | set(OUT_STAGE_NAMES)
    missing = need - set(stages)
    if missing:
        raise NoiseError(f"no stage figures for {', '.join(sorted(missing))}")
    w2 = (2 * math.pi * F_PHASE_HZ) ** 2
    t2 = np.abs(t_cl) ** 2
    e2 = np.abs(e_cl) ** 2
    out = {}
    for name in fb_names:
        st = stages[name]
        d, a = stage_timing_parts(f, st["f"], st["s"], st["gain"], st["slope"], FREF_HZ, st.get("tau"))
        out[name] = w2 * (d + a) * t2
    st = stages["buf_out"]
    d, a = stage_timing_parts(f, st["f"], st["s"], st["gain"], st["slope"], F_PHASE_HZ, st.get("tau"))
    out["buf_out"] = w2 * (d + a) * np.ones_like(t2)
    st = stages["divq"]
    d, a_ph = stage_timing_parts(f, st["f"], st["s"], st["gain"], st["slope"], F_PHASE_HZ, st.get("tau"))
    _, a_fb = stage_timing_parts(f, st["f"], st["s"], st["gain"], st["slope"], FREF_HZ, st.get("tau"))
    out["divq"] = w2 * ((d + a_ph) * e2 + max(a_fb - a_ph, 0.0) * t2)
    return out


def budget(op, cpn, osc, f, n=N, frac=False):
    """Phase-noise PSDs on the grid f, by source: at the oscillator
    [rad^2/Hz] before the division to 2.0 GHz, but for 'stages' (each
    divider and buffer stage's own, at the 2.0 GHz phase already, by name;
    'div' is their sum at the oscillator). op: the loop's point; cpn:
    run_cp_noise; osc: the oscillator's terms and 'stages'
    (run_stage_noise), with 'phsel' among them where the phase-switching
    stage is simulated. n: the loop's division ratio (N, or N_FRAC in
    fractional mode). frac: fractional mode: the modulator's quantisation
    noise through the loop ('dsm', dsm_phase_psd x |T|^2) and the
    phase-switching stage as a feedback stage ('phsel'; zero where
    osc['stages'] holds none, which the bench reports)."""
    from model import bands
    if not (n > 0):
        raise NoiseError("the division ratio must be > 0")
    s = 2j * math.pi * f
    g = bands.open_loop(s, op["icp_a"], op["kvco_hz_v"], n, op["filt"], op["pz"])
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
    g_cp = np.abs(2 * math.pi * n / op["icp_a"] * t_cl) ** 2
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
    # the reference (assumption)
    out["ref"] = n ** 2 * ref_psd(f) * np.abs(t_cl) ** 2
    # each divider and buffer stage from its own simulation (at the phase)
    stages = osc["stages"]
    fb = FB_STAGE_NAMES + (("phsel",) if "phsel" in stages else ())
    st = stage_terms(f, stages, t_cl, e_cl, fb)
    out["stages"] = st
    out["div"] = 4 * sum(st[k] for k in FB_STAGE_NAMES + OUT_STAGE_NAMES)
    if frac:
        out["dsm"] = dsm_phase_psd(f) * np.abs(t_cl) ** 2
        out["phsel"] = 4 * st["phsel"] if "phsel" in st else np.zeros_like(f)
    elif "phsel" in st:
        # in integer mode the stage holds one phase and still carries the
        # feedback edge: where it is in the loop it counts in both modes
        out["div"] = out["div"] + 4 * st["phsel"]
    return out


def at_phase(out, sources=SOURCES):
    """Each source's phase PSD at a 2.0 GHz phase [rad^2/Hz]."""
    return {k: out[k] / 4 for k in sources}


def l_dbc(s_phi):
    return 10 * np.log10(np.asarray(s_phi) / 2)


def write_csv(path, f, ph, sources=SOURCES):
    cols = ["total"] + list(sources)
    tot = sum(ph[k] for k in sources)
    with open(path, "w") as fh:
        fh.write("f_hz," + ",".join(f"l_{c}_dbc_hz" for c in cols) + "\n")
        for i in range(len(f)):
            vals = [tot[i]] + [ph[k][i] for k in sources]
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

    # the bias block's currents at this corner (the loop's bias) first: the
    # oscillator's decks take them
    cpn = run_cp_noise(run_dir, code, vt0)
    ib = (cpn["fig"]["i_bias_vco_a"], cpn["fig"]["i_bias_cml_a"])
    nom = {}
    nom_ready = threading.Event()
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as ex:
        def osc_chain():
            # the period at vt0 with the kick run's own time step sets the kicks' spacing
            try:
                w_nom = run_osc(run_dir, "osc_nom", band, vt0, 0, t_osc, ib)
                nom["w"] = w_nom
            finally:
                nom_ready.set()
            t_nom = 1 / freq_of(*w_nom)
            r = run_osc(run_dir, "osc_isf", band, vt0, 1, t_nom, ib)
            isf = isf_from_run(*r, t_nom)
            opn = run_osc_op(run_dir, band, vt0, isf[4], ib[0])
            return r, isf, opn

        def the_rest():
            lo = run_osc(run_dir, "osc_ib_lo", band, vt0, 0, t_osc, ib, 1 - IB_STEP)
            hi = run_osc(run_dir, "osc_ib_hi", band, vt0, 0, t_osc, ib, 1 + IB_STEP)
            pfd = ch.char_pfd(run_dir)
            nom_ready.wait()
            if "w" not in nom:
                raise NoiseError("the oscillator's run without kicks failed: no tank drive for the dividers")
            v_tank, a_tank, f_tank = tank_levels(*nom["w"])
            pts_div = run_div_chain(run_dir, v_tank, a_tank, f_tank)
            stages = run_stage_noise(run_dir, pts_div)
            if netlist_has_phsel():
                stages["phsel"] = run_phsel_noise(run_dir, pts_div)
            return lo, hi, pfd, stages, (v_tank, a_tank)
        f_osc = ex.submit(osc_chain)
        f_rest = ex.submit(the_rest)
        _, isf, (opn, (fg, sg)) = f_osc.result()
        lo, hi, (_, up_s, dn_s), stages, tank = f_rest.result()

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
    dfdi = (f_hi_ib - f_lo_ib) / (2 * IB_STEP * ib[0])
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
    osc = {"white": white, "flick": flick, "fg": fg, "sg": sg, "dfdi": dfdi, "stages": stages}
    f = np.logspace(3, 8, 501)
    # integer mode (N = 32): the row's noise.rj_ps
    out = budget(op, cpn, osc, f)
    phs = at_phase(out)
    rj = {k: jitter_rms_s(f, phs[k]) for k in SOURCES}
    rj_st = {k: jitter_rms_s(f, v) for k, v in out["stages"].items()}
    total = math.sqrt(sum(v ** 2 for v in rj.values()))
    write_csv(run_dir / "phase_noise.csv", f, phs)
    tot_psd = sum(phs[k] for k in SOURCES)
    # fractional mode (N = 31.84): the same sources through the loop at that
    # N, the modulator's quantisation noise, the phase-switching stage
    out_f = budget(op, cpn, osc, f, n=N_FRAC, frac=True)
    phs_f = at_phase(out_f, FRAC_SOURCES)
    rj_f = {k: jitter_rms_s(f, phs_f[k]) if np.any(phs_f[k] > 0) else 0.0 for k in FRAC_SOURCES}
    rj_fst = {k: jitter_rms_s(f, v) for k, v in out_f["stages"].items()}
    total_f = math.sqrt(sum(v ** 2 for v in rj_f.values()))
    has_phsel = "phsel" in stages
    write_csv(run_dir / "phase_noise_frac.csv", f, phs_f,
              tuple(k for k in FRAC_SOURCES if k != "phsel" or has_phsel))
    log("noise: every figure below is an ESTIMATE from simulated sensitivities and device noise "
        "(ngspice has no periodic noise analysis; its devices are silent in transient); the "
        f"reference's phase noise is an ASSUMPTION ({REF_L10K_DBC:.0f} dBc/Hz at 10 kHz, "
        f"{REF_FLOOR_DBC:.0f} dBc/Hz floor); each divider and buffer stage's jitter is an ESTIMATE "
        "from its own .noise frozen at the point where its input launches its edge, over its "
        "input's slope there in the chain's transient at this corner (benches/noise_div.sp, "
        "benches/noise_stage.sp)")
    ch.emit([("rj_ps", total * 1e12)] + [(f"rj_{k}_ps", rj[k] * 1e12) for k in SOURCES]
            + [(f"rj_st_{k}_ps", rj_st[k] * 1e12) for k in STAGE_NAMES + (("phsel",) if has_phsel else ())])
    if has_phsel:
        ch.emit([("rj_frac_ps", total_f * 1e12)])
    else:
        log("noise: rj_frac_ps NOT printed: the netlist holds no phase-switching stage (phsel), "
            "whose own noise the figure includes; rj_frac_without_phsel_ps is the rest of it")
        ch.emit([("rj_frac_without_phsel_ps", total_f * 1e12)])
    ch.emit([(f"rj_frac_{k}_ps", rj_f[k] * 1e12) for k in FRAC_SOURCES if k != "phsel" or has_phsel]
            + [(f"rj_frac_st_{k}_ps", rj_fst[k] * 1e12) for k in STAGE_NAMES + (("phsel",) if has_phsel else ())])
    for fo in OFFSETS_HZ:
        name = f"{fo / 1e6:g}mhz" if fo >= 1e6 else f"{fo / 1e3:g}khz"
        ch.emit([(f"pn_{name}_dbc_hz", float(l_dbc(loglog_interp([fo], f, tot_psd))[0]))])
    ch.emit([("vco_free_pn_1mhz_dbc_hz", float(l_dbc(loglog_interp([1e6], f, out["vco_free"]))[0])),
          ("gamma_rms", g_rms * qmax), ("gamma_dc", g_dc * qmax),
          ("band", band), ("icp_code", code), ("vt0_v", vt0), ("kvco_mhz_v", kvco / 1e6),
          ("icp_ua", icp * 1e6), ("bw_mhz", pt["bw_hz"] / 1e6), ("pfd_on_share", on_share),
          ("f_isf_ghz", f_isf / 1e9), ("vco_dfdi_mhz_ua", dfdi * 1e-12),
          ("vco_dfdi_isf_mhz_ua", dfdi_isf * 1e-12), ("vco_flicker_scale", fl_scale),
          ("vco_amp_v", amp), ("div_tank_mean_v", tank[0]), ("div_tank_peak_v", tank[1]),
          ("iref_vco_ua", ib[0] * 1e6), ("iref_cml_ua", ib[1] * 1e6),
          ("iref_cp_ua", cpn["fig"]["iref_cp_used_a"] * 1e6)]
         + [(f"st_{k}_gain", stages[k]["gain"]) for k in STAGE_NAMES + (("phsel",) if has_phsel else ())]
         + [(f"st_{k}_slope_v_ns", stages[k]["slope"] * 1e-9)
            for k in STAGE_NAMES + (("phsel",) if has_phsel else ())])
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
