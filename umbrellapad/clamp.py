"""Clamp benches on the R+C-extracted netlists (one ngspice run per cell and corner).

Rail clamp (rcclamp):

  slow ramp : VDD 0 -> 1.8 V in 100 us: the timer node follows VDD, the clamp
              gate stays low and the clamp draws almost nothing (stays off);
  fast ramp : VDD 0 -> 1.8 V in 1 ns (through 1 ohm): the timer node lags, the
              clamp gate rises and the clamp conducts (turns on);
  leakage   : DC current from VDD at 1.8 V.
Pad clamps (padclamp: grounded-gate nfet, diodes) and the series-resistor
stage (sres), PAD through 50 ohm from a source:
  leakage   : DC current into PAD at 0 V and at 1.8 V (rails at 0 / 1.8 V);
  DC clamp  : current into PAD forced 1 V beyond each rail (-1 V, 2.8 V);
  slow ramp : PAD 0 -> 1.8 V in 100 us: the clamp stays off (peak < 1 uA);
  fast ramp : the source steps 0 -> 3.3 V in 1 ns, holds, then to -1.5 V in
              1 ns: PAD extremes and the clamp's peak currents (turns on);
  sres      : the resistance (PAD at 1.0 V, PADI at 0.9 V) and PADI's
              undershoot behind the resistor beside PAD's.
The pad clamps need the kit's full ngspice library (diodes, poly resistor).
No ESD rating is claimed: only these ramps and levels are tested."""
import json
import os

from . import ROOT, sim, slices, tools
from .char import rc_netlist, pins_of

OUT = os.path.join(ROOT, "build", "clamp")
SLOW, FAST = 100e-6, 1e-9


FULL_LIB = os.path.join(tools.TECH, "ngspice", "sky130.lib.spice")
OVER, UNDER = sim.VDD + 1.5, -1.5          # fast-ramp source levels (V)
RSRC = 50.0
SHEET = 48.2                               # res_generic_po, ohm/square (kit model / Magic tech)


def kind(cell):
    return slices.load(cell)[2].kind


def deck(cell, corner, path):
    if kind(cell) in ("padclamp", "sres"):
        return pad_deck(cell, corner, path)
    pins = pins_of(rc_netlist(cell), cell)
    conn = {"VDD": "vdd", "VSS": "0"}
    L = [f"* rail clamp bench {cell} {corner}"] + sim.model_lines(corner) + [
        f".include {rc_netlist(cell)}",
        f"VS src 0 PWL(0 0 1n 0 {{1n+tramp}} {sim.VDD})",
        "RS src vdd 1", "VM vdd vddc 0",
        "X1 " + " ".join("vddc" if p == "VDD" else conn[p] for p in pins) + f" {cell}",
        ".param tramp=1n",
        ".control", "set noaskquit", "option method=gear"]
    L += [f"let vdc = {sim.VDD}", "alter VS dc = 1.8", "op", "let ilk = i(vm)",
          'echo "MEAS leak $&ilk"', "destroy all"]
    for tag, tr, stop, step in (("slow", SLOW, SLOW * 1.2, SLOW / 500), ("fast", FAST, 60e-9, 10e-12)):
        L += [f"alterparam tramp={tr}", "reset", f"tran {step} {stop}",
              "meas tran ipk max i(vm)", "meas tran gmax max v(x1.g)",
              f'echo "MEAS {tag}_ipk $&ipk"', f'echo "MEAS {tag}_gmax $&gmax"', "destroy all"]
    L += ["quit", ".endc", ".end"]
    with open(path, "w") as f:
        f.write("\n".join(L) + "\n")


def pad_deck(cell, corner, path):
    V = sim.VDD
    pins = pins_of(rc_netlist(cell), cell)
    sres = kind(cell) == "sres"
    c1 = {"PAD": "pad", "PADI": "padi", "VDD": "vddc", "VSS": "0"}
    L = [f"* pad clamp bench {cell} {corner}", f".lib {FULL_LIB} {corner}",
         f".include {rc_netlist(cell)}",
         f"VDD vdd 0 {V}", "VM vdd vddc 0",
         "VP src 0 DC 0 PWL(0 0 {t0} 0 {t0+tramp} {vhi} {t1} {vhi} {t1+tramp} {vlo})",
         "RS src pad {rs}",
         "X1 " + " ".join(c1[p] for p in pins) + f" {cell}",
         ".param t0=1n tramp=1n vhi=1.8 vlo=0 t1=1 rs=1m"]
    if sres:
        # a second instance for the resistance: PAD at 1.0 V, PADI held at 0.9 V
        c2 = {"PAD": "rpa", "PADI": "rpb", "VDD": "vdd", "VSS": "0"}
        L += ["X2 " + " ".join(c2[p] for p in pins) + f" {cell}",
              "VRA rpa 0 1.0", "VRB rpb 0 0.9"]
    L += [".control", "set noaskquit", "option method=gear"]
    for tag, v in (("lk0", 0.0), ("lkv", V), ("dcn", -1.0), ("dcp", V + 1.0)):
        L += [f"alter VP dc = {v}", "op", "let ip = -i(vp)", f'echo "MEAS i_{tag} $&ip"']
        if sres and tag == "lk0":
            L += ["let rr = 0.1 / i(vrb)", 'echo "MEAS r_series $&rr"']
        L.append("destroy all")
    L.append("alter VP dc = 0")
    ramps = (("slow", [f"alterparam tramp={SLOW}", f"alterparam vhi={V}", "alterparam vlo=0",
                       f"alterparam t1={SLOW * 2}", "alterparam rs=1m"], f"tran {SLOW / 500} {SLOW * 1.2}"),
             ("fast", [f"alterparam tramp={FAST}", f"alterparam vhi={OVER}", f"alterparam vlo={UNDER}",
                       "alterparam t1=12n", f"alterparam rs={RSRC}"], "tran 10p 25n"))
    for tag, cmds, tran in ramps:
        L += cmds + ["reset", tran]
        # i(vp) is the current into the source's + node: -i(vp) flows into PAD
        L += ["meas tran ia max i(vp)", "meas tran ib min i(vp)",
              "meas tran vmax max v(pad)", "meas tran vmin min v(pad)",
              "let iout = -ia", "let iin = -ib",
              f'echo "MEAS {tag}_iout $&iout"', f'echo "MEAS {tag}_iin $&iin"',
              f'echo "MEAS {tag}_vmax $&vmax"', f'echo "MEAS {tag}_vmin $&vmin"']
        if sres:
            L += ["meas tran imax max v(padi)", "meas tran imin min v(padi)",
                  f'echo "MEAS {tag}_vimax $&imax"', f'echo "MEAS {tag}_vimin $&imin"']
        L.append("destroy all")
    L += ["quit", ".endc", ".end"]
    with open(path, "w") as f:
        f.write("\n".join(L) + "\n")


def run(cell, corner, tag="char"):
    return sim.run_bench(deck, OUT, cell, corner, tag)


def sides(cell):
    """Which excursions a pad clamp must clamp: 'neg' (below VSS: ggn, dn,
    sres's secondary nfet), 'pos' (above VDD: dp)."""
    sz = slices.load(cell)[2]
    s = set()
    if sz.ggn_dev or (sz.diode_dev and sz.diode_dev["n"]["W"]):
        s.add("neg")
    if sz.diode_dev and sz.diode_dev["p"]["W"]:
        s.add("pos")
    return s


def r_nominal(cell):
    res = slices.load(cell)[2].res
    return res["l"] / res["w"] * SHEET


ON_DC = 100e-6        # a clamped side conducts at least this 1 V beyond its rail
ON_FAST = 1e-3        # and at least this on the fast step through 50 ohm
OFF = 1e-6            # leakage and the slow-ramp current stay below this


def pad_verdict(cell, m, vdd=sim.VDD):
    bad = []
    try:
        for k, what in (("i_lk0", "PAD at 0 V"), ("i_lkv", "PAD at 1.8 V")):
            if not abs(m[k]) < OFF:
                bad.append(f"leakage {m[k] * 1e9:.1f} nA with {what}")
        if not max(abs(m["slow_iin"]), abs(m["slow_iout"])) < OFF:
            bad.append(f"not off under the slow ramp ({max(abs(m['slow_iin']), abs(m['slow_iout'])) * 1e6:.2f} uA)")
        sd = sides(cell)
        # the series stage's fast step is judged on PADI against PAD (below); its
        # current through the resistor is not held to ON_FAST
        fast_ok = kind(cell) == "sres" or -m["fast_iout"] > ON_FAST
        if "neg" in sd and not (-m["i_dcn"] > ON_DC and fast_ok):
            bad.append(f"below VSS: {-m['i_dcn'] * 1e3:.3f} mA at -1 V, {-m['fast_iout'] * 1e3:.2f} mA on the fast step")
        if "pos" in sd and not (m["i_dcp"] > ON_DC and m["fast_iin"] > ON_FAST):
            bad.append(f"above VDD: {m['i_dcp'] * 1e3:.3f} mA at 2.8 V, {m['fast_iin'] * 1e3:.2f} mA on the fast step")
        if kind(cell) == "sres":
            rn = r_nominal(cell)
            if not 0.5 * rn < m["r_series"] < 2 * rn:
                bad.append(f"series resistance {m['r_series']:.0f} ohm, drawn {rn:.0f} ohm")
            if not m["fast_vimin"] > m["fast_vmin"] + 0.2:
                bad.append(f"PADI undershoot {m['fast_vimin']:.3f} V not held above PAD's {m['fast_vmin']:.3f} V")
    except (KeyError, TypeError) as e:
        bad.append(f"missing measurement {e}")
    return not bad, bad


def verdict(m, cell=None, vdd=sim.VDD):
    if cell and kind(cell) in ("padclamp", "sres"):
        return pad_verdict(cell, m, vdd)
    bad = []
    try:
        if not (m["slow_gmax"] < 0.3 * vdd and m["slow_ipk"] < 100e-6):
            bad.append(f"not off under the slow ramp (gate {m['slow_gmax']:.3f} V, {m['slow_ipk'] * 1e6:.1f} uA)")
        if not (m["fast_gmax"] > 0.7 * vdd and m["fast_ipk"] > 1e-3):
            bad.append(f"not on under the fast ramp (gate {m['fast_gmax']:.3f} V, {m['fast_ipk'] * 1e3:.2f} mA)")
        if not m["leak"] < 1e-6:
            bad.append(f"leakage {m['leak'] * 1e9:.1f} nA at 1.8 V")
    except (KeyError, TypeError) as e:
        bad.append(f"missing measurement {e}")
    return not bad, bad


# the five fet corners all use the kit's typical resistors; its resistor spread
# is in ll (res_low) and hh (res_high), both with the typical fets
RES_CORNERS = ("ll", "hh")


def run_all(cells, corners, tag="char"):
    """Run the bench for every cell and corner; returns {cell: {corner: measures}}.
    The series-resistor stage also runs at RES_CORNERS in the characterization."""
    out = sim.run_bench_all(run, OUT, cells, corners, tag)
    sres = [c for c in cells if kind(c) == "sres"]
    if sres and tag == "char":
        extra = sim.run_bench_all(run, OUT, sres, list(RES_CORNERS), tag + "_res")
        for c in sres:
            out[c].update(extra[c])
            with open(os.path.join(OUT, f"{tag}_{c}.json"), "w") as f:
                json.dump(out[c], f, indent=1, sort_keys=True)
    return out

def report(cells, corners=sim.CORNERS):
    L = ["# Clamps: DC and transient tests (post-extraction)", "", "## RC-triggered rail clamp", "",
         "Generated by `make char` (umbrellapad.clamp) on the Magic R+C-extracted netlist.",
         f"Slow ramp: VDD 0 -> 1.8 V in {SLOW * 1e6:g} us; fast ramp: 0 -> 1.8 V in {FAST * 1e9:g} ns "
         "through 1 ohm.  No ESD rating is claimed.", "",
         "| cell | corner | slow: peak I (uA) | slow: clamp gate max (V) | fast: peak I (mA) | "
         "fast: clamp gate max (V) | leakage at 1.8 V (nA) | verdict |", "|---|---|---|---|---|---|---|---|"]
    for c in [c for c in cells if kind(c) == "rcclamp"]:
        with open(os.path.join(OUT, f"char_{c}.json")) as f:
            d = json.load(f)
        for corner in corners:
            m = d[corner]
            ok, why = verdict(m)
            L.append(f"| {c} | {corner} | {m['slow_ipk'] * 1e6:.2f} | {m['slow_gmax']:.3f} | "
                     f"{m['fast_ipk'] * 1e3:.2f} | {m['fast_gmax']:.3f} | {m['leak'] * 1e9:.2f} | "
                     f"{'off slow / on fast' if ok else '; '.join(why)} |")
    pads = [c for c in cells if kind(c) in ("padclamp", "sres")]
    if pads:
        L += ["", "## Pad clamps and the series-resistor stage", "",
              f"PAD through {RSRC:g} ohm from a source (DC levels through 1 mohm).  Leakage: PAD at 0 V and 1.8 V.  "
              "DC clamp: current into PAD forced 1 V beyond each rail.  Slow ramp: PAD 0 -> 1.8 V in "
              f"{SLOW * 1e6:g} us.  Fast step: 0 -> {OVER:g} V in {FAST * 1e9:g} ns, held, then -> {UNDER:g} V "
              f"in {FAST * 1e9:g} ns.  Currents are into PAD.  Kit full ngspice library (diodes, resistor); "
              "its five fet corners share the typical resistors, so the series stage also runs at ll "
              "(res_low) and hh (res_high).", "",
              "| cell | corner | leak 0 V (nA) | leak 1.8 V (nA) | I at -1 V (mA) | I at 2.8 V (mA) | "
              "slow peak (nA) | fast: PAD max (V) | fast: PAD min (V) | fast: I max / min (mA) | R (ohm) | "
              "PADI min (V) | verdict |", "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
        for c in pads:
            with open(os.path.join(OUT, f"char_{c}.json")) as f:
                d = json.load(f)
            for corner in [k for k in tuple(corners) + RES_CORNERS if k in d]:
                m = d[corner]
                ok, why = verdict(m, c)
                rs = (f"{m['r_series']:.0f} | {m['fast_vimin']:.3f}" if "r_series" in m else "- | -")
                L.append(f"| {c} | {corner} | {m['i_lk0'] * 1e9:.3f} | {m['i_lkv'] * 1e9:.3f} | "
                         f"{m['i_dcn'] * 1e3:.3f} | {m['i_dcp'] * 1e3:.3f} | "
                         f"{max(abs(m['slow_iin']), abs(m['slow_iout'])) * 1e9:.2f} | {m['fast_vmax']:.3f} | "
                         f"{m['fast_vmin']:.3f} | {m['fast_iin'] * 1e3:.2f} / {m['fast_iout'] * 1e3:.2f} | {rs} | ")
                L[-1] += ("ok" if ok else "; ".join(why)) + " |"
    with open(os.path.join(ROOT, "reports", "clamp.md"), "w") as f:
        f.write("\n".join(L) + "\n")
