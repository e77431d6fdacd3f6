"""Spread-spectrum figures of the logic on the real-number models.

Definitions (the Slorq specification, section 6), over two profile periods
after lock (the span: from the first reference edge at or after the logic's
lock to that edge plus two periods of the profile):

- windows: successive, non-overlapping windows of W = 32 reference cycles
  (whole cycles between rising reference edges), the first starting at the
  span's first edge, every window wholly inside the span; the oscillator's
  mean frequency over a window is its cycles over the window (the tank's
  phase integral at the window's last edge less that at its first) over the
  window's time;
- f_min: the least of those windowed frequencies;
- depth_ppm = (32 fref - f_min) / (32 fref) x 1e6, fref the nominal
  reference of the run;
- fmod_khz: the profile's repetition rate, 1 / the mean time between
  successive minima of the windowed frequency. A minimum is one for each
  dip of the windowed frequency below its mid level (the mean of its
  least and greatest value; a dip starts when the frequency falls below
  mid - HYST x swing and ends when it rises above mid + HYST x swing;
  a dip cut by the record's start or end counts only when its least point
  has MIN_SIDE points on each side for the fit below, falling before it
  and rising after it); its time
  is where the two lines fitted to the dip's falling and rising sides
  (the dip's points MIN_GAP windows or more before and after its least
  point) cross, so that it is not held to the windows' grid.
  The minima are looked for in the whole record from the span's start,
  which may run past the span by a tail;
- lol_events: losses of lock that the logic reports over the span: its
  loss-of-lock count (status.lol_count, read over APB) at the span's end
  less that at its start; the falls of its `locked` output in the span
  must be as many (a record where they differ is refused);
- vtune_margin_v: the least, over every reference cycle of the span, of
  the distance of the tuning voltage from the nearer end of 0.4 to 1.4 V
  (each cycle's least and greatest vtune); negative where it leaves that
  range;
- static_err_ps and tracking_err_ps: the PFD's per-cycle phase error (the
  feedback's rising edge less the reference's, the nearest feedback edge)
  less the phase that the modulator's own sequence puts on the feedback
  edge in that cycle (p steps of half an oscillator cycle, a positive p
  putting the edge earlier: e + p / (2 f_cycle), f_cycle that cycle's mean
  oscillator frequency). p is the modulator's output summed over the steps
  made before that edge (y_acc) less its fraction summed over the same
  periods (alpha at each feedback edge, summed up to dsm_latency edges
  before: the logic's latency from its fraction to the steps that move a
  feedback edge), less p's mean over the span (the sums before the
  record are not known; the modulator's phase has a mean of zero: for
  MASH 1-1-1 it is a second difference of its last accumulator).
  static_err_ps is the corrected error's mean over the span, and
  tracking_err_ps the greatest magnitude of its windowed mean (the same
  windows) less that mean: the ramp's tracking error beside the static
  one, with the tail of the acquisition in the first windows after lock;
  tracking_settled_err_ps the same over the windows of the span's second
  profile period alone (those that start a whole period or more after
  the span's start).

Figures of several runs (combine): depth_min_ppm, depth_max_ppm,
fmod_min_khz, fmod_max_khz over the runs with the mode on; lol_events
summed over every run (both cases); vtune_margin_v the least over every
run; tracking_err_ps the greatest over every run.

The record (tb/tb_ssc.sv writes it) is text: `# ` comment lines, then
`key value` lines, then a `cols` line, rows, event lines and `end`:

    ssc_record 1
    case on | refspread
    fref_hz F
    period_ns P          the profile's period (the mode's; the reference's
                         spread in case refspread)
    lock_ns T            the logic's lock (locked rising)
    lol_count_start N    status.lol_count read at the span's start
    lol_count_end N      and at its end
    dsm_latency D        feedback edges from a fraction to its steps' edge
    cols k t_ref_ns cyc vt_min_v vt_max_v e_ns y_acc alpha locked
    <one row a reference cycle, from the first edge at or after lock>
    lol T                each fall of `locked` (time, ns), any number
    end

(the keys may also stand after the rows, before `end`).

Any missing or garbled key, column, row or event, a record that does not
cover the span, or too few minima, raises SscError: a check that can't
run never passes.

CLI: python3 -m meas.ssc RECORD [RECORD ...] prints each run's figures
(name_<case>_<fref MHz> = value) and the combined figures; exit 2 on any
error.
"""

import math
import sys
from pathlib import Path

import numpy as np

W = 32                   # reference cycles a window
N_NOM = 32               # the integer modulus: depth is against 32 fref
VT_LO_V, VT_HI_V = 0.4, 1.4
HYST = 0.1               # a dip's hysteresis, a share of the swing
MIN_GAP = 2              # windows next to a dip's least point left out of its fit
MIN_SIDE = 3             # points a side of a dip's fit needs at least
CASES = ("on", "refspread")
COLS = ["k", "t_ref_ns", "cyc", "vt_min_v", "vt_max_v", "e_ns", "y_acc", "alpha", "locked"]
KEYS_INT = ("ssc_record", "lol_count_start", "lol_count_end", "dsm_latency")
KEYS_REAL = ("fref_hz", "period_ns", "lock_ns")


class SscError(ValueError):
    pass


# --------------------------------------------------------------------------
# the record
# --------------------------------------------------------------------------

def _real(name, s):
    try:
        x = float(s)
    except (TypeError, ValueError):
        raise SscError(f"{name}: not a number: {s!r}") from None
    if not math.isfinite(x):
        raise SscError(f"{name}: not finite: {s!r}")
    return x


def _int(name, s):
    x = _real(name, s)
    if x != int(x):
        raise SscError(f"{name}: not a whole number: {s!r}")
    return int(x)


def parse_record(text, name="record"):
    """The record's text -> dict (keys, arrays of COLS, lol times); SscError
    on anything garbled or missing."""
    keys, rows, lol = {}, [], []
    cols_seen = ended = False
    for ln_no, raw in enumerate(text.splitlines(), 1):
        s = raw.strip()
        if not s or s.startswith("#"):
            continue
        where = f"{name}:{ln_no}"
        if ended:
            raise SscError(f"{where}: a line after `end`: {s!r}")
        f = s.split()
        if f[0] == "end" and len(f) == 1:
            ended = True
            continue
        if f[0] == "cols":
            if cols_seen:
                raise SscError(f"{where}: a second `cols` line")
            if f[1:] != COLS:
                raise SscError(f"{where}: columns {f[1:]}, {COLS} wanted")
            cols_seen = True
            continue
        if not cols_seen or (len(f) == 2 and f[0] in KEYS_INT + KEYS_REAL + ("case",)):
            if len(f) != 2:
                raise SscError(f"{where}: `key value` wanted: {s!r}")
            if f[0] in keys:
                raise SscError(f"{where}: {f[0]} given twice")
            if f[0] == "case":
                if f[1] not in CASES:
                    raise SscError(f"{where}: case {f[1]!r}, one of {CASES} wanted")
                keys["case"] = f[1]
            elif f[0] in KEYS_INT:
                keys[f[0]] = _int(f"{where}: {f[0]}", f[1])
            elif f[0] in KEYS_REAL:
                keys[f[0]] = _real(f"{where}: {f[0]}", f[1])
            else:
                raise SscError(f"{where}: unknown key {f[0]!r}")
            continue
        if f[0] == "lol":
            if len(f) != 2:
                raise SscError(f"{where}: `lol TIME_NS` wanted: {s!r}")
            lol.append(_real(f"{where}: lol", f[1]))
            continue
        if len(f) != len(COLS):
            raise SscError(f"{where}: {len(f)} fields, {len(COLS)} wanted: {s!r}")
        rows.append([_real(f"{where}: {c}", v) for c, v in zip(COLS, f)])
    if not ended:
        raise SscError(f"{name}: no `end` line (a record cut short)")
    if not cols_seen:
        raise SscError(f"{name}: no `cols` line")
    missing = [k for k in ("case",) + KEYS_INT + KEYS_REAL if k not in keys]
    if missing:
        raise SscError(f"{name}: missing {', '.join(missing)}")
    if keys["ssc_record"] != 1:
        raise SscError(f"{name}: record version {keys['ssc_record']}, 1 wanted")
    if not 1e6 < keys["fref_hz"] < 1e9:
        raise SscError(f"{name}: fref_hz {keys['fref_hz']} is not a reference in Hz")
    if not 0 <= keys["dsm_latency"] <= 64:
        raise SscError(f"{name}: dsm_latency {keys['dsm_latency']} is not a latency in periods")
    if not keys["period_ns"] > 0:
        raise SscError(f"{name}: period_ns {keys['period_ns']} is not a period")
    if not rows:
        raise SscError(f"{name}: no rows")
    a = np.array(rows, dtype=float)
    rec = dict(keys)
    for i, c in enumerate(COLS):
        rec[c] = a[:, i]
    rec["lol"] = np.array(lol, dtype=float)
    rec["name"] = name
    k = rec["k"]
    if np.any(np.diff(k) != 1):
        raise SscError(f"{name}: rows are not successive reference cycles (k)")
    for c in ("t_ref_ns", "cyc"):
        if np.any(np.diff(rec[c]) <= 0):
            raise SscError(f"{name}: {c} does not rise from row to row")
    if np.any(rec["vt_min_v"] > rec["vt_max_v"]):
        raise SscError(f"{name}: a row with vt_min_v above vt_max_v")
    if not np.all(np.isin(rec["locked"], (0.0, 1.0))):
        raise SscError(f"{name}: locked is not 0 or 1")
    return rec


def read_record(path):
    p = Path(path)
    try:
        text = p.read_text()
    except OSError as e:
        raise SscError(f"{path}: {e}") from None
    return parse_record(text, str(path))


# --------------------------------------------------------------------------
# the figures
# --------------------------------------------------------------------------

def span(rec):
    """(i0, i1): the rows of the span, edges i0 .. i1 (i1 - i0 whole
    cycles): from the first edge at or after lock to the last edge at or
    before lock + two periods."""
    t = rec["t_ref_ns"]
    lock = rec["lock_ns"]
    after = np.nonzero(t >= lock - 1e-6)[0]
    if after.size == 0:
        raise SscError(f"{rec['name']}: no reference edge after the lock at {lock} ns")
    i0 = int(after[0])
    t_end = t[i0] + 2.0 * rec["period_ns"]
    # the edge nearest to lock + two periods: the span is whole cycles
    i1 = int(np.argmin(np.abs(t - t_end)))
    if t[-1] < t_end - 0.5 * (t[-1] - t[0]) / (len(t) - 1 if len(t) > 1 else 1):
        raise SscError(f"{rec['name']}: the record ends at {t[-1]:.1f} ns, before the span's end "
                       f"({t_end:.1f} ns: two profile periods after lock)")
    if i1 - i0 < 2 * W:
        raise SscError(f"{rec['name']}: the span holds {i1 - i0} reference cycles, fewer than two windows")
    return i0, i1


def windowed(t_ns, cyc, i0, i1, w=W):
    """Successive windows of w cycles from edge i0, wholly inside i0..i1:
    (t_mid_ns, f_hz) arrays."""
    n = (i1 - i0) // w
    idx = i0 + w * np.arange(n + 1)
    t = t_ns[idx]
    c = cyc[idx]
    f = np.diff(c) / (np.diff(t) * 1e-9)
    return 0.5 * (t[1:] + t[:-1]), f


def depth_ppm(f_min_hz, fref_hz):
    return (N_NOM * fref_hz - f_min_hz) / (N_NOM * fref_hz) * 1e6


def _line(x, y):
    a, b = np.polyfit(x, y, 1)
    return a, b


def minima(t, f, hyst=HYST, min_gap=MIN_GAP, min_side=MIN_SIDE):
    """Times of the windowed frequency's minima (see the module's header)."""
    t = np.asarray(t, dtype=float)
    f = np.asarray(f, dtype=float)
    lo, hi = float(np.min(f)), float(np.max(f))
    sw = hi - lo
    if not sw > 0:
        raise SscError("the windowed frequency does not move: no minimum")
    mid = 0.5 * (lo + hi)
    down, up = mid - hyst * sw, mid + hyst * sw
    dips = []           # (first, past the last, whole)
    low = f[0] <= down
    start = 0
    for i, x in enumerate(f):
        if not low and x < down:
            low, start = True, i
        elif low and x > up:
            dips.append((start, i, start > 0 or f[0] > down))
            low = False
    if low:
        dips.append((start, len(f), False))
    out = []
    for a, b, whole in dips:
        seg = np.arange(a, b)
        j = int(seg[np.argmin(f[seg])])
        left = [i for i in seg if i <= j - min_gap]
        right = [i for i in seg if i >= j + min_gap]
        if len(left) < min_side or len(right) < min_side:
            if not whole:
                continue    # a dip cut by the record's start or end, its least point not inside
            raise SscError(f"a dip of the windowed frequency ({b - a} windows) is too short to fit its sides")
        a1, b1 = _line(t[left], f[left])
        a2, b2 = _line(t[right], f[right])
        if not (a1 < 0 < a2):
            if not whole:
                continue
            raise SscError("a dip's sides do not fall and rise")
        tm = (b2 - b1) / (a1 - a2)
        if not t[a] - 1e-9 <= tm <= t[b - 1] + 1e-9:
            raise SscError("a dip's fitted minimum lies outside the dip")
        out.append(float(tm))
    return out


def fmod_hz(t_min):
    if len(t_min) < 2:
        raise SscError(f"{len(t_min)} minimum of the windowed frequency found; two are needed for the rate")
    dt = (t_min[-1] - t_min[0]) / (len(t_min) - 1)
    return 1.0 / (dt * 1e-9)


def vtune_margin(vt_min, vt_max, lo=VT_LO_V, hi=VT_HI_V):
    """Least distance from the nearer end of lo..hi (negative outside)."""
    return float(min(np.min(np.asarray(vt_min) - lo), np.min(hi - np.asarray(vt_max))))


def lol_events(rec, i0, i1):
    n = rec["lol_count_end"] - rec["lol_count_start"]
    if n < 0:
        raise SscError(f"{rec['name']}: lol_count fell over the span ({rec['lol_count_start']} to "
                       f"{rec['lol_count_end']})")
    t = rec["t_ref_ns"]
    falls = int(np.sum((rec["lol"] >= t[i0]) & (rec["lol"] <= t[i1])))
    if falls != n:
        raise SscError(f"{rec['name']}: the logic's lol_count rose by {n} over the span, but locked "
                       f"fell {falls} times")
    return n


def modulator_phase(rec, i0, i1):
    """The modulator's own phase on each feedback edge of cycles i0 .. i1 - 1,
    in steps (see the module's header): y_acc less the fractions summed up
    to dsm_latency periods before, less its mean over those cycles."""
    d = rec["dsm_latency"]
    a = rec["alpha"]
    # A_k = sum of alpha_i for i <= k - d (rows before the record's first: its first alpha)
    a_ext = np.concatenate((np.full(d, a[0]), a))
    acc = np.cumsum(a_ext)[:len(a)]
    p = rec["y_acc"] - acc
    p = p[i0:i1]
    return p - np.mean(p)


def phase_errors(rec, i0, i1):
    """Per-cycle phase error less the modulator's own phase [s], cycles i0 .. i1 - 1."""
    t = rec["t_ref_ns"]
    f_cyc = np.diff(rec["cyc"]) / (np.diff(t) * 1e-9)     # each cycle's mean frequency
    sl = slice(i0, i1)
    return rec["e_ns"][sl] * 1e-9 + modulator_phase(rec, i0, i1) / (2.0 * f_cyc[sl])


def run_figures(rec):
    """One run's figures: dict."""
    i0, i1 = span(rec)
    tm, f = windowed(rec["t_ref_ns"], rec["cyc"], i0, i1)
    fref = rec["fref_hz"]
    f_min = float(np.min(f))
    out = {"case": rec["case"], "fref_hz": fref,
           "depth_ppm": depth_ppm(f_min, fref),
           "f_min_hz": f_min, "f_max_hz": float(np.max(f)),
           "windows": len(f), "span_cycles": i1 - i0}
    # minima over the whole record from the span's start (a tail may follow the span)
    n_all = (len(rec["t_ref_ns"]) - 1 - i0) // W
    tm_all, f_all = windowed(rec["t_ref_ns"], rec["cyc"], i0, i0 + W * n_all)
    t_min = minima(tm_all, f_all)
    out["minima"] = len(t_min)
    out["fmod_hz"] = fmod_hz(t_min)
    out["lol_events"] = lol_events(rec, i0, i1)
    out["vtune_margin_v"] = vtune_margin(rec["vt_min_v"][i0:i1], rec["vt_max_v"][i0:i1])
    out["vtune_min_v"] = float(np.min(rec["vt_min_v"][i0:i1]))
    out["vtune_max_v"] = float(np.max(rec["vt_max_v"][i0:i1]))
    e = phase_errors(rec, i0, i1)
    static = float(np.mean(e))
    nw = len(e) // W
    em = e[:nw * W].reshape(nw, W).mean(axis=1)
    out["static_err_ps"] = static * 1e12
    out["tracking_err_ps"] = float(np.max(np.abs(em - static))) * 1e12
    # the same over the span's second profile period alone (the acquisition's tail gone)
    w2 = int(math.ceil(rec["period_ns"] / (np.mean(np.diff(rec["t_ref_ns"][i0:i1])) * W)))
    if w2 >= nw:
        raise SscError(f"{rec['name']}: the span holds no window of its second period")
    out["tracking_settled_err_ps"] = float(np.max(np.abs(em[w2:] - static))) * 1e12
    out["pe_pp_ps"] = float(np.max(e) - np.min(e)) * 1e12
    return out


def combine(runs):
    """The ssc figures over several runs' figures (run_figures)."""
    if not runs:
        raise SscError("no runs")
    on = [r for r in runs if r["case"] == "on"]
    if not on:
        raise SscError("no run with the mode on")
    return {
        "depth_min_ppm": min(r["depth_ppm"] for r in on),
        "depth_max_ppm": max(r["depth_ppm"] for r in on),
        "fmod_min_khz": min(r["fmod_hz"] for r in on) * 1e-3,
        "fmod_max_khz": max(r["fmod_hz"] for r in on) * 1e-3,
        "lol_events": sum(int(r["lol_events"]) for r in runs),
        "vtune_margin_v": min(r["vtune_margin_v"] for r in runs),
        "tracking_err_ps": max(r["tracking_err_ps"] for r in runs),
        "tracking_settled_err_ps": max(r["tracking_settled_err_ps"] for r in runs),
    }


# a run's printed figures: (stem, unit, key of run_figures' dict)
PER_RUN = (("depth", "_ppm", "depth_ppm"), ("fmod", "_khz", "fmod_khz"),
           ("lol_events", "", "lol_events"), ("vtune_margin", "_v", "vtune_margin_v"),
           ("vtune_min", "_v", "vtune_min_v"), ("vtune_max", "_v", "vtune_max_v"),
           ("static_err", "_ps", "static_err_ps"), ("tracking_err", "_ps", "tracking_err_ps"),
           ("tracking_settled_err", "_ps", "tracking_settled_err_ps"),
           ("pe_pp", "_ps", "pe_pp_ps"))


def run_lines(r):
    """A run's figures as (name, value) lines, named by case and reference
    (depth_on_125_ppm, fmod_refspread_122_khz, ...)."""
    tag = f"{r['case']}_{r['fref_hz'] / 1e6:.0f}"
    vals = dict(r, fmod_khz=r["fmod_hz"] * 1e-3)
    return [(f"{stem}_{tag}{unit}", vals[key]) for stem, unit, key in PER_RUN]


def fmt(name, v):
    if isinstance(v, (int, np.integer)) and not isinstance(v, bool):
        return f"{name} = {int(v)}"
    return f"{name} = {float(v):.6g}"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        print("usage: python3 -m meas.ssc RECORD [RECORD ...]", file=sys.stderr)
        return 2
    try:
        runs = [run_figures(read_record(p)) for p in argv]
        lines = [ln for r in runs for ln in run_lines(r)] + list(combine(runs).items())
    except SscError as e:
        print(f"meas.ssc: error: {e}", file=sys.stderr)
        return 2
    for k, v in lines:
        print(fmt(k, v))
    return 0


if __name__ == "__main__":
    sys.exit(main())
