"""Verilog view per driver slice: function plus a specify block whose delays are
read from the cell's Liberty file at the typical corner, at a condition the view
states in its header (a timing tool and a simulator then see the same numbers):

  1.8 V drivers and receivers   input transition SPEC_TR, a load of SPEC_N minimum
                                inverters (SPEC_N x C_in(INV1) at the corner, the
                                characterization's own INV1 input charge / VDD)
  3.3 V drivers                 input transition SPEC_TR, PAD load HV_SPEC_PF
  3.3 V receivers               as the 1.8 V receivers (Y behind SPEC_N core inverters)
  series-resistor stage         the grid point (PAD transition, PADI load) it states
  tri-state OE -> PAD           three_state_enable at (OE transition, load) ENABLE
                                [1][1], three_state_disable at OE transition [1]
Delays are the Liberty's tables read by bilinear interpolation (the NLDM way);
umbrellapad.vlogcheck holds every specify delay of a view to the Liberty it names."""
import os

from . import ROOT
from . import corners as C
from .char.engine import load
from .char.liberty import f4
from .char import grids

SPEC_TR = grids.PROOF_TR          # the specify condition's input transition (s)
SPEC_N = 100                      # ... and its load, in minimum inverters
HV_SPEC_PF = 10.0                 # the 3.3 V drivers' PAD load (pF)


def inv1_cap(corner):
    """C_in of one minimum (INV1) load inverter at the corner (F): the mean input
    charge / VDD over the drivers' proof vectors (umbrellapad.kitref.cin_inv1)."""
    from .kitref import cin_inv1
    return cin_inv1(corner)[0]


_LIBS = {}


def liberty_of(corner):
    """(path, parsed Liberty) of a corner's library file (the committed lib/ file,
    written by umbrellapad.views before the Verilog)."""
    from .char import liberty, liberty_hv, libread
    p = (liberty_hv if corner.hv else liberty).lib_path(corner)
    key = (p, os.path.getmtime(p), os.path.getsize(p))
    if key not in _LIBS:
        _LIBS.clear()
        _LIBS[key] = libread.read(p)
    return p, _LIBS[key]


def lib_delays(lib, cell, frm, to, ttype, tr_ns, c_pf=None):
    """(cell_rise, cell_fall) in ns of one arc of `cell`, read at (tr_ns, c_pf) (an arc
    indexed by the transition only: c_pf None)."""
    from .char import libread
    (cg,) = lib.find("cell", cell)
    (pin,) = cg.find("pin", to)
    arcs = [t for t in pin.find("timing") if t.attrs.get("related_pin") == frm
            and t.attrs.get("timing_type", "combinational") == ttype]
    if len(arcs) != 1:
        raise KeyError(f"{cell}: {len(arcs)} {ttype} arcs {frm} -> {to} in the Liberty")
    return tuple(libread.read_at(libread.table(arcs[0].one(g), lib), tr_ns, c_pf) for g in ("cell_rise", "cell_fall"))


def tristate_module(cell, lib, title, ip, en, op, cond, tplh, tphl, supplies=("VDD", "VSS"), timescale=True):
    """A tri-state driver's module: IN -> OUT at `cond`, and OE -> OUT (01, 10, 0z, z1, 1z,
    z0) read from the same Liberty: three_state_enable at the enable grid's [1][1],
    three_state_disable at its OE transition [1] (cell_rise 0 -> Z, cell_fall 1 -> Z:
    char.benches.tristate)."""
    from .char.grids import ENABLE
    etr, ec = ENABLE["tr"][1] * 1e9, ENABLE["c"][1] * 1e12
    ez1, ez0 = lib_delays(lib, cell, en, op, "three_state_enable", etr, ec)
    e0z, e1z = lib_delays(lib, cell, en, op, "three_state_disable", etr)
    return module(cell, [title,
        f"{ip} -> {op} (with {en} = 1): " + cond,
        f"{en} -> {op} (01, 10, 0z, z1, 1z, z0): the same file's three_state_enable at {en} transition",
        f"{etr:g} ns, load {ec:g} pF, and three_state_disable at {en} transition {etr:g} ns."],
        [f"input  {ip}", f"input  {en}", f"output {op}"],
        f"    bufif1 ({op}, {ip}, {en});\n    specify\n"
        f"        ({ip} => {op}) = ({f4(tplh)}, {f4(tphl)});\n"
        f"        ({en} => {op}) = ({f4(ez1)}, {f4(ez0)}, {f4(e0z)}, {f4(ez1)}, {f4(e1z)}, {f4(ez0)});\n"
        "    endspecify\n", supplies=supplies, timescale=timescale)


def condition_text(lib_path, tr_ns, c_pf, load_what):
    return (f"Delays: {os.path.relpath(lib_path, ROOT)} (umbrellapad.char) read at input transition "
            f"{tr_ns:g} ns, load {c_pf:.4g} pF ({load_what}).")


# A module with no signal port (a supply pad, a rail clamp, a spacer, a corner) has
# ports only under USE_POWER_PINS, so in a netlist without them nothing connects to
# its instances and synthesis removes them.  The module carries the `keep` attribute:
# Yosys keeps every instance of a module marked keep (RTLIL Cell::has_keep_attr reads
# the attribute of the cell's module), so a user instantiates a supply pad with no
# attribute of their own (tests/test_ring.py SupplyPadsKept).
KEEP = "(* keep *)"


def module(cell, comments, ports, body, timescale=True, supplies=("VDD", "VSS")):
    """A cell module: header comments, the power pins under USE_POWER_PINS,
    then `ports` ("input A", ...) and `body` (lines, each ending in a newline).
    Without a signal port the module is marked keep (KEEP)."""
    power = ",\n".join(f"    inout {s}" for s in supplies) + ("," if ports else "") + "\n"
    plist = "".join(f"    {p},\n" for p in ports[:-1]) + (f"    {ports[-1]}\n" if ports else "")
    keep = "" if ports else f"{KEEP}\n"
    return ("".join(f"// {c}\n" for c in comments) + "// Generated by umbrellapad.verilog; do not edit.\n"
            + ("`timescale 1ns/1ps\n" if timescale else "") + "`celldefine\n"
            + f"{keep}module {cell} (\n`ifdef USE_POWER_PINS\n{power}`endif\n{plist});\n{body}endmodule\n`endcelldefine\n")


def text(cell, b=None, corner=C.TYPICAL, name=None, what_of=None, timescale=True, c_pf=None):
    """A 1.8 V driver's or receiver's view; delays from the corner's Liberty (b: unused,
    kept for callers that pass the results).  name: a pad cell holding this slice
    (umbrellapad.ioviews): the function is the slice's, the module and its delays the
    pad cell's own Liberty entry's, at the same condition; what_of: its title; c_pf:
    the load the slice's view states (so that the pad cell's view needs no
    characterization result: the build writes it before any)."""
    from . import slices
    sz = slices.load(cell)[2]
    ip, op = sz.pins["in"], sz.pins["out"]
    lp, lib = liberty_of(corner)
    mod = name or cell
    tr_ns = SPEC_TR * 1e9
    c_pf = round(SPEC_N * inv1_cap(corner) * 1e12, 4) if c_pf is None else c_pf
    tplh, tphl = lib_delays(lib, mod, ip, op, "combinational", tr_ns, c_pf)
    cond = condition_text(lp, tr_ns, c_pf, f"{SPEC_N} minimum inverters, corner {corner.name}")
    if sz.kind == "tristate":
        return tristate_module(mod, lib, what_of or f"{cell}: umbrellapad tri-state driver slice "
                               f"({op} = {ip} when {sz.pins['en']} = 1, else Z).", ip, sz.pins["en"], op, cond,
                               tplh, tphl, timescale=timescale)
    what = "receiver" if sz.kind == "receiver" else "driver"
    extra = ""
    if sz.pull:
        what += f" with a weak pull-{sz.pull}: an undriven {ip} reads {1 if sz.pull == 'up' else 0}"
        extra = f"    pull{sz.pull} u_pull ({ip});\n"     # named: Yosys reads no anonymous pull gate
    if sz.fb_dev:
        what = "Schmitt receiver (hysteresis: see the datasheet; not modelled here)"
    return module(mod, [what_of or f"{cell}: umbrellapad {what} slice ({op} = {ip}).", cond],
        [f"input  {ip}", f"output {op}"],
        f"{extra}    buf ({op}, {ip});\n    specify\n        ({ip} => {op}) = ({f4(tplh)}, {f4(tphl)});\n"
        "    endspecify\n", timescale=timescale)


def frame_text(cell):
    """Slices without logic (spacers, supply slices, corner): supply pins only.
    Pad clamps have PAD as well; the series-resistor stage joins PAD and PADI
    with a bidirectional switch (tran)."""
    from . import slices
    sz = slices.load(cell)[2] if cell in slices.clamp_names() else None
    if sz and sz.kind == "sres":
        g = grids.GRIDS["core_out"]
        lp, lib = liberty_of(C.TYPICAL)
        tr_ns, c_pf = g["tr"][1] * 1e9, g["c"][2] * 1e12
        r, f = lib_delays(lib, cell, "PAD", "PADI", "combinational", tr_ns, c_pf)
        return module(cell, [
            f"{cell}: umbrellapad series-resistor stage (PADI = PAD through a poly resistor; secondary",
            "nfet clamp on PADI).  Modelled in the direction the library uses it, PAD -> PADI.",
            condition_text(lp, tr_ns, c_pf, f"on PADI, corner {C.TYPICAL.name}")],
            ["input  PAD", "output PADI"],
            f"    buf (PADI, PAD);\n    specify\n        (PAD => PADI) = ({f4(r)}, {f4(f)});\n    endspecify\n")
    elif sz and sz.kind == "padclamp":
        what, ports, body = "pad clamp (no logic: off between the rails)", ["PAD"], ""
    elif sz:
        what, ports, body = "rail clamp (no logic)", [], ""
    else:
        what, ports, body = "ring slice without logic (supply straps only)", [], ""
    return module(cell, [f"{cell}: umbrellapad {what}."], [f"inout {p}" for p in ports], body, timescale=False)


def write_frames(cells):
    out = []
    for cell in cells:
        p = os.path.join(ROOT, "cells", cell, f"{cell}.v")
        with open(p + ".tmp", "w") as f:
            f.write(frame_text(cell))
        os.replace(p + ".tmp", p)
        out.append(p)
    return out


def write(cells, corner=C.TYPICAL):
    out = []
    for cell in cells:
        p = os.path.join(ROOT, "cells", cell, f"{cell}.v")
        tmp = p + ".tmp"
        with open(tmp, "w") as f:
            f.write(text(cell, load(cell, corner.name), corner))
        os.replace(tmp, p)
        out.append(p)
    return out


def hv_text(cell, b=None, name=None, what_of=None, timescale=True, c_pf=None):
    """A 3.3 V slice: function, and for a driver or receiver a specify block read from
    the typical 3.3 V corner's Liberty: SPEC_TR input transition, PAD load HV_SPEC_PF
    (drivers) / Y behind SPEC_N minimum core inverters (receivers) (b: unused).
    name, what_of: a pad cell holding the slice, as in text()."""
    from . import slices
    from .char.benches import hv
    from .config import load_template
    sup = tuple(sorted(load_template(slices.template_name(cell)).supplies))
    if cell in slices.hv_clamp_names():
        pad = slices.sized_kind(cell) == "padclamp"
        what = ("pad clamp (no logic: off between VSSIO and VDDIO)" if pad else
                "VDDIO rail clamp (no logic)")
        return module(cell, [f"{cell}: umbrellapad 3.3 V {what}."], ["inout PAD"] if pad else [], "",
                      timescale=False, supplies=sup)
    if cell not in slices.hv_driver_names():
        return module(cell, [f"{cell}: umbrellapad 3.3 V ring slice without logic (supply straps only)."],
                      [], "", timescale=False, supplies=sup)
    c = C.HV_TYPICAL
    sz = slices.load(cell)[2]
    ip, op = sz.pins["in"], sz.pins["out"]
    rx = hv.is_receiver(cell)
    lp, lib = liberty_of(c)
    mod = name or cell
    tr_ns = SPEC_TR * 1e9
    if rx:
        c_pf = round(SPEC_N * inv1_cap(C.TYPICAL) * 1e12, 4) if c_pf is None else c_pf
        load_what = f"Y behind {SPEC_N} minimum core inverters (C_in at {C.TYPICAL.name}), corner {c.name}"
    else:
        c_pf, load_what = HV_SPEC_PF, f"on PAD, corner {c.name}"
    tplh, tphl = lib_delays(lib, mod, ip, op, "combinational", tr_ns, c_pf)
    cond = condition_text(lp, tr_ns, c_pf, load_what)
    what = ("level-shifting receiver (3.3 V PAD to the 1.8 V core)" if rx else
            "3.3 V output driver behind a 1.8 -> 3.3 V level shifter")
    if sz.kind == "tristate":
        return tristate_module(mod, lib, what_of or f"{cell}: umbrellapad 3.3 V tri-state driver behind 1.8 -> 3.3 V "
                               f"level shifters ({op} = {ip} when {sz.pins['en']} = 1, else Z).", ip, sz.pins["en"],
                               op, cond, tplh, tphl, supplies=sup, timescale=timescale)
    return module(mod, [what_of or f"{cell}: umbrellapad {what} ({op} = {ip}).", cond],
        [f"input  {ip}", f"output {op}"],
        f"    buf ({op}, {ip});\n    specify\n        ({ip} => {op}) = ({f4(tplh)}, {f4(tphl)});\n"
        "    endspecify\n", supplies=sup, timescale=timescale)


def write_hv(cells):
    out = []
    for cell in cells:
        p = os.path.join(ROOT, "cells", cell, f"{cell}.v")
        with open(p + ".tmp", "w") as f:
            f.write(hv_text(cell))
        os.replace(p + ".tmp", p)
        out.append(p)
    return out
