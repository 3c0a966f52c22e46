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
    """The KLayout deck writes met1..met5 as m1..m5 and splits some rules
    into _a/_b variants (via.1a_a ...)."""
    base = re.sub(r"^met([1-5])\.", r"m\1.", name)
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


def require_consistent(rules):
    """Raise InputError naming the first rule-table entry that contradicts the kit."""
    from . import InputError
    _, bad, _ = cross_check(rules)
    if bad:
        name, v, src, found = bad[0]
        raise InputError(rules.path, f"rules.{name}",
                         f"{v} um contradicts the kit ({src} deck says {', '.join(map(str, found))})")
