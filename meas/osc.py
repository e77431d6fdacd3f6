"""The oscillator's tuning figures from the osc bench's tuning table.

Input: the table that benches/osc.sp writes as osc_tuning.dat in its run
folder: an optional header line ``band vtune_v f_ghz``, then one line a
sweep point, ``band vtune f_ghz`` (band code, tuning voltage in V,
oscillation frequency in GHz). The sweep's ends define the tuning range:
vt_lo = the least vtune of the sweep, vt_hi = the greatest.

Definitions (the Slorq specification, section 4):

- f_lo_ghz (osc.f_lo_ghz): the lowest oscillation frequency over all 16
  band codes with the tuning voltage at the bottom of its range, i.e. the
  least of the 16 frequencies at vt_lo;
- f_hi_ghz (osc.f_hi_ghz): the highest over all band codes with the tuning
  voltage at the top of its range, i.e. the greatest of the 16 frequencies
  at vt_hi;
- range_margin_pct (osc.range_margin_pct, the specification's section 5):
  the smaller of (f_hi_ghz - 4.096) / 4.096 and (3.904 - f_lo_ghz) / 3.904,
  in %; negative where an end of 3.904 to 4.096 GHz is not covered (a
  signed figure by its definition: its row holds it to at least 0);
- a band's range: [min, max] of its frequencies over the whole sweep, its
  span max - min;
- overlap of adjacent band codes k and k+1 (osc.overlap_min_pct):
  (min(max_k, max_k+1) - max(min_k, min_k+1)) / min(span_k, span_k+1)
  x 100, negative for a gap; overlap_min_pct = the worst (least) of the 15
  pairs, worst_pair_band = the lower code k of that pair (the lowest k on
  a tie).

Also, for information: kvco of a band = (f(vt_hi) - f(vt_lo)) / (vt_hi -
vt_lo) in MHz/V; for each band whose range holds 4.0 GHz, the vtune where
its curve crosses 4.0 GHz (linear interpolation between the two sweep
points about it, on the first such segment in vtune order) and the slope of
that segment in MHz/V; whether every band's curve is strictly monotonic
in vtune; and, for each band, how even its gain is where the loop uses it:
kratio = the greatest over the least magnitude of the local slope (MHz/V,
between successive sweep points) over the segments whose frequency range
overlaps the specification's range 3.904 to 4.096 GHz by more than a point
(bands with no such segment have none), and kratio_max, the worst band's.

Command line::

    python3 -m meas.osc FILE

Prints ``f_lo_ghz``, ``f_hi_ghz``, ``range_margin_pct`` (signed),
``range_margin_end`` (0 where the low end sets the margin, 1 the high
end), ``overlap_min_pct`` (signed),
``worst_pair_band``, for each band NN (two digits) ``kvco_bNN_mhz_v``,
``fmin_bNN_ghz``, ``fmax_bNN_ghz``, for each band that holds 4.0 GHz
``vt4g_bNN_v`` and ``kvco4g_bNN_mhz_v``, for each band with a segment in
3.904 to 4.096 GHz ``kratio_bNN`` and then ``kratio_max``, and ``monotonic``
(1 or 0). A band with a flat segment (slope 0) in that range has no
kratio (a note on standard error says so, and kratio_max is then not
printed: its worst is unbounded); ``monotonic`` reads 0 for it. The
slopes are printed as magnitudes. A relative FILE that does not exist is
also looked for in $SIGNOFF_DIR. The run fails (exit 2, no figure) on a
missing or empty file, a non-numeric or non-finite entry, a ragged row, a
band code that is not an integer in 0..15, a missing band, a frequency that
is not positive (the bench writes 0 for a point that gave no frequency), a
vtune repeated within a band, fewer than 2 vtune points in a band, vtune
points that are not the same set in every band, or a band whose span is
zero (its overlap is undefined).
"""

import argparse
import math
import sys

import numpy as np

from meas.wave import MeasureError, resolve_input, run_cli

N_BANDS = 16
F_CROSS_GHZ = 4.0
F_RANGE_GHZ = (3.904, 4.096)   # the oscillator range the loop uses (N = 32, 122 to 128 MHz)
VT_TOL = 1e-6        # V: vtune values closer than this are the same point
HEADERS = (("band", "vtune_v", "f_ghz"), ("band", "vtune", "f_ghz"))


class Tuning:
    """A checked tuning table.

    vt: 1-D array of the sweep's vtune points (V), increasing, the same for
    every band; f: array (16, len(vt)) of frequencies (GHz), row = band
    code, column = vtune point.
    """

    def __init__(self, vt, f):
        self.vt = np.asarray(vt, dtype=float)
        self.f = np.asarray(f, dtype=float)

    @property
    def vt_lo(self):
        """The bottom of the tuning range: the least vtune of the sweep."""
        return float(self.vt[0])

    @property
    def vt_hi(self):
        """The top of the tuning range: the greatest vtune of the sweep."""
        return float(self.vt[-1])


def _number(tok):
    try:
        return float(tok)
    except ValueError:
        return None


def read_tuning(path):
    """Read and check a tuning table (see the module doc for the format).

    Definition of a valid table: an optional first line ``band vtune_v
    f_ghz`` (or ``band vtune f_ghz``); then lines of exactly three finite
    numbers; band codes integers in 0..15, all 16 present; frequencies
    positive; within a band no vtune repeated and at least 2 points; the
    same vtune points (within 1 uV) in every band. Anything else raises
    MeasureError. Returns a Tuning, each band's points in vtune order.
    """
    try:
        with open(path, "r", encoding="ascii", errors="strict") as fh:
            text = fh.read()
    except FileNotFoundError:
        raise MeasureError("%s: no such file" % path)
    except (OSError, UnicodeDecodeError) as e:
        raise MeasureError("%s: cannot be read (%s)" % (path, e))
    lines = [(i + 1, ln.split()) for i, ln in enumerate(text.splitlines()) if ln.strip()]
    if not lines:
        raise MeasureError("%s: empty file" % path)
    first = lines[0][1]
    if all(_number(tok) is None for tok in first):
        if tuple(tok.lower() for tok in first) not in HEADERS:
            raise MeasureError("%s: line %d: header %r, expected 'band vtune_v f_ghz'"
                               % (path, lines[0][0], " ".join(first)))
        lines = lines[1:]
    if not lines:
        raise MeasureError("%s: no data rows" % path)
    points = {}
    for lineno, toks in lines:
        if len(toks) != 3:
            raise MeasureError("%s: line %d has %d entries, expected 3 (ragged row)"
                               % (path, lineno, len(toks)))
        vals = []
        for tok in toks:
            x = _number(tok)
            if x is None:
                raise MeasureError("%s: line %d: non-numeric entry %r" % (path, lineno, tok))
            if not math.isfinite(x):
                raise MeasureError("%s: line %d: non-finite entry %r" % (path, lineno, tok))
            vals.append(x)
        b, v, f = vals
        if b != int(b) or not 0 <= b < N_BANDS:
            raise MeasureError("%s: line %d: band code %r is not an integer in 0..%d"
                               % (path, lineno, toks[0], N_BANDS - 1))
        if not f > 0:
            raise MeasureError("%s: line %d: band %d at vtune %g V has frequency %g GHz"
                               " (a point that gave no frequency)" % (path, lineno, int(b), v, f))
        points.setdefault(int(b), []).append((v, f, lineno))
    missing = [b for b in range(N_BANDS) if b not in points]
    if missing:
        raise MeasureError("%s: band code(s) %s missing (all %d must be present)"
                           % (path, " ".join(str(b) for b in missing), N_BANDS))
    vt_ref = None
    rows = []
    for b in range(N_BANDS):
        pts = sorted(points[b])
        v = np.array([p[0] for p in pts])
        if len(v) < 2:
            raise MeasureError("%s: band %d has %d vtune point(s), fewer than 2" % (path, b, len(v)))
        dv = np.diff(v)
        if np.any(dv <= VT_TOL):
            k = int(np.argmax(dv <= VT_TOL))
            raise MeasureError("%s: band %d repeats vtune %g V (line %d)" % (path, b, v[k + 1], pts[k + 1][2]))
        if vt_ref is None:
            vt_ref = v
        elif len(v) != len(vt_ref) or np.any(np.abs(v - vt_ref) > VT_TOL):
            raise MeasureError("%s: band %d has vtune points %s V, band 0 has %s V (not the same set)"
                               % (path, b, " ".join("%g" % x for x in v),
                                  " ".join("%g" % x for x in vt_ref)))
        rows.append([p[1] for p in pts])
    return Tuning(vt_ref, np.array(rows))


def f_lo_ghz(tab):
    """Lowest frequency over all band codes at vt_lo, the bottom of the
    tuning range (the least vtune of the sweep), in GHz; the
    specification's osc.f_lo_ghz. Not the least frequency of the table:
    for a curve that falls with vtune the two differ."""
    return float(np.min(tab.f[:, 0]))


def f_hi_ghz(tab):
    """Highest frequency over all band codes at vt_hi, the top of the
    tuning range (the greatest vtune of the sweep), in GHz; the
    specification's osc.f_hi_ghz."""
    return float(np.max(tab.f[:, -1]))


def range_margin_pct(tab, f_range=F_RANGE_GHZ):
    """The margin of the tuning range beyond the specification's range
    (f_range, GHz): (value in %, end), value = min((f_hi - hi) / hi, (lo -
    f_lo) / lo) x 100 with f_lo = f_lo_ghz(tab), f_hi = f_hi_ghz(tab);
    end = 0 when the low end gives the value (on a tie too), 1 the high
    end. Negative where an end is not covered."""
    lo, hi = f_range
    m_lo = (lo - f_lo_ghz(tab)) / lo * 100.0
    m_hi = (f_hi_ghz(tab) - hi) / hi * 100.0
    return (float(m_lo), 0) if m_lo <= m_hi else (float(m_hi), 1)


def band_ranges(tab):
    """Each band's range over the sweep: (fmin, fmax), two arrays of 16, GHz."""
    return np.min(tab.f, axis=1), np.max(tab.f, axis=1)


def overlaps_pct(tab):
    """Overlap of band codes k and k+1, k = 0..14, in % (15 values).

    overlap_k = (min(fmax_k, fmax_k+1) - max(fmin_k, fmin_k+1)) /
    min(span_k, span_k+1) x 100, span = fmax - fmin: 100 when the narrower
    range lies inside the other, 0 when the ranges touch, negative for a gap
    (the gap as a share of the narrower span). A zero span raises
    MeasureError.
    """
    lo, hi = band_ranges(tab)
    span = hi - lo
    if np.any(span <= 0):
        b = int(np.argmax(span <= 0))
        raise MeasureError("band %d has a zero frequency span; its overlap is undefined" % b)
    top = np.minimum(hi[:-1], hi[1:])
    bot = np.maximum(lo[:-1], lo[1:])
    narrow = np.minimum(span[:-1], span[1:])
    return (top - bot) / narrow * 100.0


def overlap_min_pct(tab):
    """The worst adjacent-band overlap: (value in %, lower code k of the
    pair); the lowest k on a tie. See overlaps_pct."""
    ov = overlaps_pct(tab)
    k = int(np.argmin(ov))
    return float(ov[k]), k


def kvco_mhz_v(tab):
    """Each band's mean slope (f(vt_hi) - f(vt_lo)) / (vt_hi - vt_lo), MHz/V,
    signed (negative for a curve that falls with vtune); 16 values."""
    return (tab.f[:, -1] - tab.f[:, 0]) * 1e3 / (tab.vt_hi - tab.vt_lo)


def crossings(tab, f0=F_CROSS_GHZ):
    """Where each band crosses f0 (GHz): {band: (vtune V, slope MHz/V)}.

    Only bands whose range [fmin, fmax] holds f0. The segment is the first,
    in vtune order, between successive sweep points (v1, f1), (v2, f2) with
    min(f1, f2) <= f0 <= max(f1, f2); vtune = v1 + (f0 - f1)(v2 - v1)/(f2 -
    f1) (linear interpolation), slope = (f2 - f1)/(v2 - v1) in MHz/V, signed.
    A flat segment at exactly f0 gives vtune = v1 and slope 0.
    """
    out = {}
    vt = tab.vt
    for b in range(tab.f.shape[0]):
        f = tab.f[b]
        for k in range(len(vt) - 1):
            f1, f2 = f[k], f[k + 1]
            if min(f1, f2) <= f0 <= max(f1, f2):
                v1, v2 = vt[k], vt[k + 1]
                if f2 == f1:
                    v = v1
                else:
                    v = v1 + (f0 - f1) * (v2 - v1) / (f2 - f1)
                out[b] = (float(v), float((f2 - f1) * 1e3 / (v2 - v1)))
                break
    return out


def slope_ratios(tab, f_range=F_RANGE_GHZ):
    """Evenness of each band's gain inside f_range (GHz): {band: ratio}.

    For band b, the segments between successive sweep points whose
    frequency interval [min(f1, f2), max(f1, f2)] overlaps f_range by more
    than a point (max > lo and min < hi); ratio = max |slope| / min |slope|
    over them (1.0 for a single segment). Bands with no such segment are
    left out; a band whose least |slope| there is 0 gets float('inf').
    """
    lo, hi = f_range
    out = {}
    dv = np.diff(tab.vt)
    for b in range(tab.f.shape[0]):
        f = tab.f[b]
        s = []
        for k in range(len(dv)):
            f1, f2 = f[k], f[k + 1]
            if max(f1, f2) > lo and min(f1, f2) < hi:
                s.append(abs(f2 - f1) / dv[k])
        if s:
            out[b] = float("inf") if min(s) == 0 else float(max(s) / min(s))
    return out


def monotonic_bands(tab):
    """Per band, True when its curve is strictly monotonic in vtune (every
    step between successive sweep points of one sign, none zero)."""
    d = np.diff(tab.f, axis=1)
    return np.all(d > 0, axis=1) | np.all(d < 0, axis=1)


def osc_figures(tab):
    """The command line's figures, [(name, value)], in print order."""
    ov, k = overlap_min_pct(tab)
    margin, end = range_margin_pct(tab)
    figs = [("f_lo_ghz", f_lo_ghz(tab)), ("f_hi_ghz", f_hi_ghz(tab)),
            ("range_margin_pct", margin), ("range_margin_end", end),
            ("overlap_min_pct", ov), ("worst_pair_band", k)]
    lo, hi = band_ranges(tab)
    kv = kvco_mhz_v(tab)
    for b in range(N_BANDS):
        figs += [("kvco_b%02d_mhz_v" % b, abs(float(kv[b]))),
                 ("fmin_b%02d_ghz" % b, float(lo[b])),
                 ("fmax_b%02d_ghz" % b, float(hi[b]))]
    for b, (v, s) in sorted(crossings(tab).items()):
        figs += [("vt4g_b%02d_v" % b, v), ("kvco4g_b%02d_mhz_v" % b, abs(s))]
    ratios = slope_ratios(tab)
    flat = [b for b, r in sorted(ratios.items()) if not math.isfinite(r)]
    for b, r in sorted(ratios.items()):
        if math.isfinite(r):
            figs.append(("kratio_b%02d" % b, r))
    if ratios and not flat:
        figs.append(("kratio_max", max(ratios.values())))
    if flat:
        sys.stderr.write("note: band(s) %s flat within %g to %g GHz: no kratio, no kratio_max\n"
                         % (" ".join(str(b) for b in flat), F_RANGE_GHZ[0], F_RANGE_GHZ[1]))
    mono = monotonic_bands(tab)
    figs.append(("monotonic", int(np.all(mono))))
    return figs


def _main(argv=None):
    p = argparse.ArgumentParser(prog="python3 -m meas.osc",
                                description="Oscillator tuning figures from osc_tuning.dat.")
    p.add_argument("file")
    a = p.parse_args(argv)

    def body(_):
        tab = read_tuning(resolve_input(a.file))
        figs = osc_figures(tab)
        bad = [b for b, ok in enumerate(monotonic_bands(tab)) if not ok]
        if bad:
            sys.stderr.write("note: band(s) %s not monotonic in vtune\n" % " ".join(str(b) for b in bad))
        return figs
    return run_cli(body)


if __name__ == "__main__":
    sys.exit(_main())
