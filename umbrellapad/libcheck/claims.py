"""What a Liberty file claims, cell by cell, as plain data (the comparison's one side).

  claims = read(path)      # {"library", "corner", "volts", "cells": {cell: Claim dict}}

A cell's claims:
  pg       {pg_pin: (voltage name, volts)}
  inputs   {pin: {"cap": pF or None, "power": pg pin of its swing}} (an inout pin without
           arcs, a bond pad's, is read as an input)
  outputs  {pin: {"power": pg pin, "function": expression or None, "three_state": expression
           or None}} (the expressions' text, each parsed here (logic.parse): one that does not
           parse, or names a pin that is not an input of the cell, is refused)
  arcs     [{"from", "to", "type", "sense", "tables": {group: (index_1, index_2, rows)}}]
           (combinational, three_state_enable, three_state_disable)
  power    [{"from", "to", "pg", "tables": {"rise_power"|"fall_power": table}}]
  leakage  [(when or None, nW, pg pin)]
  cell_leakage  nW or None
Units as the file states them (the library's: ns, pF, pJ, nW); a file in other units is
refused (the comparison does not convert)."""
import os

from ..char import libread
from . import logic

UNITS = {"time_unit": "1ns", "leakage_power_unit": "1nW"}


class ClaimError(Exception):
    pass


def _num(s, where):
    try:
        return float(s)
    except (TypeError, ValueError):
        raise ClaimError(f"{where}: not a number ({s!r})")


def read(path):
    base = os.path.basename(path)
    try:
        lib = libread.read(path)
    except (OSError, ValueError, KeyError) as e:
        raise ClaimError(f"{base}: cannot read the Liberty file: {e}")
    for k, v in UNITS.items():
        if lib.attrs.get(k) != v:
            raise ClaimError(f"{base}: {k} is {lib.attrs.get(k)!r}, the check reads {v!r}")
    cap = lib.complex.get("capacitive_load_unit", [[None, None]])[0]
    if [x.strip().lower() for x in cap] != ["1", "pf"]:
        raise ClaimError(f"{base}: capacitive_load_unit is {cap}, the check reads (1, pf)")
    volts = {a[0]: _num(a[1], f"{base}: voltage_map {a[0]}") for a in lib.complex.get("voltage_map", [])}
    oc = lib.find("operating_conditions")
    if len(oc) != 1:
        raise ClaimError(f"{base}: {len(oc)} operating_conditions groups (the check needs the one corner)")
    out = dict(library=lib.name, corner=oc[0].name, volts=volts, cells={})
    for cg in lib.find("cell"):
        out["cells"][cg.name] = _cell(cg, lib, volts, f"{base}: {cg.name}")
    return out


def _table(tg, lib, where):
    try:
        i1, i2, rows = libread.table(tg, lib)
    except (KeyError, ValueError) as e:
        raise ClaimError(f"{where}: {e}")
    return i1, i2, rows


def _cell(cg, lib, volts, where):
    c = dict(pg={}, inputs={}, outputs={}, arcs=[], power=[], leakage=[], cell_leakage=None)
    for pg in cg.find("pg_pin"):
        vn = pg.attrs.get("voltage_name")
        if vn not in volts:
            raise ClaimError(f"{where}: pg_pin {pg.name}: voltage {vn!r} not in the voltage_map")
        c["pg"][pg.name] = (vn, volts[vn])
    if "cell_leakage_power" in cg.attrs:
        c["cell_leakage"] = _num(cg.attrs["cell_leakage_power"], f"{where} cell_leakage_power")
    for lg in cg.find("leakage_power"):
        when = lg.attrs.get("when")
        c["leakage"].append((when, _num(lg.attrs.get("value"), f"{where} leakage_power {when}"),
                             lg.attrs.get("related_pg_pin")))
    for pin in cg.find("pin"):
        d = pin.attrs.get("direction")
        pw = pin.attrs.get("related_power_pin")
        if d in ("input", "inout"):
            cap = pin.attrs.get("capacitance")
            c["inputs"][pin.name] = dict(cap=None if cap is None else _num(cap, f"{where} {pin.name} capacitance"),
                                         power=pw)
        elif d == "output":
            c["outputs"][pin.name] = dict(power=pw, function=pin.attrs.get("function"),
                                          three_state=pin.attrs.get("three_state"))
            for t in pin.find("timing"):
                c["arcs"].append({"from": t.attrs.get("related_pin"), "to": pin.name,
                                  "type": t.attrs.get("timing_type", "combinational"),
                                  "sense": t.attrs.get("timing_sense"),
                                  "tables": {g.kind: _table(g, lib, f"{where} {pin.name} {g.kind}") for g in t.groups}})
            for p in pin.find("internal_power"):
                c["power"].append({"from": p.attrs.get("related_pin"), "to": pin.name,
                                   "pg": p.attrs.get("related_pg_pin"),
                                   "tables": {g.kind: _table(g, lib, f"{where} {pin.name} {g.kind}")
                                              for g in p.groups}})
        else:
            raise ClaimError(f"{where}: pin {pin.name}: direction {d!r} (the check reads input and output pins)")
    for o, d in c["outputs"].items():
        for attr in ("function", "three_state"):
            if d[attr] is not None:
                expr(d[attr], c["inputs"], f"{where}: pin {o}: {attr}")
    return c


def expr(text, inputs, where):
    """The parsed expression (logic.Expr) of an output's `function` or `three_state`;
    ClaimError naming file, cell, pin and attribute when it does not parse or names a
    pin that is not an input of the cell."""
    try:
        e = logic.parse(text)
    except logic.ExprError as x:
        raise ClaimError(f"{where} {text!r}: {x}")
    odd = sorted(e.pins() - set(inputs))
    if odd:
        raise ClaimError(f"{where} {text!r}: {', '.join(odd)} not an input pin of the cell")
    return e
