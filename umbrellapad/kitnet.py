"""Facts read from the kit's netlists and LEFs where they lie (never copied):
subcircuits, flattened transistors, cell sizes.  Used by umbrellapad.kitref
(the comparison with the kit's clkbufs and gpiov2) and umbrellapad.kitgpio."""
import math
import os
import re

from . import tools

REF = os.path.join(tools.PDK_ROOT, tools.PDK, "libs.ref")
SC_SPICE = os.path.join(REF, "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")
SC_LEF = os.path.join(REF, "sky130_fd_sc_hd", "lef", "sky130_fd_sc_hd.lef")
IO_SPICE = os.path.join(REF, "sky130_fd_io", "spice", "sky130_fd_io.spice")
IO_LEF = os.path.join(REF, "sky130_fd_io", "lef", "sky130_fd_io.lef")
GPIO = "sky130_fd_io__top_gpiov2"
CLKBUFS = (1, 2, 4, 8, 16)


def clkbuf(n):
    return f"sky130_fd_sc_hd__clkbuf_{n}"


_MULT = (("meg", 1e6), ("t", 1e12), ("g", 1e9), ("k", 1e3), ("m", 1e-3), ("u", 1e-6), ("n", 1e-9),
         ("p", 1e-12), ("f", 1e-15))


def spice_num(s):
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)([a-z]*)", s.strip().lower())
    if not m:
        raise ValueError(f"not a SPICE number: {s!r}")
    for k, f in _MULT:
        if m.group(2).startswith(k):
            return float(m.group(1)) * f
    return float(m.group(1))


def subckts(path):
    """{name: (pins, [words of each element line])}, continuation lines joined."""
    out, cur, lines = {}, None, []
    with open(path) as f:
        text = f.read().splitlines()
    for raw in text:
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for ln in lines:
        w = ln.split()
        if not w or w[0].startswith("*"):
            continue
        k = w[0].lower()
        if k == ".subckt":
            cur = w[1]
            out[cur] = (w[2:], [])
        elif k == ".ends":
            cur = None
        elif cur:
            out[cur][1].append(w)
    return out


def fets(db, name, mult=1.0, nets=None, path=""):
    """Flattened fets of subckt `name`: [(model, W_um, L_um, m, [d, g, s, b])], nets
    mapped to the top level (internal nets prefixed by the instance path).  The kit
    models use .option scale=1u, so a W written 520000u (= 0.52 SI) is 0.52 um."""
    nets = nets or {}

    def net(n):
        return nets.get(n, path + n)
    res = []
    for w in db[name][1]:
        if not w[0].lower().startswith("x"):
            continue
        pos = [t for t in w[1:] if "=" not in t]
        par = dict(t.lower().split("=", 1) for t in w[1:] if "=" in t)
        m = spice_num(par.get("m", "1")) * spice_num(par.get("mult", "1")) * mult
        model = pos[-1]
        if model in db:
            sub = dict(zip(db[model][0], [net(n) for n in pos[:-1]]))
            res += fets(db, model, m, sub, f"{path}{w[0]}.")
        elif re.search(r"[np]fet", model):
            res.append((model, spice_num(par["w"]), spice_num(par["l"]), m, [net(n) for n in pos[:-1]]))
    return res


def lef_size(path, macro):
    inside = False
    with open(path) as f:
        text = f.read().splitlines()
    for ln in text:
        w = ln.split()
        if w[:2] == ["MACRO", macro]:
            inside = True
        elif inside and w and w[0] == "SIZE":
            return float(w[1]), float(w[3])
        elif inside and w[:2] == ["END", macro]:
            break
    raise tools.ToolError(f"{path}: no SIZE for MACRO {macro}")


def gate_area(fl):
    return sum(W * L * m for (_, W, L, m, _) in fl)


def out_stage(fl, out):
    """Total nfet and pfet width (um) with a channel terminal on net `out`."""
    wn = sum(W * m for (mod, W, _, m, nets) in fl if "nfet" in mod and out in (nets[0], nets[2]))
    wp = sum(W * m for (mod, W, _, m, nets) in fl if "pfet" in mod and out in (nets[0], nets[2]))
    return wn, wp


def kit_facts():
    """{n: area (LEF), gate area, output-stage Wn / Wp} of the clkbufs (um, um^2)."""
    db = subckts(SC_SPICE)
    kit = {}
    for n in CLKBUFS:
        fl = fets(db, clkbuf(n))
        w, h = lef_size(SC_LEF, clkbuf(n))
        wn, wp = out_stage(fl, "X")
        kit[n] = dict(area=w * h, gate=gate_area(fl), wn=wn, wp=wp)
    return kit


def gpio_facts():
    db = subckts(IO_SPICE)
    fl = fets(db, GPIO)
    w, h = lef_size(IO_LEF, GPIO)
    wn, wp = out_stage(fl, "PAD")
    return dict(area=w * h, gate=gate_area(fl), wn=wn, wp=wp), (w, h)


def nearest(drive_w, kit):
    """Nearest clkbuf by output-stage drive (Wn + Wp), on a log scale."""
    return min(kit, key=lambda n: abs(math.log(kit[n]["wn"] + kit[n]["wp"]) - math.log(drive_w)))


PR = "sky130_fd_pr__"


def leaf_devices(name, path=IO_SPICE):
    """The kit devices subckt `name` instantiates anywhere in its hierarchy, read
    from the netlist: {device name without sky130_fd_pr__: element letter} (x for a
    subcircuit instance, r for a resistor with a model).  A leaf that is not a
    sky130_fd_pr device is an error naming it."""
    db = subckts(path)
    out, seen = {}, set()

    def walk(n):
        if n in seen:
            return
        seen.add(n)
        for w in db[n][1]:
            k = w[0][0].lower()
            pos = [t for t in w[1:] if "=" not in t]
            if k == "x" and pos[-1] in db:
                walk(pos[-1])
                continue
            if k not in ("x", "r", "m", "d", "c"):
                continue
            model = pos[-1] if (k == "x" or len(pos) > 2) else None
            if k in ("r", "c") and (model is None or not model.startswith(PR)):
                continue            # a plain R / C with a value needs no model
            if model is None or not model.startswith(PR):
                raise ValueError(f"{path}: {n}: element {w[0]} uses {model!r}, not a {PR} device")
            out[model[len(PR):]] = k
    if name not in db:
        raise ValueError(f"{path}: no subckt {name}")
    walk(name)
    return out


def gpio_model_lines(corner):
    """Model lines for gpiov2: the kit's ngspice library cut to the devices its
    hierarchy instantiates (leaf_devices): the fets' corner-file lines of the
    process section, and the section's r+c includes for the generic poly and
    metal resistors (corners.cut_model_lines)."""
    from . import corners as C
    dev = leaf_devices(GPIO)
    res = sorted(d for d in dev if d.startswith("res_generic_"))
    other = sorted(d for d in dev if d not in res)
    return C.cut_model_lines(corner, other, resistors=bool(res))
