"""Characterization: the proof vectors and the Liberty grid, one ngspice session
per corner (corners in parallel), on the Magic R+C-extracted netlists.

  python -m umbrellapad.char [--corners tt,ss] [CELL ...]
writes build/char/<corner>.json (every measure of every cell and vector)."""
import argparse
import json
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor

from . import ROOT, sim, slices, tools

BUILD = os.path.join(ROOT, "build")
CHAR = os.path.join(BUILD, "char")
PROOF_LOADS = (10, 100, 1000)          # minimum inverters
PROOF_TR = 100e-12                     # input transition (10-90 %)
LIB_TR = (0.05e-9, 0.1e-9, 0.4e-9)     # Liberty index_1: input transition
LIB_C = (0.005e-12, 0.05e-12, 0.3e-12, 1.0e-12, 3.0e-12)   # index_2: load capacitance


def vectors(proof=True, liberty=True):
    v = []
    if proof:
        v += [(f"proof{n}", PROOF_TR, n, 0.0) for n in PROOF_LOADS]
    if liberty:
        v += [(f"lib{i}_{j}", tr, 0, c) for i, tr in enumerate(LIB_TR) for j, c in enumerate(LIB_C)]
    return v


def rc_netlist(cell):
    p = os.path.join(BUILD, "cells", cell, "rc", f"{cell}_rc.spice")
    if not os.path.exists(p):
        raise tools.ToolError(f"{p} missing: run the check (extraction) first")
    return p


def pins_of(netlist, cell):
    from .cdl import netlist_ports
    pins = netlist_ports(netlist, cell)
    if not pins:
        raise tools.ToolError(f"no .subckt {cell} in {netlist}")
    return pins


def run_corner(args):
    corner, cells, vecs, tag = args
    os.makedirs(CHAR, exist_ok=True)
    items = [(c, rc_netlist(c), pins_of(rc_netlist(c), c)) for c in cells]
    deck = os.path.join(CHAR, f"{tag}_{corner}.spice")
    sim.deck(items, corner, vecs, deck)
    t0 = time.time()
    res = sim.run(deck, CHAR)
    return corner, res, time.time() - t0


def characterize(cells, corners, vecs, tag="char", jobs=None):
    jobs = jobs or max(1, len(os.sched_getaffinity(0)))
    out = {}
    t0 = time.time()
    n = len(corners)
    print(f"[{tag}] {len(cells)} cells x {len(vecs)} vectors x {n} corners "
          f"(one ngspice session per corner, {min(jobs, n)} in parallel)", flush=True)
    with ProcessPoolExecutor(min(jobs, n)) as ex:
        for k, (corner, res, dt) in enumerate(ex.map(run_corner, [(c, cells, vecs, tag) for c in corners]), 1):
            out[corner] = res
            with open(os.path.join(CHAR, f"{tag}_{corner}.json"), "w") as f:
                json.dump(res, f, indent=1, sort_keys=True)
            print(f"[{tag} {k}/{n}] corner {corner}: {dt:.1f} s", flush=True)
    if tag == "char" and slices.clamp_names():
        from . import clamp
        cl = slices.clamp_names()
        clamp.run_all(cl, list(corners))
        if set(corners) == set(sim.CORNERS):
            clamp.report(cl)
        print(f"[{tag}] clamp benches: {', '.join(cl)} x {len(corners)} corners", flush=True)
    if tag == "char":
        from . import receiver
        rx = [c for c in cells if slices.load(c)[2].kind == "receiver"]
        if rx:
            receiver.run_all(rx, list(corners))
            if set(corners) == set(sim.CORNERS) and set(rx) == set(receiver.names()):
                receiver.report(rx)
            print(f"[{tag}] receiver benches: {', '.join(rx)} x {len(corners)} corners", flush=True)
        from . import tristate
        tri = [c for c in cells if slices.load(c)[2].kind == "tristate"]
        if tri:
            tristate.run_all(tri, list(corners))
            print(f"[{tag}] tri-state benches: {', '.join(tri)} x {len(corners)} corners", flush=True)
    print(f"[{tag}] done in {time.time() - t0:.1f} s", flush=True)
    return out


def load(tag, corner):
    with open(os.path.join(CHAR, f"{tag}_{corner}.json")) as f:
        return json.load(f)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="umbrellapad.char")
    ap.add_argument("--corners", default=",".join(sim.CORNERS))
    ap.add_argument("cells", nargs="*")
    a = ap.parse_args(argv)
    cells = a.cells or slices.driver_names()
    characterize(cells, a.corners.split(","), vectors())
    return 0


if __name__ == "__main__":
    sys.exit(main())
