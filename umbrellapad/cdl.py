"""Reading the hand-written CDL reference netlists (validation only)."""
import os

from . import InputError, ROOT


def joined_lines(lines):
    """A SPICE netlist's lines with every continuation line ('+ ...') joined to its card."""
    joined = []
    for ln in lines:
        if ln.startswith("+") and joined:
            joined[-1] += " " + ln[1:]
        else:
            joined.append(ln)
    return joined


def netlist_ports(path, cell):
    """Ports of `.subckt cell` in any SPICE netlist (an extracted one included),
    continuation lines joined; None when the file holds no such subcircuit."""
    with open(path) as f:
        joined = joined_lines(f.read().splitlines())
    for ln in joined:
        w = ln.split()
        if len(w) >= 2 and w[0].lower() == ".subckt" and w[1] == cell:
            return [p for p in w[2:] if "=" not in p]
    return None


def subckt_pins(path, cell):
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except FileNotFoundError:
        raise InputError(path, "-", "hand-written CDL missing")
    for ln in joined_lines(lines):
        w = ln.split()
        if len(w) >= 2 and w[0].upper() == ".SUBCKT" and w[1] == cell:
            return [p for p in w[2:] if "=" not in p]
    raise InputError(path, f".SUBCKT {cell}", "subcircuit not found")


def check_pins(path, cell, expected):
    pins = subckt_pins(path, cell)
    missing = [p for p in expected if p not in pins]
    extra = [p for p in pins if p not in expected]
    if missing:
        raise InputError(path, f".SUBCKT {cell}", f"missing pin(s) {', '.join(missing)}")
    if extra:
        raise InputError(path, f".SUBCKT {cell}", f"unexpected pin(s) {', '.join(extra)}")
    return pins


def port_order_error(path, cell, declared):
    """'' when the `.SUBCKT cell` line of the CDL at path lists exactly the declared
    ports in the declared order, else one line saying what differs.  Netgen pairs
    a cell's top-level pins by name, so it cannot see two ports exchanged in the
    subcircuit line; everything that instantiates the cell by position (a pad
    cell's hand CDL, the library CDL) can."""
    got = subckt_pins(path, cell)
    declared = list(declared)
    if got == declared:
        return ""
    where = os.path.relpath(path, ROOT) if os.path.isabs(path) else path
    head = f"{where}: .SUBCKT {cell} {' '.join(got)}; the cell declares {' '.join(declared)}"
    if sorted(got) != sorted(declared):
        missing = [p for p in declared if p not in got]
        extra = [p for p in got if p not in declared]
        return head + (f" (missing {', '.join(missing)})" if missing else "") + \
            (f" (not declared {', '.join(extra)})" if extra else "")
    moved = [f"{g} at {k + 1} (declared {d})" for k, (g, d) in enumerate(zip(got, declared)) if g != d]
    return head + f" (out of order: {', '.join(moved)})"
