#!/usr/bin/env python3
"""Slorq transistor loop bench: signoff's command bench `loop`.

For the corner that signoff names (SIGNOFF_CORNER), it builds the whole
transistor deck: the corner's models ($SIGNOFF_HEADER), the leaf blocks as
signoff hands them over ($SIGNOFF_NETLIST), the analog top
analog/pll_analog.spice, and the bench benches/loop.sp, with the preset of
that corner (band code, pump code, vtune, reference phase). It runs ngspice
in $SIGNOFF_DIR, then measures the recorded waveforms with the project's
measurement code (meas.lock, meas.spur, meas.power) and prints the
specification's figures (section 4) as `name = number`:

  locked, phase_error_ps   over the final 32 reference cycles
  spur_fft_dbc             largest reference sideband in the tank's spectrum
  power_mw                 mean supply power over the same cycles

It also writes lock_transient.png (vtune and phase error against time) in
the run folder; `make plots` copies the typical corner's into docs/img/.
It exits non-zero when the simulation or a measurement fails, and prints no
figure then.
"""
import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

FREF = 125e6
N = 32
CYCLES = 32          # the final reference cycles that the figures cover

# Preset of each corner: band code, pump code, and the vtune at which that
# band runs at 32 x 125 MHz = 4.0 GHz, read off the oscillator bench (osc)
# at that corner. The loop starts there, so that it settles from the phase
# error alone (plus the small residual frequency error of the preset).
PRESET = {
    "typical": {"band": 7, "icp": 8, "vt0": 1.024},
}

# Simulation: a fixed step of 4.8 ps (52 points a 4.0 GHz cycle, trap) and a
# fixed stop time; nothing here is bounded by wall-clock time.
TSTEP = 4.8e-12
TSTOP = 1.6e-6
# A shorter stop time for development runs only (never set by CI or signoff).
if os.environ.get("LOOP_DEV_TSTOP_US"):
    TSTOP = float(os.environ["LOOP_DEV_TSTOP_US"]) * 1e-6
TREL = 20e-9         # divider reset released once the tank has started


def bits(code, width=4):
    return [(code >> k) & 1 for k in range(width)]


def build_deck(corner, run_dir):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    if corner not in PRESET:
        raise SystemExit(f"loop: no preset for corner {corner}")
    p = PRESET[corner]
    body = (ROOT / "benches" / "loop.sp").read_text()
    title, rest = body.split("\n", 1)
    b = bits(p["band"])
    c = bits(p["icp"])
    tref = 1.0 / FREF
    # the first ref edge after the release sits a tenth of a period ahead of
    # the first feedback edge expected from the divider (see benches/loop.sp)
    tref0 = TREL + FB_DELAY - 0.1 * tref
    vt0 = p["vt0"]
    preset = [
        f"* preset for corner {corner} (written by benches/loop.py)",
        ".param " + " ".join(f"band_b{k}={v}" for k, v in enumerate(b)),
        ".param " + " ".join(f"icp_b{k}={v}" for k, v in enumerate(c)),
        f".param vt0={vt0} trel={TREL:.6e} tref0={tref0:.6e}",
        f".csparam tstep={TSTEP:.6e}",
        f".csparam tstop={TSTOP:.6e}",
        # the loop filter's nodes all sit at vtune in lock; the tank starts
        # from a small imbalance
        f".ic v(vtune)={vt0} v(xpll.icp)={vt0} " + " ".join(
            f"v(xpll.xlf.{n})={vt0}" for n in LF_NODES),
        ".ic v(xpll.tp)=1.0 v(xpll.tn)=0.8",
    ]
    deck = "\n".join([title, f".include {header}", f".include {netlist}",
                      f".include {ROOT / 'analog' / 'pll_analog.spice'}"]
                     + preset + [rest])
    path = Path(run_dir) / "loop_run.sp"
    path.write_text(deck)
    return path


# the loop filter's inner nodes (analog/lf.spice), preset to vt0
LF_NODES = ["n1"]
# time from the divider's reset release to its first rising output edge,
# measured on this bench at typical
FB_DELAY = 7.06e-9


def figures_from(cmd, run_dir):
    """Run a measurement CLI, return its `name = number` lines as a dict."""
    r = subprocess.run([sys.executable, "-m"] + cmd, cwd=ROOT, capture_output=True,
                       text=True, env=dict(os.environ, PYTHONPATH=str(ROOT)))
    if r.returncode != 0:
        sys.stderr.write(r.stdout + r.stderr)
        raise SystemExit(f"loop: measurement {' '.join(cmd)} failed")
    out = {}
    for line in r.stdout.splitlines():
        if " = " in line:
            k, v = line.split(" = ", 1)
            out[k.strip()] = float(v)
    return out


def plot(run_dir, data_path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from meas.wave import read_wrdata
    from meas.lock import phase_error_series
    d = read_wrdata(data_path)
    t = d["time"]
    te, pe = phase_error_series(t, d["ref"], d["fb"])
    fig, ax = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    ax[0].plot(t * 1e6, d["vtune"], lw=0.8)
    ax[0].set_ylabel("vtune (V)")
    ax[1].plot(te * 1e6, pe * 1e12, ".-", ms=2, lw=0.6)
    ax[1].set_ylabel("phase error (ps)")
    ax[1].set_xlabel("time (us)")
    ax[0].set_title(f"Slorq loop on transistors, {os.environ.get('SIGNOFF_CORNER')} "
                    "corner (schematic)", fontsize=9)
    for a in ax:
        a.grid(True, lw=0.3)
    fig.tight_layout()
    fig.savefig(Path(run_dir) / "lock_transient.png", dpi=90)


def main():
    corner = os.environ.get("SIGNOFF_CORNER")
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not corner or not run_dir:
        raise SystemExit("loop: SIGNOFF_CORNER and SIGNOFF_DIR must be set (run through signoff)")
    deck = build_deck(corner, run_dir)
    t0 = time.time()
    with open(Path(run_dir) / "ngspice.log", "w") as log:
        r = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, stdout=log,
                           stderr=subprocess.STDOUT)
    wall = time.time() - t0
    logtext = (Path(run_dir) / "ngspice.log").read_text(errors="replace")
    data = Path(run_dir) / "loop.txt"
    if r.returncode != 0 or not data.exists() or "rror" in logtext.replace("errors=", ""):
        sys.stderr.write(logtext[-3000:])
        raise SystemExit("loop: ngspice failed (see ngspice.log in the run folder)")
    lock = figures_from(["meas.lock", str(data), "--n", str(N), "--cycles", str(CYCLES)], run_dir)
    fft = figures_from(["meas.spur", "fft", str(data), "--fref-hz", str(FREF), "--n", str(N),
                        "--periods", str(CYCLES)], run_dir)
    pwr = figures_from(["meas.power", str(data), "--vdd", os.environ["SIGNOFF_VDD"],
                        "--fref-hz", str(FREF), "--periods", str(CYCLES)], run_dir)
    plot(run_dir, data)
    print(f"locked = {int(lock['locked'])}")
    print(f"phase_error_ps = {lock['phase_error_ps']:.3f}")
    print(f"pe_pp_ps = {lock['pe_pp_ps']:.3f}")
    print(f"fosc_err_ppm = {lock['fosc_err_ppm']:.3f}")
    print(f"spur_fft_dbc = {fft['spur_fft_dbc']:.2f}")
    print(f"power_mw = {pwr['power_mw']:.3f}")
    print(f"sim_time_us = {TSTOP * 1e6:.3f}")
    print(f"wall_time_s = {wall:.0f}")


if __name__ == "__main__":
    main()
