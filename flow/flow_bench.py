#!/usr/bin/env python3
"""Bench `flow`: the logic (pll_ctrl) through the stock OpenROAD flow, then
its routed block timed at the slow and the fast corner.

Runs flow/run_flow.sh (every step from the RTL, nothing reused) into
$SIGNOFF_DIR/flow, or build/flow outside signoff, then reads the flow's own
outputs:

* the routed netlist (6_final.v), its extracted parasitics (6_final.spef) and
  the constraints as the flow last wrote them (6_final.sdc), timed in
  OpenSTA once for each corner with that corner's Liberty alone loaded
  (the Liberty files are the flow's own SLOW_LIB_FILES and FAST_LIB_FILES);
* the detailed router's violation count (logs/.../5_2_route.json);
* cell count, area and utilisation (logs/.../6_report.json).

Prints on stdout, one `name = number` a line:
  period_ns, derate_pct, setup_slack_slow_ns, hold_slack_slow_ns,
  setup_slack_fast_ns, hold_slack_fast_ns, route_violations,
  cell_count, area_um2, utilisation_pct
Everything else goes to stderr. NUM_CORES (1 or 2; default 1) is the
flow's thread count: about 11 minutes on one, 7 on two. A step that fails, a missing report or a
line that can't be read stops the bench with a non-zero exit: no figure is
printed for what was not read.

Setup slack is OpenSTA's worst over setup and recovery checks (and the
bounded crossing), hold slack its worst over hold and removal checks, each
over every clock and port path of the constraints.

The timing run ends with OpenSTA's check_setup (unconstrained endpoints,
ports without delays, unclocked registers, loops, ...). Its findings are
judged: each must be one of ACCEPTED_CHECK_SETUP (the port and the reason it
is left so, as flow/constraint.sdc says); any other finding at either corner
(a new unconstrained endpoint, say), or a section that can't be read, fails
the bench.
"""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PLATFORM = "sky130hd"
NICKNAME = "slorq_logic"   # DESIGN_NICKNAME in flow/config.mk
VARIANT = "base"
DESIGN = "pll_ctrl"
LOGIC_CLOCK = "clk"        # the logic's clock in flow/constraint.sdc
CORNERS = ("slow", "fast")
STA_DONE = "SLORQ_STA_DONE"
CHECK_SETUP_MARK = "SLORQ_CHECK_SETUP"   # printed just before check_setup

# check_setup's findings that this design has and accepts: (kind, object) ->
# reason. Kinds as OpenSTA words them, in the singular (see _kind_key).
ACCEPTED_CHECK_SETUP = {
    ("input port missing set_input_delay", "rst_n"):
        "the asynchronous reset: every path from it is false (flow/constraint.sdc)",
    ("output port missing set_output_delay", "pclk"):
        "the logic's clock itself, which leaves for the APB master: no data leaves on it",
    ("unconstrained endpoint", "pclk"):
        "the same clock output: nothing is captured at it",
}

# Figures of the flow's final report (logs/.../6_report.json)
CELL_COUNT_KEY = "finish__design__instance__count__stdcell"
TAP_COUNT_KEY = "finish__design__instance__count__class:tap_cell"
AREA_KEY = "finish__design__instance__area__stdcell"
UTIL_KEY = "finish__design__instance__utilization__stdcell"
ROUTE_KEY = "detailedroute__route__drc_errors"


class BenchError(Exception):
    """A report is missing or can't be read, or a step failed."""


def log(msg):
    print(msg, file=sys.stderr, flush=True)


# ---------------------------------------------------------------- parsers

_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def _finite(text, what):
    try:
        value = float(text)
    except ValueError as exc:
        raise BenchError(f"{what}: not a number: {text!r}") from exc
    # OpenSTA prints a huge value (or INF) where no path is constrained
    if not math.isfinite(value) or abs(value) >= 1e20:
        raise BenchError(f"{what}: no constrained path ({text})")
    return value


def parse_worst_slack(text, check):
    """Worst slack of `check` ('max' for setup, 'min' for hold) from
    OpenSTA's report_worst_slack lines ("worst slack max -0.0124"). Where
    several lines are given (several reports in one log), the least wins.
    A line that starts like one but doesn't parse, or no line, fails."""
    if check not in ("max", "min"):
        raise ValueError(check)
    values = []
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith(f"worst slack {check}"):
            continue
        m = re.fullmatch(rf"worst slack {check}\s+(\S+)", line)
        if not m:
            raise BenchError(f"unreadable slack line: {line!r}")
        values.append(_finite(m.group(1), f"worst slack {check}"))
    if not values:
        raise BenchError(f"no 'worst slack {check}' line in the timing report")
    return min(values)


def parse_clock_period(text, name):
    """Period of clock `name` from this bench's own lines
    "slorq_clock NAME PERIOD" (the timer's get_property ... period, printed
    after timing). One value only; a second, different one fails."""
    found = []
    for line in text.splitlines():
        parts = line.split()
        if not parts or parts[0] != "slorq_clock":
            continue
        if len(parts) != 3:
            raise BenchError(f"unreadable clock line: {line!r}")
        if parts[1] == name:
            found.append(_finite(parts[2], f"period of {name}"))
    if not found:
        raise BenchError(f"no period for clock {name} in the timing report")
    if len(set(found)) != 1:
        raise BenchError(f"clock {name} has several periods: {found}")
    if found[0] <= 0:
        raise BenchError(f"clock {name}: period {found[0]} (not computed)")
    return found[0]


def parse_derate_pct(sdc_text):
    """Derate, in percent, that every cell and net delay gets on both sides,
    from the set_timing_derate lines of an SDC: the least of (late - 1) and
    (1 - early) over cell and net delays. A line with objects (an instance's
    own derate) or -cell_check is left out of the design-wide figure. Fails
    unless early and late are each set for both cell and net delays on
    both clock and data paths."""
    # (side, kind, path) -> factor; a later line overrides an earlier one
    factors = {}
    for raw in sdc_text.splitlines():
        line = raw.split("#", 1)[0].strip()
        if not line.startswith("set_timing_derate"):
            continue
        words = line.split()[1:]
        flags = [w for w in words if w.startswith("-")]
        rest = [w for w in words if not w.startswith("-")]
        sides = [s for s in ("early", "late") if f"-{s}" in flags]
        if len(sides) != 1:
            raise BenchError(f"derate line without one of -early/-late: {raw!r}")
        known = {"-early", "-late", "-cell_delay", "-net_delay", "-cell_check",
                 "-clock", "-data", "-rise", "-fall"}
        unknown = [f for f in flags if f not in known]
        # a negative number would be a flag-like word: refuse it
        if unknown:
            raise BenchError(f"unreadable derate line: {raw!r}")
        if "-cell_check" in flags or "-rise" in flags or "-fall" in flags:
            continue
        if len(rest) != 1:
            if not rest:
                raise BenchError(f"derate line without a factor: {raw!r}")
            continue  # derate of some objects only
        value = _finite(rest[0], "derate factor")
        kinds = [k for k in ("cell", "net") if f"-{k}_delay" in flags] or ["cell", "net"]
        paths = [p for p in ("clock", "data") if f"-{p}" in flags] or ["clock", "data"]
        for k in kinds:
            for p in paths:
                factors[(sides[0], k, p)] = value
    pcts = []
    for side in ("early", "late"):
        for k in ("cell", "net"):
            for p in ("clock", "data"):
                if (side, k, p) not in factors:
                    raise BenchError(f"no {side} derate on {k} delays of {p} paths")
                f = factors[(side, k, p)]
                pcts.append((f - 1.0) * 100 if side == "late" else (1.0 - f) * 100)
    return round(min(pcts), 6)


def _metric(metrics, key, what):
    if key not in metrics:
        raise BenchError(f"{what}: no {key} in the flow's report")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise BenchError(f"{what}: {key} is not a number: {value!r}")
    return value


def load_metrics(text, what):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as exc:
        raise BenchError(f"{what}: not JSON ({exc})") from exc
    if not isinstance(metrics, dict):
        raise BenchError(f"{what}: not a JSON object")
    return metrics


def parse_route_violations(json_text):
    """Violations left by the detailed router (5_2_route.json)."""
    metrics = load_metrics(json_text, "route report")
    value = _metric(metrics, ROUTE_KEY, "route report")
    if value < 0 or int(value) != value:
        raise BenchError(f"route report: {ROUTE_KEY} = {value}")
    return int(value)


def parse_design_figures(json_text):
    """Cell count, area (um^2) and utilisation (%) from the final report
    (6_report.json). The flow counts tap cells among its standard cells
    (fill cells apart): the cell count is the logic's, without them. Area
    and utilisation are the flow's standard-cell figures (tap cells in
    them), utilisation given there as a fraction."""
    metrics = load_metrics(json_text, "final report")
    cells = _metric(metrics, CELL_COUNT_KEY, "final report")
    cells -= _metric(metrics, TAP_COUNT_KEY, "final report")
    area = _metric(metrics, AREA_KEY, "final report")
    util = _metric(metrics, UTIL_KEY, "final report")
    if cells <= 0 or int(cells) != cells or area <= 0 or not 0 < util <= 1:
        raise BenchError(f"final report: cells {cells}, area {area}, utilisation {util}")
    return int(cells), float(area), float(util) * 100


def parse_lib_files(make_output, var):
    """The Liberty list of the flow's variable `var` from `make print-VAR`
    ("VAR: a.lib b.lib")."""
    for line in make_output.splitlines():
        if line.startswith(f"{var}:"):
            files = line[len(var) + 1:].split()
            if not files:
                break
            return files
    raise BenchError(f"the flow gives no {var}")


def check_sta_log(text, corner):
    """The timing run must have reached its end, with no error and no
    constraint dropped for an object it names that isn't there."""
    for line in text.splitlines():
        if re.match(r"\s*(Error|\[ERROR)", line):
            raise BenchError(f"OpenSTA at {corner}: {line.strip()}")
        # a constraint whose object is missing is dropped with a warning
        if line.lstrip().startswith("Warning") and "not found" in line:
            raise BenchError(f"OpenSTA at {corner}: {line.strip()}")
    if STA_DONE not in text:
        raise BenchError(f"OpenSTA at {corner} stopped before its end")


_FINDING = re.compile(r"Warning: There (?:is|are) (\d+) (\S.*)\.")


def _kind_key(kind):
    """A finding's kind with each word's plural s dropped, so that OpenSTA's
    singular ("There is 1 unconstrained endpoint.") and plural ("There are 2
    unconstrained endpoints.") wordings compare equal."""
    return " ".join(w[:-1] if w.endswith("s") and len(w) > 1 else w for w in kind.split())


_ACCEPTED_KEYS = {(_kind_key(k), obj): why for (k, obj), why in ACCEPTED_CHECK_SETUP.items()}


def parse_check_setup(text):
    """check_setup's findings as (kind, object) pairs, from the lines between
    this bench's CHECK_SETUP_MARK line and STA_DONE. Each finding is a line
    "Warning: There is/are N KIND." followed by exactly N indented object
    names. No section, a second one, any other line in it, or a count that
    differs from its names fails."""
    lines = text.splitlines()
    marks = [i for i, l in enumerate(lines) if l.strip() == CHECK_SETUP_MARK]
    if len(marks) != 1:
        raise BenchError(f"{len(marks)} check_setup sections in the timing report, not 1")
    ends = [i for i in range(marks[0] + 1, len(lines)) if lines[i].strip() == STA_DONE]
    if not ends:
        raise BenchError("the check_setup section has no end (the timing run stopped in it)")
    end = ends[0]
    findings = []
    i = marks[0] + 1
    while i < end:
        line = lines[i]
        if not line.strip():
            i += 1
            continue
        m = _FINDING.fullmatch(line.strip())
        if not m or line[:1].isspace():
            raise BenchError(f"check_setup: unreadable line {line!r}")
        count, kind = int(m.group(1)), m.group(2)
        names = []
        i += 1
        while i < end and lines[i][:1].isspace() and lines[i].strip():
            names.append(lines[i].strip())
            i += 1
        if count < 1 or len(names) != count:
            raise BenchError(f"check_setup: {count} {kind} announced, {len(names)} named")
        findings.extend((kind, name) for name in names)
    return findings


def judge_check_setup(findings, corner):
    """Fail on any finding that ACCEPTED_CHECK_SETUP does not list; return
    the count of accepted ones."""
    bad = [(k, o) for k, o in findings if (_kind_key(k), o) not in _ACCEPTED_KEYS]
    if bad:
        listed = "; ".join(f"{k}: {o}" for k, o in bad)
        raise BenchError(f"check_setup at {corner}: {listed} (not among the accepted findings)")
    return len(findings)


# ---------------------------------------------------------------- runs

def sta_script(lib_files, results):
    libs = "\n".join(f"read_liberty {{{f}}}" for f in lib_files)
    return f"""\
{libs}
read_verilog {{{results / '6_final.v'}}}
link_design {DESIGN}
read_sdc {{{results / '6_final.sdc'}}}
read_spef {{{results / '6_final.spef'}}}
set_propagated_clock [all_clocks]
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
foreach c [all_clocks] {{
  puts [format "slorq_clock %s %.6f" [get_name $c] [get_property $c period]]
}}
report_checks -path_delay max -group_path_count 3 -format end
report_checks -path_delay min -group_path_count 3 -format end
report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4
puts {CHECK_SETUP_MARK}
check_setup -verbose
puts {STA_DONE}
"""


def run(cmd, log_path, cwd=None, env=None):
    log(f"flow_bench: {' '.join(str(c) for c in cmd)} (log {log_path})")
    with open(log_path, "w") as fh:
        proc = subprocess.run(cmd, stdout=fh, stderr=subprocess.STDOUT, cwd=cwd, env=env)
    text = Path(log_path).read_text(errors="replace")
    if proc.returncode != 0:
        tail = "\n".join(text.splitlines()[-30:])
        raise BenchError(f"{cmd[0]} exited {proc.returncode}; last lines:\n{tail}")
    return text


def read(path):
    if not path.is_file():
        raise BenchError(f"missing {path}")
    return path.read_text(errors="replace")


def main():
    out = os.environ.get("SIGNOFF_DIR")
    work = (Path(out) / "flow") if out else ROOT / "build" / "flow"
    work.mkdir(parents=True, exist_ok=True)
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise BenchError("FLOW_HOME is not set")
    env = dict(os.environ)
    env.setdefault("NUM_CORES", "1")

    run(["bash", str(ROOT / "flow" / "run_flow.sh"), str(work)], work / "flow.log", env=env)

    sub = Path(PLATFORM) / NICKNAME / VARIANT
    results, logs = work / "results" / sub, work / "logs" / sub
    for name in ("6_final.v", "6_final.sdc", "6_final.spef", "6_final.gds"):
        if not (results / name).is_file():
            raise BenchError(f"the flow left no {name} in {results}")

    figures = {}
    sdc_text = read(results / "6_final.sdc")
    figures["derate_pct"] = parse_derate_pct(sdc_text)

    printed = run(["make", "-s", "-f", f"{flow_home}/Makefile",
                   f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}", f"WORK_HOME={work}",
                   "print-SLOW_LIB_FILES", "print-FAST_LIB_FILES"],
                  work / "lib_files.log", cwd=work, env=env)
    periods = []
    for corner in CORNERS:
        libs = parse_lib_files(printed, f"{corner.upper()}_LIB_FILES")
        for f in libs:
            if not Path(f).is_file():
                raise BenchError(f"missing Liberty {f}")
        log(f"flow_bench: {corner}: {' '.join(libs)}")
        script = work / f"sta_{corner}.tcl"
        script.write_text(sta_script(libs, results))
        text = run(["sta", "-no_splash", "-exit", str(script)], work / f"sta_{corner}.log", cwd=work)
        check_sta_log(text, corner)
        accepted = judge_check_setup(parse_check_setup(text), corner)
        log(f"flow_bench: {corner}: check_setup: {accepted} accepted findings, no other")
        figures[f"setup_slack_{corner}_ns"] = parse_worst_slack(text, "max")
        figures[f"hold_slack_{corner}_ns"] = parse_worst_slack(text, "min")
        periods.append(parse_clock_period(text, LOGIC_CLOCK))
    if len(set(periods)) != 1:
        raise BenchError(f"the corners disagree on the period of {LOGIC_CLOCK}: {periods}")
    figures["period_ns"] = periods[0]

    figures["route_violations"] = parse_route_violations(read(logs / "5_2_route.json"))
    cells, area, util = parse_design_figures(read(logs / "6_report.json"))
    figures["cell_count"] = cells
    figures["area_um2"] = area
    figures["utilisation_pct"] = util

    order = ["period_ns", "derate_pct", "setup_slack_slow_ns", "hold_slack_slow_ns",
             "setup_slack_fast_ns", "hold_slack_fast_ns", "route_violations",
             "cell_count", "area_um2", "utilisation_pct"]
    for name in order:
        value = figures[name]
        text = str(value) if isinstance(value, int) else f"{value:.6g}"
        print(f"{name} = {text}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as exc:
        log(f"flow_bench: FAIL: {exc}")
        sys.exit(1)
