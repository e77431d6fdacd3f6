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
    text = fb.sta_script(["/x/slow.lib"], pathlib.Path("/r"), pathlib.Path("/w/6_final_timed.v"))
    lines = [l.strip() for l in text.splitlines()]
    assert lines.index("puts SLORQ_CHECK_SETUP") + 1 == lines.index("check_setup -verbose")
    assert lines.index("check_setup -verbose") + 1 == lines.index("puts SLORQ_STA_DONE")


# ---- timing exceptions: what each covers, on a netlist of the project's RTL

def test_sync_first_stage_known_answers():
    syncs = ["u_search.u_sync", "u_sync_lock"]
    assert fb.sync_first_stage("u_search.u_sync.meta[3]$_DFF_PN0_/D", syncs)
    assert fb.sync_first_stage("u_sync_lock.meta$_DFF_PN1_/D", syncs)
    assert not fb.sync_first_stage("u_search.u_sync.meta[3]$_DFF_PN0_/RESET_B", syncs)
    assert not fb.sync_first_stage("u_search.u_sync.q[3]$_DFF_PN0_/D", syncs)
    assert not fb.sync_first_stage("u_sync_lock2.meta$_DFF_PN1_/D", syncs)
    assert not fb.sync_first_stage("u_search.bin_prev[0]$_DFF_PN0_/D", syncs)


def exc_text(*blocks, done=True):
    lines = []
    for n, (cmd, froms, ends) in enumerate(blocks, 1):
        lines.append(f"slorq_exc {n} {cmd}")
        lines += [f"slorq_exc_from {n} {k} {x}" for k, x in froms]
        lines += [f"slorq_exc_end {n} {x}" for x in ends]
        lines.append(f"slorq_exc_count {n} {len(ends)}")
    if done:
        lines.append(fb.EXC_DONE)
    return "\n".join(lines) + "\n"


SYNCS = ["u_search.u_sync", "u_sync_lock"]
META0 = "u_search.u_sync.meta[0]$_DFF_PN0_/D"
Q0 = "u_search.u_sync.q[0]$_DFF_PN0_/D"


def test_judge_known_answers():
    excs = fb.parse_exceptions(exc_text(
        ("set_false_path", [("Port", "rst_n")], ["pclk$_DFF_PN0_/RESET_B", "u_rst.r1$_DFF_PN0_/RESET_B"]),
        ("set_max_delay", [("Instance", "u_search.fb_gray[0]$_DFF_PN0_")], [META0])))
    assert [len(e["ends"]) for e in excs] == [2, 1]
    lines = fb.judge_exceptions(excs, SYNCS, "x.sdc")
    assert len(lines) == 2 and "asynchronous input" in lines[0] and "first flops" in lines[1]


def test_judge_over_broad_fails_in_both_orders():
    for ends in ([META0, Q0], [Q0, META0]):
        excs = fb.parse_exceptions(exc_text(("set_false_path", [], ends)))
        with pytest.raises(fb.BenchError, match=r"u_search\.u_sync\.q\[0\]"):
            fb.judge_exceptions(excs, SYNCS, "x.sdc")


def test_judge_async_input_beside_another_is_judged_by_endpoints():
    excs = fb.parse_exceptions(exc_text(
        ("set_false_path", [("Port", "rst_n"), ("Port", "lock_smp")], ["out_win_ref$_DFF_NN1_/D"])))
    with pytest.raises(fb.BenchError, match="out_win_ref"):
        fb.judge_exceptions(excs, SYNCS, "x.sdc")


def test_judge_empty_exception_or_no_synchroniser_fails():
    excs = fb.parse_exceptions(exc_text(("set_false_path", [("Port", "lock_smp")], [])))
    with pytest.raises(fb.BenchError, match="covers no endpoint"):
        fb.judge_exceptions(excs, SYNCS, "x.sdc")
    excs = fb.parse_exceptions(exc_text(("set_false_path", [("Port", "lock_smp")], [META0])))
    with pytest.raises(fb.BenchError, match="no synchroniser"):
        fb.judge_exceptions(excs, [], "x.sdc")


@pytest.mark.parametrize("text", [
    exc_text(("set_false_path", [], [META0]), done=False),                   # no end mark
    exc_text(("set_false_path", [], [META0])).replace("count 1 1", "count 1 2"),   # count differs
    exc_text(("set_false_path", [], [META0])) + "slorq_exc_error unresolved object u_x\n",
    exc_text(("set_false_path", [], [META0])).replace("slorq_exc_end 1 ", "slorq_exc_end one "),
    "slorq_exc_end 3 a/D\n" + fb.EXC_DONE + "\n",                            # unannounced
])
def test_parse_exceptions_garbled_fails(text):
    with pytest.raises(fb.BenchError):
        fb.parse_exceptions(text)


def _liberty():
    import os
    lib = pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib" \
        / "sky130_fd_sc_hd__tt_025C_1v80.lib"
    if not lib.is_file():
        raise AssertionError(f"missing Liberty {lib}")
    return lib


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    """The project's RTL mapped to the kit's cells by Yosys, its flops named
    as the flow's synthesis names them (SIGNAL$_DFF_...: `rename -wire`; the
    divider after its output port pclk, as the flow's synthesis names it)."""
    import shutil
    import subprocess
    if shutil.which("yosys") is None or shutil.which("sta") is None:
        raise AssertionError("yosys or sta not found")
    work = tmp_path_factory.mktemp("exc_netlist")
    lib = _liberty()
    sys.path.insert(0, str(ROOT / "tb"))
    import cdc_check
    files = " ".join(cdc_check.logic_rtl(ROOT))
    out = work / "pll_ctrl.v"
    script = (f"read_slang {files} --top pll_ctrl; synth -flatten -top pll_ctrl; rename -wire; opt -purge; "
              f"cd pll_ctrl; rename clk$_DFF_PN0_ pclk$_DFF_PN0_; cd ..; "
              f"dfflibmap -liberty {lib}; abc -liberty {lib}; opt_clean; "
              f"hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; "
              f"write_verilog -noattr -noexpr {out}")
    r = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    syncs = fb.rtl_synchronisers(work / "cdc")
    resets = fb.rtl_reset_synchronisers(work / "cdc")
    return work, lib, out, syncs, fb.quasi_static_crossings(), resets


def test_exceptions_of_the_constraints_pass(netlist):
    # the tree's constraints, with the tree's synchronisers and listed crossings
    work, lib, v, syncs, quasi, resets = netlist
    lines = fb.check_exceptions([lib], v, [ROOT / "flow" / "constraint.sdc"], syncs, work, quasi, resets)
    assert len(lines) >= 4
    joined = "\n".join(lines)
    import re
    assert re.search(r"\(from rst_n\): \d+ endpoints, from an asynchronous input", joined)
    assert "(from lock_smp): 1 endpoints: 1 synchronisers' first flops" in joined
    # the Gray count's bound and its hold exception
    assert joined.count(f"(from u_search.fb_gray[0]$_DFF_PN0_, ") == 2


PLANTED = {
    # an over-broad -to: the synchroniser's both stages
    "to_both_stages": ("set_false_path -to [get_pins {u_search.u_sync.*/D}]", r"u_search\.u_sync\.q\["),
    # the Gray count's bound widened to every register of band_search
    "max_delay_wide": ("set_max_delay 5.0 -from $gray_regs -to [get_pins {u_search.*/D}]",
                       r"u_search\.fb_bin\["),
    # two related clocks declared asynchronous
    "clock_groups": ("set_clock_groups -asynchronous -group [get_clocks clk_ref] -group [get_clocks clk]",
                     r"band\["),
    # through the first stage's output: the second stage
    "through_first_stage": ("set_false_path -through [get_pins {u_search.u_sync.meta*/Q}]",
                            r"u_search\.u_sync\.q\["),
    # an exception that names nothing it could time
    "covers_nothing": ("set_false_path -from [get_ports lock_smp] -to [get_pins {u_sync_lock.q*/D}]",
                       r"covers no endpoint"),
}


@pytest.mark.parametrize("name", sorted(PLANTED))
def test_planted_exception_on_a_copy_fails(netlist, name):
    work, lib, v, syncs, quasi, resets = netlist
    line, match = PLANTED[name]
    base = (ROOT / "flow" / "constraint.sdc").read_text()
    n = len(fb.check_exceptions([lib], v, [ROOT / "flow" / "constraint.sdc"], syncs, work, quasi, resets))
    sdc = work / f"planted_{name}.sdc"
    sdc.write_text(base + "\n# planted by the test\n" + line + "\n")
    # the planted exception, the one after the constraints' own, is the one refused
    with pytest.raises(fb.BenchError, match=f"#{n + 1} .*" + match):
        fb.check_exceptions([lib], v, [sdc], syncs, work, quasi, resets)


def test_clock_groups_of_the_synchronised_domains_pass(netlist):
    # fb against clk and clk_ref: all it covers is the Gray count into its synchroniser
    work, lib, v, syncs, quasi, resets = netlist
    sdc = work / "groups_ok.sdc"
    sdc.write_text((ROOT / "flow" / "constraint.sdc").read_text() +
                   "\nset_clock_groups -asynchronous -group [get_clocks {clk_ref clk}] -group [get_clocks fb]\n")
    lines = fb.check_exceptions([lib], v, [sdc], syncs, work, quasi, resets)
    assert "set_clock_groups" in lines[-1] and "synchronisers' first flops" in lines[-1]


def test_rtl_synchronisers(tmp_path):
    assert {"u_search.u_sync", "u_sync_lock"} <= set(fb.rtl_synchronisers(tmp_path))


def test_reset_sync_pin_known_answers():
    resets = ["u_rst", "u_ssc.u_fb_rst"]
    assert fb.reset_sync_pin("u_ssc.u_fb_rst.r1$_DFF_PN0_/RESET_B", resets)
    assert fb.reset_sync_pin("u_rst.rst_n_sync$_DFF_PN0_/RESET_B", resets)
    assert not fb.reset_sync_pin("u_rst.rst_n_sync$_DFF_PN0_/D", resets)
    assert not fb.reset_sync_pin("u_ssc.u_prof.acc[0]$_DFF_PN0_/RESET_B", resets)
    excs = fb.parse_exceptions(exc_text(("set_false_path", [("Instance", "u_seq.rst_div$_DFF_PN0_")],
                                         ["u_ssc.u_fb_rst.r1$_DFF_PN0_/RESET_B"])))
    assert fb.judge_exceptions(excs, SYNCS, "x.sdc", (), resets)[0].endswith("1 reset synchronisers' resets")
    with pytest.raises(fb.BenchError, match="u_fb_rst"):
        fb.judge_exceptions(excs, SYNCS, "x.sdc", (), ["u_rst"])


def test_register_of_known_answers():
    assert fb.register_of("u_ssc.qs_inc[3]$_DFFE_PN0P_/D") == "u_ssc.qs_inc"
    assert fb.register_of("u_sync_lock.meta$_DFF_PN1_") == "u_sync_lock.meta"
    assert fb.register_of("u_search.u_sync.meta[12]$_DFF_PN0_/D") == "u_search.u_sync.meta"


def test_quasi_static_crossing_needs_listed_sources():
    quasi = [("u_ssc.qs_inc", "u_ssc.u_prof.*")]
    acc = "u_ssc.u_prof.acc[4]$_DFF_PN0_/D"
    ok = [("Instance", "u_ssc.qs_inc[0]$_DFFE_PN0P_")]
    excs = fb.parse_exceptions(exc_text(("set_max_delay", ok, [acc, META0])))
    lines = fb.judge_exceptions(excs, SYNCS, "x.sdc", quasi)
    assert lines[0].endswith("2 endpoints: 1 synchronisers' first flops, 1 listed quasi-static crossings")
    # a source that is not listed, beside a listed one (both orders), or no -from at all
    other = ("Instance", "u_ssc.u_prof.acc[0]$_DFF_PN0_")
    for froms in (ok + [other], [other] + ok, []):
        excs = fb.parse_exceptions(exc_text(("set_max_delay", froms, [acc])))
        with pytest.raises(fb.BenchError, match=r"u_ssc\.u_prof\.acc\[4\]"):
            fb.judge_exceptions(excs, SYNCS, "x.sdc", quasi)
    # the listed source into a register the list does not name
    excs = fb.parse_exceptions(exc_text(("set_max_delay", ok, ["u_ssc.u_dsm.e1[0]$_DFF_PN0_/D"])))
    with pytest.raises(fb.BenchError, match="u_dsm"):
        fb.judge_exceptions(excs, SYNCS, "x.sdc", quasi)


# ---- the timed netlist: every instance of the SPEF (an antenna diode's too)

def test_sta_script_times_the_given_netlist():
    text = fb.sta_script(["/x/slow.lib"], pathlib.Path("/r"), pathlib.Path("/w/6_final_timed.v"))
    lines = [l.strip() for l in text.splitlines()]
    assert "read_verilog {/w/6_final_timed.v}" in lines
    assert "6_final.v" not in text.replace("6_final_timed.v", "")
    assert "read_spef {/r/6_final.spef}" in lines and "read_sdc {/r/6_final.sdc}" in lines


def test_verilog_instances_known_answer():
    timed = fb.parse_verilog_instances(case("timed_small.v"))
    assert timed == {"u_ssc.u_prof.acc[0]$_DFF_PN0_": "sky130_fd_sc_hd__dfrtp_1",
                     "_1234_": "sky130_fd_sc_hd__inv_2",
                     "clkbuf_0_fb": "sky130_fd_sc_hd__clkbuf_4",
                     "ANTENNA_1": "sky130_fd_sc_hd__diode_2"}
    flow = fb.parse_verilog_instances(case("flow_small.v"))
    assert set(timed) - set(flow) == {"ANTENNA_1"} and len(flow) == 3


def test_verilog_instances_twice_or_none_fails():
    text = case("timed_small.v")
    with pytest.raises(fb.BenchError, match="twice"):
        fb.parse_verilog_instances(text.replace("_1234_ (", "clkbuf_0_fb ("))
    with pytest.raises(fb.BenchError, match="no instance"):
        fb.parse_verilog_instances("module pll_ctrl (clk);\n input clk;\nendmodule\n")


def test_spef_instances_known_answer():
    # mapped (*7 ANTENNA_1) and direct, escaped names (the second net's driver)
    assert fb.parse_spef_instances(case("small.spef")) == {
        "u_ssc.u_prof.acc[0]$_DFF_PN0_", "_1234_", "clkbuf_0_fb", "ANTENNA_1"}


@pytest.mark.parametrize("edit", [
    ("*7 ANTENNA_1\n", ""),                                  # unmapped *7
    ("*I *7:DIODE I", "*I *7 I"),                             # no pin
])
def test_spef_instances_garbled_fails(edit):
    with pytest.raises(fb.BenchError):
        fb.parse_spef_instances(case("small.spef").replace(*edit))


def test_spef_without_nets_fails():
    text = case("small.spef")
    with pytest.raises(fb.BenchError, match="no net"):
        fb.parse_spef_instances(text[:text.index("*D_NET")])


def test_netlist_masters_known_answer():
    m = fb.parse_netlist_masters(case("netlist_masters.log"))
    assert m["sky130_fd_sc_hd__diode_2"] == ("CORE_ANTENNACELL", 1, 1)
    assert m["sky130_fd_sc_hd__fill_1"] == ("CORE_SPACER", 0, 12)
    assert len(m) == 6


@pytest.mark.parametrize("edit", [
    ("SLORQ_NETLIST_DONE\n", ""),                                               # no end mark
    ("CORE 2 1\n", "CORE 2\n"),                                                  # a short line
    ("CORE 4 1", "CORE four 1"),                                                 # not a count
    ("OpenROAD 26Q2\n", "[ERROR ORD-0001] cannot read 6_final.odb\n"),           # an error
    ("OpenROAD 26Q2\n", "slorq_master sky130_fd_sc_hd__inv_2 CORE 2 1\n"),       # given twice
])
def test_netlist_masters_garbled_fails(edit):
    text = case("netlist_masters.log")
    assert edit[0] in text
    with pytest.raises(fb.BenchError):
        fb.parse_netlist_masters(text.replace(*edit, 1))
    with pytest.raises(fb.BenchError):
        fb.parse_netlist_masters("SLORQ_NETLIST_DONE\n")


def _timed_case():
    return (fb.parse_netlist_masters(case("netlist_masters.log")),
            fb.parse_verilog_instances(case("timed_small.v")),
            fb.parse_verilog_instances(case("flow_small.v")),
            fb.parse_spef_instances(case("small.spef")))


def test_judge_timed_netlist_known_answer():
    lines = fb.judge_timed_netlist(*_timed_case())
    assert lines[0].startswith("4 instances, every one of the SPEF's 4; beyond the flow's netlist: "
                               "1 sky130_fd_sc_hd__diode_2 (ANTENNA_1)")
    assert lines[1] == ("left out, without a signal pin: 12 sky130_fd_sc_hd__fill_1, "
                        "3 sky130_fd_sc_hd__tapvpwrvgnd_1")


def test_judge_the_flows_netlist_fails_on_the_diode():
    # 6_final.v as the timed netlist (what OpenSTA warned on): the diode is missing
    masters, timed, flow, spef = _timed_case()
    with pytest.raises(fb.BenchError, match="0 instances of sky130_fd_sc_hd__diode_2"):
        fb.judge_timed_netlist(masters, flow, flow, spef)
    # and with the database's count taken as the flow's, the SPEF check still finds it
    masters = dict(masters)
    del masters["sky130_fd_sc_hd__diode_2"]
    with pytest.raises(fb.BenchError, match="1 instances of the SPEF are not in it: ANTENNA_1"):
        fb.judge_timed_netlist(masters, flow, flow, spef)


def test_judge_timed_netlist_mismatches_fail():
    masters, timed, flow, spef = _timed_case()
    # a flow instance of another cell in the timed netlist
    t = dict(timed, _1234_="sky130_fd_sc_hd__clkbuf_4")
    m = dict(masters, **{"sky130_fd_sc_hd__clkbuf_4": ("CORE", 2, 2)})
    del m["sky130_fd_sc_hd__inv_2"]
    with pytest.raises(fb.BenchError, match="_1234_"):
        fb.judge_timed_netlist(m, t, flow, spef)
    # a logic cell beyond the flow's netlist
    t = dict(timed, _9999_="sky130_fd_sc_hd__inv_2")
    m = dict(masters, **{"sky130_fd_sc_hd__inv_2": ("CORE", 2, 2)})
    with pytest.raises(fb.BenchError, match="_9999_ .*no physical-only cell"):
        fb.judge_timed_netlist(m, t, flow, spef)
    # a fill cell kept, or a cell the database does not hold
    t = dict(timed, FILLER_0_1="sky130_fd_sc_hd__fill_1")
    with pytest.raises(fb.BenchError, match="fill_1"):
        fb.judge_timed_netlist(masters, t, flow, spef)
    t = dict(timed, _8888_="sky130_fd_sc_hd__buf_8")
    with pytest.raises(fb.BenchError, match="buf_8"):
        fb.judge_timed_netlist(masters, t, flow, spef)


@pytest.fixture(scope="module")
def small_odb(tmp_path_factory):
    """A database of the platform's cells (not placed): a flop, an inverter,
    an antenna diode on the flop's clock, a fill and a tap cell."""
    import os
    import shutil
    import subprocess
    if shutil.which("openroad") is None:
        raise AssertionError("openroad not found")
    lef = pathlib.Path(os.environ.get("FLOW_HOME", "/nonexistent")) / "platforms/sky130hd/lef"
    if not (lef / "sky130_fd_sc_hd.tlef").is_file():
        raise AssertionError(f"missing platform LEF in {lef}")
    work = tmp_path_factory.mktemp("odb")
    (work / "small.v").write_text(
        "module pll_ctrl (fb, q);\n input fb;\n output q;\n wire n1;\n"
        " sky130_fd_sc_hd__dfxtp_1 \\u_a.r$_DFF_P_  (.CLK(fb), .D(n1), .Q(q));\n"
        " sky130_fd_sc_hd__inv_2 _1_ (.A(q), .Y(n1));\n"
        " sky130_fd_sc_hd__diode_2 ANTENNA_1 (.DIODE(fb));\n"
        " sky130_fd_sc_hd__fill_1 FILLER_0_0 ();\n"
        " sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_0 ();\nendmodule\n")
    (work / "make.tcl").write_text(
        f"read_lef {{{lef / 'sky130_fd_sc_hd.tlef'}}}\nread_lef {{{lef / 'sky130_fd_sc_hd_merged.lef'}}}\n"
        f"read_verilog {{{work / 'small.v'}}}\nlink_design pll_ctrl\nwrite_db {{{work / 'small.odb'}}}\n")
    r = subprocess.run(["openroad", "-no_splash", "-exit", str(work / "make.tcl")],
                       capture_output=True, text=True)
    assert r.returncode == 0 and (work / "small.odb").is_file(), r.stdout + r.stderr
    return work


def test_netlist_script_keeps_the_diode_and_drops_fill_and_tap(small_odb):
    work = small_odb
    out = work / "timed.v"
    (work / "netlist.tcl").write_text(fb.netlist_script(work / "small.odb", out))
    text = fb.run(["openroad", "-no_splash", "-exit", str(work / "netlist.tcl")], work / "netlist.log",
                  cwd=work)
    masters = fb.parse_netlist_masters(text)
    assert masters["sky130_fd_sc_hd__diode_2"] == ("CORE_ANTENNACELL", 1, 1)
    assert masters["sky130_fd_sc_hd__fill_1"][1:] == (0, 1)
    assert masters["sky130_fd_sc_hd__tapvpwrvgnd_1"][1:] == (0, 1)
    timed = fb.parse_verilog_instances(out.read_text())
    assert timed == {"u_a.r$_DFF_P_": "sky130_fd_sc_hd__dfxtp_1", "_1_": "sky130_fd_sc_hd__inv_2",
                     "ANTENNA_1": "sky130_fd_sc_hd__diode_2"}
    flow = {k: v for k, v in timed.items() if k != "ANTENNA_1"}
    lines = fb.judge_timed_netlist(masters, timed, flow, set(timed))
    assert "1 sky130_fd_sc_hd__diode_2 (ANTENNA_1)" in lines[0]
