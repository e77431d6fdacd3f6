"""Shared by the tests: run a measurement CLI and read its figures."""
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^\s*[A-Za-z_][\w.]*\s*=\s*[-+0-9.]")


def run_module(args, env=None, cwd=ROOT):
    """python3 -m ARGS...; returns (exit status, {figure: value}, stdout, stderr)."""
    p = subprocess.run([sys.executable, "-m"] + [str(a) for a in args], cwd=cwd,
                       capture_output=True, text=True, timeout=60, env=env)
    figs = {}
    for ln in p.stdout.splitlines():
        if FIGURE.match(ln):
            k, v = ln.split("=")
            figs[k.strip()] = float(v)
    return p.returncode, figs, p.stdout, p.stderr
