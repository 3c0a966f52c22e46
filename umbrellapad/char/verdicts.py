"""Post-layout verdicts from the characterization's results (the check's
"works after extraction"): per cell and corner, (ok, reasons, summary).

  timing cells   : the output follows the input at the proof loads (drivers
                   10, 100 and 1000 minimum inverters, receivers 10 and 100);
  tri-state      : + enabled drives both levels, disabled floats, no shoot-through;
  receivers      : + thresholds, hysteresis, pulls (benches.receiver.verdict);
  clamps         : off under the slow ramp, on under the fast ramp / beyond the rails
                   (the 3.3 V clamps the same, at the corner's VDDIO);
  3.3 V slices   : the output follows at the proof loads (drivers 5 / 10 / 25 pF,
                   receiver 10 / 100 / 1000 core inverters); the receiver's
                   thresholds (benches.hv.verdict).
A cell is judged at the corners of its family (corners.for_cell)."""
from .. import slices
from . import grids
from .results import load
from .benches import kind as bkind
from .benches import tristate, receiver, clamp
from .benches.timing import works


def verdict(cell, corner):
    k = bkind(cell)
    if k in ("frame", "hv_frame"):
        return True, [], "no devices"
    b = load(cell, corner.name)
    if k in ("hv_tapered", "hv_tristate", "hv_receiver"):
        from .benches import hv
        return hv.verdict(cell, corner, b)
    bad, said = [], []
    if "timing" in b and k != "sres":
        for n in grids.proof_loads(k):
            m = b["timing"].get(f"proof{n}")
            if not m or not works(m, corner.vdd):
                bad.append(f"post-layout sim load {n}: output does not follow input")
        m = b["timing"].get("proof100")
        if m:
            said.append(f"tpLH/tpHL {m['tplh'] * 1e12:.1f}/{m['tphl'] * 1e12:.1f} ps at N=100")
    if k == "tristate":
        ok, why = tristate.verdict(b["tristate"])
        bad += why
        said.append("enable / Z / no shoot-through" if ok else "")
    if k == "receiver":
        ok, why = receiver.verdict(cell, b["receiver"])
        bad += why
        m = b["receiver"]
        said.append(f"thresholds {m['vt_rise']:.3f} / {m['vt_fall']:.3f} V, "
                    f"pull {max(m['i_pad_at_0'], m['i_pad_at_vdd']) * 1e6:.2f} uA")
    if k in ("padclamp", "sres"):
        ok, why = clamp.pad_verdict(cell, b["padclamp"])
        bad += why
        said.append("off between the rails, on beyond them")
    if k == "rcclamp":
        ok, why = clamp.rail_verdict(b["clamp"])
        bad += why
        said.append("off under the slow ramp, on under the fast ramp")
    return not bad, bad, "; ".join(s for s in said if s)


def run(cells, corners):
    """[(cell, corner, ok, reasons, summary)] for every cell and every corner of
    its family among `corners`."""
    from .. import corners as C
    return [(c, k.name) + verdict(c, k) for c in cells for k in C.for_cell(c, corners)]
