#!/usr/bin/env python3
"""Bench `flow`: the logic (pll_ctrl) through the stock OpenROAD flow, then
its routed block timed at the slow and the fast corner.

Runs flow/run_flow.sh (every step from the RTL, nothing reused) into
$SIGNOFF_DIR/flow, or build/flow outside signoff, then reads the flow's own
outputs:

* the routed block's netlist, its extracted parasitics (6_final.spef) and
  the constraints as the flow last wrote them (6_final.sdc), timed in
  OpenSTA once for each corner with that corner's Liberty alone loaded
  (the Liberty files are the flow's own SLOW_LIB_FILES and FAST_LIB_FILES).
  The netlist timed is not the flow's 6_final.v, which is written without
  the physical-only cells, antenna diodes among them, while 6_final.spef
  keeps a diode's pin on its net (OpenSTA: "instance ANTENNA_1:DIODE not
  found"): it is written here, in the bench's work folder (6_final_timed.v),
  by OpenROAD from the flow's final database 6_final.odb with every
  instance of a cell that has a signal pin; only fill and tap cells (no
  signal pin: no net reaches them, and they have no Liberty cell) are left
  out. Before timing it is checked against the database (each cell's count),
  against 6_final.v (each of its instances in it, of the same cell, and
  nothing more than physical-only cells beside them) and against the SPEF
  (every instance the SPEF's nets connect is in it);
* the detailed router's violation count (logs/.../5_2_route.json);
* cell count, area and utilisation (logs/.../6_report.json).

Prints on stdout, one `name = number` a line:
  period_ns, derate_pct, setup_slack_slow_ns, hold_slack_slow_ns,
  setup_slack_fast_ns, hold_slack_fast_ns, route_violations,
  cell_count, area_um2, utilisation_pct
Everything else goes to stderr. NUM_CORES (1 or 2; default 1) is the
flow's thread count: with the spread-spectrum mode's logic (about 5,600
cells) the whole bench took 20 minutes on one (19.5 to 19.7 of them the
flow's; two were not run on it). A step that fails, a missing report or a
line that can't be read stops the bench with a non-zero exit: no figure is
printed for what was not read.

Setup slack is OpenSTA's worst over setup and recovery checks (and the
bounded crossing), hold slack its worst over hold and removal checks, each
over every clock and port path of the constraints.

Before timing, every timing exception (set_false_path, set_max_delay,
set_min_delay, set_multicycle_path, set_clock_groups) of the flow's
constraints (each flow/*.sdc, and the flow's own 6_final.sdc) is read in
OpenSTA on the timed netlist with those commands wrapped, so that each
records the objects it was given; then the timing endpoints that each one
covers are listed from the netlist (get_fanout from its -from objects'
outputs, or every endpoint without -from, met with its -through pins'
fanout and its -to objects; a clock stands for its registers and the ports
delayed on it; set_clock_groups covers what each group's registers reach in
every other group's). OpenSTA reports no endpoint under an exception, so an
over-broad one would hide a real path: each exception must cover at least
one endpoint, and every endpoint it covers must be the D pin of a named
synchroniser's first flop (the sync2 instances of the RTL, as
tb/cdc_check.py finds them: INSTANCE.meta), the reset pin of a reset
synchroniser's flop (a reset_sync instance, which takes a reset from any
domain and releases it on its own clock), or the D pin of a register
that tb/cdc_check.py lists as a quasi-static crossing's destination, under
an exception whose every -from object is a listed source register of that
crossing; unless every object of its -from is an asynchronous input of
ASYNC_INPUTS (each with its reason).
Anything else fails the bench, as does an object that can't be resolved.

The timing run ends with OpenSTA's check_setup (unconstrained endpoints,
ports without delays, unclocked registers, loops, ...). Its findings are
judged: each must be one of ACCEPTED_CHECK_SETUP (the port and the reason it
is left so, as flow/constraint.sdc says); any other finding at either corner
(a new unconstrained endpoint, say), or a section that can't be read, fails
the bench.
"""

import fnmatch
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

# timing exceptions: the inputs from which every path may be left untimed
ASYNC_INPUTS = {
    "rst_n": "the asynchronous reset: it asserts every reset at once and its release reaches each "
             "domain's registers only through that domain's reset_sync (flow/constraint.sdc, rtl/pll_ctrl.sv)",
}
EXCEPTION_COMMANDS = ("set_false_path", "set_max_delay", "set_min_delay", "set_multicycle_path",
                      "set_clock_groups")
EXC_DONE = "SLORQ_EXC_DONE"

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


# ---------------------------------------------------------------- exceptions

EXCEPTIONS_TCL = r"""
# Each timing exception records the objects it was given (then runs as
# usual); each set_input_delay / set_output_delay records its clock's ports.
# (No {*} in the wrappers' bodies: OpenSTA reads each caller's command text
# as a list to find the SDC's line.)
set ::slorq_exc {}
array set ::slorq_in {}
array set ::slorq_out {}
foreach cmd {%(commands)s} {
  rename $cmd ::slorq_orig_$cmd
  proc $cmd {args} [format {lappend ::slorq_exc [list %%s $args]; return [uplevel 1 [linsert $args 0 ::slorq_orig_%%s]]} $cmd $cmd]
}
foreach cmd {set_input_delay set_output_delay} {
  rename $cmd ::slorq_orig_$cmd
  proc $cmd {args} [format {slorq_delay %%s $args; return [uplevel 1 [linsert $args 0 ::slorq_orig_%%s]]} $cmd $cmd]
}
proc slorq_type {o} {
  if {[regexp {^_[0-9a-f]+_p_([A-Za-z]+)$} $o -> t]} { return $t }
  return ""
}
# objects of an argument (nested lists of objects, or names)
proc slorq_flat {x} {
  set out {}
  foreach e $x {
    if {[slorq_type $e] ne ""} {
      lappend out $e
    } elseif {[llength $e] > 1} {
      set out [concat $out [slorq_flat $e]]
    } elseif {$e ne ""} {
      set found [concat [get_clocks -quiet $e] [get_ports -quiet $e] [get_cells -quiet $e] [get_pins -quiet $e]]
      if {$found eq ""} { puts "slorq_exc_error unresolved object $e" }
      set out [concat $out $found]
    }
  }
  return $out
}
proc slorq_delay {cmd arglist} {
  set clk ""
  for {set i 0} {$i < [llength $arglist]} {incr i} {
    if {[lindex $arglist $i] eq "-clock"} { set clk [get_name [lindex [slorq_flat [lindex $arglist [incr i]]] 0]] }
  }
  if {$clk eq ""} { return }
  foreach o [slorq_flat [lindex $arglist end]] {
    if {[slorq_type $o] eq "Port"} {
      if {$cmd eq "set_input_delay"} { lappend ::slorq_in($clk) $o } else { lappend ::slorq_out($clk) $o }
    }
  }
}
proc slorq_name {o} {
  if {[slorq_type $o] eq "Clock"} { return [get_name $o] }
  return [get_full_name $o]
}
# the pins and ports where paths from objs start
proc slorq_starts {objs} {
  set s {}
  foreach o $objs {
    switch -- [slorq_type $o] {
      Port { lappend s $o }
      Pin {
        if {[get_property $o is_register_clock]} {
          set s [concat $s [get_pins -of_objects [get_cells -of_objects $o] -filter "direction == output"]]
        } else { lappend s $o }
      }
      Instance { set s [concat $s [get_pins -of_objects $o -filter "direction == output"]] }
      Clock {
        set s [concat $s [all_registers -clock $o -output_pins]]
        if {[info exists ::slorq_in([get_name $o])]} { set s [concat $s $::slorq_in([get_name $o])] }
      }
      default { puts "slorq_exc_error unsupported start object [slorq_type $o] $o" }
    }
  }
  return $s
}
# the endpoints that objs name
proc slorq_ends {objs} {
  set e {}
  foreach o $objs {
    switch -- [slorq_type $o] {
      Port - Pin { lappend e $o }
      Instance {
        foreach p [get_pins -of_objects $o -filter "direction == input"] {
          if {![get_property $p is_register_clock]} { lappend e $p }
        }
      }
      Clock {
        set e [concat $e [all_registers -clock $o -data_pins] [all_registers -clock $o -async_pins]]
        if {[info exists ::slorq_out([get_name $o])]} { set e [concat $e $::slorq_out([get_name $o])] }
      }
      default { puts "slorq_exc_error unsupported end object [slorq_type $o] $o" }
    }
  }
  return $e
}
proc slorq_fanout_names {starts} {
  set n {}
  if {[llength $starts] == 0} { return $n }
  foreach p [get_fanout -from $starts -endpoints_only -flat] { dict set n [slorq_name $p] 1 }
  return $n
}
proc slorq_names_of {objs} {
  set n {}
  foreach o $objs { dict set n [slorq_name $o] 1 }
  return $n
}
proc slorq_meet {a b} {
  set out {}
  foreach k [dict keys $a] { if {[dict exists $b $k]} { dict set out $k 1 } }
  return $out
}
proc slorq_report {n cmd froms ends} {
  puts "slorq_exc $n $cmd"
  foreach o $froms { puts "slorq_exc_from $n [slorq_type $o] [slorq_name $o]" }
  foreach k [lsort [dict keys $ends]] { puts "slorq_exc_end $n $k" }
  puts "slorq_exc_count $n [dict size $ends]"
}
proc slorq_cover {} {
  set all [slorq_names_of [concat [all_registers -data_pins] [all_registers -async_pins] [all_outputs]]]
  set n 0
  foreach exc $::slorq_exc {
    incr n
    lassign $exc cmd arglist
    set from {}; set to {}; set thru {}; set groups {}; set has_to 0
    for {set i 0} {$i < [llength $arglist]} {incr i} {
      set a [lindex $arglist $i]
      switch -- $a {
        -from - -rise_from - -fall_from { set from [concat $from [slorq_flat [lindex $arglist [incr i]]]] }
        -to - -rise_to - -fall_to { set has_to 1; set to [concat $to [slorq_flat [lindex $arglist [incr i]]]] }
        -through - -rise_through - -fall_through { lappend thru [slorq_flat [lindex $arglist [incr i]]] }
        -group { lappend groups [slorq_flat [lindex $arglist [incr i]]] }
        -name - -comment { incr i }
        default {}
      }
    }
    if {$cmd eq "set_clock_groups"} {
      set ends {}
      foreach ga $groups {
        set ra [slorq_fanout_names [slorq_starts $ga]]
        foreach gb $groups {
          if {$gb eq $ga} { continue }
          foreach k [dict keys [slorq_meet $ra [slorq_names_of [slorq_ends $gb]]]] { dict set ends $k 1 }
        }
      }
      slorq_report $n $cmd [eval concat $groups] $ends
      continue
    }
    if {[llength $from]} { set ends [slorq_fanout_names [slorq_starts $from]] } else { set ends $all }
    foreach t $thru { set ends [slorq_meet $ends [slorq_fanout_names $t]] }
    if {$has_to} { set ends [slorq_meet $ends [slorq_names_of [slorq_ends $to]]] }
    slorq_report $n $cmd $from $ends
  }
}
"""


def exceptions_script(lib_files, netlist, sdc):
    libs = "\n".join(f"read_liberty {{{f}}}" for f in lib_files)
    tcl = EXCEPTIONS_TCL % {"commands": " ".join(EXCEPTION_COMMANDS)}
    return f"""\
{libs}
read_verilog {{{netlist}}}
link_design {DESIGN}
{tcl}
read_sdc {{{sdc}}}
slorq_cover
puts {EXC_DONE}
puts {STA_DONE}
"""


def parse_exceptions(text):
    """The exceptions' coverage from the lines of EXCEPTIONS_TCL: a list of
    dicts (n, cmd, froms [(kind, name)], ends [names]). An error line, a
    malformed line, an exception whose count differs from its endpoints, or
    no end mark fails."""
    if EXC_DONE not in text.split():
        raise BenchError("the exceptions' run stopped before its end")
    excs = {}
    for line in text.splitlines():
        if not line.startswith("slorq_exc"):
            continue
        parts = line.split()
        tag = parts[0]
        if tag == "slorq_exc_error":
            raise BenchError(f"exceptions: {' '.join(parts[1:])}")
        if len(parts) < 3 or not parts[1].isdigit():
            raise BenchError(f"exceptions: unreadable line {line!r}")
        n = int(parts[1])
        if tag == "slorq_exc":
            if len(parts) != 3 or n in excs:
                raise BenchError(f"exceptions: unreadable line {line!r}")
            excs[n] = {"n": n, "cmd": parts[2], "froms": [], "ends": [], "count": None}
            continue
        if n not in excs:
            raise BenchError(f"exceptions: a line of an unannounced exception: {line!r}")
        e = excs[n]
        if tag == "slorq_exc_from" and len(parts) == 4:
            e["froms"].append((parts[2], parts[3]))
        elif tag == "slorq_exc_end" and len(parts) == 3:
            e["ends"].append(parts[2])
        elif tag == "slorq_exc_count" and len(parts) == 3 and parts[2].isdigit():
            e["count"] = int(parts[2])
        else:
            raise BenchError(f"exceptions: unreadable line {line!r}")
    for e in excs.values():
        if e["count"] is None or e["count"] != len(e["ends"]):
            raise BenchError(f"exceptions: exception {e['n']} ({e['cmd']}): {e['count']} endpoints "
                             f"announced, {len(e['ends'])} listed")
    return [excs[n] for n in sorted(excs)]


def sync_first_stage(endpoint, syncs):
    """Is `endpoint` (INSTANCE/PIN) the D pin of a named synchroniser's first
    flop (SYNC.meta, a bit of it, with the flow's cell suffix)?"""
    inst, _, pin = endpoint.rpartition("/")
    if pin != "D":
        return False
    return any(re.fullmatch(re.escape(s) + r"\.meta(\[\d+\])?(\$\S*)?", inst) for s in syncs)


_CELL_SUFFIX = re.compile(r"(\[\d+\])?\$_[A-Z0-9_]+_$")


def register_of(name):
    """The RTL register of a flow's flop instance (or a pin of it): the
    instance name without its pin, bit index and cell suffix
    (u_ssc.qs_inc[3]$_DFFE_PN0P_/D -> u_ssc.qs_inc)."""
    inst = name.rpartition("/")[0] if "/" in name else name
    return _CELL_SUFFIX.sub("", inst)


def quasi_static_ok(endpoint, froms, quasi):
    """Is endpoint, under an exception from froms, a listed quasi-static
    crossing: every -from object a register that quasi lists as a source
    whose destination pattern matches the endpoint's register?"""
    if not froms or endpoint.rpartition("/")[2] != "D":
        return False
    dest = register_of(endpoint)
    for kind, name in froms:
        if kind not in ("Instance", "Pin"):
            return False
        src = register_of(name)
        if not any(s == src and fnmatch.fnmatchcase(dest, d) for s, d in quasi):
            return False
    return True


def reset_sync_pin(endpoint, resets):
    """Is endpoint the asynchronous reset pin of a named reset synchroniser's
    flop (RESET.r1 or RESET.rst_n_sync, a reset_sync instance)?"""
    inst, _, pin = endpoint.rpartition("/")
    if pin not in ("RESET_B", "SET_B"):
        return False
    return any(re.fullmatch(re.escape(r) + r"\.(r1|rst_n_sync)(\$\S*)?", inst) for r in resets)


def judge_exceptions(excs, syncs, where, quasi=(), resets=()):
    """Fail unless each exception covers an endpoint and every endpoint it
    covers is a synchroniser's first flop, the reset pin of a reset
    synchroniser's flop (resets: the reset_sync instances, which take a
    reset from any domain and release it on their own clock), or a listed
    quasi-static
    crossing's destination with every -from object a listed source of it
    (quasi: (source register, destination pattern) pairs), or it starts only
    at inputs of ASYNC_INPUTS. Returns one line a exception."""
    if not syncs:
        raise BenchError("no synchroniser in the RTL: nothing for an exception to end at")
    lines = []
    for e in excs:
        names = [n for _, n in e["froms"]]
        froms = ", ".join(names[:3]) + (f" and {len(names) - 3} more" if len(names) > 3 else "")
        what = f"{where}: {e['cmd']} #{e['n']} (from {froms or 'everything'})"
        if not e["ends"]:
            raise BenchError(f"{what} covers no endpoint (its objects name nothing that it could time)")
        if e["froms"] and all(k == "Port" and n in ASYNC_INPUTS for k, n in e["froms"]):
            lines.append(f"{what}: {len(e['ends'])} endpoints, from an asynchronous input "
                         f"({ASYNC_INPUTS[e['froms'][0][1]]})")
            continue
        kinds = {"synchronisers' first flops": 0, "reset synchronisers' resets": 0,
                 "listed quasi-static crossings": 0}
        bad = []
        for p in e["ends"]:
            if sync_first_stage(p, syncs):
                kinds["synchronisers' first flops"] += 1
            elif reset_sync_pin(p, resets):
                kinds["reset synchronisers' resets"] += 1
            elif quasi_static_ok(p, e["froms"], quasi):
                kinds["listed quasi-static crossings"] += 1
            else:
                bad.append(p)
        if bad:
            shown = ", ".join(bad[:8]) + (f" and {len(bad) - 8} more" if len(bad) > 8 else "")
            raise BenchError(f"{what} covers {len(bad)} endpoints that are no synchroniser's first flop, no "
                             f"reset synchroniser's reset and no listed quasi-static crossing: {shown}")
        lines.append(f"{what}: {len(e['ends'])} endpoints: " +
                     ", ".join(f"{n} {k}" for k, n in kinds.items() if n))
    return lines


def _cdc():
    sys.path.insert(0, str(ROOT / "tb"))
    import cdc_check  # noqa: E402
    return cdc_check


def rtl_synchronisers(work, module=None):
    """The RTL's sync2 instances (or those of `module`: reset_sync), as
    tb/cdc_check.py reads the logic."""
    cdc_check = _cdc()
    try:
        hier, _ = cdc_check.run_yosys(cdc_check.logic_rtl(ROOT), DESIGN, work)
        inst = cdc_check.instances(hier, DESIGN)
    except cdc_check.CheckError as exc:
        raise BenchError(f"the RTL's synchronisers: {exc}") from exc
    return sorted(p for p, m in inst.items() if m == (module or cdc_check.SYNC_MODULE))


def rtl_reset_synchronisers(work):
    return rtl_synchronisers(work, _cdc().RESET_SYNC_MODULE)


def quasi_static_crossings():
    """(source register, destination pattern) of the crossing check's listed
    quasi-static crossings (tb/cdc_check.py CROSSINGS)."""
    return [(c[0], c[2]) for c in _cdc().CROSSINGS if c[4] == "quasi-static"]


def check_exceptions(lib_files, netlist, sdc_files, syncs, work, quasi=(), resets=()):
    """Each SDC of sdc_files read on netlist in its own OpenSTA run; its
    exceptions judged (judge_exceptions). Returns the verdict lines."""
    if not sdc_files:
        raise BenchError("no constraints to read")
    lines = []
    for i, sdc in enumerate(sdc_files):
        sdc = Path(sdc)
        if not sdc.is_file():
            raise BenchError(f"missing {sdc}")
        script = Path(work) / f"exceptions_{i}.tcl"
        script.write_text(exceptions_script(lib_files, netlist, sdc))
        text = run(["sta", "-no_splash", "-exit", str(script)], Path(work) / f"exceptions_{i}.log", cwd=work)
        check_sta_log(text, f"exceptions of {sdc.name}")
        lines.extend(judge_exceptions(parse_exceptions(text), syncs, sdc.name, quasi, resets))
    return lines


# ---------------------------------------------------------------- the timed netlist

NETLIST_DONE = "SLORQ_NETLIST_DONE"
TIMED_NETLIST = "6_final_timed.v"   # written in the bench's work folder
# LEF classes of the cells that the flow's 6_final.v leaves out (the stock
# flow's find_physical_only_masters: -remove_cells of its write_verilog)
PHYSICAL_ONLY_TYPES = ("COVER", "COVER_BUMP", "RING", "PAD_SPACER", "CORE_FEEDTHROUGH",
                       "CORE_SPACER", "CORE_ANTENNACELL", "CORE_WELLTAP", "ENDCAP*")


def netlist_script(odb, out):
    """OpenROAD: the routed block's netlist from the final database, every
    instance of a cell with a signal pin kept (an antenna diode among them);
    only cells without any signal pin (fill, tap) are left out, since no net
    of the SPEF can reach them. Prints each instantiated master as
    "slorq_master NAME LEF_CLASS SIGNAL_PINS INSTANCES"."""
    return f"""\
read_db {{{odb}}}
set block [ord::get_db_block]
array set slorq_n {{}}
foreach inst [$block getInsts] {{ incr slorq_n([[$inst getMaster] getName]) }}
set slorq_pinless {{}}
foreach lib [[ord::get_db] getLibs] {{
  foreach m [$lib getMasters] {{
    set name [$m getName]
    set sig 0
    foreach t [$m getMTerms] {{
      if {{[lsearch -exact {{POWER GROUND}} [$t getSigType]] < 0}} {{ incr sig }}
    }}
    if {{$sig == 0}} {{ lappend slorq_pinless $name }}
    if {{[info exists slorq_n($name)]}} {{ puts "slorq_master $name [$m getType] $sig $slorq_n($name)" }}
  }}
}}
write_verilog {{{out}}} -remove_cells $slorq_pinless
puts {NETLIST_DONE}
"""


def parse_netlist_masters(text):
    """{master: (lef_class, signal_pins, instances)} from the lines of
    netlist_script. No end mark, an error line, a malformed or repeated line,
    or no master fails."""
    if NETLIST_DONE not in text.split():
        raise BenchError("the netlist's run stopped before its end")
    masters = {}
    for line in text.splitlines():
        if re.match(r"\s*(Error|\[ERROR)", line):
            raise BenchError(f"the netlist's run: {line.strip()}")
        if not line.startswith("slorq_master"):
            continue
        parts = line.split()
        if len(parts) != 5 or not parts[3].isdigit() or not parts[4].isdigit() or parts[1] in masters \
                or int(parts[4]) < 1:
            raise BenchError(f"the netlist's run: unreadable line {line!r}")
        masters[parts[1]] = (parts[2], int(parts[3]), int(parts[4]))
    if not masters:
        raise BenchError("the netlist's run named no cell")
    return masters


_VERILOG_NOT_CELLS = {"module", "endmodule", "input", "output", "inout", "wire", "reg", "assign",
                      "supply0", "supply1", "tri"}
_VERILOG_INST = re.compile(r"\s*([A-Za-z_][\w$]*)\s+(\\\S+|[A-Za-z_][\w$]*)\s*\(")


def parse_verilog_instances(text):
    """{instance: cell} of a flat netlist as OpenROAD writes it (one
    instance a statement, its cell, name and '(' on its first line; an
    escaped name without its backslash). A name given twice, or no
    instance, fails."""
    insts = {}
    for line in text.splitlines():
        m = _VERILOG_INST.match(line)
        if not m or m.group(1) in _VERILOG_NOT_CELLS:
            continue
        name = m.group(2)[1:] if m.group(2).startswith("\\") else m.group(2)
        if name in insts:
            raise BenchError(f"netlist: instance {name} given twice")
        insts[name] = m.group(1)
    if not insts:
        raise BenchError("netlist: no instance")
    return insts


def _spef_unescape(name):
    return re.sub(r"\\(.)", r"\1", name)


def parse_spef_instances(text):
    """The instances that the SPEF's nets connect (*I entries of the *CONN
    sections), names mapped through *NAME_MAP and unescaped. An entry
    without a pin, an unmapped *N, or no net fails."""
    names = {}
    insts = set()
    nets = 0
    section = None
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("//"):
            continue
        if line.startswith("*NAME_MAP"):
            section = "map"
            continue
        if line.startswith("*D_NET"):
            nets += 1
        word = line.split()[0]
        if section == "map":
            if re.fullmatch(r"\*\d+", word) and len(line.split()) == 2:
                names[word] = _spef_unescape(line.split()[1])
                continue
            section = None
        if word == "*I":
            parts = line.split()
            if len(parts) < 3 or ":" not in parts[1]:
                raise BenchError(f"SPEF: unreadable connection {line!r}")
            inst = parts[1].rpartition(":")[0]
            if re.fullmatch(r"\*\d+", inst):
                if inst not in names:
                    raise BenchError(f"SPEF: {inst} is not in the name map ({line!r})")
                inst = names[inst]
            else:
                inst = _spef_unescape(inst)
            insts.add(inst)
    if not nets:
        raise BenchError("SPEF: no net")
    return insts


def _physical_only(lef_class):
    return any(fnmatch.fnmatchcase(lef_class, p) for p in PHYSICAL_ONLY_TYPES)


def judge_timed_netlist(masters, timed, flow, spef):
    """The timed netlist (timed: {instance: cell}) against the database's
    masters (parse_netlist_masters), the flow's 6_final.v (flow) and the
    instances of the SPEF: every instance of a cell with a signal pin is in
    it and no other; each instance of 6_final.v is in it, of the same cell;
    what it holds beyond 6_final.v is of physical-only cells (an antenna
    diode); every instance of the SPEF is in it. Returns the lines to log."""
    counts = {}
    for cell in timed.values():
        counts[cell] = counts.get(cell, 0) + 1
    for cell, n in sorted(counts.items()):
        if cell not in masters:
            raise BenchError(f"timed netlist: {n} instances of {cell}, a cell the database does not hold")
    for name, (lef_class, sig, n) in sorted(masters.items()):
        got = counts.get(name, 0)
        want = n if sig else 0
        if got != want:
            raise BenchError(f"timed netlist: {got} instances of {name} ({lef_class}, {sig} signal pins), "
                             f"the database has {n}" + ("" if sig else ": a cell without signal pins is left out"))
    for inst, cell in sorted(flow.items()):
        if timed.get(inst) != cell:
            raise BenchError(f"timed netlist: the flow's instance {inst} ({cell}) is "
                             + (f"a {timed[inst]} in it" if inst in timed else "not in it"))
    extra = {}
    for inst in sorted(set(timed) - set(flow)):
        cell = timed[inst]
        if not _physical_only(masters[cell][0]):
            raise BenchError(f"timed netlist: {inst} ({cell}, {masters[cell][0]}) is not in the flow's "
                             "netlist and is no physical-only cell")
        extra.setdefault(cell, []).append(inst)
    missing = sorted(spef - set(timed))
    if missing:
        shown = ", ".join(missing[:8]) + (f" and {len(missing) - 8} more" if len(missing) > 8 else "")
        raise BenchError(f"timed netlist: {len(missing)} instances of the SPEF are not in it: {shown}")
    left = {n: m for n, m in masters.items() if not m[1]}
    lines = [f"{len(timed)} instances, every one of the SPEF's {len(spef)}; beyond the flow's netlist: "
             + (", ".join(f"{len(v)} {c} ({', '.join(v[:4])}{' ...' if len(v) > 4 else ''})"
                          for c, v in sorted(extra.items())) or "none"),
             "left out, without a signal pin: "
             + (", ".join(f"{m[2]} {n}" for n, m in sorted(left.items())) or "none")]
    return lines


# ---------------------------------------------------------------- runs

def sta_script(lib_files, results, netlist):
    """The timing run of one corner: netlist (the timed netlist, with every
    instance of the SPEF) with the flow's 6_final.sdc and 6_final.spef."""
    libs = "\n".join(f"read_liberty {{{f}}}" for f in lib_files)
    return f"""\
{libs}
read_verilog {{{netlist}}}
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
        try:
            proc = subprocess.run(cmd, stdout=fh, stderr=subprocess.STDOUT, cwd=cwd, env=env)
        except OSError as exc:
            raise BenchError(f"{cmd[0]} did not start: {exc}") from exc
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
    for name in ("6_final.odb", "6_final.v", "6_final.sdc", "6_final.spef", "6_final.gds"):
        if not (results / name).is_file():
            raise BenchError(f"the flow left no {name} in {results}")

    # the netlist that is timed: written from the final database with every
    # cell that has a signal pin (6_final.v leaves the antenna diodes out,
    # whose pins 6_final.spef keeps)
    timed = work / TIMED_NETLIST
    timed.unlink(missing_ok=True)   # never one of an earlier run
    script = work / "timed_netlist.tcl"
    script.write_text(netlist_script(results / "6_final.odb", timed))
    masters = parse_netlist_masters(run(["openroad", "-no_splash", "-exit", str(script)],
                                        work / "timed_netlist.log", cwd=work))
    for line in judge_timed_netlist(masters, parse_verilog_instances(read(timed)),
                                    parse_verilog_instances(read(results / "6_final.v")),
                                    parse_spef_instances(read(results / "6_final.spef"))):
        log(f"flow_bench: timed netlist {timed.name}: {line}")

    figures = {}
    sdc_text = read(results / "6_final.sdc")
    figures["derate_pct"] = parse_derate_pct(sdc_text)

    printed = run(["make", "-s", "-f", f"{flow_home}/Makefile",
                   f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}", f"WORK_HOME={work}",
                   "print-SLOW_LIB_FILES", "print-FAST_LIB_FILES"],
                  work / "lib_files.log", cwd=work, env=env)
    # the timing exceptions, on the routed netlist with the first corner's Liberty
    syncs = rtl_synchronisers(work)
    resets = rtl_reset_synchronisers(work)
    log(f"flow_bench: the RTL's synchronisers: {', '.join(syncs)}; reset synchronisers: {', '.join(resets)}")
    exc_libs = parse_lib_files(printed, f"{CORNERS[0].upper()}_LIB_FILES")
    sdc_files = sorted((ROOT / "flow").glob("*.sdc")) + [results / "6_final.sdc"]
    for line in check_exceptions(exc_libs, timed, sdc_files, syncs, work,
                                 quasi_static_crossings(), resets):
        log(f"flow_bench: exception {line}")

    periods = []
    for corner in CORNERS:
        libs = parse_lib_files(printed, f"{corner.upper()}_LIB_FILES")
        for f in libs:
            if not Path(f).is_file():
                raise BenchError(f"missing Liberty {f}")
        log(f"flow_bench: {corner}: {' '.join(libs)}")
        script = work / f"sta_{corner}.tcl"
        script.write_text(sta_script(libs, results, timed))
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
