"""The schematic with the layout's junction convention.

A hand CDL device is one line with its total W.  Magic extracts every finger
of the generated layout as its own device and gives each the area and
perimeter of the diffusion beside its gate (AD/AS, PD/PS), a region shared by
two fingers split evenly between them.  For a schematic-vs-layout comparison
that sees only the wiring, the schematic devices get the same: every CDL device
is written as its fingers (the finger count and width the placement model picks
from the sizing, the rule table and the template) with the AD/AS/PD/PS Magic
would give that finger structure, computed from the rule numbers:

    diffusion of a stage      2 * end + nf * pitch    (place.stage_geometry)
    end region (outer column) end + pitch / 2 - L / 2
    inner region              pitch - L, shared by the two fingers beside it
    region area  = w * length,   region perimeter = 2 * (w + length)
                   (Magic counts the gate edge), divided among its fingers.

Nothing is read from a layout or an extraction; tests/test_fingers.py checks
the numbers against what Magic extracted.  The output is a plain SPICE
subcircuit in Magic's units (w, l in um; ad, as in um^2; pd, ps in um under
the models' `.option scale=1.0u`)."""
import os

from . import InputError
from .place import place, stack_pattern


def cdl_devices(path, cell):
    """[(name, d, g, s, b, model, W_nm, L_nm)] of `.SUBCKT cell` in a hand CDL,
    and its pin list."""
    try:
        lines = open(path).read().splitlines()
    except FileNotFoundError:
        raise InputError(path, "-", "hand-written CDL missing")
    joined = []
    for ln in lines:
        if ln.startswith("+") and joined:
            joined[-1] += " " + ln[1:]
        else:
            joined.append(ln)
    pins, devs, inside = None, [], False
    for ln in joined:
        w = ln.split()
        if not w or w[0].startswith("*"):
            continue
        if w[0].upper() == ".SUBCKT" and len(w) > 1 and w[1] == cell:
            pins, inside = [p for p in w[2:] if "=" not in p], True
            continue
        if inside and w[0].upper() == ".ENDS":
            break
        if inside and w[0][0].upper() == "X":
            kv = {k.upper(): v for k, _, v in (t.partition("=") for t in w[1:] if "=" in t)}
            pos = [t for t in w[1:] if "=" not in t]
            if len(pos) != 5 or "W" not in kv or "L" not in kv:
                raise InputError(path, w[0], "expected 'X d g s b model W=.. L=..'")
            try:
                W, L = round(float(kv["W"]) * 1000), round(float(kv["L"]) * 1000)
            except ValueError:
                raise InputError(path, w[0], "W / L not a number")
            devs.append((w[0], *pos, W, L))
    if pins is None:
        raise InputError(path, f".SUBCKT {cell}", "subcircuit not found")
    return pins, devs


def _stage_devices(sz, pl):
    """Per layout device row: dict(t, gate, W, L, fingers=[(w, left, right)]),
    where left / right are the regions beside each finger:
    (kind, length_nm, owners); kind 'S' rail, 'D' stage output, 'X' series node."""
    out = []
    for ls, p in zip(sz.layout_stages(), pl):
        role = ls["role"]
        if role in ("diode", "ncap"):
            continue
        nf, pitch, end = p["nf"], p["pitch"], p["end"]
        stack = role == "stack"
        kinds, en_n, en_p = stack_pattern(nf, stack)
        for t in ("n", "p"):
            is_en = en_n if t == "n" else en_p
            dev = ls["dev"][t]
            if dev["W"] == 0:
                continue
            L = dev["L"]
            w = p["wn"] if t == "n" else p["wp"]
            outer = end + pitch // 2 - L // 2
            inner = pitch - L

            def region(j):
                # column j: between gate j-1 and gate j
                if j == 0 or j == nf:
                    return (kinds[j], outer, 1)
                return (kinds[j], inner, 2)
            groups = [("out", [j for j in range(nf) if not is_en[j]])]
            if stack:
                groups.append(("en", [j for j in range(nf) if is_en[j]]))
            for what, js in groups:
                if what == "en":
                    gate = sz.pins["en"] if t == "n" else sz.pins["en"] + "B"
                else:
                    gate = ls["net_in"]
                out.append(dict(t=t, gate=gate, W=dev["W"], L=L, role=role,
                                net_out=ls["net_out"],
                                fingers=[(w, region(j), region(j + 1)) for j in js]))
    return out


def _um(v_nm):
    return f"{v_nm / 1000:.6g}"


def finger_lines(rules, tpl, sz, cdl_path, gate_map=None):
    """SPICE device lines of the hand CDL, one per finger, with Magic's
    junction numbers.  gate_map renames gate nets (a sense source in series)."""
    cell = sz.name
    pins, devs = cdl_devices(cdl_path, cell)
    pl = place(rules, tpl, sz)
    rows = _stage_devices(sz, pl)
    rail = {"n": "VSS", "p": "VDD"}
    used = set()
    out = []
    for name, d, g, s, b, model, W, L in devs:
        t = "n" if "nfet" in model else "p" if "pfet" in model else None
        if t is None:
            raise InputError(cdl_path, name, f"model {model} is not a core fet")
        hit = [k for k, r in enumerate(rows) if r["t"] == t and r["gate"] == g and r["W"] == W and r["L"] == L]
        if len(hit) != 1:
            raise InputError(cdl_path, name, f"matches {len(hit)} device rows of the sizing "
                             f"({t}fet, gate {g}, W={W / 1000}, L={L / 1000}); expected one")
        if hit[0] in used:
            raise InputError(cdl_path, name, "a second CDL device for the same sized device")
        used.add(hit[0])
        r = rows[hit[0]]
        known = {"S": rail[t], "D": r["net_out"]}
        for f, (w, lr, rr) in enumerate(r["fingers"]):
            regs = [lr, rr]
            # terminal -> region: by the region's net where it is known (rail,
            # stage output), the series node (X) takes the remaining terminal
            term = {}
            for tn, net in (("d", d), ("s", s)):
                for k, reg in enumerate(regs):
                    if k not in term.values() and known.get(reg[0]) == net:
                        term[tn] = k
                        break
            for tn in ("d", "s"):
                if tn not in term:
                    free = [k for k in (0, 1) if k not in term.values() and regs[k][0] == "X"]
                    if not free:
                        raise InputError(cdl_path, name, f"terminal {tn} ({d if tn == 'd' else s}) "
                                         f"is neither the rail nor the stage output of the sized device")
                    term[tn] = free[0]
            geo = {}
            for tn in ("d", "s"):
                kind, ln, own = regs[term[tn]]
                geo[tn] = (w * ln / own, 2 * (w + ln) / own)
            gg = (gate_map or {}).get(g, g)
            out.append(f"{name}_{f} {d} {gg} {s} {b} {model} ad={geo['d'][0] / 1e6:.6g} pd={geo['d'][1] / 1000:.6g} "
                       f"as={geo['s'][0] / 1e6:.6g} ps={geo['s'][1] / 1000:.6g} w={_um(w)} l={_um(L)}")
    return pins, out


def write_schematic(rules, tpl, sz, cdl_path, out_path, subckt, sense=()):
    """Write `.subckt <subckt> <CDL pins> [n n__g ...]`: the hand CDL per finger
    with Magic's junctions; for each net in `sense` the gates it drives hang on
    n__g, so a 0 V source between n and n__g measures the gate charge (a pin
    adds only n__g)."""
    gm = {n: f"{n}__g" for n in sense}
    pins, lines = finger_lines(rules, tpl, sz, cdl_path, gm)
    ext = [x for n in sense for x in ((f"{n}__g",) if n in pins else (n, f"{n}__g"))]
    L = [f"* {sz.name}: hand CDL {os.path.basename(cdl_path)} written per finger with the layout's",
         "* junction convention (fingers.py); not derived from the layout",
         f".subckt {subckt} " + " ".join(pins + ext)] + lines + [".ends"]
    tmp = out_path + ".tmp"
    with open(tmp, "w") as f:
        f.write("\n".join(L) + "\n")
    os.replace(tmp, out_path)
    return pins
