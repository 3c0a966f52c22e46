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
A value is within when |table - sim| <= TOL x |sim| (or <= FLOOR[kind], for values near
zero); `within` is the one verdict (tests/test_libcheck.py holds it at its limits).
A table is read at a simulated point by bilinear interpolation (at the table's own index
values: exact)."""
from ..char import libread

TOL = 0.10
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


def within(table, sim, kind, tol=TOL):
    """The verdict: the table's value is within tol of the simulation (relative), or
    within the kind's floor of it."""
    return abs(table - sim) <= max(tol * abs(sim), FLOOR[kind])


class Result:
    def __init__(self):
        self.rows = []          # (cell, entry, where, table, sim, ok)

    def add(self, cell, entry, where, table, sim, kind):
        ok = within(table, sim, kind)
        self.rows.append(dict(cell=cell, entry=entry, where=where, table=table, sim=sim, kind=kind, ok=ok))

    @property
    def bad(self):
        return [r for r in self.rows if not r["ok"]]


def fmt(r):
    rel = "" if r["sim"] == 0 else f" ({(r['table'] - r['sim']) / abs(r['sim']):+.1%})"
    return f"{r['cell']} {r['entry']} {r['where']}: table {r['table']:.4g}, simulation {r['sim']:.4g}{rel}"


def compare_cell(res, cell, claim, sim):
    """Add every entry of one cell's claims, compared with its simulation, to res."""
    volts = {p: v for p, (_, v) in claim["pg"].items()}

    def swing(pin):
        d = claim["inputs"].get(pin) or claim["outputs"].get(pin)
        return volts.get(d["power"], 0.0)
    arcs = sim.get("arcs", {})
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
    for pw in claim["power"]:
        key = f"{pw['from']}>{pw['to']}>combinational"
        pts = arcs.get(key, [])
        vout = swing(pw["to"])
        for g, tab in sorted(pw["tables"].items()):
            e = "e_r" if g == "rise_power" else "e_f"
            for m in pts:
                sim_e = m[e] - (m["c"] * vout * (m["v1"] - m["v0"]) if g == "rise_power" else 0.0)
                t = libread.read_at(tab, m["tr_ns"], m["c_pf"])
                res.add(cell, g, f"{pw['from']} -> {pw['to']} at {m['tr_ns']:g} ns / {m['c_pf']:g} pF",
                        t, sim_e * 1e12, "energy")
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
    for when, val, pg in claim["leakage"]:
        st = f"when {when}" if when else "all0"
        res.add(cell, f"leakage_power ({pg})", f"when {when}" if when else "no condition", val,
                power_of(st, pg), "leakage")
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
