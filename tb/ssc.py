#!/usr/bin/env python3
"""The spread-spectrum mode of the Slorq logic on the real-number models at one reference.

    run(params_dir, fref_hz, case, work_dir) -> figures (dict)

compiles the logic (rtl/) with the models (rtl/model/files.f) in Icarus,
with params_dir/slorq_params.svh as the corner include, runs tb/tb_ssc.sv
at fref_hz in one of two cases and measures its record with meas/ssc.py
(the Slorq specification, section 6):

  on         the mode on at the 0.5 % setting (the register ssc: en 1, depth
             code 10) and the default period (the field's reset value, 3968
             reference cycles), the reference at fref_hz
  refspread  the mode off (integer mode), the reference itself spread by
             0.5 % down, triangular, at 33 kHz

Each: enable, band search, lock, then two whole profile periods after lock
and a tail of an eighth of a period. The register writes are made from the
register map (regmap/slorq_regs.toml, its one source: the ssc register's en,
depth and period fields, ctrl.enable, status.lol_count), every other field
at its reset value. The bench reads the modulator's fraction through the
probe ssc_probe.svh written here (PROBE_FRAC, the logic's fraction at the
modulator's input) and records DSM_LATENCY (feedback edges from a fraction
at an fb edge to the feedback edge its steps move: ssc_dsm registers the
first carry, delays it two more periods and registers y (edge n+3),
ssc_ctrl registers y once more on the falling edge after it, and the
phase-switching stage reads it after the next rising edge (n+4) and steps
in that period: the feedback edge n+5 moves, 5).

Returns meas.ssc.run_figures() of the record (depth_ppm, fmod_hz,
lol_events, vtune_margin_v, static_err_ps, tracking_err_ps, ...) with the
bench's own lock_time_us, band, icp, rows and ph_steps. Any failure (compile,
run, an unparsed line, no lock, a model assertion, a reference edge after
lock with no feedback edge, a record that meas.ssc refuses) raises
ivrun.BenchError.

CLI: python3 tb/ssc.py --params-dir D --fref-hz F --case on|refspread --work W
prints the figures as `name = value`; exits 2 on any failure.
"""
import argparse
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import ivrun  # noqa: E402
from meas import ssc as meas_ssc  # noqa: E402

REGMAP = ivrun.ROOT / "regmap" / "slorq_regs.toml"
DEPTH_CODE = 10                 # the 0.5 % setting (0.049 % a code: its bottom at 4,900 ppm)
SPREAD_PPM = 5000.0             # the reference's own spread in case refspread
SPREAD_HZ = 33e3
PERIODS = 2
TAIL_SHARE = 0.125              # the record's tail after the span, a share of a period
PROBE_FRAC = "u_ctrl.u_ssc.u_dsm.frac"
DSM_LATENCY = 5
CASES = ("on", "refspread")
FIGS = ["locked_seen", "lock_time_us", "band", "icp", "rows", "ph_steps", "lol_falls",
        "n_edge_unpaired", "model_errors"]


def regmap(path=REGMAP):
    """{reg: {"offset": int, "fields": {name: (lsb, width, reset)}}} of the register map."""
    try:
        d = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise ivrun.BenchError(f"the register map cannot be read: {e}") from None
    out = {}
    for r in d.get("reg", []):
        fields = {}
        for f in r.get("fields", []):
            reset = f.get("reset", 0)
            fields[f["name"]] = (int(f["lsb"]), int(f["width"]), reset if isinstance(reset, int) else 0)
        out[r["name"]] = {"offset": int(r["offset"]), "fields": fields}
    return out


def field(rm, reg, name):
    try:
        return rm[reg]["fields"][name]
    except KeyError:
        raise ivrun.BenchError(f"the register map has no {reg}.{name}") from None


def word(rm, reg, **values):
    """The register's word: every field at its reset value but those given."""
    if reg not in rm:
        raise ivrun.BenchError(f"the register map has no register {reg}")
    w = 0
    for name, (lsb, width, reset) in rm[reg]["fields"].items():
        v = values.pop(name, reset)
        if not 0 <= v < (1 << width):
            raise ivrun.BenchError(f"{reg}.{name} = {v} does not fit {width} bits")
        w |= v << lsb
    if values:
        raise ivrun.BenchError(f"the register map's {reg} has no field {', '.join(values)}")
    return rm[reg]["offset"], w


def writes(case, rm):
    """The bench's APB writes, in order, for a case: [(addr, data)], and the profile's period."""
    ctrl = word(rm, "ctrl", enable=1)
    _, _, period = field(rm, "ssc", "period")
    if case == "on":
        return [word(rm, "ssc", en=1, depth=DEPTH_CODE), ctrl], int(period)
    return [ctrl], int(period)


def run(params_dir, fref_hz, case, work_dir):
    if not (1e6 < float(fref_hz) < 1e9):
        raise ivrun.BenchError(f"reference {fref_hz} Hz is not a frequency in Hz")
    if case not in CASES:
        raise ivrun.BenchError(f"case {case!r}: one of {', '.join(CASES)}")
    rm = regmap()
    wr, period = writes(case, rm)
    st_lsb, st_w, _ = field(rm, "status", "lol_count")
    if st_w != 8:
        raise ivrun.BenchError(f"status.lol_count is {st_w} bits wide; the bench reads 8")
    work = Path(work_dir).resolve()
    work.mkdir(parents=True, exist_ok=True)
    (work / "ssc_probe.svh").write_text(
        "// ssc_probe.svh: written by tb/ssc.py; the logic's fraction at the modulator's input\n"
        f"`define SSC_FRAC ({PROBE_FRAC})\n")
    record = work / "ssc_record.txt"
    if record.exists():
        record.unlink()
    fref = float(fref_hz)
    if case == "on":
        tail = int(round(TAIL_SHARE * period))
    else:
        tail = int(round(TAIL_SHARE * fref / SPREAD_HZ))
    plus = [f"+fref_hz={fref:.6f}", f"+case={CASES.index(case)}", f"+record={record}",
            f"+n_wr={len(wr)}", f"+periods={PERIODS}", f"+tail_cycles={tail}",
            f"+dsm_latency={DSM_LATENCY}", f"+status_addr={rm['status']['offset']}",
            f"+lol_lsb={st_lsb}", f"+period_cycles={period}",
            f"+spread_ppm={SPREAD_PPM:.3f}", f"+spread_hz={SPREAD_HZ:.3f}"]
    for i, (a, d) in enumerate(wr):
        plus += [f"+wr{i}_addr={a:x}", f"+wr{i}_data={d:x}"]
    lines = ivrun.compile_run(work, "tb/tb_ssc.sv", "tb_ssc", Path(params_dir) / "slorq_params.svh",
                              plusargs=plus)
    figs = ivrun.parse(lines, ["model_errors"])
    if "bad_arguments" in figs:
        raise ivrun.BenchError("tb_ssc.sv refused its arguments")
    if figs.get("locked_seen") != 1:
        raise ivrun.BenchError(f"no lock within 40 us at {fref / 1e6:.0f} MHz, case {case} "
                               f"(see {work / 'run.log'})")
    missing = [k for k in FIGS if k not in figs]
    if missing:
        raise ivrun.BenchError(f"tb_ssc.sv printed no {', '.join(missing)}")
    if figs["model_errors"] != 0:
        raise ivrun.BenchError(f"{int(figs['model_errors'])} assertion errors in pll_analog_model "
                               f"(see {work / 'run.log'})")
    if figs["n_edge_unpaired"] != 0:
        raise ivrun.BenchError(f"{int(figs['n_edge_unpaired'])} reference edges after lock with no "
                               f"feedback edge within half a period")
    try:
        rec = meas_ssc.read_record(record)
        out = meas_ssc.run_figures(rec)
    except meas_ssc.SscError as e:
        raise ivrun.BenchError(f"the record at {fref / 1e6:.0f} MHz, case {case}: {e}") from None
    if rec["case"] != case or abs(rec["fref_hz"] - fref) > 1e-3:
        raise ivrun.BenchError("the record is not this run's")
    for k in FIGS:
        out[k] = figs[k]
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--params-dir", required=True)
    ap.add_argument("--fref-hz", required=True, type=float)
    ap.add_argument("--case", required=True, choices=CASES)
    ap.add_argument("--work", required=True)
    a = ap.parse_args(argv)
    try:
        res = run(a.params_dir, a.fref_hz, a.case, a.work)
    except (ivrun.BenchError, OSError) as e:
        print(f"ssc: error: {e}", file=sys.stderr)
        return 2
    for name, v in meas_ssc.run_lines(res):
        print(meas_ssc.fmt(name, v))
    for k in FIGS + ["minima", "windows", "f_min_hz", "f_max_hz"]:
        print(meas_ssc.fmt(k, res[k]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
