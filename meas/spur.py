"""Reference spur: from the oscillator's spectrum and from the pump current.

Definitions (the Slorq specification, sections 2 and 4, loop.spur_fft_dbc
and loop.spur_dbc), both over the last M whole reference periods of the
record (the span [t_end - M / fref, t_end]):

spur_fft_dbc, a level in dBc (signed; the worst is the highest): the
oscillator's differential output is resampled uniformly by linear
interpolation (32 points per oscillator cycle, at least 16), its mean
removed, multiplied by a 4-term Blackman-Harris window and transformed. The
window's sidelobes lie below -92 dB, so the carrier's leakage M or more bins
away stays far below the -40 to -80 dBc sidebands being measured (a Hann
window's leakage there is near -60 dB); its main lobe is 4 bins either side,
so each tone's power is summed over the 7 bins centred on its peak, which
makes the level independent of where the tone falls between bins. The
carrier is the largest bin within fref/2 of n fref; the sidebands are the
largest bins within 1 bin of carrier +- k fref, k = 1, 2, 3 (k M bins from
the carrier). spur_fft_dbc = 10 log10(largest sideband power / carrier
power); spur_fft_kK_dbc is the larger of the pair at +-K fref.

spur_dbc, a level in dBc (signed; the worst is the highest): with i(t) the
pump's output current, I_k = |2/T integral i(t) exp(-j 2 pi k fref t) dt|
over the span (T = M / fref; trapezoidal rule on the simulator's own time
points, the span's ends interpolated), and spur_k = 20 log10(I_k |Zf_k|
KVCO / (2 k fref)), KVCO in Hz/V and |Zf_k| the loop filter's impedance
magnitude at k fref: the narrow-band FM sideband of a ripple of amplitude
I_k |Zf_k| on the tuning voltage. spur_dbc = the highest of k = 1, 2, 3. A
level below -300 dBc (a zero harmonic) is printed as -300.

Command lines::

    python3 -m meas.spur fft FILE --fref-hz F [--n 32] --periods M [--ppc 32]
    python3 -m meas.spur formula FILE --fref-hz F --periods M --zf-ohm Z1 Z2 Z3 --kvco-hz-v K

fft needs M >= 8 (so that the nearest sideband, M bins out, lies clear of
the carrier's main lobe) and reads column osc (or tp and tn); it prints ``spur_fft_dbc`` and
``spur_fft_k1_dbc`` .. ``spur_fft_k3_dbc``; formula reads column icp (A) and
prints ``spur_dbc`` and ``spur_k1_dbc`` .. ``spur_k3_dbc``.
"""

import argparse
import sys

import numpy as np

from meas.wave import MeasureError, osc_column, read_wrdata, resolve_input, run_cli

FLOOR_DBC = -300.0
LOBE = 3


def blackman_harris(n):
    """4-term Blackman-Harris window (-92 dB sidelobes), periodic form."""
    x = 2.0 * np.pi * np.arange(n) / n
    return 0.35875 - 0.48829 * np.cos(x) + 0.14128 * np.cos(2 * x) - 0.01168 * np.cos(3 * x)


def last_periods(t, fref, periods):
    """(t_a, t_b) = (t_end - periods / fref, t_end); fails if the record is shorter."""
    t = np.asarray(t, dtype=float)
    if not fref > 0:
        raise MeasureError("fref must be positive")
    if periods < 1 or int(periods) != periods:
        raise MeasureError("periods must be a whole number of at least 1")
    t_b = float(t[-1])
    t_a = t_b - periods / fref
    if t_a < t[0] - 1e-6 / fref:
        raise MeasureError("the record spans %.4g reference periods, fewer than %d"
                           % ((t_b - t[0]) * fref, periods))
    return max(t_a, float(t[0])), t_b


def _slice(t, v, t_a, t_b):
    """Samples in [t_a, t_b] with the ends added by linear interpolation."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    m = (t > t_a) & (t < t_b)
    ts = np.concatenate(([t_a], t[m], [t_b]))
    vs = np.concatenate(([np.interp(t_a, t, v)], v[m], [np.interp(t_b, t, v)]))
    return ts, vs


def _trapz(y, x):
    """Trapezoidal rule: sum of (y[i] + y[i+1]) / 2 (x[i+1] - x[i])."""
    return np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(x))


def spur_fft(t, osc, fref, n=32, periods=16, ppc=32):
    """Sidebands at +-k fref relative to the carrier (module docstring).

    Returns dict: dbc (the highest of the six, dBc), k_dbc (3 values: the
    higher of each +-k pair), carrier_hz (frequency of the carrier's peak bin).
    """
    if ppc < 16:
        raise MeasureError("at least 16 points per oscillator cycle")
    if periods < 8:
        raise MeasureError("at least 8 reference periods, so that the sidebands lie clear of the carrier's main lobe")
    t_a, t_b = last_periods(t, fref, periods)
    T = t_b - t_a
    npts = int(n * periods * ppc)
    tu = t_a + np.arange(npts) * (T / npts)
    t = np.asarray(t, dtype=float)
    v = np.interp(tu, t, np.asarray(osc, dtype=float))
    v = v - np.mean(v)
    X = np.fft.rfft(v * blackman_harris(npts))
    P = np.abs(X) ** 2
    df = 1.0 / T
    c0 = int(round(n * fref / df))
    half = max(1, int(periods // 2))
    lo, hi = max(1, c0 - half), min(len(P) - 1, c0 + half)
    if hi <= lo:
        raise MeasureError("the carrier lies outside the spectrum")
    c = lo + int(np.argmax(P[lo:hi + 1]))

    def tone(bin_centre, search):
        a, b = bin_centre - search, bin_centre + search
        if a - LOBE < 0 or b + LOBE >= len(P):
            raise MeasureError("a sideband lies outside the spectrum")
        pk = a + int(np.argmax(P[a:b + 1]))
        return float(np.sum(P[pk - LOBE:pk + LOBE + 1]))

    pc = tone(c, 0)
    if not pc > 0:
        raise MeasureError("no carrier in the oscillator's output")
    k_dbc = []
    for k in (1, 2, 3):
        off = int(round(k * fref / df))
        pk = max(tone(c - off, 1), tone(c + off, 1))
        k_dbc.append(max(FLOOR_DBC, 10.0 * np.log10(pk / pc)) if pk > 0 else FLOOR_DBC)
    return {"dbc": max(k_dbc), "k_dbc": k_dbc, "carrier_hz": c * df}


def current_harmonics(t, i, fref, periods, ks=(1, 2, 3)):
    """I_k = |2/T integral i(t) exp(-j 2 pi k fref t) dt| over the last whole periods (A)."""
    t_a, t_b = last_periods(t, fref, periods)
    ts, vs = _slice(t, i, t_a, t_b)
    T = t_b - t_a
    out = []
    for k in ks:
        ph = np.exp(-2j * np.pi * k * fref * (ts - t_a))
        out.append(abs(2.0 / T * _trapz(vs * ph, ts)))
    return out


def spur_formula(t, icp, fref, periods, zf, kvco):
    """spur_k = 20 log10(I_k |Zf_k| KVCO / (2 k fref)), k = 1..3 (module docstring).

    zf: |Zf| at fref, 2 fref, 3 fref (ohm); kvco in Hz/V. Returns dict: dbc
    (highest), k_dbc (3 values), harmonics (I_k, A).
    """
    if len(zf) != 3 or any(not z > 0 for z in zf):
        raise MeasureError("three positive |Zf| values are needed")
    if not kvco > 0:
        raise MeasureError("KVCO must be positive")
    I = current_harmonics(t, icp, fref, periods)
    k_dbc = []
    for k, (ik, z) in enumerate(zip(I, zf), start=1):
        x = ik * z * kvco / (2.0 * k * fref)
        k_dbc.append(max(FLOOR_DBC, 20.0 * np.log10(x)) if x > 0 else FLOOR_DBC)
    return {"dbc": max(k_dbc), "k_dbc": k_dbc, "harmonics": I}


def _main(argv=None):
    p = argparse.ArgumentParser(prog="python3 -m meas.spur", description="Reference spur.")
    sub = p.add_subparsers(dest="mode", required=True)
    pf = sub.add_parser("fft", help="sidebands in the oscillator's spectrum")
    pf.add_argument("file")
    pf.add_argument("--fref-hz", type=float, required=True)
    pf.add_argument("--n", type=int, default=32)
    pf.add_argument("--periods", type=int, required=True)
    pf.add_argument("--ppc", type=int, default=32, help="points per oscillator cycle (>= 16)")
    pm = sub.add_parser("formula", help="from the pump current's harmonics")
    pm.add_argument("file")
    pm.add_argument("--fref-hz", type=float, required=True)
    pm.add_argument("--periods", type=int, required=True)
    pm.add_argument("--zf-ohm", type=float, nargs=3, required=True)
    pm.add_argument("--kvco-hz-v", type=float, required=True)
    a = p.parse_args(argv)

    def body(_):
        w = read_wrdata(resolve_input(a.file))
        if a.mode == "fft":
            if a.n < 1:
                raise MeasureError("--n must be at least 1")
            r = spur_fft(w.time, osc_column(w), a.fref_hz, n=a.n, periods=a.periods, ppc=a.ppc)
            return [("spur_fft_dbc", r["dbc"])] + \
                [("spur_fft_k%d_dbc" % k, x) for k, x in enumerate(r["k_dbc"], start=1)]
        r = spur_formula(w.time, w["icp"], a.fref_hz, a.periods, a.zf_ohm, a.kvco_hz_v)
        return [("spur_dbc", r["dbc"])] + \
            [("spur_k%d_dbc" % k, x) for k, x in enumerate(r["k_dbc"], start=1)]
    return run_cli(body)


if __name__ == "__main__":
    sys.exit(_main())
