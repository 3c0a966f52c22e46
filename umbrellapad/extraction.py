"""Extraction settled: the flow's Magic R+C netlist against an independent extractor.

  python -m umbrellapad.extraction [--cell CELL]     reports/extraction.md (make extraction)

Three views of one layout:
  * the flow's R+C netlist (flow.rc_extract: extresist on every net, each
    capacitance once), build/cells/<cell>/rc/<cell>_rc.spice;
  * Magic's plain C extraction of the same .mag (no resistance);
  * KLayout-PEX (KPEX, its 2.5D analytical engine on the GDS, installed in
    .venv-pex), in CC mode for capacitance and RC mode for the resistance networks.
The per-net total capacitance of the R+C netlist must agree with KPEX within
BOUND (check(); tests/test_extraction.py); a hand calculation on two simple
structures (a met1 line and plate over substrate, an nfet's poly gate) ties both
extractors to the kit's coefficients in sky130A.tech.

Substrate: Magic names the p-substrate after the net that taps it (VSS in every
driver); KPEX keeps it apart (VSUBS in CC mode, sky130_gnd in RC mode).  Both are
read as VSS here, so "C to VSS" is to VSS wiring plus the substrate."""
import argparse
import os
import re
import shutil
import subprocess
import sys
import time

from . import ROOT, tools

PEX_VENV = os.path.join(ROOT, ".venv-pex")
KPEX = os.path.join(PEX_VENV, "bin", "kpex")
OUT = os.path.join(ROOT, "build", "extraction")
REPORT = os.path.join(ROOT, "reports", "extraction.md")
CELL = "umb_drv_sf_x1"          # the driver of the report
CI_CELLS = ("umb_drv_sf_x1", "umb_drv_sym_x4")    # what the test compares (a small and a big driver)
SUBSTRATE = {"VSUBS", "sky130_gnd"}
SUPPLY_PAIR = ("VDD", "VSS")

# Per-net total capacitance: |Magic R+C - KPEX compared| / KPEX compared <= BOUND
# on every net, leaving out the VDD-VSS pair (the n-well junction, which only
# Magic extracts).  KPEX compared (kpex_caps(..., poly_sidewall=False)) differs
# from KPEX as written in two terms, both shown in reports/extraction.md:
#  - its sidewall capacitors at the kit's coefficient: KPEX 0.6 halves it once
#    more than its per-edge split, a change made to follow Magic 8.3.679; the
#    Magic here (8.3.629) uses the coefficient as the kit states it; on a met1
#    pair Magic's coupling is within 7 % of the kit's OpenRCX table and -26 ..
#    +16 % of a FastCap2 solve, KPEX's 0.4 .. 0.6 of them (the report);
#  - no poly sidewall: KPEX couples neighbouring gate fingers across the
#    diffusion between them, which Magic does not model (its gate is a device
#    type, not poly).
# Why 0.20: both extractors reproduce the kit's area, fringe and sidewall
# coefficients exactly on isolated structures; what is left is how each shields
# fringe fields and splits overlap near other shapes.  Over every net of the
# drivers and receivers that residue is -12 % .. +10 % (reports/extraction.md,
# "All slices"; the input net A +5..+10 %, gate nets down to -12 %), over the
# clamps and the series resistor down to -18 %; 0.20 leaves room for layout
# changes of that kind.  The faults the check is for are far outside it: one
# net's capacitance doubled is +100 %, and extresist's capacitors as it writes
# them put +58 % and more on the driver's signal nets.  (The diode clamp is
# outside the comparison: KPEX's LVS takes one of its two diodes as a device
# and counts the other's diffusion as wiring.)
BOUND = 0.20


class ExtractionError(Exception):
    pass


# ---------------------------------------------------------------- runs
def kpex(gds, cell, out, mode="CC", threads=2):
    """Run KPEX's 2.5D engine (through kpex_sidewall, which records its sidewall
    capacitors); returns (netlist path, sidewall json path, seconds)."""
    if not os.path.exists(KPEX):
        raise ExtractionError(f"{KPEX} missing: `make .venv-pex/bin/kpex` creates the KPEX venv "
                              "(Python 3.12, klayout-pex from PyPI)")
    shutil.rmtree(out, ignore_errors=True)
    os.makedirs(out)
    env = dict(os.environ, PDK_ROOT=tools.PDK_ROOT, PDK=tools.PDK)
    t0 = time.time()
    log = os.path.join(out, "kpex.log")
    sw = os.path.abspath(os.path.join(out, "sidewall.json"))
    with open(log, "w") as f:
        rc = subprocess.run([os.path.join(PEX_VENV, "bin", "python"), os.path.join(ROOT, "umbrellapad", "kpex_sidewall.py"),
                             sw, "extract", "--pdk", "sky130A", "--gds", os.path.abspath(gds), "--cell", cell,
                             "--2.5D", "--mode", mode, "--threads", str(threads), "--out-dir", "run",
                             "--tool-version-checks", "warn"],
                            cwd=out, stdout=f, stderr=subprocess.STDOUT, env=env, timeout=1800).returncode
    net = os.path.join(out, "run", f"{cell}__{cell}", f"{cell}_k25d_pex_netlist.spice")
    if rc != 0 or not os.path.exists(net) or not os.path.exists(sw):
        raise ExtractionError(f"kpex {mode} on {cell} failed (rc={rc}); see {log}")
    return net, sw, time.time() - t0


def kpex_caps(netlist, sidewall=None, poly_sidewall=True):
    """{(net, net): fF} of a KPEX netlist.  With its sidewall record: every
    sidewall capacitor counted once more (the kit's coefficient as the kit
    states it; KPEX 0.6 halves it), and with poly_sidewall=False KPEX's poly
    sidewall capacitors taken out (gate to gate across the diffusion between
    fingers, which Magic's tech does not model: its gate is a device type, not
    poly).  That is the KPEX the check compares with (KPEX_COMPARED)."""
    import json
    cc = caps(read_spice(netlist)[0], kpex_net)
    if sidewall:
        with open(sidewall) as f:
            recs = json.load(f)
        for r in recs:
            k = tuple(sorted((kpex_net(r["net1"]), kpex_net(r["net2"]))))
            cc[k] = cc.get(k, 0.0) + (r["fF"] if poly_sidewall or r["layer"] != "poly" else -r["fF"])
    return cc



MAGIC_C = """load {cell}
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o {cell}_c.spice
quit -noprompt
"""


def magic_c(mag, cell, out):
    """Magic's plain capacitance extraction (no resistance) of a .mag; (netlist, s)."""
    shutil.rmtree(out, ignore_errors=True)
    os.makedirs(out)
    shutil.copy(mag, out)
    t0 = time.time()
    tools.magic(MAGIC_C.format(cell=cell), out, "magic_c")
    net = os.path.join(out, f"{cell}_c.spice")
    if not os.path.exists(net):
        raise ExtractionError(f"magic wrote no C netlist for {cell}; see {out}/magic_c.log")
    return net, time.time() - t0


def magic_rc(mag, cell, out, caps_once=True):
    """The flow's R+C extraction (flow.rc_extract) into out; caps_once=False keeps
    Magic's own capacitors (the fault the check is for).  (netlist, s)."""
    from . import flow
    shutil.rmtree(out, ignore_errors=True)
    os.makedirs(out)
    t0 = time.time()
    flow.rc_extract(cell, os.path.dirname(mag), out, caps_once=caps_once)
    net = os.path.join(out, f"{cell}_rc.spice")
    flow.canonical_netlist(net)
    return net, time.time() - t0


# ---------------------------------------------------------------- netlists
def read_spice(path):
    """(elements, devices): elements [(kind 'R'/'C', a, b, value in ohm / fF)],
    devices [(name, [terminal nodes], model)] of the first subcircuit."""
    lines = []
    with open(path) as f:
        text = f.read().splitlines()
    for ln in text:
        if ln.startswith("+") and lines:
            lines[-1] += " " + ln[1:].strip()
        else:
            lines.append(ln)
    els, devs = [], []
    for k, ln in enumerate(lines, 1):
        w = ln.split()
        if not w or w[0].startswith("*") or w[0].startswith("."):
            continue
        kind = w[0][0].upper()
        if kind in "RC":
            if len(w) < 4:
                raise ExtractionError(f"{path}:{k}: element {w[0]} has no value")
            v = _value(w[3], path, k)
            els.append((kind, w[1], w[2], v * 1e15 if kind == "C" else v))
        elif kind == "X":
            model = next((t for t in w[1:] if "=" not in t and "sky130_fd_pr__" in t), None)
            if model is None:
                raise ExtractionError(f"{path}:{k}: device {w[0]} names no kit model")
            devs.append((w[0], w[1:w.index(model)], model))
    return els, devs


_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "a": 1e-18}


def _value(tok, path, k):
    m = re.match(r"^([-+0-9.eE]+)([a-zA-Z]*)$", tok)
    if not m:
        raise ExtractionError(f"{path}:{k}: value {tok!r} is not a number")
    v, suf = float(m.group(1)), m.group(2).lower()
    if suf.startswith("meg"):
        return v * 1e6
    if suf and suf[0] in _SCALE:
        return v * _SCALE[suf[0]]
    return v


def magic_net(node):
    """Magic's extresist nodes: NET, NET.tK (device terminals), NET.nK."""
    m = re.match(r"^(.*)\.[tn]\d+$", node)
    return m.group(1) if m else node


def kpex_net(node):
    """KPEX nodes: NET, NET.$K.layer, NET.PK.layer; the substrate is VSS (see module doc)."""
    n = node.split(".", 1)[0]
    return "VSS" if n in SUBSTRATE else n


def caps(els, netof):
    """{(net a, net b) sorted: fF} summed; a capacitor within one net is kept as (n, n)."""
    out = {}
    for kind, a, b, v in els:
        if kind != "C":
            continue
        k = tuple(sorted((netof(a), netof(b))))
        out[k] = out.get(k, 0.0) + v
    return out


def net_totals(cc, skip_supply_pair=True):
    """{net: total C to every other net}; with skip_supply_pair the VDD-VSS capacitor
    (n-well junction) is left out of both."""
    tot = {}
    for (a, b), v in cc.items():
        if a == b or (skip_supply_pair and (a, b) == tuple(sorted(SUPPLY_PAIR))):
            continue
        tot[a] = tot.get(a, 0.0) + v
        tot[b] = tot.get(b, 0.0) + v
    return tot


def compare(magic_tot, kpex_tot, bound=BOUND):
    """Rows (net, magic, kpex, rel) and the nets outside the bound (or in one only)."""
    rows, bad = [], []
    for n in sorted(set(magic_tot) | set(kpex_tot)):
        m, k = magic_tot.get(n), kpex_tot.get(n)
        if m is None or k is None or k <= 0:
            bad.append(f"net {n}: Magic {m} fF, KPEX {k} fF (net missing from one extraction)")
            rows.append((n, m, k, None))
            continue
        rel = (m - k) / k
        rows.append((n, m, k, rel))
        if abs(rel) > bound:
            bad.append(f"net {n}: Magic {m:.3f} fF vs KPEX {k:.3f} fF ({rel:+.0%}, bound +-{bound:.0%})")
    return rows, bad


def check(rc_netlist, kpex_netlist, sidewall, bound=BOUND):
    """Per-net total C of a Magic R+C netlist against KPEX CC as compared
    (kpex_caps with poly_sidewall=False): (rows, failures)."""
    m = net_totals(caps(read_spice(rc_netlist)[0], magic_net))
    k = net_totals(kpex_caps(kpex_netlist, sidewall, poly_sidewall=False))
    return compare(m, k, bound)


# ---------------------------------------------------------------- resistance
ROLES = {"d": 0, "g": 1, "s": 2}


def terminals(devs, net, role, netof):
    """Nodes of `net` at the device terminals of a role (d / g / s)."""
    return sorted({t[ROLES[role]] for _, t, _ in devs if netof(t[ROLES[role]]) == net})


def resistance(els, netof, net, src, dst):
    """Effective resistance (ohm) of net's resistor network between the node set
    src (all tied) and the node set dst (all tied)."""
    import numpy as np
    rs = [(a, b, v) for kind, a, b, v in els if kind == "R" and netof(a) == net and netof(b) == net]
    src, dst = set(src), set(dst)
    if not src or not dst or src & dst:
        raise ExtractionError(f"net {net}: terminal sets {sorted(src)} / {sorted(dst)} empty or shared")
    nodes = sorted({a for a, _, _ in rs} | {b for _, b, _ in rs} | src | dst)
    ix = {n: i for i, n in enumerate(nodes)}
    G = np.zeros((len(nodes), len(nodes)))
    for a, b, v in rs:
        if a == b:
            continue
        g = 1.0 / max(v, 1e-6)
        i, j = ix[a], ix[b]
        G[i, i] += g
        G[j, j] += g
        G[i, j] -= g
        G[j, i] -= g
    fixed = {ix[n]: 1.0 for n in src} | {ix[n]: 0.0 for n in dst}
    free = [i for i in range(len(nodes)) if i not in fixed]
    V = np.zeros(len(nodes))
    for i, v in fixed.items():
        V[i] = v
    if free:
        A = G[np.ix_(free, free)]
        b = -G[np.ix_(free, list(fixed))] @ np.array([fixed[i] for i in fixed])
        V[free] = np.linalg.lstsq(A, b, rcond=None)[0]
    current = sum((G[i] @ V) for i in (ix[n] for n in src))
    if current <= 1e-12:
        raise ExtractionError(f"net {net}: no resistive path between {sorted(src)[:3]} and {sorted(dst)[:3]}")
    return 1.0 / current


def r_paths(els, devs, netof, nets, port_of):
    """{label: ohm} for the driver's nets: pin to the device terminals it reaches
    (A: gates, PAD: drains, VDD / VSS: sources), and for an internal net its
    drains (the stage that drives it) to its gates (the stage it drives)."""
    out = {}
    for net in nets:
        port = port_of(net)
        if net in SUPPLY_PAIR:
            out[f"{net}: pin to sources"] = resistance(els, netof, net, [port], terminals(devs, net, "s", netof))
        elif port is not None and terminals(devs, net, "d", netof):
            out[f"{net}: pin to drains"] = resistance(els, netof, net, [port], terminals(devs, net, "d", netof))
        elif port is not None:
            out[f"{net}: pin to gates"] = resistance(els, netof, net, [port], terminals(devs, net, "g", netof))
        else:
            out[f"{net}: drains to gates"] = resistance(els, netof, net, terminals(devs, net, "d", netof),
                                                        terminals(devs, net, "g", netof))
    return out


def counts(path):
    els, devs = read_spice(path)
    nodes = {a for _, a, _, _ in els} | {b for _, _, b, _ in els} | {t for _, ts, _ in devs for t in ts}
    return dict(nodes=len(nodes), R=sum(1 for e in els if e[0] == "R"), C=sum(1 for e in els if e[0] == "C"),
                X=len(devs))


# ---------------------------------------------------------------- simple structures
# The kit's coefficients (sky130A.tech, extract section, style ngspice(): aF/um^2
# for area, aF/um for perimeter (fringe) and sidewall); read from the file.
def kit_coefficients(tech=None):
    tech = tech or os.path.join(tools.TECH, "magic", "sky130A.tech")
    with open(tech) as f:
        txt = f.read()
    sec = txt[txt.index("\nextract"):]
    sec = sec[:sec.index("\nend")]
    want = {("defaultareacap", "allm1"): None, ("defaultperimeter", "allm1"): None,
            ("defaultareacap", "*poly"): None, ("defaultperimeter", "*poly"): None,
            ("defaultareacap", "nwell"): None, ("defaultsidewall", "allm1"): None}
    for ln in sec.splitlines():
        w = ln.split()
        if len(w) >= 4 and (w[0], w[1]) in want and want[(w[0], w[1])] is None:
            want[(w[0], w[1])] = w[3:]
    miss = [k for k, v in want.items() if v is None]
    if miss:
        raise ExtractionError(f"{tech}: no {miss} in the extract section")
    sw = want[("defaultsidewall", "allm1")]
    return dict(m1_area=float(want[("defaultareacap", "allm1")][-1]),
                m1_perim=float(want[("defaultperimeter", "allm1")][-1]),
                po_area=float(want[("defaultareacap", "*poly")][-1]),
                po_perim=float(want[("defaultperimeter", "*poly")][-1]),
                nwell_area=float(want[("defaultareacap", "nwell")][-1]),
                m1_side=float(sw[0]), m1_side_offset=float(sw[1]),
                file=os.path.relpath(tech, tools.PDK_ROOT))


def openrcx_met1(spacing, path=None):
    """Coupling (aF/um) of two minimum-width met1 lines over the substrate at a
    spacing, from the kit's OpenRCX rules (`Metal 2 OVER 0`: its Metal 1 is li1),
    linear between the table's spacings."""
    path = path or os.path.join(tools.TECH, "openlane", "rules.openrcx.sky130A.nom.calibre")
    with open(path) as f:
        lines = f.read().splitlines()
    k = lines.index("Metal 2 OVER 0")
    if "width 0.14" not in lines[k + 1]:
        raise ExtractionError(f"{path}: Metal 2 OVER 0 is not the 0.14 um (met1) table")
    tab = []
    for ln in lines[k + 2:]:
        if ln.startswith("END"):
            break
        d, cc = ln.split()[:2]
        tab.append((float(d), float(cc) * 1e6))        # pF/um -> aF/um
    for (d0, c0), (d1, c1) in zip(tab, tab[1:]):
        if d0 <= spacing <= d1 and c1 > 0:
            return c0 + (c1 - c0) * (spacing - d0) / (d1 - d0), os.path.relpath(path, tools.PDK_ROOT)
    raise ExtractionError(f"{path}: spacing {spacing} outside the met1 table")


M1_LINE = (50.0, 1.0)           # um: a long narrow line (fringe-dominated)
M1_PLATE = (20.0, 20.0)         # um: a plate (area-dominated)
GATE = dict(w=2.0, l=0.15, ext=1.0)   # nfet W, L; poly reaching ext um past the diffusion on each side
PAIR = dict(length=50.0, width=0.14, spacings=(0.14, 0.5))   # two parallel met1 lines


def structures():
    """The simple structures, drawn with the kit's GDS layers (p-substrate, no
    well): (name, {net: {layer: [rect um]}}, what the hand sums)."""
    lw, lh = M1_LINE
    pw, ph = M1_PLATE
    g = GATE
    gx0 = 0.5 - g["l"] / 2
    out = [("umb_x_m1line", {"L": {"met1": [(0, 0, lw, lh)]}}, ("m1", lw * lh, 2 * (lw + lh))),
           ("umb_x_m1plate", {"P": {"met1": [(0, 0, pw, ph)]}}, ("m1", pw * ph, 2 * (pw + ph))),
           ("umb_x_gate", {"G": {"poly": [(gx0, -g["ext"], gx0 + g["l"], g["w"] + g["ext"])]},
                           None: {"diff": [(0.0, 0, 1.0, g["w"])], "nsdm": [(-0.2, -0.2, 1.2, g["w"] + 0.2)]}},
            # the field poly: two end caps ext x L beyond the diffusion, edges 2 ext + L
            # each (the edge against the channel is the device's, not a field edge)
            ("po", 2 * g["ext"] * g["l"], 2 * (2 * g["ext"] + g["l"])))]
    L, W = PAIR["length"], PAIR["width"]
    for sp in PAIR["spacings"]:
        out.append((f"umb_x_m1pair{int(round(sp * 100)):03d}",
                    {"A": {"met1": [(0, 0, L, W)]}, "B": {"met1": [(0, W + sp, L, 2 * W + sp)]}},
                    ("pair", sp, L)))
    return out


GDS_LAYERS = {"met1": (68, 20), "diff": (65, 20), "nsdm": (93, 44), "poly": (66, 20)}
LABEL_LAYERS = {"met1": ((68, 16), (68, 5)), "poly": ((66, 16), (66, 5))}


def draw_structure(name, nets, out):
    import datetime
    import gdstk
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    c = lib.new_cell(name)
    for net in sorted(nets, key=str):
        shapes = nets[net]
        for layer in sorted(shapes):
            ld, dt = GDS_LAYERS[layer]
            for x0, y0, x1, y1 in shapes[layer]:
                c.add(gdstk.rectangle((x0, y0), (x1, y1), layer=ld, datatype=dt))
        if net is None:
            continue
        lay = "met1" if "met1" in shapes else "poly"
        x0, y0, x1, y1 = shapes[lay][0]
        (pl, pd), (tl, tt) = LABEL_LAYERS[lay]
        e = min(0.14, x1 - x0, y1 - y0)        # the pin: a small square at the shape's corner
        c.add(gdstk.rectangle((x0, y0), (x0 + e, y0 + e), layer=pl, datatype=pd))
        c.add(gdstk.Label(net, (x0 + e / 2, y0 + e / 2), layer=tl, texttype=tt))
    path = os.path.join(out, f"{name}.gds")
    lib.write_gds(path, timestamp=datetime.datetime(2026, 1, 1))
    return path


def fieldsolve(spacing, out, mesh=0.1):
    """Start the FastCap2 solve of the met1 pair (umbrellapad/fieldsolve.py, KPEX venv)."""
    os.makedirs(out, exist_ok=True)
    res = os.path.join(os.path.abspath(out), f"fastcap_{int(round(spacing * 100)):03d}.json")
    p = subprocess.Popen([os.path.join(PEX_VENV, "bin", "python"), os.path.join(ROOT, "umbrellapad", "fieldsolve.py"),
                          res, str(spacing), str(mesh)], cwd=out, stdout=subprocess.DEVNULL,
                         stderr=open(res + ".log", "w"))
    return p, res


def structure_rows(out):
    """Hand calculation, Magic C and KPEX C of each simple structure (and for the
    met1 pairs the kit's OpenRCX table and a FastCap2 field solve): [dict]."""
    import json
    k = kit_coefficients()
    solves = {sp: fieldsolve(sp, os.path.join(out, "fastcap")) for sp in PAIR["spacings"]}
    rows = []
    for name, nets, spec in structures():
        d = os.path.join(out, name)
        shutil.rmtree(d, ignore_errors=True)
        os.makedirs(d)
        gds = draw_structure(name, nets, d)
        tools.magic(f"gds read {name}.gds\nload {name}\nsave {name}\nquit -noprompt\n", d, "mag")
        mnet, _ = magic_c(os.path.join(d, f"{name}.mag"), name, os.path.join(d, "magic"))
        knet, ksw, _ = kpex(gds, name, os.path.join(d, "kpex"))
        mc = caps(read_spice(mnet)[0], magic_net)
        r = dict(name=name, kind=spec[0])
        if spec[0] == "pair":
            sp, L = spec[1], spec[2]
            r.update(spacing=sp, length=L, hand=k["m1_side"] * L / (sp + k["m1_side_offset"]) / 1000.0,
                     magic=mc.get(("A", "B"), 0.0), kpex=kpex_caps(knet).get(("A", "B"), 0.0),
                     kpex_stated=kpex_caps(knet, ksw).get(("A", "B"), 0.0))
            orcx, r["openrcx_file"] = openrcx_met1(sp)
            r["openrcx"] = orcx * L / 1000.0
            p, res = solves[sp]
            if p.wait() != 0 or not os.path.exists(res):
                raise ExtractionError(f"FastCap2 solve at spacing {sp} failed; see {res}.log")
            with open(res) as f:
                fs = json.load(f)
            r["fastcap"] = [fs["coupling_aF_per_um_k1"] * fs["stack"][kk] * L / 1000.0 for kk in ("k_below", "k_above")]
            r["fastcap_info"] = fs
        else:
            lay, area, perim = spec
            net = next(n for n in nets if n is not None)
            ca, cp = (k["m1_area"], k["m1_perim"]) if lay == "m1" else (k["po_area"], k["po_perim"])
            r.update(layer=lay, area=area, perim=perim, ca=ca, cp=cp, hand=(area * ca + perim * cp) / 1000.0,
                     magic=net_totals(mc).get(net, 0.0), kpex=net_totals(kpex_caps(knet)).get(net, 0.0))
        rows.append(r)
    return rows


def nwell_area(gds, cell):
    """Area (um^2) and perimeter (um) of the n-well (64/20) of a cell's GDS."""
    import gdstk
    lib = gdstk.read_gds(gds)
    top = next(c for c in lib.cells if c.name == cell)
    merged = gdstk.boolean(top.get_polygons(layer=64, datatype=20), [], "or")
    area = sum(p.area() for p in merged)
    perim = sum(sum(((p.points[i][0] - p.points[i - 1][0]) ** 2 + (p.points[i][1] - p.points[i - 1][1]) ** 2) ** 0.5
                    for i in range(len(p.points))) for p in merged)
    return area, perim


# ---------------------------------------------------------------- report
def _f(v, nd=3):
    return "-" if v is None else f"{v:.{nd}f}"


def _pct(v):
    return "-" if v is None else f"{v:+.0%}"


def report(cell=CELL, out=OUT):
    """Run every extraction of the report's driver and the simple structures; write
    reports/extraction.md.  Returns 0 when the check holds on the driver and
    fails on extresist's capacitors as written."""
    t_all = time.time()
    d = os.path.join(out, cell)
    src = os.path.join(ROOT, "build", "cells", cell)
    mag, gds = os.path.join(src, f"{cell}.mag"), os.path.join(src, f"{cell}.gds")
    for p in (mag, gds):
        if not os.path.exists(p):
            raise ExtractionError(f"{p} missing: run `make` (the build) first")
    times = {}
    steps = [("Magic R+C (flow.rc_extract)", "rc"), ("Magic R+C, capacitors as extresist writes them", "raw"),
             ("Magic plain C", "c"), ("KPEX 2.5D CC", "kc"), ("KPEX 2.5D RC", "kr")]
    res = {}
    for k, (what, tag) in enumerate(steps, 1):
        print(f"[extraction {k}/{len(steps) + 1}] {cell}: {what} ({time.time() - t_all:.0f} s)", flush=True)
        if tag == "rc":
            res[tag], times[what] = magic_rc(mag, cell, os.path.join(d, "rc"))
        elif tag == "raw":
            res[tag], times[what] = magic_rc(mag, cell, os.path.join(d, "rc_raw"), caps_once=False)
        elif tag == "c":
            res[tag], times[what] = magic_c(mag, cell, os.path.join(d, "c"))
        else:
            net, sw, times[what] = kpex(gds, cell, os.path.join(d, f"kpex_{tag}"), "CC" if tag == "kc" else "RC")
            res[tag], res[tag + "_sw"] = net, sw
    print(f"[extraction {len(steps) + 1}/{len(steps) + 1}] simple structures: Magic C, KPEX CC, FastCap2, hand "
          f"({time.time() - t_all:.0f} s)", flush=True)
    t0 = time.time()
    srows = structure_rows(os.path.join(out, "structures"))
    times["simple structures (5 x Magic + KPEX, 2 FastCap2 solves)"] = time.time() - t0
    t0 = time.time()
    sv = survey()
    times[f"all slices: Magic R+C + KPEX CC, {len(sv)} cells, 3 at a time"] = time.time() - t0

    cc = {t: caps(read_spice(res[t])[0], magic_net) for t in ("rc", "raw", "c")}
    cc["kc"] = kpex_caps(res["kc"])
    cc["kc_stated"] = kpex_caps(res["kc"], res["kc_sw"])
    cc["kc_cmp"] = kpex_caps(res["kc"], res["kc_sw"], poly_sidewall=False)
    cc["kr"] = kpex_caps(res["kr"])
    tot = {t: net_totals(v) for t, v in cc.items()}
    rows, bad = compare(tot["rc"], tot["kc_cmp"])
    _, bad_raw = compare(tot["raw"], tot["kc_cmp"])
    nets = [n for n, *_ in rows]

    els_m, devs_m = read_spice(res["rc"])
    els_k, devs_k = read_spice(res["kr"])
    pins = ("A", "PAD", "VDD", "VSS")
    rm = r_paths(els_m, devs_m, magic_net, nets, lambda n: n if n in pins else None)
    rk = r_paths(els_k, devs_k, kpex_net, nets, lambda n: n if n in pins else None)
    na, npm = nwell_area(gds, cell)
    kc_ = kit_coefficients()

    def pair(t, a, b):
        return cc[t].get(tuple(sorted((a, b))), 0.0)

    def rel(a, b):
        return None if a is None or not b else (a - b) / b

    L = [f"# Extraction: {cell}, Magic against KLayout-PEX", "",
         "Generated by `make extraction` (`python -m umbrellapad.extraction`); every number is from that run.", "",
         "Extractors: the flow's Magic R+C netlist (`flow.rc_extract`: `extract all`, `select top cell`, "
         "`extresist all`, each capacitance once, `ext2spice extresist on`); Magic's plain C extraction of "
         "the same `.mag`; KLayout-PEX " + _kpex_version() + " (`kpex extract --2.5D`, its analytical "
         "engine, CC and RC modes) on the GDS. KPEX's substrate node (VSUBS / sky130_gnd) is read as VSS, "
         "the net Magic names the substrate after. C in fF, R in ohm.", "",
         "## Findings", "",
         "- extresist did nothing in the flow as it was: it works on the cell under the box and in batch "
         "nothing sets the box until `select top cell`, so it logged `Couldn't find def corresponding to box`. "
         "The resistance there came from `extract do resistance`, which runs extresist's pass inside "
         "`extract all` on the nets its delay test picks (here A, PAD, VDD, VSS; not the gate nets n1-n3). "
         "The flow now runs `extresist all` under `select top cell` and fails when its log lacks any net.",
         "- extresist reads no substrate capacitance: it spreads over a net's new nodes the sum of the net's "
         "coupling capacitors, moved to the substrate, and ext2spice keeps the couplings and the net's lumped "
         "substrate capacitance beside them. Each coupling is counted three times: "
         f"{sum(cc['raw'].values()):.1f} fF in all where the layout holds {sum(cc['c'].values()):.1f} fF "
         f"(PAD to VSS {pair('raw', 'PAD', 'VSS'):.2f} fF against {pair('c', 'PAD', 'VSS'):.2f} fF). "
         "`flow.ground_caps_once` rescales the node capacitors to the substrate part: the R+C netlist now "
         "holds per net exactly Magic's plain C extraction, the couplings once.",
         "- Which is right: Magic's plain C. KPEX agrees with it per net within the bound once its sidewall "
         "term is taken at the kit's coefficient (KPEX " + _kpex_version() + " halves it; the met1 pairs "
         "below put Magic's full value next to the kit's OpenRCX table and a field solve, KPEX's half well "
         "below both) and its gate-to-gate poly sidewall is left out; both extractors give the hand value "
         "on isolated structures.",
         "- The gate nets' resistance is real: the drains-to-gates resistance of n1-n3 (poly gate lines) is "
         "the same from both extractors (table below). It is what the extra resistance networks add to the "
         "driver's delay.", "",
         "## Per-net total capacitance", "",
         "Total C of a net to every other net, the VDD-VSS capacitor left out (below). "
         f"The check (`tests/test_extraction.py`): |Magic R+C - KPEX compared| / KPEX compared <= {BOUND:.0%} "
         f"on every net. KPEX compared = KPEX CC with each sidewall capacitor at the kit's coefficient "
         f"(KPEX {_kpex_version()} halves it: see the met1 pairs below) and without KPEX's poly sidewall "
         "(gate to gate across the diffusion between fingers; Magic's gate is a device type and has none).", "",
         "| net | Magic R+C (flow) | Magic plain C | KPEX CC as written | KPEX CC, sidewall as stated | "
         "KPEX compared | R+C vs compared | extresist's capacitors as written |",
         "|---|---:|---:|---:|---:|---:|---:|---:|"]
    for n, m, k, r in rows:
        L.append(f"| {n} | {_f(m)} | {_f(tot['c'].get(n))} | {_f(tot['kc'].get(n))} | "
                 f"{_f(tot['kc_stated'].get(n))} | {_f(k)} | {_pct(r)} | {_f(tot['raw'].get(n))} "
                 f"({_pct(rel(tot['raw'].get(n), k))}) |")
    L += ["", f"Sum of all capacitors (VDD-VSS included): Magic R+C {sum(cc['rc'].values()):.2f}, "
          f"plain C {sum(cc['c'].values()):.2f}, extresist's capacitors as written {sum(cc['raw'].values()):.2f}, "
          f"KPEX CC as written {sum(cc['kc'].values()):.2f}, compared {sum(cc['kc_cmp'].values()):.2f}. "
          f"KPEX RC (resistor networks, capacitors on their nodes) sums per net to KPEX CC.", "",
          "Check on this driver: " + ("holds." if not bad else "FAILS: " + "; ".join(bad)), "",
          "Check on extresist's capacitors as written (the damaged case, must fail): "
          + (f"fails on {len(bad_raw)} nets." if bad_raw else "HOLDS: the check cannot see the fault."), "",
          "## Main couplings", "", "| pair | Magic R+C | Magic plain C | KPEX CC as written | KPEX compared |",
          "|---|---:|---:|---:|---:|"]
    prs = sorted((p for p in cc["c"] if p[0] != p[1]), key=lambda p: -cc["c"][p])
    for a, b in prs[:12]:
        L.append(f"| {a}-{b} | {_f(pair('rc', a, b))} | {_f(pair('c', a, b))} | {_f(pair('kc', a, b))} | "
                 f"{_f(pair('kc_cmp', a, b))} |")
    L += ["", f"VDD-VSS: Magic {pair('c', 'VDD', 'VSS'):.2f} fF, KPEX {pair('kc', 'VDD', 'VSS'):.2f} fF. "
          f"Magic's tech file gives the n-well an area capacitance to the substrate "
          f"(`defaultareacap nwell well {kc_['nwell_area']:g}` aF/um^2): the n-well of this slice is "
          f"{na:.1f} um^2 (perimeter {npm:.1f} um), {na * kc_['nwell_area'] / 1000:.2f} fF by hand; "
          "KPEX's sky130A technology has no n-well-to-substrate term, so this pair is left out of the check.", "",
          "## Resistance", "",
          "Effective resistance of a net's network between the node sets named (all nodes of a set tied): the "
          "pin to the device terminals it feeds, and for an internal net the drains that drive it to the gates "
          "it drives (its poly gate lines).", "",
          "| path | Magic R+C | KPEX RC |", "|---|---:|---:|"]
    for key in rm:
        L.append(f"| {key} | {rm[key]:.1f} | {rk.get(key, float('nan')):.1f} |")
    cm, ck = counts(res["rc"]), counts(res["kr"])
    L += ["", f"Network size: Magic R+C {cm['nodes']} nodes, {cm['R']} R, {cm['C']} C, {cm['X']} devices; "
          f"KPEX RC {ck['nodes']} nodes, {ck['R']} R, {ck['C']} C, {ck['X']} devices.", "",
          "## Simple structures", "",
          f"Coefficients from `$PDK_ROOT/{kc_['file']}` (extract section): met1 area {kc_['m1_area']:g} "
          f"aF/um^2, perimeter {kc_['m1_perim']:g} aF/um, sidewall {kc_['m1_side']:g} aF/um over "
          f"(spacing + {kc_['m1_side_offset']:g} um); poly area {kc_['po_area']:g} aF/um^2, perimeter "
          f"{kc_['po_perim']:g} aF/um (field poly: the gate over the channel is the device model's). "
          "Hand: C = area x Ca + perimeter x Cp; a pair's coupling = sidewall x length / (spacing + offset).", "",
          "| structure | area um^2 | perimeter um | hand | Magic C | KPEX CC |", "|---|---:|---:|---:|---:|---:|"]
    what = {"umb_x_m1line": f"met1 line {M1_LINE[0]:g} x {M1_LINE[1]:g} um over substrate",
            "umb_x_m1plate": f"met1 plate {M1_PLATE[0]:g} x {M1_PLATE[1]:g} um over substrate",
            "umb_x_gate": f"nfet W {GATE['w']:g} L {GATE['l']:g} um, poly {GATE['ext']:g} um past the diffusion"}
    for r in srows:
        if r["kind"] != "pair":
            L.append(f"| {what[r['name']]} | {r['area']:.3f} | {r['perim']:.2f} | {r['hand']:.3f} | "
                     f"{r['magic']:.3f} | {r['kpex']:.3f} |")
    pr = [r for r in srows if r["kind"] == "pair"]
    fi = pr[0]["fastcap_info"]
    L += ["", f"Coupling of two met1 lines {PAIR['length']:g} um long, {PAIR['width']:g} um wide, over substrate:", "",
          "| spacing um | hand (kit coefficient) | Magic C | KPEX CC as written | KPEX, sidewall as stated | "
          "kit OpenRCX table | FastCap2 field solve |", "|---:|---:|---:|---:|---:|---:|---:|"]
    for r in pr:
        L.append(f"| {r['spacing']:g} | {r['hand']:.3f} | {r['magic']:.3f} | {r['kpex']:.3f} | "
                 f"{r['kpex_stated']:.3f} | {r['openrcx']:.3f} | {r['fastcap'][0]:.3f} - {r['fastcap'][1]:.3f} |")
    L += ["", f"OpenRCX: `$PDK_ROOT/{pr[0]['openrcx_file']}`, table `Metal 2 OVER 0` (its Metal 2 is met1, width "
          f"0.14 um), coupling per um at the spacing. FastCap2 (`umbrellapad/fieldsolve.py`): met1 at "
          f"z = {fi['stack']['z']:g} um, {fi['stack']['t']:g} um thick (KPEX's sky130A stack), a ground plane for "
          f"the substrate, one homogeneous dielectric, solved at {fi['lengths'][0]:g} and {fi['lengths'][1]:g} um "
          f"and differenced (ends cancel), mesh {fi['mesh']:g} um; the range is k = {fi['stack']['k_below']:g} "
          f"(nild2, below met1) to {fi['stack']['k_above']:g} (nild3, around and above).", "",
          "## All slices", "",
          f"The check on every slice with devices (the diode clamp aside, see `extraction.BOUND`): "
          "Magic R+C against KPEX compared, the nets with the lowest and the highest ratio.", "",
          "| slice | nets | lowest | highest | check |", "|---|---:|---|---|---|"]
    for c, rws, bd, _ in sv:
        rr = [(r, n) for n, _, _, r in rws if r is not None]
        lo, hi = min(rr), max(rr)
        L.append(f"| {c} | {len(rws)} | {lo[1]} {lo[0]:+.0%} | {hi[1]} {hi[0]:+.0%} | "
                 f"{'holds' if not bd else 'FAILS: ' + '; '.join(bd)} |")
    bad += [f"{c}: {b}" for c, _, bd, _ in sv for b in bd if c != cell]
    L += ["", "## Run times (s, this machine)", "", "| run | s |", "|---|---:|"]
    for k, v in times.items():
        L.append(f"| {k} | {v:.1f} |")
    L.append(f"| all of the above | {time.time() - t_all:.1f} |")
    os.makedirs(os.path.dirname(REPORT), exist_ok=True)
    tmp = REPORT + ".tmp"
    with open(tmp, "w") as f:
        f.write("\n".join(L) + "\n")
    os.replace(tmp, REPORT)
    print(f"[extraction] wrote {os.path.relpath(REPORT, ROOT)} in {time.time() - t_all:.1f} s", flush=True)
    for b in bad:
        print(f"[extraction] FAIL {cell} {b}", flush=True)
    if not bad_raw:
        print("[extraction] FAIL: the check does not catch extresist's capacitors as written", flush=True)
    return 1 if bad or not bad_raw else 0


SURVEY_SKIP = ("umb_clamp_dio",)     # see BOUND


def _survey_one(cell):
    src = os.path.join(ROOT, "build", "cells", cell)
    d = os.path.join(OUT, "survey", cell)
    rc, _ = magic_rc(os.path.join(src, f"{cell}.mag"), cell, os.path.join(d, "rc"))
    net, sw, dt = kpex(os.path.join(src, f"{cell}.gds"), cell, os.path.join(d, "kpex"))
    rows, bad = check(rc, net, sw)
    return cell, rows, bad, dt


def survey(cells=None, jobs=3):
    """The check on every slice with devices: [(cell, rows, failures, kpex s)]."""
    from concurrent.futures import ProcessPoolExecutor
    from . import slices
    cells = cells or [c for c in slices.driver_names() + slices.clamp_names() if c not in SURVEY_SKIP]
    out = []
    t0 = time.time()
    with ProcessPoolExecutor(jobs) as ex:
        for k, r in enumerate(ex.map(_survey_one, cells), 1):
            out.append(r)
            print(f"[extraction survey {k}/{len(cells)}] {r[0]}: "
                  + ("ok" if not r[2] else "; ".join(r[2])) + f" ({time.time() - t0:.0f} s)", flush=True)
    return out


def _kpex_version():
    try:
        out = subprocess.run([KPEX, "--version"], capture_output=True, text=True, timeout=60).stdout
        m = re.search(r"(\d+\.\d+\.\d+)", out)
        return m.group(1) if m else "?"
    except OSError:
        return "?"


def main(argv=None):
    ap = argparse.ArgumentParser(prog="umbrellapad.extraction")
    ap.add_argument("--cell", default=CELL)
    a = ap.parse_args(argv)
    try:
        return report(a.cell)
    except (ExtractionError, tools.ToolError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
