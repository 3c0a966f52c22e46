"""Cross-check the rule table against the kit's own decks (Magic tech, KLayout DRC).

For each sampled rule, every number the decks attach to that rule name is
collected; the table's value must be one of them."""
import os
import re

from . import tools, InputError

MAGIC_TECH = os.path.join(tools.TECH, "magic", f"{tools.PDK}.tech")


def _label(s):
    """A Magic rule label as the rule table keys it: 'diff/tap.20 + diff/tap.17,19'
    -> 'difftap.20+difftap.17,19' (the KLayout deck's spelling, no spaces)."""
    return s.replace(" ", "").replace("diff/tap.", "difftap.")


def magic_values():
    """{rule label: {values um}} from the DRC section of the Magic tech file.
    Labels are the parenthesised rule names of the messages, normalised by
    _label (composite labels such as 'difftap.20+difftap.17,19' kept whole).
    The value is the rule's first number, or, for the latch-up rules (a
    cifmaxwidth of a derived layer), the distance the message states."""
    vals = {}
    txt = open(MAGIC_TECH).read().replace("\\\n", " ")
    for ln in txt.splitlines():
        m = re.search(r"\(([A-Za-z0-9/.,+ ]+\.[0-9a-z,]+)\)\s*\"", ln)
        if not m:
            continue
        name = _label(m.group(1))
        w = ln.split('"')[0].split()
        if not w or w[0] not in ("width", "spacing", "area", "surround", "overhang", "extend", "edge4way",
                                 "cifwidth", "cifspacing", "cifmaxwidth"):
            continue
        if w[0] == "cifmaxwidth":
            said = re.search(r"<\s*([0-9.]+)\s*um", ln)
            if said:
                vals.setdefault(name, set()).add(round(float(said.group(1)), 6))
            continue
        said = re.search(r"<\s*([0-9.]+)\s*um", ln)
        nums = [x for x in w[1:] if re.fullmatch(r"\d+", x)]
        if said and not re.search(r"%d", ln):
            vals.setdefault(name, set()).add(round(float(said.group(1)), 6))
            continue
        if not nums:
            continue
        v = int(nums[0])
        um = v / 1e6 if w[0] == "area" else v / 1000
        vals.setdefault(name, set()).add(round(um, 6))
    return vals


def _composites(mv):
    """{part: [(other parts, total)]} of Magic's composite labels 'a+b,c'
    ('b,c' means b or c, the kit's shorthand)."""
    out = {}
    for name, vs in mv.items():
        if "+" not in name:
            continue
        parts = name.split("+")
        alts = []
        for p in parts:
            head, _, tail = p.partition(",")
            stem = head.rsplit(".", 1)[0]
            alts.append([head] + [f"{stem}.{x}" for x in tail.split(",") if tail])
        for i, a in enumerate(alts):
            for p in a:
                out.setdefault(p, []).append(([x for j, x in enumerate(alts) if j != i], vs))
    return out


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
    only its non-cut rules are comparable).  A rule the kit states only inside a
    sum ('difftap.20 + difftap.17') is confirmed when the table's parts add up
    to the kit's sum.  `rules` is the core table or a flavour (its own rules)."""
    mv, kv = magic_values(), klayout_values()
    comp = _composites(mv)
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
        if not found and name in comp:
            src = "magic (sum)"
            for others, totals in comp[name]:
                try:
                    rest = [[rules.um(p) for p in alt if _known(rules, p)] for alt in others]
                except KeyError:
                    continue
                if all(rest):
                    found |= {round(t - sum(r[0] for r in rest), 6) for t in totals
                              if all(len(set(r)) == 1 for r in rest)}
        if not found:
            unknown.append(name)
        elif v in found:
            ok.append((name, src))
        else:
            bad.append((name, v, src, sorted(found)))
    return ok, bad, unknown


def _known(rules, name):
    try:
        rules.um(name)
        return True
    except (KeyError, InputError):
        return False


def model_bins(device):
    """(Wmin, Lmin) in um over every bin of the kit's tt model of a device
    (libs.ref/sky130_fd_pr/spice/<device>__tt.pm3.spice), or None."""
    p = os.path.join(os.path.dirname(tools.TECH), "libs.ref", "sky130_fd_pr", "spice", f"{device}__tt.pm3.spice")
    if not os.path.exists(p):
        return None
    with open(p) as f:
        b = re.findall(r"lmin\s*=\s*(\S+)\s+lmax\s*=\s*\S+\s+wmin\s*=\s*(\S+)", f.read())
    if not b:
        return None
    return (round(min(float(w) for _, w in b) * 1e6, 6), round(min(float(l) for l, _ in b) * 1e6, 6))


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
    """Raise InputError naming the first rule-table entry (core table or a
    flavour's rules) that contradicts the kit."""
    from . import InputError
    cb = cross_check_caps(rules)
    if cb:
        k, v, kv = cb[0]
        raise InputError(rules.path, f"parasitics.{k}",
                         f"{v} aF contradicts the kit's Magic extraction ({kv})")
    for fl in [rules] + [f for n, f in sorted(getattr(rules, "flavours", {}).items()) if f is not rules]:
        _, bad, _ = cross_check(fl)
        if bad:
            name, v, src, found = bad[0]
            sec = "rules" if fl is rules else f"flavours.{fl.name}.rules"
            raise InputError(rules.path, f"{sec}.{name}",
                             f"{v} um contradicts the kit ({src} deck says {', '.join(map(str, found))})")
