"""Compile and run an Icarus bench of the Slorq logic; parse what it prints.

Shared by tb/run_logic.py, tb/run_reset.py and tb/lock_time.py. The logic's
sources are rtl/*.sv in RTL_ORDER; the real-number models are the files that
rtl/model/files.f lists; the corner include is copied into the work folder
as slorq_params.svh. Any compile error, run error, missing figure or line
that is none of the known kinds raises BenchError: a check that can't run
never passes.
"""
import re
import resource
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL_ORDER = ["slorq_regs_pkg.sv", "sync2.sv", "reset_sync.sv", "slorq_regs.sv", "apb_regs.sv",
             "lock_detect.sv", "band_search.sv", "sequencer.sv", "ssc_add.sv", "ssc_dsm.sv", "ssc_profile.sv",
             "ssc_ctrl.sv", "pll_ctrl.sv"]
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (-?[0-9]+(?:\.[0-9]*)?(?:[eE][-+]?[0-9]+)?)$")
# lines a bench may print besides figures
KNOWN = [
    re.compile(r"^FAIL: "),                       # a failed check (counted in failures)
    re.compile(r"^# "),                           # a comment of the bench
    re.compile(r"^(ERROR|WARNING): .*pll_analog_model"),   # the model's assertions (counted by the bench)
    re.compile(r"^\s*Time: [0-9.]+ *(?:[a-z]*s)? +Scope: "),   # Icarus' second line of an assertion
    re.compile(r"^.*: \$finish called at "),       # Icarus' end of run
]


class BenchError(Exception):
    pass


def rtl_files(root=ROOT):
    files = []
    for name in RTL_ORDER:
        p = Path(root) / "rtl" / name
        if not p.is_file():
            raise BenchError(f"missing source rtl/{name}")
        files.append(str(p))
    extra = sorted(set(p.name for p in (Path(root) / "rtl").glob("*.sv")) - set(RTL_ORDER))
    if extra:
        raise BenchError(f"rtl/ holds sources that no bench compiles: {', '.join(extra)} (add them to tb/ivrun.py RTL_ORDER)")
    return files


def model_files(root=ROOT):
    flist = Path(root) / "rtl/model/files.f"
    if not flist.is_file():
        raise BenchError("missing rtl/model/files.f (the real-number models' file list)")
    files = []
    for line in flist.read_text().splitlines():
        line = line.strip()
        if not line or line.startswith("//") or line.startswith("#"):
            continue
        p = Path(root) / line
        if not p.is_file():
            raise BenchError(f"rtl/model/files.f names {line}, which is missing")
        files.append(str(p))
    if not any(Path(f).name == "pll_analog_model.sv" for f in files):
        raise BenchError("rtl/model/files.f does not list pll_analog_model.sv")
    return files


MEM_BYTES = 4 << 30   # address-space bound of a run: a runaway model fails, it does not fill the machine


def _bound_memory():
    resource.setrlimit(resource.RLIMIT_AS, (MEM_BYTES, MEM_BYTES))


def compile_run(work, tb, top, params_svh, plusargs=(), with_models=True):
    """Compile tb with the logic (and the models) in work/ and run it; return its stdout lines.

    The run has no wall-clock bound of its own: each bench bounds itself by
    simulated time (a hang prints a failure and ends the run: tb_logic.sv's
    800 us bound, the others' finite stimulus), and signoff's time-out of
    the bench is the only bound in seconds. A bound in seconds here made a
    verdict depend on how long a run waited for a core on a loaded machine
    (a planted fault's logic bench stopped at 1200 s with every check still
    to come, and the fault read as not caught)."""
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    if params_svh is not None:
        params_svh = Path(params_svh)
        if not params_svh.is_file():
            raise BenchError(f"missing corner include {params_svh}")
        shutil.copyfile(params_svh, work / "slorq_params.svh")
    srcs = rtl_files() + (model_files() if with_models else []) + [str(ROOT / tb)]
    vvp = work / f"{top}.vvp"
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise BenchError("iverilog or vvp not found")
    cmd = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-Wno-implicit-dimensions",
           "-I", str(work), "-I", str(ROOT / "tb"), "-s", top, "-o", str(vvp)] + srcs
    c = subprocess.run(cmd, capture_output=True, text=True)
    (work / "compile.log").write_text(" ".join(cmd) + "\n" + c.stdout + c.stderr)
    if c.returncode != 0:
        raise BenchError(f"iverilog failed ({c.returncode}):\n{c.stdout}{c.stderr}")
    r = subprocess.run(["vvp", "-n", str(vvp)] + list(plusargs), capture_output=True, text=True,
                       cwd=work, preexec_fn=_bound_memory)
    (work / "run.log").write_text(r.stdout + r.stderr)
    if r.returncode != 0:
        raise BenchError(f"vvp failed ({r.returncode}):\n{r.stdout[-3000:]}{r.stderr[-3000:]}")
    if r.stderr.strip():
        raise BenchError(f"vvp wrote to stderr:\n{r.stderr[-3000:]}")
    return r.stdout.splitlines()


def parse(lines, required):
    """Figures (name -> float) of a bench's output, in order; raise on anything unparsed."""
    figs = {}
    for line in lines:
        s = line.rstrip()
        if not s:
            continue
        m = FIGURE.match(s)
        if m:
            if m.group(1) in figs:
                raise BenchError(f"figure {m.group(1)} printed twice")
            figs[m.group(1)] = float(m.group(2))
            continue
        if any(k.match(s) for k in KNOWN):
            continue
        raise BenchError(f"unparsed line: {s!r}")
    missing = [n for n in required if n not in figs]
    if missing:
        raise BenchError(f"missing figures: {', '.join(missing)}")
    return figs


def pump_table_hex(path=ROOT / "regmap/pump_table.json"):
    """The pump table's 16 codes as one 64-bit hex word, band 15 first (read here, not from the RTL)."""
    import json
    data = json.loads(Path(path).read_text())
    codes = data["codes"]
    if len(codes) != 16 or not all(isinstance(c, int) and 1 <= c <= 15 for c in codes):
        raise BenchError(f"{path}: codes must be 16 integers 1..15")
    return "".join(f"{c:X}" for c in reversed(codes))
