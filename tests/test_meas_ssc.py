"""Tests of meas.ssc on synthetic spread-spectrum records with known answers."""

import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import ssc  # noqa: E402

CASES = ROOT / "tests" / "cases" / "ssc_meas"
FREF = 125e6
TREF_NS = 1e9 / FREF


def tri(x):
    """Triangle of period 1: 0 at x = 0, 1 at x = 0.5 (the profile's depth share)."""
    x = np.mod(x, 1.0)
    return np.where(x < 0.5, 2 * x, 2 - 2 * x)


def make(depth_ppm=4800.0, period=3968, phase=0.75, cycles=None, fref=FREF, lead=5,
         f_extra=None, vt=(0.9, 0.9), e_static_ps=20.0, track=None, p=None, alpha=None,
         latency=4, rec_latency=None, lol=(), lol_count=(0, 0), case="on", sub=64):
    """A record dict and its text: the oscillator at 32 fref (1 - depth tri(phase + k/period))
    over reference cycle k (the profile's phase at the first row), integrated
    exactly per cycle (sub points a cycle, trapezoid: the triangle is linear
    between its corners, which fall on sub-points here). Lock at row `lead`.
    f_extra(k) adds a frequency offset [Hz] to cycle k (after lock). The
    modulator: fraction alpha(k) at row k's feedback edge, its own phase p(k)
    (steps, a positive p the edge earlier), y_acc = p + the fractions summed
    up to `latency` rows before; the record says rec_latency (default the
    same)."""
    cycles = cycles or (2 * period + period // 4 + lead + 1)
    k = np.arange(cycles + 1)
    t = k * (1e9 / fref)
    fine = np.linspace(0, cycles, cycles * sub + 1)
    f_fine = N32(fref) * (1 - depth_ppm * 1e-6 * tri(phase + fine / period))
    seg = np.diff(fine) * (1 / fref) * 0.5 * (f_fine[1:] + f_fine[:-1])
    cyc_per = seg.reshape(cycles, sub).sum(axis=1)
    if f_extra is not None:
        cyc_per = cyc_per + np.array([f_extra(i) for i in range(cycles)]) / fref
    cyc = np.concatenate(([0.0], np.cumsum(cyc_per))) + 1000.0
    f_cyc = np.concatenate((cyc_per * fref, [cyc_per[-1] * fref]))
    pk = np.zeros(cycles + 1) if p is None else np.array([p(i) for i in range(cycles + 1)], float)
    ak = np.zeros(cycles + 1) if alpha is None else np.array([alpha(i) for i in range(cycles + 1)], float)
    acc = np.cumsum(np.concatenate((np.full(latency, ak[0]), ak)))[:cycles + 1]
    yacc = pk + acc
    tr = np.zeros(cycles + 1) if track is None else np.array([track(i) for i in range(cycles + 1)], float)
    e_ns = (e_static_ps * 1e-3 + tr * 1e-3) - pk / (2 * f_cyc) * 1e9
    vmin = np.full(cycles + 1, vt[0])
    vmax = np.full(cycles + 1, vt[1])
    lines = ["# synthetic", "ssc_record 1", f"case {case}", f"fref_hz {fref:.1f}",
             f"period_ns {period * 1e9 / fref:.6f}", f"lock_ns {t[lead] - 0.3:.6f}",
             f"lol_count_start {lol_count[0]}", f"lol_count_end {lol_count[1]}",
             f"dsm_latency {latency if rec_latency is None else rec_latency}",
             "cols " + " ".join(ssc.COLS)]
    for i in range(cycles + 1):
        lines.append(f"{i} {t[i]:.6f} {cyc[i]:.9f} {vmin[i]:.6f} {vmax[i]:.6f} {e_ns[i]:.9f} "
                     f"{yacc[i]:.9f} {ak[i]:.9f} 1")
    lines += [f"lol {x:.3f}" for x in lol] + ["end"]
    return "\n".join(lines) + "\n", t, lead


def N32(fref):
    return 32 * fref


def figs(text, name="synthetic"):
    return ssc.run_figures(ssc.parse_record(text, name))


# ------------------------------------------------------------- depth and rate

def test_depth_and_rate_known():
    """The profile's apex (phase 0.5) falls on a window's centre here: the
    window's mean is the least frequency plus a quarter window of the slope:
    depth - slope x 8 cycles (slope = depth / (period / 2) a cycle)."""
    period, d = 3968, 4800.0
    # lock at row 5, phase at row 5 = 0.75 + 5/3968; the apex at phase 1.5 is
    # at cycle (1.5 - 0.75) 3968 = 2976 from row 0, 2971 from the span's start:
    # window 92 (2944..2976) ... pick the start so that the apex is a window's centre
    lead = 5
    phase0 = 0.5 - (lead + 16) / period      # apex at span cycle 16: window 0's centre
    text, _, _ = make(depth_ppm=d, period=period, phase=phase0, lead=lead)
    r = figs(text)
    slope = d / (period / 2)
    assert r["depth_ppm"] == pytest.approx(d - 8 * slope, rel=0, abs=0.05)
    assert r["fmod_hz"] == pytest.approx(FREF / period, rel=2e-4, abs=0)
    assert r["windows"] == 2 * period // 32
    assert r["span_cycles"] == 2 * period


@pytest.mark.parametrize("phase", [0.0, 0.25, 0.5, 0.75, 0.1])
@pytest.mark.parametrize("period", [3968, 3790])
def test_rate_any_start_and_period(phase, period):
    """Start on the way down, at the bottom, on the way up, at the top; a
    period that is no whole number of windows (3790 cycles: 32.98 kHz)."""
    text, _, _ = make(depth_ppm=5000.0, period=period, phase=phase)
    r = figs(text)
    assert r["fmod_hz"] == pytest.approx(FREF / period, rel=1e-3, abs=0)
    # the least window is within a window's rounding of the apex, never past it
    slope = 5000.0 / (period / 2)
    assert 5000.0 - 16 * slope - 0.05 <= r["depth_ppm"] <= 5000.0 + 0.05


def test_depth_sign_and_factor():
    """An up-spread (the oscillator above 32 fref at its least) reads a negative depth."""
    text, _, _ = make(depth_ppm=-3000.0, phase=0.25)
    r = figs(text)
    # least frequency: the profile's top, 32 fref exactly (tri = 0): depth 0 less a window's rounding
    assert -3000.0 / 1984 * 16 - 0.05 <= r["depth_ppm"] <= 0.05
    text, _, _ = make(depth_ppm=2000.0, phase=0.25, f_extra=lambda k: 40e6 * 1e-3 * 32)
    r = figs(text)
    # 1.28 MHz above raises the whole record by 320 ppm of 4 GHz: depth 2000 - 320 (less rounding)
    assert 2000.0 - 320.0 - 16 * 2000.0 / 1984 - 0.05 <= r["depth_ppm"] <= 2000.0 - 320.0 + 0.05


def test_window_off_by_one():
    """Two one-cycle dips on either side of the boundary between the span's
    windows 10 and 11 (cycles 351 and 352 of the span): each window holds
    one, so f_min is the flat frequency less one dip's share (1/32). A window
    of 31 or 33 cycles, or windows that start one cycle late or early, hold
    both in one window and read twice the drop."""
    lead = 5
    base = 0.5e6 * 32 * 32        # a 16 MHz one-cycle dip in frequency
    dips = {lead + 351, lead + 352}
    flat = make(depth_ppm=1e-9, lead=lead, f_extra=lambda k: -base if k in dips else 0.0)[0]
    rec = ssc.parse_record(flat, "flat")
    i0, i1 = ssc.span(rec)
    _, f = ssc.windowed(rec["t_ref_ns"], rec["cyc"], i0, i1)
    f0 = 32 * FREF
    assert float(np.min(f)) == pytest.approx(f0 - base / 32, rel=1e-9, abs=0)
    for w, start in ((31, i0), (33, i0), (32, i0 + 1), (32, i0 - 1)):
        _, fw = ssc.windowed(rec["t_ref_ns"], rec["cyc"], start, i1, w=w)
        assert float(np.min(fw)) < f0 - 1.9 * base / w


def test_flat_record_has_no_rate():
    text, _, _ = make(depth_ppm=0.0)
    with pytest.raises(ssc.SscError):
        figs(text)


def test_one_minimum_is_not_a_rate():
    # 1.25 periods after lock hold one whole dip at most: the record is also too short
    text, _, _ = make(period=3968, cycles=3968 + 2000)
    with pytest.raises(ssc.SscError):
        figs(text)


# ------------------------------------------------------------- vtune, lol, tracking

@pytest.mark.parametrize("vt, want", [((0.45, 1.30), 0.05), ((0.50, 1.37), 0.03),
                                      ((0.38, 1.20), -0.02), ((0.60, 1.45), -0.05)])
def test_vtune_margin_both_ends(vt, want):
    text, _, _ = make(vt=vt)
    assert figs(text)["vtune_margin_v"] == pytest.approx(want, rel=0, abs=1e-9)


def test_vtune_outside_span_ignored():
    """A dip of vtune before lock (row 0) does not count; one in the span does."""
    text, t, lead = make(vt=(0.9, 0.9))
    lines = text.splitlines()
    i_cols = next(i for i, ln in enumerate(lines) if ln.startswith("cols"))

    def set_row(k, vmin):
        f = lines[i_cols + 1 + k].split()
        f[3] = f"{vmin:.6f}"
        lines[i_cols + 1 + k] = " ".join(f)
    set_row(0, 0.30)
    assert figs("\n".join(lines) + "\n")["vtune_margin_v"] == pytest.approx(0.5, rel=0, abs=1e-9)
    set_row(lead + 100, 0.42)
    assert figs("\n".join(lines) + "\n")["vtune_margin_v"] == pytest.approx(0.02, rel=0, abs=1e-9)


def test_lol_events():
    text, t, lead = make(lol=(t_in := 1000.0 + 5 * TREF_NS,), lol_count=(2, 3))
    assert figs(text)["lol_events"] == 1
    # the count and the falls disagree: refused
    text, _, _ = make(lol=(t_in,), lol_count=(2, 2))
    with pytest.raises(ssc.SscError, match="lol_count"):
        figs(text)
    # a fall before the span is not the span's; the count did not move: 0
    text, _, _ = make(lol=(1.0,), lol_count=(0, 0))
    assert figs(text)["lol_events"] == 0
    text, _, _ = make(lol_count=(3, 1))
    with pytest.raises(ssc.SscError):
        figs(text)


def test_tracking_error_known():
    """e = static + tracking - p / (2 f): the modulator's phase removed, a
    +-3 ps square over windows (its sign flips every 4 windows from the span's
    start) reads 3 ps beside the static 20 ps. The fraction runs the
    triangle 0 .. 0.32 of the profile, the modulator's phase p is a random
    second difference (zero mean, |p| < 2). With p's sign taken the wrong
    way, or the latency off by one, the error reads far more."""
    lead, period = 5, 3968
    rng = np.random.default_rng(7)
    e3 = rng.uniform(0, 1, size=20000)
    pseq = -(e3[2:] - 2 * e3[1:-1] + e3[:-2])

    def track(k):
        return 3.0 if ((k - lead) // 128) % 2 == 0 else -3.0

    def track_tail(k):      # and an acquisition's tail in the span's first window
        return track(k) + (-40.0 if 0 <= k - lead < 32 else 0.0)

    def alpha(k):
        return 0.32 * float(tri(0.75 + k / period))
    args = dict(track=track, p=lambda k: pseq[k], alpha=alpha, lead=lead, period=period)
    text, _, _ = make(**args)
    r = figs(text)
    # p's own mean over the span shifts the static error: tiny here (|mean p| < 2 / 7936)
    assert r["tracking_err_ps"] == pytest.approx(3.0, rel=0, abs=0.05)
    assert r["static_err_ps"] == pytest.approx(20.0, rel=0, abs=0.05)
    assert r["tracking_settled_err_ps"] == pytest.approx(3.0, rel=0, abs=0.05)
    # the tail counts in tracking_err_ps (the first window: +3 - 40 ps, less the mean), not in the settled one
    rt = figs(make(**dict(args, track=track_tail))[0])
    assert rt["tracking_err_ps"] == pytest.approx(37.0 - 40.0 / 248, rel=0, abs=0.05)
    assert rt["tracking_settled_err_ps"] == pytest.approx(3.0 + 40.0 / 248, rel=0, abs=0.05)
    # the corrected error holds only the static error and the square
    assert r["pe_pp_ps"] == pytest.approx(6.0, rel=0, abs=0.05)
    # the latency off by one either way
    for rl in (3, 5):
        r2 = figs(make(rec_latency=rl, **args)[0])
        assert r2["tracking_err_ps"] > 10.0
    # a swapped sign of p: the record's y_acc carries -p (the edge's error still +p)
    lines = []
    for ln in text.splitlines():
        f = ln.split()
        if len(f) == len(ssc.COLS) and f[0].isdigit():
            # y_acc = A + p -> A - p: the modulator's phase with its sign swapped
            k = int(f[0])
            f[6] = f"{2 * (float(f[6]) - pseq[k]) - float(f[6]):.9f}"
        lines.append(" ".join(f))
    r4 = figs("\n".join(lines) + "\n")
    assert r4["pe_pp_ps"] > 200.0


# ------------------------------------------------------------- combining runs

def run(case, f, depth, fmod, lol, vm, tr):
    return {"case": case, "fref_hz": f, "depth_ppm": depth, "fmod_hz": fmod, "lol_events": lol,
            "vtune_margin_v": vm, "tracking_err_ps": tr, "tracking_settled_err_ps": tr / 2}


@pytest.mark.parametrize("order", [1, -1])
def test_combine_worsts_both_orders(order):
    runs = [run("on", 122e6, 4700.0, 30.7e3, 0, 0.21, 4.0),
            run("on", 125e6, 4900.0, 31.5e3, 1, 0.35, 2.0),
            run("on", 128e6, 4800.0, 32.3e3, 0, 0.30, 1.0),
            run("refspread", 125e6, 9000.0, 99e3, 2, 0.12, 7.0)][::order]
    c = ssc.combine(runs)
    assert c["depth_min_ppm"] == pytest.approx(4700.0, rel=1e-12, abs=0)
    assert c["depth_max_ppm"] == pytest.approx(4900.0, rel=1e-12, abs=0)   # refspread's not among them
    assert c["fmod_min_khz"] == pytest.approx(30.7, rel=1e-12, abs=0)
    assert c["fmod_max_khz"] == pytest.approx(32.3, rel=1e-12, abs=0)
    assert c["lol_events"] == 3                                            # both cases summed
    assert c["vtune_margin_v"] == pytest.approx(0.12, rel=1e-12, abs=0)    # both cases
    assert c["tracking_err_ps"] == pytest.approx(7.0, rel=1e-12, abs=0)
    assert c["tracking_settled_err_ps"] == pytest.approx(3.5, rel=1e-12, abs=0)


def test_combine_needs_the_mode_on():
    with pytest.raises(ssc.SscError):
        ssc.combine([run("refspread", 125e6, 0.0, 33e3, 0, 0.2, 1.0)])
    with pytest.raises(ssc.SscError):
        ssc.combine([])


# ------------------------------------------------------------- garbled records

def good():
    return make(cycles=2 * 3968 + 1200)[0]


@pytest.mark.parametrize("mangle", [
    lambda s: s.replace("\nend\n", "\n"),                           # cut short
    lambda s: s.replace("fref_hz", "fref"),                         # unknown key
    lambda s: "\n".join(ln for ln in s.splitlines() if not ln.startswith("lock_ns")) + "\n",
    lambda s: s.replace("case on", "case maybe"),
    lambda s: s.replace("cols k t_ref_ns", "cols t_ref_ns k"),      # columns swapped
    lambda s: s.replace("\n7 ", "\n7 x "),                          # a row with a field too many
    lambda s: s.replace("\n9 ", "\n9 ", 1).replace("\n10 ", "\n12 ", 1),   # a cycle missing (k)
    lambda s: s.replace("ssc_record 1", "ssc_record 2"),
    lambda s: s.replace("\nend\n", "\nend\nlol 5\n"),
    lambda s: s.replace("lol_count_end 0", "lol_count_end zero"),
    lambda s: "\n".join(s.splitlines()[:10] + ["end"]) + "\n",      # no rows but a few
    lambda s: "",
])
def test_garbled_records_fail(mangle):
    with pytest.raises(ssc.SscError):
        figs(mangle(good()))


def test_record_too_short_fails():
    text, _, _ = make(cycles=2 * 3968 - 100)
    with pytest.raises(ssc.SscError, match="span"):
        figs(text)


def test_time_not_rising_fails():
    text = good()
    lines = text.splitlines()
    i = next(i for i, ln in enumerate(lines) if ln.startswith("20 "))
    f = lines[i].split()
    f[1] = "0.0"
    lines[i] = " ".join(f)
    with pytest.raises(ssc.SscError, match="t_ref_ns"):
        figs("\n".join(lines) + "\n")


def test_case_files():
    """The record files of tests/cases/ssc_meas: a cut-short record and a
    garbled number fail, through the command line as well."""
    for name in ("cut_short.txt", "garbled_number.txt"):
        with pytest.raises(ssc.SscError):
            ssc.run_figures(ssc.read_record(CASES / name))
        r = subprocess.run([sys.executable, "-m", "meas.ssc", str(CASES / name)], cwd=ROOT,
                           capture_output=True, text=True)
        assert r.returncode == 2 and "error" in r.stderr
    with pytest.raises(ssc.SscError):
        ssc.read_record(CASES / "no_such_record.txt")


def test_cli_prints_figures(tmp_path):
    p = tmp_path / "rec.txt"
    p.write_text(make(phase=0.75)[0])
    r = subprocess.run([sys.executable, "-m", "meas.ssc", str(p)], cwd=ROOT, capture_output=True,
                       text=True)
    assert r.returncode == 0, r.stderr
    got = dict(ln.split(" = ") for ln in r.stdout.splitlines())
    assert float(got["fmod_max_khz"]) == pytest.approx(FREF / 3968 * 1e-3, rel=1e-3, abs=0)
    assert float(got["depth_on_125_ppm"]) == pytest.approx(float(got["depth_max_ppm"]), rel=1e-6, abs=0)
    assert float(got["fmod_on_125_khz"]) == pytest.approx(float(got["fmod_min_khz"]), rel=1e-6, abs=0)
    assert got["lol_events"] == "0" and "vtune_margin_v" in got and "tracking_err_ps" in got
