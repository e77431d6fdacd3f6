"""Lock status and static phase error of the closed loop.

Definitions (the Slorq specification, section 4, loop.locked and
loop.phase_error_ps), over the final C reference cycles (whole cycles
between rising reference edges at the end of the record):

- fref = C / (time from the first to the last of the final C + 1 rising
  reference edges);
- fosc = the oscillator's mean frequency: the reciprocal of the slope of a
  least-squares line through the times of the rising zero crossings of the
  differential output against their index, over the same span;
- per-cycle phase error = time of the feedback's rising edge minus time of
  the reference's rising edge it pairs with (the nearest feedback edge,
  within half a reference period), one for each of the C cycles (the edge
  that starts the cycle);
- locked = 1 when |fosc / (n fref) - 1| <= 100 ppm and the peak-to-peak of
  the per-cycle phase error is at most 20 ps, else 0;
- phase_error_ps = |mean per-cycle phase error|.

Command line::

    python3 -m meas.lock FILE [--n 32] [--cycles 32] [--series OUT]

FILE holds columns ref and fb (the PFD's inputs, CMOS levels; crossings at
mid-swing over the record) and osc (the oscillator's differential output),
or tp and tn in place of osc. Prints ``locked``, ``phase_error_ps``,
``fosc_err_ppm`` (a magnitude), ``pe_pp_ps``, ``fosc_ghz`` and ``fref_mhz``.
A reference edge with no feedback edge within half a period makes the loop
unlocked; if no edge pairs at all, or fewer than C whole reference cycles
are present, the run fails (exit 2). An oscillator with fewer than two
rising crossings over the span reads fosc = 0 (unlocked). --series OUT
writes the whole record's phase-error series (time, error in s) to OUT.
"""

import argparse
import sys

import numpy as np

from meas.edges import crossings, rising_mid_edges, swing
from meas.wave import MeasureError, osc_column, read_wrdata, resolve_input, run_cli, write_wrdata

PPM_LIMIT = 100.0
PP_LIMIT_S = 20e-12


def ref_edges(t, v):
    """Rising mid-swing crossings of a CMOS clock over the whole record."""
    return rising_mid_edges(t, v)


def pair_edges(tr, tf):
    """Pair each reference edge with the nearest feedback edge.

    Returns (ref_times, errors, paired) where errors = t_fb - t_ref and
    paired is False where the nearest feedback edge is more than half the
    mean reference period away (its error is then nan).
    """
    tr = np.asarray(tr, dtype=float)
    tf = np.asarray(tf, dtype=float)
    if len(tr) < 2:
        raise MeasureError("fewer than two reference edges")
    half = 0.5 * (tr[-1] - tr[0]) / (len(tr) - 1)
    err = np.full(len(tr), np.nan)
    if len(tf) == 0:
        return tr, err, np.zeros(len(tr), dtype=bool)
    k = np.searchsorted(tf, tr)
    lo = np.clip(k - 1, 0, len(tf) - 1)
    hi = np.clip(k, 0, len(tf) - 1)
    d_lo = tf[lo] - tr
    d_hi = tf[hi] - tr
    d = np.where(np.abs(d_lo) <= np.abs(d_hi), d_lo, d_hi)
    paired = np.abs(d) <= half
    err[paired] = d[paired]
    return tr, err, paired


def phase_error_series(t, ref, fb):
    """Per-cycle phase error over the whole record.

    Returns (times, errors): for every rising reference edge (mid-swing) that
    a feedback edge pairs with (nearest, within half a reference period),
    the reference edge's time and t_fb - t_ref, in seconds.
    """
    tr, err, paired = pair_edges(ref_edges(t, ref), ref_edges(t, fb))
    return tr[paired], err[paired]


def osc_frequency(t, osc, t_a, t_b):
    """Mean frequency of osc over [t_a, t_b] from its rising zero crossings.

    Crossings of 0 (hysteresis 10% of the swing over the span); frequency =
    1 / slope of the least-squares line of crossing time against index. Fewer
    than two crossings give 0.
    """
    t = np.asarray(t, dtype=float)
    osc = np.asarray(osc, dtype=float)
    m = (t >= t_a) & (t <= t_b)
    if np.sum(m) < 2:
        return 0.0, 0
    h = 0.1 * swing(t, osc, t_a, t_b)
    c = crossings(t[m], osc[m], 0.0, True, h)
    if len(c) < 2:
        return 0.0, len(c)
    idx = np.arange(len(c), dtype=float)
    slope = np.polyfit(idx, c, 1)[0]
    if not slope > 0:
        return 0.0, len(c)
    return 1.0 / slope, len(c)


def lock_figures(t, ref, fb, osc, n=32, cycles=32):
    """Lock figures over the final `cycles` reference cycles (see module doc).

    Returns a dict: locked (0/1), fref, fosc (Hz), fosc_err_ppm (magnitude),
    pe_mean (signed, s), phase_error (|pe_mean|, s), pe_pp (s), unpaired
    (count of reference edges without a feedback edge), errors (array).
    """
    if cycles < 1:
        raise MeasureError("cycles must be at least 1")
    tr = ref_edges(t, ref)
    if len(tr) < cycles + 1:
        raise MeasureError("%d whole reference cycles, fewer than %d" % (max(len(tr) - 1, 0), cycles))
    span = tr[-cycles - 1:]
    t_a, t_b = span[0], span[-1]
    fref = cycles / (t_b - t_a)
    fosc, _ = osc_frequency(t, osc, t_a, t_b)
    ppm = abs(fosc / (n * fref) - 1.0) * 1e6
    tf = ref_edges(t, fb)
    # pair within the whole record's edges; keep the cycles' starting edges
    _, err_all, paired_all = pair_edges(tr, tf)
    err = err_all[-cycles - 1:-1]
    paired = paired_all[-cycles - 1:-1]
    if not np.any(paired):
        raise MeasureError("no feedback edge pairs with a reference edge in the final cycles")
    e = err[paired]
    pe_mean = float(np.mean(e))
    pe_pp = float(np.max(e) - np.min(e))
    unpaired = int(np.sum(~paired))
    locked = int(ppm <= PPM_LIMIT and pe_pp <= PP_LIMIT_S and unpaired == 0)
    return {"locked": locked, "fref": fref, "fosc": fosc, "fosc_err_ppm": ppm,
            "pe_mean": pe_mean, "phase_error": abs(pe_mean), "pe_pp": pe_pp,
            "unpaired": unpaired, "errors": err}


def _main(argv=None):
    p = argparse.ArgumentParser(prog="python3 -m meas.lock", description="Lock status and phase error.")
    p.add_argument("file")
    p.add_argument("--n", type=int, default=32, help="division ratio")
    p.add_argument("--cycles", type=int, default=32, help="final reference cycles judged")
    p.add_argument("--series", default=None, help="write the phase-error series here")
    a = p.parse_args(argv)

    def body(_):
        if a.n < 1:
            raise MeasureError("--n must be at least 1")
        w = read_wrdata(resolve_input(a.file))
        t = w.time
        ref, fb, osc = w["ref"], w["fb"], osc_column(w)
        r = lock_figures(t, ref, fb, osc, n=a.n, cycles=a.cycles)
        if a.series:
            ts, es = phase_error_series(t, ref, fb)
            write_wrdata(a.series, ["time", "phase_error"], [ts, es])
        return [("locked", r["locked"]), ("phase_error_ps", r["phase_error"] * 1e12),
                ("fosc_err_ppm", r["fosc_err_ppm"]), ("pe_pp_ps", r["pe_pp"] * 1e12),
                ("fosc_ghz", r["fosc"] * 1e-9), ("fref_mhz", r["fref"] * 1e-6)]
    return run_cli(body)


if __name__ == "__main__":
    sys.exit(_main())
