"""The front door behind the Makefile: build every slice, then check it.

  python -m umbrellapad.flow build [CELL ...]
  python -m umbrellapad.flow check [CELL ...]

Cells run in parallel up to nproc; every step prints progress and time."""
import argparse
import json
import os
import re
import shutil
import sys
import time
from concurrent.futures import ProcessPoolExecutor

from . import ROOT, InputError
from . import slices, tools

BUILD = os.path.join(ROOT, "build")
CELLS_OUT = os.path.join(BUILD, "cells")


def log(msg):
    print(msg, flush=True)


def _jobs():
    return max(1, len(os.sched_getaffinity(0)))   # the cores this process may use


# ---------------------------------------------------------------- build
def build_one(cell):
    t0 = time.time()
    slices.generate(cell, os.path.join(CELLS_OUT, cell))
    return cell, time.time() - t0


def build(cells):
    from .config import Rules
    from .kitcheck import require_consistent
    require_consistent(Rules())
    os.makedirs(CELLS_OUT, exist_ok=True)
    n = len(cells)
    t0 = time.time()
    with ProcessPoolExecutor(_jobs()) as ex:
        for k, (cell, dt) in enumerate(ex.map(build_one, cells), 1):
            log(f"[build {k}/{n}] {cell}: generated in {dt:.1f} s")
    log(f"[build] {n} slices in {time.time() - t0:.1f} s")
    from .lef import write_views
    write_views(cells)


def build_all():
    """`make`: every slice, then the pad cells built on them, then the library views
    (build/lib/: merged LEF with the sites, CDL, Verilog, the ring recipe)."""
    from . import iocells, ioviews
    build(slices.cell_names())
    iocells.build()
    ioviews.write_verilog(iocells.names(), committed=False)
    for p in ioviews.write_library():
        log(f"[build] {os.path.relpath(p, ROOT)}")


# ---------------------------------------------------------------- checks
def magic_checks(cell):
    """Magic full DRC, LVS extraction, and R+C extraction for simulation."""
    d = os.path.join(CELLS_OUT, cell)
    t0 = time.time()
    # extraction before the full DRC: Magic 8.3.629 extracts no thick-oxide nfet
    # (mvnfet) after a drc(full) check of the same cell in the same session
    txt = tools.magic(f"""load {cell}
select top cell
extract do local
extract all
ext2spice lvs
ext2spice -o {cell}_lvs.spice
""" + tools.MAGIC_DRC + "quit -noprompt\n", d, "magic_drc_lvs")
    drc, why = tools.drc_result(txt, f"{d}/magic_drc_lvs.log")
    rc = os.path.join(d, "rc")
    shutil.rmtree(rc, ignore_errors=True)
    os.makedirs(rc)
    rc_extract(cell, d, rc)
    if not os.path.exists(os.path.join(rc, f"{cell}_rc.spice")):
        raise tools.ToolError(f"{cell}: RC extraction wrote no netlist")
    net = os.path.join(rc, f"{cell}_rc.spice")
    canonical_netlist(net)
    full = os.path.join(rc, f"{cell}_rc_full.spice")
    os.replace(net, full)
    merge_small_r(full, net)
    return dict(magic_drc=drc, magic_why=why, t_magic=time.time() - t0)


RC_DIR = "/tmp/umbrellapad-rc"      # fixed path: see rc_extract

# Magic 8.3: `extresist` reads <cell>.ext and works on the cell under the box; in
# batch mode nothing sets the box until `select top cell`, and without it the
# command prints "Couldn't find def corresponding to box" and writes nothing.
# (`extract do resistance` runs a pass of its own inside `extract all`, on the
# nets its delay test picks, which is why R appeared at all before.)
RC_EXTRACT = """load {cell}
extract all
select top cell
extresist tolerance 10
extresist all
quit -noprompt
"""
RC_NETLIST = """ext2spice lvs
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice extresist on
ext2spice -o {cell}_rc.spice {cell}
quit -noprompt
"""


FLAT_PREP = """gds read {gds}
load {cell}
cellname rename {cell} {cell}_tree
flatten {cell}
load {cell}
save {cell}
quit -noprompt
"""


def rc_extract(cell, d, rc, caps_once=True, gds=None):
    """R+C netlist for simulation: every net gets its resistance network
    (extresist on all nets), each capacitance counted once (ground_caps_once;
    caps_once=False keeps the capacitors as extresist writes them, for the
    extraction check's damaged case).

    Magic's resistance extraction sums parasitics in an order that follows its
    heap addresses, so the last digit of some values changes with address layout
    (and with the length of the working path).  For a reproducible netlist (and so
    a reproducible Liberty) it runs in a fixed folder with address randomization
    off (setarch -R) when the machine allows it, one run per cell at a time."""
    import fcntl
    os.makedirs(RC_DIR, exist_ok=True)
    w = os.path.join(RC_DIR, cell)
    with open(os.path.join(RC_DIR, f"{cell}.lock"), "w") as lk:
        fcntl.flock(lk, fcntl.LOCK_EX)
        shutil.rmtree(w, ignore_errors=True)
        os.makedirs(w)
        if gds:
            # a hierarchical cell (a pad cell): flattened into one .mag first
            shutil.copy(gds, w)
            tools.magic(FLAT_PREP.format(gds=os.path.basename(gds), cell=cell), w, "magic_flat", norandom=True)
        else:
            shutil.copy(os.path.join(d, f"{cell}.mag"), w)
        try:
            txt = tools.magic(RC_EXTRACT.format(cell=cell), w, "magic_rc", norandom=True)
            extresist_ran(txt, os.path.join(w, f"{cell}.ext"), cell, os.path.join(rc, "magic_rc.log"))
            if caps_once:
                ground_caps_once(os.path.join(w, f"{cell}.ext"), os.path.join(w, f"{cell}.res.ext"))
            tools.magic(RC_NETLIST.format(cell=cell), w, "magic_rc_netlist", norandom=True)
        finally:
            for f in os.listdir(w):
                shutil.copy(os.path.join(w, f), rc)
            shutil.rmtree(w, ignore_errors=True)


def extresist_ran(txt, ext, cell, where):
    """extresist must have run and given every net of the .ext (each `node` line;
    a substrate without geometry has none) its network: it logs "Adding  NET"
    per net; "Couldn't find def" means it did nothing."""
    if "Couldn't find def corresponding to box" in txt:
        raise tools.ToolError(f"{cell}: extresist found no cell under the box and extracted nothing; see {where}")
    if len(re.findall(r"^Total Nets: \d+", txt, re.M)) != 1:
        raise tools.ToolError(f"{cell}: extresist printed no net count (one run expected); see {where}")
    added = set(re.findall(r"^Adding  (\S+?)(?:;|$)", txt, re.M))
    with open(ext) as f:
        lines = [_ext_fields(ln) for ln in f]
    # a resistor device's body (e.g. res_generic_po under rpm) is a node of the
    # device, not a wire: it has no network of its own
    bodies = set()
    for f in lines:
        if f[:2] == ["device", "rsubckt"]:
            q = [t for t in f if t.startswith('"')]      # substrate, body, then the ends
            bodies.add(q[1].strip('"'))
    # the passivation opening (Magic's glass, over a bond pad) is a node of no conductor
    nets = [f[1].strip('"') for f in lines if f and f[0] == "node" and f[1].strip('"') not in bodies
            and not (len(f) > 6 and f[6] == "glass")]
    missing = sorted(set(nets) - added)
    if missing or not nets:
        raise tools.ToolError(f"{cell}: extresist gave no network to {', '.join(missing) or 'any net'}; "
                              f"see {where}")
    return len(nets)


def _ext_fields(ln):
    """Split a .ext line, keeping quoted names whole."""
    return re.findall(r'"[^"]*"|\S+', ln)


def ground_caps_once(ext, res_ext):
    """Count every capacitance once in the R+C netlist.

    extresist reads no substrate capacitance from the .ext: the capacitance it
    spreads over a net's new nodes ("rnode", in proportion to their area) is the
    sum of the net's coupling capacitors, moved to the substrate.  ext2spice then
    writes the rnode capacitors to the substrate, keeps the net's own substrate
    capacitance on the node that kept the net's name, and keeps every coupling
    capacitor too: each coupling is counted three times (once as itself, once to
    ground at each end) and the substrate part stays lumped.

    Here, for every net with a network, the rnode capacitors are rescaled to sum
    to the net's substrate capacitance (so it is spread by area along the net),
    and that lumped substrate capacitance is taken off the node line; the
    coupling capacitors stay, once, between the nets' named nodes.  Per net the
    totals then equal Magic's plain C extraction of the same layout."""
    with open(ext) as f:
        lines = f.read().splitlines()
    node_c, alias = {}, {}
    for ln in lines:
        f = _ext_fields(ln)
        if f and f[0] in ("node", "substrate"):
            node_c[f[1].strip('"')] = float(f[3])
        elif f and f[0] == "equiv" and len(f) >= 3:
            # another name of a net (a flattened cell's label): extresist may name rnodes by it
            alias[f[2].strip('"')] = f[1].strip('"')
    with open(res_ext) as f:
        rlines = f.read().splitlines()
    spread = {}
    for ln in rlines:
        f = _ext_fields(ln)
        if f and f[0] == "killnode":
            raise tools.ToolError(f"{res_ext}: killnode {f[1]}: a net lost its named node; "
                                  "its coupling capacitors would have no node")
        if f and f[0] == "rnode":
            net = _rc_net(f[1].strip('"'), node_c, res_ext, alias)
            c = float(f[3])
            if c < 0:
                raise tools.ToolError(f"{res_ext}: rnode {f[1]} has negative capacitance {c}")
            spread[net] = spread.get(net, 0.0) + c
    scale = {n: node_c[n] / s for n, s in spread.items() if s > 0}
    out = []
    for ln in rlines:
        f = _ext_fields(ln)
        if f and f[0] == "rnode":
            net = _rc_net(f[1].strip('"'), node_c, res_ext, alias)
            if net in scale:
                f[3] = f"{float(f[3]) * scale[net]:.6g}"
            ln = " ".join(f)
        out.append(ln)
    _write(res_ext, out)
    out = []
    for ln in lines:
        f = _ext_fields(ln)
        if f and f[0] in ("node", "substrate") and f[1].strip('"') in scale:
            f[3] = "0"
            ln = " ".join(f)
        out.append(ln)
    _write(ext, out)
    return {n: node_c[n] for n in scale}


def _rc_net(name, nets, where, alias=None):
    """The net of an extresist node: the net's own name (or another name of it,
    `equiv` in the .ext), or that name with .tK / .nK."""
    alias = alias or {}
    for n in (name, re.sub(r"\.[tn]\d+$", "", name)):
        n = alias.get(n, n)
        if n in nets:
            return n
    raise tools.ToolError(f"{where}: rnode {name!r} belongs to no net of the .ext")


def _write(path, lines):
    tmp = path + ".tmp"
    with open(tmp, "w") as f:
        f.write("\n".join(lines) + "\n")
    os.replace(tmp, path)


def diode_units(ln):
    """Magic writes a diode's area in um^2 x 1e12 and its perimeter in um x 1e6
    (what LVS compares against the CDL); the kit's models, under .option
    scale=1u, read um^2 and um.  The simulation netlist gets the model's units."""
    w = ln.split()
    if len(w) < 4 or not w[0].upper().startswith("X") or "__diode_" not in ln:
        return ln
    out = []
    for tok in w:
        k, _, v = tok.partition("=")
        if k in ("area", "perim") and v:
            tok = f"{k}={float(v) / (1e12 if k == 'area' else 1e6):.6g}"
        out.append(tok)
    return " ".join(out)


def canonical_netlist(path):
    """Magic writes the R+C netlist's elements in a run-dependent order; the
    simulator's numbers then differ in the fourth digit.  Sort the elements by
    their content and renumber them, so the same layout gives the same file."""
    lines = []
    with open(path) as f:
        text = f.read().splitlines()
    for ln in text:
        if ln.startswith("+") and lines:
            lines[-1] += " " + ln[1:].strip()
        else:
            lines.append(ln)
    out, body, notes = [], [], []

    def flush():
        # one numbering per subcircuit (comment lines such as **devattr inside the
        # element list go after it: a name must not repeat within a subcircuit)
        n = {}
        for kind, rest in sorted(body):
            k = n.get(kind, 0)
            n[kind] = k + 1
            out.append(f"{kind}{k} {rest}")
        out.extend(notes)
        body.clear()
        notes.clear()
    for ln in lines:
        ln = diode_units(ln)
        w = ln.split()
        if w and w[0][0].upper() in "RCX" and not w[0].startswith("*"):
            if w[0][0].upper() in "RC" and len(w) == 4:
                w[1:3] = sorted(w[1:3])      # a two-terminal R or C has no direction
            body.append((w[0][0].upper(), " ".join(w[1:])))
        elif body and ln.startswith("*"):
            notes.append(ln)
        else:
            if body:
                flush()
            out.append(ln)
    if body:
        flush()
    tmp = path + ".tmp"
    with open(tmp, "w") as f:
        f.write("\n".join(out) + "\n")
    os.replace(tmp, path)


# Resistors below R_MERGE are merged (their two nodes become one) in the netlist
# the simulations read (<cell>_rc.spice; <cell>_rc_full.spice keeps every one).
# Extraction writes contact and via arrays as meshes of milliohm resistors with
# attofarad nodes; they leave the delay alone (0.5 ohm is under 0.5 % of the
# smallest driver's output resistance) but make every Newton step slow.
# Measured on umb_drv_sr_x4 (593 R): 77 merged, delay within 0.3 %, transition
# and peak within 0.5 %, 1.8x less CPU per transient; tests/test_char.py holds
# the reduced netlist to the full one.
R_MERGE = 0.5


def merge_small_r(src, dst, rmin=R_MERGE):
    """Write dst: src (a canonical R+C netlist) with every resistor below rmin
    merged away.  Subcircuit ports keep their names; a capacitor whose two
    nodes merge is dropped (it no longer holds a charge); elements renumbered."""
    with open(src) as f:
        lines = f.read().splitlines()
    ports = set()
    for ln in lines:
        w = ln.split()
        if w and w[0].lower() == ".subckt":
            ports |= set(w[2:])
    par = {}

    def find(x):
        while par.get(x, x) != x:
            par[x] = par.get(par[x], par[x])
            x = par[x]
        return x
    for ln in lines:
        w = ln.split()
        if w and w[0][0] == "R" and len(w) == 4 and float(w[3]) < rmin:
            a, b = find(w[1]), find(w[2])
            if a != b:
                if b in ports or (a not in ports and b < a):
                    a, b = b, a
                par[b] = a
    out, n = [], {}
    for ln in lines:
        w = ln.split()
        if w and w[0][0] in "RC" and len(w) == 4:
            a, b = sorted((find(w[1]), find(w[2])))
            if a == b or (w[0][0] == "R" and float(w[3]) < rmin):
                continue
            k = n.get(w[0][0], 0)
            n[w[0][0]] = k + 1
            out.append(f"{w[0][0]}{k} {a} {b} {w[3]}")
        elif w and w[0][0] == "X":
            # terminals up to the device (model) name
            t = [i for i, x in enumerate(w) if x.startswith("sky130_")]
            last = t[0] if t else len(w)
            out.append(" ".join([w[0]] + [find(x) for x in w[1:last]] + w[last:]))
        else:
            out.append(ln)
    tmp = dst + ".tmp"
    with open(tmp, "w") as f:
        f.write("\n".join(out) + "\n")
    os.replace(tmp, dst)


def kl_check(cell):
    d = os.path.join(CELLS_OUT, cell)
    t0 = time.time()
    counts = tools.klayout_drc(os.path.join(d, f"{cell}.gds"), cell,
                               os.path.join(d, "klayout_drc.lyrdb"), d)
    return dict(klayout_drc=sum(counts.values()), klayout_why=counts, t_klayout=time.time() - t0)


def lvs_check(cell):
    d = os.path.join(CELLS_OUT, cell)
    ok, out = tools.netgen_lvs(f"{cell}_lvs.spice", os.path.join(slices.cell_dir(cell), f"{cell}.cdl"),
                               cell, d)
    return dict(lvs="match" if ok else "MISMATCH", lvs_report=os.path.relpath(out, ROOT))


def net_check(cell):
    """A slice without devices: netgen has nothing to compare ("no elements ... Not
    checked"), so it gets the net check instead of LVS (umbrellapad.netcheck: the
    supplies distinct, labels on their straps, straps continuous edge to edge, no
    device, no other net), on the sign-off GDS and Magic's extraction of the layout."""
    from . import netcheck
    d = os.path.join(CELLS_OUT, cell)
    with open(os.path.join(d, "layout.json")) as f:
        width = json.load(f)["width"]
    r = netcheck.check(os.path.join(d, f"{cell}.gds"), cell, spice=os.path.join(d, f"{cell}_lvs.spice"),
                       width=width)
    return dict(lvs=None, net_check=r["net_check"], net_errors=r["net_errors"], t_net=r["t_net"])


def is_deviceless(cell):
    """A slice without devices (1.8 V or 3.3 V): net check instead of LVS."""
    return cell in slices.deviceless_names()


def cell_checks(cell):
    r = {"cell": cell}
    r.update(magic_checks(cell))
    r.update(kl_check(cell))
    r.update(net_check(cell) if is_deviceless(cell) else lvs_check(cell))
    return r


STRIP = ["umb_vss", "umb_drv_sym_x1", "umb_drv_sf_x2", "umb_drv_sr_x4", "umb_spacer_5",
         "umb_drv_sym_x4", "umb_drv_sf_x1", "umb_vdd"]
# the input side: clamps, the series resistor and the receivers abutted, with LVS
STRIP_IO = ["umb_vss", "umb_clamp_dio", "umb_sres", "umb_rx_st", "umb_rx_pu", "umb_rx_pd",
            "umb_clamp_ggn", "umb_clamp_rc", "umb_vdd"]


def strip_schematic(name, members, path):
    """The strip's reference: instances of the slices' hand-written CDLs joined by
    abutment (shared VDD / VSS), each slice's signal pins on their own nets."""
    L = [f"* {name}: {len(members)} abutted slices; composed of the hand-written slice CDLs"]
    for m in sorted(set(members)):
        L.append(f".include {os.path.join(slices.cell_dir(m), m + '.cdl')}")
    L.append(f".SUBCKT {name} VDD VSS")
    from .cdl import subckt_pins
    for k, m in enumerate(members):
        pins = subckt_pins(os.path.join(slices.cell_dir(m), m + ".cdl"), m)
        conn = [p if p in ("VDD", "VSS") else f"{p}_{k}" for p in pins]
        L.append(f"X{k} " + " ".join(conn) + f" {m}")
    L.append(".ENDS")
    with open(path, "w") as f:
        f.write("\n".join(L) + "\n")


def array_check(name, members):
    """Abut slices left to right (x pitch = slice width) and run both DRCs.
    A member 'cell:MX' is placed mirrored about its horizontal centre line (the
    orientation in which a ring row meets a corner's strap arms)."""
    from .config import Rules, Template
    t = Template(rules=Rules())
    d = os.path.join(BUILD, "arrays", name)
    shutil.rmtree(d, ignore_errors=True)
    os.makedirs(d)
    lines = []
    orient = [m.partition(":")[2] for m in members]
    members = [m.partition(":")[0] for m in members]
    for m in sorted(set(members)):
        shutil.copy(os.path.join(CELLS_OUT, m, f"{m}.mag"), d)
    lines += [f"load {name}"]
    x = 0
    for m, o in zip(members, orient):
        lines += [f"box {x / 1000}um 0um {x / 1000}um 0um", f"getcell {m}"]
        if o == "MX":
            # Magic flips about the instance's drawn bounding box: move it back
            # so that y -> height - y (checked on the saved transform below)
            with open(os.path.join(CELLS_OUT, m, "layout.json")) as f:
                h = json.load(f)["height"]
            lines += ["upsidedown", "set bb [select bbox]",
                      f"move up [expr {{{h / 1000} - ([lindex $bb 1] + [lindex $bb 3]) * 0.005}}]um"]
        elif o:
            raise ValueError(f"array {name}: unknown orientation {o!r} of {m}")
        with open(os.path.join(CELLS_OUT, m, "layout.json")) as f:
            x += json.load(f)["width"]
    lines += ["select top cell", 'puts "UMB_BBOX [box values]"']
    lvs = name.startswith("strip")
    if lvs:
        # top-level supply labels on the shared straps, then extract the hierarchy
        from .config import Rules as _R
        for net, yc in (("VSS", t.vss_y + t.vss_w // 2), ("VDD", t.vdd_y + t.vdd_w // 2)):
            lines += [f"box 1um {(yc - 200) / 1000}um 1.4um {(yc + 200) / 1000}um", "paint metal3",
                      f"label {net} c metal3", "port make"]
        lines += [
                  "extract do local", "extract all", "ext2spice lvs", f"ext2spice -o {name}_lvs.spice"]
    lines += ["select top cell", "save " + name, tools.MAGIC_DRC + f"gds write {name}.gds", "quit -noprompt"]
    txt = tools.magic("\n".join(lines) + "\n", d, "array")
    drc, why = tools.drc_result(txt, f"{d}/array.log")
    # the saved array must hold every slice at its abutment offset (.mag units: 10 nm)
    offs, xx = [], 0
    for m in members:
        offs.append(xx // 10)
        with open(os.path.join(CELLS_OUT, m, "layout.json")) as f:
            xx += json.load(f)["width"]
    got = sorted(int(l.split()[3]) for l in open(os.path.join(d, name + ".mag")) if l.startswith("transform"))
    if got != sorted(offs):
        raise tools.ToolError(f"array {name}: instance offsets {got} != {offs}: slices did not abut")
    if any(orient):
        tr = [l.split()[1:] for l in open(os.path.join(d, name + ".mag")) if l.startswith("transform")]
        for m, o in zip(members, orient):
            with open(os.path.join(CELLS_OUT, m, "layout.json")) as f:
                h = json.load(f)["height"] // 10
            want = ["1", "0", "-1", str(h)] if o == "MX" else ["1", "0", "1", "0"]
            if not any([q[0], q[1], q[4], q[5]] == want for q in tr):
                raise tools.ToolError(f"array {name}: {m} not placed {o or 'R0'} in its row ({tr})")
    counts = tools.klayout_drc(os.path.join(d, f"{name}.gds"), name, os.path.join(d, "klayout.lyrdb"), d)
    lvs_res = None
    if lvs:
        strip_schematic(name, members, os.path.join(d, f"{name}.cdl"))
        ok, _ = tools.netgen_lvs(f"{name}_lvs.spice", f"{name}.cdl", name, d)
        lvs_res = "match" if ok else "MISMATCH"
    return dict(array=name, members=members, magic_drc=drc, klayout_drc=sum(counts.values()), lvs=lvs_res,
                magic_why=why,
                klayout_why=counts)


def has_bench(cell):
    from .char.benches import names_for
    return bool(names_for(cell))


def _check_corners():
    from . import corners as C
    return [C.TYPICAL, C.SLOW, C.HV_TYPICAL, C.HV_SLOW]


CHECK_CORNERS = _check_corners()      # the check's typical and slow corners (1.8 V and 3.3 V)


def postlayout_verdicts(cells, corners=None):
    """Post-layout verdicts of the cells with benches from the characterization's results."""
    from .char import verdicts
    return verdicts.run([c for c in cells if has_bench(c)], corners or CHECK_CORNERS)


def postlayout(cells):
    """The check's post-layout verdicts at its corners from the characterization's
    results (the sign-off runs the characterization once for all corners); with
    every 3.3 V slice at every 3.3 V corner characterized, the 3.3 V bench report
    and figures group from the same results."""
    fails = []
    for c, cn, ok, why, said in postlayout_verdicts(cells):
        log(f"[post-layout] {c} {cn}: " + (said if ok else "; ".join(why)))
        if not ok:
            fails.append(f"{c} post-layout {cn}: {'; '.join(why)}")
    hv_report(cells)
    os.makedirs(os.path.join(BUILD, "reports"), exist_ok=True)
    with open(os.path.join(BUILD, "reports", "postlayout.json"), "w") as f:
        json.dump(dict(fails=fails, cells=sorted(set(cells))), f, indent=1)
    if fails:
        log("FAIL:\n  " + "\n  ".join(fails))
        return 1
    log("PASS: post-layout verdicts")
    return 0


def hv_report(cells):
    """reports/hv_bench.md and the figures group hv from the engine's results,
    when every 3.3 V driver and receiver has them at every 3.3 V corner (else the
    check's two corners: the figures rows then say so)."""
    from . import hvbench, corners as C
    from .char.engine import result_path
    hvd = slices.hv_driver_names()
    if not set(hvd) <= set(cells):
        return
    have = [k for k in C.HV if all(os.path.exists(result_path(c, k.name)) for c in hvd)]
    if not have:
        return
    res = hvbench.results(hvd, have)
    if len(have) == len(C.HV):
        log(f"[hv] report: {os.path.relpath(hvbench.report(res), ROOT)}")
    log(f"[hv] figures: {os.path.relpath(hvbench.write_figures(res), ROOT)}")


def check(cells, sim=True):
    t_all = time.time()
    n = len(cells)
    results = {}
    with ProcessPoolExecutor(_jobs()) as ex:
        for k, r in enumerate(ex.map(cell_checks, cells), 1):
            results[r["cell"]] = r
            log(f"[check {k}/{n}] {r['cell']}: magic DRC {r['magic_drc']}, KLayout DRC {r['klayout_drc']}, "
                + (f"LVS {r['lvs']}" if r["lvs"] else f"net check {r['net_check']} ({r['t_net']:.2f} s)")
                + f"  ({r['t_magic'] + r['t_klayout']:.1f} s)")
        # every slice three times abutted, between two spacer slices of its family
        # (the slice form of tap cells): abutment and "between tap cells" in one array
        arrays = []
        for sp, fam in (("umb_spacer_5", False), ("umb_hv_spacer_5", True)):
            for c in cells:
                if slices.is_hv(c) != fam:
                    continue
                if c == sp or sp not in cells:
                    arrays.append((f"{c}_abut3", [c] * 3))
                    continue
                # the 3.3 V corner meets ring rows whose straps face it mirrored
                s = f"{sp}:MX" if fam and c == "umb_hv_corner" else sp
                arrays.append((f"{c}_row", [s, c, c, c, s]))
        if all(c in cells for c in STRIP):
            arrays.append(("strip8", STRIP))
        if all(c in cells for c in STRIP_IO):
            arrays.append(("strip_io", STRIP_IO))
        arr = []
        for k, a in enumerate(ex.map(array_check, *zip(*arrays)), 1):
            arr.append(a)
            log(f"[array {k}/{len(arrays)}] {a['array']}: magic DRC {a['magic_drc']}, KLayout DRC {a['klayout_drc']}"
                + (f", LVS {a['lvs']}" if a["lvs"] else ""))
    fails = []
    rows = []
    if sim:
        from .char import engine
        simcells = [c for c in cells if has_bench(c)]
        if simcells:
            engine.characterize(simcells, CHECK_CORNERS)
    for c, cn, ok, why, said in (postlayout_verdicts(cells) if sim else []):
        results[c]["bench"] = "ok" if ok and results[c].get("bench", "ok") == "ok" else "FAIL"
        log(f"[post-layout] {c} {cn}: " + (said if ok else "; ".join(why)))
        if not ok:
            fails.append(f"{c} post-layout {cn}: {'; '.join(why)}")
    if sim:
        hv_report(cells)
    for c in cells:
        r = results[c]
        if r["magic_drc"]:
            fails.append(f"{c}: Magic DRC {r['magic_drc']} {r['magic_why']}")
        if r["klayout_drc"]:
            fails.append(f"{c}: KLayout DRC {r['klayout_drc']} {r['klayout_why']}")
        if is_deviceless(c):
            if r["net_check"] != "nets ok":
                fails.append(f"{c}: net check failed: {'; '.join(r['net_errors'])}")
        elif r["lvs"] != "match":
            fails.append(f"{c}: LVS mismatch ({r['lvs_report']})")
        rows.append(r)
    for a in arr:
        if a["lvs"] == "MISMATCH":
            fails.append(f"array {a['array']}: LVS mismatch (build/arrays/{a['array']}/lvs.out)")
        if a["magic_drc"] or a["klayout_drc"]:
            fails.append(f"array {a['array']}: Magic {a['magic_drc']} {a['magic_why']} "
                         f"KLayout {a['klayout_drc']} {a['klayout_why']}")
    os.makedirs(os.path.join(BUILD, "reports"), exist_ok=True)
    with open(os.path.join(BUILD, "reports", "check.json"), "w") as f:
        json.dump(dict(cells=rows, arrays=arr, fails=fails), f, indent=1, sort_keys=True, default=str)
    # summary table
    log("")
    log(f"{'cell':20s} {'MagicDRC':>8s} {'KLDRC':>6s} {'LVS':>8s} {'net check':>9s} {'post-layout':>11s}")
    for r in rows:
        log(f"{r['cell']:20s} {r['magic_drc']:8d} {r['klayout_drc']:6d} {r['lvs'] or '-':>8s} "
            f"{r.get('net_check', '-'):>9s} {r.get('bench', '-'):>11s}")
    for a in arr:
        log(f"{a['array']:28s} {a['magic_drc']:8d} {a['klayout_drc']:6d} {a['lvs'] or '':>8s}")
    log(f"[check] total {time.time() - t_all:.1f} s")
    if fails:
        log("FAIL:\n  " + "\n  ".join(fails))
        return 1
    log("PASS: all checks clean")
    return 0


def main(argv=None):
    ap = argparse.ArgumentParser(prog="umbrellapad.flow")
    ap.add_argument("step", choices=["build", "check", "all", "postlayout"])
    ap.add_argument("--no-sim", action="store_true",
                    help="layout checks only (the sign-off simulates in its characterization stage)")
    ap.add_argument("cells", nargs="*")
    a = ap.parse_intermixed_args(argv)     # the cells may follow --no-sim
    from . import iocells, iocheck
    cells = [c for c in a.cells if not iocells.is_io(c)] if a.cells else slices.cell_names()
    pads = [c for c in a.cells if iocells.is_io(c)] if a.cells else iocells.names()
    try:
        if a.step == "postlayout":
            return postlayout(cells)
        if a.step in ("build", "all"):
            if a.cells:
                if cells:
                    build(cells)
                if pads:
                    iocells.build(pads)
            else:
                build_all()
        if a.step in ("check", "all"):
            rc = check(cells, sim=not a.no_sim) if cells else 0
            rc_pads = iocheck.run(pads) if pads else 0
            return rc or rc_pads
    except InputError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
