"""Loading and validating the rule table, the template and sizing files.

All lengths are returned as integer nanometres (multiples of the grid)."""
import math
import os
import tomllib

from . import ROOT, InputError

RULES_FILE = os.path.join(ROOT, "rules", "sky130A.toml")
TEMPLATE_FILE = os.path.join(ROOT, "templates", "slice.toml")
PAD_TEMPLATE_FILE = os.path.join(ROOT, "templates", "pad.toml")


def load_toml(path):
    """The TOML file at path; InputError naming it when missing or malformed."""
    try:
        with open(path, "rb") as f:
            return tomllib.load(f)
    except FileNotFoundError:
        raise InputError(path, "-", "file not found")
    except tomllib.TOMLDecodeError as e:
        raise InputError(path, "-", f"malformed TOML: {e}")


def _num(path, table, key, field):
    if key not in table:
        raise InputError(path, field, "missing")
    v = table[key]
    if isinstance(v, bool) or not isinstance(v, (int, float)):
        raise InputError(path, field, f"not a number: {v!r}")
    if v < 0:
        raise InputError(path, field, f"negative: {v}")
    return v


class Rules:
    """The rule table.  r('poly.1a') -> nm (int); area rules -> nm^2."""

    def __init__(self, path=RULES_FILE):
        self.path = path
        d = load_toml(path)
        for sec in ("meta", "layers", "devices", "rules"):
            if sec not in d:
                raise InputError(path, sec, "section missing")
        self.grid = round(_num(path, d["meta"], "grid", "meta.grid") * 1000)
        if self.grid <= 0:
            raise InputError(path, "meta.grid", "must be positive")
        self.layers = {}
        for k, v in d["layers"].items():
            if (not isinstance(v, list) or len(v) != 2
                    or not all(isinstance(i, int) and 0 <= i < 65536 for i in v)):
                raise InputError(path, f"layers.{k}", f"expected [layer, datatype], got {v!r}")
            self.layers[k] = tuple(v)
        self._um = {}
        self._nm = {}
        for k in d["rules"]:
            v = _num(path, d["rules"], k, f"rules.{k}")
            if v == 0:
                raise InputError(path, f"rules.{k}", "zero")
            self._um[k] = v
            if k.endswith(".6") or k in ("li.6",):   # area rules: um^2
                self._nm[k] = round(v * 1e6)
            else:
                nm = v * 1000
                if abs(nm - round(nm)) > 1e-6 or round(nm) % self.grid:
                    raise InputError(path, f"rules.{k}", f"{v} um is off the {self.grid} nm grid")
                self._nm[k] = round(nm)
        dv = d["devices"]
        self.devices = {}
        for k in ("nfet", "pfet"):
            if not isinstance(dv.get(k), str):
                raise InputError(path, f"devices.{k}", "missing device name")
            self.devices[k] = dv[k]
            for q in ("wmin", "lmin"):
                self.devices[f"{k}_{q}"] = round(_num(path, dv, f"{k}_{q}", f"devices.{k}_{q}") * 1000)
        # wire capacitance per layer (optional section: only the placer needs it)
        self.caps = {}
        for k, v in d.get("parasitics", {}).items():
            self.caps[k] = _num(path, d["parasitics"], k, f"parasitics.{k}")
        # consistency with the drawing rules
        for k in ("nfet", "pfet"):
            if self.devices[f"{k}_lmin"] < self._nm["poly.1a"]:
                raise InputError(path, f"devices.{k}_lmin",
                                 "smaller than poly.1a: contradicts the rule table")
        self.flavours = {CORE: self}
        for name, fd in d.get("flavours", {}).items():
            self.flavours[name] = Flavour(self, name, fd)

    def __call__(self, name):
        try:
            return self._nm[name]
        except KeyError:
            raise InputError(self.path, f"rules.{name}", "rule used by the generator is missing")

    def um(self, name):
        return self._um[name]

    def cap(self, layer):
        """(area aF/um^2, perimeter aF/um) of a wiring layer to substrate."""
        try:
            return self.caps[f"{layer}.area"], self.caps[f"{layer}.perim"]
        except KeyError:
            raise InputError(self.path, f"parasitics.{layer}.area",
                             "wire capacitance used by the placer is missing")

    def wire_af(self, layer, width_nm, length_nm):
        """Capacitance (aF) of a wire of this width and length, to substrate."""
        a, p = self.cap(layer)
        return (a * width_nm / 1000 + 2 * p) * length_nm / 1000

    def names(self):
        return sorted(self._nm)

    def snap_up(self, v):
        g = self.grid
        return -(-v // g) * g

    @property
    def K(self):
        """K of the technique: minimum (W/L) of the core nfet (pfet equal in sky130A)."""
        return self.devices["nfet_wmin"] / self.devices["nfet_lmin"]

    name = "01v8"
    marker = None

    def flavour(self, name, where=None, field="flavour"):
        """The rules of one device flavour: the core table itself ('01v8') or a
        [flavours.<name>] section (its devices, its rules, its roles)."""
        if name not in self.flavours:
            raise InputError(where or self.path, field,
                             f"unknown device flavour {name!r} (rule table has {', '.join(sorted(self.flavours))})")
        return self.flavours[name]


CORE = "01v8"


class Flavour:
    """A device flavour of the rule table ([flavours.<name>]): its devices and
    minimum geometry, its own rules (kit names) and its roles: where the
    generator asks for a core rule by name, the role names the kit rule this
    flavour uses instead.  Every other rule is the core table's.  Behaves like
    Rules for the generator (r('poly.1a') -> nm, r.devices, r.K, r.grid ...)."""

    def __init__(self, base, name, d):
        path = base.path
        sec = f"flavours.{name}"
        self.base, self.name, self.path = base, name, path
        self.grid, self.layers = base.grid, base.layers
        if not isinstance(d, dict):
            raise InputError(path, sec, "must be a table")
        self.devices = {}
        for k in ("nfet", "pfet"):
            if not isinstance(d.get(k), str):
                raise InputError(path, f"{sec}.{k}", "missing device name")
            self.devices[k] = d[k]
            for q in ("wmin", "lmin"):
                self.devices[f"{k}_{q}"] = round(_num(path, d, f"{k}_{q}", f"{sec}.{k}_{q}") * 1000)
        self.marker = d.get("marker")
        if self.marker not in base.layers:
            raise InputError(path, f"{sec}.marker", f"{self.marker!r} is not a layer of [layers]")
        self._um, self._nm = {}, {}
        rules = d.get("rules", {})
        for k in rules:
            v = _num(path, rules, k, f"{sec}.rules.{k}")
            nm = v * 1000
            if v == 0 or abs(nm - round(nm)) > 1e-6 or round(nm) % self.grid:
                raise InputError(path, f"{sec}.rules.{k}", f"{v} um: zero or off the {self.grid} nm grid")
            self._um[k], self._nm[k] = v, round(nm)
        self.roles = {}
        for k, v in d.get("roles", {}).items():
            if v not in self._nm:
                raise InputError(path, f"{sec}.roles.{k}", f"names {v!r}, which is not in {sec}.rules")
            base(k)                         # the core rule the role replaces must exist
            self.roles[k] = v
        for k in ("nfet", "pfet"):
            if "poly.13" in self._nm and self.devices[f"{k}_lmin"] < self._nm["poly.13"]:
                raise InputError(path, f"{sec}.{k}_lmin", "smaller than poly.13: contradicts the rule table")

    def __call__(self, name):
        if name in self.roles:
            return self._nm[self.roles[name]]
        if name in self._nm:
            return self._nm[name]
        return self.base(name)

    def um(self, name):
        if name in self.roles:
            return self._um[self.roles[name]]
        return self._um[name] if name in self._um else self.base.um(name)

    def names(self):
        """This flavour's own rules (the core table's are checked with the core)."""
        return sorted(self._nm)

    def snap_up(self, v):
        return self.base.snap_up(v)

    def wire_af(self, layer, width_nm, length_nm):
        """Wiring capacitance: the layers are the core table's."""
        return self.base.wire_af(layer, width_nm, length_nm)

    def cap(self, layer):
        return self.base.cap(layer)

    @property
    def K(self):
        """K of the technique for this flavour: Wmin / Lmin of its nfet."""
        return self.devices["nfet_wmin"] / self.devices["nfet_lmin"]

    def flavour(self, name, where=None, field="flavour"):
        return self.base.flavour(name, where, field)


class Template:
    def __init__(self, path=TEMPLATE_FILE, rules=None):
        self.path = path
        d = load_toml(path)
        self.raw = d
        g = rules.grid if rules else 5

        def nm(sec, key):
            if sec not in d:
                raise InputError(path, sec, "section missing")
            v = _num(path, d[sec], key, f"{sec}.{key}")
            n = round(v * 1000)
            if abs(v * 1000 - n) > 1e-6 or n % g:
                raise InputError(path, f"{sec}.{key}", f"{v} um is off the {g} nm grid")
            return n

        self.width = nm("slice", "width")
        self.height = nm("slice", "height")
        self.vss_y, self.vss_w = nm("straps", "vss_y"), nm("straps", "vss_width")
        self.vdd_y, self.vdd_w = nm("straps", "vdd_y"), nm("straps", "vdd_width")
        self.strap_layer = d["straps"].get("layer")
        if self.strap_layer != "met3":
            raise InputError(path, "straps.layer", "umbrellapad straps are met3")
        self.pin_layer = d.get("pins", {}).get("layer")
        if self.pin_layer != "met2":
            raise InputError(path, "pins.layer", "signal pins are met2")
        self.pin_w = nm("pins", "width")
        self.pad_pin_w = nm("pins", "pad_width")
        self.ptap_y = nm("guard", "ptap_y")
        self.ring_w = nm("guard", "ring_width")
        self.ntap_y = nm("guard", "ntap_y")
        self.nwell_top = nm("guard", "nwell_top")
        self.dev_gap = nm("guard", "device_gap")
        self.nrow_y = nm("rows", "nrow_y")
        self.nrow_h = nm("rows", "nrow_height")
        self.channel = nm("rows", "channel")
        self.prow_h = nm("rows", "prow_height")
        t = d["rows"].get("channel_tracks")
        if not isinstance(t, int) or t < 1:
            raise InputError(path, "rows.channel_tracks", "must be an integer >= 1")
        self.channel_tracks = t
        # the single region of the 1.8 V template (the generator draws regions)
        self.name = os.path.splitext(os.path.basename(path))[0]
        self.straps = [("VSS", self.vss_y, self.vss_w), ("VDD", self.vdd_y, self.vdd_w)]
        self.supplies = ["VDD", "VSS"]
        self.regions = [self]
        self.region_name, self.flavour, self.pnet, self.nnet = "core", CORE, "VSS", "VDD"
        self.marker_margin = 0
        if rules:
            self.check(rules)

    @property
    def multi(self):
        return False

    # derived geometry
    @property
    def prow_y(self):
        return self.nrow_y + self.nrow_h + self.channel

    def nwell_bottom(self, r):
        return r.snap_up(self.nrow_y + self.nrow_h + r("difftap.9"))

    def check(self, r):
        p = self.path
        if self.ptap_y + self.ring_w + self.dev_gap > self.nrow_y:
            raise InputError(p, "rows.nrow_y", "nfet row overlaps the p+ guard band + device_gap")
        if self.prow_y + self.prow_h + self.dev_gap > self.ntap_y:
            raise InputError(p, "guard.ntap_y", "n+ guard band overlaps the pfet row + device_gap")
        if self.ntap_y + self.ring_w + r("difftap.10") > self.nwell_top:
            raise InputError(p, "guard.nwell_top", "n-well does not enclose the n+ band (difftap.10)")
        if self.nwell_top > self.height:
            raise InputError(p, "guard.nwell_top", "above the slice height")
        if self.prow_y - self.nwell_bottom(r) < r("difftap.8"):
            raise InputError(p, "rows.channel", "too small: pdiff not enclosed by n-well (difftap.8/9)")
        if self.channel < 2 * r("licon.14") + r("licon.1"):
            raise InputError(p, "rows.channel", "too small for a gate contact (licon.14)")
        if self.vdd_y + self.vdd_w > self.height or self.vss_y < 0:
            raise InputError(p, "straps", "strap outside the slice")
        if self.vss_w < r("met3.1") or self.vdd_w < r("met3.1"):
            raise InputError(p, "straps", "strap narrower than met3.1")
        if self.vss_y + self.vss_w + r("met3.2") > self.vdd_y:
            raise InputError(p, "straps", "VSS and VDD straps closer than met3.2")
        if self.ring_w < r("licon.1") + 2 * r("licon.7"):
            raise InputError(p, "guard.ring_width", "too narrow for a tap contact (licon.7)")


class PadTemplate:
    """templates/pad.toml: the I/O cell frame, the bond pad and the receiver link.
    Lengths in nm.  `slice` is the slice Template the I/O cells are composed of."""

    def __init__(self, path=PAD_TEMPLATE_FILE, rules=None, slice_tpl=None):
        self.path = path
        rules = rules or Rules()
        d = load_toml(path)
        # [io] slice_template names the slice template the parts obey (default the 1.8 V one)
        st = d.get("io", {}).get("slice_template", "slice")
        if not isinstance(st, str) or not os.path.exists(template_path(st)):
            raise InputError(path, "io.slice_template", f"{st!r} is not a template of templates/")
        self.slice_template = st
        self.slice = slice_tpl or load_template(st, rules)
        self.supplies = sorted({n for n, _, _ in self.slice.straps})
        g = rules.grid

        def nm(sec, key):
            if sec not in d:
                raise InputError(path, sec, "section missing")
            v = _num(path, d[sec], key, f"{sec}.{key}")
            n = round(v * 1000)
            if abs(v * 1000 - n) > 1e-6 or n % g:
                raise InputError(path, f"{sec}.{key}", f"{v} um is off the {g} nm grid")
            return n
        self.width, self.height, self.site_w = nm("io", "width"), nm("io", "height"), nm("io", "site_width")
        self.bx, self.by, self.bw = nm("bondpad", "x"), nm("bondpad", "y"), nm("bondpad", "width")
        self.opening, self.enclosure = nm("bondpad", "opening"), nm("bondpad", "enclosure")
        self.m2_top, self.m3_top, self.m4_top = (nm("bondpad", k) for k in ("m2_top", "m3_top", "m4_top"))
        if "link" in d:
            self.link_lo, self.link_hi, self.link_w = nm("link", "y_low"), nm("link", "y_high"), nm("link", "width")
        else:
            self.link_lo = self.link_hi = self.link_w = None      # no met3 link in this frame
        self.check(rules)

    @property
    def bond_height(self):
        """Height of the bond pad cell: the via bands, the opening and its met5 enclosure."""
        return self.m4_top + 2 * self.enclosure + self.opening

    def opening_rect(self):
        """The passivation opening in bond pad cell coordinates (nm)."""
        x0 = (self.bw - self.opening) // 2
        y0 = self.m4_top + self.enclosure
        return (x0, y0, x0 + self.opening, y0 + self.opening)

    def check(self, r):
        p, t = self.path, self.slice
        if self.width % t.width:
            raise InputError(p, "io.width", f"{self.width / 1000:g} um is not a whole number of "
                             f"{t.width / 1000:g} um slices")
        if self.site_w <= 0 or self.width % self.site_w or t.width % self.site_w:
            raise InputError(p, "io.site_width", "must divide the I/O width and the slice width")
        if self.by < t.height + r("met2.3b"):
            raise InputError(p, "bondpad.y", f"closer than met2.3b ({r.um('met2.3b')} um) to the slices' top edge")
        if self.bx < r("met5.2") // 2 or self.bx + self.bw > self.width - r("met5.2") // 2:
            raise InputError(p, "bondpad.x", "met5 of neighbouring I/O cells closer than met5.2")
        if self.by + self.bond_height > self.height:
            raise InputError(p, "io.height", f"bond pad (top at {(self.by + self.bond_height) / 1000:g} um) "
                             "does not fit")
        if self.opening + 2 * self.enclosure > self.bw:
            raise InputError(p, "bondpad.opening", "opening plus enclosure wider than the plates")
        if self.bw - self.opening + (self.bx * 2) < r("pad.2"):
            raise InputError(p, "bondpad.opening", "openings of neighbouring I/O cells closer than pad.2")
        v2 = r("via2.1a") + 2 * r("via2.5")
        v3 = r("via3.1") + 2 * r("via3.5")
        v4 = r("via4.1") + 2 * r("via4.4")
        if self.m2_top < v2 or self.m3_top - self.m2_top < v3 or self.m4_top - self.m3_top < v4:
            raise InputError(p, "bondpad.m2_top", "a via band is too narrow for its cut and enclosure")
        if self.link_w is None:
            return
        lo, hi = self.link_lo - self.link_w // 2, self.link_hi + self.link_w // 2
        if self.link_w < r("met3.1") or any(y0 - r("met3.2") < hi and lo < y0 + w + r("met3.2")
                                            for _, y0, w in t.straps):
            raise InputError(p, "link", "the met3 link must lie between the straps with met3.2 to both")


def template_path(name):
    return os.path.join(ROOT, "templates", f"{name}.toml")


def load_template(name_or_path, rules=None):
    """A slice template by name (templates/<name>.toml) or path: the 1.8 V
    single-region Template, or a RegionTemplate when the file lists [[region]]s."""
    path = name_or_path if name_or_path.endswith(".toml") else template_path(name_or_path)
    d = load_toml(path)
    return RegionTemplate(path, rules) if "region" in d else Template(path, rules)


class Region:
    """One device region of a RegionTemplate: the 1.8 V template's row frame
    (p+ band, nfet row, channel, pfet row in an n-well, n+ band) with its own
    device flavour and band nets.  Has the attributes the generator reads from a
    single-region Template (nrow_y, prow_y, ptap_y, ... width, height, pins)."""

    def __init__(self, tpl, k, d, nm):
        sec = f"region[{k}]"
        self.path = tpl.path
        for key in ("name", "flavour", "pband", "nband"):
            if not isinstance(d.get(key), str) or not d[key]:
                raise InputError(tpl.path, f"{sec}.{key}", "missing")
        self.region_name, self.flavour = d["name"], d["flavour"]
        self.pnet, self.nnet = d["pband"], d["nband"]
        self.width, self.height = tpl.width, tpl.height
        self.pin_w, self.pad_pin_w = tpl.pin_w, tpl.pad_pin_w
        self.ring_w, self.dev_gap = tpl.ring_w, tpl.dev_gap
        self.straps = tpl.straps
        for attr, key in (("ptap_y", "ptap_y"), ("nrow_y", "nrow_y"), ("nrow_h", "nrow_height"),
                          ("channel", "channel"), ("prow_h", "prow_height"), ("ntap_y", "ntap_y"),
                          ("nwell_top", "nwell_top")):
            setattr(self, attr, nm(d, key, f"{sec}.{key}"))
        self.marker_margin = nm(d, "marker_margin", f"{sec}.marker_margin") if "marker_margin" in d else 0
        tr = d.get("channel_tracks")
        if not isinstance(tr, int) or isinstance(tr, bool) or tr < 1:
            raise InputError(tpl.path, f"{sec}.channel_tracks", "must be an integer >= 1")
        self.channel_tracks = tr
        self.field = sec

    @property
    def prow_y(self):
        return self.nrow_y + self.nrow_h + self.channel

    def _band_strap(self, net, y0):
        for n, y, w in self.straps:
            if n == net and y <= y0 + self.ring_w and y + w >= y0:
                return y, w
        raise InputError(self.path, f"{self.field}.ntap_y", f"no {net} strap over the band at {y0 / 1000} um")

    @property
    def vdd_y(self):
        """Lower edge of the strap over the n+ band (the rail clamp's column lands on it)."""
        return self._band_strap(self.nnet, self.ntap_y)[0]

    @property
    def vdd_w(self):
        return self._band_strap(self.nnet, self.ntap_y)[1]

    def nwell_bottom(self, r):
        return r.snap_up(self.nrow_y + self.nrow_h + r("difftap.9"))

    def bottom(self, r):
        """Lowest diffusion of the region (the p+ band)."""
        return self.ptap_y

    def check(self, r):
        """The 1.8 V template's row checks, with the region's flavour rules."""
        p, s = self.path, self.field
        if self.ptap_y + self.ring_w + self.dev_gap > self.nrow_y:
            raise InputError(p, f"{s}.nrow_y", "nfet row overlaps the p+ guard band + device_gap")
        if self.prow_y + self.prow_h + self.dev_gap > self.ntap_y:
            raise InputError(p, f"{s}.ntap_y", "n+ guard band overlaps the pfet row + device_gap")
        if self.ntap_y + self.ring_w + r("difftap.10") > self.nwell_top:
            raise InputError(p, f"{s}.nwell_top", "n-well does not enclose the n+ band (difftap.10 / its role)")
        if self.prow_y - self.nwell_bottom(r) < r("difftap.8"):
            raise InputError(p, f"{s}.channel", "too small: pdiff not enclosed by n-well")
        if self.channel < 2 * r("licon.14") + r("licon.1"):
            raise InputError(p, f"{s}.channel", "too small for a gate contact (licon.14)")
        if self.dev_gap < max(r("difftap.3"), r("difftap.15b") if "difftap.15b" in r.names() else 0):
            raise InputError(p, "guard.device_gap", "below the diffusion-to-tap spacing of the flavour")


class RegionTemplate:
    """A slice template of stacked device regions (templates/slice_hv.toml):
    one slice width and height, any number of met3 straps ([[strap]] net, y,
    width; a net may have more than one), and [[region]]s from the core side up.
    Checked against the rule table: each region's rows with its flavour's rules;
    between regions the kit's thick-oxide separation rules (nwell.8,
    hvi.5+nsd/psd.5, hvi.5, difftap.20 / difftap.19 from the n-well below;
    adjacent thick-oxide regions share one hvi); every guard band under a strap of its own net;
    straps inside the slice and met3.2 apart; latch-up reach LU.2 / LU.3."""

    multi = True

    def __init__(self, path, rules=None):
        self.path = path
        d = load_toml(path)
        self.raw = d
        self.name = os.path.splitext(os.path.basename(path))[0]
        g = rules.grid if rules else 5

        def nm(tab, key, field):
            v = _num(path, tab, key, field)
            n = round(v * 1000)
            if abs(v * 1000 - n) > 1e-6 or n % g:
                raise InputError(path, field, f"{v} um is off the {g} nm grid")
            return n

        for sec in ("slice", "straps", "pins", "guard"):
            if not isinstance(d.get(sec), dict):
                raise InputError(path, sec, "section missing")
        self.width = nm(d["slice"], "width", "slice.width")
        self.height = nm(d["slice"], "height", "slice.height")
        if d["straps"].get("layer") != "met3":
            raise InputError(path, "straps.layer", "umbrellapad straps are met3")
        if d["pins"].get("layer") != "met2":
            raise InputError(path, "pins.layer", "signal pins are met2")
        self.strap_layer, self.pin_layer = "met3", "met2"
        self.pin_w = nm(d["pins"], "width", "pins.width")
        self.pad_pin_w = nm(d["pins"], "pad_width", "pins.pad_width")
        self.ring_w = nm(d["guard"], "ring_width", "guard.ring_width")
        self.dev_gap = nm(d["guard"], "device_gap", "guard.device_gap")
        st = d.get("strap")
        if not isinstance(st, list) or not st:
            raise InputError(path, "strap", "at least one [[strap]] (net, y, width)")
        self.straps = []
        for k, s in enumerate(st):
            if not isinstance(s.get("net"), str):
                raise InputError(path, f"strap[{k}].net", "missing")
            self.straps.append((s["net"], nm(s, "y", f"strap[{k}].y"), nm(s, "width", f"strap[{k}].width")))
        self.supplies = sorted({n for n, _, _ in self.straps})
        rg = d.get("region")
        if not isinstance(rg, list) or not rg:
            raise InputError(path, "region", "at least one [[region]]")
        self.regions = [Region(self, k, x, nm) for k, x in enumerate(rg)]
        names = [x.region_name for x in self.regions]
        if len(set(names)) != len(names):
            raise InputError(path, "region", f"region names repeat: {names}")
        if rules:
            self.check(rules)

    def region(self, name, where=None, field="region"):
        for x in self.regions:
            if x.region_name == name:
                return x
        raise InputError(where or self.path, field,
                         f"no region {name!r} in template {self.name} ({', '.join(x.region_name for x in self.regions)})")

    def check(self, r):
        p = self.path
        prev = None
        for k, reg in enumerate(self.regions):
            f = r.flavour(reg.flavour, p, f"region[{k}].flavour")
            reg.check(f)
            if reg.ntap_y + reg.ring_w > self.height or reg.nwell_top > self.height:
                raise InputError(p, f"region[{k}].nwell_top", "above the slice height")
            # latch-up: the farthest device diffusion from its guard band (licon centre)
            reach = max(reg.nrow_y + reg.nrow_h - (reg.ptap_y + reg.ring_w // 2),
                        (reg.ntap_y + reg.ring_w // 2) - reg.prow_y)
            if "LU.2" in f.names() and reach > f("LU.2"):
                raise InputError(p, f"region[{k}]", f"rows farther than LU.2 ({f.um('LU.2')} um) from their guard band")
            for net, (y0, y1) in ((reg.pnet, (reg.ptap_y, reg.ptap_y + reg.ring_w)),
                                  (reg.nnet, (reg.ntap_y, reg.ntap_y + reg.ring_w))):
                if not any(n == net and sy <= y0 and sy + sw >= y1 for n, sy, sw in self.straps):
                    raise InputError(p, f"region[{k}]", f"the {net} guard band {y0 / 1000}-{y1 / 1000} um lies "
                                     f"under no {net} strap")
            if prev is not None:
                pf = r.flavour(prev.flavour)
                lo = reg.ptap_y - reg.marker_margin
                if reg.ptap_y < prev.nwell_top:
                    raise InputError(p, f"region[{k}].ptap_y", "overlaps the region below")
                # the p+ band above the n-well below: nwell-to-p-tap and (the
                # n+ band in that well) diffusion-to-p-tap spacings of that well
                if reg.ptap_y - prev.nwell_top < pf("difftap.11"):
                    raise InputError(p, f"region[{k}].ptap_y", "p+ band closer than difftap.11 (its role "
                                     "for the n-well below) to that n-well")
                hv = [x for x in (f, pf) if x.name != CORE]
                if pf.name != CORE and reg.ptap_y - (prev.ntap_y + prev.ring_w) < pf("difftap.20") + pf("difftap.19"):
                    raise InputError(p, f"region[{k}].ptap_y", "p+ band closer than difftap.20+difftap.19 "
                                     "to the MV n+ band below")
                if hv and reg.nwell_bottom(f) - prev.nwell_top < hv[0]("nwell.8"):
                    raise InputError(p, f"region[{k}]", "HV n-well closer than nwell.8 to the n-well below")
                if not hv and reg.nwell_bottom(f) - prev.nwell_top < r("nwell.2a"):
                    raise InputError(p, f"region[{k}]", "n-wells closer than nwell.2a")
                if hv and f.name != pf.name:
                    h = hv[0]
                    # thick-oxide region above a core region (or the reverse)
                    if reg.ptap_y - prev.nwell_top < h("hvi.5+nsd/psd.5"):
                        raise InputError(p, f"region[{k}].ptap_y",
                                         f"MV diffusion closer than hvi.5+nsd/psd.5 ({h.um('hvi.5+nsd/psd.5')} um) "
                                         "to the LV n-well below")
                    if lo - prev.nwell_top < h("hvi.5"):
                        raise InputError(p, f"region[{k}].marker_margin", "hvi closer than hvi.5 to the LV n-well")

            prev = reg
        ss = sorted(self.straps, key=lambda s: s[1])
        for k, (net, y, w) in enumerate(ss):
            if y < 0 or y + w > self.height:
                raise InputError(p, "strap", f"{net} strap outside the slice")
            if w < r("met3.1"):
                raise InputError(p, "strap", f"{net} strap narrower than met3.1")
            if k and ss[k - 1][1] + ss[k - 1][2] + r("met3.2") > y:
                raise InputError(p, "strap", f"{ss[k - 1][0]} and {net} straps closer than met3.2")
        if self.ring_w < r("licon.1") + 2 * r("licon.7"):
            raise InputError(p, "guard.ring_width", "too narrow for a tap contact (licon.7)")


STAGE_KINDS = {
    # name: (p multiplier, n multiplier) of K*x*taper^i   (Table I of the technique)
    "INV": (2.0, 1.0),
    "INVD": (1.0, 1.0),
    "INVU": (2.0, 0.5),
}
ALLOWED_X = (1, 2, 3, 4, 8)


class Sizing:
    """A driver sizing file (cells/<cell>/sizing.toml)."""

    def __init__(self, path, rules):
        self.path = path
        d = load_toml(path)
        if "driver" not in d:
            raise InputError(path, "driver", "section missing")
        dr = d["driver"]
        self.name = dr.get("name")
        if not isinstance(self.name, str) or not self.name:
            raise InputError(path, "driver.name", "missing cell name")
        # the device flavour (the rule table's core devices or a [flavours.<name>]
        # section) and the template the slice is drawn in, both named by the sizing
        fl = dr.get("flavour", CORE)
        if not isinstance(fl, str):
            raise InputError(path, "driver.flavour", f"must be a flavour name, got {fl!r}")
        self.flavour = fl
        self.template = dr.get("template", "slice")
        if not isinstance(self.template, str) or not self.template:
            raise InputError(path, "driver.template", f"must be a template name, got {self.template!r}")
        self.rules = rules = rules.flavour(fl, path, "driver.flavour")
        # a clamp drawn in a region template names the region its devices sit in
        # (its rails are that region's bands: slices.load renames VDD / VSS to them)
        self.region = dr.get("region")
        if self.region is not None and (not isinstance(self.region, str) or not self.region):
            raise InputError(path, "driver.region", f"must be a template region name, got {self.region!r}")
        if dr.get("kind") == "rcclamp":
            self._rcclamp(d)
            return
        if dr.get("kind") in ("padclamp", "sres"):
            self._padclamp(d, dr["kind"])
            return
        x = dr.get("x")
        if x not in ALLOWED_X or isinstance(x, bool):
            raise InputError(path, "driver.x", f"must be one of {ALLOWED_X}, got {x!r}")
        self.x = x
        taper = dr.get("taper")
        if not isinstance(taper, (int, float)) or isinstance(taper, bool) or taper < 1:
            raise InputError(path, "driver.taper", f"must be a number >= 1, got {taper!r}")
        self.taper = taper
        stages = dr.get("stages")
        if not isinstance(stages, list) or not stages:
            raise InputError(path, "driver.stages", "must be a non-empty list")
        for i, s in enumerate(stages):
            if s not in STAGE_KINDS:
                raise InputError(path, f"driver.stages[{i}]",
                                 f"unknown stage {s!r} (INV, INVD, INVU)")
        self.stages = stages
        self.kind = dr.get("kind", "tapered")
        if self.kind not in ("tapered", "tristate", "receiver"):
            raise InputError(path, "driver.kind",
                             f"must be 'tapered', 'tristate' or 'receiver', got {self.kind!r}")
        default = ({"in": "PAD", "out": "Y", "vdd": "VDD", "vss": "VSS"} if self.kind == "receiver"
                   else {"in": "A", "out": "PAD", "vdd": "VDD", "vss": "VSS"})
        self.pins = dr.get("pins", default)
        # which edge each signal pin leaves on: drivers take A from the core and drive
        # the pad; receivers take the pad and drive the core
        self.side = ({"in": "pad", "out": "core"} if self.kind == "receiver" else {"in": "core", "out": "pad"})
        if self.kind == "tristate":
            en = dr.get("enable")
            if not isinstance(en, str) or not en:
                raise InputError(path, "driver.enable", "a tri-state driver names its enable pin")
            self.pins = dict(self.pins, en=en)
        self.override = d.get("override", {})
        if not isinstance(self.override, dict):
            raise InputError(path, "override", "must be a table of stage numbers")
        # a chain across template regions: per stage its region and device
        # flavour (the vocabulary of stage i uses its flavour's K)
        self.stage_regions = dr.get("regions")
        fls = dr.get("flavours", [self.flavour] * len(stages))
        if self.stage_regions is not None and (not isinstance(self.stage_regions, list)
                                               or len(self.stage_regions) != len(stages)
                                               or not all(isinstance(x, str) for x in self.stage_regions)):
            raise InputError(path, "driver.regions", "one template region name per stage")
        if not isinstance(fls, list) or len(fls) != len(stages):
            raise InputError(path, "driver.flavours", "one device flavour per stage")
        self.stage_rules = [rules.flavour(f, path, f"driver.flavours[{i}]") for i, f in enumerate(fls)]
        self.devices = self._derive()
        self.fb_dev = self.pull_dev = None
        self.pull = None
        self.ls_dev = self.ls_inv = None
        for sec in ("hysteresis", "pull"):
            if sec in d and self.kind != "receiver":
                raise InputError(path, sec, "only a receiver has this section")
        if "levelshift" in d:
            self._levelshift(d["levelshift"])
        if "hysteresis" in d:
            self._hysteresis(d["hysteresis"])
        if "pull" in d:
            self._pull(d["pull"])

    def _wl(self, sec, key, v, dev):
        """[W, L] in um -> {"W", "L"} in nm, on the grid and not below the minimum."""
        path, r, g = self.path, self.rules, self.rules.grid
        if (not isinstance(v, list) or len(v) != 2
                or not all(isinstance(q, (int, float)) and not isinstance(q, bool) for q in v)):
            raise InputError(path, f"{sec}.{key}", "expected [W, L] in um")
        W, L = round(v[0] * 1000), round(v[1] * 1000)
        if W % g or L % (2 * g):
            raise InputError(path, f"{sec}.{key}", "off the grid (L on a 10 nm grid)")
        if W < r.devices[f"{dev}_wmin"] or L < r.devices[f"{dev}_lmin"]:
            raise InputError(path, f"{sec}.{key}", f"{v} below the minimum {dev} geometry")
        if L > r.devices[f"{dev}_lmin"] and W > r.devices[f"{dev}_wmin"]:
            raise InputError(path, f"{sec}.{key}",
                             f"{v}: a long L only where W is already minimal (a wider W does the rest)")
        return {"W": W, "L": L}

    LS_REGIONS = ("core", "io")      # the template regions of the level shifter's two halves

    def _levelshift(self, s):
        """1.8 -> 3.3 V level shifter in front of the chain: a core-device inverter
        A -> ab on the core supply (INV of drive `inv` in the core vocabulary,
        region core), and a thick-oxide latch in region io: pull-downs n = [W, L]
        gated by A and ab, cross-coupled pull-ups p = [W, L].  Its output ls
        (= A at the I/O level) drives the first stage."""
        path = self.path
        if not isinstance(s, dict):
            raise InputError(path, "levelshift", "must be a table with inv, n and p")
        for k in s:
            if k not in ("inv", "n", "p", "en_n", "en_p"):
                raise InputError(path, f"levelshift.{k}", "unknown entry (expected inv, n, p, en_n, en_p)")
            if k in ("en_n", "en_p") and self.kind != "tristate":
                raise InputError(path, f"levelshift.{k}", "only a tri-state driver has an enable level shifter")
        if self.kind not in ("tapered", "tristate"):
            raise InputError(path, "levelshift", "only a driver (tapered or tri-state) has a level shifter")
        if self.rules.name == CORE:
            raise InputError(path, "driver.flavour", "a level shifter drives a thick-oxide chain: name its flavour")
        core = self.rules.flavour(CORE)
        x = s.get("inv")
        if x not in ALLOWED_X or isinstance(x, bool):
            raise InputError(path, "levelshift.inv", f"must be one of {ALLOWED_X}, got {x!r}")
        g = core.grid
        ln, lp = core.devices["nfet_lmin"], core.devices["pfet_lmin"]
        pn, nn = STAGE_KINDS["INV"]
        self.ls_inv = {"kind": "INV", "flavour": CORE,
                       "n": {"W": round(nn * core.K * x * ln / g) * g, "L": ln},
                       "p": {"W": round(pn * core.K * x * lp / g) * g, "L": lp}}
        self.ls_dev = {"kind": "LS", "n": self._wl("levelshift", "n", s.get("n"), "nfet"),
                       "p": self._wl("levelshift", "p", s.get("p"), "pfet")}
        # a tri-state driver's enable latch: en_n / en_p, default the data latch's
        self.ls_en = {"kind": "LS",
                      "n": self._wl("levelshift", "en_n", s["en_n"], "nfet") if "en_n" in s else self.ls_dev["n"],
                      "p": self._wl("levelshift", "en_p", s["en_p"], "pfet") if "en_p" in s else self.ls_dev["p"]}

    def _hysteresis(self, h):
        """Schmitt receiver: a weak feedback inverter from the output back to the
        first stage's output (a ratioed latch the pad overdrives): the input
        threshold moves up while the output is low and down while it is high."""
        if not isinstance(h, dict):
            raise InputError(self.path, "hysteresis", "must be a table with n and p")
        if self.stage_regions is None and len(self.stages) != 2:
            raise InputError(self.path, "driver.stages", "a Schmitt receiver has two stages")
        if self.stage_regions is not None and (len(self.stages) < 3 or len(set(self.stage_regions[:2])) != 1
                                               or self.stage_regions[2] == self.stage_regions[0]):
            raise InputError(self.path, "driver.regions", "a Schmitt receiver across regions has its first two "
                             "stages (and the feedback inverter) in one region and the third in another")
        self.fb_dev = {"kind": "FB", "n": self._wl("hysteresis", "n", h.get("n"), "nfet"),
                       "p": self._wl("hysteresis", "p", h.get("p"), "pfet")}

    def _pull(self, p):
        """Weak pull-up (pfet, gate on VSS, VDD -> PAD) or pull-down (nfet, gate on
        VDD, PAD -> VSS), always on: the option is chosen by the slice placed."""
        if not isinstance(p, dict):
            raise InputError(self.path, "pull", "must be a table with direction and wl")
        d = p.get("direction")
        if d not in ("up", "down"):
            raise InputError(self.path, "pull.direction", f"must be 'up' or 'down', got {d!r}")
        self.pull = d
        r = self.rules
        dev = "pfet" if d == "up" else "nfet"
        wl = self._wl("pull", "wl", p.get("wl"), dev)
        zero = {"W": 0, "L": r.devices["nfet_lmin"]}
        self.pull_dev = {"kind": "PULLUP" if d == "up" else "PULLDN",
                         "n": dict(zero) if d == "up" else wl, "p": wl if d == "up" else dict(zero)}

    def _padclamp(self, d, kind):
        """Pad clamps without a trigger (explicit sizes, not the driver vocabulary).

        padclamp: [padclamp] ggn = [W, L]  grounded-gate nfet, drain PAD, gate,
                  source and body on VSS;  dn = [W, L]  diode_pw2nd (n+ in the
                  substrate: anode VSS, cathode PAD) as a W tall, L long island in
                  the nfet row;  dp = [W, L]  diode_pd2nw (p+ in the n-well: anode
                  PAD, cathode VDD) in the pfet row.  dn and dp share their contact
                  columns, so they have the same L.
        sres    : [sres] res = [w, l]  a kit poly resistor (res_generic_po) from
                  PAD (pad side) to PADI (core side), body w wide, l long, in the
                  pfet row;  clamp = [W, L]  the secondary clamp, a grounded-gate
                  nfet on PADI."""
        path, r = self.path, self.rules
        self.kind = kind
        self.x, self.taper, self.stages, self.override = 1, 1, [], {}
        self.fb_dev = self.pull_dev = self.pull = None
        sec = d.get(kind)
        if not isinstance(sec, dict):
            raise InputError(path, kind, "section missing")
        known = {"padclamp": ("ggn", "dn", "dp"), "sres": ("res", "clamp")}[kind]
        for k in sec:
            if k not in known:
                raise InputError(path, f"{kind}.{k}", f"unknown entry (expected {', '.join(known)})")
        zero = {"W": 0, "L": r.devices["nfet_lmin"]}
        g = r.grid

        def size(key, what):
            v = sec.get(key)
            if (not isinstance(v, list) or len(v) != 2
                    or not all(isinstance(q, (int, float)) and not isinstance(q, bool) for q in v)):
                raise InputError(path, f"{kind}.{key}", f"expected [W, L] in um ({what})")
            W, L = round(v[0] * 1000), round(v[1] * 1000)
            if W % g or L % g or W <= 0 or L <= 0:
                raise InputError(path, f"{kind}.{key}", f"{v}: positive and on the {g} nm grid")
            return W, L
        self.ggn_dev = self.diode_dev = self.res = None
        if kind == "padclamp":
            self.pins = {"out": "PAD", "vdd": "VDD", "vss": "VSS"}
            self.side = {"out": "pad"}
            if not any(k in sec for k in known):
                raise InputError(path, kind, "names no clamp device (ggn, dn, dp)")
            if "ggn" in sec:
                self.ggn_dev = {"kind": "GGN", "n": self._wl(kind, "ggn", sec["ggn"], "nfet"), "p": dict(zero)}
            if "dn" in sec or "dp" in sec:
                dn = size("dn", "diode height and length") if "dn" in sec else None
                dp = size("dp", "diode height and length") if "dp" in sec else None
                if dn and dp and dn[1] != dp[1]:
                    raise InputError(path, f"{kind}.dp", "dn and dp share contact columns: give them the same L")
                ln = (dn or dp)[1]
                mn = r("licon.1") + 2 * r("licon.5a")
                for key, v in (("dn", dn), ("dp", dp)):
                    if v and (v[0] < mn or v[1] < mn):
                        raise InputError(path, f"{kind}.{key}", f"below {mn / 1000} um: no contact fits (licon.5a)")
                self.diode_dev = {"kind": "DIODE", "n": {"W": dn[0] if dn else 0, "L": ln},
                                  "p": {"W": dp[0] if dp else 0, "L": ln}}
        else:
            self.pins = {"in": "PAD", "out": "PADI", "vdd": "VDD", "vss": "VSS"}
            self.side = {"in": "pad", "out": "core"}
            for k in known:
                if k not in sec:
                    raise InputError(path, f"{kind}.{k}", "missing")
            w, l = size("res", "resistor body width and length")
            if w < r("rpoly.1"):
                raise InputError(path, f"{kind}.res", f"width {w / 1000} below rpoly.1 ({r.um('rpoly.1')} um)")
            self.res = {"w": w, "l": l}
            self.ggn_dev = {"kind": "GGN", "n": self._wl(kind, "clamp", sec["clamp"], "nfet"), "p": dict(zero)}
        self.devices = []

    def _rcclamp(self, d):
        """RC-triggered rail clamp: a C-R timer (a pfet capacitor from VDD to the
        trigger node, a long-L nfet resistor from it to VSS, gate on VDD), an even
        inverter chain and a wide nfet from VDD to VSS.  A fast VDD step couples
        the trigger node high and fires the clamp until R discharges it; under a
        slow ramp the capacitor current is tiny, the node stays at VSS and the
        clamp stays off.  Sizes are explicit (they are not the driver vocabulary)."""
        path, r, g = self.path, self.rules, self.rules.grid
        self.kind = "rcclamp"
        self.x, self.taper, self.stages, self.override = 1, 1, [], {}
        self.pins = {"vdd": "VDD", "vss": "VSS"}
        self.side = {}
        c = d.get("rcclamp")
        if not isinstance(c, dict):
            raise InputError(path, "rcclamp", "section missing")

        def wl(key, t):
            v = c.get(key)
            if (not isinstance(v, list) or len(v) != 2
                    or not all(isinstance(q, (int, float)) and not isinstance(q, bool) for q in v)):
                raise InputError(path, f"rcclamp.{key}", "expected [W, L] in um")
            W, L = round(v[0] * 1000), round(v[1] * 1000)
            dev = "pfet" if t == "p" else "nfet"
            if W % g or L % (2 * g):
                raise InputError(path, f"rcclamp.{key}", "off the grid (L on a 10 nm grid)")
            if W < r.devices[f"{dev}_wmin"] or L < r.devices[f"{dev}_lmin"]:
                raise InputError(path, f"rcclamp.{key}", f"{v} below the minimum {dev} geometry")
            return {"W": W, "L": L}
        zero = {"W": 0, "L": r.devices["nfet_lmin"]}
        self.r_dev = {"kind": "RES", "n": wl("r", "n"), "p": dict(zero, L=r.devices["pfet_lmin"])}
        self.c_dev = {"kind": "CAP", "p": wl("c", "p"), "n": dict(zero)}
        self.m_dev = {"kind": "CLAMP", "n": wl("clamp", "n"), "p": dict(zero)}
        inv = c.get("inv")
        if not isinstance(inv, list) or not inv or len(inv) % 2 or any(x not in ALLOWED_X for x in inv):
            raise InputError(path, "rcclamp.inv", f"an even-length list of drives from {ALLOWED_X}")
        self.inv_x = inv
        self.devices = []
        for x in inv:
            self.devices.append({"kind": "INV",
                                 "n": {"W": round(r.K * x * r.devices["nfet_lmin"] / g) * g, "L": r.devices["nfet_lmin"]},
                                 "p": {"W": round(2 * r.K * x * r.devices["pfet_lmin"] / g) * g, "L": r.devices["pfet_lmin"]}})

    def directions(self):
        if self.supplies and self.kind in ("rcclamp", "padclamp"):
            d = {s: "INOUT" for s in self.supplies}
            if self.kind == "padclamp":
                d["PAD"] = "INOUT"
            return d
        if self.supplies:
            d = {self.pins["in"]: "INPUT", self.pins["out"]: "OUTPUT"}
            if self.kind == "tristate":
                d[self.pins["en"]] = "INPUT"
            d.update({s: "INOUT" for s in self.supplies})
            return d
        if self.kind == "rcclamp":
            return {"VDD": "INOUT", "VSS": "INOUT"}
        if self.kind == "padclamp":
            return {"PAD": "INOUT", "VDD": "INOUT", "VSS": "INOUT"}
        if self.kind == "sres":
            return {"PAD": "INOUT", "PADI": "INOUT", "VDD": "INOUT", "VSS": "INOUT"}
        d = {self.pins["in"]: "INPUT", self.pins["out"]: "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}
        if self.kind == "tristate":
            d[self.pins["en"]] = "INPUT"
        return d

    supplies = None          # a region template's supply nets (set by slices.load)

    def pin_list(self):
        if self.supplies and self.kind == "rcclamp":
            return list(self.supplies)
        if self.supplies and self.kind == "padclamp":
            return ["PAD"] + list(self.supplies)
        if self.supplies:
            en = [self.pins["en"]] if self.kind == "tristate" else []
            return [self.pins["in"]] + en + [self.pins["out"]] + list(self.supplies)
        if self.kind == "rcclamp":
            return ["VDD", "VSS"]
        if self.kind == "padclamp":
            return ["PAD", "VDD", "VSS"]
        keys = ("in", "en", "out", "vdd", "vss") if self.kind == "tristate" else ("in", "out", "vdd", "vss")
        return [self.pins[k] for k in keys]

    def layout_stages(self):
        """Stages in placement order with their role and nets.

        tapered : the chain, stage i from net[i] to net[i+1].
        tristate: an enable inverter (EN -> ENB, INV of drive 1) first, then the
                  chain; the output stage is stacked: every output finger is in
                  series with an enable finger of the same width (nfet gated by
                  EN, pfet gated by ENB) through a series node (the enable
                  nfet on the output side, the enable pfet on the VDD side:
                  place.stack_pattern), and both are twice the vocabulary's
                  width so each series pair drives like the single device of
                  the vocabulary."""
        if self.kind == "rcclamp":
            n = len(self.devices)
            vdd = self.pins["vdd"]
            nets = ["trig"] + [f"i{k}" for k in range(1, n)] + ["g"]
            out = [dict(dev=self.r_dev, role="rres", net_in=vdd, net_out="trig", margin=0),
                   dict(dev=self.c_dev, role="ncap", net_in="trig", net_out=None, margin=0)]
            for k, st in enumerate(self.devices):
                out.append(dict(dev=st, role="chain", net_in=nets[k], net_out=nets[k + 1], margin=0))
            out.append(dict(dev=self.m_dev, role="nclamp", net_in="g", net_out=vdd, margin=0))
            return self._in_region(out)
        if self.kind in ("padclamp", "sres"):
            out = []
            if self.ggn_dev:
                out.append(dict(dev=self.ggn_dev, role="ggn", net_in=self.pins["vss"], net_out=self.pins["out"],
                                margin=0, field=f"{self.kind}.{'ggn' if self.kind == 'padclamp' else 'clamp'}"))
            if self.diode_dev:
                out.append(dict(dev=self.diode_dev, role="diode", net_in=None, net_out=self.pins["out"], margin=0,
                                field="padclamp"))
            return self._in_region(out)
        n = len(self.devices)
        nets = [self.pins["in"]] + [f"n{i}" for i in range(1, n)] + [self.pins["out"]]
        out = []
        if self.ls_dev:
            # level shifter: core inverter (aligned under the first latch half, so
            # one met2 column from the A pin reaches both gates), then the latch
            a, (rc, rio) = self.pins["in"], self.LS_REGIONS
            if self.kind == "tristate":
                return self._hv_tristate_stages(nets)
            out.append(dict(dev=self.ls_inv, role="chain", net_in=a, net_out="ab", margin=0, region=rc,
                            align=(rio, 0)))
            out.append(dict(dev=self.ls_dev, role="split", net_in=a, net_pin="ls", net_out="lsb", margin=0,
                            region=rio, field="levelshift"))
            out.append(dict(dev=self.ls_dev, role="split", net_in="ab", net_pin="lsb", net_out="ls", margin=0,
                            region=rio, pin_from="bus", field="levelshift"))
            nets[0] = "ls"
            for i, st in enumerate(self.devices):
                out.append(dict(dev=st, role="chain", net_in=nets[i], net_out=nets[i + 1], margin=0, region=rio))
            return out
        if self.stage_regions:
            # a chain across regions: a stage whose input comes from another region
            # takes it on a met2 column landing on its gate pad (link_in).  A pull
            # device sits first in the first stage's region (its bus runs to the PAD
            # gate); a Schmitt feedback inverter (gate on n2, drains on n1) follows
            # stage 2 in the region of stages 1 and 2, and the stage fed by n2 in
            # the next region is held under its gate (one met2 column from the n2
            # bus, which ends on that gate).
            r0 = self.stage_regions[0]
            if self.pull_dev:
                out.append(dict(dev=self.pull_dev, role="rres", net_in="VSSIO" if self.pull == "up" else "VDDIO",
                                net_out=nets[0], margin=0, region=r0, field="pull"))
            for i, st in enumerate(self.devices):
                ls = dict(dev=st, role="chain", net_in=nets[i], net_out=nets[i + 1], margin=0,
                          region=self.stage_regions[i], field=f"driver.stages[{i}]")
                if i and self.stage_regions[i] != self.stage_regions[i - 1]:
                    ls["link_in"] = True
                    if self.fb_dev and i == 2:
                        k = sum(1 for q in out if q["region"] == r0)
                        ls["align"] = (r0, k - 1)
                out.append(ls)
                if self.fb_dev and i == 1:
                    out.append(dict(dev=self.fb_dev, role="fb", net_in=nets[2], net_out=nets[1], margin=0,
                                    region=r0, field="hysteresis"))
            return out
        if self.pull_dev:
            # the weak pull device first: its drain bus runs to the first gate (PAD)
            out.append(dict(dev=self.pull_dev, role="rres", net_in="VSS" if self.pull == "up" else "VDD",
                            net_out=nets[0], margin=0))
        if self.kind == "tristate":
            en = self.pins["en"]
            r = self.rules
            inv = {"kind": "INV", "n": {"W": r.devices["nfet_wmin"], "L": r.devices["nfet_lmin"]},
                   "p": {"W": 2 * r.devices["nfet_wmin"], "L": r.devices["pfet_lmin"]}}
            out.append(dict(dev=inv, role="eninv", net_in=en, net_out=en + "B", margin=0))
        for i, st in enumerate(self.devices):
            role = "chain"
            dev = st
            if self.kind == "tristate" and i == n - 1:
                role = "stack"
                dev = {"kind": st["kind"], "n": dict(st["n"], W=2 * st["n"]["W"]),
                       "p": dict(st["p"], W=2 * st["p"]["W"])}
            margin = 0
            if self.kind == "tristate" and i == 0:
                margin = 800          # room for the enable-bar route beside the input pin
            if role == "stack":
                margin = 600          # room for the enable gate contacts left of the island
            out.append(dict(dev=dev, role=role, net_in=nets[i], net_out=nets[i + 1], margin=margin))
        if self.fb_dev:
            # the feedback inverter last: gate on the output, drains back to n1 (met3)
            out.append(dict(dev=self.fb_dev, role="fb", net_in=nets[-1], net_out=nets[1], margin=0))
        return out

    def _in_region(self, stages):
        """A clamp's stages, each in the sizing's region (driver.region) if it names one."""
        if self.region:
            for ls in stages:
                ls["region"] = self.region
        return stages

    ENINV = ("INVU", 2)   # the 3.3 V tri-state's enable inverter: INVU2 of the thick-oxide vocabulary

    def _hv_tristate_stages(self, nets):
        """A level-shifted tri-state driver (two regions): the enable has a
        level shifter of its own, left of the data's (core inverters EN -> ENb
        and A -> ab, each aligned under its latch's first half).  The enable
        latch (its own sizes: levelshift.en_n / en_p) output ENls (= EN at the
        I/O level) gates the enable nfets and
        an enable inverter (INVU2, thick oxide, on VDDIO) whose output ENn
        gates the enable pfets: the latch's weak pull-ups alone would charge
        the 45 um of enable pfet gate in about 10 ns.  INVU: a strong pull-up
        (the enable pfets turn off fast) and a weak pull-down (they turn on
        slowly, so the output pfet's series node moves slowly while the held
        output gate n3 is coupled to it).  Both leave the channel on
        met3 to the stacked output stage (hvlayout).  The chain follows the data
        latch; its last stage is stacked as in the 1.8 V tri-state driver (both
        devices twice the vocabulary's width), with both enable devices on the
        PAD side (place.stack_pattern, pfet_en_out)."""
        a, en, (rc, rio) = self.pins["in"], self.pins["en"], self.LS_REGIONS
        r, g, (kind, x) = self.rules, self.rules.grid, self.ENINV
        n = len(self.devices)
        enb, enls, enlsb, enn = en + "b", en + "ls", en + "lsb", en + "n"
        pn, nn = STAGE_KINDS[kind]
        eninv = {"kind": kind}
        for t, m, dev in (("n", nn, "nfet"), ("p", pn, "pfet")):
            # the vocabulary's rule: W = ratio x Lmin at or above K, else Wmin and a longer L
            wmin, lmin = r.devices[f"{dev}_wmin"], r.devices[f"{dev}_lmin"]
            ratio = m * r.K * x
            eninv[t] = ({"W": round(ratio * lmin / g) * g, "L": lmin} if ratio * lmin >= wmin - 1e-9
                        else {"W": wmin, "L": round(wmin / ratio / (2 * g)) * 2 * g})
        out = [dict(dev=self.ls_inv, role="chain", net_in=en, net_out=enb, margin=0, region=rc, align=(rio, 0)),
               dict(dev=self.ls_inv, role="chain", net_in=a, net_out="ab", margin=0, region=rc, align=(rio, 3)),
               dict(dev=self.ls_en, role="split", net_in=en, net_pin=enls, net_out=enlsb, margin=0,
                    region=rio, field="levelshift"),
               dict(dev=self.ls_en, role="split", net_in=enb, net_pin=enlsb, net_out=enls, margin=0,
                    region=rio, pin_from="bus", field="levelshift"),
               dict(dev=eninv, role="chain", net_in=enls, net_out=enn, margin=0, region=rio, field="driver.enable"),
               dict(dev=self.ls_dev, role="split", net_in=a, net_pin="ls", net_out="lsb", margin=0,
                    region=rio, field="levelshift"),
               dict(dev=self.ls_dev, role="split", net_in="ab", net_pin="lsb", net_out="ls", margin=0,
                    region=rio, pin_from="bus", field="levelshift")]
        nets = ["ls"] + nets[1:]
        for i, st in enumerate(self.devices):
            ls = dict(dev=st, role="chain", net_in=nets[i], net_out=nets[i + 1], margin=0, region=rio,
                      field=f"driver.stages[{i}]")
            if i == n - 1:
                ls.update(role="stack", margin=600, en_n=enls, en_p=enn, pfet_en_out=True,
                          dev={"kind": st["kind"], "n": dict(st["n"], W=2 * st["n"]["W"]),
                               "p": dict(st["p"], W=2 * st["p"]["W"])})
            out.append(ls)
        return out

    def _derive(self):
        """Per stage, per type: (W, L) in nm realising (W/L) = mult*K*x*taper^i.

        W/L >= K : L = Lmin, W = ratio*Lmin on the grid.
        W/L <  K : W is already minimal, so W = Wmin and L = Wmin/ratio (long L)."""
        g = self.rules.grid
        out = []
        for i, s in enumerate(self.stages):
            r = self.stage_rules[i]
            pm, nmul = STAGE_KINDS[s]
            st = {"kind": s}
            if r is not self.rules:
                st["flavour"] = r.name
            for t, m in (("p", pm), ("n", nmul)):
                dev = "pfet" if t == "p" else "nfet"
                wmin, lmin = r.devices[f"{dev}_wmin"], r.devices[f"{dev}_lmin"]
                ratio = m * r.K * self.x * self.taper ** i
                if ratio * lmin >= wmin - 1e-9:
                    L = lmin
                    W = round(ratio * lmin / g) * g
                else:
                    W = wmin
                    L = round(wmin / ratio / (2 * g)) * 2 * g     # even grid: gate centred on grid
                ov = self.override.get(str(i), {}).get(t)
                if ov is not None:
                    f = f"override.{i}.{t}"
                    if (not isinstance(ov, list) or len(ov) != 2
                            or not all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in ov)):
                        raise InputError(self.path, f, "expected [W, L] in um")
                    W, L = round(ov[0] * 1000), round(ov[1] * 1000)
                    if W % g or L % g:
                        raise InputError(self.path, f, "off the grid")
                    ratio = W / L
                if W < wmin or L < lmin:
                    raise InputError(self.path, f"driver.stages[{i}]",
                                     f"{dev} W={W/1000} L={L/1000} below the minimum geometry")
                st[t] = {"W": W, "L": L, "ratio": ratio}
            out.append(st)
        return out
