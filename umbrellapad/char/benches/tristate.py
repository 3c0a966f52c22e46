"""Tri-state benches (R+C-extracted netlist).

tristate : function when enabled, high impedance when disabled, and no
           shoot-through while the enable switches.  PAD carries 0.2 pF and a
           10 kohm pull to VDD/2, so a disabled output settles at VDD/2 (time
           constant 2 ns) whatever A does; an enabled one is driven to the
           rail.  Sequence (ns): 0 OE=1 A=0 | 5 A rises | 10 OE falls (A=1) |
           15 A falls (disabled) | 25 OE rises (A=0) | 30 OE falls | 35 A rises
           (disabled) | 45 OE rises (A=1) | 55 end.  The output pull-up and
           pull-down share one gate node (n3); while only OE switches, n3 must
           stay within 0.1 V of its rail, so the two are never on together.
enable   : the OE -> PAD arcs.
  three_state_enable : PAD held at the opposite rail by a 10 kohm pull while
           disabled; OE rises; delay OE 50 % -> PAD 50 %, transition 10-90 %,
           on the OE transition x load grid (A = 1: rising, A = 0: falling).
  three_state_disable: a property of the driver, not of a test load: PAD is
           held at VDD/2 by an ideal source (which takes the place of any
           load), the enabled driver sources (A = 1) or sinks (A = 0) current
           into it; OE falls; delay = OE 50 % -> the driver's PAD current
           down to 10 % of its enabled value; transition = its fall from 90 %
           to 10 % of that value.  Indexed by the OE transition only.
           cell_fall / fall_transition: 1 -> Z (the driver had held PAD high);
           cell_rise / rise_transition: 0 -> Z.
The 3.3 V tri-state driver (level-shifted A and OE) runs the same benches at
the 3.3 V corners: A and OE swing VCCD, PAD swings VDDIO (every level, pull
and threshold of PAD above is then of VDDIO), each supply its own source.
The disable window doubles (up to MAX_TRIES times) until the driver's current
has fallen below 1 % of its enabled value: the 3.3 V enable pfet turns off
as the enable latch's weak pull-up charges its gates."""
from ... import slices
from ..results import rc_netlist, pins_of
from ..measure import Ctx, cross, integ, peak, value_at
from .registry import register
from .timing import settled
from .. import grids

T_EN, T_DIS = 2e-9, 12e-9
RPULL = 10e3
MAX_TRIES = 6
# the function bench's verdict (V): an enabled output within V_DRIVEN of its rail,
# a disabled one within V_Z of VDD/2 (where the pull holds it), the output stage's
# shared gate n3 within V_GATE of its rail while only OE switches
V_DRIVEN = 0.1
V_Z = 0.05
V_GATE = 0.1
# the disable arc: the enabled driver carries more than I_ON_MIN into PAD at VDD/2,
# and the window ends once its current is below I_OFF_FRAC of that
I_ON_MIN = 1e-4
I_OFF_FRAC = 0.01


def floats(v, vdd):
    """A disabled output within V_Z of VDD/2 (where the bench's pull holds it)."""
    return abs(v - vdd / 2) <= V_Z


def carries(on):
    """The enabled driver carries more than I_ON_MIN into PAD held at VDD/2."""
    return on > I_ON_MIN


def decayed(off, on):
    """The disabled driver's current below I_OFF_FRAC of its enabled current."""
    return off < I_OFF_FRAC * on


def _slice(cell):
    """The tri-state slice whose pins a cell has: itself, or a 3.3 V pad cell's slice
    (the pad cell characterized on its own netlist, iocells.char_names)."""
    from ..results import slice_of
    return slice_of(cell)


def _hv(cell):
    return slices.is_hv(_slice(cell))


def _conn(cell):
    sz = slices.load(_slice(cell))[2]
    m = {sz.pins["in"]: "a", sz.pins["en"]: "oe", sz.pins["out"]: "pad"}
    if _hv(cell):
        m.update(VDDIO="vdd", VSSIO="vss", VCCD="vccd", VSSD="vssd")
    else:
        m.update(VDD="vdd", VSS="vss")
    return m


def levels(cell, corner):
    """(input swing of A and OE, PAD swing)."""
    return (corner.vdd, corner.vddio) if _hv(cell) else (corner.vdd, corner.vdd)


def _pwl(pts):
    return "[ " + " ".join(f"{t:.12g} {v:.12g}" for t, v in pts) + " ]"


def _base(cell, corner, extra):
    from ... import corners as C
    net = rc_netlist(cell)
    pins = pins_of(net, cell)
    m = _conn(cell)
    if _hv(cell):
        # VDDC / VSSC: the output's supply (VDDIO / VSSIO); the core supply apart
        # a 3.3 V pad cell holds its pad clamp's 11 V diodes beside the slice
        sup = C.model_lines(corner, "hv" if _slice(cell) == cell else "hvpad") + [
            grids.OPTIONS["pad_out"], f".include {net}",
                                             f"VDDC vdd 0 {corner.vddio}", "VSSC vss 0 0",
                                             f"VCCD vccd 0 {corner.vdd}", "VSSD vssd 0 0"]
    else:
        sup = C.model_lines(corner) + [grids.OPTIONS["pad_out"], f".include {net}",
                                       f"VDDC vdd 0 {corner.vdd}", "VSSC vss 0 0"]
    return "\n".join([f"* tri-state bench {cell} {corner.name}"] + sup + [
        "VA a 0 PWL(0 0 1 0)", "VOE oe 0 PWL(0 0 1 0)",
        "X1 " + " ".join(m[p] for p in pins) + f" {cell}"] + extra + [".end"])


def function(sess, cell, corner):
    Vi, V = levels(cell, corner)
    n = 1e-9
    tr = 0.1e-9
    a = [(0, 0), (5 * n, 0), (5 * n + tr, Vi), (15 * n, Vi), (15 * n + tr, 0), (35 * n, 0), (35 * n + tr, Vi)]
    oe = [(0, Vi), (10 * n, Vi), (10 * n + tr, 0), (25 * n, 0), (25 * n + tr, Vi), (30 * n, Vi), (30 * n + tr, 0),
          (45 * n, 0), (45 * n + tr, Vi)]
    sess.load(_base(cell, corner, [f"VH half 0 {V / 2}", "CL pad 0 0.2p", f"RP pad half {RPULL:g}"]),
              f"{cell} tristate {corner.name}")
    try:
        sess.cmd(f"alter @va[pwl] = {_pwl(a)}")
        sess.cmd(f"alter @voe[pwl] = {_pwl(oe)}")
        sess.tran(1e-11, 55 * n, 0.5 * n, "tristate")
        t, vp, g = sess.vec("time"), sess.vec("v(pad)"), sess.vec("v(x1.n3)")
        iss, ioe = sess.vec("vssc#branch"), sess.vec("voe#branch")
        ctx = Ctx(cell, corner.name, "tristate")
        m = {}
        for k, at in (("v_en_lo", 4.9), ("v_en_hi", 9.9), ("v_z1", 24.9), ("v_en_lo2", 29.9), ("v_z2", 44.9),
                      ("v_en_hi2", 54.9)):
            m[k] = value_at(ctx, k, t, vp, at * n)
        for k, (a_, b_) in (("iss_dis", (10, 15)), ("iss_drive", (25, 30)), ("iss_st", (45, 50))):
            m[k] = peak(ctx, k, t, iss, a_ * n, b_ * n)
        m["g_hi_max"] = peak(ctx, "g_hi_max", t, g, 10 * n, 15 * n)
        m["g_lo_min"] = -peak(ctx, "g_lo_min", t, g, 25 * n, 30 * n, -1.0)
        m["g_hi_max2"] = peak(ctx, "g_hi_max2", t, g, 45 * n, 50 * n)
        m["q_oe"] = integ(ctx, "q_oe", t, ioe, 25 * n, 30 * n)
        m["vdd"] = V
        return m
    finally:
        sess.unload()


def verdict(m):
    """(ok, reasons); a measure the verdict needs that is missing is a reason, not a crash."""
    try:
        return _verdict_(m)
    except (KeyError, TypeError) as e:
        return False, [f"missing measurement {e}"]


def _verdict_(m):
    """(ok, reasons) of the function bench."""
    vdd = m["vdd"]
    bad = []
    if not (m["v_en_lo"] < V_DRIVEN and m["v_en_lo2"] < V_DRIVEN):
        bad.append("enabled output not low for A=0")
    if not (m["v_en_hi"] > vdd - V_DRIVEN and m["v_en_hi2"] > vdd - V_DRIVEN):
        bad.append("enabled output not high for A=1")
    for k in ("v_z1", "v_z2"):
        if not floats(m[k], vdd):
            bad.append(f"disabled output not high impedance ({k} = {m[k]:.3f} V)")
    for k in ("g_hi_max", "g_hi_max2"):
        if m[k] > V_GATE:
            bad.append(f"shoot-through risk: output gate n3 rose to {m[k]:.3f} V while OE switched")
    if m["g_lo_min"] < vdd - V_GATE:
        bad.append(f"shoot-through risk: output gate n3 fell to {m['g_lo_min']:.3f} V while OE switched")
    return not bad, bad


def enable(sess, cell, corner):
    """The OE -> PAD arcs (module docstring)."""
    Vi, V = levels(cell, corner)
    out = {}
    g = grids.ENABLE
    # three_state_enable: pull to the opposite rail, load C
    sess.load(_base(cell, corner, ["VPL pl 0 0", f"RP pad pl {RPULL:g}", "CL pad 0 1e-15"]),
              f"{cell} enable {corner.name}")
    try:
        final = {}
        for sense, va, vpl in (("r", V, 0.0), ("f", 0.0, V)):
            # the enabled driver's level against the pull (DC): what PAD settles to
            sess.cmd(f"alter @va[pwl] = {_pwl([(0, va), (1, va)])}")
            sess.cmd(f"alter @vpl[dc]={vpl}")
            sess.cmd(f"alter @voe[pwl] = {_pwl([(0, Vi), (1, Vi)])}")
            sess.op(f"en_{sense}_dc")
            final[sense] = float(sess.vec("v(pad)")[0])
            sess.clear()
        for i, tr in enumerate(g["tr"]):
            for j, c in enumerate(g["c"]):
                for sense, va, vpl in (("r", V, 0.0), ("f", 0.0, V)):
                    tag = f"en{i}_{j}_{sense}"
                    ctx = Ctx(cell, corner.name, tag)
                    W = 2e-9 + 2 * tr + c * 2e3
                    for _ in range(MAX_TRIES):
                        sess.cmd(f"alter @va[pwl] = {_pwl([(0, va), (1, va)])}")
                        sess.cmd(f"alter @vpl[dc]={vpl}")
                        sess.cmd(f"alter cl c={c:.9g}")
                        t1 = T_EN
                        sess.cmd(f"alter @voe[pwl] = {_pwl([(0, 0), (t1, 0), (t1 + tr / 0.8, Vi), (t1 + W, Vi)])}")
                        sess.tran((t1 + W) / 1000, t1 + W, W / 25, tag)
                        t, vp, vo = sess.vec("time"), sess.vec("v(pad)"), sess.vec("v(oe)")
                        sess.clear()
                        start = value_at(ctx, "v_start", t, vp, t1)
                        if not settled(start, vpl, V):
                            ctx.fail("v_start", f"PAD at {start:.4g} V before OE rises (pull holds {vpl:g} V)")
                        end = value_at(ctx, "v_end", t, vp, t1 + W)
                        # settled: within 1 % of VDD of the level the driver holds against the pull
                        if settled(end, final[sense], V):
                            break
                        W *= 2
                    else:
                        ctx.fail("settle", f"PAD at {end:.4g} V after a {W * 1e9:.3g} ns window "
                                 f"(driver holds {final[sense]:.4g} V)")
                    edge = "rise" if sense == "r" else "fall"
                    o50 = cross(ctx, "oe50", t, vo, Vi / 2, "rise", t1)
                    p50 = cross(ctx, "enable", t, vp, V / 2, edge, t1)
                    lo, hi = (0.1 * V, 0.9 * V) if sense == "r" else (0.9 * V, 0.1 * V)
                    a_ = cross(ctx, "slew", t, vp, lo, edge, t1)
                    b_ = cross(ctx, "slew", t, vp, hi, edge, a_)
                    out[tag] = dict(delay=p50 - o50, slew=b_ - a_, W=W, v_hold=final[sense])
    finally:
        sess.unload()
    # three_state_disable: PAD held at VDD/2 by a source; the driver's current decays
    sess.load(_base(cell, corner, [f"VPR pad 0 {V / 2}"]), f"{cell} disable {corner.name}")
    try:
        for i, tr in enumerate(g["tr"]):
            for sense, va in (("f", V), ("r", 0.0)):        # f: 1 -> Z, r: 0 -> Z
                tag = f"dis{i}_{sense}"
                ctx = Ctx(cell, corner.name, tag)
                t2 = T_EN
                W = 2e-9 + 2 * tr
                for _ in range(MAX_TRIES):
                    sess.cmd(f"alter @va[pwl] = {_pwl([(0, va), (1, va)])}")
                    sess.cmd(f"alter @voe[pwl] = {_pwl([(0, Vi), (t2, Vi), (t2 + tr / 0.8, 0), (t2 + W, 0)])}")
                    sess.tran((t2 + W) / 1000, t2 + W, W / 50, tag)
                    t, vo, ip = sess.vec("time"), sess.vec("v(oe)"), sess.vec("vpr#branch")
                    sess.clear()
                    on = abs(value_at(ctx, "i_on", t, ip, t2))
                    off = abs(value_at(ctx, "i_off", t, ip, t2 + W))
                    if not carries(on):
                        ctx.fail("i_on", f"enabled driver carries only {on * 1e3:.4g} mA into PAD at VDD/2")
                    if decayed(off, on):
                        break
                    W *= 2
                else:
                    ctx.fail("i_off", f"PAD current {off * 1e3:.4g} mA after {W / 2 * 1e9:.3g} ns, "
                             f"not below 1 % of the enabled {on * 1e3:.4g} mA")
                mag = abs(ip)
                o50 = cross(ctx, "oe50", t, vo, Vi / 2, "fall", t2)
                i90 = cross(ctx, "disable", t, mag, 0.9 * on, "fall", t2)
                i10 = cross(ctx, "disable", t, mag, 0.1 * on, "fall", i90)
                out[tag] = dict(delay=i10 - o50, slew=i10 - i90, i_on=on)
    finally:
        sess.unload()
    return out


def enable_tables(res):
    """{(quantity, sense): rows} from an enable-bench result: ('en'|'slew', 'r'|'f')
    on the OE transition x load grid, ('dis'|'dslew', 'r'|'f') per OE transition."""
    g = grids.ENABLE
    t = {}
    for s in ("r", "f"):
        t[("en", s)] = [[res[f"en{i}_{j}_{s}"]["delay"] for j in range(len(g["c"]))] for i in range(len(g["tr"]))]
        t[("slew", s)] = [[res[f"en{i}_{j}_{s}"]["slew"] for j in range(len(g["c"]))] for i in range(len(g["tr"]))]
        t[("dis", s)] = [res[f"dis{i}_{s}"]["delay"] for i in range(len(g["tr"]))]
        t[("dslew", s)] = [res[f"dis{i}_{s}"]["slew"] for i in range(len(g["tr"]))]
    return t


@register
class Tristate:
    name = "tristate"

    @staticmethod
    def run(sess, cell, corner, opts):
        return function(sess, cell, corner)


@register
class Enable:
    name = "enable"

    @staticmethod
    def run(sess, cell, corner, opts):
        return enable(sess, cell, corner)
