"""Where the characterization's results and inputs lie: the R+C netlists the
benches simulate and the per-cell, per-corner result files the views read.
Plain data access, imported by the engine, the benches and the views alike (so
no module of the characterization imports another in a circle)."""
import json
import os

from .. import ROOT
from .. import tools

BUILD = os.path.join(ROOT, "build")
CHAR = os.path.join(BUILD, "char")


def rc_netlist(cell):
    p = os.path.join(BUILD, "cells", cell, "rc", f"{cell}_rc.spice")
    if not os.path.exists(p):
        raise tools.ToolError(f"{p} missing: run the check (extraction) first")
    return p


def pins_of(netlist, cell):
    from ..cdl import netlist_ports
    pins = netlist_ports(netlist, cell)
    if not pins:
        raise tools.ToolError(f"no .subckt {cell} in {netlist}")
    return pins


def slice_of(cell):
    """The 3.3 V slice whose bench a cell runs: itself, or a 3.3 V pad cell's slice
    (the pad cell's own R+C netlist in the slice's bench)."""
    from .. import iocells
    return iocells.load_spec(cell)["slice"] if iocells.is_hv(cell) else cell


def result_path(cell, corner, out=CHAR):
    return os.path.join(out, corner, f"{cell}.json")


def load(cell, corner, out=CHAR):
    """{bench: results} of one cell at one corner."""
    p = result_path(cell, corner, out)
    if not os.path.exists(p):
        raise tools.ToolError(f"{os.path.relpath(p, ROOT)} missing: run `make char` "
                              f"(python -m umbrellapad.char --corners {corner} {cell})")
    with open(p) as f:
        return json.load(f)["benches"]


def load_cost(cell, corner, out=CHAR):
    with open(os.path.join(out, corner, f"{cell}.cost.json")) as f:
        return json.load(f)


def cost_note(opts, tag, cpu, npts, tries):
    """Note one vector's cost (CPU seconds of this process, the simulator's time
    points, the windows tried) in opts["vcost"], where the engine collects them
    per cell (build/char/<corner>/<cell>.vcost.json; the speed report reads them).
    Tag "load" is the circuit's parse, its models with it."""
    if opts is not None and "vcost" in opts:
        opts["vcost"][tag] = dict(cpu=round(cpu, 3), npts=int(npts), tries=int(tries))


def load_vcost(cell, corner, out=CHAR):
    p = os.path.join(out, corner, f"{cell}.vcost.json")
    if not os.path.exists(p):
        return {}
    with open(p) as f:
        return json.load(f)
