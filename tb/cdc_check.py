#!/usr/bin/env python3
"""The logic's clock-domain crossings, read from the netlist (not from timing).

Yosys reads the sources (read_slang, hierarchy kept for the instance map),
then `proc; flatten; memory; opt_clean` and writes the netlist as JSON. This
check then works bit by bit on that netlist:

* Every flop (a cell with a CLK port) gets a clock domain from what drives its
  CLK bit: an input port of CLOCK_PORTS on the edge given there (clk_ref
  rising: "clk_ref", clk_ref falling: "clk_ref_fall", fb rising: "fb", fb
  falling: "fb_fall"), or the Q of the logic's divider, a flop on clk_ref's
  rising edge whose D is its own Q inverted (its Q rising: "clk", the
  reference / 2). Anything else (a clock
  through logic, a constant, a latch, another edge) has no domain: fail.
* Every data input port has the domain that INPUT_DOMAINS gives it; a port
  that reaches a flop and is not listed has none: fail.
* A flop's synchronous inputs (D, and EN or SRST where the cell has them) are
  traced back through the combinational cells (every output bit of a cell
  taken as depending on every input bit: the cone is never smaller than the
  real one) to flop outputs and input ports. A source whose domain differs
  from the flop's is a crossing. It passes only when
  - the flop is the first stage of a sync2 instance (one bit wide, or
    listed in SYNC_BUSES as a Gray-coded count or a quasi-static word, with
    its reason) whose two stages are flops on one receiving clock, the
    second's D the first's Q with nothing between them and nothing else
    reading the first's Q, the first's D a wire from one source flop or
    input port (no logic before the synchroniser, which could glitch), and
    the source in another domain than the receiving one; or
  - it is one of CROSSINGS (source, flop, the reason), the check's own list
    of crossings that are not synchronised: each named and argued there
    (the list holds for the asynchronous inputs below as well).
* Asynchronous inputs (ALOAD, ARST, SET, CLR): traced the same way. A source
  flop must be in the flop's own domain (its own reset_sync), except into a
  reset_sync instance's two flops, which take a reset from any domain (they
  assert it at once and release it on their own clock's second edge: the
  crossing is reported as that reset synchroniser's); the asynchronous
  reset port (ASYNC_RESETS) may clear a reset_sync instance's flops
  directly, or a flop listed in RESET_DIRECT with its reason. The
  asynchronous load value (AD) must be a constant. Each reset_sync instance
  must be two flops on one clock, a constant into the first, the first into
  the second.
* Every sync2 instance found is checked as above even where nothing crosses
  into it: a stage missing (one flop), stages on two clocks, or a first
  stage whose every source is in its own domain (the synchroniser clocked
  from the sending domain) fails.

Usage: python3 tb/cdc_check.py [--top pll_ctrl] [--work DIR] [FILE.sv ...]
(default: the Makefile's LOGIC_RTL). Prints each flop count a domain, each
crossing with its verdict, then `cdc_crossings = N` and `cdc_errors = N`.
Exit 0 with no error; 1 with an error found; 2 when the check can't run
(Yosys missing or failing, an unreadable netlist, an unknown cell): never a
pass.
"""
import argparse
import fnmatch
import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# clock input ports: (port, CLK_POLARITY) -> domain
CLOCK_PORTS = {("clk_ref", 1): "clk_ref", ("clk_ref", 0): "clk_ref_fall", ("fb", 1): "fb",
               ("fb", 0): "fb_fall"}
# the divider's output: (its own clock's domain, polarity on its Q) -> domain
DIVIDED = {("clk_ref", 1): "clk"}

# data input ports -> domain (rtl/pll_ctrl.sv's header, the specification)
INPUT_DOMAINS = {
    "psel": "clk", "penable": "clk", "pwrite": "clk", "paddr": "clk", "pwdata": "clk",
    # the APB port is synchronous to the logic's clock (the master runs on pclk)
    "lock_smp": "clk_ref",
    # the retiming flop's output, clocked by the reference's rising edge
}
# a clock port read as data: its rising edge's domain
CLOCK_DATA = {"clk_ref": "clk_ref", "fb": "fb"}
ASYNC_RESETS = {"rst_n"}  # asynchronous, active low: only into asynchronous pins

SYNC_MODULE = "sync2"
RESET_SYNC_MODULE = "reset_sync"

# Crossings that are not synchronised: (source, source domain, destination
# flop pattern, destination domain, kind, reason). The source is an input
# port's name or a flop's register name (the RTL's name of the signal it
# drives, hierarchy joined by dots); the destination pattern matches a flop's
# register name (fnmatch). Kind "quasi-static": the source changes only while
# the destination does not use it (the RTL's header says when). Kind
# "related": both clocks come from clk_ref with a fixed phase (clk_ref's two
# edges, and clk made from its rising edge by one flop), and the flow times
# the path as one of half a reference period (flow/constraint.sdc); or both
# are fb's two edges, a half-period path of fb's own clock. A listed
# crossing may end on a synchronous input, or (a reset released on a related
# edge) on an asynchronous one.
CROSSINGS = [
    ("lock_smp", "clk_ref", "out_win_ref", "clk_ref_fall", "related",
     "rtl/pll_ctrl.sv: the retiming flop's output, moved 0.16 to 0.29 ns after clk_ref's rising edge, "
     "is sampled on clk_ref's falling edge half a period later (an input delay on clk_ref in the flow)"),
    ("out_win_ref", "clk_ref_fall", "*", "clk", "related",
     "rtl/pll_ctrl.sv, rtl/sequencer.sv: the sequencer's alignment (its cnt and ph, and slip into the "
     "band register) reads out_win_ref on clk's rising edge, which follows clk_ref's rising edge by one "
     "flop, half a reference period after clk_ref's falling edge wrote it (clk a generated clock of "
     "clk_ref in the flow)"),
    ("u_ssc.u_dsm.ph_adv", "fb", "u_ssc.ph_adv", "fb_fall", "related",
     "rtl/ssc_ctrl.sv: the modulator's request, formed on fb's rising edge, registered once more on fb's "
     "falling edge half a period later (the outputs to the phase-switching stage): a half-period path of "
     "fb's own clock, timed as such in the flow"),
    ("u_ssc.u_dsm.ph_n", "fb", "u_ssc.ph_n", "fb_fall", "related",
     "rtl/ssc_ctrl.sv: as ph_adv, the request's step count"),
    ("u_ssc.u_fb_rst.rst_n_sync", "fb", "u_ssc.ph_*", "fb_fall", "related",
     "rtl/ssc_ctrl.sv: the fb domain's reset clears the falling-edge output flops with the domain (at once "
     "while the divider is held); its release, just after fb's rising edge, reaches them half a period "
     "before their next edge (a recovery path of fb's own clock)"),
]

# sync2 instances of more than one bit: each bit is synchronised alone, so a
# word arrives whole only when one bit changes at a time (a Gray-coded
# count) or when it does not change while it is sampled (a quasi-static
# word): instance -> (kind, reason); a wider sync2 not listed here fails.
SYNC_BUSES = {
    "u_search.u_sync": ("gray",
                        "rtl/band_search.sv: the feedback count in a Gray-coded register, one bit changes an fb "
                        "edge, so each sample is the count just before or just after that edge"),
    "u_ssc.u_sync_cfg": ("quasi-static",
                         "rtl/ssc_ctrl.sv, crossing 3: the latched configuration (qs_ssc, qs_period, qs_inc, "
                         "qs_word) changes only while dsm_on is low and has been for T_DROP cycles, and is "
                         "constant from two clk cycles before dsm_on rises until T_DROP cycles after it falls; "
                         "fb's domain uses the synchroniser's output only while u_sync_on's output is high"),
}

# flops cleared by the asynchronous reset port directly, outside a reset_sync
RESET_DIRECT = {
    "clk": "rtl/pll_ctrl.sv: the divider flop that makes clk has no clock of its own to synchronise to",
    "out_win_ref": "rtl/pll_ctrl.sv: its first sample after the release only matters in ACQUIRE, long after",
}

ASYNC_PORTS = {"ALOAD", "AD", "ARST", "SET", "CLR"}
FLOP_TYPES = {"$dff", "$dffe", "$adff", "$adffe", "$aldff", "$aldffe", "$sdff", "$sdffe", "$sdffce",
              "$dffsr", "$dffsre"}
COMB_TYPES = {"$not", "$pos", "$neg", "$and", "$or", "$xor", "$xnor", "$reduce_and", "$reduce_or",
              "$reduce_xor", "$reduce_xnor", "$reduce_bool", "$logic_not", "$logic_and", "$logic_or",
              "$shl", "$shr", "$sshl", "$sshr", "$shift", "$shiftx", "$lt", "$le", "$eq", "$ne",
              "$eqx", "$nex", "$ge", "$gt", "$add", "$sub", "$mul", "$div", "$mod", "$divfloor",
              "$modfloor", "$pow", "$mux", "$pmux", "$bmux", "$demux", "$bwmux", "$concat", "$slice",
              "$lut", "$sop", "$buf"}
IGNORED_TYPES = {"$scopeinfo"}


_DRIVER = re.compile(r"(?:\$flatten(.*)\.)?\$driver\$(.*)")


class CheckError(Exception):
    """The check can't run: a tool, a file or a netlist it can't read."""


def logic_rtl(root=ROOT):
    mk = (Path(root) / "Makefile").read_text()
    m = re.search(r"^LOGIC_RTL\s*:=\s*(.+)$", mk, re.M)
    if not m:
        raise CheckError("no LOGIC_RTL list in the Makefile")
    files = [str(Path(root) / f) for f in m.group(1).split()]
    for f in files:
        if not Path(f).is_file():
            raise CheckError(f"missing source {f}")
    return files


def run_yosys(files, top, work):
    if shutil.which("yosys") is None:
        raise CheckError("yosys not found")
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    hier, flat = work / "cdc_hier.json", work / "cdc_flat.json"
    for p in (hier, flat):
        if p.exists():
            p.unlink()
    script = (f"read_slang --keep-hierarchy {' '.join(files)} --top {top}; hierarchy -top {top}; proc; "
              f"write_json {hier}; flatten; memory; opt_clean; write_json {flat}")
    r = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True)
    (work / "cdc_yosys.log").write_text(script + "\n" + r.stdout + r.stderr)
    if r.returncode != 0:
        raise CheckError(f"yosys failed ({r.returncode}):\n{(r.stdout + r.stderr)[-3000:]}")
    try:
        return json.loads(hier.read_text()), json.loads(flat.read_text())
    except (OSError, json.JSONDecodeError) as e:
        raise CheckError(f"yosys wrote no readable netlist: {e}") from e


def instances(hier, top):
    """Instance path -> module name (without slang's $suffix), below top."""
    mods = hier.get("modules", {})
    if top not in mods:
        raise CheckError(f"no module {top} in the netlist")
    out = {}

    def walk(mname, prefix):
        for cname, c in mods[mname]["cells"].items():
            t = c["type"]
            if t in mods:
                path = prefix + cname.lstrip("\\")
                out[path] = t.split("$", 1)[0]
                walk(t, path + ".")
    walk(top, "")
    return out


def analyse(hier, flat, top):
    """Return (crossings, errors, domains): crossings as dicts, errors as strings."""
    mod = flat.get("modules", {}).get(top)
    if mod is None or len(flat["modules"]) != 1:
        raise CheckError(f"the flattened netlist is not the one module {top}")
    inst = instances(hier, top)
    errors = []

    # bit -> names (public netnames, dots for hierarchy)
    bitnames = {}
    netbits = {}
    for n, v in mod["netnames"].items():
        if n.startswith("$"):
            continue
        netbits[n] = v["bits"]
        for i, b in enumerate(v["bits"]):
            if isinstance(b, int):
                bitnames.setdefault(b, []).append((n, i, len(v["bits"])))
    port_of_bit = {}
    for pn, p in mod["ports"].items():
        for i, b in enumerate(p["bits"]):
            if isinstance(b, int) and p["direction"] == "input":
                port_of_bit[b] = (pn, i)

    # drivers: bit -> (cell, kind); comb cell inputs
    driver = {}
    flops = {}
    readers = {}
    for cn, c in mod["cells"].items():
        t = c["type"]
        if t in IGNORED_TYPES:
            continue
        conns, dirs = c["connections"], c.get("port_directions", {})
        if t in FLOP_TYPES:
            flops[cn] = c
            for b in conns["Q"]:
                if isinstance(b, int):
                    driver[b] = ("flop", cn)
        elif t in COMB_TYPES:
            for port, bits in conns.items():
                if dirs.get(port) == "output":
                    for b in bits:
                        if isinstance(b, int):
                            driver[b] = ("comb", cn)
        else:
            raise CheckError(f"cell {cn} of type {t}: neither a flop nor known logic "
                             f"(a latch or memory has no clock domain here)")
        for port, bits in conns.items():
            if dirs.get(port, "input") == "input":
                for b in bits:
                    if isinstance(b, int):
                        readers.setdefault(b, []).append((cn, port))

    def reg_name(cn):
        """A flop's register name: the RTL signal it drives, in its own scope.
        The frontend names a flop `$driver$SIGNAL`, with `$flatten\\SCOPE.`
        in front once flattened; another name falls back to the shallowest
        public net on its Q (a port's name below it is deeper)."""
        m = _DRIVER.fullmatch(cn)
        if m:
            scope = (m.group(1) or "").replace("\\", "")
            return (scope + "." if scope else "") + m.group(2).replace("\\", "")
        names = set()
        for b in flops[cn]["connections"]["Q"]:
            for n, _, _ in bitnames.get(b, []):
                names.add(n)
        if not names:
            return cn
        return sorted(names, key=lambda n: (n.count("."), n))[0]

    def bit_label(b):
        if b in port_of_bit:
            pn, i = port_of_bit[b]
            return pn
        k = driver.get(b)
        if k and k[0] == "flop":
            return reg_name(k[1])
        return f"bit {b}"

    # ---- domains ----
    domain = {}
    for cn, c in flops.items():
        clkb = c["connections"]["CLK"]
        pol = int(c["parameters"]["CLK_POLARITY"], 2) & 1
        d = None
        if len(clkb) == 1 and isinstance(clkb[0], int):
            b = clkb[0]
            if b in port_of_bit:
                d = CLOCK_PORTS.get((port_of_bit[b][0], pol))
            elif driver.get(b, ("", ""))[0] == "flop":
                div = driver[b][1]
                dc = flops[div]
                dclk = dc["connections"]["CLK"]
                dpol = int(dc["parameters"]["CLK_POLARITY"], 2) & 1
                toggles = False
                dd = dc["connections"]["D"]
                if len(dd) == 1 and driver.get(dd[0], ("", ""))[0] == "comb":
                    inv = mod["cells"][driver[dd[0]][1]]
                    toggles = inv["type"] in ("$not", "$logic_not") and inv["connections"]["A"] == [b]
                if toggles and len(dclk) == 1 and dclk[0] in port_of_bit:
                    src = CLOCK_PORTS.get((port_of_bit[dclk[0]][0], dpol))
                    d = DIVIDED.get((src, pol))
        if d is None:
            errors.append(f"flop {reg_name(cn)}: no clock domain (clock bit {clkb}, "
                          f"{'rising' if pol else 'falling'} edge)")
            d = "?"
        domain[cn] = d

    def cone(bits):
        """Sources (flop cell or ('port', name) or const) of bits, through comb cells."""
        seen, srcs, stack = set(), set(), [b for b in bits]
        while stack:
            b = stack.pop()
            if not isinstance(b, int):
                continue  # a constant
            if b in seen:
                continue
            seen.add(b)
            if b in port_of_bit:
                srcs.add(("port", port_of_bit[b][0]))
                continue
            k = driver.get(b)
            if k is None:
                srcs.add(("undriven", b))
                continue
            if k[0] == "flop":
                srcs.add(("flop", k[1]))
                continue
            c = mod["cells"][k[1]]
            for port, pb in c["connections"].items():
                if c["port_directions"].get(port) == "input":
                    stack.extend(pb)
        return srcs

    def src_domain(s):
        kind, x = s
        if kind == "flop":
            return domain[x]
        if kind == "port":
            if x in INPUT_DOMAINS:
                return INPUT_DOMAINS[x]
            if x in ASYNC_RESETS:
                return "async"
            return CLOCK_DATA.get(x)
        return None

    def src_name(s):
        return reg_name(s[1]) if s[0] == "flop" else (s[1] if s[0] == "port" else f"undriven bit {s[1]}")

    # ---- synchronisers ----
    first_stage = {}   # flop bit (cell, index) -> sync instance
    flop_bit_of = {}   # Q bit -> (cell, index)
    for cn, c in flops.items():
        for i, b in enumerate(c["connections"]["Q"]):
            if isinstance(b, int):
                flop_bit_of[b] = (cn, i)
    syncs = sorted(p for p, m in inst.items() if m == SYNC_MODULE)
    resets = sorted(p for p, m in inst.items() if m == RESET_SYNC_MODULE)
    sync_ok = {}
    for s in syncs:
        meta, q = netbits.get(f"{s}.meta"), netbits.get(f"{s}.q")
        bad = []
        if meta is None or q is None:
            bad.append((None, "no two stages (meta and q)"))
        else:
            for j, (mb, qb) in enumerate(zip(meta, q)):
                if mb not in flop_bit_of or qb not in flop_bit_of:
                    bad.append((j, "a stage is not a flop (one stage)"))
                    continue
                mc, mi = flop_bit_of[mb]
                qc, qi = flop_bit_of[qb]
                if flops[qc]["connections"]["D"][qi] != mb:
                    bad.append((j, "the second stage's D is not the first stage's Q (one stage, or logic between)"))
                if domain[mc] != domain[qc]:
                    bad.append((j, f"stages on two clocks ({domain[mc]}, {domain[qc]})"))
                others = [r for r in readers.get(mb, []) if r != (qc, "D")]
                if others:
                    bad.append((j, f"the first stage's Q read elsewhere ({others[0][0]})"))
                first_stage[(mc, mi)] = s
                dsrc = cone([flops[mc]["connections"]["D"][mi]])
                doms = {src_domain(x) for x in dsrc}
                if doms and doms <= {domain[mc]}:
                    bad.append((j, f"clocked from the sending domain ({domain[mc]})"))
        if meta is not None and len(meta) > 1 and s not in SYNC_BUSES:
            bad.append((None, f"{len(meta)} bits, not listed in SYNC_BUSES as a Gray-coded count or a "
                              f"quasi-static word"))
        by_msg = {}
        for j, msg in bad:
            by_msg.setdefault(msg, []).append(j)
        for msg, js in by_msg.items():
            where = "" if js == [None] else f" (bit {', '.join(str(j) for j in js)})"
            errors.append(f"synchroniser {s}: {msg}{where}")
        sync_ok[s] = not bad

    reset_flops = {}   # flop cell -> reset_sync instance
    for r in resets:
        r1, r2 = netbits.get(f"{r}.r1"), netbits.get(f"{r}.rst_n_sync")
        if not (r1 and r2 and len(r1) == len(r2) == 1 and r1[0] in flop_bit_of and r2[0] in flop_bit_of):
            errors.append(f"reset synchroniser {r}: no two stages (r1 and rst_n_sync)")
            continue
        c1, c2 = flop_bit_of[r1[0]][0], flop_bit_of[r2[0]][0]
        if flops[c2]["connections"]["D"] != r1 or domain[c1] != domain[c2] or \
                any(isinstance(b, int) for b in flops[c1]["connections"]["D"]):
            errors.append(f"reset synchroniser {r}: not two flops on one clock, a constant into the first "
                          f"and the first into the second")
        reset_flops[c1] = r
        reset_flops[c2] = r

    # ---- crossings ----
    crossings = []
    for cn, c in sorted(flops.items(), key=lambda kv: reg_name(kv[0])):
        rd = domain[cn]
        conns = c["connections"]
        dbits = conns["D"]
        for i, db in enumerate(dbits):
            sync_bits = [db]
            for port in conns:
                if port not in ASYNC_PORTS and port not in ("CLK", "D", "Q"):
                    sync_bits.extend(conns[port])
            for s in sorted(cone(sync_bits), key=str):
                sd = src_domain(s)
                if sd == rd:
                    continue
                x = {"source": src_name(s), "source_domain": sd, "dest": reg_name(cn), "dest_domain": rd,
                     "bit": i}
                if sd is None:
                    x["verdict"] = "error: the source has no domain"
                elif sd == "async":
                    x["verdict"] = "error: the asynchronous reset into a synchronous input"
                elif (cn, i) in first_stage:
                    syn = first_stage[(cn, i)]
                    direct = driver.get(db, ("", ""))[0] == "flop" or db in port_of_bit
                    if not direct:
                        x["verdict"] = f"error: logic before synchroniser {syn}'s first stage"
                    elif not sync_ok[syn]:
                        x["verdict"] = f"error: synchroniser {syn} refused (its own line says why)"
                    else:
                        x["verdict"] = f"synchroniser {syn}"
                else:
                    hit = [cr for cr in CROSSINGS if cr[0] == x["source"] and cr[1] == sd and cr[3] == rd
                           and fnmatch.fnmatchcase(x["dest"], cr[2])]
                    x["verdict"] = f"listed ({hit[0][4]})" if hit else "error: unlisted crossing"
                crossings.append(x)
        # asynchronous inputs
        for port in sorted(ASYNC_PORTS & set(conns)):
            if port == "AD":
                if any(isinstance(b, int) for b in conns[port]):
                    errors.append(f"flop {reg_name(cn)}: its asynchronous load value is not a constant")
                continue
            for s in sorted(cone(conns[port]), key=str):
                sd = src_domain(s)
                if s[0] == "port" and s[1] in ASYNC_RESETS:
                    if cn in reset_flops or reg_name(cn) in RESET_DIRECT:
                        continue
                    errors.append(f"flop {reg_name(cn)}: cleared by {s[1]} directly, outside a reset_sync "
                                  f"and not listed")
                elif sd != rd:
                    x = {"source": src_name(s), "source_domain": sd, "dest": reg_name(cn), "dest_domain": rd,
                         "bit": port}
                    if sd is None:
                        x["verdict"] = "error: the source has no domain"
                    elif cn in reset_flops and s[0] == "flop":
                        x["verdict"] = f"reset synchroniser {reset_flops[cn]}"
                    else:
                        hit = [cr for cr in CROSSINGS if cr[0] == x["source"] and cr[1] == sd and cr[3] == rd
                               and fnmatch.fnmatchcase(x["dest"], cr[2])]
                        x["verdict"] = f"listed ({hit[0][4]})" if hit else "error: a reset from another domain"
                    crossings.append(x)
    # one entry a (source, destination, verdict)
    merged = {}
    for x in crossings:
        k = (x["source"], x["dest"], x["source_domain"], x["dest_domain"], x["verdict"])
        merged.setdefault(k, []).append(x["bit"])
    out = [{"source": k[0], "dest": k[1], "source_domain": k[2], "dest_domain": k[3], "verdict": k[4],
            "bits": v} for k, v in merged.items()]
    errors.extend(f"{x['source']} ({x['source_domain']}) -> {x['dest']} ({x['dest_domain']}): {x['verdict']}"
                  for x in out if x["verdict"].startswith("error"))
    doms = {}
    for cn in flops:
        doms[domain[cn]] = doms.get(domain[cn], 0) + len(flops[cn]["connections"]["Q"])
    return out, errors, doms


def check(files, top, work):
    hier, flat = run_yosys(files, top, work)
    return analyse(hier, flat, top)


def main(argv=None):
    ap = argparse.ArgumentParser(description="Slorq logic: clock-domain crossing check")
    ap.add_argument("files", nargs="*")
    ap.add_argument("--top", default="pll_ctrl")
    ap.add_argument("--work", default=str(ROOT / "build" / "cdc"))
    a = ap.parse_args(argv)
    try:
        files = a.files or logic_rtl()
        crossings, errors, doms = check(files, a.top, a.work)
    except (CheckError, OSError, KeyError, ValueError) as e:
        print(f"cdc_check: error: {e}", file=sys.stderr)
        return 2
    for d, n in sorted(doms.items()):
        print(f"# domain {d}: {n} flop bits")
    for x in crossings:
        print(f"# crossing {x['source']} ({x['source_domain']}) -> {x['dest']} ({x['dest_domain']}), "
              f"{len(x['bits'])} bit(s): {x['verdict']}")
    for e in errors:
        print(f"FAIL: cdc: {e}")
    print(f"cdc_crossings = {len(crossings)}")
    print(f"cdc_errors = {len(errors)}")
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
