"""Every Liberty entry type against a simulation that is not the characterization's.

The characterization (umbrellapad.char) writes the Liberty from its own benches and
measures; the sign-off's other Liberty checks read the same results again (committed =
regenerated, sanity) or re-run the same timing bench (char.arccheck).  This check
simulates each cell anew -- its own decks, its own ngspice processes, ngspice's own
`meas` -- on the cell's R+C-extracted netlist with the kit's models, and compares every
entry type of every cell at sampled points of its tables (compare.py lists them), at the
typical and the slow corner of each family: each entry within its kind's tolerance
(compare.within), each pair of sibling entries (the two edges of a table, two leakage
states) in the order the simulation gives them (compare.ordered), each output's function
and three_state against its simulated level at every input vector, and each arc's
timing_sense against the function -- enough to catch a factor of 2, an exchanged edge or
sense, min for max, one state's value given for another, and a wrong function.

  python -m umbrellapad.libcheck                 the committed Liberty files at the
                                                 typical and slow corners (the sign-off)
  python -m umbrellapad.libcheck FILE.lib ...    any Liberty file(s) of the library
                                                 (the corner from its operating_conditions)
Simulations are kept per cell in build/libcheck/sims/<corner>/<cell>.json with the
digest of what they depend on (netlist, models, this package, the table indices): a file
that differs from another only in its values reuses them."""
import json
import os
import time
from concurrent.futures import ThreadPoolExecutor, as_completed

from .. import ROOT
from .. import corners as C
from . import bench, claims, compare

SIMS = os.path.join(ROOT, "build", "libcheck", "sims")


def _cache(corner, cell):
    return os.path.join(SIMS, corner, f"{cell}.json")


def _cost(cl, claim):
    """A cell's expected simulation cost (the longest start first, so no core idles at the
    end): its netlist's size, three times over with tri-state arcs (two more decks)."""
    tri = any(a["type"] != "combinational" for a in claim["arcs"])
    return os.path.getsize(cl.netlist) * (3 if tri else 1)


def simulations(items, jobs=None, log=print):
    """{(corner name, cell): simulation} of every cell of every (claims, corner) in items,
    from the cache where its digest matches, else simulated (every cell of every file side
    by side on every core, the longest first)."""
    out, todo = {}, []
    for cl_claims, corner in items:
        for cell, claim in sorted(cl_claims["cells"].items()):
            if (corner.name, cell) in out or any(t[0] == corner and t[1] == cell for t in todo):
                continue
            cl = bench.Cell(cell, claim, corner)
            dg = bench.digest(cl, bench.shape(claim))
            p = _cache(corner.name, cell)
            if os.path.exists(p):
                with open(p) as f:
                    d = json.load(f)
                if d.get("digest") == dg:
                    out[(corner.name, cell)] = d["sim"]
                    continue
            todo.append((corner, cell, claim, dg, _cost(cl, claim)))
    if not todo:
        return out
    todo.sort(key=lambda t: -t[4])
    jobs = jobs or max(1, len(os.sched_getaffinity(0)))
    t0 = time.time()
    errs = []
    with ThreadPoolExecutor(jobs) as ex:
        futs = {ex.submit(bench.simulate, cell, claim, corner): (corner, cell, dg) for corner, cell, claim, dg, _ in todo}
        for k, f in enumerate(as_completed(futs), 1):
            corner, cell, dg = futs[f]
            try:
                sim = f.result()
            except bench.SimError as e:
                errs.append(str(e))
                log(f"[libcheck {k}/{len(todo)}] {cell} at {corner.name}: ERROR {e}")
                continue
            os.makedirs(os.path.dirname(_cache(corner.name, cell)), exist_ok=True)
            tmp = _cache(corner.name, cell) + ".tmp"
            with open(tmp, "w") as fh:
                json.dump(dict(digest=dg, sim=sim), fh, indent=1, sort_keys=True)
            os.replace(tmp, _cache(corner.name, cell))
            out[(corner.name, cell)] = sim
            log(f"[libcheck {k}/{len(todo)}] {cell} at {corner.name} simulated in {sim['cpu_wall_s']:.1f} s "
                f"(elapsed {time.time() - t0:.0f} s)")
    if errs:
        raise bench.SimError("; ".join(errs))
    return out


def _claims(path):
    cl = claims.read(path)
    return cl, C.get(cl["corner"], os.path.basename(path), "operating_conditions")


def check_many(paths, jobs=None, log=print):
    """{path: compare.Result} of Liberty files against the simulation (their cells
    simulated side by side)."""
    read = {p: _claims(p) for p in paths}
    sims = simulations(list(read.values()), jobs, log)
    out = {}
    for p, (cl, corner) in read.items():
        res = compare.Result()
        for cell, claim in sorted(cl["cells"].items()):
            compare.compare_cell(res, cell, claim, sims[(corner.name, cell)])
        out[p] = res
    return out


def check(path, jobs=None, log=print):
    """compare.Result of one Liberty file against the simulation."""
    return check_many([path], jobs, log)[path]


def signoff_files():
    """The committed Liberty files the sign-off checks: the typical and the slow corner of
    the 1.8 V and of the 3.3 V library."""
    from ..char import liberty, liberty_hv
    return [liberty.lib_path(C.TYPICAL), liberty.lib_path(C.SLOW), liberty_hv.lib_path(C.HV_TYPICAL),
            liberty_hv.lib_path(C.HV_SLOW)]
