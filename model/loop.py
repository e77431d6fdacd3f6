"""Linear phase-domain model of the Slorq charge-pump PLL.

The model is the usual continuous-time approximation of a type-II,
charge-pump PLL (valid while the loop bandwidth is well below the reference,
here about 1/50 of it):

    PFD and pump      Kpd = Icp / (2 pi)                [A/rad]
    loop filter       Zf(s) = Vtune(s) / Icp_out(s)     [ohm]
    oscillator        Kv(s) = 2 pi KVCO / s             [rad/s/V], KVCO in Hz/V
    divider           1 / N

    open loop         G(s) = Icp/(2 pi) * Zf(s) * 2 pi KVCO / s / N
                           = Icp KVCO Zf(s) / (N s)
    closed loop       H(s) = theta_out / theta_ref = N G / (1 + G)
    normalised        T(s) = H(s) / N = G / (1 + G)
    phase error       E(s) = (theta_ref - theta_out/N) / theta_ref = 1 / (1 + G)

The loop filter is the third-order passive network of the Slorq
specification: R1 in series with C1 from the pump node to ground, C2 across
them, then R3 to the tuning node and C3 from the tuning node to ground (C3
includes the oscillator's varactor load).  With A = 1 + s R1 C1 and
B = 1 + s R3 C3, nodal analysis gives

    Zf(s) = A / ( s [ C2 A B + C1 B + C3 A ] )

which reduces for R3 = 0 (or C3 = 0) to the second-order form of the
reference "Design of a Phase Locked Loop for a Low Power Transceiver",
chapter "Loop Filter", eq. (4.1):

    Zf(s) = 1/(s (C1 + C2)) * (1 + s tau2) / (1 + s tau3),
    tau2 = R1 C1,  tau3 = R1 C1 C2 / (C1 + C2),  b = tau2 / tau3 = 1 + C1/C2.

Its phase peaks at omega_max = 1 / sqrt(tau2 tau3), with the peak phase
advance phi_max = atan((b - 1) / (2 sqrt(b))) (eq. 4.7).

Units are SI throughout (A, Hz/V, ohm, F, s), except where a name says
otherwise (the CLI's options and prints).
"""

import argparse
import math
import sys

import numpy as np
from scipy import optimize, signal

__all__ = [
    "zf",
    "zf_poly",
    "open_loop",
    "closed_loop",
    "error_transfer",
    "crossover",
    "phase_margin",
    "bandwidth_3db",
    "step_response",
    "error_step",
    "settling",
    "design",
    "design_for_bandwidth",
    "loop_figures",
    "b_for_phase",
    "phase_for_b",
]


# --------------------------------------------------------------------------
# input checks
# --------------------------------------------------------------------------

def _pos(name, value, allow_zero=False):
    """Return value as float, raising ValueError unless it is finite and > 0
    (or >= 0 with allow_zero)."""
    if value is None:
        raise ValueError(f"{name} is missing")
    try:
        v = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(v):
        raise ValueError(f"{name} is not finite: {value!r}")
    if v < 0 or (v == 0 and not allow_zero):
        raise ValueError(f"{name} must be {'>= 0' if allow_zero else '> 0'}, got {v}")
    return v


def _filter_args(r1, c1, c2, r3, c3):
    return (_pos("r1", r1), _pos("c1", c1), _pos("c2", c2, allow_zero=True),
            _pos("r3", r3, allow_zero=True), _pos("c3", c3, allow_zero=True))


def _loop_args(icp, kvco, n):
    return _pos("icp", icp), _pos("kvco", kvco), _pos("n", n)


# --------------------------------------------------------------------------
# filter and transfers
# --------------------------------------------------------------------------

def zf(s, r1, c1, c2, r3=0.0, c3=0.0):
    """Loop-filter transimpedance Zf(s) = Vout / Iin [ohm].

    Zf(s) = (1 + s R1 C1) / ( s [ C2 (1 + s R1 C1)(1 + s R3 C3)
                                  + C1 (1 + s R3 C3) + C3 (1 + s R1 C1) ] )
    """
    r1, c1, c2, r3, c3 = _filter_args(r1, c1, c2, r3, c3)
    s = np.asarray(s, dtype=complex)
    a = 1 + s * r1 * c1
    b = 1 + s * r3 * c3
    return a / (s * (c2 * a * b + c1 * b + c3 * a))


def zf_poly(r1, c1, c2, r3=0.0, c3=0.0):
    """Numerator and denominator of Zf(s) as numpy polynomials in s
    (highest power first): Zf = num / den, den = s D(s)."""
    r1, c1, c2, r3, c3 = _filter_args(r1, c1, c2, r3, c3)
    a = np.array([r1 * c1, 1.0])
    b = np.array([r3 * c3, 1.0])
    d = np.polyadd(np.polyadd(c2 * np.polymul(a, b), c1 * b), c3 * a)
    den = np.polymul(d, [1.0, 0.0])
    return np.trim_zeros(a, "f"), np.trim_zeros(den, "f")


def open_loop(s, icp, kvco, n, r1, c1, c2, r3=0.0, c3=0.0):
    """G(s) = Icp/(2 pi) * Zf(s) * 2 pi KVCO / s / N  (KVCO in Hz/V)."""
    icp, kvco, n = _loop_args(icp, kvco, n)
    s = np.asarray(s, dtype=complex)
    return icp * kvco * zf(s, r1, c1, c2, r3, c3) / (n * s)


def closed_loop(s, icp, kvco, n, r1, c1, c2, r3=0.0, c3=0.0):
    """Closed-loop phase transfer normalised by N: T(s) = G / (1 + G)."""
    g = open_loop(s, icp, kvco, n, r1, c1, c2, r3, c3)
    return g / (1 + g)


def error_transfer(s, icp, kvco, n, r1, c1, c2, r3=0.0, c3=0.0):
    """Phase-error transfer E(s) = 1 / (1 + G)."""
    g = open_loop(s, icp, kvco, n, r1, c1, c2, r3, c3)
    return 1 / (1 + g)


# --------------------------------------------------------------------------
# crossover, margin, bandwidth
# --------------------------------------------------------------------------

_F_LO, _F_HI = 1e2, 1e11


def crossover(icp, kvco, n, r1, c1, c2, r3=0.0, c3=0.0):
    """Unity-gain (crossover) frequency fc [Hz]: |G(j 2 pi fc)| = 1.

    |G| falls monotonically for this filter (slopes -40, -20, -40, -60
    dB/decade), so the root is unique and bracketed on a log grid."""
    def lg(logf):
        f = 10.0 ** logf
        return math.log(abs(open_loop(2j * math.pi * f, icp, kvco, n,
                                      r1, c1, c2, r3, c3)))
    grid = np.linspace(math.log10(_F_LO), math.log10(_F_HI), 400)
    vals = np.array([lg(x) for x in grid])
    idx = np.nonzero((vals[:-1] > 0) & (vals[1:] <= 0))[0]
    if len(idx) == 0:
        raise ValueError("no crossover between 100 Hz and 100 GHz")
    i = idx[-1]
    return 10.0 ** optimize.brentq(lg, grid[i], grid[i + 1], xtol=1e-12)


def phase_margin(icp, kvco, n, r1, c1, c2, r3=0.0, c3=0.0):
    """Phase margin [deg]: pm = 180 + angle(G(j wc)) (reference, ch. 4)."""
    fc = crossover(icp, kvco, n, r1, c1, c2, r3, c3)
    g = open_loop(2j * math.pi * fc, icp, kvco, n, r1, c1, c2, r3, c3)
    ang = math.degrees(np.angle(g))      # in (-180, 180]; G near -90..-180
    if ang > 0:
        ang -= 360.0
    return 180.0 + ang


def bandwidth_3db(icp, kvco, n, r1, c1, c2, r3=0.0, c3=0.0):
    """-3 dB bandwidth [Hz] of T(s) = G/(1+G) (T(0) = 1): the highest
    frequency at which |T| is still 1/sqrt(2), i.e. above any peaking."""
    lim = 1 / math.sqrt(2)

    def h(logf):
        f = 10.0 ** logf
        return abs(closed_loop(2j * math.pi * f, icp, kvco, n,
                               r1, c1, c2, r3, c3)) - lim
    grid = np.linspace(math.log10(_F_LO), math.log10(_F_HI), 800)
    vals = np.array([h(x) for x in grid])
    idx = np.nonzero((vals[:-1] >= 0) & (vals[1:] < 0))[0]
    if len(idx) == 0:
        raise ValueError("no -3 dB point between 100 Hz and 100 GHz")
    i = idx[-1]
    return 10.0 ** optimize.brentq(h, grid[i], grid[i + 1], xtol=1e-12)


# --------------------------------------------------------------------------
# step response
# --------------------------------------------------------------------------

def step_response(icp, kvco, n, r1, c1, c2, r3=0.0, c3=0.0,
                  t_stop=None, points=20001):
    """Phase error after a reference phase step, as a share of the step.

    e(t) = L^-1{ E(s) / s },  E(s) = 1/(1+G) = N s D'(s) / (N s D'(s) + Icp KVCO A(s))
    with Zf = A / D' (D' = s D).  Time is scaled by w0 = 2 pi fc for a
    well-conditioned polynomial.  Returns (t [s], e [share of the step]).
    """
    icp, kvco, n = _loop_args(icp, kvco, n)
    fc = crossover(icp, kvco, n, r1, c1, c2, r3, c3)
    num_z, den_z = zf_poly(r1, c1, c2, r3, c3)
    return error_step(icp * kvco / n, num_z, den_z, fc, t_stop, points)


def error_step(k, num, den, fc, t_stop=None, points=20001):
    """Phase error after a reference phase step, for the open loop
    G(s) = k num(s) / (s den(s)) with crossover fc [Hz]:
    e(t) = L^-1{ E(s) / s },  E(s) = s den / (s den + k num).
    Time is scaled by w0 = 2 pi fc for a well-conditioned polynomial; the
    default span is 30 crossover periods. Returns (t [s], e)."""
    w0 = 2 * math.pi * fc
    s_den = np.polymul(den, [1.0, 0.0])            # s * den
    num_e = s_den
    den_e = np.polyadd(s_den, k * np.asarray(num, dtype=float))
    # substitute s = w0 p: coefficient of p^m gets w0^m
    def scale(p):
        deg = len(p) - 1
        return np.array([c * w0 ** (deg - i) for i, c in enumerate(p)])
    ne, de = scale(num_e), scale(den_e)
    ne, de = ne / de[0], de / de[0]
    if t_stop is None:
        t_stop = 30.0 / fc                         # 30 crossover periods
    tau = np.linspace(0.0, t_stop * w0, points)
    _, y = signal.step(signal.lti(ne, de), T=tau)
    return tau / w0, np.asarray(y)


def settling(t, e, tol=0.02):
    """Settling time [s] (the last time |e| > tol, e as a share of the step)
    and overshoot (share of the step: the largest excursion of e below 0,
    i.e. of the output phase beyond the step).  Raises ValueError when the
    record ends before it has settled or the inputs are unusable."""
    t = np.asarray(t, dtype=float)
    e = np.asarray(e, dtype=float)
    if t.ndim != 1 or t.shape != e.shape or len(t) < 3:
        raise ValueError("t and e must be 1-D arrays of equal length >= 3")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(e))):
        raise ValueError("t or e holds non-finite values")
    if np.any(np.diff(t) <= 0):
        raise ValueError("t must increase")
    _pos("tol", tol)
    out = np.nonzero(np.abs(e) > tol)[0]
    if len(out) and out[-1] == len(t) - 1:
        raise ValueError("not settled within the record")
    if len(out) == 0:
        ts = t[0]
    else:
        i = out[-1]
        # interpolate the crossing of |e| = tol between samples i and i+1
        a0, a1 = abs(e[i]), abs(e[i + 1])
        ts = t[i] + (t[i + 1] - t[i]) * (a0 - tol) / (a0 - a1) if a0 != a1 else t[i]
    overshoot = max(0.0, -float(np.min(e)))
    return ts - t[0], overshoot


# --------------------------------------------------------------------------
# design
# --------------------------------------------------------------------------

def phase_for_b(b):
    """Peak phase advance of (1 + s tau2)/(1 + s tau3), b = tau2/tau3:
    phi_max = atan((b - 1) / (2 sqrt b))  [deg]  (reference, eq. 4.7)."""
    b = _pos("b", b)
    if b <= 1:
        raise ValueError("b must exceed 1")
    return math.degrees(math.atan((b - 1) / (2 * math.sqrt(b))))


def b_for_phase(phi_deg):
    """Inverse of phase_for_b: b = 1 / (1/cos(phi) - tan(phi))^2 (eq. 4.8)."""
    phi = _pos("phi_deg", phi_deg)
    if phi >= 90:
        raise ValueError("phi_deg must be below 90")
    p = math.radians(phi)
    return 1.0 / (1.0 / math.cos(p) - math.tan(p)) ** 2


def design(icp, kvco, n, fc, b, f3_ratio=10.0, c3_share=0.3, c_load=0.0):
    """Filter values for a target crossover fc [Hz] with peak phase margin.

    Start (reference, chapter "Loop Filter", eqs. 4.9 to 4.13, R3 = 0):
        tau2 = sqrt(b) / wc,  tau3 = tau2 / b
        R1   = wc N b / (Icp KVCO (b - 1))       (KVCO in Hz/V)
        C1   = tau2 / R1,   C2 + C3 = C1 / (b - 1)
    Below the third pole C3 stands across C2, so b = 1 + C1 / (C2 + C3) is
    the ratio tau2/tau3 of the reference's filter.  The third pole splits
    that capacitance: C3 (total, varactor load included) = c3_share
    (C2 + C3), and R3 = 1 / (2 pi f3_ratio fc C3).  R1 and tau2 are then
    solved numerically so that |G(j wc)| = 1 and the phase of G peaks at wc
    (d angle G / d w = 0): the peak phase margin for this b.

    Returns a dict: r1, c1, c2, r3 [ohm, F], c3 (the capacitor to draw,
    c3_total - c_load), c3_total, and the figures fc_hz, pm_deg, bw_hz.
    """
    icp, kvco, n = _loop_args(icp, kvco, n)
    fc = _pos("fc", fc)
    b = _pos("b", b)
    if b <= 1:
        raise ValueError("b must exceed 1")
    f3_ratio = _pos("f3_ratio", f3_ratio)
    c3_share = _pos("c3_share", c3_share)
    if c3_share >= 1:
        raise ValueError("c3_share must be below 1")
    c_load = _pos("c_load", c_load, allow_zero=True)
    wc = 2 * math.pi * fc

    def values(lr1, ltau2):
        r1 = math.exp(lr1)
        tau2 = math.exp(ltau2)
        c1 = tau2 / r1
        cs = c1 / (b - 1)
        c2 = (1 - c3_share) * cs
        c3 = c3_share * cs
        r3 = 1.0 / (2 * math.pi * f3_ratio * fc * c3)
        return r1, c1, c2, r3, c3

    def phase(w, v):
        return float(np.unwrap([np.angle(open_loop(1j * w, icp, kvco, n, *v))])[0])

    def eqs(x):
        v = values(*x)
        mag = math.log(abs(open_loop(1j * wc, icp, kvco, n, *v)))
        h = 1e-4
        dph = (phase(wc * (1 + h), v) - phase(wc * (1 - h), v)) / (2 * h)
        return [mag, dph]

    r1_0 = wc * n * b / (icp * kvco * (b - 1))
    tau2_0 = math.sqrt(b) / wc
    sol, info, ier, msg = optimize.fsolve(
        eqs, [math.log(r1_0), math.log(tau2_0)], full_output=True, xtol=1e-12)
    if ier != 1 or max(abs(x) for x in eqs(sol)) > 1e-6:
        raise ValueError(f"design did not converge: {msg}")
    r1, c1, c2, r3, c3 = values(*sol)
    if c3 <= c_load:
        raise ValueError(f"C3 total {c3:.3e} F does not exceed the load {c_load:.3e} F;"
                         " raise c3_share")
    return {
        "r1": r1, "c1": c1, "c2": c2, "r3": r3, "c3": c3 - c_load,
        "c3_total": c3,
        "fc_hz": crossover(icp, kvco, n, r1, c1, c2, r3, c3),
        "pm_deg": phase_margin(icp, kvco, n, r1, c1, c2, r3, c3),
        "bw_hz": bandwidth_3db(icp, kvco, n, r1, c1, c2, r3, c3),
    }


def design_for_bandwidth(icp, kvco, n, bw, b, f3_ratio=10.0, c3_share=0.3,
                         c_load=0.0):
    """design() with the crossover chosen so that the closed-loop -3 dB
    bandwidth is bw [Hz]."""
    bw = _pos("bw", bw)

    def err(logfc):
        d = design(icp, kvco, n, 10.0 ** logfc, b, f3_ratio, c3_share, 0.0)
        return math.log(d["bw_hz"] / bw)
    lfc = optimize.brentq(err, math.log10(bw / 2.5), math.log10(bw / 1.1), xtol=1e-10)
    return design(icp, kvco, n, 10.0 ** lfc, b, f3_ratio, c3_share, c_load)


def loop_figures(icp, kvco, n, r1, c1, c2, r3=0.0, c3=0.0):
    """The CLI's figures: bandwidth, margin, crossover, settling, overshoot."""
    fc = crossover(icp, kvco, n, r1, c1, c2, r3, c3)
    t, e = step_response(icp, kvco, n, r1, c1, c2, r3, c3)
    ts, os_ = settling(t, e)
    return {
        "bw_mhz": bandwidth_3db(icp, kvco, n, r1, c1, c2, r3, c3) / 1e6,
        "pm_deg": phase_margin(icp, kvco, n, r1, c1, c2, r3, c3),
        "fc_mhz": fc / 1e6,
        "settle_us": ts * 1e6,
        "overshoot_pct": os_ * 100.0,
    }


# --------------------------------------------------------------------------
# CLI
# --------------------------------------------------------------------------

def main(argv=None):
    p = argparse.ArgumentParser(
        prog="python3 -m model.loop",
        description="Charge-pump PLL linear loop model: analyse given filter "
                    "values, or design them (--bw-mhz or --fc-mhz).")
    p.add_argument("--icp-ua", type=float, required=True)
    p.add_argument("--kvco-mhz-v", type=float, required=True)
    p.add_argument("--n", type=float, required=True)
    p.add_argument("--r1-kohm", type=float)
    p.add_argument("--c1-pf", type=float)
    p.add_argument("--c2-pf", type=float)
    p.add_argument("--r3-kohm", type=float, default=0.0)
    p.add_argument("--c3-pf", type=float, default=0.0,
                   help="total C3, varactor load included")
    p.add_argument("--bw-mhz", type=float, help="design for this -3 dB bandwidth")
    p.add_argument("--fc-mhz", type=float, help="design for this crossover")
    p.add_argument("--b", type=float, default=None, help="tau2/tau3 (design)")
    p.add_argument("--f3-ratio", type=float, default=10.0)
    p.add_argument("--c3-share", type=float, default=0.3,
                   help="C3 total / (C2 + C3 total)")
    p.add_argument("--c-load-pf", type=float, default=0.0)
    a = p.parse_args(argv)
    icp = _pos("icp_ua", a.icp_ua) * 1e-6
    kvco = _pos("kvco_mhz_v", a.kvco_mhz_v) * 1e6
    n = _pos("n", a.n)
    if a.bw_mhz is not None or a.fc_mhz is not None:
        if a.b is None:
            p.error("design needs --b")
        if a.bw_mhz is not None:
            d = design_for_bandwidth(icp, kvco, n, a.bw_mhz * 1e6, a.b,
                                     a.f3_ratio, a.c3_share, a.c_load_pf * 1e-12)
        else:
            d = design(icp, kvco, n, a.fc_mhz * 1e6, a.b, a.f3_ratio,
                       a.c3_share, a.c_load_pf * 1e-12)
        vals = (d["r1"], d["c1"], d["c2"], d["r3"], d["c3_total"])
        print(f"r1_kohm = {d['r1'] / 1e3:.4g}")
        print(f"c1_pf = {d['c1'] * 1e12:.4g}")
        print(f"c2_pf = {d['c2'] * 1e12:.4g}")
        print(f"r3_kohm = {d['r3'] / 1e3:.4g}")
        print(f"c3_pf = {d['c3'] * 1e12:.4g}")
        print(f"c3_total_pf = {d['c3_total'] * 1e12:.4g}")
    else:
        for name in ("r1_kohm", "c1_pf", "c2_pf"):
            if getattr(a, name) is None:
                p.error(f"--{name.replace('_', '-')} is missing (or give --bw-mhz)")
        vals = (_pos("r1_kohm", a.r1_kohm) * 1e3, _pos("c1_pf", a.c1_pf) * 1e-12,
                _pos("c2_pf", a.c2_pf) * 1e-12,
                _pos("r3_kohm", a.r3_kohm, True) * 1e3,
                _pos("c3_pf", a.c3_pf, True) * 1e-12)
    f = loop_figures(icp, kvco, n, *vals)
    for k in ("bw_mhz", "pm_deg", "fc_mhz", "settle_us", "overshoot_pct"):
        print(f"{k} = {f[k]:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
