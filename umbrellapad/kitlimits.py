"""What the kit states about the voltage limits of the devices a cell uses: the
datasheets' ratings read it from the kit's own files (nothing typed in by hand).

  device_class(dev)   the kit's KLayout LVS deck names every device it extracts with
                      a voltage class ("1.8V NMOS transistor standard", "5V gate 10.5V
                      drain NMOS transistor", "5V N+ diffusion diode", "11V ...");
  soa(dev)            safe-operating-area limits (<dev>__vds_max, vgs_max, ...) in the
                      kit's model parameters and the device's model files: the kit
                      gives them for its 20 V fets and varactors, not for the devices
                      our cells use;
  breakdown(dev)      a diode model's reverse breakdown voltage (bv);
  rail(kind)          the highest supply the kit characterizes its own cells of these
                      devices at (sky130_fd_sc_hd: VPWR; sky130_fd_io gpiov2: VDDIO) and
                      the pin voltage range its Liberty states there (vimin / vimax,
                      vomin / vomax), as a fraction of that supply when it is one in
                      every file.
Paths are given below $PDK_ROOT/<PDK> (e.g. libs.tech/klayout/lvs/sky130.lvs)."""
import functools
import glob
import os
import re

from . import tools

KIT = os.path.join(tools.PDK_ROOT, tools.PDK)
LVS_DECK = os.path.join(KIT, "libs.tech", "klayout", "lvs", "sky130.lvs")
PARAMS = [os.path.join(KIT, "libs.tech", d, "parameters", "invariant.spice") for d in ("ngspice", "combined")]
MODELS = os.path.join(KIT, "libs.ref", "sky130_fd_pr", "spice")
RAILS = {
    # the kit's cells built of the 1.8 V core devices (nfet / pfet_01v8)
    "core": dict(files=os.path.join(KIT, "libs.ref", "sky130_fd_sc_hd", "lib", "sky130_fd_sc_hd__*.lib"),
                 rail="VPWR", group="GENERAL", devices="nfet / pfet_01v8",
                 what="sky130_fd_sc_hd, the kit's 1.8 V standard cells"),
    # the kit's I/O cell built of the thick-oxide devices (nfet / pfet_g5v0d10v5) on VDDIO
    "io": dict(files=os.path.join(KIT, "libs.ref", "sky130_fd_io", "lib", "sky130_fd_io__top_gpiov2_*.lib"),
               rail="VDDIO", group="GENERAL_IO_VDDIO_VOLTAGE", devices="nfet / pfet_g5v0d10v5",
               what="sky130_fd_io__top_gpiov2, the kit's GPIO"),
}
SOA_KEYS = ("vds", "vgs", "vbs", "vgd", "vgb", "vbd")


def rel(p):
    """A kit path as the datasheets name it: below $PDK_ROOT/<PDK>."""
    return os.path.relpath(p, KIT)


@functools.lru_cache(maxsize=None)
def _deck_classes(path=LVS_DECK):
    """{device: the LVS deck's description of it} from its `logger.info("Extracting
    ...")` line before each extract_devices(<kind>("<device>" ...)."""
    with open(path) as f:
        txt = f.read()
    out = {}
    for desc, dev in re.findall(r'logger\.info\("Extracting\s*([^"]*)"\)\s*\n\s*extract_devices\(\s*[\w:.]+'
                                r'(?:::new)?\(\s*"(sky130_fd_pr__\w+)"', txt):
        out.setdefault(dev, desc.strip())
    return out


def device_class(dev, path=LVS_DECK):
    """(the deck's description, [voltages named in it, V]) of `dev`, e.g.
    ("5V gate 10.5V drain NMOS transistor", [5.0, 10.5]); (None, []) when the deck
    does not extract it."""
    desc = _deck_classes(path).get(dev)
    if desc is None:
        return None, []
    return desc, [float(v) for v in re.findall(r"(\d+(?:\.\d+)?)\s*V\b", desc)]


@functools.lru_cache(maxsize=None)
def _soa_params(files):
    found = {}
    for p in files:
        with open(p, errors="replace") as f:
            for dev, key in re.findall(rf"(sky130_fd_pr__\w+?)__({'|'.join(SOA_KEYS)})_max\w*\s*=", f.read()):
                found.setdefault(dev, set()).add(key)
    return found


def soa_files(dev):
    """The kit files searched for `dev`'s safe-operating-area limits: the model
    parameter files and the device's own model files."""
    own = sorted(glob.glob(os.path.join(MODELS, f"{dev}__*.spice")) + glob.glob(os.path.join(MODELS, f"{dev}.*spice")))
    return [p for p in PARAMS if os.path.exists(p)] + own


def soa(dev):
    """(the SOA keys the kit states for `dev` (e.g. {"vds", "vgs"}), the devices the
    parameter files state them for)."""
    here = _soa_params(tuple(soa_files(dev)))
    anywhere = _soa_params(tuple(p for p in PARAMS if os.path.exists(p)))
    return here.get(dev, set()), sorted(d.replace("sky130_fd_pr__", "") for d in anywhere)


def breakdown(dev):
    """(bv in V, the model file) of a diode model that states one, else (None, file or None)."""
    p = os.path.join(MODELS, f"{dev}.model.spice")
    if not os.path.exists(p):
        return None, None
    with open(p) as f:
        m = re.search(r"^\+\s*bv\s*=\s*([0-9.eE+-]+)", f.read(), re.M)
    return (float(m.group(1)) if m else None), p


def _header(p):
    """A Liberty file up to its first cell: the library-level attributes."""
    out = []
    with open(p, errors="replace") as f:
        for ln in f:
            if re.match(r"\s*cell\s*\(", ln):
                break
            out.append(ln)
    return "".join(out)


def _group(txt, kind, name):
    m = re.search(rf'{kind}\s*\(\s*"?{name}"?\s*\)\s*\{{([^}}]*)\}}', txt)
    if not m:
        return {}
    return {k: float(v) for k, v in re.findall(r"(\w+)\s*:\s*([0-9.eE+-]+)\s*;", m.group(1))}


def _highest(rows):
    """(the highest supply, the first file by name that has it)."""
    v = max(r[0] for r in rows)
    return v, min(p for vv, p in rows if vv == v)


@functools.lru_cache(maxsize=None)
def rail(kind):
    """What the kit's Liberty of its own cells states for a rail (kind "core" or "io"):
    dict(vmax: the highest supply of any of its files, vmax_file, files (how many),
    pins: {vimin / vimax / vomin / vomax: dict(frac: the limit as a fraction of the
    supply when every file that states it agrees, else None; value and supply in the
    highest-supply file that states it, file; stated_in: how many files state it)},
    pattern (the files' glob), what)."""
    r = RAILS[kind]
    rows = []
    for p in sorted(glob.glob(r["files"])):
        h = _header(p)
        m = re.search(rf'voltage_map\s*\(\s*"?{r["rail"]}"?\s*,\s*([0-9.]+)\s*\)', h)
        if m:
            lim = dict(_group(h, "input_voltage", r["group"]), **_group(h, "output_voltage", r["group"]))
            rows.append((float(m.group(1)), p, lim))
    out = dict(vmax=None, vmax_file=None, files=len(rows), pins={}, pattern=r["files"], what=r["what"])
    if not rows:
        return out
    out["vmax"], out["vmax_file"] = _highest([(v, p) for v, p, _ in rows])
    for k in ("vimin", "vimax", "vomin", "vomax"):
        have = [(v, p, lim[k]) for v, p, lim in rows if k in lim]
        if not have:
            continue
        v, p = _highest([(vv, pp) for vv, pp, _ in have])
        x = next(xx for vv, pp, xx in have if pp == p)
        # a fraction of the supply when every file agrees with it to within half a
        # unit of the last digit the kit prints (3 decimals in sky130_fd_io)
        frac = x / v
        same = all(abs(xx - frac * vv) <= 0.0005 + 1e-12 for vv, _, xx in have)
        out["pins"][k] = dict(frac=round(frac, 4) if same else None, value=x, supply=v, file=p,
                              stated_in=len(have))
    return out


def devices(cdl_paths):
    """The kit devices (sky130_fd_pr__*) instantiated in the CDL files, sorted."""
    out = set()
    for p in cdl_paths:
        with open(p) as f:
            for ln in f:
                if ln[:1].upper() == "X":
                    out.update(w for w in ln.split() if w.startswith("sky130_fd_pr__"))
    return sorted(out)
