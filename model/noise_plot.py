#!/usr/bin/env python3
"""Draw the noise budget's phase noise by source (an estimate) from the
phase_noise.csv that bench `noise` writes in its run folder.

    python3 model/noise_plot.py RUN_FOLDER/phase_noise.csv [OUT.png]
    python3 model/noise_plot.py RUN_FOLDER/phase_noise_frac.csv OUT.png

OUT defaults to docs/img/phase_noise.png. The CSV's columns: f_hz, then
l_<source>_dbc_hz for total, cp, bias, lf, vco, ref, div (L(f) at each
2.0 GHz phase, dBc/Hz), and in fractional mode's file (N = 31.84) dsm
(the modulator's quantisation noise) and, where the netlist held the
phase-switching stage, phsel, each drawn when it is there. A missing or
garbled file, or a missing column of the first seven, exits non-zero and
draws nothing.
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

LABELS = {
    "total": "total",
    "cp": "charge pump",
    "bias": "bias block",
    "lf": "loop filter (R1, R3)",
    "vco": "oscillator (ISF)",
    "ref": "reference (assumed)",
    "div": "dividers and buffers (each stage's own, estimate)",
}
OPTIONAL = {
    "dsm": "modulator quantisation (fractional mode)",
    "phsel": "phase-switching stage (estimate)",
}


def read_csv(path):
    import numpy as np
    p = Path(path)
    try:
        lines = [ln for ln in p.read_text().splitlines() if ln.strip()]
    except OSError as e:
        raise SystemExit(f"noise_plot: {p}: {e}")
    if len(lines) < 3:
        raise SystemExit(f"noise_plot: {p}: too few rows")
    head = lines[0].split(",")
    if head[0] != "f_hz":
        raise SystemExit(f"noise_plot: {p}: the first column is not f_hz")
    try:
        d = np.array([[float(x) for x in ln.split(",")] for ln in lines[1:]])
    except ValueError:
        raise SystemExit(f"noise_plot: {p}: a non-numeric entry")
    if d.ndim != 2 or d.shape[1] != len(head) or not np.all(np.isfinite(d)):
        raise SystemExit(f"noise_plot: {p}: rows do not match the header")
    cols = {h: d[:, i] for i, h in enumerate(head)}
    for k in LABELS:
        if f"l_{k}_dbc_hz" not in cols:
            raise SystemExit(f"noise_plot: {p}: no column l_{k}_dbc_hz")
    return cols


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (1, 2):
        print(__doc__, file=sys.stderr)
        return 2
    cols = read_csv(argv[0])
    out = Path(argv[1]) if len(argv) == 2 else ROOT / "docs" / "img" / "phase_noise.png"
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    f = cols["f_hz"]
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=90)
    for k, lab in list(LABELS.items()) + [(k, v) for k, v in OPTIONAL.items() if f"l_{k}_dbc_hz" in cols]:
        kw = {"color": "k", "lw": 2.0} if k == "total" else {"lw": 1.2}
        ax.semilogx(f, cols[f"l_{k}_dbc_hz"], label=lab, **kw)
    ax.axvspan(10e3, 40e6, color="0.93", zorder=0)
    ax.set_xlabel("offset from each 2.0 GHz phase [Hz]")
    ax.set_ylabel("L(f) [dBc/Hz]")
    ax.set_title("Slorq phase noise by source: a noise-budget estimate (shaded: 10 kHz to 40 MHz)",
                 fontsize=9)
    tot = cols["l_total_dbc_hz"]
    ax.set_ylim(min(tot.min() - 40, -170), tot.max() + 10)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7, loc="lower left")
    fig.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out)
    print(f"noise_plot: wrote {out}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
