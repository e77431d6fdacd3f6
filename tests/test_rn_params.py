"""Tests of model/rn_params.py: params dict -> slorq_params.svh."""

import copy
import json
import math
import pathlib
import re
import subprocess

import pytest

from model import rn_params

ROOT = pathlib.Path(__file__).resolve().parent.parent
KNOWN = ROOT / "tests" / "cases" / "rn" / "params_known.json"


def known():
    return json.loads(KNOWN.read_text())


def values(text, fn):
    """{index: value} of the case function fn in the include's text."""
    body = text.split(f"function automatic real {fn}(")[1].split("endfunction")[0]
    return {int(i): float(v) for i, v in re.findall(rf"(\d+): {fn} = ([-+0-9.eE]+);", body)}


def scalar(text, name):
    m = re.search(rf"localparam (?:real|int) {name} = ([-+0-9.eE]+);", text)
    assert m, name
    return float(m.group(1))


def test_known_values_appear(tmp_path):
    out = rn_params.write_svh(known(), tmp_path / "slorq_params.svh")
    t = out.read_text()
    assert "package slorq_params;" in t and "`ifndef SLORQ_PARAMS_SVH" in t
    assert 'CORNER = "known"' in t
    assert scalar(t, "LF_R1_OHM") == 10e3
    assert scalar(t, "LF_C1_F") == 20e-12
    assert scalar(t, "LF_C2_F") == 1e-12
    assert scalar(t, "LF_R3_OHM") == 5e3
    assert scalar(t, "LF_C3_F") == 0.5e-12
    assert scalar(t, "LF_CLOAD_F") == 0.5e-12
    assert scalar(t, "PFD_RESET_S") == 200e-12
    assert scalar(t, "RETIME_WINDOW_S") == 500e-12
    assert scalar(t, "VTUNE_HOLD_V") == 0.9
    assert scalar(t, "VTUNE_MIN_V") == 0.4 and scalar(t, "VTUNE_MAX_V") == 1.4
    assert scalar(t, "OSC_NV") == 3
    assert scalar(t, "N_DIV") == 32
    assert values(t, "osc_vt") == {0: 0.4, 1: 0.9, 2: 1.4}
    f = values(t, "osc_f")
    assert len(f) == 48
    # band b, point i at b * 3 + i: band 1 at 1.4 V is 4.08 GHz, band 15 at 0.4 V 3.65 GHz
    assert f[1 * 3 + 2] == pytest.approx(4.08e9, rel=1e-15, abs=0)
    assert f[15 * 3 + 0] == pytest.approx(3.65e9, rel=1e-15, abs=0)
    up, dn = values(t, "cp_iup"), values(t, "cp_idn")
    assert up[15] == pytest.approx(375e-6, rel=1e-9, abs=0) and dn[15] == pytest.approx(360e-6, rel=1e-9, abs=0)
    assert up[1] == pytest.approx(25e-6, rel=1e-9, abs=0) and dn[1] == pytest.approx(24e-6, rel=1e-9, abs=0)
    # optional fields given in the params are used, not the defaults
    assert scalar(t, "CP_I_HOLD_A") == 500e-6
    assert scalar(t, "VCO_START_OFFSET_REL") == -0.01
    assert scalar(t, "BIAS_STARTUP_S") == 50e-9
    assert scalar(t, "VCO_SETTLE_TOL") == 1e-4
    assert scalar(t, "CP_V_LO_V") == 0.2 and scalar(t, "CP_V_HI_V") == 1.6
    assert scalar(t, "VCO_PZ_FP_HZ") == pytest.approx(1 / (2 * math.pi * 100e-9), rel=1e-9, abs=0)
    assert scalar(t, "VCO_PZ_FZ_HZ") == pytest.approx(1 / (2 * math.pi * 100e-9) / 0.8, rel=1e-9, abs=0)


def test_optional_defaults_named(tmp_path):
    p = known()
    del p["cp"]["i_hold_a"]
    del p["bias"]
    del p["vco"]["tune_pz"]
    t = rn_params.svh_text(p)
    assert scalar(t, "VCO_PZ_FZ_HZ") == 0.0 and scalar(t, "VCO_PZ_FP_HZ") == 0.0
    assert scalar(t, "CP_I_HOLD_A") == rn_params.OPTIONAL[("cp", "i_hold_a")][0]
    assert scalar(t, "BIAS_STARTUP_S") == rn_params.OPTIONAL[("bias", "startup_s")][0]
    assert "// cp.i_hold_a not in the params: default" in t
    assert "// bias.startup_s not in the params: default" in t
    assert "// retime.tcq_s not in the params" not in t


def test_placeholder_from_the_tuning_table():
    p = rn_params.typical_placeholder()
    t = rn_params.svh_text(p)
    f = values(t, "osc_f")
    # tests/cases/osc/typical_tuning.dat: band 7 at 0.4 V 3.95426 GHz, band 0 at 1.4 V 4.31073 GHz
    assert f[7 * 5 + 0] == pytest.approx(3.95426e9, rel=1e-12, abs=0)
    assert f[0 * 5 + 4] == pytest.approx(4.31073e9, rel=1e-12, abs=0)
    assert values(t, "cp_iup")[8] == pytest.approx(201.23e-6, rel=1e-9, abs=0)
    assert values(t, "cp_idn")[8] == pytest.approx(200.99e-6, rel=1e-9, abs=0)
    assert "DATASHEET.md" in t.splitlines()[3]


def test_values_read_back_exactly():
    p = known()
    p["lf"]["r1_ohm"] = 13958.123456789012
    t = rn_params.svh_text(p)
    assert scalar(t, "LF_R1_OHM") == 13958.123456789012


REQUIRED = [
    ("corner",), ("vdd_v",), ("temp_c",), ("fref_hz",), ("n",),
    ("osc", "vtune_v"), ("osc", "f_hz"), ("cp", "iup_a"), ("cp", "idn_a"),
    ("lf", "r1_ohm"), ("lf", "c1_f"), ("lf", "c2_f"), ("lf", "r3_ohm"),
    ("lf", "c3_f"), ("lf", "c_load_f"), ("pfd", "reset_pulse_s"),
    ("retime", "window_s"), ("vco", "settle_s"), ("vtune_hold_v",),
    ("vtune_range_v",), ("osc",), ("lf",),
]


@pytest.mark.parametrize("path", REQUIRED, ids=[".".join(p) for p in REQUIRED])
def test_missing_field_fails(path, tmp_path):
    p = known()
    d = p
    for k in path[:-1]:
        d = d[k]
    del d[path[-1]]
    with pytest.raises(ValueError, match=re.escape(path[0])):
        rn_params.write_svh(p, tmp_path / "x.svh")
    assert not (tmp_path / "x.svh").exists()


def _garble(fn):
    p = known()
    fn(p)
    return p


GARBLED = {
    "f_text": lambda p: p["osc"]["f_hz"][3].__setitem__(1, "4.0e9"),
    "f_nan": lambda p: p["osc"]["f_hz"][3].__setitem__(1, float("nan")),
    "f_15_rows": lambda p: p["osc"]["f_hz"].pop(),
    "f_short_row": lambda p: p["osc"]["f_hz"][5].pop(),
    "f_falls_with_vtune": lambda p: p["osc"]["f_hz"][2].reverse(),
    "bands_swapped": lambda p: p["osc"]["f_hz"].reverse(),
    "vtune_not_increasing": lambda p: p["osc"].__setitem__("vtune_v", [0.4, 1.4, 0.9]),
    "iup_15": lambda p: p["cp"]["iup_a"].pop(),
    "idn_negative": lambda p: p["cp"]["idn_a"].__setitem__(4, -96e-6),
    "iup_code3_zero": lambda p: p["cp"]["iup_a"].__setitem__(3, 0.0),
    "r1_zero": lambda p: p["lf"].__setitem__("r1_ohm", 0.0),
    "c1_bool": lambda p: p["lf"].__setitem__("c1_f", True),
    "n_64": lambda p: p.__setitem__("n", 64),
    "hold_outside": lambda p: p.__setitem__("vtune_hold_v", 1.6),
    "range_reversed": lambda p: p.__setitem__("vtune_range_v", [1.4, 0.4]),
    "reset_ns_as_s": lambda p: p["pfd"].__setitem__("reset_pulse_s", 217.7),
    "window_text": lambda p: p["retime"].__setitem__("window_s", "662 ps"),
    "corner_quote": lambda p: p.__setitem__("corner", 'ty"pical'),
    "lf_not_table": lambda p: p.__setitem__("lf", [1, 2, 3]),
    "optional_garbled": lambda p: p["cp"].__setitem__("i_hold_a", "lots"),
    "settle_tol_zero": lambda p: p["vco"].__setitem__("settle_tol", 0.0),
    "pump_range_reversed": lambda p: p["cp"].update({"v_lo_v": 1.6, "v_hi_v": 0.2}),
    "tune_pz_no_pole": lambda p: p["vco"]["tune_pz"].pop("fp_hz"),
    "tune_pz_negative": lambda p: p["vco"]["tune_pz"].__setitem__("fz_hz", -1e6),
}


@pytest.mark.parametrize("name", list(GARBLED))
def test_garbled_field_fails(name):
    with pytest.raises(ValueError):
        rn_params.svh_text(_garble(GARBLED[name]))


def test_not_a_dict_fails():
    with pytest.raises(ValueError):
        rn_params.svh_text([1, 2])


def test_cli(tmp_path):
    good = tmp_path / "p.json"
    good.write_text(KNOWN.read_text())
    out = tmp_path / "o.svh"
    r = subprocess.run(["python3", "-m", "model.rn_params", str(good), str(out)],
                       cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    assert "package slorq_params;" in out.read_text()
    bad = tmp_path / "b.json"
    bad.write_text(KNOWN.read_text()[:-40])
    r = subprocess.run(["python3", "-m", "model.rn_params", str(bad), str(tmp_path / "b.svh")],
                       cwd=ROOT, capture_output=True, text=True)
    assert r.returncode != 0
    assert not (tmp_path / "b.svh").exists()
    r = subprocess.run(["python3", "-m", "model.rn_params", str(tmp_path / "none.json"),
                        str(tmp_path / "n.svh")], cwd=ROOT, capture_output=True, text=True)
    assert r.returncode != 0


def test_include_compiles_and_reads_back_in_icarus(tmp_path):
    """The include compiles in Icarus and its functions return the table
    (iverilog must be there: a missing tool fails this test)."""
    rn_params.write_svh(known(), tmp_path / "slorq_params.svh")
    (tmp_path / "t.sv").write_text(
        '`include "slorq_params.svh"\n'
        "module t; import slorq_params::*;\n"
        "initial begin\n"
        '  $display("f %.6e", osc_f(1, 2));\n'
        '  $display("vt %.6e", osc_vt(1));\n'
        '  $display("up %.6e", cp_iup(15));\n'
        '  $display("dn %.6e", cp_idn(15));\n'
        '  $display("r1 %.6e", LF_R1_OHM);\n'
        "end endmodule\n")
    r = subprocess.run(["iverilog", "-g2012", "-I", str(tmp_path), "-o", str(tmp_path / "t.vvp"),
                        str(tmp_path / "t.sv")], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    r = subprocess.run(["vvp", "-n", str(tmp_path / "t.vvp")], capture_output=True, text=True)
    got = dict(ln.split() for ln in r.stdout.splitlines() if ln.strip())
    assert float(got["f"]) == pytest.approx(4.08e9, rel=1e-6, abs=0)
    assert float(got["vt"]) == pytest.approx(0.9, rel=1e-6, abs=0)
    assert float(got["up"]) == pytest.approx(375e-6, rel=1e-6, abs=0)
    assert float(got["dn"]) == pytest.approx(360e-6, rel=1e-6, abs=0)
    assert float(got["r1"]) == pytest.approx(10e3, rel=1e-6, abs=0)


def test_tuning_table_garbled(tmp_path):
    src = (ROOT / "tests" / "cases" / "osc" / "typical_tuning.dat").read_text().splitlines()
    bad = tmp_path / "t.dat"
    bad.write_text("\n".join(src[:-1]) + "\n")            # band 15 lacks a point
    with pytest.raises(ValueError):
        rn_params.read_tuning_table(bad)
    bad.write_text("\n".join([src[0], "0 0.4 x"] + src[2:]) + "\n")
    with pytest.raises(ValueError):
        rn_params.read_tuning_table(bad)
    bad.write_text("\n".join(src[1:]) + "\n")             # no header
    with pytest.raises(ValueError):
        rn_params.read_tuning_table(bad)


# ------------------------------------------------ the pump's gain on a moving output

def with_gain():
    """known() with a gain table at codes 8 and 15, 0.4 / 0.9 / 1.4 V: UP's
    share 0.7 + 0.1 (v - 0.4) + 0.01 (15 - code), DN's 0.6 + 0.2 (v - 0.4)
    of the DC currents (25 and 24 uA a code); output capacitance 0.3 pF."""
    p = known()
    vts = [0.4, 0.9, 1.4]
    iup, idn = p["cp"]["iup_a"], p["cp"]["idn_a"]
    p["cp"]["gain"] = {"codes": [8, 15], "vtune_v": vts, "e_s": 1e-10,
                       "up_a": [[(0.7 + 0.1 * (v - 0.4) + 0.01 * (15 - c)) * iup[c] for v in vts] for c in (8, 15)],
                       "dn_a": [[(0.6 + 0.2 * (v - 0.4)) * idn[c] for v in vts] for c in (8, 15)],
                       "c_out_f": [[0.3e-12] * 3, [0.3e-12] * 3]}
    return p


def test_gain_table_in_the_include(tmp_path):
    t = rn_params.write_svh(with_gain(), tmp_path / "s.svh").read_text()
    assert scalar(t, "CP_GAIN_NV") == 3
    assert values(t, "cp_gain_vt") == {0: 0.4, 1: 0.9, 2: 1.4}
    gup, gdn = values(t, "cp_gup"), values(t, "cp_gdn")
    # code c, point i at c * 3 + i: code 12 at 0.9 V, code 15 at 1.4 V, code 4 (share held at 8's)
    assert gup[12 * 3 + 1] == pytest.approx((0.75 + 0.03) * 12 * 25e-6, rel=1e-12, abs=0)
    assert gdn[15 * 3 + 2] == pytest.approx(0.8 * 15 * 24e-6, rel=1e-12, abs=0)
    assert gup[4 * 3 + 0] == pytest.approx((0.7 + 0.07) * 4 * 25e-6, rel=1e-12, abs=0)
    assert gup[0] == 0.0 and gdn[0] == 0.0
    # the pump's output capacitance stands beside the drawn C2
    assert scalar(t, "LF_C2_F") == pytest.approx(1.3e-12, rel=1e-12, abs=0)
    assert "the pump's output capacitance" in t
    # the DC currents stay as they were (the reset overlap's net)
    assert values(t, "cp_iup")[15] == pytest.approx(375e-6, rel=1e-12, abs=0)


def test_no_gain_table_says_so(tmp_path):
    t = rn_params.write_svh(known(), tmp_path / "s.svh").read_text()
    assert "cp.gain not in the params: the pump's gain is its DC current" in t
    assert scalar(t, "CP_GAIN_NV") == 1
    assert values(t, "cp_gup")[15] == pytest.approx(375e-6, rel=1e-12, abs=0)
    assert values(t, "cp_gdn")[15] == pytest.approx(360e-6, rel=1e-12, abs=0)
    assert scalar(t, "LF_C2_F") == 1e-12


def test_garbled_gain_table_fails():
    p = with_gain()
    p["cp"]["gain"]["codes"] = [15, 8]
    with pytest.raises(ValueError, match="cp.gain"):
        rn_params.check(p)
    p = with_gain()
    p["cp"]["gain"]["up_a"] = [[1e-4] * 3]
    with pytest.raises(ValueError, match="cp.gain"):
        rn_params.check(p)


def test_cp_model_takes_the_gain_in_icarus(tmp_path):
    """cp_model with the gain table: one side alone gives its gain at the
    output's voltage (linear between the table's points), both together the
    DC mismatch (iverilog must be there: a missing tool fails this test)."""
    import sys
    sys.path.insert(0, str(ROOT / "tb" / "model"))
    import rn_sim
    out = rn_sim.run("tb_cp_gain", ["tests/cases/rn/tb_cp_gain.sv"], with_gain(), tmp_path / "w")
    got = {k: float(v) for k, v in (ln.split() for ln in out.splitlines() if ln.split()[:1] and
                                    ln.split()[0] in ("up065", "dn065", "both065", "up120", "dn120"))}
    assert got["up065"] == pytest.approx((0.725 + 0.03) * 12 * 25e-6, rel=1e-6, abs=0)
    assert got["dn065"] == pytest.approx(-(0.65) * 12 * 24e-6, rel=1e-6, abs=0)
    assert got["both065"] == pytest.approx(12 * (25e-6 - 24e-6), rel=1e-6, abs=0)
    assert got["up120"] == pytest.approx((0.78 + 0.03) * 12 * 25e-6, rel=1e-6, abs=0)
    assert got["dn120"] == pytest.approx(-(0.76) * 12 * 24e-6, rel=1e-6, abs=0)


# ------------------------------------------------ the phase-switching stage's steps

def test_phsel_default_steps_named(tmp_path):
    """Without phsel figures the include holds the ideal 125 ps steps and says so."""
    t = rn_params.write_svh(known(), tmp_path / "s.svh").read_text()
    assert values(t, "phsel_step_s") == {j: 125e-12 for j in range(4)}
    assert "phsel.step_s not in the params: default the ideal step, 125 ps each" in t


def test_phsel_steps_in_the_include(tmp_path):
    p = known()
    p["phsel"] = {"step_s": [100e-12, 150e-12, 125e-12, 126e-12]}
    t = rn_params.write_svh(p, tmp_path / "s.svh").read_text()
    v = values(t, "phsel_step_s")
    assert v[0] == pytest.approx(100e-12, rel=1e-12, abs=0)
    assert v[1] == pytest.approx(150e-12, rel=1e-12, abs=0)
    assert v[3] == pytest.approx(126e-12, rel=1e-12, abs=0)
    assert "phsel.step_s not in the params" not in t


@pytest.mark.parametrize("steps", [
    [125e-12] * 3,                                  # three steps
    [125e-12, 125e-12, 125e-12, "125p"],            # text
    [125e-12, 125e-12, 125e-12, 0.0],               # a step of nothing
    [125e-12, 125e-12, 125e-12, -125e-12],          # a step the wrong way
    [125e-12, 125e-12, 125e-12, 300e-12],           # beyond half a period
    [125e-12, 125e-12, 125e-12, 190e-12],           # the four add to 565 ps, not 500
    [125e-12, 125e-12, 125e-12, 60e-12],            # to 435 ps
    125e-12,                                        # not a list
])
def test_phsel_garbled_steps_fail(steps):
    p = known()
    p["phsel"] = {"step_s": steps}
    with pytest.raises(ValueError, match="phsel"):
        rn_params.check(p)
    p["phsel"] = "125p"
    with pytest.raises(ValueError, match="phsel"):
        rn_params.check(p)
    p["phsel"] = {}
    with pytest.raises(ValueError, match="phsel.step_s"):
        rn_params.check(p)


def test_vco_model_takes_the_phsel_steps_in_icarus(tmp_path):
    """vco_model's phase-switching stage at 4.0 GHz (0.25 ns a cycle) with
    steps of 100, 150, 125, 125 ps (0.4, 0.6, 0.5, 0.5 of a cycle, the four
    adding to 2 cycles): each feedback period is 32 cycles plus the retard
    steps less the advance steps that its request asked for, each step the
    one of the pair it crosses (tests/cases/ssc_phsel/tb_phsel.sv); the one
    retard of period 10 lengthens the interval between the 3rd and the 4th
    rising edge of ck_div4 after fb's (slot 3), and no other. A swapped
    sign, a step taken from the wrong pair, or a step in the wrong slot
    shows (iverilog must be there: a missing tool fails this test)."""
    import sys
    sys.path.insert(0, str(ROOT / "tb" / "model"))
    import rn_sim
    p = known()
    p["phsel"] = {"step_s": [100e-12, 150e-12, 125e-12, 125e-12]}
    out = rn_sim.run("tb_phsel", ["tests/cases/ssc_phsel/tb_phsel.sv"], p, tmp_path / "w")
    got = {}
    for ln in out.splitlines():
        f = ln.split()
        if len(f) == 2 and f[0][:1] in "psa":
            got[f[0]] = float(f[1])
    cyc = 0.25
    want = {8: 32, 9: 32, 10: 32.4, 11: 32 + 0.6 + 0.5, 12: 32 - 0.5 - 0.6 - 0.4, 13: 32 - 0.5,
            14: 32 + 0.5 + 0.4 + 0.6 + 0.5, 15: 32, 16: 32, 17: 32}
    for m, c in want.items():
        assert got[f"p{m}"] == pytest.approx(c * cyc, rel=1e-7, abs=0), m
    for k in range(1, 9):
        assert got[f"s{k}"] == pytest.approx((4.4 if k == 4 else 4.0) * cyc, rel=1e-7, abs=0), k
    assert got["acc"] == 1 + 2 - 3 - 1 + 4


def test_analog_model_asserts_the_request_window_in_icarus(tmp_path):
    """pll_analog_model's assertion on the phase-switching request
    (tests/cases/ssc_phsel/tb_ph_request.sv): the logic registers ph_adv,
    ph_n on fb's falling edge, so a change 0.5 ns or 2.4 ns after a falling
    edge passes, one 0.5 ns after a rising edge (a flop on the wrong edge)
    or 3.0 ns after a falling edge (beyond 2.5 ns) is one error each, and a
    change while the divider is held is none (iverilog must be there: a
    missing tool fails this test)."""
    import sys
    sys.path.insert(0, str(ROOT / "tb" / "model"))
    import rn_sim
    out = rn_sim.run("tb_ph_request", ["tests/cases/ssc_phsel/tb_ph_request.sv"], known(), tmp_path / "w")
    got = {}
    for ln in out.splitlines():
        f = ln.split()
        if len(f) == 2 and f[0].startswith("n_err_"):
            got[f[0][6:]] = int(f[1])
    assert got == {"a": 0, "b": 1, "c": 2, "d": 2, "e": 2}, out[-2000:]
