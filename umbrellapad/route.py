"""Track router on li1 / met1 / met2 for a slice.

  * channel: every stage-output net is a horizontal span in the channel between
    the nfet and pfet rows; spans are packed onto met1 tracks with the
    left-edge algorithm (template rows.channel_tracks tracks available);
  * signal columns: met2 verticals from channel pads to the slice edge pins
    (core side for inputs, pad side for the pad);
  * supply: met1 rails on the guard bands, via/via2 stacks up to the met3
    straps, placed only in the x-intervals the signal columns leave free.
li1 carries the contact columns (drawn by the geometry stage)."""
from . import InputError
from .layout import _array


def left_edge(spans, ntracks, space):
    """spans: [(net, x0, x1, ...)] -> [(track, span)].  Raises if more tracks are needed."""
    tracks = []                                # right end per track
    out = []
    for sp in sorted(spans, key=lambda s: (s[1], s[2], s[0])):
        for k, right in enumerate(tracks):
            if sp[1] >= right + space:
                tracks[k] = sp[2]
                out.append((k, sp))
                break
        else:
            tracks.append(sp[2])
            out.append((len(tracks) - 1, sp))
    return out, len(tracks)


def route(r, t, L, pad_net, width=None):
    if L.channel_nets:
        route_channel(r, t, L, pad_net, L.channel_nets, L.ybar)
    return route_columns(r, t, L, width)


def route_channel(r, t, L, pad_net, spans, y_track):
    """Pack one channel's spans (at y_track) onto its met1 track(s); the output
    span gets its pad / pin column.  t: the template or the region of the channel."""
    H = t.height
    h2 = L.drain_bus_h2
    assigned, used = left_edge(spans, t.channel_tracks, r("met1.2"))
    if used > t.channel_tracks:
        raise InputError(t.path, "rows.channel_tracks",
                         f"channel needs {used} met1 tracks, template allows {t.channel_tracks}")
    if used > 1:
        raise InputError(t.path, "rows.channel_tracks", "only one channel track fits between the gate bars")
    pad_cols = []
    named = set()
    for k, (net, x0, x1, drains, last) in assigned:
        y = y_track
        L.rect("met1", x0, y - h2, x1, y + h2)
        if not last and net not in named:
            # one label per net: a second piece joined by other layers (the Schmitt
            # feedback bus) stays unnamed, so a broken join cannot be hidden by
            # two labels of the same name
            named.add(net)
            L.labels.append(("met1", (x0 + x1) // 2 // 5 * 5, y, net))
        if last:
            # pad net: met2 strap over the bus, one via per drain column, met2 to the pad edge
            L.rect("met2", x0, y - 130, x1, y + 130)
            for d in drains:
                L.rect("via", d - 75, y - 75, d + 75, y + 75)
            xc = ((x0 + x1) // 2) // 5 * 5
            if getattr(L, "out_side", "pad") == "vdd":
                # rail clamp: the drain bus is VDD: a met2 column up to the n+ band
                # with vias to the VDD rail and via2s to the VDD strap
                hw = t.pad_pin_w // 2
                top = t.ntap_y + t.ring_w
                L.rect("met2", xc - hw, y - 130, xc + hw, top)
                for vy in _array(t.ntap_y, top, r("via.1a"), r("via.2"), r("via.5a")):
                    for vx in _array(xc - hw, xc + hw, r("via.1a"), r("via.2"), r("via.5a")):
                        L.rect("via", vx, vy, vx + r("via.1a"), vy + r("via.1a"))
                a, b = max(t.vdd_y, y), min(t.vdd_y + t.vdd_w, top)
                for vy in _array(a, b, r("via2.1a"), r("via2.2"), r("via2.5")):
                    for vx in _array(xc - hw, xc + hw, r("via2.1a"), r("via2.2"), r("via2.5")):
                        L.rect("via2", vx, vy, vx + r("via2.1a"), vy + r("via2.1a"))
                L.blocked_x = getattr(L, "blocked_x", []) + [(xc - hw, xc + hw)]
            elif getattr(L, "out_side", "pad") == "core":
                hw = t.pin_w // 2
                L.columns.append((pad_net, xc - hw, xc + hw, 0, y + 130, "core"))
            else:
                hw = t.pad_pin_w // 2
                L.columns.append((pad_net, xc - hw, xc + hw, y - 130, H, "pad"))


def route_columns(r, t, L, width=None):
    """met2 signal and supply columns to the slice edges, and the supply via
    stacks from every rail to its strap in the x-intervals the columns leave free."""
    W, H = (width or t.width), t.height
    blocked = []
    for (net, x0, x1, y0, y1, side) in L.columns:
        nw = getattr(L, "narrow", {}).get(net) if side == "core" else None
        if nw:
            # the pin square at the core edge, then a column as narrow as its via
            xc = (x0 + x1) // 2
            L.rect("met2", x0, y0, x1, y0 + t.pin_w)
            L.rect("met2", xc - nw // 2, y0, xc + nw // 2, y1)
        else:
            L.rect("met2", x0, y0, x1, y1)
        if side == "supply":
            # pad-side supply column: a via2 array to every met3 strap of its net
            # it crosses (a template with several straps of one net joins them here)
            for sy0, sy1 in [(sy, sy + sw) for n, sy, sw in t.straps if n == net and sy < y1 and sy + sw > y0]:
                a, b = max(y0, sy0), min(y1, sy1)
                for vy in _array(a, b, r("via2.1a"), r("via2.2"), r("via2.5")):
                    for vx in _array(x0, x1, r("via2.1a"), r("via2.2"), r("via2.5")):
                        L.rect("via2", vx, vy, vx + r("via2.1a"), vy + r("via2.1a"))
        if side == "supply":
            L.pins.append(("met2", (x0, H - t.pin_w, x1, H), net))
        elif side == "core":
            L.pins.append(("met2", (x0, 0, x1, t.pin_w), net))
        else:
            L.pins.append(("met2", (x0, H - t.pin_w, x1, H), net))
        sp = r("met2.3b") if x1 - x0 > 3000 else r("met2.2")     # wide met2 keeps more space
        blocked.append((x0 - sp, x1 + sp))
    for (x0, x1) in getattr(L, "blocked_x", []):
        blocked.append((x0 - r("met2.2"), x1 + r("met2.2")))
    # supply stacks in the free intervals
    edge = 200
    free = []
    x = edge
    for (b0, b1) in sorted(blocked):
        if b0 > x:
            free.append((x, b0))
        x = max(x, b1)
    if W - edge > x:
        free.append((x, W - edge))
    for net, (y0, y1) in L.rails:
        for (a, b) in free:
            if b - a < 2 * r("via.5a") + r("via2.1a") + 2 * r("via2.5"):
                continue
            L.rect("met2", a, y0, b, y1)
            for vy in _array(y0, y1, r("via.1a"), r("via.2"), r("via.5a")):
                for vx in _array(a, b, r("via.1a"), r("via.2"), r("via.5a")):
                    L.rect("via", vx, vy, vx + r("via.1a"), vy + r("via.1a"))
            for vy in _array(y0, y1, r("via2.1a"), r("via2.2"), r("via2.5")):
                for vx in _array(a, b, r("via2.1a"), r("via2.2"), r("via2.5")):
                    L.rect("via2", vx, vy, vx + r("via2.1a"), vy + r("via2.1a"))
    return L
