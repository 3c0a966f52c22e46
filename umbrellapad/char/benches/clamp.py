"""Clamp benches (R+C-extracted netlists).

clamp (RC-triggered rail clamp):
  slow ramp : VDD 0 -> VDD in SLOW: the timer node follows VDD, the clamp gate
              stays low and the clamp draws almost nothing (stays off);
  fast ramp : VDD 0 -> VDD in FAST (through 1 ohm): the timer node lags, the
              clamp gate rises and the clamp conducts (turns on);
  leakage   : DC current from VDD at the corner's VDD.
padclamp (grounded-gate nfet, diodes) and the series-resistor stage (sres),
PAD through RSRC from a source, rails at the corner's VDD:
  leakage   : DC current into PAD at 0 V and at VDD;
  DC clamp  : current into PAD forced 1 V beyond each rail;
  slow ramp : PAD 0 -> VDD in SLOW: the clamp stays off;
  fast ramp : the source steps 0 -> VDD + 1.5 V in FAST, holds, then to -1.5 V:
              PAD extremes and the clamp's peak currents (turns on);
  pad C     : PAD's small-signal capacitance at VDD/2 (charge of a 10 mV step);
  I-V       : (3.3 V pad clamps) the DC current into PAD at IV_BELOW and at
              VDDIO + IV_ABOVE;
  sres      : the resistance (PAD at 1.0 V, PADI at 0.9 V), at the kit's
              typical resistors and at its low / high resistor sets, and PADI's
              undershoot behind the resistor beside PAD's.
Models: the kit's combined library with its diode and resistor models
(umbrellapad.corners.model_lines(corner, "pad")).  No ESD rating is claimed:
only these ramps and levels are tested."""
from ... import slices
from ..results import rc_netlist, pins_of
from ..measure import Ctx, peak, value_at, integ, cross
from .registry import register
from .timing import OPTIONS

# the pad benches read levels and peak currents of diodes driven hard beyond the
# rails: ngspice's default tolerances (the timing benches' tight step control makes
# the diode corners of the ramps fail with "timestep too small")
PAD_OPTIONS = ".options method=gear klu"

SLOW, FAST = 100e-6, 1e-9
OVER, UNDER = 1.5, -1.5        # fast step: VDD + OVER, then UNDER (V)
RSRC = 50.0
SHEET = 48.2                   # res_generic_po, ohm/square (kit model / Magic tech)
ON_DC = 100e-6                 # a clamped side conducts at least this 1 V beyond its rail
ON_FAST = 1e-3                 # and at least this on the fast step through RSRC
IV_BELOW = (-1.0, -0.8, -0.6, -0.4)             # PAD levels of the 3.3 V I-V (V)
IV_ABOVE = (0.4, 0.6, 0.8, 1.0)                 # and above VDDIO by (V)
HV_FAST_STOP = 1e-6            # 3.3 V rail clamp: the fast window holds the whole on-time
OFF = 1e-6                     # leakage and the slow-ramp current stay below this
# the rail clamp: off under the slow ramp (its gate below RAIL_OFF_GATE of VDD and its
# current below RAIL_OFF_I), on under the fast ramp (gate above RAIL_ON_GATE of VDD,
# current above RAIL_ON_I), leakage below OFF
RAIL_OFF_GATE, RAIL_OFF_I = 0.3, 100e-6
RAIL_ON_GATE, RAIL_ON_I = 0.7, 1e-3
# the series stage: its resistance strictly between R_SPAN x the drawn one, and PADI's
# undershoot on the fast step held more than PADI_MARGIN (V) above PAD's
R_SPAN = (0.5, 2.0)
PADI_MARGIN = 0.2
# the diode clamp on the fast step (tests/test_io.py, tests/test_hv_clamps.py): PAD held
# more than HOLD_TOP (V) below the step's top (VDD + OVER) and more than HOLD_BOTTOM
# above its bottom (UNDER); the 3.3 V diode clamp more than HOLD_TOP_GGN below the
# grounded-gate clamp's PAD on the same step (which does not conduct above VDDIO)
HOLD_TOP, HOLD_BOTTOM, HOLD_TOP_GGN = 0.2, 0.1, 0.1


def holds_step(m, top=None):
    """PAD on the fast step: its maximum below `top` (default VDD + OVER - HOLD_TOP),
    its minimum above UNDER + HOLD_BOTTOM."""
    top = m["vdd"] + OVER - HOLD_TOP if top is None else top
    return m["fast_vmax"] < top and m["fast_vmin"] > UNDER + HOLD_BOTTOM


def on_time_ok(ton):
    """The 3.3 V rail clamp's on-time after the fast ramp: positive and inside its window."""
    return 0 < ton < HV_FAST_STOP


def kind(cell):
    return slices.load(cell)[2].kind


def rails(cell, corner):
    """(V, pin map, extra lines) of a clamp bench.  A 1.8 V clamp sits between
    VDD and VSS at the corner's VDD.  A 3.3 V clamp sits between its region's
    rails (VDDIO / VSSIO) at the corner's VDDIO: they take the bench's clamped
    supply (vddc) and ground; VCCD is held at the corner's core voltage and VSSD
    at ground (they only pass through the slice)."""
    sz = slices.load(cell)[2]
    if not slices.is_hv(cell):
        return corner.vdd, {"VDD": "vddc", "VSS": "0"}, []
    if corner.vddio is None:
        raise ValueError(f"{cell}: a 3.3 V slice at the 1.8 V corner {corner.name}")
    pm = {sz.pins["vdd"]: "vddc", sz.pins["vss"]: "0"}
    extra = []
    for s in sz.supplies:
        if s not in pm:
            pm[s] = "0" if s.startswith("VSS") else "vccd"
    if "vccd" in pm.values():
        extra.append(f"VCC vccd 0 {corner.vdd}")
    return corner.vddio, pm, extra


def rail_clamp(sess, cell, corner, ton=True):
    """ton: measure a 3.3 V clamp's on-time after the fast ramp (an error if its gate never falls)."""
    from ... import corners as C
    V, pm, extra = rails(cell, corner)
    net = rc_netlist(cell)
    pins = pins_of(net, cell)
    models = C.model_lines(corner, "hv") if slices.is_hv(cell) else C.model_lines(corner)
    sess.load("\n".join([f"* rail clamp bench {cell} {corner.name}"] + models + [
        OPTIONS, f".include {net}", "VS src 0 PWL(0 0 1 0)", "RS src vdd 1", "VM vdd vddc 0"] + extra + [
        "X1 " + " ".join(pm[p] for p in pins) + f" {cell}", ".end"]),
        f"{cell} clamp {corner.name}")
    ctx = Ctx(cell, corner.name, "clamp")
    m = {"vdd": V}
    try:
        sess.cmd(f"alter @vs[pwl] = [ 0 {V} 1 {V} ]")
        sess.op_leakage("leak")
        m["leak"] = ctx.finite("leak", float(sess.vec("vm#branch")[0]))
        sess.clear()
        for tag, tr, stop in (("slow", SLOW, SLOW * 1.2), ("fast", FAST, HV_FAST_STOP if slices.is_hv(cell) else 60e-9)):
            sess.cmd(f"alter @vs[pwl] = [ 0 0 1e-9 0 {1e-9 + tr:.9g} {V} {stop:.9g} {V} ]")
            sess.tran(stop / 1000, stop, stop / 200, tag)
            t, i, g = sess.vec("time"), sess.vec("vm#branch"), sess.vec("v(x1.g)")
            sess.clear()
            m[f"{tag}_ipk"] = peak(ctx, f"{tag}_ipk", t, i, 0, stop)
            m[f"{tag}_gmax"] = peak(ctx, f"{tag}_gmax", t, g, 0, stop)
            if tag == "fast" and slices.is_hv(cell) and ton:
                # how long the fast ramp holds the clamp on: the clamp gate above
                # V / 2 from its rise to its fall (reported; no ESD rating is claimed)
                up = cross(ctx, "fast_ton", t, g, V / 2, "rise", 0)
                m["fast_ton"] = cross(ctx, "fast_ton", t, g, V / 2, "fall", up) - up
        return m
    finally:
        sess.unload()


def rail_verdict(m):
    """(ok, reasons); a measure the verdict needs that is missing is a reason, not a crash."""
    try:
        return _rail_verdict_(m)
    except (KeyError, TypeError) as e:
        return False, [f"missing measurement {e}"]


def _rail_verdict_(m):
    vdd = m["vdd"]
    bad = []
    if not (m["slow_gmax"] < RAIL_OFF_GATE * vdd and m["slow_ipk"] < RAIL_OFF_I):
        bad.append(f"not off under the slow ramp (gate {m['slow_gmax']:.3f} V, {m['slow_ipk'] * 1e6:.1f} uA)")
    if not (m["fast_gmax"] > RAIL_ON_GATE * vdd and m["fast_ipk"] > RAIL_ON_I):
        bad.append(f"not on under the fast ramp (gate {m['fast_gmax']:.3f} V, {m['fast_ipk'] * 1e3:.2f} mA)")
    if not m["leak"] < OFF:
        bad.append(f"leakage {m['leak'] * 1e9:.1f} nA at {vdd:.2f} V")
    return not bad, bad


RS_LEAK = 1e3                  # PAD's series resistor while a leakage current is read
CHARGE_OPTIONS = "option reltol=1e-5"          # the charge measures (restored to PAD_OPTIONS' after)
CHARGE_W = 5e-9                # window per edge of the large-signal step
CHARGE_TR = 50e-12             # its edge


def pad_charges(sess, ctx, V):
    """PAD's charges (C) with tight step control (reltol 1e-5, the step capped at 1 ps on
    the edges; at the pad benches' default tolerance the 10 mV step read 27 % low):
      c_pad             small-signal capacitance at V/2: charge into PAD for a 10 mV step
                        over 2 ns, less the DC current at the new level over it, / 10 mV;
      q_pad_r, q_pad_f  large-signal: the charge into PAD as PAD steps 0 -> V (r) and V -> 0
                        (f) in CHARGE_TR, each over CHARGE_W, less the static current at
                        the new level over the window;
      q_vdd_r, q_vdd_f  the charge drawn from the clamp's supply (vddc) over the same windows
                        (a capacitance from PAD to the supply gives charge back on the rise
                        and draws it on the fall) -- what a pad cell's composition needs to put
                        a clamp's energy on the right edge (umbrellapad.char.ioliberty)."""
    sess.cmd(CHARGE_OPTIONS, "charges")
    out = {}
    try:
        h, dv, ts = V / 2, 0.01, 1e-9
        sess.cmd(f"alter @vp[pwl] = [ 0 {h} {ts} {h} {ts + 1e-12:.9g} {h + dv} {ts + 2e-9:.9g} {h + dv} ]")
        sess.tran(1e-12, ts + 2e-9, 1e-12, "cpad")
        t, ip = sess.vec("time"), sess.vec("vp#branch")
        sess.clear()
        q0 = -integ(ctx, "c_pad", t, ip, ts, ts + 2e-9)
        # subtract the DC current that flows anyway (leakage at the new level over the window)
        idc = -value_at(ctx, "c_pad", t, ip, ts + 2e-9)
        out["c_pad"] = ctx.finite("c_pad", (q0 - idc * 2e-9) / dv)
        t1 = ts
        t2, t3 = t1 + CHARGE_W, t1 + 2 * CHARGE_W
        r = CHARGE_TR / 0.8
        sess.cmd(f"alter @vp[pwl] = [ 0 0 {t1:.9g} 0 {t1 + r:.9g} {V:.9g} {t2:.9g} {V:.9g} {t2 + r:.9g} 0 {t3:.9g} 0 ]")
        sess.tran(1e-12, t3, 5e-12, "charges")
        t, ip, iv = sess.vec("time"), sess.vec("vp#branch"), sess.vec("vm#branch")
        sess.clear()
        for e, (a, b) in (("r", (t1, t2)), ("f", (t2, t3))):
            # -i(vp) flows into PAD; i(vm) from the supply into the clamp
            for q, y, sign in (("q_pad", ip, -1.0), ("q_vdd", iv, 1.0)):
                tot = sign * integ(ctx, f"{q}_{e}", t, y, a, b)
                end = sign * value_at(ctx, f"{q}_{e}", t, y, b - (b - a) * 1e-3)
                out[f"{q}_{e}"] = ctx.finite(f"{q}_{e}", tot - end * (b - a))
    finally:
        sess.cmd("option reltol=1e-3", "charges")
    return out


def pad_bench(sess, cell, corner, res="nom", full=True):
    from ... import corners as C
    V, pm, extra = rails(cell, corner)
    net = rc_netlist(cell)
    pins = pins_of(net, cell)
    sres = kind(cell) == "sres"
    c1 = dict(pm, PAD="pad", PADI="padi")
    models = C.model_lines(corner, "hvpad") if slices.is_hv(cell) else C.model_lines(corner, "pad", res)
    L = [f"* pad clamp bench {cell} {corner.name} res {res}"] + models + [
        PAD_OPTIONS, f".include {net}", f"VDD vdd 0 {V}", "VM vdd vddc 0", "VP src 0 PWL(0 0 1 0)",
        "RS src pad 1e-3"] + extra + ["X1 " + " ".join(c1[p] for p in pins) + f" {cell}"]
    if sres:
        c2 = {"PAD": "rpa", "PADI": "rpb", "VDD": "vdd", "VSS": "0"}
        L += ["X2 " + " ".join(c2[p] for p in pins) + f" {cell}", "VRA rpa 0 1.0", "VRB rpb 0 0.9"]
    sess.load("\n".join(L + [".end"]), f"{cell} padclamp {corner.name} {res}")
    ctx = Ctx(cell, corner.name, f"padclamp/{res}")
    m = {"vdd": V}
    try:
        for tag, v in (("lk0", 0.0), ("lkv", V), ("dcn", -1.0), ("dcp", V + 1.0)):
            sess.cmd(f"alter @vp[pwl] = [ 0 {v} 1 {v} ]")
            # a leakage current (1e-14 A) across 1 mohm drops 1e-17 V, below what a node
            # voltage near VDD resolves in double precision (4e-16 V): the leakage is
            # read through RS_LEAK instead (1e-10 V, a negligible change of PAD's level)
            sess.cmd(f"alter rs r={RS_LEAK if tag.startswith('lk') else 1e-3:g}")
            if tag.startswith("lk"):
                sess.op_leakage(tag)        # reverse-biased junctions: below ngspice's gmin floor
            else:
                sess.op(tag)
            m[f"i_{tag}"] = ctx.finite(f"i_{tag}", -float(sess.vec("vp#branch")[0]))   # into PAD
            if sres and tag == "lk0":
                m["r_series"] = ctx.finite("r_series", 0.1 / float(sess.vec("vrb#branch")[0]))
            sess.clear()
        if not full:
            return m
        if slices.is_hv(cell):
            # the 3.3 V pad clamps' I-V beyond each rail (DC, PAD forced through 1 mohm)
            iv = []
            for v in IV_BELOW + tuple(V + d for d in IV_ABOVE):
                sess.cmd(f"alter @vp[pwl] = [ 0 {v:.6g} 1 {v:.6g} ]")
                sess.op(f"iv {v:.3g}")
                iv.append([round(v, 6), ctx.finite(f"iv at {v:.3g} V", -float(sess.vec("vp#branch")[0]))])
                sess.clear()
            m["iv"] = iv
        m.update(pad_charges(sess, ctx, V))
        sess.cmd("alter rs r=1e-3")
        ramps = (("slow", [(0, 0), (1e-9, 0), (1e-9 + SLOW, V), (1.2 * SLOW, V)], 1.0, 1.2 * SLOW),
                 ("fast", [(0, 0), (1e-9, 0), (2e-9, V + OVER), (12e-9, V + OVER), (13e-9, UNDER), (25e-9, UNDER)],
                  RSRC, 25e-9))
        for tag, pts, rs, stop in ramps:
            sess.cmd("alter @vp[pwl] = [ " + " ".join(f"{a:.9g} {b:.9g}" for a, b in pts) + " ]")
            sess.cmd(f"alter rs r={rs}")
            sess.tran(stop / 2000, stop, stop / 500, tag)
            t, ip, vp = sess.vec("time"), sess.vec("vp#branch"), sess.vec("v(pad)")
            vi = sess.vec("v(padi)") if sres else None
            sess.clear()
            # i(vp) is the current into the source's + node: -i(vp) flows into PAD
            m[f"{tag}_iin"] = peak(ctx, f"{tag}_iin", t, -ip, 0, stop)
            m[f"{tag}_iout"] = -peak(ctx, f"{tag}_iout", t, ip, 0, stop)           # min current into PAD
            m[f"{tag}_vmax"] = peak(ctx, f"{tag}_vmax", t, vp, 0, stop)
            m[f"{tag}_vmin"] = -peak(ctx, f"{tag}_vmin", t, vp, 0, stop, -1.0)
            if sres:
                m[f"{tag}_vimax"] = peak(ctx, f"{tag}_vimax", t, vi, 0, stop)
                m[f"{tag}_vimin"] = -peak(ctx, f"{tag}_vimin", t, vi, 0, stop, -1.0)
        return m
    finally:
        sess.unload()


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
    r = slices.load(cell)[2].res
    return r["l"] / r["w"] * SHEET


def pad_verdict(cell, m):
    """(ok, reasons); a measure the verdict needs that is missing is a reason, not a crash."""
    try:
        return _pad_verdict_(cell, m)
    except (KeyError, TypeError) as e:
        return False, [f"missing measurement {e}"]


def _pad_verdict_(cell, m):
    vdd = m["vdd"]
    bad = []
    for k, what in (("i_lk0", "PAD at 0 V"), ("i_lkv", f"PAD at {vdd:.2f} V")):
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
        bad.append(f"above VDD: {m['i_dcp'] * 1e3:.3f} mA at VDD + 1 V, {m['fast_iin'] * 1e3:.2f} mA on the fast step")
    if kind(cell) == "sres":
        rn = r_nominal(cell)
        if not R_SPAN[0] * rn < m["r_series"] < R_SPAN[1] * rn:
            bad.append(f"series resistance {m['r_series']:.0f} ohm, drawn {rn:.0f} ohm")
        if not m["fast_vimin"] > m["fast_vmin"] + PADI_MARGIN:
            bad.append(f"PADI undershoot {m['fast_vimin']:.3f} V not held above PAD's {m['fast_vmin']:.3f} V")
    return not bad, bad


def verdict(cell, m):
    if kind(cell) == "rcclamp":
        return rail_verdict(m)
    return pad_verdict(cell, m)


@register
class RailClamp:
    name = "clamp"

    @staticmethod
    def run(sess, cell, corner, opts):
        return rail_clamp(sess, cell, corner)


@register
class PadClamp:
    name = "padclamp"

    @staticmethod
    def run(sess, cell, corner, opts):
        m = pad_bench(sess, cell, corner)
        if kind(cell) == "sres" and corner.name == "tt_025C_1v80":
            # the kit's resistor spread: its low / high resistor parameter sets with typical fets
            for res in ("low", "high"):
                r = pad_bench(sess, cell, corner, res, full=False)
                m[f"r_series_{res}"] = r["r_series"]
        return m


def hv_report_lines(cells):
    """The 3.3 V clamps' section of reports/clamp.md (every 3.3 V corner, rails at VDDIO)."""
    from ... import corners as C
    from ..results import load
    L = ["", "## 3.3 V clamps (thick oxide, io region: VDDIO / VSSIO)", "",
         "The same benches at every 3.3 V corner with the rails at the corner's VDDIO (VCCD at its core voltage, "
         "VSSD at ground); models: the kit's g5v0d10v5 fets and, for the diode clamp, its 11 V diodes "
         "(diode_pw2nd_11v0 / diode_pd2nw_11v0: what the kit reads under hvi).  Rail clamp: VDDIO 0 -> VDDIO in "
         f"{SLOW * 1e6:g} us (a normal power-up) and in {FAST * 1e9:g} ns through 1 ohm (an ESD-like edge); on-time: "
         "the clamp gate above VDDIO / 2 after the fast ramp.  No ESD rating is claimed.", ""]
    rail = [c for c in cells if kind(c) == "rcclamp"]
    if rail:
        L += ["| cell | corner | slow: peak I (uA) | slow: clamp gate max (V) | fast: peak I (mA) | "
              "fast: clamp gate max (V) | fast: on-time (ns) | leakage at VDDIO (nA) | verdict |",
              "|---|---|---|---|---|---|---|---|---|"]
        for c in rail:
            for k in C.HV:
                m = load(c, k.name)["clamp"]
                ok, why = rail_verdict(m)
                L.append(f"| {c} | {k.name} | {m['slow_ipk'] * 1e6:.2f} | {m['slow_gmax']:.3f} | "
                         f"{m['fast_ipk'] * 1e3:.2f} | {m['fast_gmax']:.3f} | {m['fast_ton'] * 1e9:.2f} | "
                         f"{m['leak'] * 1e9:.2f} | {'off slow / on fast' if ok else '; '.join(why)} |")
    pads = [c for c in cells if kind(c) == "padclamp"]
    if pads:
        L += ["", "| cell | corner | leak 0 V (nA) | leak VDDIO (nA) | I at -1 V (mA) | I at VDDIO + 1 V (mA) | "
              "slow peak (nA) | fast: PAD max (V) | fast: PAD min (V) | fast: I max / min (mA) | C(PAD) (fF) | "
              "verdict |", "|---|---|---|---|---|---|---|---|---|---|---|---|"]
        for c in pads:
            for k in C.HV:
                m = load(c, k.name)["padclamp"]
                ok, why = pad_verdict(c, m)
                L.append(f"| {c} | {k.name} | {m['i_lk0'] * 1e9:.3f} | {m['i_lkv'] * 1e9:.3f} | "
                         f"{m['i_dcn'] * 1e3:.3f} | {m['i_dcp'] * 1e3:.3f} | "
                         f"{max(abs(m['slow_iin']), abs(m['slow_iout'])) * 1e9:.2f} | {m['fast_vmax']:.3f} | "
                         f"{m['fast_vmin']:.3f} | {m['fast_iin'] * 1e3:.2f} / {m['fast_iout'] * 1e3:.2f} | "
                         f"{m['c_pad'] * 1e15:.1f} | {'ok' if ok else '; '.join(why)} |")
    if pads:
        lv = ", ".join(f"{v:g} V" for v in IV_BELOW)
        hv_ = ", ".join(f"VDDIO + {d:g} V" for d in IV_ABOVE)
        L += ["", f"I-V (DC current into PAD, mA) at PAD = {lv} and {hv_}:", "",
              "| cell | corner | " + " | ".join(f"{v:g} V" for v in IV_BELOW) + " | "
              + " | ".join(f"+{d:g} V" for d in IV_ABOVE) + " |",
              "|---|---|" + "---|" * (len(IV_BELOW) + len(IV_ABOVE))]
        for c in pads:
            for k in C.HV:
                m = load(c, k.name)["padclamp"]
                L.append(f"| {c} | {k.name} | " + " | ".join(f"{i * 1e3:.4g}" for _, i in m["iv"]) + " |")
    return L


def report(cells, corners=None, hv=()):
    """reports/clamp.md from the characterization's results (hv: the 3.3 V clamps,
    in their own section at the 3.3 V corners)."""
    import os
    from ... import ROOT
    from ... import corners as C
    from ..results import load
    corners = corners or C.ALL
    L = ["# Clamps: DC and transient tests (post-extraction)", "", "## RC-triggered rail clamp", "",
         "Generated by the sign-off (`python -m umbrellapad.char.reports`) from the characterization "
         "(umbrellapad.char.benches.clamp) on the Magic R+C-extracted netlists, at every Liberty corner.",
         f"Slow ramp: VDD 0 -> VDD in {SLOW * 1e6:g} us; fast ramp: 0 -> VDD in {FAST * 1e9:g} ns "
         "through 1 ohm.  No ESD rating is claimed.", "",
         "| cell | corner | slow: peak I (uA) | slow: clamp gate max (V) | fast: peak I (mA) | "
         "fast: clamp gate max (V) | leakage at VDD (nA) | verdict |", "|---|---|---|---|---|---|---|---|"]
    for c in [c for c in cells if kind(c) == "rcclamp"]:
        for k in corners:
            m = load(c, k.name)["clamp"]
            ok, why = rail_verdict(m)
            L.append(f"| {c} | {k.name} | {m['slow_ipk'] * 1e6:.2f} | {m['slow_gmax']:.3f} | "
                     f"{m['fast_ipk'] * 1e3:.2f} | {m['fast_gmax']:.3f} | {m['leak'] * 1e9:.2f} | "
                     f"{'off slow / on fast' if ok else '; '.join(why)} |")
    pads = [c for c in cells if kind(c) in ("padclamp", "sres")]
    if pads:
        L += ["", "## Pad clamps and the series-resistor stage", "",
              f"PAD through {RSRC:g} ohm from a source (DC levels through 1 mohm).  Leakage: PAD at 0 V and VDD.  "
              "DC clamp: current into PAD forced 1 V beyond each rail.  Slow ramp: PAD 0 -> VDD in "
              f"{SLOW * 1e6:g} us.  Fast step: 0 -> VDD + {OVER:g} V in {FAST * 1e9:g} ns, held, then -> {UNDER:g} V "
              f"in {FAST * 1e9:g} ns.  Currents are into PAD.  C(PAD): small-signal at VDD/2.  Models: the kit's "
              "combined library (fets, resistors) and its 05v5 diode models (umbrellapad.corners.model_lines).  "
              "The series stage's resistance is also given at the kit's low / high resistor sets "
              f"({C.TYPICAL.name}).", "",
              "| cell | corner | leak 0 V (nA) | leak VDD (nA) | I at -1 V (mA) | I at VDD + 1 V (mA) | "
              "slow peak (nA) | fast: PAD max (V) | fast: PAD min (V) | fast: I max / min (mA) | C(PAD) (fF) | "
              "R (ohm) | PADI min (V) | verdict |", "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
        for c in pads:
            for k in corners:
                m = load(c, k.name)["padclamp"]
                ok, why = pad_verdict(c, m)
                rs = "- | -"
                if "r_series" in m:
                    rs = f"{m['r_series']:.0f}"
                    if "r_series_low" in m:
                        rs += f" (low {m['r_series_low']:.0f}, high {m['r_series_high']:.0f})"
                    rs += f" | {m['fast_vimin']:.3f}"
                L.append(f"| {c} | {k.name} | {m['i_lk0'] * 1e9:.3f} | {m['i_lkv'] * 1e9:.3f} | "
                         f"{m['i_dcn'] * 1e3:.3f} | {m['i_dcp'] * 1e3:.3f} | "
                         f"{max(abs(m['slow_iin']), abs(m['slow_iout'])) * 1e9:.2f} | {m['fast_vmax']:.3f} | "
                         f"{m['fast_vmin']:.3f} | {m['fast_iin'] * 1e3:.2f} / {m['fast_iout'] * 1e3:.2f} | "
                         f"{m['c_pad'] * 1e15:.1f} | {rs} | {'ok' if ok else '; '.join(why)} |")
    if hv:
        L += hv_report_lines(hv)
    p = os.path.join(ROOT, "reports", "clamp.md")
    with open(p + ".tmp", "w") as f:
        f.write("\n".join(L) + "\n")
    os.replace(p + ".tmp", p)
    return p
