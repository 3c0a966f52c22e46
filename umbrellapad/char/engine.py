"""The characterization engine: one ngspice session per corner, every cell in a
circuit of its own.

A worker process holds one ngspice session (umbrellapad.char.ngspice) for one
corner.  For each cell it loads the cell's bench circuit (models, the cell's
R+C-extracted netlist, sources and loads), runs every vector of the bench,
measures in numpy (umbrellapad.char.measure), writes
build/char/<corner>/<cell>.json and unloads the circuit, so a cell's numbers
depend on that cell, its vectors and its corner only.  Corners run side by
side, the slowest first, one worker per core.

  python -m umbrellapad.char [--corners tt_025C_1v80,...|all|lv|hv] [CELL ...]
(CELL: a slice, or a pad cell characterized on its own netlist: iocells.char_names)
(all: the 1.8 V corners for the 1.8 V slices and the 3.3 V corners, e.g.
tt_025C_1v80_3v30, for the 3.3 V slices; each cell runs at its family's corners)
Progress lines: corner, cell, k of N, seconds, elapsed.  A failed measure, an
output that does not settle or an ngspice error stops the run with a message
naming cell, corner, vector and quantity; nothing is written for that cell."""
import json
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed

from .. import ROOT, InputError
from .. import corners as C
from .. import tools

from .results import BUILD, CHAR, rc_netlist, pins_of, result_path, load, load_cost, load_vcost  # noqa: F401 (re-exported)
from . import benches


class Log:
    def __init__(self, corner, t0):
        self.corner, self.t0 = corner, t0

    def __call__(self, msg):
        print(f"[char {self.corner} +{time.time() - self.t0:6.1f} s] {msg}", flush=True)


def run_corner(corner_name, cells, bench_names, out, opts):
    """Worker: one session, every (cell, bench) of one corner.  Returns
    {cell: {bench: seconds}} or raises with the failing cell named."""
    from .ngspice import Session
    corner = C.get(corner_name)
    cells = [c for c in cells if C.for_cell(c, [corner])]       # the corner's family only
    sess = Session.get()
    t0 = time.time()
    log = Log(corner.name, opts.get("t_start", t0))
    cost = {}
    os.makedirs(os.path.join(out, corner.name), exist_ok=True)
    for k, cell in enumerate(cells, 1):
        res, cc = {}, {}
        opts["vcost"] = {}
        for b in benches.for_cell(cell, bench_names):
            tb, cb = time.time(), time.process_time()
            res[b.name] = b.run(sess, cell, corner, opts)
            # CPU seconds of this process (ngspice runs in it): what the cost report sums
            cc[b.name] = round(time.process_time() - cb, 2)
            cc[b.name + "_wall"] = round(time.time() - tb, 2)
        cost[cell] = cc
        p = result_path(cell, corner.name, out)
        if bench_names and os.path.exists(p):
            # a run of some benches keeps the cell's other benches' results
            with open(p) as f:
                old = json.load(f)["benches"]
            old.update(res)
            res = old
            with open(p[:-5] + ".cost.json") as f:
                cc = dict(json.load(f), **cc)
        vc = opts.pop("vcost")
        for path, data in ((p, dict(cell=cell, corner=corner.name, benches=res)),
                           (p[:-5] + ".cost.json", cc), (p[:-5] + ".vcost.json", vc)):
            tmp = path + ".tmp"
            with open(tmp, "w") as f:
                json.dump(data, f, indent=1, sort_keys=True)
            os.replace(tmp, path)
        log(f"{k}/{len(cells)} {cell}: " + ", ".join(f"{b} {s:.1f} s cpu" for b, s in cc.items()
                                                      if not b.endswith("_wall")))
    return corner.name, cost, time.time() - t0


# relative cost of a corner (cold and slow corners take the most steps): the
# slowest are started first so the cores stay busy to the end
_WEIGHT = {"ss": 1.3, "tt": 1.0, "sf": 1.1, "fs": 1.0, "ff": 0.9}


def characterize(cells, corners, bench_names=None, out=CHAR, jobs=None, opts=None):
    """Run every bench of every cell at every corner; returns {corner: {cell: cost}}."""
    corners = [c if isinstance(c, C.Corner) else C.get(c) for c in corners]
    for c in cells:
        benches.for_cell(c, bench_names)           # unknown cell / bench: fail before starting
    # a corner runs the cells of its family (1.8 V or 3.3 V) that have a bench
    corners = [k for k in corners if any(C.for_cell(c, [k]) and benches.for_cell(c, bench_names) for c in cells)]
    jobs = jobs or max(1, len(os.sched_getaffinity(0)))
    # longest first: a corner's weight times the cells it runs (a 3.3 V corner runs
    # the 3.3 V slices only), so the short corners fill the cores at the end
    def cost(k):
        n = sum(1 for c in cells if C.for_cell(c, [k]) and benches.for_cell(c, bench_names))
        return n * _WEIGHT[k.process] * (1.2 if k.temp < 0 else 1.0)
    order = sorted(corners, key=lambda c: (-cost(c), c.name))
    t0 = time.time()
    opts = dict(opts or {}, t_start=t0)
    print(f"[char] {len(cells)} cells x {len(corners)} corners: one ngspice session per corner, "
          f"{min(jobs, len(corners))} at a time", flush=True)
    out_cost, errors = {}, []
    with ProcessPoolExecutor(min(jobs, len(corners)), max_tasks_per_child=1) as ex:
        futs = {ex.submit(run_corner, c.name, list(cells), bench_names, out, opts): c for c in order}
        for k, f in enumerate(as_completed(futs), 1):
            c = futs[f]
            try:
                name, cost, dt = f.result()
                out_cost[name] = cost
                print(f"[char {k}/{len(order)}] corner {name} done in {dt:.1f} s "
                      f"(elapsed {time.time() - t0:.1f} s)", flush=True)
            except Exception as e:          # noqa: BLE001 - reported with its corner, then raised
                errors.append(f"corner {c.name}: {type(e).__name__}: {e}")
                print(f"[char {k}/{len(order)}] corner {c.name} FAILED: {e}", flush=True)
    if errors:
        raise CharError("\n  ".join(["characterization failed:"] + errors))
    print(f"[char] done in {time.time() - t0:.1f} s", flush=True)
    return out_cost


class CharError(Exception):
    pass


def main(argv=None):
    import argparse
    from .. import slices
    ap = argparse.ArgumentParser(prog="umbrellapad.char")
    ap.add_argument("--corners", default="all",
                    help="comma list of corner names, or all (1.8 V and 3.3 V), lv (1.8 V), hv (3.3 V)")
    ap.add_argument("--benches", default=None, help="comma list of benches (default: every bench of the cell)")
    ap.add_argument("cells", nargs="*")
    a = ap.parse_args(argv)
    try:
        corners = C.select(a.corners)
        from .. import iocells
        known = slices.cell_names() + iocells.char_names()
        cells = a.cells or known
        unknown = [c for c in cells if c not in known]
        if unknown:
            raise InputError("command line", "cells", f"unknown cell(s) {', '.join(unknown)}")
        characterize(cells, corners, a.benches.split(",") if a.benches else None)
    except (InputError, CharError, tools.ToolError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    return 0
