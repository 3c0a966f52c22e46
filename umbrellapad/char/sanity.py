"""Sanity of every Liberty table (what any characterization must satisfy):

  * every value finite; delays and transitions > 0 (an OE arc's delay,
    three_state_enable / three_state_disable, may be negative: at a slow OE
    edge the enable devices switch the driver before OE crosses 50 %; its
    transition is > 0); internal power over a cycle >= 0: rise_power + fall_power
    at every point of the tables (one edge alone may be negative: a pin's
    capacitance to a supply -- an input pad's clamp diode to VDD -- gives its
    charge back to the supply on one edge and draws it on the other; over a cycle
    a cell cannot give energy back);
  * delay and transition non-decreasing in load (along index_2); except an
    OE arc's transition: enabling from Z, the output at a light load follows
    the enable devices' turn-on and OE's coupling through the enable nfet
    (measured: 0.35 ns at 5 fF, 0.33 ns at 0.3 pF, ff_100C_1v95), not the load;
  * transition non-decreasing in input slew (along index_1) for the series
    resistor stage, where the output is the input filtered by an RC (for the
    buffered slices the output edge is made by the last stage and does not
    follow the input slew);
  * an output pin's max_capacitance is its tables' largest load and its
    max_transition at least the largest transition in its tables; an input
    pin's max_transition is the largest input transition its arcs are indexed by.
  python -m umbrellapad.char.sanity [LIB ...]     (default: lib/umbrellapad*__*.lib: the 1.8 V
                                                 and the 3.3 V files)"""
import glob
import math
import os
import sys

from .. import ROOT
from . import libread

DELAY = ("cell_rise", "cell_fall")
SLEW = ("rise_transition", "fall_transition")
SLEW_FOLLOWS_INPUT = ("umb_sres",)


def check(path):
    lib = libread.read(path)
    errs = []
    base = os.path.basename(path)
    for cell in lib.find("cell"):
        in_tr = {}
        for pin in cell.find("pin"):
            for arc in pin.find("timing") + pin.find("internal_power"):
                rel = arc.attrs.get("related_pin", "?")
                kind = arc.attrs.get("timing_type", "power")
                for tg in arc.groups:
                    where = f"{base}: {cell.name} {pin.name} <- {rel} {kind} {tg.kind}"
                    try:
                        i1, i2, rows = libread.table(tg, lib)
                    except (KeyError, ValueError) as e:
                        errs.append(f"{where}: {e}")
                        continue
                    flat = [v for r in rows for v in r]
                    if not all(math.isfinite(v) for v in flat):
                        errs.append(f"{where}: value not finite")
                        continue
                    neg_ok = kind in ("three_state_enable", "three_state_disable") and tg.kind in DELAY
                    if tg.kind in DELAY + SLEW and not neg_ok and not all(v > 0 for v in flat):
                        errs.append(f"{where}: value <= 0 ({min(flat)})")
                    if tg.kind == "rise_power":
                        fall = [g for g in arc.groups if g.kind == "fall_power"]
                        if not fall:
                            errs.append(f"{where}: no fall_power beside it")
                        else:
                            try:
                                frows = libread.table(fall[0], lib)[2]
                            except (KeyError, ValueError) as e:
                                frows = None
                                errs.append(f"{where}: fall_power: {e}")
                            if frows is not None:
                                tot = [a + b for ra, rb in zip(rows, frows) for a, b in zip(ra, rb)]
                                if len(tot) != len(flat) or not all(v >= 0 for v in tot):
                                    errs.append(f"{where}: internal energy over a cycle (rise_power + fall_power) "
                                                f"negative ({min(tot) if tot else 'tables of other shapes'})")
                    oe_slew = kind in ("three_state_enable", "three_state_disable") and tg.kind in SLEW
                    if i2 is not None and tg.kind in DELAY + SLEW and not oe_slew:
                        for k, r in enumerate(rows):
                            for j in range(1, len(r)):
                                if r[j] < r[j - 1]:
                                    errs.append(f"{where}: decreases with load at index_1 {i1[k]}, "
                                                f"index_2 {i2[j - 1]} -> {i2[j]} ({r[j - 1]} -> {r[j]})")
                    if tg.kind in SLEW and cell.name in SLEW_FOLLOWS_INPUT and len(rows) > 1:
                        for j in range(len(rows[0])):
                            col = [r[j] for r in rows]
                            if any(b < a for a, b in zip(col, col[1:])):
                                errs.append(f"{where}: transition decreases with input slew at column {j}")
                    if tg.kind in DELAY + SLEW and i1 is not None:
                        in_tr[rel] = max(in_tr.get(rel, 0), max(i1))
                    if pin.attrs.get("direction") == "output" and tg.kind in DELAY + SLEW and i2 is not None:
                        mc = float(pin.attrs.get("max_capacitance", "nan"))
                        if not mc == max(i2):
                            errs.append(f"{where}: max_capacitance {mc} is not the tables' largest load {max(i2)}")
                    if pin.attrs.get("direction") == "output" and tg.kind in SLEW:
                        mt = float(pin.attrs.get("max_transition", "nan"))
                        if not mt >= max(flat):
                            errs.append(f"{where}: max_transition {mt} below the table's {max(flat)}")
        for pin in cell.find("pin"):
            if pin.name in in_tr:
                mt = float(pin.attrs.get("max_transition", "nan"))
                if not mt == in_tr[pin.name]:
                    errs.append(f"{base}: {cell.name} {pin.name}: max_transition {mt} is not its arcs' "
                                f"largest input transition {in_tr[pin.name]}")
    return errs


def main(argv=None):
    paths = (argv if argv is not None else sys.argv[1:]) or sorted(glob.glob(os.path.join(ROOT, "lib", "umbrellapad*__*.lib")))
    bad = []
    for p in paths:
        e = check(p)
        bad += e
        print(f"[sanity] {os.path.relpath(p, ROOT)}: {'ok' if not e else f'{len(e)} problems'}")
    for e in bad:
        print("  " + e)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
