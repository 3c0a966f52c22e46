"""Supply nets of a merged ring, one node each in the layout itself (not by name).

Magic extracts hierarchically, and in every cell it declares the labels of one
name as one port: a 3.3 V slice's two VCCD straps (the core and the rx n-well
bands) are two unconnected nodes in the slice, and the slice's netlist still has
one VCCD pin; a pad cell's own labels (its straps, a supply pad's bond pad) lie on
pieces the cell joins only through its parts, which Magic's per-cell label check
does not see ("Label "VCCD" attached to more than one unconnected node", about
180 warnings in the mixed ring, 5 in the 1.8 V ring).  So the extracted netlist
joins same-named pieces whether or not the layout does, and LVS cannot see an
open between them (a supply pad whose column no longer reaches its strap passes
LVS: `damage`, below).  This check reads the merged GDS flat with KLayout and
joins shapes only where they touch through the conductor stack (tap, poly
outside poly resistors, licon, li1, mcon, met1, via, ..., met5; not the n-well
or the substrate, so a join has to be metal); then every label of a supply
name, at any level of the hierarchy (straps of every slice and pad cell, bond
pads of the supply pads, the die pins), and the core's std-cell VPWR / VGND
labels (taken as the core supply they are routed to) must lie on one node per
supply, and no node may carry two supply names.

  python -m umbrellapad.ringnets GDS TOP [--hv]
"""
import collections
import os
import sys
import time

import klayout.db as db

from .config import Rules

STACK = ("poly", "licon1", "li1", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4", "via4", "met5")
# the layers a label may sit on (its conductor) and the datatypes texts are written on
LABELLED = ("li1", "met1", "met2", "met3", "met4", "met5")
TEXT_DATATYPES = (5, 16, 20)
PIN_DATATYPE = 16               # pin shapes are conductor too (the DEF's die pins, the cells' pins)
SUPPLIES = {"lv": ("VDD", "VSS"), "hv": ("VCCD", "VDDIO", "VSSD", "VSSIO")}
# the core's sky130_fd_sc_hd cells: their supply labels and the ring net they are routed to
CORE = {"lv": {"VPWR": "VDD", "VGND": "VSS"}, "hv": {"VPWR": "VCCD", "VGND": "VSSD"}}


def connectivity(ly, top, rules):
    """(LayoutToNetlist over a flat copy, {layer name: its l2n layer}) of the conductor stack."""
    flat = db.Layout()
    flat.dbu = ly.dbu
    ft = flat.create_cell(top.name)

    def region(name, datatypes=(None,)):
        reg = db.Region()
        for dt in datatypes:
            ln, d = rules.layers[name]
            li = ly.find_layer(ln, d if dt is None else dt)
            if li is not None:
                reg += db.Region(top.begin_shapes_rec(li))
        return reg

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(flat, ft, []))
    L = {}
    for k, name in enumerate(("tap",) + STACK):
        reg = region(name, (None, PIN_DATATYPE) if name in LABELLED else (None,))
        if name == "poly":
            reg -= region("polyres")            # a poly resistor's body is not a wire
        li = flat.layer(k + 1, 0)
        ft.shapes(li).insert(reg)
        L[name] = l2n.make_layer(li, name)
    for r in L.values():
        l2n.connect(r)
    for a, b in zip(STACK, STACK[1:]):
        l2n.connect(L[a], L[b])
    l2n.connect(L["tap"], L["licon1"])
    l2n.extract_netlist()
    return l2n, L


def labels(ly, top, rules, names):
    """[(text, layer name, x, y (dbu, top), cell name)] of every text in `names` at any level."""
    out = []
    for name in LABELLED:
        ln = rules.layers[name][0]
        for dt in TEXT_DATATYPES:
            li = ly.find_layer(ln, dt)
            if li is None:
                continue
            it = top.begin_shapes_rec(li)
            while not it.at_end():
                sh = it.shape()
                if sh.is_text() and sh.text_string in names:
                    p = (it.trans() * sh.text.trans).disp
                    out.append((sh.text_string, name, p.x, p.y, it.cell().name))
                it.next()
    return out


def _node_text(labs, top_name):
    cells = collections.Counter(c for _, c in labs)
    die = [w for w, c in labs if c == top_name]
    return (f"{len(labs)} label(s)" + (f" with the die pin ({die[0]})" if die else "") + " in "
            + ", ".join(f"{c} ({cells[c]})" for c in sorted(cells, key=lambda c: (not c.startswith("umb_"), -cells[c], c))[:4])
            + (", ..." if len(cells) > 4 else "")
            + f", e.g. {labs[0][0]}")


def check(gds, top_name, family):
    """-> dict(nodes={supply: number of nodes its labels lie on}, fails=[...], labels=n, seconds)."""
    t0 = time.time()
    rules = Rules()
    ly = db.Layout()
    ly.read(gds)
    top = ly.cell(top_name)
    if top is None:
        raise ValueError(f"{gds}: no cell {top_name}")
    sup, core = SUPPLIES[family], CORE[family]
    l2n, L = connectivity(ly, top, rules)
    on = collections.defaultdict(lambda: collections.defaultdict(list))      # supply -> node -> [label]
    fails = []
    labs = labels(ly, top, rules, set(sup) | set(core))
    for text, layer, x, y, cell in labs:
        net = l2n.probe_net(L[layer], db.Point(x, y))
        where = f"{text} on {layer} at ({x * ly.dbu:.2f}, {y * ly.dbu:.2f}) um in {cell}"
        if net is None:
            fails.append(f"label {where} lies on no {layer} shape")
            continue
        on[core.get(text, text)][net.cluster_id].append((where, cell))
    for s in sup:
        if s not in on:
            fails.append(f"{s}: no label of it in {top_name}")
            continue
        nodes = on[s]
        if len(nodes) > 1:
            # the node of the die pin (a label of the top cell) first; each node by the cells its labels are in
            order = sorted(nodes, key=lambda n: (not any(c == top_name for *_, c in nodes[n]), -len(nodes[n])))
            fails.append(f"{s} is {len(nodes)} nodes in the layout (joined by name only): "
                         + "; ".join(_node_text(nodes[n], top_name) for n in order))
    for i, a in enumerate(sup):
        for b in sup[i + 1:]:
            both = set(on.get(a, {})) & set(on.get(b, {}))
            if both:
                n = both.pop()
                fails.append(f"{a} and {b} are one node (short): {on[a][n][0][0]}; {on[b][n][0][0]}")
    return dict(nodes={s: len(on.get(s, {})) for s in sup}, labels=len(labs), fails=fails,
                seconds=round(time.time() - t0, 1))


def main(argv=None):
    import argparse
    ap = argparse.ArgumentParser(prog="umbrellapad.ringnets")
    ap.add_argument("gds")
    ap.add_argument("top")
    ap.add_argument("--hv", action="store_true", help="the mixed ring's supplies (VCCD, VDDIO, VSSD, VSSIO)")
    a = ap.parse_args(argv)
    r = check(a.gds, a.top, "hv" if a.hv else "lv")
    print(f"{os.path.basename(a.gds)}: " + ", ".join(f"{s} {n} node(s)" for s, n in r["nodes"].items())
          + f" ({r['labels']} labels, {r['seconds']} s)")
    for f in r["fails"]:
        print(f"  FAIL {f}")
    return 1 if r["fails"] else 0


if __name__ == "__main__":
    sys.exit(main())
