#!/usr/bin/env python3
"""Slorq transistor loop bench: a phase step from the lock voltage, and the figures.

run(corner, run_dir, preset) simulates the whole transistor deck at one
corner and returns the figures as (name, value) pairs. The preset comes from
the characteriser (model/characterise.py, the `loop` bench), which measures
the blocks at the same corner and runs the loop model first:

  preset = {"band": code 0..15, "icp": code 1..15, "vt0": lock voltage (V),
            "fref_hz": reference (Hz), "tstop_s": run length after the step (s),
            "kvco_hz_v": the band's characterised slope at vt0 (Hz/V),
            "model_step": {"settle_s": s, "overshoot_pct": %}}

The deck is the corner's models ($SIGNOFF_HEADER), the leaf blocks as
signoff hands them over ($SIGNOFF_NETLIST), the analog top
analog/pll_analog.spice and the bench benches/loop.sp. ngspice runs in
run_dir:

1. The oscillator's settling run (benches/loop_spur.sp, mode 1): the
   oscillator with its tank load at vt0 for TSETTLE; the means of its
   nodes over the last TKEEP preset the loop's oscillator (.ic), so that
   its varactor bias starts settled and its tank at its oscillating mean.
   It reads only the preset's band, vt0 and reference (settle_preset): the
   characteriser runs it beside the last part of the preset and hands it
   over (run(start=...)), and it is run here again if that is not this
   preset's.
2. The first run, the pump disabled, no reference edge: the feedback's
   first two rising edges after the divider's release at TREL (the first
   period after the release is short: docs/failures/loop-divider-first-
   period.md) and the oscillator's frequency. If that is more than
   VT_TOL_PPM from N fref, vt0 moves (steps with the preset's slope) and the first run is
   repeated, up to VT_TRIES runs: the loop starts at the deck's own lock
   voltage (vt0_v; the preset's is vt0_preset_v).
3. The probe: the closed-loop deck (pump enabled) with the whole run's stop
   time, ended just after its first feedback edge, with no reference edge
   before: the closed loop's own first edge, which the CML dividers' start
   (a race over one tank cycle) may put a few tank cycles from the first
   run's (docs/failures/loop-divider-start-differs.md). The reference is
   placed from it; the second pair from it and the first run's first
   period.
4. The closed loop, from the lock voltage (vtune and every filter node at
   vt0, the pump enabled and biased from t = 0), the reference's first two
   edges T/10 after the feedback's first two, then its steady train: a
   pure phase step of a tenth of a reference period at t_step (the
   feedback's first edge). It stops tstop_s after the first run's first
   edge (within a few tank cycles of t_step), or where vtune leaves the
   tuning range.
5. The oscillator-gain and filter-impedance deck (benches/loop_spur.sp) at
   the locked vtune, for the spur formula.

Figures (the Slorq specification, section 4, and this bench's own):

  locked, phase_error_ps, pe_pp_ps, fosc_err_ppm   final 32 reference cycles
  spur_fft_dbc (and _k1.._k3)    reference sidebands in the tank's spectrum
  spur_phase_dbc                 the same, of the tank's phase alone
  spur_dbc (and spur_k1.._k3)    the spur formula, from the pump current's
                                 harmonics (column icp), KVCO at the locked
                                 vtune and |Zf| at n fref
  power_mw                       mean power from the board's source (the
                                 package's wires and the IP's own wiring
                                 included) over the final cycles
  settle_us, overshoot_pct       the transistors' step response (meas.step)
  model_rec_settle_us, model_rec_overshoot_pct   the loop model at the
                                 preset, sampled at the record's reference
                                 edges over the same span and read by the
                                 same routine (step_figures)
  settle_err_pct, overshoot_err_pct   |model - transistors| / transistors,
                                 of those two readings
  gain_est_ratio, bw_est_mhz, model_bw_mhz   the record's loop gain over the
                                 model's (a fit of the model's response to
                                 the record), and the bandwidth it gives
                                 beside the model's own
  charge_balance_pct             the pump probe against the filter's charge
                                 and the oscillator's tuning-input current
                                 (meas.charge balance); worse than 2 %, the
                                 figures made from icp (pump_gain_ua,
                                 spur_dbc) are not printed
  charge_probe_pc, charge_filter_pc, charge_vco_pc, charge_swing_pc
  pump_gain_ua (pump_gain_small_ua)   pump charge per reference cycle
                                 against that cycle's phase error
                                 (meas.charge gain; |error| <= 150 ps)
  step_first_ps                  the first edge pair's phase error
  tstop_us, t_step_ns, vt0_v, vt0_preset_v, vt0_runs, start_fosc_err_ppm,
  settle_deck_fosc_err_ppm, fb_first_period_ns, fb_first_shift_ps (the probe's
  first edge less the first run's), sim_time_us

If vtune leaves the tuning range (by more than 0.1 V) the run ends there:
locked = 0 and vtune_out_of_range_us only. A simulation or measurement that
fails raises LoopError (no figure); main() then exits 1.

Progress: each stage (2 to 5 above; the characteriser writes stage 1,
the band's characterisation) writes a line `loop: stage K of 5: ...` to
standard error, which signoff keeps in the bench's log (command.log in its
run folder; `make` shows it as it grows), and each first run its frequency
error. The closed-loop run, about an hour on one core, writes its progress
there too: ngspice prints its simulated time ("Reference value : T") on
standard error about four times a second in batch mode unless the option
norefvalue is set, and signoff's .spiceinit sets it; the closed-loop run
alone gets a copy of that .spiceinit without that line (refvalue_init),
so its log (ngspice.log) carries the simulated time, and
a thread of this bench reads the log's last time every PROGRESS_S and
writes `loop: closed loop at T of TSTOP us simulated ...`. Printing the
time changes nothing that ngspice computes.

Command line, for development (the signoff bench goes through the
characteriser): with SIGNOFF_CORNER, SIGNOFF_DIR, SIGNOFF_HEADER,
SIGNOFF_NETLIST and SIGNOFF_VDD set (signoff sets them),

  python3 benches/loop.py --preset '{"band": 7, "icp": 8, ...}'   (or a file)

or the preset's JSON text in LOOP_PRESET; it prints `name = value` lines.
LOOP_DEV_TSTOP_US shortens the closed-loop run (development only): the deck
keeps the whole run's stop time and is ended at that time by a stop, so
that its start is the whole run's.
"""
import argparse
import json
import math
import os
import subprocess
import sys
import threading
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.spice_run import ngspice_env   # noqa: E402

N = 32
CYCLES = 32          # the final reference cycles that the figures cover
STEP_SHARE = 0.1     # the phase step, as a share of the reference period
# Its direction: the step's first pulses kick vtune by about Icp R1 STEP_SHARE
# times the pump's gain on a moving output (0.75 x 375 uA x 13.96 kohm x 0.1 =
# 0.39 V at code 15), and the band search leaves the lock voltage anywhere
# from about 0.5 to 1.3 V; a step towards the near edge of the 0.4 to 1.4 V
# range would leave it (docs/failures/loop-step-below-range-at-code-15.md).
# So from a lock voltage below VT_MID the reference leads (UP, vtune rises),
# from VT_MID up the feedback leads (DN, vtune falls). The loop model is
# linear: its settling time and overshoot are those of either direction.
VT_MID = 0.9
# Simulation: a fixed step of 5.0 ps (50 points a 4.0 GHz cycle, trap, the
# specification's least) and a fixed stop time from the preset; nothing here
# is bounded by wall-clock time.
TSTEP = 5.0e-12
TREL = 10e-9         # divider reset released once the tank has started
TRISE = 100e-12
# the first run stops this long after the release: the divider's first edge
# comes within 8 ns of it, the second one period later
TPRE = 18e-9
# the probe (the closed-loop deck, pump on, no reference edge yet) ends this
# long after the first run's first feedback edge: the closed loop's first
# edge has been seen within 0.73 ns of it (three tank cycles), and DN, on
# from that edge with no reference to reset it, has drained vtune by little
PROBE_AFTER = 2e-9
TANK_KICK = 0.02     # the tank's starting imbalance (V)
# The oscillator's settling run (benches/loop_spur.sp, mode 1): long enough
# for its slow bias nodes to settle; the means over its last TKEEP preset
# the loop's oscillator. Since the varactor bias was made stiff its gates
# settle with 4 to 8 ns, vtune behind R3 with about 8 ns, and the slowest
# node, the bias block's shared gate line, with about 40 ns (benches/osc.sp's
# header); the model bench's settling after en_vco to 0.1 % is 24 to 36 ns
# (vco_settle_ns). 200 ns is five of the slowest time constants (was 500 ns,
# for the 100 ns of the varactor bias before it was made stiff).
TSETTLE = 200e-9
TKEEP = 10e-9
# vt0 is moved until the first run's oscillator is within VT_TOL_PPM of
# N fref (steps with the characterised slope of the band at vt0, the
# preset's kvco_hz_v, or a secant), in at most VT_TRIES runs
VT_TOL_PPM = 50.0
VT_TRIES = 6
# Where no run comes within VT_TOL_PPM (at fast the estimates of successive
# runs scatter by a few hundred ppm: docs/failures/loop-step-below-range-at-
# code-15.md), the loop starts from the run of least error if that is within
# VT_ACCEPT_PPM: 400 ppm at the oscillator is 50 kHz at the reference, a
# phase excursion of about 25 ps in a 2.5 MHz loop against the step's 800 ps.
# Its error is printed (start_fosc_err_ppm).
VT_ACCEPT_PPM = 400.0
# The closed-loop run ends early when vtune leaves the oscillator's tuning
# range (0.4 to 1.4 V) by more than 0.1 V: no lock is possible out there.
VT_STOP = (0.3, 1.5)
BALANCE_LIMIT_PCT = 2.0
# The package: one bond wire a supply or ground pin (four pins: VDD, VSS,
# VDDA, VSSA; analog/pll_analog.spice), about 1 mm: 1 nH (the usual 1 nH/mm
# of a wire bond) and 50 mohm (25 um gold: 2.44e-8 ohm m x 1 mm / 4.9e-10
# m2). Written into both decks (benches/loop.sp, benches/loop_spur.sp), so
# that the loop and its oscillator's settling and gain runs are fed alike.
LBOND = 1.0e-9
RBOND = 0.05
# The die's back (the substrate) to the board's ground through the package's
# exposed pad (benches/loop.sp's header)
RPADDLE = 10.0
# what the loop deck simulates (signoff/slorq.toml: the pump's [[cell]] takes
# its drawn layout's extraction, every other block its schematic)
NETLIST_TAG = "extracted layout (pump), schematic (other blocks)"


class LoopError(RuntimeError):
    """The loop bench could not make its figures."""


def check_preset(preset):
    """The preset as floats and ints, or LoopError naming what is wrong."""
    try:
        p = {"band": preset["band"], "icp": preset["icp"], "vt0": float(preset["vt0"]),
             "fref_hz": float(preset["fref_hz"]), "tstop_s": float(preset["tstop_s"]),
             "kvco_hz_v": float(preset["kvco_hz_v"]),
             "settle_s": float(preset["model_step"]["settle_s"]),
             "overshoot_pct": float(preset["model_step"]["overshoot_pct"])}
    except (KeyError, TypeError, ValueError) as e:
        raise LoopError(f"loop: the preset lacks or garbles {e}: need band, icp, vt0, "
                        "fref_hz, tstop_s, kvco_hz_v and model_step {settle_s, overshoot_pct}")
    for k, lo, hi in (("band", 0, 15), ("icp", 1, 15)):
        v = p[k]
        if not isinstance(v, int) or isinstance(v, bool) or not lo <= v <= hi:
            raise LoopError(f"loop: preset {k} = {v!r}, not a whole number from {lo} to {hi}")
    checks = (("vt0", 0.4, 1.4), ("fref_hz", 100e6, 150e6), ("tstop_s", 0.3e-6, 5e-6),
              ("kvco_hz_v", 5e6, 500e6),
              ("settle_s", 1e-9, 5e-6), ("overshoot_pct", 0.0, 200.0))
    for k, lo, hi in checks:
        if not (math.isfinite(p[k]) and lo <= p[k] <= hi):
            raise LoopError(f"loop: preset {k} = {p[k]!r}, outside {lo} to {hi}")
    if p["tstop_s"] < p["settle_s"] + CYCLES / p["fref_hz"]:
        raise LoopError("loop: preset tstop_s is shorter than the model's settling time "
                        "and the final 32 cycles")
    return p


def supply():
    """The corner's supply, as signoff gives it."""
    return float(env("SIGNOFF_VDD"))


def env(name):
    v = os.environ.get(name)
    if not v:
        raise LoopError(f"loop: {name} is not set (signoff sets it)")
    return v


def bits(code, width=4):
    return [(code >> k) & 1 for k in range(width)]


# the loop filter's inner node (analog/lf.spice), preset to vt0 with vtune
# and the filter's input (the pump's output)
LF_NODES = ["n1"]
# div8_tspc's stages (analog/div8_tspc.spice)
DIV8_STAGES = ["x1", "x2", "x3"]
# the closed loop's first feedback edge must come where the first run's did
FB_MATCH_S = 20e-12


def build_deck(run_dir, p, name, tstop, start, ref, tprobe=0.0):
    """The loop deck. start: (oscillator levels {node: V}, tank means (tp, tn));
    ref: None (first run: pump disabled, no reference edge) or (tref0, tw0,
    tref1) for the closed loop. tprobe > 0 (with ref None): the probe, the
    closed-loop deck (pump enabled) with the stop time tstop, ended at
    tprobe, the reference's first edge after tstop."""
    body = (ROOT / "benches" / "loop.sp").read_text()
    title, rest = body.split("\n", 1)
    vt0 = p["vt0"]
    closed = ref is not None or tprobe > 0
    tref0, tw0, tref1 = ref if ref is not None else (tstop + 1e-9, 4e-9, tstop + 10e-9)
    levels, (vtp, vtn), _ = start
    preset = [
        "* preset (written by benches/loop.py)",
        ".param " + " ".join(f"band_b{k}={v}" for k, v in enumerate(bits(p["band"]))),
        ".param " + " ".join(f"icp_b{k}={v}" for k, v in enumerate(bits(p["icp"]))),
        f".param vt0={vt0:.6f} fref={p['fref_hz']:.6e} trel={TREL:.6e}",
        f".param tref0={tref0:.6e} tw0={tw0:.6e} tref1={tref1:.6e}",
        f".param lbond={LBOND:.6e} rbond={RBOND:.6e} rpaddle={RPADDLE:.6e}",
        f".param en_cp_on={1 if closed else 0}",
        f".csparam tstep={TSTEP:.6e}",
        f".csparam tstop={tstop:.6e}",
        f".csparam closed={1 if closed else 0}",
        f".csparam vt_stop_lo={VT_STOP[0]} vt_stop_hi={VT_STOP[1]}",
        f".csparam tprobe={tprobe:.6e}",
        # the loop filter's nodes all sit at vtune in lock
        f".ic v(vtune)={vt0:.6f} v(xpll.icp)={vt0:.6f} " + " ".join(
            f"v(xpll.xlf.{n})={vt0:.6f}" for n in LF_NODES),
        # the tank at its mean levels in oscillation, 20 mV apart to start
        f".ic v(xpll.tp)={vtp + TANK_KICK / 2:.6f} v(xpll.tn)={vtn - TANK_KICK / 2:.6f}",
        # both PFD flops clear (their dynamic nodes bu, bd high)
        f".ic v(xpll.xpfd.bu)={supply()} v(xpll.xpfd.bd)={supply()}",
        # the divider's stages, held in reset, with their dynamic nodes y
        # discharged (else undefined), so that the release is the same in
        # every run
        ".ic " + " ".join(f"v(xpll.xdiv8.{x}.y)=0" for x in DIV8_STAGES),
        "* the oscillator's nodes at their settled levels in oscillation (settling run)",
    ] + [f".ic v({n})={v:.6f}" for n, v in sorted(levels.items())]
    deck = "\n".join([title, f".include {env('SIGNOFF_HEADER')}", f".include {env('SIGNOFF_NETLIST')}",
                      f".include {ROOT / 'analog' / 'pll_analog.spice'}"] + preset + [rest])
    path = Path(run_dir) / name
    path.write_text(deck)
    return path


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


def run_ngspice(deck, run_dir, log_name, progress=None):
    """Run one deck in the run folder; its log's text, or LoopError.
    progress = (stop time [s], what): ngspice prints its simulated time in
    the log (refvalue_init) and a Progress thread reports it every
    PROGRESS_S on standard error."""
    env = ngspice_env()
    if progress is not None:
        init = refvalue_init(run_dir)
        if init is not None:
            env["SPICE_USERINIT_DIR"] = str(init)
    with open(Path(run_dir) / log_name, "w") as log, open(Path(run_dir) / err_name(log_name), "w") as err:
        proc = subprocess.Popen(["ngspice", "-b", deck.name], cwd=run_dir, env=env, stdout=log,
                                stderr=err)
        watch = None
        if progress is not None:
            watch = Progress(Path(run_dir) / log_name, progress[0], progress[1])
            watch.start()
        try:
            rc = proc.wait()
        finally:
            if watch is not None:
                watch.stop()
    text = (Path(run_dir) / log_name).read_text(errors="replace")
    err = (Path(run_dir) / err_name(log_name)).read_text(errors="replace")
    if rc != 0 or ngspice_errors(text) or ngspice_errors(err):
        sys.stderr.write(without_refvalues(text)[-3000:] + err[-2000:])
        raise LoopError(f"loop: ngspice failed (see {log_name} and {err_name(log_name)} in the run folder)")
    return text


def err_name(log_name):
    """The file that takes a run's standard error beside its log (standard
    output): ngspice buffers the one and not the other, so that in one file
    a note could land inside an echoed line (the characteriser's char_cp.sp
    at slow: `iup_c12_a = 0.000309Note: vout: ...`)."""
    return Path(log_name).stem + ".err"


def run_plain(deck, run_dir, log_name):
    """ngspice on one deck in run_dir, standard output to log_name and
    standard error to err_name(log_name): (return code, output's text,
    error's text)."""
    with open(Path(run_dir) / log_name, "w") as log, open(Path(run_dir) / err_name(log_name), "w") as err:
        r = subprocess.run(["ngspice", "-b", Path(deck).name], cwd=run_dir, env=ngspice_env(), stdout=log,
                           stderr=err)
    return (r.returncode, (Path(run_dir) / log_name).read_text(errors="replace"),
            (Path(run_dir) / err_name(log_name)).read_text(errors="replace"))


# --------------------------------------------------------------------------
# progress: stage lines, and the closed loop's simulated time
# --------------------------------------------------------------------------

STAGES = 5           # 1 the band's characterisation (the characteriser's),
                     # 2 the oscillator's settling run, 3 the first runs,
                     # 4 the probe, 5 the closed loop
PROGRESS_S = 50.0    # the closed loop's progress line, this often (s)
REFVALUE = "Reference value :"
_T0 = [time.time()]  # the bench's start: this module's import, which the
                     # characteriser's loop bench makes first


def stage(k, what):
    """Write `loop: stage k of 5: what` with the minutes since the bench's
    start on standard error (signoff's log of the bench)."""
    sys.stderr.write(f"loop: stage {k} of {STAGES}: {what} "
                     f"(at {(time.time() - _T0[0]) / 60:.1f} min)\n")
    sys.stderr.flush()


def last_reference_time(text):
    """The last simulated time in ngspice's progress records in a log's
    text ("Reference value : T", each ended by a carriage return or a
    newline), in seconds; None where the text holds none yet. A record not
    yet ended (ngspice still writing it) is left out. A record whose value
    is no finite number raises LoopError."""
    if not isinstance(text, str):
        raise LoopError("loop: no log text to read the progress from")
    parts = text.replace("\r", "\n").split("\n")
    for rec in reversed(parts[:-1]):      # the last part has no end yet
        rec = rec.strip()
        if rec.startswith(REFVALUE):
            word = rec[len(REFVALUE):].strip()
            try:
                t = float(word)
            except ValueError:
                raise LoopError(f"loop: unreadable progress record in the ngspice log: {rec!r}")
            if not math.isfinite(t):
                raise LoopError(f"loop: unreadable progress record in the ngspice log: {rec!r}")
            return t
    return None


def log_progress_time(path, tail=4096):
    """last_reference_time of the last `tail` bytes of the log at path;
    LoopError when the log cannot be read."""
    try:
        with open(path, "rb") as f:
            f.seek(0, os.SEEK_END)
            size = f.tell()
            f.seek(max(0, size - tail))
            text = f.read().decode("ascii", errors="replace")
    except OSError as e:
        raise LoopError(f"loop: cannot read the log {Path(path).name}: {e}")
    return last_reference_time(text)


def progress_line(t_sim, t_stop, minutes):
    """The closed loop's progress line: simulated time against the stop
    time, the wall minutes so far and, from that pace, the minutes to go."""
    if t_sim is None:
        return (f"loop: closed loop running for {minutes:.1f} min; ngspice has printed no "
                "simulated time yet")
    share = t_sim / t_stop if t_stop > 0 else 0.0
    text = (f"loop: closed loop at {t_sim * 1e6:.4f} of {t_stop * 1e6:.4f} us simulated "
            f"({share * 100:.0f} %) after {minutes:.1f} min")
    if share > 0.01:
        text += f", about {minutes * (1 - share) / share:.0f} min to go at that pace"
    return text


def without_refvalues(text):
    """A log's text without ngspice's progress records (for an excerpt)."""
    keep = [ln for ln in text.replace("\r", "\n").split("\n") if not ln.strip().startswith(REFVALUE)]
    return "\n".join(keep)


def refvalue_init(run_dir):
    """A folder in run_dir holding a copy of signoff's .spiceinit (the one
    that $SPICE_USERINIT_DIR names) without its `set norefvalue` line, so
    that ngspice prints its simulated time (`unset norefvalue` after it does
    not turn the records back on in ngspice 45); None where no such file is
    given (ngspice then reads its usual start-up file, which prints them
    unless told not to). Only what goes to the log changes."""
    given = os.environ.get("SPICE_USERINIT_DIR")
    if not given or not (Path(given) / ".spiceinit").is_file():
        return None
    folder = Path(run_dir) / "spiceinit_progress"
    folder.mkdir(exist_ok=True)
    lines = (Path(given) / ".spiceinit").read_text().splitlines()
    kept = [ln for ln in lines if ln.split() != ["set", "norefvalue"]]
    kept.append("* benches/loop.py: signoff's start-up file but `set norefvalue`, so that ngspice "
                "prints its simulated time (progress)")
    (folder / ".spiceinit").write_text("\n".join(kept) + "\n")
    return folder


class Progress(threading.Thread):
    """Every PROGRESS_S while a run goes on, the simulated time from its log
    against the stop time, on standard error."""

    def __init__(self, log_path, t_stop, what, every=PROGRESS_S):
        super().__init__(daemon=True)
        self.log_path, self.t_stop, self.what, self.every = Path(log_path), float(t_stop), what, every
        self.done = threading.Event()
        self.t0 = time.time()

    def run(self):
        while not self.done.wait(self.every):
            minutes = (time.time() - self.t0) / 60
            try:
                line = progress_line(log_progress_time(self.log_path), self.t_stop, minutes)
            except LoopError as e:
                line = f"loop: {self.what} running for {minutes:.1f} min; its progress cannot be read ({e})"
            sys.stderr.write(line + "\n")
            sys.stderr.flush()

    def stop(self):
        self.done.set()
        self.join(timeout=5)


def log_values(text, prefix):
    """`PREFIX name value` lines that the deck echoes, as a dict of floats."""
    out = {}
    for line in text.splitlines():
        f = line.split()
        if len(f) == 3 and f[0] == prefix:
            try:
                out[f[1]] = float(f[2])
            except ValueError:
                raise LoopError(f"loop: unreadable line in the ngspice log: {line!r}")
    return out


def spur_deck(run_dir, p, name, vt_lock, mode, start=None):
    """benches/loop_spur.sp completed for this corner and preset; with start
    (the settling run's levels), the oscillator starts from them."""
    tank = (0.901, 0.899)
    ics = []
    if start is not None:
        levels, (vtp, vtn), _ = start
        tank = (vtp + TANK_KICK / 2, vtn - TANK_KICK / 2)
        ics = [f".ic v({n[len('xpll.'):]})={v:.6f}" for n, v in sorted(levels.items())]
    body = (ROOT / "benches" / "loop_spur.sp").read_text()
    title, rest = body.split("\n", 1)
    deck = "\n".join([
        title, f".include {env('SIGNOFF_HEADER')}", f".include {env('SIGNOFF_NETLIST')}",
        # pll_supply (the analog top's decoupling and wiring) is defined there
        f".include {ROOT / 'analog' / 'pll_analog.spice'}",
        "* preset (written by benches/loop.py)",
        ".param " + " ".join(f"band_b{k}={v}" for k, v in enumerate(bits(p["band"]))),
        f".param vt_lock={vt_lock:.6f} fref={p['fref_hz']:.6e} spur_mode={mode}",
        f".param lbond={LBOND:.6e} rbond={RBOND:.6e} rpaddle={RPADDLE:.6e}",
        f".param tsettle={TSETTLE:.6e} tkeep={TSETTLE - TKEEP:.6e} tstepc={TSTEP:.6e}",
        f".ic v(tp)={tank[0]:.6f} v(tn)={tank[1]:.6f}"] + ics + [rest])
    path = Path(run_dir) / name
    path.write_text(deck)
    return path


def read_ascii_raw(path):
    """Names and columns of an ngspice ASCII raw file (one plot)."""
    import numpy as np
    try:
        text = Path(path).read_text(errors="strict")
    except (OSError, UnicodeDecodeError) as e:
        raise LoopError(f"loop: cannot read {path}: {e}")
    head, sep, values = text.partition("Values:")
    if not sep:
        raise LoopError(f"loop: {path} holds no values")
    names, nvar, npts = [], None, None
    in_vars = False
    for line in head.splitlines():
        if line.startswith("No. Variables:"):
            nvar = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            npts = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            in_vars = True
        elif in_vars and line.strip():
            names.append(line.split()[1].lower())
    tok = values.split()
    if nvar is None or npts is None or len(names) != nvar or len(tok) != npts * (nvar + 1):
        raise LoopError(f"loop: {path} is garbled")
    a = np.array(tok, dtype=float).reshape(npts, nvar + 1)[:, 1:]
    return names, a


def settled_levels(run_dir, p):
    """The oscillator's node levels settled in oscillation at vt0 (means over
    the settling run's last TKEEP): {node in the loop deck: volts}, and the
    tank's mean levels (tp, tn)."""
    deck = spur_deck(run_dir, p, "loop_settle.sp", p["vt0"], 1)
    rc, text, err = run_plain(deck, run_dir, "ngspice_settle.log")
    if rc != 0 or ngspice_errors(text) or ngspice_errors(err) or "loop_settle: written" not in text:
        sys.stderr.write(text[-3000:] + err[-2000:])
        raise LoopError("loop: the oscillator's settling run failed (see ngspice_settle.log, .err)")
    raw, a = read_ascii_raw(Path(run_dir) / "loop_settle.raw")
    names = [n[2:-1] if n.startswith("v(") and n.endswith(")") else n for n in raw]
    means = {n: float(a[:, k].mean()) for k, n in enumerate(names)}
    nodes = {f"xpll.{n}": v for n, v in means.items()
             if n.startswith("xvco.") and "#" not in n}
    if not nodes or "tp" not in means or "tn" not in means or "time" not in names:
        raise LoopError("loop: the settling run gave no oscillator node")
    # the settled oscillator's frequency at vt0, from its rising zero crossings
    from meas.edges import crossings
    t = a[:, names.index("time")]
    vd = a[:, names.index("tp")] - a[:, names.index("tn")]
    z = crossings(t, vd, 0.0)
    if len(z) < 3:
        raise LoopError("loop: the oscillator did not oscillate in the settling run")
    f_settled = (len(z) - 1) / (z[-1] - z[0])
    (Path(run_dir) / "loop_settle.raw").unlink()
    return nodes, (means["tp"], means["tn"]), f_settled


# The first feedback period after the release must be the division's: N
# oscillator cycles, within FIRST_PERIOD_REL of N / f (the oscillator's
# mean frequency over the same run). A divider that leaves its reset badly
# gives a short first period (0.53 ns against 8 ns at ff, 85 C, 1.89 V,
# docs/failures/loop-pvt-ff-hot.md), on which the reference would be
# placed; one that misses an edge gives a long one.
FIRST_PERIOD_REL = 0.1


def check_first_period(fb1, fb2, f_osc, n=N, rel=FIRST_PERIOD_REL):
    """The first feedback period fb2 - fb1 [s] against n / f_osc [Hz]:
    returns it, or raises LoopError where it lies more than rel (relative)
    from n / f_osc or an input is not a positive finite number."""
    for name, v in (("fb1", fb1), ("fb2", fb2), ("f_osc", f_osc), ("n", n), ("rel", rel)):
        if not isinstance(v, (int, float)) or not math.isfinite(v):
            raise LoopError(f"loop: first feedback period: {name} is not a finite number ({v!r})")
    if f_osc <= 0 or n <= 0 or not 0 < rel < 1:
        raise LoopError(f"loop: first feedback period: f_osc, n and rel must be positive, rel below 1 "
                        f"(got {f_osc!r}, {n!r}, {rel!r})")
    period, want = fb2 - fb1, n / f_osc
    if abs(period - want) > rel * want:
        raise LoopError(f"loop: the divider's first feedback period is {period * 1e9:.3f} ns, not "
                        f"{want * 1e9:.3f} ns (N = {n:g} cycles at {f_osc / 1e9:.4f} GHz) within "
                        f"{rel * 100:.0f} %: a runt or a missed edge at the divider's release")
    return period


def first_edges(run_dir, p, start, tag):
    """The feedback's first two rising edges after the divider's release and
    the oscillator's mean frequency over the same span, from a first run
    with the pump disabled and no reference edge."""
    from meas.edges import crossings
    from meas.lock import osc_frequency
    from meas.wave import osc_column, read_wrdata
    tstop = TREL + TPRE
    deck = build_deck(run_dir, p, f"loop_pre{tag}.sp", tstop, start, ref=None)
    run_ngspice(deck, run_dir, f"ngspice_pre{tag}.log")
    rec = Path(run_dir) / "loop.txt"
    w = read_wrdata(rec)
    rec.rename(Path(run_dir) / f"loop_pre{tag}.txt")
    e = crossings(w.time, w["fb"], supply() / 2)
    e = e[e > TREL]
    if len(e) < 2:
        raise LoopError("loop: the divider gave fewer than two feedback edges in the first run")
    f, nz = osc_frequency(w.time, osc_column(w), TREL, tstop)
    if nz < 20:
        raise LoopError("loop: the oscillator gave too few cycles in the first run")
    check_first_period(float(e[0]), float(e[1]), float(f))
    # vtune drifts in this run (the pump is off and the varactors draw a DC
    # current): its mean over the same span goes with the frequency. Read
    # against the filter's ground (vtune_lf: what the oscillator is tuned by;
    # the deck's .ic sets v(vtune) against node 0 at the operating point,
    # where the filter's ground sits at the VSSA wire's drop, 0.3 mV)
    m = (w.time >= TREL) & (w.time <= tstop)
    tm, vm = w.time[m], w["vtune_lf"][m]
    vbar = float(np.sum(0.5 * (vm[1:] + vm[:-1]) * np.diff(tm)) / (tm[-1] - tm[0]))
    return float(e[0]), float(e[1]), f, vbar


def probe_first_edge(run_dir, p, start, tstop, fb1_pre):
    """The closed loop's own first feedback edge after the release: the
    probe, the closed-loop deck with the whole run's stop time tstop and the
    pump enabled, the reference's first edge after tstop, ended PROBE_AFTER
    after the first run's first edge fb1_pre
    (docs/failures/loop-divider-start-differs.md)."""
    from meas.edges import crossings
    from meas.wave import read_wrdata
    tprobe = fb1_pre + PROBE_AFTER
    deck = build_deck(run_dir, p, "loop_probe.sp", tstop, start, ref=None, tprobe=tprobe)
    run_ngspice(deck, run_dir, "ngspice_probe.log")
    rec = Path(run_dir) / "loop.txt"
    w = read_wrdata(rec)
    rec.rename(Path(run_dir) / "loop_probe.txt")
    e = crossings(w.time, w["fb"], supply() / 2)
    e = e[e > TREL]
    if len(e) < 1:
        raise LoopError(f"loop: the divider gave no feedback edge in the probe (which ended "
                        f"at {w.time[-1] * 1e9:.3f} ns)")
    return float(e[0])


def step_lead(vt0):
    """+1 where the feedback leads after the step (DN: vtune falls), -1 where
    the reference leads (UP: vtune rises): towards the middle of the tuning
    range from the lock voltage vt0 (see VT_MID)."""
    return 1 if vt0 >= VT_MID else -1


def step_reference(fb1, fb2, tref, lead):
    """The reference's first two edges (at half supply) and the first
    pulse's width for the phase step: each edge STEP_SHARE tref after the
    feedback's (lead +1) or before it (lead -1). Returns (tref0, tw0,
    tref1), the deck's parameters (its pulse source's delay sits TRISE / 2
    before the edge's midpoint)."""
    if lead not in (1, -1):
        raise LoopError(f"loop: step direction {lead!r}, not +1 or -1")
    tref0 = fb1 + lead * STEP_SHARE * tref - TRISE / 2
    tref1 = fb2 + lead * STEP_SHARE * tref - TRISE / 2
    return tref0, 0.5 * (tref1 - tref0), tref1


def lock_voltage(run_dir, p, start):
    """First runs at the preset vt0, then at vt0 moved until the deck's own
    oscillator, taken back to vt0 from the run's mean vtune, runs within
    VT_TOL_PPM of N fref (the preset's vt0 comes from the oscillator's
    characterisation; the loop deck's tank load, time step and settled
    varactor bias move it by some mV). Returns the vt0 used, the feedback's
    first two edges at it, and the estimated frequency errors at vt0 (ppm)
    of the runs made."""
    target = N * p["fref_hz"]
    vt, errs, pts, runs = p["vt0"], [], [], []
    for k in range(VT_TRIES):
        fb1, fb2, f, vbar = first_edges(run_dir, dict(p, vt0=vt), start, k)
        pts.append((vbar, f))
        # the slope: a typical gain, or the secant of two runs far enough
        # apart for the frequencies' noise (about 0.1 MHz over this span)
        kv = p["kvco_hz_v"]
        if len(pts) >= 2 and abs(pts[-1][0] - pts[-2][0]) > 0.02:
            ks = (pts[-1][1] - pts[-2][1]) / (pts[-1][0] - pts[-2][0])
            if 0.5 * p["kvco_hz_v"] < ks < 2 * p["kvco_hz_v"]:
                kv = ks
        err = ((f + kv * (vt - vbar)) / target - 1) * 1e6
        errs.append(err)
        runs.append((abs(err), vt, fb1, fb2))
        sys.stderr.write(f"loop: first run {k} at vt0 {vt:.4f} V: the oscillator {err:+.1f} ppm from "
                         f"32 fref at vt0 ({'within' if abs(err) <= VT_TOL_PPM else 'outside'} "
                         f"{VT_TOL_PPM:.0f} ppm), the first feedback edge at {fb1 * 1e9:.4f} ns\n")
        sys.stderr.flush()
        if abs(err) <= VT_TOL_PPM:
            return vt, fb1, fb2, errs, err
        vt = vbar + (target - f) / kv
        if not 0.4 <= vt <= 1.4:
            break
    k = min(range(len(runs)), key=lambda i: runs[i][0])
    least, vt_k, fb1_k, fb2_k = runs[k]
    if least <= VT_ACCEPT_PPM:
        sys.stderr.write(f"loop: no first run within {VT_TOL_PPM:.0f} ppm of N fref; the loop starts "
                         f"from the run of least error ({least:.0f} ppm at vt0 {vt_k:.4f} V)\n")
        return vt_k, fb1_k, fb2_k, errs, errs[k]
    raise LoopError("loop: no vtune within the tuning range gives N fref in the first runs "
                    f"(frequency errors {', '.join(f'{x:.0f}' for x in errs)} ppm)")


class MeasureFailed(LoopError):
    """A measurement CLI exited with an error (its message in .reason)."""

    def __init__(self, text, reason):
        super().__init__(text)
        self.reason = reason


def figures_from(cmd, run_dir, echo=True):
    """Run a measurement CLI; its `name = number` lines as a dict, or
    MeasureFailed. echo=False: the caller handles a failure, and the CLI's
    own `error:` line is not passed on (signoff takes a printed error line
    as the bench's failure)."""
    r = subprocess.run([sys.executable, "-m"] + cmd, cwd=ROOT, capture_output=True,
                       text=True, env=dict(os.environ, PYTHONPATH=str(ROOT)))
    if r.returncode != 0:
        reason = " ".join(ln.split("error:", 1)[-1].strip() for ln in r.stderr.splitlines()
                          if "error:" in ln) or "no reason given"
        if echo:
            sys.stderr.write(r.stdout + r.stderr)
        raise MeasureFailed(f"loop: measurement {' '.join(cmd[:2])} failed", reason)
    out = {}
    for line in r.stdout.splitlines():
        if " = " in line:
            k, v = line.split(" = ", 1)
            out[k.strip()] = float(v)
    return out


def spur_figures(run_dir, p, data, start):
    """The spur formula's figures (the Slorq specification, section 4, loop.spur_dbc).

    The pump's output current (column icp) comes from the loop run; KVCO at
    the locked tuning voltage and |Zf| at 1, 2, 3 times fref from the second
    deck, benches/loop_spur.sp, run at the same corner with the same blocks.
    """
    import numpy as np
    from meas.spur import last_periods
    from meas.wave import read_wrdata
    fref = p["fref_hz"]
    w = read_wrdata(data)
    t_a, t_b = last_periods(w.time, fref, CYCLES)
    sel = (w.time >= t_a) & (w.time <= t_b)
    # against the filter's ground, as benches/loop_spur.sp holds it
    vt_lock = float(np.mean(w["vtune_lf"][sel]))
    path = spur_deck(run_dir, p, "loop_spur_run.sp", vt_lock, 0, start)
    rc, text, err = run_plain(path, run_dir, "ngspice_spur.log")
    fig = {}
    for line in text.splitlines():
        if " = " in line and line.split(" = ", 1)[0].strip() in (
                "kvco_lock_hz_v", "zf1_ohm", "zf2_ohm", "zf3_ohm"):
            k, v = line.split(" = ", 1)
            fig[k.strip()] = float(v)
    if rc != 0 or len(fig) != 4 or ngspice_errors(text) or ngspice_errors(err):
        sys.stderr.write(text[-3000:] + err[-2000:])
        raise LoopError("loop: the oscillator-gain and filter-impedance deck failed "
                        "(see ngspice_spur.log in the run folder)")
    out = figures_from(["meas.spur", "formula", str(data), "--fref-hz", str(fref),
                        "--periods", str(CYCLES), "--zf-ohm", str(fig["zf1_ohm"]),
                        str(fig["zf2_ohm"]), str(fig["zf3_ohm"]),
                        "--kvco-hz-v", str(fig["kvco_lock_hz_v"])], run_dir)
    out.update(fig)
    out["vt_lock_v"] = vt_lock
    return out


def has_phase_spur():
    """meas.spur has the phase-only sideband (mode `phase`)."""
    try:
        import meas.spur
    except ImportError:
        return False
    return hasattr(meas.spur, "spur_phase")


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
        raise LoopError(f"loop: no time in the last line of {data}")


def plot(run_dir, data_path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np
    from meas.lock import phase_error_series, ref_edges
    from meas.wave import read_wrdata
    d = read_wrdata(data_path)
    t = d["time"]
    te, pe = phase_error_series(t, d["ref"], d["fb"])
    # vtune carries the tank's 4 GHz through the varactors: drawn faint, with
    # its mean over each reference period (between successive ref edges)
    re = ref_edges(t, d["ref"])
    tm = 0.5 * (re[:-1] + re[1:])
    vm = [np.mean(d["vtune_lf"][(t >= a) & (t < b)]) for a, b in zip(re[:-1], re[1:])]
    fig, ax = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    ax[0].plot(t * 1e6, d["vtune_lf"], lw=0.3, color="0.75")
    ax[0].plot(tm * 1e6, vm, lw=1.0)
    ax[0].set_ylabel("vtune (V)")
    ax[1].plot(te * 1e6, pe * 1e12, ".-", ms=2, lw=0.6)
    ax[1].set_ylabel("phase error (ps)")
    ax[1].set_xlabel("time (us)")
    ax[0].set_title(f"Slorq loop on transistors, {os.environ.get('SIGNOFF_CORNER')} "
                    f"corner\n{NETLIST_TAG}", fontsize=9)
    for a in ax:
        a.grid(True, lw=0.3)
    fig.tight_layout()
    fig.savefig(Path(run_dir) / "lock_transient.png", dpi=90)


def settle_preset(preset):
    """What the oscillator's settling run reads of a preset (band, vt0,
    fref_hz), checked, so that a caller can start it before the preset is
    whole (benches/loop.py run(start=...))."""
    try:
        q = {"band": preset["band"], "vt0": float(preset["vt0"]), "fref_hz": float(preset["fref_hz"])}
    except (KeyError, TypeError, ValueError) as e:
        raise LoopError(f"loop: the settling run needs band, vt0 and fref_hz; the preset lacks or garbles {e}")
    if not (isinstance(q["band"], int) and not isinstance(q["band"], bool) and 0 <= q["band"] <= 15
            and 0.4 <= q["vt0"] <= 1.4 and 100e6 <= q["fref_hz"] <= 150e6):
        raise LoopError(f"loop: the settling run's preset is out of range: {q!r}")
    return q


def run(corner, run_dir, preset, start=None):
    """Simulate the corner's transistor loop from the preset; the figures as
    (name, value) pairs (module docstring). Raises LoopError on a failure.
    start: the oscillator's settling run already made (settled_levels of
    settle_preset(preset)'s band, vt0 and fref_hz, as the characteriser runs
    it beside the last part of the preset), as (its preset, its result);
    it must be this preset's, else it is run again here."""
    p = check_preset(preset)
    preset_vt0 = p["vt0"]
    fref = p["fref_hz"]
    tref = 1.0 / fref
    run_dir = Path(run_dir)
    out = []
    wall0 = time.time()
    if start is not None and start[0] == settle_preset(preset):
        sys.stderr.write("loop: the oscillator's settling run made beside the preset is the preset's "
                         f"(band {p['band']}, vt0 {p['vt0']:.4f} V)\n")
        start = start[1]
    else:
        if start is not None:
            sys.stderr.write("loop: the settling run made beside the preset is not this preset's; "
                             "it is run again\n")
        stage(2, f"the oscillator's settling run ({TSETTLE * 1e9:.0f} ns at vt0 {p['vt0']:.4f} V)")
        start = settled_levels(run_dir, p)
    stage(3, f"the first runs (pump off, {(TREL + TPRE) * 1e9:.0f} ns each, up to {VT_TRIES}), "
             f"from vt0 {p['vt0']:.4f} V")
    vt0, fb1_pre, fb2_pre, errs, err0 = lock_voltage(run_dir, p, start)
    p = dict(p, vt0=vt0)
    # the stop time from the first run's first edge (the step is at the
    # closed loop's, within a few tank cycles of it)
    tstop = fb1_pre + p["tstop_s"]
    # the closed loop's own first feedback edge (the probe), and its second
    # one divider period later, the first run's first period (the pump-off
    # run's, so undisturbed by the step)
    stage(4, f"the probe (the closed-loop deck to {(fb1_pre + PROBE_AFTER) * 1e9:.2f} ns) at vt0 "
             f"{vt0:.4f} V")
    fb1 = probe_first_edge(run_dir, p, start, tstop, fb1_pre)
    fb2 = fb1 + (fb2_pre - fb1_pre)
    # the reference's first edge T/10 after the feedback's first (or before
    # it, step_lead), its second T/10 after (before) the feedback's second,
    # then the steady train: every pair from the first on starts with the
    # feedback (the reference) T/10 ahead
    t_step = fb1
    lead = step_lead(vt0)
    tref0, tw0, tref1 = step_reference(fb1, fb2, tref, lead)
    # development only: the same deck and stop time, ended earlier by a stop
    # (so that its start is the whole run's)
    t_dev = float(os.environ["LOOP_DEV_TSTOP_US"]) * 1e-6 if os.environ.get("LOOP_DEV_TSTOP_US") else 0.0
    deck = build_deck(run_dir, p, "loop_run.sp", tstop, start, ref=(tref0, tw0, tref1), tprobe=t_dev)
    if t_dev > 0:
        tstop = t_dev
    stage(5, f"the closed loop, {tstop * 1e6:.4f} us simulated at {TSTEP * 1e12:.1f} ps a step "
             f"(about {tstop / TSTEP:,.0f} points; a progress line every {PROGRESS_S:.0f} s)")
    log = run_ngspice(deck, run_dir, "ngspice.log", progress=(tstop, "the closed loop"))
    wall = time.time() - wall0
    data = run_dir / "loop.txt"
    if not data.exists():
        raise LoopError("loop: ngspice wrote no loop.txt")
    t_end = record_end(data)
    from meas.edges import crossings
    from meas.wave import read_wrdata
    wr = read_wrdata(data)
    ec = crossings(wr.time, wr["fb"], supply() / 2)
    ec = ec[ec > TREL]
    f0 = start[2]
    common = [("tstop_us", tstop * 1e6), ("t_step_ns", t_step * 1e9),
              ("step_ref_leads", int(lead < 0)),
              ("vt0_v", vt0), ("vt0_preset_v", preset_vt0), ("vt0_runs", len(errs)),
              ("start_fosc_err_ppm", err0),
              ("settle_deck_fosc_err_ppm", (f0 / (N * fref) - 1) * 1e6),
              ("fb_first_period_ns", (fb2 - fb1) * 1e9),
              ("fb_first_shift_ps", (fb1 - fb1_pre) * 1e12), ("sim_time_us", t_end * 1e6)]
    # run time is no figure (it depends on the machine): standard error
    sys.stderr.write(f"loop: wall time of the runs {wall:.0f} s\n")
    rus = {}
    for line in log.splitlines():
        for key in ("Transient timepoints", "Transient iterations", "Transient analysis time"):
            if line.startswith(key + " ="):
                rus[key] = float(line.split("=")[1])
    if len(rus) == 3 and rus["Transient timepoints"] > 0:
        n = rus["Transient timepoints"]
        sys.stderr.write(f"loop: closed-loop run {n:.0f} points, {rus['Transient iterations'] / n:.2f} "
                         f"iterations a point, {rus['Transient analysis time']:.0f} s of analysis "
                         f"({rus['Transient analysis time'] / n * 1e3:.2f} ms a point)\n")
    if t_end < tstop - 2 * TSTEP:
        # the run stopped where vtune left the tuning range (benches/loop.sp)
        sys.stderr.write(f"loop: vtune left {VT_STOP[0]} to {VT_STOP[1]} V at "
                         f"{t_end * 1e6:.4f} us and the run ended there; the loop is "
                         "not in lock, and no other figure is computed\n")
        try:
            plot(run_dir, data)
        except Exception as e:  # a short record may hold too few edges to draw
            sys.stderr.write(f"loop: no lock_transient.png: {e}\n")
        return [("locked", 0), ("vtune_out_of_range_us", t_end * 1e6)] + common
    # A run that went its whole length must have started as the phase step:
    # its first feedback edge where the probe's was (checked after the
    # out-of-range case, since a loop that leaves the tuning range is out of
    # lock whatever its first edge pair's error was)
    if len(ec) == 0 or abs(ec[0] - fb1) > FB_MATCH_S:
        got = f"{ec[0] * 1e9:.4f} ns" if len(ec) else "none"
        raise LoopError(f"loop: the closed loop's first feedback edge ({got}) is not the "
                        f"probe's ({fb1 * 1e9:.4f} ns): the divider started differently, and the "
                        "reference is not placed for a phase step")
    caps = log_values(log, "loopcap")
    if set(caps) != {"cap_in_f", "cap_n1_f", "cap_out_f"}:
        raise LoopError("loop: the deck did not give the filter's capacitances")
    out += measure(run_dir, p, data, t_step, caps, start)
    return out + common


def measure(run_dir, p, data, t_step, caps, start):
    """The figures of a finished closed-loop run (its record `data`)."""
    fref = p["fref_hz"]
    sd = str(data)
    lock = figures_from(["meas.lock", sd, "--n", str(N), "--cycles", str(CYCLES)], run_dir)
    fft = figures_from(["meas.spur", "fft", sd, "--fref-hz", str(fref), "--n", str(N),
                        "--periods", str(CYCLES)], run_dir)
    pwr = figures_from(["meas.power", sd, "--vdd", env("SIGNOFF_VDD"),
                        "--periods", str(CYCLES)], run_dir)
    bal = figures_from(["meas.charge", "balance", sd, "--fref-hz", str(fref),
                        "--cap", f"vin_lf={caps['cap_in_f']}",
                        "--cap", f"n1_lf={caps['cap_n1_f']}",
                        "--cap", f"vtune_lf={caps['cap_out_f']}", "--leak", "ivco"], run_dir)
    probe_ok = bal["charge_balance_pct"] <= BALANCE_LIMIT_PCT
    if not probe_ok:
        sys.stderr.write(f"loop: the pump probe does not conserve charge: "
                         f"{bal['charge_balance_pct']:.2f} % of the filter's charge swing "
                         f"(limit {BALANCE_LIMIT_PCT} %); the figures made from it (pump_gain_ua, "
                         "spur_dbc) are not printed\n")
    from meas.lock import phase_error_series
    from meas.wave import read_wrdata
    w = read_wrdata(data)
    te, pe = phase_error_series(w.time, w["ref"], w["fb"])
    if len(te) == 0 or abs(te[0] - t_step) > 0.5 / fref:
        raise LoopError("loop: no edge pair at the step in the closed-loop run")
    try:
        plot(run_dir, data)
    except Exception as e:
        sys.stderr.write(f"loop: no lock_transient.png: {e}\n")
    lines = [("locked", int(lock["locked"])),
             ("phase_error_ps", lock["phase_error_ps"]),
             ("pe_pp_ps", lock["pe_pp_ps"]),
             ("fosc_err_ppm", lock["fosc_err_ppm"]),
             ("spur_fft_dbc", fft["spur_fft_dbc"])]
    lines += [(f"spur_fft_k{k}_dbc", fft[f"spur_fft_k{k}_dbc"]) for k in (1, 2, 3)]
    if has_phase_spur():
        ph = figures_from(["meas.spur", "phase", sd, "--fref-hz", str(fref), "--n", str(N),
                           "--periods", str(CYCLES)], run_dir)
        lines += [("spur_phase_dbc", ph["spur_phase_dbc"])]
    lines += [("power_mw", pwr["power_mw"]),
              ("charge_balance_pct", bal["charge_balance_pct"]),
              ("charge_probe_pc", bal["charge_probe_pc"]),
              ("charge_filter_pc", bal["charge_filter_pc"]),
              ("charge_swing_pc", bal["charge_swing_pc"]),
              ("charge_vco_pc", bal["charge_leak_pc"]),
              ("step_first_ps", pe[0] * 1e12)]
    if probe_ok:
        gain = figures_from(["meas.charge", "gain", sd], run_dir)
        lines += [("pump_gain_ua", gain["pump_gain_ua"]), ("pump_offset_fc", gain["pump_offset_fc"])]
        if _enough_small(pe):
            small = figures_from(["meas.charge", "gain", sd, "--e-max-ps", "150"], run_dir)
            lines += [("pump_gain_small_ua", small["pump_gain_ua"])]
    # the step response: the transistors' record and the model's response on
    # the record's own reference edges, read alike (meas.step)
    lines += step_figures(run_dir, p, te, pe, t_step)
    if not probe_ok:
        return lines
    if not lock["locked"]:
        # the spur formula is defined in lock (KVCO and |Zf| at the locked
        # tuning voltage): out of lock spur_dbc is not printed, and its rows
        # get no value, which fails them
        sys.stderr.write("loop: not locked, so spur_dbc (defined in lock) is not computed\n")
        return lines
    spur = spur_figures(run_dir, p, data, start)
    lines += [("spur_dbc", spur["spur_dbc"])]
    lines += [(f"spur_k{k}_dbc", spur[f"spur_k{k}_dbc"]) for k in (1, 2, 3)]
    lines += [("vt_lock_v", spur["vt_lock_v"]), ("kvco_lock_mhz_v", spur["kvco_lock_hz_v"] / 1e6)]
    lines += [(f"zf{k}_ohm", spur[f"zf{k}_ohm"]) for k in (1, 2, 3)]
    return lines


def preset_model(run_dir, p):
    """The loop model at the preset (the characteriser's preset "model":
    icp_a, icp_dc_a, kvco_hz_v, n, filt [r1, c1, c2, r3, c3 total], pz
    [fz, fp] or None), from p or else from run_dir/preset.json, which the
    characteriser writes before the run; LoopError when neither holds it
    whole."""
    m = p.get("model") if isinstance(p, dict) else None
    if m is None:
        try:
            m = json.loads((Path(run_dir) / "preset.json").read_text()).get("model")
        except (OSError, ValueError, AttributeError):
            m = None
    try:
        out = {"icp_a": float(m["icp_a"]), "icp_dc_a": float(m["icp_dc_a"]),
               "kvco_hz_v": float(m["kvco_hz_v"]), "n": float(m["n"]),
               "filt": tuple(float(x) for x in m["filt"]),
               "pz": None if m.get("pz") is None else (float(m["pz"][0]), float(m["pz"][1]))}
    except (KeyError, TypeError, ValueError, IndexError):
        raise LoopError("loop: the preset holds no loop model (model: icp_a, icp_dc_a, kvco_hz_v, "
                        "n, filt, pz); the characteriser writes it into preset.json")
    if len(out["filt"]) != 5 or not all(math.isfinite(x) and x > 0 for x in
                                        [out["icp_a"], out["kvco_hz_v"], out["n"]] + list(out["filt"])):
        raise LoopError("loop: the preset's loop model is garbled")
    return out


def step_figures(run_dir, p, te, pe, t_step):
    """The phase step's figures: the record (te, pe: the per-cycle phase
    error) and the loop model at the preset read by one routine on the same
    samples (meas.step: model_series, agree), and the record's loop gain
    against the model's (meas.step fit_gain) as a bandwidth:

      settle_us, overshoot_pct           the transistors
      model_rec_settle_us, model_rec_overshoot_pct
                                         the model on the record's samples
      settle_err_pct, overshoot_err_pct  |model - transistors| / transistors
      model_settle_us, model_overshoot_pct  the model's on its own long
                                         record (the preset's, which sets
                                         the stop time)
      gain_est_ratio, step_fit_rms_pct   the record's loop gain over the
                                         model's, and the fit's residual
      bw_est_mhz, model_bw_mhz           the model's -3 dB bandwidth with
                                         that loop gain, and with its own
      model_icp_ua, model_icp_dc_ua      the model's Icp (the pump's gain)
                                         and the code's DC current

    Writes model_step.txt (the model's series, time and error) in the run
    folder. A part that cannot be made is told on standard error and its
    figures are not printed (the rows then get no value, which fails them)."""
    from meas import step as ms
    from meas.wave import MeasureError, write_wrdata
    from model import bands
    fref = p["fref_hz"]
    step = STEP_SHARE / fref
    lines = [("model_settle_us", p["settle_s"] * 1e6), ("model_overshoot_pct", p["overshoot_pct"])]
    try:
        mdl = preset_model(run_dir, p)
    except LoopError as e:
        sys.stderr.write(f"{e}: no agreement figures\n")
        return lines
    te, pe = np.asarray(te, dtype=float), np.asarray(pe, dtype=float)
    t_first = float(te[0])
    sign = 1.0 if pe[0] > 0 else -1.0

    def response_at(g, tau):
        return bands.step_error_at(g * mdl["icp_a"], mdl["kvco_hz_v"], mdl["n"], mdl["filt"], mdl["pz"], tau)
    lines += [("model_icp_ua", mdl["icp_a"] * 1e6), ("model_icp_dc_ua", mdl["icp_dc_a"] * 1e6)]
    try:
        em = ms.model_series(te, t_first, sign * step, lambda tau: response_at(1.0, tau))
        write_wrdata(Path(run_dir) / "model_step.txt", ["time", "error"], [te, em])
        ag = ms.agree(te, pe, em, step, t_step)
    except (MeasureError, ValueError) as e:
        sys.stderr.write("loop: the step response could not be read on the record and the model "
                         f"(meas.step: {str(e).replace('%%', '%')}): no agreement figures\n")
        ag = None
    if ag is not None:
        lines += [("settle_us", ag["rec"]["settle"] * 1e6), ("overshoot_pct", ag["rec"]["overshoot"]),
                  ("model_rec_settle_us", ag["model"]["settle"] * 1e6),
                  ("model_rec_overshoot_pct", ag["model"]["overshoot"])]
        if ag["settle_err_pct"] is not None:
            lines += [("settle_err_pct", ag["settle_err_pct"])]
        if ag["overshoot_err_pct"] is not None:
            lines += [("overshoot_err_pct", ag["overshoot_err_pct"])]
    try:
        fit = ms.fit_gain(te, pe, t_step, t_first, response_at)
        bw_m = bands.bandwidth_3db(mdl["icp_a"], mdl["kvco_hz_v"], mdl["n"], mdl["filt"], mdl["pz"])
        bw_e = bands.bandwidth_3db(fit["gain_ratio"] * mdl["icp_a"], mdl["kvco_hz_v"], mdl["n"],
                                   mdl["filt"], mdl["pz"])
    except (MeasureError, ValueError) as e:
        sys.stderr.write(f"loop: no loop-gain estimate from the step response ({e})\n")
        return lines
    lines += [("gain_est_ratio", fit["gain_ratio"]), ("step_fit_rms_pct", fit["rms_share"] * 100),
              ("bw_est_mhz", bw_e / 1e6), ("model_bw_mhz", bw_m / 1e6)]
    return lines


def _enough_small(pe, e_max=150e-12):
    """At least 8 cycles after the first with a phase error within e_max."""
    import numpy as np
    return int(np.sum(np.abs(pe[1:]) <= e_max)) >= 8


def format_lines(figures):
    out = []
    for k, v in figures:
        if isinstance(v, int):
            out.append(f"{k} = {v}")
        else:
            out.append(f"{k} = {v:.6g}")
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description="Slorq transistor loop (development command line)")
    ap.add_argument("--preset", default=os.environ.get("LOOP_PRESET"),
                    help="the preset: JSON text or a JSON file (or LOOP_PRESET)")
    a = ap.parse_args(argv)
    try:
        if not a.preset:
            raise LoopError("loop: no preset (--preset or LOOP_PRESET); the signoff bench "
                            "runs through model/characterise.py, which builds it")
        text = a.preset
        if not text.lstrip().startswith("{"):
            text = Path(text).read_text()
        try:
            preset = json.loads(text)
        except ValueError as e:
            raise LoopError(f"loop: the preset is not JSON: {e}")
        figs = run(env("SIGNOFF_CORNER"), env("SIGNOFF_DIR"), preset)
    except LoopError as e:
        sys.stderr.write(f"{e}\n")
        return 1
    for line in format_lines(figs):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
