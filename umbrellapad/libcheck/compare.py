"""The comparison: every entry type a Liberty file holds against the check's own
simulation (bench.simulate), at the points simulated.

Entry types and what each is compared with (the Liberty's units):
  cell_rise / cell_fall / rise_transition / fall_transition   (combinational, ns)
  rise_power / fall_power        the edge's energy from the powered supplies less their
                                 static power over the window, less C * V_out * (the output's
                                 swing) on the rising output edge (pJ)
  three_state_enable / three_state_disable   cell_rise, cell_fall and transitions (ns)
  capacitance                    input pins (pF): large-signal on a pin with an arc,
                                 small-signal at half swing on one without
  leakage_power (per when, per related_pg_pin)   the static power from that pg pin (nW)
  cell_leakage_power             the mean over the input's two levels of the static power
                                 from every supply (a cell whose only signal pin is a pad
                                 without arcs: the pad's own current at each rail x its
                                 swing, what a pad driver supplies) (nW)
  function / three_state         each output's level at every input vector (0, 1 or Z)
                                 against the expressions (logic.py)
  timing_sense                   each arc's sense against the unateness of the function
                                 (combinational) or of the three_state expression in the
                                 enable pin (an enable arc is positive_unate when the pin
                                 enables as it rises; its disable arc the opposite)

Three verdicts, each one small function (tests/test_libcheck.py holds each at its limits):
  within     |table - sim| <= tol(kind) x |sim|, or <= FLOOR[kind] for values near zero.
             The tolerance per kind (tol(kind): TOL, TOL_ENERGY, TOL_LEAKAGE, read when
             called), from the agreement measured on the committed typical and slow files of
             both families (README, "Views held to simulation"):
               time (delays, transitions)  TOL = 10 %   (worst 6.3 %: the 1.8 V tri-state's
                                           0 -> Z disable delay of 12-24 ps; else within
                                           2.8 %)
               capacitance                 TOL = 10 %   (worst 5.1 %: the ESD clamps'
                                           small-signal PAD capacitance; else within 1.3 %)
               energy                      TOL_ENERGY = 5 %   (worst 2.7 %: the 3.3 V
                                           output pads' fall_power; else within 0.7 %)
               leakage                     TOL_LEAKAGE = 1 %  (worst 0.12 % above the floor)
  ordered    the identity of the two entries of a sibling pair (cell_rise / cell_fall,
             rise_transition / fall_transition, rise_power / fall_power, of every arc and of
             the enable and disable arcs; leakage_power of two `when` states of one pg pin):
             where their two simulations differ by more than RESOLUTION (1 %) of the larger
             (and by more than the kind's floor), the tables must differ in the same
             direction -- as given, the pair is nearer the two simulations than exchanged.
             An exchanged pair, or one value given for both, fails whatever the tolerance.
             1 % is what the check resolves (its two edges' residuals against the slices'
             tables differ by at most 0.6 % at the typical corners).
  level      an output's voltage at a logic vector: '1' within LEVEL (10 %) of its swing of
             its rail, '0' within LEVEL of ground, 'Z' within LEVEL of half its swing (the
             bias), 'X' otherwise.
A table is read at a simulated point by bilinear interpolation (at the table's own index
values: exact)."""
from ..char import libread
from . import logic

TOL = 0.10              # time (delays, transitions) and capacitance
TOL_ENERGY = 0.05       # rise_power / fall_power
TOL_LEAKAGE = 0.01      # leakage_power, cell_leakage_power
# absolute floors: time 0.1 ps, energy 1e-6 pJ, capacitance 1e-5 pF (far below any value
# the library holds), leakage 1e-4 nW (0.1 pW: 30 fA at 3.3 V).  Below 1e-4 nW two
# operating points of the same netlist, solved from different starting points with
# gmin = abstol = 1e-18 on every junction, differ by up to 3e-5 nW (measured: the 3.3 V
# receivers' VDDIO leakage, 2-6e-5 nW; the 3.3 V diode clamp's, 1.1-1.5e-5 nW), so a
# relative comparison says nothing there; every leakage of nW size is judged relatively.
FLOOR = {"time": 1e-4, "energy": 1e-6, "cap": 1e-5, "leakage": 1e-4}
KIND = {"cell_rise": "time", "cell_fall": "time", "rise_transition": "time", "fall_transition": "time",
        "rise_power": "energy", "fall_power": "energy", "capacitance": "cap", "leakage_power": "leakage",
        "cell_leakage_power": "leakage"}
RESOLUTION = 0.01       # sibling entries judged for their order where their simulations differ by more
LEVEL = 0.10            # a logic level within 10 % of the output's swing of 0, the swing, or half of it
SIBLINGS = (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition"), ("rise_power", "fall_power"))


def tol(kind):
    """The relative tolerance of a kind of entry (the module's constants, read when called)."""
    return {"energy": TOL_ENERGY, "leakage": TOL_LEAKAGE}.get(kind, TOL)


def within(table, sim, kind):
    """The verdict: the table's value is within tol(kind) of the simulation (relative), or
    within the kind's floor of it."""
    return abs(table - sim) <= max(tol(kind) * abs(sim), FLOOR[kind])


def ordered(ta, tb, sa, sb, kind):
    """The identity verdict on a sibling pair (tables ta, tb; simulations sa, sb): None when
    the simulations differ by no more than RESOLUTION of the larger or the kind's floor (not
    judged), else whether the tables differ in the simulations' direction."""
    if abs(sa - sb) <= max(RESOLUTION * max(abs(sa), abs(sb)), FLOOR[kind]):
        return None
    return (ta - tb) * (sa - sb) > 0


def level(v, swing):
    """'1', '0', 'Z' (at the bias, half the swing) or 'X' of an output's volts."""
    if abs(v - swing) <= LEVEL * swing:
        return "1"
    if abs(v) <= LEVEL * swing:
        return "0"
    if abs(v - swing / 2) <= LEVEL * swing:
        return "Z"
    return "X"


class Result:
    def __init__(self):
        self.rows = []          # dict(cell, entry, where, table, sim, kind, ok[, note])

    def add(self, cell, entry, where, table, sim, kind):
        ok = within(table, sim, kind)
        self.rows.append(dict(cell=cell, entry=entry, where=where, table=table, sim=sim, kind=kind, ok=ok,
                              check="value"))

    def verdict(self, cell, entry, where, ok, note, kind, check):
        """A row judged otherwise than by value (check: "order", "logic"): `note` says what."""
        self.rows.append(dict(cell=cell, entry=entry, where=where, table=None, sim=None, kind=kind, ok=ok,
                              note=note, check=check))

    def summary(self):
        """{"value": {kind: n}, "order": n, "logic": n} of the rows compared."""
        out = {"value": {}, "order": 0, "logic": 0}
        for r in self.rows:
            if r["check"] == "value":
                out["value"][r["kind"]] = out["value"].get(r["kind"], 0) + 1
            else:
                out[r["check"]] += 1
        return out

    @property
    def bad(self):
        return [r for r in self.rows if not r["ok"]]


def fmt(r):
    if r.get("note") is not None:
        return f"{r['cell']} {r['entry']}{' ' + r['where'] if r['where'] else ''}: {r['note']}"
    rel = "" if r["sim"] == 0 else f" ({(r['table'] - r['sim']) / abs(r['sim']):+.1%})"
    return f"{r['cell']} {r['entry']} {r['where']}: table {r['table']:.4g}, simulation {r['sim']:.4g}{rel}"


def _order_rows(res, cell, vals):
    """The identity verdict on every sibling pair of vals {(label, group, where): (table,
    sim, kind)} (label: the arc's timing type or the pg pin; group: the entry)."""
    for (label, g, where), (ta, sa, kind) in sorted(vals.items()):
        for a, b in SIBLINGS:
            if g != a or (label, b, where) not in vals:
                continue
            tb, sb, _ = vals[(label, b, where)]
            ok = ordered(ta, tb, sa, sb, kind)
            if ok is None:
                continue
            rel = "<" if sa < sb else ">"
            trel = "<" if ta < tb else (">" if ta > tb else "=")
            note = (f"table {a} {ta:.4g} {trel} {b} {tb:.4g} where the simulation has {sa:.4g} {rel} {sb:.4g}"
                    + ("" if ok else f": {a} exchanged with {b}" if trel != "=" else f": one value given for both"))
            res.verdict(cell, f"{label}{a} / {b}", where, ok, note, kind, "order")


def _logic_rows(res, cell, claim, sim, volts):
    """Each output's function / three_state against its simulated level at every vector,
    and each arc's timing_sense against the expressions."""
    outs = claim["outputs"]
    if not outs:
        return
    ins = sorted(claim["inputs"])
    vecs = sim.get("logic")
    for o, d in sorted(outs.items()):
        fx = d.get("function")
        tx = d.get("three_state")
        f = logic.parse(fx) if fx else None
        t = logic.parse(tx) if tx else None
        what = f'pin {o} function "{fx}"' + (f' three_state "{tx}"' if tx else "")
        if f is None:
            res.verdict(cell, f"pin {o} function", "", False, "the output states no function", "logic", "logic")
            continue
        if vecs is None:
            res.verdict(cell, what, "not simulated", False, "no logic vectors simulated", "logic", "logic")
            continue
        sw = volts.get(d["power"], 0.0)
        for m in vecs:
            v = m["in"]
            want = "Z" if t is not None and t.value(v) else str(f.value(v))
            got = level(m["out"][o], sw)
            where = "at " + " ".join(f"{p}={v[p]}" for p in ins)
            res.verdict(cell, what, where, got == want,
                        f"simulated {got} ({m['out'][o]:.4g} V of {sw:g} V), the Liberty says {want}",
                        "logic", "logic")
    for arc in claim["arcs"]:
        d = outs.get(arc["to"])
        if d is None or not d.get("function"):
            continue
        p = arc["from"]
        if arc["type"] == "combinational":
            want = logic.sense(logic.parse(d["function"]), p, ins)
            whose = f'function "{d["function"]}"'
        elif d.get("three_state"):
            ts = logic.sense(logic.parse(d["three_state"]), p, ins)
            # an enable arc: the pin's edge that makes three_state false (enables)
            en = {"negative_unate": "positive_unate", "positive_unate": "negative_unate"}.get(ts, ts)
            dis = {"positive_unate": "negative_unate", "negative_unate": "positive_unate"}.get(en, en)
            want = en if arc["type"] == "three_state_enable" else dis
            whose = f'three_state "{d["three_state"]}"'
        else:
            want, whose = None, "no three_state"
        res.verdict(cell, f"{arc['type']} {p} -> {arc['to']} timing_sense", "", arc.get("sense") == want,
                    f"{arc.get('sense')}, the {whose} gives {want or 'no dependence on ' + p}",
                    "logic", "logic")


def compare_cell(res, cell, claim, sim):
    """Add every entry of one cell's claims, compared with its simulation, to res."""
    volts = {p: v for p, (_, v) in claim["pg"].items()}

    def swing(pin):
        d = claim["inputs"].get(pin) or claim["outputs"].get(pin)
        return volts.get(d["power"], 0.0)
    arcs = sim.get("arcs", {})
    sib = {}            # (label, group, where): (table, sim, kind) of the sibling entries
    for arc in claim["arcs"]:
        key = f"{arc['from']}>{arc['to']}>{arc['type']}"
        pts = arcs.get(key)
        if pts is None:
            res.add(cell, f"{arc['type']} {arc['from']} -> {arc['to']}", "not simulated", float("nan"), 0.0, "time")
            continue
        label = "" if arc["type"] == "combinational" else arc["type"] + " "
        for g, tab in sorted(arc["tables"].items()):
            for m in pts:
                if g not in m:
                    res.add(cell, f"{label}{g}", "not measured", float("nan"), 0.0, "time")
                    continue
                where = (f"{arc['from']} -> {arc['to']} at {m['tr_ns']:g} ns"
                         + (f" / {m['c_pf']:g} pF" if "c_pf" in m else ""))
                t = libread.read_at(tab, m["tr_ns"], m["c_pf"] if "c_pf" in m and tab[1] is not None else None)
                res.add(cell, f"{label}{g}", where, t, m[g] * 1e9, "time")
                sib[(label, g, where)] = (t, m[g] * 1e9, "time")
    for pw in claim["power"]:
        key = f"{pw['from']}>{pw['to']}>combinational"
        pts = arcs.get(key, [])
        vout = swing(pw["to"])
        for g, tab in sorted(pw["tables"].items()):
            e = "e_r" if g == "rise_power" else "e_f"
            for m in pts:
                sim_e = m[e] - (m["c"] * vout * (m["v1"] - m["v0"]) if g == "rise_power" else 0.0)
                t = libread.read_at(tab, m["tr_ns"], m["c_pf"])
                where = f"{pw['from']} -> {pw['to']} at {m['tr_ns']:g} ns / {m['c_pf']:g} pF"
                res.add(cell, g, where, t, sim_e * 1e12, "energy")
                sib[(f"internal_power ({pw['pg']}) " if pw.get("pg") else "internal_power ", g, where)] = (
                    t, sim_e * 1e12, "energy")
    _order_rows(res, cell, sib)
    for p, d in sorted(claim["inputs"].items()):
        if d["cap"] is None:
            continue
        c = sim.get("cap", {}).get(p)
        if c is None:
            res.add(cell, f"pin {p} capacitance", "not simulated", d["cap"], 0.0, "cap")
            continue
        res.add(cell, f"pin {p} capacitance", c["kind"], d["cap"], c["c"] * 1e12, "cap")
    lk = sim.get("leakage", {})

    def power_of(state, pg=None):
        s = lk[state]["pg"]
        return sum(s[p] * volts[p] for p in s if volts[p] > 0 and (pg is None or p == pg)) * 1e9
    states = {}
    for when, val, pg in claim["leakage"]:
        st = f"when {when}" if when else "all0"
        res.add(cell, f"leakage_power ({pg})", f"when {when}" if when else "no condition", val,
                power_of(st, pg), "leakage")
        if when:
            states.setdefault(pg, []).append((when, val, power_of(st, pg)))
    # the states of one pg pin, pair by pair: one state's value given for another
    for pg, sts in sorted(states.items()):
        for i, (wa, ta, sa) in enumerate(sts):
            for wb, tb, sb in sts[i + 1:]:
                ok = ordered(ta, tb, sa, sb, "leakage")
                if ok is None:
                    continue
                trel = "<" if ta < tb else (">" if ta > tb else "=")
                note = (f"table {ta:.4g} {trel} {tb:.4g} where the simulation has {sa:.4g} {'<' if sa < sb else '>'} "
                        f"{sb:.4g}" + ("" if ok else ": the two states' values exchanged" if trel != "="
                                       else ": one value given for both"))
                res.verdict(cell, f"leakage_power ({pg})", f"when {wa} / when {wb}", ok, note, "leakage", "order")
    if claim["cell_leakage"] is not None:
        data = sorted({a["from"] for a in claim["arcs"] if a["type"] == "combinational"})
        if data:
            p = data[0]
            sim_l = (power_of(f"{p}=0") + power_of(f"{p}=1")) / 2
            where = f"mean over {p} low and high"
        elif claim["inputs"]:
            p = sorted(claim["inputs"])[0]
            v = swing(p)
            sim_l = (abs(lk[f"{p}=0"]["in"][p]) + abs(lk[f"{p}=1"]["in"][p])) / 2 * v * 1e9
            where = f"{p}'s current at each rail x {v:g} V"
        else:
            sim_l = power_of("all0")
            where = "supplies"
        res.add(cell, "cell_leakage_power", where, claim["cell_leakage"], sim_l, "leakage")
    _logic_rows(res, cell, claim, sim, volts)
