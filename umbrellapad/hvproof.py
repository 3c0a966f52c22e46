"""The technique's proof on the 3.3 V slices (post-extraction, every 3.3 V
corner), from the characterization engine's results (umbrellapad.char.benches.hv,
build/char/<corner>/<cell>.json; `make char` or `make hv` runs them):

  * every asymmetric 3.3 V driver (umb_hv_drv_<kind>_x<d> whose kind ends in
    sf or sr: the slow-fall, slow-rise and tri-state drivers of the release,
    whatever drives the slice list holds) against the symmetric driver of the
    same drive, PAD loaded by 5, 10 and 25 pF, 100 ps input: on its slow edge
    the peak I/O supply current is below the symmetric driver's on that edge,
    and its fast edge's delay is no longer than the symmetric one's;
  * the level-shifting receivers behind 10, 100 and 1000 minimum 1.8 V core
    inverters: Y follows PAD at every corner and load.

The peak of an edge is the larger of the VDDIO and VSSIO source peaks during
that edge (a falling PAD discharges the load into VSSIO); the VCCD side (level
shifter, first stage) is listed apart.  Energy of an edge: the charge drawn
from VDDIO and from VCCD during it, times their voltages.

  python -m umbrellapad.hvproof        (make hv-proof)
writes reports/hv_proof.md, build/reports/hv_proof.csv and the figure rows of
group hv_proof (the request's two verdicts and the library's stated targets:
slow-edge peak ratio <= 0.55, fast-edge delay ratio <= 0.85, as for the 1.8 V
drivers).  A cell or corner without results is an error naming it, never a
silent gap."""
import csv
import json
import os
import re
import sys

from . import ROOT, slices, figures, tools
from . import corners as C

REPORT = os.path.join(ROOT, "reports", "hv_proof.md")
GROUP = "hv_proof"
PEAK_RATIO_TARGET = 0.55
FAST_RATIO_TARGET = 0.85
_NAME = re.compile(r"^umb_hv_drv_([a-z]+)_x(\d+)$")

figures.register(GROUP, "make hv-proof (make test: from the characterization)")


def slow_edge(kind):
    """'f' / 'r' for an asymmetric kind (sf, sr, tsf, ...), None for sym."""
    if kind.endswith("sf"):
        return "f"
    if kind.endswith("sr"):
        return "r"
    return None


def driver_cells(names=None):
    """{(kind, drive): cell} of the 3.3 V output drivers in the slice list."""
    from .char.benches import hv
    out = {}
    for c in names if names is not None else slices.hv_driver_names():
        m = _NAME.match(c)
        if m and not hv.is_receiver(c):
            out[(m.group(1), int(m.group(2)))] = c
    return out


def receiver_cells(names=None):
    from .char.benches import hv
    return [c for c in (names if names is not None else slices.hv_driver_names()) if hv.is_receiver(c)]


def _timing(cell, corner):
    from .char.engine import load
    b = load(cell, corner)
    if "hv_timing" not in b:
        raise tools.ToolError(f"build/char/{corner}/{cell}.json: no hv_timing bench (re-run `make hv`)")
    return b["hv_timing"]


def edge_figures(m, corner):
    """Per-edge figures of one proof vector (I/O peak, VCCD peak, energies)."""
    f = dict(m)
    for e in ("r", "f"):
        f[f"ipeak_{e}"] = max(m[f"ipk_vddio_{e}"], m[f"ipk_vssio_{e}"])
        f[f"ipeak_vccd_{e}"] = m[f"ipk_vccd_{e}"]
        f[f"energy_{e}"] = m[f"qvddio_{e}"] * corner.vddio + m[f"qvccd_{e}"] * corner.vdd
    return f


def follows(m):
    return bool(m) and m.get("tplh", -1) > 0 and m.get("tphl", -1) > 0


def evaluate(corners=C.HV, names=None):
    """(rows, fails, missing): one row per corner x asymmetric driver x load."""
    from .char.benches.hv import PROOF_PF
    from .proof import judge
    cells = driver_cells(names)
    rows, fails = [], []
    asym = sorted((k, x) for (k, x) in cells if slow_edge(k))
    for corner in corners:
        for kind, x in asym:
            sym_cell = cells.get(("sym", x))
            if sym_cell is None:
                raise tools.ToolError(f"{cells[(kind, x)]}: no symmetric 3.3 V driver umb_hv_drv_sym_x{x} "
                                      "to compare with")
            slow = slow_edge(kind)
            fast = "r" if slow == "f" else "f"
            tp_fast = "tplh" if fast == "r" else "tphl"
            tp_slow = "tphl" if fast == "r" else "tplh"
            st, at = _timing(sym_cell, corner.name), _timing(cells[(kind, x)], corner.name)
            for c in PROOF_PF:
                tag = f"proof{c * 1e12:g}pF"
                if tag not in st or tag not in at:
                    raise tools.ToolError(f"{corner.name}: no {tag} vector for {sym_cell} or {cells[(kind, x)]}")
                s, a = edge_figures(st[tag], corner), edge_figures(at[tag], corner)
                r = dict(corner=corner.name, drive=x, kind=kind, cell=cells[(kind, x)], load_pF=c * 1e12,
                         slow_edge="fall" if slow == "f" else "rise",
                         ipk_sym_mA=s[f"ipeak_{slow}"] * 1e3, ipk_asy_mA=a[f"ipeak_{slow}"] * 1e3,
                         ipk_vccd_sym_mA=s[f"ipeak_vccd_{slow}"] * 1e3, ipk_vccd_asy_mA=a[f"ipeak_vccd_{slow}"] * 1e3,
                         tfast_sym_ns=s[tp_fast] * 1e9, tfast_asy_ns=a[tp_fast] * 1e9,
                         tslow_sym_ns=s[tp_slow] * 1e9, tslow_asy_ns=a[tp_slow] * 1e9,
                         tr_sym_ns=s["trise"] * 1e9, tf_sym_ns=s["tfall"] * 1e9,
                         tr_asy_ns=a["trise"] * 1e9, tf_asy_ns=a["tfall"] * 1e9,
                         e_slow_sym_pJ=s[f"energy_{slow}"] * 1e12, e_slow_asy_pJ=a[f"energy_{slow}"] * 1e12,
                         e_fast_sym_pJ=s[f"energy_{fast}"] * 1e12, e_fast_asy_pJ=a[f"energy_{fast}"] * 1e12)
                ok = follows(st[tag]) and follows(at[tag])
                where = f"{corner.name} {r['cell']} {c * 1e12:g} pF"
                if not ok:
                    fails.append(f"{where}: an output does not follow its input")
                fails += judge(r, ok, "ns", where, 3)
                rows.append(r)
    return rows, fails


def receiver_rows(corners=C.HV, names=None):
    from .char.benches.hv import PROOF_N
    rows = []
    for cell in receiver_cells(names):
        for corner in corners:
            t = _timing(cell, corner.name)
            for n in PROOF_N:
                m = t.get(f"proof{n}")
                if m is None:
                    raise tools.ToolError(f"build/char/{corner.name}/{cell}.json: no proof{n} vector")
                rows.append(dict(corner=corner.name, cell=cell, n=n, ok=follows(m), tplh_ns=m["tplh"] * 1e9,
                                 tphl_ns=m["tphl"] * 1e9, tr_ns=m["trise"] * 1e9, tf_ns=m["tfall"] * 1e9,
                                 ipk_vccd_r_mA=m["ipk_vccd_r"] * 1e3, ipk_vccd_f_mA=m["ipk_vccd_f"] * 1e3))
    return rows


def area(cell):
    """(gate area, cell area) in um^2 from the build's layout.json."""
    from .kitref import our_facts
    f = our_facts(cell)
    return f["gate"], f["area"]


def _worst(rows, key, pred=lambda r: True):
    sel = [r for r in rows if pred(r)]
    r = max(sel, key=lambda r: r[key])
    return r, f"{r['cell']} {r['corner']} {r['load_pF']:g} pF"


def figure_rows(rows, rx, corners):
    every = {r["corner"] for r in rows} >= set(C.HV_NAMES)
    at = "" if every else f" (only {', '.join(c.name for c in corners)})"
    out = []
    if rows:
        n_ok = sum(r["peak_ok"] for r in rows)
        r, where = _worst(rows, "ipk_ratio")
        out.append(dict(id="hv_slow_peak_below_sym", figure="3.3 V asymmetric drivers: slow-edge peak I/O supply "
                        "current below the symmetric driver's (every corner, drive, 5/10/25 pF)", target="all cases",
                        value=f"{n_ok}/{len(rows)} cases{at}", met=every and n_ok == len(rows),
                        worst=f"ratio {r['ipk_ratio']:.3f} at {where}"))
        n_ok = sum(r["fast_ok"] for r in rows)
        r, where = _worst(rows, "fast_ratio")
        out.append(dict(id="hv_fast_edge_no_slower", figure="3.3 V asymmetric drivers: fast-edge delay no longer "
                        "than the symmetric driver's (every corner, drive, 5/10/25 pF)", target="all cases",
                        value=f"{n_ok}/{len(rows)} cases{at}", met=every and n_ok == len(rows),
                        worst=f"ratio {r['fast_ratio']:.3f} at {where}"))
        r, where = _worst(rows, "ipk_ratio")
        out.append(dict(id="hv_slow_peak_ratio", figure="3.3 V slow-edge peak ratio asym/sym, worst over corner x "
                        "drive x load", target=f"<= {PEAK_RATIO_TARGET}", value=f"{r['ipk_ratio']:.3f}{at}",
                        met=every and r["ipk_ratio"] <= PEAK_RATIO_TARGET, worst=where))
        r, where = _worst(rows, "fast_ratio")
        out.append(dict(id="hv_fast_delay_ratio", figure="3.3 V fast-edge delay ratio asym/sym, worst over corner x "
                        "drive x load", target=f"<= {FAST_RATIO_TARGET}", value=f"{r['fast_ratio']:.3f}{at}",
                        met=every and r["fast_ratio"] <= FAST_RATIO_TARGET, worst=where))
    if rx:
        bad = [f"{r['cell']} {r['corner']} N={r['n']}" for r in rx if not r["ok"]]
        w = max(rx, key=lambda r: max(r["tplh_ns"], r["tphl_ns"]))
        out.append(dict(id="hv_rx_core_loads", figure="3.3 V level-shifting receivers: Y follows PAD behind 10, 100 "
                        "and 1000 minimum 1.8 V inverters (every corner)", target="every corner and load",
                        value=f"{len(rx) - len(bad)}/{len(rx)} cases, slowest delay "
                        f"{max(w['tplh_ns'], w['tphl_ns']):.2f} ns{at}", met=every and not bad,
                        worst=", ".join(bad) or f"{w['cell']} {w['corner']} N={w['n']}"))
    return out


def report(rows, fails, rx, corners, path=REPORT):
    os.makedirs(os.path.join(ROOT, "build", "reports"), exist_ok=True)
    if rows:
        with open(os.path.join(ROOT, "build", "reports", "hv_proof.csv"), "w", newline="") as f:
            w = csv.DictWriter(f, fieldnames=list(rows[0]), lineterminator="\n")
            w.writeheader()
            for r in rows:
                w.writerow({k: (f"{v:.5g}" if isinstance(v, float) else v) for k, v in r.items()})
    names = sorted({r["cell"] for r in rows} | {f"umb_hv_drv_sym_x{r['drive']}" for r in rows})
    L = ["# Proof at 3.3 V: asymmetric vs symmetric drivers (post-extraction)", "",
         "Generated by `make hv-proof` (umbrellapad.hvproof) from the characterization engine's results "
         "(umbrellapad.char.benches.hv, `build/char/<corner>/`): ngspice on the Magic R+C-extracted netlists, "
         "the kit's g5v0d10v5 and 01v8 models at every 3.3 V corner "
         f"({', '.join(c.name for c in corners)}); A: 0 -> VCCD, 100 ps (10-90 %); PAD loaded by 5, 10 and 25 pF.",
         "Delays from A at VCCD/2 to PAD at VDDIO/2; edges 10-90 % of VDDIO. Peak = the larger of the VDDIO "
         "and VSSIO source peaks during the edge (the VCCD peak, level shifter and first stage, in its own "
         "columns). Energy = charge from VDDIO x VDDIO + charge from VCCD x VCCD during the edge.",
         f"Drivers: {', '.join(names) or 'none'}.", "",
         f"Result: **{'PASS' if rows and not fails else 'FAIL'}** "
         f"({sum(r['peak_ok'] and r['fast_ok'] for r in rows)}/{len(rows)} corner x driver x load cases hold).", ""]
    if fails:
        L += ["Failures:", ""] + [f"- {x}" for x in fails] + [""]
    L += ["| corner | driver | C (pF) | slow edge | peak sym (mA) | peak asym (mA) | ratio | VCCD peak sym / asym (mA) "
          "| fast delay sym (ns) | fast delay asym (ns) | ratio | slow delay sym / asym (ns) | tr / tf sym (ns) "
          "| tr / tf asym (ns) | ok |", "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in rows:
        L.append(f"| {r['corner']} | {r['cell']} | {r['load_pF']:g} | {r['slow_edge']} | {r['ipk_sym_mA']:.3f} | "
                 f"{r['ipk_asy_mA']:.3f} | {r['ipk_ratio']:.3f} | {r['ipk_vccd_sym_mA']:.3f} / "
                 f"{r['ipk_vccd_asy_mA']:.3f} | {r['tfast_sym_ns']:.3f} | {r['tfast_asy_ns']:.3f} | "
                 f"{r['fast_ratio']:.3f} | {r['tslow_sym_ns']:.2f} / {r['tslow_asy_ns']:.2f} | "
                 f"{r['tr_sym_ns']:.2f} / {r['tf_sym_ns']:.2f} | {r['tr_asy_ns']:.2f} / {r['tf_asy_ns']:.2f} | "
                 f"{'yes' if r['peak_ok'] and r['fast_ok'] else 'NO'} |")
    if rows:
        L += ["", "Worst ratios per driver over every corner and load:", "",
              "| driver | slow-edge peak asym/sym (worst) | fast-edge delay asym/sym (worst) |", "|---|---|---|"]
        for cell in sorted({r["cell"] for r in rows}):
            rr = [r for r in rows if r["cell"] == cell]
            p, pw = _worst(rr, "ipk_ratio")
            d, dw = _worst(rr, "fast_ratio")
            L.append(f"| {cell} | {p['ipk_ratio']:.3f} ({pw.split(' ', 1)[1]}) | "
                     f"{d['fast_ratio']:.3f} ({dw.split(' ', 1)[1]}) |")
    if rx:
        L += ["", "## Level-shifting receivers behind minimum 1.8 V inverters", "",
              "PAD: 0 -> VDDIO, 100 ps; Y loaded by N minimum core inverters (INV1 on VCCD: one inverter and a "
              "CCCS drawing N-1 times its input current). Delays from PAD at VDDIO/2 to Y at VCCD/2; edges "
              "10-90 % of VCCD; peak VCCD current of each edge.", "",
              "| cell | corner | N | tpLH (ns) | tpHL (ns) | tr (ns) | tf (ns) | VCCD peak r / f (mA) | follows |",
              "|---|---|---|---|---|---|---|---|---|"]
        for r in rx:
            L.append(f"| {r['cell']} | {r['corner']} | {r['n']} | {r['tplh_ns']:.3f} | {r['tphl_ns']:.3f} | "
                     f"{r['tr_ns']:.3f} | {r['tf_ns']:.3f} | {r['ipk_vccd_r_mA']:.3f} / {r['ipk_vccd_f_mA']:.3f} | "
                     f"{'yes' if r['ok'] else '**no**'} |")
    T = corners[0]
    cells = driver_cells()
    L += ["", f"## Area and energy ({T.name}, 10 pF)", "",
          "| cell | gate area W*L (um^2) | slice (um^2) | E rise (pJ) | E fall (pJ) |", "|---|---|---|---|---|"]
    for key in sorted(cells, key=lambda k: (k[1], k[0])):
        c = cells[key]
        g, s = area(c)
        f = edge_figures(_timing(c, T.name)["proof10pF"], T)
        L.append(f"| {c} | {g:.2f} | {s:.0f} | {f['energy_r'] * 1e12:.1f} | {f['energy_f'] * 1e12:.2f} |")
    L.append("")
    with open(path + ".tmp", "w") as f:
        f.write("\n".join(L) + "\n")
    os.replace(path + ".tmp", path)
    return path


def main(argv=None):
    import argparse
    ap = argparse.ArgumentParser(prog="umbrellapad.hvproof")
    ap.add_argument("--corners", default="hv")
    a = ap.parse_args(argv)
    try:
        corners = C.select(a.corners)
        if any(not k.hv for k in corners):
            raise tools.ToolError(f"--corners: 3.3 V corners only ({', '.join(C.HV_NAMES)})")
        rows, fails = evaluate(corners)
        rx = receiver_rows(corners)
        fig = figure_rows(rows, rx, corners)
        report(rows, fails, rx, corners)
    except tools.ToolError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    figures.write(GROUP, fig)
    print(f"[hv-proof] {len(rows)} driver cases, {len(fails)} failures, {len(rx)} receiver cases; "
          f"{os.path.relpath(REPORT, ROOT)}")
    for x in fails:
        print("  FAIL " + x)
    for r in fig:
        print(f"  {'met    ' if r['met'] else 'NOT MET'} {r['figure']}: {r['value']} ({r.get('worst', '')})")
    return 1 if fails else 0


if __name__ == "__main__":
    sys.exit(main())
