"""Known-answer benches of the real-number models, in Icarus and Verilator.

Each bench (tb/model/tb_rn_*.sv) runs with the parameters of
tests/cases/rn/params_known.json and prints one `ok`/`FAIL` line a check,
then `checks = N` and `failures = N`. This runner compiles and runs every
bench in each simulator asked for and prints, per bench and simulator,
`<bench>_<sim>_failures = N` and `..._checks = N`, then `failures = N`
(the sum; a bench that does not compile, crashes, or prints no totals
counts as one failure) and `cases = N`.

    python3 tb/model/run_tests.py [--sim icarus,verilator] [--work DIR] [bench ...]

Exits non-zero when any check failed or any bench could not run.
"""

import argparse
import json
import pathlib
import re
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import rn_sim  # noqa: E402

BENCHES = ["vco", "lf", "pfdcp", "retime", "checks", "hold"]
KNOWN = rn_sim.ROOT / "tests" / "cases" / "rn" / "params_known.json"


def run_bench(name, sim, params, work):
    top = f"tb_rn_{name}"
    plus = ["+verilator+error+limit+1000"] if sim == "verilator" else []
    out = rn_sim.run(top, [f"tb/model/{top}.sv"], params, pathlib.Path(work) / f"{name}_{sim}",
                     sim=sim, plusargs=plus, include_dirs=[str(HERE)])
    m_c = re.findall(r"^checks = (\d+)$", out, re.M)
    m_f = re.findall(r"^failures = (\d+)$", out, re.M)
    if len(m_c) != 1 or len(m_f) != 1:
        raise RuntimeError(f"{top} ({sim}): no totals in its output:\n{out[-2000:]}")
    for ln in out.splitlines():
        if ln.startswith("FAIL"):
            print(f"{name} ({sim}): {ln}", file=sys.stderr)
    n_c, n_f = int(m_c[0]), int(m_f[0])
    n_ok = len(re.findall(r"^ok ", out, re.M))
    n_bad = len(re.findall(r"^FAIL ", out, re.M))
    if n_ok + n_bad != n_c or n_bad != n_f:
        raise RuntimeError(f"{top} ({sim}): totals disagree with its check lines")
    return n_c, n_f


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("benches", nargs="*", default=BENCHES)
    ap.add_argument("--sim", default="icarus,verilator")
    ap.add_argument("--work", default="build/rn_tests")
    a = ap.parse_args(argv)
    params = json.loads(KNOWN.read_text())
    total_f, cases = 0, 0
    for sim in a.sim.split(","):
        for b in a.benches:
            if b not in BENCHES:
                print(f"run_tests: unknown bench {b}", file=sys.stderr)
                return 2
            try:
                n_c, n_f = run_bench(b, sim, params, a.work)
            except (RuntimeError, OSError) as e:
                print(f"run_tests: {e}", file=sys.stderr)
                n_c, n_f = 0, 1
            print(f"{b}_{sim}_checks = {n_c}")
            print(f"{b}_{sim}_failures = {n_f}")
            total_f += n_f
            cases += n_c
    print(f"failures = {total_f}")
    print(f"cases = {cases}")
    return 1 if total_f else 0


if __name__ == "__main__":
    sys.exit(main())
