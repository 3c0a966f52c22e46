"""The slice registry and the generator front end (sizing -> GDS -> Magic .mag)."""
import datetime
import glob
import hashlib
import json
import os
import shutil

from . import ROOT, InputError
from .config import Rules, Template, Sizing, load_template
from .cdl import check_pins
from .place import place
from .layout import draw_driver, draw_frame
from .route import route
from .gds import write_gds
from . import tools

BUILD = os.path.join(ROOT, "build")


def _sized():
    return sorted(os.path.basename(os.path.dirname(p))
                  for p in glob.glob(os.path.join(ROOT, "cells", "*", "sizing.toml")))


def _toml(cell, fname):
    import tomllib
    with open(os.path.join(cell_dir(cell), fname), "rb") as f:
        return tomllib.load(f)


def sized_kind(cell):
    return _toml(cell, "sizing.toml").get("driver", {}).get("kind", "tapered")


def template_name(cell):
    """The template a slice is drawn in (driver.template / slice.template,
    default the 1.8 V 'slice')."""
    if os.path.exists(os.path.join(cell_dir(cell), "sizing.toml")):
        return _toml(cell, "sizing.toml").get("driver", {}).get("template", "slice")
    return _toml(cell, "slice.toml").get("slice", {}).get("template", "slice")


def is_hv(cell):
    """A 3.3 V slice (drawn in the region template slice_hv)."""
    return template_name(cell) != "slice"


CLAMP_KINDS = ("rcclamp", "padclamp", "sres")


def driver_names():
    """1.8 V slices with a signal path and timing (drivers, tri-state, receivers):
    generated from a sizing file (cells/<cell>/sizing.toml)."""
    return [c for c in _sized() if sized_kind(c) not in CLAMP_KINDS and not is_hv(c)]


def clamp_names():
    """1.8 V generated clamps (sizing file, no logic: DC / transient tests instead of timing)."""
    return [c for c in _sized() if sized_kind(c) in CLAMP_KINDS and not is_hv(c)]


def _framed():
    return sorted(os.path.basename(os.path.dirname(p))
                  for p in glob.glob(os.path.join(ROOT, "cells", "*", "slice.toml")))


def frame_names():
    """1.8 V ring slices without logic (cells/<cell>/slice.toml): spacers, VDD, VSS, corner."""
    return [c for c in _framed() if not is_hv(c)]


def deviceless_names():
    """Every ring slice without devices, 1.8 V and 3.3 V (spacers, supply slices,
    corners): what the net check takes instead of LVS."""
    return _framed()


def hv_frame_names():
    """3.3 V ring slices without logic (spacer, VDDIO / VSSIO / VCCD / VSSD, corner)."""
    return [c for c in _framed() if is_hv(c)]


def hv_names():
    """Every 3.3 V slice (sized or framed)."""
    return sorted(c for c in _sized() + _framed() if is_hv(c))


def hv_driver_names():
    """3.3 V slices with a signal path (level-shifted drivers, receivers)."""
    return [c for c in hv_names() if c in _sized() and sized_kind(c) not in CLAMP_KINDS]


def hv_clamp_names():
    """3.3 V clamps (pad clamps, the VDDIO rail clamp): DC / transient tests, no timing."""
    return [c for c in hv_names() if c in _sized() and sized_kind(c) in CLAMP_KINDS]


def cell_names():
    """Every slice of the library (1.8 V and 3.3 V): what the build and the checks take."""
    return sorted(_sized() + _framed())


def is_driver(cell):
    return os.path.exists(os.path.join(cell_dir(cell), "sizing.toml"))


def cell_dir(cell):
    return os.path.join(ROOT, "cells", cell)


def load(cell, rules=None, tpl=None, sizing_path=None):
    """(rules, template, sizing) of a sized slice; the template is the one the
    sizing names (driver.template, default the 1.8 V slice) unless given."""
    rules = rules or Rules()
    sz = Sizing(sizing_path or os.path.join(cell_dir(cell), "sizing.toml"), rules)
    if sz.name != cell and sizing_path is None:
        raise InputError(sz.path, "driver.name", f"{sz.name!r} differs from the cell folder {cell!r}")
    if tpl is None:
        tpl = Template(rules=rules) if sz.template == "slice" else load_template(sz.template, rules)
    if tpl.multi:
        sz.supplies = tpl.supplies
        if sz.kind in CLAMP_KINDS:
            # a clamp's rails are its region's bands (VDDIO / VSSIO in the io region)
            if not sz.region:
                raise InputError(sz.path, "driver.region", f"a clamp in template {tpl.name} names its region")
            reg = tpl.region(sz.region, sz.path, "driver.region")
            sz.pins = dict(sz.pins, vdd=reg.nnet, vss=reg.pnet)
    elif sz.region:
        raise InputError(sz.path, "driver.region", f"template {sz.template} has no regions")
    return rules, tpl, sz


def declared_pins(cell, rules=None):
    """The slice's pins in the order the generator declares them, independent of its
    CDL: a sized slice's sizing.toml (Sizing.pin_list: input, enable, output, then
    the supplies; a clamp's PAD and supplies), a ring slice's slice.toml (its
    template's straps, sorted).  Its hand CDL's .SUBCKT line must list them in this
    order: the pad cells' CDLs and the library CDL instantiate a slice by position."""
    rules = rules or Rules()
    if is_driver(cell):
        return load(cell, rules)[2].pin_list()
    from . import frames
    tn = template_name(cell)
    tpl = Template(rules=rules) if tn == "slice" else load_template(tn, rules)
    return frames.load_spec(os.path.join(cell_dir(cell), "slice.toml"), tpl, rules)["pins"]


def driver_nets(sz):
    n = len(sz.stages)
    return [sz.pins["in"]] + [f"n{i}" for i in range(1, n)] + [sz.pins["out"]]


def edge_hints(gds_path, name, width, rules, reach=100):
    """Implant continuation to the side edges (kept by Magic as mask hints).

    Magic writes nsdm / psdm grown from the diffusion and taps it holds, so the
    implants of a slice stop 0.055 um short of its side edges (taps are inset
    0.18 um, the implant enclosure is 0.125 um).  Abutted in Magic this is fixed
    by Magic itself; abutted by any other tool (an OpenROAD ring merged by
    KLayout) it leaves a 0.11 um implant gap at every seam (nsdm.1 / psdm.1).
    Every vertical implant edge of the Magic-written GDS within `reach` nm of a
    side edge, facing that edge, gets the strip that extends it to the edge.
    Returns {"nsdm": (Magic's merged polygons, [strip rect nm]), "psdm": (...)}."""
    import gdstk
    lib = gdstk.read_gds(gds_path)
    top = [c for c in lib.top_level() if c.name == name][0]
    out = {}
    for layer in ("nsdm", "psdm"):
        ld = rules.layers[layer]
        merged = gdstk.boolean([p for p in top.get_polygons() if (p.layer, p.datatype) == ld], [], "or")
        rects = []
        for p in merged:
            pts = [(round(x * 1000), round(y * 1000)) for x, y in p.points]
            for (ax, ay), (bx, by) in zip(pts, pts[1:] + pts[:1]):
                if ax != bx or ay == by:
                    continue
                y0, y1 = min(ay, by), max(ay, by)
                ym = (y0 + y1) / 2000
                if 0 < ax <= reach and not p.contain((ax / 1000 - 0.001, ym)):
                    rects.append((0, y0, ax, y1))
                elif width - reach <= ax < width and not p.contain((ax / 1000 + 0.001, ym)):
                    rects.append((ax, y0, width, y1))
        out[layer] = (merged, sorted(rects))
    return out


def hint_gds(magic_gds, gen_gds, out_gds, name, width, rules):
    """Write out_gds: the generator's GDS with its nsdm / psdm replaced by Magic's
    implants plus the edge strips of edge_hints.  Returns False (nothing written)
    when no implant stops short of a side edge."""
    import gdstk
    hints = edge_hints(magic_gds, name, width, rules)
    if not any(rects for _, rects in hints.values()):
        return False
    lib = gdstk.read_gds(gen_gds)
    cell = [c for c in lib.top_level() if c.name == name][0]
    for layer, (merged, rects) in hints.items():
        ld, dt = rules.layers[layer]
        cell.remove(*[p for p in cell.polygons if (p.layer, p.datatype) == (ld, dt)])
        strips = [gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000)) for x0, y0, x1, y1 in rects]
        for p in gdstk.boolean(merged, strips, "or", layer=ld, datatype=dt):
            cell.add(p)
    lib.write_gds(out_gds, timestamp=datetime.datetime(2026, 1, 1))
    return True


def generate(cell, out_dir, rules=None, tpl=None, sizing_path=None, cdl_path=None, solver=None):
    """Generate one slice into out_dir (atomically: a temp folder renamed at the end).
    Returns the Layout.  Bad input raises InputError before anything is written."""
    if sizing_path is None and not is_driver(cell):
        from . import frames
        rules = rules or Rules()
        if tpl is None:
            tn = template_name(cell)
            tpl = Template(rules=rules) if tn == "slice" else load_template(tn, rules)
        spec = frames.load_spec(os.path.join(cell_dir(cell), "slice.toml"), tpl, rules)
        if spec["name"] != cell:
            raise InputError(os.path.join(cell_dir(cell), "slice.toml"), "slice.name",
                             f"{spec['name']!r} differs from the cell folder {cell!r}")
        name = cell
        check_pins(cdl_path or os.path.join(cell_dir(cell), f"{cell}.cdl"), name, spec["pins"])
        L = frames.draw(rules, tpl, spec)
        pl, sizing, width = [], [], spec["width"]
    else:
        rules, tpl, sz = load(cell, rules, tpl, sizing_path)
        name = sz.name
        cdl = cdl_path or os.path.join(cell_dir(cell), f"{cell}.cdl")
        check_pins(cdl, name, sz.pin_list())
        if tpl.multi:
            from . import hvlayout
            L, pl = hvlayout.draw(rules, tpl, sz, solver=solver)
        else:
            pl = place(rules, tpl, sz, solver=solver)
            L = draw_driver(rules, tpl, sz, pl)
            draw_frame(rules, tpl, L)
            route(rules, tpl, L, sz.pins.get("out"))
        sizing, width = [ls["dev"] for ls in sz.layout_stages()], tpl.width
    tmp = out_dir.rstrip("/") + ".tmp"
    shutil.rmtree(tmp, ignore_errors=True)
    # the generator's streams (work/<name>_gen.gds, _hint.gds: the same top cell as
    # the sign-off GDS) live only while Magic reads them and are deleted before the
    # folder is renamed into place: build/cells/<name>/ holds one GDS, <name>.gds,
    # written by Magic, and no other stream with a top cell of that name
    work = os.path.join(tmp, "work")
    os.makedirs(work)
    try:
        write_gds(rules, L, os.path.join(work, f"{name}_gen.gds"))
        ts = int(hashlib.sha256(open(os.path.join(work, f"{name}_gen.gds"), "rb").read()).hexdigest()[:7], 16)
        tools.magic(f"""gds read work/{name}_gen.gds
load {name}
cellname timestamp {name} {ts}
save {name}
gds write {name}.gds
quit -noprompt
""", tmp, "mag")
        if not os.path.exists(os.path.join(tmp, f"{name}.mag")):
            raise tools.ToolError(f"magic did not write {name}.mag")
        if hint_gds(os.path.join(tmp, f"{name}.gds"), os.path.join(work, f"{name}_gen.gds"),
                    os.path.join(work, f"{name}_hint.gds"), name, width, rules):
            # second pass: Magic reads its own implants plus the edge strips with mask
            # hints on, so the strips (drawn, not derivable) are kept as MASKHINTS_*
            # properties in the .mag and written to the GDS
            os.remove(os.path.join(tmp, f"{name}.mag"))
            tools.magic(f"""gds maskhints yes
gds read work/{name}_hint.gds
load {name}
cellname timestamp {name} {ts}
save {name}
gds write {name}.gds
quit -noprompt
""", tmp, "mag_hints")
        if not os.path.exists(os.path.join(tmp, f"{name}.mag")):
            raise tools.ToolError(f"magic did not write {name}.mag")
        info = dict(cell=name, placement=pl, sizing=sizing, ybar=L.ybar,
                    fingers=L.fingers, width=width, height=tpl.height,
                    pins=[(l, list(r), n) for (l, r, n) in L.pins])
        with open(os.path.join(tmp, "layout.json"), "w") as f:
            json.dump(info, f, indent=1, sort_keys=True)
        shutil.rmtree(work)
        shutil.rmtree(out_dir, ignore_errors=True)
        os.replace(tmp, out_dir)
    except BaseException:
        shutil.rmtree(tmp, ignore_errors=True)
        raise
    return L
