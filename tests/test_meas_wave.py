"""Tests of meas.wave (the wrdata reader) and meas.edges (crossings)."""

import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas.edges import crossings, mid_level, rising_mid_edges  # noqa: E402
from meas.wave import MeasureError, WaveError, format_figures, read_wrdata, write_wrdata  # noqa: E402

CASES = ROOT / "tests" / "cases" / "meas"
FIGURE = re.compile(r"^\s*[A-Za-z_][\w.]*\s*=\s*[-+0-9.]")


def cli(*args):
    p = subprocess.run([sys.executable, "-m"] + [str(a) for a in args], cwd=ROOT,
                       capture_output=True, text=True, timeout=60)
    return p.returncode, p.stdout, p.stderr


def no_figure(out, err):
    return not any(FIGURE.match(ln) for ln in (out + "\n" + err).splitlines())


def test_reads_ngspice_file():
    # rc_pulse.txt was written by ngspice from rc_pulse.cir in the same folder
    w = read_wrdata(CASES / "rc_pulse.txt")
    assert w.names == ["time", "v(in)", "v(out)", "diff", "i(v1)"]
    assert np.array_equal(w["in"], w["v(in)"])
    assert np.array_equal(w["V(OUT)"], w["out"])
    assert np.array_equal(w["v1"], w["i(v1)"])
    assert np.all(np.diff(w.time) > 0)
    assert len(w.time) == 278
    # pulse 0 -> 1.8 V, delay 1 ns, 100 ps rise, 5 ns period: mid-swing at 1.05 + 5 m ns
    e = crossings(w.time, w["in"], mid_level(w.time, w["in"]))
    assert np.allclose(e, [1.05e-9, 6.05e-9, 11.05e-9], atol=1e-15, rtol=0)
    f = crossings(w.time, w["in"], 0.9, rising=False)
    assert np.allclose(f, [3.55e-9, 8.55e-9], atol=1e-15, rtol=0)
    with pytest.raises(WaveError):
        w["ph_i"]


def test_reads_fresh_ngspice_output(tmp_path):
    # the same deck, run now: the reader takes what this ngspice writes.
    # A missing ngspice fails this test: a check that cannot run is no pass.
    assert shutil.which("ngspice") is not None, "ngspice is not on PATH"
    deck = (CASES / "rc_pulse.cir").read_text()
    (tmp_path / "rc_pulse.cir").write_text(deck)
    p = subprocess.run(["ngspice", "-b", "rc_pulse.cir"], cwd=tmp_path, capture_output=True,
                       text=True, timeout=60)
    assert p.returncode == 0, p.stderr
    w = read_wrdata(tmp_path / "rc_pulse.txt")
    ref = read_wrdata(CASES / "rc_pulse.txt")
    assert w.names == ref.names
    assert np.allclose(w["out"], ref["out"], atol=1e-6, rtol=0)


def write_text(tmp_path, text, name="w.txt"):
    p = tmp_path / name
    p.write_text(text)
    return p


def rows(n, ncol=3, t0=0.0):
    return "".join(" ".join("%.6e" % (t0 + i * 1e-12 if j == 0 else i * 0.1 + j) for j in range(ncol)) + "\n"
                   for i in range(n))


GOOD_HEADER = "time v(a) v(b)\n"


def test_roundtrip(tmp_path):
    t = np.linspace(0, 1e-9, 50)
    p = tmp_path / "r.txt"
    write_wrdata(p, ["time", "v(a)", "b"], [t, np.sin(t * 1e9), np.cos(t * 1e9)])
    w = read_wrdata(p)
    assert np.allclose(w["a"], np.sin(t * 1e9), rtol=0, atol=1e-14)
    assert np.allclose(w["b"], np.cos(t * 1e9), rtol=0, atol=1e-14)


def test_duplicate_time_dropped(tmp_path):
    body = rows(10)
    lines = body.splitlines()
    lines.insert(5, lines[4].split()[0] + " 9 9")
    w = read_wrdata(write_text(tmp_path, GOOD_HEADER + "\n".join(lines) + "\n"))
    assert len(w.time) == 10
    assert w["a"][4] == pytest.approx(1.4, rel=1e-9, abs=0)


BAD = {
    "empty": "",
    "blank": "\n\n  \n",
    "no_header": rows(12),
    "non_numeric": GOOD_HEADER + rows(6) + "7e-12 1.0 x\n" + rows(6, t0=1e-11),
    "ragged": GOOD_HEADER + rows(6) + "7e-12 1.0\n" + rows(6, t0=1e-11),
    "ragged_compensated": GOOD_HEADER + rows(6) + "7e-12 1.0\n7.5e-12 1 2 3\n" + rows(6, t0=1e-11),
    "short": GOOD_HEADER + rows(5),
    "decreasing": GOOD_HEADER + rows(6) + "1e-12 1 2\n" + rows(6, t0=1e-11),
    "nan": GOOD_HEADER + rows(6) + "7e-12 nan 2\n" + rows(6, t0=1e-11),
    "repeated_names": "time v(a) time v(b)\n" + rows(12, 4),
    "one_column": "time\n" + rows(12, 1),
}


@pytest.mark.parametrize("case", sorted(BAD))
def test_bad_input_raises(tmp_path, case):
    with pytest.raises(WaveError):
        read_wrdata(write_text(tmp_path, BAD[case]))


def test_missing_file(tmp_path):
    with pytest.raises(WaveError):
        read_wrdata(tmp_path / "absent.txt")


def test_binary_file(tmp_path):
    p = tmp_path / "bin.txt"
    p.write_bytes(bytes(range(256)) * 4)
    with pytest.raises(WaveError):
        read_wrdata(p)


def test_crossings_interpolate_and_hysteresis():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0])
    v = np.array([0.0, 1.0, 0.45, 0.55, 0.0, 2.0, 0.0])
    assert np.allclose(crossings(t, v, 0.5), [0.5, 2.5, 4.25], rtol=1e-9, atol=0)
    assert np.allclose(crossings(t, v, 0.5, hysteresis=0.2), [0.5, 4.25], rtol=1e-9, atol=0)
    assert np.allclose(crossings(t, v, 0.5, rising=False), [1.0 + 0.5 / 0.55, 3.0 + 0.05 / 0.55, 5.75], rtol=1e-9, atol=0)


def test_rising_mid_edges_window():
    t = np.linspace(0, 10e-9, 10001)
    v = 0.9 * (1 + np.tanh(5 * np.sin(2 * np.pi * t / 1e-9)))
    e = rising_mid_edges(t, v, t_start=2.5e-9)
    assert np.allclose(e, np.arange(3, 10) * 1e-9, atol=1e-14, rtol=0)


def test_cli_wave_and_edges():
    rc, out, err = cli("meas.wave", CASES / "rc_pulse.txt")
    assert rc == 0 and out == "" and "v(in)" in err
    rc, out, err = cli("meas.edges", CASES / "rc_pulse.txt", "in")
    assert rc == 0
    figs = dict(ln.split(" = ") for ln in out.splitlines())
    assert figs["edges_n"] == "3"
    assert float(figs["edges_period_ps"]) == pytest.approx(5000, abs=1e-3, rel=0)


@pytest.mark.parametrize("case", ["missing", "short", "non_numeric", "absent_column"])
def test_cli_bad_input(tmp_path, case):
    p = tmp_path / "w.txt"
    if case == "short":
        p.write_text(BAD["short"])
    elif case == "non_numeric":
        p.write_text(BAD["non_numeric"])
    elif case == "absent_column":
        p.write_text(GOOD_HEADER + rows(12))
    col = "zz" if case == "absent_column" else "a"
    rc, out, err = cli("meas.edges", p, col)
    assert rc == 2 and out == "" and no_figure(out, err) and "error:" in err


def test_figure_format():
    lines = format_figures([("a_ps", 37.000012), ("b_ppm", 1e6), ("c_dbc", -39.99682), ("locked", 1),
                            ("d_ps", 2.5e-5), ("e_ps", -1e-12)])
    assert lines == ["a_ps = 37", "b_ppm = 1000000", "c_dbc = -39.9968", "locked = 1",
                     "d_ps = 0.000025", "e_ps = 0"]
    assert all(FIGURE.match(ln) and "e" not in ln.split("=")[1] for ln in lines)
    with pytest.raises(MeasureError):
        format_figures([("x", float("nan"))])
    with pytest.raises(MeasureError):
        format_figures([("x", float("inf"))])
