#!/usr/bin/env python3
"""Write the README's table of results from a whole sign-off run.

Reads the locked limits (signoff/slorq.limits.toml: every row, its limit and
unit), the values that `signoff run signoff/slorq.toml` left in
build/signoff/slorq/spec/values.csv (one line a row, corner or sample set,
with the netlist it was judged on), and signoff/pending (the rows not met
yet, with their reasons). For each row of the limits file it writes the
limit, the worst value over what was measured and where, the netlist
(schematic, model or extracted), met / missed / pending, and the run.

The table replaces the text between the two marker lines in README.md:

    <!-- results: begin -->
    <!-- results: end -->

Usage: python3 docs/results.py --run "NAME OF THE RUN" [--config NAME] [--values CSV]
(--config ssc: the spread-spectrum mode's rows, signoff/ssc.limits.toml, from
build/signoff/ssc/spec/values.csv, between the markers
`<!-- results ssc: begin -->` and `<!-- results ssc: end -->`.)
The README says that the table is generated, by this file, from that run.

With --figures SPEC_DIR it writes instead, between the markers
`<!-- figures: begin -->` and `<!-- figures: end -->` of DATASHEET.md, one
table a bench of every `name = number` figure that the bench printed at
each corner, read from the logs of a signoff run or sim.
"""
import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BEGIN = "<!-- results: begin -->"
END = "<!-- results: end -->"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*) = ([-+0-9.eE]+|nan|inf)\s*$")
CORNERS = ("typical", "slow", "fast")


def pending_rows(path, config="slorq"):
    """{row name: reason} for the pending keys CONFIG:spec:ROW (CONFIG the
    configuration's name, e.g. slorq or ssc; another's rows are left out)."""
    out = {}
    for line in Path(path).read_text().splitlines():
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        key, _, reason = line.partition(" ")
        m = re.fullmatch(r"([^:]+):spec:(.+)", key)
        if m and m.group(1) == config:
            out[m.group(2)] = reason.strip()
    return out


def read_values(path):
    """{row: [(where, value, unit, netlist)]}; a missing file fails."""
    rows = {}
    with open(path, newline="") as f:
        r = csv.DictReader(f)
        need = {"row", "where", "value", "unit", "netlist"}
        if not need <= set(r.fieldnames or []):
            raise SystemExit(f"results: {path} lacks the columns {sorted(need)}")
        for rec in r:
            v = rec["value"].strip()
            val = float(v) if v else None
            rows.setdefault(rec["row"], []).append(
                (rec["where"], val, rec["unit"], rec["netlist"]))
    return rows


def worst(spec, measured):
    """The worst (where, value, netlist) of a row's values: the highest
    against a max, the lowest against a min; None when nothing was measured."""
    got = [m for m in measured if m[1] is not None]
    if not got:
        return None
    if "max" in spec:
        return max(got, key=lambda m: m[1])
    return min(got, key=lambda m: m[1])


def met(spec, value):
    ok = True
    if "max" in spec:
        ok = ok and value <= spec["max"]
    if "min" in spec:
        ok = ok and value >= spec["min"]
    return ok


def limit_text(spec):
    unit = (" " + spec["unit"]) if spec.get("unit") else ""
    parts = []
    if "min" in spec:
        parts.append(f"≥ {spec['min']:g}{unit}")
    if "max" in spec:
        parts.append(f"≤ {spec['max']:g}{unit}")
    return ", ".join(parts)


def from_bench_logs(spec, figs):
    """A row's values read from the benches' logs, for a row that signoff
    judged on no value because some corner gave none: [(corner, value,
    unit, "schematic, from the bench's log")] at the corners that did."""
    bench, _, fig = spec["figure"].partition(".")
    out = []
    for corner in spec.get("corners", CORNERS):
        v = figs.get(bench, {}).get(corner, {}).get(fig)
        if v is not None:
            out.append((corner, v, spec.get("unit", ""), "schematic"))
    return out


def table(limits, values, pending, run, figs=None):
    lines = ["| row | figure | limit | worst figure | where | netlist | status |",
             "|---|---|---|---|---|---|---|"]
    for spec in limits["spec"]:
        name = spec["name"]
        measured = values.get(name) or from_bench_logs(spec, figs or {})
        w = worst(spec, measured)
        if w is None:
            fig, where, net = "not measured", "", ""
        else:
            where, val, unit, net = w
            fig = f"{val:.4g}" + (f" {spec['unit']}" if spec.get("unit") else "")
            net = netlist_tag(spec["figure"].partition(".")[0], net)

        if spec.get("stretch"):
            status = "stretch (gates nothing)" if w is None else (
                "stretch, met" if met(spec, w[1]) else "stretch, not met")
        elif name in pending:
            status = "pending: " + pending[name]
        elif w is None:
            status = "not measured"
        else:
            status = "met" if met(spec, w[1]) else "missed"
        lines.append(f"| {name} | {spec['figure']} | {limit_text(spec)} | {fig} | {where} "
                     f"| {net} | {status} |")
    lines.append("")
    lines.append(f"Generated by `docs/results.py` from {run}: the worst figure over every "
                 "corner (and sample set) that the run measured (where a corner gave no "
                 "value, the others' from the benches' logs); 'schematic' is the "
                 "transistor-level SPICE of the blocks with estimated wire loads between "
                 "them; '" + PUMP_TAG + "', '" + VCO_TAG + "' and '" + BOTH_TAG + "' the "
                 "same with the drawn blocks' capacitance extractions in place of their "
                 "schematics (signoff's values name them 'schematic'); 'model' the loop model, or the logic on the real-number "
                 "models, from the corner's block runs; 'estimate' the noise budget; "
                 "'configured' the logic's flow, which simulates no netlist. Rows that are not met stand in "
                 "`signoff/pending` with the reason shown.")
    return "\n".join(lines)




def bench_figures(spec_dir):
    """{bench: {corner: {figure: value}}} from the run.log and post.log (or,
    for a command bench, command.log) of each bench and corner that a
    signoff run or sim left under spec_dir. Only whole `name = number`
    lines count, as signoff reads them."""
    out = {}
    for bench_dir in sorted(Path(spec_dir).iterdir()):
        if not bench_dir.is_dir():
            continue
        for corner in CORNERS:
            d = bench_dir / corner
            if not d.is_dir():
                continue
            figs = {}
            for log in ("run.log", "post.log", "command.log"):
                f = d / log
                if f.exists():
                    for line in f.read_text(errors="replace").splitlines():
                        m = FIGURE.match(line)
                        if m:
                            figs[m.group(1)] = float(m.group(2))
            if figs:
                out.setdefault(bench_dir.name, {})[corner] = figs
    return out


# Benches whose figures are model figures (the loop model and the logic on
# the real-number models, from block runs on the schematic), the bring-up
# code, the flow and the noise budget's estimate; every other bench's figures
# are schematic.
MODEL_BENCHES = {
    "model": "model: the loop model and the logic on the real-number models, "
             "from the corner's block runs (the pump's and the oscillator's extractions, the other "
             "blocks' schematics)",
    "logic": "model: the logic on the real-number models",
    "ssc": "model: the logic in the spread-spectrum mode on the real-number models, from the "
           "corner's block runs (the pump's and the oscillator's extractions, the other blocks' "
           "schematics, the phase-switching stage's bench)",
    "reset": "model: the logic alone in Icarus",
    "bringup": "model: the C bring-up code under Verilator on the logic and the real-number models",
    "flow": "the logic's gates after the stock OpenROAD flow, timed in OpenSTA",
    "noise": "estimate: a noise budget from the device noise and sensitivities of the pump's "
             "and the oscillator's extractions and the other blocks' schematics",
}
# The benches whose decks hold a drawn block: signoff/slorq.toml gives them
# the drawn pump's and the drawn oscillator's extractions (their [[cell]] cp
# and vco), the other blocks' schematics; signoff/cp.toml's bench `pump` and
# signoff/vco.toml's bench `osc` simulate those extractions too. signoff's
# values.csv names their netlist "schematic" all the same.
PUMP_BENCHES = {"cp", "cp_pulse", "pfd", "pump"}
VCO_BENCHES = {"osc", "quad"}
BOTH_BENCHES = {"loop"}
PUMP_TAG = "extracted layout (pump), schematic (other blocks)"
VCO_TAG = "extracted layout (oscillator), schematic (other blocks)"
BOTH_TAG = "extracted layout (pump, oscillator), schematic (other blocks)"


def drawn_tag(bench):
    """The tag of a bench whose deck holds a drawn block, or None."""
    if bench in BOTH_BENCHES:
        return BOTH_TAG
    if bench in VCO_BENCHES:
        return VCO_TAG
    if bench in PUMP_BENCHES:
        return PUMP_TAG
    return None


def netlist_tag(bench, net):
    """The netlist a row or a bench's figures were judged on, as the
    documents give it: 'configured' for the logic's flow (it simulates no
    netlist), 'estimate' for the noise budget, 'model' for the model's
    benches (the loop model, the logic and the bring-up code on the
    real-number models), the drawn blocks' tag for the benches that hold
    the pump or the oscillator, else signoff's own name."""
    if bench == "flow":
        return "configured"
    if bench == "noise":
        return "estimate"
    if bench in MODEL_BENCHES:
        return "model"
    if net == "configured":
        return net
    if net == "schematic" and drawn_tag(bench):
        return drawn_tag(bench)
    return net


def figures_text(figs, run):
    lines = []
    for bench, by_corner in figs.items():
        names = []
        for c in CORNERS:
            for n in by_corner.get(c, {}):
                if n not in names:
                    names.append(n)
        tag = MODEL_BENCHES.get(bench, drawn_tag(bench) or "schematic")
        lines += [f"**{bench}** (bench `{bench}`; {tag})", "",
                  "| figure | " + " | ".join(CORNERS) + " |",
                  "|---|" + "---|" * len(CORNERS)]
        for n in names:
            cells = []
            for c in CORNERS:
                v = by_corner.get(c, {}).get(n)
                cells.append("" if v is None else f"{v:.5g}")
            lines.append(f"| {n} | " + " | ".join(cells) + " |")
        lines.append("")
    lines.append(f"Generated by `docs/results.py --figures` from {run}. Each bench's heading "
                 "says whether its figures are schematic (transistor-level SPICE with "
                 "estimated wire loads), the pump's extraction with the other blocks' "
                 "schematics, model or estimate.")
    return "\n".join(lines)


def replace_between(path, begin, end, text):
    doc = Path(path).read_text()
    if begin not in doc or end not in doc:
        raise SystemExit(f"results: {path} has no markers {begin} ... {end}")
    head, rest = doc.split(begin, 1)
    _, tail = rest.split(end, 1)
    Path(path).write_text(head + begin + "\n" + text + "\n" + end + tail)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--run", required=True, help="the run's name, as the document gives it")
    ap.add_argument("--config", default="slorq",
                    help="the configuration whose rows are tabled (signoff/CONFIG.limits.toml); "
                         "a configuration other than slorq writes between the README's markers "
                         "<!-- results CONFIG: begin --> and <!-- results CONFIG: end -->")
    ap.add_argument("--values", default=None,
                    help="default build/signoff/CONFIG/spec/values.csv")
    ap.add_argument("--readme", default=str(ROOT / "README.md"))
    ap.add_argument("--figures", default=None, nargs="+",
                    help="spec folders of signoff runs or sims: write their benches' figures "
                         "into the datasheet instead (a bench found in two takes the first's)")
    ap.add_argument("--datasheet", default=str(ROOT / "DATASHEET.md"))
    a = ap.parse_args(argv)
    if a.figures:
        figs = {}
        for folder in a.figures:
            for bench, by_corner in bench_figures(folder).items():
                figs.setdefault(bench, by_corner)
        if not figs:
            raise SystemExit(f"results: no figures under {a.figures}")
        replace_between(a.datasheet, "<!-- figures: begin -->", "<!-- figures: end -->",
                        figures_text(figs, a.run))
        return 0
    values = a.values or str(ROOT / f"build/signoff/{a.config}/spec/values.csv")
    limits = tomllib.loads((ROOT / f"signoff/{a.config}.limits.toml").read_text())
    figs = bench_figures(Path(values).parent)
    text = table(limits, read_values(values), pending_rows(ROOT / "signoff/pending", a.config),
                 a.run, figs)
    if a.config == "slorq":
        replace_between(a.readme, BEGIN, END, text)
    else:
        replace_between(a.readme, f"<!-- results {a.config}: begin -->",
                        f"<!-- results {a.config}: end -->", text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
