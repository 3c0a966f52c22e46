"""No Liberty entry may depend on the length of the simulation window.

Each vector of the timing bench runs in a window long enough for the output to settle
(benches.timing); what the Liberty takes from a vector must not change when the window is
longer.  This re-characterizes cells with every window doubled (each Liberty-grid vector
starts from twice the window its characterization accepted) into build/char_windows/ and
compares every entry the Liberty writes from the timing bench -- the input pin's
capacitance (char.entries.input_cap), the internal energy at every grid point
(char.entries.energy_rows, liberty_hv.energy_rows), the delays and transitions -- with the
characterization's own, within TOL.

  python -m umbrellapad.char.windows [--corner NAME] CELL ...|--signoff   (default corner:
                                   the typical corner of each cell's family; --signoff:
                                   signoff_cells)
exit 0 when every entry holds, 1 when one moves (each named: cell, entry, point, both values)."""
import argparse
import os
import shutil
import sys

from .. import ROOT, InputError
from .. import corners as C
from .. import slices, tools
from . import grids
from .results import load, result_path

TOL = 0.05
OUT = os.path.join(ROOT, "build", "char_windows")


def within(a, b, kind):
    """The verdict: the doubled window's value a within TOL of the characterization's b
    (relative to b), or within the kind's floor (FLOORS) of it (both read when called)."""
    return abs(a - b) <= max(TOL * abs(b), FLOORS[kind])


def _hv(cell):
    from .. import iocells
    return iocells.is_hv(cell) if iocells.is_io(cell) else slices.is_hv(cell)


def _bench(cell):
    return "hv_timing" if _hv(cell) else "timing"


def entries(cell, corner, res):
    """{entry name: value} of what the Liberty takes from a cell's timing results."""
    from . import entries as E
    out = {}
    if _hv(cell):
        from . import liberty_hv
        from .benches import hv
        g = hv.grid_of(cell)
        rx = hv.is_receiver(cell)
        vin, vout = (corner.vddio, corner.vdd) if rx else (corner.vdd, corner.vddio)
        powered = [s for s in ("VCCD", "VDDIO") if s in liberty_hv.device_supplies(hv.slice_of(cell))]
        rows = {e: liberty_hv.energy_rows(res, g, corner, powered, vout, e) for e in ("r", "f")}
    else:
        from .benches.timing import sizing_of
        kind = sizing_of(cell).kind
        g = grids.grid_of(kind)
        vin = corner.vdd
        rows = {e: E.energy_rows(res, g, corner.vdd, e, passive=kind == "sres") for e in ("r", "f")}
    out["input capacitance"] = E.input_cap(res, g, vin)
    for e, grp in (("r", "rise_power"), ("f", "fall_power")):
        for i, tr in enumerate(g["tr"]):
            for j, c in enumerate(g["c"]):
                out[f"{grp} at {tr * 1e9:g} ns / {c * 1e12:g} pF"] = rows[e][i][j]
    for q, grp in (("tplh", "cell_rise"), ("tphl", "cell_fall"), ("trise", "rise_transition"),
                   ("tfall", "fall_transition")):
        for i, tr in enumerate(g["tr"]):
            for j, c in enumerate(g["c"]):
                out[f"{grp} at {tr * 1e9:g} ns / {c * 1e12:g} pF"] = res[f"lib{i}_{j}"][q]
    return out


# absolute floors near zero, per kind of entry: capacitance 1e-17 F (0.01 fF), energy
# 1e-16 J (1e-4 pJ), time 1e-13 s (0.1 ps)
FLOORS = {"capacitance": 1e-17, "energy": 1e-16, "time": 1e-13}


def kind_of(name):
    """The kind of an entry (its floor's key) from its name."""
    return "capacitance" if name.startswith("input") else ("energy" if "power" in name else "time")


def compare(cell, corner, base, doubled):
    """[(cell, entry, doubled, characterization, ok)] of every entry."""
    a, b = entries(cell, corner, doubled), entries(cell, corner, base)
    return [(cell, k, a[k], b[k], within(a[k], b[k], kind_of(k))) for k in sorted(b)]


def run(cells, corner_name=None, log=print):
    """Doubled-window characterization of `cells` and the comparison: rows as compare()."""
    from .engine import characterize
    rows = []
    by_corner = {}
    for cell in cells:
        k = C.get(corner_name) if corner_name else (C.HV_TYPICAL if _hv(cell) else C.TYPICAL)
        if not C.for_cell(cell, [k]):
            raise InputError("--corner", k.name, f"{cell} is not characterized at {k.name}")
        by_corner.setdefault(k.name, []).append(cell)
    shutil.rmtree(OUT, ignore_errors=True)
    for kname, cs in sorted(by_corner.items()):
        k = C.get(kname)
        windows = {}
        for cell in cs:
            res = load(cell, kname)[_bench(cell)]
            windows[cell] = {tag: 2 * m["W"] for tag, m in res.items() if isinstance(m, dict) and "W" in m}
        log(f"[windows] {kname}: {len(cs)} cell(s) with every window doubled")
        characterize(cs, [k], bench_names=sorted({_bench(c) for c in cs}), out=OUT, opts={"windows": windows})
        for cell in cs:
            base = load(cell, kname)[_bench(cell)]
            dbl = load(cell, kname, out=OUT)[_bench(cell)]
            rows += compare(cell, k, base, dbl)
    return rows


SIGNOFF_KINDS = ("receiver", "hv_receiver", "io_receiver", "sres", "tristate", "hv_tristate", "io_hv_tristate")


def signoff_cells():
    """The cells the sign-off holds to the window: those with a DC current in some state
    or a pin held by a source of its own (every receiver and input pad, with or without a
    pull; the series stage; the tri-state drivers and pad)."""
    from .. import iocells
    from .benches import kind
    return [c for c in slices.cell_names() + iocells.char_names() if kind(c) in SIGNOFF_KINDS]


def main(argv=None):
    ap = argparse.ArgumentParser(prog="umbrellapad.char.windows")
    ap.add_argument("--corner", default=None)
    ap.add_argument("--signoff", action="store_true", help="the sign-off's cells (signoff_cells)")
    ap.add_argument("cells", nargs="*")
    a = ap.parse_args(argv)
    if a.signoff:
        a.cells = signoff_cells()
    if not a.cells:
        ap.error("no cells (give CELL ... or --signoff)")
    try:
        rows = run(a.cells, a.corner)
    except (InputError, tools.ToolError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    bad = [r for r in rows if not r[4]]
    for cell in a.cells:
        mine = [r for r in rows if r[0] == cell]
        worst = max(mine, key=lambda r: abs(r[2] - r[3]) / max(abs(r[3]), 1e-30))
        print(f"[windows] {cell}: {len(mine)} entries, {sum(1 for r in mine if not r[4])} moved by more than "
              f"{TOL:.0%}; largest change {worst[1]} {(worst[2] - worst[3]) / abs(worst[3]):+.2%}")
    for cell, k, v2, v1, _ in bad:
        print(f"  {cell} {k}: {v1:.4g} with the characterization's windows, {v2:.4g} with them doubled "
              f"({(v2 - v1) / abs(v1):+.1%})")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
