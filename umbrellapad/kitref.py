"""Our drivers beside the kit's references (tt):

  (a) sky130_fd_sc_hd clkbuf_1/2/4/8/16, simulated from the kit's SPICE netlist
      (where it lies) in the characterization bench of umbrellapad.sim (same
      input ramp, same N x INV1 load with the CCCS trick, same measures), in one
      ngspice session on the continuous core-fet models (sim.model_lines); our
      hand-written CDL schematics run in the same session (pre-layout, the same
      footing as the kit's schematic netlists);
  (b) the sky130_fd_io__top_gpiov2 output path, from the kit's netlist, with the
      full ngspice library (libs.tech/ngspice/sky130.lib.spice: the pad holds
      ESD/5 V devices the combined library fails on), in its own session.

Our post-layout figures come from build/char/char_<corner>.json (umbrellapad.char,
same bench on the R+C-extracted netlists).

  python -m umbrellapad.kitref [--corners tt,ss,ff,sf,fs] [--no-gpio]
writes build/kitref/kitref.csv and reports/kitref.md.  Kit files are read
where they lie, never copied."""
import argparse
import csv
import json
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

from . import ROOT, tools
from . import corners as C
from .char.grids import PROOF_LOADS, PROOF_TR
from .char.benches.timing import figures as _vfig, works as _vworks


class _Sim:
    """The characterization's per-vector figures, under the names this module uses."""
    VDD = C.TYPICAL.vdd
    CORNERS = tuple(c.name for c in C.ALL)
    THALF = 0.0

    @staticmethod
    def figures(m):
        f = _vfig(m, _Sim.VDD)
        f["ipeak_vdd_r"], f["ipeak_vdd_f"] = m["ipk_vdd_r"], m["ipk_vdd_f"]
        f["ipeak_vss_r"], f["ipeak_vss_f"] = m["ipk_vss_r"], m["ipk_vss_f"]
        return f

    @staticmethod
    def works(m):
        return _vworks(m, _Sim.VDD)


sim = _Sim

OUT = os.path.join(ROOT, "build", "kitref")
REF = os.path.join(tools.PDK_ROOT, tools.PDK, "libs.ref")
SC_SPICE = os.path.join(REF, "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")
SC_LEF = os.path.join(REF, "sky130_fd_sc_hd", "lef", "sky130_fd_sc_hd.lef")
IO_SPICE = os.path.join(REF, "sky130_fd_io", "spice", "sky130_fd_io.spice")
IO_LEF = os.path.join(REF, "sky130_fd_io", "lef", "sky130_fd_io.lef")
NG_LIB = os.path.join(tools.TECH, "ngspice", "sky130.lib.spice")
CLKBUFS = (1, 2, 4, 8, 16)
GPIO = "sky130_fd_io__top_gpiov2"
DRIVES = (1, 2, 4)
KINDS = ("sym", "sf", "sr")
OURS = [f"umb_drv_{k}_x{x}" for k in KINDS for x in DRIVES]
C1P = ("c1p", PROOF_TR, 0, 1e-12)      # sanity vector: 1 pF, no inverters

# gpiov2 bench
VCCD = 1.8                              # core logic (OUT, DM, OE_N ... are VCCD-domain)
VDDIO_RUNS = (3.3, 1.8)                 # native supply first; 1.8 V = our swing
G_T1 = 2e-9
G_HALF = 12e-9
G_STOP = G_T1 + 2 * G_HALF
G_STEP = 20e-12


def clkbuf(n):
    return f"sky130_fd_sc_hd__clkbuf_{n}"


def wrap(n):
    return f"kref_clkbuf_{n}"


# ---------------------------------------------------------------- netlist facts
def spice_num(s):
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)([a-z]*)", s.strip().lower())
    if not m:
        raise ValueError(s)
    mult = {"": 1, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15}
    suf = m.group(2)
    for k in ("meg", "t", "g", "k", "m", "u", "n", "p", "f"):
        if suf.startswith(k):
            return float(m.group(1)) * mult[k]
    return float(m.group(1))


def subckts(path):
    """{name: (pins, [lines])} with continuation lines joined."""
    out, cur = {}, None
    lines = []
    with open(path) as f:
        text = f.read().splitlines()
    for raw in text:
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for ln in lines:
        w = ln.split()
        if not w or w[0].startswith("*"):
            continue
        k = w[0].lower()
        if k == ".subckt":
            cur = w[1]
            out[cur] = (w[2:], [])
        elif k == ".ends":
            cur = None
        elif cur:
            out[cur][1].append(w)
    return out


def fets(db, name, mult=1.0, nets=None, path=""):
    """Flattened fets of subckt `name`: [(model, W_um, L_um, m, [d, g, s, b])], nets
    mapped to the top level (internal nets prefixed by the instance path).  The kit
    models use .option scale=1u, so a W written 520000u (= 0.52 SI) is 0.52 um."""
    pins, body = db[name]
    nets = nets or {}

    def net(n):
        return nets.get(n, path + n)
    res = []
    for w in body:
        if not w[0].lower().startswith("x"):
            continue
        pos = [t for t in w[1:] if "=" not in t]
        par = dict(t.lower().split("=", 1) for t in w[1:] if "=" in t)
        m = spice_num(par.get("m", "1")) * spice_num(par.get("mult", "1")) * mult
        model = pos[-1]
        if model in db:
            sub = dict(zip(db[model][0], [net(n) for n in pos[:-1]]))
            res += fets(db, model, m, sub, f"{path}{w[0]}.")
        elif re.search(r"[np]fet", model):
            res.append((model, spice_num(par["w"]), spice_num(par["l"]), m, [net(n) for n in pos[:-1]]))
    return res


def lef_size(path, macro):
    inside = False
    with open(path) as f:
        text = f.read().splitlines()
    for ln in text:
        w = ln.split()
        if w[:2] == ["MACRO", macro]:
            inside = True
        elif inside and w and w[0] == "SIZE":
            return float(w[1]), float(w[3])
        elif inside and w[:2] == ["END", macro]:
            break
    raise tools.ToolError(f"no SIZE for {macro} in {path}")


def gate_area(fl):
    return sum(W * L * m for (_, W, L, m, _) in fl)


def out_stage(fl, out):
    """Total nfet and pfet width (um) with a channel terminal on net `out`."""
    wn = sum(W * m for (mod, W, _, m, nets) in fl if "nfet" in mod and out in (nets[0], nets[2]))
    wp = sum(W * m for (mod, W, _, m, nets) in fl if "pfet" in mod and out in (nets[0], nets[2]))
    return wn, wp


def our_facts(cell):
    with open(os.path.join(ROOT, "build", "cells", cell, "layout.json")) as f:
        info = json.load(f)
    gate = sum(d[t]["W"] * d[t]["L"] for d in info["sizing"] for t in ("n", "p")) / 1e6
    last = info["sizing"][-1]
    return dict(area=info["width"] * info["height"] / 1e6, gate=gate,
                wn=last["n"]["W"] / 1e3, wp=last["p"]["W"] / 1e3)


def nearest(drive_w, kit):
    """Nearest clkbuf by output-stage drive (Wn + Wp), on a log scale."""
    import math
    return min(kit, key=lambda n: abs(math.log(kit[n]["wn"] + kit[n]["wp"]) - math.log(drive_w)))


# ---------------------------------------------------------------- (a) clkbufs
def _clkbuf_worker(corner_name):
    from .char.ngspice import Session
    from .char.benches import timing
    corner = C.get(corner_name)
    os.makedirs(OUT, exist_ok=True)
    wp = os.path.join(OUT, "kref_clkbuf.spice")
    L = ["* wrappers: the kit's clkbufs (netlist included where it lies) on the bench pins",
         f".include {SC_SPICE}"]
    for n in CLKBUFS:
        L += [f".subckt {wrap(n)} A PAD VDD VSS",
              f"X0 A VSS VSS VDD VDD PAD {clkbuf(n)}", ".ends"]
    with open(wp + ".tmp", "w") as f:
        f.write("\n".join(L) + "\n")
    os.replace(wp + ".tmp", wp)
    roles = {"A": "a", "PAD": "pad", "VDD": "vdd", "VSS": "vss"}
    items = [(wrap(n), wp) for n in CLKBUFS] + [(c, os.path.join(ROOT, "cells", c, f"{c}.cdl")) for c in OURS]
    vecs = [(f"proof{n}", PROOF_TR, n, 0.0) for n in PROOF_LOADS] + [C1P]
    sess = Session.get()
    out = {}
    for name, net in items:
        out[name] = timing.run_all(sess, name, corner, {}, vecs=vecs, ref=(net, name, roles))
    return out


def clkbuf_session(corner):
    """The kit's clkbufs and our hand CDLs (schematic) in the characterization's
    timing bench, one session (its own process) at the corner."""
    from concurrent.futures import ProcessPoolExecutor
    with ProcessPoolExecutor(1, max_tasks_per_child=1) as ex:
        return ex.submit(_clkbuf_worker, corner if isinstance(corner, str) else corner.name).result()


# ---------------------------------------------------------------- (b) gpiov2
GPIO_TIES = {
    # pin: (net, why)
    "DM[2]": ("vccd", "DM = 110: strong pull-up and strong pull-down (push-pull)"),
    "DM[1]": ("vccd", ""), "DM[0]": ("0", ""),
    "OE_N": ("0", "output enabled"),
    "SLOW": ("0", "fast slew"),
    "HLD_H_N": ("hldh", "VDDIO high: hold latches transparent (no hold)"),
    "ENABLE_H": ("enh", "VDDIO high: pad enabled (not in power-up reset)"),
    "ENABLE_INP_H": ("0", "only matters with ENABLE_H low"),
    "ENABLE_VDDA_H": ("0", "analog mux off"), "ENABLE_VSWITCH_H": ("0", "analog mux off"),
    "ENABLE_VDDIO": ("vccd", "VCCD high (input buffer enable, buffer is disabled anyway)"),
    "INP_DIS": ("vccd", "input buffer disabled"),
    "IB_MODE_SEL": ("0", "input buffer mode (unused)"), "VTRIP_SEL": ("0", "(unused)"),
    "HLD_OVR": ("0", "no hold override"),
    "ANALOG_EN": ("0", "analog mux off"), "ANALOG_SEL": ("0", ""), "ANALOG_POL": ("0", ""),
    "OUT": ("out", "driven from 1.8 V logic, 100 ps ramp"), "PAD": ("pad", "load C"),
    "VCCD": ("vccd", ""), "VCCHIB": ("vcchib", ""), "VDDIO": ("vddio", ""),
    "VDDIO_Q": ("vddioq", ""), "VDDA": ("vdda", ""), "VSWITCH": ("vswitch", ""),
    "VSSIO": ("vssio", ""), "VSSD": ("vssd", ""), "VSSA": ("vssa", ""), "VSSIO_Q": ("vssioq", ""),
}
# positive supplies (source name, node, level): all are metered for the energy
G_SUPPLIES = (("VDDIO", "vddio", "vio"), ("VDDIOQ", "vddioq", "vio"), ("VDDA", "vdda", "vio"),
              ("VSWITCH", "vswitch", "vio"), ("VCCD", "vccd", VCCD), ("VCCHIB", "vcchib", VCCD))
G_GROUNDS = (("VSSIO", "vssio"), ("VSSD", "vssd"), ("VSSA", "vssa"), ("VSSIOQ", "vssioq"))


def gpio_deck(cin, path):
    """One session: the pad is elaborated once; loads and VDDIO change with `alter`
    (no `reset`, which would re-elaborate the large netlist), each tran starting
    from its own operating point."""
    pins = subckts(IO_SPICE)[GPIO][0]
    conn = [GPIO_TIES.get(p, (p.lower().replace("[", "_").replace("]", ""), ""))[0] for p in pins]
    t2 = G_T1 + G_HALF
    vio0 = VDDIO_RUNS[0]
    L = [f"* gpiov2 output path, bench of umbrellapad.kitref (C_in(INV1) = {cin:.4g} F)",
         f".lib {NG_LIB} tt", f".include {IO_SPICE}"]
    hv = []
    for name, node, lvl in G_SUPPLIES:
        L.append(f"V{name} {node} 0 {vio0 if lvl == 'vio' else lvl}")
        if lvl == "vio":
            hv.append(f"v{name.lower()}")
    for name, node in G_GROUNDS:
        L.append(f"V{name} {node} 0 0")
    hv += ["venh", "vhldh"]
    L += [f"VENH enh 0 {vio0}", f"VHLDH hldh 0 {vio0}",
          f"VOUT out 0 PWL(0 0 {G_T1} 0 {G_T1 + PROOF_TR / 0.8} {VCCD} {t2} {VCCD} "
          f"{t2 + PROOF_TR / 0.8} 0)",
          f"XG {' '.join(conn)} {GPIO}", f"CL pad 0 {cin * PROOF_LOADS[0]}",
          ".control", "set noaskquit", "option method=gear"]
    for vio in VDDIO_RUNS:
        L += [f"alter {v} dc = {vio}" for v in hv]
        for n in PROOF_LOADS:
            tag = f"v{vio:g}_proof{n}"
            h, l, half = 0.9 * vio, 0.1 * vio, vio / 2
            L += [f"alter cl = {cin * n:.6g}", f"tran {G_STEP} {G_STOP}"]
            m = {"tplh": f"trig v(out) val={VCCD / 2} rise=1 targ v(pad) val={half} rise=1",
                 "tphl": f"trig v(out) val={VCCD / 2} fall=1 targ v(pad) val={half} fall=1",
                 "trise": f"trig v(pad) val={l} rise=1 targ v(pad) val={h} rise=1",
                 "tfall": f"trig v(pad) val={h} fall=1 targ v(pad) val={l} fall=1",
                 "ivdd_r": f"min i(vvddio) from={G_T1} to={t2}",
                 "ivdd_f": f"min i(vvddio) from={t2} to={G_STOP}",
                 "ivss_r": f"max i(vvssio) from={G_T1} to={t2}",
                 "ivss_f": f"max i(vvssio) from={t2} to={G_STOP}",
                 "vhi": f"find v(pad) at={t2 - 0.05e-9}",
                 "vlo": f"find v(pad) at={G_STOP - 0.05e-9}",
                 "vlo0": f"find v(pad) at={G_T1 - 0.05e-9}"}
            for name, node, _ in G_SUPPLIES:
                s = f"v{name.lower()}"
                m[f"q_{s}_r"] = f"integ i({s}) from={G_T1} to={t2}"
                m[f"q_{s}_f"] = f"integ i({s}) from={t2} to={G_STOP}"
                # static current at the end of each half (subtracted from the charge)
                m[f"is_{s}_r"] = f"avg i({s}) from={t2 - 1e-9} to={t2}"
                m[f"is_{s}_f"] = f"avg i({s}) from={G_STOP - 1e-9} to={G_STOP}"
            for q, expr in m.items():
                L += [f"meas tran {q} {expr}", f'echo "MEAS {GPIO}:{tag}:{q} $&{q}"']
            L.append("destroy all")
    L += ["quit", ".endc", ".end"]
    with open(path, "w") as f:
        f.write("\n".join(L) + "\n")


def gpio_session(cin):
    """stdout (the MEAS lines) and stderr (ngspice notes) go to separate files:
    merged, a note can land inside an echoed line."""
    os.makedirs(OUT, exist_ok=True)
    deck = os.path.join(OUT, "kref_gpiov2_tt.spice")
    gpio_deck(cin, deck)
    log = deck + ".log"
    env = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log, "w") as fo, open(deck + ".err", "w") as fe:
        rc = subprocess.run(["ngspice", "-b", deck], cwd=OUT, stdout=fo, stderr=fe, env=env,
                            timeout=3000).returncode
    res = {}
    with open(log) as f:
        txt = f.read()
    for mm in re.finditer(r"^MEAS (\S+):(\S+):(\w+) (\S+)", txt, re.M):
        cell, tag, q, v = mm.groups()
        try:
            res.setdefault(tag, {})[q] = float(v)
        except ValueError:
            res.setdefault(tag, {})[q] = None
    if rc != 0 and not res:
        raise tools.ToolError(f"ngspice failed on {deck}; see {log}")
    return res


def gpio_figures(m, vio):
    """Per-edge figures as sim.figures, with the energy summed over every positive
    supply (static current removed) and the peak over the VDDIO and VSSIO rails."""
    f = dict(m)
    g = lambda k: m.get(k) if m.get(k) is not None else float("nan")
    levels = {f"v{n.lower()}": (vio if isinstance(l, str) else l) for n, _, l in G_SUPPLIES}
    for e in ("r", "f"):
        f[f"ipeak_vdd_{e}"] = -g(f"ivdd_{e}")
        f[f"ipeak_vss_{e}"] = g(f"ivss_{e}")
        f[f"ipeak_{e}"] = max(f[f"ipeak_vdd_{e}"], f[f"ipeak_vss_{e}"])
        tot, io = 0.0, 0.0
        for s, v in levels.items():
            q = -(g(f"q_{s}_{e}") - g(f"is_{s}_{e}") * G_HALF)
            tot += q * v
            if s == "vvddio":
                io = q * v
        f[f"energy_{e}"] = tot
        f[f"energy_io_{e}"] = io
        f[f"istatic_{e}"] = -sum(g(f"is_{s}_{e}") * v for s, v in levels.items())
    return f


def gpio_works(m, vio):
    try:
        return (m["vlo0"] < 0.1 * vio and m["vhi"] > 0.9 * vio and m["vlo"] < 0.1 * vio
                and 0 < m["tplh"] < G_HALF and 0 < m["tphl"] < G_HALF)
    except (KeyError, TypeError):
        return False


# ---------------------------------------------------------------- report
COLS = ("source", "cell", "corner", "supply_V", "load_N", "cload_fF", "area_um2", "gate_um2",
        "wn_out_um", "wp_out_um", "tplh_ps", "tphl_ps", "trise_ps", "tfall_ps",
        "ipk_r_mA", "ipk_f_mA", "e_r_pJ", "e_f_pJ", "works")


def row(source, cell, corner, vdd, n, cl, facts, f, ok):
    f = {k: f.get(k, float("nan")) for k in ("tplh", "tphl", "trise", "tfall", "ipeak_r", "ipeak_f",
                                             "energy_r", "energy_f")}
    return dict(source=source, cell=cell, corner=corner, supply_V=vdd, load_N=n, cload_fF=cl * 1e15,
                area_um2=facts["area"], gate_um2=facts["gate"], wn_out_um=facts["wn"],
                wp_out_um=facts["wp"], tplh_ps=f["tplh"] * 1e12, tphl_ps=f["tphl"] * 1e12,
                trise_ps=f["trise"] * 1e12, tfall_ps=f["tfall"] * 1e12,
                ipk_r_mA=f["ipeak_r"] * 1e3, ipk_f_mA=f["ipeak_f"] * 1e3,
                e_r_pJ=f["energy_r"] * 1e12, e_f_pJ=f["energy_f"] * 1e12, works=ok)


def safe(f):
    return {k: (v if v is not None else float("nan")) for k, v in f.items()}


def build_rows(corner, kb, post, gpio, cin, kit, ours_facts, gfacts):
    rows = []
    for n in PROOF_LOADS + ("1pF",):
        tag = "c1p" if n == "1pF" else f"proof{n}"
        N = 0 if n == "1pF" else n
        cl = 1e-12 if n == "1pF" else 0.0
        for k in CLKBUFS:
            m = kb[wrap(k)][tag]
            rows.append(row("kit sc_hd (schematic)", clkbuf(k), corner, sim.VDD, N, cl, kit[k],
                            safe(sim.figures(m)), sim.works(m)))
        for c in OURS:
            m = kb[c][tag]
            rows.append(row("ours (schematic CDL)", c, corner, sim.VDD, N, cl, ours_facts[c],
                            safe(sim.figures(m)), sim.works(m)))
            if post and c in post and tag in post[c]:
                m = post[c][tag]
                rows.append(row("ours (post-layout R+C)", c, corner, sim.VDD, N, cl, ours_facts[c],
                                safe(sim.figures(m)), sim.works(m)))
        if gpio and N:
            for vio in VDDIO_RUNS:
                m = gpio.get(f"v{vio:g}_proof{N}")
                if m:
                    rows.append(row(f"kit gpiov2 (VDDIO {vio:g} V)", GPIO, "tt", vio, N, cin * N, gfacts,
                                    safe(gpio_figures(m, vio)), gpio_works(m, vio)))
    return rows


def fmt(v, d=1):
    if isinstance(v, float):
        return "nan" if v != v else f"{v:.{d}f}"
    return str(v)


SUPPLY_PINS = {"VCCD", "VCCHIB", "VDDIO", "VDDIO_Q", "VDDA", "VSWITCH", "VSSIO", "VSSD", "VSSA", "VSSIO_Q"}
POST, SCH, KIT = "ours (post-layout R+C)", "ours (schematic CDL)", "kit sc_hd (schematic)"
Q = ("tplh_ps", "tphl_ps", "trise_ps", "tfall_ps", "ipk_r_mA", "ipk_f_mA", "e_r_pJ", "e_f_pJ")
DIG = (0, 0, 0, 0, 2, 2, 3, 3)


def cells_of(r, q=Q, dig=DIG):
    return " | ".join(fmt(r[k], d) for k, d in zip(q, dig))


def write(rows, meta):
    os.makedirs(OUT, exist_ok=True)
    with open(os.path.join(OUT, "kitref.csv"), "w", newline="") as f:
        w = csv.DictWriter(f, fieldnames=COLS)
        w.writeheader()
        for r in rows:
            w.writerow({k: (f"{v:.5g}" if isinstance(v, float) else v) for k, v in r.items()})
    get = {(r["corner"], r["source"], r["cell"], r["load_N"], r["cload_fF"]): r for r in rows}

    def g(src, cell, n, corner="tt", cl=0.0):
        return get.get((corner, src, cell, n, cl))

    def ours(c, n, corner="tt"):
        return g(POST, c, n, corner) or g(SCH, c, n, corner)
    cin = meta["cin"]
    c16, c1 = g(KIT, clkbuf(16), 0, cl=1000.0), g(KIT, clkbuf(1), 0, cl=1000.0)
    L = ["# Our drivers beside the kit's references", "",
         "Generated by `make kitref` (umbrellapad.kitref); every number below comes from the runs "
         "(25 C; tt unless a corner is named). Full table: `build/kitref/kitref.csv`.", "",
         "Bench (umbrellapad.sim, the one of `make char`): 1.80 V, 100 ps input (10-90 %), load of N "
         "minimum inverters INV1 (Wn 0.42, Wp 0.84, L 0.15 um: one real INV1 + a CCCS drawing (N-1)x its "
         f"input current), {sim.THALF * 1e9:g} ns per half period. Delays at 50 %, transitions 10-90 %. "
         "Peak = the larger of the cell's VDD and VSS rail peaks during the edge; energy = charge drawn "
         "from the cell's VDD during the edge x VDD.", "",
         f"- sky130_fd_sc_hd clkbufs: the kit's schematic netlist ({os.path.relpath(SC_SPICE, tools.PDK_ROOT)}, "
         "included where it lies; no parasitics; pfets are `pfet_01v8_hvt`). Its W/L are written `520000u` "
         "= 0.52 under the models' `.option scale=1u`, i.e. 0.52 um. Same session: our hand-written CDL "
         "schematics (pre-layout, the same footing). Our post-layout numbers: `build/char/char_<corner>.json` "
         "(R+C extraction, same bench).",
         f"- Sanity, 1 pF and no inverters: clkbuf_16 tpLH {fmt(c16['tplh_ps'], 0)} ps, tpHL "
         f"{fmt(c16['tphl_ps'], 0)} ps, tr {fmt(c16['trise_ps'], 0)} ps; clkbuf_1 "
         + (f"tpLH {fmt(c1['tplh_ps'], 0)} ps." if c1["works"] else
            f"does not complete its edges within {sim.THALF * 1e9:g} ns."),
         f"- C_in(INV1) = {cin * 1e15:.3f} fF (gate charge over the rising input edge / 1.8 V, "
         f"from {meta['cin_src']}).", "",
         "## gpiov2 mode and supplies", "",
         f"`{GPIO}` from {os.path.relpath(IO_SPICE, tools.PDK_ROOT)} with "
         f"{os.path.relpath(NG_LIB, tools.PDK_ROOT)} `tt` (the combined library fails on the pad's "
         "g5v0d10v5 devices), tt only. Native supplies: VDDIO = VDDIO_Q = VDDA = VSWITCH = "
         f"{VDDIO_RUNS[0]:g} V, VCCD = VCCHIB = {VCCD} V, all grounds 0 V. Plain push-pull output:",
         "", "| pin | tie | why |", "|---|---|---|"]
    lvl = {"vccd": f"{VCCD} V (VCCD)", "0": "0", "enh": "VDDIO", "hldh": "VDDIO",
           "out": "input ramp 0-1.8 V", "pad": "C = N x C_in(INV1)"}
    for p, (net, why) in GPIO_TIES.items():
        if p not in SUPPLY_PINS:
            L.append(f"| {p} | {lvl[net]} | {why} |")
    L += ["",
          "DM[2:0] = 110 is the strong push-pull mode (the kit's Verilog model drives PAD with "
          "`bufif1 (strong1, strong0)` for 3'b110; 010, 011, 111 use a resistive pull, 100 and 101 are open-drain and open-source); "
          "SLOW = 0 is the fast slew. HLD_H_N and ENABLE_H are VDDIO-domain (\\_H) pins; the other "
          "controls are VCCD-domain. The remaining pins (AMUXBUS_A/B, PAD_A_*, IN, IN_H, TIE_*) float. "
          "The pad load is not inverters (their 1.8 V gates would see a "
          f"{VDDIO_RUNS[0]:g} V swing) but a capacitor N x C_in(INV1) on PAD, C_in(INV1) from our own run. "
          "Delays from OUT at 0.9 V to PAD at VDDIO/2; transitions 10-90 % of VDDIO; peak over the "
          "VDDIO and VSSIO rails; energy summed over every positive supply (VDDIO, VDDIO_Q, VDDA, VSWITCH, "
          "VCCD, VCCHIB), with their static current (mean over the last 1 ns of each half period) removed; "
          f"{G_HALF * 1e9:g} ns per half period. Also run with every VDDIO-side supply at "
          f"{VDDIO_RUNS[1]:g} V, the swing of our drivers.", ""]
    if meta.get("gpio_note"):
        L += [meta["gpio_note"], ""]
    L += ["## Area", "",
          "| cell | cell area (um^2) | gate area W*L (um^2) | output stage Wn / Wp (um) | nearest clkbuf by drive |",
          "|---|---|---|---|---|"]
    for c in OURS:
        r = ours(c, 100)
        L.append(f"| {c} | {r['area_um2']:.0f} (20 x 15 slice) | {r['gate_um2']:.2f} | "
                 f"{r['wn_out_um']:.2f} / {r['wp_out_um']:.2f} | clkbuf_{meta['near'][c]} |")
    for k in CLKBUFS:
        r = g(KIT, clkbuf(k), 100)
        L.append(f"| {clkbuf(k)} | {r['area_um2']:.2f} (LEF) | {r['gate_um2']:.2f} | "
                 f"{r['wn_out_um']:.2f} / {r['wp_out_um']:.2f} | |")
    def gp(vio, n):
        return next((r for r in rows if r["cell"] == GPIO and r["supply_V"] == vio and r["load_N"] == n), None)
    gr = gp(VDDIO_RUNS[0], 100)
    if gr:
        L.append(f"| {GPIO} | {gr['area_um2']:.0f} (LEF {meta['gpio_wh'][0]:g} x {meta['gpio_wh'][1]:g}) | "
                 f"{gr['gate_um2']:.0f} (all fets, flattened) | {gr['wn_out_um']:.0f} / {gr['wp_out_um']:.0f} "
                 "(g5v0d10v5 fets on PAD) | |")
    L += ["", "Drive = output-stage Wn + Wp; nearest on a log scale, each asymmetric driver taking the "
          f"drive of the symmetric one of the same x. The smallest, x1 "
          f"({ours('umb_drv_sym_x1', 100)['wn_out_um'] + ours('umb_drv_sym_x1', 100)['wp_out_um']:.1f} um), "
          f"is already {(ours('umb_drv_sym_x1', 100)['wn_out_um'] + ours('umb_drv_sym_x1', 100)['wp_out_um']) / (g(KIT, clkbuf(16), 100)['wn_out_um'] + g(KIT, clkbuf(16), 100)['wp_out_um']):.1f} x "
          f"clkbuf_16 ({g(KIT, clkbuf(16), 100)['wn_out_um'] + g(KIT, clkbuf(16), 100)['wp_out_um']:.1f} um).", "",
          "## Ours (post-layout) beside the nearest clkbuf (schematic)", "",
          "tpLH / tpHL / tr / tf in ps, peaks in mA, energies in pJ per edge.", "",
          "| driver | N | tpLH | tpHL | tr | tf | Ipk r | Ipk f | E r | E f | ref | tpLH | tpHL | tr | tf | "
          "Ipk r | Ipk f | E r | E f |", "|---|---|" + "---|" * 17]
    for c in OURS:
        for n in PROOF_LOADS:
            k = g(KIT, clkbuf(meta["near"][c]), n)
            L.append(f"| {c} | {n} | {cells_of(ours(c, n))} | clkbuf_{meta['near'][c]} | {cells_of(k)} |")
    L += ["", "## Every reference, and our schematics", "",
          "| source | cell | N | C load (fF) | tpLH | tpHL | tr | tf | Ipk r | Ipk f | E r | E f | works |",
          "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for n in PROOF_LOADS:
        for r in rows:
            if r["corner"] == "tt" and r["load_N"] == n and r["source"] != POST:
                L.append(f"| {r['source']} | {r['cell']} | {n} | "
                         f"{fmt(r['cload_fF'], 0) if r['cload_fF'] else '-'} | {cells_of(r)} | "
                         f"{'yes' if r['works'] else 'NO'} |")
    L += ["", f"works = output low, high, low at the ends of the half periods and both delays found; "
          "NO = the edge does not complete in the half period (nan = the level was never crossed). "
          "gpiov2 E is summed over all its supplies.", ""]
    others = [c for c in meta["corners"] if c != "tt"]
    if others:
        n = PROOF_LOADS[-1]
        L += [f"## Corners (N = {n}; clkbuf_16 schematic, ours x1 post-layout)", "",
              "| corner | cell | tpLH | tpHL | Ipk r | Ipk f | E r |", "|---|---|---|---|---|---|---|"]
        q, d = ("tplh_ps", "tphl_ps", "ipk_r_mA", "ipk_f_mA", "e_r_pJ"), (0, 0, 2, 2, 3)
        for corner in meta["corners"]:
            for src, cell in [(KIT, clkbuf(16))] + [(POST, f"umb_drv_{k}_x1") for k in KINDS]:
                r = g(src, cell, n, corner) or (g(SCH, cell, n, corner) if src == POST else None)
                if r:
                    L.append(f"| {corner} | {cell} | {cells_of(r, q, d)} |")
        L.append("")
    # a few ratios, computed
    sx1, k16 = ours("umb_drv_sym_x1", 1000), g(KIT, clkbuf(16), 1000)
    gio = gp(VDDIO_RUNS[0], 1000)
    L += ["## Reading", "",
          f"- Area: our slice is {sx1['area_um2'] / k16['area_um2']:.0f} x clkbuf_16; "
          + (f"gpiov2 is {gio['area_um2'] / sx1['area_um2']:.0f} x our slice. " if gio else "")
          + f"Gate area: sym_x1 {sx1['gate_um2']:.2f} um^2 vs clkbuf_16 {k16['gate_um2']:.2f} um^2.",
          f"- N = 1000, tt: sym_x1 (post-layout) tpLH/tpHL {fmt(sx1['tplh_ps'], 0)}/{fmt(sx1['tphl_ps'], 0)} ps "
          f"vs clkbuf_16 {fmt(k16['tplh_ps'], 0)}/{fmt(k16['tphl_ps'], 0)} ps; peaks "
          f"{fmt(sx1['ipk_r_mA'], 2)}/{fmt(sx1['ipk_f_mA'], 2)} mA vs {fmt(k16['ipk_r_mA'], 2)}/"
          f"{fmt(k16['ipk_f_mA'], 2)} mA."]
    if gio:
        L.append(f"- gpiov2 at {VDDIO_RUNS[0]:g} V, N = 1000: tpLH/tpHL {fmt(gio['tplh_ps'], 0)}/"
                 f"{fmt(gio['tphl_ps'], 0)} ps, peaks {fmt(gio['ipk_r_mA'], 2)}/{fmt(gio['ipk_f_mA'], 2)} mA, "
                 f"E {fmt(gio['e_r_pJ'], 1)}/{fmt(gio['e_f_pJ'], 1)} pJ per edge (level shifting, "
                 "5 V-class fets, ESD and slew control are in its path).")
    L += ["", f"Run time: {meta['runtime']:.0f} s (clkbuf sessions {meta['t_kb']:.1f} s in all, gpiov2 "
          f"session {meta['t_gpio']:.1f} s, run side by side)."]
    os.makedirs(os.path.join(ROOT, "reports"), exist_ok=True)
    with open(os.path.join(ROOT, "reports", "kitref.md"), "w") as f:
        f.write("\n".join(L) + "\n")


def kit_facts():
    db = subckts(SC_SPICE)
    kit = {}
    for n in CLKBUFS:
        fl = fets(db, clkbuf(n))
        w, h = lef_size(SC_LEF, clkbuf(n))
        wn, wp = out_stage(fl, "X")
        kit[n] = dict(area=w * h, gate=gate_area(fl), wn=wn, wp=wp)
    return kit


def gpio_facts():
    db = subckts(IO_SPICE)
    fl = fets(db, GPIO)
    w, h = lef_size(IO_LEF, GPIO)
    wn, wp = out_stage(fl, "PAD")
    return dict(area=w * h, gate=gate_area(fl), wn=wn, wp=wp), (w, h)


def cin_from(data):
    qs = [abs(v["qci"]) for k, v in data.get("_inv1", {}).items() if k.startswith("proof") and v.get("qci")]
    return sum(qs) / len(qs) / sim.VDD if qs else None


def main(argv=None):
    ap = argparse.ArgumentParser(prog="umbrellapad.kitref")
    ap.add_argument("--corners", default=",".join(sim.CORNERS),
                    help="clkbuf/CDL corners; tt (first) carries the report, gpiov2 runs at tt only")
    ap.add_argument("--no-gpio", action="store_true")
    a = ap.parse_args(argv)
    corners = ["tt"] + [c for c in a.corners.split(",") if c and c != "tt"]
    t0 = time.time()
    os.makedirs(OUT, exist_ok=True)
    print("[kitref] netlist facts (kit clkbufs, gpiov2, our layouts)", flush=True)
    kit = kit_facts()
    gfacts, gwh = gpio_facts()
    ours_facts = {c: our_facts(c) for c in OURS}
    near = {}
    for c in OURS:
        x = int(c.rsplit("x", 1)[1])
        s = ours_facts[f"umb_drv_sym_x{x}"]
        near[c] = nearest(s["wn"] + s["wp"], kit)
    post = {}
    for corner in corners:
        p = os.path.join(ROOT, "build", "char", f"char_{corner}.json")
        if os.path.exists(p):
            with open(p) as f:
                post[corner] = json.load(f)
    # C_in(INV1): from our characterization run if present, else from this tt clkbuf run
    cin = cin_from(post.get("tt", {}))
    cin_src = "our characterization run (build/char/char_tt.json)" if cin else None
    t_gpio, t_kb = [0.0], {}
    gpio, kb = {}, {}

    def run_gpio(c):
        t = time.time()
        print(f"[kitref] gpiov2 session started (tt, full ngspice library, "
              f"{len(VDDIO_RUNS) * len(PROOF_LOADS)} transients; ~1-2 min)", flush=True)
        r = gpio_session(c)
        t_gpio[0] = time.time() - t
        print(f"[kitref] gpiov2 session done in {t_gpio[0]:.1f} s", flush=True)
        return r
    with ThreadPoolExecutor(2) as ex:           # 2 cores: gpiov2 beside the clkbuf sessions
        fut = ex.submit(run_gpio, cin) if (cin and not a.no_gpio) else None
        for k, corner in enumerate(corners, 1):
            t = time.time()
            kb[corner] = clkbuf_session(corner)
            t_kb[corner] = time.time() - t
            print(f"[kitref {k}/{len(corners)}] clkbuf session {corner} ({len(CLKBUFS)} clkbufs + "
                  f"{len(OURS)} CDL drivers, continuous core-fet models): {t_kb[corner]:.1f} s", flush=True)
            if cin is None and corner == "tt":
                cin, cin_src = cin_from(kb["tt"]), "this tool's tt clkbuf session"
                if not a.no_gpio:
                    fut = ex.submit(run_gpio, cin)
        if fut is not None:
            gpio = fut.result()
    for k in CLKBUFS:
        bad = [n for n in PROOF_LOADS if not sim.works(kb["tt"][wrap(k)][f"proof{n}"])]
        if bad:
            print(f"[kitref] note: {clkbuf(k)} does not complete its edges within {sim.THALF * 1e9:g} ns "
                  f"at N = {bad}", flush=True)
    rows = []
    for corner in corners:
        rows += build_rows(corner, kb[corner], post.get(corner), gpio if corner == "tt" else {},
                           cin, kit, ours_facts, gfacts)
    note = None
    bad = [r for r in rows if r["cell"] == GPIO and not r["works"]]
    if bad:
        note = ("Note: the gpiov2 output did not follow its input in: " +
                ", ".join(f"{r['source']} N={r['load_N']}" for r in bad) + ".")
    meta = dict(corners=corners, cin=cin, cin_src=cin_src, near=near, gpio_wh=gwh, gpio_note=note,
                runtime=time.time() - t0, t_kb=sum(t_kb.values()), t_gpio=t_gpio[0])
    write(rows, meta)
    print(f"[kitref] {len(rows)} rows; build/kitref/kitref.csv, reports/kitref.md "
          f"({time.time() - t0:.0f} s)", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
