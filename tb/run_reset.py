#!/usr/bin/env python3
"""The reset bench: tb/tb_reset.sv (pll_ctrl alone) in Icarus.

Prints unknown_bits and bits_checked; exits non-zero when the test can't be
compiled or run, or prints a line it can't read. Work folder: $SIGNOFF_DIR,
else build/logic/reset (or --work).
"""
import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ivrun  # noqa: E402


def main(argv=None):
    ap = argparse.ArgumentParser(description="Slorq reset test")
    ap.add_argument("--work", default=os.environ.get("SIGNOFF_DIR", str(ivrun.ROOT / "build/logic/reset")))
    a = ap.parse_args(argv)
    try:
        lines = ivrun.compile_run(a.work, "tb/tb_reset.sv", "tb_reset", None, with_models=False)
        figs = ivrun.parse(lines, ["unknown_bits", "bits_checked"])
    except (ivrun.BenchError, OSError) as e:
        print(f"run_reset: error: {e}", file=sys.stderr)
        return 2
    for line in lines:
        if line.startswith("# bit "):
            print(line)
    for name, value in figs.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
