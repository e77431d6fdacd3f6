"""layout/merge_parallel.py: parallel unit cells joined into m=N, areas kept."""
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import merge_parallel as mp  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "layout")


def read(name):
    with open(os.path.join(CASES, name)) as f:
        return f.readlines()


def devices(lines):
    out = {}
    for l in lines:
        if l.startswith("X"):
            w = l.split()
            out[w[0]] = (w[1:5], dict(x.split("=") for x in w if "=" in x))
    return out


def test_known_answer():
    lines, before, after = mp.merge(read("parallel.spice"))
    assert (before, after) == (4, 2)
    dev = devices(lines)
    nodes, p = dev["X0"]
    assert nodes == ["d", "g", "s", "b"]
    assert p["m"] == "3"
    # net d: 9 (X0) + 0 (X1) + 0 (X2's source side); net s: 0 + 6 + 0
    assert float(p["ad"]) == pytest.approx(3.0, rel=1e-9, abs=0)
    assert float(p["as"]) == pytest.approx(2.0, rel=1e-9, abs=0)
    assert float(p["pd"]) == pytest.approx(10.0, rel=1e-9, abs=0)
    assert float(p["ps"]) == pytest.approx(6.0, rel=1e-9, abs=0)
    # the 2.92 um cell stays apart, with its own values
    nodes, p = dev["X3"]
    assert p["m"] == "1" and p["w"] == "2.92"
    assert float(p["ad"]) == pytest.approx(0.87, rel=1e-9, abs=0)
    # resistor and capacitor pass unchanged
    assert any(l.startswith("X4 d s b sky130_fd_pr__res_high_po_0p35") for l in lines)
    assert "C0 d b 1.5f" in lines


def test_swapped_drain_counts_on_its_net():
    # X2 drawn s<->d with its area on its drain (net s): it lands on as
    src = [".subckt t d g s b\n",
           "X0 d g s b sky130_fd_pr__pfet_01v8 ad=4 pd=1 as=0 ps=0 w=1 l=1\n",
           "X1 s g d b sky130_fd_pr__pfet_01v8 ad=8 pd=2 as=0 ps=0 w=1 l=1\n",
           ".ends\n"]
    lines, _, after = mp.merge(src)
    p = devices(lines)["X0"][1]
    assert after == 1
    assert float(p["ad"]) == pytest.approx(2.0, rel=1e-9, abs=0)
    assert float(p["as"]) == pytest.approx(4.0, rel=1e-9, abs=0)


def test_other_gate_or_bulk_not_joined():
    src = [".subckt t d g s b\n",
           "X0 d g s b sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=1\n",
           "X1 d s g b sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=1\n",
           "X2 d g s d sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=1\n",
           ".ends\n"]
    assert mp.merge(src)[2] == 3


def test_existing_m_counts():
    src = [".subckt t d g s b\n",
           "X0 d g s b sky130_fd_pr__nfet_01v8 ad=2 pd=2 as=2 ps=2 w=1 l=1 m=4\n",
           "X1 d g s b sky130_fd_pr__nfet_01v8 ad=2 pd=2 as=2 ps=2 w=1 l=1\n",
           ".ends\n"]
    lines, before, after = mp.merge(src)
    p = devices(lines)["X0"][1]
    assert (before, after) == (5, 1)
    assert p["m"] == "5"
    assert float(p["ad"]) == pytest.approx(2.0, rel=1e-9, abs=0)


def test_mult_written_with_m():
    """The kit's mismatch scales as 1/sqrt(l*w*mult): a joined leg of N cells
    carries mult=N beside m=N, and a lone device mult=1."""
    src = [".subckt t d g s b\n",
           "X0 d g s b sky130_fd_pr__nfet_01v8 ad=2 pd=2 as=2 ps=2 w=1 l=1\n",
           "X1 d g s b sky130_fd_pr__nfet_01v8 ad=2 pd=2 as=2 ps=2 w=1 l=1\n",
           "X2 s g d b sky130_fd_pr__nfet_01v8 ad=2 pd=2 as=2 ps=2 w=1 l=1\n",
           "X3 d g s b sky130_fd_pr__nfet_01v8 ad=2 pd=2 as=2 ps=2 w=1 l=1 m=3\n",
           "X4 d s g b sky130_fd_pr__nfet_01v8 ad=2 pd=2 as=2 ps=2 w=1 l=1\n",
           ".ends\n"]
    lines, before, after = mp.merge(src)
    devs = devices(lines)
    assert (before, after) == (7, 2)
    assert devs["X0"][1]["m"] == "6" and devs["X0"][1]["mult"] == "6"
    assert devs["X4"][1]["m"] == "1" and devs["X4"][1]["mult"] == "1"


def test_garbled_line_fails():
    with pytest.raises(mp.NetlistError):
        mp.merge(read("garbled.spice"))


def test_no_subckt_fails():
    with pytest.raises(mp.NetlistError):
        mp.merge(read("nosub.spice"))


def test_missing_file_fails(tmp_path):
    r = subprocess.run([sys.executable, os.path.join(ROOT, "layout", "merge_parallel.py"),
                        str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                       capture_output=True, text=True)
    assert r.returncode != 0
    assert not (tmp_path / "out.spice").exists()
