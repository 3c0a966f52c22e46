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
the whole tree), layout.json; generator streams in build/cells/<cell>/work/."""
import hashlib
import json
import os
import shutil
import sys
import time
import tomllib

from . import ROOT, InputError, tools
from .config import Rules, Template, PadTemplate
from .cdl import check_pins
from . import pads
from .gds import write_gds

BUILD_CELLS = os.path.join(ROOT, "build", "cells")
KINDS = ("bondpad", "signal", "supply", "fill", "corner")
BONDPAD = "umb_bondpad"


def cell_dir(cell):
    return os.path.join(ROOT, "cells", cell)


def names():
    """Every pad cell (cells/<cell>/io.toml), the bond pad first."""
    out = sorted(c for c in os.listdir(os.path.join(ROOT, "cells"))
                 if os.path.exists(os.path.join(cell_dir(c), "io.toml")))
    return sorted(out, key=lambda c: c != BONDPAD)


def is_io(cell):
    return os.path.exists(os.path.join(cell_dir(cell), "io.toml"))


def kind(cell):
    return load_spec(cell)["kind"]


def load_spec(cell, path=None):
    path = path or os.path.join(cell_dir(cell), "io.toml")
    try:
        with open(path, "rb") as f:
            d = tomllib.load(f)
    except FileNotFoundError:
        raise InputError(path, "-", "file not found")
    except tomllib.TOMLDecodeError as e:
        raise InputError(path, "-", f"malformed TOML: {e}")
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


def pin_list(spec, pl):
    """Pins of the composed cell, in the CDL's order: core pins, pad net, VDD, VSS."""
    pins = [n for n, _, _ in sorted(pl["core"])]
    if pl["pad"] and pl["pad"] not in ("VDD", "VSS"):
        pins.append(pl["pad"])
    return pins + ["VDD", "VSS"]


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
    d = {"VDD": "INOUT", "VSS": "INOUT"}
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
    pt = pt or PadTemplate(rules=rules)
    spec = load_spec(cell, spec_path)
    k = spec["kind"]
    check_cdl = lambda pins: check_pins(os.path.join(cell_dir(cell), f"{cell}.cdl"), cell, pins)
    if k == "bondpad":
        check_cdl(["PAD"])
        return pads.draw_bondpad(rules, pt, cell), [], pt.bw, pt.bond_height, None
    if k == "corner":
        check_cdl(["VDD", "VSS"])
        return pads.draw_corner(pt.slice, pt.height, cell), [], pt.height, pt.height, None
    infos = [part_info(p) for p in spec["parts"]]
    W = sum(i["width"] for i in infos)
    if k != "fill" and W != pt.width:
        raise InputError(spec["path"], "io.parts", f"parts are {W / 1000:g} um wide; an I/O cell is "
                         f"{pt.width / 1000:g} um (templates/pad.toml io.width)")
    pl = plan(spec, pt, infos)
    check_cdl(pin_list(spec, pl))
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
            rc = [r for l, r, n in info["pins"] if n == pin][0]
            if placed[kk][1] + rc[0] < pt.bx or placed[kk][1] + rc[2] > pt.bx + pt.bw:
                raise InputError(spec["path"], f"nets.{pl['pad']}", f"{kk}.{pin} lies outside the bond pad's plates")
    L = pads.draw_io(rules, pt, cell, placed, pl, pt.height, bondpad=bond)
    return L, refs, W, pt.height, pl


def generate(cell, out_dir, rules=None, pt=None, spec_path=None):
    """Generate one pad cell into out_dir (atomically).  The parts must be built.
    Bad input raises InputError before anything is written."""
    L, refs, W, H, pl = layout_of(cell, rules, pt, spec_path)
    rules = rules or Rules()
    tmp = out_dir.rstrip("/") + ".tmp"
    shutil.rmtree(tmp, ignore_errors=True)
    os.makedirs(os.path.join(tmp, "work"))
    try:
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
