"""Closed-loop phase step of pll_analog_model, against the linear loop model.

Runs tb/model/tb_rn_loop.sv (no logic: fixed band and pump code, the loop
filter preset to the voltage at which the band runs at 32 x fref, a
reference phase step of a tenth of a period after the loop has settled),
pairs each reference rising edge with the nearest feedback rising edge
(phase error e = t_fb - t_ref), and measures the step response with
meas.step (the definitions the transistor loop is measured with). The same
corner's linear model (model/loop.py; model/bands.py when the params give
the tuning path's pole-zero pair, vco.tune_pz) gets Icp = the mean of the
code's UP and DN currents, KVCO = the band's table slope at the lock
voltage, N = 32, and the filter with C3 + its load.

    python3 tb/model/rn_step.py [--params P.json] [--band 7] [--icp 8]
        [--sim icarus|verilator] [--work DIR] [--tick-ps 200]

Prints `name = value` lines; exits non-zero on any failure.
"""

import argparse
import json
import math
import pathlib
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import rn_sim  # noqa: E402

from model import loop, rn_params  # noqa: E402
from meas import step as mstep  # noqa: E402


def lock_voltage(p, band, f_target):
    vt, f = p["osc"]["vtune_v"], p["osc"]["f_hz"][band]
    for i in range(len(vt) - 1):
        if f[i] <= f_target <= f[i + 1]:
            v = vt[i] + (vt[i + 1] - vt[i]) * (f_target - f[i]) / (f[i + 1] - f[i])
            return v, (f[i + 1] - f[i]) / (vt[i + 1] - vt[i])
    raise ValueError(f"band {band} does not reach {f_target / 1e9:.4f} GHz")


def parse(out):
    refs, fbs, step_at, counts = [], [], None, {}
    for ln in out.splitlines():
        w = ln.split()
        if not w:
            continue
        if w[0] == "ref" and len(w) == 6:
            refs.append((float(w[2]) * 1e-9, float(w[3]), float(w[4]), int(w[5])))
        elif w[0] == "fb" and len(w) == 2:
            fbs.append(float(w[1]) * 1e-9)
        elif len(w) == 3 and w[1] == "=":
            if w[0] == "step_at_ns":
                step_at = float(w[2]) * 1e-9
            else:
                counts[w[0]] = int(w[2])
    if step_at is None or not refs or not fbs or "n_err" not in counts:
        raise RuntimeError("bench output incomplete (step_at_ns, ref, fb or n_err missing)")
    return refs, np.array(fbs), step_at, counts


def pair(refs, fbs, period):
    t, e = [], []
    for tr, *_ in refs:
        k = np.searchsorted(fbs, tr)
        cands = [fbs[j] for j in (k - 1, k) if 0 <= j < len(fbs)]
        if not cands:
            continue
        tf = min(cands, key=lambda x: abs(x - tr))
        if abs(tf - tr) < period / 2:
            t.append(tr)
            e.append(tf - tr)
    return np.array(t), np.array(e)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--params")
    ap.add_argument("--band", type=int, default=7)
    ap.add_argument("--icp", type=int, default=8)
    ap.add_argument("--sim", default="icarus", choices=["icarus", "verilator"])
    ap.add_argument("--work", default="build/rn_step")
    ap.add_argument("--tick-ps", type=float, default=200.0)
    ap.add_argument("--t-stop-us", type=float, default=8.0)
    a = ap.parse_args(argv)
    try:
        if a.params:
            params, src = json.loads(pathlib.Path(a.params).read_text()), a.params
        else:
            params, src = rn_sim.default_params()
        rn_params.check(params)
        fref = 125e6
        period = 1 / fref
        vt0, kvco = lock_voltage(params, a.band, 32 * fref)
        step_s = period / 10
        over = {"BAND": a.band, "ICP": a.icp, "VT0": repr(vt0),
                "STEP_NS": repr(step_s * 1e9), "T_STEP_NS": "4000.0",
                "T_STOP_NS": repr(a.t_stop_us * 1e3), "TICK_S": repr(a.tick_ps * 1e-12)}
        out = rn_sim.run("tb_rn_loop", ["tb/model/tb_rn_loop.sv"], params, a.work,
                         sim=a.sim, params_over=over)
        refs, fbs, t_step, counts = parse(out)
        t, e = pair(refs, fbs, period)
        pre = (t > t_step - 1.0e-6) & (t < t_step)
        if pre.sum() < 32:
            raise RuntimeError("too few cycles before the step")
        e0 = float(np.mean(e[pre]))
        # lock before the step: final 32 cycles' mean frequency and phase error
        last = t < t_step
        fb_pre = fbs[(fbs < t_step) & (fbs > t_step - 33 * period)]
        f_mean = 32 * (len(fb_pre) - 1) / (fb_pre[-1] - fb_pre[0])
        r = mstep.step_response(t, e, -step_s, t_step - period / 2)
        icp = 0.5 * (params["cp"]["iup_a"][a.icp] + params["cp"]["idn_a"][a.icp])
        lf = params["lf"]
        args = (icp, kvco, 32, lf["r1_ohm"], lf["c1_f"], lf["c2_f"], lf["r3_ohm"],
                lf["c3_f"] + lf["c_load_f"])
        pz = params.get("vco", {}).get("tune_pz")
        if pz is None:
            lin = loop.loop_figures(*args)
        else:
            from model import bands
            pzt = (float(pz["fz_hz"]), float(pz["fp_hz"]))
            ts, ov = bands.step_figures(icp, kvco, 32, args[3:], pzt)
            lin = {"settle_us": ts * 1e6, "overshoot_pct": ov * 100.0,
                   "bw_mhz": bands.bandwidth_3db(icp, kvco, 32, args[3:], pzt) / 1e6,
                   "pm_deg": bands.phase_margin(icp, kvco, 32, args[3:], pzt)}
            print(f"tune_pz = {pzt[0]:.6g} Hz zero, {pzt[1]:.6g} Hz pole", file=sys.stderr)
        print(f"params = {src}", file=sys.stderr)
        print(f"sim = {a.sim}", file=sys.stderr)
        print(f"band = {a.band}")
        print(f"icp = {a.icp}")
        print(f"vt0_v = {vt0:.6f}")
        print(f"kvco_mhz_v = {kvco / 1e6:.4f}")
        print(f"icp_ua = {icp * 1e6:.4f}")
        print(f"pre_step_fosc_err_ppm = {(f_mean / (32 * fref) - 1) * 1e6:.4f}")
        print(f"pre_step_phase_error_ps = {e0 * 1e12:.4f}")
        print(f"pre_step_pe_pp_ps = {(e[pre][-32:].max() - e[pre][-32:].min()) * 1e12:.4f}")
        print(f"rn_settle_us = {r['settle'] * 1e6:.4f}")
        print(f"rn_overshoot_pct = {r['overshoot']:.3f}")
        print(f"lin_settle_us = {lin['settle_us']:.4f}")
        print(f"lin_overshoot_pct = {lin['overshoot_pct']:.3f}")
        print(f"lin_bw_mhz = {lin['bw_mhz']:.4f}")
        print(f"lin_pm_deg = {lin['pm_deg']:.3f}")
        print(f"settle_diff_pct = {mstep.err_pct(r['settle'] * 1e6, lin['settle_us']):.3f}")
        print(f"overshoot_diff_pct = {mstep.err_pct(r['overshoot'], lin['overshoot_pct']):.3f}")
        print(f"n_err = {counts['n_err']}")
        print(f"n_warn = {counts.get('n_warn', -1)}")
        series = pathlib.Path(a.work) / "phase_error.txt"
        np.savetxt(series, np.column_stack([t, e]), header="t_s e_s (t_fb - t_ref)")
        if counts["n_err"] != 0:
            print("rn_step: the model's assertions failed", file=sys.stderr)
            return 1
    except (RuntimeError, ValueError, OSError, KeyError) as exc:
        print(f"rn_step: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
