#!/usr/bin/env python3
"""Generator of the pump-current table, regmap/pump_table.json.

The register block's pump-current table (16 entries of 4 bits, indexed by
band code) sets the pump code, and so Icp = about 25 uA x code, for each
band, so that the closed-loop bandwidth holds across bands: the oscillator's
gain falls from band 0 (the highest frequency) to band 15, and varies along
each band's curve.

For each band, every code 1..15 is tried with the loop model (model/bands.py)
at the typical corner's parameters (model/params_typical.json, written by the
characteriser): the closed-loop -3 dB bandwidth is computed at every vtune
of the set of the specification's rows (where that band lies in 3.904 to
4.096 GHz, with the sweep's local KVCO and the measured current of the
code), and the code chosen is the one whose bandwidths lie most evenly about
the geometric centre of the specification's 1.5 to 4 MHz, 2.449 MHz:

    code = argmin over codes of  max over the band's vtune set of
           | ln( bw / 2.449 MHz ) |

(the code that keeps the worst of the band's bandwidths furthest from either
limit in ratio). A band that does not lie in the window anywhere at typical
(it may at another corner) is treated over its whole sweep instead. On a tie
the lower code wins.

Output: {"generated_by": "model/pump_table.py from model/params_typical.json",
"codes": [16 ints]}, and on standard output, for each band, the chosen code
and the band's least and greatest bandwidth and least margin with it, as
`band_NN_code = `, `band_NN_bw_min_mhz = `, ... lines.

    python3 model/pump_table.py [--params model/params_typical.json]
                                [--out regmap/pump_table.json]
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


def band_score(chk, band, code, whole=False):
    """(score, points) for one band at one code: score = the worst |ln(bw /
    centre)| over the band's vtune set (its whole sweep when whole)."""
    if whole:
        pts = [bands.point_figures(chk, band, code, v, kv)
               for v, kv in bands.band_vtune_set(chk, band, -math.inf, math.inf)]
    else:
        pts = [bands.point_figures(chk, band, code, v, kv)
               for v, kv in bands.band_vtune_set(chk, band)]
    if not pts:
        return None, []
    score = max(abs(math.log(p["bw_hz"] / bands.BW_CENTRE_HZ)) for p in pts)
    return score, pts


def choose_codes(params, codes=CODES):
    """The table: (16 codes, per band a dict of code, in_window, bw_min_hz,
    bw_max_hz, pm_min_deg). Raises bands.ParamsError on bad parameters."""
    chk = bands.check_params(params)
    table, info = [], []
    for b in range(bands.N_BANDS):
        whole = not bands.band_vtune_set(chk, b)
        best = None
        for c in codes:
            if bands.icp_of(chk, c) <= 0:
                continue
            score, pts = band_score(chk, b, c, whole)
            if score is None:
                continue
            if best is None or score < best[0]:
                best = (score, c, pts)
        if best is None:
            raise bands.ParamsError(f"band {b}: no code gives a loop")
        _, c, pts = best
        table.append(c)
        info.append({"code": c, "in_window": not whole,
                     "bw_min_hz": min(p["bw_hz"] for p in pts),
                     "bw_max_hz": max(p["bw_hz"] for p in pts),
                     "pm_min_deg": min(p["pm_deg"] for p in pts)})
    return table, info


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 model/pump_table.py", description=__doc__.split("\n")[0])
    ap.add_argument("--params", default="model/params_typical.json")
    ap.add_argument("--out", default="regmap/pump_table.json")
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
        table, info = choose_codes(params)
    except (bands.ParamsError, ValueError) as e:
        sys.stderr.write(f"pump_table: {e}\n")
        return 1
    out = Path(a.out)
    out = out if out.is_absolute() else ROOT / out
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps({"generated_by": f"model/pump_table.py from {a.params}",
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
