"""Phase-switching stage (cell phsel): steps, delay and glitches.

Reads the record that benches/phsel.sp writes (phsel.txt in the run
folder): columns qi qib qq qqb (the quadrature divider's pairs), op on (the
stage's output, the second div2_cml's clock), fi fib (the second divider's
I pair), fb (div8_tspc's output) and ph_n0 ph_n1 ph_n2 ph_adv (the request
the bench drives, CMOS levels), each as v(name) or name.

Definitions (phases I = qi - qib, Q = qq - qqb, IB = -I, QB = -Q, indices
0 to 3; a RETARD step goes from index j to j + 1, an ADVANCE step back):
- The feedback periods: fb's rising crossings of vdd/2 after --t-start-ns.
  For each period k (from fb edge k to edge k + 1) the request is read
  1.5 ns after edge k (bits at vdd/2: n = ph_n0 + 2 ph_n1 + 4 ph_n2, which
  must be 0 to 4; y = +n when ph_adv is 1, -n when 0) and must hold, on
  every sample, from 1.5 ns after edge k to edge k + 1 (else the stimulus
  breaks the interface and the run fails). The period is to last
  (32 - y / 2) oscillator cycles, Tosc = half the mean period of I.
- The selected phase in each period: the output's rising zero crossings of
  op - on from 0.3 ns to 2.3 ns after fb edge k (before the period's first
  step slot, fck's 3rd edge after fb); each crossing is given the input phase whose
  latest rising zero crossing precedes it most closely. All crossings of a
  window must agree. The first period's phase is taken as found; each
  next one must be the previous one moved by the previous period's request
  (index - y, modulo 4).
- phsel_stepJ_ps (J = 0 to 3): the mean phase of the output's crossings
  (time after the latest rising crossing of I, in [0, T2), T2 the mean
  period of I) while phase J + 1 is selected, less that while J is
  selected, taken into (T2/4 - T2/2, T2/4 + T2/2]: nominally T2/4 (125 ps
  at 2 GHz); the four add to T2. phsel_step_spread_ps = max - min.
- phsel_delay_ps: the mean, over the four phases, of the mean time from the
  selected phase's latest rising zero crossing to the output's.
- phsel_glitches, the sum of three counts:
  phsel_period_bad: periods whose length is more than --period-tol-ps
  (default Tosc / 8: 31.25 ps at 4 GHz, a quarter of a step) from
  (32 - y/2) Tosc;
  phsel_select_bad: periods whose quiet window disagrees within itself or
  with the expected phase, or holds no output crossing;
  phsel_fi_bad: half periods of fi - fib (between successive zero
  crossings, rising or falling, no hysteresis) outside [0.75 T2 - Tosc/4,
  1.25 T2 + Tosc/4] (312.5 to 687.5 ps at 4 GHz: a step moves one half
  period by at most T2/4), or whose peak |fi - fib| is below half the
  median peak (a runt), over the checked periods.
- At least --min-periods periods (64) are checked, and the requests must
  hold every n from 0 to 4 and every n from 1 to 4 in both directions;
  else the run fails.

Also printed: phsel_periods (periods checked), phsel_period_err_ps (the
largest |length - (32 - y/2) Tosc|), phsel_tosc_ps.

Command line::

    python3 -m meas.phsel FILE [--vdd V] [--t-start-ns T] [--min-periods 64]

--vdd defaults to $SIGNOFF_VDD; --t-start-ns drops the fb edges before it
(default: the record's start). A run that cannot be measured prints no
figure and exits 2.

    python3 -m meas.phsel generate
    python3 -m meas.phsel generate-quad

print the blocks that benches/phsel.sp (the request stimulus, and the
device-voltage lines of its instance xps) and benches/quad.sp (the
device-voltage lines of its instance) hold between their BEGIN and END
marks; tests/test_meas_phsel.py checks that the decks hold them unchanged.
"""

import argparse
import os

import numpy as np

from meas.edges import crossings
from meas.wave import MeasureError, read_wrdata, resolve_input, run_cli

# the bench's instance of the stage: its ports' nets in benches/phsel.sp
BENCH_PORTS = {"vss": "0", "vdd": "vdd_ps", "iref": "ib_ps", "rstb": "rst_div"}
# the instance in benches/quad.sp (the request held at 0 by the source vphn)
QUAD_PORTS = {"vss": "0", "iref": "ib_ps", "rstb": "rst_div", "ph_adv": "vphn",
              "ph_n0": "vphn", "ph_n1": "vphn", "ph_n2": "vphn"}
# fb's rising edge that opens the first requested period (typical corner, benches/phsel.sp)
T_FIRST_FB = 18.928e-9

COLUMNS = ("qi", "qib", "qq", "qqb", "op", "on", "fi", "fib", "fb",
           "ph_n0", "ph_n1", "ph_n2", "ph_adv")
N_NOMINAL = 32


def _latest_before(edges, t):
    """Index of the latest edge strictly before each t (-1 where none)."""
    return np.searchsorted(edges, t, side="left") - 1


def _swing_hyst(v, frac=0.1):
    return frac * float(np.max(v) - np.min(v))


def requests_at(t, bits, tfb, vdd, settle=1.5e-9):
    """The request (y) of each period between successive fb edges.

    bits: (n0, n1, n2, adv) arrays. Returns an int array of len(tfb) - 1.
    Raises MeasureError where a bit moves between settle after edge k and
    edge k + 1, or n > 4.
    """
    half = 0.5 * vdd
    ys = []
    for k in range(len(tfb) - 1):
        a, b = tfb[k] + settle, tfb[k + 1]
        m = (t >= a) & (t <= b)
        if not np.any(m):
            raise MeasureError("no samples in period %d's request window" % k)
        vals = []
        for name, v in zip(("ph_n0", "ph_n1", "ph_n2", "ph_adv"), bits):
            hi = v[m] > half
            if hi.any() and not hi.all():
                raise MeasureError("%s moves between %.3f ns and %.3f ns (period %d): "
                                   "the request must hold from 1.5 ns after fb's edge"
                                   % (name, a * 1e9, b * 1e9, k))
            vals.append(int(hi[0]))
        n = vals[0] + 2 * vals[1] + 4 * vals[2]
        if n > 4:
            raise MeasureError("ph_n = %d in period %d (0 to 4 allowed)" % (n, k))
        ys.append(n if vals[3] else -n)
    return np.array(ys, dtype=int)


def identify(t_out, in_edges):
    """For each output crossing, (index of the closest preceding input phase, delay)."""
    best = np.full(len(t_out), -1)
    dly = np.full(len(t_out), np.inf)
    for j, e in enumerate(in_edges):
        k = _latest_before(e, t_out)
        ok = k >= 0
        d = np.full(len(t_out), np.inf)
        d[ok] = t_out[ok] - e[k[ok]]
        better = d < dly
        best[better] = j
        dly[better] = d[better]
    return best, dly


def phsel_figures(w, vdd, t_start=None, min_periods=64, quiet_from=0.3e-9,
                  quiet_to=2.3e-9, period_tol=None):
    """All figures from a record (Waves). Returns a list of (name, value)."""
    t = w.time
    for c in COLUMNS:
        if not w.has(c):
            raise MeasureError("column %s is absent" % c)
    vi = w["qi"] - w["qib"]
    vq = w["qq"] - w["qqb"]
    vo = w["op"] - w["on"]
    vf = w["fi"] - w["fib"]
    fb = w["fb"]
    if t_start is None:
        t_start = float(t[0])
    if float(np.max(fb) - np.min(fb)) < 0.5 * vdd:
        raise MeasureError("fb swings less than half of vdd: the divider does not run")
    ins = [vi, vq, -vi, -vq]
    in_edges = [crossings(t, v, 0.0, True, _swing_hyst(v)) for v in ins]
    tI = in_edges[0][in_edges[0] >= t_start]
    if len(tI) < 16:
        raise MeasureError("fewer than 16 rising crossings of I after the start")
    t2 = float(tI[-1] - tI[0]) / (len(tI) - 1)
    tosc = 0.5 * t2
    if period_tol is None:
        period_tol = tosc / 8.0
    tfb = crossings(t, fb, 0.5 * vdd, True, 0.1 * vdd)
    tfb = tfb[tfb >= t_start]
    if len(tfb) < min_periods + 1:
        raise MeasureError("%d feedback periods after the start, fewer than %d"
                           % (max(len(tfb) - 1, 0), min_periods))
    bits = [w[c] for c in ("ph_n0", "ph_n1", "ph_n2", "ph_adv")]
    ys = requests_at(t, bits, tfb, vdd)
    for n in range(0, 5):
        for sgn in ((1, -1) if n else (1,)):
            if not np.any(ys == sgn * n):
                raise MeasureError("the requests hold no y = %+d: the sequence must cover "
                                   "ph_n 0 to 4 in both directions" % (sgn * n))
    periods = np.diff(tfb)
    expect = (N_NOMINAL - ys / 2.0) * tosc
    perr = periods - expect
    period_bad = int(np.sum(np.abs(perr) > period_tol))

    to = crossings(t, vo, 0.0, True, _swing_hyst(vo))
    sel_bad = 0
    sels = []
    by_phase = {j: [] for j in range(4)}
    dly_phase = {j: [] for j in range(4)}
    for k in range(len(tfb) - 1):
        m = (to >= tfb[k] + quiet_from) & (to <= tfb[k] + quiet_to)
        tok = to[m]
        if len(tok) == 0:
            sel_bad += 1
            sels.append(None)
            continue
        idx, d = identify(tok, in_edges)
        if np.any(idx < 0) or np.any(idx != idx[0]):
            sel_bad += 1
            sels.append(None)
            continue
        j = int(idx[0])
        sels.append(j)
        kI = _latest_before(in_edges[0], tok)
        if np.any(kI < 0):
            raise MeasureError("an output crossing before the first crossing of I")
        phase = tok - in_edges[0][kI]
        by_phase[j].extend(phase.tolist())
        dly_phase[j].extend(d.tolist())
    for k in range(1, len(sels)):
        if sels[k] is None or sels[k - 1] is None:
            continue
        if sels[k] != (sels[k - 1] - ys[k - 1]) % 4:
            sel_bad += 1
    for j in range(4):
        if not by_phase[j]:
            raise MeasureError("phase %d never selected in a quiet window" % j)
    mean_ph = [float(np.mean(by_phase[j])) for j in range(4)]
    steps = []
    for j in range(4):
        d = mean_ph[(j + 1) % 4] - mean_ph[j]
        lo = t2 / 4 - t2 / 2
        while d <= lo:
            d += t2
        while d > lo + t2:
            d -= t2
        steps.append(d)
    delay = float(np.mean([np.mean(dly_phase[j]) for j in range(4)]))

    fz = np.sort(np.concatenate([crossings(t, vf, 0.0, True), crossings(t, vf, 0.0, False)]))
    fz = fz[(fz >= tfb[0]) & (fz <= tfb[-1])]
    if len(fz) < 16:
        raise MeasureError("fewer than 16 zero crossings of fi - fib in the checked periods")
    hp = np.diff(fz)
    peaks = np.empty(len(hp))
    for i in range(len(hp)):
        m = (t >= fz[i]) & (t <= fz[i + 1])
        peaks[i] = float(np.max(np.abs(vf[m]))) if np.any(m) else 0.0
    lo_hp = 0.75 * t2 - tosc / 4
    hi_hp = 1.25 * t2 + tosc / 4
    med = float(np.median(peaks))
    fi_bad = int(np.sum((hp < lo_hp) | (hp > hi_hp) | (peaks < 0.5 * med)))

    ps = 1e12
    figs = [("phsel_step%d_ps" % j, steps[j] * ps) for j in range(4)]
    figs += [
        ("phsel_step_spread_ps", (max(steps) - min(steps)) * ps),
        ("phsel_delay_ps", delay * ps),
        ("phsel_glitches", period_bad + sel_bad + fi_bad),
        ("phsel_period_bad", period_bad),
        ("phsel_select_bad", sel_bad),
        ("phsel_fi_bad", fi_bad),
        ("phsel_periods", len(periods)),
        ("phsel_period_err_ps", float(np.max(np.abs(perr))) * ps),
        ("phsel_tosc_ps", tosc * ps),
    ]
    return figs


# --- the bench's stimulus and device-voltage lines (benches/phsel.sp holds their output) ---

HEAD = (-4, 4, -2, 3)


def sequence(seed=7, n=66):
    """The request sequence y_k: HEAD, then uniform draws from -4..4 (numpy
    RandomState(seed)). Raises ValueError unless every value occurs."""
    rs = np.random.RandomState(seed)
    ys = list(HEAD) + [int(v) for v in rs.randint(-4, 5, n - len(HEAD))]
    for v in range(-4, 5):
        if v not in ys:
            raise ValueError("sequence of seed %d lacks y = %d" % (seed, v))
    return ys


def stimulus_lines(ys, t_first, tosc=250e-12, delay=0.7e-9, edge=50e-12):
    """PWL sources vsn0 vsn1 vsn2 vsad (0 or {vdd}) for the requests ys, the
    k-th set `delay` after the predicted fb edge t_k = t_first + sum over
    i < k of (32 - y_i/2) tosc."""
    times = []
    tk = t_first
    for y in ys:
        times.append(tk + delay)
        tk += (N_NOMINAL - y / 2.0) * tosc
    names = ("vsn0", "vsn1", "vsn2", "vsad")
    nodes = ("sn0", "sn1", "sn2", "sad")
    out = []
    for b, (nm, nd) in enumerate(zip(names, nodes)):
        pts = ["0 0"]
        prev = 0
        for tr, y in zip(times, ys):
            n = abs(y)
            val = ((n >> b) & 1) if b < 3 else (1 if y > 0 else 0)
            if val != prev:
                pts.append("%.4fn %s" % (tr * 1e9, "0" if prev == 0 else "{vdd}"))
                pts.append("%.4fn %s" % ((tr + edge) * 1e9, "0" if val == 0 else "{vdd}"))
                prev = val
        body = " ".join(pts)
        lines = ["%s %s 0 pwl(" % (nm, nd)]
        toks = body.split(" ")
        cur = "+"
        for i in range(0, len(toks), 2):
            item = " %s %s" % (toks[i], toks[i + 1])
            if len(cur) + len(item) > 90:
                lines.append(cur)
                cur = "+"
            cur += item
        lines.append(cur + " )")
        out.extend(lines)
    return out, tk


def _parse_subckts(path):
    subs = {}
    cur = None
    with open(path) as f:
        text = f.read().replace("\n+", " ")
    for raw in text.splitlines():
        ln = raw.split("$")[0].strip()
        if not ln or ln.startswith("*"):
            continue
        tok = ln.split()
        if tok[0].lower() == ".subckt":
            ports = [x.lower() for x in tok[2:] if "=" not in x]
            cur = tok[1].lower()
            subs[cur] = (ports, [])
        elif tok[0].lower() == ".ends":
            cur = None
        elif cur is not None:
            subs[cur][1].append([x.lower() for x in tok])
    return subs


def mosfets(path, top, inst, port_map):
    """Flattened MOSFETs of subckt `top` instantiated as `inst`: a list of
    (name, d, g, s, b) with the bench's node names ('0' for ground)."""
    subs = _parse_subckts(path)
    out = []

    def walk(name, prefix, nmap):
        ports, lines = subs[name]

        def node(n):
            if n in nmap:
                return nmap[n]
            return "%s.%s" % (prefix, n)
        for tok in lines:
            if not tok[0].startswith("x"):
                continue
            args = [x for x in tok[1:] if "=" not in x]
            model = args[-1]
            nodes = args[:-1]
            if "fet" in model:
                d, g, s, b = (node(x) for x in nodes[:4])
                out.append(("%s.%s" % (prefix, tok[0]), d, g, s, b))
            elif model in subs:
                sub_ports = subs[model][0]
                if len(sub_ports) != len(nodes):
                    raise ValueError("instance %s of %s: %d nodes, %d ports"
                                     % (tok[0], model, len(nodes), len(sub_ports)))
                walk(model, "%s.%s" % (prefix, tok[0]), dict(zip(sub_ports, (node(x) for x in nodes))))
    ports = subs[top][0]
    nmap = {p: port_map.get(p, p) for p in ports}
    walk(top, inst, nmap)
    return out


def _diff(a, b):
    if a == "0" and b == "0":
        return None
    if a == "0":
        return "abs(v(%s))" % b
    if b == "0":
        return "abs(v(%s))" % a
    x, y = sorted((a, b))
    return "abs(v(%s)-v(%s))" % (x, y)


def device_lines(devs, tag, t_from="6n"):
    """ngspice control lines: running maxima mx_gs, mx_gd, mx_gb, mx_ds over
    the devices, then meas (from t_from) and echo of vgs_<tag>_v ... vds_<tag>_v."""
    out = []
    for kind, pick in (("gs", lambda d: (d[2], d[3])), ("gd", lambda d: (d[2], d[1])),
                       ("gb", lambda d: (d[2], d[4])), ("ds", lambda d: (d[1], d[3]))):
        terms = sorted({x for x in (_diff(*pick(dv)) for dv in devs) if x is not None})
        out.append("let mx_%s = 0*time" % kind)
        for term in terms:
            out.append("let mx_%s = 0.5*(mx_%s + %s + abs(mx_%s - %s))" % (kind, kind, term, kind, term))
    for kind in ("gs", "gd", "gb", "ds"):
        out.append("let vx_%s = -1" % kind)
        out.append("meas tran vx_%s max mx_%s from=%s  >> meas.log" % (kind, kind, t_from))
    out.append("let okv = (vx_gs gt 0) and (vx_gd gt 0) and (vx_gb gt 0) and (vx_ds gt 0)")
    out.append("if okv")
    for kind in ("gs", "gd", "gb", "ds"):
        out.append('  echo "v%s_%s_v = $&vx_%s"' % (kind, tag, kind))
    out.append("else")
    out.append('  echo "ERROR: a device-voltage measure of %s failed"' % tag)
    out.append("end")
    return out


def _main(argv=None):
    p = argparse.ArgumentParser(prog="python3 -m meas.phsel", description=__doc__.splitlines()[0])
    p.add_argument("file")
    p.add_argument("--vdd", type=float, default=None)
    p.add_argument("--t-start-ns", type=float, default=None)
    p.add_argument("--min-periods", type=int, default=64)
    a = p.parse_args(argv)
    if a.file == "generate":
        # the deck's generated blocks (see benches/phsel.sp)
        ys = sequence()
        lines, t_end = stimulus_lines(ys, T_FIRST_FB)
        print("* stimulus: y = %s; last period ends near %.3f ns" % (" ".join("%+d" % y for y in ys), t_end * 1e9))
        print("\n".join(lines))
        devs = mosfets(os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                    "analog", "phsel.spice"), "phsel", "xps", BENCH_PORTS)
        print("* device voltages: %d MOSFETs" % len(devs))
        print("\n".join(device_lines(devs, "phsel")))
        return 0
    if a.file == "generate-quad":
        # the device-voltage lines of benches/quad.sp's instance of the stage
        devs = mosfets(os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                    "analog", "phsel.spice"), "phsel", "xps", QUAD_PORTS)
        print("* device voltages: %d MOSFETs" % len(devs))
        print("\n".join(device_lines(devs, "phsel", t_from="12n")))
        return 0

    def body(_):
        vdd = a.vdd
        if vdd is None:
            env = os.environ.get("SIGNOFF_VDD")
            if env is None:
                raise MeasureError("no supply given: --vdd or $SIGNOFF_VDD")
            vdd = float(env)
        w = read_wrdata(resolve_input(a.file))
        t0 = None if a.t_start_ns is None else a.t_start_ns * 1e-9
        return phsel_figures(w, vdd, t_start=t0, min_periods=a.min_periods)
    return run_cli(body, argv)


if __name__ == "__main__":
    import sys
    sys.exit(_main())
