"""Writer of the real-number models' corner include, slorq_params.svh.

The real-number SystemVerilog models of Slorq's analog blocks (rtl/model/)
take every figure that differs between corners from one include,
`slorq_params.svh`, which holds a package `slorq_params`.  This module
writes that include from a params dict (params.json of the characteriser,
one per corner, SI units):

    osc.vtune_v          tuning voltages of the oscillator sweep, increasing
    osc.f_hz             16 rows (band code 0..15) of settled frequencies at
                         those voltages; band 0 is the highest frequency
    cp.iup_a, cp.idn_a   16 UP and 16 DN currents (code 0..15), magnitudes
    lf.r1_ohm, c1_f, c2_f, r3_ohm, c3_f, c_load_f    the loop filter
    pfd.reset_pulse_s    the PFD's UP/DN pulse width in lock
    retime.window_s      the lock detector's window, as a phase error
    vco.settle_s         oscillator settling after en_vco or a band change
    vtune_hold_v         the voltage that cal_hold holds vtune at
    vtune_range_v        [low, high]: the pump's compliance range
    fref_hz, n           nominal reference and division ratio (n = 32)
    corner, vdd_v, temp_c, generated_by     recorded in the header

    cp.gain              the pump's gain on a moving output and its output
                         capacitance (benches/char_cp_gain.sp; model/bands.py,
                         PumpGain): optional; without it the include says so
                         and gives the DC currents as the gain, and no output
                         capacitance

The pump's gain: the real-number pump (rtl/model/cp_model.sv) takes, while
one side alone is on, that side's gain on a moving output at the code and
the output's voltage (cp_gup, cp_gdn at the points cp_gain_vt, linear
between them, held beyond; the loop model's reading of cp.gain at every
code, model/bands.py), and the DC currents while both are on (the PFD's
reset overlap, in which the output hardly moves and nothing is shared
away: the lock's net charge). Why: the models stand for the transistors in
the lock-time row and the logic's benches, and the loop they close should
settle as the transistors' does; on the DC currents it would have about
1.15 to 1.35 times the gain (the shares 0.74 to 0.87 seen at code 15,
typical). The pump's output capacitance (cp.gain.c_out_f, at 0.9 V) is
added to LF_C2_F, since the pump's output net is the filter's input node
(the loop model does the same).

Optional fields (defaults, and where each default comes from, in OPTIONAL):
    cp.i_hold_a          largest current of the pump's hold
    cp.enable_s          time the pump needs to bias after en_cp
    cp.v_lo_v, cp.v_hi_v the output range in which UP and DN stay within 10 %
                         of their mid-range values (bench cp vt_lo_v, vt_hi_v)
    bias.startup_s       time the bias needs after en_bias
    vco.start_offset_rel frequency offset at the oscillator's start, as a
                         share of its settled frequency
    vco.settle_tol       the share of the final frequency within which
                         vco.settle_s counts the oscillator settled
    retime.tcq_s         lock_smp's delay after the reference's rising edge
    vco.tune_pz          {"fz_hz", "fp_hz"}: the pole-zero pair between vtune
                         and the varactors' oxide (none when absent)
    phsel.step_s         the phase-switching stage's four steps [s]: the change
                         of its output's edge time for a RETARD step from
                         phase j to j+1 (j = 0 I->Q, 1 Q->IB, 2 IB->QB, 3
                         QB->I), the phsel bench's phsel_step0_ps ..
                         phsel_step3_ps; each above 0 and below 250 ps, and the
                         four within 10 % of one 2.0 GHz period (500 ps)
                         together. Default (PHSEL_STEP_DEFAULT_S): the ideal
                         125 ps each, half the oscillator's period at 4.0 GHz.
                         The include holds them as phsel_step_s(j); the model
                         (rtl/model/vco_model.sv) takes step j as the share
                         2 step_j / (the four's sum) of an oscillator cycle

Any missing or garbled required field raises ValueError naming the field;
nothing is defaulted silently.  `typical_placeholder()` builds a params dict
from the typical figures of DATASHEET.md and the oscillator's tuning table
tests/cases/osc/typical_tuning.dat, for use until the characteriser's
model/params_typical.json exists.

CLI:
    python3 -m model.rn_params PARAMS_JSON OUT_SVH
    python3 -m model.rn_params --placeholder OUT_SVH
"""

import argparse
import json
import math
import pathlib
import sys

__all__ = ["write_svh", "svh_text", "check", "typical_placeholder",
           "OPTIONAL", "N_BANDS", "N_CODES"]

N_BANDS = 16
N_CODES = 16
N_DIV = 32          # the models' divider chain: CML /2, CML /2, TSPC /8

ROOT = pathlib.Path(__file__).resolve().parent.parent

# (section, key): (default, source of the default)
OPTIONAL = {
    ("cp", "i_hold_a"): (423.61e-6, "DATASHEET.md, bench cp, i_hold_ua at typical"),
    ("cp", "enable_s"): (100e-9, "docs/failures/loop-pump-enable-bias.md, about 100 ns seen"),
    ("cp", "v_lo_v"): (0.20, "DATASHEET.md, bench cp, vt_lo_v at typical"),
    ("cp", "v_hi_v"): (1.56, "DATASHEET.md, bench cp, vt_hi_v at typical"),
    ("bias", "startup_s"): (59.817e-9, "DATASHEET.md, bench bias, startup_ns at typical"),
    ("vco", "start_offset_rel"): (-2e-3, "assumed: the oscillator starts about 8 MHz low "
                                         "while its varactor-gate bias settles"),
    ("vco", "settle_tol"): (1e-3, "model/characterise.py SETTLE_TOL: vco.settle_s is the time "
                                  "until the frequency stays within this share of its final value"),
    ("retime", "tcq_s"): (212.73e-12, "DATASHEET.md, bench retime, q_tcq_ps at typical"),
}


# the phase-switching stage's steps without phsel figures: the ideal step,
# one quadrature phase at 2.0 GHz, 125 ps (half a 4.0 GHz cycle)
PHSEL_STEP_DEFAULT_S = (125e-12, 125e-12, 125e-12, 125e-12)
PHSEL_PERIOD_S = 500e-12      # one 2.0 GHz period: the four steps' nominal sum
PHSEL_SUM_TOL = 0.10


# --------------------------------------------------------------------------
# checks
# --------------------------------------------------------------------------

def _num(name, v, lo=None, lo_incl=True, hi=None):
    """A finite float (bool and text refused), bounded below by lo (inclusive or not)
    and above by hi; ValueError naming the field otherwise."""
    if isinstance(v, (bool, str)) or v is None:
        raise ValueError(f"{name}: not a number: {v!r}")
    try:
        x = float(v)
    except (TypeError, ValueError):
        raise ValueError(f"{name}: not a number: {v!r}") from None
    if not math.isfinite(x):
        raise ValueError(f"{name}: not finite: {v!r}")
    if lo is not None and (x < lo or (x == lo and not lo_incl)):
        raise ValueError(f"{name}: {x!r} is below its range (>{'=' if lo_incl else ''} {lo})")
    if hi is not None and x > hi:
        raise ValueError(f"{name}: {x!r} is above its range (<= {hi})")
    return x


def _get(d, path):
    cur = d
    for i, k in enumerate(path):
        if not isinstance(cur, dict):
            raise ValueError(f"{'.'.join(path[:i])}: not a table")
        if k not in cur:
            raise ValueError(f"{'.'.join(path)}: missing")
        cur = cur[k]
    return cur


def _list(name, v, length=None, min_len=None):
    if not isinstance(v, (list, tuple)):
        raise ValueError(f"{name}: not a list: {v!r}")
    if length is not None and len(v) != length:
        raise ValueError(f"{name}: {len(v)} entries, {length} wanted")
    if min_len is not None and len(v) < min_len:
        raise ValueError(f"{name}: {len(v)} entries, at least {min_len} wanted")
    return v


def check(params):
    """Validate a params dict; return a flat dict of the values the include
    holds (SI).  Raises ValueError naming the first bad field."""
    if not isinstance(params, dict):
        raise ValueError("params: not a table")
    out = {}
    out["corner"] = _get(params, ["corner"])
    if not isinstance(out["corner"], str) or not out["corner"].strip() \
            or any(c in out["corner"] for c in '"\\\n'):
        raise ValueError(f"corner: not a plain name: {out['corner']!r}")
    gb = params.get("generated_by", "")
    if not isinstance(gb, str):
        raise ValueError("generated_by: not a string")
    out["generated_by"] = gb.replace("\n", " ")
    out["vdd_v"] = _num("vdd_v", _get(params, ["vdd_v"]), 0, False, 5)
    out["temp_c"] = _num("temp_c", _get(params, ["temp_c"]), -273.15, False, 500)
    out["fref_hz"] = _num("fref_hz", _get(params, ["fref_hz"]), 0, False)
    n = _get(params, ["n"])
    if isinstance(n, bool) or not isinstance(n, (int, float)) or n != N_DIV:
        raise ValueError(f"n: {n!r}; the models' divider chain divides by {N_DIV}")
    out["n"] = N_DIV

    vt = [_num(f"osc.vtune_v[{i}]", x) for i, x in
          enumerate(_list("osc.vtune_v", _get(params, ["osc", "vtune_v"]), min_len=2))]
    if any(b <= a for a, b in zip(vt, vt[1:])):
        raise ValueError(f"osc.vtune_v: not strictly increasing: {vt}")
    rows = _list("osc.f_hz", _get(params, ["osc", "f_hz"]), length=N_BANDS)
    f = []
    for b, row in enumerate(rows):
        row = _list(f"osc.f_hz[{b}]", row, length=len(vt))
        r = [_num(f"osc.f_hz[{b}][{i}]", x, 0, False) for i, x in enumerate(row)]
        if any(q <= p for p, q in zip(r, r[1:])):
            raise ValueError(f"osc.f_hz[{b}]: frequency does not rise with vtune: {r}")
        f.append(r)
    for b in range(N_BANDS - 1):
        if not f[b + 1][0] < f[b][0]:
            raise ValueError(f"osc.f_hz: band {b + 1} is not below band {b} "
                             "(band code 0 is the highest frequency)")
    out["vtune_v"], out["f_hz"] = vt, f

    for side in ("iup_a", "idn_a"):
        lst = _list(f"cp.{side}", _get(params, ["cp", side]), length=N_CODES)
        vals = [_num(f"cp.{side}[{k}]", x, 0) for k, x in enumerate(lst)]
        for k in range(1, N_CODES):
            if vals[k] <= 0:
                raise ValueError(f"cp.{side}[{k}]: {vals[k]!r}, a pump code above 0 "
                                 "gives current")
        out[side] = vals

    out["gain"] = _gain(params, out["iup_a"], out["idn_a"])

    for key, allow_zero in (("r1_ohm", False), ("c1_f", False), ("c2_f", False),
                            ("r3_ohm", False), ("c3_f", False), ("c_load_f", True)):
        out[key] = _num(f"lf.{key}", _get(params, ["lf", key]), 0, allow_zero)
    out["reset_pulse_s"] = _num("pfd.reset_pulse_s", _get(params, ["pfd", "reset_pulse_s"]),
                                0, False, 5e-9)
    out["window_s"] = _num("retime.window_s", _get(params, ["retime", "window_s"]),
                           0, False, 1.0 / out["fref_hz"])
    out["settle_s"] = _num("vco.settle_s", _get(params, ["vco", "settle_s"]), 0, True, 1e-3)

    rng = _list("vtune_range_v", _get(params, ["vtune_range_v"]), length=2)
    # (the pump's compliance points, checked below with the optional fields)
    lo = _num("vtune_range_v[0]", rng[0])
    hi = _num("vtune_range_v[1]", rng[1])
    if not lo < hi:
        raise ValueError(f"vtune_range_v: {rng!r} is not [low, high]")
    out["vtune_min_v"], out["vtune_max_v"] = lo, hi
    out["vtune_hold_v"] = _num("vtune_hold_v", _get(params, ["vtune_hold_v"]), lo, True, hi)

    pz = params.get("vco", {}).get("tune_pz") if isinstance(params.get("vco"), dict) else None
    if pz is None:
        out["pz_fz_hz"], out["pz_fp_hz"] = 0.0, 0.0
    else:
        if not isinstance(pz, dict):
            raise ValueError("vco.tune_pz: not a table")
        for k in ("fz_hz", "fp_hz"):
            out["pz_" + k] = _num(f"vco.tune_pz.{k}", _get(params, ["vco", "tune_pz", k]),
                                  0, False)

    for (sec, key), (default, _src) in OPTIONAL.items():
        name = f"{sec}.{key}"
        sect = params.get(sec, {})
        if not isinstance(sect, dict):
            raise ValueError(f"{sec}: not a table")
        if key in sect:
            if key == "start_offset_rel":
                out[name] = _num(name, sect[key], -0.5, True, 0.5)
            elif key == "settle_tol":
                out[name] = _num(name, sect[key], 0, False, 0.5)
            else:
                out[name] = _num(name, sect[key], 0, True)
            out[name + ":src"] = "params"
        else:
            out[name] = default
            out[name + ":src"] = "default"
    out["phsel_step_s"], out["phsel_step_s:src"] = _phsel(params)
    if not 0.0 < out["cp.v_lo_v"] < out["cp.v_hi_v"] < out["vdd_v"]:
        raise ValueError(f"cp.v_lo_v, cp.v_hi_v: {out['cp.v_lo_v']!r}, {out['cp.v_hi_v']!r} "
                         f"are not 0 < low < high < vdd_v")
    return out


def _phsel(params):
    """The phase-switching stage's four retard steps [s] and their source
    ("params" or "default"); ValueError on a garbled or implausible table."""
    sect = params.get("phsel")
    if sect is None:
        return list(PHSEL_STEP_DEFAULT_S), "default"
    if not isinstance(sect, dict):
        raise ValueError("phsel: not a table")
    lst = _list("phsel.step_s", _get(params, ["phsel", "step_s"]), length=4)
    steps = [_num(f"phsel.step_s[{j}]", x, 0, False, 0.5 * PHSEL_PERIOD_S) for j, x in enumerate(lst)]
    s = sum(steps)
    if abs(s - PHSEL_PERIOD_S) > PHSEL_SUM_TOL * PHSEL_PERIOD_S:
        raise ValueError(f"phsel.step_s: the four steps add to {s * 1e12:.2f} ps, not one 2.0 GHz "
                         f"period ({PHSEL_PERIOD_S * 1e12:.0f} ps within {PHSEL_SUM_TOL:.0%})")
    return steps, "params"


def _gain(params, iup, idn):
    """The pump's gain table for the include: None without cp.gain, else
    {"vt": [V], "up": 16 rows of gains [A] at those points, "dn": ...,
    "c_out_f": at 0.9 V}, read through model/bands.py's PumpGain (the loop
    model's reading). ValueError on a garbled table."""
    g = params.get("cp", {}).get("gain") if isinstance(params.get("cp"), dict) else None
    if g is None:
        return None
    sys.path.insert(0, str(ROOT))
    from model.bands import ParamsError, PumpGain
    try:
        pg = PumpGain.from_params(g, iup, idn)
    except ParamsError as e:
        raise ValueError(f"cp.gain: {e}") from None
    vt = [float(v) for v in pg.vt]
    up = [[pg.up(c, v) if c > 0 else 0.0 for v in vt] for c in range(N_CODES)]
    dn = [[pg.dn(c, v) if c > 0 else 0.0 for v in vt] for c in range(N_CODES)]
    return {"vt": vt, "up": up, "dn": dn, "c_out_f": pg.c_out(0.9)}


# --------------------------------------------------------------------------
# the include
# --------------------------------------------------------------------------

def _r(x):
    """A SystemVerilog real literal that reads back to the same double."""
    s = repr(float(x))
    if "e" not in s and "." not in s:
        s += ".0"
    return s


def _case_fn(name, argdecl, sel, values, comment):
    lines = [f"  // {comment}",
             f"  function automatic real {name}({argdecl});",
             f"    case ({sel})"]
    for i, v in enumerate(values):
        lines.append(f"      {i}: {name} = {_r(v)};")
    lines += [f"      default: {name} = 0.0;", "    endcase", "  endfunction", ""]
    return lines


def svh_text(params):
    """The include's text for a params dict (validated first)."""
    p = check(params)
    nv = len(p["vtune_v"])
    src = p["generated_by"] or "(generated_by not given)"
    lines = [
        "// slorq_params.svh: corner parameters of the Slorq real-number models",
        "// (rtl/model/). Generated by model/rn_params.py; do not edit: regenerate.",
        f"// Corner: {p['corner']} ({p['vdd_v']:g} V, {p['temp_c']:g} C).",
        f"// Source of the figures: {src}.",
        "// Units SI (s, Hz, A, V, ohm, F). Tables are case functions (real arrays",
        "// as parameters are not portable to Icarus).",
    ]
    for (sec, key), (default, why) in OPTIONAL.items():
        name = f"{sec}.{key}"
        if p[name + ":src"] == "default":
            lines.append(f"// {name} not in the params: default {default!r} ({why}).")
    if p["phsel_step_s:src"] == "default":
        lines.append("// phsel.step_s not in the params: default the ideal step, 125 ps each (half")
        lines.append("// the oscillator's period at 4.0 GHz; no phase-switching stage figures).")
    g = p["gain"]
    if g is None:
        lines.append("// cp.gain not in the params: the pump's gain is its DC current (cp_iup, cp_idn),")
        lines.append("// and LF_C2_F holds no output capacitance of the pump.")
        gvt = [0.9]
        gup = [[x] for x in p["iup_a"]]
        gdn = [[x] for x in p["idn_a"]]
        c2 = p["c2_f"]
    else:
        gvt, gup, gdn = g["vt"], g["up"], g["dn"]
        c2 = p["c2_f"] + g["c_out_f"]
        lines.append(f"// LF_C2_F: the drawn C2 ({p['c2_f']!r} F) and the pump's output capacitance")
        lines.append(f"// at 0.9 V ({g['c_out_f']!r} F, cp.gain), which stands across it.")
    lines += [
        "`ifndef SLORQ_PARAMS_SVH",
        "`define SLORQ_PARAMS_SVH",
        "// (not every model reads every figure)",
        "/* verilator lint_off UNUSEDPARAM */",
        "package slorq_params;",
        f"  localparam string CORNER = \"{p['corner']}\";",
        f"  localparam real VDD_V = {_r(p['vdd_v'])};",
        f"  localparam real TEMP_C = {_r(p['temp_c'])};",
        f"  localparam real FREF_HZ = {_r(p['fref_hz'])};",
        f"  localparam int N_DIV = {p['n']};",
        "",
        "  // Oscillator: settled frequency at band code b (0 = highest) and the",
        "  // sweep's tuning voltage i; linear between points (KVCO a segment).",
        f"  localparam int OSC_NV = {nv};",
    ]
    lines += _case_fn("osc_vt", "input int i", "i", p["vtune_v"],
                      "tuning voltage of sweep point i [V]")
    flat = [x for row in p["f_hz"] for x in row]
    lines += _case_fn("osc_f", "input int band, input int i", "band * OSC_NV + i", flat,
                      "frequency [Hz] of band code `band` at sweep point i")
    lines += _case_fn("cp_iup", "input int code", "code", p["iup_a"],
                      "pump UP current [A] at code 0..15 (UP alone, output at mid-range)")
    lines += _case_fn("cp_idn", "input int code", "code", p["idn_a"],
                      "pump DN current [A] at code 0..15 (DN alone, magnitude)")
    lines += [
        "  // Pump: its gain on a moving output (one side alone on), at the points",
        "  // cp_gain_vt (linear between them, held beyond); model/bands.py's reading",
        "  // of the gain table at every code",
        f"  localparam int CP_GAIN_NV = {len(gvt)};",
    ]
    lines += _case_fn("cp_gain_vt", "input int i", "i", gvt, "the gain's tuning-voltage point i [V]")
    lines += _case_fn("cp_gup", "input int code, input int i", "code * CP_GAIN_NV + i",
                      [x for row in gup for x in row], "UP's gain [A] at code `code`, point i")
    lines += _case_fn("cp_gdn", "input int code, input int i", "code * CP_GAIN_NV + i",
                      [x for row in gdn for x in row], "DN's gain [A] at code `code`, point i (magnitude)")
    lines += [
        "  // Pump: hold (cal_hold) and enable",
        f"  localparam real VTUNE_HOLD_V = {_r(p['vtune_hold_v'])};",
        f"  localparam real CP_I_HOLD_A = {_r(p['cp.i_hold_a'])};",
        f"  localparam real CP_ENABLE_S = {_r(p['cp.enable_s'])};",
        f"  localparam real CP_V_LO_V = {_r(p['cp.v_lo_v'])};",
        f"  localparam real CP_V_HI_V = {_r(p['cp.v_hi_v'])};",
        f"  localparam real VTUNE_MIN_V = {_r(p['vtune_min_v'])};",
        f"  localparam real VTUNE_MAX_V = {_r(p['vtune_max_v'])};",
        "  // Loop filter: R1-C1 and C2 at the pump node, R3 to vtune, C3 + load",
        f"  localparam real LF_R1_OHM = {_r(p['r1_ohm'])};",
        f"  localparam real LF_C1_F = {_r(p['c1_f'])};",
        f"  localparam real LF_C2_F = {_r(c2)};",
        f"  localparam real LF_R3_OHM = {_r(p['r3_ohm'])};",
        f"  localparam real LF_C3_F = {_r(p['c3_f'])};",
        f"  localparam real LF_CLOAD_F = {_r(p['c_load_f'])};",
        "  // PFD, lock detector, oscillator, bias",
        f"  localparam real PFD_RESET_S = {_r(p['reset_pulse_s'])};",
        f"  localparam real RETIME_WINDOW_S = {_r(p['window_s'])};",
        f"  localparam real RETIME_TCQ_S = {_r(p['retime.tcq_s'])};",
        f"  localparam real VCO_SETTLE_S = {_r(p['settle_s'])};",
        f"  localparam real VCO_START_OFFSET_REL = {_r(p['vco.start_offset_rel'])};",
        f"  localparam real VCO_SETTLE_TOL = {_r(p['vco.settle_tol'])};",
        f"  localparam real BIAS_STARTUP_S = {_r(p['bias.startup_s'])};",
        "  // tuning path's pole-zero pair (vtune to the varactors' oxide); 0: none",
        f"  localparam real VCO_PZ_FZ_HZ = {_r(p['pz_fz_hz'])};",
        f"  localparam real VCO_PZ_FP_HZ = {_r(p['pz_fp_hz'])};",
        "",
        "  // Phase-switching stage: the change of its output's edge time [s] for a",
        "  // RETARD step from phase j to j+1 (0 I->Q, 1 Q->IB, 2 IB->QB, 3 QB->I);",
        "  // vco_model takes step j as 2 phsel_step_s(j) / (the four's sum) cycles",
    ] + _case_fn("phsel_step_s", "input int j", "j", p["phsel_step_s"],
                 "retard step from phase j [s]")[1:] + [
        "endpackage",
        "/* verilator lint_on UNUSEDPARAM */",
        "`endif",
        "",
    ]
    return "\n".join(lines)


def write_svh(params, path):
    """Write slorq_params.svh for the params dict to path; return the path."""
    text = svh_text(params)
    path = pathlib.Path(path)
    path.write_text(text)
    return path


# --------------------------------------------------------------------------
# the placeholder of the typical corner
# --------------------------------------------------------------------------

def read_tuning_table(path):
    """The oscillator bench's osc_tuning.dat (header `band vtune_v f_ghz`,
    then one point a line) -> (vtune_v list, f_hz rows by band)."""
    lines = [ln.split() for ln in pathlib.Path(path).read_text().splitlines() if ln.strip()]
    if not lines or lines[0] != ["band", "vtune_v", "f_ghz"]:
        raise ValueError(f"{path}: header 'band vtune_v f_ghz' missing")
    pts = {}
    for k, ln in enumerate(lines[1:], 2):
        if len(ln) != 3:
            raise ValueError(f"{path}:{k}: three fields wanted: {' '.join(ln)}")
        try:
            b, v, f = int(ln[0]), float(ln[1]), float(ln[2])
        except ValueError:
            raise ValueError(f"{path}:{k}: not numbers: {' '.join(ln)}") from None
        pts.setdefault(b, []).append((v, f * 1e9))
    if sorted(pts) != list(range(N_BANDS)):
        raise ValueError(f"{path}: bands {sorted(pts)}, 0..15 wanted")
    vt = [v for v, _ in sorted(pts[0])]
    rows = []
    for b in range(N_BANDS):
        row = sorted(pts[b])
        if [v for v, _ in row] != vt:
            raise ValueError(f"{path}: band {b} has other tuning points than band 0")
        rows.append([f for _, f in row])
    return vt, rows


def typical_placeholder(tuning=None):
    """Params dict of the typical corner from DATASHEET.md's typical figures
    (schematic, commit 14939e1) and the oscillator's typical tuning table.
    Pump currents per code: code k gives k/8 of the code-8 UP and DN
    currents (i_up_ua 201.23, i_dn_ua 200.99; i_code1_ua 25.28 and
    i_code15_ua 375.38 agree within 0.6 %), so the code-8 mismatch is kept.
    c_load_f 0.30 pF is the filter's design estimate (analog/lf.spice).
    vco.settle_s 0.5 us is assumed (no figure measured yet)."""
    tuning = tuning or ROOT / "tests" / "cases" / "osc" / "typical_tuning.dat"
    vt, rows = read_tuning_table(tuning)
    iup8, idn8 = 201.23e-6, 200.99e-6
    return {
        "generated_by": ("model/rn_params.py typical_placeholder(): DATASHEET.md typical "
                         "figures (schematic) and tests/cases/osc/typical_tuning.dat; a "
                         "placeholder until model/characterise.py writes "
                         "model/params_typical.json"),
        "corner": "typical", "vdd_v": 1.8, "temp_c": 27,
        "fref_hz": 125e6, "n": 32,
        "osc": {"vtune_v": vt, "f_hz": rows},
        "cp": {"iup_a": [k * iup8 / 8 for k in range(N_CODES)],
               "idn_a": [k * idn8 / 8 for k in range(N_CODES)]},
        "lf": {"r1_ohm": 13.958e3, "c1_f": 27.275e-12, "c2_f": 0.72586e-12,
               "r3_ohm": 9.2598e3, "c3_f": 0.42357e-12, "c_load_f": 0.30e-12},
        "pfd": {"reset_pulse_s": 217.73e-12},
        "retime": {"window_s": 662.5e-12},
        "vco": {"settle_s": 0.5e-6},
        "vtune_hold_v": 0.90426,
        "vtune_range_v": [0.4, 1.4],
    }


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m model.rn_params",
                                 description="Write slorq_params.svh from params.json.")
    ap.add_argument("params", nargs="?", help="params.json of one corner")
    ap.add_argument("out", help="the include to write")
    ap.add_argument("--placeholder", action="store_true",
                    help="use the typical placeholder (DATASHEET.md, tuning table)")
    a = ap.parse_args(argv)
    if a.placeholder == (a.params is not None):
        ap.error("give either PARAMS_JSON or --placeholder")
    try:
        if a.placeholder:
            params = typical_placeholder()
        else:
            params = json.loads(pathlib.Path(a.params).read_text())
        write_svh(params, a.out)
    except (OSError, ValueError) as e:
        print(f"rn_params: {e}", file=sys.stderr)
        return 1
    print(f"wrote {a.out}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
