"""Mean supply power over the final whole reference periods.

Definition (the Slorq specification, section 4, loop.power_mw): the mean
supply power over the final reference cycles, every block on the supply
included. Here, with i_sup the current of the supply source as ngspice
records it (negative while the source delivers power), the span the last M
whole reference periods between rising mid-swing edges of ref:

    P = -vdd * (1 / T) * integral of i_sup dt over the span, T its length

by the trapezoidal rule on the simulator's own time points. A mean that
comes out negative (the source absorbing power) means a swapped sign or a
wrong column, and fails.

Command line::

    python3 -m meas.power FILE --vdd V --periods M

reads columns ref and isup, prints ``power_mw``.
"""
import argparse
import sys

import numpy as np

from meas.lock import ref_edges
from meas.wave import MeasureError, read_wrdata, resolve_input, run_cli


def mean_power(t, ref, isup, vdd, periods):
    """Mean power (W) delivered by the supply over the last `periods` reference periods."""
    if vdd <= 0:
        raise MeasureError("vdd must be positive")
    if periods < 1:
        raise MeasureError("periods must be at least 1")
    e = ref_edges(t, ref)
    if len(e) < periods + 1:
        raise MeasureError("%d whole reference periods present, %d needed" % (max(len(e) - 1, 0), periods))
    t_a, t_b = e[-periods - 1], e[-1]
    inside = (t > t_a) & (t < t_b)
    tt = np.concatenate(([t_a], t[inside], [t_b]))
    ii = np.concatenate(([np.interp(t_a, t, isup)], isup[inside], [np.interp(t_b, t, isup)]))
    q = np.sum(0.5 * (ii[1:] + ii[:-1]) * np.diff(tt))
    p = -vdd * q / (t_b - t_a)
    if not p > 0:
        raise MeasureError("the supply delivers no power (%.3g W): swapped sign or wrong column" % p)
    return p


def _main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m meas.power", description=__doc__.split("\n")[0])
    ap.add_argument("file")
    ap.add_argument("--vdd", type=float, required=True)
    ap.add_argument("--periods", type=int, required=True)
    a = ap.parse_args(argv)

    def body(_):
        w = read_wrdata(resolve_input(a.file))
        p = mean_power(w.time, w["ref"], w["isup"], a.vdd, a.periods)
        return [("power_mw", p * 1e3)]
    return run_cli(body)


if __name__ == "__main__":
    sys.exit(_main())
