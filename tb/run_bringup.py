#!/usr/bin/env python3
"""The bring-up bench: the C bring-up code (fw/pll_bringup.c) under Verilator
against pll_ctrl and the real-number models with the typical corner's
include (rtl/model/params_typical.svh).

Steps, each of which must succeed or the bench exits non-zero:
  1. fw/pll_bringup.c checked as C99 (gcc -std=c99 -pedantic, syntax only);
  2. verilator --cc --exe --build of fw/test/bringup_top.sv (the logic's
     sources as tb/ivrun.py lists them, the models of rtl/model/files.f)
     with the harness fw/test/bringup_main.cpp and the bring-up code, built
     with g++ into WORK/obj, one job;
  3. the harness run, with the pump table's reset values from
     regmap/pump_table.json (+icp_reset);
  4. its stdout read: only figures `name = number` and `FAIL: case: what`
     lines, `cases` and `failures` among the figures, and one FAIL line for
     each failure.
Prints the FAIL lines and the figures on stdout (the harness's other output,
and the build's, go to stderr and to WORK/*.log). Work folder: $SIGNOFF_DIR,
else build/bringup (or --work).
"""
import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ivrun  # noqa: E402

ROOT = ivrun.ROOT
HARNESS = ["fw/test/bringup_top.sv"]
CXX_SOURCES = ["fw/test/bringup_main.cpp", "fw/pll_bringup.c"]
TOP = "bringup_top"
EXE = "bringup"
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (-?[0-9]+(?:\.[0-9]*)?(?:[eE][-+]?[0-9]+)?)$")
FAIL = re.compile(r"^FAIL: [A-Za-z0-9_]+: \S.*$")
MEM_BYTES = 4 << 30   # address-space bound of the harness's run


class BenchError(Exception):
    pass


def parse(text):
    """(figures, fail lines) of the harness's stdout; raise BenchError on any
    line that is neither, a figure printed twice, missing or non-integer
    cases/failures, or a count of FAIL lines that differs from failures."""
    figs = {}
    fails = []
    for line in text.splitlines():
        s = line.rstrip()
        if not s:
            continue
        m = FIGURE.match(s)
        if m:
            if m.group(1) in figs:
                raise BenchError(f"figure {m.group(1)} printed twice")
            figs[m.group(1)] = float(m.group(2))
        elif FAIL.match(s):
            fails.append(s)
        else:
            raise BenchError(f"unparsed line: {s!r}")
    for name in ("cases", "failures"):
        if name not in figs:
            raise BenchError(f"missing figure: {name}")
        v = figs[name]
        if v < 0 or v != int(v):
            raise BenchError(f"{name} = {v:g} is not a count")
    if len(fails) != int(figs["failures"]):
        raise BenchError(f"failures = {int(figs['failures'])} but {len(fails)} FAIL lines")
    return figs, fails


def _run(cmd, log, **kw):
    r = subprocess.run(cmd, capture_output=True, text=True, **kw)
    Path(log).write_text(" ".join(str(c) for c in cmd) + "\n" + r.stdout + r.stderr)
    return r


def _bound_memory():
    resource.setrlimit(resource.RLIMIT_AS, (MEM_BYTES, MEM_BYTES))


def build(work):
    """Check the code as C99 and build the harness in work/obj; return the executable."""
    for tool in ("verilator", "gcc", "g++", "make"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} not found")
    c99 = _run(["gcc", "-std=c99", "-pedantic", "-Wall", "-Wextra", "-Werror", "-fsyntax-only",
                "-I", str(ROOT / "fw"), str(ROOT / "fw/pll_bringup.c")], work / "c99.log")
    if c99.returncode != 0:
        raise BenchError(f"fw/pll_bringup.c is not clean C99:\n{c99.stdout}{c99.stderr}")
    inc = work / "inc"
    inc.mkdir(parents=True, exist_ok=True)
    params = ROOT / "rtl/model/params_typical.svh"
    if not params.is_file():
        raise BenchError("missing rtl/model/params_typical.svh")
    shutil.copyfile(params, inc / "slorq_params.svh")
    obj = work / "obj"
    if obj.exists():
        shutil.rmtree(obj)     # every run builds from scratch: no cache
    srcs = ivrun.rtl_files() + ivrun.model_files() + [str(ROOT / f) for f in HARNESS]
    for f in HARNESS + CXX_SOURCES + ["fw/pll_bringup.h", "fw/pll_regs.h"]:
        if not (ROOT / f).is_file():
            raise BenchError(f"missing {f}")
    cmd = ["verilator", "--cc", "--exe", "--build", "--timing", "--timescale", "1ns/1fs", "-Wall",
           "-j", "1", "--top-module", TOP, "--Mdir", str(obj), "-o", EXE,
           f"-I{inc}", "-CFLAGS", f"-I{ROOT / 'fw'} -Wall -Wextra"] + srcs + \
          [str(ROOT / f) for f in CXX_SOURCES]
    r = _run(cmd, work / "build.log")
    if r.returncode != 0:
        raise BenchError(f"verilator build failed ({r.returncode}):\n{(r.stdout + r.stderr)[-4000:]}")
    exe = obj / EXE
    if not exe.is_file():
        raise BenchError(f"verilator built no {exe}")
    return exe


def run(exe, work):
    """Run the harness; return its stdout (its stderr is relayed)."""
    r = subprocess.run([str(exe), f"+icp_reset={ivrun.pump_table_hex()}"], capture_output=True, text=True,
                       cwd=work, preexec_fn=_bound_memory)
    (work / "run.log").write_text(r.stdout)
    (work / "run_stderr.log").write_text(r.stderr)
    sys.stderr.write(r.stderr)
    if r.returncode != 0:
        raise BenchError(f"the harness exited with {r.returncode}:\n{r.stdout[-2000:]}")
    return r.stdout


def main(argv=None):
    ap = argparse.ArgumentParser(description="Slorq bring-up bench")
    ap.add_argument("--work", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build/bringup")))
    a = ap.parse_args(argv)
    work = Path(a.work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        t0 = time.monotonic()
        exe = build(work)
        t1 = time.monotonic()
        out = run(exe, work)
        t2 = time.monotonic()
        figs, fails = parse(out)
    except (BenchError, ivrun.BenchError, OSError, KeyError, ValueError) as e:
        print(f"run_bringup: error: {e}", file=sys.stderr)
        return 2
    print(f"run_bringup: build {t1 - t0:.1f} s, run {t2 - t1:.1f} s", file=sys.stderr)
    for line in fails:
        print(line)
    for name, value in figs.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
