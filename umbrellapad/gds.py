"""Write a Layout to GDS with gdstk (the kit's layer numbers from the rule table)."""
import datetime

import gdstk


def write_gds(r, L, path, refs=()):
    """refs: [(cell, x nm, y nm, gds path)]: instances of cells taken, with their
    whole tree, from the GDS files named (the parts of a composed cell)."""
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    have = {}
    for name, _, _, src in refs:
        if name in have:
            continue
        for c in gdstk.read_gds(src).cells:
            if c.name not in have:
                have[c.name] = c
                lib.add(c)
        if name not in have:
            raise ValueError(f"{src}: no cell {name}")
    c = lib.new_cell(L.name)
    for name, x, y, _ in refs:
        c.add(gdstk.Reference(have[name], (x / 1000, y / 1000)))
    for layer in sorted(L.shapes):
        ld, dt = r.layers[layer]
        for (x0, y0, x1, y1) in L.shapes[layer]:
            c.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=ld, datatype=dt))
    for (layer, (x0, y0, x1, y1), name) in L.pins:
        ld, dt = r.layers[layer + "_pin"]
        c.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=ld, datatype=dt))
        lt, tt = r.layers[layer + "_label"]
        c.add(gdstk.Label(name, ((x0 + x1) / 2000, (y0 + y1) / 2000), layer=lt, texttype=tt))
    for (layer, x, y, text) in L.labels:
        lt, tt = r.layers[layer + "_label"]
        c.add(gdstk.Label(text, (x / 1000, y / 1000), layer=lt, texttype=tt))
    lib.write_gds(path, timestamp=datetime.datetime(2026, 1, 1))  # fixed: deterministic output
