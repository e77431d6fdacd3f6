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

The model's response is read by the same routine on the same samples
(model_series, agree): the loop model's phase error after the step, as a
share of it, is sampled at the record's own reference edges from the first
edge pair of the step to the record's end, scaled by the step (with the
record's sign), and step_response reads it with the same window, final-value
rule and record length as the record. (A model read on a record of its own,
against a final value of zero, and a transistor record read against the
mean of its last 10 %, differ by the record's tail and stop time, not by
the loop: the figure followed the bench's stop-time margin, and a 1.5 times
gain error hid in it.)

The record's loop gain against the model's (fit_gain): the model's
response with its loop gain (Icp KVCO) times g, fitted to the record's
samples after t0 as e = c + A m_g(t - t_first) (A, c by least squares at
each g; g by a search over 0.2 to 5 in ratio, on a grid of 61 points and
then refined): g and the fit's rms residual as a share of the step. The
loop bench turns g into the transistor loop's bandwidth (bw_est_mhz), beside
the model's (model_bw_mhz), so that a gain error shows even where the
agreement rows pass.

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
import math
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


def model_series(t, t_first, step_signed, response):
    """The model's phase-error series on a record's sample times t: step_signed
    (s, the step with the record's sign) times response(tau), the model's
    error as a share of the step at the times tau = t - t_first >= 0 (a
    callable of a rising array); 0 before t_first."""
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or len(t) < 2 or np.any(np.diff(t) <= 0):
        raise MeasureError("the record's sample times must be a rising list")
    after = t >= t_first
    if np.count_nonzero(after) < 10:
        raise MeasureError("fewer than 10 of the record's samples lie after the step")
    out = np.zeros(len(t))
    r = np.asarray(response(t[after] - t_first), dtype=float)
    if r.shape != (np.count_nonzero(after),) or not np.all(np.isfinite(r)):
        raise MeasureError("the model's response is not a finite series of the samples' length")
    out[after] = step_signed * r
    return out


def agree(t, e, em, step, t0):
    """The record (t, e) and the model's series em on the same samples, both
    read by step_response: {"rec": ..., "model": ..., "settle_err_pct",
    "overshoot_err_pct"} (an agreement figure is None where the record's
    figure is 0, which leaves it undefined)."""
    if np.shape(em) != np.shape(e):
        raise MeasureError("the model's series and the record's must have the same samples")
    rec = step_response(t, e, step, t0)
    mod = step_response(t, em, step, t0)
    out = {"rec": rec, "model": mod, "settle_err_pct": None, "overshoot_err_pct": None}
    if rec["settle"] > 0:
        out["settle_err_pct"] = err_pct(mod["settle"], rec["settle"])
    if rec["overshoot"] > 0:
        out["overshoot_err_pct"] = err_pct(mod["overshoot"], rec["overshoot"])
    return out


GAIN_RANGE = (0.2, 5.0)


def fit_gain(t, e, t0, t_first, response_at, g_range=GAIN_RANGE, grid=61):
    """The record's loop gain against the model's: response_at(g, tau) is the
    model's unit step error at tau >= 0 with its loop gain times g. Fits
    e = c + A m_g(t - t_first) over the samples after t0 (module docstring).
    Returns {"gain_ratio", "rms_share" (rms residual over |A|), "amp",
    "offset"}. Raises MeasureError on a record too short, a fit that does
    not reach the step (|A| below half the samples' first deviation), or a
    best gain at either end of g_range."""
    from scipy.optimize import minimize_scalar
    t = np.asarray(t, dtype=float)
    e = np.asarray(e, dtype=float)
    m = t > t0
    tp, ep = t[m], e[m]
    if len(tp) < 10 or tp[0] < t_first:
        raise MeasureError("fewer than 10 samples after the step for the gain fit")
    tau = tp - t_first

    def fit(lg):
        r = np.asarray(response_at(math.exp(lg), tau), dtype=float)
        a = np.vstack([np.ones_like(r), r]).T
        (c, amp), *_ = np.linalg.lstsq(a, ep, rcond=None)
        res = ep - (c + amp * r)
        return float(np.sum(res ** 2)), c, amp
    lo, hi = math.log(g_range[0]), math.log(g_range[1])
    xs = np.linspace(lo, hi, grid)
    costs = [fit(x)[0] for x in xs]
    k = int(np.argmin(costs))
    if k == 0 or k == len(xs) - 1:
        raise MeasureError("the record's loop gain lies outside %.2g to %.2g times the model's"
                           % g_range)
    sol = minimize_scalar(lambda x: fit(x)[0], bounds=(xs[k - 1], xs[k + 1]), method="bounded",
                          options={"xatol": 1e-6})
    cost, c, amp = fit(sol.x)
    if not abs(amp) > 0.5 * float(np.max(np.abs(ep - ep[-1]))):
        raise MeasureError("the gain fit does not reach the step (amplitude %.3g s)" % amp)
    return {"gain_ratio": math.exp(sol.x), "rms_share": math.sqrt(cost / len(ep)) / abs(amp),
            "amp": amp, "offset": c}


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
