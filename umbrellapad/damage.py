"""Damaged copies of a built slice that the checks must catch.

Every case starts from a COPY of the sign-off GDS (written by Magic) in
build/cells/<cell>/, or of the hand CDL, committed LEF or sizing file in
cells/<cell>/, or of the committed Liberty in lib/, writes the damaged copy into
build/damage/<case>/ and runs the check that must catch it there.  Nothing under
cells/, lib/ or build/cells/ is modified.

  python -m umbrellapad.damage [CELL]      # runs every case, writes build/reports/damage.md

Cases (each also run undamaged so a "caught" means something):
  met1_spacing      a met1 square 0.10 um (< met1.2 = 0.14 um) from a met1 shape of
                    another net                      -> Magic DRC and KLayout DRC > 0
  pin_via_removed   the only via (68/44) joining the A pin met2 to the stage-1 gate
                    pad                              -> netgen LVS must not match
  gate_licon_removed the poly licons of the stage-1 gate pad   -> LVS must not match
  n2_bus_cut        a 0.14 um slot cut (gdstk 'not') through the met1 channel bus
                    labelled n2                      -> LVS must not match
  cdl_swap          copy of the CDL with gate and drain of XMN2 swapped -> LVS must not match
  cdl_lvs_only_<cell>  copies of the hand CDL (layout untouched) damaged in the ways only
                    LVS can see, on the cell given and on umb_hv_drv_sym_x1, each through
                    the slice's LVS (netgen with the kit's setup, and the CDL's port order
                    against slices.declared_pins) and that of every pad cell instantiating
                    the slice (its reference composed with the copy); the device is the
                    widest one, named in the row, the tolerance the one the kit's netgen
                    setup (tools.NETGEN_SETUP) gives its model:
                      W x (1 + PAST x W tolerance)  -> property error, LVS must not match
                      W x (1 + INSIDE x W tolerance) -> inside: LVS must match
                      L x (1 + PAST x L tolerance)  -> property error, LVS must not match
                      the first two ports exchanged in the .SUBCKT line -> the slice's port
                        order must fail (netgen alone pairs the pins by name and matches);
                        the 1.8 V pad cell's LVS must fail (its hand CDL instantiates the
                        slice by position); the 3.3 V pad cell's CDL is composed from the
                        copy by port name, so its LVS must match
                    and the unchanged copy (every LVS must match)
  lef_pin_moved     copy of the committed LEF with PIN A's RECT moved 2 um in x
                                                     -> lef.pins_off_metal must flag A
  liberty_delay_halved  copy of lib/<tt>.lib with the umb_drv_sym_x1 cell_rise entry
                    that weighs most at the re-simulation point (tr 0.2 ns, C 0.5 pF)
                    halved -> byte compare with liberty.write() and
                    arccheck.arc_errors (fresh ngspice re-simulation) must fail
  stage_swap        umb_drv_sf_x1 regenerated (slices.generate) from a copy of its
                    sizing with INVD <-> INVU exchanged (slow-fall -> slow-rise),
                    extracted by Magic -> LVS against the real hand CDL must not match
  n1_bus_cut_sf_x2  the met1 channel bus labelled n1 of umb_drv_sf_x2 cut (like
                    n2_bus_cut)                      -> LVS must not match
  supply_short_vdd  umb_vdd with a met3 bar from the VSS to the VDD strap  -> net check
  strap_cut_spacer_5 umb_spacer_5 with a met3.2-wide slot across the VDD strap -> net check
  corner_arm_cut    umb_corner with a slot across the VDD strap's north arm -> net check
  ntap_removed      umb_drv_sym_x1 with its n-well tap (the n+ guard band: tap under
                    nsdm, and its licons) removed -> Magic DRC (nwell.4); the kit's
                    KLayout deck has no n-well tap rule (its count is recorded)
The net-check cases (device-less slices, which netgen cannot compare) each run
their undamaged copy through the net check too.
  3.3 V (umb_hv_drv_sym_x1):
  ls_input_swap_hv  the level shifter's two inputs exchanged: the A and ab met2
                    columns slotted and crossed on met3 -> LVS must not match
  hvi_removed_hv    the thick-oxide marker removed: the devices read as 1.8 V
                                                     -> LVS must not match
  vddio_vccd_short_hv  a met4 bridge from the VCCD strap to the VDDIO strap
                                                     -> LVS must not match
  trigger_cut_hv_clamp_rc   umb_hv_clamp_rc's trigger node cut  -> LVS must not match
  diode_marker_hv_clamp_dio umb_hv_clamp_dio without its diode marker -> LVS must not match
  vddio_vssio_bridge_hv  umb_hv_vddio with a met3 bar from the VSSIO strap of the
                    io region to the VDDIO strap     -> net check
  enable_link_cut_hv  umb_hv_drv_tsf_x1 with the met3 run of its level-shifted
                    enable (OEls) removed            -> LVS must not match
The LEF, Liberty, stage-swap and sf_x2 cases also run their check on the undamaged
copy (its own row, expected clean).
"""
import filecmp
import os
import re
import shutil
import sys

import gdstk

from . import ROOT, InputError
from . import tools
from .config import Rules, Template

BUILD = os.path.join(ROOT, "build")
DAMAGE = os.path.join(BUILD, "damage")
REPORT = os.path.join(BUILD, "reports", "damage.md")


# ---------------------------------------------------------------- helpers
def case_dir(case):
    d = os.path.join(DAMAGE, case)
    shutil.rmtree(d, ignore_errors=True)
    os.makedirs(d)
    return d


def built_gds(cell):
    p = os.path.join(BUILD, "cells", cell, f"{cell}.gds")
    if not os.path.exists(p):
        raise tools.ToolError(f"{p} missing: build the cell first (python -m umbrellapad.flow build)")
    return p


def cdl_path(cell):
    return os.path.join(ROOT, "cells", cell, f"{cell}.cdl")


def load_copy(cell):
    """A fresh in-memory copy of the sign-off GDS: (library, top cell)."""
    lib = gdstk.read_gds(built_gds(cell))
    tops = [c for c in lib.top_level() if c.name == cell]
    if not tops:
        raise tools.ToolError(f"no top cell {cell} in {built_gds(cell)}")
    top = tops[0]
    if top.references:
        top.flatten()
    return lib, top


def write_copy(lib, cell, d, tag):
    out = os.path.join(d, f"{cell}_{tag}.gds")
    lib.write_gds(out)
    return out


def on(top, layer):
    return [p for p in top.polygons if (p.layer, p.datatype) == tuple(layer)]


def touches(a, b):
    return bool(gdstk.boolean(a, b, "and"))


def nm_box(p):
    (x0, y0), (x1, y1) = p.bounding_box()
    return tuple(round(v * 1000) for v in (x0, y0, x1, y1))


def label(top, text, layer=None):
    for lb in top.labels:
        if lb.text == text and (layer is None or (lb.layer, lb.texttype) == tuple(layer)):
            return lb
    raise tools.ToolError(f"no label {text!r}")


def remove(top, polys):
    ids = {id(p) for p in polys}
    keep = [p for p in top.polygons if id(p) not in ids]
    top.remove(*top.polygons)
    top.add(*keep)


# ---------------------------------------------------------------- checks on a copy
def magic_drc_gds(gds, cell, d, name="magic_drc"):
    """Read a GDS copy into Magic in d, full DRC on the top cell: (count, [why])."""
    txt = tools.magic(f"gds read {os.path.abspath(gds)}\nload {cell}\n" + tools.MAGIC_DRC + "quit -noprompt\n",
                      d, name)
    return tools.drc_result(txt, f"{d}/{name}.log")


def klayout_drc_gds(gds, cell, d, name="klayout_drc"):
    counts = tools.klayout_drc(gds, cell, os.path.join(d, name + ".lyrdb"), d)
    return sum(counts.values()), counts


EXTRACT_LVS = """select top cell
extract do local
extract all
ext2spice lvs
ext2spice -o {cell}_lvs.spice
quit -noprompt
"""


def _extract(head, cell, d, name):
    tools.magic(head + EXTRACT_LVS.format(cell=cell), d, name)
    sp = os.path.join(d, f"{cell}_lvs.spice")
    if not os.path.exists(sp):
        raise tools.ToolError(f"magic extraction wrote no netlist; see {d}/{name}.log")
    return sp


def extract_gds(gds, cell, d, name="extract"):
    """Read a GDS copy into Magic in d and write the LVS netlist <cell>_lvs.spice."""
    return _extract(f"gds read {os.path.abspath(gds)}\nload {cell}\n", cell, d, name)


def extract_mag(cell, d, name="extract"):
    """Extract the Magic layout <cell>.mag in d (the flow.magic_checks lines) and write
    the LVS netlist <cell>_lvs.spice there."""
    return _extract(f"load {cell}\n", cell, d, name)


def lvs(spice, cdl, cell, d, name="lvs"):
    ok, out = tools.netgen_lvs(os.path.abspath(spice), os.path.abspath(cdl), cell, d, name)
    if not os.path.exists(out) or os.path.getsize(out) == 0:
        raise tools.ToolError(f"netgen wrote no report; see {d}/{name}.log")
    return ok, out


def lvs_final(out):
    """netgen's 'Final result:' line (the verdict), '' if none; ' Property errors
    were found.' is added when netgen found device properties (W/L) differing (it
    says so after the final line: "Property errors were found." for the top cell,
    "The following cells had property errors:" for a subcell of it)."""
    with open(out) as f:
        txt = f.read()
    fin = ""
    for ln in txt.splitlines():
        if ln.startswith("Final result:"):
            fin = ln[len("Final result:"):].strip()
    if "Property errors were found." in txt or "had property errors" in txt:
        fin += " Property errors were found."
    return fin


_PROP = re.compile(r"^\s*(\w+) circuit1: (\S+)\s+circuit2: (\S+)\s+\(delta=([\d.]+)%, cutoff=([\d.]+)%\)")


def property_errors(out):
    """The property errors of a netgen report: [(device pair, property, value in
    circuit 1, in circuit 2, netgen's delta %, its cutoff %)]."""
    rows, pair = [], ""
    with open(out) as f:
        for ln in f:
            m = _PROP.match(ln)
            if m:
                rows.append((pair, m.group(1), m.group(2), m.group(3), float(m.group(4)), float(m.group(5))))
            elif " vs. " in ln:
                pair = ln.strip().rstrip(":")
    return rows


def lvs_gds(gds, cell, d, cdl=None):
    return lvs(extract_gds(gds, cell, d), cdl or cdl_path(cell), cell, d)


# ---------------------------------------------------------------- damages (pure geometry)
def add_met1_spacing_violation(top, rules, gap=100, size=300, clear=450):
    """Add a size x size met1 square gap nm from one met1 shape (a new net, so the
    shape it faces is 'another net') and >= clear nm from every other met1 shape.
    Returns (square box nm, target box nm)."""
    m1 = on(top, rules.layers["met1"])
    # narrow shapes first (a wide shape has the larger met1.3b spacing), then by position
    m1.sort(key=lambda p: (max(nm_box(p)[2] - nm_box(p)[0], nm_box(p)[3] - nm_box(p)[1]) > 3000, nm_box(p)))
    (cx0, cy0), (cx1, cy1) = top.bounding_box()
    cx0, cy0, cx1, cy1 = (round(v * 1000) for v in (cx0, cy0, cx1, cy1))
    for t in m1:
        x0, y0, x1, y1 = nm_box(t)
        cands = []
        for f in (0.25, 0.5, 0.75):
            ym = round(y0 + f * (y1 - y0)) // 5 * 5
            xm = round(x0 + f * (x1 - x0)) // 5 * 5
            cands += [(x1 + gap, ym - size // 2), (x0 - gap - size, ym - size // 2),
                      (xm - size // 2, y1 + gap), (xm - size // 2, y0 - gap - size)]
        for (sx, sy) in cands:
            box = (sx, sy, sx + size, sy + size)
            if box[0] < cx0 + clear or box[1] < cy0 + clear or box[2] > cx1 - clear or box[3] > cy1 - clear:
                continue
            sq = gdstk.rectangle((box[0] / 1000, box[1] / 1000), (box[2] / 1000, box[3] / 1000),
                                 *rules.layers["met1"])
            grown = gdstk.offset(sq, clear / 1000)
            near = [p for p in m1 if touches(grown, p)]
            if near != [t]:
                continue
            # exact gap to the target
            if touches(gdstk.offset(sq, (gap - 1) / 1000), t) or not touches(gdstk.offset(sq, (gap + 1) / 1000), t):
                continue
            top.add(sq)
            return box, (x0, y0, x1, y1)
    raise tools.ToolError("no free place for a met1 spacing violation")


def pin_met2(top, rules, lb):
    """The met2 shapes of the pin's column: the polygon under the label and every
    met2 polygon joined to it (Magic writes a column that changes width as
    several abutting rectangles)."""
    allm2 = on(top, rules.layers["met2"])
    got = [p for p in allm2 if p.contain(lb.origin)]
    grow = True
    while got and grow:
        grow = False
        near = gdstk.offset(got, 0.001)
        for p in allm2:
            if all(p is not q for q in got) and touches(p, near):
                got.append(p)
                grow = True
    return got


def remove_pin_via(top, rules, pin="A"):
    """Delete every via (68/44) on the met2 shape under the pin label.  Returns the
    removed via boxes and the met1 shape they landed on."""
    lb = label(top, pin, rules.layers["met2_label"])
    m2 = pin_met2(top, rules, lb)
    if not m2:
        raise tools.ToolError(f"no met2 under pin {pin}")
    vias = [v for v in on(top, rules.layers["via"]) if touches(v, m2)]
    if not vias:
        raise tools.ToolError(f"pin {pin} met2 has no via")
    m1 = [p for p in on(top, rules.layers["met1"]) if touches(p, vias)]
    remove(top, vias)
    return [nm_box(v) for v in vias], [nm_box(p) for p in m1]


def remove_gate_licon(top, rules, pin="A"):
    """Follow the pin down (met2 -> via -> met1 -> mcon -> li1) to the stage-1 gate pad
    and delete every licon there that sits on poly (the gate contact)."""
    lb = label(top, pin, rules.layers["met2_label"])
    m2 = pin_met2(top, rules, lb)
    vias = [v for v in on(top, rules.layers["via"]) if touches(v, m2)]
    m1 = [p for p in on(top, rules.layers["met1"]) if touches(p, vias)]
    mc = [p for p in on(top, rules.layers["mcon"]) if touches(p, m1)]
    li = [p for p in on(top, rules.layers["li1"]) if touches(p, mc)]
    poly = on(top, rules.layers["poly"])
    lic = [p for p in on(top, rules.layers["licon1"]) if touches(p, li) and touches(p, poly)]
    if not lic:
        raise tools.ToolError(f"no poly licon found under pin {pin}")
    remove(top, lic)
    return [nm_box(p) for p in lic]


def cut_net_bus(top, rules, net="n2", slot=None):
    """Cut a slot (met1.2 wide) across the met1 shape carrying the net label, by a gdstk
    'not', between its ends and beside the label (which stays on one side)."""
    slot = slot or rules("met1.2")
    lb = label(top, net, rules.layers["met1_label"])
    hit = [p for p in on(top, rules.layers["met1"]) if p.contain(lb.origin)]
    if len(hit) != 1:
        raise tools.ToolError(f"{len(hit)} met1 shapes under label {net}")
    seg = hit[0]
    x0, y0, x1, y1 = nm_box(seg)
    lx, ly = (round(v * 1000) for v in lb.origin)
    horizontal = (x1 - x0) >= (y1 - y0)
    lo, hi, lpos = (x0, x1, lx) if horizontal else (y0, y1, ly)
    # the slot must not touch a contact, via or abutting met1 shape of the segment (the
    # node's connections) nor hold the label; nearest the middle of the free span
    grown = gdstk.offset(seg, 0.002)
    conns = [nm_box(p) for L in ("mcon", "via") for p in on(top, rules.layers[L]) if touches(p, seg)]
    conns += [nm_box(p) for p in on(top, rules.layers["met1"]) if p is not seg and touches(p, grown)]
    conns = [(max(c[0], x0), max(c[1], y0), min(c[2], x1), min(c[3], y1)) for c in conns]
    spans = [(c[0], c[2]) if horizontal else (c[1], c[3]) for c in conns]
    best = None
    for a in range(lo // 5 * 5, hi - slot + 1, 5):
        b = a + slot
        if any(a < s1 + 5 and b > s0 - 5 for s0, s1 in spans) or a - 5 <= lpos <= b + 5:
            continue
        left = [s1 for s0, s1 in spans if s1 <= a]
        right = [s0 for s0, s1 in spans if s0 >= b]
        if not left or not right:
            continue          # the slot must separate two connections
        mid = (max(left) + min(right)) / 2
        key = abs((a + b) / 2 - mid)
        if best is None or key < best[0]:
            best = (key, a, b)
    if best is None:
        raise tools.ToolError(f"no place to cut {net} between its connections")
    _, a, b = best
    if horizontal:
        cut = gdstk.rectangle((a / 1000, (y0 - 50) / 1000), (b / 1000, (y1 + 50) / 1000))
    else:
        cut = gdstk.rectangle(((x0 - 50) / 1000, a / 1000), ((x1 + 50) / 1000, b / 1000))
    parts = gdstk.boolean(seg, cut, "not", layer=seg.layer, datatype=seg.datatype)
    if len(parts) != 2:
        raise tools.ToolError(f"cut of {net} gave {len(parts)} pieces")
    remove(top, [seg])
    top.add(*parts)
    return (x0, y0, x1, y1), nm_box(cut)


def swap_cdl_gate_drain(src, dst, inst="XMN2"):
    """Copy the CDL with gate and drain of one instance swapped."""
    out = []
    done = False
    with open(src) as f:
        lines = f.readlines()
    for ln in lines:
        w = ln.split()
        if w and w[0].upper() == inst.upper():
            w[1], w[2] = w[2], w[1]
            ln = " ".join(w) + "\n"
            done = True
        out.append(ln)
    if not done:
        raise tools.ToolError(f"no instance {inst} in {src}")
    with open(dst, "w") as f:
        f.writelines(out)
    return dst


# ---------------------------------------------------------------- CDL copies only LVS can tell apart
def kit_tolerances(model, setup=None):
    """{property: relative tolerance} the kit's netgen setup gives the device model
    (its `property "-circuit2 $dev" tolerance {w 0.01} {l 0.01}` line in the block
    whose `lappend devices` lines name the model).  A model the setup gives no
    tolerance is an error naming the file and the model."""
    setup = setup or tools.NETGEN_SETUP
    try:
        with open(setup) as f:
            lines = f.read().splitlines()
    except OSError as e:
        raise InputError(setup, "-", f"the kit's netgen setup cannot be read: {e}")
    devs, tol = set(), {}
    for ln in lines:
        w = ln.split()
        if w[:3] == ["set", "devices", "{}"]:
            devs = set()
        elif w[:2] == ["lappend", "devices"]:
            devs.update(w[2:])
        elif model in devs and len(w) > 2 and w[0] == "property" and "tolerance" in w:
            for k, v in re.findall(r"\{(\w+)\s+([-+\d.eE]+)\}", ln):
                tol.setdefault(k.lower(), float(v))
    if not tol:
        raise InputError(setup, f"property {model} tolerance", "the kit's netgen setup gives this device no tolerance")
    return tol


def _cards(lines):
    """[(first, last) line index] of every card of a SPICE netlist (a line and its '+' lines)."""
    out = []
    for k, ln in enumerate(lines):
        if ln.startswith("+") and out:
            out[-1] = (out[-1][0], k)
        else:
            out.append((k, k))
    return out


def _subckt_cards(lines, cell, path):
    """The cards of `.SUBCKT cell` (its header first, up to its .ENDS)."""
    cards = _cards(lines)
    words = [" ".join(ln.lstrip("+") for ln in lines[a:b + 1]).split() for a, b in cards]
    start = [k for k, w in enumerate(words) if len(w) >= 2 and w[0].upper() == ".SUBCKT" and w[1] == cell]
    if not start:
        raise InputError(path, f".SUBCKT {cell}", "subcircuit not found")
    k0 = start[0]
    k1 = next((k for k in range(k0 + 1, len(words)) if words[k][:1] and words[k][0].upper() == ".ENDS"), len(words))
    return [(cards[k], words[k]) for k in range(k0, k1)]


def _instance(w):
    """(name, model, {parameter upper: (index, key, value)}) of an X card's words."""
    params = {}
    for i, t in enumerate(w):
        k, eq, v = t.partition("=")
        if eq:
            params[k.upper()] = (i, k, v)
    model = [t for t in w if "=" not in t][-1]
    return w[0], model, params


def widest_device(path, cell, setup=None):
    """(instance, model, W um) of the widest device of `.SUBCKT cell` whose model
    the kit's netgen setup gives a W tolerance (the output stage of a driver)."""
    with open(path) as f:
        lines = f.read().splitlines()
    best = None
    for _, w in _subckt_cards(lines, cell, path)[1:]:
        if not w or not w[0].upper().startswith(("X", "M")):
            continue
        name, model, params = _instance(w)
        if "W" not in params:
            continue
        try:
            tol = kit_tolerances(model, setup)
        except InputError:
            continue
        if "w" in tol and (best is None or float(params["W"][2]) > best[2]):
            best = (name, model, float(params["W"][2]))
    if best is None:
        raise InputError(path, f".SUBCKT {cell}", "no device with a W the kit's netgen setup gives a tolerance")
    return best


def scale_cdl_param(src, dst, cell, inst, prop, factor):
    """Copy a CDL with parameter prop (W or L) of instance inst of `.SUBCKT cell`
    multiplied by factor (nothing else changed).  Returns (model, old, new) as written."""
    with open(src) as f:
        lines = f.read().splitlines(keepends=True)
    bare = [ln.rstrip("\n") for ln in lines]
    hit = [(c, w) for c, w in _subckt_cards(bare, cell, src)[1:] if w and w[0].upper() == inst.upper()]
    if len(hit) != 1:
        raise InputError(src, f".SUBCKT {cell}", f"{len(hit)} instances named {inst}")
    (a, b), w = hit[0]
    _, model, params = _instance(w)
    if prop.upper() not in params:
        raise InputError(src, f"{inst}", f"no parameter {prop}")
    i, key, old = params[prop.upper()]
    new = f"{float(old) * factor:.10g}"
    w = list(w)
    w[i] = f"{key}={new}"
    lines[a:b + 1] = [" ".join(w) + "\n"]
    with open(dst, "w", newline="\n") as f:
        f.writelines(lines)
    return model, old, new


def swap_cdl_ports(src, dst, cell, a=0, b=1):
    """Copy a CDL with ports a and b (positions in the subcircuit line) of `.SUBCKT
    cell` exchanged; the body is unchanged.  Returns (old ports, new ports)."""
    with open(src) as f:
        lines = f.read().splitlines(keepends=True)
    bare = [ln.rstrip("\n") for ln in lines]
    (c0, c1), w = _subckt_cards(bare, cell, src)[0]
    ports = [k for k in range(2, len(w)) if "=" not in w[k]]
    if max(a, b) >= len(ports) or a == b:
        raise InputError(src, f".SUBCKT {cell}", f"no ports {a} and {b} to exchange (it has {len(ports)})")
    old = [w[k] for k in ports]
    w = list(w)
    w[ports[a]], w[ports[b]] = w[ports[b]], w[ports[a]]
    lines[c0:c1 + 1] = [" ".join(w) + "\n"]
    with open(dst, "w", newline="\n") as f:
        f.writelines(lines)
    return old, [w[k] for k in ports]


# how far a damaged W / L lies from the CDL's, in units of the kit setup's tolerance
PAST, INSIDE = 1.2, 0.8


def tolerance_factors(tol):
    """(just past, just inside): 1 + PAST x tol and 1 + INSIDE x tol.  Past must
    exceed the tolerance however netgen takes the relative difference (to the
    larger value: (f - 1) / f), inside must stay within it (to the smaller: f - 1)."""
    past, inside = 1 + PAST * tol, 1 + INSIDE * tol
    if not ((past - 1) / past > tol and inside - 1 < tol):
        raise tools.ToolError(f"tolerance {tol}: factors {past:g} / {inside:g} do not straddle it")
    return past, inside


SLICE_LVS = "slice LVS (netgen + port order)"
PAD_LVS = "pad cell LVS (reference from the CDL copy)"


def cdl_copy_lvs(cell, cdl, d, pad_spice=None):
    """The sign-off's LVS with the CDL copy `cdl` in place of the slice's hand CDL
    (the layout untouched), in folder d: the slice's (flow.slice_lvs: netgen with the
    kit's setup on the sign-off's extraction, and the port order) and that of every
    pad cell that instantiates the slice (iocheck.pad_lvs, its reference composed with
    the copy; pad_spice: {pad: its extracted netlist} to reuse).
    -> [dict(cell, check, ok, value, detail, report)], the slice first."""
    from . import flow, iocheck
    os.makedirs(d, exist_ok=True)
    r = flow.slice_lvs(cell, cdl, d)
    out = os.path.normpath(os.path.join(ROOT, r["lvs_report"]))
    def props(pe):
        return [f"{pair}: {k} {v1} vs {v2} (delta {dl:g} %, cutoff {co:g} %)" for pair, k, v1, v2, dl, co in pe]
    pe = property_errors(out)
    po = r["port_order"]
    rows = [dict(cell=cell, check=SLICE_LVS, ok=r["lvs"] == "match",
                 value=f"netgen: {lvs_final(out) or 'no verdict'}; ports {'NOT ' if po else ''}as declared",
                 detail="; ".join(([po] if po else []) + props(pe) + [r["lvs_report"]]),
                 report=out, props=pe, port_order=po)]
    for pad in iocheck.instantiating(cell):
        v, pout = iocheck.pad_lvs(pad, os.path.join(d, pad), {cell: cdl}, spice=(pad_spice or {}).get(pad))
        pe = property_errors(pout) if os.path.exists(pout) else []
        fin = lvs_final(pout) if os.path.exists(pout) else "no report"
        rows.append(dict(cell=pad, check=PAD_LVS, ok=v.startswith("match"), value=f"netgen: {fin} ({v})",
                         detail="; ".join(props(pe) + [os.path.relpath(pout, ROOT)]),
                         report=pout, props=pe, port_order=""))
    return rows


def move_lef_pin(src, dst, pin="A", dx=2000):
    """Copy a LEF with every RECT of PIN <pin> moved dx nm in x.  Returns the moved
    rects [(old nm, new nm)]."""
    out, moved, cur = [], [], None
    with open(src) as f:
        lines = f.readlines()
    for ln in lines:
        w = ln.split()
        if w[:1] == ["PIN"]:
            cur = w[1]
        elif w[:1] == ["END"] and cur and w[1:2] == [cur]:
            cur = None
        elif cur == pin and w[:1] == ["RECT"]:
            old = [round(float(v) * 1000) for v in w[1:5]]
            new = [old[0] + dx, old[1], old[2] + dx, old[3]]
            ind = ln[:len(ln) - len(ln.lstrip())]
            ln = ind + "RECT " + " ".join(f"{v / 1000:.3f}" for v in new) + " ;\n"
            moved.append((tuple(old), tuple(new)))
        out.append(ln)
    if not moved:
        raise tools.ToolError(f"no RECT in PIN {pin} of {src}")
    with open(dst, "w", newline="\n") as f:
        f.writelines(out)
    return moved


def halve_lib_entry(src, dst, cell, table="cell_rise", tr=0.2, c=0.5):
    """Copy a Liberty file with the one entry of <cell>'s <table> that carries the
    largest bilinear weight at (tr ns, c pF) halved.  Returns (i, j, old, new) text."""
    from .char import libread
    from .char.liberty import f4
    from . import slices
    lib = libread.read(src)
    op = slices.load(cell)[2].pins["out"]
    comb = [t for cg in lib.find("cell", cell) for pin in cg.find("pin", op) for t in pin.find("timing")
            if t.attrs.get("timing_type", "combinational") == "combinational"]
    if not comb:
        raise tools.ToolError(f"no combinational arc of {cell} in {src}")
    idx1, idx2, _ = libread.table(comb[0].one(table), lib)
    txt = open(src).read()

    def seg(idx, v):
        k = max(k for k in range(len(idx) - 1) if idx[k] <= v)
        return k, (v - idx[k]) / (idx[k + 1] - idx[k])
    i0, u = seg(idx1, tr)
    j0, w = seg(idx2, c)
    cands = [((1 - u) * (1 - w), i0, j0), (u * (1 - w), i0 + 1, j0),
             ((1 - u) * w, i0, j0 + 1), (u * w, i0 + 1, j0 + 1)]
    _, i, j = max(cands)
    m = re.search(r"\n  cell \(%s\) \{.*?\n  \}" % re.escape(cell), txt, re.S)
    if not m:
        raise tools.ToolError(f"no cell {cell} in {src}")
    t = re.compile(r"(%s \(\w+\) \{\s*values \()(.*?)(\);)" % table, re.S).search(txt, m.start(), m.end())
    if not t:
        raise tools.ToolError(f"no {table} in cell {cell} of {src}")
    rows = list(re.finditer(r'"([^"]+)"', t.group(2)))
    vals = [v.strip() for v in rows[i].group(1).split(",")]
    old = vals[j]
    vals[j] = f4(float(old) / 2)
    a = t.start(2) + rows[i].start(1)
    b = t.start(2) + rows[i].end(1)
    out = txt[:a] + ", ".join(vals) + txt[b:]
    with open(dst, "w", newline="\n") as f:
        f.write(out)
    return i, j, old, vals[j]


def swap_stages(src, dst, a="INVD", b="INVU"):
    """Copy a sizing.toml with the stage kinds a and b exchanged in its stages list."""
    out, done = [], False
    with open(src) as f:
        lines = f.readlines()
    for ln in lines:
        if re.match(r"\s*stages\s*=", ln):
            new = re.sub(r'"(%s|%s)"' % (a, b), lambda m: f'"{b if m.group(1) == a else a}"', ln)
            done = new != ln
            ln = new
        out.append(ln)
    if not done:
        raise tools.ToolError(f"no {a}/{b} stages in {src}")
    with open(dst, "w") as f:
        f.writelines(out)
    return dst


# ---------------------------------------------------------------- cases
def case_clean(cell):
    """The undamaged copy: every check must pass, else the damage cases prove nothing."""
    d = case_dir("clean")
    lib, top = load_copy(cell)
    g = write_copy(lib, cell, d, "clean")
    m, mw = magic_drc_gds(g, cell, d)
    k, kw = klayout_drc_gds(g, cell, d)
    ok, out = lvs_gds(g, cell, d)
    return [dict(case="clean copy", damage="none", check="Magic DRC", value=m, caught=m > 0, expect=False, detail=mw),
            dict(case="clean copy", damage="none", check="KLayout DRC", value=k, caught=k > 0, expect=False, detail=kw),
            dict(case="clean copy", damage="none", check="netgen LVS", value=lvs_final(out),
                 caught=not ok, expect=False, detail=os.path.relpath(out, ROOT))]


def case_met1_spacing(cell):
    d = case_dir("met1_spacing")
    r = Rules()
    lib, top = load_copy(cell)
    box, tgt = add_met1_spacing_violation(top, r)
    g = write_copy(lib, cell, d, "damaged")
    m, mw = magic_drc_gds(g, cell, d)
    k, kw = klayout_drc_gds(g, cell, d)
    dmg = f"met1 square {box} nm, 0.10 um from met1 {tgt}"
    return [dict(case="1 met1 spacing", damage=dmg, check="Magic DRC", value=m, caught=m > 0, expect=True, detail=mw),
            dict(case="1 met1 spacing", damage=dmg, check="KLayout DRC", value=k, caught=k > 0, expect=True, detail=kw)]


def remove_found(top, ps, missing):
    """Remove the shapes ps from top; a ToolError saying `missing` when there are none."""
    if not ps:
        raise tools.ToolError(missing)
    remove(top, ps)


def _lvs_case(name, title, cell, damage_fn):
    d = case_dir(name)
    r = Rules()
    lib, top = load_copy(cell)
    what = damage_fn(top, r)
    g = write_copy(lib, cell, d, "damaged")
    ok, out = lvs_gds(g, cell, d)
    return [dict(case=title, damage=what, check="netgen LVS", value=lvs_final(out),
                 caught=not ok, expect=True, detail=os.path.relpath(out, ROOT), cell=cell)]


def case_pin_via(cell):
    def f(top, r):
        v, m1 = remove_pin_via(top, r, "A")
        return f"removed via {v} (A met2 -> gate pad met1 {m1})"
    return _lvs_case("pin_via_removed", "2a only via of A removed", cell, f)


def case_gate_licon(cell):
    def f(top, r):
        return f"removed stage-1 gate licons {remove_gate_licon(top, r, 'A')}"
    return _lvs_case("gate_licon_removed", "2b stage-1 gate licon removed", cell, f)


def case_n2_cut(cell):
    def f(top, r):
        seg, cut = cut_net_bus(top, r, "n2")
        return f"slot {cut} cut through n2 met1 bus {seg}"
    return _lvs_case("n2_bus_cut", "3a n2 met1 bus cut", cell, f)


def case_cdl_swap(cell):
    """Layout untouched (a clean copy), schematic copy damaged."""
    d = case_dir("cdl_swap")
    lib, top = load_copy(cell)
    g = write_copy(lib, cell, d, "clean")
    bad = swap_cdl_gate_drain(cdl_path(cell), os.path.join(d, f"{cell}_swapped.cdl"), "XMN2")
    ok, out = lvs_gds(g, cell, d, cdl=bad)
    return [dict(case="3b CDL XMN2 gate/drain swapped", damage="copy of CDL, XMN2 n2<->n1",
                 check="netgen LVS", value=lvs_final(out), caught=not ok, expect=True,
                 detail=os.path.relpath(out, ROOT))]


def cdl_lvs_copies(cell, src, d, setup=None):
    """The LVS-only damages of a slice's CDL, each a copy in d: [(title, damage, path,
    kind)], kind one of clean, w_past, w_inside, l_past, ports.  The device changed is
    the widest one the kit's netgen setup gives a W tolerance; the factors are that
    tolerance (or the L one) times PAST / INSIDE (tolerance_factors)."""
    setup = setup or tools.NETGEN_SETUP
    kit = os.path.relpath(setup, tools.PDK_ROOT)
    inst, model, _ = widest_device(src, cell, setup)
    tol = kit_tolerances(model, setup)
    if "l" not in tol:
        raise InputError(setup, f"property {model} tolerance", "no L tolerance")
    out = []
    clean = os.path.join(d, f"{cell}_unchanged.cdl")
    shutil.copyfile(src, clean)
    out.append(("L0 CDL copy (undamaged copy)", "none (hand CDL copied unchanged)", clean, "clean"))
    for kind, title, prop, k in (("w_past", "L1 CDL W just past the tolerance", "W", 0),
                                 ("w_inside", "L2 CDL W just inside the tolerance", "W", 1),
                                 ("l_past", "L3 CDL L just past the tolerance", "L", 0)):
        t = tol[prop.lower()]
        f = tolerance_factors(t)[k]
        dst = os.path.join(d, f"{cell}_{kind}.cdl")
        m, old, new = scale_cdl_param(src, dst, cell, inst, prop, f)
        out.append((title, f"copy of CDL, {inst} ({m}) {prop} {old} -> {new} um: x{f:g} = 1 + "
                    f"{PAST if k == 0 else INSIDE:g} x the {prop} tolerance {t:g} of {kit}", dst, kind))
    dst = os.path.join(d, f"{cell}_ports_swapped.cdl")
    old, new = swap_cdl_ports(src, dst, cell, 0, 1)
    out.append(("L4 CDL two ports swapped", f"copy of CDL, .SUBCKT {cell} {' '.join(old)} -> {' '.join(new)}",
                dst, "ports"))
    return out


def expect_caught(kind, cell):
    """Whether the sign-off's LVS of `cell` (the slice, or a pad cell instantiating it)
    must fail on a copy of the slice's CDL damaged so.  A 3.3 V pad cell's CDL is
    composed from its parts' CDLs by port name (iocells.composed_cdl): two ports
    exchanged in the slice's copy are exchanged in the composition too, so its LVS
    stays clean and only the slice's port order sees them."""
    if kind in ("clean", "w_inside"):
        return False
    from . import iocells
    if kind == "ports" and iocells.is_io(cell) and iocells.is_hv(cell):
        return False
    return True


def case_cdl_lvs_only(cell):
    """Layout untouched (the sign-off's extraction), copies of the hand CDL damaged in
    the ways only LVS can see (cdl_lvs_copies): a device's W just past the kit setup's
    tolerance and just inside it, its L just past, two ports exchanged in the
    subcircuit line.  Each copy runs through the slice's LVS and that of every pad
    cell instantiating the slice (cdl_copy_lvs); the undamaged copy too."""
    from . import iocheck
    d = case_dir(f"cdl_lvs_only_{cell}")
    spice = {}
    for pad in iocheck.instantiating(cell):          # each pad cell extracted once
        spice[pad] = iocheck.extract_one(pad, os.path.join(d, f"extract_{pad}"))
    rows = []
    for title, dmg, path, kind in cdl_lvs_copies(cell, cdl_path(cell), d):
        for r in cdl_copy_lvs(cell, path, os.path.join(d, kind), pad_spice=spice):
            rows.append(dict(case=title, damage=dmg, cell=r["cell"], check=r["check"],
                             value=r["value"], caught=not r["ok"], expect=expect_caught(kind, r["cell"]),
                             detail=r["detail"], kind=kind, props=r["props"], port_order=r["port_order"]))
    return rows


def case_lef_pin_moved(cell):
    from . import lef
    d = case_dir("lef_pin_moved")
    src = os.path.join(ROOT, "cells", cell, f"{cell}.lef")
    clean = os.path.join(d, f"{cell}_clean.lef")
    shutil.copyfile(src, clean)
    bad = os.path.join(d, f"{cell}_moved.lef")
    moved = move_lef_pin(src, bad, "A", 2000)
    g = built_gds(cell)
    off0 = lef.pins_off_metal(clean, g, cell)
    off1 = lef.pins_off_metal(bad, g, cell)
    chk = "LEF pin on drawn metal (lef.pins_off_metal)"
    return [dict(case="4 LEF pin A moved (undamaged copy)", damage="none", check=chk,
                 value=f"{len(off0)} pins off", caught=bool(off0), expect=False, detail=off0),
            dict(case="4 LEF pin A moved", damage=f"copy of LEF, PIN A RECT {moved} nm", check=chk,
                 value=f"{len(off1)} pins off", caught=any(p == "A" for p, _, _ in off1), expect=True,
                 detail=off1)]


def case_liberty_halved(cell, corner=None):
    from .char import arccheck, liberty
    from . import corners as C, views
    corner = corner or C.TYPICAL
    d = case_dir("liberty_delay_halved")
    name = liberty.lib_name(corner) + ".lib"
    src = os.path.join(ROOT, "lib", name)
    os.makedirs(os.path.join(d, "clean"))
    os.makedirs(os.path.join(d, "damaged"))
    clean = os.path.join(d, "clean", name)
    shutil.copyfile(src, clean)
    bad = os.path.join(d, "damaged", name)
    tr, c = arccheck.TR, arccheck.CL
    i, j, old, new = halve_lib_entry(src, bad, cell, "cell_rise", tr * 1e9, c * 1e12)
    dmg = f"copy of {name}, {cell} cell_rise[{i}][{j}] {old} -> {new} ns"
    regen = liberty.write(corner, views.liberty_cells(), out_dir=os.path.join(d, "regen"))
    cmp0 = filecmp.cmp(clean, regen, shallow=False)
    cmp1 = filecmp.cmp(bad, regen, shallow=False)
    res = arccheck.resim([cell], tr, c, corner)          # one ngspice run serves both copies
    e0 = arccheck.arc_errors(clean, [cell], tr, c, corner, res=res)
    e1 = arccheck.arc_errors(bad, [cell], tr, c, corner, res=res)
    c1, c2 = "Liberty == regenerated (byte compare)", f"arc re-simulation (tr {tr * 1e9:g} ns, C {c * 1e12:g} pF, 10 %)"
    rel = os.path.relpath(regen, ROOT)
    return [dict(case="5 Liberty delay halved (undamaged copy)", damage="none", check=c1,
                 value="identical" if cmp0 else "differs", caught=not cmp0, expect=False, detail=rel),
            dict(case="5 Liberty delay halved (undamaged copy)", damage="none", check=c2,
                 value=f"{len(e0)} arcs off", caught=bool(e0), expect=False, detail=arccheck.fmt(e0) or "all within 10 %"),
            dict(case="5 Liberty delay halved", damage=dmg, check=c1,
                 value="identical" if cmp1 else "differs", caught=not cmp1, expect=True, detail=rel),
            dict(case="5 Liberty delay halved", damage=dmg, check=c2,
                 value=f"{len(e1)} arcs off", caught=any(t == "cell_rise" for _, t, _, _, _ in e1), expect=True,
                 detail=arccheck.fmt(e1))]


def case_stage_swap(cell="umb_drv_sf_x1"):
    """Regenerate the slice from a copy of its sizing with INVD <-> INVU exchanged
    (and, as the control, from an unchanged copy) and LVS both against the real CDL."""
    from . import slices
    d = case_dir("stage_swap")
    src = os.path.join(ROOT, "cells", cell, "sizing.toml")
    rows = []
    for tag, title in (("clean", "6 sf_x1 INVD<->INVU stages exchanged (undamaged copy)"),
                       ("damaged", "6 sf_x1 INVD<->INVU stages exchanged")):
        sz = os.path.join(d, f"sizing_{tag}.toml")
        if tag == "clean":
            shutil.copyfile(src, sz)
        else:
            swap_stages(src, sz)
        stages = [ln.split("=", 1)[1].strip() for ln in open(sz) if re.match(r"\s*stages\s*=", ln)][0]
        cd = os.path.join(d, f"{tag}_cell")
        slices.generate(cell, cd, sizing_path=sz)
        ok, out = lvs(extract_mag(cell, cd), cdl_path(cell), cell, cd)
        rows.append(dict(case=title, damage="none (sizing copied unchanged)" if tag == "clean"
                         else f"copy of sizing.toml, stages {stages}; regenerated", cell=cell,
                         check="Magic extraction + netgen LVS vs hand CDL", value=lvs_final(out),
                         caught=not ok, expect=tag != "clean", detail=os.path.relpath(out, ROOT)))
    return rows


def case_clean_lvs(cell):
    d = case_dir(f"clean_{cell}")
    lib, top = load_copy(cell)
    g = write_copy(lib, cell, d, "clean")
    ok, out = lvs_gds(g, cell, d)
    return [dict(case=f"clean copy {cell}", damage="none", check="netgen LVS", value=lvs_final(out),
                 caught=not ok, expect=False, detail=os.path.relpath(out, ROOT), cell=cell)]


def case_n1_cut_sf_x2(cell="umb_drv_sf_x2"):
    def f(top, r):
        seg, cut = cut_net_bus(top, r, "n1")
        return f"slot {cut} cut through n1 met1 bus {seg}"
    return _lvs_case("n1_bus_cut_sf_x2", "7 sf_x2 n1 met1 bus cut", cell, f)


def add_met3_bridge(top, rules, tpl, width=1000, overlap=100):
    """A met3 bar from the VSS strap to the VDD strap at the middle of the slice."""
    (x0, _), (x1, _) = top.bounding_box()
    xc = round((x0 + x1) * 1000 / 2) // 5 * 5
    y0, y1 = tpl.vss_y + tpl.vss_w - overlap, tpl.vdd_y + overlap
    top.add(gdstk.rectangle(((xc - width // 2) / 1000, y0 / 1000), ((xc + width // 2) / 1000, y1 / 1000),
                            *rules.layers["met3"]))
    return (xc - width // 2, y0, xc + width // 2, y1)


def cut_met3(top, rules, box):
    """Cut a slot (box, nm) out of every met3 polygon it crosses (gdstk 'not')."""
    m3 = [p for p in on(top, rules.layers["met3"])]
    slot = gdstk.rectangle((box[0] / 1000, box[1] / 1000), (box[2] / 1000, box[3] / 1000))
    hit = [p for p in m3 if touches(p, slot)]
    if not hit:
        raise tools.ToolError(f"no met3 under the slot {box}")
    layer, dt = rules.layers["met3"]
    parts = gdstk.boolean(hit, slot, "not", layer=layer, datatype=dt)
    remove(top, hit)
    top.add(*parts)
    return box


def _net_case(name, title, cell, damage_fn):
    """A device-less slice: the clean copy and the damaged copy, each extracted by
    Magic and run through the net check (umbrellapad.netcheck)."""
    from . import netcheck
    rows = []
    r = Rules()
    t = netcheck.template_of(cell, r)
    for tag in ("clean", "damaged"):
        d = case_dir(f"{name}_{tag}" if tag == "clean" else name)
        lib, top = load_copy(cell)
        what = damage_fn(top, r, t) if tag == "damaged" else "none"
        g = write_copy(lib, cell, d, tag)
        sp = extract_gds(g, cell, d)
        res = netcheck.check(g, cell, spice=sp, rules=r, tpl=t)
        rows.append(dict(case=title + (" (undamaged copy)" if tag == "clean" else ""), damage=what, cell=cell,
                         check="net check (KLayout connectivity + Magic extraction)",
                         value=res["net_check"], caught=res["net_check"] != netcheck.VERDICT_OK,
                         expect=tag == "damaged", detail="; ".join(res["net_errors"]) or "all nets as drawn"))
    return rows


def case_supply_short(cell="umb_vdd"):
    """VDD and VSS shorted by a met3 bar between the straps."""
    def f(top, r, t):
        return f"met3 bridge {add_met3_bridge(top, r, t)} nm from the VSS to the VDD strap"
    return _net_case("supply_short_vdd", "N1 VDD-VSS met3 bridge", cell, f)


def case_strap_cut(cell="umb_spacer_5"):
    """The VDD met3 strap cut across its full height (a met3.2-wide slot)."""
    def f(top, r, t):
        (x0, _), (x1, _) = top.bounding_box()
        xc = round((x0 + x1) * 1000 / 2) // 5 * 5
        box = (xc - r("met3.2") // 2, t.vdd_y - 100, xc + r("met3.2") // 2, t.vdd_y + t.vdd_w + 100)
        return f"slot {cut_met3(top, r, box)} nm across the VDD met3 strap"
    return _net_case("strap_cut_spacer_5", "N2 VDD strap cut", cell, f)


def case_corner_arm_cut(cell="umb_corner"):
    """The corner's VDD strap cut across its north arm, between the label and the
    arm end (the arm end is left on a net of its own)."""
    def f(top, r, t):
        from .frames import corner_straps
        north = dict(corner_straps(t))["VDD"][1]
        ym = (north[1] + 3 * north[3]) // 4 // 5 * 5
        box = (north[0] - 100, ym, north[2] + 100, ym + r("met3.2"))
        return f"slot {cut_met3(top, r, box)} nm across the VDD strap's north arm"
    return _net_case("corner_arm_cut", "N3 corner VDD arm cut", cell, f)


def case_ntap_removed(cell="umb_drv_sym_x1"):
    """The n-well tap of a driver (the n+ guard band: tap under nsdm, and its licons)
    removed: the n-well has no contacted tap.  Magic's deck has the rule (nwell.4);
    the kit's KLayout deck has no n-well tap rule, so only Magic DRC can catch it
    (the KLayout count on the damaged copy is given in the detail)."""
    d = case_dir("ntap_removed")
    r = Rules()
    lib, top = load_copy(cell)
    nsdm = on(top, r.layers["nsdm"])
    taps = [p for p in on(top, r.layers["tap"]) if touches(p, nsdm)]
    if not taps:
        raise tools.ToolError(f"{cell}: no n-tap (tap under nsdm)")
    lic = [p for p in on(top, r.layers["licon1"]) if touches(p, taps)]
    remove(top, taps + lic)
    g = write_copy(lib, cell, d, "damaged")
    m, mw = magic_drc_gds(g, cell, d)
    k, kw = klayout_drc_gds(g, cell, d)
    dmg = f"{len(taps)} n-tap shapes (n+ guard band) and their {len(lic)} licons removed"
    return [dict(case="T1 n-well tap removed", damage=dmg, cell=cell, check="Magic DRC", value=m,
                 caught=m > 0, expect=True,
                 detail=f"{mw}; KLayout deck (has no n-well tap rule): {k} {kw}")]


# cases run on the cell given to run_all ...
CASES = [case_clean, case_met1_spacing, case_pin_via, case_gate_licon, case_n2_cut, case_cdl_swap,
         case_cdl_lvs_only, case_lef_pin_moved, case_liberty_halved]
# ... and cases with a fixed cell (the asymmetric drivers)
def case_a_oe_swap(cell="umb_drv_tsf_x1"):
    """The request's planted fault: A and OE swapped on the tri-state slice (the
    two pin labels exchanged in a copy of the layout)."""
    def f(top, r):
        la, lo = label(top, "A"), label(top, "OE")
        la.text, lo.text = "OE", "A"
        return f"labels A at {tuple(round(v, 3) for v in la.origin)} and OE at " \
               f"{tuple(round(v, 3) for v in lo.origin)} exchanged"
    return _lvs_case("a_oe_swap_tsf_x1", "8 A and OE swapped on the tri-state slice", cell, f)


def case_trigger_cut(cell="umb_clamp_rc"):
    """The request's planted fault: the RC clamp's trigger node cut (a slot across
    its met1 channel track, labelled trig)."""
    def f(top, r):
        seg, cut = cut_net_bus(top, r, "trig")
        return f"slot {cut} cut through the trigger node's met1 track {seg}"
    if cell == HV_RC:
        return _lvs_case("trigger_cut_hv_clamp_rc", "H5 3.3 V RC clamp trigger node cut", cell, f)
    return _lvs_case("trigger_cut_clamp_rc", "9 RC clamp trigger node cut", cell, f)


def case_diode_marker(cell="umb_clamp_dio"):
    """The diode marker (areaid.diode) removed from the diode clamp: the islands
    are plain diffusion and no diode is extracted."""
    def f(top, r):
        ps = on(top, r.layers["diode"])
        remove_found(top, ps, f"{cell}: no diode marker to remove")
        return f"{len(ps)} areaid.diode shapes removed"
    if cell == HV_DIO:
        return _lvs_case("diode_marker_hv_clamp_dio", "H6 3.3 V diode clamp: diode marker removed", cell, f)
    return _lvs_case("diode_marker_clamp_dio", "D1 diode clamp: diode marker removed", cell, f)


def case_feedback_cut(cell="umb_rx_st"):
    """The Schmitt receiver's feedback link (the met3 run at the channel height
    from the feedback inverter's drains back to n1) removed."""
    def f(top, r):
        t = Template(rules=r)
        ps = [p for p in on(top, r.layers["met3"])
              if not (nm_box(p)[1] >= t.vss_y and nm_box(p)[3] <= t.vss_y + t.vss_w)
              and not (nm_box(p)[1] >= t.vdd_y and nm_box(p)[3] <= t.vdd_y + t.vdd_w)]
        remove_found(top, ps, f"{cell}: no feedback met3 link")
        return f"met3 feedback link {nm_box(ps[0])} removed"
    return _lvs_case("feedback_cut_rx_st", "D2 Schmitt receiver: feedback link cut", cell, f)


HV = "umb_hv_drv_sym_x1"
HV_RC, HV_DIO = "umb_hv_clamp_rc", "umb_hv_clamp_dio"      # the 3.3 V clamps: the same faults


def _box(x0, y0, x1, y1, layer):
    return gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), *layer)


def swap_ls_inputs(top, r, cell):
    """Exchange the level shifter's two inputs in a copy of the layout: the met2
    columns A (x1, from the pin) and ab (x2, from the core inverter's bus) each
    land on a latch pull-down's gate pad at height yn.  Each column is slotted;
    A leaves x1 at Ya on met3, rises at x2 + 0.7 um and lands on x2's pad; ab
    leaves x2 at Yb on met3 and lands on x1's pad.  Returns a description."""
    from . import slices, hvlayout, layout
    rules, tpl, sz = slices.load(cell, r)
    by, pl = hvlayout.place_regions(rules, tpl, sz)
    io = [reg for reg in tpl.regions if any(ls["role"] == "split" for ls in by[reg.region_name])][0]
    sp = [(ls, p) for ls, p in zip(by[io.region_name], pl[io.region_name]) if ls["role"] == "split"]
    x1, x2 = [p["x"] + p["end"] for _, p in sp]
    yn, _ = layout.split_bars(rules.flavour(io.flavour), io)
    ya, yb = io.nrow_y + 1200, io.nrow_y + 2200          # over the I/O nfet row, free of met3
    m2, m3, v2 = r.layers["met2"], r.layers["met3"], r.layers["via2"]
    slots = [_box(x1 - 400, ya + 300, x1 + 400, yb - 300, m2),      # A column: A below, ab above
             _box(x2 - 400, yb + 300, x2 + 400, yn - 400, m2)]      # ab column: ab below, A above
    cols = [p for p in on(top, m2) if any(touches(p, [s]) for s in slots)]
    if len(cols) != 2:
        raise tools.ToolError(f"{cell}: expected the A and ab met2 columns under the slots, found {len(cols)}")
    for c in cols:
        parts = gdstk.boolean(c, slots, "not", layer=c.layer, datatype=c.datatype)
        remove(top, [c])
        top.add(*parts)
    x2p = x2 + 700
    hv, h3 = r("via2.1a") // 2, 165
    top.add(_box(x1 - h3, ya - h3, x2p + h3, ya + h3, m3),          # A: met3 at ya from x1 to x2 + 0.7
            _box(x2p - 185, ya - 185, x2p + 185, yn + 160, m2),     # A: met2 up to the pads' height
            _box(x2, yn - 160, x2p + 185, yn + 160, m2),             # A: jog onto x2's pad
            _box(x1 - h3, yb - h3, x2 + h3, yb + h3, m3))            # ab: met3 at yb from x2 to x1
    for (x, y) in ((x1, ya), (x2p, ya), (x2, yb), (x1, yb)):
        top.add(_box(x - hv, y - hv, x + hv, y + hv, v2))
        top.add(_box(x - 185, y - 185, x + 185, y + 185, m2))
    return (f"A column (x {x1 / 1000} um) and ab column (x {x2 / 1000} um) slotted; A -> met3 at "
            f"{ya / 1000} um -> pad at x {x2 / 1000} um, ab -> met3 at {yb / 1000} um -> pad at x {x1 / 1000} um")


def case_ls_input_swap(cell=HV):
    """3.3 V fault: the level shifter's inputs swapped (A drives the pull-down
    of ls, ab that of lsb: PAD = not A) in a copy of the sign-off GDS, rewired
    with met2 / met3 / via2 (swap_ls_inputs) -> LVS against the hand CDL must
    not match.  The damaged copy's Magic DRC count is reported with it."""
    d = case_dir("ls_input_swap_hv")
    r = Rules()
    lib, top = load_copy(cell)
    what = swap_ls_inputs(top, r, cell)
    g = write_copy(lib, cell, d, "damaged")
    m, mw = magic_drc_gds(g, cell, d)
    ok, out = lvs_gds(g, cell, d)
    return [dict(case="H1 level-shifter inputs swapped", damage=f"{what}; Magic DRC of the copy: {m}",
                 check="netgen LVS", value=lvs_final(out), caught=not ok, expect=True,
                 detail=os.path.relpath(out, ROOT), cell=cell)]


def case_marker_removed(cell=HV):
    """3.3 V fault: thick-oxide devices drawn without their marking layer (hvi
    removed from a copy of the sign-off GDS): Magic reads the diffusion as
    1.8 V devices, which LVS must not match with the hand CDL's g5v0d10v5."""
    def f(top, r):
        ps = on(top, r.layers["hvi"])
        remove_found(top, ps, f"{cell}: no hvi to remove")
        return f"{len(ps)} hvi (75/20) shapes removed"
    return _lvs_case("hvi_removed_hv", "H2 thick-oxide devices without hvi", cell, f)


def case_vddio_vccd_short(cell=HV):
    """3.3 V fault: VDDIO shorted to VCCD (a met4 bridge with via3 arrays from
    the VCCD strap up to the VDDIO strap, in a copy of the sign-off GDS, right
    of every device) -> LVS must not match."""
    def f(top, r):
        from .config import load_template
        t = load_template("slice_hv", r)
        (cx0, _), (cx1, _) = top.bounding_box()
        w = r("via3.1")
        s = {n: (y, y + wd) for n, y, wd in t.straps if n in ("VCCD", "VDDIO")}
        x0 = round(cx1 * 1000) - 3000
        x1 = x0 + 1000
        y0, y1 = s["VCCD"][0] + 500, s["VDDIO"][1] - 500
        top.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), *r.layers["met4"]))
        for (a, b) in ((y0, s["VCCD"][1] - 500), (s["VDDIO"][0] + 500, y1)):
            for vy in range(a + 200, b - w - 199, 2 * w):
                for vx in range(x0 + 200, x1 - w - 199, 2 * w):
                    top.add(gdstk.rectangle((vx / 1000, vy / 1000), ((vx + w) / 1000, (vy + w) / 1000),
                                            *r.layers["via3"]))
        return f"met4 bridge x {x0 / 1000}-{x1 / 1000} um, y {y0 / 1000}-{y1 / 1000} um with via3 to both straps"
    return _lvs_case("vddio_vccd_short_hv", "H3 VDDIO shorted to VCCD", cell, f)


def case_hv_feedback_cut(cell="umb_hv_rx_st"):
    """3.3 V Schmitt receiver: the feedback link (the met3 run at the io
    region's channel height from the feedback inverter's drains back to n1)
    removed: every met3 shape outside the template's straps."""
    def f(top, r):
        from .config import load_template
        t = load_template("slice_hv", r)
        ps = [p for p in on(top, r.layers["met3"])
              if not any(nm_box(p)[1] >= y and nm_box(p)[3] <= y + w for _, y, w in t.straps)]
        remove_found(top, ps, f"{cell}: no feedback met3 link")
        return f"met3 feedback link {nm_box(ps[0])} removed"
    return _lvs_case("feedback_cut_hv_rx_st", "H7 3.3 V Schmitt receiver: feedback link cut", cell, f)


HV_TRI = "umb_hv_drv_tsf_x1"


def case_enable_link_cut(cell=HV_TRI):
    """3.3 V tri-state fault (the enables reach the stacked output stage on met3,
    a route no other slice has): the met3 run of the level-shifted enable
    (labelled OEls) removed from a copy of the sign-off GDS, so the enable
    nfets' gates float -> LVS must not match."""
    def f(top, r):
        lb = label(top, "OEls", r.layers["met3_label"])
        x, y = lb.origin
        ps = [p for p in on(top, r.layers["met3"]) if p.contain((x, y))]
        remove_found(top, ps, f"{cell}: no met3 under the OEls label")
        return f"met3 enable run {nm_box(ps[0])} (OEls) removed"
    return _lvs_case("enable_link_cut_hv", "H8 3.3 V tri-state enable met3 run cut", cell, f)


HV_SUPPLY = "umb_hv_vddio"


def case_vddio_vssio_bridge(cell=HV_SUPPLY):
    """3.3 V supply slice: a met3 bar from the io region's VSSIO strap to the
    VDDIO strap, a quarter of the width in (clear of the supply column)."""
    def f(top, r, t):
        vs_y, vs_w = max((y, w) for n, y, w in t.straps if n == "VSSIO")     # the io region's
        vd_y = min(y for n, y, _ in t.straps if n == "VDDIO")
        x0 = t.width // 4 // 5 * 5
        box = (x0 - 500, vs_y + vs_w - 100, x0 + 500, vd_y + 100)
        top.add(gdstk.rectangle((box[0] / 1000, box[1] / 1000), (box[2] / 1000, box[3] / 1000),
                                *r.layers["met3"]))
        return f"met3 bridge {box} nm from the VSSIO strap to the VDDIO strap"
    return _net_case("vddio_vssio_bridge_hv", "H4 VDDIO-VSSIO met3 bridge", cell, f)


FIXED = [(case_supply_short, "umb_vdd"), (case_strap_cut, "umb_spacer_5"), (case_corner_arm_cut, "umb_corner"),
         (case_ntap_removed, "umb_drv_sym_x1"),
         (case_trigger_cut, "umb_clamp_rc"), (case_diode_marker, "umb_clamp_dio"), (case_feedback_cut, "umb_rx_st"), (case_a_oe_swap, "umb_drv_tsf_x1"), (case_stage_swap, "umb_drv_sf_x1"), (case_clean_lvs, "umb_drv_sf_x2"),
         (case_n1_cut_sf_x2, "umb_drv_sf_x2"),
         (case_clean_lvs, HV), (case_ls_input_swap, HV), (case_marker_removed, HV), (case_vddio_vccd_short, HV),
         (case_vddio_vssio_bridge, HV_SUPPLY), (case_trigger_cut, HV_RC), (case_diode_marker, HV_DIO),
         (case_hv_feedback_cut, "umb_hv_rx_st"), (case_enable_link_cut, HV_TRI), (case_cdl_lvs_only, HV)]


def run_all(cell="umb_drv_sym_x1", jobs=None):
    from concurrent.futures import ProcessPoolExecutor
    rows = []
    todo = [(c, cell) for c in CASES] + FIXED
    with ProcessPoolExecutor(jobs or max(1, min(len(todo), len(os.sched_getaffinity(0))))) as ex:
        futs = [(ex.submit(c, arg), arg) for c, arg in todo]
        for f, arg in futs:
            for r in f.result():
                r.setdefault("cell", arg)
                rows.append(r)
    write_report(rows, cell)
    return rows


def table(rows):
    lines = ["| case | cell | damage | check | result | caught | expected |",
             "|---|---|---|---|---|---|---|"]
    for r in rows:
        ok = r["caught"] == r["expect"]
        lines.append(f"| {r['case']} | {r.get('cell', '')} | {r['damage']} | {r['check']} | {r['value']} | "
                     f"{'yes' if r['caught'] else 'no'} | "
                     f"{('caught' if r['expect'] else 'clean')}{'' if ok else ' **FAILED**'} |")
    return "\n".join(lines)


def write_report(rows, cell):
    os.makedirs(os.path.dirname(REPORT), exist_ok=True)
    with open(REPORT, "w") as f:
        cells = sorted({r.get("cell", cell) for r in rows})
        f.write(f"# Damaged copies ({', '.join(cells)})\n\n")
        f.write("Each damaged copy lives in build/damage/<case>/; 'caught' = the check reported it.\n\n")
        f.write(table(rows) + "\n\n")
        for r in rows:
            f.write(f"- {r['case']} / {r['check']}: {r['detail']}\n")
    return REPORT


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    rows = run_all(*(argv[:1] or []))
    print(table(rows))
    bad = [r for r in rows if r["caught"] != r["expect"]]
    print(f"report: {os.path.relpath(REPORT, ROOT)}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
