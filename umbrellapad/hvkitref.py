"""Our 3.3 V drivers beside the kit's sky130_fd_io__top_gpiov2 at 3.3 V.

gpiov2: the bench of umbrellapad.kitgpio (the kit's pad netlist where it lies,
the kit's full ngspice library at the corner's process and temperature, one
libngspice session per corner and SLOW setting, each in a process of its own),
DM = 110 (strong push-pull), SLOW = 0 (fast slew) and SLOW = 1 (slow slew),
VDDIO = VDDIO_Q = VDDA = VSWITCH = the corner's I/O voltage, VCCD = VCCHIB =
its core voltage; OUT driven 0 -> VCCD with the proof's 100 ps edge; PAD
loaded by 5, 10 and 25 pF (the 3.3 V proof loads).  Peak supply current of an
edge: the larger of the VDDIO and VSSIO source peaks during it; energy: the
charge every positive supply delivers over the edge's window above its DC
current, times its voltage (umbrellapad.kitgpio).

Ours: the characterization engine's results of every 3.3 V driver at the same
corner (umbrellapad.char.benches.hv: R+C-extracted netlists, same input edge,
same loads; peak = the larger of the VDDIO and VSSIO peaks; energy = charge
from VDDIO and VCCD x their voltages).

  python -m umbrellapad.hvkitref [--corners hv|a,b] [--jobs J] [--no-run]
      (make hv-kitref) runs gpiov2 (build/hvkitref/gpio_<corner>_slow<s>.json)
      and writes reports/hv_kitref.md, build/hvkitref/hv_kitref.csv and the
      figure rows of group hv_kitref.  --no-run: the report from the stored runs.
A gpiov2 session that fails (no operating point, a measure that fails, an
output that never settles) is reported as blocked with ngspice's or the
measure's own message, never as a number."""
import argparse
import json
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor

from . import ROOT, InputError, tools, figures
from . import corners as C
from . import kitgpio as G
from .kitnet import GPIO, IO_SPICE, gpio_facts

OUT = os.path.join(ROOT, "build", "hvkitref")
REPORT = os.path.join(ROOT, "reports", "hv_kitref.md")
GROUP = "hv_kitref"
SLOWS = (0, 1)
CPF = 1e-12                     # kitgpio's C = N x cin: N in pF with cin = 1 pF
# The step control of this gpiov2 bench (same options) is checked by `make kitref` at
# VDDIO 3.3 V (reports/kitref.md: a re-run with the step capped at a tenth of the step
# taken on the edges); a fine-step re-run of a SLOW = 1 window here would take hours.
ACC = (None, None, None)
# Windows.  SLOW = 1 keeps drawing from VDDIO long after PAD has settled: at
# tt_025C_1v80_3v30, 5 pF, the falling edge's VDDIO energy is 9.8 pJ after 20 ns,
# 12.7 after 40, 14.7 after 80, 16.4 after 160 and 16.6 pJ after 320 ns (41 nA at
# 320 ns against a DC current of 1.2 nA), so the energy criterion (the window's
# second half adds at most 2 %) first holds at a 320 ns window.  SLOW = 1 starts
# at 160 ns, and either setting may double its window up to MAX_TRIES times.
W_FIRST = {0: G.W_FIRST, 1: 160e-9}
MAX_TRIES = 6

# not a group the sign-off must produce (figures.register): gpiov2 needs the kit's full ngspice library,
# about 100-150 s to load per session; `make hv-kitref` writes the row


def loads_pf():
    from .char.benches.hv import PROOF_PF
    return tuple(round(c / CPF) for c in PROOF_PF)


def gpio_path(corner, slow):
    return os.path.join(OUT, f"gpio_{corner}_slow{slow}.json")


def run_gpio(corner, slow, accuracy):
    """One gpiov2 session -> its stored result {ok, seconds, data | error}."""
    t0 = time.time()
    try:
        d = G.session(corner, CPF, loads_pf(), (corner.vddio,),
                      accuracy=(corner.vddio, accuracy) if accuracy else None, vccd=corner.vdd, slow=slow,
                      w_first=W_FIRST[slow], max_tries=MAX_TRIES)
        res = dict(ok=True, data=d)
    except Exception as e:          # noqa: BLE001 -- any failure of the session is reported as blocked
        res = dict(ok=False, error=f"{type(e).__name__}: {e}")
    res.update(corner=corner.name, slow=slow, seconds=time.time() - t0, vccd=corner.vdd, vddio=corner.vddio)
    os.makedirs(OUT, exist_ok=True)
    p = gpio_path(corner.name, slow)
    with open(p + ".tmp", "w") as f:
        json.dump(res, f, indent=1, sort_keys=True, default=float)
    os.replace(p + ".tmp", p)
    return res


def stored(corner, slow):
    """A stored session, or a 'not run' record when there is none."""
    p = gpio_path(corner, slow)
    if not os.path.exists(p):
        return dict(ok=False, notrun=True, corner=corner, slow=slow, seconds=0.0,
                    error=f"not run (no {os.path.relpath(p, ROOT)})")
    with open(p) as f:
        return json.load(f)


def gpio_rows(res):
    rows = []
    if not res["ok"]:
        return rows
    for n in loads_pf():
        m = res["data"].get(G.tag(res["vddio"], n))
        if m is None:
            raise InputError(os.path.relpath(gpio_path(res["corner"], res["slow"]), ROOT),
                             G.tag(res["vddio"], n), "missing vector")
        rows.append(dict(source=f"kit gpiov2 SLOW={res['slow']}", cell=GPIO, corner=res["corner"], load_pF=n,
                         tplh_ns=m["tplh"] * 1e9, tphl_ns=m["tphl"] * 1e9, trise_ns=m["trise"] * 1e9,
                         tfall_ns=m["tfall"] * 1e9, ipk_r_mA=max(m["ipk_vdd_r"], m["ipk_vss_r"]) * 1e3,
                         ipk_f_mA=max(m["ipk_vdd_f"], m["ipk_vss_f"]) * 1e3,
                         e_r_pJ=m["energy_r"] * 1e12, e_f_pJ=m["energy_f"] * 1e12, window_ns=m["W"] * 1e9))
    return rows


def our_rows(corner):
    from .hvproof import driver_cells, edge_figures, _timing
    rows = []
    for (kind, x), cell in sorted(driver_cells().items(), key=lambda t: (t[0][1], t[0][0])):
        t = _timing(cell, corner.name)
        for n in loads_pf():
            f = edge_figures(t[f"proof{n}pF"], corner)
            rows.append(dict(source="ours (post-layout R+C)", cell=cell, corner=corner.name, load_pF=n,
                             tplh_ns=f["tplh"] * 1e9, tphl_ns=f["tphl"] * 1e9, trise_ns=f["trise"] * 1e9,
                             tfall_ns=f["tfall"] * 1e9, ipk_r_mA=f["ipeak_r"] * 1e3, ipk_f_mA=f["ipeak_f"] * 1e3,
                             e_r_pJ=f["energy_r"] * 1e12, e_f_pJ=f["energy_f"] * 1e12, window_ns=f["W"] * 1e9))
    return rows


COLS = ("source", "cell", "corner", "load_pF", "tplh_ns", "tphl_ns", "trise_ns", "tfall_ns", "ipk_r_mA",
        "ipk_f_mA", "e_r_pJ", "e_f_pJ", "window_ns")


def write_csv(rows, path):
    from .kitref import write_csv as write
    write(rows, path, COLS)


def _row(rows, source, cell, corner, n):
    return next((r for r in rows if r["source"] == source and r["cell"] == cell and r["corner"] == corner
                 and r["load_pF"] == n), None)


def standing(rows, corners):
    """Where each slow-fall driver stands against gpiov2 SLOW = 1 (and 0):
    [(corner, cell, n, ours, slow1, slow0)] where gpiov2 ran."""
    out = []
    from .hvproof import driver_cells
    sf = [c for (k, x), c in sorted(driver_cells().items(), key=lambda t: t[0][1]) if k == "sf"]
    for c in corners:
        for cell in sf:
            for n in loads_pf():
                o = _row(rows, "ours (post-layout R+C)", cell, c, n)
                g1 = _row(rows, "kit gpiov2 SLOW=1", GPIO, c, n)
                g0 = _row(rows, "kit gpiov2 SLOW=0", GPIO, c, n)
                if o and g1:
                    out.append((c, cell, n, o, g1, g0))
    return out


def figure_rows(runs, corners):
    ran = [r for r in runs if r["ok"]]
    blocked = [f"{r['corner']} SLOW={r['slow']}" for r in runs if not r["ok"] and not r.get("notrun")]
    notrun = [f"{r['corner']} SLOW={r['slow']}" for r in runs if r.get("notrun")]
    notrun += [f"{c} SLOW={s}" for c in C.HV_NAMES for s in SLOWS
               if not any(r["corner"] == c and r["slow"] == s for r in runs)]
    want = len(C.HV_NAMES) * len(SLOWS)
    return [dict(id="hv_kitref_gpiov2", figure="gpiov2 at 3.3 V (DM = 110, SLOW = 0 and 1) beside our 3.3 V drivers "
                 "on the same loads (5/10/25 pF), every 3.3 V corner", target=f"{want} sessions",
                 value=f"{len(ran)} of {want} corner x SLOW sessions measured"
                 + (f"; blocked: {', '.join(blocked)}" if blocked else "")
                 + (f"; not run: {', '.join(notrun)}" if notrun else ""),
                 met=len(ran) == want, worst=", ".join(blocked + notrun))]


def fmt_row(r):
    return (f"{r['tplh_ns']:.2f} | {r['tphl_ns']:.2f} | {r['trise_ns']:.2f} | {r['tfall_ns']:.2f} | "
            f"{r['ipk_r_mA']:.2f} | {r['ipk_f_mA']:.2f} | {r['e_r_pJ']:.1f} | {r['e_f_pJ']:.1f}")


def report(rows, runs, corners, facts, ours_area, wall):
    gf, (gw, gh) = facts
    T = C.HV_TYPICAL.name
    L = ["# 3.3 V drivers beside the kit's gpiov2 (sky130_fd_io__top_gpiov2)", "",
         "Generated by `make hv-kitref` (umbrellapad.hvkitref); every number comes from its runs "
         "(gpiov2) and from the characterization engine (ours). Full table: `build/hvkitref/hv_kitref.csv`.", "",
         "## Bench", "",
         f"- gpiov2: `{GPIO}` from {os.path.relpath(IO_SPICE, tools.PDK_ROOT)} on the kit's full ngspice library "
         "(the corner's process section and temperature; the pad's ESD and g5v0d10v5 devices need it), one "
         "libngspice session per corner and SLOW setting (umbrellapad.kitgpio). Mode DM[2:0] = 110 (strong "
         "push-pull), OE_N = 0, SLOW = 0 (fast slew) or SLOW = 1 (VCCD: slow slew), the other controls as "
         "reports/kitref.md lists them. VDDIO = VDDIO_Q = VDDA = VSWITCH = ENABLE_H = HLD_H_N = the corner's "
         "I/O voltage; VCCD = VCCHIB = its core voltage; grounds 0 V.",
         "- Input: OUT (gpiov2) / A (ours) 0 -> VCCD -> 0, 100 ps 10-90 %. PAD loaded by a capacitor of "
         + ", ".join(f"{n} pF" for n in loads_pf()) + ". Delays from the input at VCCD/2 to PAD at VDDIO/2, "
         "edges 10-90 % of VDDIO.",
         "- Peak supply current of an edge: the larger of the VDDIO and VSSIO source peaks during the edge "
         "(both benches). Energy per edge: gpiov2, the charge every positive supply (VDDIO, VDDIO_Q, VDDA, "
         "VSWITCH, VCCD, VCCHIB) delivers over the edge's window above its DC current, x its voltage; ours, "
         "the charge from VDDIO and VCCD during the edge x their voltages.",
         f"- Steps: gpiov2 `{G.OPTIONS}` with the step capped only at W/{G.TMAX_DIV}; the window W per edge (first "
         f"{W_FIRST[0] * 1e9:g} ns with SLOW = 0, {W_FIRST[1] * 1e9:g} ns with SLOW = 1, a heavier load starting "
         f"from the last accepted one) is doubled, at most {MAX_TRIES} windows, until PAD is within "
         f"{G.SETTLE:.0%} of its rail before and after each edge and the window's second half adds at most "
         f"{G.ENERGY_SETTLE:.0%} to each edge's energy (SLOW = 1 keeps drawing a decaying current from VDDIO for "
         "hundreds of ns after PAD has settled, hence its long windows: column W); ours, the "
         "characterization's (gear, reltol 1e-5). The gpiov2 bench's step control (the same options) is checked "
         "by `make kitref` at VDDIO 3.3 V (reports/kitref.md).",
         "- Ours: the characterization results on the R+C-extracted netlists (`build/char/<corner>/<cell>.json`).", ""]
    acc = [r for r in runs if r["ok"] and "accuracy" in r["data"]]
    for r in acc:
        a = r["data"]["accuracy"]
        ref = r["data"][a["vector"]]
        from .kitref import deviation
        d = deviation(ref, a["fine"])
        L += [f"Step-control check, gpiov2 {r['corner']} SLOW={r['slow']} {a['vector']}: re-run with the step capped "
              f"at {a['tmax'] * 1e12:.2g} ps (a tenth of the step taken on the edges): delay {d['delay']:.2%}, "
              f"transition {d['transition']:.2%}, peak {d['peak']:.2%} ({a['seconds']:.0f} s).", ""]
    L += ["## Sessions", "", "| corner | SLOW | result | seconds |", "|---|---|---|---|"]
    for r in runs:
        res = ("measured" if r["ok"] else "**not run**" if r.get("notrun")
               else "**blocked**: " + r["error"].replace("|", ";"))
        L.append(f"| {r['corner']} | {r['slow']} | {res} | {r['seconds']:.0f} |")
    if any(not r["ok"] and not r.get("notrun") for r in runs):
        L += ["", "What a blocked session tried: the bench's operating point goes straight to ngspice's transient "
              f"operating point (`{G.OP_OPTIONS}`: Newton's own iteration, gmin stepping and source stepping off; "
              "umbrellapad.kitgpio measured that gmin and source stepping fail on this pad at the typical corner and "
              "the transient op converges), with OUT held low and then high, each at the corner's supplies; the "
              "error above is ngspice's. Not tried: other transient-op step and span settings, a supply ramp, "
              "gmin or source stepping at that corner. A blocked session gives no number anywhere in this report."]
    L += ["", "## Area", "", "| cell | area (um^2) | gate area W*L (um^2) |", "|---|---|---|"]
    for cell, (g, s) in ours_area.items():
        L.append(f"| {cell} | {s:.0f} (30 x 33.5 slice) | {g:.2f} |")
    L.append(f"| {GPIO} | {gf['area']:.0f} (LEF {gw:g} x {gh:g}) | {gf['gate']:.0f} (every fet, flattened; "
             f"output stage {gf['wn']:.0f} / {gf['wp']:.0f} um n / p on PAD) |")
    L += ["", "## Measured", "", "tpLH / tpHL / tr / tf in ns, peaks in mA, energies in pJ per edge.", "",
          "| corner | source | cell | C (pF) | tpLH | tpHL | tr | tf | Ipk r | Ipk f | E r | E f | W (ns) |",
          "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for c in corners:
        for r in rows:
            if r["corner"] == c:
                L.append(f"| {c} | {r['source']} | {r['cell']} | {r['load_pF']:g} | {fmt_row(r)} | "
                         f"{r['window_ns']:.0f} |")
    st = standing(rows, corners)
    L += ["", "## Where the slow-fall driver stands against gpiov2's SLOW mode", ""]
    if not st:
        L += ["Not stated: gpiov2 SLOW = 1 was not measured at any corner (see Sessions).", ""]
    else:
        L += ["gpiov2's SLOW bit slows **both** PAD edges; our slow-fall driver slows only the falling edge "
              "and keeps the rising edge fast. Ratios ours / gpiov2 SLOW = 1 (and / SLOW = 0):", "",
              "| corner | driver | C (pF) | fall peak (slow edge) | tf | rise delay tpLH (fast edge) | tr | "
              "rise peak | E r + E f |", "|---|---|---|---|---|---|---|---|---|"]

        def q(o, g, k):
            return o[k] / g[k]
        for c, cell, n, o, g1, g0 in st:
            e = lambda r: r["e_r_pJ"] + r["e_f_pJ"]          # noqa: E731
            L.append(f"| {c} | {cell} | {n} | {q(o, g1, 'ipk_f_mA'):.2f} ({q(o, g0, 'ipk_f_mA'):.2f}) | "
                     f"{q(o, g1, 'tfall_ns'):.2f} ({q(o, g0, 'tfall_ns'):.2f}) | "
                     f"{q(o, g1, 'tplh_ns'):.2f} ({q(o, g0, 'tplh_ns'):.2f}) | "
                     f"{q(o, g1, 'trise_ns'):.2f} ({q(o, g0, 'trise_ns'):.2f}) | "
                     f"{q(o, g1, 'ipk_r_mA'):.2f} ({q(o, g0, 'ipk_r_mA'):.2f}) | "
                     f"{e(o) / e(g1):.2f} ({e(o) / e(g0):.2f}) |")
        L += ["", "Reading (" + T + " where measured, else the first corner measured):", ""]
        c0 = T if any(s[0] == T for s in st) else st[0][0]
        for c, cell, n, o, g1, g0 in [s for s in st if s[0] == c0]:
            L.append(f"- {cell}, {n} pF: falling-edge peak {o['ipk_f_mA']:.2f} mA against gpiov2 "
                     f"{g1['ipk_f_mA']:.2f} mA (SLOW = 1) / " + (f"{g0['ipk_f_mA']:.2f} mA (SLOW = 0)" if g0 else "-")
                     + f"; tf {o['tfall_ns']:.2f} ns against {g1['tfall_ns']:.2f} / "
                     + (f"{g0['tfall_ns']:.2f} ns" if g0 else "-")
                     + f"; the fast (rising) edge: tpLH {o['tplh_ns']:.2f} ns against {g1['tplh_ns']:.2f} / "
                     + (f"{g0['tplh_ns']:.2f} ns" if g0 else "-") + f", tr {o['trise_ns']:.2f} ns against "
                     f"{g1['trise_ns']:.2f} / " + (f"{g0['trise_ns']:.2f} ns" if g0 else "-") + ".")
        L.append("")
    L += ["## Cost", "", f"This report: {wall:.0f} s. gpiov2 sessions (wall time of each, several side by side): "
          + ", ".join(f"{r['corner']} SLOW={r['slow']} {r['seconds']:.0f} s" for r in runs if not r.get("notrun"))
          + ". Not in `make test` (loading the kit's full ngspice library and the pad netlist alone takes "
          "about 100 s per session).", ""]
    with open(REPORT + ".tmp", "w") as f:
        f.write("\n".join(L) + "\n")
    os.replace(REPORT + ".tmp", REPORT)


def main(argv=None):
    from .hvproof import driver_cells, area
    ap = argparse.ArgumentParser(prog="umbrellapad.hvkitref")
    ap.add_argument("--corners", default="hv")
    ap.add_argument("--jobs", type=int, default=None, help="gpiov2 sessions side by side (default: cores / 2)")
    ap.add_argument("--no-run", action="store_true", help="the report from the stored gpiov2 runs")
    ap.add_argument("--slow", default="0,1", help="the SLOW settings to run (default 0,1; the report reads both)")
    a = ap.parse_args(argv)
    t0 = time.time()
    try:
        corners = C.select(a.corners)
        if any(not k.hv for k in corners):
            raise InputError("--corners", "corners", f"3.3 V corners only ({', '.join(C.HV_NAMES)})")
        names = [c.name for c in corners]
        ours = {c: our_rows(k) for c, k in zip(names, corners)}   # a missing characterization stops here
        todo = [(k, s) for k in corners for s in SLOWS]
        if a.no_run:
            runs = [stored(k.name, s) for k, s in todo]
        else:
            pick = {int(x) for x in a.slow.split(",")}
            if not pick <= set(SLOWS):
                raise InputError("--slow", "slow", f"SLOW is 0 or 1, not {a.slow!r}")
            keep = [(k, s) for k, s in todo if s not in pick]
            todo = [(k, s) for k, s in todo if s in pick]
            jobs = a.jobs or max(1, len(os.sched_getaffinity(0)) // 2)
            print(f"[hv-kitref] gpiov2 at {len(corners)} corner(s) x SLOW {SLOWS}: {len(todo)} sessions, "
                  f"{jobs} side by side", flush=True)
            done = [0]

            def one(ks):
                k, s = ks
                acc = ACC[2] if (k.name, s) == ACC[:2] else None
                r = run_gpio(k, s, acc)
                done[0] += 1
                print(f"[hv-kitref {done[0]}/{len(todo)}] {k.name} SLOW={s}: "
                      f"{'measured' if r['ok'] else 'BLOCKED ' + r['error']} in {r['seconds']:.0f} s "
                      f"(elapsed {time.time() - t0:.0f} s)", flush=True)
                return r
            # the slowest first: SLOW = 1 and the slow corner
            order = sorted(todo, key=lambda ks: (-ks[1], ks[0].name != C.HV_SLOW.name))
            with ThreadPoolExecutor(jobs) as ex:
                res = dict(zip(order, ex.map(one, order)))
            res.update({(k, s): stored(k.name, s) for k, s in keep if os.path.exists(gpio_path(k.name, s))})
            runs = [res[(k, s)] for k in corners for s in SLOWS if (k, s) in res]
        rows = []
        for c in names:
            rows += ours[c] + sum((gpio_rows(r) for r in runs if r["corner"] == c), [])
        write_csv(rows, os.path.join(OUT, "hv_kitref.csv"))
        oa = {cell: area(cell) for _, cell in sorted(driver_cells().items(), key=lambda t: (t[0][1], t[0][0]))}
        report(rows, runs, names, gpio_facts(), oa, time.time() - t0)
    except (InputError, tools.ToolError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    fig = figure_rows(runs, names)
    figures.write(GROUP, fig, committed="make hv-kitref")
    for r in fig:
        print(f"  {'met    ' if r['met'] else 'NOT MET'} {r['figure']}: {r['value']}")
    print(f"[hv-kitref] {os.path.relpath(REPORT, ROOT)} ({time.time() - t0:.0f} s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
