"""Settling time and overshoot after a phase step; model against transistors.

Definitions (the Slorq specification, section 4, loop.settle_err_pct and
loop.overshoot_err_pct), on a phase-error series e(t) after a phase step of
size S at time t0:

- final value: the mean of e over the last 10% of the samples after t0;
- settling time: from t0 until |e - final| stays within 2% of |S|: the time
  at which |e - final| last falls to 0.02 |S| (linear interpolation between
  the last sample outside the band and the next one), less t0; if the
  series is outside the band at the last sample, or anywhere in the last
  10% of the samples, it never settles and the measurement fails;
- overshoot: the peak excursion of e beyond the final value on the side
  opposite to the initial error, over the samples after t0 that precede
  the last 10%, as a share of |S| in percent, 0 if none (a monotonic
  decay reads 0, not the residue of its tail);
  the initial error is e - final at the first sample after t0 whose
  magnitude is at least |S| / 2 (no such sample: the step is not in the
  series, and the measurement fails);
- agreement: err_pct(model, transistors) = |model - transistors| /
  transistors * 100.

Command line::

    python3 -m meas.step FILE --step-ps S --t0-ns T [--model MFILE] [--model-t0-ns TM]

FILE is either a two-column series (time, phase error in s), or a waveform
with columns ref and fb, from which the series is made (meas.lock's
phase_error_series). Prints ``settle_us = `` and ``overshoot_pct = ``. With
--model, MFILE is the model's series after the same step (at --model-t0-ns,
default T), FILE the transistors', and it also prints ``model_settle_us``,
``model_overshoot_pct``, ``settle_err_pct`` and ``overshoot_err_pct``.
"""

import argparse
import sys

import numpy as np

from meas.lock import phase_error_series
from meas.wave import MeasureError, read_wrdata, resolve_input, run_cli

BAND = 0.02
FINAL_SHARE = 0.1


def step_response(t, e, step, t0):
    """Settling time (s) and overshoot (% of |step|) of a phase-error series.

    See the module docstring for the definitions. Returns a dict with
    settle (s, from t0), overshoot (%), final (s) and initial_sign (+1/-1).
    """
    t = np.asarray(t, dtype=float)
    e = np.asarray(e, dtype=float)
    S = abs(float(step))
    if not S > 0:
        raise MeasureError("the step size must be non-zero")
    m = t > t0
    tp, ep = t[m], e[m]
    if len(tp) < 10:
        raise MeasureError("%d samples after the step, fewer than 10" % len(tp))
    n_final = max(1, int(round(FINAL_SHARE * len(tp))))
    final = float(np.mean(ep[-n_final:]))
    d = ep - final
    big = np.nonzero(np.abs(d) >= 0.5 * S)[0]
    if len(big) == 0:
        raise MeasureError("no sample after t0 deviates by half the step: the step is not in the series")
    sign = 1.0 if d[big[0]] > 0 else -1.0
    tol = BAND * S
    out = np.nonzero(np.abs(d) > tol)[0]
    if len(out) == 0:
        settle = 0.0
    else:
        j = int(out[-1])
        if j >= len(tp) - n_final:
            raise MeasureError("the series does not settle within 2%% of the step in the record")
        a0, a1 = abs(d[j]), abs(d[j + 1])
        frac = (a0 - tol) / (a0 - a1) if a0 != a1 else 0.0
        settle = tp[j] + frac * (tp[j + 1] - tp[j]) - t0
    over = max(0.0, float(np.max(-sign * d[:len(tp) - n_final]))) / S * 100.0
    return {"settle": settle, "overshoot": over, "final": final, "initial_sign": sign}


def err_pct(model, transistors):
    """|model - transistors| / transistors * 100 (magnitude, in percent)."""
    if transistors == 0:
        raise MeasureError("the transistors' figure is zero: the agreement is undefined")
    return abs(model - transistors) / abs(transistors) * 100.0


def read_series(path):
    """A phase-error series from a file: columns ref and fb, else column two."""
    w = read_wrdata(resolve_input(path))
    if w.has("ref") and w.has("fb"):
        return phase_error_series(w.time, w["ref"], w["fb"])
    if len(w.names) != 2:
        raise MeasureError("%s: expected two columns (time, error) or ref and fb, found %s"
                           % (path, " ".join(w.names)))
    return w.time, w[w.names[1]]


def _main(argv=None):
    p = argparse.ArgumentParser(prog="python3 -m meas.step", description="Phase-step response.")
    p.add_argument("file")
    p.add_argument("--step-ps", type=float, required=True)
    p.add_argument("--t0-ns", type=float, required=True)
    p.add_argument("--model", default=None, help="the model's series after the same step")
    p.add_argument("--model-t0-ns", type=float, default=None)
    a = p.parse_args(argv)

    def body(_):
        step = a.step_ps * 1e-12
        t, e = read_series(a.file)
        r = step_response(t, e, step, a.t0_ns * 1e-9)
        figs = [("settle_us", r["settle"] * 1e6), ("overshoot_pct", r["overshoot"])]
        if a.model:
            tm, em = read_series(a.model)
            t0m = a.t0_ns if a.model_t0_ns is None else a.model_t0_ns
            rm = step_response(tm, em, step, t0m * 1e-9)
            figs += [("model_settle_us", rm["settle"] * 1e6), ("model_overshoot_pct", rm["overshoot"]),
                     ("settle_err_pct", err_pct(rm["settle"], r["settle"])),
                     ("overshoot_err_pct", err_pct(rm["overshoot"], r["overshoot"]))]
        return figs
    return run_cli(body)


if __name__ == "__main__":
    sys.exit(_main())
