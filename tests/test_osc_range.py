"""Tests of model/osc_range.py (signoff/vco.toml's bench `osc`): which
schematics it puts beside the netlist's oscillator, the figures it takes
from a tuning table, and its refusals. The sweep itself is benches/osc.sp
through model/characterise.py (tests/test_characterise.py)."""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import characterise as ch  # noqa: E402
from model import osc_range  # noqa: E402
from meas.wave import MeasureError  # noqa: E402


def _netlist(tmp_path, names):
    p = tmp_path / "cells.spice"
    p.write_text("".join(f".subckt {n} a b\nR1 a b 1k\n.ends {n}\n" for n in names))
    return p


def test_includes_every_other_block_beside_a_lone_oscillator(tmp_path):
    inc = osc_range.extra_includes(_netlist(tmp_path, ["vco"]))
    assert [pathlib.Path(x.split()[1]).name for x in inc] == [
        "coil.spice", "div2_cml.spice", "bias.spice", "lf.spice"]
    assert all(x.startswith(".include ") for x in inc)
    assert all(pathlib.Path(x.split()[1]).is_file() for x in inc)


def test_a_block_that_the_netlist_defines_is_not_included_again(tmp_path):
    inc = osc_range.extra_includes(_netlist(tmp_path, ["VCO", "coil", "lf"]))
    assert [pathlib.Path(x.split()[1]).stem for x in inc] == ["div2_cml", "bias"]


def test_a_netlist_without_the_oscillator_fails(tmp_path):
    with pytest.raises(ch.CharError):
        osc_range.extra_includes(_netlist(tmp_path, ["coil", "div2_cml"]))


def _table(tmp_path, f_lo, f_hi):
    """A two-point table: band b at 0.4 V f_lo + 40 MHz b ... band 15 at
    1.4 V f_hi; each band spans 70 MHz (overlapping its neighbours)."""
    rows = ["band vtune_v f_ghz"]
    top0 = f_hi - 15 * 0.04
    for b in range(16):
        lo = f_lo + 0.04 * b
        hi = top0 + 0.04 * b
        rows += [f"{b} 0.4 {lo:.9g}", f"{b} 1.4 {hi:.9g}"]
    p = tmp_path / "osc_tuning.dat"
    p.write_text("\n".join(rows) + "\n")
    return p


def test_range_figures_high_end_sets_the_margin(tmp_path):
    # f_lo 3.70 (low end 5.2254 %), f_hi 4.20 (high end (4.2 - 4.096) / 4.096 = 2.5391 %)
    fig = dict(osc_range.range_figures(_table(tmp_path, 3.70, 4.20)))
    assert fig["f_lo_ghz"] == pytest.approx(3.70, rel=1e-9, abs=1e-9)
    assert fig["f_hi_ghz"] == pytest.approx(4.20, rel=1e-9, abs=1e-9)
    assert fig["range_margin_pct"] == pytest.approx(100 * 0.104 / 4.096, rel=1e-9, abs=1e-9)
    assert fig["range_margin_end"] == 1


def test_range_figures_overlap(tmp_path):
    # every band spans f_hi - 15 * 0.04 - f_lo = 0.07 GHz at a step of 0.04 GHz:
    # adjacent bands overlap by (0.07 - 0.04) / 0.07 = 42.857 %, the first pair on the tie
    fig = dict(osc_range.range_figures(_table(tmp_path, 3.70, 4.37)))
    assert fig["overlap_min_pct"] == pytest.approx(100 * 0.03 / 0.07, rel=1e-6)
    assert fig["worst_pair_band"] == 0


def test_range_figures_overlap_negative_for_a_gap(tmp_path):
    # span 0.03 GHz at a step of 0.04 GHz: a gap of 0.01 GHz, -33.3 % of the span
    fig = dict(osc_range.range_figures(_table(tmp_path, 3.70, 4.33)))
    assert fig["overlap_min_pct"] == pytest.approx(-100 * 0.01 / 0.03, rel=1e-6)


def test_range_figures_low_end_sets_the_margin(tmp_path):
    # the other order: f_lo 3.85 (low end (3.904 - 3.85) / 3.904 = 1.3832 %), f_hi 4.30 (4.9805 %)
    fig = dict(osc_range.range_figures(_table(tmp_path, 3.85, 4.30)))
    assert fig["range_margin_pct"] == pytest.approx(100 * 0.054 / 3.904, rel=1e-9, abs=1e-9)
    assert fig["range_margin_end"] == 0


def test_range_figures_negative_where_an_end_is_uncovered(tmp_path):
    # f_hi 4.05 GHz, under 4.096: (4.05 - 4.096) / 4.096 = -1.1230 %
    fig = dict(osc_range.range_figures(_table(tmp_path, 3.60, 4.05)))
    assert fig["range_margin_pct"] == pytest.approx(-100 * 0.046 / 4.096, rel=1e-9, abs=1e-9)


@pytest.mark.parametrize("text", ["", "band vtune_v f_ghz\n0 0.4 3.9\n", "0 0.4 x\n"])
def test_garbled_or_short_table_fails(tmp_path, text):
    p = tmp_path / "osc_tuning.dat"
    p.write_text(text)
    with pytest.raises(MeasureError):
        osc_range.range_figures(p)


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        osc_range.range_figures(tmp_path / "none.dat")


def test_outside_signoff_it_refuses_to_run(monkeypatch, capsys):
    for k in ("SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(k, raising=False)
    assert osc_range.main() == 2
    assert capsys.readouterr().out == ""


def test_the_sweep_takes_the_two_ends_alone():
    reps = dict(ch.osc_sweep_lines(0, 16, vt=osc_range.VTUNE_V))
    assert reps[ch.OSC_NPT_LINE] == "compose vtl values 0.4 1.4\nlet npt = length(vtl)"
    assert reps[ch.OSC_SWEEP_LINE] == ".param sweep_first=0 sweep_count=16 settle_runs=0"
    # no 0.9 V point: the supply figures' line never holds (k counts from 0)
    assert reps[ch.OSC_B8_LINE] == "      if k = -1"
    # the characteriser's own seven points keep band 8's 0.9 V at index 3
    assert dict(ch.osc_sweep_lines(0, 16))[ch.OSC_B8_LINE] == "      if k = 3"
