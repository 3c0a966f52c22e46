"""The technique's proof on our slices (post-extraction, every Liberty corner,
10/100/1000 minimum-inverter loads, 100 ps input):

  * slow-fall driver (sf): on its slow (falling) edge the peak supply current is
    below the symmetric driver's falling-edge peak; its fast (rising) edge delay
    tpLH is no worse than the symmetric tpLH;
  * slow-rise driver (sr): the same with the edges exchanged.

The peak supply current of an edge is the larger of the VDD and VSS rail peaks
of the driver during that edge (the falling edge discharges the load into VSS).
Writes reports/proof.md (committed), build/reports/proof.csv and the figure
rows of the proof (build/figures/proof.json): the request's two verdicts and
the library's stated targets (slow-edge peak ratio <= 0.55, fast-edge delay
ratio <= 0.85 at M <= 100)."""
import csv
import json
import os
import sys

from . import ROOT, slices, figures
from . import corners as C
from .char import grids
from .char.engine import load
from .char.benches.timing import figures as vfig, works

DRIVES = (1, 2, 4)
PAPER_RATIO = {"sym": 0.9, "sf": 1.7, "sr": None}
PEAK_RATIO_TARGET = 0.55
FAST_RATIO_TARGET = 0.85          # at M <= 100

figures.register("proof", "make proof")


def areas(cell):
    info = json.load(open(os.path.join(ROOT, "build", "cells", cell, "layout.json")))
    gate = sum(d[t]["W"] * d[t]["L"] for d in info["sizing"] for t in ("n", "p")) / 1e6
    diff = sum((2 * p["end"] + p["nf"] * p["pitch"]) * (p["wn"] + p["wp"]) for p in info["placement"]) / 1e6
    return gate, diff, info["width"] * info["height"] / 1e6


def judge(row, ok, unit, where, digits):
    """The asymmetric driver against the symmetric one in a proof row (times in
    tfast_*_<unit>, stated with `digits` decimals): ratios, and whether the slow edge's
    peak is lower and the fast edge no slower; neither holds when an output does not
    follow (ok false) -> the failures, each naming `where`."""
    row["ipk_ratio"] = row["ipk_asy_mA"] / row["ipk_sym_mA"]
    row["fast_ratio"] = row[f"tfast_asy_{unit}"] / row[f"tfast_sym_{unit}"]
    row["peak_ok"] = ok and row["ipk_asy_mA"] < row["ipk_sym_mA"]
    row["fast_ok"] = ok and row[f"tfast_asy_{unit}"] <= row[f"tfast_sym_{unit}"]
    fails = []
    if not row["peak_ok"]:
        fails.append(f"{where}: slow-edge peak {row['ipk_asy_mA']:.3f} mA >= symmetric {row['ipk_sym_mA']:.3f} mA")
    if not row["fast_ok"]:
        fails.append(f"{where}: fast edge {row[f'tfast_asy_{unit}']:.{digits}f} {unit} > symmetric "
                     f"{row[f'tfast_sym_{unit}']:.{digits}f} {unit}")
    return fails


def evaluate(corners=C.ALL):
    rows, fails = [], []
    for corner in corners:
        V = corner.vdd
        for x in DRIVES:
            sym = load(f"umb_drv_sym_x{x}", corner.name)["timing"]
            for kind, slow, fast, tp in (("sf", "f", "r", "tplh"), ("sr", "r", "f", "tphl")):
                asy = load(f"umb_drv_{kind}_x{x}", corner.name)["timing"]
                for n in grids.PROOF_LOADS:
                    s, a = vfig(sym[f"proof{n}"], V), vfig(asy[f"proof{n}"], V)
                    row = dict(corner=corner.name, drive=x, kind=kind, load=n,
                               slow_edge="fall" if slow == "f" else "rise",
                               ipk_sym_mA=s[f"ipeak_{slow}"] * 1e3, ipk_asy_mA=a[f"ipeak_{slow}"] * 1e3,
                               tfast_sym_ps=s[tp] * 1e12, tfast_asy_ps=a[tp] * 1e12,
                               tslow_sym_ps=s["tphl" if tp == "tplh" else "tplh"] * 1e12,
                               tslow_asy_ps=a["tphl" if tp == "tplh" else "tplh"] * 1e12,
                               tf_tr_sym=s["tf_tr"], tf_tr_asy=a["tf_tr"],
                               e_slow_sym_pJ=s[f"energy_{slow}"] * 1e12, e_slow_asy_pJ=a[f"energy_{slow}"] * 1e12,
                               e_fast_sym_pJ=s[f"energy_{fast}"] * 1e12, e_fast_asy_pJ=a[f"energy_{fast}"] * 1e12)
                    fails += judge(row, works(sym[f"proof{n}"], V) and works(asy[f"proof{n}"], V), "ps",
                                   f"{corner.name} x{x} {kind} N={n}", 1)
                    rows.append(row)
    return rows, fails


def worst(rows, key, pred=lambda r: True):
    r = max((r for r in rows if pred(r)), key=lambda r: r[key])
    return r, f"{r['kind']}_x{r['drive']} {r['corner']} N={r['load']}"


def figure_rows(rows):
    out = []
    n_ok = sum(r["peak_ok"] for r in rows)
    r, where = worst(rows, "ipk_ratio")
    out.append(dict(id="slow_peak_below_sym", figure="asymmetric driver's slow-edge peak below the symmetric's "
                    "(every corner, drive, load)", target="all cases", value=f"{n_ok}/{len(rows)} cases",
                    met=n_ok == len(rows), worst=f"ratio {r['ipk_ratio']:.3f} at {where}"))
    n_ok = sum(r["fast_ok"] for r in rows)
    r, where = worst(rows, "fast_ratio")
    out.append(dict(id="fast_edge_no_slower", figure="asymmetric driver's fast-edge delay no worse than the "
                    "symmetric's (every corner, drive, load)", target="all cases", value=f"{n_ok}/{len(rows)} cases",
                    met=n_ok == len(rows), worst=f"ratio {r['fast_ratio']:.3f} at {where}"))
    r, where = worst(rows, "ipk_ratio")
    out.append(dict(id="slow_peak_ratio", figure="slow-edge peak ratio asym/sym, worst over corner x drive x load",
                    target=f"<= {PEAK_RATIO_TARGET}", value=f"{r['ipk_ratio']:.3f}",
                    met=r["ipk_ratio"] <= PEAK_RATIO_TARGET, worst=where))
    r, where = worst(rows, "fast_ratio", lambda r: r["load"] <= 100)
    out.append(dict(id="fast_delay_ratio", figure="fast-edge delay ratio asym/sym at M <= 100, worst over corner x drive",
                    target=f"<= {FAST_RATIO_TARGET}", value=f"{r['fast_ratio']:.3f}",
                    met=r["fast_ratio"] <= FAST_RATIO_TARGET, worst=where))
    return out


def load_inverter_text(inv=None):
    """The load inverter as the report states it, read from the timing bench's INV1."""
    from .char.benches import timing
    from .specvalues import subckt_devices, inverter_values, fmt
    v = inverter_values(subckt_devices(inv or timing.INV1), "char.benches.timing.INV1")
    return f"INV1: Wn {fmt(v['wn_um'])}, Wp {fmt(v['wp_um'])}, L {fmt(v['l_um'])} um"


def report(rows, fails, corners=C.ALL):
    os.makedirs(os.path.join(ROOT, "build", "reports"), exist_ok=True)
    with open(os.path.join(ROOT, "build", "reports", "proof.csv"), "w", newline="") as f:
        w = csv.DictWriter(f, fieldnames=list(rows[0]))
        w.writeheader()
        for r in rows:
            w.writerow({k: (f"{v:.4g}" if isinstance(v, float) else v) for k, v in r.items()})
    L = ["# Proof: asymmetric vs symmetric drivers (post-extraction)", "",
         "Generated by `make proof` (umbrellapad.proof) from the characterization (`build/char/<corner>/`):",
         "ngspice on the Magic R+C-extracted netlists at every Liberty corner "
         f"({', '.join(c.name for c in corners)}), {grids.PROOF_TR * 1e12:g} ps input (10-90 %),",
         f"load of N minimum inverters ({load_inverter_text()}).",
         "Peak = the larger of the driver's VDD and VSS rail peaks during the edge.", "",
         f"Result: **{'PASS' if not fails else 'FAIL'}** "
         f"({sum(r['peak_ok'] and r['fast_ok'] for r in rows)}/{len(rows)} corner x drive x load cases hold).", ""]
    if fails:
        L += ["Failures:", ""] + [f"- {x}" for x in fails] + [""]
    L += ["| corner | drive | driver | N | slow edge | peak sym (mA) | peak asym (mA) | ratio | "
          "fast delay sym (ps) | fast delay asym (ps) | ratio | tf/tr sym | tf/tr asym | ok |",
          "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in rows:
        L.append(f"| {r['corner']} | x{r['drive']} | {r['kind']} | {r['load']} | {r['slow_edge']} | "
                 f"{r['ipk_sym_mA']:.3f} | {r['ipk_asy_mA']:.3f} | {r['ipk_ratio']:.3f} | "
                 f"{r['tfast_sym_ps']:.1f} | {r['tfast_asy_ps']:.1f} | {r['fast_ratio']:.3f} | {r['tf_tr_sym']:.2f} | "
                 f"{r['tf_tr_asy']:.2f} | {'yes' if r['peak_ok'] and r['fast_ok'] else 'NO'} |")
    L += ["", "The paper (0.13 um) reports tf/tr of about 0.9 (symmetric) and 1.7 (asymmetric, slow fall);",
          "shown for comparison only.", "", f"## Area and energy ({C.TYPICAL.name}, N = 100)", "",
          "| cell | gate area W*L (um^2) | drawn diffusion (um^2) | slice (um^2) | E rise (pJ) | E fall (pJ) |",
          "|---|---|---|---|---|---|"]
    for c in [f"umb_drv_{k}_x{x}" for k in ("sym", "sf", "sr") for x in DRIVES]:
        g, d, s = areas(c)
        fg = vfig(load(c, C.TYPICAL.name)["timing"]["proof100"], C.TYPICAL.vdd)
        L.append(f"| {c} | {g:.2f} | {d:.1f} | {s:.0f} | {fg['energy_r'] * 1e12:.3f} | {fg['energy_f'] * 1e12:.3f} |")
    os.makedirs(os.path.join(ROOT, "reports"), exist_ok=True)
    with open(os.path.join(ROOT, "reports", "proof.md"), "w") as f:
        f.write("\n".join(L) + "\n")


def main():
    rows, fails = evaluate()
    report(rows, fails)
    figures.write("proof", figure_rows(rows))
    print(f"[proof] {len(rows)} cases, {len(fails)} failures; reports/proof.md")
    for x in fails:
        print("  FAIL " + x)
    return 1 if fails else 0


if __name__ == "__main__":
    sys.exit(main())
