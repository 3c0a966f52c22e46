"""Liberty of the pad cells (umbrellapad.iocells), composed from their parts'
characterization at the same corner.

A pad cell is its parts abutted under a bond pad; its timing is the parts'
timing with the pad cell's own additions on the nets they share:

  output pad (clamp + driver + clamp): A -> PAD is the driver's arc with the
      load it sees: the external load C plus C_x, everything else on PAD:
          C_x = C(PAD) of each clamp (small-signal at VDD/2, its bench)
              + wiring of the pad cell's PAD net beyond its parts' own
                (extracted: the pad cell's PAD net less the parts' PAD nets).
      Each table value is the driver's at (transition, C + C_x), piecewise
      linear in C between the driver's grid points (past the last point, on
      its last segment); internal power adds C_x * VDD^2 on the rising edge
      (energy the cell spends inside itself); a tri-state pad's enable arcs
      shift the same way, its disable arc is the driver's.
  input pad (clamp + series stage + receiver): PAD -> Y is the series stage's
      arc into C_1 = the receiver's input capacitance + the link between them,
      then the receiver's arc driven by the series stage's output transition.
  supply pad: the RC rail clamp's leakage; fillers, corner: no devices.
  bond pad: PAD with the plate's extracted capacitance.
tests/test_iocells.py re-simulates one arc of an output and an input pad cell
on their own R+C-extracted netlists against these tables."""
import math
import os

from .. import ROOT, iocells
from . import grids
from .results import load

CELLS = os.path.join(ROOT, "build", "cells")


def net_c(netlist, net):
    """Total capacitance (F) on the nodes of `net` (net, net.tK, net.nK) in an R+C
    netlist: every capacitor with one end there (a coupling to a quiet net acts
    as one to ground)."""
    tot = 0.0
    with open(netlist) as f:
        for ln in f:
            w = ln.split()
            if len(w) == 4 and w[0][0] == "C":
                on = [x == net or x.startswith(net + ".") for x in (w[1], w[2])]
                if any(on) and not all(on):
                    v = w[3]
                    tot += float(v[:-1]) * 1e-15 if v.endswith("f") else float(v)
    return tot


def _rc(cell):
    return os.path.join(CELLS, cell, "rc", f"{cell}_rc.spice")


def spec(cell):
    return iocells.load_spec(cell)


def pad_extra(cell, corner):
    """C_x (F) on an output pad cell's PAD beyond its driver, and the parts."""
    s = spec(cell)
    parts = s["parts"]
    drv = [p for p in parts if p.startswith("umb_drv_")][0]
    clamps = [p for p in parts if p != drv]
    cx = sum(load(p, corner.name)["padclamp"]["c_pad"] for p in clamps)
    wire = net_c(_rc(cell), "PAD") - sum(net_c(_rc(p), "PAD") for p in parts)
    return cx + max(wire, 0.0), drv, clamps


def _interp_c(cs, vals, c):
    """Piecewise linear in C through the grid (extended on the last segment)."""
    if c <= cs[0]:
        k = 0
    else:
        k = min(max(j for j in range(len(cs) - 1) if cs[j] <= c), len(cs) - 2)
    u = (c - cs[k]) / (cs[k + 1] - cs[k])
    return vals[k] + u * (vals[k + 1] - vals[k])


def _interp_tr(trs, vals, t):
    if t <= trs[0]:
        k = 0
    else:
        k = min(max(j for j in range(len(trs) - 1) if trs[j] <= t), len(trs) - 2)
    u = (t - trs[k]) / (trs[k + 1] - trs[k])
    return vals[k] + u * (vals[k + 1] - vals[k])


def _grid(res, g, q):
    return [[res[f"lib{i}_{j}"][q] for j in range(len(g["c"]))] for i in range(len(g["tr"]))]


def shifted(res, g, q, cx):
    """Table q of a driver's grid, at each load C + cx."""
    t = _grid(res, g, q)
    return [[_interp_c(g["c"], row, c + cx) for c in g["c"]] for row in t]


def output_tables(cell, corner):
    """{'tplh'|'tphl'|'trise'|'tfall'|'e_r'|'e_f': rows, 'cx': F, ...} of an output pad cell."""
    cx, drv, clamps = pad_extra(cell, corner)
    b = load(drv, corner.name)
    g = grids.GRIDS["pad_out"]
    V = corner.vdd
    res = b["timing"]
    out = {q: shifted(res, g, q, cx) for q in ("tplh", "tphl", "trise", "tfall")}
    from .benches.timing import internal_energy
    e = {}
    for edge in ("r", "f"):
        t = [[internal_energy(res[f"lib{i}_{j}"], g["c"][j], V, edge)
              for j in range(len(g["c"]))] for i in range(len(g["tr"]))]
        e[edge] = [[_interp_c(g["c"], row, c + cx) + (cx * V * V if edge == "r" else 0.0) for c in g["c"]]
                   for row in t]
    out["e_r"], out["e_f"] = e["r"], e["f"]
    out.update(cx=cx, driver=drv, clamps=clamps, res=res, bench=b)
    return out


def input_tables(cell, corner):
    """PAD -> Y tables of an input pad cell: series stage into the receiver."""
    s = spec(cell)
    parts = s["parts"]
    sres = [p for p in parts if p == "umb_sres"][0]
    rx = [p for p in parts if p.startswith("umb_rx")][0]
    clamps = [p for p in parts if p not in (sres, rx)]
    g = grids.GRIDS["core_out"]
    V = corner.vdd
    rs, rr = load(sres, corner.name)["timing"], load(rx, corner.name)["timing"]
    m = rr[f"lib{len(g['tr']) // 2}_0"]
    c_rx = max(abs(m["qin_r"]), abs(m["qin_f"])) / V
    link = max(net_c(_rc(cell), "PADI") - net_c(_rc(sres), "PADI") - net_c(_rc(rx), "PAD"), 0.0)
    c1 = c_rx + link
    out = {q: [] for q in ("tplh", "tphl", "trise", "tfall", "e_r", "e_f")}
    for i, tr in enumerate(g["tr"]):
        d1 = {q: _interp_c(g["c"], [rs[f"lib{i}_{j}"][q] for j in range(len(g["c"]))], c1)
              for q in ("tplh", "tphl", "trise", "tfall")}
        rows = {q: [] for q in out}
        for j, c in enumerate(g["c"]):
            col = {q: [rr[f"lib{k}_{j}"][q] for k in range(len(g["tr"]))] for q in ("tplh", "tphl", "trise", "tfall")}
            rows["tplh"].append(d1["tplh"] + _interp_tr(g["tr"], col["tplh"], d1["trise"]))
            rows["tphl"].append(d1["tphl"] + _interp_tr(g["tr"], col["tphl"], d1["tfall"]))
            rows["trise"].append(_interp_tr(g["tr"], col["trise"], d1["trise"]))
            rows["tfall"].append(_interp_tr(g["tr"], col["tfall"], d1["tfall"]))
            from .benches.timing import internal_energy
            for edge, sl in (("r", d1["trise"]), ("f", d1["tfall"])):
                ecol = [internal_energy(rr[f"lib{k}_{j}"], c, V, edge) for k in range(len(g["tr"]))]
                rows[f"e_{edge}"].append(_interp_tr(g["tr"], ecol, sl))
        for q in out:
            out[q].append(rows[q])
    cpad = (sum(load(p, corner.name)["padclamp"]["c_pad"] for p in clamps + [sres])
            + max(net_c(_rc(cell), "PAD") - sum(net_c(_rc(p), "PAD") for p in clamps + [sres]), 0.0))
    leak = rs["dc"], rr["dc"]
    out.update(c1=c1, cpad=cpad, sres=sres, rx=rx, clamps=clamps, leak=leak, rx_bench=load(rx, corner.name))
    return out


def finite(rows):
    return all(math.isfinite(v) for r in rows for v in r)
