"""The characterization grids: Liberty indices per slice kind, the proof loads.

Pad drivers (tapered, tri-state) are driven from core logic (input slews up to
the core's 1.5 ns) and drive a board: their output tables reach 25 pF (the
kit's gpiov2 is specified into 25 pF).  Receivers and the series-resistor stage
take a board signal on PAD (slow slews) and drive core logic (tens to hundreds
of fF).  Index values are in seconds and farads."""

PROOF_LOADS = (10, 100, 1000)          # minimum inverters (the request's proof)
PROOF_TR = 100e-12                     # input transition (10-90 %)

GRIDS = {
    "pad_out": dict(tr=(0.05e-9, 0.3e-9, 1.5e-9),
                    c=(0.005e-12, 0.05e-12, 0.3e-12, 1e-12, 3e-12, 10e-12, 25e-12)),
    "core_out": dict(tr=(0.05e-9, 0.2e-9, 1.0e-9, 4.0e-9),
                     c=(0.001e-12, 0.005e-12, 0.02e-12, 0.05e-12, 0.1e-12, 0.3e-12)),
}
# the tri-state enable arcs: OE comes from core logic, PAD drives the board (the
# driver's load range on four points: each point costs two transients of the
# library's largest slice)
ENABLE = dict(tr=GRIDS["pad_out"]["tr"], c=(0.005e-12, 0.3e-12, 3e-12, 25e-12))


def grid_of(kind):
    """The grid of a slice kind (an input pad cell, io_receiver, takes the receivers')."""
    return GRIDS["pad_out"] if kind in ("tapered", "tristate") else GRIDS["core_out"]


def proof_loads(kind):
    """Proof vectors per kind: drivers take all three loads; a receiver drives
    core logic (10 and 100); the series stage none (its load is the receiver)."""
    return {"tapered": PROOF_LOADS, "tristate": PROOF_LOADS, "receiver": PROOF_LOADS[:2]}.get(kind, ())


# Step control (ngspice's truncation-error control; no coarse step cap), per grid.
# Checked by tests/test_char.py against runs whose step is capped at a tenth of the
# step taken (delay within 1 %, transition and peak within 2 %, typical and slow
# corner): the pad drivers hold it with trtol 3; the receivers' regenerative
# falling edge needs trtol 1 (1.3 % delay error at trtol 3, ss_n40C_1v60).
OPTIONS = {"pad_out": ".options method=gear reltol=1e-5 trtol=3 klu",
           "core_out": ".options method=gear reltol=1e-5 trtol=1 klu",
           # the series-resistor stage: its output follows its input within a
           # fraction of a per mille at slow input edges; a tenth of the receivers'
           # tolerance keeps its tables monotonic in load (it is the cheapest cell)
           "passive": ".options method=gear reltol=1e-6 trtol=1 klu"}


def options_of(kind):
    if kind == "sres":
        return OPTIONS["passive"]
    return OPTIONS["pad_out" if kind in ("tapered", "tristate") else "core_out"]
