"""Tests of the characteriser's measurements and of the loop model over bands
(model/characterise.py, model/bands.py, model/pump_table.py).

Known answers come from made-up parameters built here; the loop itself is
checked against model/loop.py and against the figures that analog/lf.spice's
header gives for the typical filter (1.95 MHz and 60.1 deg at Icp = 200 uA,
KVCO = 93.1 MHz/V, N = 32, 0.30 pF on vtune).
"""
import copy
import json
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import bands, characterise as ch, pump_table, loop as lm   # noqa: E402
from meas.wave import MeasureError                                   # noqa: E402

# the typical filter as benches/lf.sp measures it (analog/lf.spice header)
LF = {"r1_ohm": 13.96e3, "c1_f": 27.28e-12, "c2_f": 0.726e-12, "r3_ohm": 9.26e3,
      "c3_f": 0.424e-12, "c_load_f": 0.30e-12}
VT = [0.4, 0.65, 0.9, 1.15, 1.4]


def linear_params(kvco_mhz_v, f09_ghz, vt=VT):
    """Params whose band b is a straight line through f09_ghz[b] at 0.9 V with
    slope kvco_mhz_v[b]; ideal pump currents 25 uA x code (UP 1 % above DN)."""
    f = [[(f0 * 1e9 + k * 1e6 * (v - 0.9)) for v in vt] for k, f0 in zip(kvco_mhz_v, f09_ghz)]
    return {"n": 32, "fref_hz": 125e6,
            "osc": {"vtune_v": list(vt), "f_hz": f},
            "cp": {"iup_a": [25.125e-6 * c for c in range(16)], "idn_a": [24.875e-6 * c for c in range(16)]},
            "lf": dict(LF)}


def add_gain(p, up_share=1.0, dn_share=1.0, c_out=0.0, codes=(8, 15), vts=(0.4, 0.9, 1.4)):
    """p with a pump gain table (cp.gain) whose gains are the given shares of
    the DC currents at every measured code and voltage."""
    iup, idn = p["cp"]["iup_a"], p["cp"]["idn_a"]
    p["cp"]["gain"] = {"codes": list(codes), "vtune_v": list(vts), "e_s": 1e-10,
                       "up_a": [[up_share * iup[c]] * len(vts) for c in codes],
                       "dn_a": [[dn_share * idn[c]] * len(vts) for c in codes],
                       "c_out_f": [[c_out] * len(vts) for c in codes]}
    return p


def far(n=16):
    """Band centres far outside the window (5 GHz) for every band."""
    return [5.0] * n


# ---------------------------------------------------------------- the loop

def test_loop_known_answer_from_filter_header():
    filt = (LF["r1_ohm"], LF["c1_f"], LF["c2_f"], LF["r3_ohm"], LF["c3_f"] + LF["c_load_f"])
    bw = bands.bandwidth_3db(200e-6, 93.1e6, 32, filt)
    pm = bands.phase_margin(200e-6, 93.1e6, 32, filt)
    assert bw == pytest.approx(1.95e6, rel=0.01, abs=0)
    assert pm == pytest.approx(60.1, abs=0.3)
    # the same as model/loop.py without a tuning pole-zero pair
    assert bw == pytest.approx(lm.bandwidth_3db(200e-6, 93.1e6, 32, *filt), rel=1e-6, abs=0)
    assert pm == pytest.approx(lm.phase_margin(200e-6, 93.1e6, 32, *filt), abs=1e-6)
    # twice the gain is a different loop (a factor of 2 in Icp or KVCO shows)
    assert bands.bandwidth_3db(400e-6, 93.1e6, 32, filt) > 1.5 * bw


def test_tuning_pole_zero_pair_costs_margin():
    filt = (LF["r1_ohm"], LF["c1_f"], LF["c2_f"], LF["r3_ohm"], LF["c3_f"] + LF["c_load_f"])
    pm0 = bands.phase_margin(200e-6, 93.1e6, 32, filt)
    # a lag pair (pole below its zero) near the crossover takes phase
    pm_lag = bands.phase_margin(200e-6, 93.1e6, 32, filt, pz=(1.5e6, 1.4e6))
    assert pm_lag < pm0 - 0.5
    # a pair far above the crossover changes nearly nothing
    assert bands.phase_margin(200e-6, 93.1e6, 32, filt, pz=(2e9, 1.9e9)) == pytest.approx(pm0, abs=0.05)
    # the step response with the pair matches model/loop.py's when the pair cancels
    t0, e0 = lm.step_response(200e-6, 93.1e6, 32, *filt)
    s0 = lm.settling(t0, e0)
    s1 = bands.step_figures(200e-6, 93.1e6, 32, filt, pz=(1e6, 1e6))
    assert s1[0] == pytest.approx(s0[0], rel=0.01, abs=0)
    assert s1[1] == pytest.approx(s0[1], rel=0.01, abs=0)


# ------------------------------------------------- the band and vtune set

def _curve_chk(vt, f):
    p = linear_params([100.0] * 16, far())
    p["osc"]["vtune_v"] = list(vt)
    p["osc"]["f_hz"] = [list(f)] + [[5.0e9 + 1e8 * k for k in range(len(vt))]] * 15
    return bands.check_params(p)


def test_window_intervals_rising_curve():
    # 3.8 -> 4.0 -> 4.2 GHz over 0.1, 1.1, 2.1 V: a straight line at 200
    # MHz/V; the window 3.904..4.096 GHz lies over 0.62 .. 1.58 V
    chk = _curve_chk([0.1, 1.1, 2.1], [3.8e9, 4.0e9, 4.2e9])
    sp = bands.window_intervals(chk, 0)
    assert len(sp) == 1
    assert sp[0] == pytest.approx((0.62, 1.58), abs=1e-9)
    assert bands.kvco_at(chk, 0, 0.7) == pytest.approx(2e8, rel=1e-9, abs=0)


def test_window_intervals_falling_curve_and_outside():
    chk = _curve_chk([0.1, 1.1], [4.2e9, 4.0e9])
    assert bands.window_intervals(chk, 0) == [pytest.approx((0.62, 1.1), abs=1e-9)]
    assert bands.window_intervals(_curve_chk([0.1, 1.1], [4.2e9, 4.3e9]), 0) == []
    assert bands.window_intervals(_curve_chk([0.1, 1.1], [3.0e9, 3.5e9]), 0) == []


def test_window_intervals_wholly_inside():
    chk = _curve_chk([0.4, 1.4], [3.95e9, 4.05e9])
    assert bands.window_intervals(chk, 0) == [pytest.approx((0.4, 1.4), abs=1e-12)]


def test_window_intervals_two_pieces():
    # up through the window and back down (a made-up folded curve): two
    # intervals, each edge where the parabola crosses 4.096 GHz
    v = [0.1, 1.1, 2.1]
    chk = _curve_chk(v, [4.0e9, 4.2e9, 4.0e9])
    sp = bands.window_intervals(chk, 0)
    # f = 4.0 + 0.4 x - 0.2 x^2 GHz (x = v - 0.1): 4.096 at x = 1 -+ sqrt(0.52)
    assert len(sp) == 2
    assert sp[0] == pytest.approx((0.1, 1.1 - math.sqrt(0.52)), abs=1e-6)
    assert sp[1] == pytest.approx((1.1 + math.sqrt(0.52), 2.1), abs=1e-6)


# ------------------------------------------------ the tuning gain: a smooth curve

def _tanh_band(v, f0=4.0e9, a=60e6, vc=0.95, w=0.4):
    v = np.asarray(v, dtype=float)
    return f0 + a * np.tanh((v - vc) / w), a / w / np.cosh((v - vc) / w) ** 2


def test_tune_curve_reproduces_a_cubic():
    # a not-a-knot spline through 4 or more points of a cubic is that cubic
    c = [3.9e9, 80e6, 30e6, -40e6]
    vt = list(ch.OSC_VTUNE_V)
    f = [c[0] + c[1] * x + c[2] * x ** 2 + c[3] * x ** 3 for x in vt]
    cur = bands.TuneCurve(vt, f)
    for x in (0.4, 0.57, 0.9, 1.23, 1.4):
        assert cur.slope(x) == pytest.approx(c[1] + 2 * c[2] * x + 3 * c[3] * x ** 2, rel=1e-9, abs=0)
        assert cur.f(x) == pytest.approx(c[0] + c[1] * x + c[2] * x ** 2 + c[3] * x ** 3, rel=1e-12, abs=0)


def test_tune_curve_slope_of_a_varactor_like_curve():
    # a tanh-shaped band (peak slope 150 MHz/V at 0.95 V, 63 to 55 MHz/V at
    # the ends) sampled at the characteriser's seven points: the spline's
    # slope is within 3 % of the curve's everywhere on 0.4 .. 1.4 V, where
    # the chord slopes of the old five points miss the ends by 25 % or more
    vt = list(ch.OSC_VTUNE_V)
    f, _ = _tanh_band(vt)
    cur = bands.TuneCurve(vt, f)
    xs = np.linspace(0.4, 1.4, 101)
    _, true = _tanh_band(xs)
    got = np.array([cur.slope(x) for x in xs])
    assert np.max(np.abs(got / true - 1)) < 0.03
    # its peak and its ends both come out (a factor of 2 or a wrong end shows)
    assert cur.slope(0.95) == pytest.approx(150e6, rel=0.02, abs=0)
    assert cur.slope(1.4) == pytest.approx(_tanh_band([1.4])[1][0], rel=0.03, abs=0)
    v5 = [0.4, 0.65, 0.9, 1.15, 1.4]
    f5, _ = _tanh_band(v5)
    chord_end = (f5[4] - f5[3]) / 0.25
    assert chord_end / _tanh_band([1.4])[1][0] > 1.25
    # the model's gain at a point is the curve's slope
    chk = _curve_chk(vt, f)
    assert bands.kvco_at(chk, 0, 1.4) == pytest.approx(cur.slope(1.4), rel=1e-12, abs=0)
    f12 = float(_tanh_band([1.2])[0][0])
    assert bands.vt_for(chk, 0, f12) == pytest.approx(1.2, abs=1e-3)
    assert cur.f(bands.vt_for(chk, 0, f12)) == pytest.approx(f12, rel=1e-12, abs=0)


def test_tune_curve_garbled_fails():
    for vt, f in (([0.4], [4e9]), ([0.4, 0.4], [4e9, 4.1e9]), ([0.9, 0.4], [4e9, 4.1e9]),
                  ([0.4, 0.9], [4e9])):
        with pytest.raises(bands.ParamsError):
            bands.TuneCurve(vt, f)
    cur = bands.TuneCurve([0.4, 1.4], [4e9, 4.1e9])
    with pytest.raises(bands.ParamsError):
        cur.slope(1.5)


def test_osc_sweep_lines_stand_once_in_the_deck():
    text = (ROOT / "benches" / "osc.sp").read_text().splitlines()
    reps = ch.osc_sweep_lines(8, 8)
    for old, _ in reps:
        assert text.count(old) == 1, old
    new = dict(reps)
    assert new[ch.OSC_NPT_LINE].startswith("compose vtl values 0.4 0.45 0.65 0.9 1.15 1.35 1.4\n")
    # the supply figures at band 8, 0.9 V: index 3 of the seven points
    assert new[ch.OSC_B8_LINE] == "      if k = 3"
    assert ch.OSC_VTUNE_V[3] == 0.9
    assert new[ch.OSC_SWEEP_LINE] == ".param sweep_first=8 sweep_count=8 settle_runs=0"
    assert new[ch.OSC_T_SET_LINE] == ".param t_set=1.000000e-08 t_stop=1.620000e-08"
    assert ch.osc_sweep_lines(8, 8, 12.5e-9)[4][1] == ".param t_set=1.250000e-08 t_stop=1.870000e-08"
    assert "meas tran tst when vd=0.5 rise=1" in new[ch.OSC_VTP_LINE]


def test_falling_kvco_is_refused():
    p = linear_params([-80.0] * 16, [4.0] + far(15))
    chk = bands.check_params(p)
    with pytest.raises(bands.ParamsError, match="not positive"):
        bands.band_points(chk, [8] * 16)


def test_vt_for_and_kvco_at():
    p = linear_params([100.0] * 16, [4.0] * 16)
    chk = bands.check_params(p)
    # 4.01 GHz at 0.9 V + 10 MHz / 100 MHz/V = 1.0 V
    assert bands.vt_for(chk, 3, 4.01e9) == pytest.approx(1.0, abs=1e-9)
    assert bands.kvco_at(chk, 3, 1.0) == pytest.approx(100e6, rel=1e-9, abs=0)
    with pytest.raises(bands.ParamsError):
        bands.vt_for(chk, 3, 4.2e9)
    with pytest.raises(bands.ParamsError):
        bands.kvco_at(chk, 3, 1.6)


def test_icp_is_mean_of_up_and_dn():
    chk = bands.check_params(linear_params([100.0] * 16, [4.0] * 16))
    assert bands.icp_of(chk, 8) == pytest.approx(200e-6, rel=1e-9, abs=0)
    with pytest.raises(bands.ParamsError):
        bands.icp_of(chk, 16)


def test_band_points_uses_the_tables_code_and_only_bands_in_window():
    p = linear_params([100.0] * 16, [4.0, 4.0] + far(14))
    chk = bands.check_params(p)
    pts = bands.band_points(chk, [4, 12] + [8] * 14)
    assert sorted({q["band"] for q in pts}) == [0, 1]
    for q in pts:
        assert q["icp_a"] == pytest.approx({0: 100e-6, 1: 300e-6}[q["band"]], rel=1e-9, abs=0)
    # vtune set: 4.0 GHz at 0.9 V, 100 MHz/V -> 0.4 .. 1.4 V (the 0.96 V half-window
    # reaches beyond the sweep): its ends, every GRID_V and the sweep's points
    vts = sorted({round(q["vtune_v"], 6) for q in pts if q["band"] == 0})
    assert vts[0] == 0.4 and vts[-1] == 1.4
    assert set(VT) <= set(vts)
    assert max(np.diff(vts)) <= bands.GRID_V + 1e-9
    # 0.40, 0.42 .. 1.40 (51) and the sweep's 0.65 and 1.15
    assert len(vts) == 53


def _pt(band, vt, bw, pm):
    return {"band": band, "code": 8, "vtune_v": vt, "kvco_hz_v": 1e8, "icp_a": 2e-4,
            "bw_hz": bw, "pm_deg": pm}


def test_worst_both_orders():
    a = _pt(3, 0.5, 2.0e6, 58.0)
    b = _pt(7, 1.1, 1.6e6, 61.0)
    c = _pt(9, 0.8, 3.1e6, 55.0)
    for seq in ([a, b, c], [c, b, a], [b, c, a]):
        w = bands.worst(seq)
        assert w["bw_min"] is b
        assert w["bw_max"] is c
        assert w["pm_min"] is c
    d = _pt(4, 0.6, 3.5e6, 60.0)
    e = _pt(5, 0.7, 1.2e6, 50.5)
    for seq in ([d, e], [e, d]):
        w = bands.worst(seq)
        assert (w["bw_min"], w["bw_max"], w["pm_min"]) == (e, d, e)


def test_worst_empty_fails():
    with pytest.raises(bands.ParamsError):
        bands.worst([])


def test_worst_over_bands_known_band_both_orders():
    # band 5 has the lowest gain, band 6 the highest: bw_min at band 5, bw_max at 6; swapped, swapped
    for lo, hi in ((5, 6), (6, 5)):
        k = [90.0] * 16
        k[lo], k[hi] = 60.0, 130.0
        f = far()
        f[4] = f[5] = f[6] = 4.0
        chk = bands.check_params(linear_params(k, f))
        w = bands.worst(bands.band_points(chk, [8] * 16))
        assert w["bw_min"]["band"] == lo
        assert w["bw_max"]["band"] == hi
        assert w["bw_min"]["kvco_hz_v"] == pytest.approx(60e6, rel=1e-9, abs=0)
        filt = (LF["r1_ohm"], LF["c1_f"], LF["c2_f"], LF["r3_ohm"], LF["c3_f"] + LF["c_load_f"])
        assert w["bw_min"]["bw_hz"] == pytest.approx(lm.bandwidth_3db(200e-6, 60e6, 32, *filt), rel=1e-6, abs=0)


def test_load_table_moves_the_point():
    p = linear_params([100.0] * 16, [4.0] + far(15))
    p["lf"]["c_load_vtune_v"] = [0.4, 1.4]
    p["lf"]["c_load_vt_f"] = [0.1e-12, 0.9e-12]
    chk = bands.check_params(p)
    assert bands.filter_at(chk, 0.9)[4] == pytest.approx(LF["c3_f"] + 0.5e-12, rel=1e-9, abs=0)
    pts = bands.band_points(chk, [8] * 16)
    w = bands.worst(pts)
    # more load at high vtune lowers the margin there (third pole lower)
    assert w["pm_min"]["vtune_v"] == pytest.approx(1.4, rel=1e-9, abs=0)


# ------------------------------------------------------------ params checks

def test_missing_and_garbled_params_fail():
    good = linear_params([100.0] * 16, [4.0] * 16)
    bands.check_params(good)
    cases = []
    p = copy.deepcopy(good); del p["osc"]; cases.append(p)
    p = copy.deepcopy(good); p["osc"]["f_hz"] = p["osc"]["f_hz"][:15]; cases.append(p)
    p = copy.deepcopy(good); p["osc"]["f_hz"][3][2] = "4.0e9"; cases.append(p)
    p = copy.deepcopy(good); p["osc"]["f_hz"][3][2] = float("nan"); cases.append(p)
    p = copy.deepcopy(good); p["osc"]["f_hz"][3] = p["osc"]["f_hz"][3][:4]; cases.append(p)
    p = copy.deepcopy(good); p["osc"]["vtune_v"] = [0.4, 0.4, 0.9, 1.15, 1.4]; cases.append(p)
    p = copy.deepcopy(good); p["cp"]["iup_a"] = p["cp"]["iup_a"][:8]; cases.append(p)
    p = copy.deepcopy(good); p["lf"]["r1_ohm"] = -1.0; cases.append(p)
    p = copy.deepcopy(good); del p["lf"]["c_load_f"]; cases.append(p)
    p = copy.deepcopy(good); p["n"] = True; cases.append(p)
    p = copy.deepcopy(good); p["vco"] = {"tune_pz": {"fz_hz": 1e6}}; cases.append(p)
    for p in cases + [None, [], "params"]:
        with pytest.raises(bands.ParamsError):
            bands.check_params(p)


# --------------------------------------------------------------- pump table

def _best_code(kvcos, filt, icp_unit=25e-6):
    """The code 1..15 that minimises the worst |ln(bw / centre)| over the
    KVCOs given, by brute force through model/loop.py."""
    return min(range(1, 16), key=lambda c: max(
        abs(math.log(lm.bandwidth_3db(icp_unit * c, k, 32, *filt) / bands.BW_CENTRE_HZ)) for k in kvcos))


FILT = (LF["r1_ohm"], LF["c1_f"], LF["c2_f"], LF["r3_ohm"], LF["c3_f"] + LF["c_load_f"])


def test_pump_table_choice_on_made_up_table():
    kv = [20.0 + 8.0 * b for b in range(16)]           # 20 .. 140 MHz/V
    p = add_gain(linear_params(kv, [4.0] * 16))
    d, r = pump_table.LOW_GAIN_DERATE, pump_table.HIGH_GAIN_RAISE
    table, info = pump_table.choose_codes(p)
    for b in range(16):
        # a straight band: one KVCO, derated and raised
        assert table[b] == _best_code([kv[b] * 1e6, d * kv[b] * 1e6, r * kv[b] * 1e6], FILT)
        assert info[b]["in_window"]
    # more gain, less current: the table falls with KVCO
    assert table[0] > table[15]
    assert all(table[b] >= table[b + 1] for b in range(15))
    # no derating: the code centres the band's one KVCO
    table1, _ = pump_table.choose_codes(p, derate=1.0, raise_=1.0)
    for b in range(16):
        assert table1[b] == _best_code([kv[b] * 1e6], FILT)
    # the derating asks for more current, never less
    table2, _ = pump_table.choose_codes(p, derate=0.6, raise_=1.0)
    assert all(a >= c for a, c in zip(table2, table1))
    assert table2 != table1
    # and the raise for less, never more
    table3, _ = pump_table.choose_codes(p, derate=1.0, raise_=1.5)
    assert all(a <= c for a, c in zip(table3, table1))
    assert table3 != table1


def test_pump_table_follows_the_pumps_gain():
    # the same oscillator, a pump that gives 0.75 of its DC current on a
    # moving output: the table asks for about 1 / 0.75 the code
    kv = [40.0 + 6.0 * b for b in range(16)]
    p1 = add_gain(linear_params(kv, [4.0] * 16))
    p75 = add_gain(linear_params(kv, [4.0] * 16), up_share=0.75, dn_share=0.75)
    t1, _ = pump_table.choose_codes(p1, derate=1.0, raise_=1.0)
    t75, _ = pump_table.choose_codes(p75, derate=1.0, raise_=1.0)
    for b in range(16):
        assert t75[b] == _best_code([kv[b] * 1e6], FILT, icp_unit=0.75 * 25e-6)
    assert all(a >= c for a, c in zip(t75, t1)) and t75 != t1
    # UP and DN shares average: 0.6 and 0.9 give the 0.75 table
    p_ud = add_gain(linear_params(kv, [4.0] * 16), up_share=0.6, dn_share=0.9)
    assert pump_table.choose_codes(p_ud, derate=1.0, raise_=1.0)[0] == t75
    # and a DC-only params file is refused
    with pytest.raises(bands.ParamsError, match="gain"):
        pump_table.choose_codes(linear_params(kv, [4.0] * 16))


def test_pump_table_minimax_over_a_bent_band():
    # one band bending from 60 to 180 MHz/V (a parabola through three points):
    # the code centres both ends in ratio, and the derated least gain and
    # the raised greatest
    p = add_gain(linear_params([90.0] * 16, [4.0] * 16))
    p["osc"]["vtune_v"] = [0.4, 0.9, 1.4]
    p["osc"]["f_hz"] = [[3.95e9, 3.995e9, 4.07e9]] * 16
    d, r = pump_table.LOW_GAIN_DERATE, pump_table.HIGH_GAIN_RAISE
    # f = 3.95 GHz + 60 MHz/V x + 60 MHz/V^2 x^2 (x = v - 0.4): slope 60 to 180 MHz/V
    table, info = pump_table.choose_codes(p)
    assert table[0] == _best_code([60e6, 180e6, d * 60e6, r * 180e6], FILT)
    assert info[0]["bw_min_hz"] < bands.BW_CENTRE_HZ < info[0]["bw_max_hz"]
    table1, _ = pump_table.choose_codes(p, derate=1.0, raise_=1.0)
    assert table1[0] == _best_code([60e6, 180e6], FILT)


def test_pump_table_judges_the_whole_sweep():
    # band 0 lies in the window only near its first point (4.095 GHz at 0.4
    # V): it is judged over its whole sweep (60 to 180 MHz/V), where the
    # corners may use it, not near that point alone
    p = add_gain(linear_params([90.0] * 16, [4.0] + far(15)))
    p["osc"]["vtune_v"] = [0.4, 0.9, 1.4]
    p["osc"]["f_hz"] = [[4.095e9, 4.14e9, 4.215e9]] + [[5.0e9, 5.05e9, 5.1e9]] * 15
    table, info = pump_table.choose_codes(p, derate=1.0, raise_=1.0)
    assert table[0] == _best_code([60e6, 180e6], FILT)
    assert table[0] != _best_code([60e6], FILT)
    assert info[0]["in_window"] and not info[1]["in_window"]
    # a band never in the window is judged over its whole sweep too (100 MHz/V)
    assert table[1] == _best_code([100e6], FILT)


def test_pump_table_factors_out_of_range_fail():
    p = add_gain(linear_params([90.0] * 16, [4.0] * 16))
    for d in (0.0, -0.5, 1.2):
        with pytest.raises(bands.ParamsError):
            pump_table.choose_codes(p, derate=d)
    for r in (0.9, 2.5):
        with pytest.raises(bands.ParamsError):
            pump_table.choose_codes(p, raise_=r)


def test_corner_factors_known_answer_both_orders():
    # typical: every band at 100 MHz/V over its whole sweep; one corner at
    # 80 MHz/V with the pump at 0.9 of typical's share (loop gain x 0.72),
    # another at 130 MHz/V (x 1.3): the factors are 0.72 and 1.3, whichever
    # corner comes first
    typ = add_gain(linear_params([100.0] * 16, [4.0] * 16))
    slow = add_gain(linear_params([80.0] * 16, [4.0] * 16), up_share=0.9, dn_share=0.9)
    fast = add_gain(linear_params([130.0] * 16, [4.0] * 16))
    for cs in ([slow, fast], [fast, slow]):
        lo, hi = pump_table.corner_factors(typ, cs)
        assert lo == pytest.approx(0.72, rel=1e-6, abs=0)
        assert hi == pytest.approx(1.3, rel=1e-6, abs=0)
    with pytest.raises(bands.ParamsError):
        pump_table.corner_factors(typ, [add_gain(linear_params([100.0] * 16, far()))])


def test_pump_table_cli_writes_and_fails(tmp_path):
    src = tmp_path / "p.json"
    src.write_text(json.dumps(add_gain(linear_params([90.0] * 16, [4.0] * 8 + [5.0] * 8), 0.8, 0.8)))
    out = tmp_path / "t.json"
    r = subprocess.run([sys.executable, "model/pump_table.py", "--params", str(src), "--out", str(out)],
                       cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert r.returncode == 0, r.stderr
    d = json.loads(out.read_text())
    assert d["generated_by"].startswith("model/pump_table.py from ")
    assert len(d["codes"]) == 16 and all(1 <= c <= 15 for c in d["codes"])
    assert "band_00_code = " in r.stdout
    for bad in ("", "{not json", json.dumps({"n": 32}),
                json.dumps(linear_params([90.0] * 16, [4.0] * 16))):
        src.write_text(bad)
        r = subprocess.run([sys.executable, "model/pump_table.py", "--params", str(src), "--out",
                            str(tmp_path / "u.json")], cwd=ROOT, capture_output=True, text=True, timeout=60)
        assert r.returncode != 0
        assert not (tmp_path / "u.json").exists()
    r = subprocess.run([sys.executable, "model/pump_table.py", "--params", str(tmp_path / "none.json"),
                        "--out", str(tmp_path / "u.json")], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert r.returncode != 0


def test_read_pump_table(tmp_path):
    t = tmp_path / "t.json"
    t.write_text(json.dumps({"generated_by": "x", "codes": [8] * 16}))
    assert ch.read_pump_table(t) == [8] * 16
    for bad in (json.dumps({"codes": [8] * 15}), json.dumps({"codes": [0] + [8] * 15}),
                json.dumps({"codes": [8.0] * 16}), json.dumps([8] * 16), "garbled"):
        t.write_text(bad)
        with pytest.raises(ch.CharError):
            ch.read_pump_table(t)
    with pytest.raises(ch.CharError):
        ch.read_pump_table(tmp_path / "absent.json")


# ---------------------------------------------------- oscillator settling

def _chirp(events, taus, f0s, t_end, dt=2e-12, a=0.01):
    """A tank voltage whose frequency after event k starts a share a off
    f0s[k] and settles exponentially with taus[k]."""
    t = np.arange(0.0, t_end, dt)
    f = np.full_like(t, f0s[0])
    bounds = list(events) + [t_end]
    for k, te in enumerate(events):
        m = (t >= te) & (t < bounds[k + 1])
        f[m] = f0s[k] * (1 + a * np.exp(-(t[m] - te) / taus[k]))
    ph = 2 * np.pi * np.cumsum(f) * dt
    return t, 0.5 * np.sin(ph)


def test_settle_times_known_answer_both_orders():
    for taus in ((8e-9, 3e-9), (3e-9, 8e-9)):
        t, v = _chirp([1e-9, 61e-9], taus, [4.0e9, 3.9e9], 120e-9)
        res = ch.settle_times(t, v, [1e-9, 61e-9], 120e-9)
        for (ts, ff, f_first), tau, f0 in zip(res, taus, (4.0e9, 3.9e9)):
            # the first window starts at the event: about 1 % high, less its decay over 4 ns
            assert 0.3e-2 < (f_first - f0) / f0 < 1.0e-2
            exact = tau * math.log(10)              # 1 % down to 0.1 %
            # the window (16 cycles, 4 ns) stamps at its end: at most one window late
            assert exact - 0.2e-9 <= ts <= exact + 16 / f0 + 0.2e-9
            assert ff == pytest.approx(f0, rel=1e-4, abs=0)
        assert (res[0][0] > res[1][0]) == (taus[0] > taus[1])


def test_settle_times_not_settled_fails():
    t, v = _chirp([1e-9], [60e-9], [4.0e9], 60e-9)
    with pytest.raises(MeasureError, match="not settled"):
        ch.settle_times(t, v, [1e-9], 60e-9)


def test_settle_times_garbled_fails():
    t = np.linspace(0, 10e-9, 1000)
    with pytest.raises(MeasureError):
        ch.settle_times(t, np.zeros_like(t), [1e-9], 10e-9)
    with pytest.raises(MeasureError):
        ch.settle_times(t, np.zeros(5), [1e-9], 10e-9)


# ------------------------------------------------------------ deck output

def test_figures_of_and_errors():
    text = "\n".join(["Circuit: char = deck", "iup_c08_a = 0.000201231", "v_hold_v = 0.90426",
                      "junk line", "x = abc", "window_ps = 6.6e+02"])
    f = ch.figures_of(text)
    assert f == {"iup_c08_a": 0.000201231, "v_hold_v": 0.90426, "window_ps": 660.0}
    assert ch.ngspice_errors(text) == []
    assert ch.ngspice_errors("Error: no such vector\nok") == ["Error: no such vector"]
    assert ch.ngspice_errors("doAnalyses: TRAN:  Timestep too small; time = 1e-9") != []
    # a measure that the deck expects may find nothing is let through, no other
    log = "Error: measure  tq  when(WHEN) : out of interval\nError: measure  tr1  when(WHEN) : out of interval"
    assert ch.ngspice_errors(log, [r"^Error: measure\s+tq\s"]) == ["Error: measure  tr1  when(WHEN) : out of interval"]
    with pytest.raises(ch.CharError, match="printed no"):
        ch.need(f, ["v_hold_v", "i_hold_a"], "char_cp.sp")


def test_preset_for_known_answer():
    p = add_gain(linear_params([100.0] * 16, [3.99] * 16))
    p["vco"] = {"settle_s": 1e-8, "tune_pz": None}
    pre, pt = ch.preset_for(p, 7, 8)
    # 4.0 GHz = 3.99 GHz + 10 MHz at 100 MHz/V: 0.1 V above 0.9 V
    assert pre["vt0"] == pytest.approx(1.0, abs=1e-4)
    assert pre["band"] == 7 and pre["icp"] == 8
    filt = (LF["r1_ohm"], LF["c1_f"], LF["c2_f"], LF["r3_ohm"], LF["c3_f"] + LF["c_load_f"])
    t, e = lm.step_response(200e-6, 100e6, 32, *filt)
    ts, os_ = lm.settling(t, e)
    assert pre["model_step"]["settle_s"] == pytest.approx(ts, rel=0.01, abs=0)
    assert pre["model_step"]["overshoot_pct"] == pytest.approx(100 * os_, rel=0.01, abs=0)
    assert pre["tstop_s"] == pytest.approx((1 + ch.MARGIN_SHARE) * ts + 32 / 125e6, rel=0.01, abs=0)
    # the loop model at the preset, for the loop bench's measure()
    m = pre["model"]
    assert m["icp_a"] == pytest.approx(200e-6, rel=1e-9, abs=0) and m["icp_dc_a"] == pytest.approx(200e-6, rel=1e-9)
    assert m["filt"] == pytest.approx(list(FILT), rel=1e-9, abs=0) and m["pz"] is None
    assert m["kvco_hz_v"] == pytest.approx(100e6, rel=1e-9, abs=0) and m["n"] == 32


def test_preset_takes_the_pumps_gain_and_output_capacitance():
    # a pump giving 0.8 of its DC current with 0.2 pF on its output: the
    # preset's loop runs on 160 uA at code 8, with C2 + 0.2 pF
    p = add_gain(linear_params([100.0] * 16, [3.99] * 16), 0.7, 0.9, c_out=0.2e-12)
    p["vco"] = {"settle_s": 1e-8, "tune_pz": None}
    pre, pt = ch.preset_for(p, 7, 8)
    assert pt["icp_a"] == pytest.approx(0.5 * (0.7 * 25.125e-6 + 0.9 * 24.875e-6) * 8, rel=1e-9, abs=0)
    assert pt["icp_dc_a"] == pytest.approx(200e-6, rel=1e-9, abs=0)
    filt = (LF["r1_ohm"], LF["c1_f"], LF["c2_f"] + 0.2e-12, LF["r3_ohm"], LF["c3_f"] + LF["c_load_f"])
    assert pre["model"]["filt"] == pytest.approx(list(filt), rel=1e-9, abs=0)
    assert pt["bw_hz"] == pytest.approx(lm.bandwidth_3db(pt["icp_a"], 100e6, 32, *filt), rel=1e-6, abs=0)
    t, e = lm.step_response(pt["icp_a"], 100e6, 32, *filt)
    assert pre["model_step"]["settle_s"] == pytest.approx(lm.settling(t, e)[0], rel=0.01, abs=0)


def test_bench_without_signoff_fails():
    r = subprocess.run([sys.executable, "model/characterise.py", "model"], cwd=ROOT,
                       capture_output=True, text=True, timeout=60,
                       env={"PATH": "/usr/bin:/bin"})
    assert r.returncode != 0
    assert " = " not in r.stdout
    r = subprocess.run([sys.executable, "model/characterise.py", "nothing"], cwd=ROOT,
                       capture_output=True, text=True, timeout=60)
    assert r.returncode != 0


# ------------------------------------------------------- the tuning path

VCO_NET = """* a made-up vco with two varactor groups
.subckt vco tp tn vtune band0 band1 band2 band3 en iref vdd vss
XMn1 tp tn tail vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=60
XMp1 tp tn vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=160
XMva1 vtune ga1 vtune vtune sky130_fd_pr__pfet_01v8 l=0.5 w=5 mult=6
XMvb1 vtune gb1
+ vtune vtune sky130_fd_pr__pfet_01v8 l=0.5 w=5 mult=6
XMx vtune gx vtune vdd sky130_fd_pr__pfet_01v8 l=0.5 w=5
XMvc1 vss gc1 vss vtune sky130_fd_pr__pfet_01v8 l=0.5 w=5 mult=4
XMy vss gy vdd vtune sky130_fd_pr__pfet_01v8 l=0.5 w=5
.ends vco
.subckt other a vtune
XMo vtune go vtune vtune sky130_fd_pr__pfet_01v8 l=0.5 w=5
.ends other
"""


def test_varactor_gates():
    # bulk on vtune with drain and source one net: on vtune (ga1, gb1) or
    # held on vss in accumulation (gc1); a well on vdd (gx) or drain and
    # source apart (gy) is no varactor
    assert ch.varactor_gates(VCO_NET) == ["ga1", "gb1", "gc1"]
    with pytest.raises(ch.CharError):
        ch.varactor_gates(VCO_NET, cell="nothing")
    with pytest.raises(ch.CharError):
        ch.varactor_gates(VCO_NET.replace("XMva1", "*XMva1").replace("XMvb1", "*XMvb1")
                          .replace("XMvc1", "*XMvc1"))


def test_varactor_gate_areas_known_answer():
    # W x L x m (m before mult), summed per gate: ga1 and gb1 6 x 2.5 um2,
    # gc1 4 x 2.5 um2; unequal groups so that a swapped or doubled count shows
    a = ch.varactor_gate_areas(VCO_NET)
    assert list(a) == ["ga1", "gb1", "gc1"]
    assert a["ga1"] == pytest.approx(15.0, rel=1e-9, abs=0)
    assert a["gb1"] == pytest.approx(15.0, rel=1e-9, abs=0)
    assert a["gc1"] == pytest.approx(10.0, rel=1e-9, abs=0)
    # m wins over mult where both stand (the kit's merged devices carry both, equal)
    both = VCO_NET.replace("l=0.5 w=5 mult=4", "l=0.5 w=5 mult=4 m=3")
    assert ch.varactor_gate_areas(both)["gc1"] == pytest.approx(7.5, rel=1e-9, abs=0)
    # no m or mult: once
    once = VCO_NET.replace("l=0.5 w=5 mult=4", "l=0.5 w=5")
    assert ch.varactor_gate_areas(once)["gc1"] == pytest.approx(2.5, rel=1e-9, abs=0)


@pytest.mark.parametrize("old,new", [
    ("l=0.5 w=5 mult=4", "l=0.5 mult=4"),          # no W
    ("l=0.5 w=5 mult=4", "w=5 mult=4"),            # no L
    ("l=0.5 w=5 mult=4", "mult=4"),                # neither
    ("l=0.5 w=5 mult=4", "l=0.5 w={wv} mult=4"),   # W an expression
    ("l=0.5 w=5 mult=4", "l=0.5 w=5 mult=0"),      # no device
    ("l=0.5 w=5 mult=4", "l=0.5 w=-5 mult=4"),     # negative W
])
def test_varactor_gate_areas_without_a_size_fails(old, new):
    # a varactor whose area is not given in numbers is refused, never counted as 1
    net = VCO_NET.replace(old, new)
    assert net != VCO_NET
    with pytest.raises(ch.CharError):
        ch.varactor_gate_areas(net)


def test_fit_pole_zero_known_answer():
    f = np.logspace(4, 9, 51)
    for fz, fp in ((1.2e6, 1.1e6), (30e6, 24e6), (5e6, 8e6)):
        h = (1 + 1j * f / fz) / (1 + 1j * f / fp)
        gz, gp, resid = ch.fit_pole_zero(f, h)
        assert gz == pytest.approx(fz, rel=1e-3, abs=0)
        assert gp == pytest.approx(fp, rel=1e-3, abs=0)
        assert resid < 1e-6


def test_fit_pole_zero_garbled_fails():
    f = np.logspace(4, 9, 51)
    with pytest.raises(MeasureError):
        ch.fit_pole_zero(f, 0.5 * np.ones_like(f, dtype=complex))        # not 1 at DC
    with pytest.raises(MeasureError):
        ch.fit_pole_zero(f[:3], np.ones(3, dtype=complex))
    h = np.ones_like(f, dtype=complex)
    h[10] = np.nan
    with pytest.raises(MeasureError):
        ch.fit_pole_zero(f, h)


def test_read_ac_all(tmp_path):
    p = tmp_path / "ac.txt"
    p.write_text(" frequency vtune vtune xvco.ga1 xvco.ga1\n"
                 " 1e4 1 0 0.01 0.02\n 1e5 1 0 0.03 0.04\n 1e6 1 0 0.05 0.06\n")
    f, v = ch.read_ac_all(p)
    assert list(f) == [1e4, 1e5, 1e6]
    assert v["xvco.ga1"][1] == pytest.approx(0.03 + 0.04j, rel=1e-9, abs=0)
    p.write_text(" frequency vtune vtune xvco.ga1\n 1e4 1 0 0.01\n 1e5 1 0 0.03\n 1e6 1 0 0.05\n")
    with pytest.raises(MeasureError):
        ch.read_ac_all(p)
    p.write_text(" frequency vtune vtune\n 1e4 1 0\n 1e5 x 0\n 1e6 1 0\n")
    with pytest.raises(MeasureError):
        ch.read_ac_all(p)
    with pytest.raises(MeasureError):
        ch.read_ac_all(tmp_path / "absent.txt")


# ------------------------------------------------- lock time on the model

class _StubLockTime:
    def __init__(self, table):
        self.table = table

    def run(self, params_dir, fref_hz, work_dir):
        r = self.table[round(fref_hz / 1e6)]
        if isinstance(r, Exception):
            raise r
        return r


def _lt(t, band=7, icp=13, locked=1, cal_fail=0):
    return {"lock_time_us": t, "band": band, "icp": icp, "cal_fail": cal_fail, "locked": locked}


def _with_stub(monkeypatch, table):
    stub = _StubLockTime(table)
    monkeypatch.setattr(ch, "load_module", lambda path, name: stub)
    monkeypatch.setattr(ch, "write_params_svh", lambda params, run_dir: None)


def test_lock_time_worst_both_orders(monkeypatch, tmp_path):
    for a, b in ((5.0, 8.5), (8.5, 5.0)):
        _with_stub(monkeypatch, {122: _lt(a, band=9), 125: _lt(6.0, band=7, icp=13), 128: _lt(b, band=4)})
        lines, res = ch.lock_figures({}, tmp_path)
        d = dict(lines)
        assert d["lock_time_us"] == 8.5
        assert d["lock_time_122_us"] == a and d["lock_time_128_us"] == b
        assert d["band_125"] == 7 and d["icp_125"] == 13


def test_lock_time_failures(monkeypatch, tmp_path):
    bad = [_lt(6.0, locked=0), _lt(6.0, cal_fail=1), {"lock_time_us": 6.0, "band": 7},
           _lt(float("nan")), _lt(-1.0), RuntimeError("vvp failed")]
    for r in bad:
        _with_stub(monkeypatch, {122: _lt(5.0), 125: r, 128: _lt(5.0)})
        with pytest.raises(ch.CharError):
            ch.lock_figures({}, tmp_path)


def test_missing_part_fails(tmp_path):
    with pytest.raises(ch.CharError, match="does not exist"):
        ch.load_module(ROOT / "tb" / "no_such_part.py", "x")


# ------------------------------------------------- the loop bench at one band

def test_one_band_preset_equals_whole_table():
    """The preset from one band's fields is the one from the whole table."""
    p = add_gain(linear_params([90.0] * 16, [3.9 + 0.02 * b for b in range(16)]), 0.8, 0.85, 0.2e-12)
    p["lf"]["c_load_vtune_v"] = [0.4, 1.4]
    p["lf"]["c_load_vt_f"] = [0.25e-12, 0.35e-12]
    whole, pt_w = ch.preset_for(p, 5, 8)
    lf = {k: p["lf"][k] for k in ("r1_ohm", "c1_f", "c2_f", "r3_ohm", "c3_f")}
    chk = bands.one_band(32, VT, 5, p["osc"]["f_hz"][5], p["cp"]["iup_a"], p["cp"]["idn_a"], lf,
                         [0.4, 1.4], [0.25e-12, 0.35e-12], None, gain=p["cp"]["gain"])
    one, pt_o = ch.preset_from(chk, 5, 8)
    assert one == whole
    assert pt_o == pt_w
    # band 5 runs 4.0 GHz at 0.9 V: vt0 at 0.9 V, and another band differs
    assert one["vt0"] == pytest.approx(0.9, abs=1e-4)
    chk6 = bands.one_band(32, VT, 6, p["osc"]["f_hz"][6], p["cp"]["iup_a"], p["cp"]["idn_a"], lf,
                          [0.4, 1.4], [0.25e-12, 0.35e-12], None, gain=p["cp"]["gain"])
    assert ch.preset_from(chk6, 6, 8)[0]["vt0"] == pytest.approx(0.9 - 20 / 90, abs=1e-3)


def test_one_band_preset_measures_the_gain(monkeypatch, tmp_path):
    # the loop bench's fields hold no gain: the preset measures it at its
    # code and vt0 alone (a stand-in for the deck run), and fails without a
    # run folder
    p = linear_params([90.0] * 16, [3.9 + 0.02 * b for b in range(16)])
    lf = {k: p["lf"][k] for k in ("r1_ohm", "c1_f", "c2_f", "r3_ohm", "c3_f")}
    chk = bands.one_band(32, VT, 5, p["osc"]["f_hz"][5], p["cp"]["iup_a"], p["cp"]["idn_a"], lf,
                         [0.4, 1.4], [0.25e-12, 0.35e-12], None)
    asked = []

    def fake(run_dir, points, c_var, iup, idn, sub="cp_gain"):
        asked.append((points, c_var, sub))
        (c, v), = points
        return {"codes": [c], "vtune_v": [v], "e_s": 1e-10, "up_a": [[0.8 * iup[c]]],
                "dn_a": [[0.7 * idn[c]]], "c_out_f": [[0.25e-12]]}
    monkeypatch.setattr(ch, "char_cp_gain", fake)
    pre, pt = ch.preset_from(chk, 5, 8, run_dir=str(tmp_path))
    assert asked == [([(8, 0.9)], pytest.approx(0.3e-12, rel=1e-6, abs=0), "cp_gain_preset")]
    assert pt["icp_a"] == pytest.approx(0.5 * (0.8 * 25.125e-6 + 0.7 * 24.875e-6) * 8, rel=1e-9, abs=0)
    assert pre["model"]["filt"][2] == pytest.approx(LF["c2_f"] + 0.25e-12, rel=1e-9, abs=0)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(ch.CharError, match="run folder"):
        ch.preset_from(chk, 5, 8)


def test_one_band_garbled_fails():
    lf = {k: LF[k] for k in ("r1_ohm", "c1_f", "c2_f", "r3_ohm", "c3_f")}
    ok = dict(n=32, vt=VT, band=3, f=[3.9e9 + 1e8 * k for k in range(5)], iup=[1e-6] * 16,
              idn=[1e-6] * 16, filt=lf, c_load_vtune_v=[0.4, 1.4], c_load_vt_f=[3e-13, 3e-13], pz=None)
    bands.one_band(**ok)
    for bad in (dict(band=16), dict(band="3"), dict(vt=[0.4, 0.4, 0.9, 1.15, 1.4]),
                dict(f=[3.9e9] * 4), dict(iup=[1e-6] * 15), dict(filt=dict(lf, r1_ohm=None)),
                dict(c_load_vtune_v=[1.4, 0.4]), dict(pz=(float("nan"), 1e7))):
        with pytest.raises(bands.ParamsError):
            bands.one_band(**dict(ok, **bad))


def test_read_band_table(tmp_path):
    f = tmp_path / "osc_tuning.dat"
    f.write_text("band vtune_v f_ghz\n7 0.4 3.95\n7 0.9 4.0\n7 1.4 4.03\n")
    vt, fr = ch.read_band_table(f, 7)
    assert vt == [0.4, 0.9, 1.4]
    assert fr == pytest.approx([3.95e9, 4.0e9, 4.03e9], rel=1e-9, abs=0)
    for text in ("band vtune_v f_ghz\n7 0.4 3.95\n8 0.9 4.0\n",      # another band
                 "band vtune_v f_ghz\n7 0.4 3.95\n7 0.9 0\n",        # no frequency
                 "band vtune_v f_ghz\n7 0.9 4.0\n7 0.4 3.95\n",      # vtune falls
                 "band vtune_v f_ghz\n7 0.4 3.95\n",                 # one point
                 "band vtune_v f_ghz\n7 0.4 3.95\n7 0.9 x\n",        # garbled
                 "band vtune_v f_ghz\n7 0.4 3.95 1\n7 0.9 4.0\n",    # ragged
                 ""):
        f.write_text(text)
        with pytest.raises(ch.CharError):
            ch.read_band_table(f, 7)
    with pytest.raises(ch.CharError):
        ch.read_band_table(tmp_path / "none.dat", 7)


def test_read_loop_band(tmp_path):
    f = tmp_path / "p.json"
    f.write_text(json.dumps({"fref_hz": 125e6, "bands": {"typical": 7, "slow": 2}}))
    assert ch.read_loop_band("typical", f) == 7
    assert ch.read_loop_band("slow", f) == 2
    for doc in ({"fref_hz": 125e6, "bands": {"typical": 16}}, {"fref_hz": 125e6, "bands": {"typical": True}},
                {"fref_hz": 122e6, "bands": {"typical": 7}}, {"fref_hz": 125e6, "bands": {"slow": 2}},
                {"fref_hz": 125e6}, []):
        f.write_text(json.dumps(doc))
        with pytest.raises(ch.CharError):
            ch.read_loop_band("typical", f)
    f.write_text("{")
    with pytest.raises(ch.CharError):
        ch.read_loop_band("typical", f)
    # the committed file gives every corner a band
    for c in ("typical", "slow", "fast"):
        assert 0 <= ch.read_loop_band(c) <= 15


def test_build_deck_replace(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "h.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "n.spice")
    deck = ch.build_deck("osc.sp", replace=[(ch.OSC_SWEEP_LINE,
                                             ".param sweep_first=7 sweep_count=1 settle_runs=0")])
    assert ".param sweep_first=7 sweep_count=1 settle_runs=0" in deck.splitlines()
    assert ch.OSC_SWEEP_LINE not in deck.splitlines()
    with pytest.raises(ch.CharError):
        ch.build_deck("osc.sp", replace=[("no such line", "x")])


def test_loop_presets_generator(tmp_path):
    from model import loop_presets as lp
    for c, b in (("typical", 7), ("slow", 2), ("fast", 13)):
        d = tmp_path / "spec" / "model" / c
        d.mkdir(parents=True)
        (d / "command.log").write_text(f"lock_time_us = 6.9\nband_125 = {b}\nicp_125 = 13\n")
    assert lp.presets(tmp_path) == {"typical": 7, "slow": 2, "fast": 13}
    out = tmp_path / "out.json"
    assert lp.main([str(tmp_path), str(out)]) == 0
    doc = json.loads(out.read_text())
    assert doc["bands"] == {"typical": 7, "slow": 2, "fast": 13} and doc["fref_hz"] == 125e6
    (tmp_path / "spec" / "model" / "fast" / "command.log").write_text("band_125 = 16\n")
    out.unlink()
    assert lp.main([str(tmp_path), str(out)]) == 1 and not out.exists()
    (tmp_path / "spec" / "model" / "fast" / "command.log").write_text("icp_125 = 13\n")
    with pytest.raises(ValueError):
        lp.presets(tmp_path)


def _osc_fig(amp, cm_lo, cm_hi, ripple, vdev, b8=None):
    f = {"vamp_min_v": amp, "vcm_min_v": cm_lo, "vcm_max_v": cm_hi, "vt_ripple_mv": ripple,
         "vdev_max_v": vdev, "vdev_core_v": vdev - 0.2, "vdev_var_v": vdev - 0.1, "vdev_bank_v": vdev}
    if b8 is not None:
        f.update({"i_vco_ma": b8[0], "i_ref_vco_ua": b8[1]})
    return f


def test_join_osc_figures_worst_both_orders():
    # the part with band 8 gives the supply figures, whichever comes first;
    # the worst of each other figure, in both orders
    lo = (0, 8, _osc_fig(0.61, 0.98, 1.03, 80.0, 1.80, b8=None) | {"i_ref_vco_ua": 0.0})
    hi = (8, 8, _osc_fig(0.55, 1.01, 1.05, 60.0, 1.70, b8=(3.2, 101.6)))
    for parts in ([lo, hi], [hi, lo]):
        j = ch.join_osc_figures(parts)
        assert j["vamp_min_v"] == 0.55 and j["vcm_min_v"] == 0.98
        assert j["vcm_max_v"] == 1.05 and j["vt_ripple_mv"] == 80.0 and j["vdev_max_v"] == 1.80
        assert j["i_vco_ma"] == 3.2 and j["i_ref_vco_ua"] == 101.6


def test_join_osc_figures_missing_or_unknown_fails():
    hi = _osc_fig(0.55, 1.01, 1.05, 60.0, 1.70, b8=(3.2, 101.6))
    lo = _osc_fig(0.61, 0.98, 1.03, 80.0, 1.80) | {"i_ref_vco_ua": 0.0}
    bad = dict(lo)
    del bad["vcm_max_v"]
    with pytest.raises(ch.CharError, match="printed no vcm_max_v"):
        ch.join_osc_figures([(0, 8, bad), (8, 8, hi)])
    with pytest.raises(ch.CharError, match="does not join"):
        ch.join_osc_figures([(0, 8, lo | {"settle_en_0p1pct_ns": 30.0}), (8, 8, hi)])
    with pytest.raises(ch.CharError, match="holds band 8"):
        ch.join_osc_figures([(0, 8, lo)])
    no_b8 = dict(hi)
    del no_b8["i_vco_ma"]
    with pytest.raises(ch.CharError, match="printed no i_vco_ma"):
        ch.join_osc_figures([(0, 8, lo), (8, 8, no_b8)])


def _write_starts(d, first, count, start):
    rows = ["band vtune_v t_start_s"] + [f"{b} {v:g} {start(b, v):.6e}"
                                         for b in range(first, first + count) for v in ch.OSC_VTUNE_V]
    (Path(d) / "osc_start.dat").write_text("\n".join(rows) + "\n")


def test_char_osc_joins_the_parts_tables(monkeypatch, tmp_path):
    # a stand-in for the deck runs: each part writes its bands' rows
    # (f = 3.9 GHz + 10 MHz a band + 100 MHz/V); the joined table must hold
    # all 16 bands in order, and a part with a garbled row must fail
    def fake(bench, run_dir, sub, params_lines=(), may_fail=(), replace=()):
        first, count = [int(x.split("=")[1]) for x in replace[0][1].split()[1:3]]
        d = Path(run_dir) / sub
        d.mkdir(parents=True, exist_ok=True)
        rows = ["band vtune_v f_ghz"] + [f"{b} {v} {3.9 + 0.01 * b + 0.1 * v:.6f}"
                                         for b in range(first, first + count) for v in VT]
        if first == 8 and "garble" in str(run_dir):
            rows[3] = "8 0.9 nan"
        (d / "osc_tuning.dat").write_text("\n".join(rows) + "\n")
        _write_starts(d, first, count, lambda b, v: 2e-9)
        fig = _osc_fig(0.6, 1.0, 1.04, 70.0, 1.8, b8=(3.0, 100.0) if first <= 8 < first + count else None)
        if "i_ref_vco_ua" not in fig:
            fig["i_ref_vco_ua"] = 0.0
        return fig, d

    monkeypatch.setattr(ch, "run_deck", fake)
    vt, f, fig = ch.char_osc(tmp_path / "ok")
    assert vt == VT and len(f) == 16
    assert f[13][2] == pytest.approx((3.9 + 0.13 + 0.09) * 1e9, rel=1e-9, abs=0)
    assert fig["i_ref_vco_ua"] == 100.0
    with pytest.raises(ch.CharError):
        ch.char_osc(tmp_path / "garble")


# ------------------------------------------------ the pump's gain on a moving output

def _gain_table(codes=(8, 15), vts=(0.4, 0.9, 1.4)):
    """A gain table whose UP share is 0.7 + 0.1 (v - 0.4) + 0.01 (15 - code)
    and DN share 0.6 + 0.2 (v - 0.4), of the ideal pump's DC currents;
    output capacitance 0.2 pF + 0.1 pF/V (v - 0.4) at code 8, 0.1 pF more
    at code 15."""
    p = linear_params([90.0] * 16, [4.0] * 16)
    iup, idn = p["cp"]["iup_a"], p["cp"]["idn_a"]
    p["cp"]["gain"] = {"codes": list(codes), "vtune_v": list(vts), "e_s": 1e-10,
                       "up_a": [[(0.7 + 0.1 * (v - 0.4) + 0.01 * (15 - c)) * iup[c] for v in vts] for c in codes],
                       "dn_a": [[(0.6 + 0.2 * (v - 0.4)) * idn[c] for v in vts] for c in codes],
                       "c_out_f": [[(0.2 + 0.1 * (v - 0.4) + (0.1 if c == 15 else 0.0)) * 1e-12 for v in vts]
                                   for c in codes]}
    return p


def test_pump_gain_interpolation_known_answer():
    chk = bands.check_params(_gain_table())
    g = chk["gain"]
    iu, idn = 25.125e-6, 24.875e-6
    # at a measured point: the measured gain
    assert g.up(8, 0.9) == pytest.approx((0.75 + 0.07) * 8 * iu, rel=1e-12, abs=0)
    assert g.dn(15, 1.4) == pytest.approx(0.8 * 15 * idn, rel=1e-12, abs=0)
    # between voltages and codes: the share linear in each, times the code's DC current
    assert g.up(12, 0.65) == pytest.approx((0.7 + 0.025 + 0.03) * 12 * iu, rel=1e-12, abs=0)
    # beyond the measured codes and voltages: the share held
    assert g.up(4, 0.2) == pytest.approx((0.7 + 0.07) * 4 * iu, rel=1e-12, abs=0)
    assert g.dn(15, 1.6) == pytest.approx(0.8 * 15 * idn, rel=1e-12, abs=0)
    assert bands.icp_of(chk, 12, 0.65) == pytest.approx(0.5 * (g.up(12, 0.65) + g.dn(12, 0.65)), rel=1e-12, abs=0)
    # no voltage, or no table: the DC current
    assert bands.icp_of(chk, 12) == pytest.approx(0.5 * 12 * (iu + idn), rel=1e-12, abs=0)
    # the output capacitance: the mean over codes, linear in vtune, beside C2
    assert g.c_out(0.65) == pytest.approx(0.275e-12, rel=1e-12, abs=0)
    assert bands.filter_at(chk, 0.65)[2] == pytest.approx(LF["c2_f"] + 0.275e-12, rel=1e-12, abs=0)
    assert g.share_range() == pytest.approx((0.6, 0.87), rel=1e-12, abs=0)


def test_pump_gain_sets_the_loop():
    # the loop at a point runs on the gain, not the DC current: 0.75 of it
    # lowers the bandwidth as 0.75 of the current does through model/loop.py
    p = add_gain(linear_params([90.0] * 16, [4.0] * 16), 0.75, 0.75, c_out=0.2e-12)
    chk = bands.check_params(p)
    pt = bands.point_figures(chk, 3, 12, 0.9, 90e6)
    filt = (LF["r1_ohm"], LF["c1_f"], LF["c2_f"] + 0.2e-12, LF["r3_ohm"], LF["c3_f"] + LF["c_load_f"])
    assert pt["icp_a"] == pytest.approx(0.75 * 300e-6, rel=1e-9, abs=0)
    assert pt["icp_dc_a"] == pytest.approx(300e-6, rel=1e-9, abs=0)
    assert pt["c_out_f"] == pytest.approx(0.2e-12, rel=1e-9, abs=0)
    assert pt["bw_hz"] == pytest.approx(lm.bandwidth_3db(225e-6, 90e6, 32, *filt), rel=1e-6, abs=0)
    assert pt["pm_deg"] == pytest.approx(lm.phase_margin(225e-6, 90e6, 32, *filt), abs=1e-6)
    # the rows refuse parameters without the gain
    with pytest.raises(bands.ParamsError, match="gain"):
        bands.require_gain(bands.check_params(linear_params([90.0] * 16, [4.0] * 16)))
    bands.require_gain(chk)


def test_pump_gain_garbled_fails():
    good = _gain_table()
    bands.check_params(good)
    cases = []
    for key, val in (("codes", [15, 8]), ("codes", [8, 16]), ("codes", [8.0, 15.0]), ("codes", []),
                     ("vtune_v", [0.9, 0.4, 1.4]), ("up_a", [[1e-4] * 3]), ("dn_a", [[1e-4, -1e-4, 1e-4]] * 2),
                     ("c_out_f", [[1e-13] * 2] * 2), ("up_a", [[1e-4, float("nan"), 1e-4]] * 2)):
        p = copy.deepcopy(good)
        p["cp"]["gain"][key] = val
        cases.append(p)
    p = copy.deepcopy(good)
    p["cp"]["gain"] = [1, 2]
    cases.append(p)
    p = copy.deepcopy(good)
    p["cp"]["idn_a"][8] = 0.0                        # no DC current to take a share of
    cases.append(p)
    for p in cases:
        with pytest.raises(bands.ParamsError):
            bands.check_params(p)


def _gain_deck_figures(points, q0=-10e-15, gup=300e-6, gdn=280e-6, cout=0.2e-12, dv=0.5e-3, skip=None):
    f = {"gain_points": float(len(points)), "gain_e_s": 1e-10}
    for i, (c, v) in enumerate(points):
        t = f"i{i:02d}"
        if skip == i:
            continue
        f.update({f"gain_code_{t}": float(c), f"gain_vpre_{t}_v": v, f"gain_q0_{t}_c": q0,
                  f"gain_qp_{t}_c": q0 + gup * c / 15 * 1e-10, f"gain_qm_{t}_c": q0 - gdn * c / 15 * 1e-10,
                  f"gain_cout_{t}_f": cout, f"gain_dv_{t}_v": dv})
    return f


def test_char_cp_gain_reads_the_deck(monkeypatch, tmp_path):
    asked = {}

    def fake(bench, run_dir, sub, params_lines=(), may_fail=(), replace=()):
        asked["replace"] = dict(replace)
        codes = [int(x) for x in asked["replace"][ch.GAIN_CODE_LINE].split()[3:-1]]
        volts = [float(x) for x in asked["replace"][ch.GAIN_VOLT_LINE].split()[3:-1]]
        return _gain_deck_figures(list(zip(codes, volts))), Path(run_dir) / sub
    monkeypatch.setattr(ch, "run_deck", fake)
    iup = [25e-6 * c for c in range(16)]
    idn = [24e-6 * c for c in range(16)]
    # the points in any order: the deck runs the whole grid, codes then voltages
    g = ch.char_cp_gain(tmp_path, [(15, 0.9), (8, 0.4), (8, 0.9), (15, 0.4)], 0.36e-12, iup, idn)
    # each list closed by the deck's 0 (no point)
    assert asked["replace"][ch.GAIN_CODE_LINE] == "compose gcode values 8 8 15 15 0"
    assert asked["replace"][ch.GAIN_VOLT_LINE] == "compose gvolt values 0.4 0.9 0.4 0.9 0"
    assert asked["replace"][ch.GAIN_CVAR_LINE] == ".param c_var=3.600000e-13"
    assert g["codes"] == [8, 15] and g["vtune_v"] == [0.4, 0.9]
    # UP's gain (qp - q0) / e and DN's (q0 - qm) / e, and their shares of the DC currents
    assert g["up_a"][1][0] == pytest.approx(300e-6, rel=1e-9, abs=0)
    assert g["dn_a"][0][1] == pytest.approx(280e-6 * 8 / 15, rel=1e-9, abs=0)
    assert g["up_share"][1][1] == pytest.approx(300e-6 / 375e-6, rel=1e-9, abs=0)
    assert g["dn_share"][0][0] == pytest.approx(280e-6 * 8 / 15 / 192e-6, rel=1e-9, abs=0)
    # and model/bands.py reads what it returns
    p = linear_params([90.0] * 16, [4.0] * 16)
    p["cp"].update(iup_a=iup, idn_a=idn, gain=g)
    assert bands.icp_of(bands.check_params(p), 15, 0.9) == pytest.approx(290e-6, rel=1e-9, abs=0)


def test_char_cp_gain_failures(monkeypatch, tmp_path):
    iup = [25e-6 * c for c in range(16)]
    idn = [24e-6 * c for c in range(16)]
    pts = [(8, 0.4), (8, 0.9)]
    for kw, match in ((dict(skip=1), "printed no"), (dict(gdn=-1e-6), "DN"), (dict(cout=0.0), "C_out"),
                      (dict(dv=30e-3), "moved")):
        monkeypatch.setattr(ch, "run_deck", lambda *a, kw=kw, **k: (_gain_deck_figures(pts, **kw), tmp_path))
        with pytest.raises(ch.CharError, match=match):
            ch.char_cp_gain(tmp_path, pts, 0.36e-12, iup, idn)
    monkeypatch.setattr(ch, "run_deck", lambda *a, **k: (_gain_deck_figures(pts), tmp_path))
    with pytest.raises(ch.CharError, match="grid"):
        ch.char_cp_gain(tmp_path, [(8, 0.4), (15, 0.9)], 0.36e-12, iup, idn)
    with pytest.raises(ch.CharError, match="outside"):
        ch.char_cp_gain(tmp_path, [(0, 0.4)], 0.36e-12, iup, idn)


def test_cp_gain_table_joins_runs(monkeypatch, tmp_path):
    # the model bench's gain runs, one a voltage with both codes: joined they
    # give the table of one run over the whole grid, in whichever order the
    # runs come; a point in two runs, a hole in the grid or runs at two
    # errors fail
    def fake(bench, run_dir, sub, params_lines=(), may_fail=(), replace=()):
        r = dict(replace)
        codes = [int(x) for x in r[ch.GAIN_CODE_LINE].split()[3:-1]]
        volts = [float(x) for x in r[ch.GAIN_VOLT_LINE].split()[3:-1]]
        # a gain that differs by code and by voltage, so that a swap shows
        pts = list(zip(codes, volts))
        f = _gain_deck_figures(pts)
        for i, (c, v) in enumerate(pts):
            f[f"gain_qp_i{i:02d}_c"] = f[f"gain_q0_i{i:02d}_c"] + (100e-6 * c + 50e-6 * v) * 1e-10
        return f, Path(run_dir) / sub
    monkeypatch.setattr(ch, "run_deck", fake)
    iup = [25e-6 * c for c in range(16)]
    idn = [24e-6 * c for c in range(16)]
    whole = ch.char_cp_gain(tmp_path, [(8, 0.4), (8, 0.9), (15, 0.4), (15, 0.9)], 0.36e-12, iup, idn)
    runs = [ch.cp_gain_run(tmp_path, [(8, v), (15, v)], 0.36e-12, f"v{v}") for v in (0.9, 0.4)]
    for order in (runs, runs[::-1]):
        g = ch.cp_gain_table(order, iup, idn)
        assert g["codes"] == [8, 15] and g["vtune_v"] == [0.4, 0.9]
        for k in ("up_a", "dn_a", "c_out_f", "q0_c", "up_share", "dn_share"):
            for ic in range(2):
                assert g[k][ic] == pytest.approx(whole[k][ic], rel=1e-12, abs=0), k
    # UP at code 15, 0.4 V: 100 uA x 15 + 50 uA x 0.4
    assert g["up_a"][1][0] == pytest.approx(1520e-6, rel=1e-9, abs=0)
    assert g["up_a"][0][1] == pytest.approx(845e-6, rel=1e-9, abs=0)
    with pytest.raises(ch.CharError, match="more than one run"):
        ch.cp_gain_table(runs + runs[:1], iup, idn)
    with pytest.raises(ch.CharError, match="grid"):
        ch.cp_gain_table([runs[0], (runs[1][0], runs[1][1][:1])], iup, idn)
    with pytest.raises(ch.CharError, match="error"):
        ch.cp_gain_table([runs[0], (2e-10, runs[1][1])], iup, idn)


def test_model_runs_bounds():
    # the machine's cores, at least 2 and at most MODEL_RUNS_MAX
    assert ch.model_runs(1) == 2
    assert ch.model_runs(3) == 3
    assert ch.model_runs(64) == ch.MODEL_RUNS_MAX
    assert ch.model_runs(None) == max(2, min(ch.MODEL_RUNS_MAX, os.cpu_count() or 2))


def test_gain_deck_lines_stand_once():
    text = (ROOT / "benches" / "char_cp_gain.sp").read_text().splitlines()
    for line in (ch.GAIN_CODE_LINE, ch.GAIN_VOLT_LINE, ch.GAIN_CVAR_LINE):
        assert text.count(line) == 1, line


# ------------------------------------------------- entries and run bounds

def test_noise_entry_has_one_home():
    # characterise.py imports nothing of noise.py; its `noise` hands the
    # process over to model/noise.py's main, which refuses to run without
    # signoff's variables (exit 2, its own message, no figure)
    import ast
    tree = ast.parse((ROOT / "model" / "characterise.py").read_text())
    names = []
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            names += [a.name for a in node.names]
        elif isinstance(node, ast.ImportFrom):
            names += [f"{node.module}.{a.name}" for a in node.names]
    assert names, "no import read"
    assert not [n for n in names if "noise" in n]
    env = {k: v for k, v in __import__("os").environ.items() if not k.startswith("SIGNOFF_")}
    r = subprocess.run([sys.executable, "model/characterise.py", "noise"], cwd=ROOT,
                       capture_output=True, text=True, timeout=60, env=env)
    assert r.returncode == 2
    assert r.stderr.startswith("noise:")
    assert " = " not in r.stdout


def test_max_runs_reads_the_bound():
    from model.spice_run import max_runs
    assert max_runs({}) is None
    assert max_runs({"SLORQ_MAX_RUNS": ""}) is None
    assert max_runs({"SLORQ_MAX_RUNS": "2"}) == 2
    assert max_runs({"SLORQ_MAX_RUNS": "3"}) == 3
    for bad in ("0", "-1", "two", "1.5", "2x"):
        with pytest.raises(ValueError):
            max_runs({"SLORQ_MAX_RUNS": bad})


@pytest.mark.parametrize("bound,want", [("2", 2), ("1", 1), ("", 6)])
def test_run_slot_bounds_runs_side_by_side(monkeypatch, bound, want):
    import threading
    import time as _time
    from model import spice_run
    monkeypatch.setattr(spice_run, "_slots", {"n": None, "sem": None})
    monkeypatch.setenv("SLORQ_MAX_RUNS", bound)
    state = {"now": 0, "most": 0}
    lock = threading.Lock()
    go = threading.Barrier(6)

    def one():
        go.wait()
        with spice_run.run_slot():
            with lock:
                state["now"] += 1
                state["most"] = max(state["most"], state["now"])
            _time.sleep(0.2)
            with lock:
                state["now"] -= 1
    th = [threading.Thread(target=one) for _ in range(6)]
    for t in th:
        t.start()
    for t in th:
        t.join()
    assert state["most"] == want


# ------------------------------------------- the oscillator's start-up

def _starting_tank(t_start, t_end, tau=2e-9, f0=4.0e9, dt=10e-12, a_max=1.25, a0=None):
    """A tank whose amplitude grows as a logistic of time constant tau, half
    of a_max at t_start (or, with a0, exponentially from a0 at 1.5 ns,
    never saturating within the record), at a constant frequency f0."""
    t = np.arange(0.0, t_end + dt / 2, dt)
    if a0 is None:
        amp = a_max / (1 + np.exp(-(t - t_start) / tau))
    else:
        amp = a0 * np.exp(np.clip(t - 1.5e-9, 0, None) / tau)
    return t, amp * np.sin(2 * np.pi * f0 * t)


def test_tank_startup_known_answer_both_orders():
    for t0s in ((40e-9, 90e-9), (90e-9, 40e-9)):
        got = []
        for t0 in t0s:
            t, v = _starting_tank(t0, 150e-9)
            st = ch.tank_startup(t, v, ch.T_EN, 150e-9)
            assert st["started"]
            # 25 samples a cycle read the peak 0.2 % low
            assert st["pp_end"] == pytest.approx(2.5, rel=5e-3, abs=0)
            # half the swing at t0; the bin's end stamps it, at most one bin late
            assert t0 - 0.05e-9 <= st["t_start"] <= t0 + ch.ENV_BIN_S + 0.05e-9
            got.append(st["t_start"])
        assert (got[0] > got[1]) == (t0s[0] > t0s[1])


def test_tank_startup_growth_while_small():
    # 0.2 mV at 1.5 ns growing with 40 ns: about 8 mV at 150 ns, not started
    t, v = _starting_tank(None, 150e-9, tau=40e-9, a0=1e-4)
    st = ch.tank_startup(t, v, ch.T_EN, 150e-9)
    assert not st["started"] and st["t_start"] is None
    assert st["growth"] == pytest.approx(1 / 40e-9, rel=0.02, abs=0)
    # the median bin of the last 5 ns ends at 147.5 ns
    assert st["pp_end"] == pytest.approx(2e-4 * math.exp(146e-9 / 40e-9), rel=0.03, abs=0)


def test_tank_startup_garbled_fails():
    t, v = _starting_tank(40e-9, 150e-9)
    with pytest.raises(MeasureError):
        ch.tank_startup(t, v[:-1], ch.T_EN, 150e-9)          # columns differ
    with pytest.raises(MeasureError):
        ch.tank_startup(t, v, ch.T_EN, 200e-9)               # record too short
    with pytest.raises(MeasureError):
        ch.tank_startup(t[::-1], v, ch.T_EN, 150e-9)         # time falling
    bad = v.copy()
    bad[100] = np.nan
    with pytest.raises(MeasureError):
        ch.tank_startup(t, bad, ch.T_EN, 150e-9)


def test_vco_run_times_known_answers():
    ns = 1e-9
    # served: started at 5 ns, settled
    assert ch.vco_run_times(150 * ns, {"started": True, "t_start": 5 * ns, "pp_end": 2.5, "growth": None}) is None
    # started late (60 ns): the start plus 120 ns; 31 ns: 151 rounded up to 160 ns
    tb, ts = ch.vco_run_times(150 * ns, {"started": True, "t_start": 60 * ns, "pp_end": 2.5, "growth": None})
    assert tb == pytest.approx(180 * ns, rel=1e-9, abs=0) and ts == pytest.approx(280 * ns, rel=1e-9, abs=0)
    tb, ts = ch.vco_run_times(150 * ns, {"started": True, "t_start": 31 * ns, "pp_end": 2.5, "growth": None})
    assert tb == pytest.approx(160 * ns, rel=1e-9, abs=0) and ts == pytest.approx(260 * ns, rel=1e-9, abs=0)
    # at 30 ns the first run serves
    assert ch.vco_run_times(150 * ns, {"started": True, "t_start": 30 * ns, "pp_end": 2.5, "growth": None}) is None
    # started in time, not settled: both spans twice as long (5 + 2 x 145 ns)
    tb, ts = ch.vco_run_times(150 * ns, {"started": True, "t_start": 5 * ns, "pp_end": 2.5, "growth": None},
                              "not settled within the run")
    assert tb == pytest.approx(300 * ns, rel=1e-9, abs=0) and ts == pytest.approx(500 * ns, rel=1e-9, abs=0)
    # not started: 10 mV growing with 40 ns reaches 1 V after 40 ln 100 = 184.2 ns;
    # 150 + 184.2 + 120 = 454.2 -> 460 ns
    tb, ts = ch.vco_run_times(150 * ns, {"started": False, "t_start": None, "pp_end": 0.01, "growth": 1 / (40 * ns)})
    assert tb == pytest.approx(460 * ns, rel=1e-9, abs=0) and ts == pytest.approx(560 * ns, rel=1e-9, abs=0)
    # growing fast: still at least twice the run
    tb, _ = ch.vco_run_times(150 * ns, {"started": False, "t_start": None, "pp_end": 0.19, "growth": 1 / ns})
    assert tb == pytest.approx(300 * ns, rel=1e-9, abs=0)


@pytest.mark.parametrize("start", [
    {"started": False, "t_start": None, "pp_end": 1e-6, "growth": None},
    {"started": False, "t_start": None, "pp_end": 1e-6, "growth": 0.0},
    {"started": False, "t_start": None, "pp_end": 1e-6, "growth": -1e7},
    {"started": False, "t_start": None, "pp_end": 1e-6, "growth": 1e6},      # 1 V after 14 us
    {"started": True, "t_start": 1.9e-6, "pp_end": 2.5, "growth": None},     # beyond 2 us
])
def test_vco_run_times_never_starts_fails(start):
    with pytest.raises(ch.CharError):
        ch.vco_run_times(150e-9, start)


def _fake_vco_deck(monkeypatch, tank, calls):
    """run_deck for char_vco.sp that writes tank(t_band, t_stop)'s record."""
    def fake(bench, run_dir, sub, params_lines=(), may_fail=(), replace=()):
        assert bench == "char_vco.sp"
        m = __import__("re").search(r"t_band=(\S+) t_stop=(\S+)", params_lines[0])
        tb, ts = float(m.group(1)), float(m.group(2))
        calls.append((sub, tb, ts))
        t, v = tank(tb, ts)
        d = Path(run_dir) / sub
        d.mkdir(parents=True, exist_ok=True)
        with open(d / "char_vco.txt", "w") as fh:
            fh.write(" time v(tp) v(tn)\n")
            for a, b in zip(t, v):
                fh.write(f" {a:.10e} {0.9 + b / 2:.10e} {0.9 - b / 2:.10e}\n")
        return {}, d
    monkeypatch.setattr(ch, "run_deck", fake)


def test_char_vco_waits_for_a_late_start(monkeypatch, tmp_path):
    # the tank starts at 200 ns: the first run (150 ns) sees it growing,
    # the next waits for it and gives the settling span after it
    calls = []
    _fake_vco_deck(monkeypatch, lambda tb, ts: _starting_tank(200e-9, ts, tau=20e-9), calls)
    r = ch.char_vco(tmp_path)
    assert calls[0][1:] == (ch.T_BAND, ch.T_STOP)
    assert len(calls) >= 2 and calls[-1][0] == f"vco_r{len(calls) - 1}"
    assert r["runs"] == len(calls)
    assert r["t_band_s"] >= 200e-9 + ch.SPAN_EN
    assert 195e-9 < r["start_s"] + ch.T_EN < 201e-9


def test_char_vco_one_run_when_it_starts_in_time(monkeypatch, tmp_path):
    calls = []
    _fake_vco_deck(monkeypatch, lambda tb, ts: _starting_tank(4e-9, ts, tau=0.5e-9), calls)
    r = ch.char_vco(tmp_path)
    assert [c[0] for c in calls] == ["vco"] and r["runs"] == 1
    assert 3.5e-9 < r["start_s"] + ch.T_EN < 4.6e-9


def test_char_vco_never_starts_fails(monkeypatch, tmp_path):
    calls = []
    _fake_vco_deck(monkeypatch, lambda tb, ts: _starting_tank(None, ts, tau=1.0, a0=1e-6), calls)
    with pytest.raises(ch.CharError, match="does not start"):
        ch.char_vco(tmp_path)
    assert len(calls) == 1


@pytest.mark.parametrize("val,want", [("5", 5), ("", 10), (None, 10), ("x", None), ("0", None), ("20", None)])
def test_run_in_background_takes_slorq_nice(val, want):
    # a child Python's niceness step under SLORQ_NICE (unset or empty: 10,
    # model/spice_run.py's BACKGROUND_NICE);
    # a garbled or out-of-range value fails
    import os as _os
    env = {k: v for k, v in _os.environ.items() if k != "SLORQ_NICE"}
    if val is not None:
        env["SLORQ_NICE"] = val
    code = ("import os, sys; sys.path.insert(0, sys.argv[1]); from model.spice_run import run_in_background; "
            "a = os.nice(0); b = run_in_background(); print(b - a)")
    r = subprocess.run([sys.executable, "-c", code, str(ROOT)], capture_output=True, text=True,
                       timeout=60, env=env)
    if want is None:
        assert r.returncode != 0 and "ValueError" in r.stderr
    else:
        assert r.returncode == 0, r.stderr
        base = _os.nice(0)
        # a process already at 19 cannot go lower: the step is then what is left
        assert int(r.stdout.strip()) == min(want, 19 - base)


# ------------------------------------------- model/pvt.py (development runs)

HDR = """* run at ss, 1.71 V, 85 C, res high, cap high
.include /kit/corners/ss.spice
.include /kit/corners/ss/specialized_cells.spice
.option seed=1
.temp 85
.param vdd=1.71
"""


def test_pvt_header_sets_temp_and_supply():
    from model import pvt
    deck = HDR + ".include cells.spice\nvsup vdd 0 {vdd}\n"
    h = pvt.header_from_deck(deck)
    assert h == HDR                      # stops at cells.spice, not at specialized_cells.spice
    out = pvt.set_temp_vdd(h, -40, 1.89, "ss")
    lines = out.splitlines()
    assert ".temp -40" in lines and ".param vdd=1.89" in lines
    assert ".temp 85" not in lines and ".param vdd=1.71" not in lines
    assert lines[0].startswith("* development run at ss, 1.89 V, -40 C")
    assert ".include /kit/corners/ss.spice" in lines and not any(ln.startswith("* run at") for ln in lines)
    # the two ends in the other order give the other header
    out2 = pvt.set_temp_vdd(h, 85, 1.71, "ss")
    assert ".temp 85" in out2.splitlines() and ".param vdd=1.71" in out2.splitlines()


@pytest.mark.parametrize("bad", [HDR.replace(".temp 85\n", ""), HDR + ".temp 27\n",
                                 HDR.replace(".param vdd=1.71\n", ""), HDR + ".param vdd=1.8\n"])
def test_pvt_header_garbled_fails(bad):
    from model import pvt
    with pytest.raises(pvt.PvtError):
        pvt.set_temp_vdd(bad, -40, 1.89, "ss")


def test_pvt_header_without_cells_fails():
    from model import pvt
    with pytest.raises(pvt.PvtError):
        pvt.header_from_deck(HDR + "vsup vdd 0 {vdd}\n")


def test_pvt_combinations():
    from model import pvt
    assert pvt.parse_combo("ss/-40/1.71") == ("ss", -40.0, 1.71)
    assert pvt.combo_name("ss", -40.0, 1.71) == "ss_m40c_1v71"
    assert pvt.combo_name("ff", 85.0, 1.89) == "ff_85c_1v89"
    assert len(pvt.all_combos()) == 12 and len(set(pvt.all_combos())) == 12
    for bad in ("xx/-40/1.71", "ss/-40", "ss/cold/1.71", "ss/-40/18"):
        with pytest.raises(pvt.PvtError):
            pvt.parse_combo(bad)


def test_pvt_osc_ends(tmp_path):
    from model import pvt
    vt = [0.4, 0.9, 1.4]
    # band 0 the highest, frequency rising with vtune: band 15 at 0.4 V the lowest
    f = [[5.0e9 - 0.1e9 * b + 0.05e9 * k for k in range(3)] for b in range(16)]
    p = tmp_path / "params.json"
    p.write_text(json.dumps({"osc": {"vtune_v": vt, "f_hz": f}}))
    lo, hi = pvt.osc_ends(p)
    assert lo == pytest.approx(3.5, rel=1e-9, abs=0)          # band 15 at 0.4 V
    assert hi == pytest.approx(5.1, rel=1e-9, abs=0)          # band 0 at 1.4 V
    # the other way round (band 0 the lowest) gives the same ends
    p.write_text(json.dumps({"osc": {"vtune_v": vt, "f_hz": f[::-1]}}))
    assert pvt.osc_ends(p) == pytest.approx((3.5, 5.1), rel=1e-9, abs=0)
    bad = [r[:] for r in f]
    bad[3][1] = 0.0
    p.write_text(json.dumps({"osc": {"vtune_v": vt, "f_hz": bad}}))
    with pytest.raises(pvt.PvtError):
        pvt.osc_ends(p)
    p.write_text(json.dumps({"osc": {"vtune_v": vt, "f_hz": f[:15]}}))
    with pytest.raises(pvt.PvtError):
        pvt.osc_ends(p)
    p.write_text("{")
    with pytest.raises(pvt.PvtError):
        pvt.osc_ends(p)


# ------------------------------------- the oscillator sweep's start-up

def test_read_osc_start(tmp_path):
    _write_starts(tmp_path, 8, 2, lambda b, v: 1e-9 * (b - 7) + v * 1e-9)
    st = ch.read_osc_start(tmp_path / "osc_start.dat", 8, 2)
    assert len(st) == 14
    assert st[(9, 1.4)] == pytest.approx(3.4e-9, rel=1e-9, abs=0)
    assert st[(8, 0.4)] == pytest.approx(1.4e-9, rel=1e-9, abs=0)
    # a point whose swing never got there: -1 from the deck, None here
    _write_starts(tmp_path, 8, 2, lambda b, v: -1.0 if (b, v) == (9, 0.9) else 2e-9)
    assert ch.read_osc_start(tmp_path / "osc_start.dat", 8, 2)[(9, 0.9)] is None


@pytest.mark.parametrize("edit", ["drop_header", "drop_row", "repeat_row", "other_band", "nan", "text", "missing"])
def test_read_osc_start_garbled_fails(tmp_path, edit):
    _write_starts(tmp_path, 8, 2, lambda b, v: 2e-9)
    p = tmp_path / "osc_start.dat"
    rows = p.read_text().splitlines()
    if edit == "drop_header":
        rows = rows[1:]
    elif edit == "drop_row":
        rows = rows[:-1]
    elif edit == "repeat_row":
        rows[-1] = rows[1]
    elif edit == "other_band":
        rows[1] = rows[1].replace("8 ", "3 ", 1)
    elif edit == "nan":
        rows[2] = "8 0.45 nan"
    elif edit == "text":
        rows[2] = "8 0.45 soon"
    if edit == "missing":
        p.unlink()
    else:
        p.write_text("\n".join(rows) + "\n")
    with pytest.raises(ch.CharError):
        ch.read_osc_start(p, 8, 2)


def test_osc_next_t_set_known_answers():
    ns = 1e-9
    pts = [(b, v) for b in (8, 9) for v in ch.OSC_VTUNE_V]
    # served: the latest start 3.08 ns, 6.92 ns before the window at 10 ns
    assert ch.osc_next_t_set(10 * ns, {k: 3.08 * ns for k in pts}) is None
    assert ch.osc_next_t_set(10 * ns, {k: 3.1 * ns for k in pts}) is None      # exactly 6.9 ns
    # one late point (5.51 ns) sets it: 12.41 rounded up to 12.5 ns
    st = {k: 1.0 * ns for k in pts}
    st[(9, 0.4)] = 5.51 * ns
    assert ch.osc_next_t_set(10 * ns, st) == pytest.approx(12.5 * ns, rel=1e-9, abs=0)
    st[(8, 1.4)] = 6.2 * ns        # the later of two sets it, in either place
    assert ch.osc_next_t_set(10 * ns, st) == pytest.approx(13.5 * ns, rel=1e-9, abs=0)
    # a point that never started: twice the window's start
    st[(8, 0.9)] = None
    assert ch.osc_next_t_set(10 * ns, st) == pytest.approx(20 * ns, rel=1e-9, abs=0)
    # beyond 100 ns: fails
    with pytest.raises(ch.CharError, match="does not start"):
        ch.osc_next_t_set(60 * ns, st)
    with pytest.raises(ch.CharError):
        ch.osc_next_t_set(10 * ns, {k: 95 * ns for k in pts})


def test_char_osc_reruns_a_late_part(monkeypatch, tmp_path):
    # bands 8 to 15 start at 6 ns (late for a window at 10 ns), 0 to 7 at
    # 2 ns: only the parts of bands 8 to 15 (8 to 11, 12 to 15) run again,
    # with their window at 13 ns (6 + 6.9 ns)
    calls = []

    def fake(bench, run_dir, sub, params_lines=(), may_fail=(), replace=()):
        first, count = [int(x.split("=")[1]) for x in replace[0][1].split()[1:3]]
        t_set = float(dict(replace)[ch.OSC_T_SET_LINE].split()[1].split("=")[1])
        calls.append((sub, t_set))
        assert ch.OSC_MAY_FAIL[0] in may_fail
        d = Path(run_dir) / sub
        d.mkdir(parents=True, exist_ok=True)
        rows = ["band vtune_v f_ghz"] + [f"{b} {v} {3.9 + 0.01 * b + 0.1 * v:.6f}"
                                         for b in range(first, first + count) for v in VT]
        (d / "osc_tuning.dat").write_text("\n".join(rows) + "\n")
        _write_starts(d, first, count, lambda b, v: 6e-9 if b >= 8 else 2e-9)
        fig = _osc_fig(0.6, 1.0, 1.04, 70.0, 1.8, b8=(3.0, 100.0) if first <= 8 < first + count else None)
        if "i_ref_vco_ua" not in fig:
            fig["i_ref_vco_ua"] = 0.0
        return fig, d

    monkeypatch.setattr(ch, "run_deck", fake)
    vt, f, fig = ch.char_osc(tmp_path)
    assert sorted(calls) == sorted([("osc_b00", 10e-9), ("osc_b04", 10e-9), ("osc_b08", 10e-9),
                                    ("osc_b12", 10e-9), ("osc_b08_r1", 13e-9), ("osc_b12_r1", 13e-9)])
    assert fig["sweep_t_set_s"] == pytest.approx(13e-9, rel=1e-9, abs=0)
    assert fig["sweep_t_start_max_s"] == pytest.approx(6e-9, rel=1e-9, abs=0)
    assert len(f) == 16


def test_char_osc_never_starts_fails(monkeypatch, tmp_path):
    def fake(bench, run_dir, sub, params_lines=(), may_fail=(), replace=()):
        first, count = [int(x.split("=")[1]) for x in replace[0][1].split()[1:3]]
        d = Path(run_dir) / sub
        d.mkdir(parents=True, exist_ok=True)
        _write_starts(d, first, count, lambda b, v: -1.0)
        return {}, d
    monkeypatch.setattr(ch, "run_deck", fake)
    with pytest.raises(ch.CharError, match="start"):
        ch.char_osc(tmp_path, parts=((0, 8),))
