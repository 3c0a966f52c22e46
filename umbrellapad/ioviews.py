"""Views of the pad cells and of the whole library.

  python -m umbrellapad.ioviews [--commit]   (`make` writes build/lib/; `make views` also commits)

Per pad cell:
  cells/<cell>/<cell>.v      a signal pad: its logic part's function with the specify
                             delays of the pad cell's own Liberty entry (signal_text);
                             a supply pad, corner or filler: structural over its parts;
                             power pins under USE_POWER_PINS;
  cells/<cell>/<cell>.lef    (lef.py);
  liberty_data(cell)         what a Liberty of the cell needs that is not simulated:
                             area, pins and directions, pg pins, the one pad pin, function.
Library (build/lib/): umbrellapad.lef (the sites, then every cell's MACRO),
umbrellapad.cdl (every hand CDL), umbrellapad.v (every cell's model),
umbrellapad_sites.lef, and umbrellapad.tcl is lib/umbrellapad.tcl (the ring recipe)."""
import json
import os
import shutil
import sys

from . import ROOT, iocells, slices, lef
from .cdl import subckt_pins

LIB_OUT = os.path.join(ROOT, "build", "lib")


def _info(cell):
    with open(os.path.join(iocells.BUILD_CELLS, cell, "layout.json")) as f:
        return json.load(f)


def logic_part(cell, spec=None):
    """The part of a signal pad cell that carries its logic: the one driver, tri-state
    or receiver slice among its parts (the clamps and the series stage have none)."""
    spec = spec or iocells.load_spec(cell)
    if spec["kind"] != "signal":
        return None
    logic = [p for p in spec["parts"] if p in slices.driver_names() or p in slices.hv_driver_names()]
    if len(logic) != 1:
        raise ValueError(f"{cell}: {len(logic)} parts with logic among {spec['parts']}")
    return logic[0]


def signal_text(cell, spec):
    """A signal pad cell's model: its logic part's function (the slice's model), with
    the specify delays of the pad cell's own Liberty entry at the condition the slices'
    views state (umbrellapad.verilog; held by umbrellapad.vlogcheck like every view):
    a simulator then sees the pad cell's delays -- its slice drives the pad's clamps and
    bond pad too -- as a timing tool does."""
    from . import verilog, vlogcheck
    part = logic_part(cell, spec)
    hv = iocells.is_hv(cell)
    # the load its logic part's committed view states (a characterization result: read
    # from the view, so the build writes this before characterizing anything)
    pv = os.path.join(iocells.cell_dir(part), f"{part}.v")
    _, head, _ = vlogcheck.parse(pv)
    c_pf = vlogcheck.condition(pv, part, head)[3]
    title = (f"{cell}: umbrellapad {'3.3 V ' if hv else ''}I/O cell: {', '.join(spec['parts'])} "
             f"on one bond pad; the function is {part}'s, the delays the I/O cell's own.")
    if hv:
        return verilog.hv_text(part, name=cell, what_of=title, c_pf=c_pf)
    return verilog.text(part, name=cell, what_of=title, c_pf=c_pf)


def verilog_text(cell):
    from .verilog import module
    spec = iocells.load_spec(cell)
    k = spec["kind"]
    if k == "signal":
        return signal_text(cell, spec)
    dirs = iocells.directions(cell)
    sup = iocells.supplies_of(cell)
    pins = [p for p in subckt_pins(iocells.cdl_path(cell), cell) if p not in sup]
    ports = [f"{dirs[p].lower():6s} {p}" for p in pins]
    hv = iocells.is_hv(cell)
    rail = [p for p in spec["parts"] if p != spec.get("slice") and not p.startswith("umb_hv_spacer_")]
    what = {"bondpad": "bond pad (metal only)", "corner": "pad corner (supply straps only)",
            "fill": "pad-height filler (supply straps only)",
            "supply": f"{spec['pad']} supply pad" + ("" if hv and not rail else " with the RC rail clamp"),
            "signal": "I/O cell"}[k]
    if hv:
        what = "3.3 V " + what
    body = ""
    internal = sorted({n for n, refs in spec["nets"].items() if len(refs) > 1 and n != spec["pad"]})
    for n in internal:
        body += f"    wire {n};\n"
    for idx, part in enumerate(spec["parts"]):
        conn = {}
        for net, refs in spec["nets"].items():
            for ref in refs:
                a, _, b = ref.partition(".")
                if int(a) == idx and net not in sup:
                    conn[b] = net
        ppins = [p for p in subckt_pins(os.path.join(iocells.cell_dir(part), f"{part}.cdl"), part)
                 if p not in sup]
        sig = ", ".join(f".{p}({conn[p]})" for p in ppins)
        body += (f"    {part} u_{idx} (\n`ifdef USE_POWER_PINS\n        " + ", ".join(f".{n}({n})" for n in sup)
                 + ("," if sig else "") + "\n`endif\n" + (f"        {sig}\n" if sig else "") + "    );\n")
    comments = [f"{cell}: umbrellapad {what}."]
    if spec["parts"]:
        comments.append("Structural: " + ", ".join(spec["parts"]) + " (their models carry the function and timing).")
    return module(cell, comments, ports, body, timescale=False, supplies=sup)


def write_verilog(cells, committed):
    out = []
    for cell in cells:
        txt = verilog_text(cell)
        dests = [os.path.join(iocells.BUILD_CELLS, cell, f"{cell}.v")]
        if committed:
            dests.append(os.path.join(iocells.cell_dir(cell), f"{cell}.v"))
        for p in dests:
            os.makedirs(os.path.dirname(p), exist_ok=True)
            with open(p + ".tmp", "w", newline="\n") as f:
                f.write(txt)
            os.replace(p + ".tmp", p)
        out += dests
    return out


def liberty_data(cell):
    """What the cell's Liberty needs that no simulation gives (plain data):
    area (um^2), pad_cell, pg pins, every signal pin with its direction, the one
    pin on the bond pad (is_pad), the logic function where there is one, and the
    parts (whose characterization the cell's timing starts from)."""
    spec = iocells.load_spec(cell)
    info = _info(cell)
    dirs = iocells.directions(cell)
    pins = {}
    sup = iocells.supplies_of(cell) if spec["kind"] != "bondpad" else []
    for p in subckt_pins(iocells.cdl_path(cell), cell):
        if p in sup:
            continue
        d = {"direction": dirs[p].lower()}
        if p == spec["pad"] or spec["kind"] == "bondpad":
            d["is_pad"] = True
        pins[p] = d
    k = spec["kind"]
    if k == "signal":
        pad = spec["pad"]
        if "A" in pins:
            pins[pad]["function"] = "A"
            if "OE" in pins:
                pins[pad]["three_state"] = "!OE"
        elif "Y" in pins:
            pins["Y"]["function"] = pad
    out = dict(cell=cell, kind=k, area=round(info["width"] * info["height"] / 1e6, 3),
               width_um=info["width"] / 1000, height_um=info["height"] / 1000,
               pad_cell=k in ("signal", "supply"),
               pg_pins={n: "primary_ground" if n.startswith("VSS") else "primary_power" for n in sup},
               pins=pins, parts=spec["parts"],
               pad_pin=spec["pad"] if k in ("signal", "supply") else ("PAD" if k == "bondpad" else None),
               lef_class=iocells.lef_class(cell))
    return out


def _macro_block(path):
    """The MACRO ... END <cell> lines of a single-cell LEF."""
    lines = open(path).read().splitlines()
    a = next(i for i, l in enumerate(lines) if l.startswith("MACRO "))
    name = lines[a].split()[1]
    b = next(i for i, l in enumerate(lines) if l == f"END {name}")
    return lines[a:b + 1]


def library_lef(cells):
    out = ["# umbrellapad: the library LEF (sites, then every cell), written by umbrellapad/ioviews.py.",
           "# Read after the technology LEF.", "VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', ""]
    s = lef.sites_text().splitlines()
    out += [l for l in s if not l.startswith(("#", "VERSION", "BUSBITCHARS", "DIVIDERCHAR", "END LIBRARY"))]
    for c in cells:
        out += _macro_block(os.path.join(iocells.BUILD_CELLS, c, f"{c}.lef")) + [""]
    return "\n".join(out + ["END LIBRARY", ""])


def library_cdl(cells):
    out = ["* umbrellapad: every cell's hand-written CDL (LVS reference), parts before the cells that use them."]
    for c in cells:
        out += ["", f"* ---- {c}"] + open(iocells.cdl_path(c)).read().rstrip().splitlines()
    return "\n".join(out) + "\n"


def library_verilog(cells):
    out = ["// umbrellapad: every cell's Verilog model (slices first; the pad cells are structural)."]
    for c in cells:
        p = os.path.join(iocells.cell_dir(c), f"{c}.v")
        b = os.path.join(iocells.BUILD_CELLS, c, f"{c}.v")
        src = b if iocells.is_io(c) and os.path.exists(b) else p
        out += ["", open(src).read().rstrip()]
    return "\n".join(out) + "\n"


def all_cells():
    return slices.cell_names() + iocells.names()


def write_library():
    os.makedirs(LIB_OUT, exist_ok=True)
    cells = all_cells()
    out = []
    for name, txt in (("umbrellapad.lef", library_lef(cells)), ("umbrellapad.cdl", library_cdl(cells)),
                      ("umbrellapad.v", library_verilog(cells))):
        p = os.path.join(LIB_OUT, name)
        with open(p + ".tmp", "w", newline="\n") as f:
            f.write(txt)
        os.replace(p + ".tmp", p)
        out.append(p)
    shutil.copy(os.path.join(ROOT, "lib", "umbrellapad.tcl"), os.path.join(LIB_OUT, "umbrellapad.tcl"))
    return out


def main(argv=None):
    import argparse
    ap = argparse.ArgumentParser(prog="umbrellapad.ioviews")
    ap.add_argument("--commit", action="store_true", help="also write the committed views under cells/ and lib/")
    a = ap.parse_args(argv)
    cells = iocells.names()
    lef.write_views(cells, committed=a.commit)
    write_verilog(cells, committed=a.commit)
    for p in write_library():
        print(f"[views] {os.path.relpath(p, ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
