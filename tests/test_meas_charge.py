"""Tests of meas.charge: the pump probe's charge balance against the filter,
and the pump's gain per reference period, on synthetic records with known
answers."""

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas.charge import balance, cumulative, gain  # noqa: E402
from meas.wave import MeasureError, write_wrdata  # noqa: E402

from climeas import FIGURE, run_module  # noqa: E402

FREF = 125e6
T = 1 / FREF
DT = 5e-12
I = 200e-6
EDGE = 20e-12          # the pump pulse's rise and fall
CA, CB = 27e-12, 1.2e-12


def errors(n=24):
    """Per-period phase errors, both signs, multiples of the grid step, |e| >= 60 ps."""
    k = np.arange(n)
    e = 800e-12 * np.cos(0.37 * k) * np.exp(-k / 30.0)
    e = np.round(e / DT) * DT
    return np.where(np.abs(e) < 60e-12, 60e-12 * np.sign(e + 1e-30), e)


def clock(t, edges):
    """A 0..1.8 V clock with 100 ps linear edges, rising mid-swing at `edges`, high for T/2."""
    bp_t, bp_v = [0.0], [0.0]
    for te in edges:
        bp_t += [te - 50e-12, te + 50e-12, te + T / 2 - 50e-12, te + T / 2 + 50e-12]
        bp_v += [0.0, 1.8, 1.8, 0.0]
    return np.interp(t, bp_t, bp_v)


def record(e=None, scale=1.0, q0=0.0, extra=None, leak=0.0):
    """(t, ref, fb, icp, va, vb, q_true): a pump pulse of charge I e (+ q0) in each period.

    The charge goes to two nodes (CA, CB) in shares that change with time, and a
    4 GHz ripple rides on both (it averages out over a period). The icp column
    is scaled by `scale` (a probe that reads the wrong charge); `extra` is a
    list of (t_start, width, amplitude) of pulses added to icp alone; `leak`
    is a DC current that leaves node b into a load that is not a capacitor
    (the probe sees it, the capacitors do not keep it).
    """
    e = errors() if e is None else e
    n = len(e)
    t = np.arange(0, (n + 1) * T + DT / 2, DT)
    tr = 2e-9 + T * np.arange(n + 1)
    tf = tr.copy()
    tf[:n] = tr[:n] + e
    tf[n] = tr[n]
    ref, fb = clock(t, tr), clock(t, tf)
    bp_t, bp_v = [0.0], [0.0]
    for k in range(n):
        a = max(tr[k], tf[k]) + 0.3e-9
        flat = abs(e[k]) - EDGE
        amp = np.sign(e[k]) * I + q0 / (abs(e[k]))
        bp_t += [a, a + EDGE, a + EDGE + flat, a + 2 * EDGE + flat]
        bp_v += [0.0, amp, amp, 0.0]
    icp = np.interp(t, bp_t + [t[-1]], bp_v + [0.0])
    icp = icp + leak
    q = cumulative(t, icp) - leak * (t - t[0])
    share = 0.9 + 0.05 * np.sin(2 * np.pi * t / (7 * T))
    ripple = 0.04 * np.sin(2 * np.pi * 32 * FREF * t)
    va = 1.0 + share * q / CA + ripple
    vb = 1.0 + (1 - share) * q / CB + ripple
    probe = scale * icp
    for ts, w, amp in (extra or []):
        probe = probe + np.where((t >= ts) & (t < ts + w), amp, 0.0)
    return t, ref, fb, probe, va, vb, q


def write(tmp_path, rec, name="rec.txt", drop=None, leak=0.0):
    t, ref, fb, icp, va, vb, _ = rec
    cols = {"time": t, "v(ref)": ref, "v(fb)": fb, "icp": icp, "v(xpll.icp)": va, "v(vtune)": vb,
            "ivco": np.full(len(t), leak)}
    if drop:
        cols.pop(drop)
    p = tmp_path / name
    write_wrdata(p, list(cols), list(cols.values()))
    return p


def cli(*args):
    return run_module(list(args))


CAPS = ["--cap", f"xpll.icp={CA}", "--cap", f"vtune={CB}"]


def test_balance_known_answer():
    t, ref, fb, icp, va, vb, q = record()
    r = balance(t, icp, [(va, CA), (vb, CB)], FREF)
    assert r["balance_pct"] < 0.2
    # The end figures are changes from the first period's window average (A) to the
    # last's (B), not from zero. The record has 25 whole periods (200 ns at 8 ns);
    # the last (192 to 200 ns) holds no pulse, so its average is the whole charge,
    # I sum(e) = 200 uA x 1360 ps = 272 fC. The first period (0 to 8 ns) holds the
    # first pulse, e0 = 800 ps: it starts at a = 2 ns + 0.8 ns + 0.3 ns = 3.1 ns and
    # lasts D = |e0| + EDGE = 820 ps (a symmetric trapezoid, its charge's centroid at
    # D/2), carrying I e0 = 160 fC. Its average over A is
    # 160 fC x (8 - 3.1 - 0.41) / 8 = 160 fC x 4.49 / 8 = 89.8 fC,
    # so probe = filter = 272 - 89.8 = 182.2 fC (q[-1], 272 fC, is 33 % off).
    # Every corner of the pulses lies on the 5 ps grid, so the trapezoidal sums
    # are exact but for rounding.
    e = errors()
    assert I * e.sum() == pytest.approx(272e-15, rel=1e-9, abs=0)
    expected = 272e-15 - 160e-15 * (8e-9 - 3.1e-9 - 0.41e-9) / 8e-9
    assert expected == pytest.approx(182.2e-15, rel=1e-9, abs=0)
    assert r["probe"] == pytest.approx(expected, rel=1e-6, abs=0)
    assert r["filter"] == pytest.approx(expected, rel=1e-6, abs=0)


@pytest.mark.parametrize("scale,pct", [(0.73, 27.0), (2.0, 100.0), (-1.0, 200.0)])
def test_balance_catches_a_wrong_probe(scale, pct):
    """A probe reading 73 %, twice, or minus the charge: the balance shows it."""
    t, ref, fb, icp, va, vb, q = record(scale=scale)
    r = balance(t, icp, [(va, CA), (vb, CB)], FREF)
    assert r["balance_pct"] == pytest.approx(pct, rel=0.03, abs=0)


def test_balance_catches_a_missing_capacitor():
    t, ref, fb, icp, va, vb, q = record()
    r = balance(t, icp, [(va, CA)], FREF)
    assert r["balance_pct"] > 5.0


@pytest.mark.parametrize("order", [(+1, -1), (-1, +1)])
def test_balance_worst_period_in_both_orders(order):
    """An error of 0.3 pC that appears and goes again (either sign first) is caught
    although the end balance is exact."""
    amp = 0.3e-12 / 1e-9
    extra = [(6 * T, 1e-9, order[0] * amp), (14 * T, 1e-9, order[1] * amp)]
    t, ref, fb, icp, va, vb, q = record(extra=extra)
    r = balance(t, icp, [(va, CA), (vb, CB)], FREF)
    swing = r["swing"]
    assert r["probe"] == pytest.approx(r["filter"], abs=0.002 * swing, rel=0)
    assert r["balance_pct"] == pytest.approx(0.3e-12 / swing * 100, rel=0.05, abs=0)


@pytest.mark.parametrize("leak", [2e-6, -2e-6])
def test_balance_with_a_leak(leak):
    """A DC current out of the filter (either sign): counted with --leak it balances,
    left out it does not."""
    t, ref, fb, icp, va, vb, q = record(leak=leak)
    lk = np.full(len(t), leak)
    r = balance(t, icp, [(va, CA), (vb, CB)], FREF, [lk])
    assert r["balance_pct"] < 0.2
    assert r["leak"] == pytest.approx(leak * (len(errors()) - 1) * T, rel=0.05, abs=0)
    r = balance(t, icp, [(va, CA), (vb, CB)], FREF)
    assert r["balance_pct"] > 5.0


def test_balance_cli_leak(tmp_path):
    p = write(tmp_path, record(leak=2e-6), leak=2e-6)
    rc, figs, out, err = cli("meas.charge", "balance", p, "--fref-hz", FREF, *CAPS, "--leak", "ivco")
    assert rc == 0, err
    assert figs["charge_balance_pct"] < 0.2 and figs["charge_leak_pc"] > 0
    rc, figs, out, err = cli("meas.charge", "balance", p, "--fref-hz", FREF, *CAPS, "--leak", "nosuch")
    assert rc == 2 and not figs


def test_balance_cli(tmp_path):
    p = write(tmp_path, record())
    rc, figs, out, err = cli("meas.charge", "balance", p, "--fref-hz", FREF, *CAPS)
    assert rc == 0, err
    assert figs["charge_balance_pct"] < 0.2
    assert figs["charge_probe_pc"] == pytest.approx(figs["charge_filter_pc"], rel=3e-3, abs=0)
    p2 = write(tmp_path, record(scale=0.73), "bad.txt")
    rc, figs, out, err = cli("meas.charge", "balance", p2, "--fref-hz", FREF, *CAPS)
    assert rc == 0 and figs["charge_balance_pct"] == pytest.approx(27.0, rel=0.03, abs=0)


def test_gain_known_answer():
    t, ref, fb, icp, va, vb, q = record()
    r = gain(t, icp, ref, fb)
    assert r["gain"] == pytest.approx(I, rel=1e-3, abs=0)
    assert r["offset"] == pytest.approx(0.0, abs=0.05e-15, rel=0)


def test_gain_offset_and_factor_two():
    t, ref, fb, icp, va, vb, q = record(q0=-1e-15)
    r = gain(t, icp, ref, fb)
    assert r["offset"] == pytest.approx(-1e-15, rel=0.02, abs=0)
    assert r["gain"] == pytest.approx(I, rel=2e-3, abs=0)
    t, ref, fb, icp, va, vb, q = record(scale=0.5)
    assert gain(t, icp, ref, fb)["gain"] == pytest.approx(I / 2, rel=1e-3, abs=0)


def test_gain_swapped_edges_reads_negative():
    """ref and fb swapped: the error changes sign, and so does the slope."""
    t, ref, fb, icp, va, vb, q = record()
    assert gain(t, icp, fb, ref)["gain"] == pytest.approx(-I, rel=1e-3, abs=0)


def test_gain_error_window():
    e = errors()
    t, ref, fb, icp, va, vb, q = record()
    r = gain(t, icp, ref, fb, e_min=0.0, e_max=300e-12)
    assert r["cycles"] == int(np.sum(np.abs(e[1:]) <= 300e-12))
    with pytest.raises(MeasureError):
        gain(t, icp, ref, fb, e_min=0.0, e_max=30e-12)


def test_gain_cli(tmp_path):
    p = write(tmp_path, record())
    rc, figs, out, err = cli("meas.charge", "gain", p)
    assert rc == 0, err
    assert figs["pump_gain_ua"] == pytest.approx(200.0, rel=1e-3, abs=0)
    assert figs["pump_gain_cycles"] == len(errors()) - 1


def test_missing_or_garbled_input_fails(tmp_path):
    good = write(tmp_path, record())
    cases = []
    cases.append(["balance", tmp_path / "none.txt", "--fref-hz", FREF, *CAPS])
    cases.append(["balance", write(tmp_path, record(), "noicp.txt", drop="icp"), "--fref-hz", FREF, *CAPS])
    cases.append(["balance", write(tmp_path, record(), "novt.txt", drop="v(vtune)"), "--fref-hz", FREF, *CAPS])
    cases.append(["balance", good, "--fref-hz", FREF, "--cap", "vtune"])
    cases.append(["balance", good, "--fref-hz", FREF, "--cap", "vtune=abc"])
    cases.append(["balance", good, "--fref-hz", FREF, "--cap", "vtune=0"])
    cases.append(["balance", good, "--fref-hz", FREF])
    cases.append(["balance", good, "--fref-hz", FREF / 20, *CAPS])
    cases.append(["gain", write(tmp_path, record(), "noref.txt", drop="v(ref)")])
    garbled = tmp_path / "garbled.txt"
    text = good.read_text().splitlines()
    text[40] = text[40] + " 1.0"
    garbled.write_text("\n".join(text) + "\n")
    cases.append(["balance", garbled, "--fref-hz", FREF, *CAPS])
    cases.append(["gain", garbled])
    for args in cases:
        rc, figs, out, err = cli("meas.charge", *args)
        assert rc == 2, (args, out, err)
        assert not any(FIGURE.match(ln) for ln in out.splitlines()), (args, out)


def test_flat_filter_fails():
    t, ref, fb, icp, va, vb, q = record()
    with pytest.raises(MeasureError):
        balance(t, icp * 0, [(np.ones_like(t), CA)], FREF)
