"""The pump's output charge: its balance against the loop filter, and its gain.

The loop bench records the pump's output current as column icp (A): the sum
of the currents of the elements on the loop filter's input net, each taken
as flowing out of that net. This module checks that column and reads the
pump's gain from it.

Charge balance (mode ``balance``). Over the record, with window averages of
one reference period so that the oscillator's ripple on the filter's nodes
drops out:

- probe charge  Qp(t) = integral of icp from the record's start to t
  (trapezoidal rule on the simulator's own time points);
- filter charge Qf(t) = sum over the filter's capacitors of C_k (v_k(t) -
  v_k(t_start)), each C_k given with the node it hangs on (the other plate
  on vss), plus the charge that left the filter into loads that are not
  capacitors (--leak COLUMN: a current out of a filter node into such a
  load, integrated like icp; in the loop, the oscillator's tuning input,
  whose varactors draw a DC current in oscillation);
- both are averaged over the first and the last whole reference period of
  the record (A, B) and over every whole period between; with dQp and dQf
  the changes from A:
  charge_probe_pc = dQp(B), charge_filter_pc = dQf(B),
  charge_swing_pc = the largest |dQf| over the periods,
  charge_balance_pct = the largest |dQp - dQf| over the periods, as a share
  of charge_swing_pc (the worst period, not the end alone: a probe that
  drifts and comes back is caught).

A probe that misses an element, or takes one with the wrong sign, leaves a
difference of the size of that element's charge.

Pump gain (mode ``gain``). For each reference period (from one rising
mid-swing edge of ref to the next) the pump's charge q = integral of icp
over the period, and that period's phase error e = t_fb - t_ref (meas.lock:
the feedback edge nearest the reference edge that starts the period; e > 0
when the feedback lags, which makes the pump source current, q > 0). The
gain is the least-squares slope of q against e a straight-line fit
q = g e + q0:

- pump_gain_ua: over every period whose |e| lies in [--e-min-ps, --e-max-ps]
  (default 0 to 2000 ps), periods after the first;
- pump_offset_fc: q0 of the same fit (the pump's net charge at zero error);
- pump_gain_cycles: the number of periods in the fit (at least 4).

Command lines::

    python3 -m meas.charge balance FILE --fref-hz F --cap NODE=FARADS [--cap ...] [--leak COLUMN ...]
    python3 -m meas.charge gain FILE [--e-min-ps A] [--e-max-ps B]

FILE is a wrdata record with time, icp and (balance) the named node columns,
(gain) ref and fb. A node may carry several --cap entries (they add). Exit
status 2, and no figure, on a missing or garbled file or column, fewer than
three whole reference periods (balance), fewer than four periods in the fit
(gain), or a filter whose charge does not move (swing zero).
"""

import argparse
import sys

import numpy as np

from meas.lock import pair_edges, ref_edges
from meas.wave import MeasureError, read_wrdata, resolve_input, run_cli


def cumulative(t, i):
    """Running trapezoidal integral of i over t, from 0 at t[0]."""
    t = np.asarray(t, dtype=float)
    i = np.asarray(i, dtype=float)
    return np.concatenate(([0.0], np.cumsum(0.5 * (i[1:] + i[:-1]) * np.diff(t))))


def period_means(t, y, edges):
    """Time average of y over each interval [edges[k], edges[k+1]] (trapezoidal)."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    c = cumulative(t, y)
    ca = np.interp(edges[:-1], t, c)
    cb = np.interp(edges[1:], t, c)
    return (cb - ca) / np.diff(edges)


def balance(t, icp, nodes, fref, leaks=()):
    """Charge balance of the probe against the filter (module docstring).

    nodes: list of (voltage array, capacitance in F); leaks: current arrays
    out of the filter into loads that are not capacitors. Returns a dict of
    probe, filter, swing (C), leak (C, the leaks' charge at the end) and
    balance_pct.
    """
    t = np.asarray(t, dtype=float)
    if not fref > 0:
        raise MeasureError("fref must be positive")
    if not nodes:
        raise MeasureError("no filter capacitor given")
    for _, c in nodes:
        if not c > 0:
            raise MeasureError("every capacitance must be positive")
    tper = 1.0 / fref
    n = int(np.floor((t[-1] - t[0]) / tper + 1e-9))
    if n < 3:
        raise MeasureError("the record spans %d whole reference periods, fewer than 3" % n)
    edges = t[0] + tper * np.arange(n + 1)
    qp = period_means(t, cumulative(t, icp), edges)
    qf = np.zeros(n)
    for v, c in nodes:
        qf += c * period_means(t, v, edges)
    ql = np.zeros(n)
    for i in leaks:
        ql += period_means(t, cumulative(t, i), edges)
    qf += ql
    dqp = qp - qp[0]
    dqf = qf - qf[0]
    swing = float(np.max(np.abs(dqf)))
    scale = max(c * float(np.max(np.abs(v))) for v, c in nodes)
    if not swing > 1e-9 * scale:
        raise MeasureError("the filter's charge does not move over the record")
    worst = float(np.max(np.abs(dqp - dqf)))
    return {"probe": float(dqp[-1]), "filter": float(dqf[-1]), "swing": swing,
            "leak": float(ql[-1] - ql[0]), "balance_pct": worst / swing * 100.0}


def cycle_charges(t, icp, ref, fb):
    """Per reference period: (start time, phase error e = t_fb - t_ref, charge q)."""
    t = np.asarray(t, dtype=float)
    tr = ref_edges(t, ref)
    if len(tr) < 3:
        raise MeasureError("fewer than three reference edges")
    tf = ref_edges(t, fb)
    _, err, paired = pair_edges(tr, tf)
    c = cumulative(t, icp)
    q = np.interp(tr[1:], t, c) - np.interp(tr[:-1], t, c)
    return tr[:-1], err[:-1], q, paired[:-1]


def gain(t, icp, ref, fb, e_min=0.0, e_max=2e-9):
    """Pump gain: slope of per-period charge against phase error (module docstring)."""
    if not (0 <= e_min < e_max):
        raise MeasureError("need 0 <= e_min < e_max")
    ts, e, q, paired = cycle_charges(t, icp, ref, fb)
    sel = paired.copy()
    sel[0] = False
    sel &= (np.abs(np.nan_to_num(e)) >= e_min) & (np.abs(np.nan_to_num(e)) <= e_max)
    if np.sum(sel) < 4:
        raise MeasureError("%d periods with a phase error in range, fewer than 4" % int(np.sum(sel)))
    es, qs = e[sel], q[sel]
    if np.ptp(es) <= 0:
        raise MeasureError("the phase error does not vary over the periods fitted")
    g, q0 = np.polyfit(es, qs, 1)
    return {"gain": float(g), "offset": float(q0), "cycles": int(np.sum(sel))}


def _cap_arg(text):
    if "=" not in text:
        raise MeasureError("--cap takes NODE=FARADS, not %r" % text)
    node, val = text.split("=", 1)
    try:
        c = float(val)
    except ValueError:
        raise MeasureError("--cap %s: %r is not a number" % (node, val))
    return node.strip(), c


def _main(argv=None):
    p = argparse.ArgumentParser(prog="python3 -m meas.charge", description="Pump charge probe.")
    sub = p.add_subparsers(dest="mode", required=True)
    pb = sub.add_parser("balance", help="the probe's charge against the filter's")
    pb.add_argument("file")
    pb.add_argument("--fref-hz", type=float, required=True)
    pb.add_argument("--cap", action="append", default=[], help="NODE=FARADS (repeatable)")
    pb.add_argument("--leak", action="append", default=[],
                    help="a current column out of the filter into a load that is not a capacitor")
    pg = sub.add_parser("gain", help="charge per reference period against its phase error")
    pg.add_argument("file")
    pg.add_argument("--e-min-ps", type=float, default=0.0)
    pg.add_argument("--e-max-ps", type=float, default=2000.0)
    a = p.parse_args(argv)

    def body(_):
        w = read_wrdata(resolve_input(a.file))
        if a.mode == "balance":
            nodes = []
            for text in a.cap:
                node, c = _cap_arg(text)
                nodes.append((w[node], c))
            r = balance(w.time, w["icp"], nodes, a.fref_hz, [w[c] for c in a.leak])
            figs = [("charge_probe_pc", r["probe"] * 1e12), ("charge_filter_pc", r["filter"] * 1e12),
                    ("charge_swing_pc", r["swing"] * 1e12), ("charge_balance_pct", r["balance_pct"])]
            if a.leak:
                figs.append(("charge_leak_pc", r["leak"] * 1e12))
            return figs
        r = gain(w.time, w["icp"], w["ref"], w["fb"], a.e_min_ps * 1e-12, a.e_max_ps * 1e-12)
        return [("pump_gain_ua", r["gain"] * 1e6), ("pump_offset_fc", r["offset"] * 1e15),
                ("pump_gain_cycles", r["cycles"])]
    return run_cli(body)


if __name__ == "__main__":
    sys.exit(_main())
