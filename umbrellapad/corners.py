"""PVT corners, named as the kit's Liberty libraries name them.

A corner is the kit's process section (tt ss ff sf fs of the core-fet models),
a junction temperature and a supply voltage:

  tt_025C_1v80  tt_100C_1v80  ss_100C_1v60  ss_n40C_1v60
  ff_n40C_1v95  ff_100C_1v95  sf_025C_1v80  fs_025C_1v80

(the first six are sky130_fd_sc_hd's own Liberty corners, so a block timed with
the kit's cells pairs like with like).  `get(name)` refuses a name it does not
know, naming the field that carried it."""
import os
import re
from dataclasses import dataclass

from . import InputError

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
_NAME = re.compile(r"^(tt|ss|ff|sf|fs)_(n?)(\d{2,3})C_(\d)v(\d{2})$")


@dataclass(frozen=True)
class Corner:
    name: str          # tt_025C_1v80
    process: str       # the kit's model section: tt ss ff sf fs
    temp: float        # junction temperature, C
    vdd: float         # core supply, V

    @property
    def suffix(self):
        return self.name


def parse(name, where="corner", field="corner"):
    """Corner from its kit-style name; InputError naming `where` / `field` otherwise."""
    m = _NAME.match(name or "")
    if not m:
        raise InputError(where, field, f"unknown corner {name!r}: expected <tt|ss|ff|sf|fs>_<[n]TTT>C_<V>v<VV>, "
                         f"one of {', '.join(c.name for c in ALL)}")
    proc, neg, t, vi, vf = m.groups()
    c = Corner(name, proc, (-1 if neg else 1) * float(t), float(f"{vi}.{vf}"))
    return c


ALL = tuple(parse(n) for n in ("tt_025C_1v80", "tt_100C_1v80", "ss_100C_1v60", "ss_n40C_1v60",
                                "ff_n40C_1v95", "ff_100C_1v95", "sf_025C_1v80", "fs_025C_1v80"))
NAMES = tuple(c.name for c in ALL)
TYPICAL = ALL[0]           # tt_025C_1v80
SLOW = ALL[2]              # ss_100C_1v60: the slow corner of the checks


def get(name, where="corner", field="corner"):
    """One of the library's corners by name (InputError if the library has no such corner)."""
    for c in ALL:
        if c.name == name:
            return c
    parse(name, where, field)          # a malformed name gets the format in its message
    raise InputError(where, field, f"corner {name!r} is not one of the library's corners "
                     f"({', '.join(NAMES)})")


def select(spec, where="--corners"):
    """'all' or a comma list of corner names -> [Corner]."""
    if spec in (None, "", "all"):
        return list(ALL)
    return [get(n.strip(), where, "corners") for n in spec.split(",") if n.strip()]


MODEL_SETS = ("fet", "pad")
RES_SPREAD = ("nom", "low", "high")              # the kit's resistor parameter sets
DIODES = ("pw2nd_05v5", "pd2nw_05v5")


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
    res : the resistor parameter set (nom, or low / high for the kit's spread)."""
    from . import tools
    c = corner if isinstance(corner, Corner) else get(corner)
    if models not in MODEL_SETS:
        raise ValueError(f"unknown model set {models!r} ({', '.join(MODEL_SETS)})")
    if res not in RES_SPREAD:
        raise ValueError(f"unknown resistor set {res!r} ({', '.join(RES_SPREAD)})")
    tech = tech or tools.TECH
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
