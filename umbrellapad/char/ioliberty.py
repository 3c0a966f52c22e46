"""Liberty of the pad cells (umbrellapad.iocells), composed from their parts'
characterization at the same corner.

A pad cell is its parts abutted under a bond pad; its timing is the parts'
timing with the pad cell's own additions on the nets they share:

  output pad (clamp + driver + clamp): A -> PAD is the driver's arc with the
      load it sees: the external load C plus C_x, everything else on PAD:
          C_x = each clamp's large-signal C(PAD) (the charge into PAD over a
                0 -> VDD step, / VDD: its bench, benches.clamp.pad_charges)
              + wiring of the pad cell's PAD net beyond its parts' own
                (extracted: the pad cell's PAD net less the parts' PAD nets).
      Each table value is the driver's at (transition, C + C_x), piecewise
      linear in C between the driver's grid points (past the last point, on
      its last segment); a tri-state pad's enable arcs shift the same way, its
      disable arc is the driver's.  Internal power: the driver's internal
      energy at C + C_x, plus the energy the additions draw from VDD on each
      edge (pad_energy): a clamp's capacitance to VSS is charged from VDD
      through the driver on the rising edge, one to VDD draws its charge from
      VDD on the falling edge (the clamp bench's charges from each rail); the
      wiring is charged on the rising edge.
  input pad (clamp + series stage + receiver): characterized on its own R+C
      netlist (iocells.char_names; input_tables reads it): composing the series
      stage's arc with the receiver's was up to 50 % off the pad cell's own
      netlist on fast PAD edges.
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
    return sum(net_split(netlist, net).values())


def net_split(netlist, net):
    """{other net: F} of the capacitors with one end on `net` (its nodes net, net.tK,
    net.nK), by the net at the other end (its base name)."""
    out = {}
    with open(netlist) as f:
        for ln in f:
            w = ln.split()
            if len(w) == 4 and w[0][0] == "C":
                on = [x == net or x.startswith(net + ".") for x in (w[1], w[2])]
                if any(on) and not all(on):
                    other = (w[2] if on[0] else w[1]).split(".")[0]
                    v = w[3]
                    out[other] = out.get(other, 0.0) + (float(v[:-1]) * 1e-15 if v.endswith("f") else float(v))
    return out


def wire_to(cell, parts, supplies):
    """{supply: F} of the pad cell's PAD wiring beyond its parts' coupled to each supply
    net (the rest of the wiring couples to ground or quiet nets)."""
    mine = net_split(_rc(cell), "PAD")
    theirs = [net_split(_rc(p), "PAD") for p in parts]
    return {s: max(mine.get(s, 0.0) - sum(t.get(s, 0.0) for t in theirs), 0.0) for s in supplies}


def _rc(cell):
    return os.path.join(CELLS, cell, "rc", f"{cell}_rc.spice")


def spec(cell):
    return iocells.load_spec(cell)


def clamp_c(m, V):
    """A pad clamp's large-signal C(PAD) (F) from its bench (benches.clamp.pad_charges)."""
    return (m["q_pad_r"] - m["q_pad_f"]) / (2 * V)


def pad_energy(clamp_res, wire, V, driven, coupled=()):
    """(J on PAD's rising edge, J on its falling edge) that clamps (their padclamp bench
    results: each clamp's own rail at V) and wiring (wire F in all, of which `coupled`
    [(volts, F)] couples to a supply) on a pad cell's PAD draw from the cell's supplies.
    driven: PAD is driven by the cell (an output pad: the driver charges PAD from its
    supply at V); else PAD is driven from outside (an input pad: only the exchange of
    the additions' capacitance to a supply with that supply).  A capacitance C from PAD
    to a supply at Vs takes C * V * Vs back into that supply as PAD rises and draws it
    as PAD falls; one to ground takes C * V^2 from the driver's supply as PAD rises."""
    e_r = sum(m["q_vdd_r"] for m in clamp_res) * V
    e_f = sum(m["q_vdd_f"] for m in clamp_res) * V
    for vs, c in coupled:
        e_r -= c * V * vs
        e_f += c * V * vs
    if driven:
        e_r += sum(m["q_pad_r"] for m in clamp_res) * V + wire * V * V
    return e_r, e_f


def pad_extra(cell, corner):
    """C_x (F) on an output pad cell's PAD beyond its driver, the driver, the clamps,
    and (rise, fall) energies the additions draw from VDD (pad_energy)."""
    s = spec(cell)
    parts = s["parts"]
    drv = [p for p in parts if p.startswith("umb_drv_")][0]
    clamps = [p for p in parts if p != drv]
    V = corner.vdd
    cres = [load(p, corner.name)["padclamp"] for p in clamps]
    cx = sum(clamp_c(m, V) for m in cres)
    wire = max(net_c(_rc(cell), "PAD") - sum(net_c(_rc(p), "PAD") for p in parts), 0.0)
    coupled = [(V, wire_to(cell, parts, ("VDD",))["VDD"])]
    return cx + wire, drv, clamps, pad_energy(cres, wire, V, True, coupled)


def _interp_c(cs, vals, c):
    """Piecewise linear in C through the grid (extended on the last segment)."""
    if c <= cs[0]:
        k = 0
    else:
        k = min(max(j for j in range(len(cs) - 1) if cs[j] <= c), len(cs) - 2)
    u = (c - cs[k]) / (cs[k + 1] - cs[k])
    return vals[k] + u * (vals[k + 1] - vals[k])


def _grid(res, g, q):
    return [[res[f"lib{i}_{j}"][q] for j in range(len(g["c"]))] for i in range(len(g["tr"]))]


def shifted(res, g, q, cx):
    """Table q of a driver's grid, at each load C + cx."""
    t = _grid(res, g, q)
    return [[_interp_c(g["c"], row, c + cx) for c in g["c"]] for row in t]


def output_tables(cell, corner):
    """{'tplh'|'tphl'|'trise'|'tfall'|'e_r'|'e_f': rows, 'cx': F, ...} of an output pad cell."""
    cx, drv, clamps, (ex_r, ex_f) = pad_extra(cell, corner)
    b = load(drv, corner.name)
    g = grids.GRIDS["pad_out"]
    V = corner.vdd
    res = b["timing"]
    out = {q: shifted(res, g, q, cx) for q in ("tplh", "tphl", "trise", "tfall")}
    from .entries import energy_rows
    e = {}
    for edge, ex in (("r", ex_r), ("f", ex_f)):
        e[edge] = [[_interp_c(g["c"], row, c + cx) + ex for c in g["c"]] for row in energy_rows(res, g, V, edge)]
    out["e_r"], out["e_f"] = e["r"], e["f"]
    out.update(cx=cx, driver=drv, clamps=clamps, res=res, bench=b)
    return out


def input_tables(cell, corner):
    """PAD -> Y tables of an input pad cell, from its own characterization (the pad
    cell's R+C netlist in the timing bench: iocells.char_names): rows of tplh, tphl,
    trise, tfall, e_r, e_f (internal energy) over the receivers' grid, cpad (F: the
    input charge at the grid's middle transition, lightest load, / VDD), leak (the DC
    results), rx_bench (the receiver slice's results: its thresholds)."""
    from .entries import energy_rows, input_cap
    s = spec(cell)
    rx = [p for p in s["parts"] if p.startswith("umb_rx")][0]
    g = grids.GRIDS["core_out"]
    V = corner.vdd
    res = load(cell, corner.name)["timing"]
    out = {q: [[res[f"lib{i}_{j}"][q] for j in range(len(g["c"]))] for i in range(len(g["tr"]))]
           for q in ("tplh", "tphl", "trise", "tfall")}
    for e in ("r", "f"):
        out[f"e_{e}"] = energy_rows(res, g, V, e)
    out.update(cpad=input_cap(res, g, V), leak=res["dc"], rx=rx, rx_bench=load(rx, corner.name), res=res)
    return out


def finite(rows):
    return all(math.isfinite(v) for r in rows for v in r)
