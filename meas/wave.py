"""Reading ngspice ``wrdata`` files and printing figures.

The input format is what ngspice writes with ``wrdata FILE vec ...`` after
``set wr_singlescale`` and ``set wr_vecnames``: a first line of column names
(``time v(ph_i) v(ph_q) ...``, whitespace separated), then one row of numbers
per time point, the first column being time in seconds.

Command line: ``python3 -m meas.wave FILE`` checks a file and prints its
columns and row count to standard error; it prints no figure.
"""

import math
import os
import sys
import traceback

import numpy as np

MIN_ROWS = 8


class MeasureError(ValueError):
    """A measurement cannot be made from its input."""


class WaveError(MeasureError):
    """An input file is missing, short or garbled, or lacks a column."""


def _is_number(tok):
    try:
        float(tok)
    except ValueError:
        return False
    return True


def _aliases(name):
    """Other names under which a column is reachable: v(x) -> x, i(x) -> x."""
    out = []
    if len(name) > 3 and name[1] == "(" and name.endswith(")") and name[0] in "vi":
        inner = name[2:-1]
        if inner and "(" not in inner and ")" not in inner:
            out.append(inner)
    return out


class Waves(dict):
    """Columns of a wrdata file: lower-case name -> 1-D float array.

    ``w["ph_i"]`` finds the column ``v(ph_i)``; a name that is absent, or an
    alias that two columns share, raises WaveError.
    """

    def __init__(self, *args, **kw):
        super().__init__(*args, **kw)
        self.names = list(self.keys())
        self._alias = {}
        clash = set()
        for name in self.names:
            for a in _aliases(name):
                if a in self.names:
                    continue
                if a in self._alias:
                    clash.add(a)
                self._alias[a] = name
        for a in clash:
            self._alias[a] = None

    def _resolve(self, name):
        key = name.strip().lower()
        if dict.__contains__(self, key):
            return key
        if key in self._alias:
            if self._alias[key] is None:
                raise WaveError("column name %r is ambiguous" % name)
            return self._alias[key]
        raise WaveError("column %r is absent (columns: %s)" % (name, " ".join(self.names)))

    def has(self, name):
        """True when column `name` (or its v( )/i( ) alias) is present and unique."""
        try:
            self._resolve(name)
        except WaveError:
            return False
        return True

    def __getitem__(self, name):
        return dict.__getitem__(self, self._resolve(name))

    def __contains__(self, name):
        return self.has(name)

    @property
    def time(self):
        """The first column (time in seconds)."""
        return dict.__getitem__(self, self.names[0])


def _find_bad_line(lines, ncol):
    for lineno, line in lines:
        toks = line.split()
        if len(toks) != ncol:
            return "line %d has %d entries, the header has %d (ragged row)" % (lineno, len(toks), ncol)
        for tok in toks:
            if not _is_number(tok):
                return "line %d: non-numeric entry %r" % (lineno, tok)
    return None


def read_wrdata(path, min_rows=MIN_ROWS):
    """Read an ngspice wrdata file (wr_singlescale, wr_vecnames) into Waves.

    Definition of a valid file: a header line of unique, non-numeric column
    names; at least `min_rows` rows, each with one finite number per column;
    the first column (time) strictly increasing once rows that repeat the
    previous row's time exactly are dropped (ngspice can write a time point
    twice at a breakpoint; the first of the two is kept). Anything else
    raises WaveError: a missing or empty file, no header, a non-numeric or
    non-finite entry, a ragged row, too few rows, or a decreasing time.
    """
    try:
        with open(path, "r", encoding="ascii", errors="strict") as f:
            text = f.read()
    except FileNotFoundError:
        raise WaveError("%s: no such file" % path)
    except (OSError, UnicodeDecodeError) as e:
        raise WaveError("%s: cannot be read (%s)" % (path, e))
    lines = [(i + 1, ln) for i, ln in enumerate(text.splitlines()) if ln.strip()]
    if not lines:
        raise WaveError("%s: empty file" % path)
    header = [tok.lower() for tok in lines[0][1].split()]
    if any(_is_number(tok) for tok in header):
        raise WaveError("%s: no header line of column names (set wr_vecnames)" % path)
    if len(header) < 2:
        raise WaveError("%s: fewer than two columns" % path)
    if len(set(header)) != len(header):
        raise WaveError("%s: repeated column names %s (set wr_singlescale)" % (path, " ".join(header)))
    body = lines[1:]
    if len(body) < min_rows:
        raise WaveError("%s: %d rows, fewer than %d" % (path, len(body), min_rows))
    ncol = len(header)
    try:
        data = np.loadtxt([ln for _, ln in body], dtype=float, comments=None, ndmin=2)
    except ValueError:
        data = None
    if data is None or data.shape != (len(body), ncol):
        raise WaveError("%s: %s" % (path, _find_bad_line(body, ncol) or "garbled data"))
    if not np.all(np.isfinite(data)):
        r = int(np.argwhere(~np.isfinite(data))[0][0])
        raise WaveError("%s: line %d holds a non-finite number" % (path, body[r][0]))
    t = data[:, 0]
    dt = np.diff(t)
    if np.any(dt < 0):
        r = int(np.argmax(dt < 0)) + 1
        raise WaveError("%s: time decreases at line %d" % (path, body[r][0]))
    keep = np.concatenate(([True], dt > 0))
    data = data[keep]
    if data.shape[0] < min_rows:
        raise WaveError("%s: %d distinct time points, fewer than %d" % (path, data.shape[0], min_rows))
    return Waves((name, data[:, j].copy()) for j, name in enumerate(header))


def write_wrdata(path, names, columns):
    """Write columns in the wrdata layout read_wrdata reads (first = time)."""
    cols = [np.asarray(c, dtype=float) for c in columns]
    if len(names) != len(cols) or len({len(c) for c in cols}) != 1:
        raise ValueError("names and columns must match, columns of one length")
    with open(path, "w") as f:
        f.write(" " + " ".join("%-15s" % n for n in names) + "\n")
        fmt = " " + " ".join(["% .15e"] * len(cols))
        f.write("\n".join(fmt % r for r in zip(*(c.tolist() for c in cols))) + "\n")


def osc_column(w):
    """The oscillator's differential output: column osc, v(tp)-v(tn), or tp - tn."""
    for name in ("osc", "v(tp)-v(tn)"):
        if w.has(name):
            return w[name]
    if w.has("tp") and w.has("tn"):
        return w["tp"] - w["tn"]
    raise WaveError("no oscillator column: need osc, or tp and tn (columns: %s)" % " ".join(w.names))


def resolve_input(path):
    """A relative path that does not exist is also looked for in $SIGNOFF_DIR."""
    if not os.path.exists(path) and not os.path.isabs(path):
        d = os.environ.get("SIGNOFF_DIR")
        if d and os.path.exists(os.path.join(d, path)):
            return os.path.join(d, path)
    return path


def format_figures(figures):
    """Lines ``name = number`` (six significant digits, positional notation,
    at most nine decimals; integers as integers); raises MeasureError on a
    non-finite value."""
    out = []
    for name, value in figures:
        if isinstance(value, (bool, np.bool_)):
            value = int(value)
        if isinstance(value, (int, np.integer)):
            out.append("%s = %d" % (name, int(value)))
            continue
        value = float(value)
        if not math.isfinite(value):
            raise MeasureError("figure %s is not finite" % name)
        # six significant digits, never in exponent form; below 1e-3, nine decimals
        if abs(value) >= 1e-3:
            txt = np.format_float_positional(value, precision=6, unique=False, fractional=False, trim="-")
        else:
            txt = np.format_float_positional(value, precision=9, unique=False, fractional=True, trim="-")
        if txt in ("-0", "-0."):
            txt = "0"
        out.append("%s = %s" % (name, txt))
    return out


def run_cli(func, argv=None):
    """Run a CLI body that returns [(name, value)]; print them, or exit 2.

    Every figure is formatted before any is printed, so a failure prints no
    figure. Errors go to standard error as ``error: ...``.
    """
    try:
        figures = func(argv)
        lines = format_figures(figures)
    except MeasureError as e:
        sys.stderr.write("error: %s\n" % e)
        return 2
    except Exception as e:  # a failure of the measurement itself: still no figure
        tb = traceback.extract_tb(e.__traceback__)[-1]
        sys.stderr.write("error: unexpected %s in %s line %d: %s\n"
                         % (type(e).__name__, os.path.basename(tb.filename), tb.lineno, e))
        return 2
    for ln in lines:
        print(ln)
    return 0


def _main(argv=None):
    import argparse
    p = argparse.ArgumentParser(prog="python3 -m meas.wave", description="Check a wrdata file.")
    p.add_argument("file")
    a = p.parse_args(argv)

    def body(_):
        w = read_wrdata(resolve_input(a.file))
        t = w.time
        sys.stderr.write("columns: %s\nrows: %d\ntime: %.6g to %.6g s\n"
                         % (" ".join(w.names), len(t), t[0], t[-1]))
        return []
    return run_cli(body)


if __name__ == "__main__":
    sys.exit(_main())
