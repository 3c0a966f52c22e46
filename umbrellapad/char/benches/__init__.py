"""Benches of the characterization: which bench runs on which kind of slice.

  tapered, tristate, receiver : timing (proof vectors and the Liberty grid)
  tapered, tristate           : + dcout (VOH / VOL at IOH / IOL, current at the LVCMOS levels, C(PAD))
  tristate                    : + tristate (function, Z, shoot-through) and enable (OE arcs)
  receiver                    : + receiver (thresholds, hysteresis, pulls)
  rcclamp                     : clamp (slow / fast ramp, leakage)
  padclamp                    : padclamp (leakage, DC clamp, ramps, pad capacitance)
  sres                        : padclamp + timing (PAD -> PADI arcs)
Slices without devices (VDD, VSS, spacers, corner) have no bench."""
from ... import InputError, slices

BENCHES = {}


def register(b):
    BENCHES[b.name] = b
    return b


def kind(cell):
    if cell not in slices.cell_names():
        raise InputError("cells", cell, "no such slice (cells/<cell>/sizing.toml or slice.toml)")
    if slices.is_hv(cell):
        return "hv"          # the 3.3 V slices: umbrellapad.hvbench
    return slices.sized_kind(cell) if slices.is_driver(cell) else "frame"


PLAN = {"tapered": ("timing", "dcout"), "tristate": ("timing", "tristate", "enable", "dcout"),
        "receiver": ("timing", "receiver"), "rcclamp": ("clamp",), "padclamp": ("padclamp",),
        "sres": ("padclamp", "timing"), "frame": (), "hv": ()}


def names_for(cell):
    return PLAN[kind(cell)]


def for_cell(cell, only=None):
    from . import timing, tristate, receiver, clamp, dcout     # noqa: F401 (registration)
    names = names_for(cell)
    if only:
        bad = [b for b in only if b not in BENCHES]
        if bad:
            raise InputError("--benches", ",".join(bad), f"unknown bench (known: {', '.join(sorted(BENCHES))})")
        names = [n for n in names if n in only]
    return [BENCHES[n] for n in names]
