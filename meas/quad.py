"""Quadrature spacing error of the four phase buffers' outputs.

Definition (the Slorq specification, section 4, quad.spacing_err_ps): at the
four phase buffers' outputs, the worst, over the four spacings between
successive rising mid-swing crossings of I, Q, IB and QB (I->Q, Q->IB,
IB->QB, QB->next I), of |spacing - period/4|, each spacing averaged over at
least 8 periods; period = the mean period of I.

Command line::

    python3 -m meas.quad FILE [--vdd V] [--min-periods 8] [--t-start-ns T]

FILE holds columns ph_i, ph_q, ph_ib, ph_qb (or v(ph_i) ...). Prints
``spacing_err_ps = `` (a magnitude) and ``quad_period_ps = ``. --vdd
defaults to $SIGNOFF_VDD; each phase must swing at least half of it, or the
run fails (exit 2) as a phase that does not switch. --t-start-ns drops the
record before that time (start-up of the divider).
"""

import argparse
import os
import sys

import numpy as np

from meas.edges import rising_mid_edges, swing
from meas.wave import MeasureError, read_wrdata, resolve_input, run_cli

PHASES = ("ph_i", "ph_q", "ph_ib", "ph_qb")
SPACING_NAMES = ("i_q", "q_ib", "ib_qb", "qb_i")


def _first_after(edges, t):
    """The first edge strictly after each time in t (nan where none)."""
    k = np.searchsorted(edges, t, side="right")
    out = np.full(np.shape(t), np.nan)
    ok = k < len(edges)
    out[ok] = edges[k[ok]]
    return out


def quad_spacing(t, i, q, ib, qb, vdd=None, min_periods=8, t_start=None):
    """Spacing errors of four quadrature phases.

    Rising mid-swing crossings are found on each phase (level = (max + min)/2
    of that phase over the window). From each rising edge of I that has a
    following I edge, a chain is followed: the first Q edge after it, the
    first IB edge after that, the first QB edge after that, and the first I
    edge after that. The four spacings of each complete chain are averaged
    over all chains (at least `min_periods` chains, else MeasureError).
    period = mean period of I (first to last I edge over their count less
    one). Returned: dict with period (s), spacings (4 means, s), errors (4
    signed values, spacing - period/4, s), worst (max |error|, s), worst_index
    (0 = I->Q ... 3 = QB->I) and chains (count). Phases out of order (say Q
    and QB swapped) make spacings near 3/4 period, so the error is large.
    """
    t = np.asarray(t, dtype=float)
    waves = [np.asarray(x, dtype=float) for x in (i, q, ib, qb)]
    if vdd is not None:
        for name, v in zip(PHASES, waves):
            sw = swing(t, v, t_start)
            if sw < 0.5 * vdd:
                raise MeasureError("%s swings %.3g V, less than half of the %g V supply" % (name, sw, vdd))
    e = [rising_mid_edges(t, v, t_start) for v in waves]
    for name, x in zip(PHASES, e):
        if len(x) < 2:
            raise MeasureError("%s has fewer than two rising edges" % name)
    ei = e[0]
    n_per = len(ei) - 1
    if n_per < min_periods:
        raise MeasureError("%d whole periods of I, fewer than %d" % (n_per, min_periods))
    period = (ei[-1] - ei[0]) / n_per
    start = ei[:-1]
    tq = _first_after(e[1], start)
    tib = _first_after(e[2], tq)
    tqb = _first_after(e[3], tib)
    ti2 = _first_after(ei, tqb)
    ok = np.isfinite(ti2)
    chains = int(np.sum(ok))
    if chains < min_periods:
        raise MeasureError("%d complete I-Q-IB-QB-I chains, fewer than %d" % (chains, min_periods))
    s = np.array([np.mean((tq - start)[ok]), np.mean((tib - tq)[ok]),
                  np.mean((tqb - tib)[ok]), np.mean((ti2 - tqb)[ok])])
    err = s - period / 4
    k = int(np.argmax(np.abs(err)))
    return {"period": period, "spacings": s, "errors": err, "worst": float(abs(err[k])),
            "worst_index": k, "chains": chains}


def _main(argv=None):
    p = argparse.ArgumentParser(prog="python3 -m meas.quad", description="Quadrature spacing error.")
    p.add_argument("file")
    p.add_argument("--vdd", type=float, default=None, help="supply, V (default $SIGNOFF_VDD)")
    p.add_argument("--min-periods", type=int, default=8)
    p.add_argument("--t-start-ns", type=float, default=None)
    a = p.parse_args(argv)

    def body(_):
        vdd = a.vdd
        if vdd is None:
            env = os.environ.get("SIGNOFF_VDD")
            if env is None:
                raise MeasureError("no --vdd and no SIGNOFF_VDD")
            try:
                vdd = float(env)
            except ValueError:
                raise MeasureError("SIGNOFF_VDD holds %r, not a number" % env)
        if not vdd > 0:
            raise MeasureError("vdd must be positive")
        if a.min_periods < 1:
            raise MeasureError("--min-periods must be at least 1")
        w = read_wrdata(resolve_input(a.file))
        t0 = None if a.t_start_ns is None else a.t_start_ns * 1e-9
        r = quad_spacing(w.time, *(w[n] for n in PHASES), vdd=vdd,
                         min_periods=a.min_periods, t_start=t0)
        return [("spacing_err_ps", r["worst"] * 1e12), ("quad_period_ps", r["period"] * 1e12)]
    return run_cli(body)


if __name__ == "__main__":
    sys.exit(_main())
