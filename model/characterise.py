#!/usr/bin/env python3
"""Slorq characteriser: signoff's command benches `model` and `loop`.

    python3 model/characterise.py model     bench model (every block in cell)
    python3 model/characterise.py loop      bench loop
    python3 model/characterise.py ssc       bench ssc (signoff/ssc.toml, every
                                            block in cell): the spread-spectrum
                                            mode on the real-number models
    python3 model/characterise.py noise     bench noise: hands the process
                                            over to `python3 model/noise.py`
                                            (the noise budget, random jitter;
                                            its entry's one home), which
                                            uses this file's decks; this file
                                            imports nothing of noise.py

Both run at the corner that signoff names (SIGNOFF_CORNER, SIGNOFF_VDD,
SIGNOFF_TEMP) in its run folder (SIGNOFF_DIR), and simulate the blocks as
signoff hands them over: every deck is the bench's title line, `.include
$SIGNOFF_HEADER` (the corner's models), `.include $SIGNOFF_NETLIST` (the leaf
blocks) and the rest of the bench.

Characterisation: bench `model` runs its decks in one pool of up to
MODEL_RUNS_MAX ngspice runs side by side (model_runs: no more than the
machine's cores): the oscillator sweep as four runs of four bands, the
pump's gain on a moving output as one run a voltage, and each other deck
alone; bench `loop` two (its band's sweep, and the pump, filter and
tuning-input decks). Where the time goes (one core each, typical, the
machine otherwise quiet, the pool of four of the time): the sweep 501 s,
the gain runs 573 s (Sparse 1.3; KLU, which the pump's decks now use, takes
about two thirds of that), char_cp 62 s, char_vco 65 s, char_retime 63 s,
char_pfd 38 s; 663 s of wall time for the bench, 22.4 minutes of CPU.
Every deck that holds a block which the bias block feeds in the analog top
(the oscillator, its first divider, the pump) takes that current from the
bias block (analog/bias.spice) at the same corner, its output leg into the
block's iref diode as in analog/pll_analog.spice, and not from an ideal
bench source: the bias block's corner spread (the oscillator's 100 uA leg
gives 85 to 121 uA, the pump's 20 uA leg 17 to 25 uA) moves the oscillator's
frequency and the pump's currents, and the tuning table, the per-code
currents and the model are to be those of the loop. The decks:

  the pool    benches/osc.sp: the oscillator sweep (16 band codes x
              seven vtune points, OSC_VTUNE_V, in place of the deck's five;
              vtune through the loop filter's output as the deck has it),
              four bands a run (OSC_PARTS), with no settling run;
              their tables are joined into osc/osc_tuning.dat and read with
              meas.osc, their figures joined (the worst of each; the supply
              figures from band 8); each part's window follows the start-up
              its points measure (run_osc_part: a part whose latest point
              starts less than OSC_AFTER_START before the window runs
              again with the window later, osc_bFF_r1 ...)
  and beside it: benches/char_cp.sp (UP alone and DN alone current of
              every pump code at an output of 0.9 V; the compliance range
              at code 8; the hold voltage and its pull-in current),
              benches/lf.sp (the filter's R and C from an AC analysis),
              benches/char_vtune.sp (the oscillator's load on vtune against
              vtune, and the tuning path's response, from which the
              vtune-to-oxide pole-zero pair is fitted; the loop model's open
              loop carries that pair), benches/char_cp_gain.sp (the pump's
              gain on a moving output, charge per cycle against a small
              phase error, and its output capacitance, at codes GAIN_CODES
              and voltages GAIN_VTUNE_V: the loop model's Icp); and
              benches/char_pfd.sp (the PFD's
              UP/DN pulse width in lock), benches/char_retime.sp (the lock
              detector's window and its flop's delay), benches/char_vco.sp
              (the oscillator's settling after its enable and after a band
              change, in runs as long as the start-up and settling that it
              measures need: char_vco, vco_run_times)

and writes params.json (SI units) in the run folder; the fields are those of
the corner-parameter interface (model/rn_params.py reads them), plus the
load table lf.c_load_vtune_v / lf.c_load_vt_f and the measured figures of
each deck under "figures".

Bench `model` then prints (`name = number`; everything else goes to standard
error):

  bw_min_mhz, bw_max_mhz, pm_min_deg   the loop model (model/bands.py) over
        every band and every vtune at which that band lies in 3.904 to
        4.096 GHz, KVCO the slope of the spline through the sweep's points
        there, Icp the pump's gain on a moving output (char_cp_gain.sp) of
        the code that the register table (regmap/pump_table.json) gives
        that band, at that vtune, and the pump's output capacitance beside
        C2; with the band and vtune of each worst (bw_min_band,
        bw_min_vtune_v, ..., bw_min_icp_ua the gain and bw_min_icp_dc_ua
        the code's DC current there)
  lock_time_us          the worst of tb/lock_time.py's enable-to-lock at 122,
        125 and 128 MHz, on the real-number models with this corner's
        slorq_params.svh (model/rn_params.py, write_svh); lock_time_122_us
        etc. each; band_125 and icp_125, the band and the pump code chosen
        at 125 MHz
  and the characterisation's block figures (iref_cp_ua and iref_vco_ua, the
  bias block's currents into the pump and the oscillator; icp_c08_ua, mismatch_max_pct,
  reset_pulse_ps, window_ps, v_hold_v, vco_settle_ns, vco_start_ns (the
  settling run's start after en), osc_window_ns and osc_start_max_ns (where
  the sweep's window opened and the latest start of its points), ...), the pump's DC
  currents beside its gain (icp_c08_ua and gain_c08_ua at 0.9 V, the same
  at code 15; gain_share_min and _max, the least and greatest share of the
  DC current over the measured codes, voltages, UP and DN; c_out_pf, the
  pump's output capacitance at 0.9 V).

Bench `loop` takes its corner's band from benches/loop_presets.json (the
band that the logic on the model picks at 125 MHz at that corner, written by
model/loop_presets.py from model bench runs: `make loop-presets`) and the
pump code that the register table gives that band, as the logic sets it. It
characterises only what sets the loop there (characterise_band: the
oscillator's sweep of that band alone, benches/osc.sp with its band range
set, and the pump, filter and tuning-input decks; about 1.5 minutes on two
processes), then the pump's gain at the preset's code and vt0 alone
(benches/char_cp_gain.sp, one point, about 20 s; preset_from), and builds
the transistor loop's preset: vt0, the vtune at which that band runs at 32 x 125
MHz (on the spline through the sweep's points); tstop_s, counted from the phase
step: the model's 2 % settling time after a phase step of a tenth of a
reference period, plus the 32 final reference cycles, plus a margin of
MARGIN_SHARE of the settling time (so that a transistor loop that settles
up to that much more slowly than the model still has its 32 final cycles
after it has settled, and its settling time in the record);
and model_step, the model's settling time and
overshoot at that point; and model, the loop model at that point (the
pump's gain icp_a and its DC current icp_dc_a, kvco_hz_v, n, the filter
with the pump's output capacitance beside C2, pz), from which
benches/loop.py's measure() reads the model's response on the record's own
reference edges. It then calls benches/loop.py run(corner, run_dir,
preset) and prints the preset's figures (preset_band, preset_icp,
preset_vt0_v, preset_tstop_us, model_settle_us, model_overshoot_pct) and
every (name, value) that run returns. With LOOP_FREF_HZ set to another
reference (`make loop-range`) it characterises every block as bench `model`
does and takes the band and code that the logic on the model picks there.

Bench `ssc` (signoff/ssc.toml) characterises every block as bench `model`
does (characterise), and, beside it, the phase-switching stage from its
bench when the blocks hold it (char_phsel: benches/phsel.sp and meas/phsel.py,
phsel_step0_ps .. phsel_step3_ps, no glitch allowed; without the cell phsel
the include holds the ideal 125 ps steps and says so, and the bench prints
phsel_from_bench = 0), writes the corner's slorq_params.svh, then runs
tb/ssc.py at 122, 125 and 128 MHz in both of its cases (the mode on at the
0.5 % setting and the default period; the mode off with the reference
spread by 0.5 % down at 33 kHz), side by side, as many at once as
SLORQ_MAX_RUNS allows (else model_runs()), and prints meas/ssc.py's figures
(the Slorq specification, section 6): depth_min_ppm, depth_max_ppm,
fmod_min_khz, fmod_max_khz (the runs with the mode on), lol_events (summed
over all six), vtune_margin_v (the least of all six), tracking_err_ps and
tracking_settled_err_ps (the greatest), then each run's (depth_on_125_ppm, fmod_on_125_khz,
lol_events_refspread_122, vtune_margin_on_128_v, static_err_on_125_ps,
tracking_err_on_125_ps, ..., lock_time_on_125_us, band_on_125, icp_on_125).

Any failure (a deck that fails or prints no figure, a garbled table, a
missing part such as tb/lock_time.py, model/rn_params.py or benches/loop.py's
run()) exits non-zero: the figures printed before it stand in the log, but
signoff takes none of them.
"""

import concurrent.futures
import importlib.util
import json
import math
import os
import re
import subprocess
import sys
import time
import traceback
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np                      # noqa: E402

from model import bands                 # noqa: E402
from model.spice_run import max_runs, ngspice_env, run_in_background, run_slot  # noqa: E402

FREF_HZ = 125e6
N = 32
LOCK_FREFS_HZ = (122e6, 125e6, 128e6)
CYCLES = 32                 # the transistor loop's final reference cycles
MARGIN_SHARE = 0.2          # the loop's stop time allows for a transistor loop
                            # that settles up to 20 % (the agreement rows'
                            # limit) later than the model before its final 32
                            # cycles begin. Was 1.0 (twice the model's time):
                            # the 943f8ab sign-off run's transistors settled
                            # within 10 % of the model at typical and 24 %
                            # sooner at slow, and the closed loop's points are
                            # the bench's cost (docs/failures/loop-run-time.md)
PUMP_TABLE = ROOT / "regmap" / "pump_table.json"
# the loop bench's band at each corner at 125 MHz: the band that the logic on
# the model picks there (generated by model/loop_presets.py; `make
# loop-presets`)
LOOP_PRESETS = ROOT / "benches" / "loop_presets.json"
# the oscillator's settling run (benches/char_vco.sp): band change at t_band,
# end at t_stop; settled = every 16-cycle mean within SETTLE_TOL of the final
T_EN = 1.5e-9               # en_vco's edge (mid-swing) in that deck
T_BAND = 150e-9             # the first run's times; later runs' from the
T_STOP = 250e-9             # start-up and settling measured (vco_run_times)
SETTLE_TOL = 1e-3
SETTLE_CYCLES = 16
FINAL_S = 5e-9              # the final value: the mean over this span
# The run's length follows the oscillator's start-up as measured: the tank
# is started by the deck's 2 fC kick, and its growth rate (and so the time
# to full swing) moves with the corner, temperature and supply. After the
# tank has started (its swing first at START_SHARE of its swing at the end
# of the span), the first part gets SPAN_EN to the band change (120 ns, 13
# times the longest settling after en that the fixed run measured at the
# three corners, 8.9 ns at slow; the fixed run's 150 ns less 30 ns: on the
# 24430cb sign-off run's records the tank had started 5, 7 and 4 ns after 0
# at typical, slow and fast, 12.5 ns at ss, -40 C, 1.71 V in a development
# run, so that one run serves there), the band change SPAN_BAND. A run in which the tank has not
# started, or has not settled, is followed by a longer one (vco_run_times),
# at most VCO_RUNS runs and T_BAND_MAX to the band change; a tank whose
# swing does not grow fails plainly.
SPAN_EN = T_BAND - 30e-9
SPAN_BAND = T_STOP - T_BAND
START_SHARE = 0.5
START_MIN_PP_V = 0.2        # a differential swing below this: not started
START_TARGET_PP_V = 1.0     # the swing that the growth estimate aims at
ENV_BIN_S = 0.5e-9          # the swing's envelope: peak-to-peak over bins
VCO_RUNS = 4
T_BAND_MAX = 2.0e-6
T_ROUND = 10e-9             # run times rounded up to this

# the settings that signoff gives its own deck runs (its .spiceinit)
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class CharError(RuntimeError):
    """A characterisation step failed."""


def log(msg):
    sys.stderr.write(msg.rstrip() + "\n")
    sys.stderr.flush()


# --------------------------------------------------------------------------
# decks
# --------------------------------------------------------------------------

def build_deck(bench, params_lines=(), replace=()):
    """A bench completed for the corner: its title, the corner's models and
    the leaf blocks, any parameter lines, then the rest of the bench, in
    which each (old line, new line) of replace is put in (each old line must
    stand in the bench exactly once)."""
    body = (ROOT / "benches" / bench).read_text()
    title, rest = body.split("\n", 1)
    for old, new in replace:
        lines = rest.split("\n")
        if lines.count(old) != 1:
            raise CharError(f"{bench}: the line {old!r} stands {lines.count(old)} times, not once")
        rest = "\n".join(new if ln == old else ln for ln in lines)
    return "\n".join([title, f".include {os.environ['SIGNOFF_HEADER']}",
                      f".include {os.environ['SIGNOFF_NETLIST']}"] + list(params_lines) + [rest])


def ngspice_errors(text, may_fail=()):
    """ngspice's error lines (and a deck's own ERROR lines) in a log; a line
    that matches one of the regular expressions may_fail (a measure that the
    deck expects may find nothing, and checks itself) is left out."""
    bad = []
    for line in text.splitlines():
        s = line.strip()
        if s.startswith("Circuit:") or any(re.match(p, s) for p in may_fail):
            continue
        if s.lower().startswith("error") or "error:" in s.lower() or "timestep too small" in s.lower():
            bad.append(s)
    return bad


FIG = re.compile(r"^\s*([A-Za-z_][\w]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def figures_of(text):
    """The `name = number` lines of a log, as a dict (the last value wins)."""
    out = {}
    for line in text.splitlines():
        m = FIG.match(line)
        if m:
            out[m.group(1)] = float(m.group(2))
    return out


def run_deck(bench, run_dir, sub, params_lines=(), may_fail=(), replace=()):
    """Run one bench in run_dir/sub; returns (figures, folder). A non-zero
    exit, an error line (but those matching may_fail) or a missing log
    raise CharError."""
    d = Path(run_dir) / sub
    d.mkdir(parents=True, exist_ok=True)
    (d / ".spiceinit").write_text(SPICEINIT)
    deck = d / f"{sub}.sp"
    deck.write_text(build_deck(bench, params_lines, replace))
    with run_slot():        # SLORQ_MAX_RUNS (model/spice_run.py): runs side by side
        t0 = time.time()
        # standard output and standard error in two files: ngspice buffers
        # the first and not the second, so that in one file a note could
        # land inside a figure's line (char_cp.sp at slow, with KLU's
        # "Using KLU" lines: `iup_c12_a = 0.000309Note: vout: ...`)
        with open(d / "ngspice.log", "w") as fh, open(d / "ngspice.err", "w") as fe:
            r = subprocess.run(["ngspice", "-b", deck.name], cwd=d, env=ngspice_env(), stdout=fh,
                               stderr=fe)
    text = (d / "ngspice.log").read_text(errors="replace")
    err = (d / "ngspice.err").read_text(errors="replace")
    bad = ngspice_errors(text + "\n" + err, may_fail)
    if r.returncode != 0 or bad:
        log(text[-2000:])
        log(err[-2000:])
        raise CharError(f"{bench} failed (exit {r.returncode}; {'; '.join(bad[:3])}); "
                        f"see {sub}/ngspice.log and ngspice.err in the run folder")
    log(f"characterise: {bench} ran in {time.time() - t0:.0f} s")
    return figures_of(text), d


def need(fig, names, bench):
    missing = [k for k in names if k not in fig]
    if missing:
        raise CharError(f"{bench} printed no {', '.join(missing)}")
    return [fig[k] for k in names]


# --------------------------------------------------------------------------
# the block measurements
# --------------------------------------------------------------------------

# The model bench's oscillator sweep, as runs of benches/osc.sp side by side:
# (first band, number of bands) each, with no settling run (the settling
# after en_vco and after a band change is char_vco's). Four runs of four
# bands: the sweep is the bench's largest part (about 500 s of one core at
# typical), and with the other decks beside it in one pool of MODEL_RUNS
# runs the bench's wall time is about its CPU time over the pool's size.
OSC_PARTS = ((0, 4), (4, 4), (8, 4), (12, 4))
# Bench model's ngspice runs side by side: at most MODEL_RUNS_MAX, and no
# more than the machine's cores (model_runs). In a whole sign-off run the
# planted fault cp_msb_leg_half_bandwidth reruns this bench at the three
# corners one after the other (signoff runs a fault's rows with -j 1), so
# its wall time is three of these benches'. Four: in a whole sign-off run
# the three corners' pools (12 runs at nice 10) stay within the cores that
# the three loops and the drawn blocks' configurations leave
# (model/spice_run.py); eight a corner put about two runs on each loop's
# core.
MODEL_RUNS_MAX = 4
# how the parts' figures join: the worst of each (the supply current and the
# bias block's current into the oscillator are read at band 8, 0.9 V, and
# come from the part that sweeps band 8)
OSC_FIG_MIN = ("vamp_min_v", "vcm_min_v")
OSC_FIG_MAX = ("vcm_max_v", "vt_ripple_mv", "vdev_max_v", "vdev_core_v", "vdev_var_v", "vdev_bank_v")
OSC_FIG_AT_B8 = ("i_vco_ma", "i_ref_vco_ua")


def join_osc_figures(parts):
    """The sweep's figures from its parts' [(first band, count, figures)]:
    the least of OSC_FIG_MIN, the greatest of OSC_FIG_MAX, OSC_FIG_AT_B8
    from the part that holds band 8. A figure missing from a part, or one
    that no rule names, raises CharError."""
    known = set(OSC_FIG_MIN) | set(OSC_FIG_MAX) | set(OSC_FIG_AT_B8)
    out = {}
    for first, count, fig in parts:
        extra = sorted(set(fig) - known)
        if extra:
            raise CharError(f"osc.sp (bands {first} to {first + count - 1}) printed "
                            f"{', '.join(extra)}, which the sweep does not join")
        for k in OSC_FIG_MIN + OSC_FIG_MAX:
            if k not in fig:
                raise CharError(f"osc.sp (bands {first} to {first + count - 1}) printed no {k}")
            v = fig[k]
            out[k] = v if k not in out else (min(out[k], v) if k in OSC_FIG_MIN else max(out[k], v))
        if first <= 8 < first + count:
            for k in OSC_FIG_AT_B8:
                if k not in fig:
                    raise CharError(f"osc.sp (bands {first} to {first + count - 1}) printed no {k}")
                out[k] = fig[k]
    missing = [k for k in OSC_FIG_AT_B8 if k not in out]
    if missing:
        raise CharError(f"no part of the oscillator sweep holds band 8 ({', '.join(missing)})")
    return out


def char_osc(run_dir, parts=OSC_PARTS, pool=None):
    """The oscillator sweep of the 16 bands: (vtune list [V], 16 rows of f
    [Hz], figures). benches/osc.sp runs once for each part of `parts` (in
    `pool`, an executor, side by side; else one after the other), in
    run_dir/osc_bFF; their tables are joined into run_dir/osc/osc_tuning.dat
    and read with meas.osc (every band, the same vtune points)."""
    return char_osc_join(run_dir, parts, char_osc_start(run_dir, parts, pool))


def char_osc_start(run_dir, parts=OSC_PARTS, pool=None):
    """char_osc's runs: in `pool` (submitted, not waited for), else one
    after the other. Returns what char_osc_join reads: (a list of futures or
    results, the list that each run appends its start-up to)."""
    starts = []

    def one(first, count):
        fig, d, t_set, t_start = run_osc_part(run_dir, f"osc_b{int(first):02d}", first, count)
        starts.append((first, t_set, t_start))
        return fig, d

    if pool is None:
        return [one(a, n) for a, n in parts], starts
    return [pool.submit(one, a, n) for a, n in parts], starts


def char_osc_join(run_dir, parts, started):
    """char_osc's result from char_osc_start's (runs, starts): waits for
    the runs, joins their tables and figures."""
    from meas.osc import read_tuning
    from meas.wave import MeasureError

    runs, starts = started
    res = [r.result() if isinstance(r, concurrent.futures.Future) else r for r in runs]
    rows = ["band vtune_v f_ghz"]
    for (first, count), (_, d) in zip(parts, res):
        try:
            text = (d / "osc_tuning.dat").read_text(encoding="ascii", errors="strict")
        except (OSError, UnicodeDecodeError) as e:
            raise CharError(f"osc.sp (bands {first} to {first + count - 1}): no tuning table ({e})") from None
        lines = [ln for ln in text.splitlines() if ln.strip()]
        if lines and lines[0].split() in (["band", "vtune_v", "f_ghz"], ["band", "vtune", "f_ghz"]):
            lines = lines[1:]
        rows += lines
    d = Path(run_dir) / "osc"
    d.mkdir(parents=True, exist_ok=True)
    (d / "osc_tuning.dat").write_text("\n".join(rows) + "\n")
    try:
        tab = read_tuning(d / "osc_tuning.dat")
    except MeasureError as e:
        raise CharError(f"osc.sp's tuning table: {e}") from None
    fig = join_osc_figures([(a, n, f) for (a, n), (f, _) in zip(parts, res)])
    # the window and the latest start over the parts (not figures of osc.sp: kept apart)
    fig_start = {"t_set_s": max(t for _, t, _ in starts), "t_start_max_s": max(t for _, _, t in starts)}
    return [float(v) for v in tab.vt], [[float(x) * 1e9 for x in row] for row in tab.f], dict(fig, **{
        "sweep_" + k: v for k, v in fig_start.items()})


OSC_SWEEP_LINE = ".param sweep_first=0 sweep_count=16 settle_runs=1"
# The characteriser's tuning points (V), in place of benches/osc.sp's five
# points 0.25 V apart: the seven Chebyshev-Lobatto points of 0.4 to 1.4 V
# (0.9 - 0.5 cos(k pi / 6)), rounded to 50 mV. The loop model's gain is the
# slope of the spline through them (model/bands.py, TuneCurve). Why seven:
# the varactor's curve bends most near the ends of the range, and against a
# sweep of 21 points (typical, all 16 bands, development runs of benches/osc.sp)
# no fit of the five uniform points gets the slope closer than 15 to 21 %
# somewhere in the window (not-a-knot and natural splines, a shape-preserving
# cubic, Akima, the quartic through them; the chord slopes 56 % off), and the
# rows moved with it (bw_min 1.31 to 2.27 MHz against 1.57 from the 21
# points at typical, code 15's DC current; at slow 0.54 to 1.60 against
# 0.75, the slope at 1.4 V there 11 to 18 MHz/V); on these seven the
# spline's slope is within 2.3 % (typical) and 3.9 % (slow) of the
# 21-point curve's in the window in every band (six points: 7 % at
# typical; eight Chebyshev points: 1.3 % at typical, 2.0 % at slow). The
# sweep costs 7/5 of the five points'.
OSC_VTUNE_V = (0.4, 0.45, 0.65, 0.9, 1.15, 1.35, 1.4)
# the lines of benches/osc.sp that set its points (each stands there once)
OSC_NPT_LINE = "let npt = 5"
OSC_VTN_LINE = "    let vtn = vlo + (vhi - vlo)*k/(npt - 1)"
# the supply figures (i_vco_ma, i_ref_vco_ua) are read at band 8, 0.9 V: the
# deck's point index 2 of five, index 3 of these seven
OSC_B8_LINE = "      if k = 2"


# The sweep's window follows the tank's start-up as measured at each point.
# benches/osc.sp holds the tank at its mean level +- 1 mV and lets it go at
# 0; its window opens at t_set (10 ns), set for the slow nodes that the
# start kicks (the varactor gates, vtune behind R3), and was judged by its
# long-run check at typical and slow. The characteriser has each point
# write when its differential voltage first rises through OSC_START_V (a
# swing of 1 V peak to peak, half or more of the final swing at every
# corner) to osc_start.dat; the window must open OSC_AFTER_START after the
# latest of them, else that part of the sweep runs again with t_set the
# latest start plus OSC_AFTER_START (rounded up to OSC_T_ROUND; t_stop
# 6.2 ns after it), at most OSC_RUNS runs and OSC_T_SET_MAX; a point that
# never starts within its run fails. Why 6.9 ns: the deck's long-run check
# at slow (bands 0, 7 and 15 at 0.4, 0.9 and 1.4 V) accepted its window at
# 10 ns where those points reach 1 V pp at 1.41 to 3.08 ns (band 15 at
# 0.4 V the latest; one band at three points, development runs of this
# deck, extracted pump), 6.92 ns before it; band 7 at 0.9 V reaches it at
# 1.21 ns at typical, 2.06 ns at slow, 0.90 ns at fast, 1.13 to 1.95 ns at
# the other ends of temperature and supply at tt, ff and ss but one: ss,
# -40 C, 1.71 V, 5.51 ns, where its swing still falls from 2.59 V pp (8 to
# 10 ns) to 2.34 V (12 to 16 ns) in the fixed window.
OSC_T_SET_LINE = ".param t_set=10n t_stop=16.2n"
OSC_T_SET = 10e-9
OSC_T_WINDOW = 6.2e-9
OSC_START_V = 0.5
OSC_AFTER_START = 6.9e-9
OSC_T_ROUND = 0.5e-9
OSC_RUNS = 3
OSC_T_SET_MAX = 100e-9
OSC_HDR_LINE = 'echo "band vtune_v f_ghz" > osc_tuning.dat'
OSC_VTP_LINE = "    meas tran vtp pp v(vtune) from=$&t_set to=$&t_stop >> meas.log"
OSC_MAY_FAIL = (r"^Error: measure\s+tst\b.*$",)


def osc_sweep_lines(first, count, t_set=OSC_T_SET, vt=OSC_VTUNE_V):
    """benches/osc.sp's replacements for a sweep of bands first .. first +
    count - 1 at the tuning points vt (default OSC_VTUNE_V), with no
    settling run, its window from t_set for OSC_T_WINDOW, each point's start
    written to osc_start.dat. The supply figures (i_vco_ma, i_ref_vco_ua)
    are read at band 8, 0.9 V: with no 0.9 V point in vt the deck never
    reads them, and they print as 0 (a caller with such points must not
    use them)."""
    pts = " ".join(f"{v:g}" for v in vt)
    k8 = list(vt).index(0.9) if 0.9 in vt else -1
    return [(OSC_SWEEP_LINE, f".param sweep_first={int(first)} sweep_count={int(count)} settle_runs=0"),
            (OSC_NPT_LINE, f"compose vtl values {pts}\nlet npt = length(vtl)"),
            (OSC_VTN_LINE, "    let vtn = vtl[k]"),
            (OSC_B8_LINE, f"      if k = {k8}"),
            (OSC_T_SET_LINE, f".param t_set={t_set:.6e} t_stop={t_set + OSC_T_WINDOW:.6e}"),
            (OSC_HDR_LINE, OSC_HDR_LINE + '\necho "band vtune_v t_start_s" > osc_start.dat'),
            (OSC_VTP_LINE, OSC_VTP_LINE + "\n    let tst = -1"
                           f"\n    meas tran tst when vd={OSC_START_V:g} rise=1 >> meas.log"
                           '\n    echo "$&code $&vtn $&tst" >> osc_start.dat')]


def read_osc_start(path, first, count, n_pts=len(OSC_VTUNE_V)):
    """osc_start.dat of a sweep part: {(band, vtune): start [s], or None
    for a point whose swing never reached OSC_START_V}. Every band of the
    part at n_pts points, once each; anything else raises CharError."""
    try:
        text = Path(path).read_text(encoding="ascii", errors="strict")
    except (OSError, UnicodeDecodeError) as e:
        raise CharError(f"{Path(path).name}: cannot be read ({e})") from None
    rows = [ln.split() for ln in text.splitlines() if ln.strip()]
    if not rows or rows[0] != ["band", "vtune_v", "t_start_s"]:
        raise CharError(f"{Path(path).name}: no header line")
    out = {}
    for r in rows[1:]:
        try:
            b, v, ts = (float(x) for x in r) if len(r) == 3 else (None, None, None)
        except ValueError:
            b = None
        if b is None or not all(math.isfinite(x) for x in (b, v, ts)) or b != int(b):
            raise CharError(f"{Path(path).name}: unreadable row {' '.join(r)!r}")
        key = (int(b), round(v, 6))
        if key in out or not first <= key[0] < first + count:
            raise CharError(f"{Path(path).name}: row {' '.join(r)!r} repeated or outside bands "
                            f"{first} to {first + count - 1}")
        out[key] = ts if ts > 0 else None
    if len(out) != count * n_pts:
        raise CharError(f"{Path(path).name}: {len(out)} points, not {count} bands x {n_pts}")
    return out


def osc_next_t_set(t_set, starts):
    """The next run's t_set for a sweep part whose points started at
    `starts` (read_osc_start) in a run with window t_set, or None when the
    run serves (every point started, the latest OSC_AFTER_START or more
    before t_set). A point that never started asks for twice the window's
    start. Beyond OSC_T_SET_MAX raises CharError."""
    late = [k for k, v in starts.items() if v is None]
    if late:
        nxt = 2 * t_set
        why = (f"{len(late)} point(s) never reached {2 * OSC_START_V:g} V pp by {(t_set + OSC_T_WINDOW) * 1e9:.1f} ns "
               f"(band {late[0][0]} at {late[0][1]:g} V first)")
    else:
        worst = max(starts, key=lambda k: starts[k])
        need_ = starts[worst] + OSC_AFTER_START
        if need_ <= t_set + 1e-15:
            return None
        nxt = need_
        why = (f"band {worst[0]} at {worst[1]:g} V reached {2 * OSC_START_V:g} V pp at "
               f"{starts[worst] * 1e9:.2f} ns, less than {OSC_AFTER_START * 1e9:.1f} ns before the window "
               f"at {t_set * 1e9:.1f} ns")
    nxt = OSC_T_ROUND * math.ceil(nxt / OSC_T_ROUND - 1e-9)
    if nxt > OSC_T_SET_MAX + 1e-15:
        raise CharError(f"osc.sp: the oscillator does not start in time for a window before "
                        f"{OSC_T_SET_MAX * 1e9:.0f} ns: {why}")
    log(f"characterise: osc.sp: {why}; next run with the window at {nxt * 1e9:.1f} ns")
    return nxt


def run_osc_part(run_dir, sub, first, count, vt=OSC_VTUNE_V, params_lines=()):
    """benches/osc.sp for bands first .. first + count - 1 at the tuning
    points vt (osc_sweep_lines) in run_dir/sub, run again as long as the
    points' start-up asks (osc_next_t_set), at most OSC_RUNS runs (later
    runs in sub_r1, ...); params_lines go into the deck after the netlist
    (build_deck). Returns (figures, folder, t_set, latest start [s])."""
    t_set = OSC_T_SET
    for k in range(OSC_RUNS):
        fig, d = run_deck("osc.sp", run_dir, sub if k == 0 else f"{sub}_r{k}", params_lines,
                          replace=osc_sweep_lines(first, count, t_set, vt), may_fail=OSC_MAY_FAIL)
        starts = read_osc_start(d / "osc_start.dat", first, count, len(vt))
        nxt = osc_next_t_set(t_set, starts)
        if nxt is None:
            return fig, d, t_set, max(starts.values())
        t_set = nxt
    raise CharError(f"osc.sp (bands {first} to {first + count - 1}): the points did not start in time "
                    f"for the window in {OSC_RUNS} runs (the last at {t_set * 1e9:.1f} ns)")


def read_band_table(path, band):
    """One band's rows of an oscillator sweep table (benches/osc.sp's
    osc_tuning.dat, header `band vtune_v f_ghz`, swept for that band alone):
    (vtune list [V], f list [Hz]). Every row must be that band's, with three
    finite numbers, at least 2 points, vtune rising and f positive; anything
    else raises CharError."""
    try:
        text = Path(path).read_text(encoding="ascii", errors="strict")
    except (OSError, UnicodeDecodeError) as e:
        raise CharError(f"{Path(path).name}: cannot be read ({e})") from None
    rows = [ln.split() for ln in text.splitlines() if ln.strip()]
    if rows and rows[0] in (["band", "vtune_v", "f_ghz"], ["band", "vtune", "f_ghz"]):
        rows = rows[1:]
    vt, f = [], []
    for r in rows:
        try:
            b, v, fg = (float(x) for x in r) if len(r) == 3 else (None, None, None)
        except ValueError:
            b = None
        if b is None or not all(math.isfinite(x) for x in (b, v, fg)):
            raise CharError(f"{Path(path).name}: unreadable row {' '.join(r)!r}")
        if b != band:
            raise CharError(f"{Path(path).name}: a row of band {b:g} in a sweep of band {band}")
        if fg <= 0:
            raise CharError(f"{Path(path).name}: band {band} gave no frequency at {v} V")
        vt.append(v)
        f.append(fg * 1e9)
    if len(vt) < 2 or any(b <= a for a, b in zip(vt, vt[1:])):
        raise CharError(f"{Path(path).name}: band {band} needs 2 or more points in rising vtune")
    return vt, f


# what the block decks simulate: signoff/slorq.toml gives the pump's [[cell]]
# its drawn layout's extraction, every other block its schematic
NETLIST_TAG = "extracted layout (pump), schematic (other blocks)"


def char_osc_band(run_dir, band):
    """The oscillator sweep of one band (benches/osc.sp swept for that band
    alone at OSC_VTUNE_V, with no settling run): (vtune list [V], f list
    [Hz])."""
    _, d, _, _ = run_osc_part(run_dir, "osc", band, 1)
    return read_band_table(d / "osc_tuning.dat", band)


def char_cp(run_dir):
    fig, _ = run_deck("char_cp.sp", run_dir, "cp")
    iup = need(fig, [f"iup_c{c:02d}_a" for c in range(16)], "char_cp.sp")
    idn = need(fig, [f"idn_c{c:02d}_a" for c in range(16)], "char_cp.sp")
    vh, ih, vlo, vhi, iref = need(fig, ["v_hold_v", "i_hold_a", "v_lo_v", "v_hi_v", "iref_a"], "char_cp.sp")
    for c in range(1, 16):
        if not (iup[c] > 0 and idn[c] > 0):
            raise CharError(f"char_cp.sp: code {c} gives UP {iup[c]} A, DN {idn[c]} A")
    if not iref > 0:
        raise CharError(f"char_cp.sp: the bias block gives the pump {iref} A")
    return {"iup_a": iup, "idn_a": idn, "i_hold_a": ih, "v_lo_v": vlo, "v_hi_v": vhi}, vh, iref


# The pump's gain on a moving output (benches/char_cp_gain.sp): the codes and
# tuning voltages at which the model bench measures it. Two codes, the table's
# usual range, and the tuning sweep's five voltages 0.25 V apart: between
# codes the gain's share of the DC current is interpolated (it moves little
# with the code), between voltages too. In development runs (typical,
# extracted pump, the PFD with its 219 ps reset pulse of the time; the gain
# is the PFD's and the pump's together, and moves with either) the share at
# 0.9 V was 1.00 / 0.92 / 0.89 / 0.87 at codes 4 /
# 8 / 12 / 15; code 12's from 8 and 15 comes within 1 % at 0.9 V and 2.4 % at
# 1.4 V. Below code 8 the share is held at code 8's (at code 4 it rises to
# 1.26 at 1.15 V: a table that uses codes below 8 needs a point there). Each
# point is a 48 ns transient of the PFD, the extracted pump, the bias block
# and the filter at a 5 ps step (9,744 points): 57.6 s of one quiet core at
# typical with Sparse 1.3, 38.2 s with KLU; the model bench runs one deck a
# voltage, both codes in it, in its pool beside the sweep.
GAIN_CODES = (8, 15)
GAIN_VTUNE_V = (0.4, 0.65, 0.9, 1.15, 1.4)
GAIN_CODE_LINE = "compose gcode values 15 8 0"
GAIN_VOLT_LINE = "compose gvolt values 0.9 0.9 0"
GAIN_CVAR_LINE = ".param c_var=0.32p"
# the bleed's check: the charge into the pump's output capacitance over a
# measured cycle (C_out x the output's change) against the charge measured
GAIN_DV_SHARE = 0.03


def char_cp_gain(run_dir, points, c_var, iup, idn, sub="cp_gain"):
    """The pump's gain on a moving output at each (code, vtune) of points:
    benches/char_cp_gain.sp with c_var [F] on vtune, in one run
    (cp_gain_run), as a table (cp_gain_table): cp.gain's form (model/bands.py,
    PumpGain) when the points make a whole grid of codes x voltages, with the
    charges and checks: {"codes", "vtune_v", "up_a", "dn_a", "c_out_f",
    "q0_c", "e_s", "up_share", "dn_share"}; iup, idn (the DC currents) give
    the shares. Any point missing, a non-positive gain or capacitance, or a
    bleed that let the output drift raises CharError."""
    return cp_gain_table([cp_gain_run(run_dir, points, c_var, sub)], iup, idn)


def grid_of(points):
    """(codes, voltages, grid) of (code, vtune) points that make a whole grid
    of pump codes (1..15) x voltages, the grid code by code; else CharError."""
    codes = sorted({int(c) for c, _ in points})
    vts = sorted({round(float(v), 6) for _, v in points})
    grid = [(c, v) for c in codes for v in vts]
    if sorted((int(c), round(float(v), 6)) for c, v in points) != grid:
        raise CharError("char_cp_gain: the points must make a whole grid of codes x voltages")
    for c in codes:
        if not 1 <= c <= 15:
            raise CharError(f"char_cp_gain: pump code {c} is outside 1..15")
    return codes, vts, grid


def cp_gain_run(run_dir, points, c_var, sub="cp_gain"):
    """One run of benches/char_cp_gain.sp in run_dir/sub at the (code, vtune)
    points (a whole grid), c_var [F] on vtune: (error e [s], a record a
    point: {"code", "vtune_v", "up_a", "dn_a", "c_out_f", "q0_c"}). A point
    missing, a non-positive gain or capacitance, or a bleed that let the
    output drift raises CharError."""
    _, _, grid = grid_of(points)
    fig, _ = run_deck("char_cp_gain.sp", run_dir, sub, replace=[
        # each list closed by the deck's 0, which is no point
        (GAIN_CODE_LINE, "compose gcode values " + " ".join(str(c) for c, _ in grid) + " 0"),
        (GAIN_VOLT_LINE, "compose gvolt values " + " ".join(f"{v:.6g}" for _, v in grid) + " 0"),
        (GAIN_CVAR_LINE, f".param c_var={float(c_var):.6e}")])
    n_pts, e = need(fig, ["gain_points", "gain_e_s"], "char_cp_gain.sp")
    if int(n_pts) != len(grid) or not e > 0:
        raise CharError(f"char_cp_gain.sp: {n_pts:g} points and an error of {e:g} s, "
                        f"not {len(grid)} points and a positive error")
    recs = []
    for i, (c, v) in enumerate(grid):
        tag = f"i{i:02d}"
        code, vp, q0, qp, qm, co, dv = need(fig, [f"gain_code_{tag}", f"gain_vpre_{tag}_v",
                                                   f"gain_q0_{tag}_c", f"gain_qp_{tag}_c",
                                                   f"gain_qm_{tag}_c", f"gain_cout_{tag}_f",
                                                   f"gain_dv_{tag}_v"], "char_cp_gain.sp")
        if int(code) != c or abs(vp - v) > 1e-6:
            raise CharError(f"char_cp_gain.sp: point {i} is code {code:g} at {vp:g} V, not {c} at {v:g} V")
        gu, gd = (qp - q0) / e, (q0 - qm) / e
        if not (gu > 0 and gd > 0 and co > 0):
            raise CharError(f"char_cp_gain.sp: code {c} at {v:g} V gives UP {gu:.4g} A, DN {gd:.4g} A, "
                            f"C_out {co:.4g} F")
        if co * dv > GAIN_DV_SHARE * min(abs(qp - q0), abs(q0 - qm)):
            raise CharError(f"char_cp_gain.sp: code {c} at {v:g} V: the output moved by {dv * 1e3:.2f} mV "
                            f"over a measured cycle; its capacitance took {co * dv * 1e15:.2f} fC, more than "
                            f"{GAIN_DV_SHARE:.0%} of the charge measured")
        recs.append({"code": c, "vtune_v": v, "up_a": gu, "dn_a": gd, "c_out_f": co, "q0_c": q0})
    return e, recs


def cp_gain_table(runs, iup, idn):
    """cp.gain's table (char_cp_gain's form) from one or more cp_gain_run
    results [(e, records)]: their points together must make a whole grid,
    each point once, all at one error e; iup, idn (the DC currents, A by
    code) give the shares. Else CharError."""
    recs = [r for _, rr in runs for r in rr]
    es = {float(e) for e, _ in runs}
    if len(es) != 1:
        raise CharError(f"char_cp_gain: the runs differ in their error ({sorted(es)})")
    pts = [(int(r["code"]), round(float(r["vtune_v"]), 6)) for r in recs]
    if len(set(pts)) != len(pts):
        raise CharError("char_cp_gain: a point stands in more than one run")
    codes, vts, _ = grid_of(pts)
    out = {"codes": codes, "vtune_v": vts, "e_s": es.pop()}
    for k in ("up_a", "dn_a", "c_out_f", "q0_c", "up_share", "dn_share"):
        out[k] = [[None] * len(vts) for _ in codes]
    for r in sorted(recs, key=lambda r: (r["code"], r["vtune_v"])):
        c, v, gu, gd = r["code"], round(float(r["vtune_v"]), 6), r["up_a"], r["dn_a"]
        ic, iv = codes.index(c), vts.index(v)
        out["up_a"][ic][iv], out["dn_a"][ic][iv] = gu, gd
        out["c_out_f"][ic][iv], out["q0_c"][ic][iv] = r["c_out_f"], r["q0_c"]
        out["up_share"][ic][iv] = gu / iup[c] if iup[c] > 0 else None
        out["dn_share"][ic][iv] = gd / idn[c] if idn[c] > 0 else None
        log(f"characterise: pump gain at code {c}, {v:g} V: UP {gu * 1e6:.1f} uA ({out['up_share'][ic][iv]:.3f} "
            f"of DC), DN {gd * 1e6:.1f} uA ({out['dn_share'][ic][iv]:.3f}), C_out {r['c_out_f'] * 1e12:.3f} pF")
    return out


def char_lf(run_dir):
    fig, _ = run_deck("lf.sp", run_dir, "lf")
    r1, c1, c2, r3, c3 = need(fig, ["r1_kohm", "c1_pf", "c2_pf", "r3_kohm", "c3_pf"], "lf.sp")
    return {"r1_ohm": r1 * 1e3, "c1_f": c1 * 1e-12, "c2_f": c2 * 1e-12,
            "r3_ohm": r3 * 1e3, "c3_f": c3 * 1e-12}


def char_vtune(run_dir):
    """The load on vtune: (vtune list, C list at 1 MHz, C list at 10 MHz)."""
    fig, d = run_deck("char_vtune.sp", run_dir, "vtune")
    pz = tune_pole_zero(d / "char_vtune_ac.txt", os.environ["SIGNOFF_NETLIST"])
    k = 0
    v, c1, c10 = [], [], []
    while f"cload_v{k:02d}_v" in fig:
        v.append(fig[f"cload_v{k:02d}_v"])
        c1.append(need(fig, [f"cload1m_v{k:02d}_f"], "char_vtune.sp")[0])
        c10.append(need(fig, [f"cload10m_v{k:02d}_f"], "char_vtune.sp")[0])
        k += 1
    if k < 2:
        raise CharError("char_vtune.sp printed fewer than 2 load points")
    return v, c1, c10, pz


def varactor_gate_areas(netlist_text, cell="vco", port="vtune"):
    """The gate nets of the varactors in a cell of a netlist, each with the
    gate area its devices put on it (um2, sum of W x L x m over the devices;
    one without m or mult counts once; one without W or L, or with a W, L,
    m or mult that is not a positive number (a parameter expression too),
    raises CharError: its area would be a guess):
    pfet instances (X... with a model name holding 'pfet') whose bulk
    (n-well) is on the port `port` and whose drain and source are one net
    (on the port too; or a net of their own that a resistor ties to the
    port, which keeps the source-drain junctions at the well's DC level;
    or another net such as vss, for a varactor held in accumulation).
    Continuation lines (+) are joined. Raises CharError when the cell is
    absent or holds no such device."""
    lines = []
    for ln in netlist_text.splitlines():
        if ln.startswith("+") and lines:
            lines[-1] += " " + ln[1:]
        else:
            lines.append(ln)
    inside, ports, areas = False, None, {}
    for ln in lines:
        tok = ln.split()
        if not tok:
            continue
        low = [t.lower() for t in tok]
        if low[0] == ".subckt" and len(tok) > 1 and low[1] == cell:
            inside, ports = True, low[2:]
            continue
        if inside and low[0] == ".ends":
            break
        if inside and low[0].startswith("x") and len(tok) >= 6 and "pfet" in low[5]:
            d, g, s_, b = low[1:5]
            if b == port and d == s_ and g != port:
                prm = {}
                for t in low[6:]:
                    if "=" in t:
                        k, v = t.split("=", 1)
                        try:
                            prm[k] = float(v)
                        except ValueError:
                            prm[k] = None
                for k in ("w", "l"):
                    if k not in prm:
                        raise CharError(f"varactor {tok[0]} in {cell} has no {k.upper()}: its gate area "
                                        "is unknown")
                bad = [k for k in ("w", "l", "m", "mult") if k in prm
                       and not (prm[k] is not None and math.isfinite(prm[k]) and prm[k] > 0)]
                if bad:
                    raise CharError(f"varactor {tok[0]} in {cell}: {', '.join(bad)} not a positive number")
                a = prm["w"] * prm["l"] * prm.get("m", prm.get("mult", 1.0))
                areas[g] = areas.get(g, 0.0) + a
    if ports is None:
        raise CharError(f"the netlist holds no subcircuit {cell}")
    if port not in ports:
        raise CharError(f"subcircuit {cell} has no port {port}")
    if not areas:
        raise CharError(f"subcircuit {cell} holds no varactor (pfet with its bulk on {port} and "
                        "its drain and source on one net)")
    return dict(sorted(areas.items()))


def varactor_gates(netlist_text, cell="vco", port="vtune"):
    """The gate nets of the varactors in a cell of a netlist, sorted (see
    varactor_gate_areas, which also gives each gate's area)."""
    return list(varactor_gate_areas(netlist_text, cell, port))


def read_ac_all(path):
    """A `wrdata all` file of an AC analysis (wr_vecnames, wr_singlescale):
    (frequency array, {name: complex array}); each vector is two columns
    (real, imaginary) under the same name."""
    from meas.wave import MeasureError
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as e:
        raise MeasureError(f"{path}: {e}") from None
    if len(lines) < 3:
        raise MeasureError(f"{path}: too short")
    names = lines[0].split()
    try:
        d = np.array([[float(x) for x in ln.split()] for ln in lines[1:] if ln.strip()])
    except ValueError:
        raise MeasureError(f"{path}: a non-numeric entry") from None
    if d.ndim != 2 or d.shape[1] != len(names) or names[0].lower() != "frequency":
        raise MeasureError(f"{path}: columns do not match its header")
    out = {}
    k = 1
    while k + 1 < len(names):
        if names[k] != names[k + 1]:
            raise MeasureError(f"{path}: column {names[k]} has no imaginary part")
        out[names[k].lower()] = d[:, k] + 1j * d[:, k + 1]
        k += 2
    if k != len(names):
        raise MeasureError(f"{path}: column {names[-1]} has no imaginary part")
    return d[:, 0], out


def fit_pole_zero(f, h, f_max=2e8):
    """Fit h(f) (complex, h -> 1 at low frequency) with one pole-zero pair
    (1 + j f/fz) / (1 + j f/fp), least squares over the points up to f_max.
    Returns (fz, fp, largest |residual|). Raises MeasureError when the data
    are unusable or the fit does not converge."""
    from scipy.optimize import least_squares
    from meas.wave import MeasureError
    f = np.asarray(f, dtype=float)
    h = np.asarray(h, dtype=complex)
    sel = (f > 0) & (f <= f_max)
    if f.shape != h.shape or np.count_nonzero(sel) < 6 or not np.all(np.isfinite(h[sel])):
        raise MeasureError("the tuning path's response is too short or not finite")
    f, h = f[sel], h[sel]
    if abs(h[0] - 1) > 0.02:
        raise MeasureError(f"the tuning path's response at {f[0]:.3g} Hz is {abs(h[0]):.3f}, not about 1")
    r = float(np.clip(abs(h[-1]), 1e-3, 1e3))
    # start: the pair's centre at the phase's extreme
    fm = float(f[int(np.argmax(np.abs(np.angle(h))))])

    def res(x):
        fz, fp = 10.0 ** x
        m = (1 + 1j * f / fz) / (1 + 1j * f / fp)
        e = m - h
        return np.concatenate([e.real, e.imag])
    x0 = np.log10([fm / math.sqrt(r), fm * math.sqrt(r)])
    sol = least_squares(res, x0, xtol=1e-12, ftol=1e-12)
    if not sol.success:
        raise MeasureError(f"the pole-zero fit did not converge: {sol.message}")
    fz, fp = 10.0 ** sol.x
    return float(fz), float(fp), float(np.max(np.abs(res(sol.x))))


def tune_pole_zero(ac_path, netlist_path):
    """The tuning path's pole-zero pair from char_vtune.sp's AC file: the
    mean over the varactor gates g of 1 - v(g)/v(vtune), each gate weighted
    by its varactors' gate area (groups of different sizes), fitted."""
    from meas.wave import MeasureError
    areas = varactor_gate_areas(Path(netlist_path).read_text())
    gates = list(areas)
    wts = np.array([areas[g] for g in gates], dtype=float)
    try:
        f, v = read_ac_all(ac_path)
        if "vtune" not in v:
            raise MeasureError("no vtune column")
        hs = []
        for g in gates:
            key = f"xvco.{g}"
            if key not in v:
                raise MeasureError(f"no column {key}")
            hs.append(1 - v[key] / v["vtune"])
        h = np.average(np.array(hs), axis=0, weights=wts)
        fz, fp, resid = fit_pole_zero(f, h)
    except MeasureError as e:
        raise CharError(f"char_vtune.sp's tuning path: {e}") from None
    return {"fz_hz": fz, "fp_hz": fp, "fit_resid": resid, "gates": gates,
            "hf_share": fp / fz}


def char_pfd(run_dir):
    fig, _ = run_deck("char_pfd.sp", run_dir, "pfd")
    return need(fig, ["reset_pulse_s", "up_pulse_s", "dn_pulse_s"], "char_pfd.sp")


def char_retime(run_dir):
    # q's delay is measured in whichever run moves q (the deck checks that one did)
    fig, _ = run_deck("char_retime.sp", run_dir, "retime",
                      may_fail=[r"^Error: measure\s+tq\s+when\(WHEN\) : out of interval$"])
    wp, wn, tcq = need(fig, ["window_pos_s", "window_neg_s", "tcq_s"], "char_retime.sp")
    return min(wp, wn), tcq, (wp, wn)


def settle_times(t, vd, events, t_end, tol=SETTLE_TOL, cycles=SETTLE_CYCLES, final_s=FINAL_S):
    """The oscillator's settling after each event, from its differential
    tank voltage vd(t).

    Rising zero crossings of vd (with a hysteresis of a tenth of the swing)
    give the cycles; the frequency over each run of `cycles` cycles is
    cycles / (its duration), stamped at its last crossing. For event k at
    time events[k], running until the next event (or t_end): the final value
    is the mean of the windows that lie in the last final_s of that span;
    the settling time is from the event to the end of the last window
    (wholly after the event) whose frequency is off the final by more than
    tol (relative); 0 when none is. The span must be settled: a straight
    line fitted to the frequency over its last quarter, carried over the
    whole span's length, must move by less than tol / 2 of the final (a
    slow drift left at the end would otherwise read as settled; an
    exponential settling with a time constant of a sixth of the span or
    less passes), else MeasureError ("not settled within the run").
    Returns a list of (settling time [s], final frequency [Hz], frequency of
    the first window wholly after the event [Hz])."""
    from meas.edges import crossings
    from meas.wave import MeasureError
    t = np.asarray(t, dtype=float)
    vd = np.asarray(vd, dtype=float)
    if t.ndim != 1 or t.shape != vd.shape or len(t) < 8:
        raise MeasureError("the settling record needs matching time and voltage columns")
    sw = float(np.max(vd) - np.min(vd))
    if not sw > 0:
        raise MeasureError("the tank does not oscillate in the settling record")
    e = crossings(t, vd, 0.0, hysteresis=0.1 * sw)
    if len(e) < cycles + 2:
        raise MeasureError("the tank gives too few cycles in the settling record")
    t_w_end = e[cycles:]
    t_w_start = e[:-cycles]
    fw = cycles / (t_w_end - t_w_start)
    out = []
    bounds = list(events) + [t_end]
    for k, te in enumerate(events):
        tn = bounds[k + 1]
        sel = (t_w_start >= te) & (t_w_end <= tn)
        if not np.any(sel):
            raise MeasureError(f"no whole window after the event at {te * 1e9:.2f} ns")
        tw, fk = t_w_end[sel], fw[sel]
        last = tw >= tn - final_s
        tail = tw >= te + 0.75 * (tn - te)
        if not np.any(last) or np.count_nonzero(tail) < 3 or tn - te < 4 * final_s:
            raise MeasureError(f"the span after the event at {te * 1e9:.2f} ns is too short")
        f_fin = float(np.mean(fk[last]))
        slope = float(np.polyfit(tw[tail] - tw[tail][0], fk[tail], 1)[0])
        if abs(slope) * (tn - te) > 0.5 * tol * f_fin:
            raise MeasureError(f"not settled within the run: after the event at {te * 1e9:.2f} ns the "
                               f"frequency still drifts by {slope * 1e-9 / f_fin * 100:.4f} % a ns "
                               "over the last quarter of its span")
        off = np.abs(fk - f_fin) > tol * f_fin
        ts = float(tw[np.nonzero(off)[0][-1]] - te) if np.any(off) else 0.0
        out.append((ts, f_fin, float(fk[0])))
    return out


def tank_startup(t, vd, t_from, t_to, bin_s=ENV_BIN_S, final_s=FINAL_S):
    """The tank's start-up between t_from (en) and t_to (the band change),
    from its differential voltage vd(t): the envelope is vd's peak-to-peak
    over bins of bin_s; the swing at the end is the median of the bins in
    the last final_s. Returns {"started", "t_start", "pp_end", "growth"}:
    started when that swing is START_MIN_PP_V or more, t_start then the end
    of the first bin whose swing reaches START_SHARE of it; growth [1/s]
    the slope of ln(swing) over the last quarter of the bins (the tank's
    growth rate while it is small; None when a bin there has no swing).
    A record that does not cover t_from to t_to in order raises
    MeasureError."""
    from meas.wave import MeasureError
    t = np.asarray(t, dtype=float)
    vd = np.asarray(vd, dtype=float)
    if (t.ndim != 1 or t.shape != vd.shape or len(t) < 8 or not np.all(np.isfinite(vd))
            or not np.all(np.diff(t) > 0)):
        raise MeasureError("the settling record needs matching, finite, rising time and voltage columns")
    if not (t[0] <= t_from < t_to <= t[-1] + 1e-15) or t_to - t_from < 4 * final_s:
        raise MeasureError(f"the record ({t[0] * 1e9:.2f} to {t[-1] * 1e9:.2f} ns) does not cover "
                           f"{t_from * 1e9:.2f} to {t_to * 1e9:.2f} ns")
    n = int((t_to - t_from) // bin_s)
    edges = t_from + bin_s * np.arange(n + 1)
    idx = np.searchsorted(t, edges)
    pp = np.array([float(np.ptp(vd[a:b])) if b - a >= 2 else 0.0 for a, b in zip(idx[:-1], idx[1:])])
    ends = edges[1:]
    last = ends >= t_to - final_s
    pp_end = float(np.median(pp[last]))
    out = {"started": pp_end >= START_MIN_PP_V, "t_start": None, "pp_end": pp_end, "growth": None}
    if out["started"]:
        out["t_start"] = float(ends[int(np.nonzero(pp >= START_SHARE * pp_end)[0][0])])
    tail = ends >= t_from + 0.75 * (t_to - t_from)
    if np.count_nonzero(tail) >= 3 and np.all(pp[tail] > 0):
        out["growth"] = float(np.polyfit(ends[tail], np.log(pp[tail]), 1)[0])
    return out


def _round_up(x, step=T_ROUND):
    return step * math.ceil(x / step - 1e-9)


def vco_run_times(t_band, start, settled_msg=None):
    """The next settling run's (t_band, t_stop) after a run to t_band whose
    start-up (tank_startup) is `start`, or None when that run serves (the
    tank started and the first part had SPAN_EN after it, and settled_msg,
    the settling measure's complaint, is None).
    - not started, the swing growing: to where the growth rate says the
      swing reaches START_TARGET_PP_V, plus SPAN_EN, and at least twice
      t_band;
    - started late (less than SPAN_EN after it): the start plus SPAN_EN;
    - started in time but not settled (settled_msg): both spans twice as
      long as this run's;
    each rounded up to T_ROUND, t_stop SPAN_BAND (doubled with the spans)
    after t_band. A tank whose swing does not grow, or a run beyond
    T_BAND_MAX, raises CharError."""
    span_band = SPAN_BAND
    if not start["started"]:
        g = start["growth"]
        if g is None or not g > 0 or start["pp_end"] <= 0:
            raise CharError(f"the oscillator does not start: its swing is {start['pp_end'] * 1e3:.3g} mV "
                            f"at {t_band * 1e9:.0f} ns and does not grow (band 7, vtune through the "
                            "filter at 0.9 V)")
        t_grow = math.log(max(START_TARGET_PP_V / start["pp_end"], 1.0)) / g
        if t_band + t_grow > T_BAND_MAX:
            raise CharError(f"the oscillator does not start within {T_BAND_MAX * 1e9:.0f} ns: its swing is "
                            f"{start['pp_end'] * 1e3:.3g} mV at {t_band * 1e9:.0f} ns, growing "
                            f"{g * 1e-9:.3g} a ns, {START_TARGET_PP_V:g} V only after "
                            f"{(t_band + t_grow) * 1e9:.4g} ns (band 7, vtune through the filter at 0.9 V)")
        nxt = max(2 * t_band, t_band + t_grow + SPAN_EN)
        why = (f"the tank had not started by {t_band * 1e9:.0f} ns (swing {start['pp_end'] * 1e3:.3g} mV, "
               f"growing {g * 1e-9:.4g} a ns)")
    elif start["t_start"] + SPAN_EN > t_band + 1e-12:
        nxt = start["t_start"] + SPAN_EN
        why = (f"the tank started at {start['t_start'] * 1e9:.1f} ns, less than {SPAN_EN * 1e9:.1f} ns "
               f"before {t_band * 1e9:.0f} ns")
    elif settled_msg:
        nxt = start["t_start"] + 2 * (t_band - start["t_start"])
        span_band = 2 * SPAN_BAND
        why = f"not settled ({settled_msg})"
    else:
        return None
    nxt = _round_up(nxt)
    if nxt > T_BAND_MAX + 1e-12:
        raise CharError(f"the oscillator's settling run would need a band change at {nxt * 1e9:.0f} ns, beyond "
                        f"{T_BAND_MAX * 1e9:.0f} ns: {why}")
    log(f"characterise: char_vco.sp: {why}; next run with the band change at {nxt * 1e9:.0f} ns")
    return nxt, _round_up(nxt + span_band)


def char_vco(run_dir):
    """The oscillator's settling after en_vco and after a band change 7 -> 3,
    in runs of benches/char_vco.sp as long as the measured start-up and
    settling need (vco_run_times; at most VCO_RUNS runs, the first to
    T_BAND / T_STOP, in run_dir/vco, the later in vco_r1, vco_r2, ...)."""
    from meas.wave import MeasureError, read_wrdata
    t_band, t_stop = T_BAND, T_STOP
    for k in range(VCO_RUNS):
        _, d = run_deck("char_vco.sp", run_dir, "vco" if k == 0 else f"vco_r{k}",
                        [f".param t_band={t_band:.6e} t_stop={t_stop:.6e}", ".csparam t_stop={t_stop}"])
        try:
            w = read_wrdata(d / "char_vco.txt")
            vd = w["tp"] - w["tn"]
            st = tank_startup(w.time, vd, T_EN, t_band)
        except (MeasureError, KeyError) as e:
            raise CharError(f"char_vco.sp: {e}") from None
        msg = None
        if st["started"] and st["t_start"] + SPAN_EN <= t_band + 1e-12:
            try:
                (s_en, f7, f7_0), (s_band, f3, _) = settle_times(w.time, vd, [T_EN, t_band], t_stop)
            except MeasureError as e:
                msg = str(e)
            if msg is None:
                return {"settle_en_s": s_en, "settle_band_s": s_band, "f_band7_hz": f7, "f_band3_hz": f3,
                        "start_offset_rel": (f7_0 - f7) / f7, "start_s": st["t_start"] - T_EN,
                        "t_band_s": t_band, "runs": k + 1}
        nxt = vco_run_times(t_band, st, msg)
        if nxt is None:         # vco_run_times returns None only for a run that serves
            raise CharError("char_vco.sp: internal: a run that served was not taken")
        t_band, t_stop = nxt
    raise CharError(f"char_vco.sp: the oscillator did not start and settle in {VCO_RUNS} runs "
                    f"(the last to {t_stop * 1e9:.0f} ns)")


def read_loop_band(corner, path=LOOP_PRESETS):
    """The loop preset's band code at a corner, from benches/loop_presets.json
    ({"bands": {corner: code}, "fref_hz": 125e6, ...}); CharError when the
    file, the corner or a valid code is missing."""
    try:
        d = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise CharError(f"{Path(path).name}: no loop presets") from None
    except (OSError, ValueError) as e:
        raise CharError(f"{Path(path).name} cannot be read: {e}") from None
    bands_ = d.get("bands") if isinstance(d, dict) else None
    if not isinstance(bands_, dict) or corner not in bands_:
        raise CharError(f"{Path(path).name} gives no band for the corner {corner!r}")
    if d.get("fref_hz") != FREF_HZ:
        raise CharError(f"{Path(path).name} is for a reference of {d.get('fref_hz')!r} Hz, "
                        f"not {FREF_HZ:.0f}")
    b = bands_[corner]
    if not (isinstance(b, int) and not isinstance(b, bool) and 0 <= b <= 15):
        raise CharError(f"{Path(path).name}: the band at {corner} is {b!r}, not a code 0..15")
    return b


def characterise_band(corner, run_dir, band):
    """The loop bench's characterisation at one band: the blocks that set the
    loop's dynamics there (the oscillator's sweep of that band, the pump's
    per-code currents, the filter, the load on vtune and the tuning path's
    pole-zero pair), two ngspice runs at a time. Writes params_loop.json and
    returns the fields that the loop model reads (bands.one_band)."""
    t0 = time.time()
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as ex:
        f_osc = ex.submit(char_osc_band, run_dir, band)

        def the_rest():
            return char_cp(run_dir), char_lf(run_dir), char_vtune(run_dir)
        f_rest = ex.submit(the_rest)
        vt, fb = f_osc.result()
        (cp, v_hold, _), lf, (cv, c1m, _, pz) = f_rest.result()
    params = {
        "generated_by": f"model/characterise.py (loop bench) at corner {corner} ({NETLIST_TAG})",
        "corner": corner, "fref_hz": FREF_HZ, "n": N,
        "osc_band": {"band": band, "vtune_v": vt, "f_hz": fb},
        "cp": cp, "lf": dict(lf, c_load_vtune_v=cv, c_load_vt_f=c1m),
        "vco": {"tune_pz": {"fz_hz": pz["fz_hz"], "fp_hz": pz["fp_hz"]}},
        "vtune_hold_v": v_hold, "run_time_s": round(time.time() - t0, 1)}
    (Path(run_dir) / "params_loop.json").write_text(json.dumps(params, indent=1) + "\n")
    log(f"characterise: params_loop.json written; the characterisation took {params['run_time_s']:.0f} s")
    return bands.one_band(N, vt, band, fb, cp["iup_a"], cp["idn_a"], lf, cv, c1m,
                          (pz["fz_hz"], pz["fp_hz"]))


def model_runs(cores=None):
    """How many ngspice runs bench model keeps going side by side: the
    machine's cores (os.cpu_count(), or `cores`), at least 2 and at most
    MODEL_RUNS_MAX."""
    n = os.cpu_count() if cores is None else cores
    return max(2, min(MODEL_RUNS_MAX, int(n or 2)))


def characterise(corner, run_dir, runs=None):
    """Every block measurement at the corner; writes and returns params.
    The decks run in one pool of `runs` (default model_runs()) side by side,
    the longest first: the load on vtune (seconds: the gain runs need it),
    the oscillator sweep's parts, the pump's DC currents, then the pump's
    gain on a moving output (one run for each voltage of GAIN_VTUNE_V, both
    codes of GAIN_CODES in each), then the PFD, the lock detector's window,
    the oscillator's settling and the filter."""
    t0 = time.time()
    with concurrent.futures.ThreadPoolExecutor(max_workers=runs or model_runs()) as ex:
        f_vtn = ex.submit(char_vtune, run_dir)
        osc_started = char_osc_start(run_dir, pool=ex)
        f_cp = ex.submit(char_cp, run_dir)
        vtn = f_vtn.result()
        # the pump's gain with the oscillator's load on vtune as char_vtune
        # measured it (at 0.9 V)
        c_var = float(np.interp(0.9, vtn[0], vtn[1]))
        f_gain = [ex.submit(cp_gain_run, run_dir, [(c, v) for c in GAIN_CODES], c_var, f"cp_gain_v{k}")
                  for k, v in enumerate(GAIN_VTUNE_V)]
        f_pfd = ex.submit(char_pfd, run_dir)
        f_ret = ex.submit(char_retime, run_dir)
        f_vco = ex.submit(char_vco, run_dir)
        f_lf = ex.submit(char_lf, run_dir)
        vt, f_hz, osc_fig = char_osc_join(run_dir, OSC_PARTS, osc_started)
        cp, v_hold, iref_cp = f_cp.result()
        cp["gain"] = cp_gain_table([f.result() for f in f_gain], cp["iup_a"], cp["idn_a"])
        lf = f_lf.result()
        cv, c1m, c10m, pz = vtn
        rp, wu, wd = f_pfd.result()
        win, tcq, (wpos, wneg) = f_ret.result()
        vco = f_vco.result()
    if not osc_fig.get("i_ref_vco_ua", 0) > 0:
        raise CharError("osc.sp printed no positive i_ref_vco_ua (the bias block's current into the oscillator)")
    vco_settle = max(vco["settle_en_s"], vco["settle_band_s"])
    c_load = float(np.interp(0.9, cv, c1m))
    lf.update({"c_load_f": c_load, "c_load_vtune_v": cv, "c_load_vt_f": c1m})
    mism = [200 * abs(u - d) / (u + d) for u, d in zip(cp["iup_a"][1:], cp["idn_a"][1:])]
    params = {
        "generated_by": f"model/characterise.py at corner {corner} ({NETLIST_TAG})",
        "corner": corner, "vdd_v": float(os.environ["SIGNOFF_VDD"]),
        "temp_c": float(os.environ["SIGNOFF_TEMP"]),
        "fref_hz": FREF_HZ, "n": N,
        "osc": {"vtune_v": vt, "f_hz": f_hz},
        "cp": cp,
        "lf": lf,
        "pfd": {"reset_pulse_s": rp},
        "retime": {"window_s": win, "tcq_s": tcq},
        "vco": {"settle_s": vco_settle, "start_offset_rel": vco["start_offset_rel"],
                "start_s": vco["start_s"],
                "tune_pz": {"fz_hz": pz["fz_hz"], "fp_hz": pz["fp_hz"]}},
        "vtune_hold_v": v_hold,
        "vtune_range_v": [vt[0], vt[-1]],
        "figures": {
            "up_pulse_s": wu, "dn_pulse_s": wd, "window_pos_s": wpos,
            "window_neg_s": wneg, "mismatch_pct": [None] + mism,
            "iref_cp_a": iref_cp, "iref_vco_a": osc_fig["i_ref_vco_ua"] * 1e-6,
            "c_load_10mhz_vt_f": c10m, "vco_settle_en_s": vco["settle_en_s"],
            "tune_pz_fit_resid": pz["fit_resid"], "tune_pz_gates": pz["gates"],
            "vco_settle_band_s": vco["settle_band_s"], "vco_start_s": vco["start_s"],
            "vco_settle_run_t_band_s": vco["t_band_s"], "vco_settle_runs": vco["runs"],
            "osc": {k: osc_fig[k] for k in sorted(osc_fig)},
        },
        "run_time_s": round(time.time() - t0, 1),
    }
    (Path(run_dir) / "params.json").write_text(json.dumps(params, indent=1) + "\n")
    # the run time is not a figure (it depends on the machine): standard error
    log(f"characterise: params.json written; the characterisation took {params['run_time_s']:.0f} s")
    return params


# --------------------------------------------------------------------------
# the model and the logic on it
# --------------------------------------------------------------------------

def read_pump_table(path=PUMP_TABLE):
    """The register table's reset values: 16 codes 1..15 (regmap/pump_table.json)."""
    try:
        d = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise CharError(f"{path.name}: no pump-current table (regmap/pump_table.json)") from None
    except (OSError, ValueError) as e:
        raise CharError(f"the pump-current table cannot be read: {e}") from None
    codes = d.get("codes") if isinstance(d, dict) else None
    if (not isinstance(codes, list) or len(codes) != 16
            or not all(isinstance(c, int) and not isinstance(c, bool) and 1 <= c <= 15 for c in codes)):
        raise CharError("the pump-current table must hold \"codes\": 16 integers 1..15")
    log(f"characterise: pump table from {d.get('generated_by', '(no generated_by)')}")
    return codes


def model_figures(params, codes):
    """The rows' worsts over every band and vtune: lines of (name, value)."""
    chk = bands.check_params(params)
    bands.require_gain(chk, "the model bench's rows")
    pts = bands.band_points(chk, codes)
    w = bands.worst(pts)
    lines = [("bw_min_mhz", w["bw_min"]["bw_hz"] / 1e6), ("bw_max_mhz", w["bw_max"]["bw_hz"] / 1e6),
             ("pm_min_deg", w["pm_min"]["pm_deg"])]
    for key in ("bw_min", "bw_max", "pm_min"):
        p = w[key]
        lines += [(f"{key}_band", p["band"]), (f"{key}_vtune_v", p["vtune_v"]),
                  (f"{key}_kvco_mhz_v", p["kvco_hz_v"] / 1e6), (f"{key}_icp_ua", p["icp_a"] * 1e6),
                  (f"{key}_icp_dc_ua", p["icp_dc_a"] * 1e6)]
    lines.append(("model_points", len(pts)))
    return lines


def load_module(path, name):
    """Import a project module by its file; CharError when it is absent."""
    path = Path(path)
    if not path.exists():
        raise CharError(f"{path.relative_to(ROOT)} does not exist yet")
    spec = importlib.util.spec_from_file_location(name, path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def write_params_svh(params, run_dir):
    rn = load_module(ROOT / "model" / "rn_params.py", "rn_params")
    if not hasattr(rn, "write_svh"):
        raise CharError("model/rn_params.py has no write_svh")
    rn.write_svh(params, str(Path(run_dir) / "slorq_params.svh"))


def lock_time(run_dir, fref_hz):
    """tb/lock_time.py run() at one reference, checked."""
    lt = load_module(ROOT / "tb" / "lock_time.py", "lock_time")
    if not hasattr(lt, "run"):
        raise CharError("tb/lock_time.py has no run()")
    work = Path(run_dir) / f"lock_{fref_hz / 1e6:.0f}mhz"
    work.mkdir(parents=True, exist_ok=True)
    try:
        r = lt.run(str(run_dir), fref_hz, str(work))
    except Exception as e:      # the bench's own errors (compile, run, parse)
        raise CharError(f"tb/lock_time.py at {fref_hz / 1e6:.0f} MHz failed: {e}") from None
    for k in ("lock_time_us", "band", "icp", "cal_fail", "locked"):
        if not isinstance(r, dict) or k not in r:
            raise CharError(f"tb/lock_time.py at {fref_hz / 1e6:.0f} MHz returned no {k}")
    if not r["locked"] or r["cal_fail"]:
        raise CharError(f"the logic on the model did not lock at {fref_hz / 1e6:.0f} MHz "
                        f"(locked {r['locked']}, cal_fail {r['cal_fail']})")
    lt_us = float(r["lock_time_us"])
    if not (math.isfinite(lt_us) and lt_us > 0):
        raise CharError(f"tb/lock_time.py at {fref_hz / 1e6:.0f} MHz gave lock_time_us {lt_us}")
    return lt_us, int(r["band"]), int(r["icp"])


def lock_figures(params, run_dir, frefs=LOCK_FREFS_HZ):
    write_params_svh(params, run_dir)
    res = {f: lock_time(run_dir, f) for f in frefs}
    lines = [(f"lock_time_{f / 1e6:.0f}_us", res[f][0]) for f in frefs]
    lines.append(("lock_time_us", max(res[f][0] for f in frefs)))
    if FREF_HZ in res:
        lines += [("band_125", res[FREF_HZ][1]), ("icp_125", res[FREF_HZ][2])]
    return lines, res


def block_figures(params):
    cp = params["cp"]
    fg = params["figures"]
    return [("iref_cp_ua", fg["iref_cp_a"] * 1e6), ("iref_vco_ua", fg["iref_vco_a"] * 1e6),
            ("icp_c01_ua", 0.5 * (cp["iup_a"][1] + cp["idn_a"][1]) * 1e6),
            ("icp_c08_ua", 0.5 * (cp["iup_a"][8] + cp["idn_a"][8]) * 1e6),
            ("icp_c15_ua", 0.5 * (cp["iup_a"][15] + cp["idn_a"][15]) * 1e6),
            ("mismatch_max_pct", max(fg["mismatch_pct"][1:])),
            ("v_hold_v", params["vtune_hold_v"]),
            ("c_load_pf", params["lf"]["c_load_f"] * 1e12),
            ("reset_pulse_ps", params["pfd"]["reset_pulse_s"] * 1e12),
            ("window_ps", params["retime"]["window_s"] * 1e12),
            ("vco_settle_ns", params["vco"]["settle_s"] * 1e9),
            ("vco_settle_en_ns", fg["vco_settle_en_s"] * 1e9),
            ("vco_settle_band_ns", fg["vco_settle_band_s"] * 1e9),
            ("vco_start_ns", fg["vco_start_s"] * 1e9),
            ("osc_window_ns", fg["osc"]["sweep_t_set_s"] * 1e9),
            ("osc_start_max_ns", fg["osc"]["sweep_t_start_max_s"] * 1e9),
            ("tune_fz_mhz", params["vco"]["tune_pz"]["fz_hz"] / 1e6),
            ("tune_fp_mhz", params["vco"]["tune_pz"]["fp_hz"] / 1e6),
            ("cp_v_lo_v", cp["v_lo_v"]), ("cp_v_hi_v", cp["v_hi_v"])] + gain_figures(params)


def gain_figures(params):
    """The pump's gain on a moving output beside its DC current: gain_c08_ua
    and gain_c15_ua (the mean of UP and DN at 0.9 V, model/bands.py's
    reading of the table), gain_share_min and gain_share_max (the measured
    gains as a share of their code's DC current, UP and DN, every point),
    c_out_pf (the pump's output capacitance at 0.9 V)."""
    chk = bands.check_params(params)
    bands.require_gain(chk, "the gain figures")
    g = chk["gain"]
    lo, hi = g.share_range()
    return [("gain_c08_ua", g.icp(8, 0.9) * 1e6), ("gain_c15_ua", g.icp(15, 0.9) * 1e6),
            ("gain_share_min", lo), ("gain_share_max", hi), ("c_out_pf", g.c_out(0.9) * 1e12)]


def preset_for(params, band, icp, fref_hz=FREF_HZ):
    """The transistor loop's preset at (band, icp) and its model figures."""
    return preset_from(bands.check_params(params), band, icp, fref_hz)


def preset_from(chk, band, icp, fref_hz=FREF_HZ, run_dir=None):
    """The same from checked fields (bands.check_params or bands.one_band).
    Fields without the pump's gain (the loop bench's one-band
    characterisation) get it measured here, at the preset's code and vt0
    alone (benches/char_cp_gain.sp, one point, in run_dir, by default the
    signoff run folder), with the oscillator's load on vtune there."""
    vt0 = bands.vt_for(chk, band, N * fref_hz)
    if chk.get("gain") is None:
        run_dir = run_dir or os.environ.get("SIGNOFF_DIR")
        if not run_dir:
            raise CharError("the preset needs the pump's gain, and there is no run folder to measure it in")
        v = round(float(vt0), 4)
        g = char_cp_gain(run_dir, [(int(icp), v)], chk["c_load"](v), chk["iup"], chk["idn"], sub="cp_gain_preset")
        chk = bands.with_gain(chk, g)
    kv = bands.kvco_at(chk, band, vt0)
    pt = bands.point_figures(chk, band, icp, vt0, kv)
    filt = bands.filter_at(chk, vt0)
    settle, over = bands.step_figures(pt["icp_a"], kv, chk["n"], filt, chk["pz"])
    # from the phase step (benches/loop.py adds the time of the step)
    tstop = (1 + MARGIN_SHARE) * settle + CYCLES / fref_hz
    model = {"icp_a": float(pt["icp_a"]), "icp_dc_a": float(pt["icp_dc_a"]), "kvco_hz_v": float(kv),
             "n": float(chk["n"]), "filt": [float(x) for x in filt],
             "pz": None if chk["pz"] is None else [float(chk["pz"][0]), float(chk["pz"][1])],
             "bw_hz": float(pt["bw_hz"]), "pm_deg": float(pt["pm_deg"])}
    return {"band": int(band), "icp": int(icp), "vt0": round(float(vt0), 4), "fref_hz": float(fref_hz),
            "tstop_s": float(tstop), "kvco_hz_v": float(kv), "model_step": {"settle_s": float(settle),
                                                     "overshoot_pct": float(over) * 100.0},
            "model": model}, pt


# --------------------------------------------------------------------------
# the benches
# --------------------------------------------------------------------------

def emit(lines):
    for k, v in lines:
        if isinstance(v, (int, np.integer)) and not isinstance(v, bool):
            print(f"{k} = {int(v)}")
        else:
            print(f"{k} = {float(v):.6g}")
    sys.stdout.flush()


def bench_model(corner, run_dir):
    params = characterise(corner, run_dir)
    emit(block_figures(params))
    emit(model_figures(params, read_pump_table()))
    lines, _ = lock_figures(params, run_dir)
    emit(lines)


def bench_loop(corner, run_dir):
    # LOOP_FREF_HZ: another reference for `make loop-range` (122 and 128 MHz at
    # typical, a longer sweep outside CI): the whole characterisation and the
    # logic's band search on the model at that reference give the band. The
    # signoff bench runs at 125 MHz, at the corner's band from
    # benches/loop_presets.json (the logic's pick there on the model bench),
    # with the pump code that the register table gives that band, and
    # characterises only what sets the loop at that band.
    # Progress: stage 1 of the loop bench's five (benches/loop.py writes the
    # others) on standard error, which signoff keeps in the bench's log
    lb = load_module(ROOT / "benches" / "loop.py", "loop_bench")
    if not hasattr(lb, "run"):
        raise CharError("benches/loop.py has no run(corner, run_dir, preset)")
    fref = float(os.environ.get("LOOP_FREF_HZ", FREF_HZ))
    start = None
    if fref != FREF_HZ:
        lb.stage(1, f"the whole characterisation at {corner} and the logic on the model at "
                    f"{fref / 1e6:.0f} MHz")
        params = characterise(corner, run_dir)
        emit(model_figures(params, read_pump_table()))
        lines, res = lock_figures(params, run_dir, (fref,))
        emit(lines)
        _, band, icp = res[fref]
        preset, pt = preset_for(params, band, icp, fref)
    else:
        band = read_loop_band(corner)
        icp = read_pump_table()[band]
        lb.stage(1, f"the band's characterisation at {corner} (band {band}, pump code {icp})")
        chk = characterise_band(corner, run_dir, band)
        # The oscillator's settling run (the loop bench's stage 2) reads the
        # preset's band, vt0 and reference alone, and vt0 is the band's
        # sweep's (as preset_from takes it): it runs beside the rest of the
        # preset (the pump's gain at the preset's code and vt0), and the loop
        # bench checks that it is the preset's.
        early = lb.settle_preset({"band": int(band), "vt0": round(float(bands.vt_for(chk, band, N * fref)), 4),
                                  "fref_hz": float(fref)})
        lb.stage(2, f"the oscillator's settling run ({lb.TSETTLE * 1e9:.0f} ns at vt0 {early['vt0']:.4f} V), "
                    "beside the preset's last part")
        with concurrent.futures.ThreadPoolExecutor(max_workers=1) as ex:
            f_settle = ex.submit(lb.settled_levels, run_dir, early)
            preset, pt = preset_from(chk, band, icp, fref)
            try:
                start = (early, f_settle.result())
            except lb.LoopError as e:
                raise CharError(str(e)) from None
    (Path(run_dir) / "preset.json").write_text(json.dumps(preset, indent=1) + "\n")
    emit([("preset_band", band), ("preset_icp", icp), ("preset_vt0_v", preset["vt0"]),
          ("preset_kvco_mhz_v", pt["kvco_hz_v"] / 1e6), ("preset_bw_mhz", pt["bw_hz"] / 1e6),
          ("preset_pm_deg", pt["pm_deg"]), ("preset_tstop_us", preset["tstop_s"] * 1e6),
          ("model_settle_us", preset["model_step"]["settle_s"] * 1e6),
          ("model_overshoot_pct", preset["model_step"]["overshoot_pct"])])
    try:
        out = lb.run(corner, run_dir, preset, start=start)
    except Exception as e:      # the loop bench's own errors
        raise CharError(f"benches/loop.py run() failed: {e}") from None
    if not out:
        raise CharError("benches/loop.py run() returned no figure")
    emit([(str(k), v) for k, v in out])


# --------------------------------------------------------------------------
# bench ssc: the spread-spectrum mode of the logic on the real-number models
# --------------------------------------------------------------------------

SSC_FREFS_HZ = LOCK_FREFS_HZ
SSC_CASES = ("on", "refspread")
PHSEL_BENCH = "phsel.sp"
PHSEL_FIGS = tuple(f"phsel_step{j}_ps" for j in range(4))
# the deck's own figures: the stage's supply current and its worst device
# voltages (benches/phsel.sp's header)
PHSEL_DECK_FIGS = ("i_phsel_ma", "vgs_phsel_v", "vgd_phsel_v", "vgb_phsel_v", "vds_phsel_v")


def char_phsel(run_dir):
    """(steps, figures): the phase-switching stage's four retard steps [s]
    from its bench (benches/phsel.sp, its record phsel.txt read by
    meas/phsel.py: phsel_step0_ps .. phsel_step3_ps) and every figure of
    that bench (the deck's PHSEL_DECK_FIGS and meas.phsel's phsel_*), when
    the blocks that signoff hands
    over hold the stage (a `.subckt phsel` in $SIGNOFF_NETLIST); None when
    they do not (the include then holds the ideal steps, and says so). The
    stage in the netlist without its bench, or a bench that fails or prints
    no step, raises CharError."""
    try:
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    except (KeyError, OSError) as e:
        raise CharError(f"the blocks' netlist cannot be read: {e}") from None
    if not re.search(r"^\s*\.subckt\s+phsel\s", netlist, re.M | re.I):
        log("characterise: no phase-switching stage (cell phsel) among the blocks: the model "
            "takes the ideal steps, 125 ps each")
        return None
    if not (ROOT / "benches" / PHSEL_BENCH).exists():
        raise CharError("the blocks hold the phase-switching stage but benches/phsel.sp is missing")
    deck_fig, d = run_deck(PHSEL_BENCH, run_dir, "phsel")
    rec = d / "phsel.txt"
    if not rec.exists():
        raise CharError("benches/phsel.sp wrote no phsel.txt")
    r = subprocess.run([sys.executable, "-m", "meas.phsel", str(rec), "--vdd", os.environ["SIGNOFF_VDD"]],
                       cwd=ROOT, capture_output=True, text=True)
    (d / "meas_phsel.log").write_text(r.stdout + r.stderr)
    if r.returncode != 0:
        raise CharError(f"meas.phsel on benches/phsel.sp's record failed (exit {r.returncode}): "
                        f"{(r.stdout + r.stderr)[-800:]}")
    fig = figures_of(r.stdout)
    if fig.get("phsel_glitches", 1) != 0:
        raise CharError(f"the phase-switching stage's bench saw glitches "
                        f"(phsel_glitches = {fig.get('phsel_glitches')!r})")
    steps = [v * 1e-12 for v in need(fig, PHSEL_FIGS, "meas.phsel")]
    need(deck_fig, PHSEL_DECK_FIGS, "benches/phsel.sp")
    # every figure of the stage's bench, the deck's own and meas.phsel's, is
    # printed by bench ssc: the stage's bench at the corner is this run
    shown = {k: deck_fig[k] for k in PHSEL_DECK_FIGS}
    shown.update({k: v for k, v in fig.items() if k.startswith("phsel_")})
    return steps, shown


def ssc_run(run_dir, fref_hz, case):
    """tb/ssc.py run() at one reference and case, in one of run_slot's slots."""
    sb = load_module(ROOT / "tb" / "ssc.py", "ssc_bench")
    if not hasattr(sb, "run"):
        raise CharError("tb/ssc.py has no run()")
    work = Path(run_dir) / f"ssc_{case}_{fref_hz / 1e6:.0f}mhz"
    t0 = time.time()
    with run_slot():
        try:
            r = sb.run(str(run_dir), fref_hz, case, str(work))
        except Exception as e:      # the bench's own errors (compile, run, parse, record)
            raise CharError(f"tb/ssc.py at {fref_hz / 1e6:.0f} MHz, case {case}, failed: {e}") from None
    log(f"characterise: tb/ssc.py at {fref_hz / 1e6:.0f} MHz, case {case}, ran in {time.time() - t0:.0f} s")
    return r


def ssc_figures(run_dir, frefs=SSC_FREFS_HZ, cases=SSC_CASES, runs=None):
    """tb/ssc.py at every reference and case (side by side, `runs` at a time:
    SLORQ_MAX_RUNS, else model_runs()), combined by meas/ssc.py: lines of
    (name, value), the section 6 figures first, then each run's."""
    from meas import ssc as meas_ssc
    n = runs or max_runs() or model_runs()
    jobs = [(f, c) for c in cases for f in frefs]
    with concurrent.futures.ThreadPoolExecutor(max_workers=min(n, len(jobs))) as ex:
        fut = {j: ex.submit(ssc_run, run_dir, *j) for j in jobs}
        res = {j: fut[j].result() for j in jobs}
    try:
        comb = meas_ssc.combine([res[j] for j in jobs])
    except meas_ssc.SscError as e:
        raise CharError(f"the ssc figures: {e}") from None
    lines = list(comb.items())
    for j in jobs:
        r = res[j]
        lines += meas_ssc.run_lines(r)
        tag = f"{j[1]}_{j[0] / 1e6:.0f}"
        lines += [(f"lock_time_{tag}_us", r["lock_time_us"]), (f"band_{tag}", int(r["band"])),
                  (f"icp_{tag}", int(r["icp"]))]
    return lines


def bench_ssc(corner, run_dir):
    # the stage's bench (a long transient) beside the characterisation's pool
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as ex:
        f_ps = ex.submit(char_phsel, run_dir)
        params = characterise(corner, run_dir)
        got = f_ps.result()
    steps, shown = got if got is not None else (None, {})
    if steps is not None:
        params["phsel"] = {"step_s": steps}
        (Path(run_dir) / "params.json").write_text(json.dumps(params, indent=1) + "\n")
    write_params_svh(params, run_dir)
    from model.rn_params import PHSEL_STEP_DEFAULT_S
    used = steps if steps is not None else list(PHSEL_STEP_DEFAULT_S)
    emit([(f"phsel_step{j}_ps", used[j] * 1e12) for j in range(4)] +
         [(k, v) for k, v in shown.items() if k not in PHSEL_FIGS] +
         [("phsel_from_bench", int(steps is not None))])
    emit(ssc_figures(run_dir))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in ("model", "loop", "noise", "ssc"):
        log("usage: python3 model/characterise.py model|loop|noise|ssc (run through signoff)")
        return 2
    if argv[0] == "noise":
        # the noise bench's entry is model/noise.py's main (its one home;
        # this file imports nothing of noise.py, which uses this one): the
        # process becomes `python3 model/noise.py`, same environment, same
        # process id (signoff's time-out still reaches it)
        sys.stdout.flush()
        sys.stderr.flush()
        noise_py = str(ROOT / "model" / "noise.py")
        os.execv(sys.executable, [sys.executable, noise_py])
    corner = os.environ.get("SIGNOFF_CORNER")
    run_dir = os.environ.get("SIGNOFF_DIR")
    missing = [k for k in ("SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                           "SIGNOFF_VDD", "SIGNOFF_TEMP") if not os.environ.get(k)]
    if missing:
        log(f"characterise: {' '.join(missing)} not set (run through signoff)")
        return 2
    t0 = time.time()
    if argv[0] in ("model", "ssc"):
        # below the loop bench's closed loops, the whole run's longest path
        # (model/spice_run.py, run_in_background)
        log(f"characterise: bench {argv[0]} runs at niceness {run_in_background()} from here")
    try:
        if argv[0] == "model":
            bench_model(corner, run_dir)
        elif argv[0] == "ssc":
            bench_ssc(corner, run_dir)
        else:
            bench_loop(corner, run_dir)
    except (CharError, bands.ParamsError, ValueError) as e:
        log(f"characterise: FAILED: {e}")
        return 1
    except Exception:
        log(traceback.format_exc())
        log("characterise: FAILED")
        return 1
    log(f"characterise: bench {argv[0]} at {corner} done in {time.time() - t0:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
