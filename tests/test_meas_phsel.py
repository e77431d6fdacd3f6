"""Tests of meas.phsel (the phase-switching stage's steps, delay and glitches).

The records are made here: ideal quadrature sines at 2 GHz on qi/qib/qq/qqb,
an output whose rising crossings follow the selected phase with a delay of
its own for each phase (so that every step has a known, distinct value),
steps taken at the fck edges of slots 3 to 6 at instants where they are
clean, fi toggling on every output rising crossing, fb rising on every 8th
fck edge (every 16th output edge), and the request set 0.7 ns after each fb
edge.
"""

import os
import subprocess
import sys

import numpy as np
import pytest

from meas.phsel import phsel_figures
from meas.wave import MeasureError, WaveError, Waves, read_wrdata, write_wrdata

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
T2 = 500e-12
TOSC = 250e-12
VDD = 1.8
DELAYS = (40e-12, 43e-12, 38e-12, 41e-12)   # output delay while phase j is selected
# every y from -4 to 4: a short sequence for most tests
SEQ = [0, 1, -1, 2, -2, 3, -3, 4, -4, 0, 2, -3, 1, 0]


def _record(seq, delays=DELAYS, dt=5e-12, drop_step=None, runt_at=None, late_request=None,
            swap_q=False):
    """Waves of a synthetic run; drop_step = (period, step) leaves one step out."""
    t_first = 1e-9
    edges = []          # output rising crossings
    sel = 0
    fck = []            # every second output edge
    fb = []
    req_time = []
    pending = []        # step instants: (time, +1 retard / -1 advance)
    period = -1
    y_cur = 0
    # events are built edge by edge of the selected phase
    n = int(np.ceil(t_first / T2))
    slot = None
    after = t_first
    t_end_needed = None
    while True:
        # the next edge of the selected phase after the last one
        last = max(edges[-1] if edges else t_first, after)
        # candidate edges of phase sel: m T2 + sel T2/4 + d_sel
        base = sel * T2 / 4 + delays[sel]
        m = np.floor((last - base) / T2 + 1e-6) + 1
        e = m * T2 + base
        # a pending step whose instant comes before e switches first
        if pending and pending[0][0] < e:
            ts, d = pending.pop(0)
            sel = (sel + d) % 4
            after = ts
            continue
        edges.append(e)
        if len(edges) % 2 == 0:
            fck.append(e + 250e-12)
            k = len(fck) - 1
            if k % 8 == 0:
                period += 1
                fb.append(fck[-1] + 300e-12)
                if period >= len(seq):
                    t_end_needed = fb[-1] + 1e-9
                    break
                y_cur = seq[period]
                req_time.append(fb[-1] + 0.7e-9)
                slot = k
            if slot is not None and 3 <= k - slot <= 6 and (k - slot - 3) < abs(y_cur):
                i = k - slot - 3
                if drop_step != (period, i):
                    if y_cur < 0:       # retard
                        pending.append((e + 0.6 * T2, +1))
                    else:               # advance
                        pending.append((e + 0.4 * T2, -1))
    t = np.arange(0.0, t_end_needed, dt)
    w2 = 2 * np.pi / T2
    qi = 1.5 + 0.25 * np.sin(w2 * t)
    qib = 1.5 - 0.25 * np.sin(w2 * t)
    qq = 1.5 + 0.25 * np.sin(w2 * (t - T2 / 4))
    qqb = 1.5 - 0.25 * np.sin(w2 * (t - T2 / 4))
    if swap_q:
        qq, qqb = qqb, qq
    e = np.array(edges)
    k = np.clip(np.searchsorted(e, t, side="right") - 1, 0, len(e) - 2)
    o = np.where(t < e[0], 0.0, 0.5 * np.sin(2 * np.pi * (t - e[k]) / (e[k + 1] - e[k])))
    z = e + 30e-12          # fi toggles
    if runt_at is not None:
        i = int(np.searchsorted(z, runt_at))
        z = np.sort(np.concatenate([z, [z[i] + 20e-12, z[i] + 40e-12]]))
    kz = np.clip(np.searchsorted(z, t, side="right") - 1, 0, len(z) - 2)
    sign = np.where(kz % 2 == 0, 1.0, -1.0)
    f = np.where(t < z[0], -0.8, sign * 0.8 * np.sin(np.pi * (t - z[kz]) / (z[kz + 1] - z[kz])))
    fbv = np.zeros_like(t)
    for r in fb:
        fbv += np.clip((t - r) / 50e-12, 0, 1) - np.clip((t - r - 4e-9) / 50e-12, 0, 1)
    fbv *= VDD
    bits = np.zeros((4, len(t)))
    for p, tr in enumerate(req_time):
        y = seq[p]
        if late_request == p:
            tr += 1.2e-9
        nn = abs(y)
        vals = (nn & 1, (nn >> 1) & 1, (nn >> 2) & 1, 1 if y > 0 else 0)
        m = t >= tr
        for b in range(4):
            bits[b][m] = vals[b] * VDD
    cols = [t, qi, qib, qq, qqb, 1.5 + o / 2, 1.5 - o / 2, 1.5 + f / 2, 1.5 - f / 2, fbv,
            bits[0], bits[1], bits[2], bits[3]]
    names = ["time", "v(qi)", "v(qib)", "v(qq)", "v(qqb)", "v(op)", "v(on)", "v(fi)", "v(fib)",
             "v(fb)", "v(ph_n0)", "v(ph_n1)", "v(ph_n2)", "v(ph_adv)"]
    return Waves((nm, np.asarray(c, dtype=float)) for nm, c in zip(names, cols)), names, cols


def _figs(w, **kw):
    kw.setdefault("min_periods", 12)
    return dict(phsel_figures(w, VDD, **kw))


def test_known_steps_delay_and_no_glitch():
    w, _, _ = _record(SEQ)
    f = _figs(w)
    exp = [125e-12 + DELAYS[(j + 1) % 4] - DELAYS[j] for j in range(4)]
    for j in range(4):
        assert f["phsel_step%d_ps" % j] == pytest.approx(exp[j] * 1e12, rel=1e-3, abs=0.3)
    assert sum(f["phsel_step%d_ps" % j] for j in range(4)) == pytest.approx(500.0, rel=1e-4, abs=0.05)
    assert f["phsel_step_spread_ps"] == pytest.approx(8.0, rel=1e-2, abs=0.3)
    assert f["phsel_delay_ps"] == pytest.approx(40.5, rel=1e-2, abs=0.3)
    assert f["phsel_tosc_ps"] == pytest.approx(250.0, rel=1e-4, abs=0.05)
    assert f["phsel_glitches"] == 0
    assert f["phsel_periods"] == len(SEQ)
    # the periods differ from (32 - y/2) Tosc only by the phases' own delays (a few ps)
    assert f["phsel_period_err_ps"] < 12.0


def test_unequal_steps_both_orders():
    w, _, _ = _record(SEQ, delays=(41e-12, 38e-12, 43e-12, 40e-12))
    f = _figs(w)
    d = (41e-12, 38e-12, 43e-12, 40e-12)
    exp = [(125e-12 + d[(j + 1) % 4] - d[j]) * 1e12 for j in range(4)]
    for j in range(4):
        assert f["phsel_step%d_ps" % j] == pytest.approx(exp[j], rel=1e-3, abs=0.3)
    assert f["phsel_step_spread_ps"] == pytest.approx(max(exp) - min(exp), rel=1e-2, abs=0.3)


def test_missing_step_is_a_glitch():
    w, _, _ = _record(SEQ, drop_step=(3, 1))
    f = _figs(w)
    assert f["phsel_period_bad"] >= 1
    assert f["phsel_select_bad"] >= 1
    assert f["phsel_glitches"] >= 2


def test_runt_on_fi_is_a_glitch():
    w, _, _ = _record(SEQ, runt_at=40e-9)
    f = _figs(w)
    assert f["phsel_fi_bad"] >= 1
    assert f["phsel_glitches"] >= 1


def test_swapped_q_pair_gives_wrong_steps():
    w, _, _ = _record(SEQ, swap_q=True)
    try:
        f = _figs(w)
    except MeasureError:
        return
    assert abs(f["phsel_step0_ps"] - 125.0) > 100.0 or f["phsel_glitches"] > 0


def test_late_request_fails():
    w, _, _ = _record(SEQ, late_request=4)
    with pytest.raises(MeasureError):
        _figs(w)


def test_too_few_periods_fail():
    w, _, _ = _record(SEQ)
    with pytest.raises(MeasureError):
        phsel_figures(w, VDD)          # the default asks for 64 periods


def test_sequence_without_every_value_fails():
    w, _, _ = _record([0, 1, 2, 3, 4, 0, 1, 2, 3, 4, 0, 1, 2, 3])
    with pytest.raises(MeasureError):
        _figs(w)


def test_missing_column_fails():
    w, names, cols = _record(SEQ)
    w2 = Waves((nm, c) for nm, c in zip(names, cols) if nm != "v(fib)")
    with pytest.raises(MeasureError):
        _figs(w2)


def test_cli_prints_figures_and_fails_on_garbled(tmp_path):
    _, names, cols = _record(SEQ)
    p = tmp_path / "phsel.txt"
    write_wrdata(str(p), names, cols)
    env = dict(os.environ, PYTHONPATH=ROOT)
    r = subprocess.run([sys.executable, "-m", "meas.phsel", str(p), "--vdd", "1.8",
                        "--min-periods", "12"], capture_output=True, text=True, env=env, cwd=ROOT)
    assert r.returncode == 0, r.stderr
    lines = dict(ln.split(" = ") for ln in r.stdout.strip().splitlines())
    assert float(lines["phsel_glitches"]) == 0
    assert float(lines["phsel_step0_ps"]) == pytest.approx(128.0, rel=1e-2, abs=0.3)
    text = p.read_text().splitlines()
    text[50] = text[50].replace("e", "x", 1)
    g = tmp_path / "garbled.txt"
    g.write_text("\n".join(text) + "\n")
    r = subprocess.run([sys.executable, "-m", "meas.phsel", str(g), "--vdd", "1.8",
                        "--min-periods", "12"], capture_output=True, text=True, env=env, cwd=ROOT)
    assert r.returncode != 0 and r.stdout.strip() == ""
    r = subprocess.run([sys.executable, "-m", "meas.phsel", str(tmp_path / "none.txt"), "--vdd",
                        "1.8"], capture_output=True, text=True, env=env, cwd=ROOT)
    assert r.returncode != 0 and r.stdout.strip() == ""
    with pytest.raises(WaveError):
        read_wrdata(str(g))


def _block(text, begin, end):
    a = text.index(begin)
    b = text.index(end, a)
    return text[text.index("\n", a) + 1:b]


def test_benches_hold_the_generated_blocks():
    """benches/phsel.sp and benches/quad.sp hold `python3 -m meas.phsel generate`'s
    and `generate-quad`'s output unchanged (a device or net renamed in
    analog/phsel.spice must be regenerated into both)."""
    env = dict(os.environ, PYTHONPATH=ROOT)
    gen = subprocess.run([sys.executable, "-m", "meas.phsel", "generate"], capture_output=True,
                         text=True, env=env, cwd=ROOT, check=True).stdout
    deck = open(os.path.join(ROOT, "benches", "phsel.sp")).read()
    i = gen.index("* device voltages")
    assert _block(deck, "* BEGIN stimulus (generated)", "* END stimulus (generated)") == gen[:i]
    assert _block(deck, "* BEGIN device-voltage lines (generated)",
                  "* END device-voltage lines (generated)") == gen[i:]
    genq = subprocess.run([sys.executable, "-m", "meas.phsel", "generate-quad"], capture_output=True,
                          text=True, env=env, cwd=ROOT, check=True).stdout
    quad = open(os.path.join(ROOT, "benches", "quad.sp")).read()
    assert _block(quad, "* BEGIN the phase-switching stage's device-voltage lines",
                  "* END the phase-switching stage's device-voltage lines") == genq


def test_sequence_covers_every_request():
    from meas.phsel import sequence, stimulus_lines
    ys = sequence()
    assert len(ys) == 66 and set(ys) == set(range(-4, 5))
    lines, t_end = stimulus_lines(ys, 10e-9)
    # the stop time follows the requests: sum of (32 - y/2) x 250 ps after the first edge
    assert t_end == pytest.approx(10e-9 + sum((32 - y / 2) * 250e-12 for y in ys), rel=1e-12, abs=1e-15)
    assert lines[0].startswith("vsn0 sn0 0 pwl(")
