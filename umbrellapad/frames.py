"""Ring slices without logic: spacers, supply slices (guard bands, n-wells,
rails and met3 straps of the template; a supply slice adds a met2 column from
its strap to the pad edge: kind vdd / vss in the 1.8 V template, kind supply
with its net in a multi-supply template), and the corner slice (met3 straps
only, turned through 90 degrees).  slice.template names the template (default
the 1.8 V slice)."""
import tomllib

from . import InputError
from .layout import Layout, draw_frame
from .route import route

KINDS = ("spacer", "vdd", "vss", "supply", "corner")
COLUMN_W = 4000          # nm: the supply slice's met2 column to the pad edge


def load_spec(path, tpl, rules):
    try:
        with open(path, "rb") as f:
            d = tomllib.load(f)
    except tomllib.TOMLDecodeError as e:
        raise InputError(path, "-", f"malformed TOML: {e}")
    s = d.get("slice")
    if not isinstance(s, dict):
        raise InputError(path, "slice", "section missing")
    kind = s.get("kind")
    if kind not in KINDS:
        raise InputError(path, "slice.kind", f"must be one of {KINDS}, got {kind!r}")
    name = s.get("name")
    if not isinstance(name, str):
        raise InputError(path, "slice.name", "missing")
    pins = sorted(tpl.supplies)
    net = {"vdd": "VDD", "vss": "VSS"}.get(kind)
    if kind == "supply":
        # a supply slice of a multi-supply template names the strap it brings out
        net = s.get("net")
        if net not in tpl.supplies:
            raise InputError(path, "slice.net", f"{net!r} is not a strap of template {tpl.name} "
                             f"({', '.join(tpl.supplies)})")
    if kind == "corner":
        if "width" in s:
            raise InputError(path, "slice.width", "a corner is square (height x height): give no width")
        return dict(name=name, kind=kind, width=tpl.height, pins=pins)
    w = s.get("width", tpl.width / 1000)
    if isinstance(w, bool) or not isinstance(w, (int, float)):
        raise InputError(path, "slice.width", "not a number")
    wn = round(w * 1000)
    if wn <= 0 or wn > tpl.width or tpl.width % wn:
        raise InputError(path, "slice.width",
                         f"{w} um must divide the template slice width {tpl.width / 1000:g} um")
    for reg in tpl.regions:
        f = rules.flavour(reg.flavour)
        if wn < 2 * max(f("difftap.10"), f("nsd.5a")) + f("licon.1") + 2 * f("licon.7"):
            raise InputError(path, "slice.width", f"{w} um is too narrow for a tap bar ({reg.region_name} region)")
    if kind != "spacer" and wn < COLUMN_W + 2 * 1000:
        raise InputError(path, "slice.width", f"{w} um too narrow for the supply column")
    return dict(name=name, kind=kind, width=wn, pins=pins, net=net)


def corner_straps(tpl):
    """The corner's L-shaped met3 straps, [(net, [rect, rect])] in nm.

    The corner is drawn as OpenROAD's place_corners places it at the south-west
    corner (R0): the die corner (pad side of both rows) at (0, 0), the core at
    (H, H).  The neighbouring rows hold slices with their core side (y = 0)
    turned towards the core, so a strap at slice height [y0, y1] lies at
    distance [H - y1, H - y0] from the die edge on every side.  Each strap is an
    L: one arm reaching the east edge (south row), one reaching the north edge
    (west row).  The other three corners are mirror images (MX, MY, R180), which
    the square's symmetry about its diagonal maps onto the same straps."""
    H = tpl.height
    out = []
    for net, y0, w in reversed(tpl.straps):
        a, b = H - y0 - w, H - y0
        out.append((net, [(a, a, H, b), (a, a, b, H)]))
    return out


def draw_corner(rules, tpl, spec):
    """Corner slice: no devices, no FEOL; the met3 straps turn the corner."""
    L = Layout(spec["name"])
    L.ybar = None
    L.drain_bus_h2 = 0
    H = tpl.height
    for net, rects in corner_straps(tpl):
        for r in rects:
            L.rect("met3", *r)
            L.pins.append(("met3", r, net))
    L.rect("prbndry", 0, 0, H, H)
    L.fingers = []
    return L


def draw(rules, tpl, spec):
    if spec["kind"] == "corner":
        return draw_corner(rules, tpl, spec)
    L = Layout(spec["name"])
    L.ybar = None
    L.drain_bus_h2 = 0
    W = spec["width"]
    if spec["kind"] in ("vdd", "vss", "supply"):
        # the column rises from the net's strap nearest the core edge to the pad
        # edge, joining every strap of its net on the way (a multi-supply template
        # may run a net on several straps: its supply slice ties them together)
        net = spec["net"]
        xc = W // 2 // 5 * 5
        y0 = min(y for n, y, _ in tpl.straps if n == net)
        L.columns.append((net, xc - COLUMN_W // 2, xc + COLUMN_W // 2, y0, tpl.height, "supply"))
    draw_frame(rules, tpl, L, width=W)
    route(rules, tpl, L, None, width=W)
    L.fingers = []
    return L
