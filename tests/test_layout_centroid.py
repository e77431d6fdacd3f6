"""The pump's drawn mirror arrays: every leg's centroid on its reference's.

layout/cp.tcl writes build/layout/cp_cells.json, the cell map of the four
arrays as drawn (each unit cell's name, group label, row, column and the
centre of its gate, in um). Checked here, for each array:
- every group has its unit count (NMOS main: reference R 4, XMNRP P 16, legs
  0..3 6/12/24/48; PMOS main: R 16, legs 0..3; the follower's tails: bias
  diode r 4, base B 6, bits a..d 6/12/24/48);
- every group's centroid lies on the reference group's within TOL_UM in x
  and in y (the reference: R in the main arrays, r in the tail arrays);
- every row ends in a dummy (D) at both ends, and has no other dummy.
A map with one reference cell swapped with an MSB cell, a missing map and a
garbled one must fail.
"""
import copy
import json
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
BUILT = os.path.join(ROOT, "build", "layout", "cp_cells.json")

# Centroid tolerance, um, in x and in y. The arrays are placed point-
# symmetric about their centres, so a drawn map gives 0; one cell of the
# 48-cell MSB leg moved by one main pitch (2.9 um) moves that leg's
# centroid by 0.06 um, so 0.05 um catches any misplaced cell of any group.
TOL_UM = 0.05

MAIN_N = {"R": 4, "P": 16, "0": 6, "1": 12, "2": 24, "3": 48}
MAIN_P = {"R": 16, "0": 6, "1": 12, "2": 24, "3": 48}
TAILS = {"r": 4, "B": 6, "a": 6, "b": 12, "c": 24, "d": 48}
# array (row-name prefix): (reference label, the groups' unit counts)
ARRAYS = {"nm": ("R", MAIN_N), "pm": ("R", MAIN_P), "nt": ("r", TAILS), "pt": ("r", TAILS)}


class MapError(ValueError):
    pass


def load(path):
    """The cells of a cell map; a file that is missing, not JSON or not a
    cell map raises."""
    with open(path) as f:
        text = f.read()
    try:
        data = json.loads(text)
    except json.JSONDecodeError as e:
        raise MapError(f"{path}: not JSON ({e})") from e
    cells = data.get("cells") if isinstance(data, dict) else None
    if not isinstance(cells, list) or not cells:
        raise MapError(f"{path}: no list of cells")
    for c in cells:
        if not isinstance(c, dict):
            raise MapError(f"{path}: a cell that is not an object: {c!r}")
        for key, kind in (("name", str), ("kind", str), ("row", str), ("col", int), ("x", (int, float)), ("y", (int, float))):
            if not isinstance(c.get(key), kind):
                raise MapError(f"{path}: cell {c.get('name')!r} has no valid {key!r}")
    return cells


def centroid(cells):
    n = len(cells)
    return sum(c["x"] for c in cells) / n, sum(c["y"] for c in cells) / n


def check(cells, tol=TOL_UM):
    """Problems found in a cell map (an empty list: none)."""
    problems = []
    for prefix, (ref, counts) in ARRAYS.items():
        mine = [c for c in cells if c["row"].startswith(prefix)]
        if not mine:
            problems.append(f"{prefix}: no cells")
            continue
        groups = {}
        for c in mine:
            groups.setdefault(c["kind"], []).append(c)
        for label, n in counts.items():
            got = len(groups.get(label, []))
            if got != n:
                problems.append(f"{prefix} {label}: {got} cells, meant {n}")
        extra = sorted(set(groups) - set(counts) - {"D"})
        if extra:
            problems.append(f"{prefix}: unknown groups {extra}")
        if ref not in groups:
            continue
        xr, yr = centroid(groups[ref])
        for label in counts:
            if label == ref or label not in groups:
                continue
            x, y = centroid(groups[label])
            if abs(x - xr) > tol or abs(y - yr) > tol:
                problems.append(f"{prefix} {label}: centroid ({x:.3f}, {y:.3f}), "
                                f"reference's ({xr:.3f}, {yr:.3f}), off by more than {tol} um")
        rows = {}
        for c in mine:
            rows.setdefault(c["row"], []).append(c)
        for row, rc in sorted(rows.items()):
            rc.sort(key=lambda c: c["col"])
            ends = {rc[0]["kind"], rc[-1]["kind"]}
            inner = [c["name"] for c in rc[1:-1] if c["kind"] == "D"]
            if ends != {"D"} or inner:
                problems.append(f"{row}: dummies not at both ends only (ends {sorted(ends)}, inner {inner})")
    return problems


def test_drawn_placement():
    # make unit builds the layout first; a missing map fails (load raises)
    assert check(load(BUILT)) == []


def test_known_good_map():
    assert check(load(os.path.join(CASES, "layout_cells.json"))) == []


def test_swapped_reference_cell_fails():
    # XMND_1 (a reference cell) and XMNL3_37 (an MSB cell at the array's far
    # corner) exchange places
    problems = check(load(os.path.join(CASES, "layout_cells_swapped.json")))
    assert any(p.startswith("nm 3:") for p in problems), problems
    assert any(p.startswith("nm 0:") for p in problems), problems  # every leg off the moved reference


def test_tolerance_is_the_stated_one():
    cells = load(os.path.join(CASES, "layout_cells.json"))
    lsb = [c for c in cells if c["row"].startswith("nm") and c["kind"] == "0"]
    for shift, ok in ((0.9 * TOL_UM, True), (1.1 * TOL_UM, False)):
        moved = copy.deepcopy(cells)
        name = lsb[0]["name"]
        for c in moved:
            if c["name"] == name:
                c["x"] += shift * len(lsb)   # the LSB leg's centroid moves by `shift`
        assert (check(moved) == []) is ok, (shift, check(moved))


def test_missing_dummy_fails():
    cells = [c for c in load(os.path.join(CASES, "layout_cells.json")) if c["name"] != "DP_1"]
    assert any("dummies" in p for p in check(cells))


def test_missing_map_fails():
    with pytest.raises(FileNotFoundError):
        load(os.path.join(CASES, "layout_cells_absent.json"))


def test_garbled_map_fails():
    with pytest.raises(MapError):
        load(os.path.join(CASES, "layout_cells_garbled.json"))


def test_cell_without_coordinate_fails(tmp_path):
    data = json.load(open(os.path.join(CASES, "layout_cells.json")))
    del data["cells"][5]["x"]
    p = tmp_path / "cells.json"
    p.write_text(json.dumps(data))
    with pytest.raises(MapError):
        load(str(p))
