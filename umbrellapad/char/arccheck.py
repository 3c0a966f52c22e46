"""Liberty arc re-simulation: one point between a table's grid points is
re-simulated in a fresh session (its own process) on the R+C-extracted
netlist and compared with the table (bilinear, the NLDM way).  Used by the
unit tests and by the damaged-Liberty case.

  errs = arc_errors(lib_path, cells, tr, c)   # [] when every arc is within 10 %"""
from concurrent.futures import ProcessPoolExecutor

from .. import corners as C
from .. import slices
from . import libread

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
        res = timing.run_all(sess, cell, corner, {}, vecs=[("x", tr, 0, c)])
        out[cell] = res["x"]
    return out


def resim(cells, tr=TR, c=CL, corner=C.TYPICAL):
    """{cell: measures} of a fresh simulation at input transition tr (s), load c (F)."""
    with ProcessPoolExecutor(1, max_tasks_per_child=1) as ex:
        return ex.submit(_resim_worker, list(cells), tr, c, corner.name).result()


def arc_errors(lib_path, cells, tr=TR, c=CL, corner=C.TYPICAL, res=None, tol=TOL):
    """Arcs of lib_path whose table value at (tr, c) is off the fresh simulation by
    more than tol (relative to the simulation): [(cell, table, sim_ns, table_ns, rel)].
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
            if not rel < tol:
                bad.append((cl, tab, got, want, rel))
    return bad


def fmt(errs):
    return "; ".join(f"{cl} {tab}: sim {'-' if g is None else f'{g:.4f}'} ns, table "
                     f"{'-' if w is None else f'{w:.4f}'} ns" + ("" if r is None else f" ({r:.1%})")
                     for cl, tab, g, w, r in errs)
