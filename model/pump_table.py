#!/usr/bin/env python3
"""Generator of the pump-current table, regmap/pump_table.json.

The register block's pump-current table (16 entries of 4 bits, indexed by
band code) sets the pump code, and so Icp = about 25 uA x code, for each
band, so that the closed-loop bandwidth holds across bands: the oscillator's
gain falls from band 0 (the highest frequency) to band 15, and varies along
each band's curve.

The table is generated from the typical corner's parameters only
(model/params_typical.json, written by the characteriser), but it has to
hold at every corner, where each band is used on another part of its curve:

- the corners move every band's frequency by about 4 % against typical
  (slow -3.5 to -4.9 %, fast +3.5 to +4.7 %, the characteriser's runs with
  the bias block's currents), more than the window's half-width (2.4 %) and
  more than a band's own span: at a corner a band may lie in the window on
  any part of its sweep. So each band is evaluated over its whole sweep
  (every segment's ends and the load table's points on it), not over the
  part of it that lies in 3.904 to 4.096 GHz at typical;
- the corners also move the varactors' C-V curve along vtune (its steepest
  part from about 0.9 V at typical to about 0.8 V at slow and 1.05 V at
  fast), so one end of the sweep runs further down the curve's flank: a
  band's least slope at a corner has been seen at 0.63 to 0.77 of its
  least slope at typical at slow (on 1.15 to 1.4 V; band 1: 40.7 against
  63.3 MHz/V) and at 0.84 to 0.92 at fast (on 0.4 to 0.65 V), while its
  greatest slope stays within -7 to +3 % of typical's. So each band is also
  evaluated at its least typical slope times LOW_SLOPE_DERATE (the least of
  those ratios), at the vtune where that slope is.

For each band, every code 1..15 is tried with the loop model
(model/bands.py): the closed-loop -3 dB bandwidth at every point of that
set, with the measured current of the code; the code chosen is the one
whose bandwidths lie most evenly about the geometric centre of the
specification's 1.5 to 4 MHz, 2.449 MHz:

    code = argmin over codes of  max over the band's points of
           | ln( bw / 2.449 MHz ) |

(the code that keeps the worst of the band's bandwidths furthest from either
limit in ratio). On a tie the lower code wins. With LOW_SLOPE_DERATE = 1
the rule is the whole-sweep centring alone.

Output: {"generated_by": "model/pump_table.py from model/params_typical.json
(whole sweep, low slope x 0.63)", "codes": [16 ints]}, and on standard output, for each band, the chosen code,
whether the band lies in the window at typical, and the band's least and
greatest bandwidth and least margin with it over its points (the derated
one included), as `band_NN_code = `, `band_NN_bw_min_mhz = `, ... lines.

    python3 model/pump_table.py [--params model/params_typical.json]
                                [--out regmap/pump_table.json]
                                [--low-slope-derate 0.63]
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
# a band's least slope at a corner against its least slope at typical, the
# least over every band: 0.634 at slow (band 0), 0.84 at fast (band 15), in
# the characteriser's runs at the three corners with the bias block's
# currents (the oscillator and the pump as they stood then)
LOW_SLOPE_DERATE = 0.63


def band_set(chk, band, derate=LOW_SLOPE_DERATE):
    """The (vtune, kvco) points at which a band is judged: its whole sweep
    (every segment's ends and the load table's points on it), and its least
    slope times derate at each vtune where that slope is."""
    pts = bands.band_vtune_set(chk, band, -math.inf, math.inf)
    if derate != 1.0 and pts:
        kmin = min(kv for _, kv in pts)
        pts = pts + [(v, kv * derate) for v, kv in pts if kv == kmin]
    return pts


def band_score(chk, band, code, derate=LOW_SLOPE_DERATE):
    """(score, points) for one band at one code: score = the worst |ln(bw /
    centre)| over band_set's points."""
    pts = [bands.point_figures(chk, band, code, v, kv) for v, kv in band_set(chk, band, derate)]
    if not pts:
        return None, []
    score = max(abs(math.log(p["bw_hz"] / bands.BW_CENTRE_HZ)) for p in pts)
    return score, pts


def choose_codes(params, codes=CODES, derate=LOW_SLOPE_DERATE):
    """The table: (16 codes, per band a dict of code, in_window (the band
    lies in the window at these parameters), bw_min_hz, bw_max_hz,
    pm_min_deg over its points). Raises bands.ParamsError on bad
    parameters."""
    if not 0 < derate <= 1:
        raise bands.ParamsError(f"the low-slope derating must lie in (0, 1], got {derate}")
    chk = bands.check_params(params)
    table, info = [], []
    for b in range(bands.N_BANDS):
        best = None
        for c in codes:
            if bands.icp_of(chk, c) <= 0:
                continue
            score, pts = band_score(chk, b, c, derate)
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


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 model/pump_table.py", description=__doc__.split("\n")[0])
    ap.add_argument("--params", default="model/params_typical.json")
    ap.add_argument("--out", default="regmap/pump_table.json")
    ap.add_argument("--low-slope-derate", type=float, default=LOW_SLOPE_DERATE)
    a = ap.parse_args(argv)
    src = Path(a.params)
    try:
        params = json.loads((src if src.is_absolute() else ROOT / src).read_text())
    except FileNotFoundError:
        sys.stderr.write(f"pump_table: {a.params}: no such file\n")
        return 1
    except (OSError, ValueError) as e:
        sys.stderr.write(f"pump_table: {a.params} cannot be read: {e}\n")
        return 1
    try:
        table, info = choose_codes(params, derate=a.low_slope_derate)
    except (bands.ParamsError, ValueError) as e:
        sys.stderr.write(f"pump_table: {e}\n")
        return 1
    out = Path(a.out)
    out = out if out.is_absolute() else ROOT / out
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps({"generated_by": f"model/pump_table.py from {a.params}"
                               f" (whole sweep, low slope x {a.low_slope_derate:g})",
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
