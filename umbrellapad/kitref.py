"""Our drivers beside the kit's references:

  (a) sky130_fd_sc_hd clkbuf_1/2/4/8/16 from the kit's SPICE netlist (where it
      lies), in the characterization's timing bench
      (umbrellapad.char.benches.timing: same input ramp, N x INV1 load with the
      CCCS, same measures, same step control and settling windows), one
      libngspice session per corner on the continuous core-fet models; our
      hand-written CDL schematics run in the same session (pre-layout, the same
      footing as the kit's schematic netlists);
  (b) the sky130_fd_io__top_gpiov2 output path (umbrellapad.kitgpio), on the
      kit's full ngspice library, typical corner, in its own session beside (a).

Our post-layout figures are the characterization's (umbrellapad.char.engine.load:
the same bench on the R+C-extracted netlists, `make char`).

  python -m umbrellapad.kitref [--corners all|a,b] [--no-gpio]
      writes build/kitref/kitref.csv, build/kitref/kitref.json and reports/kitref.md;
  python -m umbrellapad.kitref --ci
      the sign-off's reduced run (typical corner, gpiov2 at VDDIO 3.3 V and one
      load): build/kitref/ci/kitref.csv and .json, no report; tests/test_kitref.py
      reads it.
Kit files are read where they lie, never copied."""
import argparse
import csv
import json
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor

from . import ROOT, InputError, tools
from . import corners as C
from . import kitgpio as G
from .char.engine import load as char_load
from .char.grids import PROOF_LOADS, PROOF_TR, OPTIONS as STEP_OPTIONS
from .char.benches.timing import figures as vfig, works as vworks, SETTLE, TMAX_DIV
from .char.measure import MeasureError
from .char.ngspice import SpiceError
from .kitnet import (SC_SPICE, IO_SPICE, GPIO, CLKBUFS, clkbuf, kit_facts, gpio_facts, nearest,
                     subckts)  # noqa: F401 (subckts: for the tests)

OUT = os.path.join(ROOT, "build", "kitref")
OUT_CI = os.path.join(OUT, "ci")
REPORT = os.path.join(ROOT, "reports", "kitref.md")
NG_LIB = os.path.join(tools.TECH, "ngspice", "sky130.lib.spice")
DRIVES = (1, 2, 4)
KINDS = ("sym", "sf", "sr")
OURS = [f"umb_drv_{k}_x{x}" for k in KINDS for x in DRIVES]
C1P = ("c1p", PROOF_TR, 0, 1e-12)      # sanity vector: 1 pF, no inverters
# the step-control check: these are re-run with the step capped at a tenth of the
# step taken on their output edges (delay within 1 %, transition and peak within 2 %,
# the characterization's accuracy criterion)
ACC_VECTOR = "proof100"
ACC_CELLS = (1, 16)                    # the kit's smallest and largest clkbuf
ACC_GPIO = (3.3, 100)
ACC_BOUNDS = dict(delay=0.01, transition=0.02, peak=0.02)
# the sign-off's reduced run
CI_GPIO_LOADS = (100,)
CI_GPIO_VIOS = (3.3,)

POST, SCH, KIT = "ours (post-layout R+C)", "ours (schematic CDL)", "kit sc_hd (schematic)"


def wrap(n):
    return f"kref_clkbuf_{n}"


def our_facts(cell):
    p = os.path.join(ROOT, "build", "cells", cell, "layout.json")
    if not os.path.exists(p):
        raise tools.ToolError(f"{os.path.relpath(p, ROOT)} missing: run `make` (the build) first")
    with open(p) as f:
        info = json.load(f)
    gate = sum(d[t]["W"] * d[t]["L"] for d in info["sizing"] for t in ("n", "p")) / 1e6
    last = info["sizing"][-1]
    return dict(area=info["width"] * info["height"] / 1e6, gate=gate,
                wn=last["n"]["W"] / 1e3, wp=last["p"]["W"] / 1e3)


# ---------------------------------------------------------------- (a) clkbufs
def _wrappers(out):
    """The kit's clkbufs on the bench's pins (A PAD VDD VSS), the kit netlist included where it lies."""
    os.makedirs(out, exist_ok=True)
    wp = os.path.join(out, "kref_clkbuf.spice")
    L = ["* wrappers: the kit's clkbufs (netlist included where it lies) on the bench pins",
         f".include {SC_SPICE}"]
    for n in CLKBUFS:
        L += [f".subckt {wrap(n)} A PAD VDD VSS", f"X0 A VSS VSS VDD VDD PAD {clkbuf(n)}", ".ends"]
    with open(wp + ".tmp", "w") as f:
        f.write("\n".join(L) + "\n")
    os.replace(wp + ".tmp", wp)
    return wp


ROLES = {"A": "a", "PAD": "pad", "VDD": "vdd", "VSS": "vss"}
# Step control of the clkbuf session (the kit's clkbufs and our CDLs alike): the
# pad drivers' trtol 3 misses the criterion on the kit cells' narrow supply spikes
# (clkbuf_16, N = 100: VDD peak of the falling edge 6.7 % off the fine-step run;
# 3.8 % at trtol 1; at N = 10 clkbuf_4's 2.3 % at trtol 0.5 and 0.3); trtol 0.2
# holds it at N = 10, 100 and 1000 (worst 1.1 %), for about twice the points.
REF_OPTIONS = ".options method=gear reltol=1e-5 trtol=0.2 klu"


def refs(out, kit=CLKBUFS, ours=OURS):
    wp = _wrappers(out)
    return ([(wrap(n), (wp, wrap(n), ROLES, REF_OPTIONS)) for n in kit]
            + [(c, (os.path.join(ROOT, "cells", c, f"{c}.cdl"), c, ROLES, REF_OPTIONS)) for c in ours])


def _clkbuf_worker(corner_name, out, kit, ours, loads, accuracy, acc_vector):
    from .char.ngspice import Session
    from .char.benches import timing
    from .char.measure import Ctx
    corner = C.get(corner_name)
    vecs = [(f"proof{n}", PROOF_TR, n, 0.0) for n in loads] + [C1P]
    sess = Session.get()
    res = {}
    items = refs(out, kit, ours)
    for name, ref in items:
        res[name] = timing.run_all(sess, name, corner, {}, vecs=vecs, ref=ref)
    acc = {}
    for name, ref in items:
        if name not in accuracy:
            continue
        m = res[name][acc_vector]
        tmax = min(m["step_r"], m["step_f"]) / 10
        sess.load(timing.circuit(name, corner, "fet", ref=ref), f"{name} fine step {corner.name}")
        try:
            ctx = Ctx(name, corner.name, acc_vector + " (fine step)")
            fine, ok = timing.run_vector(sess, corner, ctx, m["tr"], m["n"], m["c"], m["W"], fine_tmax=tmax)
            if not ok:
                ctx.fail("settle", "the fine-step run did not settle in the accepted window")
        finally:
            sess.unload()
        acc[name] = dict(vector=acc_vector, tmax=tmax, fine=fine)
    res["accuracy"] = acc
    return res


def clkbuf_session(corner, out=OUT, kit=CLKBUFS, ours=OURS, loads=PROOF_LOADS, accuracy=(),
                   acc_vector=ACC_VECTOR):
    """The kit's clkbufs and our hand CDLs (schematic) in the characterization's
    timing bench, one session (its own process) at the corner.  Returns
    {cell: {tag: measures}} and 'accuracy': {cell: fine-step re-run of
    acc_vector} for the cells named in `accuracy`."""
    from concurrent.futures import ProcessPoolExecutor
    name = corner if isinstance(corner, str) else corner.name
    with ProcessPoolExecutor(1, max_tasks_per_child=1) as ex:
        return ex.submit(_clkbuf_worker, name, out, tuple(kit), tuple(ours), tuple(loads),
                         tuple(accuracy), acc_vector).result()


def deviation(ref, fine):
    """Largest relative deviation of a run from its fine-step re-run, per group."""
    d = lambda k: abs(ref[k] / fine[k] - 1.0)          # noqa: E731
    return dict(delay=max(d("tplh"), d("tphl")), transition=max(d("trise"), d("tfall")),
                peak=max(d(f"ipk_{r}_{e}") for r in ("vdd", "vss") for e in ("r", "f")))


def check_accuracy(name, corner, ref, fine):
    dev = deviation(ref, fine)
    bad = {k: v for k, v in dev.items() if v > ACC_BOUNDS[k]}
    if bad:
        raise MeasureError(name, corner, "step-control check", ", ".join(bad),
                           "run differs from its fine-step re-run by " +
                           ", ".join(f"{k} {v:.2%} (bound {ACC_BOUNDS[k]:.0%})" for k, v in bad.items()))
    return dev


# ---------------------------------------------------------------- C_in(INV1)
def cin_inv1(corner=C.TYPICAL):
    """C_in of one load inverter: its input charge on the rising output edge / VDD
    (qload_r), over every proof vector of our drivers' characterization at the
    corner.  Returns (mean, min, max) in F."""
    vals = []
    for c in OURS:
        t = char_load(c, corner.name)["timing"]
        for n in PROOF_LOADS:
            m = t.get(f"proof{n}")
            if m is None or "qload_r" not in m:
                raise InputError(os.path.join("build", "char", corner.name, f"{c}.json"),
                                 f"benches.timing.proof{n}.qload_r", "missing (re-run `make char`)")
            vals.append(m["qload_r"] / corner.vdd)
    return sum(vals) / len(vals), min(vals), max(vals)


# ---------------------------------------------------------------- rows
COLS = ("source", "cell", "corner", "supply_V", "load_N", "cload_fF", "area_um2", "gate_um2",
        "wn_out_um", "wp_out_um", "tplh_ps", "tphl_ps", "trise_ps", "tfall_ps",
        "ipk_r_mA", "ipk_f_mA", "e_r_pJ", "e_f_pJ", "window_ns")


def row(source, cell, corner, vdd, n, cl, facts, f):
    return dict(source=source, cell=cell, corner=corner, supply_V=vdd, load_N=n, cload_fF=cl * 1e15,
                area_um2=facts["area"], gate_um2=facts["gate"], wn_out_um=facts["wn"],
                wp_out_um=facts["wp"], tplh_ps=f["tplh"] * 1e12, tphl_ps=f["tphl"] * 1e12,
                trise_ps=f["trise"] * 1e12, tfall_ps=f["tfall"] * 1e12,
                ipk_r_mA=f["ipeak_r"] * 1e3, ipk_f_mA=f["ipeak_f"] * 1e3,
                e_r_pJ=f["energy_r"] * 1e12, e_f_pJ=f["energy_f"] * 1e12, window_ns=f["W"] * 1e9)


def _fig(cell, corner, tag, m):
    if not vworks(m, corner.vdd):
        raise MeasureError(cell, corner.name, tag, "works", f"output does not follow the input ({m})")
    return vfig(m, corner.vdd)


def build_rows(corner, kb, post, kit, ours_facts, loads=PROOF_LOADS):
    """Rows of one corner: the kit's clkbufs and our CDLs from the session `kb`,
    our post-layout results `post` ({cell: timing results})."""
    rows = []
    for tag, N, cl in [(f"proof{n}", n, 0.0) for n in loads] + [("c1p", 0, 1e-12)]:
        for k in CLKBUFS:
            if wrap(k) in kb:
                rows.append(row(KIT, clkbuf(k), corner.name, corner.vdd, N, cl, kit[k],
                                _fig(clkbuf(k), corner, tag, kb[wrap(k)][tag])))
        for c in OURS:
            if c in kb:
                rows.append(row(SCH, c, corner.name, corner.vdd, N, cl, ours_facts[c],
                                _fig(c, corner, tag, kb[c][tag])))
            if c in post and tag in post[c]:
                rows.append(row(POST, c, corner.name, corner.vdd, N, cl, ours_facts[c],
                                _fig(c, corner, tag, post[c][tag])))
    return rows


def gpio_rows(gpio, cin, gfacts, corner=C.TYPICAL):
    rows = []
    for tag, m in gpio.items():
        if tag == "accuracy" or tag.endswith("_dc"):
            continue
        rows.append(row(f"kit gpiov2 (VDDIO {m['vio']:g} V)", GPIO, corner.name, m["vio"], m["n"],
                        cin * m["n"], gfacts, G.figures(m)))
    return rows


def write_csv(rows, path, cols=COLS):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path + ".tmp", "w", newline="") as f:
        w = csv.DictWriter(f, fieldnames=cols, lineterminator="\n")
        w.writeheader()
        for r in rows:
            w.writerow({k: (f"{v:.5g}" if isinstance(v, float) else v) for k, v in r.items()})
    os.replace(path + ".tmp", path)


def write_json(data, path):
    with open(path + ".tmp", "w") as f:
        json.dump(data, f, indent=1, sort_keys=True, default=float)
    os.replace(path + ".tmp", path)


# ---------------------------------------------------------------- report
def fmt(v, d=1):
    if isinstance(v, float):
        return f"{v:.{d}f}"
    return str(v)


Q = ("tplh_ps", "tphl_ps", "trise_ps", "tfall_ps", "ipk_r_mA", "ipk_f_mA", "e_r_pJ", "e_f_pJ")
DIG = (0, 0, 0, 0, 2, 2, 3, 3)


def cells_of(r, q=Q, dig=DIG):
    return " | ".join(fmt(r[k], d) for k, d in zip(q, dig))


def pct(x):
    return f"{x * 100:.2f} %"


def write_report(rows, meta):
    get = {(r["corner"], r["source"], r["cell"], r["load_N"]): r for r in rows}
    T = C.TYPICAL.name

    def g(src, cell, n, corner=T):
        r = get.get((corner, src, cell, n))
        if r is None:
            raise KeyError(f"kitref: no row {src} {cell} N={n} {corner}")
        return r

    def gp(vio, n):
        return next((r for r in rows if r["cell"] == GPIO and r["supply_V"] == vio and r["load_N"] == n), None)
    cin, cmin, cmax = meta["cin"]
    c16, c1 = g(KIT, clkbuf(16), 0), g(KIT, clkbuf(1), 0)
    acc = meta["accuracy"]
    L = ["# Our drivers beside the kit's references", "",
         "Generated by `make kitref` (umbrellapad.kitref); every number below comes from the runs. "
         f"Typical corner {T} unless a corner is named. Full table: `build/kitref/kitref.csv`.", "",
         "Bench: the characterization's timing bench (`umbrellapad.char.benches.timing`, the one of "
         "`make char`): the corner's VDD, 100 ps input (10-90 %), load of N minimum inverters INV1 "
         "(Wn 0.42, Wp 0.84, L 0.15 um: one real INV1 + a CCCS drawing (N-1)x its input current). "
         f"Each edge gets a window W that is doubled until the output is within {SETTLE * 100:g} % of its rail "
         "before the edge and at the window's end (W per row in the CSV). Steps: ngspice's "
         f"truncation-error control, the step capped only at W/{TMAX_DIV}: `{REF_OPTIONS}` for the kit's "
         f"clkbufs and our CDLs (the kit cells' narrow supply spikes need it), `{STEP_OPTIONS['pad_out']}` "
         "for our post-layout characterization (checked by tests/test_char.py). "
         "Delays at 50 %, transitions 10-90 %. Peak = the larger of the cell's VDD and VSS rail peaks "
         "during the edge; energy = charge drawn from the cell's VDD during the edge x VDD.", "",
         f"- sky130_fd_sc_hd clkbufs: the kit's schematic netlist ({os.path.relpath(SC_SPICE, tools.PDK_ROOT)}, "
         "included where it lies; no parasitics; pfets are `pfet_01v8_hvt`), on the kit's continuous "
         "core-fet models at the corner. Its W/L are written `520000u` = 0.52 under the models' "
         "`.option scale=1u`, i.e. 0.52 um. Same session: our hand-written CDL schematics (pre-layout, "
         "the same footing). Our post-layout numbers: the characterization results "
         "(`build/char/<corner>/<cell>.json`, R+C extraction, same bench).",
         f"- Sanity, 1 pF and no inverters: clkbuf_16 tpLH {fmt(c16['tplh_ps'], 0)} ps, tpHL "
         f"{fmt(c16['tphl_ps'], 0)} ps, tr {fmt(c16['trise_ps'], 0)} ps; clkbuf_1 tpLH "
         f"{fmt(c1['tplh_ps'], 0)} ps, tr {fmt(c1['trise_ps'], 0)} ps (window {fmt(c1['window_ns'], 0)} ns).",
         f"- C_in(INV1) = {cin * 1e15:.3f} fF: one load inverter's input charge on the rising edge / VDD "
         f"(`qload_r`), mean over every proof vector of our 9 drivers' characterization at {T} "
         f"(range {cmin * 1e15:.3f} to {cmax * 1e15:.3f} fF).",
         "- Step-control check (the characterization's criterion: delay within 1 %, transition and "
         "peak within 2 % of a re-run with the step capped at a tenth of the step taken on the "
         f"output edges), {ACC_VECTOR}, {T}: " +
         "; ".join(f"{c.replace('kref_', '')} delay {pct(d['delay'])}, transition {pct(d['transition'])}, peak {pct(d['peak'])}"
                   for c, d in acc["clkbuf"].items()) + ".", "",
         "## gpiov2 mode and supplies", "",
         f"`{GPIO}` from {os.path.relpath(IO_SPICE, tools.PDK_ROOT)} with "
         f"{os.path.relpath(NG_LIB, tools.PDK_ROOT)} (section `{C.TYPICAL.process}`, {C.TYPICAL.temp:g} C; "
         "the combined library does not hold the pad's ESD and g5v0d10v5 devices), typical corner only, "
         "one libngspice session (umbrellapad.kitgpio). Native supplies: VDDIO = VDDIO_Q = VDDA = VSWITCH = "
         f"{G.VDDIO_RUNS[0]:g} V, VCCD = VCCHIB = {G.VCCD} V, all grounds 0 V. Plain push-pull output:",
         "", "| pin | tie | why |", "|---|---|---|"]
    lvl = {"vccd": f"{G.VCCD} V (VCCD)", "0": "0", "enh": "VDDIO", "hldh": "VDDIO",
           "out": "input ramp 0-1.8 V", "pad": "C = N x C_in(INV1)"}
    for p, (net, why) in G.GPIO_TIES.items():
        if p not in G.SUPPLY_PINS:
            L.append(f"| {p} | {lvl[net]} | {why} |")
    ga = acc.get("gpio")
    L += ["",
          "DM[2:0] = 110 is the strong push-pull mode (the kit's Verilog model drives PAD with "
          "`bufif1 (strong1, strong0)` for 3'b110; 010, 011, 111 use a resistive pull, 100 and 101 are "
          "open-drain and open-source); SLOW = 0 is the fast slew. HLD_H_N and ENABLE_H are VDDIO-domain "
          "(\\_H) pins; the other controls are VCCD-domain. The remaining pins (AMUXBUS_A/B, PAD_A_*, IN, "
          "IN_H, TIE_*) float. The pad load is not inverters (their 1.8 V gates would see a "
          f"{G.VDDIO_RUNS[0]:g} V swing) but a capacitor N x C_in(INV1) on PAD. Delays from OUT at 0.9 V to "
          "PAD at VDDIO/2; transitions 10-90 % of VDDIO; peak over the VDDIO and VSSIO rails; energy "
          "summed over every positive supply (VDDIO, VDDIO_Q, VDDA, VSWITCH, VCCD, VCCHIB): the charge "
          "each delivers over the edge's window above its DC current (operating point with OUT held "
          "in the state the edge leads to) x its voltage. Also run with every VDDIO-side "
          f"supply at {G.VDDIO_RUNS[1]:g} V, the swing of our drivers.",
          "",
          f"Steps as the characterization: `{G.OPTIONS}` (the pad drivers' setting), the step capped only "
          f"at W/{G.TMAX_DIV}; each vector's window W is doubled until PAD is within {G.SETTLE * 100:g} % of its "
          "rail before the rising input, at the end of the high half and at the end, and the window's "
          f"second half adds at most {G.ENERGY_SETTLE * 100:g} % to each edge's energy (the pad keeps "
          "drawing from VDDIO after PAD has settled: " + meta["gpio_tail"] + "); else the run stops "
          "with an error naming the vector."
          + (f" Step-control check, VDDIO {ga['vio']:g} V N = {ga['n']}: delay {pct(ga['dev']['delay'])}, "
             f"transition {pct(ga['dev']['transition'])}, peak {pct(ga['dev']['peak'])} from a re-run with "
             f"the step capped at {ga['tmax'] * 1e12:.2g} ps (a tenth of the step taken on the edges; window "
             f"{ga['fine_W'] * 1e9:.2g} ns, the edges and PAD's settling, against {ga['W'] * 1e9:.2g} ns, so "
             f"the energy is not compared; {ga['fine_points']} points against {ga['points']}, "
             f"{ga['seconds']:.0f} s)."
             if ga else ""), ""]
    L += ["## Area", "",
          "| cell | cell area (um^2) | gate area W*L (um^2) | output stage Wn / Wp (um) | nearest clkbuf by drive |",
          "|---|---|---|---|---|"]
    ours = lambda c, n, corner=T: g(POST, c, n, corner)          # noqa: E731
    for c in OURS:
        r = ours(c, 100)
        L.append(f"| {c} | {r['area_um2']:.0f} (20 x 15 slice) | {r['gate_um2']:.2f} | "
                 f"{r['wn_out_um']:.2f} / {r['wp_out_um']:.2f} | clkbuf_{meta['near'][c]} |")
    for k in CLKBUFS:
        r = g(KIT, clkbuf(k), 100)
        L.append(f"| {clkbuf(k)} | {r['area_um2']:.2f} (LEF) | {r['gate_um2']:.2f} | "
                 f"{r['wn_out_um']:.2f} / {r['wp_out_um']:.2f} | |")
    gr = gp(G.VDDIO_RUNS[0], 100)
    if gr:
        L.append(f"| {GPIO} | {gr['area_um2']:.0f} (LEF {meta['gpio_wh'][0]:g} x {meta['gpio_wh'][1]:g}) | "
                 f"{gr['gate_um2']:.0f} (all fets, flattened) | {gr['wn_out_um']:.0f} / {gr['wp_out_um']:.0f} "
                 "(g5v0d10v5 fets on PAD) | |")
    s1, k16 = ours("umb_drv_sym_x1", 100), g(KIT, clkbuf(16), 100)
    d1, d16 = s1["wn_out_um"] + s1["wp_out_um"], k16["wn_out_um"] + k16["wp_out_um"]
    L += ["", "Drive = output-stage Wn + Wp; nearest on a log scale, each asymmetric driver taking the "
          f"drive of the symmetric one of the same x. The smallest, x1 ({d1:.1f} um), is already "
          f"{d1 / d16:.1f} x clkbuf_16 ({d16:.1f} um).", "",
          f"## Ours (post-layout) beside the nearest clkbuf (schematic), {T}", "",
          "tpLH / tpHL / tr / tf in ps, peaks in mA, energies in pJ per edge.", "",
          "| driver | N | tpLH | tpHL | tr | tf | Ipk r | Ipk f | E r | E f | ref | tpLH | tpHL | tr | tf | "
          "Ipk r | Ipk f | E r | E f |", "|---|---|" + "---|" * 17]
    for c in OURS:
        for n in PROOF_LOADS:
            k = g(KIT, clkbuf(meta["near"][c]), n)
            L.append(f"| {c} | {n} | {cells_of(ours(c, n))} | clkbuf_{meta['near'][c]} | {cells_of(k)} |")
    L += ["", f"## Every reference, and our schematics, {T}", "",
          "| source | cell | N | C load (fF) | tpLH | tpHL | tr | tf | Ipk r | Ipk f | E r | E f | W (ns) |",
          "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for n in PROOF_LOADS:
        for r in rows:
            if r["corner"] == T and r["load_N"] == n and r["source"] != POST:
                L.append(f"| {r['source']} | {r['cell']} | {n} | "
                         f"{fmt(r['cload_fF'], 0) if r['cload_fF'] else '-'} | {cells_of(r)} | "
                         f"{fmt(r['window_ns'], 1)} |")
    L += ["", "W = the accepted window per edge (the output settled within it). gpiov2 E is summed over "
          "all its supplies.", ""]
    others = [c for c in meta["corners"] if c != T]
    if others:
        n = PROOF_LOADS[-1]
        L += [f"## Corners (N = {n}; clkbuf_16 schematic, ours x1 post-layout)", "",
              "| corner | cell | tpLH | tpHL | Ipk r | Ipk f | E r |", "|---|---|---|---|---|---|---|"]
        q, d = ("tplh_ps", "tphl_ps", "ipk_r_mA", "ipk_f_mA", "e_r_pJ"), (0, 0, 2, 2, 3)
        for corner in meta["corners"]:
            for src, cell in [(KIT, clkbuf(16))] + [(POST, f"umb_drv_{k}_x1") for k in KINDS]:
                L.append(f"| {corner} | {cell} | {cells_of(g(src, cell, n, corner), q, d)} |")
        L.append("")
    sx1, k16 = ours("umb_drv_sym_x1", 1000), g(KIT, clkbuf(16), 1000)
    gio = gp(G.VDDIO_RUNS[0], 1000)
    L += ["## Reading", "",
          f"- Area: our slice is {sx1['area_um2'] / k16['area_um2']:.0f} x clkbuf_16; "
          + (f"gpiov2 is {gio['area_um2'] / sx1['area_um2']:.0f} x our slice. " if gio else "")
          + f"Gate area: sym_x1 {sx1['gate_um2']:.2f} um^2 vs clkbuf_16 {k16['gate_um2']:.2f} um^2.",
          f"- N = 1000, {T}: sym_x1 (post-layout) tpLH/tpHL {fmt(sx1['tplh_ps'], 0)}/{fmt(sx1['tphl_ps'], 0)} ps "
          f"vs clkbuf_16 {fmt(k16['tplh_ps'], 0)}/{fmt(k16['tphl_ps'], 0)} ps; peaks "
          f"{fmt(sx1['ipk_r_mA'], 2)}/{fmt(sx1['ipk_f_mA'], 2)} mA vs {fmt(k16['ipk_r_mA'], 2)}/"
          f"{fmt(k16['ipk_f_mA'], 2)} mA."]
    if gio:
        L.append(f"- gpiov2 at {G.VDDIO_RUNS[0]:g} V, N = 1000: tpLH/tpHL {fmt(gio['tplh_ps'], 0)}/"
                 f"{fmt(gio['tphl_ps'], 0)} ps, peaks {fmt(gio['ipk_r_mA'], 2)}/{fmt(gio['ipk_f_mA'], 2)} mA, "
                 f"E {fmt(gio['e_r_pJ'], 1)}/{fmt(gio['e_f_pJ'], 1)} pJ per edge (level shifting, "
                 "5 V-class fets, ESD and slew control are in its path).")
    L += ["", f"Run time: {meta['runtime']:.0f} s (clkbuf sessions {meta['t_kb']:.1f} s in all, gpiov2 "
          f"session {meta['t_gpio']:.1f} s, side by side)."]
    os.makedirs(os.path.dirname(REPORT), exist_ok=True)
    with open(REPORT + ".tmp", "w") as f:
        f.write("\n".join(L) + "\n")
    os.replace(REPORT + ".tmp", REPORT)


# ---------------------------------------------------------------- main
def run(corners, gpio_loads, gpio_vios, out, report, accuracy=True):
    t0 = time.time()
    os.makedirs(out, exist_ok=True)
    T = C.TYPICAL
    corners = [T] + [c for c in corners if c != T]
    print(f"[kitref] corners {', '.join(c.name for c in corners)}; gpiov2 "
          + (f"VDDIO {'/'.join(f'{v:g}' for v in gpio_vios)} V x N {','.join(map(str, gpio_loads))}"
             if gpio_loads else "not run"), flush=True)
    kit = kit_facts()
    gfacts, gwh = gpio_facts()
    ours_facts = {c: our_facts(c) for c in OURS}
    near = {}
    for c in OURS:
        s = ours_facts[f"umb_drv_sym_x{c.rsplit('x', 1)[1]}"]
        near[c] = nearest(s["wn"] + s["wp"], kit)
    # our post-layout results and C_in(INV1) first: a missing characterization stops
    # the run before any simulation
    post = {c.name: {cell: char_load(cell, c.name)["timing"] for cell in OURS} for c in corners}
    cin = cin_inv1(T)
    t_gpio, t_kb, gpio = [0.0], {}, {}

    def run_gpio():
        t = time.time()
        print(f"[kitref] gpiov2 session started ({T.name}, full ngspice library, "
              f"{len(gpio_vios) * len(gpio_loads)} vectors)", flush=True)
        r = G.session(T, cin[0], gpio_loads, gpio_vios, accuracy=ACC_GPIO if accuracy else None)
        t_gpio[0] = time.time() - t
        print(f"[kitref] gpiov2 session done in {t_gpio[0]:.1f} s", flush=True)
        return r
    kb = {}
    with ThreadPoolExecutor(2) as ex:           # 2 cores: gpiov2 beside the clkbuf sessions
        fut = ex.submit(run_gpio) if gpio_loads else None
        for k, corner in enumerate(corners, 1):
            t = time.time()
            acc = [wrap(n) for n in ACC_CELLS] if (accuracy and corner == T) else ()
            kb[corner.name] = clkbuf_session(corner, out, accuracy=acc)
            t_kb[corner.name] = time.time() - t
            print(f"[kitref {k}/{len(corners)}] clkbuf session {corner.name} ({len(CLKBUFS)} clkbufs + "
                  f"{len(OURS)} CDL drivers): {t_kb[corner.name]:.1f} s (elapsed {time.time() - t0:.1f} s)",
                  flush=True)
        if fut is not None:
            gpio = fut.result()
    acc_out = {"clkbuf": {}}
    for name, a in kb[T.name]["accuracy"].items():
        acc_out["clkbuf"][name] = check_accuracy(name, T.name, kb[T.name][name][ACC_VECTOR], a["fine"])
    if "accuracy" in gpio:
        a = gpio["accuracy"]
        ref = gpio[a["vector"]]
        dev = check_accuracy(GPIO, T.name, ref, a["fine"])
        acc_out["gpio"] = dict(vio=ref["vio"], n=ref["n"], dev=dev, tmax=a["tmax"],
                               points=ref["npts"], fine_points=a["fine"]["npts"], fine_W=a["fine"]["W"],
                               W=ref["W"], seconds=a["seconds"])
    rows = []
    for corner in corners:
        rows += build_rows(corner, kb[corner.name], post[corner.name], kit, ours_facts)
    rows += gpio_rows(gpio, cin[0], gfacts, T)
    write_csv(rows, os.path.join(out, "kitref.csv"))
    write_json(dict(corners=[c.name for c in corners], cin=cin, accuracy=acc_out, gpio=gpio,
                    clkbuf={c: {k: v for k, v in r.items() if k != "accuracy"} for c, r in kb.items()}),
               os.path.join(out, "kitref.json"))
    tail = "not run"
    if gpio:
        vio, n = gpio_vios[0], (100 if 100 in gpio_loads else gpio_loads[0])
        m, dc = gpio[G.tag(vio, n)], gpio[f"v{vio:g}_dc"]
        tail = (f"VDDIO {vio:g} V, N = {n}: the falling edge's energy is {m['energy_half_f'] * 1e12:.2f} pJ "
                f"over the window's first {m['W'] / 2 * 1e9:.3g} ns and {m['energy_f'] * 1e12:.2f} pJ over "
                f"{m['W'] * 1e9:.3g} ns; the DC current from VDDIO is {dc['lo']['vvddio'] * 1e9:.2g} nA "
                f"with PAD low, {dc['hi']['vvddio'] * 1e9:.2g} nA with PAD high")
    meta = dict(corners=[c.name for c in corners], cin=cin, near=near, gpio_wh=gwh, accuracy=acc_out,
                gpio_tail=tail,
                runtime=time.time() - t0, t_kb=sum(t_kb.values()), t_gpio=t_gpio[0])
    if report:
        write_report(rows, meta)
    print(f"[kitref] {len(rows)} rows: {os.path.relpath(os.path.join(out, 'kitref.csv'), ROOT)}"
          + (f", {os.path.relpath(REPORT, ROOT)}" if report else "") + f" ({time.time() - t0:.0f} s)", flush=True)
    return rows, meta


def main(argv=None):
    ap = argparse.ArgumentParser(prog="umbrellapad.kitref")
    ap.add_argument("--corners", default="lv",
                    help=f"clkbuf/CDL corners (comma list, or lv: every 1.8 V corner; the 3.3 V drivers' "
                         f"comparison is umbrellapad.hvkitref); {C.TYPICAL.name} always, and it carries "
                         "the report; gpiov2 runs at it only")
    ap.add_argument("--no-gpio", action="store_true", help="clkbufs only: the CSV, no report")
    ap.add_argument("--ci", action="store_true",
                    help=f"the sign-off's reduced run: {C.TYPICAL.name} only, gpiov2 at VDDIO "
                         f"{'/'.join(f'{v:g}' for v in CI_GPIO_VIOS)} V and N = "
                         f"{','.join(map(str, CI_GPIO_LOADS))}; build/kitref/ci/, no report")
    a = ap.parse_args(argv)
    try:
        hv = [k.name for k in C.select(a.corners) if k.hv]
        if hv:
            raise InputError("--corners", ",".join(hv), "3.3 V corners: the 1.8 V drivers have none "
                             "(the 3.3 V comparison is `make hv-kitref`)")
        if a.ci:
            run([C.TYPICAL], CI_GPIO_LOADS, CI_GPIO_VIOS, OUT_CI, report=False, accuracy=False)
        else:
            run(C.select(a.corners), () if a.no_gpio else PROOF_LOADS, G.VDDIO_RUNS, OUT,
                report=not a.no_gpio)
    except (InputError, MeasureError, SpiceError, tools.ToolError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
