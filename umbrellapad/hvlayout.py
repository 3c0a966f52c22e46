"""Generator front for slices drawn in a region template (the 3.3 V slices).

The sizing's stages carry the region they belong to; each region is placed
(place.place with the region as template and its flavour's rules), drawn
(layout.draw_stages) and its channel routed (route.route_channel) like a 1.8 V
slice.  Nets that cross regions run on met2 columns:
  * an input pin that gates stages in two regions (the level shifter's A): the
    lower stage is placed under the upper one (stage `align`), so the pin's
    core-side column rises straight through both gate contacts;
  * a stage output consumed by a split gate in another region (ab): the bus
    runs to the gate's x (`bus_to`), a met2 column rises from it;
  * a split pfet gate fed from a later stage's output in the same channel
    (ls): a via on that bus, met2 up to the gate bar's height and across.
Then the frame of every region (guard bands, n-wells, implants, thick-oxide
marker), the straps, and route.route_columns (pins, supply stacks)."""
from . import InputError
from .layout import Layout, draw_stages, draw_frame, _merge_spans, _route_feedback
from .place import place
from .route import route_channel, route_columns


def _by_region(sz, tpl):
    stages = sz.layout_stages()
    names = [r.region_name for r in tpl.regions]
    out = {n: [] for n in names}
    for k, ls in enumerate(stages):
        ls["order"] = k
        reg = ls.get("region")
        if reg not in out:
            raise InputError(sz.path, ls.get("field", "driver"),
                             f"stage in region {reg!r}: template {tpl.name} has {', '.join(names)}")
        out[reg].append(ls)
    return out


def _order(tpl, by):
    """Regions in placement order: a region after every region its aligned
    stages align to and its linked stages take their input from (template
    order otherwise); a cycle keeps the rest in template order."""
    made = {ls["net_out"]: r.region_name for r in tpl.regions for ls in by[r.region_name]}

    def needs(r):
        n = set()
        for ls in by[r.region_name]:
            if "align" in ls:
                n.add(ls["align"][0])
            if ls.get("link_in") and ls["net_in"] in made:
                n.add(made[ls["net_in"]])
        n.discard(r.region_name)
        return n
    rest, order = list(tpl.regions), []
    while rest:
        done = {r.region_name for r in order}
        nxt = next((r for r in rest if needs(r) <= done), rest[0])
        rest.remove(nxt)
        order.append(nxt)
    return order


def place_regions(rules, tpl, sz, solver=None):
    """{region: [placement]}: regions without aligned stages first, then the
    others with each aligned stage held at the x of the stage it aligns to."""
    by = _by_region(sz, tpl)
    order = _order(tpl, by)
    pl = {}
    for reg in order:
        st = by[reg.region_name]
        if not st:
            pl[reg.region_name] = []
            continue
        for ls in st:
            if "align" in ls:
                other, k = ls["align"]
                if other not in pl or k >= len(pl[other]):
                    raise InputError(sz.path, "driver", f"stage aligned to {other}[{k}], which is not placed")
                ls["x_fixed"] = pl[other][k]["x"]
            if ls.get("link_in"):
                # the input comes on a met2 column from the stage that drives it in
                # another region: keep the gate right of that stage's island, clear
                # of the driving stage's own input column (at its first column)
                src = [(o, k) for o in pl for k, q in enumerate(by[o]) if q["net_out"] == ls["net_in"]]
                if not src:
                    raise InputError(sz.path, ls.get("field", "driver"),
                                     f"stage fed by {ls['net_in']} from a region not yet placed")
                o, k = src[0]
                p = pl[o][k]
                ls["x_min"] = p["x"] + p["nf"] * p["pitch"] + 2 * p["end"] + rules("met2.2")
        f = rules.flavour(reg.flavour, tpl.path, f"{reg.field}.flavour")
        for ls in st:
            want = ls["dev"].get("flavour", sz.flavour)
            if want != reg.flavour:
                raise InputError(sz.path, ls.get("field", "driver"),
                                 f"a {want} stage in region {reg.region_name} of {reg.flavour} devices")
        out = any(ls["net_out"] == sz.pins.get("out") for ls in st)
        pl[reg.region_name] = place(f, reg, sz, solver=solver, layout_stages=st, pack=not out)
    return by, pl


def draw(rules, tpl, sz, solver=None):
    """Place, draw and route a sized slice in a region template.  Returns
    (Layout, flat placement list with the region of each stage, in the
    sizing's stage order)."""
    by, pl = place_regions(rules, tpl, sz, solver)
    L = Layout(sz.name)
    L.blocked_x = []
    L.drain_bus_h2 = rules("ct.1") // 2 + rules("met1.5")
    L.out_side = "vdd" if sz.kind == "rcclamp" else sz.side["out"]
    # where a stage's output leaves its region for a split gate elsewhere
    gate_x = {}
    for reg in tpl.regions:
        for ls, p in zip(by[reg.region_name], pl[reg.region_name]):
            if ls["role"] == "split" or ls.get("link_in"):
                gate_x[ls["net_in"]] = (reg.region_name, p["x"] + p["end"])
    channels = []
    for reg in tpl.regions:
        st = by[reg.region_name]
        if not st:
            continue
        for ls in st:
            g = gate_x.get(ls["net_out"])
            if g and g[0] != reg.region_name:
                ls["bus_to"] = g[1]
        f = rules.flavour(reg.flavour)
        L.channel_nets = []
        en_info, fb = draw_stages(f, reg, L, sz, st, pl[reg.region_name])
        _merge_spans(L, rules("met1.2"))
        if fb:
            _route_feedback(f, reg, L, fb)
        channels.append((f, reg, L.channel_nets, L.ybar))
        if en_info:
            stack = [ls for ls in st if ls["role"] == "stack"][0]
            _route_enable_hv(f, L, en_info, stack, L.channel_nets, L.ybar)
    ybars = {reg.region_name: y for (_, reg, _, y) in channels}
    _link_regions(rules, L, channels)
    draw_frame(rules, tpl, L)
    for f, reg, spans, y in channels:
        route_channel(f, reg, L, sz.pins.get("out"), spans, y)
    L.channel_nets = [s for (_, _, spans, _) in channels for s in spans]
    L.ybar = ybars
    route_columns(rules, tpl, L)
    flat = []
    for reg in tpl.regions:
        for ls, p in zip(by[reg.region_name], pl[reg.region_name]):
            flat.append((ls["order"], dict(p, region=reg.region_name)))
    return L, [p for _, p in sorted(flat, key=lambda q: q[0])]


ENB_DROP = 1000         # the enable's met3 run lies this far below the channel track (nm)
ENB_OFF = 100           # the inverted enable's via stack: this far right of its stage's drain (via.5a)


def _route_enable_hv(r, L, e, stack, spans, ybar):
    """The level-shifted enables to the stacked output stage's enable bars
    (contacts at xe left of the island, ye_n below the nfets, ye_p above the
    pfets), over met3 between the region's straps:
      EN (en_n, the enable latch's output): via2 on the met2 link that rises
          from its bus to the first latch half's pfet gate (_link_regions puts
          that link's via midway between the drain and the bus end), met3 down
          ENB_DROP and along to xe, met2 down to the nfet enable bar;
      ENB (en_p, the enable inverter's output): a via stack on its bus, met3
          along the channel track to xe, met2 up to the pfet enable bar.
    Every met2 link of the latches (at yn / yp, the split gate bars) clears
    the via stacks' met2 pads by met2.2 in y."""
    from . import InputError
    v, v2 = r("via.1a") // 2, r("via2.1a") // 2
    px, py = v2 + r("via2.5"), v2 + r("via2.4")     # met2 pad around via2 (covers via1's enclosure)
    m3 = 165                                         # met3 half width: met3.1 and via2 enclosure
    xe = e["xe"]

    def span(net):
        sp = [q for q in spans if q[0] == net]
        if not sp:
            raise InputError(stack.get("field", "driver"), "region", f"no channel bus of {net} to take to the enables")
        return sp[0]

    def stack_at(x, y, via1=True):
        if via1:
            L.rect("via", x - v, y - v, x + v, y + v)
        L.rect("met2", x - px, y - py, x + px, y + py)
        L.rect("via2", x - v2, y - v2, x + v2, y + v2)
        L.blocked_x.append((x - px, x + px))
    # EN: on the latch's pfet-gate link
    n, x0, x1, drains, _ = span(stack["en_n"])
    xa = (drains[-1] + x1) // 2 // 5 * 5        # _link_regions' via on this bus
    ya = ybar - ENB_DROP
    stack_at(xa, ybar, via1=False)
    L.rect("met3", xa - m3, ya - m3, xa + m3, ybar + m3)
    L.rect("met3", xa - m3, ya - m3, xe + m3, ya + m3)
    stack_at(xe, ya, via1=False)
    L.rect("met2", xe - 160, e["ye_n"] - 160, xe + 160, ya + py)
    # ENB: on the enable inverter's bus
    n, x0, x1, drains, _ = span(stack["en_p"])
    xb = drains[-1] + ENB_OFF
    if xb + v + r("via.5a") > x1:
        raise InputError(stack.get("field", "driver"), "region", f"the {n} bus ends too close to its drain for a via")
    stack_at(xb, ybar)
    L.rect("met3", xb - m3, ybar - m3, xe + m3, ybar + m3)
    stack_at(xe, ybar, via1=False)
    L.rect("met2", xe - 160, ybar - py, xe + 160, e["ye_p"] + 160)
    L.blocked_x.append((xe - 160, xe + 160))
    L.labels.append(("met3", (xa + xe) // 2 // 5 * 5, ya, stack["en_n"]))
    L.labels.append(("met3", (xb + xe) // 2 // 5 * 5, ybar, stack["en_p"]))


def _link_regions(r, L, channels):
    """The met2 links of the split gates (see the module docstring)."""
    v, hw = r("via.1a") // 2, 160
    for gt in L.split_gates:
        net, x, y = gt["net"], gt["x"], gt["y"]
        # 1. a pin column already at this x (the aligned stage below): extend it
        cols = [k for k, c in enumerate(L.columns) if c[0] == net and c[1] <= x <= c[2]]
        if cols:
            k = cols[0]
            c = L.columns[k]
            L.columns[k] = c[:4] + (max(c[4], y + hw),) + c[5:]
            continue
        # 2. a bus of this net in some channel
        for f, reg, spans, yb in channels:
            sp = [s for s in spans if s[0] == net]
            if not sp:
                continue
            n, x0, x1, drains, last = sp[0]
            if yb != y and x0 <= x <= x1 and gt["dev"] in ("n", "g"):
                # from another region's channel straight up or down (the bus was run to this x)
                w = hw if gt["dev"] == "n" else v + r("via.4a")     # a chain gate's pad is narrow
                L.rect("via", x - v, yb - v, x + v, yb + v)
                L.rect("met2", x - w, min(yb, y) - hw, x + w, max(yb, y) + hw)
                L.blocked_x.append((x - w, x + w))
                break
            if abs(yb - y) < reg.channel and gt["dev"] == "p":
                # same channel: a via on the bus right of the latch, met2 up to the
                # pfet bar's height and left to the gate contact
                xv = (drains[-1] + x1) // 2 // 5 * 5
                L.rect("via", xv - v, yb - v, xv + v, yb + v)
                L.rect("met2", xv - hw, yb - 130, xv + hw, y + hw)
                L.rect("met2", min(x, xv) - hw, y - hw, max(x, xv) + hw, y + hw)
                break
        else:
            raise InputError(reg.path, "region", f"no route to the split gate {net} at x = {x / 1000} um")
