#!/usr/bin/env python3
"""Lock time of the Slorq logic on the real-number model at one reference.

    run(params_dir, fref_hz, work_dir) -> {"lock_time_us", "band", "icp", "cal_fail", "locked", ...}

compiles the logic (rtl/) with the models (rtl/model/files.f) in Icarus,
with params_dir/slorq_params.svh as the corner include, runs
tb/tb_lock_time.sv (enable to lock, band search included) at fref_hz and
parses its figures (FIGS: also vtune and the oscillator's error at the end,
and the phase error on which the loop closed with vtune's extremes after
it). A run with no lock within 40 us reports lock_time_us = 40 and locked =
0; a model assertion (model_errors > 0) is a failure.

CLI: python3 tb/lock_time.py --params-dir D --fref-hz F --work W prints the
figures as `name = value`; exits non-zero on any failure (compile, run,
unparsed output, a model assertion, no lock).
"""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ivrun  # noqa: E402

FIGS = ["lock_time_us", "band", "icp", "cal_fail", "locked", "vtune_v", "fosc_err_ppm",
        "release_err_ns", "vtune_max_v", "vtune_min_v", "model_errors"]


def run(params_dir, fref_hz, work_dir):
    if not (1e6 < float(fref_hz) < 1e9):
        raise ivrun.BenchError(f"reference {fref_hz} Hz is not a frequency in Hz")
    lines = ivrun.compile_run(work_dir, "tb/tb_lock_time.sv", "tb_lock_time",
                              Path(params_dir) / "slorq_params.svh",
                              plusargs=[f"+fref_hz={float(fref_hz):.6f}"])
    figs = ivrun.parse(lines, FIGS)
    if figs["model_errors"] != 0:
        raise ivrun.BenchError(f"{int(figs['model_errors'])} assertion errors in pll_analog_model "
                               f"(see {Path(work_dir) / 'run.log'})")
    out = {k: figs[k] for k in FIGS}
    for k in ("band", "icp", "cal_fail", "locked"):
        out[k] = int(out[k])
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--params-dir", required=True)
    ap.add_argument("--fref-hz", required=True, type=float)
    ap.add_argument("--work", required=True)
    a = ap.parse_args(argv)
    try:
        res = run(a.params_dir, a.fref_hz, a.work)
    except (ivrun.BenchError, OSError) as e:
        print(f"lock_time: error: {e}", file=sys.stderr)
        return 2
    for k, v in res.items():
        print(f"{k} = {v:g}" if isinstance(v, float) else f"{k} = {v}")
    return 0 if res["locked"] == 1 and res["cal_fail"] == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
