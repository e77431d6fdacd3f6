"""The band search's frequency comparison and binary search on synthetic
feedback clocks with known answers (tb/tb_band_search.sv in Icarus): bands
found at exact, low and high offsets, failure and its direction on both
sides (far and just beyond an end band's reach), and the end bands' passes.
Icarus missing is a failure."""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))
import ivrun  # noqa: E402


def test_band_search_known_answers(tmp_path):
    lines = ivrun.compile_run(tmp_path, "tb/tb_band_search.sv", "tb_band_search", None,
                              with_models=False)
    figs = ivrun.parse(lines, ["cases", "failures", "search_us_max"])
    fails = [l for l in lines if l.startswith("FAIL: ")]
    assert figs["cases"] == 23
    assert figs["failures"] == 0, "\n".join(fails)
    # four tests of at most 2 WIN = 256 reference cycles and their settling
    assert 0.5 < figs["search_us_max"] < 9.0
