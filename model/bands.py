"""The Slorq loop model over every band: bandwidth and phase margin at each
band and tuning voltage, from one corner's measured parameters.

Input: a corner's parameters (the dict of params.json, written by
model/characterise.py; SI units), of which this module reads

    n                         the feedback division, 32
    osc.vtune_v, osc.f_hz     the oscillator's tuning table: f_hz[band][k] at
                              vtune_v[k], band code 0..15 (0 the highest)
    cp.iup_a, cp.idn_a        UP alone and DN alone pump current of each code
                              0..15 at an output of 0.9 V (DC)
    cp.gain                   optional here, required by the rows: the pump's
                              gain on a moving output (benches/char_cp_gain.sp)
                              at some codes and tuning voltages, and its output
                              capacitance there (PumpGain below)
    lf.r1_ohm .. lf.c3_f      the loop filter's elements (lf.c3_f the drawn C3)
    lf.c_load_f               the oscillator's and the wire's load on vtune;
    lf.c_load_vtune_v,        optionally that load at several tuning voltages
    lf.c_load_vt_f            (then interpolated linearly in vtune)
    vco.tune_pz               optional: {"fz_hz", "fp_hz"}, a pole-zero pair
                              between vtune and the varactors' oxide voltage

The oscillator's frequency is a smooth curve through the sweep's points: a
cubic spline with not-a-knot ends (TuneCurve), and its gain at a tuning
voltage is that curve's slope there. (It was the chord slope of each
segment of a five-point sweep 0.25 V apart: a varactor's curve bends most
near the ends of the range, so a chord there overstates the slope, by up to
60 % at 1.4 V at typical and 2.3 times at slow against a 21-point sweep,
and understates it at the peak. No fit of those five points came within
15 to 20 % near the ends: not-a-knot and natural splines, shape-preserving
cubics, Akima, the quartic through them; development runs of benches/osc.sp
at 21 points, typical and slow, docs/failures/model-pump-gain-and-slope.md.)
The characteriser sweeps seven points, closer together at the ends
(model/characterise.py, OSC_VTUNE_V), on which this spline's slope lies
within 2.3 % (typical) and 3.9 % (slow) of the 21-point curve's in every
band's in-window part.

The pump: with a gain table (cp.gain) the loop's Icp at a code and tuning
voltage is the mean of the UP and DN gains there (PumpGain: each measured
gain as a share of that code's DC current, interpolated linearly in code
and in vtune, held beyond the measured ones, times the code's DC current),
and the pump's output capacitance (idle, measured with the gain) stands
beside C2 in the filter. Without one, the DC currents (noise.py's loop,
which does not measure the gain, reads it so; the rows refuse it:
require_gain).

The set of the specification's rows model.bw_min_mhz, bw_max_mhz and
pm_min_deg (section 4): every band and every tuning voltage at which that
band lies inside 3.904 to 4.096 GHz. The in-window part of each band's
curve is found on the curve itself (window_intervals); the loop is evaluated
at the ends of each such interval and at every GRID_V of vtune inside it,
and at the sweep's, the load table's and the gain table's points inside it
(band_vtune_set): Icp, KVCO and the load all vary along the interval, and
between points GRID_V apart the figures move by well under a percent.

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
from scipy import interpolate, optimize, signal

from model import loop as lm

F_LO_HZ = 3.904e9           # the oscillator's range: 32 x 122 MHz ...
F_HI_HZ = 4.096e9           # ... to 32 x 128 MHz
BW_LO_HZ = 1.5e6            # the specification's closed-loop bandwidth rows
BW_HI_HZ = 4.0e6
BW_CENTRE_HZ = math.sqrt(BW_LO_HZ * BW_HI_HZ)   # 2.449 MHz, geometric centre
N_BANDS = 16
N_CODES = 16
GRID_V = 0.02               # the evaluation grid along each in-window interval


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
    floats: vt (V), f (16 x len(vt), Hz), curves (TuneCurve of each band),
    iup, idn (A, 16 each, DC), gain (PumpGain or None), filt (r1, c1, c2,
    r3, c3 drawn), c_load (callable of vtune), n, pz (None or (fz, fp) in
    Hz). Raises ParamsError on anything missing or garbled."""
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
    cp = _get(p, "cp")
    gain = PumpGain.from_params(cp["gain"], iup, idn) if cp.get("gain") is not None else None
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
    curves = {b: TuneCurve(vt, f[b]) for b in range(N_BANDS)}
    return {"n": n, "vt": vt, "f": f, "curves": curves, "iup": iup, "idn": idn, "gain": gain,
            "filt": filt, "c_load": c_load, "pz": pz}


def one_band(n, vt, band, f, iup, idn, filt, c_load_vtune_v, c_load_vt_f, pz, gain=None):
    """The fields that the loop at one point reads (f_at, kvco_at, vt_for,
    icp_of, filter_at, point_figures, step_figures), from a characterisation
    of one band alone: that band's curve f(vt) [V, Hz], the pump's 16 UP and
    DN currents [A], the filter (r1_ohm, c1_f, c2_f, r3_ohm, c3_f), the vtune
    load table [V, F], pz = (fz, fp) [Hz] or None, and the pump's gain table
    (cp.gain's form, or None: then with_gain adds one later). The same checks
    as check_params on what it holds; ParamsError on anything garbled."""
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
    g = PumpGain.from_params(gain, up, dn) if gain is not None else None
    return {"n": n, "vt": v, "f": {band: fb}, "curves": {band: TuneCurve(v, fb)}, "iup": up, "idn": dn,
            "gain": g, "filt": fl, "c_load": _LoadTable(cv, cc), "pz": pz}


def with_gain(chk, gain):
    """A copy of checked fields with the pump's gain table (cp.gain's form)."""
    out = dict(chk)
    out["gain"] = PumpGain.from_params(gain, chk["iup"], chk["idn"])
    return out


def require_gain(chk, what="the loop model's rows"):
    """ParamsError unless the fields hold the pump's gain table: the rows are
    judged on the pump's gain on a moving output, never on its DC current."""
    if chk.get("gain") is None:
        raise ParamsError(f"{what} need the pump's gain on a moving output (cp.gain, from "
                          "benches/char_cp_gain.sp); the parameters hold only its DC currents")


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


# --------------------------------------------------------------------------
# the pump's gain on a moving output
# --------------------------------------------------------------------------

class PumpGain:
    """The pump's gain as the loop sees it, from benches/char_cp_gain.sp: at
    each measured code c_i and tuning voltage v_j, UP's and DN's charge per
    reference cycle against a small phase error (A), and the idle pump's
    output capacitance (F). Params form (cp.gain):

        {"codes": [c_0, ...], "vtune_v": [v_0, ...],
         "up_a": [[per v] per code], "dn_a": [...], "c_out_f": [...],
         "e_s": the error (s), ...}

    At any code and vtune: each measured gain as a share of its code's DC
    current (cp.iup_a, cp.idn_a), interpolated linearly in vtune and then
    in code between the measured ones, held beyond them, times the code's
    own DC current. The share, not the current, is interpolated: the
    charge a pulse loses to the switched node goes with the pulse's charge,
    so the share moves little with the code (0.87 at code 15 against 0.92
    at 8 at 0.9 V, typical, in a development run), while the current goes
    with the code. The share is the PFD's and the pump's together (the deck
    drives the pump from the PFD). The
    output capacitance: the mean over the measured codes at each vtune,
    linear in vtune, held beyond."""

    def __init__(self, codes, vtune_v, up_share, dn_share, c_out, iup, idn):
        self.codes = np.asarray(codes, dtype=float)
        self.vt = np.asarray(vtune_v, dtype=float)
        self.up_share = np.asarray(up_share, dtype=float)
        self.dn_share = np.asarray(dn_share, dtype=float)
        self.c_out_v = np.mean(np.asarray(c_out, dtype=float), axis=0)
        self.iup = np.asarray(iup, dtype=float)
        self.idn = np.asarray(idn, dtype=float)

    @classmethod
    def from_params(cls, g, iup, idn):
        if isinstance(g, PumpGain):
            return g
        if not isinstance(g, dict):
            raise ParamsError("cp.gain is not an object")
        codes = g.get("codes")
        if (not isinstance(codes, list) or not codes
                or not all(isinstance(c, int) and not isinstance(c, bool) and 1 <= c < N_CODES for c in codes)
                or any(b <= a for a, b in zip(codes, codes[1:]))):
            raise ParamsError(f"cp.gain.codes must be rising pump codes 1..15, got {codes!r}")
        vts = _vector({"x": g.get("vtune_v")}, "x") if isinstance(g.get("vtune_v"), list) else None
        if vts is None or len(vts) < 1 or np.any(np.diff(vts) <= 0):
            raise ParamsError("cp.gain.vtune_v must be one or more rising voltages")
        shares = {}
        for key, dc in (("up_a", iup), ("dn_a", idn)):
            rows = g.get(key)
            if not isinstance(rows, list) or len(rows) != len(codes):
                raise ParamsError(f"cp.gain.{key} must hold one row a code ({len(codes)})")
            out = []
            for i, (c, row) in enumerate(zip(codes, rows)):
                vals = _vector({"x": row}, "x", len(vts)) if isinstance(row, list) else None
                if vals is None:
                    raise ParamsError(f"cp.gain.{key}[{i}] is not a list of {len(vts)} currents")
                if not dc[c] > 0:
                    raise ParamsError(f"cp.gain: code {c} has no DC current to take the gain's share of")
                out.append(vals / dc[c])
            shares[key] = out
        rows = g.get("c_out_f")
        if not isinstance(rows, list) or len(rows) != len(codes):
            raise ParamsError("cp.gain.c_out_f must hold one row a code")
        cout = []
        for i, row in enumerate(rows):
            if not isinstance(row, list):
                raise ParamsError(f"cp.gain.c_out_f[{i}] is not a list")
            cout.append(_vector({"x": row}, "x", len(vts), allow_zero=True))
        return cls(codes, vts, shares["up_a"], shares["dn_a"], cout, iup, idn)

    def _share(self, table, code, vt):
        per_code = [float(np.interp(vt, self.vt, row)) for row in table]
        return float(np.interp(code, self.codes, per_code))

    def up(self, code, vt):
        return float(self.iup[int(code)]) * self._share(self.up_share, code, vt)

    def dn(self, code, vt):
        return float(self.idn[int(code)]) * self._share(self.dn_share, code, vt)

    def icp(self, code, vt):
        return 0.5 * (self.up(code, vt) + self.dn(code, vt))

    def c_out(self, vt):
        return float(np.interp(vt, self.vt, self.c_out_v))

    def share_range(self):
        """The least and greatest measured share (UP and DN together)."""
        a = np.concatenate([np.ravel(self.up_share), np.ravel(self.dn_share)])
        return float(a.min()), float(a.max())


def dc_icp(chk, code):
    """The pump's DC current of a code: the mean of its UP and DN currents [A]."""
    code = int(code)
    if not 0 <= code < N_CODES:
        raise ParamsError(f"pump code {code} is outside 0..15")
    return 0.5 * (chk["iup"][code] + chk["idn"][code])


def icp_of(chk, code, vt=None):
    """The loop's Icp at a code [A]: with a gain table and a tuning voltage,
    the mean of the UP and DN gains there; else (no table, or vt None) the
    code's DC current (dc_icp)."""
    i_dc = dc_icp(chk, code)
    if chk.get("gain") is None or vt is None:
        return i_dc
    return chk["gain"].icp(int(code), float(vt))


def filter_at(chk, vt):
    """(r1, c1, c2, r3, c3 total) at a tuning voltage: C2 with the pump's
    output capacitance there (when the gain table holds it; the pump's
    output net is the filter's input, so its capacitance stands across C2),
    C3 total = the drawn C3 + the oscillator's and the wire's load there."""
    fl = chk["filt"]
    c2 = fl["c2_f"] + (chk["gain"].c_out(vt) if chk.get("gain") is not None else 0.0)
    return (fl["r1_ohm"], fl["c1_f"], c2, fl["r3_ohm"], fl["c3_f"] + chk["c_load"](vt))


# --------------------------------------------------------------------------
# the band's curve: where it lies in the window, its slope
# --------------------------------------------------------------------------

class TuneCurve:
    """One band's frequency against vtune: the cubic spline with not-a-knot
    ends through the sweep's points (two points: the line through them;
    three: the parabola), and its slope. Defined on the sweep's span only."""

    def __init__(self, vt, f):
        vt = np.asarray(vt, dtype=float)
        f = np.asarray(f, dtype=float)
        if vt.ndim != 1 or vt.shape != f.shape or len(vt) < 2:
            raise ParamsError("a band's curve needs matching vtune and frequency lists of 2 or more points")
        if np.any(np.diff(vt) <= 0):
            raise ParamsError("a band's vtune points must rise")
        self.vt, self.fk = vt, f
        self.lo, self.hi = float(vt[0]), float(vt[-1])
        self._s = interpolate.CubicSpline(vt, f, bc_type="not-a-knot")

    def _inside(self, v):
        if not self.lo - 1e-12 <= v <= self.hi + 1e-12:
            raise ParamsError(f"vtune {v} V is outside the sweep ({self.lo} to {self.hi} V)")
        return min(max(float(v), self.lo), self.hi)

    def f(self, v):
        return float(self._s(self._inside(v)))

    def slope(self, v):
        return float(self._s(self._inside(v), 1))

    def intervals(self, f_lo, f_hi, samples=1001):
        """The vtune intervals [(va, vb), ...] (va <= vb) where f_lo <= f <=
        f_hi, found on a dense grid and refined to the crossings."""
        x = np.linspace(self.lo, self.hi, samples)
        x = np.union1d(x, self.vt)
        y = self._s(x)
        inside = (y >= f_lo) & (y <= f_hi)
        out = []
        k = 0
        while k < len(x):
            if not inside[k]:
                k += 1
                continue
            j = k
            while j + 1 < len(x) and inside[j + 1]:
                j += 1
            va = x[k] if k == 0 else self._edge(x[k - 1], x[k], f_lo, f_hi)
            vb = x[j] if j == len(x) - 1 else self._edge(x[j], x[j + 1], f_lo, f_hi)
            out.append((float(va), float(vb)))
            k = j + 1
        return out

    def _edge(self, a, b, f_lo, f_hi):
        """The crossing of f_lo or f_hi between a and b (one inside, one not)."""
        ya, yb = float(self._s(a)), float(self._s(b))
        for lim in (f_lo, f_hi):
            if (ya - lim) * (yb - lim) <= 0 and ya != yb:
                return optimize.brentq(lambda v: float(self._s(v)) - lim, a, b, xtol=1e-12)
        return a if f_lo <= ya <= f_hi else b

    def v_for(self, f0):
        """The lowest vtune at which the curve reaches f0, or None."""
        x = np.union1d(np.linspace(self.lo, self.hi, 1001), self.vt)
        y = self._s(x) - f0
        if y[0] == 0:
            return float(x[0])
        idx = np.nonzero(y[:-1] * y[1:] <= 0)[0]
        if len(idx) == 0:
            return None
        i = int(idx[0])
        if y[i + 1] == 0:
            return float(x[i + 1])
        return float(optimize.brentq(lambda v: float(self._s(v)) - f0, x[i], x[i + 1], xtol=1e-12))


def curve_of(chk, band):
    c = chk["curves"].get(band) if isinstance(chk.get("curves"), dict) else None
    if c is None:
        raise ParamsError(f"the parameters hold no tuning curve of band {band}")
    return c


def window_intervals(chk, band, f_lo=F_LO_HZ, f_hi=F_HI_HZ):
    """The vtune intervals [(va, vb), ...] over which the band's curve lies in
    [f_lo, f_hi]; none when it never does."""
    return curve_of(chk, band).intervals(f_lo, f_hi)


def f_at(chk, band, vt):
    """The band's frequency at vtune (the curve) [Hz]; outside the sweep
    raises ParamsError."""
    return curve_of(chk, band).f(vt)


def kvco_at(chk, band, vt):
    """The band's gain at vtune: the curve's slope there [Hz/V]."""
    return curve_of(chk, band).slope(vt)


def vt_for(chk, band, f0):
    """The lowest vtune at which the band runs at f0 [Hz] (on its curve).
    Raises ParamsError when the band does not reach f0."""
    c = curve_of(chk, band)
    v = c.v_for(f0)
    if v is None:
        raise ParamsError(f"band {band} does not reach {f0 / 1e9:.4f} GHz "
                          f"({c.fk.min() / 1e9:.4f} to {c.fk.max() / 1e9:.4f} GHz over the sweep)")
    return v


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


def step_error_at(icp, kvco, n, filt, pz, tau):
    """The phase error after a reference phase step, as a share of the step,
    at the times tau [s] after it (tau >= 0, rising, spaced as they come: a
    record's own reference edges; benches/loop.py's measure): the same
    transfer as step_response. Returns an array."""
    tau = np.asarray(tau, dtype=float)
    if tau.ndim != 1 or len(tau) == 0 or np.any(tau < 0) or np.any(np.diff(tau) <= 0):
        raise ValueError("tau must be a rising list of times >= 0")
    fc = crossover(icp, kvco, n, filt, pz)
    num, den = lm.zf_poly(*filt)
    if pz is not None:
        num = np.polymul(num, [1 / (2 * math.pi * pz[0]), 1.0])
        den = np.polymul(den, [1 / (2 * math.pi * pz[1]), 1.0])
    w0 = 2 * math.pi * fc
    k = icp * kvco / n
    s_den = np.polymul(den, [1.0, 0.0])
    den_e = np.polyadd(s_den, k * np.asarray(num, dtype=float))

    def scale(q):
        deg = len(q) - 1
        return np.array([c * w0 ** (deg - i) for i, c in enumerate(q)])
    ne, de = scale(s_den), scale(den_e)
    ne, de = ne / de[0], de / de[0]
    # the step response on an even grid from 0 (scipy's step needs one),
    # read at the times asked by linear interpolation: at least 2001
    # points, at most 0.004 of a crossover radian apart, so the reading is
    # within about 1e-5 of the step (a few fs of a 800 ps step; the fast
    # start, where the tuning path's pair acts, bends most)
    x = tau * w0
    n = max(2001, int(math.ceil(x[-1] / 4e-3)) + 1)
    grid = np.linspace(0.0, x[-1], n) if x[-1] > 0 else np.array([0.0, 1e-9])
    _, y = signal.step(signal.lti(ne, de), T=grid)
    return np.interp(x, grid, np.asarray(y, dtype=float))


def point_figures(chk, band, code, vt, kvco):
    """The loop at one band, pump code and tuning voltage: a dict of band,
    code, vtune_v, kvco_hz_v, icp_a (the loop's Icp: icp_of), icp_dc_a (the
    code's DC current), c_out_f (the pump's output capacitance beside C2, 0
    without a gain table), bw_hz, pm_deg."""
    if kvco <= 0:
        raise ParamsError(f"band {band} at {vt:.3f} V: the oscillator's gain is {kvco} Hz/V,"
                          " not positive (the loop needs a frequency that rises with vtune)")
    icp = icp_of(chk, code, vt)
    if icp <= 0:
        raise ParamsError(f"pump code {code} gives no current")
    filt = filter_at(chk, vt)
    return {"band": int(band), "code": int(code), "vtune_v": float(vt), "kvco_hz_v": float(kvco),
            "icp_a": float(icp), "icp_dc_a": float(dc_icp(chk, code)),
            "c_out_f": float(filt[2] - chk["filt"]["c2_f"]),
            "bw_hz": bandwidth_3db(icp, kvco, chk["n"], filt, chk["pz"]),
            "pm_deg": phase_margin(icp, kvco, chk["n"], filt, chk["pz"])}


def band_vtune_set(chk, band, f_lo=F_LO_HZ, f_hi=F_HI_HZ):
    """The (vtune, kvco) points at which a band is evaluated, in vtune order:
    over each interval where its curve lies in [f_lo, f_hi], the interval's
    ends, every multiple of GRID_V inside, and the sweep's, the load
    table's and the gain table's points inside."""
    c = curve_of(chk, band)
    pts = set()
    for va, vb in c.intervals(f_lo, f_hi):
        pts.update((va, vb))
        k0, k1 = math.floor(va / GRID_V) + 1, math.ceil(vb / GRID_V) - 1
        pts.update(round(k * GRID_V, 10) for k in range(k0, k1 + 1) if va < k * GRID_V < vb)
        inner = list(c.vt) + chk["c_load"].points_in(va, vb)
        if chk.get("gain") is not None:
            inner += list(chk["gain"].vt)
        pts.update(float(x) for x in inner if va < x < vb)
    return [(v, c.slope(v)) for v in sorted(pts)]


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
