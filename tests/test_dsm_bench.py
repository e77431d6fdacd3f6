"""Tests of the modulator bench's readers and judges (tb/run_dsm.py), on
synthetic sequences with known answers: a model of the MASH 1-1-1 written
here (the same structure as rtl/ssc_dsm.sv, in integers), the same with
its second carry dropped, a second-order MASH 1-1, and exact triangles;
and on broken files in tests/cases/dsm/."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/dsm"
sys.path.insert(0, str(ROOT / "tb"))
import run_dsm  # noqa: E402

M = 1 << 24


def mash(frac, n, order=3, drop_c2=False, seed=0x2D59A3, skip=8):
    """y of a pipelined MASH (order 3: 1-1-1, order 2: 1-1) with a one-LSB
    LFSR dither into the first stage, after its first `skip` outputs."""
    lfsr = seed
    e1 = e2 = e3 = 0
    c1 = [0, 0, 0]
    c2 = [0, 0, 0]
    c3 = [0, 0, 0]
    out = np.zeros(n + skip, dtype=np.int64)
    for k in range(n + skip):
        d = lfsr & 1
        lfsr = ((lfsr << 1) & 0x7FFFFF) | (((lfsr >> 22) ^ (lfsr >> 17)) & 1)
        if order == 3:
            out[k] = c1[2] + c2[1] + c3[0] + c3[2] - c2[2] - 2 * c3[1]
        else:
            out[k] = c1[1] + c2[0] - c2[1]
        s1 = e1 + frac + d
        s2 = e2 + e1
        s3 = e3 + e2
        e1, e2, e3 = s1 % M, s2 % M, s3 % M
        c1 = [s1 // M] + c1[:2]
        c2 = [0 if drop_c2 else s2 // M] + c2[:2]
        c3 = [s3 // M] + c3[:2]
    return out[skip:]


W032 = 0x51EB85


@pytest.fixture(scope="module")
def y032():
    return mash(W032, run_dsm.NFIX)


# ---------------------------------------------------------------- fixed fractions

def test_fixed_known_answer_passes(y032):
    f, fails = run_dsm.fixed_figures(W032, y032)
    assert fails == []
    assert abs(f["mean_err"]) <= 4.0 / run_dsm.NFIX + 1.0 / M
    assert f["mean_tol"] == pytest.approx(4.0 / 65536 + 2.0 ** -24, rel=1e-12, abs=0.0)
    assert f["phase_pp"] < 4.0
    assert -3 <= f["y_min"] and f["y_max"] <= 4


def test_fixed_wrong_fraction_fails(y032):
    # judged against twice the fraction, or half of it: the mean is off
    for w in (2 * W032, W032 // 2):
        _, fails = run_dsm.fixed_figures(w, y032)
        assert any("mean of y" in m for m in fails)


def test_fixed_small_offset_fails(y032):
    # a fraction 2^-12 off (4 times the tolerance of about 2^-14) is seen, in both signs
    for sign in (+1, -1):
        _, fails = run_dsm.fixed_figures(W032 + sign * (M >> 12), y032)
        assert any("mean of y" in m for m in fails)


def test_fixed_out_of_range_fails(y032):
    for bad in (5, -4):
        y = y032.copy()
        y[100] = bad
        _, fails = run_dsm.fixed_figures(W032, y)
        assert any("outside -3..4" in m for m in fails)


def test_fixed_phase_bound_fails():
    # a sequence whose phase drifts: ten +1 in a row over a fraction of 0
    y = np.zeros(1000, dtype=np.int64)
    y[10:20] = 1
    y[500:510] = -1
    f, fails = run_dsm.fixed_figures(0, y)
    assert f["phase_pp"] == pytest.approx(10.0, rel=1e-9, abs=1e-9)
    assert any("phase spans" in m for m in fails)


def test_fixed_too_few_samples_raises():
    with pytest.raises(run_dsm.DsmError):
        run_dsm.fixed_figures(0, np.zeros(4, dtype=np.int64))


# ---------------------------------------------------------------- noise shaping

def test_shaping_third_order_passes(y032):
    s, fails = run_dsm.shaping_figures(W032, y032)
    assert fails == []
    assert s["ntf_slope"] == pytest.approx(60.0, rel=0.0, abs=3.0)
    assert s["ntf_level_db"] == pytest.approx(0.0, rel=0.0, abs=1.0)


def test_shaping_dropped_carry_fails():
    y = mash(W032, run_dsm.NFIX, drop_c2=True)
    s, fails = run_dsm.shaping_figures(W032, y)
    assert s["ntf_slope"] < 40.0
    assert any("dB a decade" in m for m in fails)
    assert any("noise level" in m for m in fails)


def test_shaping_second_order_fails():
    # (a MASH 1-1 at this fraction is tonal: its fitted slope is well below 40)
    y = mash(W032, run_dsm.NFIX, order=2)
    s, fails = run_dsm.shaping_figures(W032, y)
    assert s["ntf_slope"] < run_dsm.SLOPE_MIN
    assert any("dB a decade" in m for m in fails)


def test_shaping_level_factor_two_fails(y032):
    # the error doubled (6 dB): the level check sees it, the slope does not
    alpha = W032 / M
    y2 = 2.0 * (y032 - alpha) + alpha
    s, fails = run_dsm.shaping_figures(W032, y2)
    assert s["ntf_level_db"] == pytest.approx(6.02, rel=0.0, abs=0.5)
    assert any("noise level" in m for m in fails)
    assert not any("dB a decade" in m for m in fails)


def test_shaping_short_record_raises():
    with pytest.raises(run_dsm.DsmError):
        run_dsm.shaping_figures(0, np.zeros(1000, dtype=np.int64))


# ---------------------------------------------------------------- the profile

def profile(depth, period, hold=200, extra=64, step=False, fb_ns=8.0, peak_scale=1.0, unit=526133):
    """Tags, times, fractions and y of an ideal profile as ssc_ctrl makes it:
    the step inc = floor(alpha_peak 2^32 / H), the midpoint inc floor(H/2),
    alpha_peak = depth x unit / 2^24 (0.049 % a code: 64 x 0.00049 x 2^24 =
    526133.49, rounded down)."""
    h = period // 2
    num = depth * unit * 256
    inc = int(num * peak_scale) // h
    pos = h // 2
    acc = inc * pos
    tags, fr = [], []
    for _ in range(hold):
        tags.append("H")
        fr.append(acc >> 8)
    for k in range(2 * period + 2 * h + 64):
        tags.append("R")
        fr.append((acc + (inc if (step and k == 0) else 0)) >> 8)
        if pos < h:
            acc += inc
        elif pos < 2 * h:
            acc -= inc
        pos = 0 if pos == period - 1 else pos + 1
    centre = inc * (h // 2)
    for _ in range(extra):
        tags.append("S")
        fr.append(centre >> 8)
    for _ in range(extra):
        tags.append("O")
        fr.append(centre >> 8)
    fr = np.array(fr, dtype=np.int64)
    # y: the fraction's running sum rounded (a first-order modulator: its sum
    # tracks the fraction's within one)
    acc_y = np.floor(np.cumsum(fr) / M).astype(np.int64)
    y = np.diff(np.concatenate(([0], acc_y)))
    y[np.array(tags) == "O"] = 0
    t = np.arange(len(tags)) * fb_ns
    return tags, t, fr, y


@pytest.mark.parametrize("depth,period", [(10, 3968), (5, 3968), (10, 4001), (5, 4001)])
def test_profile_known_answer_passes(depth, period):
    tags, t, fr, y = profile(depth, period)
    f, fails = run_dsm.profile_figures(depth, period, tags, t, fr, y)
    assert fails == []
    assert f["period"] == period
    assert f["rise"] == period - period // 2
    assert f["depth_ppm"] == pytest.approx(depth * 490.0, rel=2e-5, abs=0.0)
    assert f["fmod_khz"] == pytest.approx(1e6 / (period * 8.0), rel=1e-6, abs=0.0)


def test_profile_depth_factor_two_fails():
    # a code-10 profile judged as code 5, and a code-5 one as code 10
    tags, t, fr, y = profile(10, 3968)
    _, fails = run_dsm.profile_figures(5, 3968, tags, t, fr, y)
    assert any("depth" in m for m in fails)
    tags, t, fr, y = profile(5, 3968)
    _, fails = run_dsm.profile_figures(10, 3968, tags, t, fr, y)
    assert any("depth" in m for m in fails)


def test_profile_depth_known_values():
    # code 10 (the 0.5 % setting) reaches 4900 ppm, code 5 2450 ppm: each
    # within 2e-5 below, never above
    for depth, want in ((10, 4900.0), (5, 2450.0)):
        tags, t, fr, y = profile(depth, 3968)
        f, fails = run_dsm.profile_figures(depth, 3968, tags, t, fr, y)
        assert fails == []
        assert f["depth_ppm"] == pytest.approx(want, rel=2e-5, abs=0.0)
        assert f["depth_ppm"] <= want


def test_profile_old_unit_fails():
    # a profile at 0.05 % a code (the unit 536870 / 2^24, code 10 reaching
    # 5000 ppm) is 100 ppm beyond what code 10 sets: refused
    tags, t, fr, y = profile(10, 3968, unit=536870)
    f, fails = run_dsm.profile_figures(10, 3968, tags, t, fr, y)
    assert f["depth_ppm"] == pytest.approx(5000.0, rel=2e-5, abs=0.0)
    assert any("depth" in m for m in fails)


def test_profile_depth_above_setting_fails():
    # 1e-4 above the setting: never allowed
    tags, t, fr, y = profile(10, 3968, peak_scale=1.0 + 1e-4)
    _, fails = run_dsm.profile_figures(10, 3968, tags, t, fr, y)
    assert any("depth" in m for m in fails)


def test_profile_period_off_by_one_fails():
    for p in (3967, 3969):
        tags, t, fr, y = profile(10, p)
        _, fails = run_dsm.profile_figures(10, 3968, tags, t, fr, y)
        assert any("spacings" in m or "rise" in m for m in fails)


def test_profile_rate_slow_clock_fails():
    # the right counts at a 2 % slower feedback: the rate is judged against 8 ns
    tags, t, fr, y = profile(10, 3968, fb_ns=8.16)
    _, fails = run_dsm.profile_figures(10, 3968, tags, t, fr, y)
    assert any("rate" in m for m in fails)


def test_profile_step_at_start_fails():
    tags, t, fr, y = profile(10, 3968, step=True)
    _, fails = run_dsm.profile_figures(10, 3968, tags, t, fr, y)
    assert any("starts at" in m for m in fails)


def test_profile_y_not_zero_when_off_fails():
    tags, t, fr, y = profile(10, 3968)
    y = y.copy()
    y[len(y) - 3] = 1
    _, fails = run_dsm.profile_figures(10, 3968, tags, t, fr, y)
    assert any("mode off" in m for m in fails)


def test_profile_too_short_raises():
    tags, t, fr, y = profile(10, 3968)
    cut = 200 + 3968
    with pytest.raises(run_dsm.DsmError):
        run_dsm.profile_figures(10, 3968, tags[:cut], t[:cut], fr[:cut], y[:cut])


# ---------------------------------------------------------------- readers

def test_read_fixed_garbled_raises():
    with pytest.raises(run_dsm.DsmError, match="unparsed"):
        run_dsm.read_fixed(CASES / "fix_garbled.txt", 4)


def test_read_fixed_no_header_raises():
    with pytest.raises(run_dsm.DsmError, match="first line"):
        run_dsm.read_fixed(CASES / "fix_no_header.txt", 3)


def test_read_fixed_missing_raises(tmp_path):
    with pytest.raises(run_dsm.DsmError, match="missing"):
        run_dsm.read_fixed(tmp_path / "fix_none.txt", 4)


def test_read_fixed_wrong_count_raises(tmp_path):
    p = tmp_path / "fix_short.txt"
    p.write_text("frac 1\n0\n1\n")
    with pytest.raises(run_dsm.DsmError, match="samples"):
        run_dsm.read_fixed(p, 65536)


def test_read_samples_garbled_raises():
    with pytest.raises(run_dsm.DsmError, match="unparsed"):
        run_dsm.read_samples(CASES / "prof_garbled.txt")
    with pytest.raises(run_dsm.DsmError, match="unparsed"):
        run_dsm.read_samples(CASES / "prof_bad_tag.txt")


def test_judge_empty_folder_raises(tmp_path):
    with pytest.raises(run_dsm.DsmError, match="missing"):
        run_dsm.judge(tmp_path)


def test_fmt_refuses_non_finite():
    with pytest.raises(run_dsm.DsmError):
        run_dsm.fmt(float("nan"))
    assert run_dsm.fmt(3) == "3"
    assert run_dsm.fmt(0.5) == "0.5"


def test_modulator_bench_passes_on_the_logic(tmp_path):
    # the modulator's own bench on the committed logic (Icarus, about 40 s):
    # every case passes, and the cases are all there
    import subprocess
    r = subprocess.run([sys.executable, str(ROOT / "tb/run_dsm.py"), "--work", str(tmp_path)],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stdout[-2000:] + r.stderr[-2000:]
    lines = r.stdout.splitlines()
    assert "failures = 0" in lines
    assert not [ln for ln in lines if ln.startswith("FAIL")]
