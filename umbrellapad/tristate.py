"""Tri-state bench on the R+C-extracted netlist (one ngspice session per corner):
function when enabled, high impedance when disabled, and no shoot-through while
the enable switches.

PAD carries 0.2 pF and a 10 kohm pull to VDD/2, so a disabled output settles
at 0.9 V (time constant 2 ns) whatever A does; an enabled one is driven to the
rail within 0.1 V.  Sequence (ns): 0 OE=1 A=0 | 5 A rises | 10 OE falls (A=1) |
15 A falls (disabled) | 25 OE rises (A=0) | 30 OE falls | 35 A rises (disabled) |
45 OE rises (A=1) | 55 end.
Shoot-through: the output pull-up and pull-down share one gate node (n3); while
only OE switches, n3 must stay within 0.1 V of its rail, so the two are never on
together (the enable devices only open or close the already-chosen path).  The
VSS peaks while enabling / disabling are reported beside the drive peak; they
are the enable devices' gate charge, not a crowbar path."""
import os

from . import ROOT, sim
from .char import rc_netlist, pins_of

OUT = os.path.join(ROOT, "build", "tristate")


def pwl(points):
    s = []
    for t, v in points:
        s.append(f"{t}n {v}")
    return "PWL(" + " ".join(s) + ")"


def deck(cell, corner, path):
    V = sim.VDD
    tr = 0.1
    a = pwl([(0, 0), (5, 0), (5 + tr, V), (15, V), (15 + tr, 0), (35, 0), (35 + tr, V)])
    oe = pwl([(0, V), (10, V), (10 + tr, 0), (25, 0), (25 + tr, V), (30, V), (30 + tr, 0), (45, 0), (45 + tr, V)])
    pins = pins_of(rc_netlist(cell), cell)
    conn = {"A": "a", "OE": "oe", "PAD": "pad", "VDD": "vdd", "VSS": "vss"}
    L = [f"* tri-state bench {cell} {corner}"] + sim.model_lines(corner) + [
        f".include {rc_netlist(cell)}",
        f"VDD vdd 0 {V}", "VSS vss 0 0", f"VA a 0 {a}", f"VOE oe 0 {oe}", f"VH half 0 {V / 2}",
        "X1 " + " ".join(conn[p] for p in pins) + f" {cell}",
        "CL pad 0 0.2p", "RP pad half 10k",
        ".control", "set noaskquit", "option method=gear", "tran 20p 55n"]
    meas = {"v_en_lo": "find v(pad) at=4.9n", "v_en_hi": "find v(pad) at=9.9n",
            "v_z1": "find v(pad) at=24.9n", "v_en_lo2": "find v(pad) at=29.9n",
            "v_z2": "find v(pad) at=44.9n", "v_en_hi2": "find v(pad) at=54.9n",
            "iss_st": "max i(vss) from=45n to=50n", "iss_drive": "max i(vss) from=25n to=30n",
            "iss_dis": "max i(vss) from=10n to=15n",
            "g_hi_max": "max v(x1.n3) from=10n to=15n", "g_lo_min": "min v(x1.n3) from=25n to=30n",
            "g_hi_max2": "max v(x1.n3) from=45n to=50n",
            "q_oe": "integ i(voe) from=25n to=30n"}
    for k, v in meas.items():
        L += [f"meas tran {k} {v}", f'echo "MEAS {k} $&{k}"']
    L += ["quit", ".endc", ".end"]
    with open(path, "w") as f:
        f.write("\n".join(L) + "\n")


def run(cell, corner, tag="char"):
    return sim.run_bench(deck, OUT, cell, corner, tag)


def verdict(m, vdd=sim.VDD):
    """(ok, reasons)"""
    bad = []
    try:
        if not (m["v_en_lo"] < 0.1 and m["v_en_lo2"] < 0.1):
            bad.append("enabled output not low for A=0")
        if not (m["v_en_hi"] > vdd - 0.1 and m["v_en_hi2"] > vdd - 0.1):
            bad.append("enabled output not high for A=1")
        for k in ("v_z1", "v_z2"):
            if abs(m[k] - vdd / 2) > 0.05:
                bad.append(f"disabled output not high impedance ({k} = {m[k]:.3f} V)")
        # the output pull-up and pull-down share the gate n3; while only OE switches n3
        # must stay at its rail, so they are never on together
        for k in ("g_hi_max", "g_hi_max2"):
            if m[k] > 0.1:
                bad.append(f"shoot-through risk: output gate n3 rose to {m[k]:.3f} V while OE switched")
        if m["g_lo_min"] < vdd - 0.1:
            bad.append(f"shoot-through risk: output gate n3 fell to {m['g_lo_min']:.3f} V while OE switched")
    except (KeyError, TypeError) as e:
        bad.append(f"missing measurement {e}")
    return not bad, bad


# ---------------------------------------------------------------- enable arcs
T_EN, T_DIS = 2e-9, 12e-9       # OE rises (starts) at T_EN, falls at T_DIS
EN_STOP = 24e-9
RPULL = "10k"


def enable_deck(cell, corner, path):
    """OE -> PAD arcs on the Liberty grid (OE transition x load), one session.

    Enable : PAD is held at the opposite rail by a 10 kohm pull while disabled;
             OE rises; delay = OE 50 % -> PAD 50 %, transition 10-90 %.
             A = 1 gives the rising arc (pull to VSS), A = 0 the falling arc
             (pull to VDD).
    Disable: OE falls; the driver had been holding PAD against the pull; the
             delay is OE 50 % -> PAD moved 10 % of VDD from its held level
             toward the pull.  It includes the load's RC with the 10 kohm pull
             (0.1 x 10 kohm x C for a large C): a Z state has no crossing of its
             own, and the pull is the bench's, stated here and in the Liberty
             header.  From high (A = 1) it is the 1 -> Z arc, from low the 0 -> Z."""
    from .char import LIB_TR, LIB_C
    V = sim.VDD
    pins = pins_of(rc_netlist(cell), cell)
    conn = {"A": "a", "OE": "oe", "PAD": "pad", "VDD": "vdd", "VSS": "vss"}
    L = [f"* tri-state enable arcs {cell} {corner}"] + sim.model_lines(corner) + [
        f".include {rc_netlist(cell)}",
        f".param tr={LIB_TR[0]} cl={LIB_C[0]} va=0 vpl=0 t1={T_EN} t2={T_DIS}",
        f"VDD vdd 0 {V}", "VSS vss 0 0", "VA a 0 {va}",
        f"VOE oe 0 PWL(0 0 {{t1}} 0 {{t1+tr/0.8}} {V} {{t2}} {V} {{t2+tr/0.8}} 0)",
        "VPL pl 0 {vpl}", f"RP pad pl {RPULL}", "CL pad 0 {cl}",
        "X1 " + " ".join(conn[p] for p in pins) + f" {cell}",
        ".control", "set noaskquit", "option method=gear"]
    h, lo, hi = V / 2, 0.1 * V, 0.9 * V
    ten, tdis = T_EN, T_DIS
    for i, tr in enumerate(LIB_TR):
        for j, c in enumerate(LIB_C):
            oe50_r = T_EN + tr / 0.8 / 2
            oe50_f = T_DIS + tr / 0.8 / 2
            for sense, va, vpl in (("r", V, 0.0), ("f", 0.0, V)):
                tag = f"e{i}_{j}_{sense}"
                edge = "rise" if sense == "r" else "fall"
                sup = "i(vdd)" if sense == "r" else "i(vss)"
                L += [f"alterparam tr={tr}", f"alterparam cl={c}", f"alterparam va={va}", f"alterparam vpl={vpl}",
                      "reset", f"tran {sim.TSTEP} {EN_STOP}",
                      f"meas tran tp when v(pad)={h} {edge}=1 td={ten}",
                      f"meas tran ta when v(pad)={lo if sense == 'r' else hi} {edge}=1 td={ten}",
                      f"meas tran tb when v(pad)={hi if sense == 'r' else lo} {edge}=1 td={ten}",
                      f"meas tran vh find v(pad) at={tdis - 0.1e-9}",
                      f"let vz = vh {'-' if sense == 'r' else '+'} {0.1 * V}",
                      f"meas tran tz when v(pad)=$&vz {'fall' if sense == 'r' else 'rise'}=1 td={tdis}",
                      f"let den = tp - {oe50_r}", "let slew = abs(tb - ta)", f"let dis = tz - {oe50_f}",
                      f'echo "MEAS {tag}_en $&den"', f'echo "MEAS {tag}_slew $&slew"',
                      f'echo "MEAS {tag}_dis $&dis"', f'echo "MEAS {tag}_vhold $&vh"', "destroy all"]
    L += ["quit", ".endc", ".end"]
    with open(path, "w") as f:
        f.write("\n".join(L) + "\n")


def run_enable(cell, corner, tag="char"):
    return sim.run_bench(enable_deck, OUT, cell, corner, tag)


def enable_tables(cell, corner, tag="char_enable"):
    """{(quantity, sense): [[value per load] per OE transition]} in seconds."""
    import json
    from .char import LIB_TR, LIB_C
    with open(os.path.join(OUT, f"{tag}_{cell}.json")) as f:
        m = json.load(f)[corner]
    out = {}
    for q in ("en", "slew", "dis"):
        for sense in ("r", "f"):
            out[(q, sense)] = [[m[f"e{i}_{j}_{sense}_{q}"] for j in range(len(LIB_C))] for i in range(len(LIB_TR))]
    return out


def run_all(cells, corners, tag="char"):
    """Run the bench for every cell and corner; returns {cell: {corner: measures}}.
    The characterization also runs the enable-arc grid (char_enable_<cell>.json)."""
    out = sim.run_bench_all(run, OUT, cells, corners, tag)
    if tag == "char":
        sim.run_bench_all(run_enable, OUT, cells, corners, tag + "_enable")
    return out

