"""Search every umbrellapad slice for a copy of any kit cell, at any placement and
in any of the 8 orientations.

  python -m umbrellapad.xor [CELL ...]        # writes build/reports/xor.md

Kit cells: every cell of sky130_fd_sc_hd and of the sky130_fd_io GDS files under
$PDK_ROOT/sky130A/libs.ref (a cell name met in several files is read once).
Compared layers: diff 65/20, poly 66/20, li1 67/20, met1 68/20.

Coverage.  For a kit cell K placed in a slice S by an orientation o (r0 r90 r180
r270 and their mirrors) and an offset t, the coverage of layer L is
    area((o(K_L) + t) AND S_L) / area(K_L)
(the share of the kit cell's drawn area that the slice also draws).  A kit cell
is FOUND in a slice when the coverage of every layer the kit cell uses is
>= THRESHOLD (95 %).  Every kit cell with at least one transistor (a gate,
diff AND poly, of >= MIN_GATE um^2, one minimum 0.42 x 0.15 um device) is
searched, single-transistor cells with a name of their own included (e.g.
sky130_fd_sc_hd__lpflow_bleeder_1, sky130_fd_io__esd_rcclamp_nfetcap), with two
exceptions:
  * a cell without a gate (taps, fills, diodes, metal-only I/O cells) is a few
    rectangles that any guard band holds ("no transistor");
  * a device primitive: one diff island with a gate, in a cell the kit names as
    a device layout (PRIMITIVE: nfet_CDNS_*, pfet_CDNS_*, pTran_CDNS_*,
    hvnTran_CDNS_* ..., sky130_fd_pr__*; 953 cells).  A transistor of a given
    W, L and contact count drawn at the kit's minimum rules is the same
    rectangles whoever draws it, so a primitive matches our fingers of its size
    by construction: searched once (PRIMITIVE matching nothing: 1652 cells,
    24240 placements evaluated, 37 s of CPU against 27 s), 17 of them were
    found in 11 of the 53 slices at 95.5-100 % coverage, no other kit cell in
    any slice.  Such a match says nothing about a copy, so they are counted
    ("device primitives"), not searched; the 16 other single-transistor cells
    are searched.

Candidate placements (anchor voting; no brute-force scan of offsets).  Every
merged polygon edge on the four layers is an anchor with a key (layer,
direction, length) and a point (its start; edges run with the material on
their right).  A placement (o, t) moves a kit edge onto a slice edge with the
same key exactly when t = slice point - o(kit point), so each pair of same-key
edges casts one vote for one (kit cell, o, t).  A copy of the kit cell in the
slice -- planted at any offset on the 1 nm grid (5 nm steps included) and any
orientation -- gets one vote from every edge it keeps; the edges it loses are
only those merged with the slice's own shapes where they touch.  A (o, t) is
evaluated exactly (KLayout region AND and area, the formula above) when it has
>= VOTE_FRAC of the kit cell's edges as votes (and >= VOTE_MIN); besides, the
TOP_N best-voted placements of every slice are evaluated so the report gives
each slice's best coverage.  Edge keys that occur more than CAP times in one
slice (e.g. minimum contact landings) cast no votes; their edges are still in
the kit cell's edge count, so they cannot lower the bar.
Sound prefilter: a kit cell whose area on a layer exceeds the slice's area on
that layer / THRESHOLD cannot be covered and is not flattened or voted for (a
cell's merged area is bounded below by its own shapes' and each child's).
Uses the klayout pip module (klayout.db); the kit's files are only read.
"""
import glob
import os
import re
import sys
import time

import numpy as np
import klayout.db as db

from . import ROOT
from .tools import PDK_ROOT, PDK

LAYERS = (("diff", 65, 20), ("poly", 66, 20), ("li1", 67, 20), ("met1", 68, 20))
DBU = 0.001            # um per database unit of the comparison (1 nm); every file read is brought to it
THRESHOLD = 0.95       # coverage on every layer for "found"
MIN_GATE = 0.42 * 0.15  # um^2: a kit cell is searched when it has at least this much gate (diff AND poly)
# ... and is not a single-device primitive: one diff island with a gate, named as
# the kit names its device layouts (see the module doc)
PRIMITIVE = re.compile(r"^\w*(fet|Tran)_CDNS_\d+$|^sky130_fd_pr__")
VOTE_FRAC = 0.30       # a placement is evaluated when this share of the kit cell's edges vote for it
VOTE_MIN = 4
CAP = 64               # edge keys seen more often than this in one slice cast no votes
TOP_N = 8              # best-voted placements evaluated per slice for the report
REPORT = os.path.join(ROOT, "build", "reports", "xor.md")

# the 8 orientations as KLayout transformations (rotation code, mirror at x before rotation)
ORIENTS = [db.Trans(r, m, 0, 0) for m in (False, True) for r in range(4)]
ORIENT_NAMES = ["r0", "r90", "r180", "r270", "m0", "m45", "m90", "m135"]
DIRS = {(0, 1): 0, (1, 0): 1, (0, -1): 2, (-1, 0): 3}


def kit_gds():
    ref = os.path.join(PDK_ROOT, PDK, "libs.ref")
    files = [os.path.join(ref, "sky130_fd_sc_hd", "gds", "sky130_fd_sc_hd.gds")]
    files += sorted(glob.glob(os.path.join(ref, "sky130_fd_io", "gds", "*.gds")))
    missing = [f for f in files if not os.path.exists(f)]
    if missing or len(files) < 2:
        raise FileNotFoundError(f"kit GDS missing: {missing or ref}")
    return files


def our_gds(cells=None):
    from . import slices
    cells = cells or slices.cell_names()
    out = []
    for c in cells:
        p = os.path.join(ROOT, "build", "cells", c, f"{c}.gds")
        if not os.path.exists(p):
            raise FileNotFoundError(f"{p} missing: build first")
        out.append((c, p))
    return out


# ---------------------------------------------------------------- geometry
def read_layout(path):
    ly = db.Layout()
    ly.read(path)
    if abs(ly.dbu - DBU) > 1e-12:
        ly.dbu = DBU          # scales every shape to the 1 nm grid
    return ly


def layer_regions(ly, cell):
    """Flattened, merged region per compared layer (1 nm units)."""
    out = []
    for _, l, d in LAYERS:
        li = ly.find_layer(l, d)
        out.append(db.Region(cell.begin_shapes_rec(li)).merged() if li is not None else db.Region())
    return out


def edges_of(regions):
    """Merged polygon edges of every layer as an (n, 5) int64 array:
    layer, x1, y1, x2, y2 (material on the right of p1 -> p2).  Non-Manhattan
    edges are left out (they are not anchors; they still count in the area)."""
    rows = []
    for k, r in enumerate(regions):
        for p in r.each():
            for e in p.each_edge():
                if e.p1.x == e.p2.x or e.p1.y == e.p2.y:
                    rows.append((k, e.p1.x, e.p1.y, e.p2.x, e.p2.y))
    return np.array(rows, dtype=np.int64).reshape(-1, 5)


def _matrix(t):
    a = t * db.Point(1, 0)
    b = t * db.Point(0, 1)
    return np.array([[a.x, b.x], [a.y, b.y]], dtype=np.int64)


MATS = [_matrix(t) for t in ORIENTS]


def keyed(edges, orient=0):
    """(keys, points) of the edges after orientation `orient`: key = layer, direction,
    length packed in an int64; point = start of the edge."""
    m = MATS[orient]
    p1 = edges[:, 1:3] @ m.T
    p2 = edges[:, 3:5] @ m.T
    if round(np.linalg.det(m)) < 0:      # a mirror turns the edges round: material back on the right
        p1, p2 = p2, p1
    d = np.sign(p2 - p1)
    dcode = np.select([(d[:, 0] == 0) & (d[:, 1] == 1), (d[:, 0] == 1), (d[:, 1] == -1)], [0, 1, 2], 3)
    length = np.abs(p2 - p1).sum(axis=1)
    keys = ((edges[:, 0] * 4 + dcode) << 40) | length
    return keys, p1


def area(r):
    return r.area() * DBU * DBU


# ---------------------------------------------------------------- the kit
class KitCell:
    def __init__(self, name, src, regions):
        self.name, self.src = name, src
        self.regions = regions
        self.areas = [area(r) for r in regions]
        gates = regions[0] & regions[1]
        self.gate = area(gates)
        self.devices = regions[0].interacting(gates).count()   # diff islands that carry a gate
        self.edges = edges_of(regions)
        self._variants = {}

    def variant(self, o):
        """The cell's regions in orientation o."""
        if o not in self._variants:
            self._variants[o] = [r.transformed(ORIENTS[o]) for r in self.regions]
        return self._variants[o]


class Kit:
    """Every kit cell with at least one transistor but the single-device
    primitives, flattened and merged once.
    area_floor: per cell and layer a lower bound of its merged area (own shapes
    merged, or the largest child's bound), for the sound size prefilter."""

    def __init__(self, files=None, max_area=None):
        t0 = time.time()
        self.files = files or kit_gds()
        self.cells, self.no_gate, self.primitives, self.too_big, self.total = [], [], [], [], 0
        seen = set()
        for path in self.files:
            ly = read_layout(path)
            lis = [ly.find_layer(l, d) for _, l, d in LAYERS]
            floor = {}
            for ci in ly.each_cell_bottom_up():
                c = ly.cell(ci)
                own = [area(db.Region(c.shapes(li)).merged()) if li is not None else 0.0 for li in lis]
                for inst in c.each_inst():
                    ch = floor.get(inst.cell_index, [0.0] * 4)
                    own = [max(a, b) for a, b in zip(own, ch)]
                floor[ci] = own
            for c in ly.each_cell():
                if c.is_ghost_cell() or c.name in seen:
                    continue
                seen.add(c.name)
                self.total += 1
                src = os.path.basename(path)
                if max_area and not fits(floor[c.cell_index()], max_area):
                    self.too_big.append(c.name)
                    continue
                kc = KitCell(c.name, src, layer_regions(ly, c))
                if kc.gate < MIN_GATE - 1e-9:
                    self.no_gate.append(c.name)
                    continue
                if kc.devices < 2 and PRIMITIVE.match(c.name):
                    self.primitives.append(c.name)
                    continue
                self.cells.append(kc)
        self.seconds = time.time() - t0
        # all variants' edges, for the vote join: keys, points, variant id (cell * 8 + o)
        ks, ps, vs = [], [], []
        for i, kc in enumerate(self.cells):
            if not len(kc.edges):
                continue
            for o in range(8):
                k, p = keyed(kc.edges, o)
                ks.append(k)
                ps.append(p)
                vs.append(np.full(len(k), i * 8 + o, dtype=np.int64))
        self.keys = np.concatenate(ks) if ks else np.zeros(0, np.int64)
        self.pts = np.concatenate(ps) if ps else np.zeros((0, 2), np.int64)
        self.var = np.concatenate(vs) if vs else np.zeros(0, np.int64)
        order = np.argsort(self.keys, kind="stable")
        self.keys, self.pts, self.var = self.keys[order], self.pts[order], self.var[order]
        self.n_edges = np.array([len(kc.edges) for kc in self.cells], dtype=np.int64)


# ---------------------------------------------------------------- the search
class Slice:
    def __init__(self, name, path):
        ly = read_layout(path)
        cell = ly.cell(name)
        if cell is None:
            raise ValueError(f"no cell {name} in {path}")
        self.name, self.path = name, path
        self.regions = layer_regions(ly, cell)
        self.areas = [area(r) for r in self.regions]
        keys, pts = keyed(edges_of(self.regions), 0)
        order = np.argsort(keys, kind="stable")
        self.keys, self.pts = keys[order], pts[order]


def found(cov):
    """A placement is a find: its coverage (per layer, None for a layer the kit cell
    does not use) at least THRESHOLD on every layer the kit cell uses."""
    return min(c for c in cov if c is not None) >= THRESHOLD


def fits(kit_areas, slice_areas):
    """The sound size prefilter: a kit cell can be found in a slice only where the
    slice holds at least THRESHOLD of the kit cell's area on every layer."""
    return all(a * THRESHOLD <= s + 1e-9 for a, s in zip(kit_areas, slice_areas))


def coverage(kc, o, t, sl):
    """Per-layer coverage of kit cell kc in orientation o moved by t (nm) in slice sl;
    None for a layer the kit cell does not use."""
    out = []
    for kr, sr, a in zip(kc.variant(o), sl.regions, kc.areas):
        if a <= 0:
            out.append(None)
            continue
        moved = kr.moved(int(t[0]), int(t[1]))
        out.append(area(moved & sr) / a)
    return out


def votes(kit, sl, fitting):
    """Placements (variant, dx, dy, votes) of the kit cells that fit (fitting[i]),
    one vote per pair of same-key edges; one row per distinct placement."""
    uk, first, cnt = np.unique(sl.keys, return_index=True, return_counts=True)
    keep = cnt <= CAP
    uk, first, cnt = uk[keep], first[keep], cnt[keep]
    lo = np.searchsorted(kit.keys, uk, side="left")
    hi = np.searchsorted(kit.keys, uk, side="right")
    nk = hi - lo
    m = nk > 0
    uk, first, cnt, lo, nk = uk[m], first[m], cnt[m], lo[m], nk[m]
    if not len(uk):
        return np.zeros((0, 4), np.int64)
    # every (slice edge, kit edge) pair of one key: slice index first + a, kit index lo + b
    npair = cnt * nk
    g = np.repeat(np.arange(len(uk)), npair)
    j = np.arange(len(g)) - np.repeat(np.cumsum(npair) - npair, npair)
    si = first[g] + j // nk[g]
    ki = lo[g] + j % nk[g]
    var = kit.var[ki]
    ok = fitting[var // 8]
    si, ki, var = si[ok], ki[ok], var[ok]
    d = sl.pts[si] - kit.pts[ki]
    code = (var << 42) | ((d[:, 0] + (1 << 20)) << 21) | (d[:, 1] + (1 << 20))
    u, c = np.unique(code, return_counts=True)
    return np.stack([u >> 42, ((u >> 21) & ((1 << 21) - 1)) - (1 << 20), (u & ((1 << 21) - 1)) - (1 << 20), c],
                    axis=1)


def search(kit, sl):
    """-> dict(best=..., found=[...], evaluated=n, voted=n)"""
    # the kit cell must fit by area (sound: coverage >= THRESHOLD needs it)
    fitting = np.array([fits(kc.areas, sl.areas) for kc in kit.cells], dtype=bool)
    v = votes(kit, sl, fitting)
    res = dict(found=[], best=None, evaluated=0, placements=len(v), fitting=int(fitting.sum()))
    if not len(v):
        return res
    cells = v[:, 0] // 8
    frac = v[:, 3] / kit.n_edges[cells]
    ok = np.ones(len(v), dtype=bool)
    sel = np.nonzero(ok & (frac >= VOTE_FRAC) & (v[:, 3] >= VOTE_MIN))[0]
    top = np.nonzero(ok)[0]
    top = top[np.lexsort((-v[top, 3], -frac[top]))][:TOP_N]
    for i in sorted(set(sel.tolist()) | set(top.tolist())):
        var, dx, dy, n = (int(x) for x in v[i])
        kc, o = kit.cells[var // 8], var % 8
        cov = coverage(kc, o, (dx, dy), sl)
        res["evaluated"] += 1
        worst = min(c for c in cov if c is not None)
        hit = dict(kit=kc.src, cell=kc.name, orient=ORIENT_NAMES[o], offset_um=(dx * DBU, dy * DBU),
                   coverage=worst, layers={n_: c for (n_, _, _), c in zip(LAYERS, cov)}, votes=n,
                   edges=int(kit.n_edges[var // 8]))
        if res["best"] is None or worst > res["best"]["coverage"]:
            res["best"] = hit
        if found(cov):
            res["found"].append(hit)
    return res


def max_areas(sls):
    """Per layer the largest area among the slices (the kit's sound size bound)."""
    return [max(s.areas[k] for s in sls) for k in range(len(LAYERS))] if sls else None


def scan(ours, kit_files=None, kit=None):
    """ours: [(name, gds)] -> dict(results per slice, stats)."""
    t0 = time.time()
    sls = [Slice(n, p) for n, p in ours]
    kit = kit or Kit(kit_files, max_areas(sls))
    t1 = time.time()
    results = {}
    for sl in sls:
        results[sl.name] = search(kit, sl)
    stats = dict(kit_files=len(kit.files), kit_cells=kit.total, searched=len(kit.cells),
                 no_transistor=len(kit.no_gate), primitives=len(kit.primitives), too_big=len(kit.too_big),
                 evaluated=sum(r["evaluated"] for r in results.values()),
                 seconds_kit=round(t1 - t0, 2), seconds_search=round(time.time() - t1, 2),
                 seconds=round(time.time() - t0, 2))
    return dict(results=results, stats=stats, kit=kit)


# ---------------------------------------------------------------- test layouts
def plant(slice_gds, slice_name, kit_gds_path, kit_cell, dst_gds, trans=db.Trans(), nudge=None, keep=None):
    """Write dst_gds: a flat copy of the slice with a flat copy of one kit cell drawn
    into it by trans (a db.Trans, 1 nm units).  nudge=(layer, dt, dx_nm): before
    placing, move one shape of the kit cell on that layer by dx (a near-copy).
    keep=fraction: only the left part of the kit cell (that share of its width) is
    drawn (a partial copy).
    Test input only (written to a temporary folder, never to the repository)."""
    ly = read_layout(slice_gds)
    top = ly.cell(slice_name)
    if top is None:
        raise ValueError(f"no cell {slice_name} in {slice_gds}")
    top.flatten(True)
    k = read_layout(kit_gds_path)
    kc = k.cell(kit_cell)
    if kc is None:
        raise ValueError(f"no cell {kit_cell} in {kit_gds_path}")
    tmp = ly.create_cell("kit_tmp")
    tmp.copy_tree(kc)
    tmp.flatten(True)
    if nudge:
        layer, dt, dx = nudge
        li = ly.find_layer(layer, dt)
        bb = tmp.bbox_per_layer(li)
        inner = [s for s in tmp.shapes(li).each()
                 if s.bbox().left > bb.left + 200 and s.bbox().right < bb.right - 200]
        if not inner:
            raise ValueError(f"{kit_cell} has no inner shape on {layer}/{dt}")
        tmp.shapes(li).transform(inner[0], db.Trans(dx, 0))
    if keep is not None:
        bb = tmp.bbox()
        win = db.Region(db.Box(bb.left, bb.bottom, bb.left + round(bb.width() * keep), bb.top))
        for li in ly.layer_indexes():
            part = db.Region(tmp.shapes(li)) & win
            tmp.shapes(li).clear()
            tmp.shapes(li).insert(part)
    top.insert(db.CellInstArray(tmp.cell_index(), trans))
    top.flatten(True)
    ly.write(dst_gds)
    return dst_gds


def few_rectangles(dst_gds, name, kit_gds_path, kit_cell, n=1):
    """Write dst_gds: a cell made of the li1 / met1 landings of n contacts of a kit
    cell with the diff under them (a cell that shares only a few rectangles with the
    kit cell; it must not be found)."""
    k = read_layout(kit_gds_path)
    kc = k.cell(kit_cell)
    if kc is None:
        raise ValueError(f"no cell {kit_cell} in {kit_gds_path}")
    ly = db.Layout()
    ly.dbu = DBU
    top = ly.create_cell(name)
    mcon = k.find_layer(67, 44)
    cons = sorted((s.bbox() for s in db.Region(kc.begin_shapes_rec(mcon)).each()),
                  key=lambda b: (b.left, b.bottom))[:n]
    for _, l, d in LAYERS:
        li = k.find_layer(l, d)
        reg = db.Region(kc.begin_shapes_rec(li))
        for b in cons:
            # the shapes of that layer around the contact, cut to a 0.5 um window
            top.shapes(ly.layer(l, d)).insert(reg & db.Region(b.enlarged(165, 165)))
    ly.write(dst_gds)
    return dst_gds


# ---------------------------------------------------------------- report
def fmt_hit(h, r=None):
    if not h:
        why = "no searched kit cell fits by area (the slice draws too little diff / poly)" \
            if r is not None and not r.get("fitting") else "no placement voted for"
        return "-", why
    lay = ", ".join(f"{k} {v * 100:.1f}" for k, v in h["layers"].items() if v is not None)
    return (f"{h['coverage'] * 100:.1f} %",
            f"{h['cell']} ({h['kit']}) {h['orient']} at ({h['offset_um'][0]:.3f}, {h['offset_um'][1]:.3f}) um; "
            f"{lay}; {h['votes']}/{h['edges']} edge votes")


def write_report(res, path=REPORT):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    s = res["stats"]
    tmp = path + ".tmp"
    with open(tmp, "w") as f:
        f.write("# Kit-copy search: every slice against every kit cell\n\n")
        f.write(f"Layers {', '.join(f'{n} {l}/{d}' for n, l, d in LAYERS)}; any offset, 8 orientations. "
                f"A kit cell is found when the slice covers >= {THRESHOLD * 100:.0f} % of its area on every "
                f"layer it uses (umbrellapad/xor.py explains the anchor voting).\n\n"
                f"{s['kit_files']} kit GDS files, {s['kit_cells']} kit cells: {s['searched']} searched, "
                f"{s['no_transistor']} without a transistor (gate < {MIN_GATE:.3f} um^2), {s['primitives']} device "
                f"primitives (one diff island with a gate in a cell named as a device layout: they match our "
                f"fingers of their size by construction, umbrellapad/xor.py), {s['too_big']} larger "
                f"by area than every slice.  {s['evaluated']} placements evaluated exactly.  "
                f"Time: {s['seconds_kit']} s reading the kit and slices, {s['seconds_search']} s search.\n\n")
        f.write("Best coverage: the best of the placements evaluated for the slice (all with enough votes "
                f"and its {TOP_N} best-voted ones).\n\n")
        f.write("| slice | found (>= threshold) | best coverage | best kit cell, orientation, offset, per-layer %, votes |\n"
                "|---|---|---|---|\n")
        for name, r in res["results"].items():
            cov, where = fmt_hit(r["best"], r)
            found = ", ".join(sorted({h["cell"] for h in r["found"]})) or "none"
            f.write(f"| {name} | {found} | {cov} | {where} |\n")
    os.replace(tmp, path)
    return path


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    res = scan(our_gds(argv or None))
    write_report(res)
    print(res["stats"])
    bad = 0
    for name, r in res["results"].items():
        cov, where = fmt_hit(r["best"], r)
        found = ", ".join(sorted({h["cell"] for h in r["found"]})) or "none"
        print(f"{name}: found {found}; best {cov} {where}")
        bad += bool(r["found"])
    print(f"report: {os.path.relpath(REPORT, ROOT)}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
