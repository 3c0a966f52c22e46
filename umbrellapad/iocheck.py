"""Checks of the pad cells, on their sign-off GDS (Magic-written, the whole tree):

  python -m umbrellapad.iocheck            (writes build/reports/iocheck.json)

One layout (the catalog, build/iocheck/io_catalog.gds) holds every pad cell on
its own (20 um apart: further than any rule reaches) and one strip of abutted
pad cells; one Magic run and one KLayout run check it all:
  alone    Magic drc(full), the kit's KLayout deck (feol, beol, offgrid), Magic
           extraction and netgen LVS of every cell against its hand CDL over its
           parts' hand CDLs (a cell without devices: pins only, as for the slices);
  rc       R+C netlist of every I/O and supply pad for the characterization
           (build/cells/<cell>/rc/<cell>_rc.spice);
  abutted  the strip: every I/O cell, filler and supply pad side by side, ordered
           so that every kind (output / input I/O, supply pad, filler) abuts
           every kind, itself included, on both sides (STRIP_KINDS); both DRCs
           and LVS against a netlist composed of the hand CDLs.
A violation is attributed to the cell (or the strip) whose box holds it.
pad_lvs runs one cell's LVS the same way on its own (a damaged copy of a part's
CDL in place of the hand one: umbrellapad.damage, the shared case c-lvs-only)."""
import datetime
import json
import os
import re
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import gdstk

from . import ROOT, tools, iocells
from .cdl import subckt_pins

OUT = os.path.join(ROOT, "build", "iocheck")
REPORT = os.path.join(ROOT, "build", "reports", "iocheck.json")
TOP = "io_catalog"
STRIP = "io_strip"
STRIP_HV = "io_strip_hv"      # the 3.3 V pad cells' strip (their own frame and straps)
GAP = 20000          # nm between the catalog's cells
# an Eulerian circuit of the ordered pairs of kinds (output or tri-state I/O D,
# input I/O R, supply pad S, filler F): every kind abuts every kind, itself too
STRIP_KINDS = "DFFSFRFDSSRSDRRDD"


def gds_of(cell, override=None):
    """The cell's sign-off GDS (or, for a damaged copy, the file override names)."""
    if override and cell in override:
        return override[cell]
    return os.path.join(iocells.BUILD_CELLS, cell, f"{cell}.gds")


def width_of(cell):
    with open(os.path.join(iocells.BUILD_CELLS, cell, "layout.json")) as f:
        d = json.load(f)
    return d["width"], d["height"]


def strip_members(cells):
    """The strip: STRIP_KINDS with the cells of each kind in turn, then the cells
    the circuit left out (drivers after the last driver)."""
    def kind(c):
        k = iocells.kind(c)
        if k == "signal":
            return "R" if iocells.directions(c)[iocells.load_spec(c)["pad"]] == "INPUT" else "D"
        return {"supply": "S", "fill": "F"}.get(k)
    by = {}
    for c in cells:
        if kind(c):
            by.setdefault(kind(c), []).append(c)
    if set(by) != set("DRSF"):
        return []
    used, nxt, out = set(), {k: 0 for k in by}, []
    for k in STRIP_KINDS:
        c = by[k][nxt[k] % len(by[k])]
        nxt[k] += 1
        out.append(c)
        used.add(c)
    rest = [c for k in "DRSF" for c in by[k] if c not in used]
    return out + rest


def cdls_of(cells, cdl=None):
    """The CDLs a netlist of these cells needs: their parts' (hand-written) and their own;
    cdl: {cell: CDL path} taken in place of those (a damaged copy)."""
    cdl = cdl or {}
    out = []
    for c in cells:
        for d in iocells.load_spec(c)["parts"] + [c]:
            p = cdl.get(d) or (iocells.cdl_path(d) if iocells.is_io(d)
                               else os.path.join(iocells.cell_dir(d), f"{d}.cdl"))
            if p not in out:
                out.append(p)
    return out


def reference(path, cells, strips=None, cdl=None):
    """The reference netlist: .include of the CDLs; each strip (name -> members) as
    the members joined on their supplies, every other pin of member k on its own net.
    cdl: {cell: CDL path} in place of the cells' own (cdls_of)."""
    cdl = cdl or {}
    strips = {k: v for k, v in (strips or {}).items() if v}
    L = [f"* pad cells: LVS reference composed of the hand-written CDLs"]
    L += [f".include {p}" for p in cdls_of(sorted(set(cells + [m for v in strips.values() for m in v])), cdl)]
    for name, strip in strips.items():
        sup = iocells.supplies_of(strip[0])
        L.append(f".SUBCKT {name} {' '.join(sup)}")
        for k, m in enumerate(strip):
            pins = subckt_pins(cdl.get(m) or iocells.cdl_path(m), m)
            L.append(f"X{k} " + " ".join(p if p in sup else f"{p}_{k}" for p in pins) + f" {m}")
        L.append(".ENDS")
    with open(path, "w") as f:
        f.write("\n".join(L) + "\n")


def catalog(cells, strips, path, override=None):
    """The catalog GDS; returns {name: box nm} of every cell placed alone and of each
    strip (name -> members), one row each."""
    from .config import Rules
    r = Rules()
    if not isinstance(strips, dict):
        strips = {STRIP: strips}
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    have = {}

    def tree(c):
        if c not in have:
            for cc in gdstk.read_gds(gds_of(c, override)).cells:
                if cc.name not in have:
                    have[cc.name] = cc
                    lib.add(cc)
        return have[c]
    top = gdstk.Cell(TOP)
    boxes, x = {}, 0
    row_h = 0
    for c in cells:
        w, h = width_of(c)
        top.add(gdstk.Reference(tree(c), (x / 1000, 0)))
        boxes[c] = (x, 0, x + w, h)
        x += w + GAP
        row_h = max(row_h, h)
    y = row_h + GAP
    for name, strip in strips.items():
        if not strip:
            continue
        s = gdstk.Cell(name)
        xs, sh = 0, 0
        for m in strip:
            s.add(gdstk.Reference(tree(m), (xs / 1000, 0)))
            xs += width_of(m)[0]
            sh = max(sh, width_of(m)[1])
        # the strip's supply ports on its shared straps (every strap of the family's template)
        for net, y0, w in iocells.pad_template(strip[0], r).slice.straps:
            ld, dt = r.layers["met3_pin"]
            s.add(gdstk.rectangle((1, y0 / 1000), (1.4, (y0 + w) / 1000), layer=ld, datatype=dt))
            lt, tt = r.layers["met3_label"]
            s.add(gdstk.Label(net, (1.2, (y0 + w / 2) / 1000), layer=lt, texttype=tt))
        lib.add(s)
        top.add(gdstk.Reference(s, (0, y / 1000)))
        boxes[name] = (0, y, xs, y + sh)
        y += sh + GAP
    lib.add(top)
    lib.write_gds(path, timestamp=datetime.datetime(2026, 1, 1))
    return boxes


def magic_run(d, gds, names):
    """One Magic session: extraction and one LVS netlist per name, then full DRC of
    the catalog (every error box listed).  Extraction comes first: Magic 8.3.629
    extracts no thick-oxide nfet after a drc(full) check in the same session (as
    flow.magic_checks)."""
    spice = "".join(f"load {n}\next2spice lvs\next2spice -o {n}_lvs.spice\n" for n in names)
    txt = tools.magic(f"""gds read {gds}
load {TOP}
extract no all
extract do local
extract all
""" + spice + f"load {TOP}\n" + tools.MAGIC_DRC + """puts "UMB_SCALE [cif scale out]"
foreach {msg boxes} [drc listall why] {
  foreach b $boxes { puts "UMB_BOX [lindex $b 0] [lindex $b 1] $msg" }
}
quit -noprompt
""", d, "magic")
    n, why = tools.drc_result(txt, f"{d}/magic.log")
    boxes = []
    scale = float(txt.split("UMB_SCALE ")[1].split()[0])     # um per Magic internal unit
    for ln in txt.splitlines():
        if ln.startswith("UMB_BOX "):
            w = ln.split(None, 3)
            boxes.append((float(w[1]) * scale, float(w[2]) * scale, w[3]))
    return n, why, boxes


def klayout_items(report):
    """[(category, cell, x um, y um)] of a KLayout report database (the deck reports
    in the coordinates of the cell named)."""
    import xml.etree.ElementTree as ET
    out = []
    items = ET.parse(report).getroot().find("items")
    for it in (items if items is not None else []):
        cat = (it.findtext("category") or "?").strip("'")
        cell = (it.findtext("cell") or "").strip()
        v = " ".join((x.text or "") for x in it.iter("value"))
        m = re.search(r"\(?(-?[\d.]+),(-?[\d.]+)", v)
        out.append((cat, cell, float(m.group(1)) if m else None, float(m.group(2)) if m else None))
    return out


def owner(boxes, x_um, y_um, scale=1000):
    if x_um is None:
        return "?"
    for name, (x0, y0, x1, y1) in boxes.items():
        if x0 <= x_um * scale <= x1 and y0 <= y_um * scale <= y1:
            return name
    return "?"


def lvs(name, d, ports):
    ok, out = tools.netgen_lvs(f"{name}_lvs.spice", "reference.spice", name, d, name=f"lvs_{name}")
    txt = open(out).read() if os.path.exists(out) else ""
    if not ok and "has no elements" in txt and "Cell pin lists are equivalent." in txt:
        # no devices: netgen compares nothing; the check is that the pin lists are equal
        from .cdl import netlist_ports
        got = netlist_ports(os.path.join(d, f"{name}_lvs.spice"), name) or []
        if sorted(got) == sorted(ports):
            return "match (no devices: pins only)"
    return "match" if ok else "MISMATCH"


EXTRACT_ONE = """gds read {gds}
load {cell}
extract no all
extract do local
extract all
ext2spice lvs
ext2spice -o {cell}_lvs.spice
quit -noprompt
"""


def extract_one(cell, d, gds=None):
    """Magic's LVS netlist of one pad cell (the whole tree of its sign-off GDS, the
    extraction options of magic_run) in folder d: d/<cell>_lvs.spice."""
    gds = os.path.abspath(gds or gds_of(cell))
    if not os.path.exists(gds):
        raise tools.ToolError(f"{os.path.relpath(gds, ROOT)} missing: build the pad cells first (make)")
    os.makedirs(d, exist_ok=True)
    tools.magic(EXTRACT_ONE.format(gds=gds, cell=cell), d, f"extract_{cell}")
    sp = os.path.join(d, f"{cell}_lvs.spice")
    if not os.path.exists(sp):
        raise tools.ToolError(f"{cell}: Magic wrote no LVS netlist; see {d}/extract_{cell}.log")
    return sp


def instantiating(part):
    """The pad cells that instantiate the slice `part` (io.toml parts, and the 3.3 V
    pad cells composed by rule)."""
    return [c for c in iocells.names() if part in iocells.load_spec(c)["parts"]]


def pad_lvs(cell, d, cdl=None, spice=None):
    """One pad cell's LVS as run() checks it, in folder d: Magic's extraction of its
    sign-off GDS (or the netlist `spice`, copied) against the reference composed of
    the hand CDLs (reference), each cell in cdl ({cell: CDL path}, a damaged copy)
    taken in place of its own.  A 3.3 V pad cell's CDL is composed from its parts'
    CDLs by the build (iocells.composed_cdl): with a part's CDL replaced it is
    composed again here from the copy, as the build would.
    -> (verdict as lvs() gives it, netgen's report)."""
    cdl = dict(cdl or {})
    os.makedirs(d, exist_ok=True)
    if spice:
        shutil.copy(spice, os.path.join(d, f"{cell}_lvs.spice"))
    else:
        extract_one(cell, d)
    spec = iocells.load_spec(cell)
    ports = subckt_pins(iocells.cdl_path(cell), cell)
    if iocells.is_hv(cell) and cell not in cdl and any(p in cdl for p in spec["parts"]):
        own = os.path.join(d, f"{cell}.cdl")
        with open(own, "w", newline="\n") as f:
            f.write(iocells.composed_cdl(spec, ports, iocells.supplies_of(cell), cdl))
        cdl[cell] = own
    reference(os.path.join(d, "reference.spice"), [cell], cdl=cdl)
    return lvs(cell, d, ports), os.path.join(d, f"lvs_{cell}.out")


def rc_extract(cell):
    """R+C netlist of a pad cell for simulation and for its Liberty: the cell
    flattened (parts, bond pad and the cell's own wiring in one) and extracted
    as the slices are (flow.rc_extract: resistance on every net, each
    capacitance once), canonical, with the sub-0.5-ohm resistors merged
    (build/cells/<cell>/rc/<cell>_rc.spice; <cell>_rc_full.spice keeps them).
    The bond pad alone has no device: its one net's capacitance comes from
    Magic's plain C extraction (<cell>_rc.spice holds its capacitors)."""
    from .flow import canonical_netlist, merge_small_r, rc_extract as flow_rc, FLAT_PREP, RC_DIR
    d = os.path.join(iocells.BUILD_CELLS, cell, "rc")
    shutil.rmtree(d, ignore_errors=True)
    os.makedirs(d)
    out = os.path.join(d, f"{cell}_rc.spice")
    if iocells.kind(cell) == "bondpad":
        import fcntl
        os.makedirs(RC_DIR, exist_ok=True)
        w = os.path.join(RC_DIR, cell)
        with open(os.path.join(RC_DIR, f"{cell}.lock"), "w") as lk:
            fcntl.flock(lk, fcntl.LOCK_EX)
            shutil.rmtree(w, ignore_errors=True)
            os.makedirs(w)
            shutil.copy(gds_of(cell), w)
            tools.magic(FLAT_PREP.format(gds=os.path.basename(gds_of(cell)), cell=cell), w, "magic_flat")
            tools.magic(f"load {cell}\nextract all\next2spice lvs\next2spice cthresh 0\n"
                        f"ext2spice -o {cell}_rc.spice\nquit -noprompt\n", w, "magic_c")
            for f in os.listdir(w):
                if f.endswith((".spice", ".log")):
                    shutil.copy(os.path.join(w, f), d)
            shutil.rmtree(w, ignore_errors=True)
        if not os.path.exists(out):
            raise tools.ToolError(f"{cell}: C extraction wrote no netlist (see {d}/magic_c.log)")
        canonical_netlist(out)
        return out
    flow_rc(cell, None, d, gds=gds_of(cell))
    if not os.path.exists(out):
        raise tools.ToolError(f"{cell}: RC extraction wrote no netlist (see {d}/magic_rc.log)")
    canonical_netlist(out)
    full = os.path.join(d, f"{cell}_rc_full.spice")
    os.replace(out, full)
    merge_small_r(full, out)
    return out


def run(cells=None, strip=None, override=None, out=OUT, report=REPORT, quiet=False, strip_hv=None):
    """Check cells alone and the strips (default strip_members of the 1.8 V cells, and
    of the 3.3 V cells for strip_hv); override: {cell: GDS} for damaged copies;
    out / report: where to work and report.
    Returns 0 when clean, 1 otherwise; the report holds the rows."""
    cells = cells or iocells.names()
    OUT = out
    t0 = time.time()
    shutil.rmtree(OUT, ignore_errors=True)
    os.makedirs(OUT)
    strip = strip_members([c for c in cells if not iocells.is_hv(c)]) if strip is None else strip
    strip_hv = strip_members([c for c in cells if iocells.is_hv(c)]) if strip_hv is None else strip_hv
    strips = {k: v for k, v in ((STRIP, strip), (STRIP_HV, strip_hv)) if v}
    gds = os.path.join(OUT, f"{TOP}.gds")
    boxes = catalog(cells, strips, gds, override)
    lib = gdstk.read_gds(gds)
    holders = {}                 # cell -> the catalog entries whose tree holds it
    for c in lib.cells:
        if c.name in boxes:
            for dep in [c] + list(c.dependencies(True)):
                holders.setdefault(dep.name if hasattr(dep, "name") else dep, set()).add(c.name)
    reference(os.path.join(OUT, "reference.spice"), cells, strips)
    names = cells + list(strips)
    times = {}

    def timed(tag, fn, *a):
        t = time.time()
        r = fn(*a)
        times[tag] = round(time.time() - t, 1)
        return r
    with ThreadPoolExecutor(2) as ex:
        fm = ex.submit(timed, "magic", magic_run, OUT, gds, names)
        fk = ex.submit(timed, "klayout", tools.klayout_drc, gds, TOP, os.path.join(OUT, "klayout.lyrdb"), OUT)
        n_magic, why, mboxes = fm.result()
        fk.result()
    kitems = klayout_items(os.path.join(OUT, "klayout.lyrdb"))
    t1 = time.time()
    with ThreadPoolExecutor(max(1, len(os.sched_getaffinity(0)))) as ex:
        ports = ([subckt_pins(iocells.cdl_path(c), c) for c in cells]
                 + [iocells.supplies_of(v[0]) for v in strips.values()])
        lv = dict(zip(names, ex.map(lvs, names, [OUT] * len(names), ports)))
    times["lvs"] = round(time.time() - t1, 1)
    if override is None:
        t1 = time.time()
        rc_cells = [c for c in cells if iocells.kind(c) in ("signal", "bondpad")]
        with ThreadPoolExecutor(max(1, len(os.sched_getaffinity(0)))) as ex:
            list(ex.map(rc_extract, rc_cells))
        times["rc"] = round(time.time() - t1, 1)
    rows = []
    for nm in names:
        mw = sorted({w for x, y, w in mboxes if owner(boxes, x, y) == nm})
        kw = {}
        for cat, cell, x, y in kitems:
            mine = (owner(boxes, x, y) == nm) if cell == TOP else (nm in holders.get(cell, ()))
            if mine:
                kw[cat] = kw.get(cat, 0) + 1
        rows.append(dict(name=nm, members=strips.get(nm),
                         magic_drc=sum(1 for x, y, w in mboxes if owner(boxes, x, y) == nm), magic_why=mw,
                         klayout_drc=sum(kw.values()), klayout_why=kw, lvs=lv[nm]))
    fails = []
    for r in rows:
        if r["magic_drc"]:
            fails.append(f"{r['name']}: Magic DRC {r['magic_drc']} {r['magic_why']}")
        if r["klayout_drc"]:
            fails.append(f"{r['name']}: KLayout DRC {r['klayout_drc']} {r['klayout_why']}")
        if not r["lvs"].startswith("match"):
            fails.append(f"{r['name']}: LVS {r['lvs']} ({os.path.relpath(OUT, ROOT)}/lvs_{r['name']}.out)")
    stray_m = n_magic - sum(r["magic_drc"] for r in rows)
    stray_k = sum(1 for cat, cell, x, y in kitems
                  if (owner(boxes, x, y) if cell == TOP else (holders.get(cell) and "ok")) in (None, "?"))
    if stray_m or stray_k:
        fails.append(f"catalog: {stray_m} Magic and {stray_k} KLayout violations outside every cell")
    times["total"] = round(time.time() - t0, 1)
    os.makedirs(os.path.dirname(report), exist_ok=True)
    with open(report, "w") as f:
        json.dump(dict(rows=rows, strip=strip, strip_hv=strip_hv, fails=fails, magic_total=n_magic, klayout_total=len(kitems),
                       times_s=times), f, indent=1, sort_keys=True)
    if quiet:
        return 1 if fails else 0
    for k, r in enumerate(rows, 1):
        print(f"[iocheck {k}/{len(rows)}] {r['name']}: Magic DRC {r['magic_drc']}, KLayout DRC {r['klayout_drc']}, "
              f"LVS {r['lvs']}", flush=True)
    for nm, v in strips.items():
        print(f"[iocheck] {nm} of {len(v)}: {' '.join(v)}")
    print(f"[iocheck] {len(cells)} cells and {len(strips)} strip(s): Magic {times['magic']} s, KLayout {times['klayout']} s "
          f"(in parallel), LVS {times['lvs']} s, R+C extraction {times.get('rc', 0)} s; total {times['total']} s")
    if fails:
        print("FAIL:\n  " + "\n  ".join(fails))
        return 1
    print("PASS: pad cells clean alone and abutted")
    return 0


def main(argv=None):
    return run(argv if argv else None)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
