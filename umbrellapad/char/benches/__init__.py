"""Benches of the characterization: which bench runs on which kind of slice.

  tapered, tristate, receiver : timing (proof vectors and the Liberty grid)
  tapered, tristate           : + dcout (VOH / VOL at IOH / IOL, current at the LVCMOS levels, C(PAD))
  tristate                    : + tristate (function, Z, shoot-through) and enable (OE arcs)
  receiver                    : + receiver (thresholds, hysteresis, pulls)
  rcclamp                     : clamp (slow / fast ramp, leakage)
  padclamp                    : padclamp (leakage, DC clamp, ramps, pad capacitance)
  sres                        : padclamp + timing (PAD -> PADI arcs)
  3.3 V drivers (hv)          : hv_timing (proof loads 5 / 10 / 25 pF and the pad grid)
  3.3 V tri-state (hv)        : hv_timing (OE = 1) + tristate and enable at the 3.3 V levels
  3.3 V receiver (hv)         : hv_timing (10 / 100 / 1000 core inverters, core grid) + hv_receiver
  3.3 V clamps (hv)           : clamp / padclamp as above, at the corner's VDDIO
  1.8 V input pad cells        : timing (on the pad cell's own netlist: iocells.char_names)
  3.3 V tri-state pad cell     : hv_timing and enable, on the pad cell's own netlist
Slices without devices (VDD, VSS, spacers, corners, 3.3 V supply slices) have no bench.
A 3.3 V slice runs at the 3.3 V corners only, a 1.8 V slice at the 1.8 V ones
(corners.for_cell)."""
from ... import InputError, slices
from .registry import BENCHES, register  # noqa: F401 (the benches register themselves there)


def kind(cell):
    from ... import iocells
    if cell in iocells.char_names():
        return "io_hv_tristate" if iocells.is_hv(cell) else "io_receiver"
    if cell not in slices.cell_names():
        raise InputError("cells", cell, "no such slice (cells/<cell>/sizing.toml or slice.toml)")
    if slices.is_hv(cell):
        if not slices.is_driver(cell):
            return "hv_frame"
        if slices.sized_kind(cell) in ("rcclamp", "padclamp"):
            return slices.sized_kind(cell)         # the clamp benches at the corner's VDDIO
        return {"receiver": "hv_receiver", "tristate": "hv_tristate"}.get(slices.sized_kind(cell), "hv_tapered")
    return slices.sized_kind(cell) if slices.is_driver(cell) else "frame"


PLAN = {"tapered": ("timing", "dcout"), "tristate": ("timing", "tristate", "enable", "dcout"),
        "receiver": ("timing", "receiver"), "rcclamp": ("clamp",), "padclamp": ("padclamp",),
        "sres": ("padclamp", "timing"), "frame": (),
        "hv_tapered": ("hv_timing",), "hv_tristate": ("hv_timing", "tristate", "enable"), "hv_receiver": ("hv_timing", "hv_receiver"), "hv_frame": (),
        "io_receiver": ("timing",), "io_hv_tristate": ("hv_timing", "enable")}


def names_for(cell):
    return PLAN[kind(cell)]


def for_cell(cell, only=None):
    from . import timing, tristate, receiver, clamp, dcout, hv     # noqa: F401 (registration)
    names = names_for(cell)
    if only:
        bad = [b for b in only if b not in BENCHES]
        if bad:
            raise InputError("--benches", ",".join(bad), f"unknown bench (known: {', '.join(sorted(BENCHES))})")
        names = [n for n in names if n in only]
    return [BENCHES[n] for n in names]
