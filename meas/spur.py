"""Reference spur: from the oscillator's spectrum, its phase, and the pump current.

Definitions (the Slorq specification, sections 2 and 4, loop.spur_fft_dbc
and loop.spur_dbc; spur_phase_dbc is a figure of this project, printed
beside them and held to no row), all over the last M whole reference
periods of the record (the span [t_end - M / fref, t_end]):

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
single harmonic that is exactly zero is printed as -300 dBc. A current that
does not vary over the span (peak-to-peak at most 1 pA, or at most 1e-6 of
its largest magnitude: a zero or DC-only current, the pump off or the wrong
column) holds no pump pulse, and the measurement fails: its harmonics are
the integration's residue (about -170 dBc), not a spur.

spur_phase_dbc, a level in dBc (signed; the worst is the highest), the
sideband of the oscillator's phase alone. The output's voltage spectrum
(spur_fft_dbc) also holds its amplitude modulation at the reference's
harmonics, which the formula does not count; the zero crossings of the
differential output (a balanced signal: zero is its mid-swing) do not move
with its amplitude. Over the same span:
the rising zero crossings t_i of the differential output (hysteresis 10 %
of its swing over the span) are fitted by the least-squares line t_i = a +
i Tc (the carrier, frequency 1 / Tc, which must lie within fref/2 of
n fref); the phase at each crossing is phi_i = -2 pi (t_i - a - i Tc) / Tc
(rad; a late crossing is a lag). A gap of more than 1.5 Tc between
crossings (a lost cycle, which would slip the phase by 2 pi) fails. The
phase's component at k fref is phi_k = 2 |sum w_i phi_i exp(-j 2 pi k fref
(t_i - t_a))| / sum w_i, with w the 4-term Blackman-Harris window over the
span (its sidelobes keep what is left of a slow drift after the line is
taken out, M bins away, below -92 dB); the tones of a locked loop lie at
exact multiples of fref, so no bin search is made. As narrow-band PM,
spur_phase_kK_dbc = 20 log10(phi_K / 2) (the level of each of the two
sidebands of a phase tone of peak phi_K; the two are equal by definition),
and spur_phase_dbc = the highest of k = 1, 2, 3. A zero component reads
-300. The phase is sampled once a carrier cycle, so a component at
(n - k) fref would read at k fref as well; the loop's own modulation comes
through the filter, whose poles lie far below that. The crossings are
interpolated linearly between the simulator's
points; on a 5 ps grid a clean 4 GHz carrier reads below -100 dBc, and 10 %
of amplitude modulation (-26 dBc in the voltage spectrum) below -95 dBc.

Command lines::

    python3 -m meas.spur fft FILE --fref-hz F [--n 32] --periods M [--ppc 32]
    python3 -m meas.spur formula FILE --fref-hz F --periods M --zf-ohm Z1 Z2 Z3 --kvco-hz-v K
    python3 -m meas.spur phase FILE --fref-hz F [--n 32] --periods M

fft and phase need M >= 8 (so that the nearest sideband, M bins out, lies
clear of the carrier's or the drift's main lobe) and read column osc (or tp
and tn); fft prints ``spur_fft_dbc`` and ``spur_fft_k1_dbc`` ..
``spur_fft_k3_dbc``; phase prints ``spur_phase_dbc`` and
``spur_phase_k1_dbc`` .. ``spur_phase_k3_dbc``; formula reads column icp
(A) and prints ``spur_dbc`` and ``spur_k1_dbc`` .. ``spur_k3_dbc``.
"""

import argparse
import sys

import numpy as np

from meas.edges import crossings, swing
from meas.wave import MeasureError, osc_column, read_wrdata, resolve_input, run_cli

FLOOR_DBC = -300.0
LOBE = 3
FLAT_ABS_A = 1e-12
FLAT_REL = 1e-6
MIN_PERIODS = 8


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
    if periods < MIN_PERIODS:
        raise MeasureError("at least %d reference periods, so that the sidebands lie clear of the carrier's main lobe"
                           % MIN_PERIODS)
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
    t_a, t_b = last_periods(t, fref, periods)
    _, vs = _slice(t, icp, t_a, t_b)
    ptp = float(np.max(vs) - np.min(vs))
    if ptp <= max(FLAT_ABS_A, FLAT_REL * float(np.max(np.abs(vs)))):
        raise MeasureError("the pump current does not vary over the span (peak-to-peak %.3g A at %.3g A):"
                           " a zero or DC-only current holds no pump pulse (the pump off, or the wrong column)"
                           % (ptp, float(np.max(np.abs(vs)))))
    I = current_harmonics(t, icp, fref, periods)
    k_dbc = []
    for k, (ik, z) in enumerate(zip(I, zf), start=1):
        x = ik * z * kvco / (2.0 * k * fref)
        k_dbc.append(max(FLOOR_DBC, 20.0 * np.log10(x)) if x > 0 else FLOOR_DBC)
    return {"dbc": max(k_dbc), "k_dbc": k_dbc, "harmonics": I}


def _bh_window(x):
    """The 4-term Blackman-Harris window of blackman_harris() at positions x in [0, 1]."""
    x = 2.0 * np.pi * np.asarray(x, dtype=float)
    return 0.35875 - 0.48829 * np.cos(x) + 0.14128 * np.cos(2 * x) - 0.01168 * np.cos(3 * x)


def tank_phase(t, osc, t_a, t_b):
    """The output's phase at its rising zero crossings over [t_a, t_b] (module docstring).

    Returns (tc, phi, period): crossing times (s), phase detrended by the
    carrier's least-squares line (rad), and the carrier's period Tc (s).
    Fails with fewer than 8 crossings or a gap of more than 1.5 Tc.
    """
    t = np.asarray(t, dtype=float)
    osc = np.asarray(osc, dtype=float)
    m = (t >= t_a) & (t <= t_b)
    if np.sum(m) < 2:
        raise MeasureError("no samples in the span")
    h = 0.1 * swing(t, osc, t_a, t_b)
    if not h > 0:
        raise MeasureError("the oscillator's output does not swing over the span")
    tc = crossings(t[m], osc[m], 0.0, True, h)
    if len(tc) < 8:
        raise MeasureError("%d rising zero crossings of the oscillator over the span, fewer than 8" % len(tc))
    idx = np.arange(len(tc), dtype=float)
    slope, icpt = np.polyfit(idx, tc, 1)
    if not slope > 0:
        raise MeasureError("the oscillator's crossings do not advance")
    gaps = np.diff(tc)
    if np.max(gaps) > 1.5 * slope:
        k = int(np.argmax(gaps))
        raise MeasureError("a gap of %.3g periods between the oscillator's crossings at %.6g s (a lost cycle)"
                           % (gaps[k] / slope, tc[k]))
    phi = -2.0 * np.pi * (tc - (icpt + slope * idx)) / slope
    return tc, phi, float(slope)


def spur_phase(t, osc, fref, n=32, periods=16):
    """Reference sidebands of the output's phase alone (module docstring, spur_phase_dbc).

    Returns dict: dbc (the highest of k = 1..3, dBc), k_dbc (3 values),
    phi_peak (3 values, rad), fosc_hz (1 / Tc) and crossings (count).
    """
    if periods < MIN_PERIODS:
        raise MeasureError("at least %d reference periods, so that the sidebands lie clear of the drift's main lobe"
                           % MIN_PERIODS)
    if n < 1:
        raise MeasureError("n must be at least 1")
    t_a, t_b = last_periods(t, fref, periods)
    tc, phi, tp = tank_phase(t, osc, t_a, t_b)
    fosc = 1.0 / tp
    if abs(fosc - n * fref) > 0.5 * fref:
        raise MeasureError("the oscillator runs at %.6g Hz, not within fref/2 of %d fref = %.6g Hz"
                           % (fosc, n, n * fref))
    w = _bh_window((tc - t_a) / (t_b - t_a))
    sw = float(np.sum(w))
    k_dbc, peaks = [], []
    for k in (1, 2, 3):
        x = np.sum(w * phi * np.exp(-2j * np.pi * k * fref * (tc - t_a)))
        pk = 2.0 * abs(x) / sw
        peaks.append(pk)
        k_dbc.append(max(FLOOR_DBC, 20.0 * np.log10(pk / 2.0)) if pk > 0 else FLOOR_DBC)
    return {"dbc": max(k_dbc), "k_dbc": k_dbc, "phi_peak": peaks, "fosc_hz": fosc, "crossings": len(tc)}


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
    pp = sub.add_parser("phase", help="sidebands of the oscillator's phase alone, from its zero crossings")
    pp.add_argument("file")
    pp.add_argument("--fref-hz", type=float, required=True)
    pp.add_argument("--n", type=int, default=32)
    pp.add_argument("--periods", type=int, required=True)
    a = p.parse_args(argv)

    def body(_):
        w = read_wrdata(resolve_input(a.file))
        if a.mode == "fft":
            if a.n < 1:
                raise MeasureError("--n must be at least 1")
            r = spur_fft(w.time, osc_column(w), a.fref_hz, n=a.n, periods=a.periods, ppc=a.ppc)
            return [("spur_fft_dbc", r["dbc"])] + \
                [("spur_fft_k%d_dbc" % k, x) for k, x in enumerate(r["k_dbc"], start=1)]
        if a.mode == "phase":
            r = spur_phase(w.time, osc_column(w), a.fref_hz, n=a.n, periods=a.periods)
            return [("spur_phase_dbc", r["dbc"])] + \
                [("spur_phase_k%d_dbc" % k, x) for k, x in enumerate(r["k_dbc"], start=1)]
        r = spur_formula(w.time, w["icp"], a.fref_hz, a.periods, a.zf_ohm, a.kvco_hz_v)
        return [("spur_dbc", r["dbc"])] + \
            [("spur_k%d_dbc" % k, x) for k, x in enumerate(r["k_dbc"], start=1)]
    return run_cli(body)


if __name__ == "__main__":
    sys.exit(_main())
