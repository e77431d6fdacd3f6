"""Threshold crossings and mid-swing levels.

Command line: ``python3 -m meas.edges FILE COLUMN [--level V] [--falling]``
prints ``edges_n = `` (the number of crossings), ``edges_period_ps = `` (the
mean spacing of successive crossings) and ``edges_level = `` (the level used;
mid-swing of the column when --level is not given).
"""

import argparse
import sys

import numpy as np

from meas.wave import MeasureError, read_wrdata, resolve_input, run_cli


def window(t, t_start=None, t_stop=None):
    """Boolean mask of samples with t_start <= t <= t_stop (None = open end)."""
    t = np.asarray(t, dtype=float)
    m = np.ones(t.shape, dtype=bool)
    if t_start is not None:
        m &= t >= t_start
    if t_stop is not None:
        m &= t <= t_stop
    return m


def mid_level(t, v, t_start=None, t_stop=None):
    """Mid-swing level: (max(v) + min(v)) / 2 over t_start <= t <= t_stop."""
    v = np.asarray(v, dtype=float)
    m = window(t, t_start, t_stop)
    if not np.any(m):
        raise MeasureError("no samples in the window for the mid-swing level")
    return 0.5 * (float(np.max(v[m])) + float(np.min(v[m])))


def swing(t, v, t_start=None, t_stop=None):
    """Peak-to-peak of v over t_start <= t <= t_stop."""
    v = np.asarray(v, dtype=float)
    m = window(t, t_start, t_stop)
    if not np.any(m):
        raise MeasureError("no samples in the window for the swing")
    return float(np.max(v[m]) - np.min(v[m]))


def crossings(t, v, level, rising=True, hysteresis=0.0):
    """Times at which v crosses `level`, by linear interpolation.

    A rising crossing lies between samples i and i+1 with v[i] < level <=
    v[i+1]; its time is t[i] + (level - v[i]) (t[i+1] - t[i]) / (v[i+1] -
    v[i]). With hysteresis h > 0 a crossing counts only if v has been at or
    below level - h since the previous counted crossing (this rejects
    ringing about the level; it does not move the time found). A falling
    crossing is a rising crossing of -v through -level.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1:
        raise MeasureError("time and value arrays differ in shape")
    if not rising:
        v = -v
        level = -level
    if len(v) < 2:
        return np.zeros(0)
    c = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    if hysteresis > 0 and len(c):
        armed = v <= level - hysteresis
        idx = np.where(armed, np.arange(len(v)), -1)
        last_arm = np.maximum.accumulate(idx)[c]
        keep = last_arm >= 0
        keep[1:] &= last_arm[1:] != last_arm[:-1]
        c = c[keep]
    v0 = v[c]
    v1 = v[c + 1]
    return t[c] + (level - v0) * (t[c + 1] - t[c]) / (v1 - v0)


def rising_mid_edges(t, v, t_start=None, t_stop=None, hysteresis_frac=0.1):
    """Rising crossings of the mid-swing level over a window.

    Level = mid_level over the window; hysteresis = hysteresis_frac times
    the swing over the window. Only crossings inside the window are kept.
    """
    level = mid_level(t, v, t_start, t_stop)
    h = hysteresis_frac * swing(t, v, t_start, t_stop)
    m = window(t, t_start, t_stop)
    return crossings(np.asarray(t)[m], np.asarray(v)[m], level, True, h)


def _main(argv=None):
    p = argparse.ArgumentParser(prog="python3 -m meas.edges", description=__doc__.splitlines()[0])
    p.add_argument("file")
    p.add_argument("column")
    p.add_argument("--level", type=float, default=None)
    p.add_argument("--falling", action="store_true")
    a = p.parse_args(argv)

    def body(_):
        w = read_wrdata(resolve_input(a.file))
        t, v = w.time, w[a.column]
        level = mid_level(t, v) if a.level is None else a.level
        e = crossings(t, v, level, rising=not a.falling)
        if len(e) < 2:
            raise MeasureError("fewer than two crossings of %g" % level)
        return [("edges_n", len(e)), ("edges_period_ps", (e[-1] - e[0]) / (len(e) - 1) * 1e12),
                ("edges_level", level)]
    return run_cli(body)


if __name__ == "__main__":
    sys.exit(_main())
