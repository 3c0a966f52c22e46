"""Extraction settled: the flow's Magic R+C netlist against an independent extractor.

  python -m umbrellapad.extraction [--cell CELL] [-j N]    reports/extraction.md (make extraction)

The sign-off regenerates the report (tests/test_extraction.py: collect() and
render(), the same runs) and fails when it differs from the committed file.

Three views of one layout:
  * the flow's R+C netlist (flow.rc_extract: extresist on every net, each
    capacitance once) as `make check` wrote it, build/cells/<cell>/rc/<cell>_rc_full.spice;
  * Magic's plain C extraction of the same .mag (no resistance);
  * KLayout-PEX (KPEX, its 2.5D analytical engine on the GDS, installed in
    .venv-pex): RC mode on the report's driver (resistance networks; its
    capacitors summed per pair of nets are its CC mode's), CC mode on the other slices.
The per-net total capacitance of the R+C netlist must agree with KPEX within
BOUND on every slice with devices but the diode clamp (check()), and the
report's driver's path resistances within R_BOUND_GATE / R_BOUND_METAL
(r_check(); both in tests/test_extraction.py); a hand calculation on simple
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
SURVEY_REPORT = os.path.join(ROOT, "reports", "extraction_survey.md")
FASTCAP_JSON = os.path.join(ROOT, "reports", "extraction_fastcap.json")
CELL = "umb_drv_sf_x1"          # the driver of the report
BIG = "umb_drv_sym_x4"          # the largest driver, beside it in the sign-off's check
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
# drivers and receivers that residue is -15 % .. +7 % (reports/extraction.md,
# "All slices"; the input net A -0 .. +4 %, gate nets down to -15 %), over the
# clamps and the series resistor down to -18 %; 0.20 leaves room for layout
# changes of that kind.  The faults the check is for are far outside it: one
# net's capacitance doubled is +100 %, and extresist's capacitors as it writes
# them put +29 % and more on the driver's signal nets.  (The diode clamp is
# outside the comparison: KPEX's LVS takes one of its two diodes as a device
# and counts the other's diffusion as wiring, -37 .. -65 % on its nets; the
# report states the size of each adjustment and exclusion.)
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


# The R+C netlist against Magic's plain C extraction of the same layout (the rnode
# capacitors rescaled to the substrate capacitance): per net the same total within
# SAME_C_ABS fF + SAME_C_REL of the plain C (rounding of the written values).
SAME_C_ABS, SAME_C_REL = 1e-3, 1e-4
# The simple structures (a met1 line and plate, an nfet's poly gate, a met1 pair):
# Magic's C within HAND_TOL of the hand calculation from the kit's coefficients.
HAND_TOL = 0.01


def same_c(rc, plain):
    """A net's total C (fF) in the R+C netlist equals the plain C extraction's."""
    return abs(rc - plain) <= SAME_C_ABS + SAME_C_REL * plain


def near_hand(got, hand):
    """Magic's C of a simple structure within HAND_TOL of the hand calculation."""
    return abs(got - hand) <= HAND_TOL * hand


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


# Resistance (reports/extraction.md "Resistance"; tests/test_extraction.py): each
# path's effective resistance on the report's driver, Magic R+C against KPEX RC.
#  - paths through poly (the input pin to its gates, an internal net's drains to
#    its gates: hundreds of ohm, what the resistance networks add to the delay):
#    |Magic - KPEX| / KPEX <= R_BOUND_GATE.  Both use the kit's sheet and contact
#    resistances (sky130A.tech; KPEX's sky130A technology has the same values);
#    measured -4 .. +5 %.  A gate net with one resistor scaled by 1.5 is caught.
#  - metal paths (PAD pin to drains, VDD / VSS pin to sources: 12-16 ohm, most of it
#    the diffusion contacts, 585 ohm per cut on p+ and 185 on n+, many in
#    parallel): |Magic - KPEX| <= R_BOUND_METAL ohm.  Magic lumps a contact area
#    into one resistor with a cut count from its area (the p+ drain columns of
#    PAD: 585 / 55.2 and 585 / 65.5 ohm, 10.6 and 8.9 cuts, where KPEX has a
#    resistor for each of the 11 cuts drawn), so it is 2-3 ohm (+14 .. +27 %)
#    higher; 5 ohm is 1.3 % of this driver's output resistance (its Liberty's
#    delay slope at tt over 10-25 pF: 390 ohm rising, 550 ohm falling).  The PAD
#    network with every resistor scaled by 1.5 is caught.
R_BOUND_GATE = 0.10
R_BOUND_METAL = 5.0
R_TEXT = (f"The check (`tests/test_extraction.py`): a path through poly (to or from gates) within "
          f"{R_BOUND_GATE:.0%} of KPEX; a metal path (pin to drains or sources: mostly diffusion contacts, "
          "which Magic lumps per contact area with a cut count from the area where KPEX has one resistor per "
          f"cut) within {R_BOUND_METAL:g} ohm (`extraction.R_BOUND_METAL` gives the reason).")


def r_check(rm, rk):
    """Rows (path, Magic ohm, KPEX ohm, relative, bound) and the paths outside their bound."""
    rows, bad = [], []
    for key in rm:
        m, k = rm[key], rk.get(key)
        gate = key.endswith("to gates")
        b = f"{R_BOUND_GATE:.0%}" if gate else f"{R_BOUND_METAL:g} ohm"
        if k is None or k <= 0:
            rows.append((key, m, k, None, b))
            bad.append(f"{key}: no KPEX path")
            continue
        rel = (m - k) / k
        rows.append((key, m, k, rel, b))
        if (abs(rel) > R_BOUND_GATE) if gate else (abs(m - k) > R_BOUND_METAL):
            bad.append(f"{key}: Magic {m:.1f} ohm vs KPEX {k:.1f} ohm ({rel:+.0%}, bound {b})")
    return rows, bad


def r_compare(rc_netlist, kpex_rc_netlist, pins=("A", "PAD", "VDD", "VSS")):
    """The resistance check of a driver: (rows, failures) from r_check."""
    els_m, devs_m = read_spice(rc_netlist)
    els_k, devs_k = read_spice(kpex_rc_netlist)
    nets = sorted(net_totals(caps(els_m, magic_net)))
    rm = r_paths(els_m, devs_m, magic_net, nets, lambda n: n if n in pins else None)
    rk = r_paths(els_k, devs_k, kpex_net, nets, lambda n: n if n in pins else None)
    return r_check(rm, rk)


def counts(path):
    els, devs = read_spice(path)
    nodes = {a for _, a, _, _ in els} | {b for _, _, b, _ in els} | {t for _, ts, _ in devs for t in ts}
    return dict(nodes=len(nodes), R=sum(1 for e in els if e[0] == "R"), C=sum(1 for e in els if e[0] == "C"),
                X=len(devs))


# ---------------------------------------------------------------- simple structures
# The kit's coefficients (sky130A.tech, extract section, style ngspice(): aF/um^2
# for area, aF/um for perimeter (fringe) and sidewall); read from the file.
def kit_coefficients(tech=None):
    tech = tech or os.path.join(tools.TECH, "magic", f"{tools.PDK}.tech")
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
    path = path or os.path.join(tools.TECH, "openlane", f"rules.openrcx.{tools.PDK}.nom.calibre")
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
    """FastCap2 solve of the met1 pair (umbrellapad/fieldsolve.py, KPEX venv): its json."""
    os.makedirs(out, exist_ok=True)
    res = os.path.join(os.path.abspath(out), f"fastcap_{int(round(spacing * 100)):03d}.json")
    with open(res + ".log", "w") as log:
        rc = subprocess.run([os.path.join(PEX_VENV, "bin", "python"), os.path.join(ROOT, "umbrellapad", "fieldsolve.py"),
                             res, str(spacing), str(mesh)], cwd=out, stdout=subprocess.DEVNULL, stderr=log).returncode
    if rc != 0 or not os.path.exists(res):
        raise ExtractionError(f"FastCap2 solve at spacing {spacing} failed; see {res}.log")
    return res


def solve_inputs(spacing, mesh=0.1):
    """What a FastCap2 solve of the met1 pair depends on (fieldsolve.py's stack, the
    pair's geometry, the mesh): a stale committed solve is one whose inputs differ."""
    return dict(spacing=spacing, mesh=mesh, width=PAIR["width"], fieldsolve=_digest(os.path.join(
        ROOT, "umbrellapad", "fieldsolve.py")))


def _digest(path):
    import hashlib
    with open(path, "rb") as f:
        return hashlib.sha256(f.read()).hexdigest()


def save_solves(solves, path=FASTCAP_JSON):
    """Commit the FastCap2 results (make extraction) with their inputs."""
    import json
    d = {}
    for sp, res in sorted(solves.items()):
        with open(res) as f:
            d[f"{sp:g}"] = dict(inputs=solve_inputs(sp), result=json.load(f))
    with open(path + ".tmp", "w") as f:
        json.dump(d, f, indent=1, sort_keys=True)
        f.write("\n")
    os.replace(path + ".tmp", path)


def committed_solve(spacing, out, path=FASTCAP_JSON):
    """The committed FastCap2 result of the met1 pair at `spacing` (written where a
    solve would be), or an error naming the file when it is missing or its
    inputs are not today's (run `make extraction`)."""
    import json
    where = os.path.relpath(path, ROOT)
    try:
        with open(path) as f:
            d = json.load(f)[f"{spacing:g}"]
    except (OSError, ValueError, KeyError) as e:
        raise ExtractionError(f"{where}: no committed FastCap2 solve at {spacing:g} um ({e}); run `make extraction`")
    if d.get("inputs") != solve_inputs(spacing):
        raise ExtractionError(f"{where}: the solve at {spacing:g} um was made with other inputs than today's "
                              "(fieldsolve.py, the pair, the mesh); run `make extraction`")
    os.makedirs(out, exist_ok=True)
    res = os.path.join(os.path.abspath(out), f"fastcap_{int(round(spacing * 100)):03d}.json")
    with open(res, "w") as f:
        json.dump(d["result"], f, indent=1, sort_keys=True)
    return res


def structure_run(name, nets, d):
    """Draw one simple structure, Magic's plain C and KPEX CC of it: (magic netlist,
    kpex netlist, kpex sidewall json)."""
    shutil.rmtree(d, ignore_errors=True)
    os.makedirs(d)
    gds = draw_structure(name, nets, d)
    tools.magic(f"gds read {name}.gds\nload {name}\nsave {name}\nquit -noprompt\n", d, "mag")
    mnet, _ = magic_c(os.path.join(d, f"{name}.mag"), name, os.path.join(d, "magic"))
    knet, ksw, _ = kpex(gds, name, os.path.join(d, "kpex"), threads=1)
    return mnet, knet, ksw


def structure_rows(runs, solves):
    """Hand calculation, Magic C and KPEX C of each simple structure (and for the
    met1 pairs the kit's OpenRCX table and the FastCap2 field solve): [dict].
    runs: {name: structure_run(...)}, solves: {spacing: fieldsolve(...)}."""
    import json
    k = kit_coefficients()
    rows = []
    for name, nets, spec in structures():
        mnet, knet, ksw = runs[name]
        mc = caps(read_spice(mnet)[0], magic_net)
        r = dict(name=name, kind=spec[0])
        if spec[0] == "pair":
            sp, L = spec[1], spec[2]
            r.update(spacing=sp, length=L, hand=k["m1_side"] * L / (sp + k["m1_side_offset"]) / 1000.0,
                     magic=mc.get(("A", "B"), 0.0), kpex=kpex_caps(knet).get(("A", "B"), 0.0),
                     kpex_stated=kpex_caps(knet, ksw).get(("A", "B"), 0.0))
            orcx, r["openrcx_file"] = openrcx_met1(sp)
            r["openrcx"] = orcx * L / 1000.0
            with open(solves[sp]) as f:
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


SURVEY_SKIP = ("umb_clamp_dio",)     # see BOUND: measured and reported, not checked


def slice_cells():
    """Every slice with devices (drivers, receivers, clamps, series resistor)."""
    from . import slices
    return slices.driver_names() + slices.clamp_names()


def build_rc(cell, out):
    """The flow's R+C netlist of a slice as `make check` wrote it (every resistor
    kept: build/cells/<cell>/rc/<cell>_rc_full.spice); when the build has none,
    flow.rc_extract into out (the same bytes: tests/test_extraction.py)."""
    p = os.path.join(ROOT, "build", "cells", cell, "rc", f"{cell}_rc_full.spice")
    if os.path.exists(p):
        return p
    return magic_rc(_built(cell, "mag"), cell, os.path.join(out, "rc"))[0]


def _built(cell, ext):
    p = os.path.join(ROOT, "build", "cells", cell, f"{cell}.{ext}")
    if not os.path.exists(p):
        raise ExtractionError(f"{p} missing: run `make` (the build) first")
    return p


def collect(cell=CELL, out=OUT, jobs=2, log=None, cells=None, solve=False):
    """The extractions a report reads, each layout once per extractor, `jobs` at a
    time (KPEX single-threaded), the longest first:
      * the report's driver: Magic R+C (the build's), extresist's capacitors as
        written, Magic plain C, KPEX RC mode (its capacitors summed per pair of
        nets are its CC mode's, so one KPEX run gives C and R);
      * the other slices of `cells` (default: BIG, the sign-off's set; the
        survey: every slice with devices, the diode clamp included, reported, not
        checked): the build's Magic R+C and KPEX CC;
      * the simple structures (Magic plain C, KPEX CC), and with solve=True the
        two FastCap2 solves of the met1 pair (else their committed results,
        FASTCAP_JSON: a fixed structure, not the library's layout).
    `make extraction` and tests/test_extraction.py both call this; returns a dict
    for render() and the tests, with the seconds of each run."""
    from concurrent.futures import ThreadPoolExecutor, as_completed
    log = log or (lambda s: print(s, flush=True))
    t_all = time.time()
    cells = list(cells or (cell, BIG))
    if cell not in cells:
        cells = [cell] + cells
    gds = {c: _built(c, "gds") for c in cells}
    mag = _built(cell, "mag")
    d = os.path.join(out, cell)
    tasks = [(f"KPEX 2.5D RC, {cell}", 30.0, ("kpex", cell),
              lambda: kpex(gds[cell], cell, os.path.join(d, "kpex_rc"), "RC", threads=1))]
    fc = os.path.join(out, "structures", "fastcap")
    for sp in PAIR["spacings"]:
        tasks.append((f"FastCap2 met1 pair at {sp:g} um", 30.0, ("fastcap", sp),
                      (lambda sp=sp: fieldsolve(sp, fc)) if solve else (lambda sp=sp: committed_solve(sp, fc))))
    for c in cells:
        if c != cell:
            tasks.append((f"KPEX 2.5D CC, {c}", os.path.getsize(gds[c]) / 2e4, ("kpex", c),
                          lambda c=c: kpex(gds[c], c, os.path.join(out, "survey", c, "kpex"), threads=1)))
    for name, nets, _ in structures():
        tasks.append((f"structure {name}: Magic C, KPEX CC", 4.0, ("structure", name),
                      lambda name=name, nets=nets: structure_run(name, nets, os.path.join(out, "structures", name))))
    tasks.append((f"Magic R+C, capacitors as extresist writes them, {cell}", 1.5, ("raw",),
                  lambda: magic_rc(mag, cell, os.path.join(d, "rc_raw"), caps_once=False)[0]))
    tasks.append((f"Magic plain C, {cell}", 0.7, ("c",), lambda: magic_c(mag, cell, os.path.join(d, "c"))[0]))
    tasks.sort(key=lambda t: -t[1])
    res, times = {}, {}

    def run(t):
        t0 = time.time()
        return t, t[3](), time.time() - t0

    with ThreadPoolExecutor(max(1, jobs)) as ex:
        futs = [ex.submit(run, t) for t in tasks]
        for k, f in enumerate(as_completed(futs), 1):
            t, r, dt = f.result()
            res[t[2]], times[t[0]] = r, round(dt, 1)
            log(f"[extraction {k}/{len(tasks)}] {t[0]}: {dt:.1f} s (elapsed {time.time() - t_all:.0f} s)")
    rc_of = {c: build_rc(c, os.path.join(out, "survey", c)) for c in cells}
    times["all runs (wall)"] = round(time.time() - t_all, 1)
    kp = {c: res[("kpex", c)][:2] for c in cells}
    return dict(cell=cell, rc=rc_of[cell], raw=res[("raw",)], c=res[("c",)], kr=kp[cell][0], kr_sw=kp[cell][1],
                kpex=kp, rc_of=rc_of, cells=cells, gds=gds[cell],
                structures={n: res[("structure", n)] for n, _, _ in structures()},
                solves={sp: res[("fastcap", sp)] for sp in PAIR["spacings"]}, times=times)


def slice_row(rc_netlist, kpex_netlist, sidewall):
    """The check on one slice and the size of each adjustment of KPEX, per net:
    dict(rows, bad, sidewall={net: (stated - written) / written},
    poly={net: (compared - stated) / stated}, supply=(Magic, KPEX as written) VDD-VSS fF)."""
    rows, bad = check(rc_netlist, kpex_netlist, sidewall)
    written = kpex_caps(kpex_netlist)
    w, s = net_totals(written), net_totals(kpex_caps(kpex_netlist, sidewall))
    c = net_totals(kpex_caps(kpex_netlist, sidewall, poly_sidewall=False))
    m = caps(read_spice(rc_netlist)[0], magic_net)
    sp = tuple(sorted(SUPPLY_PAIR))
    return dict(rows=rows, bad=bad, sidewall={n: (s[n] - w[n]) / w[n] for n in w if w[n] > 0},
                poly={n: (c[n] - s[n]) / s[n] for n in s if s[n] > 0}, supply=(m.get(sp), written.get(sp)))


def survey(d):
    """{cell: slice_row} over every slice of collect()'s result."""
    return {c: slice_row(d["rc_of"][c], *d["kpex"][c]) for c in d["cells"]}


def render(d, sv=None, survey_report=False):
    """reports/extraction.md (the sign-off's set of slices) or, survey_report=True,
    reports/extraction_survey.md (every slice with devices) from collect()'s
    result: (text, failures on the checked slices, failures of the check on
    extresist's capacitors as written)."""
    cell = d["cell"]
    sv = sv or survey(d)
    cc = {t: caps(read_spice(d[t])[0], magic_net) for t in ("rc", "raw", "c")}
    cc["kc"] = kpex_caps(d["kr"])
    cc["kc_stated"] = kpex_caps(d["kr"], d["kr_sw"])
    cc["kc_cmp"] = kpex_caps(d["kr"], d["kr_sw"], poly_sidewall=False)
    tot = {t: net_totals(v) for t, v in cc.items()}
    rows, bad = compare(tot["rc"], tot["kc_cmp"])
    _, bad_raw = compare(tot["raw"], tot["kc_cmp"])
    nets = [n for n, *_ in rows]

    els_m, devs_m = read_spice(d["rc"])
    els_k, devs_k = read_spice(d["kr"])
    pins = ("A", "PAD", "VDD", "VSS")
    rm = r_paths(els_m, devs_m, magic_net, nets, lambda n: n if n in pins else None)
    rk = r_paths(els_k, devs_k, kpex_net, nets, lambda n: n if n in pins else None)
    na, npm = nwell_area(d["gds"], cell)
    kc_ = kit_coefficients()
    ver = _kpex_version()

    def pair(t, a, b):
        return cc[t].get(tuple(sorted((a, b))), 0.0)

    def rel(a, b):
        return None if a is None or not b else (a - b) / b

    def span(dd):
        lo, hi = min(dd, key=dd.get), max(dd, key=dd.get)
        return f"{dd[lo]:+.0%} ({lo}) .. {dd[hi]:+.0%} ({hi})"

    checked = [c for c in d["cells"] if c not in SURVEY_SKIP]
    sw_all = [v for c in checked for v in sv[c]["sidewall"].values()]
    po_all = [v for c in checked for v in sv[c]["poly"].values()]
    sup = [sv[c]["supply"] for c in checked if None not in sv[c]["supply"]]
    sw_cell = sum(r["fF"] for r in _sidewall_records(d["kr_sw"]))
    po_cell = sum(r["fF"] for r in _sidewall_records(d["kr_sw"]) if r["layer"] == "poly")
    if survey_report:
        head = [f"# Extraction survey: every slice with devices, Magic against KLayout-PEX", "",
                "Generated by `make extraction` (`python -m umbrellapad.extraction`) with the FastCap2 solves; "
                "every number is from that run (its run times: build/extraction/times.json). The sign-off "
                f"checks {cell} and {BIG} (reports/extraction.md, the same sections on those two slices); this "
                "report carries the check on every slice with devices and is not regenerated by it.", ""]
    else:
        head = [f"# Extraction: {cell}, Magic against KLayout-PEX", "",
                "Generated by `make extraction` (`python -m umbrellapad.extraction`) and regenerated by the sign-off "
                "(`tests/test_extraction.py`, which fails when it differs from this file); every number is from "
                "that run (its run times: build/extraction/times.json). The FastCap2 solves of the met1 pair "
                "(a fixed structure) are `make extraction`'s, committed with their inputs in "
                "reports/extraction_fastcap.json (the sign-off fails when those inputs are not today's); the "
                f"check on every slice with devices is reports/extraction_survey.md (`make extraction`).", ""]
    L = head + [
         "Extractors: the flow's Magic R+C netlist (`flow.rc_extract`: `extract all`, `select top cell`, "
         "`extresist all`, each capacitance once, `ext2spice extresist on`; the one `make check` writes); Magic's "
         "plain C extraction of the same `.mag`; KLayout-PEX " + ver + " (`kpex extract --2.5D`, its analytical "
         "engine) on the GDS: RC mode on this driver (its capacitors, summed per pair of nets, are its CC "
         "mode's), CC mode on the other slices. KPEX's substrate node (VSUBS / sky130_gnd) is read as VSS, "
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
         "term is taken at the kit's coefficient (KPEX " + ver + " halves it; the met1 pairs "
         "below put Magic's full value next to the kit's OpenRCX table and a field solve, KPEX's half well "
         "below both) and its gate-to-gate poly sidewall is left out; both extractors give the hand value "
         "on isolated structures.",
         "- The gate nets' resistance is real: the drains-to-gates resistance of n1-n3 (poly gate lines) is "
         "the same from both extractors (table below). It is what the extra resistance networks add to the "
         "driver's delay.", "",
         "## Adjustments and exclusions", "",
         "What the check changes in KPEX or leaves out, why, and how large it is in this run "
         f"(\"all slices\": the {len(checked)} checked slices of the table at the end"
         + ("" if survey_report else "; every slice with devices: reports/extraction_survey.md") + ").", "",
         f"1. KPEX's sidewall capacitors are counted at the kit's coefficient (each added once more): KPEX "
         f"{ver} halves the coefficient once more than its own per-edge split (to follow a later Magic; the "
         "Magic here uses it as the kit states it), and on the met1 pairs below the kit's value is the one "
         "that agrees with the kit's OpenRCX table and the field solve. Size: on this driver "
         f"+{sw_cell:.2f} fF to {sum(cc['kc'].values()):.2f} fF as written, per net "
         f"{span(sv[cell]['sidewall'])}; over all slices per net {min(sw_all):+.0%} .. {max(sw_all):+.0%}.",
         "2. KPEX's poly sidewall capacitors are left out: KPEX couples neighbouring gate fingers across the "
         "diffusion between them, which Magic does not model (its gate is a device type, not poly). Size: on "
         f"this driver {po_cell:.2f} fF as KPEX writes them ({2 * po_cell:.2f} fF at the kit's coefficient, "
         f"taken out), per net {span(sv[cell]['poly'])}; over all slices per net "
         f"{min(po_all):+.0%} .. {max(po_all):+.0%}.",
         "3. The VDD-VSS capacitor is left out of both sides: Magic gives the n-well an area capacitance to "
         "the substrate, KPEX's sky130A technology has none (below). Size: on this driver Magic "
         f"{pair('c', 'VDD', 'VSS'):.2f} fF, KPEX {pair('kc', 'VDD', 'VSS'):.2f} fF; over all slices Magic "
         f"{min(s[0] for s in sup):.2f} .. {max(s[0] for s in sup):.2f} fF, KPEX {min(s[1] for s in sup):.2f} .. "
         f"{max(s[1] for s in sup):.2f} fF.",
         ]
    excl_bad = []
    for c in SURVEY_SKIP:
        if c in sv:
            devs = read_spice(d["kpex"][c][0])[1]
            mdevs = read_spice(d["rc_of"][c])[1]
            if len(devs) >= len(mdevs):
                # the exclusion's reason is gone: check it like the others
                excl_bad.append(f"{c}: KPEX now extracts every device ({len(devs)} of {len(mdevs)}); "
                                "its exclusion has no reason left")
            L.append(f"4. {c} is not checked: KPEX's LVS extracts {len(devs)} of its {len(mdevs)} diodes "
                     f"({', '.join(sorted({m for _, _, m in devs}))}) and counts the other's diffusion as "
                     "wiring, so its nets carry that diffusion's capacitance. Size (Magic R+C against KPEX "
                     "compared): " + ", ".join(f"{n} {_pct(r)}" for n, _, _, r in sv[c]["rows"]) + ".")
    L += ["", "## Per-net total capacitance", "",
          "Total C of a net to every other net, the VDD-VSS capacitor left out (below). "
          f"The check (`tests/test_extraction.py`): |Magic R+C - KPEX compared| / KPEX compared <= {BOUND:.0%} "
          f"on every net. KPEX compared = KPEX with each sidewall capacitor at the kit's coefficient "
          f"(KPEX {ver} halves it: see the met1 pairs below) and without KPEX's poly sidewall "
          "(gate to gate across the diffusion between fingers; Magic's gate is a device type and has none).", "",
          "| net | Magic R+C (flow) | Magic plain C | KPEX as written | KPEX, sidewall as stated | "
          "KPEX compared | R+C vs compared | extresist's capacitors as written |",
          "|---|---:|---:|---:|---:|---:|---:|---:|"]
    for n, m, k, r in rows:
        L.append(f"| {n} | {_f(m)} | {_f(tot['c'].get(n))} | {_f(tot['kc'].get(n))} | "
                 f"{_f(tot['kc_stated'].get(n))} | {_f(k)} | {_pct(r)} | {_f(tot['raw'].get(n))} "
                 f"({_pct(rel(tot['raw'].get(n), k))}) |")
    L += ["", f"Sum of all capacitors (VDD-VSS included): Magic R+C {sum(cc['rc'].values()):.2f}, "
          f"plain C {sum(cc['c'].values()):.2f}, extresist's capacitors as written {sum(cc['raw'].values()):.2f}, "
          f"KPEX as written {sum(cc['kc'].values()):.2f}, compared {sum(cc['kc_cmp'].values()):.2f}.", "",
          "Check on this driver: " + ("holds." if not bad else "FAILS: " + "; ".join(bad)), "",
          "Check on extresist's capacitors as written (the damaged case, must fail): "
          + (f"fails on {len(bad_raw)} nets." if bad_raw else "HOLDS: the check cannot see the fault."), "",
          "## Main couplings", "", "| pair | Magic R+C | Magic plain C | KPEX as written | KPEX compared |",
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
          "it drives (its poly gate lines). " + R_TEXT, "",
          "| path | Magic R+C | KPEX RC | Magic vs KPEX | bound |", "|---|---:|---:|---:|---|"]
    r_rows, r_bad = r_check(rm, rk)
    for key, m, k, r, b in r_rows:
        L.append(f"| {key} | {m:.1f} | {_f(k, 1)} | {_pct(r)} | {b} |")
    L += ["", "Check on this driver: " + ("holds." if not r_bad else "FAILS: " + "; ".join(r_bad))]
    bad += r_bad
    cm, ck = counts(d["rc"]), counts(d["kr"])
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
    srows = structure_rows(d["structures"], d["solves"])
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
          "## All slices" if survey_report else "## Slices checked", "",
          ("The check on every slice with devices (the diode clamp aside, adjustment 4): " if survey_report else
           f"The check on {' and '.join(checked)} (every slice with devices: reports/extraction_survey.md): ")
          + "Magic R+C against "
          "KPEX compared, the nets with the lowest and the highest ratio, and per slice the largest change "
          "each adjustment of KPEX makes to one net (1: sidewall at the kit's coefficient, 2: poly sidewall "
          "left out).", "",
          "| slice | nets | lowest | highest | adjustment 1 | adjustment 2 | check |", "|---|---:|---|---|---|---|---|"]
    for c in checked:
        s = sv[c]
        rr = [(r, n) for n, _, _, r in s["rows"] if r is not None]
        lo, hi = min(rr), max(rr)
        n1 = max(s["sidewall"], key=s["sidewall"].get)
        n2 = min(s["poly"], key=s["poly"].get)
        a2 = f"{n2} {s['poly'][n2]:+.0%}" if s["poly"][n2] < 0 else "none (no poly sidewall)"
        L.append(f"| {c} | {len(s['rows'])} | {lo[1]} {lo[0]:+.0%} | {hi[1]} {hi[0]:+.0%} | "
                 f"{n1} {s['sidewall'][n1]:+.0%} | {a2} | "
                 f"{'holds' if not s['bad'] else 'FAILS: ' + '; '.join(s['bad'])} |")
    bad += [f"{c}: {b}" for c in checked if c != cell for b in sv[c]["bad"]] + excl_bad
    return "\n".join(L) + "\n", bad, bad_raw


def _sidewall_records(path):
    import json
    with open(path) as f:
        return json.load(f)


def report(cell=CELL, out=OUT, jobs=2):
    """make extraction: the FastCap2 solves (committed with their inputs,
    FASTCAP_JSON), reports/extraction.md on the sign-off's slices and
    reports/extraction_survey.md on every slice with devices; the run times to
    build/extraction/times.json.  Returns 0 when the check holds on every checked
    slice and fails on extresist's capacitors as written."""
    import json
    t0 = time.time()
    d = collect(cell, out, jobs, solve=True)
    save_solves(d["solves"])
    full = collect(cell, os.path.join(out, "survey"), jobs, cells=slice_cells())
    bad, bad_raw = [], True
    for path, dd, sr in ((REPORT, d, False), (SURVEY_REPORT, full, True)):
        txt, b, br = render(dd, survey_report=sr)
        bad += b
        bad_raw = bad_raw and bool(br)
        os.makedirs(os.path.dirname(path), exist_ok=True)
        with open(path + ".tmp", "w") as f:
            f.write(txt)
        os.replace(path + ".tmp", path)
    times = dict(d["times"], **{f"survey: {k}": v for k, v in full["times"].items()})
    times["all of the above (wall)"] = round(time.time() - t0, 1)
    with open(os.path.join(out, "times.json"), "w") as f:
        json.dump(times, f, indent=1)
    print(f"[extraction] wrote {os.path.relpath(REPORT, ROOT)}, {os.path.relpath(SURVEY_REPORT, ROOT)}, "
          f"{os.path.relpath(FASTCAP_JSON, ROOT)} in {time.time() - t0:.1f} s "
          f"(run times: {os.path.relpath(os.path.join(out, 'times.json'), ROOT)})", flush=True)
    for b in sorted(set(bad)):
        print(f"[extraction] FAIL {b}", flush=True)
    if not bad_raw:
        print("[extraction] FAIL: the check does not catch extresist's capacitors as written", flush=True)
    return 1 if bad or not bad_raw else 0


def _kpex_version():
    import glob
    m = [re.match(r"klayout_pex-(\d+\.\d+\.\d+)\.dist-info", os.path.basename(p))
         for p in glob.glob(os.path.join(PEX_VENV, "lib", "python*", "site-packages", "klayout_pex-*.dist-info"))]
    m = [x for x in m if x]
    return m[0].group(1) if len(m) == 1 else "?"


def main(argv=None):
    ap = argparse.ArgumentParser(prog="umbrellapad.extraction")
    ap.add_argument("--cell", default=CELL)
    ap.add_argument("-j", "--jobs", type=int, default=len(os.sched_getaffinity(0)))
    a = ap.parse_args(argv)
    try:
        return report(a.cell, jobs=a.jobs)
    except (ExtractionError, tools.ToolError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
