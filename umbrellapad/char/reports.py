"""The benches' reports from the characterization: reports/receivers.md and
reports/clamp.md (every Liberty corner).

  python -m umbrellapad.char.reports"""
import os
import sys

from .. import ROOT, slices, figures
from .. import corners as C
from .benches import receiver, clamp, tristate
from .results import load

figures.register("benches", "the sign-off's bench reports (python -m umbrellapad.char.reports)")


def verdict_rows():
    """The benches' verdicts as figure rows: every cell at every Liberty corner."""
    out = []
    for what, cells, fn in (
            ("receiver verdict (thresholds in 10-90 % of VDD, hysteresis, pulls)", receiver.names(),
             lambda c, k: receiver.verdict(c, load(c, k)["receiver"])),
            ("pad clamp / series stage verdict (leakage, off slow, on beyond the rails, R, PADI)",
             [c for c in slices.clamp_names() if clamp.kind(c) != "rcclamp"],
             lambda c, k: clamp.pad_verdict(c, load(c, k)["padclamp"])),
            ("rail clamp verdict (off under the slow ramp, on under the fast ramp, leakage)",
             [c for c in slices.clamp_names() if clamp.kind(c) == "rcclamp"],
             lambda c, k: clamp.rail_verdict(load(c, k)["clamp"])),
            ("3.3 V pad clamp verdict (leakage, off slow, on beyond the rails; at VDDIO)",
             [c for c in slices.hv_clamp_names() if clamp.kind(c) == "padclamp"],
             lambda c, k: clamp.pad_verdict(c, load(c, k)["padclamp"])),
            ("3.3 V rail clamp verdict (off under a 100 us VDDIO power-up, on under a 1 ns ramp, leakage)",
             [c for c in slices.hv_clamp_names() if clamp.kind(c) == "rcclamp"],
             lambda c, k: clamp.rail_verdict(load(c, k)["clamp"])),
            ("tri-state verdict (drives both levels, Z, no shoot-through)",
             [c for c in slices.driver_names() if slices.load(c)[2].kind == "tristate"],
             lambda c, k: tristate.verdict(load(c, k)["tristate"]))):
        pairs = [(c, k) for c in cells for k in C.for_cell(c, C.ALL + C.HV)]
        bad = [(c, k.name, why) for c, k in pairs for ok, why in [fn(c, k.name)] if not ok]
        n = len(pairs)
        out.append(dict(id=what.split(" verdict")[0].replace(" / ", "_").replace(" ", "_").replace(".", ""),
                        figure=what,
                        target="every cell, every corner", value=f"{n - len(bad)}/{n} hold", met=not bad,
                        worst="; ".join(f"{c} {k}: {'; '.join(w)}" for c, k, w in bad[:3])))
    return out


def main():
    for p in (receiver.report(receiver.names()), clamp.report(slices.clamp_names(), hv=slices.hv_clamp_names())):
        print(f"[reports] {os.path.relpath(p, ROOT)}")
    figures.write("benches", verdict_rows())
    return 0


if __name__ == "__main__":
    sys.exit(main())
