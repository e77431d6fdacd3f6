"""Tests of the report parsers of flow/flow_bench.py on typed-in excerpts of
OpenSTA's, OpenROAD's and the flow's reports (tests/cases/flow/)."""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))

import flow_bench as fb  # noqa: E402

CASES = ROOT / "tests" / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


# ---- slack and period from the per-corner timing run

def test_slack_known_answer_keeps_sign():
    text = case("sta_slow.log")
    assert fb.parse_worst_slack(text, "max") == pytest.approx(1.2345, rel=1e-9, abs=0)
    # a negative hold slack stays negative
    assert fb.parse_worst_slack(text, "min") == pytest.approx(-0.0420, rel=1e-9, abs=0)


def test_slack_worst_of_several_in_both_orders():
    for name in ("sta_two_reports.log", "sta_two_reports_swapped.log"):
        text = case(name)
        assert fb.parse_worst_slack(text, "max") == pytest.approx(-0.3, rel=1e-9, abs=0), name
        assert fb.parse_worst_slack(text, "min") == pytest.approx(0.15, rel=1e-9, abs=0), name


def test_slack_setup_and_hold_not_swapped():
    text = case("sta_slow.log")
    assert fb.parse_worst_slack(text, "max") != fb.parse_worst_slack(text, "min")


@pytest.mark.parametrize("name", ["sta_no_paths.log", "sta_garbled.log"])
def test_slack_unreadable_fails(name):
    with pytest.raises(fb.BenchError):
        fb.parse_worst_slack(case(name), "max")


def test_slack_missing_line_fails():
    with pytest.raises(fb.BenchError):
        fb.parse_worst_slack(case("sta_truncated.log"), "min")
    with pytest.raises(fb.BenchError):
        fb.parse_worst_slack("", "max")


def test_period_known_answer():
    assert fb.parse_clock_period(case("sta_slow.log"), "clk") == pytest.approx(15.625, rel=1e-9, abs=0)
    assert fb.parse_clock_period(case("sta_slow.log"), "clk_ref") == pytest.approx(7.8125, rel=1e-9, abs=0)


def test_period_missing_or_uncomputed_fails():
    with pytest.raises(fb.BenchError):
        fb.parse_clock_period(case("sta_truncated.log"), "clk")
    with pytest.raises(fb.BenchError):
        fb.parse_clock_period("slorq_clock clk 0.000000\n", "clk")
    with pytest.raises(fb.BenchError):
        fb.parse_clock_period("slorq_clock clk 15.625 ns\n", "clk")


def test_sta_log_checks():
    fb.check_sta_log(case("sta_slow.log"), "slow")
    for name in ("sta_truncated.log", "sta_error.log", "sta_not_found.log"):
        with pytest.raises(fb.BenchError):
            fb.check_sta_log(case(name), "slow")


# ---- derate from the flow's SDC

def test_derate_merged_known_answer():
    assert fb.parse_derate_pct(case("final_merged.sdc")) == pytest.approx(5.0, rel=1e-9, abs=0)


def test_derate_least_in_both_orders():
    # early net 3 %, late net 8 %, cell 5 % both: the least is 3 %
    assert fb.parse_derate_pct(case("split_uneven.sdc")) == pytest.approx(3.0, rel=1e-9, abs=0)
    assert fb.parse_derate_pct(case("split_uneven_swapped.sdc")) == pytest.approx(3.0, rel=1e-9, abs=0)


@pytest.mark.parametrize("name", ["late_only.sdc", "no_derate.sdc", "garbled_derate.sdc"])
def test_derate_incomplete_or_garbled_fails(name):
    with pytest.raises(fb.BenchError):
        fb.parse_derate_pct(case(name))


# ---- router and final report

def test_route_violations():
    assert fb.parse_route_violations(case("route_clean.json")) == 0
    assert fb.parse_route_violations(case("route_dirty.json")) == 3


@pytest.mark.parametrize("name", ["route_no_key.json", "route_truncated.json"])
def test_route_missing_or_garbled_fails(name):
    with pytest.raises(fb.BenchError):
        fb.parse_route_violations(case(name))


def test_design_figures_known_answer():
    cells, area, util = fb.parse_design_figures(case("report_ok.json"))
    assert cells == 1991 - 518            # tap cells left out
    assert area == pytest.approx(17484.3, rel=1e-9, abs=0)
    assert util == pytest.approx(45.2409, rel=1e-9, abs=0)  # a fraction in the report, percent here


@pytest.mark.parametrize("name", ["report_no_area.json", "report_text_area.json",
                                  "report_no_taps.json"])
def test_design_figures_missing_or_garbled_fails(name):
    with pytest.raises(fb.BenchError):
        fb.parse_design_figures(case(name))


def test_lib_files():
    text = case("make_print.txt")
    slow = fb.parse_lib_files(text, "SLOW_LIB_FILES")
    fast = fb.parse_lib_files(text, "FAST_LIB_FILES")
    assert len(slow) == 1 and slow[0].endswith("ss_100C_1v60.lib")
    assert len(fast) == 1 and fast[0].endswith("ff_n40C_1v95.lib")
    with pytest.raises(fb.BenchError):
        fb.parse_lib_files(case("make_print_empty.txt"), "SLOW_LIB_FILES")
    with pytest.raises(fb.BenchError):
        fb.parse_lib_files(text, "TYPICAL_LIB_FILES")


# ---- check_setup's findings, judged

def test_check_setup_known_answer():
    findings = fb.parse_check_setup(case("check_setup_ok.log"))
    assert findings == [("input port missing set_input_delay", "rst_n"),
                        ("output port missing set_output_delay", "pclk"),
                        ("unconstrained endpoint", "pclk")]
    assert fb.judge_check_setup(findings, "slow") == 3
    assert fb.parse_check_setup(case("check_setup_none.log")) == []
    assert fb.judge_check_setup([], "fast") == 0


def test_check_setup_plural_and_singular_compare_equal():
    assert fb._kind_key("unconstrained endpoints") == fb._kind_key("unconstrained endpoint")
    assert fb._kind_key("output ports missing set_output_delay") == \
        fb._kind_key("output port missing set_output_delay")
    assert fb._kind_key("unconstrained endpoint") != fb._kind_key("input port missing set_input_delay")


@pytest.mark.parametrize("name", ["check_setup_new_endpoint.log", "check_setup_new_port.log",
                                  "check_setup_unclocked.log"])
def test_check_setup_new_finding_fails(name):
    findings = fb.parse_check_setup(case(name))
    with pytest.raises(fb.BenchError):
        fb.judge_check_setup(findings, "slow")


def test_check_setup_accepted_object_under_another_kind_fails():
    # pclk is accepted as an unconstrained endpoint, rst_n as an input without delay: not the reverse
    with pytest.raises(fb.BenchError):
        fb.judge_check_setup([("unconstrained endpoint", "rst_n")], "slow")
    with pytest.raises(fb.BenchError):
        fb.judge_check_setup([("input port missing set_input_delay", "pclk")], "fast")


@pytest.mark.parametrize("name", ["check_setup_count_short.log", "check_setup_garbled.log",
                                  "check_setup_unended.log", "check_setup_twice.log", "sta_slow.log"])
def test_check_setup_unreadable_fails(name):
    # sta_slow.log has no check_setup section at all
    with pytest.raises(fb.BenchError):
        fb.parse_check_setup(case(name))


def test_sta_script_marks_check_setup():
    text = fb.sta_script(["/x/slow.lib"], pathlib.Path("/r"))
    lines = [l.strip() for l in text.splitlines()]
    assert lines.index("puts SLORQ_CHECK_SETUP") + 1 == lines.index("check_setup -verbose")
    assert lines.index("check_setup -verbose") + 1 == lines.index("puts SLORQ_STA_DONE")
