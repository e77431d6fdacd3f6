#!/usr/bin/env python3
"""Write the loop bench's preset bands (benches/loop_presets.json).

    python3 model/loop_presets.py RUN_FOLDER [OUT]

RUN_FOLDER is the output folder of `signoff sim signoff/slorq.toml model
--corner typical,slow,fast --out RUN_FOLDER` (`make loop-presets` runs both).
For each corner it reads the model bench's log, spec/model/CORNER/command.log,
and takes band_125: the band that the logic on the real-number models picks
at 125 MHz with that corner's parameters. The loop bench (model/characterise.py
loop) runs its corner's transistor loop at that band, with the pump code that
the register table gives it. A corner with no such line, or a value that is no
band code, fails, and nothing is written.
"""
import json
import re
import sys
from pathlib import Path

CORNERS = ("typical", "slow", "fast")
FREF_HZ = 125e6
LINE = re.compile(r"^band_125 = (\S+)\s*$")


def band_of(log_path):
    """band_125 from one model bench log (the last such line); ValueError
    when there is none or it is no code 0..15."""
    try:
        text = Path(log_path).read_text(errors="replace")
    except OSError as e:
        raise ValueError(f"{log_path}: {e}") from None
    vals = [m.group(1) for m in map(LINE.match, text.splitlines()) if m]
    if not vals:
        raise ValueError(f"{log_path}: no line 'band_125 = N'")
    try:
        b = float(vals[-1])
    except ValueError:
        raise ValueError(f"{log_path}: band_125 is {vals[-1]!r}") from None
    if b != int(b) or not 0 <= b <= 15:
        raise ValueError(f"{log_path}: band_125 is {vals[-1]}, not a code 0..15")
    return int(b)


def presets(run_folder, corners=CORNERS):
    return {c: band_of(Path(run_folder) / "spec" / "model" / c / "command.log") for c in corners}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (1, 2):
        sys.stderr.write(__doc__)
        return 2
    out = Path(argv[1]) if len(argv) == 2 else Path(__file__).resolve().parent.parent / "benches" / "loop_presets.json"
    try:
        b = presets(argv[0])
    except ValueError as e:
        sys.stderr.write(f"loop_presets: {e}\n")
        return 1
    doc = {"generated_by": "model/loop_presets.py (make loop-presets) from the model bench at each "
                           "corner: band_125, the band that the logic on the model picks at 125 MHz",
           "fref_hz": FREF_HZ, "bands": b}
    out.write_text(json.dumps(doc, indent=1) + "\n")
    print(f"loop_presets: {out.name}: {b}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
