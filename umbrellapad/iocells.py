"""The pad cells: the bond pad, the placeable I/O cells composed of slices and
the bond pad, the supply pads, the pad-height fillers and the pad corner.

  python -m umbrellapad.iocells build [CELL ...]    (part of `make`)

Every cell has cells/<cell>/io.toml (what it is made of) and a hand-written
cells/<cell>/<cell>.cdl.  io.toml:

  [io]
  name  = "umb_io_drv_sym_x1"
  kind  = "signal"        # bondpad | signal | supply | fill | corner
  parts = ["umb_clamp_ggn", "umb_drv_sym_x1", "umb_clamp_dio"]   # left to right
  pad   = "PAD"           # the net on the bond pad (signal, supply)
  [nets]                  # every met2 pin of every part, as "<part index>.<pin>"
  PAD = ["0.PAD", "1.PAD", "2.PAD"]   # the pad net: pad-side pins, joined on the bond pad
  A   = ["1.A"]                       # one core-side pin: a pin of the I/O cell
  # PADI = ["1.PADI", "2.PAD"]        # a core-side and a pad-side pin: the met3 link

The parts are placed hierarchically (Magic `use`), the bond pad cell above
them; the composed cell's own shapes are the met2 stubs, the link and its pins.
Output per cell in build/cells/<cell>/: <cell>.mag, <cell>.gds (Magic-written,
the whole tree), layout.json; the generator's stream (work/<cell>_gen.gds) is
deleted once Magic has read it, so the folder holds one GDS."""
import functools
import hashlib
import json
import os
import shutil
import sys
import time

from . import ROOT, InputError, tools
from .config import Rules, Template, PadTemplate, load_toml
from .cdl import check_pins
from . import pads
from .gds import write_gds

BUILD_CELLS = os.path.join(ROOT, "build", "cells")
KINDS = ("bondpad", "signal", "supply", "fill", "corner")
BONDPAD = "umb_bondpad"


PAD_TEMPLATE_HV = os.path.join(ROOT, "templates", "pad_hv.toml")


def cell_dir(cell):
    return os.path.join(ROOT, "cells", cell)


def cdl_path(cell):
    """The cell's CDL: the hand-written cells/<cell>/<cell>.cdl, or, for a 3.3 V pad
    cell (composed by rule, hv_specs), the one the build writes from its composition
    (build/cells/<cell>/<cell>.cdl: the parts' hand CDLs as instances)."""
    p = os.path.join(cell_dir(cell), f"{cell}.cdl")
    if cell in hv_specs():
        return os.path.join(BUILD_CELLS, cell, f"{cell}.cdl")
    return p


def names():
    """Every pad cell (cells/<cell>/io.toml and the 3.3 V pad cells), the bond pad first."""
    out = sorted([c for c in os.listdir(os.path.join(ROOT, "cells"))
                  if os.path.exists(os.path.join(cell_dir(c), "io.toml"))] + list(hv_specs()))
    return sorted(out, key=lambda c: c != BONDPAD)


def hv_names():
    """The 3.3 V pad cells (one per 3.3 V slice that is not a clamp; see hv_specs)."""
    return sorted(hv_specs())


@functools.lru_cache(maxsize=None)
def _char_names():
    lv_in = [c for c in names() if not is_hv(c) and kind(c) == "signal" and directions(c).get("PAD") == "INPUT"]
    hv_tri = [c for c in names() if is_hv(c) and kind(c) == "signal" and "OE" in directions(c)]
    return tuple(lv_in + hv_tri)


def char_names():
    """The pad cells characterized on their own R+C netlists (umbrellapad.char), where
    composing their parts' characterization was measurably off the pad cell's own
    netlist (umbrellapad.libcheck):
      the 1.8 V input pads (clamps, series stage and receiver): their PAD -> Y is not the
        series stage's arc followed by the receiver's (off by up to 50 % on fast PAD edges);
      the 3.3 V tri-state pad: first because its own netlist's output stage looked
        stronger than its slice's (fall transition 18-21 % faster at 1-10 pF); the cause
        was the extraction (its VSSIO entered at the output devices' sources, see
        flow.split_pieces), and on its own netlist it is now slower than its slice, as
        every output pad is (umbrellapad.libcheck.padslice).
    Every other pad cell's Liberty is composed from its parts (umbrellapad.char.ioliberty)."""
    return list(_char_names())


def is_io(cell):
    return os.path.exists(os.path.join(cell_dir(cell), "io.toml")) or cell in hv_specs()


def is_hv(cell):
    return cell in hv_specs()


def kind(cell):
    return load_spec(cell)["kind"]


def pad_template(spec_or_cell, rules=None):
    """The PadTemplate a pad cell is drawn in (templates/pad.toml or pad_hv.toml)."""
    from .config import PadTemplate
    spec = spec_or_cell if isinstance(spec_or_cell, dict) else load_spec(spec_or_cell)
    if spec.get("template") == "pad_hv":
        return PadTemplate(PAD_TEMPLATE_HV, rules=rules)
    return PadTemplate(rules=rules)


_HV = {}


def hv_specs(path=None):
    """{cell: spec} of the 3.3 V pad cells, derived from the 3.3 V slices of the
    library and the composition rule of templates/pad_hv.toml ([compose]):
      umb_hv_<x> a driver / tri-state / receiver -> umb_io_hv_<x> (kind signal):
                 the pad clamps and the slice (left to right), centred, spacers
                 either side; every
                 part's PAD on the bond pad, the slice's core-side pins the cell's;
      umb_hv_<x> a supply slice of net N -> umb_io_hv_<x> (kind supply, N on the
                 bond pad), with the rail clamps [compose.rail_clamps] N names;
      umb_hv_spacer_<w> -> umb_io_hv_fill_<w> (kind fill);
      the corner slice -> umb_io_hv_corner (kind corner, the pad height square).
    3.3 V clamp slices (pad clamps, rail clamps, series stages) are parts only."""
    path = path or PAD_TEMPLATE_HV
    key = path
    if key in _HV:
        return _HV[key]
    from . import slices
    from .config import load_template
    d = load_toml(path)
    io, comp = d.get("io", {}), d.get("compose", {})
    tpl = load_template(io.get("slice_template", "slice_hv"))
    W = round(float(io.get("width", 0)) * 1000)
    hv = slices.hv_names()
    clamps = comp.get("pad_clamps", [])
    rails = comp.get("rail_clamps", {})
    if not isinstance(clamps, list) or not isinstance(rails, dict):
        raise InputError(path, "compose", "pad_clamps is a list of slices, rail_clamps a table net = [slices]")
    for where, lst in [("compose.pad_clamps", clamps)] + [(f"compose.rail_clamps.{n}", v) for n, v in rails.items()]:
        if not isinstance(lst, list):
            raise InputError(path, where, "a list of 3.3 V slice names")
        for c in lst:
            if c not in hv:
                raise InputError(path, where, f"{c!r} is not a 3.3 V slice of the library")

    def width(c):
        if os.path.exists(os.path.join(slices.cell_dir(c), "slice.toml")):
            return round(float(slices._toml(c, "slice.toml")["slice"].get("width", tpl.width / 1000)) * 1000)
        return tpl.width

    def framed_kind(c):
        if os.path.exists(os.path.join(slices.cell_dir(c), "slice.toml")):
            s = slices._toml(c, "slice.toml")["slice"]
            return s["kind"], s.get("net")
        return None, None

    spacers = sorted((c for c in hv if framed_kind(c)[0] == "spacer"), key=lambda c: (-width(c), c))

    def fill(n, where):
        out = []
        for sp in spacers:
            while n >= width(sp):
                out.append(sp)
                n -= width(sp)
        if n:
            raise InputError(path, where, f"{n / 1000:g} um left that no 3.3 V spacer fills")
        return out

    def centred(group, where):
        rest = W - sum(width(c) for c in group)
        if rest < 0:
            raise InputError(path, where, f"{', '.join(group)} are wider than the I/O cell ({W / 1000:g} um)")
        step = min((width(s) for s in spacers), default=1)
        left = rest // 2 // step * step
        lf, rf = fill(left, where), fill(rest - left, where)
        return lf + group + rf, len(lf)

    out = {}
    for c in hv:
        if not c.startswith("umb_hv_"):
            continue
        name = "umb_io_hv_" + c[len("umb_hv_"):]
        fk, net = framed_kind(c)
        if fk is None:
            if slices.sized_kind(c) in slices.CLAMP_KINDS:
                continue
            # the clamps left of the slice: a receiver's PAD pin lies at its left edge
            parts, k0 = centred(clamps + [c], "compose.pad_clamps")
            nets = {"PAD": []}
            for k, part in enumerate(parts):
                if part not in clamps + [c]:
                    continue
                from .cdl import subckt_pins
                for pin in subckt_pins(os.path.join(slices.cell_dir(part), f"{part}.cdl"), part):
                    if pin in tpl.supplies:
                        continue
                    ref = f"{k}.{pin}"
                    if pin == "PAD":
                        nets["PAD"].append(ref)
                    elif pin in nets:
                        raise InputError(path, "compose.pad_clamps", f"{part}.{pin}: pin {pin} is also on another part")
                    else:
                        nets[pin] = [ref]
            out[name] = dict(name=name, kind="signal", parts=parts, pad="PAD", nets=nets, path=path,
                             template="pad_hv", slice=c)
        elif fk == "supply":
            parts, k0 = centred([c] + rails.get(net, []), f"compose.rail_clamps.{net}")
            out[name] = dict(name=name, kind="supply", parts=parts, pad=net, nets={net: [f"{k0}.{net}"]},
                             path=path, template="pad_hv", slice=c)
        elif fk == "spacer":
            name = "umb_io_hv_fill_" + c.rsplit("_", 1)[-1]
            out[name] = dict(name=name, kind="fill", parts=[c], pad=None, nets={}, path=path,
                             template="pad_hv", slice=c)
        elif fk == "corner":
            out["umb_io_hv_corner"] = dict(name="umb_io_hv_corner", kind="corner", parts=[], pad=None,
                                           nets={}, path=path, template="pad_hv", slice=c)
    _HV[key] = out
    return out


def composed_cdl(spec, pins, supplies, cdl=None):
    """The CDL of a 3.3 V pad cell from its composition: one instance per part (the
    parts' hand CDLs; cdl: {part: CDL path} in place of a part's own), the nets of
    the spec, the supplies shared."""
    from .cdl import subckt_pins
    from . import slices
    cell = spec["name"]
    net_of = {}
    for net, refs in spec["nets"].items():
        for ref in refs:
            a, _, b = ref.partition(".")
            net_of[(int(a), b)] = net
    L = [f"* {cell} -- 3.3 V pad cell composed by umbrellapad.iocells (templates/pad_hv.toml [compose])",
         f"* of {', '.join(spec['parts']) or 'no parts'}; LVS reference over the parts' hand-written CDLs.",
         f".SUBCKT {cell} {' '.join(pins)}"]
    for k, part in enumerate(spec["parts"]):
        pp = subckt_pins((cdl or {}).get(part) or os.path.join(slices.cell_dir(part), f"{part}.cdl"), part)
        conn = [p if p in supplies else net_of.get((k, p), f"{p}_{k}") for p in pp]
        L.append(f"X{k} {' '.join(conn)} {part}")
    L.append(".ENDS")
    return "\n".join(L) + "\n"


def load_spec(cell, path=None):
    if path is None and cell in hv_specs():
        return hv_specs()[cell]
    path = path or os.path.join(cell_dir(cell), "io.toml")
    d = load_toml(path)
    io = d.get("io")
    if not isinstance(io, dict):
        raise InputError(path, "io", "section missing")
    name, k = io.get("name"), io.get("kind")
    if name != cell:
        raise InputError(path, "io.name", f"{name!r} differs from the cell folder {cell!r}")
    if k not in KINDS:
        raise InputError(path, "io.kind", f"must be one of {KINDS}, got {k!r}")
    parts = io.get("parts", [])
    if not isinstance(parts, list) or not all(isinstance(p, str) for p in parts):
        raise InputError(path, "io.parts", "a list of slice names")
    from . import slices
    for i, p in enumerate(parts):
        if p not in slices.cell_names():
            raise InputError(path, f"io.parts[{i}]", f"{p!r} is not a slice of the library")
    if k in ("signal", "supply", "fill") and not parts:
        raise InputError(path, "io.parts", f"a {k} cell is made of slices")
    if k in ("bondpad", "corner") and parts:
        raise InputError(path, "io.parts", f"a {k} cell has no parts")
    nets = d.get("nets", {})
    if not isinstance(nets, dict):
        raise InputError(path, "nets", "must be a table of net = [\"<part>.<pin>\", ...]")
    pad = io.get("pad")
    if k in ("signal", "supply"):
        if not isinstance(pad, str) or pad not in nets:
            raise InputError(path, "io.pad", "names the net on the bond pad (one of [nets])")
    return dict(name=name, kind=k, parts=parts, pad=pad, nets=nets, path=path)


def part_info(part):
    p = os.path.join(BUILD_CELLS, part, "layout.json")
    if not os.path.exists(p):
        raise tools.ToolError(f"{p} missing: build the slices first (make)")
    with open(p) as f:
        return json.load(f)


def plan(spec, pt, infos):
    """Check the nets of a spec against the parts' pins; the wiring plan for pads.draw_io."""
    path, t = spec["path"], pt.slice
    side = {}
    for k, info in enumerate(infos):
        for layer, rc, n in info["pins"]:
            if layer != "met2":
                continue
            side[(k, n)] = "core" if rc[1] == 0 else ("pad" if rc[3] == t.height else None)
    seen = {}
    out = dict(pad=spec["pad"], pad_pins=[], link=[], core=[], pad_pin_name=spec["pad"])
    for net, refs in sorted(spec["nets"].items()):
        if not isinstance(refs, list) or not refs:
            raise InputError(path, f"nets.{net}", "a non-empty list of \"<part>.<pin>\"")
        pins = []
        for ref in refs:
            a, _, b = str(ref).partition(".")
            if not a.isdigit() or int(a) >= len(infos) or (int(a), b) not in side:
                raise InputError(path, f"nets.{net}", f"{ref!r}: no met2 pin {b!r} on part {a}")
            if (int(a), b) in seen:
                raise InputError(path, f"nets.{net}", f"{ref!r} already on net {seen[(int(a), b)]}")
            seen[(int(a), b)] = net
            pins.append((int(a), b))
        sides = [side[p] for p in pins]
        if net == spec["pad"]:
            if any(s != "pad" for s in sides):
                raise InputError(path, f"nets.{net}", "the bond pad net takes pad-side pins only")
            out["pad_pins"] = pins
        elif len(pins) == 1 and sides == ["core"]:
            out["core"].append((net, *pins[0]))
        elif len(pins) == 2 and sorted(sides) == ["core", "pad"]:
            a, b = sorted(pins, key=lambda p: side[p] != "core")
            out["link"].append((net, a, b))
        else:
            raise InputError(path, f"nets.{net}", "a net is the pad net, one core-side pin, or a "
                             "core-side and a pad-side pin (the met3 link)")
    missing = sorted(f"{k}.{n}" for (k, n) in side if (k, n) not in seen)
    if missing:
        raise InputError(path, "nets", f"part pins on no net: {', '.join(missing)}")
    if len(out["link"]) > 1:
        raise InputError(path, "nets", "one met3 link per cell")
    return out


def pin_list(spec, pl, supplies=("VDD", "VSS")):
    """Pins of the composed cell, in the CDL's order: core pins, pad net, the supplies
    (VDD, VSS; a 3.3 V cell's VCCD, VDDIO, VSSD, VSSIO)."""
    pins = [n for n, _, _ in sorted(pl["core"])]
    if pl["pad"] and pl["pad"] not in supplies:
        pins.append(pl["pad"])
    return pins + list(supplies)


def supplies_of(cell):
    """The supply pins of a pad cell (its slice template's strap nets)."""
    spec = load_spec(cell)
    return ["VCCD", "VDDIO", "VSSD", "VSSIO"] if spec.get("template") == "pad_hv" else ["VDD", "VSS"]


def _part_dirs(part):
    from . import slices
    if slices.is_driver(part):
        return slices.load(part)[2].directions()
    return {}


def directions(cell):
    """LEF / Liberty direction of every pin of a pad cell."""
    spec = load_spec(cell)
    k = spec["kind"]
    if k == "bondpad":
        return {"PAD": "INOUT"}
    d = {n: "INOUT" for n in supplies_of(cell)}
    if k != "signal":
        return d
    parts = spec["parts"]
    pad, core = None, {}
    for net, refs in spec["nets"].items():
        dirs = []
        for ref in refs:
            a, _, b = ref.partition(".")
            dirs.append(_part_dirs(parts[int(a)]).get(b, "INOUT"))
        if net == spec["pad"]:
            pad = dirs
        elif len(refs) == 1:
            core[net] = dirs[0]
    d.update(core)
    d[spec["pad"]] = ("OUTPUT" if "OUTPUT" in pad else "INPUT" if "OUTPUT" in core.values() else "INOUT")
    return d


def lef_class(cell):
    """CLASS (after the word): the bond pad COVER BUMP, I/O cells PAD <direction of
    the pad pin>, supply pads PAD POWER, fillers PAD SPACER, the corner ENDCAP TOPLEFT."""
    spec = load_spec(cell)
    k = spec["kind"]
    if k == "signal":
        return "PAD " + directions(cell)[spec["pad"]]
    return {"bondpad": "COVER BUMP", "supply": "PAD POWER", "fill": "PAD SPACER",
            "corner": "ENDCAP TOPLEFT"}[k]


def part_dirs(cell):
    """Folders whose .mag files the cell's tree needs (Magic addpath)."""
    spec = load_spec(cell)
    deps = list(dict.fromkeys(spec["parts"] + ([BONDPAD] if spec["kind"] in ("signal", "supply") else [])))
    return [os.path.join(BUILD_CELLS, p) for p in deps]


def layout_of(cell, rules=None, pt=None, spec_path=None):
    """(Layout of the cell's own shapes, refs [(cell, x, y, gds)], width, height, plan).
    spec_path: another io.toml for the cell (bad-input tests)."""
    rules = rules or Rules()
    spec = load_spec(cell, spec_path)
    pt = pt or pad_template(spec, rules)
    k = spec["kind"]
    hv = spec.get("template") == "pad_hv"
    if hv:
        # the 3.3 V cells use the library's one bond pad cell: its plates must be the ones
        # templates/pad.toml draws
        base = PadTemplate(rules=rules)
        for key in ("bx", "bw", "opening", "enclosure", "m2_top", "m3_top", "m4_top"):
            if getattr(pt, key) != getattr(base, key):
                raise InputError(pt.path, "bondpad", f"{key} differs from templates/pad.toml (the bond pad cell)")
    # a 3.3 V cell's CDL is written from its composition (composed_cdl), no hand CDL to check
    check_cdl = (lambda pins: None) if hv else (
        lambda pins: check_pins(os.path.join(cell_dir(cell), f"{cell}.cdl"), cell, pins))
    if k == "bondpad":
        check_cdl(["PAD"])
        return pads.draw_bondpad(rules, pt, cell), [], pt.bw, pt.bond_height, None
    if k == "corner":
        check_cdl(pt.supplies)
        return pads.draw_corner(pt.slice, pt.height, cell), [], pt.height, pt.height, None
    infos = [part_info(p) for p in spec["parts"]]
    W = sum(i["width"] for i in infos)
    if k != "fill" and W != pt.width:
        raise InputError(spec["path"], "io.parts", f"parts are {W / 1000:g} um wide; an I/O cell is "
                         f"{pt.width / 1000:g} um (templates/pad.toml io.width)")
    pl = plan(spec, pt, infos)
    check_cdl(pin_list(spec, pl, pt.supplies))
    placed, refs, x = [], [], 0
    for p, info in zip(spec["parts"], infos):
        placed.append((p, x, info))
        refs.append((p, x, 0, os.path.join(BUILD_CELLS, p, f"{p}.gds")))
        x += info["width"]
    bond = k in ("signal", "supply")
    if bond:
        refs.append((BONDPAD, pt.bx, pt.by, os.path.join(BUILD_CELLS, BONDPAD, f"{BONDPAD}.gds")))
        for kk, pin in pl["pad_pins"]:
            info = placed[kk][2]
            rc = [r for l, r, n in info["pins"] if n == pin and l == "met2"][0]
            if placed[kk][1] + rc[0] < pt.bx or placed[kk][1] + rc[2] > pt.bx + pt.bw:
                raise InputError(spec["path"], f"nets.{pl['pad']}", f"{kk}.{pin} lies outside the bond pad's plates")
    L = pads.draw_io(rules, pt, cell, placed, pl, pt.height, bondpad=bond)
    return L, refs, W, pt.height, pl


def generate(cell, out_dir, rules=None, pt=None, spec_path=None):
    """Generate one pad cell into out_dir (atomically).  The parts must be built.
    Bad input raises InputError before anything is written."""
    L, refs, W, H, pl = layout_of(cell, rules, pt, spec_path)
    rules = rules or Rules()
    spec = load_spec(cell, spec_path)
    tmp = out_dir.rstrip("/") + ".tmp"
    shutil.rmtree(tmp, ignore_errors=True)
    os.makedirs(os.path.join(tmp, "work"))
    try:
        if spec.get("template") == "pad_hv":
            sup = pad_template(spec, rules).supplies
            pins = pin_list(spec, pl, sup) if pl else list(sup)
            with open(os.path.join(tmp, f"{cell}.cdl"), "w", newline="\n") as f:
                f.write(composed_cdl(spec, pins, sup))
        gen = os.path.join(tmp, "work", f"{cell}_gen.gds")
        write_gds(rules, L, gen, refs)
        ts = int(hashlib.sha256(open(gen, "rb").read()).hexdigest()[:7], 16)
        deps = sorted({name for name, *_ in refs})
        # relative search paths: the .mag's `use` lines then name ../<part>, valid in
        # build/cells/<cell>/ as in the temporary folder beside it
        tools.magic("".join(f"addpath ../{d}\nload {d}\n" for d in deps) + f"""gds noduplicates yes
gds read work/{cell}_gen.gds
load {cell}
cellname timestamp {cell} {ts}
save {cell}
gds write {cell}.gds
quit -noprompt
""", tmp, "mag")
        for f in (f"{cell}.mag", f"{cell}.gds"):
            if not os.path.exists(os.path.join(tmp, f)):
                raise tools.ToolError(f"magic did not write {f} (see {tmp}/mag.log)")
        info = dict(cell=cell, kind=load_spec(cell)["kind"], width=W, height=H,
                    parts=[[n, x, y] for n, x, y, _ in refs],
                    pins=[(l, list(r), n) for (l, r, n) in L.pins], ybar=None, fingers=[])
        with open(os.path.join(tmp, "layout.json"), "w") as f:
            json.dump(info, f, indent=1, sort_keys=True)
        # the generator's stream has this cell's top cell and copies of its parts: it is
        # deleted once Magic has written <cell>.mag and <cell>.gds (one GDS per folder)
        shutil.rmtree(os.path.join(tmp, "work"))
        shutil.rmtree(out_dir, ignore_errors=True)
        os.replace(tmp, out_dir)
    except BaseException:
        shutil.rmtree(tmp, ignore_errors=True)
        raise
    return L


def build(cells=None):
    """Build the pad cells (the bond pad first: the others use it), then their LEFs."""
    from .config import Rules
    from concurrent.futures import ProcessPoolExecutor
    cells = cells or names()
    first = [c for c in cells if c == BONDPAD]
    rest = [c for c in cells if c != BONDPAD]
    n, k, t0 = len(cells), 0, time.time()
    for group in (first, rest):
        with ProcessPoolExecutor(max(1, len(os.sched_getaffinity(0)))) as ex:
            for cell, dt in ex.map(_build_one, group):
                k += 1
                print(f"[pads {k}/{n}] {cell}: generated in {dt:.1f} s", flush=True)
    from . import lef
    lef.write_views(cells)
    print(f"[pads] {n} pad cells in {time.time() - t0:.1f} s", flush=True)


def _build_one(cell):
    t0 = time.time()
    generate(cell, os.path.join(BUILD_CELLS, cell))
    return cell, time.time() - t0


def main(argv=None):
    import argparse
    ap = argparse.ArgumentParser(prog="umbrellapad.iocells")
    ap.add_argument("step", choices=["build"])
    ap.add_argument("cells", nargs="*")
    a = ap.parse_args(argv)
    try:
        build(a.cells or None)
    except InputError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
