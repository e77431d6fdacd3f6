"""Tests of meas.osc on synthetic tuning tables with known figures.

f_lo_ghz and f_hi_ghz follow the specification's definition: the lowest
(highest) frequency over all band codes with vtune at the bottom (top) of
its range, i.e. at the sweep's least (greatest) vtune; not the least
(greatest) frequency anywhere in the table.
"""

import pathlib
import re
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas.osc import (crossings, f_hi_ghz, f_lo_ghz, kvco_mhz_v, slope_ratios,  # noqa: E402
                      monotonic_bands, overlap_min_pct, overlaps_pct, range_margin_pct,
                      read_tuning)
from meas.wave import MeasureError  # noqa: E402

from climeas import FIGURE, run_module  # noqa: E402
VT = (0.4, 0.65, 0.9, 1.15, 1.4)
CASE = ROOT / "tests" / "cases" / "osc" / "typical_tuning.dat"


def cli(*args, env=None, cwd=ROOT):
    return run_module(["meas.osc"] + list(args), env=env, cwd=cwd)


def linear(steps=None, span=0.1, f0=3.61, falling=False, vt=VT):
    """f[b][k] of 16 straight bands, each spanning `span` GHz over the sweep.

    Band b's range starts at f0 + sum(steps[:b]) (steps default 50 MHz);
    rising with vtune, or falling with `falling`.
    """
    if steps is None:
        steps = [0.05] * 15
    base = f0 + np.concatenate(([0.0], np.cumsum(steps)))
    x = (np.asarray(vt) - vt[0]) / (vt[-1] - vt[0])
    if falling:
        x = 1.0 - x
    return [list(b + span * x) for b in base]


def write(tmp_path, f, vt=VT, name="osc_tuning.dat", header=True):
    lines = ["band vtune_v f_ghz"] if header else []
    for b, row in enumerate(f):
        for v, ff in zip(vt, row):
            lines.append("%d %g %.9g" % (b, v, ff))
    p = tmp_path / name
    p.write_text("\n".join(lines) + "\n")
    return p


def test_linear_overlap_50pct(tmp_path):
    tab = read_tuning(write(tmp_path, linear()))
    ov = overlaps_pct(tab)
    assert len(ov) == 15
    assert np.allclose(ov, 50.0, atol=1e-6)
    assert f_lo_ghz(tab) == pytest.approx(3.61, abs=1e-9)          # band 0 at 0.4 V
    assert f_hi_ghz(tab) == pytest.approx(3.61 + 0.75 + 0.1, abs=1e-9)  # band 15 at 1.4 V
    assert np.allclose(kvco_mhz_v(tab), 100.0, atol=1e-6)
    assert np.all(monotonic_bands(tab))


def test_linear_cli(tmp_path):
    rc, figs, out, _ = cli(write(tmp_path, linear()))
    assert rc == 0
    assert figs["overlap_min_pct"] == pytest.approx(50.0, abs=1e-3)
    assert figs["f_lo_ghz"] == pytest.approx(3.61, abs=1e-6)
    assert figs["f_hi_ghz"] == pytest.approx(4.46, abs=1e-6)
    assert figs["monotonic"] == 1
    for b in range(16):
        assert figs["kvco_b%02d_mhz_v" % b] == pytest.approx(100.0, abs=1e-3)
        assert figs["fmin_b%02d_ghz" % b] == pytest.approx(3.61 + 0.05 * b, abs=1e-6)
        assert figs["fmax_b%02d_ghz" % b] == pytest.approx(3.71 + 0.05 * b, abs=1e-6)
    # bands 6 (3.91..4.01) and 7 (3.96..4.06) hold 4.0 GHz, no other
    assert sorted(k for k in figs if k.startswith("vt4g_")) == ["vt4g_b06_v", "vt4g_b07_v"]
    assert figs["vt4g_b06_v"] == pytest.approx(1.3, abs=1e-6)
    assert figs["vt4g_b07_v"] == pytest.approx(0.8, abs=1e-6)
    assert figs["kvco4g_b06_mhz_v"] == pytest.approx(100.0, abs=1e-3)
    assert out.splitlines()[0].startswith("f_lo_ghz = ")
    # all 15 pairs tie at 50%: the worst pair is any of them
    assert 0 <= figs["worst_pair_band"] <= 14


def test_gap_reads_negative(tmp_path):
    # 100 MHz spans, 110 MHz steps: a 10 MHz gap, -10% of the narrower span
    rc, figs, out, _ = cli(write(tmp_path, linear(steps=[0.11] * 15)))
    assert rc == 0
    assert figs["overlap_min_pct"] == pytest.approx(-10.0, abs=1e-3)
    assert re.search(r"^overlap_min_pct = -10(\.0*)?$", out, re.M)


def test_one_gap_among_overlaps(tmp_path):
    steps = [0.05] * 15
    steps[9] = 0.12                    # pair 9/10: 20 MHz gap over 100 MHz
    tab = read_tuning(write(tmp_path, linear(steps=steps)))
    assert overlap_min_pct(tab) == pytest.approx((-20.0, 9), abs=1e-6)


def test_narrower_span_is_the_divisor(tmp_path):
    f = linear()
    # band 1 spans 40 MHz, 3.70 .. 3.74, inside band 0 (3.61 .. 3.71) for 10 MHz
    f[1] = list(3.70 + 0.04 * (np.asarray(VT) - 0.4))
    ov = overlaps_pct(read_tuning(write(tmp_path, f)))
    assert ov[0] == pytest.approx(100 * 0.01 / 0.04, abs=1e-6)    # 25%, not 10%


def test_falling_curves_read_the_range_ends(tmp_path):
    # bands fall with vtune: band b from 4.6 - 0.05 b at 0.4 V to 4.5 - 0.05 b at 1.4 V;
    # the table's least frequency is 3.75 (band 15 at 1.4 V), its greatest 4.6 (band 0
    # at 0.4 V)
    f = linear(f0=3.75, falling=True)[::-1]
    tab = read_tuning(write(tmp_path, f))
    assert f_lo_ghz(tab) == pytest.approx(3.85, abs=1e-9)   # band 15 at 0.4 V, not 3.75
    assert f_hi_ghz(tab) == pytest.approx(4.5, abs=1e-9)    # band 0 at 1.4 V, not 4.6
    assert np.allclose(kvco_mhz_v(tab), -100.0, atol=1e-6)
    assert np.all(monotonic_bands(tab))
    rc, figs, _, _ = cli(write(tmp_path, f, name="b.dat"))
    assert rc == 0
    assert figs["f_lo_ghz"] == pytest.approx(3.85, abs=1e-6)
    assert figs["f_hi_ghz"] == pytest.approx(4.5, abs=1e-6)
    assert figs["kvco_b00_mhz_v"] == pytest.approx(100.0, abs=1e-3)   # a magnitude
    assert figs["overlap_min_pct"] == pytest.approx(50.0, abs=1e-3)
    assert figs["monotonic"] == 1


def test_worst_pair_first(tmp_path):
    steps = [0.05] * 15
    steps[0] = 0.08                    # pair 0/1: 20%
    steps[14] = 0.07                   # pair 14/15: 30%
    tab = read_tuning(write(tmp_path, linear(steps=steps)))
    ov, k = overlap_min_pct(tab)
    assert k == 0
    assert ov == pytest.approx(20.0, abs=1e-6)
    rc, figs, _, _ = cli(write(tmp_path, linear(steps=steps), name="b.dat"))
    assert rc == 0 and figs["worst_pair_band"] == 0
    assert figs["overlap_min_pct"] == pytest.approx(20.0, abs=1e-3)


def test_worst_pair_last(tmp_path):
    steps = [0.05] * 15
    steps[0] = 0.07                    # pair 0/1: 30%
    steps[14] = 0.08                   # pair 14/15: 20%
    tab = read_tuning(write(tmp_path, linear(steps=steps)))
    ov, k = overlap_min_pct(tab)
    assert k == 14
    assert ov == pytest.approx(20.0, abs=1e-6)
    rc, figs, _, _ = cli(write(tmp_path, linear(steps=steps), name="b.dat"))
    assert rc == 0 and figs["worst_pair_band"] == 14
    assert figs["overlap_min_pct"] == pytest.approx(20.0, abs=1e-3)


def test_crossing_vtune_and_local_slope(tmp_path):
    f = linear()
    f[7] = [3.95, 3.97, 3.99, 4.015, 4.03]
    tab = read_tuning(write(tmp_path, f))
    c = crossings(tab)
    v, s = c[7]
    # on the 0.9 .. 1.15 V segment: 0.9 + 0.010/0.025 * 0.25 = 1.0 V, 25 MHz / 0.25 V
    assert v == pytest.approx(1.0, abs=1e-9)
    assert s == pytest.approx(100.0, abs=1e-6)
    assert kvco_mhz_v(tab)[7] == pytest.approx(80.0, abs=1e-6)     # mean slope differs
    assert set(c) == {6, 7}


def test_falling_crossing(tmp_path):
    f = linear()
    f[7] = [4.03, 4.015, 3.99, 3.97, 3.95]
    tab = read_tuning(write(tmp_path, f))
    v, s = crossings(tab)[7]
    assert v == pytest.approx(0.65 + 0.015 / 0.025 * 0.25, abs=1e-9)   # 0.8 V
    assert s == pytest.approx(-100.0, abs=1e-6)
    rc, figs, _, _ = cli(write(tmp_path, f, name="b.dat"))
    assert rc == 0
    assert figs["vt4g_b07_v"] == pytest.approx(0.8, abs=1e-6)
    assert figs["kvco4g_b07_mhz_v"] == pytest.approx(100.0, abs=1e-3)   # a magnitude


def test_non_monotonic_band(tmp_path):
    f = linear()
    f[3] = [3.76, 3.78, 3.77, 3.80, 3.86]      # dips between 0.65 and 0.9 V
    tab = read_tuning(write(tmp_path, f))
    mono = monotonic_bands(tab)
    assert not mono[3]
    assert mono.sum() == 15
    rc, figs, _, err = cli(write(tmp_path, f, name="b.dat"))
    assert rc == 0
    assert figs["monotonic"] == 0
    assert "band(s) 3 " in err


def test_flat_step_is_not_monotonic(tmp_path):
    f = linear()
    f[5][2] = f[5][1]
    assert monotonic_bands(read_tuning(write(tmp_path, f))).sum() == 15


def test_rows_in_any_order_and_no_header(tmp_path):
    p = write(tmp_path, linear(), header=False)
    lines = p.read_text().splitlines()
    p.write_text("\n".join(lines[::-1]) + "\n")
    tab = read_tuning(p)
    assert np.allclose(tab.vt, VT, rtol=1e-9, atol=0)
    assert f_lo_ghz(tab) == pytest.approx(3.61, abs=1e-9)


def test_typical_table_matches_the_former_deck_figures():
    rc, figs, _, _ = cli(CASE)
    assert rc == 0
    assert figs["f_lo_ghz"] == pytest.approx(3.69452, abs=1e-5)
    assert figs["f_hi_ghz"] == pytest.approx(4.31073, abs=1e-5)
    assert figs["overlap_min_pct"] == pytest.approx(50.0357, abs=1e-3)
    assert figs["vt4g_b06_v"] == pytest.approx(0.563336, abs=1e-5)
    assert figs["kvco4g_b06_mhz_v"] == pytest.approx(58.04, abs=1e-2)
    assert figs["vt4g_b07_v"] == pytest.approx(1.0236, abs=1e-4)
    assert figs["kvco4g_b07_mhz_v"] == pytest.approx(92.8, abs=1e-2)
    assert figs["kvco_b07_mhz_v"] == pytest.approx(74.9, abs=1e-2)
    assert figs["monotonic"] == 1
    assert sum(1 for k in figs if k.startswith("kvco_b")) == 16


def test_relative_file_found_in_signoff_dir(tmp_path):
    write(tmp_path, linear())
    import os
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), PYTHONPATH=str(ROOT))
    rc, figs, _, _ = cli("osc_tuning.dat", env=env)
    assert rc == 0
    assert figs["overlap_min_pct"] == pytest.approx(50.0, abs=1e-3)


def _good_lines():
    lines = ["band vtune_v f_ghz"]
    for b, row in enumerate(linear()):
        for v, ff in zip(VT, row):
            lines.append("%d %g %.9g" % (b, v, ff))
    return lines


def _bad(kind):
    ln = _good_lines()
    if kind == "empty":
        return ""
    if kind == "blank":
        return "\n  \n"
    if kind == "header_only":
        ln = ln[:1]
    elif kind == "short":              # the last band lacks its last point
        ln = ln[:-1]
    elif kind == "ragged":
        ln[7] = ln[7] + " 1.0"
    elif kind == "ragged_short":
        ln[7] = " ".join(ln[7].split()[:2])
    elif kind == "non_numeric":
        ln[12] = "2 0.9 4.0x"
    elif kind == "non_finite":
        ln[12] = "2 0.9 nan"
    elif kind == "infinite":
        ln[12] = "2 0.9 inf"
    elif kind == "band_16":
        ln.append("16 0.4 4.0")
    elif kind == "band_negative":
        ln[1] = "-1 0.4 3.61"
    elif kind == "band_fraction":
        ln[1] = "0.5 0.4 3.61"
    elif kind == "missing_band":
        ln = [x for x in ln if not x.startswith("9 ")]
    elif kind == "one_point":
        ln = [ln[0]] + ["%d 0.4 %.6f" % (b, 3.61 + 0.05 * b) for b in range(16)]
    elif kind == "vtune_differs":
        ln[1] = "0 0.41 3.61"
    elif kind == "zero_frequency":      # a point that gave no frequency
        ln[40] = ln[40].rsplit(" ", 1)[0] + " 0"
    elif kind == "repeated_point":
        ln.append(ln[3])
    elif kind == "bad_header":
        ln[0] = "band f_ghz vtune_v"
    return "\n".join(ln) + "\n"


BAD = ["empty", "blank", "header_only", "short", "ragged", "ragged_short", "non_numeric",
       "non_finite", "infinite", "band_16", "band_negative", "band_fraction", "missing_band",
       "one_point", "vtune_differs", "zero_frequency", "repeated_point", "bad_header"]


@pytest.mark.parametrize("kind", BAD)
def test_bad_table_raises(tmp_path, kind):
    p = tmp_path / "osc_tuning.dat"
    p.write_text(_bad(kind))
    with pytest.raises(MeasureError):
        read_tuning(p)


@pytest.mark.parametrize("kind", ["missing", "empty", "short", "ragged", "non_numeric",
                                  "non_finite", "band_16", "missing_band", "one_point",
                                  "zero_frequency"])
def test_bad_table_fails_through_cli(tmp_path, kind):
    p = tmp_path / "osc_tuning.dat"
    if kind != "missing":
        p.write_text(_bad(kind))
    rc, figs, out, err = cli(p)
    assert rc != 0
    assert figs == {}
    assert not any(FIGURE.match(x) for x in out.splitlines())
    assert "error:" in err


def test_zero_span_band_fails(tmp_path):
    f = linear()
    f[4] = [3.80] * 5
    with pytest.raises(MeasureError):
        overlaps_pct(read_tuning(write(tmp_path, f)))
    rc, figs, _, _ = cli(write(tmp_path, f, name="b.dat"))
    assert rc == 2 and figs == {}


def test_good_lines_are_good(tmp_path):
    p = tmp_path / "osc_tuning.dat"
    p.write_text("\n".join(_good_lines()) + "\n")
    assert read_tuning(p).f.shape == (16, 5)


def _ratio_table(tmp_path, rows, name="r.dat"):
    """Bands 0..15 far above 4.096 GHz except those given in rows {band: f list}."""
    f = [list(4.5 + 0.01 * b + 0.1 * (np.asarray(VT) - 0.4)) for b in range(16)]
    for b, row in rows.items():
        f[b] = row
    return write(tmp_path, f, name=name)


def test_slope_ratio_inside_range_only(tmp_path):
    # band 7: slopes 40, 80, 120, 160 MHz/V on its four 0.25 V segments, all
    # of which overlap 3.904..4.096 GHz (the first, 3.90..3.91, by 6 MHz)
    rows = {7: [3.90, 3.91, 3.93, 3.96, 4.00]}
    r = slope_ratios(read_tuning(_ratio_table(tmp_path, rows)))
    assert set(r) == {7}                       # the other bands lie above 4.096
    assert r[7] == pytest.approx(4.0, rel=1e-9, abs=0)
    # the same slopes 20 MHz lower: the 40 MHz/V segment (3.88..3.89) lies
    # below 3.904 and is left out
    rows = {7: [3.88, 3.89, 3.91, 3.94, 3.98]}
    r = slope_ratios(read_tuning(_ratio_table(tmp_path, rows, name="s.dat")))
    assert r[7] == pytest.approx(2.0, rel=1e-9, abs=0)


def test_slope_ratio_worst_band_both_orders(tmp_path):
    a = [3.95, 3.96, 3.98, 4.00, 4.01]     # slopes 40, 80, 80, 40 MHz/V: 2
    b = [3.95, 3.96, 3.99, 4.00, 4.01]     # slopes 40, 120, 40, 40 MHz/V: 3
    for n, (r5, r6) in enumerate(((a, b), (b, a))):
        rc, figs, _, _ = cli(_ratio_table(tmp_path, {5: r5, 6: r6}, name="w%d.dat" % n))
        assert rc == 0
        assert figs["kratio_max"] == pytest.approx(3.0, rel=1e-6, abs=0)
        assert figs["kratio_b05"] == pytest.approx(2.0 if n == 0 else 3.0, rel=1e-6, abs=0)
        assert figs["kratio_b06"] == pytest.approx(3.0 if n == 0 else 2.0, rel=1e-6, abs=0)
        assert sorted(k for k in figs if k.startswith("kratio_b")) == ["kratio_b05", "kratio_b06"]


def test_slope_ratio_flat_segment(tmp_path):
    rows = {7: [3.95, 3.97, 3.97, 3.99, 4.01]}     # a flat segment at 3.97 GHz
    assert slope_ratios(read_tuning(_ratio_table(tmp_path, rows)))[7] == float("inf")
    rc, figs, _, err = cli(_ratio_table(tmp_path, rows, name="f.dat"))
    assert rc == 0
    assert "kratio_b07" not in figs and "kratio_max" not in figs
    assert "flat within" in err
    assert figs["monotonic"] == 0


# --- range_margin_pct: the specification's section 5, the smaller of
# (f_hi - 4.096) / 4.096 and (3.904 - f_lo) / 3.904, in %

def test_range_margin_low_end_known_answer(tmp_path):
    # f_lo 3.61 (band 0 at 0.4 V), f_hi 4.46 (band 15 at 1.4 V):
    # low end (3.904 - 3.61) / 3.904 = 7.5307 %, high end (4.46 - 4.096) /
    # 4.096 = 8.8867 %: the low end sets it
    tab = read_tuning(write(tmp_path, linear()))
    m, end = range_margin_pct(tab)
    assert m == pytest.approx(100 * 0.294 / 3.904, rel=1e-9, abs=1e-9)
    assert end == 0


def test_range_margin_high_end_known_answer(tmp_path):
    # the other order: f_lo 3.70, f_hi 3.70 + 15 x 0.03 + 0.1 = 4.25 GHz:
    # low end 5.2254 %, high end (4.25 - 4.096) / 4.096 = 3.7598 %
    tab = read_tuning(write(tmp_path, linear(steps=[0.03] * 15, f0=3.70)))
    m, end = range_margin_pct(tab)
    assert m == pytest.approx(100 * 0.154 / 4.096, rel=1e-9, abs=1e-9)
    assert end == 1


def test_range_margin_negative_where_an_end_is_not_covered(tmp_path):
    # f_lo 3.95 GHz, above 3.904: (3.904 - 3.95) / 3.904 = -1.1783 %
    tab = read_tuning(write(tmp_path, linear(steps=[0.03] * 15, f0=3.95)))
    m, end = range_margin_pct(tab)
    assert m == pytest.approx(-100 * 0.046 / 3.904, rel=1e-9, abs=1e-9)
    assert end == 0


def test_range_margin_reads_the_range_ends_not_the_table_extremes(tmp_path):
    # falling curves: the least frequency of the table is at 1.4 V, but f_lo
    # is taken at 0.4 V (band 0 there: 3.71 GHz) and f_hi at 1.4 V (band 15:
    # 3.61 + 0.75 = 4.36 GHz): low end (3.904 - 3.71) / 3.904 = 4.9693 %,
    # high end (4.36 - 4.096) / 4.096 = 6.4453 %
    tab = read_tuning(write(tmp_path, linear(falling=True)))
    m, end = range_margin_pct(tab)
    assert m == pytest.approx(100 * 0.194 / 3.904, rel=1e-9, abs=1e-9)
    assert end == 0


def test_range_margin_cli(tmp_path):
    rc, figs, out, _ = cli(write(tmp_path, linear(steps=[0.03] * 15, f0=3.70)))
    assert rc == 0
    assert figs["range_margin_pct"] == pytest.approx(100 * 0.154 / 4.096, rel=1e-5, abs=1e-5)  # printed to 6 digits
    assert figs["range_margin_end"] == 1
    assert re.search(r"^range_margin_pct = 3\.759", out, re.M)


def test_range_margin_not_printed_from_a_garbled_table(tmp_path):
    p = tmp_path / "osc_tuning.dat"
    p.write_text(_bad("non_numeric"))
    rc, figs, out, err = cli(p)
    assert rc != 0
    assert "range_margin_pct" not in figs
    assert "error:" in err
