"""How the project's benches start ngspice: the environment of each run.

ngspice_env() is the caller's environment with glibc's malloc told to serve
blocks of 2 kB and more by mmap (GLIBC_TUNABLES
glibc.malloc.mmap_threshold=2048). Why: under the kit's HSPICE-compatibility
mode (ngbehavior=hsa, in which signoff runs every deck) ngspice expands each
call of a kit transistor by copying the subcircuit with all its binned
.model cards (about 63, 2 to 5 kB each) and then freeing the bins that do
not fit the instance; with the default heap those freed cards leave holes
that the simulator's own structures then fill, spread over some 330 MB, and
its device and matrix loops miss the cache. With the large blocks on mmap
their memory goes back whole. The 20 ns piece of the typical loop deck
(415 transistors, 4,026 points, 12,662 iterations either way) took 34.6 to
37.2 s of analysis against 56.4 to 79.0 s, and its record (wrdata) was
byte-identical; peak memory 421 MB against 335 MB. It changes where memory
comes from, never what is computed. A GLIBC_TUNABLES already set is kept,
with this setting added after it.

run_in_background() lowers the calling process's scheduling priority (and
so that of every ngspice run it starts) by BACKGROUND_NICE. The command
benches `model` and `noise` call it (model/characterise.py, model/noise.py
main): in a whole sign-off run their figures wait on nothing but their own
runs, while the three closed loops of bench `loop`, which run at the normal
priority, are its longest path. Why 10 (CFS weight 110 against a loop's
1024, about a tenth of a core that it shares with one): at 19 (weight 15,
1.5 %) these benches waited behind every other process, and in a whole run
beside other work (five other processes, load 25 to 60) the model bench
reached its time-out at every corner and the noise bench too, while the
loops came in (docs/failures/ci-under-load.md). At 10 with the model
bench's pool at up to 8 runs a corner, about two of its runs shared each
core with a loop, and the loop at typical ran at 24.5 ns of simulated time
a minute against 33.5 (development runs on 8 cores, load 3 to 4): so the
pool is now at most 4 runs a corner (model/characterise.py,
MODEL_RUNS_MAX), 12 over the three corners, within the cores the loops
leave. Priority changes when a process runs, never what it computes.
SLORQ_NICE in the environment replaces the increment of 10 (development
runs: model/pvt.py sets 5, as the project's long runs take).
run_slot() bounds how many ngspice runs the characteriser (and the noise
bench, through it) has going at once: SLORQ_MAX_RUNS, a whole number from 1
up, set in the environment, holds every run_deck to that many runs side by
side, whatever the threads that ask; unset, the benches run as many as their
threads ask for (four in bench `model`, two in `loop` and `noise`), as in
sign-off. For development runs that share the machine's cores
(model/pvt.py runs the characteriser with SLORQ_MAX_RUNS=2). A value that is
not such a number raises ValueError at the first run. It changes when a run
starts, never what it computes.
"""
import contextlib
import os
import threading

BACKGROUND_NICE = 10

MALLOC_TUNABLE = "glibc.malloc.mmap_threshold=2048"

MAX_RUNS_VAR = "SLORQ_MAX_RUNS"
NICE_VAR = "SLORQ_NICE"
_slots = {"n": None, "sem": None}
_slots_lock = threading.Lock()


def ngspice_env(base=None):
    """A copy of `base` (default os.environ) with MALLOC_TUNABLE in
    GLIBC_TUNABLES (appended, colon-separated, to what is there)."""
    env = dict(os.environ if base is None else base)
    have = env.get("GLIBC_TUNABLES", "")
    parts = [p for p in have.split(":") if p]
    if MALLOC_TUNABLE not in parts:
        parts.append(MALLOC_TUNABLE)
    env["GLIBC_TUNABLES"] = ":".join(parts)
    return env


def run_in_background(increment=None):
    """Lower this process's priority by `increment` (os.nice; its children
    inherit it); by default BACKGROUND_NICE (10), or SLORQ_NICE from the
    environment where that is set (development runs beside other work,
    model/pvt.py: 5). Returns the new niceness; an increment that is not a
    whole number from 1 to 19 raises ValueError."""
    if increment is None:
        raw = os.environ.get(NICE_VAR, "").strip()
        try:
            increment = int(raw, 10) if raw else BACKGROUND_NICE
        except ValueError:
            raise ValueError(f"{NICE_VAR}={raw!r}, not a whole number") from None
    if not isinstance(increment, int) or isinstance(increment, bool) or not 1 <= increment <= 19:
        raise ValueError(f"niceness increment {increment!r}, not a whole number from 1 to 19")
    return os.nice(increment)


def max_runs(env=None):
    """SLORQ_MAX_RUNS from `env` (default os.environ): None when unset or
    empty, else a whole number of 1 or more; anything else raises
    ValueError."""
    raw = (os.environ if env is None else env).get(MAX_RUNS_VAR, "").strip()
    if not raw:
        return None
    try:
        n = int(raw, 10)
    except ValueError:
        raise ValueError(f"{MAX_RUNS_VAR}={raw!r}, not a whole number") from None
    if n < 1:
        raise ValueError(f"{MAX_RUNS_VAR}={raw!r}, not 1 or more")
    return n


@contextlib.contextmanager
def run_slot():
    """Held around one ngspice run: waits while SLORQ_MAX_RUNS runs of this
    process are going (no wait when it is unset). The bound is read at the
    first call and kept for the process."""
    with _slots_lock:
        if _slots["n"] is None:
            n = max_runs()
            _slots["n"] = n or 0
            _slots["sem"] = threading.BoundedSemaphore(n) if n else None
        sem = _slots["sem"]
    if sem is None:
        yield
        return
    with sem:
        yield
