"""The Slorq loop model over every band: bandwidth and phase margin at each
band and tuning voltage, from one corner's measured parameters.

Input: a corner's parameters (the dict of params.json, written by
model/characterise.py; SI units), of which this module reads

    n                         the feedback division, 32
    osc.vtune_v, osc.f_hz     the oscillator's tuning table: f_hz[band][k] at
                              vtune_v[k], band code 0..15 (0 the highest)
    cp.iup_a, cp.idn_a        UP alone and DN alone pump current of each code
                              0..15 at an output of 0.9 V
    lf.r1_ohm .. lf.c3_f      the loop filter's elements (lf.c3_f the drawn C3)
    lf.c_load_f               the oscillator's and the wire's load on vtune;
    lf.c_load_vtune_v,        optionally that load at several tuning voltages
    lf.c_load_vt_f            (then interpolated linearly in vtune)
    vco.tune_pz               optional: {"fz_hz", "fp_hz"}, a pole-zero pair
                              between vtune and the varactors' oxide voltage

The oscillator's frequency is taken as piecewise linear in vtune between the
sweep's points (as meas/osc.py does), so its gain on a segment is that
segment's slope, KVCO = (f[k+1] - f[k]) / (vtune[k+1] - vtune[k]) in Hz/V:
the local slope of the sweep.

The set of the specification's rows model.bw_min_mhz, bw_max_mhz and
pm_min_deg (section 4): every band and every tuning voltage at which that
band lies inside 3.904 to 4.096 GHz. On each segment of a band's curve the
part inside that window is the interval [va, vb] of vtune where f(vtune) is
in the window; the loop is evaluated at both ends of that interval (and at
every load-table point inside it) with that segment's KVCO, the load C3 + the
vtune load at that vtune, and Icp = (Iup + Idn) / 2 of the pump code that the
register table gives the band. KVCO is constant on a segment and the load is
linear between its table points, so the worst over each interval is at one
of these points.

Open loop (model/loop.py, with the tuning path's pole-zero pair when there
is one):

    G(s) = Icp KVCO Zf(s) / (N s) * (1 + s / wz) / (1 + s / wp)

The figures: the closed loop's -3 dB bandwidth (T = G / (1 + G)), the phase
margin at the unity-gain crossover, and the step figures after a phase step
of the reference (settling within 2 % of the step, overshoot as a share of
it), as model/loop.py defines them.
"""

import math

import numpy as np
from scipy import optimize, signal

from model import loop as lm

F_LO_HZ = 3.904e9           # the oscillator's range: 32 x 122 MHz ...
F_HI_HZ = 4.096e9           # ... to 32 x 128 MHz
BW_LO_HZ = 1.5e6            # the specification's closed-loop bandwidth rows
BW_HI_HZ = 4.0e6
BW_CENTRE_HZ = math.sqrt(BW_LO_HZ * BW_HI_HZ)   # 2.449 MHz, geometric centre
N_BANDS = 16
N_CODES = 16


class ParamsError(ValueError):
    """A corner's parameters are missing, garbled or unusable."""


# --------------------------------------------------------------------------
# reading and checking a corner's parameters
# --------------------------------------------------------------------------

def _num(x, name, positive=True, allow_zero=False):
    if isinstance(x, (bool, str)) or x is None:
        raise ParamsError(f"{name} is missing or not a number: {x!r}")
    try:
        v = float(x)
    except (TypeError, ValueError):
        raise ParamsError(f"{name} is not a number: {x!r}") from None
    if not math.isfinite(v):
        raise ParamsError(f"{name} is not finite: {x!r}")
    if positive and (v < 0 or (v == 0 and not allow_zero)):
        raise ParamsError(f"{name} must be {'>= 0' if allow_zero else '> 0'}, got {v}")
    return v


def _get(d, path):
    cur = d
    for key in path.split("."):
        if not isinstance(cur, dict) or key not in cur:
            raise ParamsError(f"{path} is missing")
        cur = cur[key]
    return cur


def _vector(d, path, length=None, positive=True, allow_zero=False):
    v = _get(d, path)
    if not isinstance(v, (list, tuple)):
        raise ParamsError(f"{path} is not a list")
    if length is not None and len(v) != length:
        raise ParamsError(f"{path} has {len(v)} entries, expected {length}")
    return np.array([_num(x, f"{path}[{i}]", positive, allow_zero) for i, x in enumerate(v)])


def check_params(p):
    """Check the fields this module reads; returns a dict of numpy arrays and
    floats: vt (V), f (16 x len(vt), Hz), iup, idn (A, 16 each), filt (r1,
    c1, c2, r3, c3 drawn), c_load (callable of vtune), n, pz (None or (fz,
    fp) in Hz). Raises ParamsError on anything missing or garbled."""
    if not isinstance(p, dict):
        raise ParamsError("the parameters are not a JSON object")
    n = _num(_get(p, "n"), "n")
    vt = _vector(p, "osc.vtune_v")
    if len(vt) < 2:
        raise ParamsError("osc.vtune_v has fewer than 2 points")
    if np.any(np.diff(vt) <= 0):
        raise ParamsError("osc.vtune_v does not increase")
    rows = _get(p, "osc.f_hz")
    if not isinstance(rows, (list, tuple)) or len(rows) != N_BANDS:
        raise ParamsError(f"osc.f_hz must hold {N_BANDS} rows (band codes 0..15)")
    f = np.array([[_num(x, f"osc.f_hz[{b}][{k}]") for k, x in enumerate(_row(rows, b, len(vt)))]
                  for b in range(N_BANDS)])
    iup = _vector(p, "cp.iup_a", N_CODES, allow_zero=True)
    idn = _vector(p, "cp.idn_a", N_CODES, allow_zero=True)
    filt = {k: _num(_get(p, f"lf.{k}"), f"lf.{k}") for k in ("r1_ohm", "c1_f", "c2_f", "r3_ohm", "c3_f")}
    cl = _num(_get(p, "lf.c_load_f"), "lf.c_load_f", allow_zero=True)
    lf = p["lf"]
    if "c_load_vtune_v" in lf or "c_load_vt_f" in lf:
        cv = _vector(p, "lf.c_load_vtune_v")
        cc = _vector(p, "lf.c_load_vt_f", len(cv), allow_zero=True)
        if len(cv) < 2 or np.any(np.diff(cv) <= 0):
            raise ParamsError("lf.c_load_vtune_v must hold 2 or more increasing points")
        c_load = _LoadTable(cv, cc)
    else:
        c_load = _LoadTable(np.array([0.0]), np.array([cl]))
    pz = None
    vco = p.get("vco", {})
    if not isinstance(vco, dict):
        raise ParamsError("vco is not an object")
    if vco.get("tune_pz") is not None:
        tp = vco["tune_pz"]
        if not isinstance(tp, dict):
            raise ParamsError("vco.tune_pz is not an object")
        pz = (_num(tp.get("fz_hz"), "vco.tune_pz.fz_hz"), _num(tp.get("fp_hz"), "vco.tune_pz.fp_hz"))
    return {"n": n, "vt": vt, "f": f, "iup": iup, "idn": idn, "filt": filt,
            "c_load": c_load, "pz": pz}


def one_band(n, vt, band, f, iup, idn, filt, c_load_vtune_v, c_load_vt_f, pz):
    """The fields that the loop at one point reads (f_at, kvco_at, vt_for,
    icp_of, filter_at, point_figures, step_figures), from a characterisation
    of one band alone: that band's curve f(vt) [V, Hz], the pump's 16 UP and
    DN currents [A], the filter (r1_ohm, c1_f, c2_f, r3_ohm, c3_f), the vtune
    load table [V, F] and pz = (fz, fp) [Hz] or None. The same checks as
    check_params on what it holds; ParamsError on anything garbled."""
    n = _num(n, "n")
    if not (isinstance(band, int) and 0 <= band < N_BANDS):
        raise ParamsError(f"band {band!r} is not a code 0..{N_BANDS - 1}")
    d = {"n": n, "osc": {"vtune_v": list(vt)}, "band": {"f_hz": list(f)}, "cp": {"iup_a": list(iup), "idn_a": list(idn)},
         "lf": {"c_load_vtune_v": list(c_load_vtune_v), "c_load_vt_f": list(c_load_vt_f)}}
    v = _vector(d, "osc.vtune_v")
    if len(v) < 2 or np.any(np.diff(v) <= 0):
        raise ParamsError("the band's vtune points must be 2 or more, rising")
    fb = _vector(d, "band.f_hz", len(v))
    up = _vector(d, "cp.iup_a", N_CODES, allow_zero=True)
    dn = _vector(d, "cp.idn_a", N_CODES, allow_zero=True)
    fl = {k: _num(filt.get(k) if isinstance(filt, dict) else None, f"lf.{k}")
          for k in ("r1_ohm", "c1_f", "c2_f", "r3_ohm", "c3_f")}
    cv = _vector(d, "lf.c_load_vtune_v")
    cc = _vector(d, "lf.c_load_vt_f", len(cv), allow_zero=True)
    if len(cv) < 2 or np.any(np.diff(cv) <= 0):
        raise ParamsError("lf.c_load_vtune_v must hold 2 or more increasing points")
    if pz is not None:
        pz = (_num(pz[0], "vco.tune_pz.fz_hz"), _num(pz[1], "vco.tune_pz.fp_hz"))
    return {"n": n, "vt": v, "f": {band: fb}, "iup": up, "idn": dn, "filt": fl,
            "c_load": _LoadTable(cv, cc), "pz": pz}


def _row(rows, b, length):
    r = rows[b]
    if not isinstance(r, (list, tuple)) or len(r) != length:
        raise ParamsError(f"osc.f_hz[{b}] must hold {length} entries (one a vtune point)")
    return r


class _LoadTable:
    """The vtune load against vtune: linear between points, constant beyond
    (one point: a constant load)."""

    def __init__(self, v, c):
        self.v = np.asarray(v, dtype=float)
        self.c = np.asarray(c, dtype=float)

    def __call__(self, vt):
        return float(np.interp(vt, self.v, self.c))

    def points_in(self, va, vb):
        if len(self.v) < 2:
            return []
        return [float(x) for x in self.v if va < x < vb]


def icp_of(chk, code):
    """The pump current of a code: the mean of its UP and DN currents [A]."""
    code = int(code)
    if not 0 <= code < N_CODES:
        raise ParamsError(f"pump code {code} is outside 0..15")
    return 0.5 * (chk["iup"][code] + chk["idn"][code])


def filter_at(chk, vt):
    """(r1, c1, c2, r3, c3 total) at a tuning voltage: C3 total = the drawn
    C3 + the oscillator's and the wire's load there."""
    fl = chk["filt"]
    return (fl["r1_ohm"], fl["c1_f"], fl["c2_f"], fl["r3_ohm"], fl["c3_f"] + chk["c_load"](vt))


# --------------------------------------------------------------------------
# the band's curve: where it lies in the window, its local slope
# --------------------------------------------------------------------------

def window_spans(vt, f, f_lo=F_LO_HZ, f_hi=F_HI_HZ):
    """The parts of one band's piecewise-linear curve f(vt) inside [f_lo,
    f_hi]: a list of (va, vb, kvco) a segment, vtune from va to vb (va <= vb)
    on the segment whose slope is kvco [Hz/V]. Segments wholly outside give
    nothing; a segment that only touches the window gives va == vb."""
    vt = np.asarray(vt, dtype=float)
    f = np.asarray(f, dtype=float)
    if vt.shape != f.shape or vt.ndim != 1 or len(vt) < 2:
        raise ParamsError("a band's curve needs matching vtune and frequency lists of 2 or more points")
    out = []
    for k in range(len(vt) - 1):
        v1, v2, f1, f2 = vt[k], vt[k + 1], f[k], f[k + 1]
        slope = (f2 - f1) / (v2 - v1)
        if f1 == f2:
            if f_lo <= f1 <= f_hi:
                out.append((float(v1), float(v2), 0.0))
            continue
        # vtune where the segment's line meets each end of the window
        va = v1 + (f_lo - f1) / slope
        vb = v1 + (f_hi - f1) / slope
        lo, hi = max(min(va, vb), v1), min(max(va, vb), v2)
        if lo <= hi:
            out.append((float(lo), float(hi), float(slope)))
    return out


def f_at(chk, band, vt):
    """The band's frequency at vtune (linear between the sweep's points) [Hz];
    outside the sweep raises ParamsError."""
    v = chk["vt"]
    if not v[0] <= vt <= v[-1]:
        raise ParamsError(f"vtune {vt} V is outside the sweep ({v[0]} to {v[-1]} V)")
    return float(np.interp(vt, v, chk["f"][band]))


def kvco_at(chk, band, vt):
    """The local slope of the band's curve at vtune [Hz/V]: that of the
    segment holding vt (the lower one at a sweep point)."""
    v = chk["vt"]
    if not v[0] <= vt <= v[-1]:
        raise ParamsError(f"vtune {vt} V is outside the sweep ({v[0]} to {v[-1]} V)")
    k = min(int(np.searchsorted(v, vt, side="left")) - 1, len(v) - 2)
    k = max(k, 0)
    f = chk["f"][band]
    return float((f[k + 1] - f[k]) / (v[k + 1] - v[k]))


def vt_for(chk, band, f0):
    """The vtune at which the band runs at f0 [Hz]: linear interpolation on
    the first segment, in vtune order, that holds f0. Raises ParamsError
    when the band does not reach f0."""
    v = chk["vt"]
    f = chk["f"][band]
    for k in range(len(v) - 1):
        f1, f2 = f[k], f[k + 1]
        if min(f1, f2) <= f0 <= max(f1, f2):
            if f1 == f2:
                return float(v[k])
            return float(v[k] + (f0 - f1) * (v[k + 1] - v[k]) / (f2 - f1))
    raise ParamsError(f"band {band} does not reach {f0 / 1e9:.4f} GHz "
                      f"({f.min() / 1e9:.4f} to {f.max() / 1e9:.4f} GHz over the sweep)")


# --------------------------------------------------------------------------
# the loop at one point
# --------------------------------------------------------------------------

def open_loop(s, icp, kvco, n, filt, pz=None):
    """G(s) with the tuning path's pole-zero pair pz = (fz, fp) [Hz] or None."""
    g = lm.open_loop(s, icp, kvco, n, *filt)
    if pz is not None:
        wz, wp = 2 * math.pi * pz[0], 2 * math.pi * pz[1]
        s = np.asarray(s, dtype=complex)
        g = g * (1 + s / wz) / (1 + s / wp)
    return g


_F_GRID = np.linspace(2.0, 11.0, 901)     # log10 of 100 Hz .. 100 GHz


def crossover(icp, kvco, n, filt, pz=None):
    """Unity-gain frequency [Hz]: the highest where |G| falls through 1."""
    def lg(x):
        return np.log(np.abs(open_loop(2j * math.pi * 10.0 ** x, icp, kvco, n, filt, pz)))
    vals = lg(_F_GRID)
    idx = np.nonzero((vals[:-1] > 0) & (vals[1:] <= 0))[0]
    if len(idx) == 0:
        raise ValueError("no crossover between 100 Hz and 100 GHz")
    i = idx[-1]
    return 10.0 ** optimize.brentq(lambda x: float(lg(x)), _F_GRID[i], _F_GRID[i + 1], xtol=1e-12)


def phase_margin(icp, kvco, n, filt, pz=None):
    """180 deg + the phase of G at the crossover [deg]."""
    fc = crossover(icp, kvco, n, filt, pz)
    ang = math.degrees(np.angle(open_loop(2j * math.pi * fc, icp, kvco, n, filt, pz)))
    if ang > 0:
        ang -= 360.0
    return 180.0 + ang


def bandwidth_3db(icp, kvco, n, filt, pz=None):
    """The closed loop's -3 dB bandwidth [Hz]: the highest frequency at which
    |T| = |G / (1 + G)| falls through 1/sqrt(2) (above any peaking)."""
    lim = 1 / math.sqrt(2)

    def h(x):
        g = open_loop(2j * math.pi * 10.0 ** x, icp, kvco, n, filt, pz)
        return np.abs(g / (1 + g)) - lim
    vals = h(_F_GRID)
    idx = np.nonzero((vals[:-1] >= 0) & (vals[1:] < 0))[0]
    if len(idx) == 0:
        raise ValueError("no -3 dB point between 100 Hz and 100 GHz")
    i = idx[-1]
    return 10.0 ** optimize.brentq(lambda x: float(h(x)), _F_GRID[i], _F_GRID[i + 1], xtol=1e-12)


def step_response(icp, kvco, n, filt, pz=None, t_stop=None, points=20001):
    """Phase error after a reference phase step, as a share of the step:
    e(t) = L^-1{ E(s) / s }, E = 1 / (1 + G); G = k A(s) P(s) / (s D(s) Q(s))
    with Zf = A / D (model/loop.py, zf_poly), k = Icp KVCO / N and the pair
    P / Q = (1 + s/wz) / (1 + s/wp). Time is scaled by the crossover for a
    well-conditioned polynomial. Returns (t [s], e)."""
    fc = crossover(icp, kvco, n, filt, pz)
    num, den = lm.zf_poly(*filt)
    if pz is not None:
        num = np.polymul(num, [1 / (2 * math.pi * pz[0]), 1.0])
        den = np.polymul(den, [1 / (2 * math.pi * pz[1]), 1.0])
    return lm.error_step(icp * kvco / n, num, den, fc, t_stop, points)


def step_figures(icp, kvco, n, filt, pz=None, tol=0.02):
    """(settling time [s] within tol of the step, overshoot [share of the step])."""
    t, e = step_response(icp, kvco, n, filt, pz)
    return lm.settling(t, e, tol)


def point_figures(chk, band, code, vt, kvco):
    """The loop at one band, pump code and tuning voltage: a dict of band,
    code, vtune_v, kvco_hz_v, icp_a, bw_hz, pm_deg."""
    if kvco <= 0:
        raise ParamsError(f"band {band} at {vt:.3f} V: the oscillator's gain is {kvco} Hz/V,"
                          " not positive (the loop needs a frequency that rises with vtune)")
    icp = icp_of(chk, code)
    if icp <= 0:
        raise ParamsError(f"pump code {code} gives no current")
    filt = filter_at(chk, vt)
    return {"band": int(band), "code": int(code), "vtune_v": float(vt), "kvco_hz_v": float(kvco),
            "icp_a": float(icp), "bw_hz": bandwidth_3db(icp, kvco, chk["n"], filt, chk["pz"]),
            "pm_deg": phase_margin(icp, kvco, chk["n"], filt, chk["pz"])}


def band_vtune_set(chk, band, f_lo=F_LO_HZ, f_hi=F_HI_HZ):
    """The (vtune, kvco) points at which a band is evaluated: the ends of
    each in-window span and the load table's points inside it."""
    pts = []
    for va, vb, kv in window_spans(chk["vt"], chk["f"][band], f_lo, f_hi):
        vs = [va] + chk["c_load"].points_in(va, vb) + ([vb] if vb > va else [])
        pts += [(v, kv) for v in vs]
    return pts


def band_points(chk, codes, bands=range(N_BANDS), f_lo=F_LO_HZ, f_hi=F_HI_HZ):
    """The loop at every band and every vtune of the rows' set, with the
    pump code codes[band]: a list of point_figures dicts, band by band in
    vtune order. Bands that never lie in the window give no point."""
    if len(codes) != N_BANDS:
        raise ParamsError(f"the pump table holds {len(codes)} codes, expected {N_BANDS}")
    out = []
    for b in bands:
        for v, kv in band_vtune_set(chk, b, f_lo, f_hi):
            out.append(point_figures(chk, b, codes[b], v, kv))
    return out


def worst(points):
    """The rows' worsts over a list of point_figures dicts: {"bw_min":
    point, "bw_max": point, "pm_min": point}; on a tie, the first point in
    the list. An empty list raises ParamsError (no band lies in the window)."""
    if not points:
        raise ParamsError("no band lies inside the window at any tuning voltage")
    bw_min = bw_max = pm_min = points[0]
    for p in points[1:]:
        if p["bw_hz"] < bw_min["bw_hz"]:
            bw_min = p
        if p["bw_hz"] > bw_max["bw_hz"]:
            bw_max = p
        if p["pm_deg"] < pm_min["pm_deg"]:
            pm_min = p
    return {"bw_min": bw_min, "bw_max": bw_max, "pm_min": pm_min}
