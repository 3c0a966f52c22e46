"""Check a pad ring built of umbrellapad cells, from its DEF and the LEFs.

  python -m umbrellapad.ringcheck top.def [--lef umbrellapad.lef ...] [--json out.json]

(an ODB: `write_def` it from OpenROAD first).  Default LEF: build/lib/umbrellapad.lef.
Checks, each naming the instances at fault:
  loops    the met3 pins of each supply pin (USE POWER / GROUND: VDD and VSS of the
           1.8 V cells; VCCD, VDDIO, VSSD, VSSIO of the 3.3 V ones) of the ring's
           cells merge into closed loops around the core (polygons with the die
           centre in their hole), as many as the cells have straps of it (one
           per strap: VSSIO three, VCCD two), and nothing else;
  short    no strap of one supply touches or overlaps a strap of another;
  facing   every ring cell of the library faces the core: a row cell's core
           side (y = 0 as drawn) turned towards the core (away from the nearest
           die edge), a corner's core corner (drawn at the south-west die corner)
           towards the die centre;
  bondpad  every cell with a PAD pin (and every supply pad) has it on the top
           metal under a bond pad: the library's I/O cells carry one (its opening
           from templates/pad.toml), a COVER cell whose top-metal pin overlaps it
           counts too; every die pin of that net lies on the opening, and there is
           exactly one die pin.
Exit status 0 when every check passes, 1 otherwise, 2 on unreadable input."""
import json
import os
import re
import sys

import klayout.db as db

from . import ROOT, InputError

DEFAULT_LEF = os.path.join(ROOT, "build", "lib", "umbrellapad.lef")
TOP_METAL = "met5"
ORIENT = {"N": db.Trans.R0, "S": db.Trans.R180, "W": db.Trans.R90, "E": db.Trans.R270,
          "FN": db.Trans.M90, "FS": db.Trans.M0, "FW": db.Trans.M45, "FE": db.Trans.M135}


# ---------------------------------------------------------------- reading
def _tokens(path):
    try:
        txt = open(path).read()
    except OSError as e:
        raise InputError(path, "-", f"cannot read: {e}")
    txt = re.sub(r"#[^\n]*", "", txt)
    return txt.replace(";", " ; ").replace("(", " ( ").replace(")", " ) ").split()


def read_lef(paths):
    """{macro: dict(cls, size (w, h) dbu-free um, pins {name: dict(use, shapes [(layer, (x0, y0, x1, y1))])})}"""
    out = {}
    for path in paths:
        tok = _tokens(path)
        i = 0
        while i < len(tok):
            if tok[i] == "MACRO":
                name = tok[i + 1]
                m = dict(cls="", size=None, pins={})
                i += 2
                pin = layer = None
                while i < len(tok) and not (tok[i] == "END" and tok[i + 1] == name):
                    w = tok[i]
                    if w == "CLASS" and pin is None:
                        j = tok.index(";", i)
                        m["cls"] = " ".join(tok[i + 1:j])
                        i = j
                    elif w == "SIZE" and pin is None:
                        m["size"] = (float(tok[i + 1]), float(tok[i + 3]))
                        i += 4
                    elif w == "PIN":
                        pin = tok[i + 1]
                        m["pins"][pin] = dict(use="SIGNAL", shapes=[])
                        i += 2
                        continue
                    elif w == "END" and pin is not None and tok[i + 1] == pin:
                        pin = None
                        i += 2
                        continue
                    elif pin is not None and w == "USE":
                        m["pins"][pin]["use"] = tok[i + 1]
                    elif pin is not None and w == "LAYER":
                        layer = tok[i + 1]
                    elif pin is not None and w == "RECT":
                        v = [float(x) for x in tok[i + 1:i + 5]]
                        m["pins"][pin]["shapes"].append((layer, tuple(v)))
                        i += 5
                        continue
                    elif w == "OBS":
                        j = i
                        while tok[j] != "END":
                            j += 1
                        i = j + 1
                        continue
                    i += 1
                if m["size"] is None:
                    raise InputError(path, f"MACRO {name}", "no SIZE")
                out[name] = m
            i += 1
    return out


def read_def(path):
    """dict(dbu, die (x0, y0, x1, y1), comps {name: (master, x, y, orient)},
    pins {name: dict(net, layer, rect, x, y, orient)}, nets {net: [(comp, pin)]})"""
    tok = _tokens(path)
    d = dict(dbu=None, die=None, comps={}, pins={}, nets={})
    i, n = 0, len(tok)

    def section_end(j, what):
        while j < n and not (tok[j] == "END" and tok[j + 1] == what):
            j += 1
        return j
    while i < n:
        w = tok[i]
        if w == "UNITS" and tok[i + 1] == "DISTANCE":
            d["dbu"] = int(tok[i + 3])
        elif w == "DIEAREA":
            j = tok.index(";", i)
            nums = [int(x) for x in tok[i + 1:j] if re.fullmatch(r"-?\d+", x)]
            xs, ys = nums[0::2], nums[1::2]
            d["die"] = (min(xs), min(ys), max(xs), max(ys))
            i = j
        elif w == "COMPONENTS":
            e = section_end(i, "COMPONENTS")
            j = i + 3
            while j < e:
                if tok[j] == "-":
                    k = tok.index(";", j)
                    st = tok[j:k]
                    name, master = st[1], st[2]
                    for q, s_ in enumerate(st):
                        if s_ in ("PLACED", "FIXED", "COVER"):
                            d["comps"][name] = (master, int(st[q + 2]), int(st[q + 3]), st[q + 5])
                    j = k
                j += 1
            i = e + 1
        elif w == "PINS":
            e = section_end(i, "PINS")
            j = i + 3
            while j < e:
                if tok[j] == "-":
                    k = tok.index(";", j)
                    st = tok[j:k]
                    p = dict(net=None, layer=None, rect=None, x=None, y=None, orient="N")
                    for q, s_ in enumerate(st):
                        if s_ == "NET":
                            p["net"] = st[q + 1]
                        elif s_ == "LAYER" and p["layer"] is None:
                            p["layer"] = st[q + 1]
                            v = [int(x) for x in st[q + 2:q + 10] if re.fullmatch(r"-?\d+", x)]
                            p["rect"] = tuple(v[:4])
                        elif s_ in ("PLACED", "FIXED"):
                            p["x"], p["y"], p["orient"] = int(st[q + 2]), int(st[q + 3]), st[q + 5]
                    d["pins"][st[1]] = p
                    j = k
                j += 1
            i = e + 1
        elif w in ("NETS", "SPECIALNETS") and tok[i - 1] != "END" and tok[i + 2] == ";":
            e = section_end(i, w)
            j = i + 3
            while j < e:
                if tok[j] == "-":
                    k = tok.index(";", j)
                    st = tok[j:k]
                    conns = []
                    q = 2
                    while q < len(st) and st[q] == "(":
                        conns.append((st[q + 1], st[q + 2]))
                        q += 4
                    d["nets"].setdefault(st[1], []).extend(conns)
                    j = k
                j += 1
            i = e + 1
        i += 1
    if d["dbu"] is None or d["die"] is None:
        raise InputError(path, "UNITS / DIEAREA", "missing")
    return d


# ---------------------------------------------------------------- geometry
def placement(m, x, y, orient, dbu):
    """The transformation of a placed cell (cell um -> DEF dbu), DEF style: the
    placement point is the lower-left of the turned cell's bounding box."""
    w, h = (round(v * dbu) for v in m["size"])
    t = db.Trans(ORIENT[orient], 0, 0)
    b = t * db.Box(0, 0, w, h)
    return db.Trans(ORIENT[orient], x - b.left, y - b.bottom)


def box_um(r, dbu):
    return db.Box(*(round(v * dbu) for v in r))


def library_bondpads():
    """{cell: opening box in cell um} of the library's I/O and supply pads."""
    from . import iocells
    from .config import PadTemplate
    out, pts = {}, {}
    for c in iocells.names():
        if iocells.kind(c) in ("signal", "supply"):
            spec = iocells.load_spec(c)
            key = spec.get("template", "pad")
            if key not in pts:
                pts[key] = iocells.pad_template(spec)
            pt = pts[key]
            x0, y0, x1, y1 = pt.opening_rect()
            out[c] = ((pt.bx + x0) / 1000, (pt.by + y0) / 1000, (pt.bx + x1) / 1000, (pt.by + y1) / 1000)
    return out


def supply_pin(m):
    """The pin of a supply pad (CLASS PAD POWER) on its bond pad: a supply pin with a
    shape on the top metal (None if there is none)."""
    if not m["cls"].startswith("PAD POWER"):
        return None
    for name, p in sorted(m["pins"].items()):
        if p["use"] in ("POWER", "GROUND") and any(l == TOP_METAL for l, _ in p["shapes"]):
            return name
    return None


def library_cells():
    """{cell: "row" | "corner"} of the library's ring cells (core side at y = 0 / the
    corner drawn at the south-west die corner)."""
    from . import iocells, slices, lef
    out = {}
    for c in slices.cell_names() + iocells.names():
        cls = lef.pad_class(c)
        if cls.startswith("ENDCAP"):
            out[c] = "corner"
        elif cls.startswith("PAD"):
            out[c] = "row"
    return out


# ---------------------------------------------------------------- checks
def check(def_path, lef_paths=None):
    lef_paths = lef_paths or [DEFAULT_LEF]
    macros = read_lef(lef_paths)
    d = read_def(def_path)
    dbu = d["dbu"]
    x0, y0, x1, y1 = d["die"]
    cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
    kinds = library_cells()
    bondpads = library_bondpads()
    fails, ring = [], {}
    unknown = sorted({m for m, *_ in d["comps"].values() if m not in macros})
    for name, (master, x, y, o) in d["comps"].items():
        m = macros.get(master)
        if m and (m["cls"].startswith(("PAD", "ENDCAP"))):
            ring[name] = (master, placement(m, x, y, o, dbu))
    # loops and shorts: per supply pin name
    reg, straps = {}, {}
    for name, (master, t) in ring.items():
        for pin, p in macros[master]["pins"].items():
            if p["use"] in ("POWER", "GROUND"):
                rects = [r for layer, r in p["shapes"] if layer == "met3"]
                if not rects:
                    continue
                reg.setdefault(pin, db.Region())
                for r in rects:
                    reg[pin].insert(t * box_um(r, dbu))
                if not macros[master]["cls"].startswith("ENDCAP"):
                    # a row cell's straps of this supply: one full-width rectangle each
                    straps[pin] = max(straps.get(pin, 0), len(rects))
    loops = {}
    for net in sorted(reg):
        want = straps.get(net, 1)
        polys = list(reg[net].merged().each())
        closed = [p for p in polys if p.holes() and not p.inside(db.Point(round(cx), round(cy)))
                  and db.Polygon(list(p.each_point_hull())).inside(db.Point(round(cx), round(cy)))]
        loops[net] = dict(pieces=len(polys), closed=len(closed), straps=want)
        if len(polys) != want or len(closed) != want:
            fails.append(f"loops: the {net} straps make {len(polys)} piece(s), {len(closed)} closed around the core "
                         + ("(want one closed loop)" if want == 1 else f"(want {want} closed loops, one per strap)"))
    shorts = []
    nets = sorted(reg)
    for i, a in enumerate(nets):
        for b in nets[i + 1:]:
            touch = (reg[a].sized(1) & reg[b]).merged()
            shorts += [f"{a}-{b} ({bb.left / dbu:g}, {bb.bottom / dbu:g})" for bb in (p.bbox() for p in touch.each())]
    if shorts:
        pairs = sorted({x.split()[0] for x in shorts})
        fails.append(f"short: {', '.join(p.replace('-', ' touches ') for p in pairs)} at {len(shorts)} place(s): "
                     f"{', '.join(shorts[:6])}" + (" ..." if len(shorts) > 6 else ""))
    # facing
    wrong = []
    for name, (master, t) in sorted(ring.items()):
        k = kinds.get(master)
        if k is None:
            continue
        b = t * db.Box(0, 0, *(round(v * dbu) for v in macros[master]["size"]))
        if k == "row":
            # the core side's direction: the cell's -y turned by the placement
            dv = db.Trans(t.rot, t.is_mirror(), 0, 0) * db.Vector(0, -1)
            dist = {(0, -1): b.bottom - y0, (0, 1): y1 - b.top, (-1, 0): b.left - x0, (1, 0): x1 - b.right}
            edge = min(dist, key=dist.get)          # outward normal of the nearest die edge
            if (dv.x, dv.y) != (-edge[0], -edge[1]):
                wrong.append(name)
        else:
            dv = db.Trans(t.rot, t.is_mirror(), 0, 0) * db.Vector(1, 1)
            want = (1 if cx > b.center().x else -1, 1 if cy > b.center().y else -1)
            if (dv.x, dv.y) != want:
                wrong.append(name)
    if wrong:
        fails.append(f"facing: {len(wrong)} ring cell(s) do not face the core: {', '.join(wrong[:8])}"
                     + (" ..." if len(wrong) > 8 else ""))
    # bond pads
    covers = []
    for name, (master, x, y, o) in d["comps"].items():
        m = macros.get(master)
        if m and m["cls"].startswith("COVER"):
            t = placement(m, x, y, o, dbu)
            for p in m["pins"].values():
                covers += [t * box_um(r, dbu) for layer, r in p["shapes"] if layer == TOP_METAL]
    nets_of = {}
    for net, conns in d["nets"].items():
        for comp, pin in conns:
            nets_of[(comp, pin)] = net
    pins_of = {}
    for pname, p in d["pins"].items():
        pins_of.setdefault(p["net"], []).append(p)
    nobond, pads = [], 0
    for name, (master, x, y, o) in sorted(d["comps"].items()):
        m = macros.get(master)
        if not m or not m["cls"].startswith("PAD"):
            continue
        pin = "PAD" if "PAD" in m["pins"] else supply_pin(m)
        if pin is None:
            continue
        pads += 1
        t = placement(m, x, y, o, dbu)
        top = [t * box_um(r, dbu) for layer, r in m["pins"][pin]["shapes"] if layer == TOP_METAL]
        if not top:
            nobond.append(f"{name}/{pin} (not on {TOP_METAL})")
            continue
        openings = []
        if master in bondpads:
            openings.append(t * box_um(bondpads[master], dbu))
        openings += [c for c in covers if any(c.overlaps(b) for b in top)]
        if not openings:
            nobond.append(f"{name}/{pin} (no bond pad)")
            continue
        def on_opening(p):
            if p["rect"] is None or p["x"] is None or p["layer"] != TOP_METAL:
                return False
            r = db.Trans(ORIENT[p["orient"]], p["x"], p["y"]) * db.Box(*p["rect"])
            return any(o_.overlaps(r) or o_.contains(r.center()) for o_ in openings)
        if pin == "PAD":
            # a signal pad: its net has exactly one die pin, on this bond pad
            net = nets_of.get((name, pin))
            dp = pins_of.get(net, [])
            if len(dp) != 1:
                nobond.append(f"{name}/{pin} (net {net} has {len(dp)} die pins, want 1)")
            elif not on_opening(dp[0]):
                nobond.append(f"{name}/{pin} (die pin of {net} on {dp[0]['layer']} off the bond pad)")
        else:
            # a supply pad (its net is a special net): one of the net's die pins on this bond pad
            net = nets_of.get((name, pin), pin)
            dp = [p for p in d["pins"].values() if p["net"] in (net, pin)]
            if not any(on_opening(p) for p in dp):
                nobond.append(f"{name}/{pin} (no die pin of {pin} on its bond pad)")
    if nobond:
        fails.append(f"bondpad: {len(nobond)} pad pin(s) without a bond pad: {'; '.join(nobond[:6])}"
                     + (" ..." if len(nobond) > 6 else ""))
    return dict(def_file=os.path.relpath(def_path, ROOT) if def_path.startswith(ROOT) else def_path,
                ring_cells=len(ring), loops=loops, shorts=len(shorts), facing_wrong=len(wrong),
                pad_pins=pads, no_bondpad=len(nobond), unknown_masters=unknown, fails=fails)


def main(argv=None):
    import argparse
    ap = argparse.ArgumentParser(prog="umbrellapad.ringcheck", description=__doc__.split("\n")[0])
    ap.add_argument("def_file")
    ap.add_argument("--lef", action="append", help="LEF with the ring's cells (repeat); default the library LEF")
    ap.add_argument("--json", help="write the result here")
    a = ap.parse_args(argv)
    try:
        r = check(a.def_file, a.lef)
    except InputError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    if a.json:
        with open(a.json, "w") as f:
            json.dump(r, f, indent=1, sort_keys=True)
    print(f"ring check {r['def_file']}: {r['ring_cells']} ring cells; "
          + ", ".join(f"{n} {v}" for n, v in sorted(r["loops"].items()))
          + f"; {r['shorts']} supply-supply touches; {r['facing_wrong']} not facing the core; "
          f"{r['pad_pins']} pad pins, {r['no_bondpad']} without a bond pad")
    for f in r["fails"]:
        print(f"FAIL {f}")
    print("PASS" if not r["fails"] else "FAIL")
    return 0 if not r["fails"] else 1


if __name__ == "__main__":
    sys.exit(main())
