#!/usr/bin/env python3
"""Slorq transistor loop bench: signoff's command bench `loop`.

For the corner that signoff names (SIGNOFF_CORNER), it builds the whole
transistor deck: the corner's models ($SIGNOFF_HEADER), the leaf blocks as
signoff hands them over ($SIGNOFF_NETLIST), the analog top
analog/pll_analog.spice, and the bench benches/loop.sp, with the preset of
that corner (band code, pump code, vtune, reference phase). It runs ngspice
in $SIGNOFF_DIR twice: a first run of 38 ns with no reference edge
measures the delay from the divider's reset release to its second feedback
edge (the first of its steady sequence: the first period after the release
is short), so that the second, the closed-loop run, can place the
reference's edges a tenth of a period after that sequence's. It then
measures the recorded waveforms with the project's
measurement code (meas.lock, meas.spur, meas.power) and prints the
specification's figures (section 4) as `name = number`:

  locked, phase_error_ps   over the final 32 reference cycles
  spur_fft_dbc             largest reference sideband in the tank's spectrum
  spur_dbc                 the spur formula: the pump current's harmonics
                           (from the loop run) with KVCO at the locked
                           tuning voltage and |Zf| at n fref (from a second
                           deck, benches/loop_spur.sp, at the same corner)
  power_mw                 mean supply power over the same cycles

If vtune leaves the tuning range (by more than 0.1 V) the run ends there,
and the bench prints locked = 0 and the time it left (vtune_out_of_range_us)
only.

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
# The run ends early when vtune leaves the oscillator's tuning range (0.4 to
# 1.4 V, osc bench) by more than 0.1 V: no lock is possible out there.
VT_STOP = (0.3, 1.5)


def supply():
    """The corner's supply, as signoff gives it."""
    return float(os.environ["SIGNOFF_VDD"])


def bits(code, width=4):
    return [(code >> k) & 1 for k in range(width)]


def build_deck(corner, run_dir, tstop, fb_delay, name="loop_run.sp"):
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
    # fb_delay: from the divider's release to its second feedback edge, the
    # first of its steady sequence; the reference's second edge comes a
    # tenth of a period after it (see benches/loop.sp)
    tref0 = TREL + fb_delay + 0.1 * tref - tref
    vt0 = p["vt0"]
    preset = [
        f"* preset for corner {corner} (written by benches/loop.py)",
        ".param " + " ".join(f"band_b{k}={v}" for k, v in enumerate(b)),
        ".param " + " ".join(f"icp_b{k}={v}" for k, v in enumerate(c)),
        f".param vt0={vt0} trel={TREL:.6e} tref0={tref0:.6e}",
        f".csparam tstep={TSTEP:.6e}",
        f".csparam tstop={tstop:.6e}",
        f".csparam vt_stop_lo={VT_STOP[0]} vt_stop_hi={VT_STOP[1]}",
        # the loop filter's nodes all sit at vtune in lock; the tank starts
        # from a small imbalance
        f".ic v(vtune)={vt0} v(xpll.icp)={vt0} " + " ".join(
            f"v(xpll.xlf.{n})={vt0}" for n in LF_NODES),
        ".ic v(xpll.tp)=1.0 v(xpll.tn)=0.8",
        # both PFD flops clear (their dynamic nodes bu, bd high)
        f".ic v(xpll.xpfd.bu)={supply()} v(xpll.xpfd.bd)={supply()}",
    ]
    deck = "\n".join([title, f".include {header}", f".include {netlist}",
                      f".include {ROOT / 'analog' / 'pll_analog.spice'}"]
                     + preset + [rest])
    path = Path(run_dir) / name
    path.write_text(deck)
    return path


# the loop filter's inner nodes (analog/lf.spice), preset to vt0
LF_NODES = ["n1"]
# the first run, which measures the time from the divider's reset release to
# its second rising output edge, stops this long after the release (the
# first edge comes within 8 ns of it, the second 7 of the divider's input
# cycles later)
TPRE = 18e-9


def run_ngspice(deck, run_dir, log_name):
    """Run one deck in the run folder; its log's text, or exit on a failure."""
    with open(Path(run_dir) / log_name, "w") as log:
        r = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, stdout=log,
                           stderr=subprocess.STDOUT)
    text = (Path(run_dir) / log_name).read_text(errors="replace")
    if r.returncode != 0 or ngspice_errors(text):
        sys.stderr.write(text[-3000:])
        raise SystemExit(f"loop: ngspice failed (see {log_name} in the run folder)")
    return text


def measure_fb_delay(corner, run_dir):
    """Time from the divider's reset release to the second rising mid-swing
    edge of fb, from a short run of the same deck with no reference edge
    (the reference's first edge is put after the run's end)."""
    from meas.edges import crossings
    from meas.wave import read_wrdata
    deck = build_deck(corner, run_dir, TREL + TPRE, 2 * TPRE, "loop_pre.sp")
    run_ngspice(deck, run_dir, "ngspice_pre.log")
    w = read_wrdata(Path(run_dir) / "loop.txt")
    e = crossings(w.time, w["fb"], supply() / 2)
    e = e[e > TREL]
    if len(e) < 2:
        raise SystemExit("loop: the divider gave fewer than two feedback edges in the first run")
    (Path(run_dir) / "loop.txt").rename(Path(run_dir) / "loop_pre.txt")
    return float(e[1]) - TREL


def ngspice_errors(logtext):
    """ngspice's error lines in a log (its messages start with 'Error' or
    'ERROR', or hold 'error:'); the deck's title, echoed as 'Circuit: ...',
    is not one."""
    bad = []
    for line in logtext.splitlines():
        s = line.strip()
        if s.startswith("Circuit:"):
            continue
        if s.lower().startswith("error") or "error:" in s.lower():
            bad.append(s)
    return bad


def spur_figures(corner, run_dir, data):
    """The spur formula's figures (the Slorq specification, section 4, loop.spur_dbc).

    The pump's output current (column icp) comes from the loop run; KVCO at
    the locked tuning voltage and |Zf| at 1, 2, 3 times fref from the second
    deck, benches/loop_spur.sp, run at the same corner with the same blocks.
    """
    import numpy as np
    from meas.spur import last_periods
    from meas.wave import read_wrdata
    w = read_wrdata(data)
    t_a, t_b = last_periods(w.time, FREF, CYCLES)
    sel = (w.time >= t_a) & (w.time <= t_b)
    vt_lock = float(np.mean(w["vtune"][sel]))
    p = PRESET[corner]
    body = (ROOT / "benches" / "loop_spur.sp").read_text()
    title, rest = body.split("\n", 1)
    deck = "\n".join([
        title, f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}",
        f"* preset for corner {corner} (written by benches/loop.py)",
        ".param " + " ".join(f"band_b{k}={v}" for k, v in enumerate(bits(p["band"]))),
        f".param vt_lock={vt_lock:.6f}", rest])
    path = Path(run_dir) / "loop_spur_run.sp"
    path.write_text(deck)
    with open(Path(run_dir) / "ngspice_spur.log", "w") as log:
        r = subprocess.run(["ngspice", "-b", path.name], cwd=run_dir, stdout=log,
                           stderr=subprocess.STDOUT)
    text = (Path(run_dir) / "ngspice_spur.log").read_text(errors="replace")
    fig = {}
    for line in text.splitlines():
        if " = " in line and line.split(" = ", 1)[0].strip() in (
                "kvco_lock_hz_v", "zf1_ohm", "zf2_ohm", "zf3_ohm"):
            k, v = line.split(" = ", 1)
            fig[k.strip()] = float(v)
    if r.returncode != 0 or len(fig) != 4 or ngspice_errors(text):
        sys.stderr.write(text[-3000:])
        raise SystemExit("loop: the oscillator-gain and filter-impedance deck failed "
                         "(see ngspice_spur.log in the run folder)")
    out = figures_from(["meas.spur", "formula", str(data), "--fref-hz", str(FREF),
                        "--periods", str(CYCLES), "--zf-ohm", str(fig["zf1_ohm"]),
                        str(fig["zf2_ohm"]), str(fig["zf3_ohm"]),
                        "--kvco-hz-v", str(fig["kvco_lock_hz_v"])], run_dir)
    out.update(fig)
    out["vt_lock_v"] = vt_lock
    return out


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
    # vtune carries the tank's 4 GHz through the varactors: drawn faint, with
    # its mean over each reference period (between successive ref edges)
    import numpy as np
    from meas.lock import ref_edges
    re = ref_edges(t, d["ref"])
    tm = 0.5 * (re[:-1] + re[1:])
    vm = [np.mean(d["vtune"][(t >= a) & (t < b)]) for a, b in zip(re[:-1], re[1:])]
    fig, ax = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    ax[0].plot(t * 1e6, d["vtune"], lw=0.3, color="0.75")
    ax[0].plot(tm * 1e6, vm, lw=1.0)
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
    t0 = time.time()
    fb_delay = measure_fb_delay(corner, run_dir)
    deck = build_deck(corner, run_dir, TSTOP, fb_delay)
    run_ngspice(deck, run_dir, "ngspice.log")
    wall = time.time() - t0
    data = Path(run_dir) / "loop.txt"
    if not data.exists():
        raise SystemExit("loop: ngspice wrote no loop.txt")
    t_end = record_end(data)
    if t_end < TSTOP - 2 * TSTEP:
        # the run stopped where vtune left the tuning range (benches/loop.sp)
        print("locked = 0")
        print(f"vtune_out_of_range_us = {t_end * 1e6:.4f}")
        sys.stderr.write(f"loop: vtune left {VT_STOP[0]} to {VT_STOP[1]} V at "
                         f"{t_end * 1e6:.4f} us and the run ended there; the loop is "
                         "not in lock, and no other figure is computed\n")
        try:
            plot(run_dir, data)
        except Exception as e:  # a short record may hold too few edges to draw
            sys.stderr.write(f"loop: no lock_transient.png: {e}\n")
    else:
        for line in measure(corner, run_dir, data):
            print(line)
    print(f"fb_delay_ns = {fb_delay * 1e9:.3f}")
    print(f"sim_time_us = {t_end * 1e6:.3f}")
    # wall time is not a figure (it depends on the machine): standard error
    sys.stderr.write(f"loop: wall time of the closed-loop run {wall:.0f} s\n")


def record_end(data):
    """The last time of a wrdata record (its first column)."""
    last = None
    with open(data) as f:
        for line in f:
            if line.strip():
                last = line
    try:
        return float(last.split()[0])
    except (AttributeError, ValueError, IndexError):
        raise SystemExit(f"loop: no time in the last line of {data}")


def measure(corner, run_dir, data):
    """The figures of a finished loop run (its record `data`), as lines."""
    lock = figures_from(["meas.lock", str(data), "--n", str(N), "--cycles", str(CYCLES)], run_dir)
    fft = figures_from(["meas.spur", "fft", str(data), "--fref-hz", str(FREF), "--n", str(N),
                        "--periods", str(CYCLES)], run_dir)
    pwr = figures_from(["meas.power", str(data), "--vdd", os.environ["SIGNOFF_VDD"],
                        "--periods", str(CYCLES)], run_dir)
    plot(run_dir, data)
    lines = [f"locked = {int(lock['locked'])}",
             f"phase_error_ps = {lock['phase_error_ps']:.3f}",
             f"pe_pp_ps = {lock['pe_pp_ps']:.3f}",
             f"fosc_err_ppm = {lock['fosc_err_ppm']:.3f}",
             f"spur_fft_dbc = {fft['spur_fft_dbc']:.2f}",
             f"power_mw = {pwr['power_mw']:.3f}"]
    if not lock["locked"]:
        # the spur formula is defined in lock (KVCO and |Zf| at the locked
        # tuning voltage): out of lock spur_dbc is not printed, and its rows
        # get no value, which fails them
        sys.stderr.write("loop: not locked, so spur_dbc (defined in lock) is not computed\n")
        return lines
    spur = spur_figures(corner, run_dir, data)
    lines += [f"spur_dbc = {spur['spur_dbc']:.2f}"]
    lines += [f"spur_k{k}_dbc = {spur[f'spur_k{k}_dbc']:.2f}" for k in (1, 2, 3)]
    lines += [f"vt_lock_v = {spur['vt_lock_v']:.4f}",
              f"kvco_lock_mhz_v = {spur['kvco_lock_hz_v'] / 1e6:.2f}"]
    lines += [f"zf{k}_ohm = {spur[f'zf{k}_ohm']:.2f}" for k in (1, 2, 3)]
    return lines


if __name__ == "__main__":
    main()
