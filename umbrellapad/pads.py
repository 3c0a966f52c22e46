"""Geometry of the pad cells (plain rectangles in nm, like layout.py):

  bond pad   met5 plate with the passivation opening (the kit's pad layer) and,
             below the opening, the via stack down to a met2 plate: met2 with a
             via2 array, met3 with a via3 array, met4 with a via4 row, met5;
  I/O wiring the composed cell's own shapes over its parts: met2 stubs from the
             parts' pad-side pins up into the bond pad's met2 plate, the met3
             link of a receiver I/O (series stage PADI -> receiver PAD), and the
             pin shapes of the composed cell;
  corner     the pad-height corner: met3 straps turning the corner (L-shapes).
Numbers come from rules/sky130A.toml and templates/pad.toml only."""
from .layout import Layout, _array


def via_array(L, r, cut, space, enc_x, enc_y, box):
    """Cuts of size `cut` (rule names: size, space, enclosure) filling box = (x0, y0, x1, y1)."""
    x0, y0, x1, y1 = box
    for y in _array(y0, y1, r(cut), r(space), r(enc_y)):
        for x in _array(x0, x1, r(cut), r(space), r(enc_x)):
            L.rect(cut.split(".")[0], x, y, x + r(cut), y + r(cut))


def draw_bondpad(r, pt, name="umb_bondpad"):
    """The bond pad cell, origin at the lower-left of its plates."""
    L = Layout(name)
    W, H = pt.bw, pt.bond_height
    L.rect("met2", 0, 0, W, pt.m2_top)
    L.rect("met3", 0, 0, W, pt.m3_top)
    L.rect("met4", 0, pt.m2_top, W, pt.m4_top)
    L.rect("met5", 0, pt.m3_top, W, H)
    # via2 in met2 (met2 encloses more than met3 asks), via3 in the band above it,
    # via4 in the band above that; the cut names carry their size / space / enclosure rules
    via_array(L, r, "via2.1a", "via2.2", "via2.5", "via2.5", (0, 0, W, pt.m2_top))
    via_array(L, r, "via3.1", "via3.2", "via3.5", "via3.5", (0, pt.m2_top, W, pt.m3_top))
    via_array(L, r, "via4.1", "via4.2", "via4.4", "via4.4", (0, pt.m3_top, W, pt.m4_top))
    L.rect("pad", *pt.opening_rect())
    L.pins.append(("met5", (0, pt.m3_top, W, H), "PAD"))
    L.rect("prbndry", 0, 0, W, H)
    L.fingers = []
    return L


def corner_straps(tpl, H):
    """The L-shaped met3 straps of a corner H x H (see frames.corner_straps): drawn
    as place_corners puts it at the south-west die corner (R0), die corner at
    (0, 0), core at (H, H); each strap lies where the rows' cells, turned to
    face the core, put theirs."""
    out = []
    for net, y0, w in reversed(tpl.straps):
        a, b = H - y0 - w, H - y0
        out.append((net, [(a, a, H, b), (a, a, b, H)]))
    return out


def draw_corner(tpl, H, name):
    L = Layout(name)
    for net, rects in corner_straps(tpl, H):
        for rc in rects:
            L.rect("met3", *rc)
            L.pins.append(("met3", rc, net))
    L.rect("prbndry", 0, 0, H, H)
    L.fingers = []
    return L


def draw_io(r, pt, name, placed, plan, height, bondpad=True):
    """The composed cell's own shapes.

    placed: [(part, x offset, part info from layout.json)];
    plan: dict(pad=net on the bond pad or None, pad_pins=[(k, pin)], link=[(net, (k, pin), (k, pin))],
               core=[(net, k, pin)], pad_pin_name=name of the bond pad pin);
    Returns the Layout (shapes and pins of the top cell only)."""
    t = pt.slice
    L = Layout(name)
    W = sum(info["width"] for _, _, info in placed)

    def pin_rect(k, pin):
        part, x, info = placed[k]
        rs = [rc for layer, rc, n in info["pins"] if n == pin and layer == "met2"]
        return [(x + rc[0], rc[1], x + rc[2], rc[3]) for rc in rs][0]

    if bondpad:
        p2 = pt.by + pt.m2_top
        for k, pin in plan["pad_pins"]:
            x0, y0, x1, y1 = pin_rect(k, pin)
            L.rect("met2", x0, y0, x1, p2)
        L.pins.append(("met5", (pt.bx, pt.by + pt.m3_top, pt.bx + pt.bw, pt.by + pt.bond_height),
                       plan["pad_pin_name"]))
    for net, (ka, pa), (kb, pb) in plan["link"]:
        # core-side column of part ka up to the link height, met3 across, down onto the
        # pad-side column of part kb at y_high
        ax = sum(pin_rect(ka, pa)[0::2]) // 2 // 5 * 5
        bx = sum(pin_rect(kb, pb)[0::2]) // 2 // 5 * 5
        h = pt.link_w // 2
        v = r("via2.1a") // 2
        for (x, y) in ((ax, pt.link_lo), (bx, pt.link_hi)):
            L.rect("via2", x - v, y - v, x + v, y + v)
        L.rect("met3", min(ax, bx) - h, pt.link_lo - h, max(ax, bx) + h, pt.link_lo + h)
        L.rect("met3", bx - h, pt.link_lo - h, bx + h, pt.link_hi + h)
        L.labels.append(("met3", (min(ax, bx) + max(ax, bx)) // 2 // 5 * 5, pt.link_lo, net))
    for net, k, pin in plan["core"]:
        L.pins.append(("met2", pin_rect(k, pin), net))
    for net, y0, w in t.straps:
        L.pins.append(("met3", (0, y0, W, y0 + w), net))
    L.rect("prbndry", 0, 0, W, height)
    L.fingers = []
    return L
