#!/usr/bin/env python3
"""The modulator's own bench: tb/tb_dsm.sv (ssc_dsm alone, then ssc_ctrl with
its profile) in Icarus, and the judgement of what it writes.

    python3 tb/run_dsm.py [--work DIR]      (default $SIGNOFF_DIR, else build/logic/dsm)

Cases and their known answers (every tolerance is stated here and printed
beside its figure where it is not a count):

* fixed_<f>: the modulator alone at the fractions 0, 2^-24, 0.32, 0.5,
  0.123456789 and 1 - 2^-24 (the word as written, alpha = word / 2^24),
  2^16 outputs after its first 8.
  - mean_err_<f> = mean(y) - alpha, within +-(4 / 2^16 + 2^-24): the sum of
    y less n alpha is the modulator's phase at the window's end less at its
    start, each under 2 steps in magnitude, and the dither adds 2^-25 on
    average.
  - phase_pp_<f> = peak-to-peak of p_k = sum (y_i - alpha) over the window,
    below 4 + 2^16 2^-24 steps (p is -(e3[k] - 2 e3[k-1] + e3[k-2]) / 2^24
    with 0 <= e3 < 2^24, so -2 < p < 2; the dither drifts it by at most
    2^-24 a period).
  - every y in -3..+4 (y_min, y_max over all cases).
* shaping_<f> (0.32, 0.5 and 0.123456789): the spectrum of y - alpha (Welch:
  segments of 8192 with a 7-term Blackman-Harris window, half overlapping),
  over the band fs/1024 to fs/64 (122 kHz to 1.95 MHz at fs = 125 MHz): the
  least-squares slope of 10 log10(PSD) against log10(f), ntf_slope_<f>, in
  54 to 66 dB a decade (third order: 60; a second-order modulator gives
  40, a first-order one 20), and its mean level against the third-order
  shaping of a uniform quantisation error, (2 sin(pi f / fs))^6 / 12,
  ntf_level_db_<f>, within +-3 dB (a factor of 2 in amplitude is 6 dB).
* frac_mode: ssc_ctrl with frac_en and word 0x51EB85 (0.32): the modulator's
  input is the word at every sample, and the mean of 2^14 outputs is within
  4 / 2^14 + 2^-24 of it.
* int_off: both modes off: y = 0 at every one of 2000 samples, the
  modulator's synchronised enable low (integer mode).
* prof_<case>: ssc_ctrl's profile at depth codes 10 and 5 and periods 3968
  and 4001 (odd), in feedback periods (reference cycles in lock), from the
  fraction the modulator takes each period:
  - depth_ppm_<case> = max(alpha) / 64 * 1e6, at most code * 490 ppm (0.049 %
    a code: 4900 ppm at code 10, the 0.5 % setting, 2450 at code 5) and at
    least that less 2e-5 of it (the unit 64 x 0.049 % = 0.03136 rounded down
    to 526133 / 2^24, the division's and the word's truncations: under 5e-6
    of it);
  - period_<case>: every spacing of successive minima and of successive
    maxima of the fraction equals the period P exactly (at least two of
    each are seen); rise_<case> (minimum to next maximum) = P - floor(P/2)
    and fall (maximum to next minimum) = floor(P/2);
  - fmod_khz_<case>: 1e6 / (the mean time between minima in ns) at the
    bench's 125 MHz feedback, within 1e-6 of 125e3 / P;
  - shape_err_lsb_<case>: the largest distance of the fraction from the
    triangle through its peak, at most 2 LSB (2^-24);
  - start: the fraction while held (search and acquisition) is one value,
    the first of the running profile equals it (no step), and it lies
    within one step (peak / floor(P/2)) plus 1 LSB of peak / 2; stop: after
    the lock falls the fraction returns to that value; off: with ssc_en
    low, y = 0 from the second sample (the outputs clear at the first fb
    edge that sees the enable low);
  - ysum_err_<case>: sum of y less the sum of the fraction over P
    consecutive periods of the running profile, within 4 + P 2^-24.
* reconf: the depth changed from code 10 to 5 while the spread runs: the
  profile that follows has depth code 5's depth (2450 ppm) and starts from
  its centre.

Prints each figure as `name = number`, a `FAIL: case: what` line for each
failed check, and `cases` and `failures`. Exit status: 0 all passed, 1 some
check failed, 2 the bench could not run or its output could not be read
(a missing file, an unparsed line, a missing figure: never a pass).
"""
import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ivrun  # noqa: E402

M = 1 << 24
NFIX = 65536
NFRAC = 16384
Y_MIN, Y_MAX = -3, 4
FIXED = ["0", "2em24", "0p32", "0p5", "0p123456789", "1m2em24"]
SHAPED = ["0p32", "0p5", "0p123456789"]
PROFILES = [("d10_p3968", 10, 3968), ("d5_p3968", 5, 3968), ("d10_p4001", 10, 4001), ("d5_p4001", 5, 4001)]
SLOPE_MIN, SLOPE_MAX = 54.0, 66.0
LEVEL_TOL_DB = 3.0
BAND = (1.0 / 1024, 1.0 / 64)
SEG = 8192
DEPTH_PPM_PER_CODE = 490.0     # 0.049 % a depth code (rtl/ssc_ctrl.sv)
DEPTH_REL_BELOW = 2e-5
SHAPE_TOL_LSB = 2.0
FMOD_REL = 1e-6
FB_PERIOD_NS = 8.0


class DsmError(Exception):
    """The bench's output is missing or can't be read."""


# ---------------------------------------------------------------- readers

def read_fixed(path, n_expected):
    """(word, y) of a fix_*.txt or frac_mode.txt file: first line 'frac W', then
    one integer a line (frac_mode: '<tag> <t> <frac> <y>' lines; the words
    are returned too). Raises DsmError on anything else."""
    p = Path(path)
    if not p.is_file():
        raise DsmError(f"missing {p.name}")
    lines = [l for l in p.read_text().splitlines() if l.strip()]
    if not lines or not lines[0].startswith("frac "):
        raise DsmError(f"{p.name}: no 'frac' first line")
    try:
        word = int(lines[0].split()[1])
    except (IndexError, ValueError):
        raise DsmError(f"{p.name}: unreadable first line {lines[0]!r}")
    ys, words, tags = [], [], []
    for l in lines[1:]:
        f = l.split()
        try:
            if len(f) == 1:
                ys.append(int(f[0]))
            elif len(f) == 4:
                tags.append(f[0])
                words.append(int(f[2]))
                ys.append(int(f[3]))
            else:
                raise ValueError
        except ValueError:
            raise DsmError(f"{p.name}: unparsed line {l!r}")
    if len(ys) != n_expected:
        raise DsmError(f"{p.name}: {len(ys)} samples, not {n_expected}")
    return word, np.array(ys, dtype=np.int64), (np.array(words, dtype=np.int64) if words else None), tags


def read_samples(path):
    """(header fields, tags, t_ns, frac, y) of a prof_*.txt / int_off.txt / reconf.txt file."""
    p = Path(path)
    if not p.is_file():
        raise DsmError(f"missing {p.name}")
    lines = [l for l in p.read_text().splitlines() if l.strip()]
    if not lines or not lines[0].startswith("case "):
        raise DsmError(f"{p.name}: no 'case' first line")
    head = lines[0].split()[1:]
    tags, ts, fr, ys = [], [], [], []
    for l in lines[1:]:
        f = l.split()
        if len(f) != 4 or f[0] not in ("H", "R", "S", "O"):
            raise DsmError(f"{p.name}: unparsed line {l!r}")
        try:
            ts.append(float(f[1]))
            fr.append(int(f[2]))
            ys.append(int(f[3]))
        except ValueError:
            raise DsmError(f"{p.name}: unparsed line {l!r}")
        tags.append(f[0])
    if not tags:
        raise DsmError(f"{p.name}: no samples")
    return head, tags, np.array(ts), np.array(fr, dtype=np.int64), np.array(ys, dtype=np.int64)


# ---------------------------------------------------------------- judges

def fixed_figures(word, y):
    """Figures of a fixed-fraction run: mean error, its tolerance, phase
    peak-to-peak and its bound, range. Returns (figures, failures)."""
    n = len(y)
    if n < 16:
        raise DsmError(f"{n} samples: too few")
    alpha = word / M
    mean_err = float(np.mean(y) - alpha)
    tol = 4.0 / n + 1.0 / M
    p = np.cumsum(y - alpha)
    pp = float(np.max(p) - np.min(p))
    pp_bound = 4.0 + n / M
    fails = []
    if abs(mean_err) > tol:
        fails.append(f"mean of y {np.mean(y):.9f} differs from the fraction {alpha:.9f} by {mean_err:.3g}, beyond {tol:.3g}")
    if pp >= pp_bound:
        fails.append(f"the modulator's phase spans {pp:.4f} steps, not under {pp_bound:.4f}")
    lo, hi = int(np.min(y)), int(np.max(y))
    if lo < Y_MIN or hi > Y_MAX:
        fails.append(f"y spans {lo}..{hi}, outside {Y_MIN}..{Y_MAX}")
    return {"mean_err": mean_err, "mean_tol": tol, "phase_pp": pp, "y_min": lo, "y_max": hi}, fails


def bh7(n):
    a = [0.27105140069342, 0.43329793923448, 0.21812299954311, 0.06592544638803,
         0.01081174209837, 0.00077658482522, 0.00001388721735]
    k = np.arange(n)
    w = np.zeros(n)
    for i, ai in enumerate(a):
        w += (-1) ** i * ai * np.cos(2 * np.pi * i * k / n)
    return w


def psd(x, seg=SEG):
    """Welch estimate (two-sided density per unit of f/fs) and f/fs."""
    if len(x) < seg:
        raise DsmError(f"{len(x)} samples: fewer than one segment of {seg}")
    w = bh7(seg)
    acc = np.zeros(seg // 2 + 1)
    m = 0
    for s in range(0, len(x) - seg + 1, seg // 2):
        acc += np.abs(np.fft.rfft(x[s:s + seg] * w)) ** 2
        m += 1
    return np.arange(seg // 2 + 1) / seg, acc / m / np.sum(w ** 2)


def shaping_figures(word, y, band=BAND):
    """(slope in dB/decade, level in dB against (2 sin pi f)^6 / 12) of y - alpha over band."""
    f, p = psd(np.asarray(y, dtype=float) - word / M)
    sel = (f >= band[0]) & (f <= band[1])
    if np.count_nonzero(sel) < 8 or np.any(p[sel] <= 0):
        raise DsmError("the band holds too few bins or an empty one")
    lp = 10 * np.log10(p[sel])
    slope = float(np.polyfit(np.log10(f[sel]), lp, 1)[0])
    theory = 10 * np.log10((2 * np.sin(np.pi * f[sel])) ** 6 / 12.0)
    level = float(np.mean(lp - theory))
    fails = []
    if not SLOPE_MIN <= slope <= SLOPE_MAX:
        fails.append(f"noise of y - alpha rises {slope:.1f} dB a decade over fs/1024 to fs/64, not {SLOPE_MIN:g} to {SLOPE_MAX:g} (third order: 60)")
    if abs(level) > LEVEL_TOL_DB:
        fails.append(f"noise level {level:+.2f} dB against the third-order shaping of a uniform error, beyond +-{LEVEL_TOL_DB:g} dB")
    return {"ntf_slope": slope, "ntf_level_db": level}, fails


def _starts(idx):
    """First index of each run of consecutive indices."""
    idx = np.asarray(idx)
    if len(idx) == 0:
        return idx
    keep = np.concatenate(([True], np.diff(idx) > 1))
    return idx[keep]


def profile_figures(depth, period, tags, t_ns, frac, y, fb_period_ns=FB_PERIOD_NS):
    """Figures and failures of one profile case's samples."""
    fails = []
    tags = list(tags)
    h = period // 2
    expect_ppm = depth * DEPTH_PPM_PER_CODE
    r = np.array([i for i, t in enumerate(tags) if t == "R"])
    hold = np.array([i for i, t in enumerate(tags) if t == "H"])
    stop = np.array([i for i, t in enumerate(tags) if t == "S"])
    if len(r) < 2 * period + h:
        raise DsmError(f"{len(r)} samples of the running profile, fewer than 2 P + P/2 = {2 * period + h}")
    if np.any(np.diff(r) != 1):
        fails.append("the running profile's samples are not one run")
    fr = frac[r]
    peak = int(np.max(fr))
    depth_ppm = peak / M / 64 * 1e6
    if not (expect_ppm * (1 - DEPTH_REL_BELOW) <= depth_ppm <= expect_ppm):
        fails.append(f"depth {depth_ppm:.4f} ppm at code {depth}, not {expect_ppm:g} ppm less at most {DEPTH_REL_BELOW:g} of it")
    mins = _starts(np.nonzero(fr == np.min(fr))[0])
    maxs = _starts(np.nonzero(fr == peak)[0])
    period_seen = -1
    rise = fall = -1
    fmod = 0.0
    if int(np.min(fr)) != 0:
        fails.append(f"the profile's least fraction is {int(np.min(fr))}, not 0 (the nominal frequency)")
    if len(mins) < 2 or len(maxs) < 2:
        fails.append(f"{len(mins)} minima and {len(maxs)} maxima seen, not two of each")
    else:
        sp = np.concatenate((np.diff(mins), np.diff(maxs)))
        if np.any(sp != period):
            fails.append(f"spacings of minima {list(np.diff(mins))} and maxima {list(np.diff(maxs))}, not {period}")
        period_seen = int(np.max(sp)) if np.all(sp == sp[0]) else -1
        m0 = mins[0]
        nxt = maxs[maxs > m0]
        if len(nxt):
            rise = int(nxt[0] - m0)
            nm = mins[mins > nxt[0]]
            if len(nm):
                fall = int(nm[0] - nxt[0])
        if rise != period - h or fall != h:
            fails.append(f"rise {rise} and fall {fall} periods, not {period - h} and {h}")
        dt = float(np.mean(np.diff(t_ns[r][mins])))
        fmod = 1e6 / dt
        want = 1e6 / (period * fb_period_ns)
        if abs(fmod - want) > FMOD_REL * want:
            fails.append(f"rate {fmod:.6f} kHz, not {want:.6f} kHz (1/(P x {fb_period_ns:g} ns))")
    # the triangle through the peak
    k0 = maxs[0] if len(maxs) else int(np.argmax(fr))
    d = (np.arange(len(fr)) - k0) % period
    tri = np.where(d <= h, h - d, d - (period - h))
    ideal = np.round(peak * tri / h)
    shape_err = float(np.max(np.abs(fr - ideal)))
    if shape_err > SHAPE_TOL_LSB:
        fails.append(f"the fraction strays {shape_err:g} LSB from the triangle through its peak, beyond {SHAPE_TOL_LSB:g}")
    # start and stop
    if len(hold) < 16:
        fails.append(f"{len(hold)} held samples before the profile ran, fewer than 16")
        centre = -1
    else:
        hv = set(int(v) for v in frac[hold])
        centre = int(frac[hold[-1]])
        if len(hv) != 1:
            fails.append(f"the held fraction takes {len(hv)} values, not one")
        if int(fr[0]) != centre:
            fails.append(f"the profile starts at {int(fr[0])}, not the held {centre} (a step)")
        if abs(centre - peak / 2) > peak / h + 1:
            fails.append(f"the held fraction {centre} is not the midpoint {peak / 2:.1f} within one step")
    if len(stop) < 16:
        fails.append(f"{len(stop)} samples after the lock fell, fewer than 16")
    elif int(frac[stop[-1]]) != centre:
        fails.append(f"after the lock fell the fraction is {int(frac[stop[-1]])}, not the midpoint {centre}")
    off = [i for i, t in enumerate(tags) if t == "O" and i > r[-1]]
    if len(off) < 16:
        fails.append(f"{len(off)} samples with the mode off, fewer than 16")
    elif np.any(y[off[1:]] != 0):
        # the registers clear at the first fb edge that sees the enable low:
        # the first sample with it low may still hold the last y
        fails.append("y not 0 from the second sample with the mode off")
    # the output's sum against the fraction's over one period
    a = r[16]
    if a + period > r[-1] + 1:
        fails.append("too few running samples for one period of sums")
        ysum_err = 0.0
    else:
        ysum_err = float(np.sum(y[a:a + period]) - np.sum(frac[a:a + period]) / M)
        if abs(ysum_err) > 4 + period / M:
            fails.append(f"sum of y over a period differs from the fraction's by {ysum_err:.4f}, beyond {4 + period / M:.4f}")
    lo, hi = int(np.min(y)), int(np.max(y))
    if lo < Y_MIN or hi > Y_MAX:
        fails.append(f"y spans {lo}..{hi}, outside {Y_MIN}..{Y_MAX}")
    figs = {"depth_ppm": depth_ppm, "period": period_seen, "rise": rise, "fall": fall,
            "fmod_khz": fmod, "shape_err_lsb": shape_err, "ysum_err": ysum_err,
            "y_min": lo, "y_max": hi}
    return figs, fails


# ---------------------------------------------------------------- the bench

def judge(work):
    """Read every file the bench wrote in work/; return (figures, fail lines, cases)."""
    work = Path(work)
    figs = {}
    fails = []
    cases = 0
    ylo, yhi = 0, 0

    def add(case, f):
        for msg in f:
            fails.append(f"FAIL: {case}: {msg}")

    for name in FIXED:
        word, y, _, _ = read_fixed(work / f"fix_{name}.txt", NFIX)
        f, bad = fixed_figures(word, y)
        cases += 1
        add(f"fixed_{name}", bad)
        figs[f"mean_err_{name}"] = f["mean_err"]
        figs[f"phase_pp_{name}"] = f["phase_pp"]
        ylo, yhi = min(ylo, f["y_min"]), max(yhi, f["y_max"])
        if name in SHAPED:
            s, bad = shaping_figures(word, y)
            cases += 1
            add(f"shaping_{name}", bad)
            figs[f"ntf_slope_{name}"] = s["ntf_slope"]
            figs[f"ntf_level_db_{name}"] = s["ntf_level_db"]
    figs["mean_tol"] = 4.0 / NFIX + 1.0 / M

    word, y, words, tags = read_fixed(work / "frac_mode.txt", NFRAC)
    f, bad = fixed_figures(word, y)
    cases += 1
    if words is None or np.any(words != word):
        bad.append("the modulator's input is not the fraction word at every sample")
    if any(t == "O" for t in tags):
        bad.append("the modulator's enable low during the fixed-fraction run")
    add("frac_mode", bad)
    figs["mean_err_frac_mode"] = f["mean_err"]
    ylo, yhi = min(ylo, f["y_min"]), max(yhi, f["y_max"])

    _, tags, _, _, y = read_samples(work / "int_off.txt")
    cases += 1
    bad = []
    if len(tags) != 2000:
        bad.append(f"{len(tags)} samples, not 2000")
    if np.any(y != 0):
        bad.append(f"y nonzero at {int(np.count_nonzero(y))} samples with both modes off")
    if any(t != "O" for t in tags):
        bad.append("the modulator's enable high with both modes off")
    add("int_off", bad)
    figs["int_off_nonzero"] = int(np.count_nonzero(y))

    for name, depth, period in PROFILES:
        head, tags, t, fr, y = read_samples(work / f"prof_{name}.txt")
        if head != [str(depth), str(period)]:
            raise DsmError(f"prof_{name}.txt is the case {head}, not {depth} {period}")
        f, bad = profile_figures(depth, period, tags, t, fr, y)
        cases += 1
        add(f"prof_{name}", bad)
        for k in ("depth_ppm", "period", "rise", "fmod_khz", "shape_err_lsb", "ysum_err"):
            figs[f"{k}_{name}"] = f[k]
        ylo, yhi = min(ylo, f["y_min"]), max(yhi, f["y_max"])

    # the depth change while running: code 5's profile from its centre
    head, tags, t, fr, y = read_samples(work / "reconf.txt")
    cases += 1
    bad = []
    r = [i for i, tg in enumerate(tags) if tg == "R"]
    if len(r) < 3968:
        bad.append(f"{len(r)} running samples after the change, fewer than a period")
        figs["depth_ppm_reconf"] = 0.0
    else:
        peak = int(np.max(fr[r]))
        d = peak / M / 64 * 1e6
        figs["depth_ppm_reconf"] = d
        want = 5 * DEPTH_PPM_PER_CODE
        if not want * (1 - DEPTH_REL_BELOW) <= d <= want:
            bad.append(f"depth {d:.4f} ppm after the change to code 5, not {want:g}")
        if abs(int(fr[r[0]]) - peak / 2) > peak / 1984 + 1:
            bad.append(f"the profile restarts at {int(fr[r[0]])}, not the new midpoint {peak / 2:.1f}")
    add("reconf", bad)

    figs["y_min"] = ylo
    figs["y_max"] = yhi
    return figs, fails, cases


def fmt(v):
    if isinstance(v, (int, np.integer)):
        return str(int(v))
    if not math.isfinite(v):
        raise DsmError(f"a figure is not finite: {v}")
    return f"{v:.6g}"


def main(argv=None):
    ap = argparse.ArgumentParser(description="Slorq modulator and profile bench")
    ap.add_argument("--work", default=os.environ.get("SIGNOFF_DIR", str(ivrun.ROOT / "build/logic/dsm")))
    a = ap.parse_args(argv)
    work = Path(a.work).resolve()
    try:
        for old in list(work.glob("*.txt")) if work.is_dir() else []:
            old.unlink()      # nothing of an earlier run is read
        lines = ivrun.compile_run(work, "tb/tb_dsm.sv", "tb_dsm", None, with_models=False)
        tbf = ivrun.parse(lines, ["unknown_samples", "tb_done"])
        if "tb_timeout" in tbf:
            raise DsmError("the bench timed out waiting for the modulator's enable")
        figs, fails, cases = judge(work)
        if tbf["unknown_samples"] != 0:
            fails.append(f"FAIL: bench: {int(tbf['unknown_samples'])} samples with x or z")
        out = [f"{k} = {fmt(v)}" for k, v in figs.items()]
    except (DsmError, ivrun.BenchError, OSError, ValueError) as e:
        print(f"run_dsm: error: {e}", file=sys.stderr)
        return 2
    for line in fails:
        print(line)
    for line in out:
        print(line)
    print(f"cases = {cases}")
    print(f"failures = {len(fails)}")
    return 1 if fails else 0


if __name__ == "__main__":
    sys.exit(main())
