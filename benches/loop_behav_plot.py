"""Post script of the loop_behav bench: model against behavioural loop, and plot.

Reads, from the run folder ($SIGNOFF_DIR, or the folder given as the first
argument), what benches/loop_behav.sp wrote there:
  loop_behav_params.txt  "key value" lines: the filter values at the corner
                         (r1, c1, c2, r3, c3 from the AC analysis of the lf
                         subcircuit), the bench's loop parameters (c_load,
                         icp, kvco, n, fref) and the simulated settle_s,
                         overshoot_pct and locked
  loop_behav.dat         time, v(vtune), v(e) (phase error as a share of the
                         step), on a 1 ns grid
Computes model/loop.py's step response for the same values (C3 plus the
varactor load) and prints, as figures:
  model_settle_us, model_overshoot_pct, model_bw_mhz, model_pm_deg,
  settle_err_pct, overshoot_err_pct  (|model - behavioural| / behavioural)
With --png FILE it also draws vtune and the phase error against time (the
model's phase error overlaid) into FILE.  Exits non-zero on a missing or
garbled input.
"""

import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from model import loop  # noqa: E402

NEEDED = ("r1", "c1", "c2", "r3", "c3", "c_load", "icp", "kvco", "n", "fref",
          "settle_s", "overshoot_pct", "locked")


def read_params(path):
    vals = {}
    with open(path) as f:
        for ln in f:
            parts = ln.split()
            if not parts:
                continue
            if len(parts) != 2:
                raise ValueError(f"{path}: garbled line {ln!r}")
            v = float(parts[1])
            if not math.isfinite(v):
                raise ValueError(f"{path}: {parts[0]} is not finite")
            vals[parts[0]] = v
    missing = [k for k in NEEDED if k not in vals]
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)} "
                         "(the bench did not settle or did not finish)")
    return vals


def read_wave(path):
    d = np.loadtxt(path, skiprows=1)
    if d.ndim != 2 or d.shape[1] < 3 or d.shape[0] < 10:
        raise ValueError(f"{path}: expected columns time, vtune, e")
    if not np.all(np.isfinite(d)):
        raise ValueError(f"{path}: non-finite values")
    return d[:, 0], d[:, 1], d[:, 2]


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("run_dir", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    ap.add_argument("--png", default=None)
    a = ap.parse_args(argv)
    if not a.run_dir:
        ap.error("no run folder (argument or $SIGNOFF_DIR)")
    p = read_params(os.path.join(a.run_dir, "loop_behav_params.txt"))
    t, vt, e = read_wave(os.path.join(a.run_dir, "loop_behav.dat"))
    vals = (p["r1"], p["c1"], p["c2"], p["r3"], p["c3"] + p["c_load"])
    icp, kvco, n = p["icp"], p["kvco"], p["n"]
    tm, em = loop.step_response(icp, kvco, n, *vals, t_stop=t[-1], points=20001)
    ts_m, os_m = loop.settling(tm, em)
    bw = loop.bandwidth_3db(icp, kvco, n, *vals)
    pm = loop.phase_margin(icp, kvco, n, *vals)
    ts_b = p["settle_s"]
    os_b = p["overshoot_pct"] / 100.0
    if ts_b <= 0 or os_b <= 0:
        raise ValueError("behavioural settle or overshoot is not positive")
    print(f"model_settle_us = {ts_m * 1e6:.4f}")
    print(f"model_overshoot_pct = {os_m * 100:.3f}")
    print(f"model_bw_mhz = {bw / 1e6:.4f}")
    print(f"model_pm_deg = {pm:.3f}")
    print(f"settle_err_pct = {abs(ts_m - ts_b) / ts_b * 100:.3f}")
    print(f"overshoot_err_pct = {abs(os_m - os_b) / os_b * 100:.3f}")
    if a.png:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
        fig, (ax1, ax2) = plt.subplots(2, 1, figsize=(6.4, 4.6), sharex=True)
        ax1.plot(t * 1e6, vt, lw=1.0, color="C0")
        ax1.set_ylabel("vtune [V]")
        ax1.grid(alpha=0.3)
        ax1.set_title("Loop on behavioural blocks, 0.1 UI reference phase step",
                      fontsize=9)
        ax2.plot(t * 1e6, e * 100, lw=1.0, color="C1", label="behavioural bench")
        ax2.plot(tm * 1e6, em * 100, lw=0.9, ls="--", color="k",
                 label="model/loop.py")
        ax2.axhspan(-2, 2, color="0.85", zorder=0, label="2 % band")
        ax2.set_ylabel("phase error [% of step]")
        ax2.set_xlabel("time [us]")
        ax2.grid(alpha=0.3)
        ax2.legend(fontsize=8)
        fig.tight_layout()
        fig.savefig(a.png, dpi=80)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError) as exc:
        print(f"loop_behav_plot: {exc}", file=sys.stderr)
        sys.exit(1)
