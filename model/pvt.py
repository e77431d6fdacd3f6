#!/usr/bin/env python3
"""Slorq development runs over the specification's whole range of
temperature and supply (-40 to 85 C, 1.71 to 1.89 V), not only signoff's
three corners. Not a sign-off check: signoff's corners pair each process
with one temperature and one supply (signoff/slorq.limits.toml); a part
meets every combination, and these runs look at the ends.

    python3 model/pvt.py headers OUT                    the twelve headers
    python3 model/pvt.py decks OUT COMBO... [--bench B]... [--jobs J]
    python3 model/pvt.py model OUT COMBO... [--runs R]
    python3 model/pvt.py loop OUT COMBO [--runs R]      the transistor loop
    python3 model/pvt.py table OUT                      the records as tables

COMBO is PROCESS/TEMP/VDD, e.g. ss/-40/1.71 (process tt, ss or ff; TEMP in
C; VDD in V), or `all` for the 3 x 2 x 2 combinations of the range's ends.

The header of a combination is the one signoff writes for the process's
corner (typical for tt, slow for ss, fast for ff: the kit's sections for
that process, and the resistor and capacitor corner signoff pairs with it),
read from the deck of a short signoff run (`signoff sim signoff/slorq.toml
lf --corner X --out OUT/ref_lf_X`, which this script starts when it is not
there), with its `.temp` and `.param vdd=` lines (each must stand there
once) set to the combination's. The cells are those that signoff hands the
model bench (the pump's extraction, every other block's schematic): a
signoff model run's cells.spice, OUT/ref/spec/model/typical/cells.spice
(`signoff sim signoff/slorq.toml model --corner typical --out OUT/ref`), or
--cells FILE.

decks: each block bench (retime, pfd, div by default) as signoff builds its
deck: the bench's title, the header, `.include` of the cells, the rest of
the bench, run with the characteriser's .spiceinit (model/characterise.py
SPICEINIT) in OUT/COMBO_NAME/BENCH, at most J (default 2) at a time. Its
`name = number` lines and its ERROR lines go to OUT/COMBO_NAME/BENCH.json.

model: the characteriser's bench `model` (model/characterise.py model) with
SIGNOFF_CORNER (the process's signoff corner), SIGNOFF_DIR
(OUT/COMBO_NAME/model), SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD and
SIGNOFF_TEMP set as signoff sets them, SLORQ_MAX_RUNS=R (default 2) and
SLORQ_NICE=5 (model/spice_run.py: at most R ngspice runs at a time, at nice
5), one combination after the other. Its figures (standard
output) and its exit code go to OUT/COMBO_NAME/model.json, its log to
OUT/COMBO_NAME/model/command.log.

loop: the transistor loop at one combination (`make loop-pvt COMBO=...`),
as bench loop runs it at another reference (model/characterise.py
bench_loop, LOOP_FREF_HZ): the whole characterisation at the combination,
the model's figures, the band and pump code that the logic on the model
picks at 125 MHz, that preset, then benches/loop.py's five stages (its
closed loop at 5 ps a step). The preset bands of benches/loop_presets.json
are the corners' own and are not used. Environment as for model, and
SPICE_USERINIT_DIR a folder holding signoff's start-up settings
(model/characterise.py SPICEINIT), which the loop bench's own runs read.
Its figures go to OUT/COMBO_NAME/loop.json (exit code, error lines, wall
time), its log to OUT/COMBO_NAME/loop/command.log.

table: one Markdown table a bench (COLUMNS) over the combinations that have
a record, the figures as recorded; a failed run is a row that says FAILED
with its first error line; for the model bench also f_lo_ghz and f_hi_ghz
(the lowest and highest frequency of the characteriser's sweep, 16 bands at
seven tuning points, in OUT/COMBO_NAME/model/params.json).

Every run's exit code, error lines and figures are written as they are: a
run that fails is recorded as failed, with its error lines, never as a
figure. The script exits non-zero when any run failed.
"""
import argparse
import concurrent.futures
import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.characterise import SPICEINIT, figures_of, ngspice_errors   # noqa: E402
from model.spice_run import ngspice_env                                 # noqa: E402

PROCESS_CORNER = {"tt": "typical", "ss": "slow", "ff": "fast"}
TEMPS_C = (-40.0, 85.0)
VDDS_V = (1.71, 1.89)
DECKS = ("retime", "pfd", "div")
# the measures that a bench expects may find nothing (signoff/slorq.toml's
# may_fail for the div bench: the sweep's end)
MAY_FAIL = {"div": [r"^Error: measure\s+(d2a|d2b|d8a|d8b)\b.*$"]}


class PvtError(RuntimeError):
    pass


def parse_combo(text):
    """'ss/-40/1.71' -> ('ss', -40.0, 1.71); anything else raises PvtError."""
    parts = text.split("/")
    if len(parts) != 3 or parts[0] not in PROCESS_CORNER:
        raise PvtError(f"combination {text!r}: not PROCESS/TEMP/VDD with PROCESS tt, ss or ff")
    try:
        t, v = float(parts[1]), float(parts[2])
    except ValueError:
        raise PvtError(f"combination {text!r}: TEMP and VDD must be numbers") from None
    if not (-60 <= t <= 150 and 1.0 <= v <= 2.2):
        raise PvtError(f"combination {text!r}: TEMP or VDD out of any sensible range")
    return parts[0], t, v


def all_combos():
    return [(p, t, v) for p in ("ss", "ff", "tt") for t in TEMPS_C for v in VDDS_V]


def combo_name(p, t, v):
    """('ss', -40, 1.71) -> 'ss_m40c_1v71'."""
    ts = f"m{abs(t):g}" if t < 0 else f"{t:g}"
    return f"{p}_{ts}c_{v:.2f}".replace(".", "v")


def header_from_deck(deck_text):
    """The header lines of a signoff deck: every line before its first
    `.include` of the cells (cells.spice)."""
    lines = deck_text.splitlines()
    for i, ln in enumerate(lines):
        if re.match(r"^\.include\s+(\S*/)?cells\.spice\s*$", ln.strip()):
            return "\n".join(lines[:i]) + "\n"
    raise PvtError("the signoff deck has no `.include cells.spice` line")


def set_temp_vdd(header, temp_c, vdd_v, process):
    """The header with its .temp and .param vdd= lines (each standing once)
    set; its first comment line names the combination."""
    lines = header.splitlines()
    it = [i for i, ln in enumerate(lines) if re.match(r"^\.temp\s+\S+\s*$", ln.strip())]
    iv = [i for i, ln in enumerate(lines) if re.match(r"^\.param\s+vdd\s*=\s*\S+\s*$", ln.strip())]
    if len(it) != 1 or len(iv) != 1:
        raise PvtError(f"the header holds {len(it)} .temp and {len(iv)} .param vdd= lines, not one each")
    lines[it[0]] = f".temp {temp_c:g}"
    lines[iv[0]] = f".param vdd={vdd_v:g}"
    out = [f"* development run at {process}, {vdd_v:g} V, {temp_c:g} C (model/pvt.py; "
           f"the {PROCESS_CORNER[process]} corner's header, temperature and supply set)"]
    out += [ln for ln in lines if not (ln.startswith("* run at") or ln.startswith("* development run"))]
    return "\n".join(out) + "\n"


def ref_header(out, process):
    corner = PROCESS_CORNER[process]
    deck = out / f"ref_lf_{corner}" / "spec" / "lf" / corner / "run.sp"
    if not deck.exists():
        r = subprocess.run(["signoff", "sim", "signoff/slorq.toml", "lf", "--corner", corner, "--out",
                            str(out / f"ref_lf_{corner}")], cwd=ROOT, capture_output=True, text=True)
        if r.returncode != 0 or not deck.exists():
            raise PvtError(f"signoff sim lf --corner {corner} failed (exit {r.returncode}): {r.stderr[-500:]}")
    return header_from_deck(deck.read_text())


def write_header(out, combo):
    p, t, v = combo
    d = out / combo_name(*combo)
    d.mkdir(parents=True, exist_ok=True)
    h = d / "header.spice"
    text = set_temp_vdd(ref_header(out, p), t, v, p)
    if not h.exists() or h.read_text() != text:
        tmp = d / f".header.{os.getpid()}.tmp"      # whole or not at all: another run may read it
        tmp.write_text(text)
        os.replace(tmp, h)
    return h


def block_deck(bench, header_path, cells_path):
    body = (ROOT / "benches" / f"{bench}.sp").read_text()
    title, rest = body.split("\n", 1)
    return "\n".join([title, f".include {header_path}", f".include {cells_path}", rest])


def run_block(out, combo, bench, cells):
    name = combo_name(*combo)
    h = write_header(out, combo)
    d = out / name / bench
    d.mkdir(parents=True, exist_ok=True)
    (d / ".spiceinit").write_text(SPICEINIT)
    (d / "run.sp").write_text(block_deck(bench, h.resolve(), Path(cells).resolve()))
    t0 = time.time()
    with open(d / "run.log", "w") as fh:
        r = subprocess.run(["nice", "-n", "5", "ngspice", "-b", "run.sp"], cwd=d, env=ngspice_env(),
                           stdout=fh, stderr=subprocess.STDOUT)
    text = (d / "run.log").read_text(errors="replace")
    bad = ngspice_errors(text, MAY_FAIL.get(bench, ()))
    rec = {"combo": "/".join(f"{x:g}" if not isinstance(x, str) else x for x in combo), "bench": bench,
           "rc": r.returncode, "errors": bad, "figures": figures_of(text),
           "seconds": round(time.time() - t0, 1), "ok": r.returncode == 0 and not bad,
           "finished": time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime())}
    if not rec["figures"]:
        rec["ok"] = False
        rec["errors"] = rec["errors"] + ["no figure printed"]
    (out / name / f"{bench}.json").write_text(json.dumps(rec, indent=1) + "\n")
    print(f"{name} {bench}: {'ok' if rec['ok'] else 'FAILED'} in {rec['seconds']:.0f} s"
          + ("" if rec["ok"] else f" ({'; '.join(bad[:3]) or 'exit ' + str(r.returncode)})"), flush=True)
    return rec


def run_model(out, combo, cells, runs):
    name = combo_name(*combo)
    h = write_header(out, combo)
    d = out / name / "model"
    d.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, SIGNOFF_CORNER=PROCESS_CORNER[combo[0]], SIGNOFF_DIR=str(d.resolve()),
               SIGNOFF_HEADER=str(h.resolve()), SIGNOFF_NETLIST=str(Path(cells).resolve()),
               SIGNOFF_VDD=f"{combo[2]:g}", SIGNOFF_TEMP=f"{combo[1]:g}", SLORQ_MAX_RUNS=str(runs),
               SLORQ_NICE="5")
    t0 = time.time()
    with open(d / "command.log", "w") as fh:
        r = subprocess.run([sys.executable, "model/characterise.py", "model"], cwd=ROOT, env=env,
                           stdout=subprocess.PIPE, stderr=fh, text=True)
    (d / "figures.txt").write_text(r.stdout)
    log = (d / "command.log").read_text(errors="replace")
    fails = [ln for ln in log.splitlines() if "FAILED" in ln or ln.startswith("characterise: FAILED")]
    rec = {"combo": f"{combo[0]}/{combo[1]:g}/{combo[2]:g}", "bench": "model", "rc": r.returncode,
           "errors": fails, "figures": figures_of(r.stdout), "seconds": round(time.time() - t0, 1),
           "ok": r.returncode == 0, "finished": time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime())}
    (out / name / "model.json").write_text(json.dumps(rec, indent=1) + "\n")
    print(f"{name} model: {'ok' if rec['ok'] else 'FAILED'} in {rec['seconds']:.0f} s"
          + ("" if rec["ok"] else f" ({'; '.join(fails[-2:])})"), flush=True)
    return rec


def run_loop(out, combo, cells, runs):
    name = combo_name(*combo)
    h = write_header(out, combo)
    d = out / name / "loop"
    d.mkdir(parents=True, exist_ok=True)
    init = d / "spice"
    init.mkdir(exist_ok=True)
    (init / ".spiceinit").write_text(SPICEINIT + f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    env = dict(os.environ, SIGNOFF_CORNER=PROCESS_CORNER[combo[0]], SIGNOFF_DIR=str(d.resolve()),
               SIGNOFF_HEADER=str(h.resolve()), SIGNOFF_NETLIST=str(Path(cells).resolve()),
               SIGNOFF_VDD=f"{combo[2]:g}", SIGNOFF_TEMP=f"{combo[1]:g}", SLORQ_MAX_RUNS=str(runs),
               SPICE_USERINIT_DIR=str(init.resolve()))
    t0 = time.time()
    with open(d / "command.log", "w") as fh:
        r = subprocess.run([sys.executable, str(Path(__file__).resolve()), "_loop_bench"], cwd=ROOT,
                           env=env, stdout=subprocess.PIPE, stderr=fh, text=True)
    (d / "figures.txt").write_text(r.stdout)
    log = (d / "command.log").read_text(errors="replace")
    fails = [ln for ln in log.splitlines() if "FAILED" in ln or "Error" in ln]
    rec = {"combo": f"{combo[0]}/{combo[1]:g}/{combo[2]:g}", "bench": "loop", "rc": r.returncode,
           "errors": fails, "figures": figures_of(r.stdout), "seconds": round(time.time() - t0, 1),
           "ok": r.returncode == 0, "finished": time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime())}
    if rec["ok"] and rec["figures"].get("locked") != 1:
        rec["ok"], rec["errors"] = False, fails + ["not locked"]
    (out / name / "loop.json").write_text(json.dumps(rec, indent=1) + "\n")
    print(f"{name} loop: {'ok' if rec['ok'] else 'FAILED'} in {rec['seconds']:.0f} s"
          + ("" if rec["ok"] else f" ({'; '.join(fails[-2:])})"), flush=True)
    return rec


def loop_bench():
    """In the environment that run_loop sets: model/characterise.py
    bench_loop's path for another reference, at 125 MHz (the whole
    characterisation, the model's figures, the logic's band and code on
    the model), then benches/loop.py run(); figures on standard output."""
    import model.characterise as ch
    corner, run_dir = os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_DIR"]
    t0 = time.time()
    try:
        lb = ch.load_module(ROOT / "benches" / "loop.py", "loop_bench")
        lb.stage(1, f"the whole characterisation at {corner} ({os.environ['SIGNOFF_TEMP']} C, "
                    f"{os.environ['SIGNOFF_VDD']} V) and the logic on the model at "
                    f"{ch.FREF_HZ / 1e6:.0f} MHz")
        params = ch.characterise(corner, run_dir)
        ch.emit(ch.model_figures(params, ch.read_pump_table()))
        lines, res = ch.lock_figures(params, run_dir, (ch.FREF_HZ,))
        ch.emit(lines)
        _, band, icp = res[ch.FREF_HZ]
        preset, pt = ch.preset_for(params, band, icp, ch.FREF_HZ)
        (Path(run_dir) / "preset.json").write_text(json.dumps(preset, indent=1) + "\n")
        ch.emit([("preset_band", band), ("preset_icp", icp), ("preset_vt0_v", preset["vt0"]),
                 ("preset_kvco_mhz_v", pt["kvco_hz_v"] / 1e6), ("preset_bw_mhz", pt["bw_hz"] / 1e6),
                 ("preset_pm_deg", pt["pm_deg"]), ("preset_tstop_us", preset["tstop_s"] * 1e6),
                 ("model_settle_us", preset["model_step"]["settle_s"] * 1e6),
                 ("model_overshoot_pct", preset["model_step"]["overshoot_pct"])])
        ch.emit([(str(k), v) for k, v in lb.run(corner, run_dir, preset)])
    except Exception as e:
        ch.log(f"pvt loop: FAILED: {e}")
        return 1
    ch.log(f"pvt loop: done in {time.time() - t0:.0f} s")
    return 0


COLUMNS = {
    "retime": ("window_pos_ps", "window_neg_ps", "q_lock_max_v", "q_out_min_v", "q_tcq_ps", "dly_rise_ps"),
    "pfd": ("reset_pulse_ps", "dead_zone_ps", "monotonic", "slope_zero", "gain_err_pct", "cp_slope_ratio",
            "q0_c15_worst_fc", "up_dn_skew_ps", "fmax_mhz"),
    "div": ("div2_fmin_ghz", "div2_fmax_ghz", "div8_fmax_ghz", "i_div2_ma", "i_div8_ua"),
    "model": ("bw_min_mhz", "bw_max_mhz", "pm_min_deg", "lock_time_us", "f_lo_ghz", "f_hi_ghz",
              "osc_start_max_ns", "osc_window_ns", "vco_start_ns", "vco_settle_ns", "icp_c08_ua",
              "mismatch_max_pct", "reset_pulse_ps", "window_ps", "iref_vco_ua", "iref_cp_ua"),
    "loop": ("preset_band", "preset_icp", "vt0_v", "locked", "phase_error_ps", "spur_fft_dbc",
             "spur_phase_dbc", "spur_dbc", "power_mw", "settle_us", "settle_err_pct", "overshoot_pct",
             "overshoot_err_pct", "gain_est_ratio", "fb_first_period_ns", "vtune_out_of_range_us"),
}


def osc_ends(params_path):
    """(f_lo_ghz, f_hi_ghz) of a characteriser's params.json: the lowest and
    the highest frequency of its sweep (every band and tuning point; the
    oscillator's lowest band is code 15, its frequency rising with vtune);
    PvtError when unreadable or a point has no frequency."""
    try:
        osc = json.loads(Path(params_path).read_text())["osc"]
        f = osc["f_hz"]
        if len(f) != 16 or not all(len(r) == len(osc["vtune_v"]) for r in f):
            raise ValueError("not 16 bands of the sweep's points")
        flat = [float(x) for r in f for x in r]
        if not all(x > 0 for x in flat):
            raise ValueError("a point without a frequency")
        return min(flat) / 1e9, max(flat) / 1e9
    except (OSError, ValueError, KeyError, TypeError, IndexError) as e:
        raise PvtError(f"{params_path}: {e}") from None


def tables(out):
    lines = []
    names = {combo_name(*c): c for c in all_combos()}
    # a loop run at a combination not among the range's ends (e.g. tt/27/1.8)
    for d in sorted(out.iterdir()) if out.is_dir() else []:
        if (d / "loop.json").exists() and d.name not in names:
            try:
                names[d.name] = parse_combo(json.loads((d / "loop.json").read_text())["combo"])
            except (PvtError, ValueError, KeyError):
                pass
    for bench, cols in COLUMNS.items():
        rows = []
        for name, c in names.items():
            rec_path = out / name / f"{bench}.json"
            if not rec_path.exists():
                continue
            rec = json.loads(rec_path.read_text())
            fig = dict(rec["figures"])
            if bench == "model" and rec["ok"]:
                fig["f_lo_ghz"], fig["f_hi_ghz"] = osc_ends(out / name / "model" / "params.json")
            label = f"{c[0]}, {c[1]:g} C, {c[2]:.2f} V"
            if rec["ok"]:
                cells = [f"{fig[k]:.4g}" if k in fig else ("-" if bench == "loop" else "not printed")
                         for k in cols]
            else:
                err = (rec["errors"] or [f"exit {rec['rc']}"])[-1 if bench == "model" else 0]
                cells = [f"FAILED: {err}"] + [""] * (len(cols) - 1)
                if bench == "loop":    # a loop out of lock still prints its figures
                    cells = [f"{fig[k]:.4g}" if k in fig else "" for k in cols]
                    cells[0] = f"FAILED ({err}) " + cells[0]
            if bench == "loop":
                cells.append(f"{rec['seconds'] / 60:.0f}")
            rows.append(f"| {label} | " + " | ".join(cells) + f" | {rec['finished']} |")
        if rows:
            extra = ["wall_min"] if bench == "loop" else []
            lines += [f"### {bench}", "", "| combination | " + " | ".join(cols + tuple(extra)) + " | finished |",
                      "|---" * (len(cols) + len(extra) + 2) + "|"] + rows + [""]
    return "\n".join(lines)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    if (argv or sys.argv[1:])[:1] == ["_loop_bench"]:
        return loop_bench()
    ap.add_argument("what", choices=("headers", "decks", "model", "loop", "table"))
    ap.add_argument("out")
    ap.add_argument("combos", nargs="*")
    ap.add_argument("--bench", action="append")
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--runs", type=int, default=2)
    ap.add_argument("--cells")
    a = ap.parse_args(argv)
    out = Path(a.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        combos = all_combos() if a.combos in ([], ["all"]) else [parse_combo(c) for c in a.combos]
        if a.what == "table":
            print(tables(out))
            return 0
        if a.what == "headers":
            for c in combos:
                print(write_header(out, c))
            return 0
        cells = Path(a.cells) if a.cells else out / "ref" / "spec" / "model" / "typical" / "cells.spice"
        if not cells.exists():
            raise PvtError(f"{cells}: no cells netlist (run signoff sim signoff/slorq.toml model "
                           f"--corner typical --out {out / 'ref'}, or give --cells)")
        if a.what == "decks":
            if not 1 <= a.jobs <= 3:
                raise PvtError("--jobs must be 1 to 3")
            benches = a.bench or list(DECKS)
            # every combination's header first, one after the other: two
            # runs of the pool that need the same process's reference run
            # would otherwise both start it in the same folder
            for c in combos:
                write_header(out, c)
            jobs = [(c, b) for c in combos for b in benches]
            with concurrent.futures.ThreadPoolExecutor(max_workers=a.jobs) as ex:
                recs = list(ex.map(lambda cb: run_block(out, cb[0], cb[1], cells), jobs))
        else:
            if not 1 <= a.runs <= 3:
                raise PvtError("--runs must be 1 to 3")
            if a.what == "loop" and len(combos) != 1:
                raise PvtError("loop takes one combination")
            run = run_loop if a.what == "loop" else run_model
            recs = [run(out, c, cells, a.runs) for c in combos]
    except PvtError as e:
        print(f"pvt: {e}", file=sys.stderr)
        return 2
    return 0 if all(r["ok"] for r in recs) else 1


if __name__ == "__main__":
    sys.exit(main())
