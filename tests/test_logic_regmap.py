"""Tests of the register map's generator (regmap/gen_regs.py) and of the logic
benches' output parser (tb/ivrun.py)."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/logic"
sys.path.insert(0, str(ROOT / "regmap"))
sys.path.insert(0, str(ROOT / "tb"))
import gen_regs  # noqa: E402
import ivrun  # noqa: E402


def generate(tmp_path, table=ROOT / "regmap/pump_table.json", regmap=ROOT / "regmap/slorq_regs.toml"):
    rc = gen_regs.main(["--map", str(regmap), "--pump-table", str(table), "--out", str(tmp_path)])
    return rc


def test_committed_outputs_are_current():
    # the committed SystemVerilog, C header and table are what the map gives
    assert gen_regs.main(["--check"]) == 0


def test_known_fields_in_c_header(tmp_path):
    assert generate(tmp_path) == 0
    h = (tmp_path / "fw/pll_regs.h").read_text()
    assert "#define SLORQ_CTRL_BAND_OVR_MASK 0x00000F00u" in h
    assert "#define SLORQ_CTRL_BAND_OVR_SHIFT 8u" in h
    assert "#define SLORQ_STATUS_LOL_COUNT_MASK 0xFF000000u" in h
    assert "#define SLORQ_LOCK_CFG_LOCK_N_RESET 0x20u" in h
    assert "#define SLORQ_ICP_TAB1_OFFSET 0x14u" in h
    # the failed-lock report and the 6-bit lock_n (map version 2)
    assert "#define SLORQ_STATUS_LOCK_FAIL_MASK 0x00100000u" in h
    assert "#define SLORQ_STATUS_ACQ_TIMEOUTS_MASK 0x00600000u" in h
    assert "#define SLORQ_STATUS_ACQ_TIMEOUTS_SHIFT 21u" in h
    assert "#define SLORQ_LOCK_CFG_LOCK_N_MASK 0x0000003Fu" in h
    assert "#define SLORQ_LOCK_CFG_LOCK_M_MASK 0x0000FF00u" in h
    assert "#define SLORQ_ID_VERSION_RESET 0x2u" in h


def test_table_order_band0_at_lsb(tmp_path):
    # unequal codes: a table written in the wrong order, or entries swapped
    # between the two registers, changes these words
    assert generate(tmp_path, table=CASES / "pump_table_ramp.json") == 0
    pkg = (tmp_path / "rtl/slorq_regs_pkg.sv").read_text()
    assert "SLORQ_ICP_TABLE_RESET = 64'h9FEDCBA987654321;" in pkg
    assert "SLORQ_ICP_TAB0_ICP0_RESET = 4'd1;" in pkg
    assert "SLORQ_ICP_TAB1_ICP15_RESET = 4'd9;" in pkg
    h = (tmp_path / "fw/pll_regs.h").read_text()
    assert "#define SLORQ_ICP_TABLE_RESET { 1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 9 }" in h
    assert ivrun.pump_table_hex(CASES / "pump_table_ramp.json") == "9FEDCBA987654321"


@pytest.mark.parametrize("case", ["pump_table_short.json", "pump_table_zero.json",
                                  "pump_table_garbled.json", "no_such_table.json"])
def test_bad_pump_table_fails(tmp_path, case):
    assert generate(tmp_path, table=CASES / case) == 2
    assert not (tmp_path / "rtl").exists()    # nothing written


def test_overlapping_fields_fail(tmp_path):
    assert generate(tmp_path, regmap=CASES / "regs_overlap.toml") == 2
    assert not (tmp_path / "fw").exists()


def test_check_sees_a_stale_output(tmp_path):
    assert generate(tmp_path) == 0
    p = tmp_path / "docs/regmap.md"
    p.write_text(p.read_text() + "edited\n")
    rc = gen_regs.main(["--out", str(tmp_path), "--check"])
    assert rc == 1


def test_parse_known_output():
    lines = (CASES / "bench_output_ok.txt").read_text().splitlines()
    figs = ivrun.parse(lines, ["cases", "failures"])
    assert figs == {"lock_time_122_us": 5.6547, "cases": 9.0, "failures": 1.0}


def test_parse_garbled_output_fails():
    lines = (CASES / "bench_output_garbled.txt").read_text().splitlines()
    with pytest.raises(ivrun.BenchError, match="unparsed"):
        ivrun.parse(lines, ["cases", "failures"])


def test_parse_missing_figure_fails():
    with pytest.raises(ivrun.BenchError, match="missing figures: failures"):
        ivrun.parse(["cases = 9"], ["cases", "failures"])


def test_parse_figure_twice_fails():
    with pytest.raises(ivrun.BenchError, match="twice"):
        ivrun.parse(["failures = 0", "failures = 1"], ["failures"])


def test_reset_bench_runs_and_counts():
    # the reset test on the committed logic: every output known, 54 bits looked at (ph_adv and ph_n among them)
    r = subprocess.run([sys.executable, str(ROOT / "tb/run_reset.py"), "--work",
                        str(ROOT / "build/logic/pytest_reset")], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    assert "unknown_bits = 0" in r.stdout.splitlines()
    assert "bits_checked = 54" in r.stdout.splitlines()
