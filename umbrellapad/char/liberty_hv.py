"""Liberty (NLDM) of the 3.3 V slices, one file per 3.3 V corner, from the
characterization (build/char/<corner>/<cell>.json, benches.hv):
lib/umbrellapad_hv__<corner>.lib (e.g. umbrellapad_hv__tt_025C_1v80_3v30.lib).

Every 3.3 V slice: the level-shifted drivers (A on VCCD -> PAD on VDDIO), the
level-shifting receiver (PAD on VDDIO -> Y on VCCD), the clamps (as the 1.8 V
clamps: leakage at VDDIO, PAD's capacitance; no timing), and the supply,
spacer and corner slices (area, power pins, no devices).  Four pg_pins with their
voltage_map: VCCD (core), VDDIO (I/O), VSSIO (the one p-substrate: every
device's ground), VSSD (core ground, carried across).  Each signal pin names
the supply of its own swing (related_power_pin), so a tool reads A and Y at
VCCD levels and PAD at VDDIO levels.

The tri-state driver adds OE (on VCCD), three_state "!OE" on PAD and the
three_state_enable / three_state_disable arcs of benches.tristate.
Grids (benches.hv.GRIDS): drivers input transition 0.05 / 0.3 / 1.5 ns x PAD
load 0.005 ... 25 pF (the pad drivers' grid); receiver PAD transition 0.05 /
0.2 / 1 / 4 ns x Y load 0.001 ... 0.3 pF.  Units: ns, pF, V, mA, pJ, nW.  Delay
thresholds 50 % of each pin's own swing, transitions 10 / 90 %.
Internal power: the edge's energy from the supplies that power the cell's
devices (drivers: VCCD and VDDIO; receiver: VCCD), less their static power in
the state the edge ends in over the window, less C * V_out * the output's swing
on the rising output edge (energy_rows), related to the output's supply."""
import os

from .. import ROOT
from .. import corners as C
from .. import slices
from .results import load
from .liberty import (LIBDIR, LibertyError, Writer, f4, area_um2, _grid_rows, input_pin, output_pin,
                      combinational_arc, tristate_arcs, library_head, table_templates, enable_templates, write_text)

SUPPLY_PINS = (("VCCD", "primary_power"), ("VDDIO", "primary_power"),
               ("VSSIO", "primary_ground"), ("VSSD", "primary_ground"))
TEMPLATES = {"tapered": "umb_hv_pad", "receiver": "umb_hv_core"}


def cells():
    """Every 3.3 V slice and 3.3 V pad cell (umbrellapad.iocells.hv_names)."""
    from .. import iocells
    return slices.hv_names() + iocells.hv_names()


def lib_name(corner):
    c = corner if isinstance(corner, C.Corner) else C.get(corner)
    return f"umbrellapad_hv__{c.name}"


def lib_path(corner, out_dir=LIBDIR):
    return os.path.join(out_dir, lib_name(corner) + ".lib")


def volts(c, net):
    return {"VCCD": c.vdd, "VDDIO": c.vddio, "VSSIO": 0.0, "VSSD": 0.0}[net]


def device_supplies(cell):
    """The supply nets that a device of the hand CDL connects to (drain, gate,
    source or body)."""
    from ..cdl import subckt_pins
    path = os.path.join(slices.cell_dir(cell), f"{cell}.cdl")
    nets, inside = set(), False
    with open(path) as f:
        for ln in f:
            w = ln.split()
            if not w:
                continue
            if w[0].upper() == ".SUBCKT":
                inside = w[1] == cell
            elif w[0].upper() == ".ENDS":
                inside = False
            elif inside and w[0][0].upper() in "XM":
                nets.update(w[1:5])
    if not set(subckt_pins(path, cell)) >= nets & set(n for n, _ in SUPPLY_PINS):
        raise LibertyError(f"{path}: supply nets of the devices are not pins")
    return nets & {n for n, _ in SUPPLY_PINS}


def pg_pins(w):
    for net, kind in SUPPLY_PINS:
        w.a(f"    pg_pin ({net}) {{ voltage_name : {net}; pg_type : {kind}; }}")


def _at(cs, vals, c):
    """vals over the grid loads cs, at load c: piecewise linear (past the last point on
    its last segment, as umbrellapad.char.ioliberty does)."""
    from .ioliberty import _interp_c
    return _interp_c(cs, vals, c)


def timing_cell(w, cell, b, cx=0.0, pad_c=0.0, pad_leak=(0.0, 0.0), pad_e=(0.0, 0.0)):
    """The timing of 3.3 V slice `cell` (b: its results).  For a pad cell built on it:
    cx (F) is what the pad cell adds on a driver's PAD (its tables are the driver's
    at each load C + cx, internal energy likewise); pad_c (F) what it adds to a
    receiver's PAD pin capacitance; pad_leak (A, A) the current its pad clamps draw
    from PAD at the input low and high (PAD follows the input through a driver and is
    the receiver's input), on VDDIO; pad_e (J, J) the energy the additions draw from
    VDDIO on the input's rising and falling edge (ioliberty.pad_energy)."""
    from .benches import hv
    c = w.c
    sz = slices.load(cell)[2]
    rx = hv.is_receiver(cell)
    res = b["hv_timing"]
    g = hv.grid_of(cell)
    t = TEMPLATES[hv.grid_kind(cell)]
    ip, op = sz.pins["in"], sz.pins["out"]
    in_sup, out_sup = ("VDDIO", "VCCD") if rx else ("VCCD", "VDDIO")
    vin, vout = volts(c, in_sup), volts(c, out_sup)
    where = f"{cell} at {c.name}"
    from .entries import input_cap
    cin = input_cap(res, g, vin) * 1e12
    dc = res["dc"]
    leak = {tag: {s: dc[f"leak_{s.lower()}_{tag}"] * volts(c, s) * 1e9 for s in ("VCCD", "VDDIO")}
            for tag in ("lo", "hi")}
    for tag, lk in (("lo", pad_leak[0]), ("hi", pad_leak[1])):
        leak[tag]["VDDIO"] += lk * c.vddio * 1e9
    tot = {tag: sum(v.values()) for tag, v in leak.items()}
    w.a(f"    cell_leakage_power : {f4((tot['lo'] + tot['hi']) / 2, where)};")
    for tag, when in (("lo", f"!{ip}"), ("hi", ip)):
        for s in ("VCCD", "VDDIO"):
            w.a(f'    leakage_power () {{ when : "{when}"; value : {f4(leak[tag][s], where)}; '
                f"related_pg_pin : {s}; }}")
    pg_pins(w)
    input_pin(w, ip, f4(cin + (pad_c * 1e12 if ip == 'PAD' else 0.0), where + ' input capacitance'),
              f4(max(g['tr']) * 1e9), in_sup, "VSSIO")
    tri = sz.kind == "tristate"
    if tri:
        from . import grids
        from .benches.tristate import enable_tables
        en = sz.pins["en"]
        input_pin(w, en, f4(abs(b['tristate']['q_oe']) / vin * 1e12, where + ' OE capacitance'),
                  f4(max(grids.ENABLE['tr']) * 1e9), "VCCD", "VSSIO")
    tabs = {q: _grid_rows(res, g, q, cell, c.name) for q in ("tplh", "tphl", "trise", "tfall")}
    if cx:
        tabs = {q: [[_at(g["c"], row, cl + cx) for cl in g["c"]] for row in t] for q, t in tabs.items()}
    slews = [v for q in ("trise", "tfall") for r in tabs[q] for v in r]
    if tri:
        et = enable_tables(b["enable"])
        slews += [v for s in ("r", "f") for r in et[("slew", s)] for v in r]
    output_pin(w, op, ip, en if tri else None, max(g['c']), max(slews), out_sup, "VSSIO")
    combinational_arc(w, ip, tabs, f"{t}_delay", where)
    if tri:
        # OE -> PAD arcs (benches.tristate: enable on the OE transition x load grid,
        # disable by the OE transition only)
        tristate_arcs(w, en, et, where, "umb_hv")
    # internal energy of an edge: the energy from the supplies that power a device of
    # the cell (its hand CDL), less C * V^2 of the output's supply on the rising
    # output edge; one group, related to the output's supply.  A supply that only
    # passes through (the receiver's VDDIO) carries the charge of the pins' wiring
    # capacitance to its strap, which belongs to the pin capacitances.
    powered = [s for s in ("VCCD", "VDDIO") if s in device_supplies(cell)]
    w.a("      internal_power () {")
    w.a(f'        related_pin : "{ip}";')
    w.a(f"        related_pg_pin : {out_sup};")
    for grp, e, ex in (("rise_power", "r", pad_e[0]), ("fall_power", "f", pad_e[1])):
        w.table(grp, f"{t}_power", energy_rows(res, g, c, powered, vout, e, cx, ex), 1e12, f"{where} {grp}")
    w.a("      }")
    w.a("    }")


def energy_rows(res, g, c, powered, vout, edge, cx=0.0, ex=0.0):
    """The internal energy (J) over the grid: at each grid load the energy from the
    powered supplies less, on the rising output, what the load took (C * V_out * the
    output's swing in the window); for a pad cell read at C + cx, plus ex (the
    additions' own energy, pad_extra_energy)."""
    rows = []
    for i in range(len(g["tr"])):
        ens = []
        for j, cl in enumerate(g["c"]):
            m = res[f"lib{i}_{j}"]
            e_j = sum(m[f"q{s.lower()}_{edge}"] * volts(c, s) for s in powered)
            ens.append(e_j - (cl * vout * (m["v1"] - m["v0"]) if edge == "r" else 0.0))
        rows.append([(_at(g["c"], ens, cl + cx) if cx else ens[j]) + ex for j, cl in enumerate(g["c"])])
    return rows


def pad_parts(cell):
    """(slice, pad clamps, rail clamps) of a 3.3 V pad cell; any other part with
    devices (not a spacer) has no composition rule: an error naming it."""
    from .. import iocells
    from .benches import kind as bkind
    s = iocells.load_spec(cell)
    sl = s.get("slice")
    pad, rail, other = [], [], []
    for p in s["parts"]:
        if p == sl or not slices.is_driver(p):
            continue
        k = bkind(p)
        (pad if k == "padclamp" else rail if k == "rcclamp" else other).append(p)
    if other:
        raise LibertyError(f"{cell}: no Liberty composition for the parts {', '.join(other)}")
    if rail and s["kind"] != "supply":
        raise LibertyError(f"{cell}: a rail clamp ({', '.join(rail)}) in a {s['kind']} cell")
    if pad and s["kind"] != "signal":
        raise LibertyError(f"{cell}: a pad clamp ({', '.join(pad)}) in a {s['kind']} cell")
    return sl, pad, rail


def pad_extra(cell, corner):
    """(slice, C (F), pad clamps): what a 3.3 V pad cell adds on its slice's PAD, as
    umbrellapad.char.ioliberty composes the 1.8 V pad cells: each pad clamp's
    large-signal C(PAD) (its bench at this corner, ioliberty.clamp_c) plus the wiring the
    pad cell adds (its extracted PAD net less the PAD nets of the slice and the clamps)."""
    sl, cx, clamps, _ = pad_extra_energy(cell, corner)
    return sl, cx, clamps


def pad_extra_energy(cell, corner):
    """pad_extra and the (rise, fall) energy (J) the additions draw from VDDIO on the
    input's edges (ioliberty.pad_energy; PAD driven by the slice for a driver, from
    outside for a receiver)."""
    from . import ioliberty as IO
    from .benches import hv
    c = corner if isinstance(corner, C.Corner) else C.get(corner)
    sl, clamps, _ = pad_parts(cell)
    wire = IO.net_c(IO._rc(cell), "PAD") - sum(IO.net_c(IO._rc(p), "PAD") for p in [sl] + clamps)
    if wire < 0:
        raise LibertyError(f"{cell}: the pad cell's PAD net holds less capacitance than its parts'")
    cres = [load(p, c.name)["padclamp"] for p in clamps]
    cx = wire + sum(IO.clamp_c(m, c.vddio) for m in cres)
    sup = IO.wire_to(cell, [sl] + clamps, ("VDDIO", "VCCD"))
    coupled = [(c.vddio, sup["VDDIO"]), (c.vdd, sup["VCCD"])]
    return sl, cx, clamps, IO.pad_energy(cres, wire, c.vddio, not hv.is_receiver(sl), coupled)


def pad_leak(cell, corner):
    """(A at the input low, A at the input high) that the pad clamps of a 3.3 V pad cell
    draw from VDDIO (their bench at this corner: the current PAD draws held at each
    rail).  A driver's PAD follows its input and the driver supplies from VDDIO what the
    clamps leak at either rail; a receiver's PAD is held from outside: at PAD low the
    clamps' leakage comes from VDDIO (through the diode to VDDIO into PAD), at PAD high
    from PAD's driver (into VSSIO), not from VDDIO."""
    from .benches import hv
    c = corner if isinstance(corner, C.Corner) else C.get(corner)
    sl, clamps, _ = pad_parts(cell)
    lo, hi = (sum(abs(load(p, c.name)["padclamp"][k]) for p in clamps) for k in ("i_lk0", "i_lkv"))
    return (lo, 0.0) if hv.is_receiver(sl) else (lo, hi)


def io_tables(cell, corner):
    """{'tplh'|'tphl'|'trise'|'tfall': rows over the slice's grid, 'cx': F, 'slice', 'grid'}
    of a 3.3 V output pad cell: the slice's tables at each load C + cx (as its Liberty)."""
    from .benches import hv
    c = corner if isinstance(corner, C.Corner) else C.get(corner)
    sl, cx, _ = pad_extra(cell, c)
    res = load(sl, c.name)["hv_timing"]
    g = hv.grid_of(sl)
    tabs = {q: [[_at(g["c"], row, cl + cx) for cl in g["c"]] for row in _grid_rows(res, g, q, sl, c.name)]
            for q in ("tplh", "tphl", "trise", "tfall")}
    return dict(tabs, cx=cx, slice=sl, grid=g)


def io_cell_text(w, cell):
    """A 3.3 V pad cell (umbrellapad.iocells.hv_specs), composed from its parts as
    umbrellapad.char.ioliberty composes the 1.8 V ones: a signal pad the slice's timing
    with what the pad cell adds on PAD (the pad clamps' C(PAD) and the wiring:
    pad_extra) and the pad clamps' leakage on VDDIO; a supply pad its rail clamps'
    leakage from VDDIO; the spacers nothing.  A part of another kind: an error."""
    from .. import iocells
    s = iocells.load_spec(cell)
    where = f"{cell} at {w.c.name}"
    sl, _, rail = pad_parts(cell)
    w.a(f"  cell ({cell}) {{")
    w.a("    pad_cell : true;")
    w.a(f"    area : {f4(area_um2(cell))};")
    if cell in iocells.char_names():
        # characterized on its own netlist: the slice's pins, the pad cell's results (its
        # OE pin's charge: the slice's function bench)
        timing_cell(w, sl, dict(load(cell, w.c.name), tristate=load(sl, w.c.name)["tristate"]))
    elif s["kind"] == "signal":
        sl, extra, _, pe = pad_extra_energy(cell, w.c)
        from .benches import hv
        rx = hv.is_receiver(sl)
        timing_cell(w, sl, load(sl, w.c.name), cx=0.0 if rx else extra, pad_c=extra if rx else 0.0,
                    pad_leak=pad_leak(cell, w.c), pad_e=pe)
    else:
        # a supply pad: its rail clamps' DC current from VDDIO at the corner's VDDIO
        w.a("    dont_touch : true;")
        lk = sum(load(p, w.c.name)["clamp"]["leak"] for p in rail) * w.c.vddio * 1e9
        w.a(f"    cell_leakage_power : {f4(lk, where + ' leakage') if rail else 0};")
        if rail:
            w.a(f"    leakage_power () {{ value : {f4(lk, where + ' leakage')}; related_pg_pin : VDDIO; }}")
        pg_pins(w)
    w.a("  }")


def cell_text(w, cell):
    from .. import iocells
    if iocells.is_io(cell):
        return io_cell_text(w, cell)
    from .benches import kind as bkind
    k = bkind(cell)
    w.a(f"  cell ({cell}) {{")
    w.a("    pad_cell : true;")
    w.a(f"    area : {f4(area_um2(cell))};")
    if k in ("hv_tapered", "hv_tristate", "hv_receiver"):
        timing_cell(w, cell, load(cell, w.c.name))
    elif k == "padclamp":
        # pad clamp: leakage the current PAD draws held at each rail, times VDDIO;
        # PAD's small-signal capacitance at VDDIO / 2 (benches.clamp)
        b = load(cell, w.c.name)["padclamp"]
        where = f"{cell} at {w.c.name}"
        lk = (abs(b["i_lk0"]) + abs(b["i_lkv"])) / 2 * w.c.vddio * 1e9
        w.a(f"    cell_leakage_power : {f4(lk, where + ' leakage')};")
        pg_pins(w)
        w.a("    pin (PAD) {")
        w.a("      direction : input;")         # as the 1.8 V pad clamps
        w.a("      is_pad : true;")
        w.a(f"      capacitance : {f4(b['c_pad'] * 1e12, where + ' pad capacitance')};")
        w.a("      related_power_pin : VDDIO; related_ground_pin : VSSIO;")
        w.a("    }")
    elif k == "rcclamp":
        # rail clamp: its DC current from VDDIO at the corner's VDDIO
        b = load(cell, w.c.name)["clamp"]
        w.a(f"    cell_leakage_power : {f4(b['leak'] * w.c.vddio * 1e9, cell + ' leakage')};")
        pg_pins(w)
    elif k == "hv_frame":
        # supply, spacer and corner slices: no devices (their net check proves it)
        w.a("    dont_touch : true;")
        w.a("    cell_leakage_power : 0;")
        pg_pins(w)
    else:
        raise LibertyError(f"{cell}: not a 3.3 V slice (kind {k})")
    w.a("  }")


def header(w):
    from .benches import hv
    c = w.c
    a = w.a
    a(f"/* umbrellapad 3.3 V Liberty, sky130A corner {c.name}: process {c.process}, {c.temp:g} C, "
      f"VCCD {c.vdd:.2f} V, VDDIO {c.vddio:.2f} V.")
    a("   Generated by umbrellapad.char.liberty_hv from ngspice runs on the Magic R+C-extracted netlists")
    a("   (umbrellapad.char.benches.hv: one circuit per cell, the kit's g5v0d10v5 and 01v8 models); do not edit.")
    a("   Delays from the input at 50 % of its supply to the output at 50 % of its supply; transitions 10-90 %.")
    a("   Internal power: the edge's energy from the supplies that power the cell's devices, less their static")
    a("   power in the state the edge ends in over the window, less C * V * the output's swing on the rising")
    a("   output edge, related to the output's supply.  Input capacitance: the input's charge on an edge")
    a("   less its DC current along the edge, / the input's swing. */")
    library_head(w, lib_name(c), max(max(g["tr"]) for g in hv.GRIDS.values()))
    for net, _ in SUPPLY_PINS:
        a(f"  voltage_map ({net}, {volts(c, net):.2f});")
    table_templates(w, TEMPLATES, hv.GRIDS)
    # the tri-state driver's OE -> PAD arcs (benches.tristate, grids.ENABLE)
    enable_templates(w, "umb_hv")


def write(corner, cell_list=None, out_dir=LIBDIR):
    """Write one 3.3 V corner's Liberty (atomically; nothing is written on an error)."""
    c = corner if isinstance(corner, C.Corner) else C.get(corner, "liberty", "corner")
    if not c.hv:
        raise LibertyError(f"{c.name} is not a 3.3 V corner ({', '.join(C.HV_NAMES)})")
    w = Writer(c)
    header(w)
    for cell in sorted(cell_list or cells()):
        cell_text(w, cell)
    w.a("}")
    return write_text(w, lib_path(c, out_dir))


def main():
    for k in C.HV:
        print(f"[liberty] {os.path.relpath(write(k), ROOT)}")
    return 0


if __name__ == "__main__":
    import sys
    sys.exit(main())
