"""The check's own benches: ngspice decks written here, run as their own `ngspice -b`
processes, measured by ngspice's `.meas` (control-mode `meas`) and `op` results --
nothing of the characterization's bench, session or measure code.

What is simulated for a cell follows what its Liberty entry claims (claims.read) and its
R+C-extracted netlist (the layout as extracted):

  leakage   every input at each level the `when` conditions name (an enabling pin at its
            enabling level otherwise), gmin = abstol = 1e-18: the DC current drawn from each
            power pg_pin, and from each input source;
  arcs      each combinational arc at SAMPLES of its table (input transition x load, the
            table's own index values): the input rises at T0 and falls W later (a linear
            ramp over transition / 0.8: 10-90 % = the index), the output loaded by the index
            capacitance; meas: 50 % -> 50 % delays, 10-90 % transitions, the charge from
            each powered supply over each edge's window W (charge meters), the output
            before and after; a window in which the output is not within SETTLE_ARC of its
            rail is doubled;
  input C   each input pin with a capacitance: a 50 ps step up and down (the others at
            their enabling level, outputs on their lightest load, each output starting
            from its operating point with the logic vectors' weak bias to half its swing,
            released before the first edge): the charge into the pin over each window,
            less the pin's static current (op) over it, / its swing;
            a pin without an arc (a pad clamp's, a bond pad's PAD): small-signal (ac) at half
            its swing;
  enable    three_state_enable at SAMPLES of its table: the output pulled by 10 kohm to the
            opposite rail, the enable ramps on; OE 50 % -> out 50 %, 10-90 %;
  disable   three_state_disable at each index: the output held at half its swing by a
            source; the enable ramps off; OE 50 % -> the output current down to 10 % of its
            enabled value, and its fall 90 -> 10 %;
  logic     every vector of the inputs at their rails (0/1 on each input, all combinations),
            each output biased by RFB (100 kohm) to half its swing: the operating point's
            output voltage (a driven output stays near its rail, a high-impedance one sits
            at the bias), for the `function` / `three_state` comparison (compare.py).

Results are plain data (sims[cell] = {...}, in the Liberty's units), keyed by the index
values they were simulated at, with the digest of what made them (deck text, netlist) so
that runs on other copies of the same library share them."""
import hashlib
import os
import re
import subprocess
import time

from .. import ROOT
from .. import corners as C
from ..char.results import rc_netlist, pins_of
from .. import tools

OPTIONS = ".options method=gear reltol=1e-5 trtol=1"
T0 = 0.5e-9                # first input edge
SETTLE = 0.005             # an output within 0.5 % of its swing of where it settles (input C, enable arcs)
# the arcs' windows: the output within 1e-4 of its swing of the rail at the end of each edge's
# window; what it lacks at the end of the rising window the driver still charges in the
# falling one (C x V x the shortfall: at 0.5 % and 10 pF at 3 V, 0.45 pJ, a quarter of
# the falling edge's internal energy; at 1e-4, 0.5 %)
SETTLE_ARC = 1e-4
MAX_DOUBLINGS = 4
STEP_IN = 50e-12           # the input-capacitance step (10-90 %)
RPULL = 10e3               # enable arcs: the pull to the opposite rail
F_AC = 100e6               # small-signal capacitance frequency
QMETER = 1e-10             # charge meter capacitor (F): its volts x QMETER = coulombs
# the weak bias of each output to half its swing (a conductance 1/RFB times the control
# v(fbc), 0 or 1: exactly nothing while off): 100 kohm against a driver's or a receiver's
# output resistance of at most a few kohm (a driven output within a few % of its rail) and
# an off output's leakage of nA (a high-impedance output within 1 mV of the bias).  On for
# the logic vectors; on at the input-capacitance runs' operating point and off before their
# first edge (a high-impedance output starts at half its swing, not wherever the leakage
# of a floating node puts it: a tri-state's OE charge depends on where PAD starts, 5 %
# between PAD at half VDD and PAD floating); off for everything else.
RFB = 1e5
MAX_LOGIC_INPUTS = 6       # 64 vectors
# the leakage operating points: gmin and abstol 1e-18 (a junction's shunt and the current
# tolerance far below any leakage judged), 1000 Newton steps, in a deck of their own and
# without the outputs' bias element (an operating point after them starts from their last
# solution, from which Newton, gmin and source stepping can all fail: the 3.3 V tri-state
# slice's first arc at tt_025C_1v80_3v30 fell to ngspice's transient operating point and
# did not end in 30 min; with the bias element present, if off, its disabled state did not
# converge at 1000 Newton steps either)
LEAK_GMIN, LEAK_ABSTOL, LEAK_ITL1 = 1e-18, 1e-18, 1000
WORK = os.path.join(ROOT, "build", "libcheck", "runs")


class SimError(Exception):
    """A measurement that failed: names cell, corner, vector and quantity."""


def samples(n1, n2):
    """Index pairs of a table n1 x n2 sampled: the fast corner's second load, the middle,
    the slow corner's next-to-last load (distinct pairs, in range)."""
    if n2 is None:
        return sorted({(0, None), (n1 // 2, None)})
    pts = [(0, min(1, n2 - 1)), (n1 // 2, n2 // 2), (n1 - 1, max(0, n2 - 2))]
    return sorted(set(pts))


def enable_samples(n1, n2):
    """The enable arcs at the two faster input transitions (at a slow enable edge the
    delay is near zero or negative, where a relative comparison says nothing)."""
    return sorted({(0, min(1, n2 - 1)), (min(1, n1 - 1), min(2, n2 - 1))})


# --------------------------------------------------------------------- the cell's set-up
def model_set(netlist, hv):
    txt = open(netlist).read()
    devs = set(re.findall(r"sky130_fd_pr__(\w+)", txt))
    known = {"nfet_01v8", "pfet_01v8", "nfet_g5v0d10v5", "pfet_g5v0d10v5", "diode_pd2nw_05v5", "diode_pw2nd_05v5",
             "diode_pd2nw_11v0", "diode_pw2nd_11v0", "res_generic_po"}
    if not devs:
        return None                 # no devices (a bond pad, a frame slice): no models
    if devs - known:
        raise SimError(f"{netlist}: devices the check has no models for: {', '.join(sorted(devs - known))}")
    if hv:
        if "res_generic_po" in devs or devs & {"diode_pd2nw_05v5", "diode_pw2nd_05v5"}:
            raise SimError(f"{netlist}: 1.8 V diodes or poly resistors in a 3.3 V cell (no model set)")
        return "hvpad" if devs & {"diode_pd2nw_11v0", "diode_pw2nd_11v0"} else "hv"
    if devs & {"nfet_g5v0d10v5", "pfet_g5v0d10v5", "diode_pd2nw_11v0", "diode_pw2nd_11v0"}:
        raise SimError(f"{netlist}: 3.3 V devices in a 1.8 V cell")
    return "pad" if devs & {"diode_pd2nw_05v5", "diode_pw2nd_05v5", "res_generic_po"} else "fet"


def powered(netlist, cell, pg):
    """The pg pins with volts > 0 that a device terminal of the netlist touches (the
    supplies whose energy is the cell's; one that only passes through is not)."""
    from ..cdl import joined_lines
    touched = set()
    with open(netlist) as f:
        joined = joined_lines(f.read().splitlines())
    for ln in joined:
        w = ln.split()
        if w and w[0][0] in "Xx" and any("sky130_fd_pr__" in x for x in w):
            for node in w[1:5]:
                touched.add(node.split(".")[0])
    return sorted(p for p, (_, v) in pg.items() if v > 0 and p in touched)


def enable_pins(claim):
    """{output: its enable pin} of every three-state output (its three_state a single pin or
    its negation: "!OE" -> OE)."""
    out = {}
    for o, d in claim["outputs"].items():
        ts = d.get("three_state")
        if ts:
            m = re.fullmatch(r"\s*(!?)\s*(\w+)\s*", ts)
            if not m:
                raise SimError(f"pin {o}: three_state {ts!r}: the check reads a single pin or its negation")
            out[o] = m.group(2)
    return out


def enabling_levels(cl, logic):
    """{enable pin: level} that enables every three-state output, as the simulation shows
    it (the logic vectors): the level at which the output is driven (0 or 1) at every
    vector, the other leaving it at the bias (Z) -- not read from the three_state
    expression, which the comparison holds to the same vectors."""
    from .compare import level
    out = {}
    for o, e in sorted(enable_pins(cl.claim).items()):
        sw = cl.swing(o)
        got = {x: {level(m["out"][o], sw) for m in logic if m["in"][e] == x} for x in (0, 1)}
        on = [x for x in (0, 1) if got[x] <= {"0", "1"} and got[1 - x] == {"Z"}]
        if len(on) != 1:
            raise SimError(f"{cl.cell} at {cl.corner.name}: pin {o}: three_state {cl.claim['outputs'][o]['three_state']!r}: "
                           f"no level of {e} drives {o} while the other leaves it high-impedance (simulated levels: "
                           f"{e}=0 {sorted(got[0])}, {e}=1 {sorted(got[1])})")
        out[e] = on[0]
    return out


def when_levels(when):
    """{pin: 0/1} of a `when` that is a conjunction of pins and negated pins."""
    out = {}
    for term in re.split(r"[&*]|\s+and\s+", when or ""):
        term = term.strip()
        if not term:
            continue
        m = re.fullmatch(r"(!?)\s*(\w+)", term)
        if not m:
            raise SimError(f"when {when!r}: the check reads conjunctions of pins")
        out[m.group(2)] = 0 if m.group(1) else 1
    return out


def netlist_of(cell, claim):
    """The R+C-extracted netlist; a cell without timing arcs whose layout has no R+C
    extraction (a supply pad, a filler, a corner) is read from its LVS extraction (devices
    only: enough for its DC entries)."""
    rc = os.path.join(ROOT, "build", "cells", cell, "rc", f"{cell}_rc.spice")
    if os.path.exists(rc) or claim["arcs"]:
        return rc_netlist(cell)
    for p in (os.path.join(ROOT, "build", "cells", cell, f"{cell}_lvs.spice"),
              os.path.join(ROOT, "build", "iocheck", f"{cell}_lvs.spice")):
        if os.path.exists(p):
            return p
    raise SimError(f"{cell}: no extracted netlist (build/cells/{cell}/rc/{cell}_rc.spice or its LVS "
                   "extraction): run the check first")


class Cell:
    """A cell's bench set-up at a corner: its netlist, supplies, pins and levels."""

    def __init__(self, cell, claim, corner, netlist=None):
        self.cell, self.claim, self.corner = cell, claim, corner
        self.netlist = netlist or netlist_of(cell, claim)
        self.pins = pins_of(self.netlist, cell)
        self.pg = claim["pg"]
        sig = set(claim["inputs"]) | set(claim["outputs"])
        odd = [p for p in self.pins if p not in sig and p not in self.pg]
        if odd:
            raise SimError(f"{cell}: netlist pins {odd} are neither pins nor pg_pins of its Liberty entry")
        miss = [p for p in list(sig) + list(self.pg) if p not in self.pins]
        if miss:
            raise SimError(f"{cell}: Liberty pins {miss} are not pins of {os.path.relpath(self.netlist, ROOT)}")
        self.models = model_set(self.netlist, corner.hv)
        self.powered = powered(self.netlist, cell, self.pg)
        self.en = {}            # {enable pin: enabling level}: enabling_levels, once simulated

    def swing(self, pin):
        """The volts of a signal pin's related power pin."""
        d = self.claim["inputs"].get(pin) or self.claim["outputs"].get(pin)
        pw = d.get("power")
        if pw is None and not self.pg and self.models is None:
            return 0.0          # a pin of a cell with no supply and no device (a bond pad)
        if pw not in self.pg:
            raise SimError(f"{self.cell}: pin {pin}: related_power_pin {pw!r} is not a pg_pin")
        return self.pg[pw][1]

    def head(self, what, extra=(), bias=True):
        """Deck lines up to the cell instance: models, supplies, input sources (PWL,
        held at 0), output nodes (with the bias element, RFB, unless bias is False);
        `extra`: the bench's own elements."""
        L = [f"* umbrellapad libcheck {self.cell} {self.corner.name} {what}"]
        L += C.model_lines(self.corner, self.models) if self.models else []
        if re.search(r"\bVSUBS\b", open(self.netlist).read()):
            # Magic's substrate node inside the subcircuit (a bond pad's plate): the ground
            L += [".global VSUBS", "VSUBS_GND VSUBS 0 0"]
        L += [OPTIONS, f".include {self.netlist}"]
        for p, (_, v) in sorted(self.pg.items()):
            L.append(f"VPG_{p} pg_{p.lower()} 0 {v:.6g}")
        for p in sorted(self.claim["inputs"]):
            L.append(f"VIN_{p} in_{p.lower()} 0 PWL(0 0 1 0)")
        for p in sorted(self.claim["outputs"]):
            L.append(f"CL_{p} out_{p.lower()} 0 1e-15")
            if bias:
                L += [f"VFB_{p} fb_{p.lower()} 0 {self.swing(p) / 2:.6g}",
                      f"BFB_{p} out_{p.lower()} fb_{p.lower()} I = v(fbc) * (v(out_{p.lower()}) - v(fb_{p.lower()})) "
                      f"/ {RFB:g}"]
        if bias and self.claim["outputs"]:
            L.append("VFBC fbc 0 PWL(0 0 1 0)")
        L.append("X1 " + " ".join(self.node(p) for p in self.pins) + f" {self.cell}")
        # charge meters: the simulator integrates each powered supply's and each input's
        # current into a capacitor (shorted at the operating point, released at 1 ps);
        # ngspice's `meas integ` is a trapezoid over the saved points, 0.2 % off a
        # supply's charge at 10 pF, as much as the internal energy there
        meters = [(f"pg_{p.lower()}", f"VPG_{p}") for p in self.powered]
        meters += [(f"in_{p.lower()}", f"VIN_{p}") for p in sorted(self.claim["inputs"])]
        for name, src in meters:
            L += [f"FQ_{name} 0 q_{name} {src} 1", f"CQ_{name} q_{name} 0 {QMETER:g}",
                  f"SQ_{name} q_{name} 0 qrst 0 lc_qsw"]
        if meters:
            L += ["VQRST qrst 0 PWL(0 1 1e-12 1 2e-12 0)", ".model lc_qsw sw vt=0.5 vh=0.1 ron=1e-3 roff=1e18"]
        return L + list(extra)

    def node(self, p):
        if p in self.pg:
            return f"pg_{p.lower()}"
        return f"in_{p.lower()}" if p in self.claim["inputs"] else f"out_{p.lower()}"

    def hold(self, levels):
        """alter lines holding every input at a DC level: `levels` {pin: 0/1}, an enabling
        pin at its enabling level, any other at 0."""
        out = []
        for p in sorted(self.claim["inputs"]):
            lv = levels.get(p, self.en.get(p, 0)) * self.swing(p)
            out.append(f"alter @vin_{p.lower()}[pwl] = [ 0 {lv:.6g} 1 {lv:.6g} ]")
        return out


# --------------------------------------------------------------------- running decks
def run_deck(text, tag):
    """Run one deck in its own ngspice; {name: value} of every `name = value` line it
    printed (meas results and printed vectors), and the log."""
    os.makedirs(WORK, exist_ok=True)
    tools.spiceinit(WORK)
    h = hashlib.sha256(text.encode()).hexdigest()[:16]
    p = os.path.join(WORK, f"{tag}_{h}.cir")
    with open(p, "w") as f:
        f.write(text)
    r = subprocess.run(["ngspice", "-b", os.path.basename(p)], cwd=WORK, capture_output=True, text=True,
                       timeout=1800)
    log = r.stdout + r.stderr
    with open(p[:-4] + ".log", "w") as f:
        f.write(log)
    vals = {}
    for ln in log.splitlines():
        m = re.match(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:e[-+]?\d+)?)", ln.strip(), re.I)
        if m:
            vals[m.group(1).lower()] = float(m.group(2))
    return vals, log, p


def _need(vals, names, where, log, path):
    miss = [n for n in names if n not in vals]
    if miss:
        errs = [ln.strip() for ln in log.splitlines() if re.search(r"(?i)error|fail|out of interval", ln)][:4]
        raise SimError(f"{where}: no result for {', '.join(miss)} (ngspice: {' | '.join(errs) or 'nothing said'}; "
                       f"deck {os.path.relpath(path, ROOT)})")


def _pwl(pts):
    return "[ " + " ".join(f"{t:.12g} {v:.12g}" for t, v in pts) + " ]"


def _tran(stop, npts=500):
    return f"tran {stop / npts:.6g} {stop:.6g} 0 {stop / npts:.6g}"


def _edge_pts(v, tr, t1, W):
    ramp = tr / 0.8
    a, b = 0.0, v
    return [(0, a), (t1, a), (t1 + ramp, b), (t1 + W, b), (t1 + W + ramp, a), (t1 + 2 * W, a)]


def window(tr, c_pf):
    """The first window per edge: generous for the load (3 kohm x C), the input ramp and a
    level shifter's latch (4 ns), so that few runs need a second, doubled window."""
    return 4e-9 + 3 * tr + 3e3 * c_pf * 1e-12


# --------------------------------------------------------------------- the benches
# Each bench below is a part of a deck: its control lines (result names under its own
# prefix) and what reads its results back.  Per cell: the leakage operating points in one
# deck ("static"); the logic vectors, every combinational arc's points and every input
# pin's capacitance in another ("main", one ngspice process, the models parsed once; a
# three-state cell's logic vectors in a deck of their own before both, for the level that
# enables it); a run whose output has not settled goes again, with its window doubled, in
# a follow-up deck of what is left.
ZBIAS_OFF = 1e18           # the static deck's output hold when off (ohm)


def static_bias(cl):
    """The static deck's output holds (off: ZBIAS_OFF) for a three-state cell, else none."""
    if not cl.en:
        return []
    L = []
    for o in sorted(cl.claim["outputs"]):
        L += [f"VZB_{o} zb_{o.lower()} 0 {cl.swing(o) / 2:.6g}", f"RZB_{o} out_{o.lower()} zb_{o.lower()} {ZBIAS_OFF:g}"]
    return L


def _leak_lines(cl, states):
    # 1000 Newton steps at gmin 1e-18: with ngspice's default 100, the 3.3 V tri-state
    # slice's operating point (its supplies entering at their straps) fell through gmin
    # and source stepping into a transient operating point that ran for more than 10 min
    L = [f"option gmin={LEAK_GMIN:g} abstol={LEAK_ABSTOL:g} itl1={LEAK_ITL1}"]
    names = []
    for k, (sname, lv) in enumerate(states):
        # a state that disables a three-state output leaves it floating: its operating
        # point is fixed only by the off devices' leakage at gmin 1e-18, and ngspice may
        # not find it (umb_io_hv_drv_tsf_x1, OE low, tt_025C_1v80_3v30: every stepping
        # failed); there each output is held at half its swing through RFB for that state
        # alone (static_bias: a resistor of ZBIAS_OFF in every other state, 1.6e-18 A at
        # most).  What such a state gives is only the enable pin's own static current
        # (for its capacitance), which the hold does not touch.  (The output bias of the
        # other decks, a behavioural source switched off, made the enabled states'
        # operating points fail there instead.)
        off = [p for p in cl.en if lv.get(p, cl.en[p]) != cl.en[p]]
        outs = sorted(cl.claim["outputs"])
        on = [f"alter rzb_{o.lower()} = {RFB:g}" for o in outs] if off else []
        back = [f"alter rzb_{o.lower()} = {ZBIAS_OFF:g}" for o in outs] if off else []
        L += cl.hold(lv) + on + ["op"] + back
        mine = []
        for p in sorted(cl.pg):
            L.append(f"let s{k}_pg_{p.lower()} = -i(vpg_{p.lower()})")
            mine.append(f"s{k}_pg_{p.lower()}")
        for p in sorted(cl.claim["inputs"]):
            L.append(f"let s{k}_in_{p.lower()} = -i(vin_{p.lower()})")
            mine.append(f"s{k}_in_{p.lower()}")
        L += [f"print {n}" for n in mine] + ["destroy all"]
        names += mine
    return L, names


def _leak_read(cl, states, vals, log, path):
    """{state: {"pg": {pg pin: A drawn}, "in": {input pin: A drawn}}} (gmin = abstol = 1e-18)."""
    _need(vals, [f"s{k}_{x}" for k in range(len(states)) for x in
                 [f"pg_{p.lower()}" for p in cl.pg] + [f"in_{p.lower()}" for p in cl.claim["inputs"]]],
          f"{cl.cell} at {cl.corner.name}, leakage", log, path)
    return {sname: dict(pg={p: vals[f"s{k}_pg_{p.lower()}"] for p in cl.pg},
                        **{"in": {p: vals[f"s{k}_in_{p.lower()}"] for p in cl.claim["inputs"]}})
            for k, (sname, lv) in enumerate(states)}


def logic_vectors(cl):
    """Every vector of the cell's inputs (0/1 each) when it has an output, else none."""
    from .logic import vectors
    ins = sorted(cl.claim["inputs"])
    if not cl.claim["outputs"]:
        return []
    if len(ins) > MAX_LOGIC_INPUTS:
        raise SimError(f"{cl.cell}: {len(ins)} inputs: the logic check simulates at most {MAX_LOGIC_INPUTS}")
    return vectors(ins)


def _logic_lines(cl, vecs):
    """Control lines of the logic vectors: each output biased by RFB to half its swing,
    an operating point per vector, the outputs' volts printed (l<k>_<pin>)."""
    outs = sorted(cl.claim["outputs"])
    L = [bias(True)]
    for k, v in enumerate(vecs):
        L += cl.hold(v) + ["op"]
        for o in outs:
            L += [f"let l{k}_{o.lower()} = v(out_{o.lower()})", f"print l{k}_{o.lower()}"]
        L.append("destroy all")
    return L + [bias(False)]


def bias(on, until=None):
    """The alter line of the outputs' bias control: on, off, or on until `until` (s) and
    off 1 ps later."""
    if until is not None:
        return f"alter @vfbc[pwl] = [ 0 1 {until:.9g} 1 {until + 1e-12:.9g} 0 ]"
    return f"alter @vfbc[pwl] = [ 0 {int(on)} 1 {int(on)} ]"


def _logic_read(cl, vecs, vals, log, path):
    """[{"in": {pin: 0/1}, "out": {output: volts}}] of every vector."""
    outs = sorted(cl.claim["outputs"])
    out = []
    for k, v in enumerate(vecs):
        where = f"{cl.cell} at {cl.corner.name}, logic vector " + " ".join(f"{p}={x}" for p, x in sorted(v.items()))
        _need(vals, [f"l{k}_{o.lower()}" for o in outs], where, log, path)
        out.append({"in": dict(v), "out": {o: vals[f"l{k}_{o.lower()}"] for o in outs}})
    return out


def _arc_lines(cl, arc, pre, todo):
    """Control lines of a combinational arc at {(tr, c): W}; names under `pre`."""
    a, o = arc["from"], arc["to"]
    vin, vout = cl.swing(a), cl.swing(o)
    inv = arc.get("sense") == "negative_unate"
    L = []
    for k, ((tr, c), W) in enumerate(sorted(todo.items())):
        t1 = T0
        t2, t3 = t1 + W, t1 + 2 * W
        n = f"{pre}p{k}"
        L += cl.hold({}) + [f"alter @vin_{a.lower()}[pwl] = {_pwl(_edge_pts(vin, tr, t1, W))}",
                            f"alter cl_{o.lower()} c={max(c, 1e-21):.9g}", _tran(t3)]
        ri, fi = ("fall", "rise") if inv else ("rise", "fall")
        ms = [(f"{n}_dr", f"trig v(in_{a.lower()}) val={vin / 2:.6g} {ri}=1 targ v(out_{o.lower()}) "
                          f"val={vout / 2:.6g} rise=1"),
              (f"{n}_df", f"trig v(in_{a.lower()}) val={vin / 2:.6g} {fi}=1 targ v(out_{o.lower()}) "
                          f"val={vout / 2:.6g} fall=1"),
              (f"{n}_tr", f"trig v(out_{o.lower()}) val={0.1 * vout:.6g} rise=1 targ v(out_{o.lower()}) "
                          f"val={0.9 * vout:.6g} rise=1"),
              (f"{n}_tf", f"trig v(out_{o.lower()}) val={0.9 * vout:.6g} fall=1 targ v(out_{o.lower()}) "
                          f"val={0.1 * vout:.6g} fall=1")]
        for tag, at in (("v0", t1), ("v1", t2), ("v2", t3 - W * 1e-3)):
            ms.append((f"{n}_{tag}", f"find v(out_{o.lower()}) at={at:.9g}"))
        for p in cl.powered:
            for tag, at in (("a", t1), ("b", t2), ("c", t3 - W * 1e-3)):
                ms.append((f"{n}_q{p.lower()}_{tag}", f"find v(q_pg_{p.lower()}) at={at:.9g}"))
        L += [f"meas tran {nm} {m}" for nm, m in ms] + ["destroy all"]
    return L


def _arc_read(cl, arc, pre, todo, static, vals, log, path):
    """({(tr, c): measures} settled, {(tr, c): doubled W} to run again).  Measures: delays and
    transitions (s), e_r / e_f (J: the powered supplies' energy less their static power over
    each window; the load's energy not yet taken off), the output before / after (V)."""
    a, o = arc["from"], arc["to"]
    vout = cl.swing(o)
    done, again = {}, {}
    for k, ((tr, c), W) in enumerate(sorted(todo.items())):
        n = f"{pre}p{k}"
        where = f"{cl.cell} at {cl.corner.name}, arc {a} -> {o} at {tr * 1e9:g} ns / {c * 1e12:g} pF"
        _need(vals, [f"{n}_v0", f"{n}_v1", f"{n}_v2"], where, log, path)
        v0, v1, v2 = vals[f"{n}_v0"], vals[f"{n}_v1"], vals[f"{n}_v2"]
        if abs(v0) > SETTLE * vout:
            raise SimError(f"{where}: output at {v0:.4g} V before the first edge (not at its rail)")
        if abs(v1 - vout) > SETTLE_ARC * vout or abs(v2) > SETTLE_ARC * vout:
            again[(tr, c)] = 2 * W
            continue
        _need(vals, [f"{n}_{x}" for x in ("dr", "df", "tr", "tf")]
              + [f"{n}_q{p.lower()}_{x}" for p in cl.powered for x in "abc"], where, log, path)
        t1, t2, t3 = T0, T0 + W, T0 + 2 * W
        m = dict(cell_rise=vals[f"{n}_dr"], cell_fall=vals[f"{n}_df"], rise_transition=vals[f"{n}_tr"],
                 fall_transition=vals[f"{n}_tf"], v0=v0, v1=v1, v2=v2, W=W)
        # energy from each powered supply, less its static (op) power over the window:
        # the rising input's window ends in the input-high state, the falling one's in input-low
        er = ef = 0.0
        for p in cl.powered:
            v = cl.pg[p][1]
            qa, qb, qc = (vals[f"{n}_q{p.lower()}_{x}"] * QMETER for x in "abc")
            # the meter integrates the source's branch current (into its + node): the charge
            # it delivers is minus that
            er += v * (-(qb - qa) - static[a]["hi"]["pg"][p] * (t2 - t1))
            ef += v * (-(qc - qb) - static[a]["lo"]["pg"][p] * (t3 - W * 1e-3 - t2))
        m["e_r"], m["e_f"] = er, ef
        done[(tr, c)] = m
    return done, again


def _cap_lines(cl, pin, pre, W, c_out):
    """Control lines of an input pin's large-signal capacitance in a window W per edge."""
    v = cl.swing(pin)
    t1, t2, t3 = T0, T0 + W, T0 + 2 * W
    L = cl.hold({}) + [f"alter @vin_{pin.lower()}[pwl] = {_pwl(_edge_pts(v, STEP_IN, t1, W))}"]
    L += [f"alter cl_{o.lower()} c={c_out:.9g}" for o in sorted(cl.claim["outputs"])]
    if cl.claim["outputs"]:
        L.append(bias(True, until=t1 / 2))          # every output starts defined (RFB)
    L += [_tran(t3)] + [f"meas tran {pre}q{x} find v(q_in_{pin.lower()}) at={at:.9g}"
                        for x, at in (("a", t1), ("b", t2), ("c", t3 - W * 1e-3))]
    for o in sorted(cl.claim["outputs"]):
        L += [f"meas tran {pre}{o.lower()}_a find v(out_{o.lower()}) at={t2 - W / 10:.9g}",
              f"meas tran {pre}{o.lower()}_b find v(out_{o.lower()}) at={t2:.9g}",
              f"meas tran {pre}{o.lower()}_c find v(out_{o.lower()}) at={t3 - W / 10:.9g}",
              f"meas tran {pre}{o.lower()}_d find v(out_{o.lower()}) at={t3 - W * 1e-3:.9g}"]
    return L + ([bias(False)] if cl.claim["outputs"] else []) + ["destroy all"]


def _cap_read(cl, pin, pre, W, static, vals, log, path):
    """The pin's capacitance (F): the charge into it over each edge's window less its static
    current, / its swing, the larger edge; None when an output had not settled."""
    v = cl.swing(pin)
    t1, t2, t3 = T0, T0 + W, T0 + 2 * W
    outs = sorted(cl.claim["outputs"])
    _need(vals, [f"{pre}q{x}" for x in "abc"] + [f"{pre}{o.lower()}_{x}" for o in outs for x in "abcd"],
          f"{cl.cell} at {cl.corner.name}, input capacitance of {pin}", log, path)
    if not all(abs(vals[f"{pre}{o.lower()}_a"] - vals[f"{pre}{o.lower()}_b"]) <= SETTLE * cl.swing(o) and
               abs(vals[f"{pre}{o.lower()}_c"] - vals[f"{pre}{o.lower()}_d"]) <= SETTLE * cl.swing(o)
               for o in outs):
        return None
    qa, qb, qc = (vals[f"{pre}q{x}"] * QMETER for x in "abc")
    qr = -(qb - qa) - static[pin]["hi"]["in"][pin] * (t2 - t1)
    qf = -(qc - qb) - static[pin]["lo"]["in"][pin] * (t3 - W * 1e-3 - t2)
    return max(abs(qr), abs(qf)) / v


def _ac_lines(cl, pin, pre):
    """Small-signal capacitance of a pin at half its swing: ac at F_AC."""
    v = cl.swing(pin)
    return cl.hold({}) + [f"alter @vin_{pin.lower()}[pwl] = [ 0 {v / 2:.6g} 1 {v / 2:.6g} ]",
                          f"alter @vin_{pin.lower()}[acmag] = 1", f"ac lin 1 {F_AC:g} {F_AC:g}",
                          f"let {pre}cac = -imag(i(vin_{pin.lower()})) / (2 * pi * {F_AC:g})", f"print {pre}cac",
                          f"alter @vin_{pin.lower()}[acmag] = 0", "destroy all"]


def _deck(cl, what, lines, bias=True, extra=()):
    L = cl.head(what, extra=extra, bias=bias) + [".control", "set noaskquit"] + lines + [".endc", ".end"]
    return run_deck("\n".join(L) + "\n", f"{cl.cell}_{cl.corner.name}_{what.split()[0]}")


def enable_points(cl, arc, pts):
    """three_state_enable at pts [(tr, c)]: {(tr, c): {cell_rise, cell_fall, rise_transition,
    fall_transition}} (s).  One deck: both senses at every point (the pull's level altered
    between runs); a point whose output has not settled runs again with its window doubled."""
    en, o = arc["from"], arc["to"]
    data = [d for d in cl.claim["inputs"] if d != en]
    ven, vout = cl.swing(en), cl.swing(o)
    lvl = cl.en.get(en)
    if lvl is None:
        raise SimError(f"{cl.cell}: {en} is not the enable pin of a three-state output")
    out = {pt: {} for pt in pts}
    todo = {(sense, pt): 2 * window(pt[0], pt[1] * 1e12) for sense in ("r", "f") for pt in pts}
    for _ in range(MAX_DOUBLINGS + 1):
        if not todo:
            break
        L = cl.head(f"enable {en}->{o}", ["VPL pl 0 0", f"RPL out_{o.lower()} pl {RPULL:g}"])
        L += [".control", "set noaskquit"]
        names = {}
        for k, ((sense, (tr, c)), W) in enumerate(sorted(todo.items())):
            L += cl.hold({d: 1 if sense == "r" else 0 for d in data})
            on, off = (ven, 0.0) if lvl == 1 else (0.0, ven)
            ramp = tr / 0.8
            pts_ = [(0, off), (T0, off), (T0 + ramp, on), (T0 + W, on)]
            L += [f"alter vpl dc={0.0 if sense == 'r' else vout:.6g}",
                  f"alter @vin_{en.lower()}[pwl] = {_pwl(pts_)}", f"alter cl_{o.lower()} c={max(c, 1e-21):.9g}",
                  _tran(T0 + W)]
            e_in = "rise" if lvl == 1 else "fall"
            e_out = "rise" if sense == "r" else "fall"
            lo, hi = (0.1, 0.9) if sense == "r" else (0.9, 0.1)
            ms = [(f"p{k}_d", f"trig v(in_{en.lower()}) val={ven / 2:.6g} {e_in}=1 targ v(out_{o.lower()}) "
                              f"val={vout / 2:.6g} {e_out}=1"),
                  (f"p{k}_t", f"trig v(out_{o.lower()}) val={lo * vout:.6g} {e_out}=1 targ v(out_{o.lower()}) "
                              f"val={hi * vout:.6g} {e_out}=1"),
                  (f"p{k}_a", f"find v(out_{o.lower()}) at={T0 + 0.9 * W:.9g}"),
                  (f"p{k}_b", f"find v(out_{o.lower()}) at={T0 + W * 0.999:.9g}")]
            L += [f"meas tran {n} {m}" for n, m in ms] + ["destroy all"]
            names[(sense, (tr, c))] = (k, W)
        L += [".endc", ".end"]
        vals, log, path = run_deck("\n".join(L) + "\n", f"{cl.cell}_{cl.corner.name}_enable")
        nxt = {}
        for (sense, (tr, c)), (k, W) in names.items():
            where = (f"{cl.cell} at {cl.corner.name}, {en} -> {o} three_state_enable ({sense}) at "
                     f"{tr * 1e9:g} ns / {c * 1e12:g} pF")
            _need(vals, [f"p{k}_a", f"p{k}_b"], where, log, path)
            if abs(vals[f"p{k}_a"] - vals[f"p{k}_b"]) > SETTLE * vout or f"p{k}_t" not in vals:
                nxt[(sense, (tr, c))] = 2 * W
                continue
            _need(vals, [f"p{k}_d", f"p{k}_t"], where, log, path)
            g = "rise" if sense == "r" else "fall"
            out[(tr, c)][f"cell_{g}"] = vals[f"p{k}_d"]
            out[(tr, c)][f"{g}_transition"] = vals[f"p{k}_t"]
        todo = nxt
    if todo:
        (sense, (tr, c)) = next(iter(todo))
        raise SimError(f"{cl.cell} at {cl.corner.name}, {en} -> {o} three_state_enable ({sense}) at {tr * 1e9:g} ns "
                       f"/ {c * 1e12:g} pF: output not settled after the longest window")
    return out


def disable_points(cl, arc, trs):
    """three_state_disable at OE transitions trs: {tr: {cell_rise (0 -> Z), cell_fall (1 -> Z),
    rise_transition, fall_transition}} (s).  One deck: both senses at every transition; a run
    whose output current has not fallen below 1 % of its enabled value runs again with its
    window doubled."""
    en, o = arc["from"], arc["to"]
    data = [d for d in cl.claim["inputs"] if d != en]
    ven, vout = cl.swing(en), cl.swing(o)
    lvl = cl.en[en]
    out = {tr: {} for tr in trs}
    todo = {(sense, tr): 20e-9 + 3 * tr for sense in ("fall", "rise") for tr in trs}
    for _ in range(MAX_DOUBLINGS + 1):
        if not todo:
            break
        L = cl.head(f"disable {en}->{o}", [f"VPR out_{o.lower()} 0 {vout / 2:.6g}"])
        L = [ln for ln in L if not ln.startswith(f"CL_{o} ")]
        L += [".control", "set noaskquit"]
        names = {}
        for k, ((sense, tr), W) in enumerate(sorted(todo.items())):
            L += cl.hold({d: 1 if sense == "fall" else 0 for d in data})
            on, off = (ven, 0.0) if lvl == 1 else (0.0, ven)
            ramp = tr / 0.8
            L += [f"alter @vin_{en.lower()}[pwl] = {_pwl([(0, on), (T0, on), (T0 + ramp, off), (T0 + W, off)])}",
                  _tran(T0 + W), f"meas tran p{k}_ion find i(vpr) at={T0:.9g}",
                  f"meas tran p{k}_ioff find i(vpr) at={T0 + W * 0.999:.9g}",
                  f"meas tran p{k}_toe when v(in_{en.lower()})={ven / 2:.6g} {'fall' if lvl == 1 else 'rise'}=1",
                  f"let p{k}_i90 = 0.9 * p{k}_ion", f"let p{k}_i10 = 0.1 * p{k}_ion",
                  f"meas tran p{k}_t90 when i(vpr)=$&p{k}_i90 cross=1 td={T0:.9g}",
                  f"meas tran p{k}_t10 when i(vpr)=$&p{k}_i10 cross=1 td={T0:.9g}", "destroy all"]
            names[(sense, tr)] = (k, W)
        L += [".endc", ".end"]
        vals, log, path = run_deck("\n".join(L) + "\n", f"{cl.cell}_{cl.corner.name}_disable")
        nxt = {}
        for (sense, tr), (k, W) in names.items():
            where = f"{cl.cell} at {cl.corner.name}, {en} -> {o} three_state_disable ({sense}) at {tr * 1e9:g} ns"
            _need(vals, [f"p{k}_ion", f"p{k}_ioff"], where, log, path)
            ion, ioff = vals[f"p{k}_ion"], vals[f"p{k}_ioff"]
            if abs(ion) < 1e-5:
                raise SimError(f"{where}: the enabled output carries only {abs(ion) * 1e3:.4g} mA")
            if abs(ioff) >= 0.01 * abs(ion):
                nxt[(sense, tr)] = 2 * W
                continue
            _need(vals, [f"p{k}_toe", f"p{k}_t90", f"p{k}_t10"], where, log, path)
            out[tr][f"cell_{sense}"] = vals[f"p{k}_t10"] - vals[f"p{k}_toe"]
            out[tr][f"{sense}_transition"] = vals[f"p{k}_t10"] - vals[f"p{k}_t90"]
        todo = nxt
    if todo:
        (sense, tr) = next(iter(todo))
        raise SimError(f"{cl.cell} at {cl.corner.name}, {en} -> {o} three_state_disable ({sense}) at {tr * 1e9:g} ns: "
                       "output current not below 1 % of its enabled value after the longest window")
    return out


# --------------------------------------------------------------------- one cell
def digest(cl, claim_shape):
    """What a cell's simulation depends on: the netlist's content, the models, the corner,
    this module's text and the points the claims ask for."""
    h = hashlib.sha256()
    for p in (cl.netlist, os.path.abspath(__file__)):
        with open(p, "rb") as f:
            h.update(f.read())
    ml = C.model_lines(cl.corner, cl.models) if cl.models else []
    h.update(repr((cl.corner, cl.models, ml, claim_shape)).encode())
    return h.hexdigest()


def shape(claim):
    """The part of a cell's claims the simulation reads (pins, supplies, table indices, the
    enable pin of a three-state output), not the claimed values (nor the function and
    three_state expressions: the simulation finds the levels itself)."""
    arcs = [(a["from"], a["to"], a["type"], a.get("sense"),
             sorted((g, t[0] and tuple(t[0]), t[1] and tuple(t[1])) for g, t in a["tables"].items()))
            for a in claim["arcs"]]
    return (sorted(claim["pg"].items()), sorted((p, d["power"], d["cap"] is not None) for p, d in claim["inputs"].items()),
            sorted((p, d["power"]) for p, d in claim["outputs"].items()), sorted(enable_pins(claim).items()), arcs,
            sorted(set(w for w, _, _ in claim["leakage"]) - {None}),
            [(p["from"], p["to"], p["pg"]) for p in claim["power"]])


def simulate(cell, claim, corner):
    """Everything the check compares for one cell: plain data (JSON-able)."""
    t0 = time.time()
    cl = Cell(cell, claim, corner)
    ins = sorted(claim["inputs"])
    res = dict(cell=cell, corner=corner.name, models=cl.models, powered=cl.powered, arcs={}, cap={})
    # leakage states: every input low, then each input high alone, and every `when`
    states = {"all0": {}}
    for p in ins:
        states[f"{p}=1"] = {p: 1}
        states[f"{p}=0"] = {p: 0}
    for w, _, _ in claim["leakage"]:
        if w:
            states[f"when {w}"] = when_levels(w)
    states = sorted(states.items())
    comb, other = [], []
    for arc in claim["arcs"]:
        tab = arc["tables"].get("cell_rise") or next(iter(arc["tables"].values()))
        (comb if arc["type"] == "combinational" else other).append((arc, tab))
        if arc["type"] not in ("combinational", "three_state_enable", "three_state_disable"):
            raise SimError(f"{cell}: timing_type {arc['type']!r}: the check has no bench for it")
    has_arc = {a["from"] for a in claim["arcs"]}
    caps = [p for p in ins if claim["inputs"][p]["cap"] is not None]
    vecs = [] if cl.models is None else logic_vectors(cl)
    if vecs and enable_pins(claim):
        # a three-state cell: its logic vectors first (their own deck), for the level that
        # enables its outputs, which every bench below holds
        vals, log, path = _deck(cl, "logic", _logic_lines(cl, vecs))
        res["logic"] = _logic_read(cl, vecs, vals, log, path)
        cl.en = enabling_levels(cl, res["logic"])
    if cl.models is None:
        # no device in the extracted layout: nothing conducts (the entries must say 0)
        lk = {k: dict(pg={p: 0.0 for p in cl.pg}, **{"in": {p: 0.0 for p in ins}}) for k, _ in states}
    else:
        # the leakage operating points in a deck of their own (LEAK_GMIN above), without
        # the bias element; a three-state cell's outputs held only in the states that
        # disable them (_leak_lines, static_bias)
        vals, log, path = _deck(cl, "static", _leak_lines(cl, states)[0], bias=False, extra=static_bias(cl))
        lk = _leak_read(cl, states, vals, log, path)
    static = {p: {"lo": lk[f"{p}=0"], "hi": lk[f"{p}=1"]} for p in ins}
    lines = _logic_lines(cl, vecs) if vecs and "logic" not in res else []
    # the combinational arcs' points (the table's own index values) and their first windows
    arc_todo, lib_pts = [], []
    for ai, (arc, (i1, i2, _)) in enumerate(comb):
        lp = [(i1[i], i2[j]) for i, j in samples(len(i1), len(i2))]
        lib_pts.append({(x * 1e-9, y * 1e-12): (x, y) for x, y in lp})
        arc_todo.append({(x * 1e-9, y * 1e-12): window(x * 1e-9, y * 1e-12 * 1e12) for x, y in lp})
    # the input pins' capacitance: large-signal with an arc (outputs on 1 fF), else small-signal
    cap_w = {p: window(STEP_IN, 1e-3) for p in caps if p in has_arc}
    ac = [p for p in caps if p not in has_arc]
    done_arcs = [{} for _ in comb]
    first = True
    for _ in range(MAX_DOUBLINGS + 1):
        body = list(lines) if first else []
        for ai, (arc, _) in enumerate(comb):
            if arc_todo[ai]:
                body += _arc_lines(cl, arc, f"a{ai}", arc_todo[ai])
        for p, W in sorted(cap_w.items()):
            body += _cap_lines(cl, p, f"c{p.lower()}", W, 1e-15)
        if first:
            for p in ac:
                body += _ac_lines(cl, p, f"s{p.lower()}")
        if not body:
            break
        vals, log, path = _deck(cl, "main" if first else "again", body)
        if first:
            if vecs and "logic" not in res:
                res["logic"] = _logic_read(cl, vecs, vals, log, path)
            for p in ac:
                _need(vals, [f"s{p.lower()}cac"], f"{cell} at {corner.name}, small-signal capacitance of {p}",
                      log, path)
                res["cap"][p] = dict(kind="small-signal", c=vals[f"s{p.lower()}cac"])
        for ai, (arc, _) in enumerate(comb):
            if arc_todo[ai]:
                d, again = _arc_read(cl, arc, f"a{ai}", arc_todo[ai], static, vals, log, path)
                done_arcs[ai].update(d)
                arc_todo[ai] = again
        nxt = {}
        for p, W in cap_w.items():
            c = _cap_read(cl, p, f"c{p.lower()}", W, static, vals, log, path)
            if c is None:
                nxt[p] = 2 * W
            else:
                res["cap"][p] = dict(kind="large-signal", c=c)
        cap_w = nxt
        first = False
    for ai, (arc, _) in enumerate(comb):
        if arc_todo[ai]:
            (tr, c), W = next(iter(arc_todo[ai].items()))
            raise SimError(f"{cell} at {corner.name}, arc {arc['from']} -> {arc['to']} at {tr * 1e9:g} ns / "
                           f"{c * 1e12:g} pF: output not within {SETTLE_ARC:.2%} of its rail after a "
                           f"{W / 2 * 1e9:.3g} ns window")
        key = f"{arc['from']}>{arc['to']}>combinational"
        res["arcs"][key] = [dict(tr=tr, c=c, tr_ns=lib_pts[ai][(tr, c)][0], c_pf=lib_pts[ai][(tr, c)][1], **m)
                            for (tr, c), m in sorted(done_arcs[ai].items())]
    if cap_w:
        raise SimError(f"{cell} at {corner.name}, input capacitance of {sorted(cap_w)[0]}: outputs not settled "
                       "after the longest window")
    res["leakage"] = lk
    for arc, (i1, i2, _) in other:
        key = f"{arc['from']}>{arc['to']}>{arc['type']}"
        if arc["type"] == "three_state_enable":
            lp = [(i1[i], i2[j]) for i, j in enable_samples(len(i1), len(i2))]
            pts = [(x * 1e-9, y * 1e-12) for x, y in lp]
            r = enable_points(cl, arc, pts)
            res["arcs"][key] = [dict(tr=tr, c=c, tr_ns=x, c_pf=y, **r[(tr, c)]) for (x, y), (tr, c) in zip(lp, pts)]
        else:
            lt = [i1[i] for i, _ in samples(len(i1), None)]
            trs = [x * 1e-9 for x in lt]
            r = disable_points(cl, arc, trs)
            res["arcs"][key] = [dict(tr=tr, tr_ns=x, **r[tr]) for x, tr in zip(lt, trs)]
    res["cpu_wall_s"] = round(time.time() - t0, 2)
    return res
