#!/usr/bin/env python3
"""Generator of the pump-current table, regmap/pump_table.json.

The register block's pump-current table (16 entries of 4 bits, indexed by
band code) sets the pump code for each band, so that the closed-loop
bandwidth holds across bands: the oscillator's gain falls from band 0 (the
highest frequency) to band 15, and varies along each band's curve.

The loop's Icp at a code is the pump's gain on a moving output
(benches/char_cp_gain.sp, read through model/bands.py's PumpGain: the
measured gains' share of the DC current, interpolated in code and vtune,
times each code's own DC current), not its DC current; a params file
without that gain table (cp.gain) is refused. So the generator works for
any per-code current table the pump gives: only the DC currents per code
and the measured shares go in.

The table is generated from the typical corner's parameters only
(model/params_typical.json, written by the characteriser), but it has to
hold at every corner, where each band is used on another part of its curve
and the pump gives another current:

- the corners move every band's frequency by about 4 % against typical
  (slow -3.5 to -4.9 %, fast +3.5 to +4.7 %), more than the window's
  half-width (2.4 %) and more than a band's own span: at a corner a band
  may lie in the window on any part of its sweep. So each band is evaluated
  over its whole sweep (model/bands.py's points on it: the ends, every
  GRID_V, the sweep's, load table's and gain table's points), not over the
  part of it that lies in 3.904 to 4.096 GHz at typical;
- the corners also move the varactors' C-V curve along vtune and the pump's
  current: a band's least loop gain (Icp x KVCO) over its in-window points
  at a corner falls to LOW_GAIN_DERATE of its least over its whole sweep at
  typical, and its greatest rises to HIGH_GAIN_RAISE of its greatest
  (corner_factors, from the model bench's params at the three corners). So
  each band is also evaluated at its point of least loop gain with the gain
  times LOW_GAIN_DERATE, and at its point of greatest with the gain times
  HIGH_GAIN_RAISE.

For each band, every code 1..15 is tried with the loop model
(model/bands.py): the closed-loop -3 dB bandwidth at every point of that
set; the code chosen is the one whose bandwidths lie most evenly about the
geometric centre of the specification's 1.5 to 4 MHz, 2.449 MHz:

    code = argmin over codes of  max over the band's points of
           | ln( bw / 2.449 MHz ) |

(the code that keeps the worst of the band's bandwidths furthest from either
limit in ratio). On a tie the lower code wins. With both factors 1 the rule
is the whole-sweep centring alone.

Output: {"generated_by": "model/pump_table.py from model/params_typical.json
(whole sweep, loop gain x 0.6202 / x 1.3229, pump gain on a moving output)",
"codes": [16 ints]}, and on standard output, for each band, the chosen code,
whether the band lies in the window at typical, and the band's least and
greatest bandwidth and least margin with it over its points (the derated
ones included), as `band_NN_code = `, `band_NN_bw_min_mhz = `, ... lines.

    python3 model/pump_table.py [--params model/params_typical.json]
                                [--out regmap/pump_table.json]
                                [--low-gain-derate X] [--high-gain-raise Y]
    python3 model/pump_table.py --corner-factors TYPICAL.json CORNER.json ...
                                (prints the factors that those runs give)
"""

import argparse
import json
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import bands     # noqa: E402

CODES = range(1, 16)
# a band's least (greatest) loop gain over its in-window points at a corner
# against its least (greatest) over its whole sweep at typical, the least
# (greatest) over every band and corner, at code 15: corner_factors
# (`--corner-factors`) on the model bench's params.json at typical, slow and
# fast (`signoff sim signoff/slorq.toml model --corner X` on the committed
# oscillator with its accumulation-mode varactors, the pump drawn in its
# second cut, extracted, and the PFD with its 299 ps reset pulse): 0.6202
# (slow, where the pump gives 26 uA a code against 30 at typical, and its
# gain on a moving output falls to 0.76 of its DC current near 1.4 V) and
# 1.3229 (fast, 37 uA a code). With the earlier oscillator, whose slope
# folded to 17.6 MHz/V at the top of its range at slow, the factors were
# 0.373 and 1.087 (docs/failures/model-pump-gain-and-slope.md).
LOW_GAIN_DERATE = 0.6202
HIGH_GAIN_RAISE = 1.3229


def _loop_gain(chk, code, v, kv):
    return bands.icp_of(chk, code, v) * kv


def band_set(chk, band, code, derate=LOW_GAIN_DERATE, raise_=HIGH_GAIN_RAISE):
    """The (vtune, kvco) points at which a band is judged at a code: its
    whole sweep (model/bands.py's points on it), and its point of least
    loop gain with the slope times derate, and of greatest times raise_
    (the code's loop gain scales with the slope at a point)."""
    pts = bands.band_vtune_set(chk, band, -math.inf, math.inf)
    if not pts:
        return pts
    g = [_loop_gain(chk, code, v, kv) for v, kv in pts]
    extra = []
    if derate != 1.0:
        v, kv = pts[min(range(len(pts)), key=lambda i: g[i])]
        extra.append((v, kv * derate))
    if raise_ != 1.0:
        v, kv = pts[max(range(len(pts)), key=lambda i: g[i])]
        extra.append((v, kv * raise_))
    return pts + extra


def band_score(chk, band, code, derate=LOW_GAIN_DERATE, raise_=HIGH_GAIN_RAISE):
    """(score, points) for one band at one code: score = the worst |ln(bw /
    centre)| over band_set's points."""
    pts = [bands.point_figures(chk, band, code, v, kv) for v, kv in band_set(chk, band, code, derate, raise_)]
    if not pts:
        return None, []
    score = max(abs(math.log(p["bw_hz"] / bands.BW_CENTRE_HZ)) for p in pts)
    return score, pts


def choose_codes(params, codes=CODES, derate=LOW_GAIN_DERATE, raise_=HIGH_GAIN_RAISE):
    """The table: (16 codes, per band a dict of code, in_window (the band
    lies in the window at these parameters), bw_min_hz, bw_max_hz,
    pm_min_deg over its points). Raises bands.ParamsError on bad
    parameters, or on parameters without the pump's gain table."""
    if not 0 < derate <= 1:
        raise bands.ParamsError(f"the low-gain derating must lie in (0, 1], got {derate}")
    if not 1 <= raise_ <= 2:
        raise bands.ParamsError(f"the high-gain raise must lie in [1, 2], got {raise_}")
    chk = bands.check_params(params)
    bands.require_gain(chk, "the pump-current table")
    table, info = [], []
    for b in range(bands.N_BANDS):
        best = None
        for c in codes:
            if bands.dc_icp(chk, c) <= 0:
                continue
            score, pts = band_score(chk, b, c, derate, raise_)
            if score is None:
                continue
            if best is None or score < best[0]:
                best = (score, c, pts)
        if best is None:
            raise bands.ParamsError(f"band {b}: no code gives a loop")
        _, c, pts = best
        table.append(c)
        info.append({"code": c, "in_window": bool(bands.band_vtune_set(chk, b)),
                     "bw_min_hz": min(p["bw_hz"] for p in pts),
                     "bw_max_hz": max(p["bw_hz"] for p in pts),
                     "pm_min_deg": min(p["pm_deg"] for p in pts)})
    return table, info


def corner_factors(typical, corners, code=15):
    """(derate, raise): over every band and every corner's params of
    `corners`, the least ratio of the band's least loop gain (Icp x KVCO at
    `code`) over its in-window points at the corner to its least over its
    whole sweep at typical, and the greatest ratio of the greatest. A band
    that never lies in the window at a corner gives nothing there."""
    t = bands.check_params(typical)
    bands.require_gain(t, "corner_factors")
    lo, hi = math.inf, -math.inf
    for cp in corners:
        c = bands.check_params(cp)
        bands.require_gain(c, "corner_factors")
        for b in range(bands.N_BANDS):
            win = bands.band_vtune_set(c, b)
            if not win:
                continue
            whole = bands.band_vtune_set(t, b, -math.inf, math.inf)
            gt = [_loop_gain(t, code, v, kv) for v, kv in whole]
            gc = [_loop_gain(c, code, v, kv) for v, kv in win]
            lo = min(lo, min(gc) / min(gt))
            hi = max(hi, max(gc) / max(gt))
    if not math.isfinite(lo):
        raise bands.ParamsError("no band lies in the window at any corner given")
    return lo, hi


def _read(path):
    src = Path(path)
    return json.loads((src if src.is_absolute() else ROOT / src).read_text())


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 model/pump_table.py", description=__doc__.split("\n")[0])
    ap.add_argument("--params", default="model/params_typical.json")
    ap.add_argument("--out", default="regmap/pump_table.json")
    ap.add_argument("--low-gain-derate", type=float, default=LOW_GAIN_DERATE)
    ap.add_argument("--high-gain-raise", type=float, default=HIGH_GAIN_RAISE)
    ap.add_argument("--corner-factors", nargs="+", metavar="PARAMS",
                    help="print the factors of TYPICAL.json against the corners' params, write nothing")
    a = ap.parse_args(argv)
    if a.corner_factors:
        if len(a.corner_factors) < 2:
            sys.stderr.write("pump_table: --corner-factors needs TYPICAL.json and one corner or more\n")
            return 1
        try:
            ps = [_read(x) for x in a.corner_factors]
            lo, hi = corner_factors(ps[0], ps[1:])
        except (OSError, ValueError, bands.ParamsError) as e:
            sys.stderr.write(f"pump_table: {e}\n")
            return 1
        print(f"low_gain_derate = {lo:.4f}")
        print(f"high_gain_raise = {hi:.4f}")
        return 0
    try:
        params = _read(a.params)
    except FileNotFoundError:
        sys.stderr.write(f"pump_table: {a.params}: no such file\n")
        return 1
    except (OSError, ValueError) as e:
        sys.stderr.write(f"pump_table: {a.params} cannot be read: {e}\n")
        return 1
    try:
        table, info = choose_codes(params, derate=a.low_gain_derate, raise_=a.high_gain_raise)
    except (bands.ParamsError, ValueError) as e:
        sys.stderr.write(f"pump_table: {e}\n")
        return 1
    out = Path(a.out)
    out = out if out.is_absolute() else ROOT / out
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps({"generated_by": f"model/pump_table.py from {a.params}"
                               f" (whole sweep, loop gain x {a.low_gain_derate:g} / x {a.high_gain_raise:g},"
                               " pump gain on a moving output)",
                               "codes": table}) + "\n")
    for b, d in enumerate(info):
        print(f"band_{b:02d}_code = {d['code']}")
        print(f"band_{b:02d}_in_window = {int(d['in_window'])}")
        print(f"band_{b:02d}_bw_min_mhz = {d['bw_min_hz'] / 1e6:.4f}")
        print(f"band_{b:02d}_bw_max_mhz = {d['bw_max_hz'] / 1e6:.4f}")
        print(f"band_{b:02d}_pm_min_deg = {d['pm_min_deg']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
