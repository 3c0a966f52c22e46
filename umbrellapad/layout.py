"""Geometry: draws a placed driver slice as plain rectangles (nm) per kit layer.

Input: rules, template, sizing, placement.  Output: a Layout (shapes, labels,
the channel nets and the signal columns the router needs)."""
from collections import defaultdict

from .place import stack_pattern


class Layout:
    def __init__(self, name):
        self.name = name
        self.shapes = defaultdict(list)       # layer -> [(x0, y0, x1, y1)]
        self.labels = []                      # (layer, x, y, text)
        self.pins = []                        # (layer, rect, name)
        self.channel_nets = []                # (net, x0, x1) spans for the track router
        self.columns = []                     # (net, x0, x1, y0, y1) met2 signal columns
        self.fingers = []                     # per finger facts for the invariant test
        self.split_gates = []                 # split-gate contacts fed from met2: {net, x, y, dev}
        self.narrow = {}                      # net -> met2 width of its pin column above the pin

    def rect(self, layer, x0, y0, x1, y1):
        assert x1 > x0 and y1 > y0, (layer, x0, y0, x1, y1)
        self.shapes[layer].append((x0, y0, x1, y1))


def _array(lo, hi, size, space, enc):
    """Centred cut positions (lower edges) of size `size` in [lo+enc, hi-enc], pitch size+space."""
    usable = hi - lo - 2 * enc
    if usable < size:
        return []
    n = (usable - size) // (size + space) + 1
    total = n * size + (n - 1) * space
    start = lo + enc + ((usable - total) // 2) // 5 * 5
    return [start + k * (size + space) for k in range(n)]


Y_EN_MET3 = 8000      # tri-state: height of the met3 run carrying the enable to the nfet enable bar
Y_ENB_MET2 = 10000    # tri-state: height of the met2 run carrying the inverted enable to the pfet enable bar


def draw_driver(r, t, sizing, placement, nets=None):
    """Draw the placed stages of a driver.  Stage roles (sizing.layout_stages()):
    chain (an inverter of the tapered chain), eninv (the tri-state enable
    inverter) and stack (the tri-state output stage: output fingers in series
    with enable fingers through virtual rails)."""
    L = Layout(sizing.name)
    L.blocked_x = []
    en_info, fb_info = draw_stages(r, t, L, sizing, sizing.layout_stages(), placement)
    L.out_side = "vdd" if sizing.kind == "rcclamp" else sizing.side["out"]
    L.drain_bus_h2 = r("ct.1") // 2 + r("met1.5")
    if getattr(sizing, "res", None):
        _draw_resistor(r, t, L, sizing)
    _merge_spans(L, r("met1.2"))
    if en_info:
        _route_enable(r, t, L, en_info)
    if fb_info:
        _route_feedback(r, t, L, fb_info)
    return L


def split_bars(r, t):
    """Split-gate stage (level-shifter half): y of the nfet gate bar (low in the
    channel) and of the pfet gate bar (high), each contact midway between its
    row (licon.14; licon.9+psdm.5a to p-diffusion) and the channel track, whose
    bus its met1 pad clears by met1.2.  InputError if the channel is too low."""
    from . import InputError
    nrow_top = t.nrow_y + t.nrow_h
    ybar = (nrow_top + t.channel // 2) // 5 * 5
    lic, pad = r("licon.1") // 2, 160
    clear = r("ct.1") // 2 + r("met1.5") + r("met1.2") + pad        # pad edge to the bus
    lo_n, hi_n = nrow_top + r("licon.14") + lic, ybar - clear
    lo_p, hi_p = ybar + clear, t.prow_y - r("licon.9+psdm.5a") - lic
    if lo_n > hi_n or lo_p > hi_p:
        raise InputError(t.path, f"{getattr(t, 'field', 'rows')}.channel",
                         f"{t.channel / 1000} um leaves no room for split gate bars")
    return (lo_n + hi_n) // 2 // 5 * 5, -(-(lo_p + hi_p) // 2 // 5) * 5


def draw_stages(r, t, L, sizing, stages, placement):
    """Draw placed stages into L on the rows of template / region t with the
    rules (device flavour) r.  Sets L.ybar (the region's channel track) and
    appends the stage-output spans to L.channel_nets.  Returns the tri-state
    and Schmitt routing facts (en_info, fb_info).  Roles: chain, eninv, stack,
    fb, rres, ncap, nclamp, ggn, diode, and split (a level-shifter half: nfet
    and pfet gates on separate bars, net_in on the nfet, net_pin on the pfet).
    A stage with bus_to (nm) drives a net that leaves the region: its span runs
    to that x instead of to the next stage or a pin."""
    lic, mc = r("licon.1"), r("ct.1")
    nrow_top = t.nrow_y + t.nrow_h
    prow_top = t.prow_y + t.prow_h
    ybar = nrow_top + t.channel // 2              # gate-bar / channel-track centre
    ybar = ybar // 5 * 5
    bar_h2 = lic // 2 + r("licon.8a")            # half height of the poly gate bar
    m1e, m1e1 = r("met1.4"), r("met1.5")
    L.ybar = ybar
    pins = set(sizing.pin_list())

    def contacts(x_c, y0, y1, mcons=True):
        """licon and mcon stacks of one contact column over diff [y0, y1]."""
        lys = _array(y0, y1, lic, r("licon.2"), r("licon.5a"))
        mys = _array(y0, y1, mc, r("ct.2"), 0)
        for y in lys:
            L.rect("licon1", x_c - lic // 2, y, x_c + lic // 2, y + lic)
        for y in (mys if mcons else []):
            L.rect("mcon", x_c - mc // 2, y, x_c + mc // 2, y + mc)
        return lys, mys

    def poly_contact(xc, yc, met1_half=None):
        """licon on a poly pad with npc, li1 pad and an mcon; returns nothing."""
        L.rect("poly", xc - lic // 2 - r("licon.8"), yc - bar_h2, xc + lic // 2 + r("licon.8"), yc + bar_h2)
        L.rect("licon1", xc - lic // 2, yc - lic // 2, xc + lic // 2, yc + lic // 2)
        e = r("licon.15")
        L.rect("npc", xc - lic // 2 - e, yc - lic // 2 - e, xc + lic // 2 + e, yc + lic // 2 + e)
        L.rect("li1", xc - lic // 2, yc - 175, xc + lic // 2, yc + 175)
        L.rect("mcon", xc - mc // 2, yc - mc // 2, xc + mc // 2, yc + mc // 2)

    en_info, fb_info = {}, {}
    out_si = max(k for k, ls in enumerate(stages) if ls["role"] in ("chain", "stack", "nclamp", "ggn", "diode"))
    for si, (ls, pl) in enumerate(zip(stages, placement)):
        st, role = ls["dev"], ls["role"]
        nf, wn, wp, X, pitch, end = pl["nf"], pl["wn"], pl["wp"], pl["x"], pl["pitch"], pl["end"]
        net_in, net_out = ls["net_in"], ls["net_out"]
        if role == "diode":
            _draw_diode(r, t, L, X, X + pitch, wn, wp, contacts, net_out, si == out_si)
            continue
        stack = role == "stack"
        Ln, Lp = st["n"]["L"], st["p"]["L"]
        xr = X + 2 * end + nf * pitch
        sh = 300 if stack else 0                  # place.STACK_SHIFT
        if pl.get("align") == "channel":
            # compact inverter: fingers against the channel (short drains and gates);
            # a stacked stage keeps poly.2 from its enable gates' end caps to the bar
            clear = bar_h2 + r("poly.2") + r("poly.8") if stack else 0
            ny1 = min(nrow_top, ybar - clear) if stack else nrow_top
            py0 = max(t.prow_y, ybar + clear) if stack else t.prow_y
            ny0, py1 = ny1 - wn, py0 + wp
        else:
            ny0, ny1 = t.nrow_y + sh, t.nrow_y + sh + wn
            py0, py1 = prow_top - sh - wp, prow_top - sh
        has_n, has_p = wn > 0, wp > 0          # clamp, capacitor, resistor: one row only
        if has_n:
            L.rect("diff", X, ny0, xr, ny1)
        if has_p:
            L.rect("diff", X, py0, xr, py1)
        cols = [X + end + j * pitch for j in range(nf + 1)]
        gates = [c + pitch // 2 for c in cols[:-1]]
        kinds, en_n, en_p = stack_pattern(nf, stack, ls.get("pfet_en_out", False))
        split = role == "split"
        if split:
            yn, yp = split_bars(r, t)
        for j, g in enumerate(gates):
            if split:
                L.rect("poly", g - Ln // 2, ny0 - r("poly.8"), g + Ln // 2, yn)
                L.rect("poly", g - Lp // 2, yp, g + Lp // 2, py1 + r("poly.8"))
                continue
            # an enable finger's gate runs to its enable bar (below the nfets /
            # above the pfets), an output finger's to the channel gate bar
            if en_n[j]:
                L.rect("poly", g - Ln // 2, ny0 - 490, g + Ln // 2, ny1 + r("poly.8"))
            elif has_n:
                L.rect("poly", g - Ln // 2, ny0 - r("poly.8"), g + Ln // 2, ybar)
            if en_p[j]:
                L.rect("poly", g - Lp // 2, py0 - r("poly.8"), g + Lp // 2, py1 + 490)
            elif has_p:
                L.rect("poly", g - Lp // 2, ybar, g + Lp // 2, py1 + r("poly.8"))
        # channel gate bar and its contact at the first (source) column
        c0 = cols[0]
        gl = [g for j, g in enumerate(gates) if not (en_n[j] and en_p[j])]
        Lb = max(Ln if has_n else 0, Lp if has_p else 0)
        if split:
            # two bars, each contacted at c0: the nfet gate (net_in) takes a via
            # from a met2 column below; the pfet gate (net_pin) either rises from
            # the previous stage's bus on a met1 stub or takes a via from a met2 link
            for yc, Lg in ((yn, Ln), (yp, Lp)):
                L.rect("poly", c0 - lic // 2 - r("licon.8"), yc - bar_h2, gl[-1] + Lg // 2, yc + bar_h2)
                poly_contact(c0, yc)
            L.rect("met1", c0 - 160, yn - 160, c0 + 160, yn + 160)
            L.rect("via", c0 - 75, yn - 75, c0 + 75, yn + 75)
            L.split_gates.append(dict(net=net_in, x=c0, y=yn, dev="n"))
            if ls.get("pin_from") == "bus":
                L.rect("met1", c0 - mc // 2 - m1e, ybar - mc // 2 - m1e1, c0 + mc // 2 + m1e, yp + mc // 2 + m1e1)
            else:
                L.rect("met1", c0 - 160, yp - 160, c0 + 160, yp + 160)
                L.rect("via", c0 - 75, yp - 75, c0 + 75, yp + 75)
                L.split_gates.append(dict(net=ls["net_pin"], x=c0, y=yp, dev="p"))
            xp = c0
            strap, gstrap = True, False
        else:
            L.rect("poly", c0 - lic // 2 - r("licon.8"), ybar - bar_h2, gl[-1] + Lb // 2, ybar + bar_h2)
            if pl.get("pin_left"):
                # the input pin's contact left of the island: its met2 column then runs
                # over field instead of over the stage's source column
                xp = (X - r("licon.14") - lic // 2) // 5 * 5
                L.rect("poly", xp - lic // 2 - r("licon.8"), ybar - bar_h2, c0, ybar + bar_h2)
                poly_contact(xp, ybar)
            else:
                xp = c0
                poly_contact(c0, ybar)
            strap = pl.get("strap", True)     # met1 over the li1 contact columns
            # gate strap: on a multi-finger stage whose drains cross the channel on met1,
            # the channel's li1 is free: an li1 strip over the gate bar, contacted at
            # every column position that does not cross the channel, so no gate sits
            # behind more than a few squares of poly
            gstrap = strap and has_n and has_p and role in ("chain", "stack", "eninv", "fb") and len(gl) >= 2
            if gstrap:
                bar_end = gl[-1] + Lb // 2
                xs_ = [c for j, c in enumerate(cols)
                       if j > 0 and kinds[j] != "D" and c + lic // 2 + r("licon.8") <= bar_end]
                for xc in xs_:
                    L.rect("licon1", xc - lic // 2, ybar - lic // 2, xc + lic // 2, ybar + lic // 2)
                e = r("licon.15")
                x_end = (xs_[-1] if xs_ else c0) + lic // 2
                L.rect("npc", c0 - lic // 2 - e, ybar - lic // 2 - e, x_end + e, ybar + lic // 2 + e)
                L.rect("li1", c0 - lic // 2, ybar - lic // 2 - r("li.5"), x_end + r("li.5"), ybar + lic // 2 + r("li.5"))
        if split:
            pass
        elif role == "ggn":
            # grounded gate: tied to VSS by a met1 strip down to the p+ band (the
            # strip overlaps the source column at c0, which is VSS as well)
            L.rect("met1", c0 - mc // 2 - m1e, t.ptap_y + 100, c0 + mc // 2 + m1e, ybar + mc // 2 + m1e1)
        elif role == "rres":
            # resistor: gate tied to the far rail by a met1 strip over the empty row
            if has_n:
                L.rect("met1", c0 - mc // 2 - m1e, ybar - mc // 2 - m1e1, c0 + mc // 2 + m1e, t.ntap_y + t.ring_w - 100)
            else:
                L.rect("met1", c0 - mc // 2 - m1e, t.ptap_y + 100, c0 + mc // 2 + m1e, ybar + mc // 2 + m1e1)
        elif net_in in pins and role != "fb":
            top = Y_EN_MET3 + 185 if role == "eninv" else ybar + 160
            L.rect("met1", xp - 160, ybar - 160, xp + 160, ybar + 160)
            L.rect("via", xp - 75, ybar - 75, xp + 75, ybar + 75)
            if role == "chain" and sizing.side["in"] == "pad":
                hw = t.pad_pin_w // 2
                L.columns.append((net_in, xp - hw, xp + hw, ybar - 160, t.height, "pad"))
            else:
                L.columns.append((net_in, xp - t.pin_w // 2, xp + t.pin_w // 2, 0, top, "core"))
                if role == "chain":
                    # above the pin square the column is only as wide as its via needs
                    L.narrow[net_in] = max(r("met2.1"), r("via.1a") + 2 * r("met2.4"))
        elif ls.get("link_in"):
            # the input arrives on a met2 column from another region: via on a met1
            # pad narrow in x (via.4a), long in y (via.5a)
            hx, hy = r("via.1a") // 2 + r("via.4a"), r("via.1a") // 2 + r("via.5a")
            L.rect("met1", c0 - hx, ybar - hy, c0 + hx, ybar + hy)
            L.rect("via", c0 - 75, ybar - 75, c0 + 75, ybar + 75)
            L.split_gates.append(dict(net=net_in, x=c0, y=ybar, dev="g"))
        else:
            L.rect("met1", c0 - mc // 2 - m1e, ybar - mc // 2 - m1e1, c0 + mc // 2 + m1e, ybar + mc // 2 + m1e1)
        if stack:
            # enable bars below the nfets / above the pfets, contacts left of the island
            xe = X - r("licon.14") - lic // 2 - 5
            ye_n, ye_p = ny0 - 415, py1 + 415
            ge_n = [g for j, g in enumerate(gates) if en_n[j]]
            ge_p = [g for j, g in enumerate(gates) if en_p[j]]
            L.rect("poly", xe, ny0 - 490, ge_n[-1] + Ln // 2, ny0 - 340)
            L.rect("poly", xe, py1 + 340, ge_p[-1] + Lp // 2, py1 + 490)
            for yc in (ye_n, ye_p):
                poly_contact(xe, yc)
                L.rect("met1", xe - 160, yc - 145, xe + 160, yc + 145)
                L.rect("via", xe - 75, yc - 75, xe + 75, yc + 75)
            en_info.update(xe=xe, ye_n=ye_n, ye_p=ye_p)
            # virtual-rail tracks (met1) under the nfets and over the pfets
            L.vtrack = (ny0 - 660, ny0 - 370, py1 + 370, py1 + 660)
        # contact columns
        drains, xs = [], []
        for j, c in enumerate(cols):
            kind = kinds[j]
            thin = not strap and kind == "D"
            nl, nm = contacts(c, ny0, ny1, not thin) if has_n else (None, None)
            pl_, pm = contacts(c, py0, py1, not thin) if has_p else (None, None)
            if role == "ncap":
                kind = "S"                      # capacitor: source and drain both on VSS
            h2 = mc // 2 + m1e1
            if role in ("ncap", "nclamp", "rres", "ggn") and kind == "S":
                if has_n:
                    L.rect("li1", c - lic // 2, t.ptap_y + 100, c + lic // 2, nl[-1] + lic + r("li.5"))
                    L.rect("met1", c - mc // 2 - m1e, t.ptap_y + 100, c + mc // 2 + m1e, nm[-1] + mc + m1e1)
                if has_p:
                    L.rect("li1", c - lic // 2, pl_[0] - r("li.5"), c + lic // 2, t.ntap_y + t.ring_w - 100)
                    L.rect("met1", c - mc // 2 - m1e, pm[0] - m1e1, c + mc // 2 + m1e, t.ntap_y + t.ring_w - 100)
                continue
            if role in ("nclamp", "rres", "ggn"):
                drains.append(c)
                if has_n:     # drain up to the channel track
                    L.rect("li1", c - lic // 2, nl[0] - r("li.5"), c + lic // 2, ybar + 175)
                    L.rect("met1", c - mc // 2 - m1e, nm[0] - m1e1, c + mc // 2 + m1e, ybar + h2)
                else:         # drain down to the channel track
                    L.rect("li1", c - lic // 2, ybar - 175, c + lic // 2, pl_[-1] + lic + r("li.5"))
                    L.rect("met1", c - mc // 2 - m1e, ybar - h2, c + mc // 2 + m1e, pm[-1] + mc + m1e1)
                continue
            if kind == "S":
                # sources: li1 into the guard bands; met1 to the rails (over the diff only when stacked)
                L.rect("li1", c - lic // 2, t.ptap_y + 100, c + lic // 2, nl[-1] + lic + r("li.5"))
                L.rect("li1", c - lic // 2, pl_[0] - r("li.5"), c + lic // 2, t.ntap_y + t.ring_w - 100)
                if stack:
                    L.rect("met1", c - mc // 2 - m1e, nm[0] - m1e1, c + mc // 2 + m1e, nm[-1] + mc + m1e1)
                    L.rect("met1", c - mc // 2 - m1e, pm[0] - m1e1, c + mc // 2 + m1e, pm[-1] + mc + m1e1)
                    # the virtual-rail tracks cross the source columns on met1: li1
                    # passes under them, met1 (with mcons) carries the rest to the rails
                    t0, t1, t2, t3 = L.vtrack
                    for (ya, yb, lo_) in ((t.ptap_y + t.ring_w, t0 - r("met1.2"), True),
                                          (t3 + r("met1.2"), t.ntap_y, False)):
                        ms = _array(ya, yb, mc, r("ct.2"), r("met1.5"))
                        if not ms:
                            continue
                        if lo_:
                            L.rect("met1", c - mc // 2 - m1e, t.ptap_y + 100, c + mc // 2 + m1e, yb)
                        else:
                            L.rect("met1", c - mc // 2 - m1e, ya, c + mc // 2 + m1e, t.ntap_y + t.ring_w - 100)
                        for y in ms:
                            L.rect("mcon", c - mc // 2, y, c + mc // 2, y + mc)
                else:
                    L.rect("met1", c - mc // 2 - m1e, t.ptap_y + 100, c + mc // 2 + m1e, nm[-1] + mc + m1e1)
                    L.rect("met1", c - mc // 2 - m1e, pm[0] - m1e1, c + mc // 2 + m1e, t.ntap_y + t.ring_w - 100)
            elif kind == "X":
                # series node: down to the virtual VSS track, up to the virtual VDD track
                xs.append(c)
                t0, t1, t2, t3 = L.vtrack
                ym, yp = (t0 + t1) // 2, (t2 + t3) // 2
                L.rect("li1", c - lic // 2, ym - 85 - r("li.5") + 80, c + lic // 2, nl[-1] + lic + r("li.5"))
                L.rect("met1", c - mc // 2 - m1e, t0, c + mc // 2 + m1e, nm[-1] + mc + m1e1)
                L.rect("mcon", c - mc // 2, ym - mc // 2, c + mc // 2, ym + mc // 2)
                L.rect("li1", c - lic // 2, pl_[0] - r("li.5"), c + lic // 2, yp + 85 + r("li.5") - 80)
                L.rect("met1", c - mc // 2 - m1e, pm[0] - m1e1, c + mc // 2 + m1e, t3)
                L.rect("mcon", c - mc // 2, yp - mc // 2, c + mc // 2, yp + mc // 2)
            else:
                drains.append(c)
                if gstrap:      # li1 on the fingers only; met1 crosses the channel
                    L.rect("li1", c - lic // 2, nl[0] - r("li.5"), c + lic // 2, nl[-1] + lic + r("li.5"))
                    L.rect("li1", c - lic // 2, pl_[0] - r("li.5"), c + lic // 2, pl_[-1] + lic + r("li.5"))
                else:
                    L.rect("li1", c - lic // 2, nl[0] - r("li.5"), c + lic // 2, pl_[-1] + lic + r("li.5"))
                if strap:
                    L.rect("met1", c - mc // 2 - m1e, nm[0] - m1e1, c + mc // 2 + m1e, pm[-1] + mc + m1e1)
                else:
                    # li1 alone joins the nfet and pfet drains; one mcon under the channel track
                    L.rect("mcon", c - mc // 2, ybar - mc // 2, c + mc // 2, ybar + mc // 2)
        if xs:
            t0, t1, t2, t3 = L.vtrack
            L.rect("met1", xs[0] - mc // 2 - m1e, t0, xs[-1] + mc // 2 + m1e, t1)
            L.rect("met1", xs[0] - mc // 2 - m1e, t2, xs[-1] + mc // 2 + m1e, t3)
            L.labels.append(("met1", (xs[0] + xs[-1]) // 2 // 5 * 5, (t0 + t1) // 2, "vssv"))
            L.labels.append(("met1", (xs[0] + xs[-1]) // 2 // 5 * 5, (t2 + t3) // 2, "vddv"))
        for j, g in enumerate(gates):
            L.fingers.append(dict(stage=si, finger=j, gate_x=g, L_n=Ln, L_p=Lp, wn=wn, wp=wp,
                                  enable_n=en_n[j], enable_p=en_p[j]))
        # channel span of the stage output
        last = si == out_si and "bus_to" not in ls
        if role == "ncap":
            continue
        if role == "fb":
            # feedback inverter: a short bus over its drains, tied to n1 over met3
            e = r("via.1a") // 2 + r("via.5a")          # the met3 link's via lands on it
            x0, x1 = drains[0] - e, drains[-1] + e
            L.channel_nets.append((net_out, x0, x1, drains, False))
            fb_info.update(xf=(drains[0] + drains[-1]) // 2 // 5 * 5, net=net_out, net_in=net_in, y=ybar)
            continue
        if role == "rres":
            # the timer node runs to the last stage it gates (capacitor, first inverter)
            k = max(q for q, s2 in enumerate(stages) if s2["net_in"] == net_out)
            nx = placement[k]
            x0 = drains[0] - (mc // 2 + m1e)
            x1 = nx["x"] + nx["end"] + mc // 2 + m1e
            L.channel_nets.append((net_out, x0, x1, drains, False))
            continue
        if last and si + 1 < len(placement):
            # the output also gates the feedback inverter after it
            nxt = placement[si + 1]
            x0, x1 = drains[0] - 160, nxt["x"] + nxt["end"] + mc // 2 + m1e
        elif last and ls.get("link_in"):
            # the input's met2 column lands at c0: the output bus reaches right, so
            # the output column clears the input's
            x0, x1 = drains[0] - 160, drains[-1] + 560
        elif last:
            x0, x1 = drains[0] - 160, drains[-1] + 160
        elif role == "eninv":
            x0, x1 = drains[0] - (mc // 2 + m1e), drains[-1] + 560
            en_info.update(xv=drains[-1] + 400, net=net_out, net_en=net_in, c0=c0)
        elif "bus_to" in ls:
            # the net leaves the region: the bus runs to the x where a met2 column takes it
            x0 = min(drains[0] - (mc // 2 + m1e), ls["bus_to"] - 160)
            x1 = max(drains[-1] + mc // 2 + m1e, ls["bus_to"] + 160)
        else:
            x0 = drains[0] - (mc // 2 + m1e)
            nxt = placement[si + 1]
            x1 = nxt["x"] + nxt["end"] + mc // 2 + m1e
        L.channel_nets.append((net_out, x0, x1, drains, last))
    return en_info, fb_info


def _merge_spans(L, space):
    """Spans of one net that touch or come closer than met1.2 become one (a pad
    clamp's nfet and diode drains share the PAD bus)."""
    out = []
    for sp in sorted(L.channel_nets, key=lambda s: (s[0], s[1])):
        if out and out[-1][0] == sp[0] and sp[1] < out[-1][2] + space:
            n, x0, x1, d, last = out[-1]
            out[-1] = (n, x0, max(x1, sp[2]), d + list(sp[3]), last or sp[4])
        else:
            out.append(tuple(sp))
    L.channel_nets = out


def _draw_diode(r, t, L, X, xr, wn, wp, contacts, net, last):
    """A diode island pair: n+ diff in the nfet row (diode_pw2nd, anode the
    substrate), p+ diff in the pfet row (diode_pd2nw, cathode the n-well), both
    under the diode marker, every contact column on `net` over the channel."""
    lic, mc = r("licon.1"), r("ct.1")
    m1e, m1e1 = r("met1.4"), r("met1.5")
    ybar, h2 = L.ybar, mc // 2 + m1e1
    prow_top = t.prow_y + t.prow_h
    ny0, ny1 = t.nrow_y, t.nrow_y + wn
    py0, py1 = prow_top - wp, prow_top
    for (has, y0, y1) in ((wn > 0, ny0, ny1), (wp > 0, py0, py1)):
        if has:
            L.rect("diff", X, y0, xr, y1)
            L.rect("diode", X, y0, xr, y1)
    # contact columns: li1 (licon.1 + li.3) and met1 (mcon + 2 met1.4 + met1.2) pitch
    space = max(r("li.3"), mc + 2 * m1e + r("met1.2") - lic)
    cols = [x + lic // 2 for x in _array(X, xr, lic, space, r("licon.5c"))]
    for c in cols:
        nl, nm = contacts(c, ny0, ny1) if wn else (None, None)
        pl_, pm = contacts(c, py0, py1) if wp else (None, None)
        L.rect("li1", c - lic // 2, nl[0] - r("li.5") if wn else ybar - 175,
               c + lic // 2, pl_[-1] + lic + r("li.5") if wp else ybar + 175)
        L.rect("met1", c - mc // 2 - m1e, nm[0] - m1e1 if wn else ybar - h2,
               c + mc // 2 + m1e, pm[-1] + mc + m1e1 if wp else ybar + h2)
    L.channel_nets.append((net, cols[0] - 160, cols[-1] + 160, cols, last))


def _draw_resistor(r, t, L, sz):
    """Series poly resistor (res_generic_po) across the pfet row: the body under
    the poly.res marker, a contacted head at each end (licon in npc, li1, mcon,
    met1).  Left head: a via and the PAD column (met2) up to the pad edge.
    Right head: met1 down to the channel, where the PADI bus (the secondary
    clamp's drains) is extended to meet it."""
    from . import InputError
    lic, mc = r("licon.1"), r("ct.1")
    w, l = sz.res["w"], sz.res["l"]
    head = lic + 2 * r("licon.8a") + 2 * 40          # licon with poly enclosure, room for the npc
    total = l + 2 * head
    x0 = (t.width - total) // 2 // 5 * 5
    x1 = x0 + total
    lo = t.ring_w + r("poly.9")
    if x0 < lo:
        raise InputError(sz.path, "sres.res", f"{l / 1000} um body with its heads needs {total / 1000} um; "
                         f"the slice leaves {(t.width - 2 * lo) / 1000} um (ring + poly.9 each side)")
    if w > t.prow_h:
        raise InputError(sz.path, "sres.res", f"{w / 1000} um wide does not fit the pfet row "
                         f"(rows.prow_height = {t.prow_h / 1000} um)")
    yc = (t.prow_y + t.prow_h // 2) // 5 * 5
    y0, y1 = yc - w // 2 // 5 * 5, yc - w // 2 // 5 * 5 + w
    L.rect("poly", x0, y0, x1, y1)
    L.rect("polyres", x0 + head, y0, x1 - head, y1)
    heads = []
    for xh in (x0 + head // 2 // 5 * 5, x1 - head // 2 // 5 * 5):
        ys = _array(y0, y1, lic, r("licon.2"), r("licon.8a"))
        for yy in ys:
            L.rect("licon1", xh - lic // 2, yy, xh + lic // 2, yy + lic)
        e = r("licon.15")
        L.rect("npc", xh - lic // 2 - e, ys[0] - e, xh + lic // 2 + e, ys[-1] + lic + e)
        L.rect("li1", xh - lic // 2, ys[0] - r("li.5"), xh + lic // 2, ys[-1] + lic + r("li.5"))
        ms = _array(ys[0] - r("li.5"), ys[-1] + lic + r("li.5"), mc, r("ct.2"), 0)
        for yy in ms:
            L.rect("mcon", xh - mc // 2, yy, xh + mc // 2, yy + mc)
        heads.append((xh, ms))
    (xl, ml), (xr, mr) = heads
    m1e, m1e1 = r("met1.4"), r("met1.5")
    # left head: met1 pad, via, PAD column to the pad edge
    L.rect("met1", xl - 160, ml[0] - m1e1, xl + 160, ml[-1] + mc + m1e1)
    L.rect("via", xl - 75, yc - 75, xl + 75, yc + 75)
    hw = t.pad_pin_w // 2
    L.columns.append((sz.pins["in"], xl - hw, xl + hw, yc - 160, t.height, "pad"))
    # right head: met1 down to the channel bus, which is extended to it
    L.rect("met1", xr - mc // 2 - m1e, L.ybar - 145, xr + mc // 2 + m1e, mr[-1] + mc + m1e1)
    k = [i for i, s in enumerate(L.channel_nets) if s[0] == sz.pins["out"]][0]
    n, a, b, d, last = L.channel_nets[k]
    L.channel_nets[k] = (n, min(a, xr - 160), max(b, xr + 160), d, last)
    L.res_heads = (xl, xr, yc)


def _route_feedback(r, t, L, e):
    """Schmitt receiver: the feedback inverter's drain bus joins n1 over met3 at
    the channel height (the output bus lies between them on the only track).
    The n1 via stack sits right of the pad column (met2) and left of the output
    strap (met2) with met2.2 to both."""
    net, xf = e["net"], e["xf"]
    span = [s for s in L.channel_nets if s[0] == net and s[2] < xf][0]
    # the bus between them: the feedback gate's net (the output, or n2 of a
    # receiver whose output is in another region)
    out = [s for s in L.channel_nets if s[0] == e["net_in"]][0]
    pad = [c for c in L.columns if c[5] == "pad"]
    s2, hw = r("met2.2"), r("via2.1a") // 2 + r("via2.5")     # met2 pad half width (x)
    xn = max([span[1] + hw] + [c[2] + s2 + hw for c in pad])
    xn = -(-xn // 5) * 5
    if xn + hw + s2 > out[1] or xn + hw > span[2]:
        from . import InputError
        raise InputError(t.path, "rows.channel",
                         f"no room for the feedback via on {net} between the pad column and the output bus")
    y = e.get("y", L.ybar)
    v, v2 = r("via.1a"), r("via2.1a")
    for x in (xn, xf):
        L.rect("via", x - v // 2, y - v // 2, x + v // 2, y + v // 2)
        L.rect("met2", x - hw, y - 160, x + hw, y + 160)
        L.rect("via2", x - v2 // 2, y - v2 // 2, x + v2 // 2, y + v2 // 2)
    L.rect("met3", xn - 165, y - 165, xf + 165, y + 165)
    L.blocked_x += [(xn - hw, xn + hw), (xf - hw, xf + hw)]


def _route_enable(r, t, L, e):
    """Tri-state enable routes (fixed topology, one crossing resolved on met3):
    EN : its core-side met2 column rises to Y_EN_MET3, met3 runs right to the
         enable contacts, met2 drops to the nfet enable bar contact;
    ENB: from the enable inverter's channel bus, met2 up to Y_ENB_MET2, right to
         the enable contacts, up to the pfet enable bar contact."""
    xe, c0, xv = e["xe"], e["c0"], e["xv"]
    v2, v2e = r("via2.1a"), r("via2.5")
    y3 = Y_EN_MET3
    for x in (c0, xe):
        L.rect("via2", x - v2 // 2, y3 - v2 // 2, x + v2 // 2, y3 + v2 // 2)
    L.rect("met3", c0 - 165, y3 - 165, xe + 165, y3 + 165)
    L.rect("met2", xe - 160, e["ye_n"] - 160, xe + 160, y3 + v2 // 2 + v2e)
    ybar, y2 = L.ybar, Y_ENB_MET2
    L.rect("via", xv - 75, ybar - 75, xv + 75, ybar + 75)
    L.rect("met2", xv - 160, ybar - 130, xv + 160, y2 + 130)
    L.rect("met2", xv - 160, y2 - 130, xe + 160, y2 + 130)
    L.rect("met2", xe - 160, y2 - 130, xe + 160, e["ye_p"] + 160)
    L.labels.append(("met2", xv, (ybar + y2) // 2 // 5 * 5, e["net"]))
    L.blocked_x += [(xe - 160, xe + 160), (xv - 160, xv + 160)]


def draw_frame(r, t, L, width=None):
    """Guard bands, side bars, n-well, implants, supply rails and the boundary of
    every region of the template (the 1.8 V template is one region), the met3
    straps and the boundary.  r: the rule table (each region's device flavour is
    taken from it).  width: slice width in nm (spacers may be narrower)."""
    W, H = (width or t.width), t.height
    L.rails = []
    for reg in t.regions:
        draw_region_frame(r.flavour(reg.flavour), reg, L, W)
    # the thick-oxide marker: one rectangle over each run of regions of one marker
    run = []
    for reg in t.regions + [None]:
        mk = r.flavour(reg.flavour).marker if reg else None
        if run and (mk != run[0][0]):
            m0, first, last = run[0][0], run[0][1], run[-1][1]
            L.rect(m0, 0, first.ptap_y - first.marker_margin, W,
                   max(last.nwell_top, last.ntap_y + last.ring_w) + last.marker_margin)
            run = []
        if mk:
            run.append((mk, reg))
    for net, y, w in t.straps:
        L.rect("met3", 0, y, W, y + w)
    for net, y, w in t.straps:
        L.pins.append(("met3", (0, y, W, y + w), net))
    L.rect("prbndry", 0, 0, W, H)


def draw_region_frame(r, t, L, W):
    """One region's guard bands (p+ band t.pnet, n+ band t.nnet), side bars,
    n-well, implants and rails.  (draw_frame adds a thick-oxide flavour's
    marker, hvi, t.marker_margin beyond the bands of each run of such regions.)"""
    rw, gap = t.ring_w, t.dev_gap
    nwb = t.nwell_bottom(r)
    L.nwell_bottom = nwb
    lic, mc = r("licon.1"), r("ct.1")
    # p+ band (VSS) and its side bars; n+ band (VDD) in the n-well and its side bars
    py0, py1 = t.ptap_y, t.ptap_y + rw
    ny0, ny1 = t.ntap_y, t.ntap_y + rw
    ps_top = nwb - r("difftap.11")
    ns_bot = nwb + r("difftap.10")
    ins = max(r("difftap.10"), r("nsd.5a"))     # taps inset so a lone slice is clean
    bars = [(ins, rw), (W - rw, W - ins)]
    if bars[1][0] <= bars[0][1] + r("difftap.3"):      # narrow slice: one merged bar
        bars = [(ins, W - ins)]
    for (x0, x1) in bars:
        L.rect("tap", x0, py0, x1, ps_top)
        L.rect("tap", x0, ns_bot, x1, ny1)
        xc = (x0 + x1) // 2 // 5 * 5
        # bar contacts only outside the bands (the bands carry their own arrays)
        for (y0, y1, lo) in ((py1, ps_top, True), (ns_bot, ny0, False)):
            ys = _array(y0, y1, lic, r("licon.2"), r("licon.7"))
            for y in ys:
                L.rect("licon1", xc - lic // 2, y, xc + lic // 2, y + lic)
            if lo:
                L.rect("li1", x0, py0, x1, ys[-1] + lic + r("li.5"))
            else:
                L.rect("li1", x0, ys[0] - r("li.5"), x1, ny1)
    L.rect("tap", ins, py0, W - ins, py1)
    L.rect("tap", ins, ny0, W - ins, ny1)
    for (y0, y1, net) in ((py0, py1, t.pnet), (ny0, ny1, t.nnet)):
        L.rect("li1", 0, y0, W, y1)
        L.rect("met1", 0, y0, W, y1)
        # licon.7 is the tap's enclosure in one direction (y here, the band is
        # 0.8 um tall); a spacer too narrow for it in x too (1 um in a thick-oxide
        # region, whose n-well encloses its n+ tap by difftap.19) keeps licon.5a in x
        ex = r("licon.7") if W - 2 * ins >= lic + 2 * r("licon.7") else r("licon.5a")
        for y in _array(y0, y1, lic, r("licon.2"), r("licon.7")):
            for x in _array(ins, W - ins, lic, r("licon.2"), ex):
                L.rect("licon1", x, y, x + lic, y + lic)
        for y in _array(y0, y1, mc, r("ct.2"), r("met1.5")):
            for x in _array(0, W, mc, r("ct.2"), 2 * r("ct.2")):
                L.rect("mcon", x, y, x + mc, y + mc)
    L.rect("nwell", 0, nwb, W, t.nwell_top)
    # implants: a partition of the slice into p+ and n+ regions
    h = gap // 2
    L.rect("psdm", 0, py0 - r("nsd.5a"), W, t.nrow_y - h)
    L.rect("nsdm", 0, t.ntap_y - h, W, ny1 + r("nsd.5a"))
    inner = W - 2 * (rw + h) >= r("nsdm.2")
    if inner:
        L.rect("psdm", 0, py0 - r("nsd.5a"), rw + h, nwb)
        L.rect("psdm", W - rw - h, py0 - r("nsd.5a"), W, nwb)
        # the inner n+/p+ boundary sits nsdm.1 above the n-well edge, so the four
        # regions never touch only at a corner
        yi = nwb + r("nsdm.1")
        L.rect("nsdm", rw + h, t.nrow_y - h, W - rw - h, yi)
        L.rect("psdm", rw + h, yi, W - rw - h, t.ntap_y - h)
        L.rect("nsdm", 0, nwb, rw + h, t.ntap_y - h)
        L.rect("nsdm", W - rw - h, nwb, W, t.ntap_y - h)
    else:
        L.rect("psdm", 0, py0 - r("nsd.5a"), W, nwb)
        L.rect("nsdm", 0, nwb, W, t.ntap_y - h)
    L.rails += [(t.pnet, (py0, py1)), (t.nnet, (ny0, ny1))]
