"""Tests of model/spice_run.py: the environment that the benches give ngspice."""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.spice_run import MALLOC_TUNABLE, ngspice_env   # noqa: E402


def test_adds_the_malloc_tunable_and_keeps_the_rest():
    env = ngspice_env({"PATH": "bin-a", "HOME": "home-a"})
    assert env["GLIBC_TUNABLES"] == "glibc.malloc.mmap_threshold=2048"
    assert env["PATH"] == "bin-a" and env["HOME"] == "home-a"


def test_appends_to_tunables_already_set_once_only():
    base = {"GLIBC_TUNABLES": "glibc.malloc.tcache_count=0"}
    env = ngspice_env(base)
    assert env["GLIBC_TUNABLES"] == "glibc.malloc.tcache_count=0:" + MALLOC_TUNABLE
    assert base["GLIBC_TUNABLES"] == "glibc.malloc.tcache_count=0"   # the caller's is not changed
    assert ngspice_env(env)["GLIBC_TUNABLES"] == env["GLIBC_TUNABLES"]
    # already first, or with empty parts: kept once, the others in their order
    env2 = ngspice_env({"GLIBC_TUNABLES": MALLOC_TUNABLE + "::glibc.malloc.arena_max=1"})
    assert env2["GLIBC_TUNABLES"] == MALLOC_TUNABLE + ":glibc.malloc.arena_max=1"


def test_default_is_the_process_environment(monkeypatch):
    monkeypatch.setenv("SLORQ_TEST_VAR", "x")
    monkeypatch.delenv("GLIBC_TUNABLES", raising=False)
    env = ngspice_env()
    assert env["SLORQ_TEST_VAR"] == "x" and env["GLIBC_TUNABLES"] == MALLOC_TUNABLE


def _niceness_after(arg):
    """A child Python's niceness before and after run_in_background(arg)."""
    import subprocess
    code = ("import os, sys; sys.path.insert(0, sys.argv[1]); from model.spice_run import run_in_background; "
            f"a = os.nice(0); b = run_in_background({arg}); print(a, b, os.nice(0))")
    r = subprocess.run([sys.executable, "-c", code, str(ROOT)], capture_output=True, text=True)
    return r


def test_run_in_background_lowers_the_priority_by_its_increment():
    from model.spice_run import BACKGROUND_NICE
    r = _niceness_after("")
    assert r.returncode == 0, r.stderr
    before, returned, after = (int(x) for x in r.stdout.split())
    assert BACKGROUND_NICE == 10
    assert after == min(19, before + BACKGROUND_NICE) and returned == after
    r3 = _niceness_after("3")
    before, _, after = (int(x) for x in r3.stdout.split())
    assert after == min(19, before + 3)


def test_run_in_background_refuses_an_odd_increment():
    import pytest
    from model.spice_run import run_in_background
    for bad in (0, -5, 20, 2.5, True, "10"):
        with pytest.raises(ValueError):
            run_in_background(bad)
