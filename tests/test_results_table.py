"""Tests of docs/results.py, the README's table of results (made from a run)."""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("results", ROOT / "docs" / "results.py")
results = importlib.util.module_from_spec(spec)
spec.loader.exec_module(results)

MAXROW = {"name": "p", "figure": "loop.power_mw", "max": 40.0, "unit": "mW"}
MINROW = {"name": "f", "figure": "osc.f_hi_ghz", "min": 4.096, "unit": "GHz"}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_against_max_is_highest_in_both_orders(order):
    vals = [("typical", 30.0, "mW", "schematic"), ("slow", 41.0, "mW", "schematic")][::order]
    assert results.worst(MAXROW, vals)[:2] == ("slow", 41.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_against_min_is_lowest_in_both_orders(order):
    vals = [("fast", 4.49, "GHz", "schematic"), ("slow", 4.13, "GHz", "schematic")][::order]
    assert results.worst(MINROW, vals)[:2] == ("slow", 4.13)


def test_unmeasured_row_has_no_worst():
    assert results.worst(MAXROW, [("slow", None, "mW", "")]) is None


def test_met_and_missed():
    assert results.met(MAXROW, 40.0) and not results.met(MAXROW, 40.01)
    assert results.met(MINROW, 4.096) and not results.met(MINROW, 4.095)


def test_values_file_without_its_columns_fails(tmp_path):
    f = tmp_path / "values.csv"
    f.write_text("name,value\npower,30\n")
    with pytest.raises(SystemExit):
        results.read_values(f)


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        results.read_values(tmp_path / "absent.csv")


def test_pending_keys_are_read_by_row(tmp_path):
    f = tmp_path / "pending"
    f.write_text("# comment\nslorq:spec:power  not run yet\nlogic  not built\n")
    assert results.pending_rows(f) == {"power": "not run yet"}


def test_pending_keys_of_another_configuration_are_left_out(tmp_path):
    # the same row name under two configurations: each table takes its own
    f = tmp_path / "pending"
    f.write_text("slorq:spec:lock  reason a\nssc:spec:lock  reason b\nssc:spec:frac_lock  not built\n")
    assert results.pending_rows(f) == {"lock": "reason a"}
    assert results.pending_rows(f, "ssc") == {"lock": "reason b", "frac_lock": "not built"}


def test_bench_figures_reads_whole_figure_lines_only(tmp_path):
    d = tmp_path / "cp" / "slow"
    d.mkdir(parents=True)
    (d / "run.log").write_text("Doing analysis at TEMP = 85.0 and TNOM = 27.0\n"
                               "i_up_ua = 1.99e+02\nnote = none\ni_dn_ua = 200.17\n")
    figs = results.bench_figures(tmp_path)
    assert figs == {"cp": {"slow": {"i_up_ua": 199.0, "i_dn_ua": 200.17}}}


def test_bench_figures_of_an_empty_run_are_empty(tmp_path):
    (tmp_path / "cp" / "typical").mkdir(parents=True)
    assert results.bench_figures(tmp_path) == {}


def test_netlist_tag_names_each_drawn_extraction_only_where_it_is():
    assert results.netlist_tag("loop", "schematic") == results.BOTH_TAG
    assert results.netlist_tag("cp_pulse", "schematic") == results.PUMP_TAG
    # cp.toml's pump bench simulates the drawn pump's extraction
    assert results.netlist_tag("pump", "schematic") == results.PUMP_TAG
    # the oscillator's benches hold the drawn oscillator, not the pump
    assert results.netlist_tag("osc", "schematic") == results.VCO_TAG
    assert results.netlist_tag("quad", "schematic") == results.VCO_TAG
    assert results.netlist_tag("div", "schematic") == "schematic"
    assert results.netlist_tag("model", "schematic") == "model"
    assert results.netlist_tag("flow", "configured") == "configured"
    assert results.netlist_tag("bringup", "configured") == "model"
    assert results.netlist_tag("noise", "schematic") == "estimate"
