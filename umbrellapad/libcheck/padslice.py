"""An output pad cell is never faster than the slice it holds.

An output pad cell is its slice plus clamps and a bond pad on PAD, reached by the same
straps: more load on the same output, the same supply path.  So at every point of
every table of every corner file:
  A -> PAD (combinational)           cell_rise, cell_fall, rise_transition,
                                     fall_transition >= the slice's
  OE -> PAD (three_state_enable)     cell_rise, cell_fall >= the slice's
each within ROUND (the tables' 4-digit rounding and the two characterizations'
tolerances).  A pad faster than its slice means the two netlists disagree about the
slice inside it: e.g. a supply entering the pad cell's netlist at a device terminal
instead of at its straps (umbrellapad.flow: TAP_LAYERS).  The slice of a pad cell is
the one part whose arcs are the pad cell's own (from and to pins).

Not held, because physics does not hold them: the enable arcs' transitions (the
pull-up turns on only as fast as its gate: at a small load PAD follows the gate, at a
larger one it lags and then moves faster -- umb_drv_tsf_x1's enable rise_transition is
0.466 ns at 5 fF and 0.361 ns at 0.3 pF, tt), and the input pads (the pull's current
through the series stage offsets PADI from PAD by some mV, which moves a slow edge's
threshold crossing earlier on one edge: umb_io_rx_pu rises 3 % sooner than umb_rx_pu at
a 4 ns PAD transition).

  python -m umbrellapad.libcheck.padslice [FILE.lib ...]   (default: every committed
                                                            Liberty file, both families)
exit 0 when every point holds, 1 naming pad cell, slice, arc, table, point and both
values for each that does not."""
import glob
import os
import sys

from .. import ROOT
from ..char import libread

ROUND = 0.005
# the tables held per timing type of an output pad's arcs
TABLES = {"combinational": ("cell_rise", "cell_fall", "rise_transition", "fall_transition"),
          "three_state_enable": ("cell_rise", "cell_fall")}


def _arcs(cg):
    """{(from, to, timing_type): timing group} of a cell."""
    out = {}
    for pin in cg.find("pin"):
        for t in pin.find("timing"):
            tt = t.attrs.get("timing_type", "combinational")
            if tt in TABLES:
                out[(t.attrs.get("related_pin"), pin.name, tt)] = t
    return out


def _parts(cell):
    from .. import iocells
    if not iocells.is_io(cell) or iocells.kind(cell) != "signal":
        return None
    return iocells.load_spec(cell)["parts"]


def pairs(lib):
    """[(pad cell, slice)] of the file: each signal pad cell with the one part whose
    arcs (from, to) are the pad cell's."""
    cells = {c.name: c for c in lib.find("cell")}
    out = []
    for name, cg in sorted(cells.items()):
        parts = _parts(name)
        if not parts:
            continue
        mine = {(a, b) for a, b, _ in _arcs(cg)}
        if not mine or any(b != "PAD" for _, b in mine):
            continue                     # an input pad (PAD -> Y): see the module doc
        match = [p for p in parts if p in cells and {(a, b) for a, b, _ in _arcs(cells[p])} == mine]
        if len(match) != 1:
            raise ValueError(f"{name}: {len(match)} parts with its arcs {sorted(mine)} ({', '.join(parts)})")
        out.append((name, match[0]))
    return out


def compare(lib, where, rnd=ROUND):
    """[(pad, slice, arc, table, point text, pad value, slice value)] of every point
    where the pad cell is faster than its slice by more than rnd; and the count of
    points compared."""
    cells = {c.name: c for c in lib.find("cell")}
    bad, n = [], 0
    for pad, sl in pairs(lib):
        pa, sa = _arcs(cells[pad]), _arcs(cells[sl])
        for key in sorted(pa):
            if key not in sa:
                raise ValueError(f"{where}: {pad}: arc {key} has no counterpart in {sl}")
            for g in TABLES[key[2]]:
                tp = libread.table(pa[key].one(g), lib)
                ts = libread.table(sa[key].one(g), lib)
                i1 = tp[0]
                i2 = tp[1] if tp[1] is not None else [None]
                for x in i1:
                    for y in i2:
                        vp = libread.read_at(tp, x, y)
                        vs = libread.read_at(ts, x, y)
                        n += 1
                        if vp < vs * (1 - rnd):
                            pt = f"{x:g} ns" + ("" if y is None else f" / {y:g} pF")
                            bad.append((pad, sl, f"{key[0]} -> {key[1]}" + ("" if key[2] == "combinational" else f" {key[2]}"),
                                        g, pt, vp, vs))
    return bad, n


def lib_files():
    return sorted(glob.glob(os.path.join(ROOT, "lib", "*.lib")))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    files = argv or lib_files()
    bad_all, total = 0, 0
    for p in files:
        rel = os.path.relpath(os.path.abspath(p), ROOT)
        lib = libread.read(p)
        bad, n = compare(lib, rel)
        total += n
        bad_all += len(bad)
        for pad, sl, arc, g, pt, vp, vs in bad:
            print(f"[padslice] {rel}: {pad} {arc} {g} at {pt}: {vp:.4g} ns, faster than its slice "
                  f"{sl} ({vs:.4g} ns, {(vp - vs) / vs:+.1%}; limit -{ROUND:.1%})")
        print(f"[padslice] {rel}: {len(pairs(lib))} pad cells, {n} points, {len(bad)} faster than the slice")
    print(f"[padslice] {len(files)} files, {total} points, {bad_all} where a pad cell is faster than its slice")
    return 1 if bad_all else 0


if __name__ == "__main__":
    sys.exit(main())
