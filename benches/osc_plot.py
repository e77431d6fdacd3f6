#!/usr/bin/env python3
"""Plot the oscillator's tuning curves from the osc bench's data file.

Usage: python3 benches/osc_plot.py RUN_FOLDER_OR_FILE [OUT_PNG]

Reads osc_tuning.dat (header line, then "band vtune_v f_ghz" a line), as
written by benches/osc.sp in its run folder, and draws frequency against
vtune, one curve a band, with the 3.904 and 4.096 GHz limits marked.
Default output: docs/img/osc_tuning.png. Also prints, for each band that
crosses 4.0 GHz, the vtune there and the local slope (MHz/V).
Exits non-zero on a missing, empty or garbled file.
"""
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read_tuning(path):
    """Return {band: [(vtune, f_ghz), ...]} sorted by vtune; raise on bad input."""
    bands = {}
    with open(path) as fh:
        lines = [ln.split() for ln in fh if ln.strip()]
    if not lines or lines[0][:3] != ["band", "vtune_v", "f_ghz"]:
        raise ValueError(f"{path}: missing header 'band vtune_v f_ghz'")
    for i, w in enumerate(lines[1:], start=2):
        if len(w) != 3:
            raise ValueError(f"{path}:{i}: expected 3 fields, got {len(w)}")
        b, v, f = int(float(w[0])), float(w[1]), float(w[2])
        if not (0.5 < f < 20):
            raise ValueError(f"{path}:{i}: frequency {f} GHz out of range")
        bands.setdefault(b, []).append((v, f))
    if not bands:
        raise ValueError(f"{path}: no data rows")
    for b in bands:
        bands[b].sort()
    return bands


def crossings(bands, f0=4.0):
    """(band, vtune, slope MHz/V) where each band's curve crosses f0 GHz."""
    out = []
    for b in sorted(bands):
        pts = bands[b]
        for (v1, f1), (v2, f2) in zip(pts, pts[1:]):
            if (f1 - f0) * (f2 - f0) <= 0 and f1 != f2:
                v = v1 + (f0 - f1) * (v2 - v1) / (f2 - f1)
                out.append((b, v, (f2 - f1) * 1e3 / (v2 - v1)))
                break
    return out


def main(argv):
    if len(argv) < 2:
        print("usage: osc_plot.py RUN_FOLDER_OR_FILE [OUT_PNG]", file=sys.stderr)
        return 2
    src = argv[1]
    if os.path.isdir(src):
        src = os.path.join(src, "osc_tuning.dat")
    out = argv[2] if len(argv) > 2 else os.path.join("docs", "img", "osc_tuning.png")
    bands = read_tuning(src)

    fig, ax = plt.subplots(figsize=(6.4, 4.4), dpi=90)
    cmap = plt.get_cmap("viridis")
    nb = max(bands) + 1
    for b in sorted(bands):
        v = [p[0] for p in bands[b]]
        f = [p[1] for p in bands[b]]
        ax.plot(v, f, "-o", ms=2.5, lw=1.0, color=cmap(b / max(nb - 1, 1)),
                label=f"band {b}")
    for lim in (3.904, 4.096):
        ax.axhline(lim, color="red", ls="--", lw=0.9)
    ax.text(ax.get_xlim()[0], 4.096, " 4.096 GHz", color="red", va="bottom", fontsize=7)
    ax.text(ax.get_xlim()[0], 3.904, " 3.904 GHz", color="red", va="top", fontsize=7)
    ax.set_xlabel("vtune (V)")
    ax.set_ylabel("oscillation frequency (GHz)")
    ax.set_title("Oscillator tuning: 16 band codes (osc bench)", fontsize=9)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=5.5, ncol=2, loc="center left", bbox_to_anchor=(1.01, 0.5))
    fig.tight_layout()
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    fig.savefig(out)
    print(f"wrote {out}")
    for b, v, k in crossings(bands):
        print(f"band {b:2d} crosses 4.0 GHz at vtune {v:.3f} V, local slope {k:.1f} MHz/V")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
