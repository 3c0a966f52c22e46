"""Placement: pick finger counts, finger widths, row alignment and stage positions.

Model (one per slice, plain data in, plain data out):
  for every stage s of a driver (an nfet and a pfet sharing gates), one option o
  out of its candidates (nf, align):
    nf                 finger count, the same for the nfet and the pfet, so every
                       gate is one straight poly line from the nfet row to the
                       pfet row (diffusion shared by neighbouring fingers: one
                       island per device, sources at both ends when nf is even)
    wn, wp             finger widths on the grid, wmin <= w <= row height,
                       nf * wn == Wn and nf * wp == Wp   (exact total width)
    align              "channel": the nfet top-aligned and the pfet bottom-aligned
                       to the channel, so the inverter is compact and its drain
                       columns and gate lines are as short as its fingers;
                       "rail": fingers against the guard bands (the series-stacked
                       tri-state output and the one-row clamp devices, whose
                       routes run on the rail side, have only this option)
    x_s                left diffusion edge; stages left to right in signal order,
                       spaced by difftap.3, inside the guard rings
  objective, lexicographic (solved tier by tier, each optimum fixed before the next)
    1. the delay's view of the wiring: for every node of the signal path (the
       input pin and each internal stage output) the estimated wire capacitance
       -- drain columns (li1 + met1), gate lines and gate bar beyond the
       diffusion (poly), the channel span from the driving drains to the last
       gate it reaches (met1) -- divided by the gate area the node drives; the
       wire capacitance per layer comes from the rule table ([parasitics], the
       kit's extraction numbers)
    2. even finger counts (both island ends are sources: less drain area and an
       output stage symmetric about its centre)
    3. the output stage centred in the slice (the pad tap sits at its centre, so
       the fingers are placed common-centroid about the pad tap and current
       spreads evenly to both sides); receivers, whose output leaves on the core
       side, have no centre
    4. least total row length, 5. channel alignment where both are equal,
    6. the other stages packed left (a unique optimum: both solvers agree)
OR-Tools CP-SAT solves it; cells with at most two stages use z3 (small cases).
Infeasibility is reported with the constraint that fails."""
from . import InputError

# stacked (tri-state output) stage: room below the nfets / above the pfets for the
# enable gate bar and the virtual-rail track, and poly.2 to the channel gate bar
STACK_SHIFT = 300


def stack_pattern(nf, stack=True, pfet_en_out=False):
    """(kinds, en_n, en_p) of a stage of nf fingers: the contact-column kinds
    ('S' rail, 'D' stage output, 'X' series node) and, per gate, whether the
    nfet / pfet finger there is an enable finger.

    Plain stage: columns S D S D ..., no enable fingers.  Stacked tri-state
    output, per 4 fingers (columns S X D X S):
      nfet row  S [out] X [en]  D [en]  X [out] S   enable nfet at PAD
      pfet row  S [en]  X [out] D [out] X [en]  S   enable pfet at VDD
    The enable nfet sits on the PAD side: while OE switches with the output
    nfet held on (n3 high), the series node under it stays at VSS, so n3 is
    not dragged through the output nfet's gate capacitance (with the enable
    nfet at VSS that node fell from PAD's level and pulled n3 down by up to
    131 mV, extracted).  The enable pfet stays at VDD: in Z with the output
    pfet on, the series pair then leaks as a stack of two off devices; an
    enable pfet at PAD leaks alone (2.7 uA into a 10 kohm pull at
    ff_100C_1v95, 2.2x the stack's, past the enable bench's 1 % of VDD),
    while the nfets' off leakage is negligible either way.
    pfet_en_out: the enable pfet on the output side too (pfet row as the nfet
    row: S [out] X [en] D [en] X [out] S), so the output pfet's source stays on
    the rail while the enable switches (the 3.3 V tri-state driver: with the
    enable pfet at VDDIO, the series node's swing of VDDIO/2 coupled the held-low
    output gate up by 0.11-0.16 V through the 45 um output pfet, extracted; its
    thick-oxide pfets' off leakage is small either way)."""
    if not stack:
        return [("S", "D")[j % 2] for j in range(nf + 1)], [False] * nf, [False] * nf
    en_n = [j % 4 in (1, 2) for j in range(nf)]
    return ([("S", "X", "D", "X")[j % 4] for j in range(nf + 1)],
            en_n, list(en_n) if pfet_en_out else [j % 4 in (0, 3) for j in range(nf)])


STACK_CLEAR = 165 + 210 + 130   # gate bar half height + poly.2 + poly.8 end cap


def STACK_HN(t):
    return min(t.nrow_h, t.nrow_h + t.channel // 2 - STACK_CLEAR) - STACK_SHIFT


def STACK_HP(t):
    return min(t.prow_h, t.prow_h + t.channel // 2 - STACK_CLEAR) - STACK_SHIFT


ALIGNABLE = ("chain", "eninv", "fb")     # two-row inverters
# channel or rail alignment: the two-row inverters and the stacked tri-state output
SCALE = 100                               # wiring cost units: 0.01 aF per um^2 of gate


def delay_nodes(sz):
    """Nets of the signal path whose wiring the delay sees: the input pin and
    every stage output (not a pin) that gates a later stage.  -> [(net,
    [driving stage indices], [gated stage indices])]"""
    stages = sz.layout_stages()
    pins = set(sz.pin_list())
    out = []
    nets = []
    if getattr(sz, "pins", None) and "in" in sz.pins and sz.kind in ("tapered", "tristate", "receiver"):
        nets.append(sz.pins["in"])
    for ls in stages:
        n = ls["net_out"]
        if n and n not in pins and n not in nets:
            nets.append(n)
    for n in nets:
        drv = [k for k, ls in enumerate(stages) if ls["net_out"] == n]
        use = [k for k, ls in enumerate(stages) if ls["net_in"] == n and ls["role"] not in ("rres", "ncap", "diode")]
        if use:
            out.append((n, drv, use))
    return out


def stage_geometry(rules, st):
    """Fixed per-stage numbers in nm: column pitch and end extension."""
    L = max(st["n"]["L"], st["p"]["L"])
    pitch = L + 2 * rules("licon.11") + rules("licon.1")
    end = rules("licon.1") // 2 + rules("licon.5c")
    return pitch, end


def strapped(role, nf, drives_pin):
    """met1 over the drain contact columns?  A single-finger inner stage (small,
    little current: li1 alone joins its nfet and pfet drains, an mcon meets the
    channel track) goes without; every other stage keeps met1 on its columns.
    (Measured on the R+C extraction with resistance on every net: dropping the
    met1 of the single-finger stages lowers the delay at every drive, dropping
    it on the multi-finger stages raises it at x4.)"""
    return not (role in ALIGNABLE and nf == 1 and not drives_pin)


def _wiring(rules, tpl, ls, nf, align, hn, hp, drives_pin=False):
    """Estimated wire capacitance (aF) of one stage option: (on its output net:
    drain columns, on its input net: gate lines beyond the diffusion + gate bar)."""
    r = rules
    st = ls["dev"]
    Wn, Wp = st["n"]["W"], st["p"]["W"]
    k = nf // 2 if ls["role"] == "stack" else nf
    wn, wp = (Wn // k if Wn else 0), (Wp // k if Wp else 0)
    ch = tpl.channel
    if align == "channel":
        col = wn + ch + wp
        extra_n, extra_p = 0, 0
    else:
        col = hn + ch + hp
        extra_n, extra_p = (hn - wn if Wn else 0), (hp - wp if Wp else 0)
    mc, m1e, lic = r("ct.1"), r("met1.4"), r("licon.1")
    drains = (nf + 1) // 2
    drain = drains * r.wire_af("li1", lic, col)
    if strapped(ls["role"], nf, drives_pin):
        drain += drains * r.wire_af("met1", mc + 2 * m1e, col)
    p8 = r("poly.8")
    Ln, Lp = st["n"]["L"], st["p"]["L"]
    gates = nf // 2 if ls["role"] == "stack" else nf
    line = 0.0
    if Wn:
        line += r.wire_af("poly", Ln, p8 + ch // 2 + extra_n)
    if Wp:
        line += r.wire_af("poly", Lp, p8 + ch // 2 + extra_p)
    pitch, _ = stage_geometry(r, st)
    bar = r.wire_af("poly", lic + 2 * r("licon.8a"), nf * pitch)
    return drain, gates * line + bar


def _problem(rules, tpl, sizing, path, layout_stages=None):
    g = rules.grid
    stages = []
    lstages = layout_stages if layout_stages is not None else sizing.layout_stages()
    for i, ls in enumerate(lstages):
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
                           Wn=st["n"]["W"] // g, Wp=st["p"]["W"] // g, stack=stack, role=ls["role"],
                           hn=hn // g, hp=hp // g, margin=ls["margin"] // g,
                           pitch=pitch // g, end=end // g,
                           aligns=("channel", "rail") if ls["role"] in ALIGNABLE + ("stack",) else ("rail",),
                           area=(st["n"]["W"] * st["n"]["L"] + st["p"]["W"] * st["p"]["L"]) / 1e6))
        if ls.get("x_fixed") is not None:
            stages[-1]["fixed"] = ls["x_fixed"] // g
        if ls.get("x_min") is not None:
            stages[-1]["x_min"] = -(-ls["x_min"] // g)
    if getattr(rules, "marker", None) and any(s["aligns"] == ("rail",) for s in stages):
        # a thick-oxide region: Magic keeps the marker (hvi) drawn beyond the hvi it
        # derives from the devices as mask hints and checks them for hvi.5 (0.7 um);
        # a rail-aligned n-diffusion next to a channel-aligned one leaves the hints
        # a diagonal gap below that.  One alignment per region: rail, as the stages
        # that can only be rail-aligned (split gates, clamps) take it
        for s in stages:
            s["aligns"] = ("rail",)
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
    P = dict(stages=stages, x_lo=x_lo, x_hi=x_hi, wmin_n=wmin_n, wmin_p=wmin_p,
             hn=hn, hp=hp, gap=gap, centre=(tpl.width // g) // 2, path=path)
    # the delay's nodes: weight = 1 / gate area driven; the stage options' wiring
    nodes = []
    # (the delay's nodes are the sizing's chain; a region's own stage list has no such map)
    for net, drv, use in (delay_nodes(sizing) if hasattr(sizing, "stages") and layout_stages is None else []):
        area = sum(stages[k]["area"] for k in use)
        nodes.append(dict(net=net, drv=drv, use=use, weight=SCALE / area))
    P["nodes"] = nodes
    out_w = {k: 0.0 for k in range(len(stages))}
    in_w = {k: 0.0 for k in range(len(stages))}
    for n in nodes:
        for k in n["drv"]:
            out_w[k] += n["weight"]
        for k in n["use"]:
            in_w[k] += n["weight"]
    m1 = rules.wire_af("met1", rules("ct.1") + 2 * rules("met1.4"), g)     # per grid step of channel track
    for n in nodes:
        n["span"] = round(n["weight"] * m1)
    # stages inside a node's channel span abut at difftap.3: any wider gap only
    # lengthens that span (what tier 1 chooses anyway; stated as a constraint it
    # leaves the later tiers one free position per block)
    P["abut"] = sorted({a for n in nodes if n["span"] > 0
                        for a in range(min(n["drv"] + n["use"]) + 1, max(n["drv"] + n["use"]) + 1)})
    # the n+ side bars start difftap.10 above the n-well edge; their nsdm reaches
    # nsd.5a below that and ring + nsd.5a into the slice
    corner_gap = (tpl.nwell_bottom(rules) + rules("difftap.10") - rules("nsd.5a")) - (
        tpl.nrow_y + tpl.nrow_h + rules("nsd.5a"))
    x_ch = rules.snap_up(tpl.ring_w + 2 * rules("nsd.5a") + rules("nsdm.1"))
    r_li3 = rules("li.3")
    core_in = sizing.pins.get("in") if getattr(sizing, "side", {}).get("in") == "core" else None
    out_pin = getattr(sizing, "pins", {}).get("out")
    for s, ls in zip(stages, lstages):
        s["drives_pin"] = ls["net_out"] == out_pin
        # (a stage aligned under another region's stage keeps its pin column on its
        # gate contact: the column rises straight on to the aligned stage's gate)
        s["pin_left"] = bool(core_in) and ls["role"] == "chain" and ls["net_in"] == core_in and not s["margin"] \
            and "align" not in ls
        opts = []
        for nf in _nf_candidates(P, s):
            for al in s["aligns"]:
                w = nf * s["pitch"] + 2 * s["end"] + s["margin"]
                cost = 0
                if not s["single"]:
                    dr, gt = _wiring(rules, tpl, ls, nf, al, s["hn"] * g, s["hp"] * g, s["drives_pin"])
                    cost = round(dr * out_w[s["i"]] + gt * in_w[s["i"]])
                lo, hi = max(P["x_lo"], s.get("x_min", 0)), P["x_hi"]
                if s["pin_left"]:
                    # room for the pin contact left of the island: licon.14 to the
                    # diffusion, li.3 from its li1 pad to the side bar's li1
                    lo = max(lo, rules.snap_up(tpl.ring_w + r_li3 + rules("licon.1") + rules("licon.14")) // g)
                if al == "channel" and s["Wn"] and corner_gap < rules("nsdm.1"):
                    # an nfet at the channel edge comes close to the n+ side bars'
                    # implant above the n-well edge: keep nsdm.1 to it sideways
                    lo, hi = max(lo, x_ch // g), min(hi, (tpl.width - x_ch) // g)
                opts.append(dict(nf=nf, align=al, w=w, odd=nf % 2, cost=cost, lo=lo, hi=hi))
        s["opts"] = opts
    if sizing.kind == "receiver":
        P["centre_stage"] = None
    else:
        P["centre_stage"] = len(stages) - 1
    return P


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


def _tiers(P, pick, xs, wid):
    """The objective tiers as (name, linear expression builder) over the option
    choice pick(s, o) -> 0/1 term, the positions xs and the widths wid."""
    S = P["stages"]

    def wiring():
        t = [o["cost"] * pick(s, k) for s in S for k, o in enumerate(s["opts"]) if o["cost"]]
        for n in P["nodes"]:
            mem = sorted(set(n["drv"]) | set(n["use"]))
            if len(mem) > 1 and n["span"]:
                t.append(n["span"] * (xs[mem[-1]] - xs[mem[0]]))
        return t

    def odd():
        return [pick(s, k) for s in S for k, o in enumerate(s["opts"]) if o["odd"]]

    def rowlen():
        return list(wid)

    def rail():
        return [pick(s, k) for s in S for k, o in enumerate(s["opts"])
                if o["align"] == "rail" and len(s["aligns"]) > 1]

    def packing():
        c = P["centre_stage"]
        return [x for k, x in enumerate(xs) if k != c]
    return [("wiring", wiring), ("odd", odd), ("centre", None), ("row length", rowlen),
            ("rail alignment", rail), ("packing", packing)]


def solve_cpsat(P):
    from ortools.sat.python import cp_model
    m = cp_model.CpModel()
    S = P["stages"]
    xv, wid, pk = [], [], []
    for s in S:
        bs = [m.NewBoolVar(f"o{s['i']}_{k}") for k in range(len(s["opts"]))]
        m.AddExactlyOne(bs)
        w = m.NewIntVar(0, 10 ** 6, f"w{s['i']}")
        m.Add(w == sum(o["w"] * b for o, b in zip(s["opts"], bs)))
        x = m.NewIntVar(P["x_lo"], P["x_hi"], f"x{s['i']}")
        m.Add(x >= sum(o["lo"] * b for o, b in zip(s["opts"], bs)))
        m.Add(x + w <= sum(o["hi"] * b for o, b in zip(s["opts"], bs)))
        if "fixed" in s:
            m.Add(x == s["fixed"])
        xv.append(x); wid.append(w); pk.append(bs)
    for a in range(1, len(S)):
        if a in P["abut"]:
            m.Add(xv[a] == xv[a - 1] + wid[a - 1] + P["gap"])
        else:
            m.Add(xv[a] >= xv[a - 1] + wid[a - 1] + P["gap"])
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.random_seed = 1
    solver.parameters.max_time_in_seconds = 20
    c = P["centre_stage"]
    for name, fn in _tiers(P, lambda s, k: pk[s["i"]][k], xv, wid):
        if name == "centre":
            if c is None:
                continue
            dev = m.NewIntVar(0, 10 ** 6, "dev")
            m.AddAbsEquality(dev, 2 * xv[c] + wid[c] - 2 * P["centre"])
            expr = dev
        else:
            terms = fn()
            if not terms:
                continue
            expr = sum(terms)
        m.Minimize(expr)
        st = solver.Solve(m)
        if st != cp_model.OPTIMAL:
            if st == cp_model.INFEASIBLE:
                raise InputError(P["path"], "template.slice.width",
                                 "infeasible: the stages do not fit between the guard rings "
                                 f"(need row length > {(P['x_hi'] - P['x_lo']) * 5 / 1000:.2f} um available; "
                                 "constraint: x_s + w_s <= slice width - ring - device_gap)")
            raise InputError(P["path"], "template.slice.width", f"placement tier {name!r}: no optimum proven")
        m.Add(expr == round(solver.ObjectiveValue()))
        m.ClearObjective()
    out = []
    for s, bs, x in zip(S, pk, xv):
        k = [j for j, b in enumerate(bs) if solver.Value(b)][0]
        o = s["opts"][k]
        out.append(dict(nf=o["nf"], align=o["align"], x=solver.Value(x)))
    return out


def solve_z3(P):
    import z3
    S = P["stages"]
    o = z3.Optimize()
    xv, wid, pk = [], [], []
    for s in S:
        sel = z3.Int(f"o{s['i']}")
        o.add(sel >= 0, sel < len(s["opts"]))
        w = z3.Sum([z3.If(sel == k, op["w"], 0) for k, op in enumerate(s["opts"])])
        x = z3.Int(f"x{s['i']}")
        lo = z3.Sum([z3.If(sel == k, op["lo"], 0) for k, op in enumerate(s["opts"])])
        hi = z3.Sum([z3.If(sel == k, op["hi"], 0) for k, op in enumerate(s["opts"])])
        o.add(x >= P["x_lo"], x + w <= P["x_hi"], x >= lo, x + w <= hi)
        if "fixed" in s:
            o.add(x == s["fixed"])
        xv.append(x); wid.append(w); pk.append(sel)
    for a in range(1, len(S)):
        if a in P["abut"]:
            o.add(xv[a] == xv[a - 1] + wid[a - 1] + P["gap"])
        else:
            o.add(xv[a] >= xv[a - 1] + wid[a - 1] + P["gap"])
    c = P["centre_stage"]
    for name, fn in _tiers(P, lambda s, k: z3.If(pk[s["i"]] == k, 1, 0), xv, wid):
        if name == "centre":
            if c is None:
                continue
            d = 2 * xv[c] + wid[c] - 2 * P["centre"]
            o.minimize(z3.If(d >= 0, d, -d))
        else:
            terms = fn()
            if terms:
                o.minimize(z3.Sum(terms))
    if o.check() != z3.sat:
        raise InputError(P["path"], "template.slice.width",
                         "infeasible: the stages do not fit between the guard rings")
    mdl = o.model()
    out = []
    for s, sel, x in zip(S, pk, xv):
        op = s["opts"][mdl.eval(sel).as_long()]
        out.append(dict(nf=op["nf"], align=op["align"], x=mdl.eval(x).as_long()))
    return out


def place(rules, tpl, sizing, solver=None, layout_stages=None, pack=False):
    """Return per-stage placement in nm: nf, wn, wp, x, pitch, end, align.
    layout_stages: the stages of one region (default: all of the sizing's);
    a stage with x_fixed (nm) is held at that x, one with x_min (nm) starts no
    further left; pack: no output stage here
    to centre, every stage packed left."""
    P = _problem(rules, tpl, sizing, sizing.path, layout_stages)
    if pack:
        P["centre_stage"] = None
    if solver is None:
        solver = "z3" if len(P["stages"]) <= 2 else "cpsat"
    sol = solve_z3(P) if solver == "z3" else solve_cpsat(P)
    g = rules.grid
    out = []
    for s, v in zip(P["stages"], sol):
        nf = v["nf"]
        k = nf // 2 if s["stack"] else nf
        d = dict(nf=nf, wn=s["Wn"] // k * g, wp=s["Wp"] // k * g, x=(v["x"] + s["margin"]) * g,
                 pitch=s["pitch"] * g, end=s["end"] * g, solver=solver, align=v["align"],
                 strap=strapped(s["role"], nf, s["drives_pin"]))
        if s["pin_left"]:
            d["pin_left"] = True
        if s["stack"] or s["margin"]:
            d.update(stack=s["stack"], margin=s["margin"] * g)
        out.append(d)
    return out
