"""LEF view (CLASS PAD) of every slice and pad cell, from the built layout.json
and Magic's GDS.

Pins come from layout.json (the generator's pin rectangles); obstructions from
the drawn shapes in the Magic-written GDS (flattened): met2..met4 shapes that
are not pins, and one full-cell rectangle on li1 and met1.  Every MACRO names
its SITE (CLASS PAD), defined in lib/umbrellapad_sites.lef (sites_text()):
UMB_SLICE / UMB_SLICE_CORNER for the slices, UMB_IO / UMB_IO_CORNER for the
pad-height cells, so OpenROAD's make_io_sites needs no fake site.
Output is written to cells/<cell>/<cell>.lef (committed) and to the build folder."""
import json
import os

import gdstk

from . import ROOT
from .config import Rules

BUILD_CELLS = os.path.join(ROOT, "build", "cells")

DIRECTION = {"A": "INPUT", "OE": "INPUT", "PAD": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT",
             "VDDIO": "INOUT", "VCCD": "INOUT", "VSSIO": "INOUT", "VSSD": "INOUT"}
USE = {"VDD": "POWER", "VSS": "GROUND", "VDDIO": "POWER", "VCCD": "POWER", "VSSIO": "GROUND", "VSSD": "GROUND"}


def um(v):
    return f"{v / 1000:.3f}"


def _nm(p):
    return tuple((round(x * 1000), round(y * 1000)) for x, y in p.points)


def _shape(pts):
    """One LEF geometry line for a polygon given in nm points."""
    xs, ys = sorted({x for x, _ in pts}), sorted({y for _, y in pts})
    if len(pts) == 4 and len(xs) == 2 and len(ys) == 2:
        return f"RECT {um(xs[0])} {um(ys[0])} {um(xs[1])} {um(ys[1])} ;"
    return "POLYGON " + " ".join(f"{um(x)} {um(y)}" for x, y in pts) + " ;"


def drawn(gds_path, cell, rules, layer):
    """Merged drawn polygons of one layer of the flattened cell (gdstk, um)."""
    lib = gdstk.read_gds(gds_path)
    top = [c for c in lib.top_level() if c.name == cell][0].copy(cell + "_flat").flatten()
    ld = rules.layers[layer]
    return gdstk.boolean([p for p in top.polygons if (p.layer, p.datatype) == ld], [], "or")


def _directions(cell):
    from . import slices, iocells
    if iocells.is_io(cell):
        return iocells.directions(cell)
    if slices.is_driver(cell):
        return slices.load(cell)[2].directions()
    return DIRECTION


def pad_class(cell):
    """CLASS (after the word CLASS): drivers PAD OUTPUT, supply slices PAD POWER,
    spacers PAD SPACER, the corner ENDCAP TOPLEFT (what OpenROAD's place_corners
    takes for a corner master; the kit's sky130 pad corner is an ENDCAP too)."""
    from . import slices, iocells
    if iocells.is_io(cell):
        return iocells.lef_class(cell)
    if slices.is_driver(cell):
        k = slices.load(cell)[2].kind
        return {"receiver": "PAD INPUT", "rcclamp": "PAD POWER", "padclamp": "PAD INOUT",
                "sres": "PAD INOUT"}.get(k, "PAD OUTPUT")
    import tomllib
    with open(os.path.join(slices.cell_dir(cell), "slice.toml"), "rb") as f:
        kind = tomllib.load(f)["slice"]["kind"]
    return {"spacer": "PAD SPACER", "vdd": "PAD POWER", "vss": "PAD POWER", "supply": "PAD POWER",
            "corner": "ENDCAP TOPLEFT"}[kind]


SITES = (  # name, what, width and height from the templates (nm)
    ("UMB_SLICE", "slice rows: 1 um wide, the slice height deep"),
    ("UMB_SLICE_CORNER", "slice corner: slice height square"),
    ("UMB_IO", "I/O rows: io.site_width wide, the pad cell height deep"),
    ("UMB_IO_CORNER", "pad corner: pad cell height square"),
    ("UMB_HV_SLICE", "3.3 V slice rows: 1 um wide, the 3.3 V slice height deep"),
    ("UMB_HV_CORNER", "3.3 V slice corner: 3.3 V slice height square"),
    ("UMB_HV_IO", "3.3 V I/O rows: the 3.3 V pad template's io.site_width wide, its pad cell height deep"),
    ("UMB_HV_IO_CORNER", "3.3 V pad corner: the 3.3 V pad cell height square"),
)


def site_sizes():
    from .config import Template, PadTemplate
    r = Rules()
    t = Template(rules=r)
    pt = PadTemplate(rules=r, slice_tpl=t)
    from .config import load_template
    hv = load_template("slice_hv", r)
    from .iocells import PAD_TEMPLATE_HV
    hp = PadTemplate(PAD_TEMPLATE_HV, rules=r)
    return {"UMB_HV_IO": (hp.site_w, hp.height), "UMB_HV_IO_CORNER": (hp.height, hp.height),"UMB_SLICE": (1000, t.height), "UMB_SLICE_CORNER": (t.height, t.height),
            "UMB_IO": (pt.site_w, pt.height), "UMB_IO_CORNER": (pt.height, pt.height),
            "UMB_HV_SLICE": (1000, hv.height), "UMB_HV_CORNER": (hv.height, hv.height)}


def site_of(cell):
    """The SITE a cell's LEF names (None for the bond pad, a COVER cell)."""
    from . import iocells
    cls = pad_class(cell)
    if cls.startswith("COVER"):
        return None
    from . import slices
    io = iocells.is_io(cell)
    if io and iocells.is_hv(cell):
        return "UMB_HV_IO_CORNER" if cls.startswith("ENDCAP") else "UMB_HV_IO"
    hv = cell in slices.hv_names()
    if cls.startswith("ENDCAP"):
        return "UMB_IO_CORNER" if io else ("UMB_HV_CORNER" if hv else "UMB_SLICE_CORNER")
    return "UMB_IO" if io else ("UMB_HV_SLICE" if hv else "UMB_SLICE")


def sites_text():
    sz = site_sizes()
    out = ["# umbrellapad I/O sites (CLASS PAD), written by umbrellapad/lef.py from the templates.",
           "# Read after the technology LEF and before the cell LEFs; OpenROAD:",
           "#   make_io_sites -horizontal_site UMB_IO -vertical_site UMB_IO -corner_site UMB_IO_CORNER ...",
           "# (lib/umbrellapad.tcl: umb_io_sites gives the rotations that turn the cells to the core).",
           "VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', ""]
    for name, what in SITES:
        w, h = sz[name]
        out += [f"# {what}", f"SITE {name}", "  CLASS PAD ;", "  SYMMETRY R90 ;", f"  SIZE {um(w)} BY {um(h)} ;",
                f"END {name}", ""]
    return "\n".join(out + ["END LIBRARY", ""])


SITES_LEF = os.path.join(ROOT, "lib", "umbrellapad_sites.lef")


def write_sites(committed=True):
    dests = [os.path.join(BUILD_CELLS, "..", "lib", "umbrellapad_sites.lef")]
    if committed:
        dests.append(SITES_LEF)
    txt = sites_text()
    for p in dests:
        os.makedirs(os.path.dirname(p), exist_ok=True)
        with open(p + ".tmp", "w", newline="\n") as f:
            f.write(txt)
        os.replace(p + ".tmp", p)
    return dests


def _strap_nets(pins):
    """Supply nets of the met3 straps, in the order of the 1.8 V views (VDD/VSS)."""
    nets = []
    for layer, r, name in sorted(pins, key=lambda p: -p[1][1]):
        if layer == "met3" and name in USE and name not in nets:
            nets.append(name)
    return nets


def lef_text(cell, d, rules=None):
    from . import iocells
    rules = rules or Rules()
    with open(os.path.join(d, "layout.json")) as f:
        info = json.load(f)
    W, H = info["width"], info["height"]
    pins = info["pins"]
    gds = os.path.join(d, f"{cell}.gds")
    cls = pad_class(cell)
    site = site_of(cell)
    io = iocells.is_io(cell)
    if cls.startswith("COVER"):
        head = [
            f"# {cell}: LEF view of the umbrellapad bond pad, written by umbrellapad/lef.py.",
            "# Units um. The I/O cells carry it already; as a COVER BUMP cell it can also be",
            "# placed on its own (place_bondpad) over a met2 landing of the same size.",
        ]
    elif cls.startswith("ENDCAP"):
        head = [
            f"# {cell}: LEF view of the umbrellapad {'pad' if io else 'slice'} corner, written by umbrellapad/lef.py.",
            "# Units um; drawn as place_corners puts it at the south-west die corner (R0):",
            f"# die corner at (0, 0), core at the opposite corner; SITE {site}",
            f"# ({um(W)} x {um(H)}); the L-shaped VDD/VSS met3 straps join both",
            "# neighbouring rows with connect_by_abutment.",
        ]
    else:
        head = [
            f"# {cell}: LEF view of an umbrellapad {'I/O cell' if io else 'I/O slice'}, written by umbrellapad/lef.py.",
            f"# Units um; core side at y = 0, {'die edge' if io else 'pad side'} at y = SIZE height.",
            f"# SITE {site} (lib/umbrellapad_sites.lef); {'/'.join(_strap_nets(pins))} met3 straps span the full",
            "# width and join neighbours with connect_by_abutment.",
        ]
    out = head + [
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {cell}",
        f"  CLASS {cls} ;",
        f"  FOREIGN {cell} 0.000 0.000 ;",
        "  ORIGIN 0.000 0.000 ;",
        f"  SIZE {um(W)} BY {um(H)} ;",
        "  SYMMETRY X Y R90 ;",
    ] + ([f"  SITE {site} ;"] if site else [])
    byname = {}
    for layer, r, name in pins:
        byname.setdefault(name, []).append((layer, r))
    for name in sorted(byname):
        out += [f"  PIN {name}", f"    DIRECTION {_directions(cell).get(name, DIRECTION.get(name))} ;",
                f"    USE {USE.get(name, 'SIGNAL')} ;"]
        if name in USE:
            out.append("    SHAPE ABUTMENT ;")
        out.append("    PORT")
        for layer, r in sorted(byname[name], key=lambda q: (q[0], q[1])):
            out += [f"      LAYER {layer} ;",
                    f"        {_shape(((r[0], r[1]), (r[2], r[1]), (r[2], r[3]), (r[0], r[3])))}"]
        out += ["    END", f"  END {name}"]
    out += ["  OBS"]
    if not cls.startswith("COVER"):
        for layer in ("li1", "met1"):
            out += [f"    LAYER {layer} ;", f"      RECT 0.000 0.000 {um(W)} {um(H)} ;"]
    for layer in (("met2", "met3", "met4", "met5") if io else ("met2", "met3")):
        pr = [gdstk.rectangle((r[0] / 1000, r[1] / 1000), (r[2] / 1000, r[3] / 1000))
              for l, r, _ in pins if l == layer]
        rest = sorted(_nm(p) for p in gdstk.boolean(drawn(gds, cell, rules, layer), pr, "not"))
        if rest:
            out.append(f"    LAYER {layer} ;")
            out += [f"      {_shape(p)}" for p in rest]
    out += ["  END", f"END {cell}", "", "END LIBRARY", ""]
    return "\n".join(out)


def write(cell, d, committed=True):
    """Write <cell>.lef into the build folder d and (committed=True) into cells/<cell>/."""
    txt = lef_text(cell, d)
    dests = [os.path.join(d, f"{cell}.lef")]
    if committed:
        dests.append(os.path.join(ROOT, "cells", cell, f"{cell}.lef"))
    for p in dests:
        os.makedirs(os.path.dirname(p), exist_ok=True)
        with open(p, "w", newline="\n") as f:
            f.write(txt)
    return dests


def write_views(cells, committed=False):
    """The build writes build/cells/<cell>/<cell>.lef only; `make views` also
    updates the committed cells/<cell>/<cell>.lef (the test compares the two)."""
    for cell in cells:
        write(cell, os.path.join(BUILD_CELLS, cell), committed=committed)
    write_sites(committed=committed)


def lef_pins(path):
    """[(pin, layer, (x0, y0, x1, y1) in nm)] from the PIN sections of a LEF."""
    out, pin, layer = [], None, None
    with open(path) as f:
        lines = f.readlines()
    for ln in lines:
        w = ln.split()
        if w[:1] == ["PIN"]:
            pin = w[1]
        elif w[:1] == ["END"] and pin and w[1:2] == [pin]:
            pin = None
        elif pin and w[:1] == ["LAYER"]:
            layer = w[1]
        elif pin and w[:1] == ["RECT"]:
            out.append((pin, layer, tuple(round(float(v) * 1000) for v in w[1:5])))
    return out


def pins_off_metal(lef_path, gds_path, cell, rules=None):
    """The LEF pin rectangles not wholly covered by drawn metal of their layer in the
    GDS: [(pin, layer, rect nm)] (empty when every pin lies on its shape)."""
    rules = rules or Rules()
    metal, off = {}, []
    for name, layer, (x0, y0, x1, y1) in lef_pins(lef_path):
        if layer not in metal:
            metal[layer] = drawn(gds_path, cell, rules, layer)
        rect = gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000))
        if gdstk.boolean(rect, metal[layer], "not"):
            off.append((name, layer, (x0, y0, x1, y1)))
    return off
