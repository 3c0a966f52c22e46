"""Benches of the 3.3 V slices (thick-oxide g5v0d10v5 devices, level shifting),
at the kit-named 3.3 V corners (corners.HV: core and I/O voltage).

Models: corners.model_lines(corner, "hv") -- the kit's ngspice models of the
four fets the slices use (thick-oxide and core), loaded in about half a second.

hv_timing (one circuit per cell in the corner's session), the Liberty grid first
(GRIDS), then the proof vectors (100 ps input):
  driver    A (0 -> VCCD) -> PAD (0 -> VDDIO); a tri-state driver with OE tied
            to VCCD (its enable arcs: benches.tristate).  Grid: the pad drivers' (input
            transition 0.05 / 0.3 / 1.5 ns, PAD load 0.005 ... 25 pF); proof:
            PAD loaded by 5, 10 and 25 pF (PROOF_PF).
  receiver  PAD (0 -> VDDIO) -> Y (0 -> VCCD).  Grid: PAD transition 0.05 /
            0.2 / 1 / 4 ns, Y load 0.001 ... 0.3 pF; proof: Y behind 10, 100 and
            1000 minimum core inverters (INV1 of the 1.8 V vocabulary on VCCD:
            one real inverter plus a current-controlled source drawing N-1
            times its input current).
  Every supply is its own source (VCCD, VDDIO, VSSIO, VSSD), so each one's
  current is measured alone.  Delays from the input at half its swing to the
  output at half its own swing; transitions 10-90 % of the output swing.
  Steps: ngspice's truncation-error control with the grid's options
  (grids.options_of); no coarse step cap (W / TMAX_DIV).  A vector is accepted
  only when the output is within SETTLE of its rail before each edge and at
  the end of the window; the window doubles up to MAX_TRIES times, then it is
  an error naming cell, corner and vector.  A measure that fails is an error.
hv_receiver: thresholds of the level-shifting receiver: PAD swept (DC) up from
  0 to VDDIO and back down in DV steps, the PAD voltage where Y crosses
  VCCD / 2 each way; hysteresis = their difference; the pull current (PAD held
  at 0 V and at VDDIO) and a floating PAD (1 pF, from VDDIO / 2).  Verdict as
  the 1.8 V receivers' (benches.receiver) with VDDIO for VDD: thresholds inside
  10-90 % of VDDIO, Schmitt hysteresis >= HYST_MIN_FRAC of VDDIO, pulls
  PULL_MIN-PULL_MAX and a floating pad at its rail."""
import math
import time

from ... import slices
from .. import grids
from ..results import rc_netlist, pins_of, slice_of  # noqa: F401 (slice_of: read through hv too)
from ..measure import Ctx, cross, integ, peak, value_at, median_step
from ..results import cost_note
from .registry import register
from .timing import (INV1, SETTLE, TMAX_DIV, MAX_TRIES, set_input, settled, w_estimate, input_sweep, dc_charge,
                     QD_C, QI_C)

PROOF_PF = (5e-12, 10e-12, 25e-12)     # the drivers' proof loads (the 3.3 V release)
PROOF_N = (10, 100, 1000)              # minimum core inverters behind the receiver
SUPPLIES = ("VCCD", "VDDIO", "VSSIO", "VSSD")
DV = 0.005                             # threshold sweep step (V)
HYST_MAX_PLAIN = 0.02                  # a receiver without feedback: no hysteresis (V)
Y_LOW_FRAC, Y_HIGH_FRAC = 0.1, 0.9     # the receiver's Y: below 10 % / above 90 % of VCCD at PAD 0 / VDDIO


def is_receiver(cell):
    return slices.load(slice_of(cell))[2].kind == "receiver"


def swings(cell, corner):
    """(input swing, output swing) of a 3.3 V slice at a corner."""
    return (corner.vddio, corner.vdd) if is_receiver(cell) else (corner.vdd, corner.vddio)


def grid_kind(cell):
    return "receiver" if is_receiver(cell) else "tapered"


# Liberty grids.  Drivers: the pad drivers' grid (input from core logic, loads to
# 25 pF).  Receivers: the 1.8 V receivers' grid (PAD transitions 0.05 ... 4 ns,
# core loads): the input stage on VDDIO switches near VDDIO / 2, so the 50 %
# delay stays positive on slow PAD edges (the figures row hv_rx_slew reads the
# lowest delay at every transition of the grid).
GRIDS = {"tapered": grids.GRIDS["pad_out"], "receiver": grids.GRIDS["core_out"]}


def grid_of(cell):
    return GRIDS[grid_kind(cell)]


def vectors(cell):
    """[(tag, tr, nload, cload)]: the Liberty grid by input transition and
    rising load, then the proof loads (each window is estimated from the vector
    before it, so the lightest load starts with a short one)."""
    if is_receiver(cell):
        v = [(f"proof{n}", grids.PROOF_TR, n, 0.0) for n in PROOF_N]
    else:
        v = [(f"proof{c * 1e12:g}pF", grids.PROOF_TR, 0, c) for c in PROOF_PF]
    g = grid_of(cell)
    return [(f"lib{i}_{j}", tr, 0, c) for i, tr in enumerate(g["tr"]) for j, c in enumerate(g["c"])] + v


def circuit(cell, corner, extra=()):
    from ... import corners as C
    if not corner.hv:
        raise ValueError(f"{cell}: a 3.3 V slice needs a 3.3 V corner, not {corner.name}")
    net = rc_netlist(cell)
    pins = pins_of(net, cell)
    sz = slices.load(slice_of(cell))[2]
    m = {sz.pins["in"]: "a", sz.pins["out"]: "out"}
    if sz.kind == "tristate":
        m[sz.pins["en"]] = "oe_on"         # enabled: OE held at VCCD by a source of its own
    m.update({s: s.lower() for s in SUPPLIES})
    missing = [p for p in pins if p not in m]
    if missing:
        raise ValueError(f"{cell}: bench has no node for pin(s) {missing}")
    # a 3.3 V pad cell holds its pad clamp's 11 V diodes beside the slice
    models = "hvpad" if slice_of(cell) != cell else "hv"
    return "\n".join([f"* 3.3 V timing bench {cell} {corner.name}"] + C.model_lines(corner, models) + [
        grids.options_of(grid_kind(cell)), INV1, f".include {net}",
        "VA a 0 PWL(0 0 1 0)",
        f"VVCCD vccd 0 {corner.vdd}", f"VVDDIO vddio 0 {corner.vddio}", "VVSSIO vssio 0 0", "VVSSD vssd 0 0",
        f"VEN oe_on 0 {corner.vdd}",
        f"VDDL vddl 0 {corner.vdd}",
        "X1 " + " ".join(m[p] for p in pins) + f" {cell}",
        "CL out 0 1e-15", "RL out li 1e12", "VS li lg 0", "XL lg lo vddl 0 umb_load_inv1",
        "FL li 0 VS 0",
        # charge meters (as benches.timing): each supply's and the input's charge integrated
        # by the simulator itself (a trapezoid over the samples was off by 0.2 % of the
        # supply's charge at 10 pF: 30 % of the internal energy); each meter's capacitor is
        # shorted at the operating point and released at 1 ps
        "FQC 0 qc VVCCD 1", f"CQC qc 0 {QD_C}", "SQC qc 0 qrst 0 umb_qsw",
        "FQD 0 qd VVDDIO 1", f"CQD qd 0 {QD_C}", "SQD qd 0 qrst 0 umb_qsw",
        "FQI 0 qi VA 1", f"CQI qi 0 {QI_C}", "SQI qi 0 qrst 0 umb_qsw",
        "VQR qrst 0 PWL(0 1 1e-12 1 2e-12 0)", ".model umb_qsw sw vt=0.5 vh=0.1 ron=1e-3 roff=1e18"]
        + list(extra) + [".end"])


def _isrc(s):
    return f"v{s.lower()}#branch"


def leakage(sess, cell, corner, ctx):
    """DC current drawn from VCCD and VDDIO with the input low and high (A), and the
    input's DC current along a sweep (timing.input_sweep)."""
    vin, _ = swings(cell, corner)
    out = {}
    for tag, lvl in (("lo", 0.0), ("hi", vin)):
        set_input(sess, [(0, lvl), (1, lvl)])
        sess.op_leakage(ctx.vector)
        for s in ("VCCD", "VDDIO"):
            q = f"leak_{s.lower()}_{tag}"
            out[q] = ctx.finite(q, -float(sess.vec(_isrc(s))[0]))
        sess.clear()
    out.update(input_sweep(sess, ctx, vin))
    return out


def run_vector(sess, cell, corner, ctx, tr, n, c, W, fine_tmax=None, dc=None):
    """One vector (rise then fall) in a window of W per edge; returns (measures, settled).
    dc: the cell's leakage() results, for the window-independent charges (as
    benches.timing: less the static currents); without it only the window's totals."""
    vin, vout = swings(cell, corner)
    t1 = max(0.1e-9, tr)
    t2 = t1 + W
    tstop = t2 + W
    ramp = tr / 0.8
    set_input(sess, [(0, 0), (t1, 0), (t1 + ramp, vin), (t2, vin), (t2 + ramp, 0), (tstop, 0)])
    sess.cmd(f"alter cl c={max(c, 1e-21):.9g}")
    sess.cmd(f"alter rl r={1e-3 if n else 1e12:.9g}")
    sess.cmd(f"alter fl gain={max(n, 1) - 1:.9g}")
    sess.tran(tstop / 1000, tstop, fine_tmax or W / TMAX_DIV, ctx.vector)
    t = sess.vec("time")
    va, vp = sess.vec("v(a)"), sess.vec("v(out)")
    cur = {s: sess.vec(_isrc(s)) for s in SUPPLIES}
    qm = {"VCCD": sess.vec("v(qc)") * QD_C, "VDDIO": sess.vec("v(qd)") * QD_C}
    qi = sess.vec("v(qi)") * QI_C
    il = sess.vec("vs#branch") if n else None
    sess.clear()
    tol = SETTLE * vout
    v_t1 = value_at(ctx, "v_before", t, vp, t1)
    v_t2 = value_at(ctx, "v_high", t, vp, t2)
    v_end = value_at(ctx, "v_end", t, vp, tstop)
    if not settled(v_t1, 0.0, vout):
        ctx.fail("v_before", f"output at {v_t1:.4g} V before the rising input (not low)")
    if not (settled(v_t2, vout, vout) and settled(v_end, 0.0, vout)):
        return dict(v_high=v_t2, v_end=v_end), False
    a_r = cross(ctx, "a_rise", t, va, vin / 2, "rise", t1)
    a_f = cross(ctx, "a_fall", t, va, vin / 2, "fall", t2)
    m = {"tplh": cross(ctx, "tplh", t, vp, vout / 2, "rise", t1, t2) - a_r,
         "tphl": cross(ctx, "tphl", t, vp, vout / 2, "fall", t2, tstop) - a_f}
    r10 = cross(ctx, "trise", t, vp, 0.1 * vout, "rise", t1, t2)
    r90 = cross(ctx, "trise", t, vp, 0.9 * vout, "rise", r10, t2)
    f90 = cross(ctx, "tfall", t, vp, 0.9 * vout, "fall", t2, tstop)
    f10 = cross(ctx, "tfall", t, vp, 0.1 * vout, "fall", f90, tstop)
    m["trise"], m["tfall"] = r90 - r10, f10 - f90
    for e, (a, b) in (("r", (t1, t2)), ("f", (t2, tstop))):
        # a supply source's current into its + node is positive: a cell draws -i from
        # VCCD / VDDIO and returns +i to VSSIO / VSSD
        for s in ("VCCD", "VDDIO"):
            k = s.lower()
            m[f"ipk_{k}_{e}"] = peak(ctx, f"ipk_{k}_{e}", t, cur[s], a, b, -1.0)
            m[f"q{k}_raw_{e}"] = -(value_at(ctx, f"q{k}_{e}", t, qm[s], b) - value_at(ctx, f"q{k}_{e}", t, qm[s], a))
            if dc is not None:
                m[f"q{k}_{e}"] = m[f"q{k}_raw_{e}"] - dc[f"leak_{k}_{'hi' if e == 'r' else 'lo'}"] * (b - a)
        for s in ("VSSIO", "VSSD"):
            k = s.lower()
            m[f"ipk_{k}_{e}"] = peak(ctx, f"ipk_{k}_{e}", t, cur[s], a, b, 1.0)
        m[f"qin_raw_{e}"] = -(value_at(ctx, f"qin_{e}", t, qi, b) - value_at(ctx, f"qin_{e}", t, qi, a))
        if dc is not None:
            m[f"qin_{e}"] = m[f"qin_raw_{e}"] - dc_charge(ctx, f"qin_{e}", t, va, dc["iin_up" if e == "r" else "iin_dn"],
                                                          a, b)
    if n:
        m["qload_r"] = integ(ctx, "qload_r", t, il, t1, t2)
    for e, (a, b, rail) in (("r", (a_r, t2, vout)), ("f", (a_f, tstop, 0.0))):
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


def run_all(sess, cell, corner, opts, vecs=None, windows=None):
    """Every vector of the cell (or `vecs`); windows {tag: W}: the starting windows
    (the window-doubling check, umbrellapad.char.windows)."""
    t_load = time.process_time()
    sess.load(circuit(cell, corner), f"{cell} hv_timing {corner.name}")
    try:
        cost_note(opts, "load", time.process_time() - t_load, 0, 0)
        out = {"dc": leakage(sess, cell, corner, Ctx(cell, corner.name, "dc"))}
        prev = None
        for tag, tr, n, c in (vecs or vectors(cell)):
            ctx = Ctx(cell, corner.name, tag)
            W = windows[tag] if windows else w_estimate(prev, tr, n, c)
            t_vec, tries = time.process_time(), 0
            for _ in range(MAX_TRIES):
                tries += 1
                m, ok = run_vector(sess, cell, corner, ctx, tr, n, c, W, dc=out["dc"])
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


def options(cell):
    """The receiver's options: Schmitt feedback, pull direction (None, up, down)."""
    sz = slices.load(cell)[2]
    return dict(schmitt=sz.fb_dev is not None, pull=sz.pull)


def thresholds(sess, cell, corner):
    """Input thresholds of a level-shifting receiver: PAD swept by DC steps of
    DV up from 0 to VDDIO and then down (each point starts from the last
    solution, so a hysteresis shows); the PAD voltage where Y crosses VCCD / 2.
    Then the pull: DC current the slice sources into PAD held at 0 V and sinks
    from PAD held at VDDIO; and, on a slice with a pull, a second instance whose
    PAD has only 1 pF (and 1 Tohm), starting at VDDIO / 2: PAD and Y read after
    FLOAT_T."""
    from .receiver import FLOAT_T
    vin, vout = swings(cell, corner)
    pull = options(cell)["pull"]
    extra = []
    if pull:
        pins = pins_of(rc_netlist(cell), cell)
        sz = slices.load(cell)[2]
        m2 = {sz.pins["in"]: "fl", sz.pins["out"]: "yf"}
        m2.update({s: s.lower() for s in SUPPLIES})
        extra = ["X2 " + " ".join(m2[p] for p in pins) + f" {cell}", "CF fl 0 1p", "RF fl 0 1e12",
                 f".ic v(fl)={vin / 2:.6g}"]
    sess.load(circuit(cell, corner, extra), f"{cell} hv_receiver {corner.name}")
    ctx = Ctx(cell, corner.name, "thresholds")
    m = {"vddio": vin, "vccd": vout}
    try:
        for q, a, b, edge in (("vt_rise", 0.0, vin, "rise"), ("vt_fall", vin, 0.0, "fall")):
            sess.solve(f"dc va {a:.6g} {b:.6g} {DV if b > a else -DV:.6g}", q)
            x, y = sess.vec("v(a)"), sess.vec("v(out)")
            sess.clear()
            if edge == "fall":          # crossings want a rising abscissa
                x, y = x[::-1], y[::-1]
                edge = "rise"           # Y rises as PAD rises, read from the low end
            m[q] = cross(ctx, q, x, y, vout / 2, "rise", x[0])
            if q == "vt_rise":
                m["y_low"] = value_at(ctx, "y_low", x, y, 0.0)
                m["y_high"] = value_at(ctx, "y_high", x, y, vin)
        m["hysteresis"] = m["vt_rise"] - m["vt_fall"]
        ctx = Ctx(cell, corner.name, "pull")
        # a source's current into its + node is positive: the slice sources current
        # into PAD held low (the source takes it in) and sinks it from PAD held high
        for k, lvl, sign in (("i_pad_at_0", 0.0, 1.0), ("i_pad_at_vddio", vin, -1.0)):
            set_input(sess, [(0, lvl), (1, lvl)])
            sess.op_leakage(k)      # PAD's DC current: a pull's, or a gate's leakage
            m[k] = ctx.finite(k, sign * float(sess.vec("va#branch")[0]))
            sess.clear()
        if not pull:
            return m
        set_input(sess, [(0, 0.0), (1, 0.0)])
        sess.cmd(f"tran {FLOAT_T / 2000:.9g} {FLOAT_T:.9g} 0 {FLOAT_T / 2000:.9g} uic", "floating")
        t = sess.vec("time")
        m["vfloat"] = value_at(ctx, "vfloat", t, sess.vec("v(fl)"), FLOAT_T)
        m["yfloat"] = value_at(ctx, "yfloat", t, sess.vec("v(yf)"), FLOAT_T)
        sess.clear()
        return m
    finally:
        sess.unload()


@register
class HvTiming:
    name = "hv_timing"

    @staticmethod
    def run(sess, cell, corner, opts):
        return run_all(sess, cell, corner, opts, windows=opts.get("windows", {}).get(cell))


@register
class HvReceiver:
    name = "hv_receiver"

    @staticmethod
    def run(sess, cell, corner, opts):
        return thresholds(sess, cell, corner)


# ---------------------------------------------------------------- verdicts
def follows(m, vout):
    """The vector settled at both rails with positive, finite delays."""
    return bool(m) and 0 < m.get("tplh", -1) and 0 < m.get("tphl", -1) and math.isfinite(m["tplh"])


def proof_tags(cell):
    return [v[0] for v in vectors(cell) if v[0].startswith("proof")]


def verdict(cell, corner, b):
    """(ok, [why], summary) of one 3.3 V slice at one corner from its results."""
    vin, vout = swings(cell, corner)
    bad, said = [], []
    t = b["hv_timing"]
    for tag in proof_tags(cell):
        if not follows(t.get(tag), vout):
            bad.append(f"{tag}: output does not follow input")
    ref = t[proof_tags(cell)[1]]
    said.append(f"tpLH/tpHL {ref['tplh'] * 1e9:.3f}/{ref['tphl'] * 1e9:.3f} ns at {proof_tags(cell)[1][5:]}")
    if "tristate" in b:
        from .tristate import verdict as tverdict
        ok, why = tverdict(b["tristate"])
        bad += why
        if ok:
            said.append("enable / Z / no shoot-through")
    if is_receiver(cell):
        from .receiver import HYST_MIN_FRAC, PULL_MIN, PULL_MAX, FLOAT_T, threshold_ok, pull_ok, at_rail
        m = b["hv_receiver"]
        o = options(cell)
        for q in ("vt_rise", "vt_fall"):
            if not threshold_ok(m[q], vin):
                bad.append(f"{q} {m[q]:.3f} V outside 10-90 % of VDDIO")
        h = m["hysteresis"]
        if o["schmitt"] and h < HYST_MIN_FRAC * vin:
            bad.append(f"hysteresis {h * 1e3:.0f} mV below {HYST_MIN_FRAC * vin * 1e3:.0f} mV")
        if not o["schmitt"] and abs(h) > HYST_MAX_PLAIN:
            bad.append(f"hysteresis {h * 1e3:.0f} mV in a receiver without feedback")
        if not (m["y_low"] < Y_LOW_FRAC * vout and m["y_high"] > Y_HIGH_FRAC * vout):
            bad.append(f"Y {m['y_low']:.3f} / {m['y_high']:.3f} V: not the core swing")
        if o["pull"]:
            i = m["i_pad_at_0"] if o["pull"] == "up" else m["i_pad_at_vddio"]
            rail, yrail = (vin, vout) if o["pull"] == "up" else (0.0, 0.0)
            if not pull_ok(i):
                bad.append(f"pull-{o['pull']} current {i * 1e6:.2f} uA outside {PULL_MIN * 1e6:g}-"
                           f"{PULL_MAX * 1e6:g} uA")
            if not (at_rail(m["vfloat"], rail, vin) and at_rail(m["yfloat"], yrail, vout)):
                bad.append(f"floating pad at {m['vfloat']:.3f} V, Y {m['yfloat']:.3f} V after "
                           f"{FLOAT_T * 1e6:g} us (pull-{o['pull']})")
            said.append(f"pull-{o['pull']} {i * 1e6:.1f} uA")
        said.append(f"thresholds {m['vt_rise']:.3f} / {m['vt_fall']:.3f} V")
    return not bad, bad, "; ".join(said)


def waveforms(sess, cell, corner, vecs):
    """{tag: (t, v(out), current drawn from the output's supply)} of vectors
    [(tag, tr, n, c, W)] (the datasheet's plots; W from the accepted window)."""
    vin, vout = swings(cell, corner)
    sup = "VCCD" if is_receiver(cell) else "VDDIO"
    sess.load(circuit(cell, corner), f"{cell} waveforms {corner.name}")
    out = {}
    try:
        for tag, tr, n, c, W in vecs:
            t1 = max(0.1e-9, tr)
            t2, tstop = t1 + W, t1 + 2 * W
            ramp = tr / 0.8
            set_input(sess, [(0, 0), (t1, 0), (t1 + ramp, vin), (t2, vin), (t2 + ramp, 0), (tstop, 0)])
            sess.cmd(f"alter cl c={max(c, 1e-21):.9g}")
            sess.cmd(f"alter rl r={1e-3 if n else 1e12:.9g}")
            sess.cmd(f"alter fl gain={max(n, 1) - 1:.9g}")
            sess.tran(tstop / 1000, tstop, W / TMAX_DIV, tag)
            out[tag] = (sess.vec("time"), sess.vec("v(out)"), -sess.vec(_isrc(sup)))
            sess.clear()
    finally:
        sess.unload()
    return out
