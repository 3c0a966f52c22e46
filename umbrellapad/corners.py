"""PVT corners, named as the kit's Liberty libraries name them.

A corner is the kit's process section (tt ss ff sf fs of the fet models), a
junction temperature and a supply voltage:

  tt_025C_1v80  tt_100C_1v80  ss_100C_1v60  ss_n40C_1v60
  ff_n40C_1v95  ff_100C_1v95  sf_025C_1v80  fs_025C_1v80

(the first six are sky130_fd_sc_hd's own Liberty corners, so a block timed with
the kit's cells pairs like with like).  The 3.3 V slices have corners with the
core and the I/O voltage, as the kit's I/O libraries name theirs
(sky130_ef_io__gpiov2_pad_tt_tt_025C_1v80_3v30 -> tt_025C_1v80_3v30):

  tt_025C_1v80_3v30  ss_100C_1v60_3v00  ff_n40C_1v95_3v60
  sf_025C_1v80_3v30  fs_025C_1v80_3v30

`get(name)` refuses a name it does not know, naming the field that carried it."""
import os
import re
from dataclasses import dataclass

from . import InputError

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
_NAME = re.compile(r"^(tt|ss|ff|sf|fs)_(n?)(\d{2,3})C_(\d)v(\d{2})(?:_(\d)v(\d{2}))?$")


@dataclass(frozen=True)
class Corner:
    name: str          # tt_025C_1v80, tt_025C_1v80_3v30
    process: str       # the kit's model section: tt ss ff sf fs
    temp: float        # junction temperature, C
    vdd: float         # core supply (VDD; VCCD of a 3.3 V slice), V
    vddio: float = None    # I/O supply (VDDIO) of a 3.3 V corner, else None

    @property
    def suffix(self):
        return self.name

    @property
    def hv(self):
        """A corner of the 3.3 V slices (it has an I/O voltage)."""
        return self.vddio is not None


def parse(name, where="corner", field="corner"):
    """Corner from its kit-style name; InputError naming `where` / `field` otherwise."""
    m = _NAME.match(name or "")
    if not m:
        raise InputError(where, field, f"unknown corner {name!r}: expected <tt|ss|ff|sf|fs>_<[n]TTT>C_<V>v<VV> "
                         "(3.3 V slices: ..._<V>v<VV>_<VIO>v<VV>), "
                         f"one of {', '.join(c.name for c in ALL + HV)}")
    proc, neg, t, vi, vf, ii, iff = m.groups()
    return Corner(name, proc, (-1 if neg else 1) * float(t), float(f"{vi}.{vf}"),
                  float(f"{ii}.{iff}") if ii else None)


ALL = tuple(parse(n) for n in ("tt_025C_1v80", "tt_100C_1v80", "ss_100C_1v60", "ss_n40C_1v60",
                                "ff_n40C_1v95", "ff_100C_1v95", "sf_025C_1v80", "fs_025C_1v80"))
NAMES = tuple(c.name for c in ALL)
TYPICAL = ALL[0]           # tt_025C_1v80
SLOW = ALL[2]              # ss_100C_1v60: the slow corner of the checks
# the 3.3 V slices' corners (core and I/O voltage)
HV = tuple(parse(n) for n in ("tt_025C_1v80_3v30", "ss_100C_1v60_3v00", "ff_n40C_1v95_3v60",
                               "sf_025C_1v80_3v30", "fs_025C_1v80_3v30"))
HV_NAMES = tuple(c.name for c in HV)
HV_TYPICAL = HV[0]         # tt_025C_1v80_3v30
HV_SLOW = HV[1]            # ss_100C_1v60_3v00


def get(name, where="corner", field="corner"):
    """One of the library's corners by name, 1.8 V or 3.3 V (InputError if the
    library has no such corner)."""
    for c in ALL + HV:
        if c.name == name:
            return c
    parse(name, where, field)          # a malformed name gets the format in its message
    raise InputError(where, field, f"corner {name!r} is not one of the library's corners "
                     f"({', '.join(NAMES + HV_NAMES)})")


def select(spec, where="--corners"):
    """'all' (every 1.8 V and 3.3 V corner), 'lv' (1.8 V), 'hv' (3.3 V) or a
    comma list of corner names -> [Corner]."""
    if spec in (None, "", "all"):
        return list(ALL + HV)
    if spec == "lv":
        return list(ALL)
    if spec == "hv":
        return list(HV)
    return [get(n.strip(), where, "corners") for n in spec.split(",") if n.strip()]


def for_cell(cell, corners):
    """The corners of `corners` that belong to the cell's family (a 3.3 V slice
    runs at the 3.3 V corners only, a 1.8 V slice at the 1.8 V ones)."""
    from . import slices, iocells
    hv = iocells.is_hv(cell) if iocells.is_io(cell) else slices.is_hv(cell)
    return [c for c in corners if c.hv == hv]


MODEL_SETS = ("fet", "pad", "hv", "hvpad")
RES_SPREAD = ("nom", "low", "high")              # the kit's resistor parameter sets
DIODES = ("pw2nd_05v5", "pd2nw_05v5")
HV_DIODES = ("pw2nd_11v0", "pd2nw_11v0")       # what the kit reads under hvi (the 3.3 V pad clamp)


def _junction_params(tech, process):
    """The pfet_01v8 junction multipliers the kit's 05v5 diode models scale by, as
    the kit's own ngspice library defines them for the process (read from its
    pfet corner file; the nfet ones come with corners/<process>/nonfet.spice)."""
    import re
    ref = os.path.join(os.path.dirname(tech), "libs.ref", "sky130_fd_pr", "spice")
    p = os.path.join(ref, f"sky130_fd_pr__pfet_01v8__{process}.corner.spice")
    with open(p) as f:
        txt = f.read()
    out = []
    for k in ("ajunction_mult", "pjunction_mult"):
        m = re.search(rf"sky130_fd_pr__pfet_01v8__{k}\s*=\s*([0-9.eE+-]+)", txt)
        if not m:
            raise ValueError(f"{p}: no sky130_fd_pr__pfet_01v8__{k}")
        out.append(f".param sky130_fd_pr__pfet_01v8__{k} = {m.group(1)}")
    return out, ref


def model_lines(corner, models="fet", res="nom", tech=None):
    """Model lines for a bench at the corner's process and temperature.

    fet : the kit's combined (continuous) library, core 1.8 V fets only (about
          0.2 s to parse, against several seconds for the whole section).
    pad : + the combined library's resistor models, and the 05v5 diodes
          (pw2nd, pd2nw) as the kit's ngspice library models them
          (libs.ref sky130_fd_pr__diode_*.model.spice with the process's
          parameters, corners/<process>/nonfet.spice).  The combined library's
          own diode models stall ngspice's transient on our extracted diode
          clamp (a 25 ns step did not finish in 60 s; these run it in 0.4 s),
          and the ngspice library's whole section takes about 35 s to load.
    hvpad: hv + the kit's 11 V diodes (pw2nd_11v0, pd2nw_11v0: islands under
          hvi, the 3.3 V diode clamp), their model files as the kit's ngspice
          library includes them; their junction multipliers come with the
          g5v0d10v5 corner files hv loads.
    hv  : the 3.3 V slices: the thick-oxide fets (nfet / pfet_g5v0d10v5) and the
          core fets (nfet / pfet_01v8: level-shifter inverter, receiver stage,
          load inverters) as the kit's ngspice library models them, and
          nothing else (hv_model_lines).  The combined library stops on the
          g5v0d10v5 ESD fet; the ngspice library's whole section loads in ~35 s,
          these files in ~0.5 s, with identical results.
    res : the resistor parameter set (nom, or low / high for the kit's spread)."""
    from . import tools
    c = corner if isinstance(corner, Corner) else get(corner)
    if models not in MODEL_SETS:
        raise ValueError(f"unknown model set {models!r} ({', '.join(MODEL_SETS)})")
    if res not in RES_SPREAD:
        raise ValueError(f"unknown resistor set {res!r} ({', '.join(RES_SPREAD)})")
    tech = tech or tools.TECH
    if models == "hv":
        return hv_model_lines(c, tech)
    if models == "hvpad":
        L = hv_model_lines(c, tech)
        ref = os.path.join(os.path.dirname(tech), "libs.ref", "sky130_fd_pr", "spice")
        dl = []
        for dn in HV_DIODES:
            dl += [f".include {ref}/sky130_fd_pr__diode_{dn}.model.spice",
                   f".subckt sky130_fd_pr__diode_{dn} n p area=1 perim=1",
                   f"D0 n p sky130_fd_pr__diode_{dn} area={{area}} pj={{perim}}", ".ends"]
        return L[:-1] + dl + L[-1:]
    d = os.path.join(tech, "combined", "continuous")
    L = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
         f".include {d}/parameters_fet_{c.process}.spice",
         f".include {d}/parameters_res_{res}.spice",
         f".include {d}/parameters_cap_nom.spice",
         f".include {d}/models_global.spice",
         f".include {d}/models_fet.spice"]
    if models == "pad":
        jp, ref = _junction_params(tech, c.process)
        L += [f".include {d}/models_resistors.spice",
              f".include {os.path.join(tech, 'ngspice', 'corners', c.process, 'nonfet.spice')}"] + jp
        for dn in DIODES:
            L += [f".include {ref}/sky130_fd_pr__diode_{dn}.model.spice",
                  f".subckt sky130_fd_pr__diode_{dn} n p area=1 perim=1",
                  f"D0 n p sky130_fd_pr__diode_{dn} area={{area}} pj={{perim}}", ".ends"]
    return L + [f".temp {c.temp:g}"]


def full_lib_lines(corner):
    """The kit's full ngspice library (diodes, resistors) at the corner's process."""
    from . import tools
    c = corner if isinstance(corner, Corner) else get(corner)
    return [f".lib {os.path.join(tools.TECH, 'ngspice', 'sky130.lib.spice')} {c.process}", f".temp {c.temp:g}"]


HV_DEVICES = ("nfet_01v8", "pfet_01v8", "nfet_g5v0d10v5", "pfet_g5v0d10v5")


def hv_model_lines(corner, tech=None):
    """The kit's ngspice library, cut down to the devices of the 3.3 V slices
    (HV_DEVICES): cut_model_lines."""
    return cut_model_lines(corner, HV_DEVICES, tech=tech)


def cut_model_lines(corner, devices, resistors=False, tech=None):
    """The kit's ngspice library, cut down to `devices` (fet names without the
    sky130_fd_pr__ prefix: nfet_01v8, pfet_g5v0d10v5, esd_nfet_g5v0d10v5, ...).

    libs.tech/ngspice/sky130.lib.spice section <process> includes
    corners/<process>.spice, which includes per device its corner file
    (libs.ref .../sky130_fd_pr__<device>__<process>.corner.spice: the corner's
    parameters, then the binned model) and its mismatch file, and then all.spice
    (the scale option, the LOD and dlc_rotweak parameters, and every other
    device of the kit).  Here: the scale option, the mismatch switches off (as
    the section sets them), parameters/lod.spice, the parameter block that opens
    all.spice, and the lines of corners/<process>.spice that name one of
    `devices`; resistors=True adds the section's own resistor and capacitor
    includes (its r+c/ lines: the generic poly and metal resistors) -- read from
    the kit's files, nothing restated.  A device without a corner-file line is
    an error naming it."""
    from . import tools
    c = corner if isinstance(corner, Corner) else get(corner)
    tech = tech or tools.TECH
    ng = os.path.join(tech, "ngspice")
    with open(os.path.join(ng, "all.spice")) as f:
        allsp = f.read().splitlines()
    params, inside = [], False
    for ln in allsp:
        if ln.strip().lower() == ".param":
            inside = True
            params.append(ln)
        elif inside and ln.startswith("+"):
            params.append(ln)
        elif inside:
            break
    if not params:
        raise ValueError(f"{ng}/all.spice: no .param block")
    cf = os.path.join(ng, "corners", f"{c.process}.spice")
    with open(cf) as f:
        inc = f.read().splitlines()
    devices = tuple(devices)
    pat = re.compile(r'^\.include\s+"([^"]*sky130_fd_pr__(' + "|".join(map(re.escape, devices)) + r')__[^"]*)"')
    L = [".option scale=1.0u", ".param mc_mm_switch=0", ".param mc_pr_switch=0",
         f".include {os.path.join(ng, 'parameters', 'lod.spice')}"] + params
    seen = set()
    for ln in inc:
        m = pat.match(ln.strip())
        if m:
            L.append(f".include {os.path.normpath(os.path.join(os.path.dirname(cf), m.group(1)))}")
            seen.add(m.group(2))
    missing = [d for d in devices if d not in seen]
    if missing:
        raise ValueError(f"{cf}: no corner file for {', '.join(missing)}")
    if resistors:
        L += section_includes(c.process, "r+c/", tech)
    return L + [f".temp {c.temp:g}"]


def section_includes(process, prefix, tech=None):
    """The .include lines of sky130.lib.spice's `.lib <process>` section whose file
    starts with `prefix` (absolute paths)."""
    from . import tools
    tech = tech or tools.TECH
    ng = os.path.join(tech, "ngspice")
    lib = os.path.join(ng, "sky130.lib.spice")
    with open(lib) as f:
        text = f.read().splitlines()
    out, inside = [], False
    for ln in text:
        w = ln.split()
        if w[:1] == [".lib"] and len(w) > 1:
            inside = w[1] == process
        elif w[:1] == [".endl"]:
            inside = False
        elif inside and w[:1] == [".include"]:
            f_ = w[1].strip('"')
            if f_.startswith(prefix):
                out.append(f".include {os.path.normpath(os.path.join(ng, f_))}")
    if not out:
        raise ValueError(f"{lib}: section {process} includes no {prefix} file")
    return out
