"""Cross-check the rule table against the kit's own decks (Magic tech, KLayout DRC).

For each sampled rule, every number the decks attach to that rule name is
collected; the table's value must be one of them."""
import os
import re

from . import tools

MAGIC_TECH = os.path.join(tools.TECH, "magic", "sky130A.tech")


def magic_values():
    vals = {}
    txt = open(MAGIC_TECH).read().replace("\\\n", " ")
    for ln in txt.splitlines():
        m = re.search(r"\(([a-z0-9]+\.[0-9a-z]+)\)\"", ln)
        if not m:
            continue
        name = m.group(1)
        w = ln.split('"')[0].split()
        if not w or w[0] not in ("width", "spacing", "area", "surround", "overhang", "extend", "edge4way"):
            continue
        nums = [x for x in w[1:] if re.fullmatch(r"\d+", x)]
        if not nums:
            continue
        v = int(nums[0])
        um = v / 1e6 if w[0] == "area" else v / 1000
        vals.setdefault(name, set()).add(round(um, 6))
    return vals


def klayout_values():
    vals = {}
    for ln in open(tools.KLAYOUT_DRC):
        m = re.search(r'\.output\("([a-z0-9]+\.[0-9a-z_]+)",\s*"([^"]*)"', ln)
        if not m:
            continue
        name, desc = m.groups()
        nums = re.findall(r"([0-9]*\.?[0-9]+)\s*um", desc)
        if nums:
            vals.setdefault(name, set()).add(round(float(nums[-1]), 6))
    return vals


def _aliases(name):
    """The KLayout deck writes met1/met2/met3 as m1/m2/m3 and splits some rules
    into _a/_b variants (via.1a_a ...)."""
    base = re.sub(r"^met([123])\.", r"m\1.", name)
    return [name, base, name + "_a", base + "_a"]


def cross_check(rules):
    """Returns (confirmed, contradicted, unknown).  The KLayout deck, which uses
    the drawn (GDS) representation, is authoritative where it names the rule;
    otherwise the Magic tech file (whose contact cuts are drawn differently, so
    only its non-cut rules are comparable)."""
    mv, kv = magic_values(), klayout_values()
    ok, bad, unknown = [], [], []
    for name in rules.names():
        v = round(rules.um(name), 6)
        found = set()
        for a in _aliases(name):
            found |= kv.get(a, set())
        src = "klayout"
        if not found:
            found = mv.get(name, set())
            src = "magic"
        if not found:
            unknown.append(name)
        elif v in found:
            ok.append((name, src))
        else:
            bad.append((name, v, src, sorted(found)))
    return ok, bad, unknown


# the Magic tech file's layer groups for the rule table's wiring layers
CAP_TYPES = {"poly": "*poly", "li1": "allli", "met1": "allm1", "met2": "allm2"}


def magic_caps():
    """{(layer, 'area' | 'perim'): aF} of the nominal extraction variant (the
    first defaultareacap / defaultperimeter line of each layer group)."""
    out = {}
    inv = {v: k for k, v in CAP_TYPES.items()}
    with open(MAGIC_TECH) as f:
        lines = f.read().splitlines()
    for ln in lines:
        w = ln.split()
        if len(w) == 4 and w[0] in ("defaultareacap", "defaultperimeter") and w[1] in inv:
            key = (inv[w[1]], "area" if w[0] == "defaultareacap" else "perim")
            out.setdefault(key, float(w[3]))
    return out


def cross_check_caps(rules):
    """[(entry, table value, kit value)] of the parasitics entries that differ."""
    kit = magic_caps()
    bad = []
    for k, v in sorted(rules.caps.items()):
        layer, _, what = k.partition(".")
        kv = kit.get((layer, what))
        if kv is None or abs(kv - v) > 1e-9:
            bad.append((k, v, kv))
    return bad


def require_consistent(rules):
    """Raise InputError naming the first rule-table entry that contradicts the kit."""
    from . import InputError
    cb = cross_check_caps(rules)
    if cb:
        k, v, kv = cb[0]
        raise InputError(rules.path, f"parasitics.{k}",
                         f"{v} aF contradicts the kit's Magic extraction ({kv})")
    _, bad, _ = cross_check(rules)
    if bad:
        name, v, src, found = bad[0]
        raise InputError(rules.path, f"rules.{name}",
                         f"{v} um contradicts the kit ({src} deck says {', '.join(map(str, found))})")
