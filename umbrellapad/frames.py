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
SITE_W = 1000           # nm: the LEF site width of every slice row (lef.SITES)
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
    # a ring gap is filled by any sum of slice widths (OpenROAD's place_io_fill,
    # widest first): a width is a whole number of the 1 um LEF site, up to the
    # slice width (the 3.3 V 20 um spacer does not divide the 30 um slice)
    if wn <= 0 or wn > tpl.width or wn % SITE_W:
        raise InputError(path, "slice.width",
                         f"{w} um must be a whole number of {SITE_W / 1000:g} um sites, at most the "
                         f"template slice width {tpl.width / 1000:g} um")
    for reg in tpl.regions:
        f = rules.flavour(reg.flavour)
        if not tap_fits(f, wn):
            raise InputError(path, "slice.width", f"{w} um is too narrow for a tap bar ({reg.region_name} region)")
    if kind != "spacer" and wn < COLUMN_W + 2 * 1000:
        raise InputError(path, "slice.width", f"{w} um too narrow for the supply column")
    return dict(name=name, kind=kind, width=wn, pins=pins, net=net)


def tap_fits(r, W):
    """A contacted tap bar fits a slice W nm wide in a region of rules r: the
    contact enclosed by licon.7 along the bar, by licon.5a across it
    (layout.draw_region_frame)."""
    return W - 2 * max(r("difftap.10"), r("nsd.5a")) >= r("licon.1") + 2 * r("licon.5a")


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
