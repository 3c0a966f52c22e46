"""What the layout adds to the schematic: an extraction-driven report.

  python -m umbrellapad.parasitics [CELL ...]      (make parasitics)
writes reports/parasitics.md and the figures group "parasitics".

Per slice with a signal path (drivers, the tri-state driver, receivers):

  wiring C   per internal node and the input pin: the Magic-extracted
             capacitance on the node's wires (every capacitor of the R+C netlist
             build/cells/<c>/rc/<c>_rc.spice on the node or its sub-nodes, to any
             other node).  Magic leaves device gate and junction capacitance to
             the models, so this is the extracted total minus the devices' own.
  gate C     the gate charge the node delivers over a full swing, divided by
             VDD, measured on the schematic in the delay bench (a 0 V source in
             series with the gates the node drives), so Miller charge is in it.
  delay      the same bench on the post-layout netlist and on the schematic:
             the hand CDL cells/<c>/<c>.cdl written per finger with the
             junction areas Magic gives the same finger structure (fingers.py):
             tpLH / tpHL (input 50 % -> output 50 %), 10-90 % transitions and
             the peak supply current of each edge (larger of VDD and VSS),
             M = 10 / 100 / 1000 minimum inverters (INV1: nfet 0.42, pfet
             0.84, L 0.15; one real INV1 plus a current-controlled source
             drawing M-1 times its input current), 100 ps input (10-90 %),
             at tt_025C_1v80 and ss_100C_1v60.
  input C    the input source's charge over the swing / VDD, post-layout and
             schematic (whose input pin sees only the stage-1 gates).

ngspice: `.options method=gear reltol=1e-5 trtol=1`, no step cap below the
LTE control.  One ngspice process per corner; each slice is its own circuit
(`source` in one .control block), both views side by side on one input
ramp, each view on its own rails.  Before every measure the output must have
settled within 1 % of its rail (before the rising input, before the falling
input, at the end); a measure that fails or an output that has not settled is
an error naming cell, corner and vector.

Targets (figures list, group "parasitics"):
  post-layout tpLH and tpHL within 10 % of the schematic at M = 100, tt and ss,
  every driver; each asymmetric driver's fast-edge delay ratio (asymmetric /
  symmetric of the same drive) within 0.03 of its schematic ratio at every
  load and corner; input pin capacitance at most 2x the stage-1 gate
  capacitance (tt, M = 100)."""
import argparse
import json
import os
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor

from . import ROOT, corners, figures, slices, tools
from .config import Rules, Template
from .fingers import write_schematic

OUT = os.path.join(ROOT, "build", "parasitics")
REPORT = os.path.join(ROOT, "reports", "parasitics.md")
CORNERS = ("tt_025C_1v80", "ss_100C_1v60")
LOADS = (10, 100, 1000)
TR = 100e-12                    # input transition, 10-90 %
T1 = 0.2e-9                     # input rises
THALF = {10: 4e-9, 100: 8e-9, 1000: 40e-9}     # half period per load: long enough to settle
SETTLE = 0.01                   # output within 1 % of its rail before each measure
TARGET_DELAY = 0.10
TARGET_RATIO = 0.03
TARGET_CIN = 2.0
M_TARGET = 100

figures.register("parasitics", "make parasitics")

INV1 = """.subckt umb_par_inv1 a y vdd vss
XN y a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XP y a vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
.ends"""


class MeasureError(Exception):
    pass


def cells_default():
    return [c for c in slices.driver_names()]


POST = os.path.join(ROOT, "build", "cells")      # <POST>/<cell>/rc/<cell>_rc.spice


def post_netlist(cell):
    p = os.path.join(POST, cell, "rc", f"{cell}_rc.spice")
    if not os.path.exists(p):
        raise tools.ToolError(f"{p} missing: run the check (extraction) first (make check)")
    return p


def signal_nets(sz):
    """(input pin, output pin, [internal nodes that gate a stage of the signal path])."""
    stages = sz.layout_stages()
    pins = set(sz.pin_list())
    gated = {ls["net_in"] for ls in stages if ls["role"] not in ("rres", "ncap", "diode")}
    internal = []
    for ls in stages:
        n = ls["net_out"]
        if n and n not in pins and n in gated and n not in internal:
            internal.append(n)
    return sz.pins["in"], sz.pins["out"], internal


def wiring_c(netlist, cell):
    """{node: F}: sum of the extracted capacitors with one terminal on the node or
    one of its sub-nodes (node.xN) and the other elsewhere."""
    txt = open(netlist).read()
    body = re.search(rf"^\.subckt {re.escape(cell)} .*?^\.ends", txt, re.M | re.S | re.I)
    if not body:
        raise tools.ToolError(f"{netlist}: no .subckt {cell}")
    tot = {}
    for ln in body.group(0).splitlines():
        w = ln.split()
        if len(w) < 4 or w[0][0].upper() != "C":
            continue
        a, b = w[1].split(".")[0], w[2].split(".")[0]
        v = w[3]
        m = re.fullmatch(r"([0-9.eE+-]+)([a-zA-Z]*)", v)
        scale = {"": 1, "f": 1e-15, "p": 1e-12, "a": 1e-18, "n": 1e-9}[m.group(2).lower()]
        c = float(m.group(1)) * scale
        if a == b:
            continue
        for n in (a, b):
            tot[n] = tot.get(n, 0.0) + c
    return tot


# ------------------------------------------------------------------ the bench
def _cell_circuit(cell, corner, d):
    """One circuit: post-layout (view p) and schematic (view s) on one input."""
    r = Rules()
    t = Template(rules=r)
    sz = slices.load(cell, r, t)[2]
    a_in, a_out, internal = signal_nets(sz)
    sch = os.path.join(d, f"{cell}_sch.spice")
    sch_pins = write_schematic(r, t, sz, os.path.join(slices.cell_dir(cell), f"{cell}.cdl"), sch,
                               f"{cell}__sch", sense=[a_in] + internal)
    from .cdl import netlist_ports
    post = post_netlist(cell)
    post_pins = netlist_ports(post, cell)
    c = corners.get(corner)
    V = c.vdd
    en = sz.pins.get("en") if sz.kind == "tristate" else None
    L = [f"* parasitics bench {cell} {corner}"] + corners.model_lines(c) + [
        ".options method=gear reltol=1e-5 trtol=1 klu",
        INV1, f".include {post}", f".include {sch}",
        f".param vdd={V} tr={TR} t1={T1} thalf={THALF[LOADS[0]]} mload={LOADS[0]}",
        "VA a 0 DC 0 PWL(0 0 {t1} 0 {t1+tr/0.8} {vdd} {t1+thalf} {vdd} {t1+thalf+tr/0.8} 0)",
        "VDDL vddl 0 {vdd}"]
    for v, pins, sub in (("p", post_pins, cell), ("s", sch_pins, f"{cell}__sch")):
        conn = {"VDD": f"vdd_{v}", "VSS": f"vss_{v}", a_in: f"in_{v}", a_out: f"out_{v}"}
        if en:
            conn[en] = f"vdd_{v}"
        ext = []
        if v == "s":
            ext.append(f"s_{a_in}g")
            L.append(f"VG{a_in}_s in_s s_{a_in}g 0")
            for n in internal:
                ext += [f"s_{n}", f"s_{n}g"]
                L.append(f"VG{n}_s s_{n} s_{n}g 0")
        L += [f"VA_{v} a in_{v} 0", f"VDD_{v} vdd_{v} 0 {{vdd}}", f"VSS_{v} vss_{v} 0 0",
              f"X{v} " + " ".join(conn[p] for p in pins) + " " + " ".join(ext) + f" {sub}",
              f"VL_{v} out_{v} lg_{v} 0",
              f"XL_{v} lg_{v} lo_{v} vddl 0 umb_par_inv1",
              f"FL_{v} out_{v} 0 VL_{v} {{mload-1}}"]
    L.append(".end")
    path = os.path.join(d, f"{cell}_{corner}.cir")
    with open(path, "w") as f:
        f.write("\n".join(L) + "\n")
    return path, internal, V


def _measures(cell, internal, V, M):
    """Control lines measuring one vector; every result echoed as
    MEAS cell M view quantity value (unique names: no stale value survives)."""
    t2 = T1 + THALF[M]
    ts = t2 + THALF[M]
    lo, hi, mid = 0.1 * V, 0.9 * V, 0.5 * V
    out = []

    def meas(name, expr):
        out.append(f"meas tran {name} {expr}")
        out.append(f'echo "MEAS {cell} {M} {name} $&{name}"')
    for v in ("p", "s"):
        o = f"v(out_{v})"
        meas(f"{v}_v0", f"find {o} at={T1 - 10e-12:.6g}")
        meas(f"{v}_v1", f"find {o} at={t2 - 10e-12:.6g}")
        meas(f"{v}_v2", f"find {o} at={ts - 10e-12:.6g}")
        meas(f"{v}_tplh", f"trig v(a) val={mid} rise=1 targ {o} val={mid} rise=1")
        meas(f"{v}_tphl", f"trig v(a) val={mid} fall=1 targ {o} val={mid} fall=1")
        meas(f"{v}_trise", f"trig {o} val={lo} rise=1 targ {o} val={hi} rise=1")
        meas(f"{v}_tfall", f"trig {o} val={hi} fall=1 targ {o} val={lo} fall=1")
        meas(f"{v}_idd_r", f"min i(vdd_{v}) from={T1:.6g} to={t2:.6g}")
        meas(f"{v}_iss_r", f"max i(vss_{v}) from={T1:.6g} to={t2:.6g}")
        meas(f"{v}_idd_f", f"min i(vdd_{v}) from={t2:.6g} to={ts:.6g}")
        meas(f"{v}_iss_f", f"max i(vss_{v}) from={t2:.6g} to={ts:.6g}")
        meas(f"{v}_qin_r", f"integ i(va_{v}) from={T1:.6g} to={t2:.6g}")
        meas(f"{v}_qin_f", f"integ i(va_{v}) from={t2:.6g} to={ts:.6g}")
    for n in internal:
        meas(f"s_qg_{n}_r", f"integ i(vg{n}_s) from={T1:.6g} to={t2:.6g}")
        meas(f"s_qg_{n}_f", f"integ i(vg{n}_s) from={t2:.6g} to={ts:.6g}")
    return out, ts


def run_corner(args):
    corner, cells = args
    d = os.path.join(OUT, corner)
    os.makedirs(d, exist_ok=True)
    ctl = []
    info = {}
    for k, cell in enumerate(cells, 1):
        path, internal, V = _cell_circuit(cell, corner, d)
        internal = [signal_nets(slices.load(cell)[2])[0]] + internal      # gate charge of the pin too
        info[cell] = dict(internal=internal, vdd=V)
        ctl += [f'echo "PROGRESS {cell} {k}/{len(cells)}"', f"source {os.path.basename(path)}"]
        for M in LOADS:
            lines, ts = _measures(cell, internal, V, M)
            ctl += [f"alterparam thalf={THALF[M]}", f"alterparam mload={M}", "reset",
                    f"tran 1p {ts:.6g} 0 {ts / 50:.6g}"] + lines + ["destroy all"]
        ctl.append("remcirc")
    deck = os.path.join(d, f"parasitics_{corner}.spice")
    t0 = time.time()
    res = {}
    for (cell, M, q), val in run_deck(deck, f"parasitics: {len(cells)} slices at {corner}, one circuit per slice",
                                      ctl, r"^MEAS (\S+) (\d+) (\w+) (\S+)\s*$"):
        res.setdefault(cell, {}).setdefault(M, {})[q] = val
    return corner, res, info, time.time() - t0, deck + ".log"


def run_deck(deck, title, ctl, pattern):
    """Write a batch deck of the control lines, run ngspice on it (one thread) and
    read the echoed measures: [(the pattern's groups but the last, value or None)]."""
    d = os.path.dirname(deck)
    with open(deck, "w") as f:
        f.write("\n".join([f"* {title}", ".control", "set noaskquit"] + ctl + ["quit", ".endc", ".end"]) + "\n")
    tools.spiceinit(d)
    tools.run(["ngspice", "-b", os.path.basename(deck)], d, deck + ".log", timeout=3000,
              env=dict(os.environ, OMP_NUM_THREADS="1"))
    out = []
    for m in re.finditer(pattern, open(deck + ".log").read(), re.M):
        *key, v = m.groups()
        try:
            val = float(v)
        except ValueError:
            val = None
        out.append((tuple(key), val))
    return out


def settled(v, rail, V):
    """The settle test: an output within SETTLE of V of its rail."""
    return abs(v - rail) <= SETTLE * V


def _check(cell, corner, M, m, internal, V, log):
    """Settled outputs and every measure present, or MeasureError naming the vector."""
    where = f"{cell}, corner {corner}, vector M={M}"
    need = [f"{v}_{q}" for v in "ps" for q in ("v0", "v1", "v2", "tplh", "tphl", "trise", "tfall",
                                               "idd_r", "iss_r", "idd_f", "iss_f", "qin_r", "qin_f")]
    need += [f"s_qg_{n}_{e}" for n in internal for e in "rf"]
    for v, view in (("p", "post-layout"), ("s", "schematic")):
        for q, rail, when in ((f"{v}_v0", 0.0, "before the rising input"), (f"{v}_v1", V, "before the falling input"),
                              (f"{v}_v2", 0.0, "at the end")):
            if m.get(q) is not None and not settled(m[q], rail, V):
                raise MeasureError(f"{where}: {view} output {m[q]:.4f} V {when}, not within "
                                   f"{SETTLE * 100:.0f} % of {rail} V (not settled)")
    miss = [q for q in need if m.get(q) is None]
    if miss:
        raise MeasureError(f"{where}: measure(s) {', '.join(miss)} failed (see {log})")


def simulate(cells, corner_names=CORNERS):
    os.makedirs(OUT, exist_ok=True)
    t0 = time.time()
    out, info = {}, {}
    n = len(corner_names)
    print(f"[parasitics] {len(cells)} slices x {len(LOADS)} loads x 2 views x {n} corners "
          f"(one ngspice process per corner)", flush=True)
    with ProcessPoolExecutor(max(1, min(n, len(os.sched_getaffinity(0))))) as ex:
        for k, (corner, res, inf, dt, log) in enumerate(ex.map(run_corner, [(c, cells) for c in corner_names]), 1):
            print(f"[parasitics {k}/{n}] corner {corner}: {dt:.1f} s", flush=True)
            for cell in cells:
                for M in LOADS:
                    m = res.get(cell, {}).get(str(M), {})
                    _check(cell, corner, M, m, inf[cell]["internal"], inf[cell]["vdd"], log)
            out[corner] = res
            info = inf
    print(f"[parasitics] simulated in {time.time() - t0:.1f} s", flush=True)
    return out, info


# ------------------------------------------------------------------ attribution
# Where the post-layout delay comes from: the same bench on copies of the R+C
# netlist with a part of the parasitics taken out, on a few slices (typical
# corner, M = 100; about 50 s of CPU).  What remains between "no R" / "no C" and the schematic is
# the other part; the two supply / signal rows split the resistance.
ATTRIB_CELLS = ("umb_drv_sym_x1", "umb_drv_sym_x4", "umb_rx")
ATTRIB_CORNER, ATTRIB_M = CORNERS[0], M_TARGET
VARIANTS = (("noR", "every extracted resistor shorted (1 mohm)"),
            ("noC", "every extracted capacitor removed"),
            ("noRsup", "the VDD and VSS nets' resistors shorted (contacts, columns, rails, via stacks)"),
            ("noRsig", "the signal nets' resistors shorted (input pin, stage outputs, output pin: "
                       "poly gates, contacts, li1 / met1 / met2 runs)"))


def variant_netlist(cell, name, out_dir):
    """A copy of the cell's R+C netlist as subckt <cell>__<name> with one part of
    the parasitics taken out (VARIANTS) -> path."""
    sz = slices.load(cell)[2]
    a_in, a_out, internal = signal_nets(sz)
    sig = {a_in, a_out, *internal}
    txt = open(post_netlist(cell)).read()
    out = []
    for ln in txt.splitlines():
        w = ln.split()
        if w and w[0].lower() == ".subckt" and w[1] == cell:
            ln = ln.replace(f".subckt {cell} ", f".subckt {cell}__{name} ", 1)
        elif w and w[0][0] in "Rr" and len(w) >= 4:
            nets = {w[1].split(".")[0], w[2].split(".")[0]}
            if (name == "noR" or (name == "noRsup" and nets <= {"VDD", "VSS"})
                    or (name == "noRsig" and nets <= sig)):
                ln = f"{w[0]} {w[1]} {w[2]} 1e-3"
        elif w and w[0][0] in "Cc" and name == "noC":
            continue
        out.append(ln)
    path = os.path.join(out_dir, f"{cell}__{name}.spice")
    with open(path, "w") as f:
        f.write("\n".join(out) + "\n")
    return path


def run_attribution(cells=ATTRIB_CELLS, corner=ATTRIB_CORNER, M=ATTRIB_M):
    """{cell: {view: {tplh, tphl}}} for the schematic (s), post-layout (p) and the
    variants, one ngspice process (each slice its own circuit)."""
    from .cdl import netlist_ports
    d = os.path.join(OUT, "attribution")
    os.makedirs(d, exist_ok=True)
    ctl = []
    V = corners.get(corner).vdd
    for cell in cells:
        path, internal, V = _cell_circuit(cell, corner, d)
        sz = slices.load(cell)[2]
        a_in, a_out, _ = signal_nets(sz)
        en = sz.pins.get("en") if sz.kind == "tristate" else None
        pins = netlist_ports(post_netlist(cell), cell)
        add = []
        for v, _ in VARIANTS:
            add.append(f".include {variant_netlist(cell, v, d)}")
            conn = {"VDD": f"vdd_{v}", "VSS": f"vss_{v}", a_in: f"in_{v}", a_out: f"out_{v}"}
            if en:
                conn[en] = f"vdd_{v}"
            add += [f"VA_{v} a in_{v} 0", f"VDD_{v} vdd_{v} 0 {{vdd}}", f"VSS_{v} vss_{v} 0 0",
                    f"X{v} " + " ".join(conn[p] for p in pins) + f" {cell}__{v}",
                    f"VL_{v} out_{v} lg_{v} 0", f"XL_{v} lg_{v} lo_{v} vddl 0 umb_par_inv1",
                    f"FL_{v} out_{v} 0 VL_{v} {{mload-1}}"]
        txt = open(path).read().replace("\n.end\n", "\n" + "\n".join(add) + "\n.end\n")
        with open(path, "w") as f:
            f.write(txt)
        t2 = T1 + THALF[M]
        ts = t2 + THALF[M]
        ctl += [f"source {os.path.basename(path)}", f"alterparam thalf={THALF[M]}", f"alterparam mload={M}",
                "reset", f"tran 1p {ts:.6g} 0 {ts / 50:.6g}"]
        for v in ["s", "p"] + [x for x, _ in VARIANTS]:
            o = f"v(out_{v})"
            for q, expr in ((f"{v}_v1", f"find {o} at={t2 - 10e-12:.6g}"), (f"{v}_v2", f"find {o} at={ts - 10e-12:.6g}"),
                            (f"{v}_tplh", f"trig v(a) val={V / 2} rise=1 targ {o} val={V / 2} rise=1"),
                            (f"{v}_tphl", f"trig v(a) val={V / 2} fall=1 targ {o} val={V / 2} fall=1")):
                ctl += [f"meas tran {q} {expr}", f'echo "ATTR {cell} {q} $&{q}"']
        ctl += ["destroy all", "remcirc"]
    deck = os.path.join(d, f"attribution_{corner}.spice")
    res = {}
    for (cell, v, q), x in run_deck(deck, f"parasitics attribution: {len(cells)} slices at {corner}, M = {M}", ctl,
                                    r"^ATTR (\S+) (\w+)_(v1|v2|tplh|tphl) (\S+)\s*$"):
        res.setdefault(cell, {}).setdefault(v, {})[q] = x
    for cell in cells:
        for v in ["s", "p"] + [x for x, _ in VARIANTS]:
            m = res.get(cell, {}).get(v, {})
            where = f"{cell}, corner {corner}, vector M={M}, view {v}"
            if any(m.get(q) is None for q in ("v1", "v2", "tplh", "tphl")):
                raise MeasureError(f"{where}: a measure failed (see {deck}.log)")
            if not (settled(m["v1"], V, V) and settled(m["v2"], 0.0, V)):
                raise MeasureError(f"{where}: output not settled within {SETTLE * 100:.0f} % of its rail")
    return res


def attribution_lines(res, corner=ATTRIB_CORNER, M=ATTRIB_M):
    L = ["", f"## Where the post-layout delay comes from ({corner}, M = {M})", "",
         "The same bench on copies of the R+C netlist with one part of the parasitics taken out "
         "(`parasitics.VARIANTS`); each column is the delay and, in brackets, its excess over the "
         "schematic.  The excess left with no R is the wiring C's share, the excess left with no C "
         "the resistance's (with the devices' own C); the supply / signal columns split the "
         "resistance by net.", "",
         "| slice | edge | schematic | post-layout | no R | no C | supply R shorted | signal R shorted |",
         "|---|---|---|---|---|---|---|---|"]
    for cell, r in res.items():
        for e in ("tplh", "tphl"):
            s = r["s"][e]

            def cellf(v):
                x = r[v][e]
                return f"{_ps(x)} ({(x / s - 1) * 100:+.1f} %)"
            L.append(f"| {cell} | {e} | {_ps(s)} | " + " | ".join(cellf(v) for v in ("p", "noR", "noC", "noRsup",
                                                                                     "noRsig")) + " |")
    return L


# ------------------------------------------------------------------ figures
def derive(m, V):
    f = {}
    for v in "ps":
        f[v] = dict(tplh=m[f"{v}_tplh"], tphl=m[f"{v}_tphl"], trise=m[f"{v}_trise"], tfall=m[f"{v}_tfall"],
                    ipk_r=max(-m[f"{v}_idd_r"], m[f"{v}_iss_r"]), ipk_f=max(-m[f"{v}_idd_f"], m[f"{v}_iss_f"]),
                    cin=(abs(m[f"{v}_qin_r"]) + abs(m[f"{v}_qin_f"])) / 2 / V)
    return f


def gate_c(m, n, V):
    return (abs(m[f"s_qg_{n}_r"]) + abs(m[f"s_qg_{n}_f"])) / 2 / V


def partners(cells):
    """{asymmetric driver: (symmetric driver of the same drive, fast edge 'tplh' | 'tphl')}."""
    out = {}
    for c in cells:
        sz = slices.load(c)[2]
        if sz.kind == "receiver" or set(sz.stages) == {"INV"}:
            continue
        sym = [s for s in cells if slices.load(s)[2].kind == "tapered" and set(slices.load(s)[2].stages) == {"INV"}
               and slices.load(s)[2].x == sz.x]
        if sym:
            out[c] = (sym[0], "tplh" if sz.stages[-1] == "INVU" else "tphl")
    return out


def analyse(cells, sim, info):
    """Per cell: nodes (wiring / gate C), per corner and load the derived
    figures of both views; and the figure rows."""
    data = {}
    for c in cells:
        sz = slices.load(c)[2]
        a_in, _, internal = signal_nets(sz)
        wc = wiring_c(post_netlist(c), c)
        tt = sim[CORNERS[0]][c][str(M_TARGET)]
        V0 = corners.get(CORNERS[0]).vdd
        d0 = derive(tt, V0)
        nodes = [dict(node=a_in, pin=True, wiring=wc.get(a_in, 0.0), gate=gate_c(tt, a_in, V0),
                      cin_post=d0["p"]["cin"], cin_sch=d0["s"]["cin"], pull=bool(getattr(sz, "pull_dev", None)))]
        for n in internal:
            nodes.append(dict(node=n, pin=False, wiring=wc.get(n, 0.0), gate=gate_c(tt, n, V0)))
        per = {}
        for corner in CORNERS:
            V = corners.get(corner).vdd
            per[corner] = {M: derive(sim[corner][c][str(M)], V) for M in LOADS}
        data[c] = dict(kind=sz.kind, nodes=nodes, per=per)
    return data


def delay_met(dv):
    """Post-layout delay / schematic - 1 within TARGET_DELAY either way."""
    return abs(dv) <= TARGET_DELAY


def ratio_met(d):
    """Fast-edge delay ratio, post-layout minus schematic, within TARGET_RATIO either way."""
    return abs(d) <= TARGET_RATIO


def cin_met(q):
    """Input pin capacitance / stage-1 gate capacitance at most TARGET_CIN."""
    return q <= TARGET_CIN


def rows(data):
    out = []
    drivers = [c for c in data if data[c]["kind"] != "receiver"]
    receivers = [c for c in data if data[c]["kind"] == "receiver"]
    for c in drivers + receivers:
        worst, wv = None, 0.0
        vals = []
        for corner in CORNERS:
            f = data[c]["per"][corner][M_TARGET]
            for e in ("tplh", "tphl"):
                dv = f["p"][e] / f["s"][e] - 1
                vals.append(f"{corner.split('_')[0]} {e} {dv * 100:+.1f} %")
                if worst is None or abs(dv) > abs(wv):
                    worst, wv = f"{corner} {e} M={M_TARGET}", dv
        out.append(dict(id=f"delay_{c}", figure=f"{c}: post-layout tpLH / tpHL vs schematic, M = {M_TARGET}",
                        target=f"within {TARGET_DELAY * 100:.0f} %", value="; ".join(vals),
                        met=delay_met(wv), worst=worst))
    for c, (sym, e) in partners(drivers).items():
        if sym not in data:
            continue
        worst, wv = None, 0.0
        for corner in CORNERS:
            for M in LOADS:
                a, s = data[c]["per"][corner][M], data[sym]["per"][corner][M]
                rs, rp = a["s"][e] / s["s"][e], a["p"][e] / s["p"][e]
                if worst is None or abs(rp - rs) > abs(wv):
                    worst, wv = f"{corner} M={M}: schematic {rs:.3f}, post-layout {rp:.3f}", rp - rs
        out.append(dict(id=f"ratio_{c}", figure=f"{c}: fast-edge ({e}) delay ratio to {sym}, post-layout vs schematic",
                        target=f"within {TARGET_RATIO}", value=f"worst {wv:+.3f}", met=ratio_met(wv),
                        worst=worst))
    for c in drivers:
        n0 = data[c]["nodes"][0]
        q = n0["cin_post"] / n0["gate"]
        out.append(dict(id=f"cin_{c}", figure=f"{c}: input pin {n0['node']} capacitance / stage-1 gate capacitance "
                        f"(tt, M = {M_TARGET})", target=f"<= {TARGET_CIN:g}",
                        value=f"{q:.2f} ({n0['cin_post'] * 1e15:.2f} fF / {n0['gate'] * 1e15:.2f} fF)",
                        met=cin_met(q)))
    return out


# ------------------------------------------------------------------ report
def _ps(v):
    return f"{v * 1e12:.1f}"


def report(data, rws, path=REPORT, runtime=None, attrib=None):
    L = ["# Parasitics: post-layout vs schematic", "",
         "Generated by `make parasitics` (`python -m umbrellapad.parasitics`) from the Magic R+C",
         "extraction (build/cells/<c>/rc/<c>_rc.spice) and the hand CDL written per finger with the",
         "junction areas Magic gives the same finger structure (`umbrellapad/fingers.py`).",
         f"Bench: {TR * 1e12:g} ps input (10-90 %), M = {' / '.join(map(str, LOADS))} INV1 loads, "
         f"{' and '.join(CORNERS)}; ngspice gear, reltol 1e-5, trtol 1; every output settled within "
         f"{SETTLE * 100:.0f} % of its rail before each measure.",
         "Wiring C: the extracted capacitors on the node's wires (device gate and junction C are the",
         "models'); gate C: charge into the gates the node drives over a full swing / VDD, on the",
         "schematic at tt, M = 100.", ""]
    met = sum(r["met"] for r in rws)
    L += [f"## Targets ({met} of {len(rws)} met)", "", "| figure | target | measured | met |", "|---|---|---|---|"]
    for r in rws:
        L.append(f"| {r['figure']} | {r['target']} | {r['value']}" + (f" (worst: {r['worst']})" if r.get("worst")
                 else "") + f" | {'yes' if r['met'] else '**no**'} |")
    L += ["", "## Wiring capacitance per node (fF)", "",
          "| slice | node | wiring C | gate C driven | wiring / gate |", "|---|---|---|---|---|"]
    for c, d in data.items():
        for n in d["nodes"]:
            g = n["gate"]
            lbl = n["node"] + (" (input pin)" if n["pin"] else "")
            L.append(f"| {c} | {lbl} | {n['wiring'] * 1e15:.2f} | {g * 1e15:.2f} | {n['wiring'] / g:.2f} |")
    L += ["", "## Input pin capacitance (fF, tt, M = 100)", "",
          "Charge the input source delivers over a full swing / VDD; the schematic's pin sees only "
          "the stage-1 gates (and, on a pull receiver, the pull device's DC current, so none is given there).", "",
          "| slice | pin | post-layout | schematic | stage-1 gate C | post-layout / gate |", "|---|---|---|---|---|---|"]
    for c, d in data.items():
        n = d["nodes"][0]
        if n.get("pull"):
            L.append(f"| {c} | {n['node']} | n/a | n/a | {n['gate'] * 1e15:.2f} | n/a (pull device) |")
        else:
            L.append(f"| {c} | {n['node']} | {n['cin_post'] * 1e15:.2f} | {n['cin_sch'] * 1e15:.2f} | "
                     f"{n['gate'] * 1e15:.2f} | {n['cin_post'] / n['gate']:.2f} |")
    L += ["", "## Delay, transition and peak supply current: schematic / post-layout", "",
          "tp in ps, transitions 10-90 % in ps, peak current in mA (the larger of VDD and VSS on that edge).", "",
          "| slice | corner | M | tpLH sch / post (Δ) | tpHL sch / post (Δ) | rise sch / post | fall sch / post "
          "| Ipk rise sch / post | Ipk fall sch / post |", "|---|---|---|---|---|---|---|---|---|"]
    for c, d in data.items():
        for corner in CORNERS:
            for M in LOADS:
                f = d["per"][corner][M]
                s, p = f["s"], f["p"]
                L.append(f"| {c} | {corner} | {M} | {_ps(s['tplh'])} / {_ps(p['tplh'])} "
                         f"({(p['tplh'] / s['tplh'] - 1) * 100:+.1f} %) | {_ps(s['tphl'])} / {_ps(p['tphl'])} "
                         f"({(p['tphl'] / s['tphl'] - 1) * 100:+.1f} %) | {_ps(s['trise'])} / {_ps(p['trise'])} | "
                         f"{_ps(s['tfall'])} / {_ps(p['tfall'])} | {s['ipk_r'] * 1e3:.2f} / {p['ipk_r'] * 1e3:.2f} | "
                         f"{s['ipk_f'] * 1e3:.2f} / {p['ipk_f'] * 1e3:.2f} |")
    pr = partners([c for c in data if data[c]["kind"] != "receiver"])
    if pr:
        L += ["", "## Fast-edge delay ratio (asymmetric / symmetric of the same drive)", "",
              "| slice | vs | edge | corner | M | schematic | post-layout | Δ |", "|---|---|---|---|---|---|---|---|"]
        for c, (sym, e) in pr.items():
            if sym not in data:
                continue
            for corner in CORNERS:
                for M in LOADS:
                    a, s = data[c]["per"][corner][M], data[sym]["per"][corner][M]
                    rs, rp = a["s"][e] / s["s"][e], a["p"][e] / s["p"][e]
                    L.append(f"| {c} | {sym} | {e} | {corner} | {M} | {rs:.3f} | {rp:.3f} | {rp - rs:+.3f} |")
    if attrib:
        L += attribution_lines(attrib)
    if runtime is not None:
        L += ["", f"Simulation time on the machine that wrote this report: {runtime:.0f} s."]
    os.makedirs(os.path.dirname(path), exist_ok=True)
    tmp = path + ".tmp"
    with open(tmp, "w") as f:
        f.write("\n".join(L) + "\n")
    os.replace(tmp, path)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="umbrellapad.parasitics")
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--report", default=REPORT)
    ap.add_argument("--post", help="folder of <cell>/rc/<cell>_rc.spice to compare instead of build/cells "
                    "(an earlier layout on the same extraction)")
    a = ap.parse_args(argv)
    global POST
    if a.post:
        POST = os.path.abspath(a.post)
    cells = a.cells or cells_default()
    t0 = time.time()
    try:
        sim, info = simulate(cells)
    except MeasureError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    data = analyse(cells, sim, info)
    rws = rows(data)
    try:
        attrib = run_attribution([c for c in ATTRIB_CELLS if c in cells]) if not a.post else {}
    except MeasureError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    jp = os.path.join(OUT, "parasitics.json") if not a.post else os.path.splitext(a.report)[0] + ".json"
    with open(jp, "w") as f:
        json.dump(dict(data=data, rows=rws), f, indent=1, sort_keys=True, default=str)
    report(data, rws, a.report, attrib=attrib)
    if not a.cells and not a.post:
        figures.write("parasitics", rws)
    for r in rws:
        print(f"  {'met    ' if r['met'] else 'NOT MET'}  {r['figure']}: {r['value']}")
    print(f"[parasitics] {a.report} in {time.time() - t0:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
