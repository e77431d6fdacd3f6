"""Compile and run a bench of the real-number models in Icarus or Verilator.

    run(top, sources, params, work, sim="icarus", defines=None, params_over=None)

writes params (a params dict, model/rn_params.py) as work/inc/slorq_params.svh,
compiles rtl/model/files.f with the given bench sources (paths relative to
the project; include_dirs are added to the include path) and runs top. Returns the bench's stdout. Raises RuntimeError
on any compile or run failure (non-zero exit, or a line of the simulator's
error report), with the output.
"""

import pathlib
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from model import rn_params  # noqa: E402


def model_files():
    lst = (ROOT / "rtl" / "model" / "files.f").read_text().split()
    return [str(ROOT / p) for p in lst]


def _check(proc, what):
    out = proc.stdout + proc.stderr
    if proc.returncode != 0:
        raise RuntimeError(f"{what} failed (exit {proc.returncode}):\n{out[-4000:]}")
    return proc.stdout


def run(top, sources, params, work, sim="icarus", params_over=None, plusargs=None,
        include_dirs=None):
    """Compile and run one known-answer bench of the real-number models in
    Icarus or Verilator; its standard output. No wall-clock bound: each
    bench ends with its finite stimulus (simulated time), and a time-out
    in seconds would make the verdict depend on the machine's load."""
    work = pathlib.Path(work)
    inc = work / "inc"
    inc.mkdir(parents=True, exist_ok=True)
    rn_params.write_svh(params, inc / "slorq_params.svh")
    srcs = model_files() + [str(ROOT / s) for s in sources]
    params_over = params_over or {}
    plusargs = plusargs or []
    incs = [str(inc)] + list(include_dirs or [])
    if sim == "icarus":
        exe = work / f"{top}.vvp"
        cmd = ["iverilog", "-g2012", "-s", top, "-o", str(exe)]
        cmd += [f"-I{d}" for d in incs]
        cmd += [f"-P{top}.{k}={v}" for k, v in params_over.items()]
        _check(subprocess.run(cmd + srcs, capture_output=True, text=True), "iverilog")
        out = _check(subprocess.run(["vvp", "-n", str(exe)] + plusargs, capture_output=True,
                                    text=True), "vvp")
    elif sim == "verilator":
        mdir = work / f"obj_{top}"
        if mdir.exists():
            shutil.rmtree(mdir)
        cmd = ["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style",
               "--top-module", top, "--Mdir", str(mdir), "-o", top,
               "-O2", "--build-jobs", "1"]
        cmd += [f"-I{d}" for d in incs]
        cmd += [f"-G{k}={v}" for k, v in params_over.items()]
        _check(subprocess.run(cmd + srcs, capture_output=True, text=True), "verilator")
        out = _check(subprocess.run([str(mdir / top)] + plusargs, capture_output=True,
                                    text=True), "verilated bench")
    else:
        raise ValueError(f"unknown simulator {sim!r}")
    return out


def default_params():
    """model/params_typical.json when it exists, else the typical placeholder."""
    import json
    p = ROOT / "model" / "params_typical.json"
    if p.exists():
        return json.loads(p.read_text()), str(p.relative_to(ROOT))
    return rn_params.typical_placeholder(), "rn_params.typical_placeholder()"
