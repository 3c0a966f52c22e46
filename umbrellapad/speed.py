"""Where the characterization's time goes, and the engine against the design it
replaced.

  (a) cost per (cell, corner) and per bench, from the last `make char`
      (build/char/<corner>/<cell>.cost.json);
  (b) one run, same cells, vectors and corner, one core each: the engine (one
      session, each cell in its own circuit, truncation-error step control,
      windows sized per vector) against the former design (umbrellapad.char.legacy:
      all cells in one circuit, `tran 20p`, a fixed 8 ns half period), with the
      delays of both beside each other.
Writes reports/speed.md.   python -m umbrellapad.speed"""
import os
import shutil
import sys
import time
from concurrent.futures import ProcessPoolExecutor

from . import ROOT, slices
from . import corners as C
from .char import engine, legacy
from .char.benches import timing, names_for

CELLS = ("umb_drv_sym_x1", "umb_drv_sf_x1", "umb_drv_sr_x1")
D = os.path.join(ROOT, "build", "speed")


def _engine(cells):
    from .char.ngspice import Session
    sess = Session.get()
    t0 = time.time()
    out = {c: timing.run_all(sess, c, C.TYPICAL, {}) for c in cells}
    return out, time.time() - t0


def _legacy(cells):
    vecs = timing.vectors(cells[0])
    items = [(c, engine.rc_netlist(c), engine.pins_of(engine.rc_netlist(c), c)) for c in cells]
    p = os.path.join(D, "legacy.spice")
    legacy.deck(items, C.TYPICAL, vecs, p)
    t0 = time.time()
    res = legacy.run(p, D)
    return res, time.time() - t0


def costs(corners):
    from . import iocells
    rows = []
    for k in corners:
        for c in slices.cell_names() + iocells.char_names():
            if not names_for(c) or not C.for_cell(c, [k]):
                continue
            p = os.path.join(engine.CHAR, k.name, f"{c}.cost.json")
            if os.path.exists(p):
                rows.append((c, k.name, engine.load_cost(c, k.name)))
    return rows


def cost_table(corners, title):
    """Markdown lines: CPU seconds per (cell, corner) and per bench, last `make char`."""
    rows = costs(corners)
    if not rows:
        return []
    benches = sorted({b for _, _, cc in rows for b in cc if not b.endswith("_wall")})
    L = [f"## (a) {title}: CPU seconds per (cell, corner) (last `make char`)", "",
         "| cell | " + " | ".join(k.name for k in corners) + " | total |",
         "|---|" + "---|" * (len(corners) + 1)]
    by = {}
    for c, k, cc in rows:
        by.setdefault(c, {})[k] = sum(v for b, v in cc.items() if not b.endswith("_wall"))
    for c in sorted(by):
        L.append(f"| {c} | " + " | ".join(f"{by[c].get(k.name, 0):.1f}" for k in corners)
                 + f" | {sum(by[c].values()):.1f} |")
    tot = {k.name: sum(by[c].get(k.name, 0) for c in by) for k in corners}
    L.append("| **all cells** | " + " | ".join(f"{tot[k.name]:.1f}" for k in corners)
             + f" | {sum(tot.values()):.1f} |")
    L += ["", "Per bench (all cells and corners): " + ", ".join(
        f"{b} {sum(cc.get(b, 0) for _, _, cc in rows):.0f} s" for b in benches) + ".", ""]
    return L


def vector_table(corners, title):
    """Markdown lines: where a timing bench's time goes, per vector group, from the
    per-vector notes of the last `make char` (build/char/<corner>/<cell>.vcost.json):
    the circuit's parse (its models with it), the proof vectors and each load
    column of the Liberty grid; CPU per vector, simulator time points per vector
    and CPU per time point (the cost of one step of that cell's circuit)."""
    per = {}
    for k in corners:
        for c in slices.cell_names():
            if not C.for_cell(c, [k]):
                continue
            vc = engine.load_vcost(c, k.name)
            for tag, v in vc.items():
                grp = "parse" if tag == "load" else (tag.rstrip("0123456789") if tag.startswith("proof")
                                                     else "grid c" + tag.split("_")[-1] if tag.startswith("lib")
                                                     else tag)
                per.setdefault(c, {}).setdefault(grp, []).append(v)
    if not per:
        return []
    L = [f"## (c) {title}: where a timing bench's time goes (last `make char`, all its corners)", "",
         "Per cell: the circuit's parse (models, netlist) per corner; then per vector group the mean CPU "
         "seconds per vector, the simulator's time points per vector and the CPU per time point "
         "(`grid cK`: the Liberty grid's K-th load, every input transition; windows re-tried "
         "when the output had not settled count in their vector).", "",
         "| cell | parse (s) | proof: s / points / ms per point | lightest grid load | heaviest grid load | "
         "s per corner |", "|---|---|---|---|---|---|"]

    def grp(vs):
        cpu = sum(v["cpu"] for v in vs) / len(vs)
        pts = sum(v["npts"] for v in vs) / len(vs)
        return f"{cpu:.2f} / {pts:.0f} / {1e3 * cpu / pts:.2f}" if pts else "-"
    for c in sorted(per):
        g = per[c]
        grid = sorted((k for k in g if k.startswith("grid c")), key=lambda k: int(k[6:]))
        proof = [v for k in g if k.startswith("proof") for v in g[k]]
        ncorner = len(g.get("parse", [])) or 1
        tot = sum(v["cpu"] for vs in g.values() for v in vs) / ncorner
        L.append(f"| {c} | {sum(v['cpu'] for v in g.get('parse', [])) / ncorner:.2f} | "
                 f"{grp(proof) if proof else '-'} | {grp(g[grid[0]]) if grid else '-'} | "
                 f"{grp(g[grid[-1]]) if grid else '-'} | {tot:.1f} |")
    return L + [""]


def main():
    shutil.rmtree(D, ignore_errors=True)
    os.makedirs(D)
    L = ["# Characterization cost", "", "Generated by `python -m umbrellapad.speed` (numbers from its run and from "
         "the last `make char`).", ""]
    for corners, title in ((C.ALL, "1.8 V slices"), (C.HV, "3.3 V slices")):
        L += cost_table(corners, title)
    for corners, title in ((C.ALL, "1.8 V slices"), (C.HV, "3.3 V slices")):
        L += vector_table(corners, title)
    print(f"[speed] engine vs legacy: {', '.join(CELLS)} at {C.TYPICAL.name}", flush=True)
    with ProcessPoolExecutor(1, max_tasks_per_child=1) as ex:
        new, t_new = ex.submit(_engine, list(CELLS)).result()
    print(f"[speed] engine: {t_new:.1f} s", flush=True)
    old, t_old = _legacy(list(CELLS))
    print(f"[speed] legacy: {t_old:.1f} s", flush=True)
    nvec = len(timing.vectors(CELLS[0]))
    L += ["## (b) Engine against the former design, one run", "",
          f"Work: {len(CELLS)} drivers x {nvec} vectors (proof and Liberty grid) at {C.TYPICAL.name}, one core each.", "",
          "| design | wall time (s) | ratio |", "|---|---|---|",
          f"| engine: one session, each cell in its own circuit, step control, windows per vector | {t_new:.1f} | 1.0 |",
          f"| former: one circuit for all cells, tran 20p, fixed 8 ns half period | {t_old:.1f} | "
          f"{t_old / t_new:.2f} |", "",
          "Delays of the two (ps; the former's 20 ps step cap and the shared matrix move them):", "",
          "| cell | vector | tpLH engine | tpLH former | tpHL engine | tpHL former | tr engine | tr former |",
          "|---|---|---|---|---|---|---|---|"]
    for c in CELLS:
        for tag in ("proof10", "proof1000", "lib0_0", "lib2_6"):
            a, b = new[c][tag], old.get(c, {}).get(tag, {})

            def f(x):
                return "-" if x is None else f"{x * 1e12:.1f}"
            L.append(f"| {c} | {tag} | {f(a['tplh'])} | {f(b.get('tplh'))} | {f(a['tphl'])} | {f(b.get('tphl'))} | "
                     f"{f(a['trise'])} | {f(b.get('trise'))} |")
    L += ["", "A `-` is a measure the former design lost (its fixed window ended before the edge did)."]
    with open(os.path.join(ROOT, "reports", "speed.md"), "w") as fo:
        fo.write("\n".join(L) + "\n")
    print("[speed] reports/speed.md")
    return 0


if __name__ == "__main__":
    sys.exit(main())
