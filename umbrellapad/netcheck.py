"""Net check of the slices without devices (spacers, supply slices, corners),
in the 1.8 V template (VDD / VSS) and the 3.3 V template (VDDIO / VSSIO / VCCD /
VSSD on seven straps).

netgen has nothing to compare in a cell without devices ("has no elements and/or
nodes. Not checked."), so these slices are not LVS-checked; they are checked for
what they are, on the sign-off GDS (KLayout connectivity, klayout.db
LayoutToNetlist) and on Magic's extraction of it:

  devices   Magic's extracted netlist holds no device, and the GDS draws no diff,
            poly, diode, resistor or other device layer (only the layers in ALLOWED,
            and the thick-oxide marker of a template whose regions use one)
  taps      every tap is under nsdm (n-tap, joins its n-well) or psdm (p-tap,
            joins the substrate)
  straps    every met3 strap where the template puts it (frames / template) is
            drawn in full (strap rectangle minus met3 is empty), reaches its ends
            (the two side edges of a row slice; the east and the north arm end of
            each L of a corner) and is one net from end to end
  labels    exactly the CDL's pins are labelled; each label lies on a shape of its
            layer, on a net that holds a strap of its name; all nets of one name
            are one net where the template has one strap of that name and in the
            supply slice of that name (its column joins the straps); elsewhere
            the straps of one name (3.3 V: VCCD on two, VSSIO on three; the
            VSSIO ones meet in the substrate through the p+ bands) may be
            separate nets, which the row's supply slices join
  distinct  the nets of different names are different (no short)
  nothing else   every net of the cell carries a pin label (no other net)

  python -m umbrellapad.netcheck CELL [GDS]     # prints the verdict
"""
import os
import sys
import time

import klayout.db as db

from . import ROOT, slices
from .config import Rules, Template

# the layers a device-less slice may draw (everything else is a device or a stray)
ALLOWED = ("nwell", "tap", "licon1", "li1", "li1_label", "li1_pin", "mcon", "met1", "met1_label", "met1_pin",
           "via", "met2", "met2_label", "met2_pin", "via2", "met3", "met3_label", "met3_pin", "nsdm", "psdm",
           "prbndry")
CONDUCTORS = ("li1", "met1", "met2", "met3")
VERDICT_OK = "nets ok"


def expected_straps(cell, width, tpl):
    """{net: [strap]}, strap = [(rect nm, [(end point nm), ...]), ...]: the
    template's met3 straps of the slice (every part of one strap must be one net)
    and the points where each reaches the cell edge (1 nm inside).  A row slice's
    strap is one rectangle reaching both side edges; a corner's is an L, one arm
    reaching the east edge, one the north edge."""
    from .frames import corner_straps
    out = {}
    if slices_kind(cell) == "corner":
        H = tpl.height
        for net, (east, north) in corner_straps(tpl):
            ye = (east[1] + east[3]) // 2
            xn = (north[0] + north[2]) // 2
            out.setdefault(net, []).append([(east, [(H - 1, ye)]), (north, [(xn, H - 1)])])
        return out
    for net, y0, w in tpl.straps:
        yc = y0 + w // 2
        out.setdefault(net, []).append([((0, y0, width, y0 + w), [(1, yc), (width - 1, yc)])])
    return out


def joined_names(cell, tpl):
    """The supply names whose straps must be one net in this slice: a name with
    one strap in the template, and the net a supply slice brings out."""
    import collections
    n = collections.Counter(net for net, _, _ in tpl.straps)
    out = {net for net, k in n.items() if k == 1}
    spec = _slice_toml(cell)
    kind = spec.get("kind")
    if kind in ("vdd", "vss"):
        out.add(kind.upper())
    elif kind == "supply":
        out.add(spec.get("net"))
    return out


def template_of(cell, rules):
    """The template a slice is drawn in (the 1.8 V slice or a region template)."""
    from .config import load_template
    tn = slices.template_name(cell)
    return Template(rules=rules) if tn == "slice" else load_template(tn, rules)


def _slice_toml(cell):
    import tomllib
    p = os.path.join(slices.cell_dir(cell), "slice.toml")
    if not os.path.exists(p):
        return {}
    with open(p, "rb") as f:
        return tomllib.load(f).get("slice", {})


def slices_kind(cell):
    return _slice_toml(cell).get("kind")


def magic_devices(spice, cell):
    """Device lines (X / M / R / C / D / Q) inside .subckt cell of Magic's netlist."""
    out, inside = [], False
    with open(spice) as f:
        lines = f.read().splitlines()
    for ln in lines:
        w = ln.split()
        if not w:
            continue
        if w[0].lower() == ".subckt":
            inside = len(w) > 1 and w[1] == cell
        elif w[0].lower() == ".ends":
            inside = False
        elif inside and w[0][0].upper() in "XMRCDQ":
            out.append(ln.strip())
    return out


def check(gds, cell, spice=None, width=None, pins=None, rules=None, tpl=None):
    """-> dict(net_check=VERDICT_OK or "FAIL", net_errors=[...], nets={...}, t_net=s).
    spice: Magic's extracted netlist of the same layout (its devices are counted);
    width: the slice width in nm (default: the GDS boundary); pins: the CDL's pins."""
    t0 = time.time()
    r = rules or Rules()
    t = tpl or template_of(cell, r)
    err = []
    ly = db.Layout()
    ly.read(gds)
    top = ly.cell(cell)
    if top is None:
        raise ValueError(f"{gds}: no cell {cell}")
    if abs(ly.dbu - 0.001) > 1e-12:
        raise ValueError(f"{gds}: database unit {ly.dbu}, expected 0.001")
    if pins is None:
        from .cdl import subckt_pins
        pins = subckt_pins(os.path.join(slices.cell_dir(cell), f"{cell}.cdl"), cell)
    bb = db.Region(top.begin_shapes_rec(ly.find_layer(*r.layers["prbndry"]))).bbox() \
        if ly.find_layer(*r.layers["prbndry"]) is not None else top.bbox()
    W = width if width is not None else bb.width()

    # ---- devices: Magic's netlist, and no layer outside ALLOWED
    if spice is not None:
        devs = magic_devices(spice, cell)
        if devs:
            err.append(f"Magic extracted {len(devs)} device(s): {devs[:3]}")
    allowed = {tuple(r.layers[n]) for n in ALLOWED}
    for reg in getattr(t, "regions", []):
        mk = r.flavour(reg.flavour).marker
        if mk:
            allowed.add(tuple(r.layers[mk]))     # hvi: the thick-oxide region marker
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        if (info.layer, info.datatype) in allowed:
            continue
        if not top.bbox_per_layer(li).empty():
            err.append(f"layer {info.layer}/{info.datatype} drawn (a device-less slice draws only "
                       f"{', '.join(ALLOWED)})")

    # ---- connectivity (KLayout): tap -> n-well or substrate, contacts and vias up to met3
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))

    def layer(name):
        li = ly.find_layer(*r.layers[name])
        if li is None:
            li = ly.layer(*r.layers[name])     # an empty layer keeps the connections uniform
        return l2n.make_layer(li, name)

    def text(name):
        li = ly.find_layer(*r.layers[name])
        if li is None:
            li = ly.layer(*r.layers[name])
        return l2n.make_text_layer(li, name)

    nwell, tap, nsdm, psdm = layer("nwell"), layer("tap"), layer("nsdm"), layer("psdm")
    ntap, ptap = tap & nsdm, tap & psdm
    bare = tap - nsdm - psdm
    if not bare.is_empty():
        err.append(f"tap without nsdm / psdm at {[str(p.bbox()) for p in bare.each()][:3]}")
    l2n.register(ntap, "ntap")
    l2n.register(ptap, "ptap")
    stack = [("licon1", None), ("li1", "li1_label"), ("mcon", None), ("met1", "met1_label"), ("via", None),
             ("met2", "met2_label"), ("via2", None), ("met3", "met3_label")]
    L = {n: layer(n) for n, _ in stack}
    T = {lb: text(lb) for _, lb in stack if lb}
    for reg in [nwell, ntap, ptap] + list(L.values()):
        l2n.connect(reg)
    l2n.connect(nwell, ntap)
    l2n.connect_global(ptap, "SUBSTRATE")
    l2n.connect(ntap, L["licon1"])
    l2n.connect(ptap, L["licon1"])
    names = [n for n, _ in stack]
    for a, b in zip(names, names[1:]):
        l2n.connect(L[a], L[b])
    for n, lb in stack:
        if lb:
            l2n.connect(L[n], T[lb])
    l2n.extract_netlist()
    circ = l2n.netlist().circuit_by_name(cell)
    if circ is None:
        raise ValueError(f"{gds}: KLayout built no circuit {cell}")

    def net_at(name, x, y):
        n = l2n.probe_net(L[name], db.Point(x, y))
        return n.cluster_id if n is not None else None

    # ---- labels: the CDL's pins, each on a shape of its layer, one net per name
    lab_net = {}
    for n, lb in stack:
        if not lb:
            continue
        li = ly.find_layer(*r.layers[lb])
        if li is None:
            continue
        for it in top.begin_shapes_rec(li).each():
            sh = it.shape()
            if not sh.is_text():
                continue
            p = it.trans() * sh.text.trans.disp
            nid = net_at(n, p.x, p.y)
            if nid is None:
                err.append(f"label {sh.text_string} at ({p.x}, {p.y}) nm on {lb} lies on no {n} shape")
                continue
            lab_net.setdefault(sh.text_string, set()).add(nid)
    if sorted(lab_net) != sorted(pins):
        err.append(f"labels {sorted(lab_net)} on shapes, the CDL's pins are {sorted(pins)}")

    # ---- straps: drawn in full, reaching the edges, each one net edge to edge
    met3 = db.Region(top.begin_shapes_rec(ly.find_layer(*r.layers["met3"]))) \
        if ly.find_layer(*r.layers["met3"]) is not None else db.Region()
    straps = expected_straps(cell, W, t)
    strap_nets = {}                 # name -> [net id of each strap]
    for name, group in straps.items():
        for parts in group:
            ids = set()
            for rect, ends in parts:
                gap = db.Region(db.Box(*rect)) - met3
                if not gap.is_empty():
                    err.append(f"{name} met3 strap {rect} not drawn in full: missing {gap.area() / 1e6:.3f} um^2 "
                               f"at {[str(p.bbox()) for p in gap.each()][:3]}")
                for (x, y) in ends:
                    nid = net_at("met3", x, y)
                    if nid is None:
                        err.append(f"{name} strap does not reach the edge at ({x}, {y}) nm")
                    else:
                        ids.add(nid)
            if len(ids) > 1:
                err.append(f"the {name} strap {parts[0][0]}'s ends are on {len(ids)} nets (strap not continuous)")
            if len(ids) == 1:
                nid = ids.pop()
                strap_nets.setdefault(name, []).append(nid)
                if nid not in lab_net.get(name, ()):
                    err.append(f"the {name} strap {parts[0][0]} is not on a {name} label's net")

    # ---- labels on straps: a label's net holds a strap of its name; the straps of
    # one name are one net where the template has one strap of that name, and in
    # the supply slice of that name (its column joins them); elsewhere a net with
    # several straps (the 3.3 V VCCD and VSSIO) may run them as separate nets that
    # the supply slices of the row join
    joins = joined_names(cell, t)
    for name, ids in lab_net.items():
        off = ids - set(strap_nets.get(name, ()))
        if off and name in straps:
            err.append(f"{len(off)} net(s) labelled {name} hold no {name} strap")
        if len(ids) > 1 and name in joins:
            err.append(f"the labels {name} lie on {len(ids)} different nets")

    # ---- the supplies distinct (VDD / VSS; VDDIO / VSSIO / VCCD / VSSD)
    pinned = sorted(lab_net)
    for i, a in enumerate(pinned):
        for b in pinned[i + 1:]:
            if lab_net[a] & lab_net[b]:
                err.append(f"{a} and {b} are one net (short)")
    # ---- nothing else: every net is a labelled one
    nets = {}
    for n in circ.each_net():
        nets[n.cluster_id] = n.expanded_name()
    labelled = set().union(*lab_net.values()) if lab_net else set()
    others = [nm for cid, nm in nets.items() if cid not in labelled]
    if others:
        err.append(f"{len(others)} net(s) besides the pins: {others[:5]}")
    for sc in circ.each_subcircuit():
        err.append(f"subcircuit {sc.expanded_name()} in a device-less slice")
    return dict(net_check=VERDICT_OK if not err else "FAIL", net_errors=err,
                nets={k: sorted(v) for k, v in lab_net.items()}, n_nets=len(nets),
                t_net=round(time.time() - t0, 3))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        print(__doc__)
        return 2
    cell = argv[0]
    gds = argv[1] if len(argv) > 1 else os.path.join(ROOT, "build", "cells", cell, f"{cell}.gds")
    res = check(gds, cell)
    print(f"{cell}: {res['net_check']} ({res['n_nets']} nets, {res['t_net']} s)")
    for e in res["net_errors"]:
        print("  " + e)
    return 0 if res["net_check"] == VERDICT_OK else 1


if __name__ == "__main__":
    sys.exit(main())
