"""The clock-domain crossing check (tb/cdc_check.py) on small cases with
known answers (tests/cases/cdc_*.sv), on the project's rtl/, and on a copy
of rtl/ with a planted fault (tests/faults/logic_gray_sync_on_fb.patch).
Yosys missing, or a netlist the check can't read, is a failure (exit 2),
never a pass."""
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))
import cdc_check  # noqa: E402

CASES = ROOT / "tests" / "cases"
SYNC2 = str(ROOT / "rtl" / "sync2.sv")
RESET_SYNC = str(ROOT / "rtl" / "reset_sync.sv")


def run_case(name, tmp_path, with_sync2=True):
    files = ([SYNC2] if with_sync2 else []) + [RESET_SYNC, str(CASES / f"{name}.sv")]
    return cdc_check.check(files, name, tmp_path)


def cli(args, tmp_path):
    r = subprocess.run([sys.executable, str(ROOT / "tb" / "cdc_check.py"), "--work", str(tmp_path)] + args,
                       capture_output=True, text=True, cwd=ROOT)
    return r.returncode, r.stdout, r.stderr


def by_dest(crossings):
    return {(x["source"], x["dest"]): x for x in crossings}


def test_good_crossings_pass(tmp_path):
    crossings, errors, doms = run_case("cdc_good", tmp_path)
    assert errors == []
    x = by_dest(crossings)
    assert set(x) == {("tog", "u_s.meta"), ("lvl", "u_b.meta")}
    assert x[("tog", "u_s.meta")]["verdict"] == "synchroniser u_s"
    assert (x[("tog", "u_s.meta")]["source_domain"], x[("tog", "u_s.meta")]["dest_domain"]) == ("fb", "clk")
    assert (x[("lvl", "u_b.meta")]["source_domain"], x[("lvl", "u_b.meta")]["dest_domain"]) == ("clk", "fb")
    assert x[("lvl", "u_b.meta")]["verdict"] == "synchroniser u_b"
    # the divider flop on clk_ref; clk: u_s's 2 stages, seen, lvl, reset_sync's 2;
    # fb: tog, u_b's 2 stages, back, reset_sync's 2
    assert doms == {"clk_ref": 1, "clk": 6, "fb": 6}


def test_unlisted_bus_fails(tmp_path):
    crossings, errors, _ = run_case("cdc_bus_unlisted", tmp_path)
    assert errors[0] == ("synchroniser u_s: 2 bits, not listed in SYNC_BUSES as a Gray-coded count or a "
                         "quasi-static word")
    assert errors[1] == "cnt (fb) -> u_s.meta (clk_ref): error: synchroniser u_s refused (its own line says why)"
    assert len(errors) == 2


def test_one_stage_fails(tmp_path):
    crossings, errors, _ = run_case("cdc_one_stage", tmp_path, with_sync2=False)
    assert "synchroniser u_s: no two stages (meta and q)" in errors
    assert any("t (fb) -> u_s.q (clk_ref): error: unlisted crossing" == e for e in errors)
    assert len(errors) == 2


def test_wrong_clock_fails(tmp_path):
    crossings, errors, _ = run_case("cdc_wrong_clock", tmp_path)
    assert "synchroniser u_s: clocked from the sending domain (fb) (bit 0)" in errors
    assert "u_s.q (fb) -> seen (clk_ref): error: unlisted crossing" in errors
    assert len(errors) == 2


def test_unlisted_fails_and_its_neighbour_passes(tmp_path):
    crossings, errors, _ = run_case("cdc_unlisted", tmp_path)
    assert errors == ["t (fb) -> raw (clk_ref): error: unlisted crossing"]
    assert by_dest(crossings)[("t", "u_s.meta")]["verdict"] == "synchroniser u_s"


def test_logic_before_synchroniser_fails(tmp_path):
    _, errors, _ = run_case("cdc_logic_before", tmp_path)
    assert errors == ["t (fb) -> u_s.meta (clk_ref): error: logic before synchroniser u_s's first stage"]


def test_flop_without_domain_fails(tmp_path):
    _, errors, _ = run_case("cdc_gated_clock", tmp_path)
    assert len(errors) == 1 and errors[0].startswith("flop q: no clock domain")


def test_cli_exit_codes(tmp_path):
    rc, out, _ = cli(["--top", "cdc_good", SYNC2, RESET_SYNC, str(CASES / "cdc_good.sv")], tmp_path / "a")
    assert rc == 0 and "cdc_errors = 0" in out and "cdc_crossings = 2" in out
    rc, out, _ = cli(["--top", "cdc_unlisted", SYNC2, RESET_SYNC, str(CASES / "cdc_unlisted.sv")], tmp_path / "b")
    assert rc == 1 and "cdc_errors = 1" in out and "FAIL: cdc: t (fb) -> raw (clk_ref)" in out


@pytest.mark.parametrize("case", ["cdc_latch", "cdc_syntax_error"])
def test_cannot_run_is_a_failure(case, tmp_path):
    rc, out, err = cli(["--top", case, str(CASES / f"{case}.sv")], tmp_path)
    assert rc == 2, out + err
    assert "cdc_errors" not in out
    with pytest.raises(cdc_check.CheckError):
        cdc_check.check([str(CASES / f"{case}.sv")], case, tmp_path / "api")


def test_missing_file_and_garbled_netlist(tmp_path):
    rc, out, err = cli(["--top", "x", str(tmp_path / "missing.sv")], tmp_path)
    assert rc == 2 and "cdc_errors" not in out
    with pytest.raises(cdc_check.CheckError):
        cdc_check.analyse({"modules": {}}, {"modules": {}}, "pll_ctrl")


def test_project_rtl_passes(tmp_path):
    crossings, errors, doms = cdc_check.check(cdc_check.logic_rtl(), "pll_ctrl", tmp_path)
    assert errors == []
    x = by_dest(crossings)
    g = x[("u_search.fb_gray", "u_search.u_sync.meta")]
    assert g["verdict"] == "synchroniser u_search.u_sync" and g["bits"] == list(range(6))
    assert (g["source_domain"], g["dest_domain"]) == ("fb", "clk")
    assert x[("lock_smp", "u_sync_lock.meta")]["verdict"] == "synchroniser u_sync_lock"
    assert x[("lock_smp", "out_win_ref")]["verdict"] == "listed (related)"
    # every domain of the logic (clk_ref, its falling edge, clk, fb, fb falling) is there, and no flop is without one
    assert {"clk_ref", "clk_ref_fall", "clk", "fb"} <= set(doms) and "?" not in doms
    assert doms["clk_ref"] == 1 and doms["clk_ref_fall"] == 1


def test_fault_gray_sync_on_fb_fails(tmp_path):
    if shutil.which("patch") is None:
        raise AssertionError("patch not found: the fault can't be planted")
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    shutil.copy(ROOT / "Makefile", copy / "Makefile")
    patch = (ROOT / "tests" / "faults" / "logic_gray_sync_on_fb.patch").read_text()
    r = subprocess.run(["patch", "-p1", "-d", str(copy)], input=patch, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    crossings, errors, _ = cdc_check.check(cdc_check.logic_rtl(copy), "pll_ctrl", tmp_path / "work")
    assert "synchroniser u_search.u_sync: clocked from the sending domain (fb) (bit 0, 1, 2, 3, 4, 5)" in errors
    assert any(e.startswith("u_search.u_sync.q (fb) -> u_search.bin_prev (clk): error: unlisted") for e in errors)


def test_reset_through_reset_sync_passes_and_direct_fails(tmp_path):
    crossings, errors, _ = run_case("cdc_reset_cross", tmp_path)
    assert errors == ["hold (clk_ref) -> bad (fb): error: a reset from another domain"]
    x = by_dest(crossings)
    assert x[("hold", "u_rh.r1")]["verdict"] == "reset synchroniser u_rh"
    assert x[("hold", "u_rh.rst_n_sync")]["verdict"] == "reset synchroniser u_rh"
