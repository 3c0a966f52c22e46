"""Liberty (NLDM) of the 3.3 V slices, one file per 3.3 V corner, from the
characterization (build/char/<corner>/<cell>.json, benches.hv):
lib/umbrellapad_hv__<corner>.lib (e.g. umbrellapad_hv__tt_025C_1v80_3v30.lib).

Every 3.3 V slice: the level-shifted drivers (A on VCCD -> PAD on VDDIO), the
level-shifting receiver (PAD on VDDIO -> Y on VCCD), and the supply, spacer and
corner slices (area, power pins, no devices).  Four pg_pins with their
voltage_map: VCCD (core), VDDIO (I/O), VSSIO (the one p-substrate: every
device's ground), VSSD (core ground, carried across).  Each signal pin names
the supply of its own swing (related_power_pin), so a tool reads A and Y at
VCCD levels and PAD at VDDIO levels.

Grids (benches.hv.GRIDS): drivers input transition 0.05 / 0.3 / 1.5 ns x PAD
load 0.005 ... 25 pF (the pad drivers' grid); receiver PAD transition 0.05 /
0.2 / 0.5 ns x Y load 0.001 ... 0.3 pF.  Units: ns, pF, V, mA, pJ, nW.  Delay
thresholds 50 % of each pin's own swing, transitions 10 / 90 %.
Internal power: the edge's energy from the supplies that power the cell's
devices (drivers: VCCD and VDDIO; receiver: VCCD), less C * V^2 of the
output's supply on the rising output edge, related to the output's supply."""
import os

from .. import ROOT
from .. import corners as C
from .. import slices
from .engine import load
from .liberty import LIBDIR, LibertyError, Writer, f4, area_um2, _grid_rows

SUPPLY_PINS = (("VCCD", "primary_power"), ("VDDIO", "primary_power"),
               ("VSSIO", "primary_ground"), ("VSSD", "primary_ground"))
TEMPLATES = {"tapered": "umb_hv_pad", "receiver": "umb_hv_core"}


def cells():
    return slices.hv_names()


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


def timing_cell(w, cell, b):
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
    m = res[f"lib{len(g['tr']) // 2}_0"]
    cin = max(abs(m["qin_r"]), abs(m["qin_f"])) / vin * 1e12
    dc = res["dc"]
    leak = {tag: {s: dc[f"leak_{s.lower()}_{tag}"] * volts(c, s) * 1e9 for s in ("VCCD", "VDDIO")}
            for tag in ("lo", "hi")}
    tot = {tag: sum(v.values()) for tag, v in leak.items()}
    w.a(f"    cell_leakage_power : {f4((tot['lo'] + tot['hi']) / 2, where)};")
    for tag, when in (("lo", f"!{ip}"), ("hi", ip)):
        for s in ("VCCD", "VDDIO"):
            w.a(f'    leakage_power () {{ when : "{when}"; value : {f4(leak[tag][s], where)}; '
                f"related_pg_pin : {s}; }}")
    pg_pins(w)
    w.a(f"    pin ({ip}) {{")
    w.a("      direction : input;")
    if ip == "PAD":
        w.a("      is_pad : true;")
    w.a(f"      capacitance : {f4(cin, where + ' input capacitance')};")
    w.a(f"      max_transition : {f4(max(g['tr']) * 1e9)};")
    w.a(f"      related_power_pin : {in_sup}; related_ground_pin : VSSIO;")
    w.a("    }")
    tabs = {q: _grid_rows(res, g, q, cell, c.name) for q in ("tplh", "tphl", "trise", "tfall")}
    slews = [v for q in ("trise", "tfall") for r in tabs[q] for v in r]
    w.a(f"    pin ({op}) {{")
    w.a("      direction : output;")
    if op == "PAD":
        w.a("      is_pad : true;")
    w.a(f'      function : "{ip}";')
    w.a(f"      max_capacitance : {f4(max(g['c']) * 1e12)};")
    w.a(f"      max_transition : {f4(max(slews) * 1e9)};")
    w.a(f"      related_power_pin : {out_sup}; related_ground_pin : VSSIO;")
    w.a("      timing () {")
    w.a(f'        related_pin : "{ip}";')
    w.a("        timing_sense : positive_unate;")
    w.a("        timing_type : combinational;")
    for grp, q in (("cell_rise", "tplh"), ("rise_transition", "trise"), ("cell_fall", "tphl"),
                   ("fall_transition", "tfall")):
        w.table(grp, f"{t}_delay", tabs[q], 1e9, f"{where} {grp}")
    w.a("      }")
    # internal energy of an edge: the energy from the supplies that power a device of
    # the cell (its hand CDL), less C * V^2 of the output's supply on the rising
    # output edge; one group, related to the output's supply.  A supply that only
    # passes through (the receiver's VDDIO) carries the charge of the pins' wiring
    # capacitance to its strap, which belongs to the pin capacitances.
    powered = [s for s in ("VCCD", "VDDIO") if s in device_supplies(cell)]
    w.a("      internal_power () {")
    w.a(f'        related_pin : "{ip}";')
    w.a(f"        related_pg_pin : {out_sup};")
    for grp, e in (("rise_power", "r"), ("fall_power", "f")):
        rows = []
        for i in range(len(g["tr"])):
            row = []
            for j, cl in enumerate(g["c"]):
                mm = res[f"lib{i}_{j}"]
                en = sum(mm[f"q{s.lower()}_{e}"] * volts(c, s) for s in powered)
                row.append(en - (cl * vout * vout if e == "r" else 0.0))
            rows.append(row)
        w.table(grp, f"{t}_power", rows, 1e12, f"{where} {grp}")
    w.a("      }")
    w.a("    }")


def cell_text(w, cell):
    from .benches import kind as bkind
    k = bkind(cell)
    w.a(f"  cell ({cell}) {{")
    w.a("    pad_cell : true;")
    w.a(f"    area : {f4(area_um2(cell))};")
    if k in ("hv_tapered", "hv_receiver"):
        timing_cell(w, cell, load(cell, w.c.name))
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
    a("   Internal power: the edge's energy from the supplies that power the cell's devices, less C*V^2 of")
    a("   the output's supply on the rising output edge, related to the output's supply. */")
    a(f"library ({lib_name(c)}) {{")
    for k, v in (("delay_model", "table_lookup"), ("time_unit", '"1ns"'), ("voltage_unit", '"1V"'),
                 ("current_unit", '"1mA"'), ("pulling_resistance_unit", '"1kohm"'),
                 ("leakage_power_unit", '"1nW"'), ("capacitive_load_unit", None),
                 ("nom_process", "1.0"), ("nom_temperature", f"{c.temp:.1f}"), ("nom_voltage", f"{c.vdd:.2f}"),
                 ("default_cell_leakage_power", "0"), ("default_fanout_load", "1"),
                 ("default_inout_pin_cap", "0"), ("default_input_pin_cap", "0"),
                 ("default_output_pin_cap", "0"),
                 ("default_max_transition", f4(max(max(g["tr"]) for g in hv.GRIDS.values()) * 1e9)),
                 ("input_threshold_pct_rise", "50"), ("input_threshold_pct_fall", "50"),
                 ("output_threshold_pct_rise", "50"), ("output_threshold_pct_fall", "50"),
                 ("slew_lower_threshold_pct_rise", "10"), ("slew_upper_threshold_pct_rise", "90"),
                 ("slew_lower_threshold_pct_fall", "10"), ("slew_upper_threshold_pct_fall", "90"),
                 ("slew_derate_from_library", "1"), ("in_place_swap_mode", "match_footprint")):
        a(f"  {k} (1, pf);" if v is None else f"  {k} : {v};")
    a(f"  operating_conditions ({c.name}) {{ process : 1.0; temperature : {c.temp:g}; voltage : {c.vdd:.2f}; }}")
    a(f"  default_operating_conditions : {c.name};")
    for net, _ in SUPPLY_PINS:
        a(f"  voltage_map ({net}, {volts(c, net):.2f});")
    for gk, name in TEMPLATES.items():
        g = hv.GRIDS[gk]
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
    os.makedirs(out_dir, exist_ok=True)
    path = lib_path(c, out_dir)
    tmp = path + ".tmp"
    with open(tmp, "w") as f:
        f.write("\n".join(w.L) + "\n")
    os.replace(tmp, path)
    return path


def main():
    for k in C.HV:
        print(f"[liberty] {os.path.relpath(write(k), ROOT)}")
    return 0


if __name__ == "__main__":
    import sys
    sys.exit(main())
