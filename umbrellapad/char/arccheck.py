"""Liberty arc re-simulation: one point between a table's grid points is
re-simulated in a fresh session (its own process) on the R+C-extracted
netlist and compared with the table (bilinear, the NLDM way).  Used by the
unit tests and by the damaged-Liberty case.

  errs = arc_errors(lib_path, cells, tr, c)   # [] when every arc is within 10 %"""
from concurrent.futures import ProcessPoolExecutor

from .. import corners as C
from .. import figures as _figures
from .. import slices
from . import libread

_figures.register("arccheck", "the sign-off's Liberty arcs stage (python -m umbrellapad.char.arccheck)")

TR, CL = 0.2e-9, 0.5e-12        # between the pad grid's 0.05/0.3 ns and 0.3/1 pF
TOL = 0.10
ARCS = (("tplh", "cell_rise"), ("tphl", "cell_fall"))


def _resim_worker(cells, tr, c, corner_name):
    from .ngspice import Session
    from .benches import timing
    corner = C.get(corner_name)
    sess = Session.get()
    out = {}
    for cell in cells:
        models = "pad" if slices.load(cell)[2].kind == "sres" else "fet"
        res = timing.run_all(sess, cell, corner, {}, models=models, vecs=[("x", tr, 0, c)])
        out[cell] = res["x"]
    return out


def _resim_hv_worker(cells, tr, c, corner_name):
    from .ngspice import Session
    from .benches import hv
    corner = C.get(corner_name)
    sess = Session.get()
    return {cell: hv.run_all(sess, cell, corner, {}, vecs=[("x", tr, 0, c)])["x"] for cell in cells}


def resim(cells, tr=TR, c=CL, corner=C.TYPICAL):
    """{cell: measures} of a fresh simulation at input transition tr (s), load c (F)
    (a 3.3 V corner: the 3.3 V bench, benches.hv)."""
    worker = _resim_hv_worker if corner.hv else _resim_worker
    with ProcessPoolExecutor(1, max_tasks_per_child=1) as ex:
        return ex.submit(worker, list(cells), tr, c, corner.name).result()


def _resim_hv_worker(cells, tr, c, corner_name):
    from .ngspice import Session
    from .benches import hv
    corner = C.get(corner_name)
    sess = Session.get()
    return {cell: hv.run_all(sess, cell, corner, {}, vecs=[("x", tr, 0, c)])["x"] for cell in cells}


def resim_hv(cells, tr, c, corner=C.HV_TYPICAL):
    """resim() for 3.3 V slices (benches.hv)."""
    with ProcessPoolExecutor(1, max_tasks_per_child=1) as ex:
        return ex.submit(_resim_hv_worker, list(cells), tr, c, corner.name).result()


def within(table_ns, sim_ns, tol=None):
    """The verdict on one arc: the table's value off the simulation by less than tol
    (relative to the simulation; default TOL, read when called)."""
    return abs(sim_ns - table_ns) / sim_ns < (TOL if tol is None else tol)


def arc_errors(lib_path, cells, tr=TR, c=CL, corner=C.TYPICAL, res=None, tol=None):
    """Arcs of lib_path whose table value at (tr, c) is off the fresh simulation by
    more than tol (relative to the simulation; default TOL): [(cell, table, sim_ns, table_ns, rel)].
    res: a resim() result to reuse (the simulation does not depend on the Liberty)."""
    lib = libread.read(lib_path)
    res = res if res is not None else resim(cells, tr, c, corner)
    bad = []
    for cl in cells:
        op = slices.load(cl)[2].pins["out"]
        tabs = {}
        for cg in lib.find("cell", cl):
            for pin in cg.find("pin", op):
                for t in pin.find("timing"):
                    if t.attrs.get("timing_type", "combinational") == "combinational":
                        for g in t.groups:
                            tabs[g.kind] = libread.table(g, lib)
        for q, tab in ARCS:
            if tab not in tabs:
                bad.append((cl, tab, None, None, None))
                continue
            i1, i2, rows = tabs[tab]
            want = libread.interp(i1, i2, rows, tr * 1e9, c * 1e12)
            got = res.get(cl, {}).get(q)
            if got is None:
                bad.append((cl, tab, None, want, None))
                continue
            got *= 1e9
            rel = abs(got - want) / got
            if not within(want, got, tol):
                bad.append((cl, tab, got, want, rel))
    return bad


def fmt(errs):
    return "; ".join(f"{cl} {tab}: sim {'-' if g is None else f'{g:.4f}'} ns, table "
                     f"{'-' if w is None else f'{w:.4f}'} ns" + ("" if r is None else f" ({r:.1%})")
                     for cl, tab, g, w, r in errs)


def main_hv():
    """The 3.3 V Liberty: every 3.3 V driver's and the receiver's A -> PAD /
    PAD -> Y arc re-simulated at a point between its grid's points, typical
    3.3 V corner (drivers 0.2 ns / 0.5 pF; receiver the core grid's midpoint);
    writes build/reports/arccheck_hv.json; non-zero when an arc is off by more
    than TOL.  (`make hv`; not in the sign-off: about 4 s of CPU a cell.)"""
    import json
    import os
    from .. import ROOT
    from . import liberty_hv
    from .benches import hv
    k = C.HV_TYPICAL
    cells = slices.hv_driver_names()
    drv = [c for c in cells if not hv.is_receiver(c)]
    g = hv.GRIDS["receiver"]
    pts = {"pad": (TR, CL, drv), "core": ((g["tr"][1] + g["tr"][2]) / 2, (g["c"][2] + g["c"][3]) / 2,
                                         [c for c in cells if c not in drv])}
    errs, rows = [], {}
    for tr, c, cs in pts.values():
        res = resim(cs, tr, c, k)
        errs += arc_errors(liberty_hv.lib_path(k), cs, tr, c, k, res=res)
        for cl in cs:
            rows[cl] = dict(tr=tr, c=c, tplh=res[cl]["tplh"], tphl=res[cl]["tphl"])
    os.makedirs(os.path.join(ROOT, "build", "reports"), exist_ok=True)
    with open(os.path.join(ROOT, "build", "reports", "arccheck_hv.json"), "w") as f:
        json.dump(dict(errors=[list(map(str, e)) for e in errs], cells=rows), f, indent=1, sort_keys=True)
    print(f"[arccheck hv] {len(cells)} cells, {len(errs)} arcs off" + (": " + fmt(errs) if errs else ""))
    return 1 if errs else 0


def simulate():
    """The sign-off's re-simulation: every timing slice's combinational arc at a point
    between the grid points of its own grid, typical corner (1.8 V drivers and tri-state
    at TR / CL; receivers and the series stage between the core grid's points; the 3.3 V
    receivers between their slow PAD edges and two core loads, at the typical 3.3 V
    corner) -> {cell: {tr, c, corner, tplh, tphl}} (s, F)."""
    from .. import views
    from . import grids
    from .benches import hv
    cells = views.timing_cells() + ["umb_sres"]
    pad = [c for c in cells if slices.load(c)[2].kind in ("tapered", "tristate")]
    core = [c for c in cells if c not in pad]
    g = grids.GRIDS["core_out"]
    hvc = [c for c in slices.hv_driver_names() if hv.is_receiver(c)]
    gh = hv.GRIDS["receiver"]
    groups = [(TR, CL, pad, C.TYPICAL), ((g["tr"][1] + g["tr"][2]) / 2, (g["c"][2] + g["c"][3]) / 2, core, C.TYPICAL),
              ((gh["tr"][2] + gh["tr"][3]) / 2, (gh["c"][2] + gh["c"][3]) / 2, hvc, C.HV_TYPICAL)]
    rows = {}
    for tr, c, cs, k in groups:
        res = resim_hv(cs, tr, c, k) if k.hv else resim(cs, tr, c, k)
        for cl in cs:
            rows[cl] = dict(tr=tr, c=c, corner=k.name, tplh=res[cl]["tplh"], tphl=res[cl]["tphl"])
    return rows


def judge(lib_path, rows, tol=None):
    """arc_errors of one Liberty file against the re-simulation `rows` (simulate()):
    every cell of the rows simulated at the file's corner and present in the file."""
    lib = libread.read(lib_path)
    corner = lib.find("operating_conditions")[0].name
    have = {g.name for g in lib.find("cell")}
    errs = []
    for cl, r in sorted(rows.items()):
        if r["corner"] == corner and cl in have:
            errs += arc_errors(lib_path, [cl], r["tr"], r["c"], C.get(corner), res={cl: r}, tol=tol)
    return errs


REPORT = "arccheck.json"


def main(argv=None):
    """python -m umbrellapad.char.arccheck [--lib FILE ...]

    Without --lib (the sign-off): simulate() and judge the committed typical Liberty
    files (1.8 V and 3.3 V); writes build/reports/arccheck.json and the figures row.
    With --lib: judge each FILE against the sign-off's re-simulation as its run kept it
    (build/reports/arccheck.json; simulated anew when there is none).  Non-zero when an
    arc is off by more than TOL."""
    import argparse
    import json
    import os
    from .. import ROOT, figures
    from . import liberty, liberty_hv
    ap = argparse.ArgumentParser(prog="umbrellapad.char.arccheck")
    ap.add_argument("--lib", nargs="+", default=None)
    a = ap.parse_args(argv)
    rep = os.path.join(ROOT, "build", "reports", REPORT)
    if a.lib:
        rows = None
        if os.path.exists(rep):
            with open(rep) as f:
                rows = json.load(f)["cells"]
            if all("corner" in r for r in rows.values()):
                print(f"[arccheck] the sign-off's re-simulation ({os.path.relpath(rep, ROOT)}): {len(rows)} arcs")
            else:
                rows = None
        if rows is None:
            rows = simulate()
        bad = 0
        for p in a.lib:
            errs = judge(p, rows)
            n = sum(1 for cl, r in rows.items() if r["corner"] == libread.read(p).find("operating_conditions")[0].name)
            print(f"[arccheck] {os.path.relpath(os.path.abspath(p), ROOT)}: {len(errs)} arcs off by more than "
                  f"{TOL:.0%}" + (": " + fmt(errs) if errs else f" ({2 * n} arcs judged)"))
            bad += bool(errs)
        return 1 if bad else 0
    rows = simulate()
    errs = judge(liberty.lib_path(C.TYPICAL), rows) + judge(liberty_hv.lib_path(C.HV_TYPICAL), rows)
    os.makedirs(os.path.dirname(rep), exist_ok=True)
    with open(rep, "w") as f:
        json.dump(dict(errors=[list(map(str, e)) for e in errs], cells=rows), f, indent=1, sort_keys=True)
    figures.write("arccheck", [dict(id="liberty_resim", figure="one arc per timing slice re-simulated between "
                                    f"grid points, {C.TYPICAL.name} (3.3 V receivers: {C.HV_TYPICAL.name})",
                                    target=f"within {TOL:.0%} of the table",
                                    value=f"{len(rows) * 2 - len(errs)}/{len(rows) * 2} arcs within",
                                    met=not errs, worst=fmt(errs)[:200])])
    print(f"[arccheck] {len(rows)} cells, {len(errs)} arcs off" + (": " + fmt(errs) if errs else ""))
    return 1 if errs else 0


if __name__ == "__main__":
    import sys
    sys.exit(main_hv() if "--hv" in sys.argv[1:] else main(sys.argv[1:]))
