"""Liberty (NLDM) per corner from the characterization (build/char/<corner>/<cell>.json).

One file per corner, named as the kit names its corners:
lib/umbrellapad__<corner>.lib (e.g. umbrellapad__tt_025C_1v80.lib), holding
every slice: drivers and receivers with their timing and power tables, the
series-resistor stage with its PAD -> PADI arc, the clamps with their pad
capacitance and leakage, and the supply, spacer and corner slices (area,
power pins, no devices: no leakage).  Units: ns, pF, V, mA, pJ, nW.
Delay thresholds 50 %, transition thresholds 10 / 90 %.
Tri-state OE -> PAD arcs: see umbrellapad.char.benches.tristate (the definitions
are repeated in the file's header)."""
import json
import math
import os

from .. import ROOT
from .. import corners as C
from .. import slices
from . import grids
from .results import load
from .entries import input_cap, energy_rows

LIBDIR = os.path.join(ROOT, "lib")


class LibertyError(Exception):
    pass


def f4(v, what="value"):
    """4 significant digits, fixed text: the committed file is byte-stable."""
    if v is None or not isinstance(v, (int, float)) or not math.isfinite(v):
        raise LibertyError(f"{what}: not a measured number ({v})")
    s = f"{v:.4g}"
    return "0" if s in ("-0", "0") else s


def lib_name(corner):
    c = corner if isinstance(corner, C.Corner) else C.get(corner)
    return f"umbrellapad__{c.name}"


def lib_path(corner, out_dir=LIBDIR):
    return os.path.join(out_dir, lib_name(corner) + ".lib")


def area_um2(cell):
    with open(os.path.join(ROOT, "build", "cells", cell, "layout.json")) as f:
        d = json.load(f)
    return d["width"] * d["height"] / 1e6


TEMPLATES = {"pad_out": "umb_pad", "core_out": "umb_core"}


def _tmpl(kind):
    return "pad_out" if kind in ("tapered", "tristate") else "core_out"


def _rows(rows, scale, what):
    return ", \\\n                  ".join('"' + ", ".join(f4(v * scale, what) for v in r) + '"' for r in rows)


class Writer:
    def __init__(self, corner):
        self.c = corner
        self.L = []

    def a(self, s):
        self.L.append(s)

    def table(self, grp, tmpl, rows, scale, what, indent="        "):
        self.a(f"{indent}{grp} ({tmpl}) {{")
        self.a(f"{indent}  values ({_rows(rows, scale, what)});")
        self.a(f"{indent}}}")


def input_pin(w, pin, cap, max_tr, pwr="VDD", gnd="VSS"):
    """An input pin (cap, max_tr: the formatted numbers); PAD is a pad pin."""
    w.a(f"    pin ({pin}) {{")
    w.a("      direction : input;")
    if pin == "PAD":
        w.a("      is_pad : true;")
    w.a(f"      capacitance : {cap};")
    w.a(f"      max_transition : {max_tr};")
    w.a(f"      related_power_pin : {pwr}; related_ground_pin : {gnd};")
    w.a("    }")


def output_pin(w, pin, function, en, max_c, max_tr, pwr="VDD", gnd="VSS"):
    """The head of an output pin (closed by the caller after its arcs): en, the
    enable pin of a tri-state output (or None); max_c, max_tr in F and s."""
    w.a(f"    pin ({pin}) {{")
    w.a("      direction : output;")
    if pin == "PAD":
        w.a("      is_pad : true;")
    w.a(f'      function : "{function}";')
    if en:
        w.a(f'      three_state : "!{en}";')
    w.a(f"      max_capacitance : {f4(max_c * 1e12)};")
    w.a(f"      max_transition : {f4(max_tr * 1e9)};")
    w.a(f"      related_power_pin : {pwr}; related_ground_pin : {gnd};")


def combinational_arc(w, pin, tabs, tmpl, where):
    """The positive-unate arc from `pin`: tabs {'tplh'|'trise'|'tphl'|'tfall': rows (s)}."""
    w.a("      timing () {")
    w.a(f'        related_pin : "{pin}";')
    w.a("        timing_sense : positive_unate;")
    w.a("        timing_type : combinational;")
    for grp, q in (("cell_rise", "tplh"), ("rise_transition", "trise"), ("cell_fall", "tphl"),
                   ("fall_transition", "tfall")):
        w.table(grp, tmpl, tabs[q], 1e9, f"{where} {grp}")
    w.a("      }")


def tristate_arcs(w, en, et, where, prefix="umb"):
    """The OE -> output arcs (benches.tristate.enable_tables et): enable on the OE
    transition x load grid, disable by the OE transition only."""
    w.a("      timing () {")
    w.a(f'        related_pin : "{en}";')
    w.a("        timing_sense : positive_unate;")
    w.a("        timing_type : three_state_enable;")
    for grp, key in (("cell_rise", ("en", "r")), ("rise_transition", ("slew", "r")),
                     ("cell_fall", ("en", "f")), ("fall_transition", ("slew", "f"))):
        w.table(grp, f"{prefix}_enable_delay", et[key], 1e9, f"{where} enable {grp}")
    w.a("      }")
    w.a("      timing () {")
    w.a(f'        related_pin : "{en}";')
    w.a("        timing_sense : negative_unate;")
    w.a("        timing_type : three_state_disable;")
    for grp, key in (("cell_rise", ("dis", "r")), ("rise_transition", ("dslew", "r")),
                     ("cell_fall", ("dis", "f")), ("fall_transition", ("dslew", "f"))):
        w.table(grp, f"{prefix}_oe_delay", [et[key]], 1e9, f"{where} disable {grp}")
    w.a("      }")


def _grid_rows(res, g, q, cell, corner):
    rows = []
    for i in range(len(g["tr"])):
        row = []
        for j in range(len(g["c"])):
            m = res.get(f"lib{i}_{j}")
            if m is None or q not in m:
                raise LibertyError(f"{cell} at {corner}: lib{i}_{j}: {q} not measured")
            row.append(m[q])
        rows.append(row)
    return rows


def timing_cell(w, cell, b, sz, kind):
    """A slice with a signal path: input pin, output pin, combinational arc,
    internal power (and the OE arcs of a tri-state slice)."""
    V = w.c.vdd
    res = b["timing"]
    g = grids.grid_of(kind)
    t = TEMPLATES[_tmpl(kind)]
    ip, op = sz.pins["in"], sz.pins["out"]
    where = f"{cell} at {w.c.name}"
    cin = input_cap(res, g, V) * 1e12
    leak_lo = res["dc"]["leak_lo"] * V * 1e9
    leak_hi = res["dc"]["leak_hi"] * V * 1e9
    w.a(f"    cell_leakage_power : {f4((leak_lo + leak_hi) / 2, where)};")
    w.a(f'    leakage_power () {{ when : "!{ip}"; value : {f4(leak_lo, where)}; related_pg_pin : VDD; }}')
    w.a(f'    leakage_power () {{ when : "{ip}"; value : {f4(leak_hi, where)}; related_pg_pin : VDD; }}')
    w.a("    pg_pin (VDD) { voltage_name : VDD; pg_type : primary_power; }")
    w.a("    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }")
    input_pin(w, ip, f4(cin, where + ' input capacitance'), f4(max(g['tr']) * 1e9))
    tri = kind == "tristate"
    if tri:
        ten = b["tristate"]
        input_pin(w, sz.pins['en'], f4(abs(ten['q_oe']) / V * 1e12, where + ' OE capacitance'),
                  f4(max(grids.ENABLE['tr']) * 1e9))
    tabs = {q: _grid_rows(res, g, q, cell, w.c.name) for q in ("tplh", "tphl", "trise", "tfall")}
    slews = [v for q in ("trise", "tfall") for r in tabs[q] for v in r]
    if tri:
        from .benches.tristate import enable_tables
        et = enable_tables(b["enable"])
        slews += [v for s in ("r", "f") for r in et[("slew", s)] for v in r]
    # the largest transition the tables hold: the output's own slew at its largest load
    output_pin(w, op, ip, sz.pins["en"] if tri else None, max(g['c']), max(slews))
    combinational_arc(w, ip, tabs, f"{t}_delay", where)
    if tri:
        tristate_arcs(w, sz.pins["en"], et, where)
    if kind == "sres":
        # a passive stage: its load charges from PAD, not from VDD; no internal power
        w.a("    }")
        return
    # internal energy: the edge's supply energy less the energy the load takes (rise: C V^2)
    w.a("      internal_power () {")
    w.a(f'        related_pin : "{ip}";')
    w.a("        related_pg_pin : VDD;")
    for grp, e in (("rise_power", "r"), ("fall_power", "f")):
        w.table(grp, f"{t}_power", energy_rows(res, g, V, e, passive=kind == "sres"), 1e12, f"{where} {grp}")
    w.a("      }")
    w.a("    }")


def pad_pin(w, cell, cpad):
    w.a("    pin (PAD) {")
    w.a("      direction : input;")
    w.a("      is_pad : true;")
    w.a(f"      capacitance : {f4(cpad * 1e12, cell + ' pad capacitance')};")
    w.a("      related_power_pin : VDD; related_ground_pin : VSS;")
    w.a("    }")


def pg_pins(w):
    w.a("    pg_pin (VDD) { voltage_name : VDD; pg_type : primary_power; }")
    w.a("    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }")


def io_area(cell):
    with open(os.path.join(ROOT, "build", "cells", cell, "layout.json")) as f:
        d = json.load(f)
    return d["width"] * d["height"] / 1e6


def io_cell_text(w, cell):
    """A pad cell, composed from its parts (umbrellapad.char.ioliberty)."""
    from .. import iocells
    from . import ioliberty as IO
    s = IO.spec(cell)
    V = w.c.vdd
    where = f"{cell} at {w.c.name}"
    w.a(f"  cell ({cell}) {{")
    w.a("    pad_cell : true;")
    w.a(f"    area : {f4(io_area(cell))};")
    if s["kind"] == "bondpad":
        w.a("    dont_touch : true;")
        w.a("    cell_leakage_power : 0;")
        w.a("    pin (PAD) {")
        w.a("      direction : inout;")
        w.a("      is_pad : true;")
        w.a(f"      capacitance : {f4(IO.net_c(IO._rc(cell), 'PAD') * 1e12, where)};")
        w.a("    }")
        w.a("  }")
        return
    if s["kind"] != "signal":
        rc = [p for p in s["parts"] if p in slices.clamp_names()]
        leak = sum(load(p, w.c.name)["clamp"]["leak"] for p in rc) * V * 1e9
        w.a("    dont_touch : true;")
        w.a(f"    cell_leakage_power : {f4(leak, where)};")
        pg_pins(w)
        w.a("  }")
        return
    pg_pins(w)
    dirs = iocells.directions(cell)
    if "A" in dirs:
        t = IO.output_tables(cell, w.c)
        g = grids.GRIDS["pad_out"]
        res, b = t["res"], t["bench"]
        drv_sz = slices.load(t["driver"])[2]
        cin = input_cap(res, g, V) * 1e12
        lk = [sum(abs(load(c, w.c.name)["padclamp"][k]) for c in t["clamps"]) for k in ("i_lk0", "i_lkv")]
        leak_lo = (res["dc"]["leak_lo"] + lk[0]) * V * 1e9
        leak_hi = (res["dc"]["leak_hi"] + lk[1]) * V * 1e9
        w.a(f"    cell_leakage_power : {f4((leak_lo + leak_hi) / 2, where)};")
        w.a(f'    leakage_power () {{ when : "!A"; value : {f4(leak_lo, where)}; related_pg_pin : VDD; }}')
        w.a(f'    leakage_power () {{ when : "A"; value : {f4(leak_hi, where)}; related_pg_pin : VDD; }}')
        input_pin(w, "A", f4(cin, where), f4(max(g['tr']) * 1e9))
        tri = "OE" in dirs
        slews = [v for q in ("trise", "tfall") for r in t[q] for v in r]
        if tri:
            from .benches.tristate import enable_tables
            et = enable_tables(b["enable"])
            gE = grids.ENABLE
            for k in (("en", "r"), ("en", "f"), ("slew", "r"), ("slew", "f")):
                et[k] = [[IO._interp_c(gE["c"], row, c + t["cx"]) for c in gE["c"]] for row in et[k]]
            slews += [v for sd in ("r", "f") for r in et[("slew", sd)] for v in r]
            input_pin(w, "OE", f4(abs(b['tristate']['q_oe']) / V * 1e12, where), f4(max(grids.ENABLE['tr']) * 1e9))
        output_pin(w, "PAD", "A", "OE" if tri else None, max(g['c']), max(slews))
        combinational_arc(w, "A", t, "umb_pad_delay", where)
        if tri:
            tristate_arcs(w, "OE", et, where)
        w.a("      internal_power () {")
        w.a('        related_pin : "A";')
        w.a("        related_pg_pin : VDD;")
        w.table("rise_power", "umb_pad_power", t["e_r"], 1e12, f"{where} rise_power")
        w.table("fall_power", "umb_pad_power", t["e_f"], 1e12, f"{where} fall_power")
        w.a("      }")
        w.a("    }")
    else:
        # an input pad: its own characterization, written as a slice's (timing_cell)
        from .benches.timing import sizing_of
        timing_cell(w, cell, load(cell, w.c.name), sizing_of(cell), "io_receiver")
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
    V = w.c.vdd
    if k in ("tapered", "tristate", "receiver"):
        b = load(cell, w.c.name)
        timing_cell(w, cell, b, slices.load(cell)[2], k)
    elif k == "sres":
        b = load(cell, w.c.name)
        sz = slices.load(cell)[2]
        timing_cell(w, cell, b, sz, k)
    elif k == "padclamp":
        b = load(cell, w.c.name)["padclamp"]
        # leakage: the current PAD draws, held at each rail, times VDD (the pad's supply)
        lk = (abs(b["i_lk0"]) + abs(b["i_lkv"])) / 2 * V * 1e9
        w.a(f"    cell_leakage_power : {f4(lk, cell + ' leakage')};")
        pg_pins(w)
        pad_pin(w, cell, b["c_pad"])
    elif k == "rcclamp":
        b = load(cell, w.c.name)["clamp"]
        w.a(f"    cell_leakage_power : {f4(b['leak'] * V * 1e9, cell + ' leakage')};")
        pg_pins(w)
    else:
        # supply, spacer and corner slices: no devices (their net check proves it)
        w.a("    dont_touch : true;")
        w.a("    cell_leakage_power : 0;")
        pg_pins(w)
    w.a("  }")


def header(w, cells):
    c = w.c
    a = w.a
    a(f"/* umbrellapad Liberty, sky130A corner {c.name}: process {c.process}, {c.temp:g} C, VDD {c.vdd:.2f} V.")
    a("   Generated by umbrellapad.char.liberty from ngspice runs on the Magic R+C-extracted netlists")
    a("   (umbrellapad.char: one circuit per cell, step control checked against a 10x finer step); do not edit.")
    a("   Tri-state OE -> PAD: three_state_enable from Z, PAD held at the opposite rail by a 10 kohm pull,")
    a("   OE 50 % -> PAD 50 %, transition 10-90 %; three_state_disable a property of the driver: PAD held")
    a("   at VDD/2 by an ideal source, OE 50 % -> the driver's PAD current down to 10 % of its enabled")
    a("   value, transition = that current's fall from 90 % to 10 % (indexed by the OE transition only).")
    a("   Internal power: the edge's energy from VDD, less the static power of the state the edge ends in")
    a("   over the window, less the energy the external load took from VDD (C * VDD * the output's swing,")
    a("   rising edge); the series-resistor stage has none (a passive stage: its load charges from PAD).")
    a("   Input capacitance: the input's charge on an edge less its DC current along the edge, / VDD.")
    a("   OE arc delays may be negative at a slow OE edge: the enable devices switch the driver")
    a("   before OE crosses its 50 % point. */")
    library_head(w, lib_name(c), max(max(g["tr"]) for g in grids.GRIDS.values()))
    a(f"  voltage_map (VDD, {c.vdd:.2f});")
    a("  voltage_map (VSS, 0.0);")
    table_templates(w, TEMPLATES, grids.GRIDS)
    enable_templates(w, "umb")


def library_head(w, name, max_tr):
    """The library group's opening and attributes, through the operating conditions
    (max_tr: the largest input transition of the grids, s)."""
    c = w.c
    a = w.a
    a(f"library ({name}) {{")
    for k, v in (("delay_model", "table_lookup"), ("time_unit", '"1ns"'), ("voltage_unit", '"1V"'),
                 ("current_unit", '"1mA"'), ("pulling_resistance_unit", '"1kohm"'),
                 ("leakage_power_unit", '"1nW"'), ("capacitive_load_unit", None),
                 ("nom_process", "1.0"), ("nom_temperature", f"{c.temp:.1f}"), ("nom_voltage", f"{c.vdd:.2f}"),
                 ("default_cell_leakage_power", "0"), ("default_fanout_load", "1"),
                 ("default_inout_pin_cap", "0"), ("default_input_pin_cap", "0"),
                 ("default_output_pin_cap", "0"),
                 ("default_max_transition", f4(max_tr * 1e9)),
                 ("input_threshold_pct_rise", "50"), ("input_threshold_pct_fall", "50"),
                 ("output_threshold_pct_rise", "50"), ("output_threshold_pct_fall", "50"),
                 ("slew_lower_threshold_pct_rise", "10"), ("slew_upper_threshold_pct_rise", "90"),
                 ("slew_lower_threshold_pct_fall", "10"), ("slew_upper_threshold_pct_fall", "90"),
                 ("slew_derate_from_library", "1"), ("in_place_swap_mode", "match_footprint")):
        a(f"  {k} (1, pf);" if v is None else f"  {k} : {v};")
    a(f"  operating_conditions ({c.name}) {{ process : 1.0; temperature : {c.temp:g}; voltage : {c.vdd:.2f}; }}")
    a(f"  default_operating_conditions : {c.name};")


def table_templates(w, templates, grid_of):
    """The delay and power table templates: templates {grid key: name}, grid_of {grid key: grid}."""
    a = w.a
    for gk, name in templates.items():
        g = grid_of[gk]
        i1 = ", ".join(f4(x * 1e9) for x in g["tr"])
        i2 = ", ".join(f4(x * 1e12) for x in g["c"])
        a(f"  lu_table_template ({name}_delay) {{")
        a("    variable_1 : input_net_transition; variable_2 : total_output_net_capacitance;")
        a(f'    index_1 ("{i1}"); index_2 ("{i2}");')
        a("  }")
        a(f"  power_lut_template ({name}_power) {{")
        a("    variable_1 : input_transition_time; variable_2 : total_output_net_capacitance;")
        a(f'    index_1 ("{i1}"); index_2 ("{i2}");')
        a("  }")


def enable_templates(w, prefix):
    """The templates of the tri-state OE arcs (grids.ENABLE): <prefix>_enable_delay, <prefix>_oe_delay."""
    a = w.a
    gE = grids.ENABLE
    a(f"  lu_table_template ({prefix}_enable_delay) {{")
    a("    variable_1 : input_net_transition; variable_2 : total_output_net_capacitance;")
    a('    index_1 ("' + ", ".join(f4(x * 1e9) for x in gE["tr"]) + '"); index_2 ("'
      + ", ".join(f4(x * 1e12) for x in gE["c"]) + '");')
    a("  }")
    a(f"  lu_table_template ({prefix}_oe_delay) {{")
    a("    variable_1 : input_net_transition;")
    a('    index_1 ("' + ", ".join(f4(x * 1e9) for x in gE["tr"]) + '");')
    a("  }")


def write(corner, cells, out_dir=LIBDIR):
    """Write one corner's Liberty (atomically; nothing is written on an error)."""
    c = corner if isinstance(corner, C.Corner) else C.get(corner, "liberty", "corner")
    w = Writer(c)
    header(w, cells)
    for cell in sorted(cells):
        cell_text(w, cell)
    w.a("}")
    return write_text(w, lib_path(c, out_dir))


def write_text(w, path):
    """Write the writer's lines to path atomically -> path."""
    os.makedirs(os.path.dirname(path), exist_ok=True)
    tmp = path + ".tmp"
    with open(tmp, "w") as f:
        f.write("\n".join(w.L) + "\n")
    os.replace(tmp, path)
    return path
