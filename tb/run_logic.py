#!/usr/bin/env python3
"""The logic bench: tb/tb_logic.sv (pll_ctrl closed around pll_analog_model)
in Icarus with the typical corner's include, rtl/model/params_typical.svh.

Prints the bench's figures as `name = number` (cases and failures among
them) and the FAIL lines; exits non-zero when the bench can't be compiled or
run, or prints a line it can't read. Work folder: $SIGNOFF_DIR, else
build/logic/bench (or --work).
"""
import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ivrun  # noqa: E402


def main(argv=None):
    ap = argparse.ArgumentParser(description="Slorq logic bench")
    ap.add_argument("--work", default=os.environ.get("SIGNOFF_DIR", str(ivrun.ROOT / "build/logic/bench")))
    ap.add_argument("--params", default=str(ivrun.ROOT / "rtl/model/params_typical.svh"))
    a = ap.parse_args(argv)
    try:
        lines = ivrun.compile_run(a.work, "tb/tb_logic.sv", "tb_logic", a.params,
                                  plusargs=[f"+icp_reset={ivrun.pump_table_hex()}"])
        figs = ivrun.parse(lines, ["cases", "failures"])
    except (ivrun.BenchError, OSError, KeyError, ValueError) as e:
        print(f"run_logic: error: {e}", file=sys.stderr)
        return 2
    for line in lines:
        if line.startswith("FAIL: "):
            print(line)
    for name, value in figs.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
