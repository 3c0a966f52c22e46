"""Timing bench: the proof vectors and the Liberty grid of a slice with a
signal path (driver, tri-state with OE on, receiver, series-resistor stage).

Circuit (one per cell):  VA -> input pin;  VDDC / VSSC the cell's own rails
(their currents are the cell's supply currents);  output -> C = {cload} and
-> R = {rsw} -> N minimum inverters (INV1: Wn 0.42, Wp 0.84, L 0.15 um) on
their own rail.  N identical inverters driven by one node draw N times one
inverter's input current: one real INV1 is simulated and a current-controlled
source draws (N-1) times its input current (exact for identical loads).
The input is a linear ramp 0-100 % over tr/0.8 (10-90 % transition = tr), up
at t1, down at t2 = t1 + W, end t2 + W.

Steps: ngspice's own truncation-error control (gear, reltol 1e-5, trtol 1)
with the step capped only at W/TMAX_DIV; the accuracy test re-runs sample
vectors with a step cap ten times finer than the step the run took on its
output edge (tests/test_char.py).
Windows: W is estimated from the previous vector of the cell, and a vector is
accepted only when the output is within SETTLE of its rail at t1, t2 and the
end; otherwise W is doubled (up to MAX_TRIES), then it is an error.
Charges that do not depend on the window (the Liberty's input capacitance and
internal energy; a cell may draw DC current, a receiver's pull for one):
  qin_e  the charge into the input over the edge's window less the input's DC
         current at each instant's input voltage (a DC sweep of the input, up
         for the rising edge and down for the falling one, at the same session)
         integrated along the input's waveform;
  qdd_e  the supply's charge over the window less the static supply current of
         the state the edge ends in (the leakage operating point) times the window.
The window's own totals stay as qin_raw_e / qdd_raw_e."""
import math
import time

from ... import slices
from .. import grids
from ..results import rc_netlist, pins_of
from ..measure import Ctx, cross, integ, peak, value_at, median_step
from ..results import cost_note
from .registry import register

SETTLE = 0.01          # output within 1 % of VDD of its rail before an edge and at a window's end
TMAX_DIV = 25          # step cap: W / TMAX_DIV
MAX_TRIES = 6
W_MIN = 1.0e-9
OPTIONS = ".options method=gear reltol=1e-5 trtol=1 klu"      # the benches other than the timing grid
QD_C, QI_C = 1e-10, 1e-13     # charge meters: v(qd) * QD_C = charge into the VDD source, v(qi) * QI_C into VA

INV1 = """.subckt umb_load_inv1 a y vdd vss
XN y a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XP y a vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
.ends"""


class _IoPad:
    """What the timing bench reads of a sizing, for a pad cell characterized on its own
    netlist (iocells.char_names): an input pad, PAD -> Y, the receivers' grid."""
    kind = "io_receiver"

    def __init__(self, cell):
        from ... import iocells
        d = iocells.directions(cell)
        ins = [p for p, v in d.items() if v == "INPUT"]
        outs = [p for p, v in d.items() if v == "OUTPUT"]
        if len(ins) != 1 or len(outs) != 1:
            raise ValueError(f"{cell}: a pad cell with one input and one output is characterized, not {d}")
        self.pins = {"in": ins[0], "out": outs[0]}


def sizing_of(cell):
    """The sizing of a slice, or what the bench needs of a characterized pad cell."""
    from ... import iocells
    return _IoPad(cell) if cell in iocells.char_names() else slices.load(cell)[2]


def roles(cell):
    """{pin: bench node}: input -> a, output -> pad, enable tied on, rails."""
    sz = sizing_of(cell)
    m = {sz.pins["in"]: "a", sz.pins["out"]: "pad", "VDD": "vdd", "VSS": "vss"}
    if sz.kind == "tristate":
        # enabled by a source of its own: the charge the enable pin takes or gives back
        # while A switches belongs to OE's driver, not to the cell's VDD
        m[sz.pins["en"]] = "oe_on"
    return m, sz


def vectors(cell):
    """[(tag, tr, nload, cload)] in run order: proof loads, then the grid by
    input transition and rising load (so each window is estimated from the last)."""
    kind = sizing_of(cell).kind
    v = [(f"proof{n}", grids.PROOF_TR, n, 0.0) for n in grids.proof_loads(kind)]
    g = grids.grid_of(kind)
    v += [(f"lib{i}_{j}", tr, 0, c) for i, tr in enumerate(g["tr"]) for j, c in enumerate(g["c"])]
    return v


def circuit(cell, corner, models, extra=(), ref=None):
    """The bench circuit of a slice (its R+C netlist), or of a reference
    ref = (netlist path, subckt name, {pin: role}[, options line]) with roles
    a / pad / vdd / vss (the kit's cells and our hand CDLs in umbrellapad.kitref;
    the options line defaults to the pad drivers' step control)."""
    from ... import corners as C
    if ref is None:
        net = rc_netlist(cell)
        pins = pins_of(net, cell)
        m, sz = roles(cell)
        name = cell
        opts = grids.options_of(sz.kind)
    else:
        net, name, m = ref[:3]
        pins = pins_of(net, name)
        opts = ref[3] if len(ref) > 3 else grids.OPTIONS["pad_out"]
    missing = [p for p in pins if p not in m]
    if missing:
        raise ValueError(f"{name}: bench has no node for pin(s) {missing}")
    v = corner.vdd
    return "\n".join([f"* timing bench {name} {corner.name}"] + C.model_lines(corner, models) + [
        opts, INV1, f".include {net}",
        "VA a 0 PWL(0 0 1 0)",
        f"VDDC vdd 0 {v}", "VSSC vss 0 0", f"VDDL vddl 0 {v}", f"VEN oe_on 0 {v}",
        "X1 " + " ".join(m[p] for p in pins) + f" {name}",
        "CL pad 0 1e-15", "RL pad li 1e12", "VS li lg 0", "XL lg lo vddl 0 umb_load_inv1",
        "FL li 0 VS 0",
        # charge meters: the supply's and the input's charge integrated by the simulator
        # itself (consistent with its own integration of the circuit's charges; a
        # trapezoid over the samples is off by up to 0.2 % at 25 pF, as much as the
        # internal energy is)
        # (each meter's capacitor is shorted by a switch at the operating point and
        # released at 1 ps, so it starts from 0 whatever DC current flows)
        "FQD 0 qd VDDC 1", f"CQD qd 0 {QD_C}", "SQD qd 0 qrst 0 umb_qsw",
        "FQI 0 qi VA 1", f"CQI qi 0 {QI_C}", "SQI qi 0 qrst 0 umb_qsw",
        "VQR qrst 0 PWL(0 1 1e-12 1 2e-12 0)", ".model umb_qsw sw vt=0.5 vh=0.1 ron=1e-3 roff=1e18"]
        + list(extra) + [".end"])


def settled(v, rail, vdd):
    """The settle test: v within SETTLE of vdd of its rail."""
    return abs(v - rail) <= SETTLE * vdd


def set_input(sess, pts):
    """The input source's PWL points [(t, v)] (alter: no circuit reset needed)."""
    sess.cmd("alter @va[pwl] = [ " + " ".join(f"{t:.12g} {v:.12g}" for t, v in pts) + " ]")


DC_STEPS = 36          # the input's DC sweep: VDD / DC_STEPS a step


def input_sweep(sess, ctx, vin, src="va"):
    """The DC current the input source delivers into the cell along a sweep of its
    voltage, up (0 -> vin) and down (vin -> 0): {"iin_up": [[v, A], ...], "iin_dn": ...}
    (the down sweep follows a hysteresis' other branch where the cell has one)."""
    out = {}
    step = vin / DC_STEPS
    # ngspice accumulates the step and may stop a step short of the end: the sweep starts
    # half a step before the first rail and ends a step past the second, so that both
    # rails are inside it whatever the rounding
    for tag, (a, b) in (("iin_up", (0.0, vin)), ("iin_dn", (vin, 0.0))):
        d = step if b > a else -step
        sess.solve(f"dc {src} {a - d / 2:.9g} {b + d:.9g} {d:.9g}", ctx.vector)
        v, i = sess.vec(f"v({'a' if src == 'va' else src})"), -sess.vec(f"{src}#branch")
        sess.clear()
        if not (len(v) > DC_STEPS and min(v) <= 0.0 and max(v) >= vin):
            ctx.fail(tag, f"DC sweep of the input covers {min(v):.4g} ... {max(v):.4g} V in {len(v)} points, "
                     f"not 0 ... {vin:.4g} V")
        out[tag] = [[ctx.finite(tag, float(x)), ctx.finite(tag, float(y))] for x, y in zip(v, i)]
    return out


def leakage(sess, corner, ctx):
    """DC current from VDD with the input low and high (A), and the input's DC
    current along a sweep (input_sweep)."""
    out = {}
    for tag, lvl in (("lo", 0.0), ("hi", corner.vdd)):
        set_input(sess, [(0, lvl), (1, lvl)])
        sess.op_leakage(ctx.vector)
        out[f"leak_{tag}"] = ctx.finite(f"leak_{tag}", -float(sess.vec("vddc#branch")[0]))
        sess.clear()
    out.update(input_sweep(sess, ctx, corner.vdd))
    return out


def dc_charge(ctx, name, t, va, sweep, a, b):
    """The charge (C) the input's DC current (sweep: [[v, A], ...]) carries over [a, b]
    along the input waveform va(t)."""
    import numpy as np
    pts = sorted(sweep)
    vs, cur = np.array([p[0] for p in pts]), np.array([p[1] for p in pts])
    return integ(ctx, name, t, np.interp(va, vs, cur), a, b)


def run_vector(sess, corner, ctx, tr, n, c, W, fine_tmax=None, dc=None):
    """One vector (rise then fall) in a window of W per edge; returns (measures, settled).
    dc: the cell's leakage() results; without it the window-independent charges
    (qin_e, qdd_e) are not measured, only the window's totals."""
    V = corner.vdd
    t1 = max(0.1e-9, tr)
    t2 = t1 + W
    tstop = t2 + W
    ramp = tr / 0.8
    set_input(sess, [(0, 0), (t1, 0), (t1 + ramp, V), (t2, V), (t2 + ramp, 0), (tstop, 0)])
    # a zero capacitor is not allowed: the grid's lightest load is 1 fF, the proof's
    # inverter loads carry no extra C (1e-21 F)
    sess.cmd(f"alter cl c={max(c, 1e-21):.9g}")
    sess.cmd(f"alter rl r={1e-3 if n else 1e12:.9g}")
    sess.cmd(f"alter fl gain={max(n, 1) - 1:.9g}")
    tmax = fine_tmax if fine_tmax else W / TMAX_DIV
    sess.tran(tstop / 1000, tstop, tmax, ctx.vector)
    t = sess.vec("time")
    va, vp = sess.vec("v(a)"), sess.vec("v(pad)")
    idd, iss, ia = sess.vec("vddc#branch"), sess.vec("vssc#branch"), sess.vec("va#branch")
    qd, qi = sess.vec("v(qd)") * QD_C, sess.vec("v(qi)") * QI_C
    il = sess.vec("vs#branch") if n else None
    sess.clear()
    tol = SETTLE * V
    v_t1 = value_at(ctx, "v_before", t, vp, t1)
    v_t2 = value_at(ctx, "v_high", t, vp, t2)
    v_end = value_at(ctx, "v_end", t, vp, tstop)
    if not settled(v_t1, 0.0, V):
        ctx.fail("v_before", f"output at {v_t1:.4g} V before the rising input (not low)")
    if not (settled(v_t2, V, V) and settled(v_end, 0.0, V)):
        return dict(v_high=v_t2, v_end=v_end), False
    h = V / 2
    a_r = cross(ctx, "a_rise", t, va, h, "rise", t1)
    a_f = cross(ctx, "a_fall", t, va, h, "fall", t2)
    m = {}
    m["tplh"] = cross(ctx, "tplh", t, vp, h, "rise", t1, t2) - a_r
    m["tphl"] = cross(ctx, "tphl", t, vp, h, "fall", t2, tstop) - a_f
    r10 = cross(ctx, "trise", t, vp, 0.1 * V, "rise", t1, t2)
    r90 = cross(ctx, "trise", t, vp, 0.9 * V, "rise", r10, t2)
    f90 = cross(ctx, "tfall", t, vp, 0.9 * V, "fall", t2, tstop)
    f10 = cross(ctx, "tfall", t, vp, 0.1 * V, "fall", f90, tstop)
    m["trise"], m["tfall"] = r90 - r10, f10 - f90
    for e, (a, b) in (("r", (t1, t2)), ("f", (t2, tstop))):
        # currents into a source's + node are positive: the cell draws -i(VDDC) from
        # VDD and returns +i(VSSC) to VSS
        m[f"ipk_vdd_{e}"] = peak(ctx, f"ipk_vdd_{e}", t, idd, a, b, -1.0)
        m[f"ipk_vss_{e}"] = peak(ctx, f"ipk_vss_{e}", t, iss, a, b, 1.0)
        m[f"qdd_raw_{e}"] = -(value_at(ctx, f"qdd_{e}", t, qd, b) - value_at(ctx, f"qdd_{e}", t, qd, a))
        m[f"qin_raw_{e}"] = -(value_at(ctx, f"qin_{e}", t, qi, b) - value_at(ctx, f"qin_{e}", t, qi, a))
        if dc is not None:
            # the edge ends with the input high (rise) or low (fall): that state's static current
            m[f"qdd_{e}"] = m[f"qdd_raw_{e}"] - dc["leak_hi" if e == "r" else "leak_lo"] * (b - a)
            m[f"qin_{e}"] = m[f"qin_raw_{e}"] - dc_charge(ctx, f"qin_{e}", t, va, dc["iin_up" if e == "r" else "iin_dn"],
                                                          a, b)
    if n:
        # one load inverter's input charge on the rising edge (its input capacitance x VDD)
        m["qload_r"] = integ(ctx, "qload_r", t, il, t1, t2)
    # settling: last time the output was more than SETTLE from its final rail
    for e, (a, b, rail) in (("r", (a_r, t2, V)), ("f", (a_f, tstop, 0.0))):
        i0, i1 = t.searchsorted(a), t.searchsorted(b)
        off = [k for k in range(i0, i1) if abs(vp[k] - rail) > tol]
        m[f"settle_{e}"] = (t[off[-1] + 1] if off else t[i0]) - a
    m["W"] = W
    m["v0"], m["v1"], m["v2"] = v_t1, v_t2, v_end       # output before, after the rise, at the end
    m["npts"] = int(len(t))
    m["step_r"] = median_step(t, r10, r90)
    m["step_f"] = median_step(t, f90, f10)
    for k, x in m.items():
        ctx.finite(k, x)
    return m, True


def waveforms(sess, cell, corner, vecs, models="fet"):
    """{tag: (t, v(pad), i drawn from VDD)} of vectors [(tag, tr, n, c, W)] (the
    datasheet's plots; W from the characterization's accepted window)."""
    sess.load(circuit(cell, corner, models), f"{cell} waveforms {corner.name}")
    out = {}
    try:
        V = corner.vdd
        for tag, tr, n, c, W in vecs:
            t1 = max(0.1e-9, tr)
            t2, tstop = t1 + W, t1 + 2 * W
            ramp = tr / 0.8
            set_input(sess, [(0, 0), (t1, 0), (t1 + ramp, V), (t2, V), (t2 + ramp, 0), (tstop, 0)])
            sess.cmd(f"alter cl c={max(c, 1e-21):.9g}")
            sess.cmd(f"alter rl r={1e-3 if n else 1e12:.9g}")
            sess.cmd(f"alter fl gain={max(n, 1) - 1:.9g}")
            sess.tran(tstop / 1000, tstop, W / TMAX_DIV, tag)
            out[tag] = (sess.vec("time"), sess.vec("v(pad)"), -sess.vec("vddc#branch"))
            sess.clear()
    finally:
        sess.unload()
    return out


def w_estimate(prev, tr, n, c):
    """Half window from the previous vector's settling, scaled by the load."""
    if prev is None:
        return max(W_MIN, 4e-9) + 2 * tr
    ceff = lambda n_, c_: c_ + n_ * 3e-15 + 0.3e-12          # noqa: E731 (load + N inverters + own pad)
    s = max(prev["settle_r"], prev["settle_f"]) * max(1.0, ceff(n, c) / ceff(prev["n"], prev["c"]))
    return max(W_MIN, 2.5 * s) + 2 * tr


def run_all(sess, cell, corner, opts, models="fet", vecs=None, ref=None, windows=None):
    """Every vector of the cell (or `vecs`); windows {tag: W}: start each vector from this
    window instead of the estimate (the window-doubling check, umbrellapad.char.windows)."""
    t_load = time.process_time()
    sess.load(circuit(cell, corner, models, ref=ref), f"{cell} timing {corner.name}")
    try:
        cost_note(opts, "load", time.process_time() - t_load, 0, 0)
        out = {"dc": leakage(sess, corner, Ctx(cell, corner.name, "dc"))}
        prev = None
        for tag, tr, n, c in (vecs or vectors(cell)):
            ctx = Ctx(cell, corner.name, tag)
            W = windows[tag] if windows else w_estimate(prev, tr, n, c)
            t_vec, tries = time.process_time(), 0
            for _ in range(MAX_TRIES):
                tries += 1
                m, ok = run_vector(sess, corner, ctx, tr, n, c, W, dc=out["dc"])
                if ok:
                    break
                W *= 2
            else:
                ctx.fail("settle", f"output not within {SETTLE:.0%} of its rail after a {W / 2 * 1e9:.3g} ns "
                         f"window (high {m['v_high']:.4g} V, end {m['v_end']:.4g} V)")
            m.update(tr=tr, n=n, c=c)
            cost_note(opts, tag, time.process_time() - t_vec, m["npts"], tries)
            out[tag] = m
            prev = m
        return out
    finally:
        sess.unload()


@register
class Timing:
    name = "timing"

    @staticmethod
    def run(sess, cell, corner, opts):
        kind = sizing_of(cell).kind
        return run_all(sess, cell, corner, opts, models="pad" if kind in ("sres", "io_receiver") else "fet",
                       windows=opts.get("windows", {}).get(cell))


def internal_energy(m, c, vdd, edge, passive=False):
    """The edge's energy from VDD less what the external load C took from it:
    on the rising edge C * VDD * (the output's actual swing in the window).  A
    passive stage (the series resistor) does not charge its load from VDD."""
    e = m[f"qdd_{edge}"] * vdd
    if edge == "r" and not passive:
        e -= c * vdd * (m["v1"] - m["v0"])
    return e


def figures(m, vdd):
    """Derived per-edge figures of one vector's measures."""
    f = dict(m)
    for e in ("r", "f"):
        f[f"ipeak_{e}"] = max(m[f"ipk_vdd_{e}"], m[f"ipk_vss_{e}"])
        f[f"energy_{e}"] = m[f"qdd_{e}"] * vdd
        f[f"cin_{e}"] = abs(m[f"qin_{e}"]) / vdd
    f["tf_tr"] = m["tfall"] / m["trise"]
    return f


def works(m, vdd):
    """Output follows input (the vector settled at both rails, delays positive)."""
    return bool(m) and 0 < m.get("tplh", -1) and 0 < m.get("tphl", -1) and math.isfinite(m["tplh"])
