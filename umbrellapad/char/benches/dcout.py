"""DC output bench of the pad drivers (the datasheet's first table):

  VOH at IOH and VOL at IOL: the output driven high (low) while a current
      source draws IOH from (pushes IOL into) PAD, for each of IOUT;
  I at the LVCMOS levels: PAD forced to VDD - VLIMIT with the output high
      (the current it sources) and to VLIMIT with the output low (it sinks);
  C(PAD): the output's small-signal capacitance, output held low, PAD at
      0 V through a 1 mohm source, from an AC run at F_AC (Im(Y) / 2 pi f).
A tri-state driver is measured enabled."""
import math

from ..results import rc_netlist  # noqa: F401 (the circuit reads it)
from ..measure import Ctx
from .registry import register
from . import timing

IOUT = (2e-3, 4e-3, 8e-3)
VLIMIT = 0.45              # JEDEC LVCMOS 1.8 V: VOH >= VDD - 0.45 V, VOL <= 0.45 V
F_AC = 100e6


def run(sess, cell, corner):
    V = corner.vdd
    extra = ["IL pad 0 DC 0", "VF pf 0 DC 0 AC 1", "RF pad pf 1e12"]
    sess.load(timing.circuit(cell, corner, "fet", extra=extra), f"{cell} dcout {corner.name}")
    ctx = Ctx(cell, corner.name, "dcout")
    m = {"vdd": V}
    try:
        for lvl, tag, sign in ((V, "voh", 1.0), (0.0, "vol", -1.0)):
            timing.set_input(sess, [(0, lvl), (1, lvl)])
            for i in IOUT:
                sess.cmd(f"alter il dc={sign * i:.9g}")
                sess.op(f"{tag} at {i * 1e3:g} mA")
                m[f"{tag}_{i * 1e3:g}mA"] = ctx.finite(f"{tag}_{i * 1e3:g}mA", float(sess.vec("v(pad)")[0]))
                sess.clear()
            sess.cmd("alter il dc=0")
            # PAD forced to the LVCMOS level: the current the driver holds it with
            force = V - VLIMIT if lvl else VLIMIT
            sess.cmd("alter rf r=1e-3")
            sess.cmd(f"alter vf dc={force:.9g}")
            sess.op(f"{tag} forced")
            # i(vf) flows into vf's + node from pad: the current the driver sources into PAD
            m[f"i_{tag}_limit"] = ctx.finite(f"i_{tag}_limit", sign * float(sess.vec("vf#branch")[0]))
            sess.clear()
            sess.cmd("alter vf dc=0")
            if tag == "vol":
                sess.cmd(f"ac lin 1 {F_AC:.9g} {F_AC:.9g}")
                y = sess.vec("vf#branch")[0]
                m["c_pad"] = ctx.finite("c_pad", abs(y.imag) / (2 * math.pi * F_AC))
                sess.clear()
            sess.cmd("alter rf r=1e12")
        return m
    finally:
        sess.unload()


def check(m, vdd):
    """What one corner's DC output results must satisfy; [] or the problems, each
    naming the quantity: VOH falls and VOL rises with the load current (a weak
    driver may not hold a level inside the rails at all: the datasheet's "not
    held"), the currents at the LVCMOS levels and C(PAD) positive, and the two
    measurements agree: VOH at IOH is at or above VDD - VLIMIT exactly when the
    current at that level is at least IOH (VOL likewise), since the output's I-V
    is monotonic."""
    errs = []
    io = sorted(IOUT)
    for tag, sign in (("voh", -1), ("vol", 1)):
        v = [m[f"{tag}_{i * 1e3:g}mA"] for i in io]
        for a, b, ia, ib in zip(v, v[1:], io, io[1:]):
            if not sign * (b - a) > 0:
                errs.append(f"{tag}: {b:.4f} V at {ib * 1e3:g} mA not {'below' if sign < 0 else 'above'} "
                            f"{a:.4f} V at {ia * 1e3:g} mA")
        lim = m[f"i_{tag}_limit"]
        if not lim > 0:
            errs.append(f"i_{tag}_limit: {lim:.4g} A not positive")
        for i, x in zip(io, v):
            held = x >= vdd - VLIMIT if tag == "voh" else x <= VLIMIT
            if held != (lim >= i):
                errs.append(f"{tag}: {x:.4f} V at {i * 1e3:g} mA {'meets' if held else 'misses'} the LVCMOS level "
                            f"but i_{tag}_limit is {lim * 1e3:.3f} mA")
    if not m["c_pad"] > 0:
        errs.append(f"c_pad: {m['c_pad']:.4g} F not positive")
    return errs


@register
class DcOut:
    name = "dcout"

    @staticmethod
    def run(sess, cell, corner, opts):
        return run(sess, cell, corner)
