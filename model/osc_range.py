#!/usr/bin/env python3
"""The drawn oscillator's range bench: signoff/vco.toml's command bench `osc`.

    python3 model/osc_range.py        (run through signoff: SIGNOFF_* set)

What it runs: benches/osc.sp, the oscillator bench of signoff/slorq.toml
(the oscillator with its coil, its tank loaded by the first divide-by-2,
vtune driven through the loop filter, the oscillator's and the divider's
currents from the bias block), swept over all 16 band codes at the two
ends of the tuning range only, vtune 0.4 and 1.4 V (the range the pump
holds, the Slorq specification's section 4), with no settling run: the
characteriser's sweep (model/characterise.py, run_osc_part) with these two
points in place of its seven, so that its measuring window follows the
start-up that the points measure (a run whose latest point starts late is
run again with the window later). One ngspice run at a time: signoff runs
the row's twelve combinations side by side.

The netlist: the oscillator as signoff hands it over ($SIGNOFF_NETLIST: in
signoff/vco.toml its extracted layout), and every other block that the
deck holds (coil, div2_cml, bias, lf) from its schematic in analog/ where
$SIGNOFF_NETLIST does not define it (the coil is a model that is never
drawn; the divider, the bias block and the filter stay schematic here).
The corner, supply and temperature are signoff's ($SIGNOFF_HEADER; the
row's `at` gives each combination of -40 and 85 C and 1.71 and 1.89 V at
each process corner).

Figures (standard output, `name = number`): from the tuning table
(meas/osc.py, the specification's definitions) f_lo_ghz, f_hi_ghz,
range_margin_pct (the specification's section 5: the smaller of (f_hi -
4.096) / 4.096 and (3.904 - f_lo) / 3.904, in %, negative where an end is
not covered), range_margin_end (0: the low end sets it, 1: the high
end), overlap_min_pct (the worst overlap of two adjacent band codes, each
band's range taken between its two tuning ends: meas/osc.py's definition,
as slorq.toml's osc bench prints it) and worst_pair_band (the lower code of
that pair); from the deck, over the 32 points (every band at both ends),
vamp_min_v (the smallest single-ended peak amplitude at tp), vcm_min_v,
vcm_max_v and the worst
device voltages vdev_max_v, vdev_core_v, vdev_var_v, vdev_bank_v; and
sweep_t_set_ns, where the measuring window opened. The deck's supply
figures (read at band 8, 0.9 V) are not printed: no point here is at
0.9 V. A failed run, a point with no frequency, a missing figure or an
unreadable table exits non-zero with no figure.
"""
import os
import re
import sys
import time
import traceback
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import characterise as ch  # noqa: E402
from meas.osc import f_hi_ghz, f_lo_ghz, overlap_min_pct, range_margin_pct, read_tuning  # noqa: E402
from meas.wave import MeasureError  # noqa: E402

VTUNE_V = (0.4, 1.4)
# the blocks that benches/osc.sp instantiates besides the oscillator
OTHER_BLOCKS = ("coil", "div2_cml", "bias", "lf")
DECK_FIGURES = ("vamp_min_v", "vcm_min_v", "vcm_max_v", "vdev_max_v", "vdev_core_v",
                "vdev_var_v", "vdev_bank_v")
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.I | re.M)


def defined_subckts(path):
    """The subcircuit names that a netlist file defines (lower case)."""
    return {m.group(1).lower() for m in SUBCKT.finditer(Path(path).read_text(errors="replace"))}


def extra_includes(netlist):
    """`.include` lines for the blocks of OTHER_BLOCKS that the netlist
    does not define, from their schematics in analog/; the netlist must
    define the oscillator (vco)."""
    have = defined_subckts(netlist)
    if "vco" not in have:
        raise ch.CharError(f"{netlist} defines no subcircuit vco")
    return [f".include {ROOT / 'analog' / (b + '.spice')}" for b in OTHER_BLOCKS if b not in have]


def range_figures(table):
    """The tuning table's figures [(name, value)]: f_lo_ghz, f_hi_ghz,
    range_margin_pct, range_margin_end, overlap_min_pct, worst_pair_band
    (meas/osc.py's routines)."""
    tab = read_tuning(table)
    margin, end = range_margin_pct(tab)
    ov, pair = overlap_min_pct(tab)
    return [("f_lo_ghz", f_lo_ghz(tab)), ("f_hi_ghz", f_hi_ghz(tab)),
            ("range_margin_pct", margin), ("range_margin_end", end),
            ("overlap_min_pct", ov), ("worst_pair_band", pair)]


def main():
    need = ("SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD",
            "SIGNOFF_TEMP")
    missing = [k for k in need if not os.environ.get(k)]
    if missing:
        ch.log(f"osc_range: {' '.join(missing)} not set (run through signoff)")
        return 2
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    t0 = time.time()
    try:
        inc = extra_includes(os.environ["SIGNOFF_NETLIST"])
        ch.log("osc_range: schematics of " + (", ".join(Path(x.split()[1]).stem for x in inc) or "no block")
               + " beside the netlist's oscillator")
        fig, d, t_set, _ = ch.run_osc_part(run_dir, "osc", 0, 16, vt=VTUNE_V, params_lines=inc)
        miss = [k for k in DECK_FIGURES if k not in fig]
        if miss:
            raise ch.CharError(f"benches/osc.sp printed no {', '.join(miss)}")
        figs = range_figures(d / "osc_tuning.dat")
    except (ch.CharError, MeasureError, OSError) as e:
        ch.log(f"osc_range: FAILED: {e}")
        return 1
    except Exception:
        ch.log(traceback.format_exc())
        ch.log("osc_range: FAILED")
        return 1
    figs += [(k, fig[k]) for k in DECK_FIGURES] + [("sweep_t_set_ns", t_set * 1e9)]
    for k, v in figs:
        print(f"{k} = {v:.6g}")
    sys.stdout.flush()
    ch.log(f"osc_range: done in {time.time() - t0:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
