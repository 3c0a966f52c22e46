"""Receiver bench (R+C-extracted netlist): input thresholds, hysteresis, pull
current and the floating-pad level.

  thresholds : PAD driven by an ideal source, a slow triangle 0 -> VDD -> 0
               (RAMP each way, so the stage delays do not move the reading);
               vt_rise / vt_fall = PAD voltage when Y crosses VDD/2 rising /
               falling; hysteresis = vt_rise - vt_fall;
  pull       : DC current the slice sources into PAD held at 0 V (pull-up) and
               sinks from PAD held at VDD (pull-down);
  floating   : a second instance whose PAD has only 1 pF and starts at VDD/2;
               the pull must bring it to its rail (Y to match) within FLOAT_T.
Verdict: both thresholds inside 10-90 % of VDD; a Schmitt receiver has at
least HYST_MIN of hysteresis (a fraction of VDD) and any other receiver less
than HYST_MAX_PLAIN; a pull sources / sinks between PULL_MIN and PULL_MAX and
settles a floating pad."""
from ... import slices
from ..results import rc_netlist, pins_of
from ..measure import Ctx, cross, value_at
from .registry import register
from .timing import OPTIONS

RAMP = 10e-6
VT_MIN_FRAC, VT_MAX_FRAC = 0.1, 0.9   # both thresholds strictly inside 10-90 % of the input swing
MID_FRAC = 0.5                     # a Schmitt receiver's thresholds straddle half the swing (tests/test_io.py)
HYST_MIN_FRAC = 0.1                # a Schmitt receiver: at least 10 % of VDD
HYST_MAX_PLAIN = 0.02              # a plain receiver: no hysteresis (V)
PULL_MIN, PULL_MAX = 1e-6, 100e-6  # a weak pull: 1 .. 100 uA at the opposite rail
FLOAT_T = 2e-6
FLOAT_TOL_FRAC = 0.1               # the floating pad (and Y) within 10 % of the swing of its rail after FLOAT_T


# the verdict's tests, each on one quantity (benches.hv's verdict uses them too)
def threshold_ok(vt, swing):
    """An input threshold strictly inside VT_MIN_FRAC .. VT_MAX_FRAC of the input swing."""
    return VT_MIN_FRAC * swing < vt < VT_MAX_FRAC * swing


def hysteresis_ok(h, swing, schmitt):
    """A Schmitt receiver: at least HYST_MIN_FRAC of the input swing; any other:
    at most HYST_MAX_PLAIN either way."""
    return h >= HYST_MIN_FRAC * swing if schmitt else abs(h) <= HYST_MAX_PLAIN


def straddles_mid(vt_rise, vt_fall, swing):
    """A Schmitt receiver's thresholds on either side of half the swing."""
    return vt_fall < MID_FRAC * swing < vt_rise


def pull_ok(i):
    """A pull's current at the opposite rail, PULL_MIN .. PULL_MAX (both included)."""
    return PULL_MIN <= i <= PULL_MAX


def at_rail(v, rail, swing):
    """A level within FLOAT_TOL_FRAC of the swing of its rail (the floating pad's test)."""
    return abs(v - rail) <= FLOAT_TOL_FRAC * swing


def options(cell):
    sz = slices.load(cell)[2]
    return dict(schmitt=sz.fb_dev is not None, pull=sz.pull)


def names():
    return [c for c in slices.driver_names() if slices.load(c)[2].kind == "receiver"]


def run(sess, cell, corner):
    from ... import corners as C
    V = corner.vdd
    net = rc_netlist(cell)
    pins = pins_of(net, cell)
    c1 = {"PAD": "pad", "Y": "y", "VDD": "vdd", "VSS": "0"}
    c2 = {"PAD": "fl", "Y": "yf", "VDD": "vdd", "VSS": "0"}
    sess.load("\n".join([f"* receiver bench {cell} {corner.name}"] + C.model_lines(corner) + [
        OPTIONS, f".include {net}", f"VDDC vdd 0 {V}", "VP pad 0 PWL(0 0 1 0)",
        "X1 " + " ".join(c1[p] for p in pins) + f" {cell}",
        "X2 " + " ".join(c2[p] for p in pins) + f" {cell}",
        # the floating pad: 1 pF and 1 Tohm (DC-defined; 1 s time constant against the 2 us read)
        "CF fl 0 1p", "RF fl 0 1e12", f".ic v(fl)={V / 2}", ".end"]), f"{cell} receiver {corner.name}")
    ctx = Ctx(cell, corner.name, "receiver")
    m = {"vdd": V}
    try:
        for k, lvl, sign in (("i_pad_at_0", 0.0, 1.0), ("i_pad_at_vdd", V, -1.0)):
            sess.cmd(f"alter @vp[pwl] = [ 0 {lvl} 1 {lvl} ]")
            sess.op_leakage(k)      # PAD's DC current: a pull's, or a gate's leakage
            m[k] = ctx.finite(k, sign * float(sess.vec("vp#branch")[0]))
            sess.clear()
        sess.cmd(f"alter @vp[pwl] = [ 0 0 {RAMP:.9g} {V} {2 * RAMP:.9g} 0 ]")
        sess.cmd(f"tran {RAMP / 2000:.9g} {2 * RAMP:.9g} 0 {RAMP / 2000:.9g} uic")
        t, vp, y = sess.vec("time"), sess.vec("v(pad)"), sess.vec("v(y)")
        fl, yf = sess.vec("v(fl)"), sess.vec("v(yf)")
        sess.clear()
        tr_ = cross(ctx, "vt_rise", t, y, V / 2, "rise", 0.0, RAMP)
        tf_ = cross(ctx, "vt_fall", t, y, V / 2, "fall", RAMP)
        m["vt_rise"] = value_at(ctx, "vt_rise", t, vp, tr_)
        m["vt_fall"] = value_at(ctx, "vt_fall", t, vp, tf_)
        m["hysteresis"] = m["vt_rise"] - m["vt_fall"]
        m["vfloat"] = value_at(ctx, "vfloat", t, fl, FLOAT_T)
        m["yfloat"] = value_at(ctx, "yfloat", t, yf, FLOAT_T)
        return m
    finally:
        sess.unload()


def verdict(cell, m):
    """(ok, reasons); a measure the verdict needs that is missing is a reason, not a crash."""
    try:
        return _verdict_(cell, m)
    except (KeyError, TypeError) as e:
        return False, [f"missing measurement {e}"]


def _verdict_(cell, m):
    vdd = m["vdd"]
    o = options(cell)
    bad = []
    for k in ("vt_rise", "vt_fall"):
        if not threshold_ok(m[k], vdd):
            bad.append(f"{k} {m[k]:.3f} V outside 10-90 % of VDD")
    h = m["hysteresis"]
    if o["schmitt"] and not hysteresis_ok(h, vdd, True):
        bad.append(f"hysteresis {h * 1e3:.0f} mV below {HYST_MIN_FRAC * vdd * 1e3:.0f} mV")
    if not o["schmitt"] and not hysteresis_ok(h, vdd, False):
        bad.append(f"hysteresis {h * 1e3:.0f} mV in a receiver without feedback")
    if o["pull"]:
        i = m["i_pad_at_0"] if o["pull"] == "up" else m["i_pad_at_vdd"]
        rail = vdd if o["pull"] == "up" else 0.0
        if not pull_ok(i):
            bad.append(f"pull-{o['pull']} current {i * 1e6:.2f} uA outside {PULL_MIN * 1e6:g}-{PULL_MAX * 1e6:g} uA")
        if not (at_rail(m["vfloat"], rail, vdd) and at_rail(m["yfloat"], rail, vdd)):
            bad.append(f"floating pad at {m['vfloat']:.3f} V, Y {m['yfloat']:.3f} V after {FLOAT_T * 1e6:g} us "
                       f"(pull-{o['pull']})")
    return not bad, bad


@register
class Receiver:
    name = "receiver"

    @staticmethod
    def run(sess, cell, corner, opts):
        return run(sess, cell, corner)


def report(cells, corners=None):
    """reports/receivers.md from the characterization's results."""
    import os
    from ... import ROOT
    from ... import corners as C
    from ..results import load
    corners = corners or C.ALL
    L = ["# Receivers: thresholds, hysteresis and pulls (post-extraction)", "",
         "Generated by the sign-off (`python -m umbrellapad.char.reports`) from the characterization "
         "(umbrellapad.char.benches.receiver) on the Magic R+C-extracted netlists, at every Liberty corner.",
         f"Thresholds: PAD voltage when Y crosses VDD/2 on a {RAMP * 1e6:g} us triangle 0 -> VDD -> 0; "
         "hysteresis = rising - falling threshold.  Pull current: DC, PAD held at the opposite rail.  "
         f"Floating: PAD with 1 pF only, starting at VDD/2, read after {FLOAT_T * 1e6:g} us.  "
         f"Verdict: thresholds inside 10-90 % of VDD; Schmitt hysteresis >= {HYST_MIN_FRAC:.0%} of VDD, "
         f"other receivers < {HYST_MAX_PLAIN * 1e3:g} mV; pulls {PULL_MIN * 1e6:g}-{PULL_MAX * 1e6:g} uA "
         "and a floating pad at its rail.  No ESD rating is claimed.", "",
         "| cell | option | corner | rising threshold (V) | falling threshold (V) | hysteresis (mV) | "
         "I at PAD = 0 V (uA) | I at PAD = VDD (uA) | floating PAD (V) | verdict |",
         "|---|---|---|---|---|---|---|---|---|---|"]
    for c in cells:
        o = options(c)
        opt = "Schmitt" if o["schmitt"] else (f"pull-{o['pull']}" if o["pull"] else "plain")
        for k in corners:
            m = load(c, k.name)["receiver"]
            ok, why = verdict(c, m)
            L.append(f"| {c} | {opt} | {k.name} | {m['vt_rise']:.3f} | {m['vt_fall']:.3f} | "
                     f"{m['hysteresis'] * 1e3:.0f} | {m['i_pad_at_0'] * 1e6:.3f} | {m['i_pad_at_vdd'] * 1e6:.3f} | "
                     f"{m['vfloat']:.3f} | {'ok' if ok else '; '.join(why)} |")
    p = os.path.join(ROOT, "reports", "receivers.md")
    with open(p + ".tmp", "w") as f:
        f.write("\n".join(L) + "\n")
    os.replace(p + ".tmp", p)
    return p
