"""Placement: pick finger counts, finger widths and stage positions.

Model (one per slice, plain data in, plain data out):
  for every stage s of a driver (an nfet and a pfet sharing gates)
    nf_s               finger count, the same for the nfet and the pfet, so every
                       gate is one straight poly line from the nfet row to the
                       pfet row (diffusion shared by neighbouring fingers: one
                       island per device, sources at both ends when nf is even)
    wn_s, wp_s         finger widths on the grid, wmin <= w <= row height
    nf_s * wn_s == Wn_s and nf_s * wp_s == Wp_s   (exact total width)
    x_s                left diffusion edge; stages left to right in signal order,
                       spaced by difftap.3, inside the guard rings
  objective (lexicographic by weights)
    1. least total row length (fewest, tallest fingers)
    2. even finger counts (both island ends are sources: less drain area and an
       output stage symmetric about its centre)
    3. the output stage centred in the slice (the pad tap sits at its centre, so
       the fingers are placed common-centroid about the pad tap and current
       spreads evenly to both sides)
    4. the other stages packed left (a unique optimum: both solvers agree)
OR-Tools CP-SAT solves it; cells with at most two stages use z3 (small cases).
Infeasibility is reported with the constraint that fails."""
from . import InputError

# stacked (tri-state output) stage: room below the nfets / above the pfets for the
# enable gate bar and the virtual-rail track, and poly.2 to the channel gate bar
STACK_SHIFT = 300


STACK_CLEAR = 165 + 210 + 130   # gate bar half height + poly.2 + poly.8 end cap


def STACK_HN(t):
    return min(t.nrow_h, t.nrow_h + t.channel // 2 - STACK_CLEAR) - STACK_SHIFT


def STACK_HP(t):
    return min(t.prow_h, t.prow_h + t.channel // 2 - STACK_CLEAR) - STACK_SHIFT


# lexicographic weights (grid units): row length >> even fingers >> centring >> packing left
W_DEV = 20000
W_ODD = W_DEV * 8000
W_WID = W_ODD * 5


def stage_geometry(rules, st):
    """Fixed per-stage numbers in nm: column pitch and end extension."""
    L = max(st["n"]["L"], st["p"]["L"])
    pitch = L + 2 * rules("licon.11") + rules("licon.1")
    end = rules("licon.1") // 2 + rules("licon.5c")
    return pitch, end


def _problem(rules, tpl, sizing, path, layout_stages=None):
    g = rules.grid
    stages = []
    for i, ls in enumerate(layout_stages if layout_stages is not None else sizing.layout_stages()):
        st = ls["dev"]
        pitch, end = stage_geometry(rules, st)
        if ls["role"] == "diode":
            # a diode island has no gates: one "finger" as long as the sizing says
            pitch, end = max(st["n"]["L"], st["p"]["L"]), 0
            for t, h, key in (("n", tpl.nrow_h, "nrow_height"), ("p", tpl.prow_h, "prow_height")):
                if st[t]["W"] > h:
                    raise InputError(path, f"{ls.get('field', 'padclamp')}.d{t}",
                                     f"diode {st[t]['W'] / 1000} um tall does not fit the template row "
                                     f"(rows.{key} = {h / 1000} um)")
        stack = ls["role"] == "stack"
        hn = STACK_HN(tpl) if stack else tpl.nrow_h
        hp = STACK_HP(tpl) if stack else tpl.prow_h
        stages.append(dict(i=i, field=ls.get("field", f"driver.stages[{i}]"), single=ls["role"] == "diode",
                           Wn=st["n"]["W"] // g, Wp=st["p"]["W"] // g, stack=stack,
                           hn=hn // g, hp=hp // g, margin=ls["margin"] // g,
                           pitch=pitch // g, end=end // g))
        if ls.get("x_fixed") is not None:
            stages[-1]["fixed"] = ls["x_fixed"] // g
    x_lo = (tpl.ring_w + tpl.dev_gap) // g
    x_hi = (tpl.width - tpl.ring_w - tpl.dev_gap) // g
    # pre-checks naming the template constraint that cannot hold
    wmin_n = rules.devices["nfet_wmin"] // g
    wmin_p = rules.devices["pfet_wmin"] // g
    hn, hp = tpl.nrow_h // g, tpl.prow_h // g
    if hn < wmin_n:
        raise InputError(tpl.path, "rows.nrow_height", "below the minimum nfet width")
    if hp < wmin_p:
        raise InputError(tpl.path, "rows.prow_height", "below the minimum pfet width")
    gap = rules("difftap.3") // g
    return dict(stages=stages, x_lo=x_lo, x_hi=x_hi, wmin_n=wmin_n, wmin_p=wmin_p,
                hn=hn, hp=hp, gap=gap, centre=(tpl.width // g) // 2, path=path)


def _divisor_ok(W, nf, wlo, whi):
    if W == 0:                 # a stage with one row only (clamp, capacitor, resistor)
        return True
    return W % nf == 0 and wlo <= W // nf <= whi


def _nf_candidates(P, s):
    """Gate counts for which both devices split exactly into legal fingers.
    A stacked stage has 4k gates: k output and k enable fingers per device row,
    each pair (enable, output) sharing one series diffusion node."""
    if s["single"]:
        c = [1]
    elif s["stack"]:
        c = [nf for nf in range(4, 257, 4)
             if _divisor_ok(s["Wn"], nf // 2, P["wmin_n"], s["hn"])
             and _divisor_ok(s["Wp"], nf // 2, P["wmin_p"], s["hp"])]
    else:
        c = [nf for nf in range(1, 257)
             if _divisor_ok(s["Wn"], nf, P["wmin_n"], s["hn"]) and _divisor_ok(s["Wp"], nf, P["wmin_p"], s["hp"])]
    if not c:
        raise InputError(P["path"], s["field"],
                         "infeasible: no finger count splits W_n and W_p into equal grid-aligned fingers "
                         "between the minimum width and the template row heights "
                         "(template rows.nrow_height / rows.prow_height)")
    return c


def solve_cpsat(P):
    from ortools.sat.python import cp_model
    m = cp_model.CpModel()
    S = P["stages"]
    nfv, xv, wid, odd = [], [], [], []
    for s in S:
        cands = _nf_candidates(P, s)
        nf = m.NewIntVarFromDomain(cp_model.Domain.FromValues(cands), f"nf{s['i']}")
        w = m.NewIntVar(0, 10 ** 6, f"w{s['i']}")
        m.Add(w == nf * s["pitch"] + 2 * s["end"] + s["margin"])
        x = m.NewIntVar(P["x_lo"], P["x_hi"], f"x{s['i']}")
        m.Add(x + w <= P["x_hi"])
        if "fixed" in s:
            m.Add(x == s["fixed"])
        half = m.NewIntVar(0, 128, f"h{s['i']}")
        o = m.NewBoolVar(f"odd{s['i']}")
        m.Add(nf == 2 * half + o)
        nfv.append(nf); xv.append(x); wid.append(w); odd.append(o)
    for a in range(1, len(S)):
        m.Add(xv[a] >= xv[a - 1] + wid[a - 1] + P["gap"])
    last = len(S) - 1
    dev = m.NewIntVar(0, 10 ** 6, "dev")
    c2 = m.NewIntVar(0, 2 * 10 ** 6, "c2")
    m.Add(c2 == 2 * xv[last] + wid[last])
    m.AddAbsEquality(dev, c2 - 2 * P["centre"])
    # odd finger counts are penalised only where an even count is possible;
    # a region without the slice's output stage packs every stage left
    if P.get("pack"):
        m.Minimize(W_WID * sum(wid) + W_ODD * sum(odd) + sum(xv))
    else:
        m.Minimize(W_WID * sum(wid) + W_ODD * sum(odd) + W_DEV * dev + sum(xv[:-1]))
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.random_seed = 1
    solver.parameters.max_time_in_seconds = 20
    st = solver.Solve(m)
    if st not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
        raise InputError(P["path"], "template.slice.width",
                         "infeasible: the stages do not fit between the guard rings "
                         f"(need row length > {(P['x_hi'] - P['x_lo']) * 5 / 1000:.2f} um available; "
                         "constraint: x_s + w_s <= slice width - ring - device_gap)")
    return [dict(nf=solver.Value(nfv[k]), x=solver.Value(xv[k])) for k in range(len(S))]


def solve_z3(P):
    import z3
    S = P["stages"]
    o = z3.Optimize()
    nfv, xv, wid, cost = [], [], [], []
    for s in S:
        cands = _nf_candidates(P, s)
        nf = z3.Int(f"nf{s['i']}")
        o.add(z3.Or([nf == c for c in cands]))
        x = z3.Int(f"x{s['i']}")
        w = nf * s["pitch"] + 2 * s["end"] + s["margin"]
        o.add(x >= P["x_lo"], x + w <= P["x_hi"])
        if "fixed" in s:
            o.add(x == s["fixed"])
        nfv.append(nf); xv.append(x); wid.append(w)
        cost.append(W_WID * w + W_ODD * (nf % 2))
    for a in range(1, len(S)):
        o.add(xv[a] >= xv[a - 1] + wid[a - 1] + P["gap"])
    last = len(S) - 1
    d = 2 * xv[last] + wid[last] - 2 * P["centre"]
    if P.get("pack"):
        cost += xv
    else:
        cost.append(W_DEV * z3.If(d >= 0, d, -d))
        cost += xv[:-1]
    o.minimize(z3.Sum(cost))
    if o.check() != z3.sat:
        raise InputError(P["path"], "template.slice.width",
                         "infeasible: the stages do not fit between the guard rings")
    mdl = o.model()
    return [dict(nf=mdl[nfv[k]].as_long(), x=mdl[xv[k]].as_long()) for k in range(len(S))]


def place(rules, tpl, sizing, solver=None, layout_stages=None, pack=False):
    """Return per-stage placement in nm: nf, wn, wp, x, pitch, end.
    layout_stages: the stages of one region (default: all of the sizing's);
    a stage with x_fixed (nm) is held at that x; pack: no output stage here
    to centre, every stage packed left."""
    P = _problem(rules, tpl, sizing, sizing.path, layout_stages)
    P["pack"] = pack
    if solver is None:
        solver = "z3" if len(P["stages"]) <= 2 else "cpsat"
    sol = solve_z3(P) if solver == "z3" else solve_cpsat(P)
    g = rules.grid
    out = []
    for s, v in zip(P["stages"], sol):
        nf = v["nf"]
        k = nf // 2 if s["stack"] else nf
        d = dict(nf=nf, wn=s["Wn"] // k * g, wp=s["Wp"] // k * g, x=(v["x"] + s["margin"]) * g,
                 pitch=s["pitch"] * g, end=s["end"] * g, solver=solver)
        if s["stack"] or s["margin"]:
            d.update(stack=s["stack"], margin=s["margin"] * g)
        out.append(d)
    return out
