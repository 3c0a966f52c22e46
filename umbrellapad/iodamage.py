"""Damaged copies of the pad cells and of the ring that the checks must catch.

  python -m umbrellapad.iodamage           (writes build/reports/iodamage.md)

Each case writes its copy under build/damage/io/<case>/ (nothing under cells/,
lib/ or build/cells/ is touched) and runs the check that must catch it:
  stub_cut        umb_io_drv_sym_x1 without the met2 stub joining the dual-diode
                  clamp's PAD to the bond pad          -> iocheck LVS must not match
  hv_stub_cut     umb_io_hv_drv_sym_x1 (a 3.3 V pad cell) without the met2 stub joining
                  the driver's PAD to the bond pad     -> iocheck LVS must not match
  pad_spacing     umb_bondpad's opening widened to 59.5 um inside umb_io_drv_sym_x1,
                  two copies abutted (openings 0.5 um apart) -> KLayout pad.2 > 0
  lef_pad_off     the committed LEF of umb_io_drv_sym_x1 with its PAD rectangle
                  moved 60 um in x                     -> lef.pins_off_metal flags PAD
  ring_turned     build/ring/ring.def with one I/O cell turned to face the die edge
                                                       -> ringcheck: facing (and loops)
  ring_mirrored   one I/O cell flipped across its row (core side on the die edge)
                                                       -> ringcheck: facing
  ring_shifted    one I/O cell moved 12.3 um towards the core (its VDD strap on the
                  neighbours' VSS strap)               -> ringcheck: short
  ring_bare_slice one I/O cell replaced by the bare driver slice (PAD a met2 tab)
                                                       -> ringcheck: bondpad
  ring_no_corner  one corner removed                   -> ringcheck: loops
The ring cases need `make ring` first (build/ring/ring.def)."""
import os
import re
import shutil
import sys

import gdstk

from . import ROOT, iocells, iocheck, ringcheck, lef

OUT = os.path.join(ROOT, "build", "damage", "io")
REPORT = os.path.join(ROOT, "build", "reports", "iodamage.md")
CELL = "umb_io_drv_sym_x1"
RING_DEF = os.path.join(ROOT, "build", "ring", "ring.def")
LIB_LEF = os.path.join(ROOT, "build", "lib", "umbrellapad.lef")


def case_dir(case):
    d = os.path.join(OUT, case)
    shutil.rmtree(d, ignore_errors=True)
    os.makedirs(d)
    return d


def _write(lib, path):
    import datetime
    lib.write_gds(path, timestamp=datetime.datetime(2026, 1, 1))


def stub_cut():
    """LVS must fail when a clamp's PAD is cut from the bond pad."""
    d = case_dir("stub_cut")
    lib = gdstk.read_gds(iocheck.gds_of(CELL))
    top = [c for c in lib.cells if c.name == CELL][0]
    with open(os.path.join(iocells.BUILD_CELLS, CELL, "layout.json")) as f:
        import json
        parts = json.load(f)["parts"]
    dio_x = [x for n, x, y in parts if n == "umb_clamp_dio"][0] / 1000
    stubs = [p for p in top.polygons if (p.layer, p.datatype) == (69, 20)
             and dio_x <= p.bounding_box()[0][0] < dio_x + 20]
    if not stubs:
        raise RuntimeError(f"{CELL}: no met2 stub over umb_clamp_dio found")
    top.remove(*stubs)
    gds = os.path.join(d, f"{CELL}.gds")
    _write(lib, gds)
    rc = iocheck.run([CELL], strip=[], override={CELL: gds}, out=os.path.join(d, "check"),
                     report=os.path.join(d, "iocheck.json"), quiet=True)
    import json
    row = json.load(open(os.path.join(d, "iocheck.json")))["rows"][0]
    return dict(case="stub_cut", check="iocheck LVS", caught=rc == 1 and not row["lvs"].startswith("match"),
                detail=f"LVS {row['lvs']}")


HV_CELL = "umb_io_hv_drv_sym_x1"


def hv_stub_cut():
    """LVS must fail when a 3.3 V pad cell's driver PAD is cut from the bond pad."""
    import json
    d = case_dir("hv_stub_cut")
    lib = gdstk.read_gds(iocheck.gds_of(HV_CELL))
    top = [c for c in lib.cells if c.name == HV_CELL][0]
    spec = iocells.load_spec(HV_CELL)
    with open(os.path.join(iocells.BUILD_CELLS, HV_CELL, "layout.json")) as f:
        parts = json.load(f)["parts"]
    x = [px for n, px, py in parts if n == spec["slice"]][0] / 1000
    h = iocells.pad_template(spec).slice.height / 1000
    # the stub rises from the slice's pad-side pin (top edge) into the bond pad
    stubs = [p for p in top.polygons if (p.layer, p.datatype) == (69, 20)
             and x <= p.bounding_box()[0][0] < x + 30 and p.bounding_box()[1][1] > h]
    if not stubs:
        raise RuntimeError(f"{HV_CELL}: no met2 stub over {spec['slice']} found")
    top.remove(*stubs)
    gds = os.path.join(d, f"{HV_CELL}.gds")
    _write(lib, gds)
    rc = iocheck.run([HV_CELL], strip=[], strip_hv=[], override={HV_CELL: gds}, out=os.path.join(d, "check"),
                     report=os.path.join(d, "iocheck.json"), quiet=True)
    row = json.load(open(os.path.join(d, "iocheck.json")))["rows"][0]
    return dict(case="hv_stub_cut", check="iocheck LVS", caught=rc == 1 and not row["lvs"].startswith("match"),
                detail=f"LVS {row['lvs']}, {len(stubs)} stub(s) removed")


def pad_spacing():
    """KLayout pad.2 must flag openings closer than 1.27 um."""
    d = case_dir("pad_spacing")
    lib = gdstk.read_gds(iocheck.gds_of(CELL))
    bp = [c for c in lib.cells if c.name == iocells.BONDPAD][0]
    pads = [p for p in bp.polygons if (p.layer, p.datatype) == (76, 20)]
    (x0, y0), (x1, y1) = pads[0].bounding_box()
    bp.remove(*pads)
    cx = (x0 + x1) / 2
    bp.add(gdstk.rectangle((cx - 29.75, y0), (cx + 29.75, y1), layer=76, datatype=20))
    gds = os.path.join(d, f"{CELL}.gds")
    _write(lib, gds)
    rc = iocheck.run([CELL], strip=[CELL, CELL], override={CELL: gds}, out=os.path.join(d, "check"),
                     report=os.path.join(d, "iocheck.json"), quiet=True)
    import json
    rows = {r["name"]: r for r in json.load(open(os.path.join(d, "iocheck.json")))["rows"]}
    kw = rows[iocheck.STRIP]["klayout_why"]
    return dict(case="pad_spacing", check="KLayout deck (pad.2)", caught=rc == 1 and kw.get("pad.2", 0) > 0,
                detail=f"strip KLayout {kw}")


def lef_pad_off():
    d = case_dir("lef_pad_off")
    src = os.path.join(iocells.cell_dir(CELL), f"{CELL}.lef")
    txt = open(src).read()
    a = txt.index("  PIN PAD")
    b = txt.index("  END PAD", a)

    def shift(m):
        v = [float(x) for x in m.group(1).split()]
        v[0] += 60
        v[2] += 60
        return "RECT " + " ".join(f"{x:.3f}" for x in v) + " ;"
    dam = txt[:a] + re.sub(r"RECT ([-\d. ]+) ;", shift, txt[a:b]) + txt[b:]
    p = os.path.join(d, f"{CELL}.lef")
    with open(p, "w") as f:
        f.write(dam)
    off = lef.pins_off_metal(p, iocheck.gds_of(CELL), CELL)
    clean = lef.pins_off_metal(src, iocheck.gds_of(CELL), CELL)
    return dict(case="lef_pad_off", check="lef.pins_off_metal", caught=any(n == "PAD" for n, _, _ in off) and not clean,
                detail=f"flagged {[(n, l) for n, l, _ in off]}")


def _def_edit(case, fn):
    d = case_dir(case)
    txt = open(RING_DEF).read()
    out = fn(txt)
    if out == txt:
        raise RuntimeError(f"{case}: the edit changed nothing in {RING_DEF}")
    p = os.path.join(d, f"{case}.def")
    with open(p, "w") as f:
        f.write(out)
    return ringcheck.check(p, [LIB_LEF])


def _comp(txt, inst):
    m = re.search(rf"^(\s*- {inst} (\S+) \+ (?:PLACED|FIXED) \( (-?\d+) (-?\d+) \) (\S+) ;)", txt, re.M)
    if not m:
        raise RuntimeError(f"no component {inst} in {RING_DEF}")
    return m


TURN = {"N": "S", "S": "N", "E": "W", "W": "E", "FN": "FS", "FS": "FN", "FE": "FW", "FW": "FE"}
# flipped across the row (core side and die-edge side exchanged): the cell's y mirrored
MIRROR = {"N": "FS", "S": "FN", "FN": "S", "FS": "N", "W": "FW", "FW": "W", "E": "FE", "FE": "E"}


def ring_cases():
    rows = []

    def swap(inst, table):
        def f(txt):
            m = _comp(txt, inst)
            return txt.replace(m.group(1), m.group(1).replace(f") {m.group(5)} ;", f") {table[m.group(5)]} ;"))
        return f
    r = _def_edit("ring_turned", swap("u_p2", TURN))
    rows.append(dict(case="ring_turned", check="ringcheck facing",
                     caught=any(f.startswith("facing") and "u_p2" in f for f in r["fails"]), detail="; ".join(r["fails"])))
    r = _def_edit("ring_mirrored", swap("u_p2", MIRROR))
    rows.append(dict(case="ring_mirrored", check="ringcheck facing",
                     caught=any(f.startswith("facing") and "u_p2" in f for f in r["fails"]), detail="; ".join(r["fails"])))

    def shift(txt):
        # u_p2 sits in the east row: 12.3 um towards the core puts its VDD strap
        # (12.5 um from its core side) on its neighbours' VSS strap (0.2 um)
        m = _comp(txt, "u_p2")
        x = int(m.group(3)) - 12300
        return txt.replace(m.group(1), m.group(1).replace(f"( {m.group(3)} {m.group(4)} )", f"( {x} {m.group(4)} )"))
    r = _def_edit("ring_shifted", shift)
    rows.append(dict(case="ring_shifted", check="ringcheck short",
                     caught=any(f.startswith("short") for f in r["fails"]), detail="; ".join(r["fails"])))

    def bare(txt):
        m = _comp(txt, "u_p0")
        return txt.replace(m.group(1), m.group(1).replace(" umb_io_drv_sym_x1 ", " umb_drv_sym_x1 "))
    r = _def_edit("ring_bare_slice", bare)
    rows.append(dict(case="ring_bare_slice", check="ringcheck bondpad",
                     caught=any(f.startswith("bondpad") and "u_p0" in f for f in r["fails"]), detail="; ".join(r["fails"])))

    def no_corner(txt):
        m = re.search(r"^\s*- (\S+) umb_io_corner [^\n]*\n", txt, re.M)
        return txt.replace(m.group(0), "", 1)
    r = _def_edit("ring_no_corner", no_corner)
    rows.append(dict(case="ring_no_corner", check="ringcheck loops",
                     caught=any(f.startswith("loops") for f in r["fails"]), detail="; ".join(r["fails"])))
    r = ringcheck.check(RING_DEF, [LIB_LEF])
    rows.append(dict(case="ring (undamaged)", check="ringcheck", caught=not r["fails"], detail="passes" if not r["fails"]
                     else "; ".join(r["fails"])))
    return rows


def run_all(ring=True):
    rows = [stub_cut(), hv_stub_cut(), pad_spacing(), lef_pad_off()] + (ring_cases() if ring else [])
    os.makedirs(os.path.dirname(REPORT), exist_ok=True)
    L = ["| case | check | caught | detail |", "|---|---|---|---|"]
    L += [f"| {r['case']} | {r['check']} | {'yes' if r['caught'] else 'NO'} | {r['detail'][:160]} |" for r in rows]
    with open(REPORT, "w") as f:
        f.write("\n".join(L) + "\n")
    return rows


def main():
    rows = run_all(ring=os.path.exists(RING_DEF))
    for r in rows:
        print(f"{r['case']:18s} {r['check']:26s} {'caught' if r['caught'] else 'NOT CAUGHT'}  {r['detail'][:120]}")
    return 0 if all(r["caught"] for r in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
