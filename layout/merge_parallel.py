"""Merge parallel MOS devices of a flat extracted netlist into one device with m=N.

    python3 layout/merge_parallel.py IN.spice OUT.spice

The drawn pump's mirror arrays are unit cells, one device each in Magic's
extraction (1320 MOS devices); the pump bench costs about one device evaluation
a device, so the netlist it simulates joins the devices that are truly in
parallel: the same model, w, l and other sizes, the same gate and bulk, and
the same pair of source/drain nets (either way round). The joined device gets
m = the sum of the members' m, written as both m=N (ngspice's instance
multiplier) and mult=N (the kit's own: its mismatch terms scale as
1/sqrt(l*w*mult), so a leg written with m alone would draw one unit cell's
threshold sigma for the whole leg in a mismatch run), and diffusion areas and perimeters such that m
times each equals the members' total on that net. That matters: Magic puts
all of a net's diffusion on one device of the net and 0 on the others, and
Magic's own `ext2spice merge` keeps that lump and multiplies it by m again.
Capacitors, resistors and every other line pass unchanged. A device line that
can't be read stops the run.
"""
import re
import sys

AREA_KEYS = ("ad", "as", "pd", "ps")
NUM = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")
SCALE = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


class NetlistError(ValueError):
    pass


def number(text):
    """A SPICE number with an optional scale suffix ('1.3k' is 1300)."""
    m = NUM.match(text.strip())
    if not m:
        raise NetlistError(f"not a number: {text!r}")
    suffix = m.group(2).lower()
    if suffix.startswith("meg"):
        scale = SCALE["meg"]
    elif suffix == "":
        scale = 1.0
    elif suffix[0] in SCALE:
        scale = SCALE[suffix[0]]
    else:
        raise NetlistError(f"unknown scale in {text!r}")
    return float(m.group(1)) * scale


def is_mos(model):
    return "fet" in model.lower()


def parse_device(line):
    """(name, nodes[4], model, params dict of str) of a four-terminal X line."""
    words = line.split()
    pos = [w for w in words if "=" not in w]
    kv = [w for w in words if "=" in w]
    if len(pos) != 6:
        raise NetlistError(f"a MOS device needs 4 nets and a model: {line!r}")
    params = {}
    for w in kv:
        k, v = w.split("=", 1)
        if not v:
            raise NetlistError(f"empty value in {line!r}")
        params[k.lower()] = v
    for k in ("w", "l"):
        if k not in params:
            raise NetlistError(f"no {k}= in {line!r}")
        number(params[k])
    return pos[0], pos[1:5], pos[5], params


def fmt(x):
    return f"{x:.6g}"


def merge(lines):
    """Merged netlist lines; the device count before and after."""
    joined = []
    for raw in lines:
        line = raw.rstrip("\n")
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    if not any(l.lower().startswith(".subckt") for l in joined):
        raise NetlistError("no .subckt in the netlist")
    out = []
    groups = {}
    before = 0
    for line in joined:
        words = line.split()
        if not words or not words[0][:1].lower() == "x":
            out.append(line)
            continue
        pos = [w for w in words if "=" not in w]
        if len(pos) < 2 or not is_mos(pos[-1]):
            out.append(line)
            continue
        name, nodes, model, params = parse_device(line)
        d, g, s, b = nodes
        m = number(params.get("m", params.get("mult", "1")))
        if m <= 0 or m != int(m):
            raise NetlistError(f"m must be a positive whole number: {line!r}")
        before += int(m)
        sizes = tuple(sorted((k, fmt(number(v))) for k, v in params.items()
                             if k not in AREA_KEYS + ("m", "mult")))
        key = (model, g, b, frozenset((d, s)), sizes)
        areas = {k: number(params.get(k, "0")) for k in AREA_KEYS}
        if key not in groups:
            groups[key] = {"name": name, "d": d, "s": s, "g": g, "b": b,
                           "model": model, "sizes": sizes, "m": 0,
                           "a": {}, "p": {}}
            out.append(key)
        grp = groups[key]
        grp["m"] += int(m)
        # diffusion on each net: the device's values count m times
        grp["a"][d] = grp["a"].get(d, 0.0) + m * areas["ad"]
        grp["a"][s] = grp["a"].get(s, 0.0) + m * areas["as"]
        grp["p"][d] = grp["p"].get(d, 0.0) + m * areas["pd"]
        grp["p"][s] = grp["p"].get(s, 0.0) + m * areas["ps"]
    result = []
    after = 0
    for item in out:
        if not isinstance(item, tuple):
            result.append(item)
            continue
        grp = groups[item]
        n = grp["m"]
        after += 1
        d, s = grp["d"], grp["s"]
        if d == s:
            ad = as_ = grp["a"][d] / (2 * n)
            pd = ps = grp["p"][d] / (2 * n)
        else:
            ad, as_ = grp["a"][d] / n, grp["a"][s] / n
            pd, ps = grp["p"][d] / n, grp["p"][s] / n
        sizes = " ".join(f"{k}={v}" for k, v in grp["sizes"])
        result.append(f"{grp['name']} {d} {grp['g']} {s} {grp['b']} {grp['model']} "
                      f"ad={fmt(ad)} pd={fmt(pd)} as={fmt(as_)} ps={fmt(ps)} {sizes} mult={n} m={n}")
    return result, before, after


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: merge_parallel.py IN.spice OUT.spice")
    with open(argv[1]) as f:
        lines = f.readlines()
    result, before, after = merge(lines)
    with open(argv[2], "w") as f:
        f.write("\n".join(result) + "\n")
    print(f"{argv[2]}: {before} MOS devices joined into {after}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except NetlistError as e:
        raise SystemExit(f"merge_parallel: {e}")
