"""Simultaneous switching noise: a bank of output slices through a package.

  python -m umbrellapad.ssn [--reduced] [--corners ...] [--jobs J]      (make ssn)

Bench (one per slice kind and drive, N = 8 and 16 switching outputs):

  slots   QL  D1 .. D(N/2)  PVDD PVSS  D(N/2+1) .. DN  QH     (abutted as in the ring)

  - every D and Q slot is the slice's R+C-extracted netlist
    (build/cells/<cell>/rc/<cell>_rc.spice), PVDD / PVSS are umb_vdd / umb_vss
    (theirs too); the quiet outputs QL (A = 0) and QH (A = VDD) sit at the two
    ends, farthest along the straps from the supply pair;
  - the met3 straps are composed, not extracted as a bank: between the VDD (VSS)
    ports of neighbouring slots a resistor R = Rsh(met3) x pitch / strap width,
    Rsh from the kit's Magic tech file (the number Magic's extraction uses), pitch
    and widths from templates/slice.toml.  Each slice's netlist already holds the
    resistance from its strap to its devices; the strap between slots is a plain
    uniform bar, so its R is exact by the formula, and the bench works from
    whatever build/cells/<c>/rc/ holds without a Magic run per bank;
  - package per pin (PACKAGE): die pad C to VSS, bond wire R + L, package pin C
    to board ground; the two supply pins end on the ideal board supply; every
    signal pin carries the board load (5 pF or 25 pF) to board ground;
  - inputs: ideal 0 -> VDD ramps (100 ps 10-90 %) from the core side, referred
    to board ground.  The push-out is the latest switching output's delay minus
    the delay of one output switching alone in the same package (the N = 1 bank).

Beside the kit (--gpio-corners): the same bank with the output side of
sky130_fd_io__top_gpiov2 (the kit's gpiov2_ctl + gpiov2_opath with the top cell's
nets; 80 um wide, its VDDIO / VSSIO buses composed the same way from the bands of
the kit's LEF) in every slot, VDDIO = VDDIO_Q = VDD of the corner (the same
swing), SLOW = 0 and 1, the kit's full ngspice library, its operating point by
ngspice's transient op (optran).  Behind the package it finds no operating
point (reports/ssn.md says what was tried), so the default sweep leaves it out.

One ngspice session per corner (`source` of one circuit per bank, alterparam +
reset per load), `.options method=gear reltol=1e-5 trtol=1`.  Every output
must sit within 1 % of its rail before each edge and at the end of it; a measure
that fails is an error naming the case.  Writes build/ssn/ssn.json, ssn.csv,
plots build/ssn/ssn_x<d>.png, reports/ssn.md (full sweep only) and the figure
rows (group "ssn").  --reduced is the CI set (REDUCED)."""
import argparse
import csv
import json
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

from . import ROOT, corners as CORNERS, figures, tools
from .cdl import netlist_ports
from .config import Template

OUT = os.path.join(ROOT, "build", "ssn")
REPORT = os.path.join(ROOT, "reports", "ssn.md")
KINDS = ("sym", "sf", "sr")
ASYM = ("sf", "sr")
SLOW_EDGE = {"sf": "f", "sr": "r"}           # the edge each asymmetric kind makes slow
FAST_EDGE = {"sf": "r", "sr": "f"}
DRIVES = (1, 2, 4)
NS = (8, 16)
LOADS = (5e-12, 25e-12)                      # board load per output
TR = 100e-12                                 # input 10-90 %
RAMP = TR / 0.8                              # linear ramp 0-100 %
T1 = 1e-9                                    # inputs rise
# half period per bench family and load (every output's settling is checked)
# (gpiov2: one half period for both loads, so its input source never changes: no re-elaboration)
THALF = {("ours", 5e-12): 30e-9, ("ours", 25e-12): 150e-9, ("gpio", 5e-12): 60e-9, ("gpio", 25e-12): 60e-9,
         # the 3.3 V drivers (umbrellapad.hvssn): ns-scale edges, the slowest 78 ns 10-90 % (ss, 25 pF)
         ("hv", 5e-12): 80e-9, ("hv", 25e-12): 300e-9}
TSTEP, TMAX = 10e-12, 200e-12                # print step; step ceiling (LTE controls below it)
TMAX_GPIO = TMAX
OPTRAN = (1e-9, 200e-9)                      # gpiov2 bank: transient operating point, step and span
SETTLE = 0.01                                # outputs within 1 % of the rail
# the figures (asymmetric kind against the symmetric one, worst case): the slow
# edge's rail bounce ratio at most BOUNCE_TARGET, the fast edge's push-out at most
# PUSHOUT_TARGET (s) beyond the symmetric's, the quiet pins' glitch ratio below GLITCH_TARGET
BOUNCE_TARGET = 0.55
PUSHOUT_TARGET = 0.0
GLITCH_TARGET = 1.0
GPIO_SLOW = (0, 1)
GPIO = "sky130_fd_io__top_gpiov2"
GPIO_CORNERS = ()          # the kit's bank: opt in with --gpio-corners (see the module text: no operating point)
PLOT_CASE = dict(corner="tt_025C_1v80", n=16, load=5e-12)
# the CI set: a corner pair, the smallest drive, N = 8, both loads, no gpiov2
REDUCED = dict(corners=("tt_025C_1v80", "ss_100C_1v60"), drives=(1,), ns=(8,), loads=(5e-12,))

figures.register("ssn", "make ssn")

# ---------------------------------------------------------------- package
# A bond wire: 25 um (1 mil) gold, 3 mm long; L of a straight round wire
# (Grover: L = mu0 l / 2pi (ln(2l/r) - 3/4)), R = rho l / (pi r^2), gold at 20 C
# (DC; the skin depth of gold at 1 GHz is ~2.4 um, so R at the edges' spectrum is
# a few times higher, which damps the ringing: the DC value is the pessimistic one).
PACKAGE = dict(wire_length=3e-3, wire_diameter=25e-6, rho_gold=2.44e-8,
               pad_side=60e-6,           # bond pad, met4 under met5 (met4 to substrate dominates)
               c_pin=0.5e-12)            # package pin (lead) to board ground: assumed typical leaded/QFN value
MU0 = 4e-7 * math.pi


def wire_rl(p=PACKAGE):
    l, r = p["wire_length"], p["wire_diameter"] / 2
    L = MU0 / (2 * math.pi) * l * (math.log(2 * l / r) - 0.75)
    R = p["rho_gold"] * l / (math.pi * r * r)
    return R, L


# ---------------------------------------------------------------- kit numbers
MAGIC_TECH = os.path.join(tools.TECH, "magic", f"{tools.PDK}.tech")


def tech_numbers(path=MAGIC_TECH):
    """From the first (ngspice) extract style of the kit's Magic tech file:
    sheet resistance of met3 / met4 / met5 (ohm/sq) and met4's area (aF/um^2) and
    perimeter (aF/um) capacitance to substrate."""
    try:
        with open(path) as f:
            txt = f.read()
    except OSError as e:
        raise tools.ToolError(f"{path}: cannot read the kit's Magic tech file ({e})")
    m = re.search(r"^extract\b(.*?)^end\b", txt, re.S | re.M)
    if not m:
        raise tools.ToolError(f"{path}: no extract section")
    sec = m.group(1)
    styles = re.split(r"^\s*style\s", sec, flags=re.M)
    first = styles[1] if len(styles) > 1 else sec
    out = {}
    for lay in ("metal3", "metal4", "metal5"):
        mm = re.search(rf"^\s*resist\s+\(allm{lay[-1]}\)/{lay}\s+([0-9.]+)", first, re.M)
        if not mm:
            raise tools.ToolError(f"{path}: extract: no 'resist (allm{lay[-1]})/{lay}' line")
        out[f"rsh_{lay}"] = float(mm.group(1)) / 1000.0          # milliohm/sq -> ohm/sq
    for key, pat in (("m4_area", r"defaultareacap\s+allm4\s+metal4\s+([0-9.]+)"),
                     ("m4_perim", r"defaultperimeter\s+allm4\s+metal4\s+([0-9.]+)")):
        mm = re.search(pat, first)
        if not mm:
            raise tools.ToolError(f"{path}: extract: no '{pat.split(chr(92))[0]}' for metal4")
        out[key] = float(mm.group(1))
    return out


def pad_c(tech, p=PACKAGE):
    s = p["pad_side"] * 1e6
    return (s * s * tech["m4_area"] + 4 * s * tech["m4_perim"]) * 1e-18


def our_strap(tech, tpl=None):
    """(R per slice pitch for VDD, for VSS, description) from the template's met3 straps."""
    tpl = tpl or Template()
    w = tpl.width / 1000
    r = tech["rsh_metal3"]
    return (r * w / (tpl.vdd_w / 1000), r * w / (tpl.vss_w / 1000),
            f"met3 {r * 1000:g} mohm/sq (kit Magic tech), pitch {w:g} um, straps "
            f"{tpl.vdd_w / 1000:g} / {tpl.vss_w / 1000:g} um wide")


def lef_bands(path, macro, pin):
    """Bands of `pin` that reach both side edges of `macro` in a LEF:
    ({layer: [(y0, y1)]} merged, width)."""
    inside, cur, layer = False, None, None
    rects, width = [], None
    with open(path) as f:
        for ln in f:
            w = ln.split()
            if w[:2] == ["MACRO", macro]:
                inside = True
            elif inside and w[:2] == ["END", macro]:
                break
            elif inside and w and w[0] == "SIZE":
                width = float(w[1])
            elif inside and w[:2] == ["PIN", pin]:
                cur = pin
            elif inside and cur and w[:2] == ["END", pin]:
                cur = None
            elif inside and cur and w and w[0] == "LAYER":
                layer = w[1]
            elif inside and cur and w and w[0] == "RECT":
                rects.append((layer, *map(float, w[1:5])))
    if width is None or not rects:
        raise tools.ToolError(f"{path}: MACRO {macro}: no SIZE or no shapes of PIN {pin}")
    out = {}
    for lay in sorted(set(r[0] for r in rects)):
        left = [(y0, y1) for (l, x0, y0, x1, y1) in rects if l == lay and x0 <= 1e-6]
        right = [(y0, y1) for (l, x0, y0, x1, y1) in rects if l == lay and x1 >= width - 1e-6]
        iv = []
        for a0, a1 in left:
            for b0, b1 in right:
                lo, hi = max(a0, b0), min(a1, b1)
                if hi > lo:
                    iv.append((lo, hi))
        iv.sort()
        merged = []
        for lo, hi in iv:
            if merged and lo <= merged[-1][1]:
                merged[-1] = (merged[-1][0], max(merged[-1][1], hi))
            else:
                merged.append((lo, hi))
        if merged:
            out[lay] = merged
    return out, width


def gpio_strap(tech):
    from .kitnet import IO_LEF
    res = []
    desc = []
    for pin in ("VDDIO", "VSSIO"):
        bands, width = lef_bands(IO_LEF, GPIO, pin)
        g = 0.0
        for lay, iv in bands.items():
            key = {"met3": "rsh_metal3", "met4": "rsh_metal4", "met5": "rsh_metal5"}.get(lay)
            if key is None:
                raise tools.ToolError(f"{IO_LEF}: {GPIO} {pin}: band on {lay}, no sheet resistance for it")
            h = sum(b - a for a, b in iv)
            g += h / (tech[key] * width)
            desc.append(f"{pin} {lay} {h:g} um")
        if g <= 0:
            raise tools.ToolError(f"{IO_LEF}: {GPIO} {pin}: no band spans the cell")
        res.append(1 / g)
    return res[0], res[1], f"pitch {width:g} um, bands across the cell in the kit's LEF: " + ", ".join(desc)



# ---------------------------------------------------------------- bank netlists
def slots(n):
    """Slot kinds from one end of the bank to the other (n switching outputs)."""
    h = n // 2
    return ["QL"] + ["D"] * h + ["PVDD", "PVSS"] + ["D"] * (n - h) + ["QH"]


def rc_netlist(cell):
    p = os.path.join(ROOT, "build", "cells", cell, "rc", f"{cell}_rc.spice")
    if not os.path.exists(p):
        raise tools.ToolError(f"{p} missing: run `python -m umbrellapad.flow all {cell}` (R+C extraction) first")
    return p


def ports(path, cell, need):
    p = netlist_ports(path, cell)
    if p is None:
        raise tools.ToolError(f"{path}: no .subckt {cell}")
    miss = [x for x in need if x not in p]
    if miss:
        raise tools.ToolError(f"{path}: .subckt {cell} has no port(s) {', '.join(miss)}")
    return p


def family_of(key):
    return "gpio" if key.startswith("gpio") else ("hv" if key.startswith("umb_hv_") else "ours")


def thalf(key, load):
    return THALF[(family_of(key), load)]


def _common(L, corner, n, rstrap, pk, family, load0, vdd=None, vin=None):
    """Parameters, inputs, straps, package (shared by every bench); returns the slots.
    vdd: the outputs' supply (default the corner's VDD); vin: the inputs' swing
    when it differs from vdd (a level-shifting driver)."""
    R, Lw = pk["R"], pk["L"]
    sl = slots(n)
    pv, ps = sl.index("PVDD"), sl.index("PVSS")
    L += [f".param vdd={vdd or corner.vdd:g} cl={load0:g} t1={T1:g} t2={T1 + THALF[(family, load0)]:g}"
          + (f" vin={vin:g}" if vin else ""),
          ".options method=gear reltol=1e-5 trtol=1 klu",
          f"VIN vin 0 PWL(0 0 {{t1}} 0 {{t1+{RAMP:g}}} {{{'vin' if vin else 'vdd'}}} {{t2}} "
          f"{{{'vin' if vin else 'vdd'}}} {{t2+{RAMP:g}}} 0)",
          "* met3 straps (or the kit's buses) between neighbouring slots"]
    for j in range(len(sl) - 1):
        L += [f"RSD{j} vdd{j} vdd{j + 1} {rstrap[0]:.6g}", f"RSS{j} vss{j} vss{j + 1} {rstrap[1]:.6g}"]
    L += ["* supply pins: die pad C, bond wire R + L, package pin C, ideal board supply",
          f"CPADD vdd{pv} vss{pv} {pk['cpad']:.6g}",
          f"RWD vdd{pv} vddm {R:.6g}", f"LWD vddm vddp {Lw:.6g}", f"CPKD vddp 0 {pk['cpin']:.6g}",
          "VDDB vddp 0 {vdd}",
          f"RWS vss{ps} vssm {R:.6g}", f"LWS vssm vssp {Lw:.6g}", f"CPKS vssp 0 {pk['cpin']:.6g}",
          "VSSB vssp 0 0",
          "* bond-wire voltage of each supply pin (di/dt = v / L)",
          "ELD ldd 0 vddm vddp 1", "ELS lss 0 vssm vssp 1",
          "* signal pins: die pad C, bond wire, package pin C, board load"]
    for j, s in enumerate(sl):
        if s in ("PVDD", "PVSS"):
            continue
        L += [f"CPAD{j} pad{j} vss{j} {pk['cpad']:.6g}", f"RW{j} pad{j} pm{j} {R:.6g}",
              f"LW{j} pm{j} pin{j} {Lw:.6g}", f"CPK{j} pin{j} 0 {pk['cpin']:.6g}", f"CL{j} pin{j} 0 {{cl}}"]
    return sl


def input_of(s):
    return {"QL": "0", "QH": "vddp"}.get(s, "vin")


def our_bench(cell, n, corner, rstrap, pk, load0, path):
    drv = rc_netlist(cell)
    dp = ports(drv, cell, ("A", "PAD", "VDD", "VSS"))
    fr = {s: rc_netlist(s) for s in ("umb_vdd", "umb_vss")}
    fp = {s: ports(p, s, ("VDD", "VSS")) for s, p in fr.items()}
    L = [f"* umbrellapad SSN bank: {n} x {cell} + 2 quiet, {corner.name}"] + CORNERS.model_lines(corner)
    L += [f".include {drv}"] + [f".include {p}" for p in fr.values()]
    sl = _common(L, corner, n, rstrap, pk, "ours", load0)
    for j, s in enumerate(sl):
        if s in ("PVDD", "PVSS"):
            c = "umb_vdd" if s == "PVDD" else "umb_vss"
            con = {"VDD": f"vdd{j}", "VSS": f"vss{j}"}
            L.append(f"X{j} " + " ".join(con[p] for p in fp[c]) + f" {c}")
        else:
            con = {"VDD": f"vdd{j}", "VSS": f"vss{j}", "A": input_of(s), "PAD": f"pad{j}"}
            L.append(f"X{j} " + " ".join(con[p] for p in dp) + f" {cell}")
    L.append(".end")
    _write(path, L)
    return sl


# gpiov2 supplies besides VDDIO / VSSIO (their own pads in a ring: ideal sources)
GPIO_SUPPLIES = ("vvccd", "vvcchib", "vvdda", "vvswitch", "venh", "vhldh")


def gpio_conn(pins, ties, j, out, vdd, vss, slow="slow"):
    con = []
    for p in pins:
        if p in ("VDDIO", "VDDIO_Q"):
            con.append(vdd)
        elif p in ("VSSIO", "VSSIO_Q"):
            con.append(vss)
        elif p in ("VSSD", "VSSA"):
            con.append("0")
        elif p == "PAD":
            con.append(f"pad{j}")
        elif p == "OUT":
            con.append(out)
        elif p == "SLOW":
            con.append(slow)
        elif p in ties:
            con.append(ties[p][0])
        else:                                   # analog buses, PAD_A_*, IN, IN_H, TIE_*: open
            con.append(f"nc{j}_{re.sub(r'[^a-z0-9]', '_', p.lower())}")
    return con


GPIO_SOURCES = ["VVCCD vccd 0 {vdd}", "VVCCHIB vcchib 0 {vdd}", "VVDDA vdda 0 {vdd}",
                "VVSWITCH vswitch 0 {vdd}", "VENH enh 0 {vdd}", "VHLDH hldh 0 {vdd}"]


GPIO_OUT = "umb_ssn_gpiov2_out"


def gpio_out_wrapper():
    """The output side of sky130_fd_io__top_gpiov2: the kit's own gpiov2_ctl and
    gpiov2_opath instances with the top cell's nets (copied from its netlist line
    by line, so any net name follows the kit), the analog mux (ANALOG_EN = 0) and the
    input path (INP_DIS = 1) left out.  Same pins as the top cell."""
    from .kitnet import IO_SPICE, subckts
    db = subckts(IO_SPICE)
    pins, body = db[GPIO]
    L = [f".subckt {GPIO_OUT} " + " ".join(pins)]
    keep = ("sky130_fd_io__gpiov2_ctl", "sky130_fd_io__gpiov2_opath")
    found = []
    for w in body:
        pos = [t for t in w[1:] if "=" not in t]
        if pos and pos[-1] in keep:
            L.append(" ".join(w))
            found.append(pos[-1])
    if sorted(found) != sorted(keep):
        raise tools.ToolError(f"{IO_SPICE}: {GPIO} does not hold one each of {', '.join(keep)} (found {found})")
    L.append(".ends")
    return L


def gpio_bench(n, corner, rstrap, pk, load0, path):
    from .kitnet import IO_SPICE, subckts
    from .kitgpio import GPIO_TIES
    pins = subckts(IO_SPICE)[GPIO][0]
    L = [f"* umbrellapad SSN bank: {n} x {GPIO} + 2 quiet, {corner.name} (kit's full ngspice library)"]
    L += CORNERS.full_lib_lines(corner) + [f".include {IO_SPICE}"] + gpio_out_wrapper()
    sl = _common(L, corner, n, rstrap, pk, "gpio", load0)
    L += GPIO_SOURCES
    for j, s in enumerate(sl):
        if s in ("PVDD", "PVSS"):
            continue
        L.append(f"XG{j} " + " ".join(gpio_conn(pins, GPIO_TIES, j, input_of(s), f"vdd{j}", f"vss{j}")) + f" {GPIO_OUT}")
    L.append("VSLOW slow 0 0")
    L.append(".end")
    _write(path, L)
    return sl


def _write(path, L):
    tmp = path + ".tmp"
    with open(tmp, "w") as f:
        f.write("\n".join(L) + "\n")
    os.replace(tmp, path)


# ---------------------------------------------------------------- measures
def windows(key, load):
    th = thalf(key, load)
    return T1, T1 + th, T1 + 2 * th


def measures(key, sl, load, vdd, extra=(), vin=None):
    """[(name, meas expression)] for one run (names short: ngspice lowercases them).
    vin: the inputs' swing when it differs from the outputs' vdd."""
    t1, t2, ts = windows(key, load)
    sw = [j for j, s in enumerate(sl) if s == "D"]
    outs = [j for j, s in enumerate(sl) if s not in ("PVDD", "PVSS")]
    pv, ps = sl.index("PVDD"), sl.index("PVSS")
    ends = [0, len(sl) - 1]
    h = vdd / 2
    m = []
    for e, (a, b) in (("r", (t1, t2)), ("f", (t2, ts))):
        fr = f"from={a:g} to={b:g}"
        d = "rise" if e == "r" else "fall"
        for j in sw:
            m.append((f"d{e}{j}", f"trig v(vin) val={(vin or vdd) / 2:g} {d}=1 targ v(pin{j}) val={h:g} {d}=1"))
        for j in ends + [ps]:
            m += [(f"sx{e}{j}", f"max v(vss{j}) {fr}"), (f"sn{e}{j}", f"min v(vss{j}) {fr}")]
        for j in ends + [pv]:
            m += [(f"vx{e}{j}", f"max v(vdd{j}) {fr}"), (f"vn{e}{j}", f"min v(vdd{j}) {fr}")]
        m += [(f"lvx{e}", f"max v(ldd) {fr}"), (f"lvn{e}", f"min v(ldd) {fr}"),
              (f"lsx{e}", f"max v(lss) {fr}"), (f"lsn{e}", f"min v(lss) {fr}")]
        for q in ends:
            m += [(f"qx{e}{q}", f"max v(pin{q}) {fr}"), (f"qn{e}{q}", f"min v(pin{q}) {fr}")]
    for j in outs:                     # settling: before each edge and at the end of the cycle
        for tag, t in (("0", t1), ("1", t2), ("2", ts)):
            m.append((f"z{tag}_{j}", f"find v(pin{j}) at={t - 5e-12:g}"))
    for s in ("vddb",) + tuple(extra):
        m += [(f"q_{s}", f"integ i({s}) from={t1:g} to={ts:g}"),
              (f"s_{s}", f"avg i({s}) from={ts - 1e-9:g} to={ts:g}")]
    return m


def saves(sl, extra=()):
    """The vectors the measures and plots read (ngspice keeps only these)."""
    v = ["vin", "ldd", "lss"] + [f"pin{j}" for j, s in enumerate(sl) if s not in ("PVDD", "PVSS")]
    v += [f"vss{j}" for j in (0, len(sl) - 1, sl.index("PVSS"))] + [f"vdd{j}" for j in (0, len(sl) - 1, sl.index("PVDD"))]
    return [f"v({x})" for x in v] + [f"{s}#branch" for s in ("vddb",) + tuple(extra)]


def control(runs, plot=None):
    """runs: [(bench_path, [(tag, commands, tstop, tmax, meas, saves)])] -> the session's control deck."""
    L = ["* umbrellapad SSN session", ".control", "set noaskquit"]
    for path, items in runs:
        L.append(f"source {path}")
        for tag, cmds, tstop, tmax, meas, sv in items:
            L += cmds + ["save " + " ".join(sv), f'echo "RUN {tag}"', f"tran {TSTEP:g} {tstop:g} 0 {tmax:g}"]
            for name, expr in meas:
                L += [f"meas tran {name} {expr}", f'echo "MEAS {tag}|{name} $&{name}"']
            if plot and tag in plot:
                L.append(f"wrdata {plot[tag][0]} " + " ".join(plot[tag][1]))
            L.append("destroy all")
        L.append("remcirc")
    L += ["quit", ".endc", ".end"]
    return L


def run_deck(deck, out_dir, progress=None, nruns=0):
    """ngspice -b on a session deck -> {tag: {q: value or None}}.  With `progress`,
    each run's start is reported (k of nruns, elapsed) from the line-buffered log."""
    import shutil
    tools.spiceinit(out_dir)
    logp = deck + ".log"
    env = dict(os.environ, OMP_NUM_THREADS="1")
    pre = ["stdbuf", "-oL"] if shutil.which("stdbuf") else []
    t0 = time.time()
    with open(logp, "w") as fo, open(deck + ".err", "w") as fe:
        p = subprocess.Popen(pre + ["ngspice", "-b", deck], cwd=out_dir, stdout=fo, stderr=fe, env=env)
        seen = 0
        while True:
            try:
                rc = p.wait(timeout=10)
                break
            except subprocess.TimeoutExpired:
                if time.time() - t0 > 24 * 3600:
                    p.kill()
                    raise tools.ToolError(f"ngspice on {deck} ran over 24 h")
            if progress:
                with open(logp) as f:
                    runs = re.findall(r"^RUN (\S+)$", f.read(), re.M)
                for tag in runs[seen:]:
                    seen += 1
                    progress(f"run {seen}/{nruns} {tag} ({time.time() - t0:.0f} s)")
    res = read_log(logp)
    if rc != 0 and not res:
        raise tools.ToolError(f"ngspice failed on {deck} (rc {rc}); see {logp} and {deck}.err")
    return res


def read_log(logp):
    """{tag: {q: value or None}} from a session's log (its RUN and MEAS lines)."""
    res = {}
    with open(logp) as f:
        txt = f.read()
    for mm in re.finditer(r"^RUN (\S+)$", txt, re.M):
        res.setdefault(mm.group(1), {})
    for mm in re.finditer(r"^MEAS (\S+)\|(\w+) (\S+)", txt, re.M):
        tag, q, v = mm.groups()
        try:
            res.setdefault(tag, {})[q] = float(v)
        except ValueError:
            res.setdefault(tag, {})[q] = None
    return res


# ---------------------------------------------------------------- figures from measures
class MeasureError(Exception):
    pass


def derive(case, m, key, sl, load, vdd, lw, extra=()):
    """Per-run figures from the raw measures; MeasureError naming the case on a
    failed measure or an output not within 1 % of its rail before or after an edge."""
    def g(q):
        v = m.get(q)
        if v is None or v != v:
            raise MeasureError(f"{case}: measure {q} failed (no crossing / no value)")
        return v
    if not m:
        raise MeasureError(f"{case}: the run produced no measures (see the session log)")
    sw = [j for j, s in enumerate(sl) if s == "D"]
    outs = [j for j, s in enumerate(sl) if s not in ("PVDD", "PVSS")]
    ps, pv = sl.index("PVSS"), sl.index("PVDD")
    ends = [0, len(sl) - 1]
    tol = SETTLE * vdd
    when = {"0": "before the rising edge", "1": "at the end of the rising half period",
            "2": "at the end of the falling half period"}
    for j in outs:
        lv = {"QL": (0, 0, 0), "QH": (vdd, vdd, vdd)}.get(sl[j], (0, vdd, 0))
        for k, v in zip("012", lv):
            z = g(f"z{k}_{j}")
            if abs(z - v) > tol:
                raise MeasureError(f"{case}: output slot {j} ({sl[j]}) at {z:.4f} V {when[k]}, not within "
                                   f"{SETTLE:.0%} of {v:g} V (never settles)")
    f = {}
    for e in ("r", "f"):
        f[f"vss_{e}"] = max(max(g(f"sx{e}{j}"), -g(f"sn{e}{j}")) for j in ends + [ps])
        f[f"vdd_{e}"] = max(max(vdd - g(f"vn{e}{j}"), g(f"vx{e}{j}") - vdd) for j in ends + [pv])
        f[f"didt_vdd_{e}"] = max(g(f"lvx{e}"), -g(f"lvn{e}")) / lw
        f[f"didt_vss_{e}"] = max(g(f"lsx{e}"), -g(f"lsn{e}")) / lw
        f[f"glitch_ql_{e}"] = max(g(f"qx{e}{ends[0]}"), -g(f"qn{e}{ends[0]}"))
        f[f"glitch_qh_{e}"] = max(vdd - g(f"qn{e}{ends[1]}"), g(f"qx{e}{ends[1]}") - vdd)
        f[f"glitch_{e}"] = max(f[f"glitch_ql_{e}"], f[f"glitch_qh_{e}"])
        f[f"delay_{e}"] = max(g(f"d{e}{j}") for j in sw)
    t1, t2, ts = windows(key, load)
    e_tot = 0.0
    for s in ("vddb",) + tuple(extra):
        e_tot += -(g(f"q_{s}") - g(f"s_{s}") * (ts - t1)) * vdd
    f["energy"] = e_tot
    f["energy_per_output"] = e_tot / len(sw)
    return f


def lkey(load):
    return f"{load * 1e12:g}p"


def collect(corner, res, benches, loads, lw, vdd=None):
    """{'<key>|<load>': figures}; every bank's push-out against its family's N = 1 bank.
    vdd: the outputs' swing (default the corner's core VDD)."""
    vdd = corner.vdd if vdd is None else vdd
    out = {}
    for key, _, sl, extra in benches:
        for load in loads:
            tag = f"{key}|{lkey(load)}"
            out[tag] = derive(f"{corner.name} {tag}", res.get(tag, {}), key, sl, load, vdd, lw, extra)
    for tag, f in out.items():
        ref = out[re.sub(r"_n\d+\|", "_n1|", tag)]
        for e in ("r", "f"):
            f[f"single_{e}"] = ref[f"delay_{e}"]
            f[f"pushout_{e}"] = f[f"delay_{e}"] - ref[f"delay_{e}"]
    return out


# ---------------------------------------------------------------- one corner
def cell_of(kind, x):
    return f"umb_drv_{kind}_x{x}"


def driver_benches(corner, drives, ns, out_dir, cell_of, bench):
    """Write the driver banks of one corner, every kind and drive at N = 1 and each
    of ns -> [(key, path, slots, ())]; bench(cell, n, path) writes one, returns its slots."""
    benches = []
    for x in drives:
        for kind in KINDS:
            cell = cell_of(kind, x)
            for n in (1,) + tuple(ns):
                p = os.path.join(out_dir, f"bank_{cell}_n{n}_{corner.name}.cir")
                benches.append((f"{cell}_n{n}", p, bench(cell, n, p), ()))
    return benches


def load_item(key, sl, extra, load, vdd, vin=None):
    """One load's run of a driver bank: (tag, commands, tstop, tmax, measures, saves)."""
    _, t2, ts = windows(key, load)
    return (f"{key}|{lkey(load)}", [f"alterparam cl={load:g}", f"alterparam t2={t2:g}", "reset"], ts, TMAX,
            measures(key, sl, load, vdd, extra, vin=vin), saves(sl, extra))


def corner_benches(corner, drives, ns, gpio, tech, pk, out_dir):
    """Write the bank circuits of one corner -> [(key, path, slots, extra supplies)]."""
    rs = our_strap(tech)
    benches = driver_benches(corner, drives, ns, out_dir, cell_of,
                             lambda cell, n, p: our_bench(cell, n, corner, rs[:2], pk, LOADS[0], p))
    if gpio:
        gs = gpio_strap(tech)
        for n in (1,) + tuple(ns):
            p = os.path.join(out_dir, f"bank_gpiov2_n{n}_{corner.name}.cir")
            sl = gpio_bench(n, corner, gs[:2], pk, LOADS[0], p)
            for sv in GPIO_SLOW:
                benches.append((f"gpio_slow{sv}_n{n}", p, sl, GPIO_SUPPLIES))
    return benches


def corner_job(corner, drives, ns, loads, gpio, tech, pk, out_dir, plot=False):
    os.makedirs(out_dir, exist_ok=True)
    benches = corner_benches(corner, drives, ns, gpio, tech, pk, out_dir)
    runs, by_path = [], {}
    for key, path, sl, extra in benches:
        items = by_path.get(path)
        if items is None:
            items = by_path[path] = []
            runs.append((path, items))
        for load in loads:
            if not key.startswith("gpio"):
                items.append(load_item(key, sl, extra, load, corner.vdd))
                continue
            tag = f"{key}|{lkey(load)}"
            _, _, ts = windows(key, load)
            # the kit's netlist is large: `alter` the loads and SLOW, no re-elaboration; the
            # operating point straight by ngspice's transient op (gmin / source stepping fail)
            cmds = ([] if items else [f"optran 0 0 0 {OPTRAN[0]:g} {OPTRAN[1]:g} 0"])
            cmds += [f"alter cl{j} = {load:g}" for j, s in enumerate(sl) if s not in ("PVDD", "PVSS")]
            cmds.append(f"alter vslow dc = {corner.vdd * int(key[len('gpio_slow')]):g}")
            items.append((tag, cmds, ts, TMAX_GPIO, measures(key, sl, load, corner.vdd, extra), saves(sl, extra)))
    waves = {}
    if plot:
        for key, path, sl, _ in benches:
            if key.endswith(f"_n{PLOT_CASE['n']}") and not key.startswith("gpio"):
                tag = f"{key}|{lkey(PLOT_CASE['load'])}"
                waves[tag] = (os.path.join(out_dir, f"wave_{key}.txt"),
                              ["v(vss0)", "v(vdd0)", "v(pin0)", f"v(pin{len(sl) - 1})"])
    deck = os.path.join(out_dir, f"ssn_{corner.name}.spice")
    _write(deck, control(runs, waves))
    t0 = time.time()
    res = run_deck(deck, out_dir, lambda m: print(f"[ssn] {corner.name}: {m}", flush=True),
                   sum(len(i) for _, i in runs))
    return collect(corner, res, benches, loads, pk["L"]), time.time() - t0


def package_values():
    tech = tech_numbers()
    R, L = wire_rl()
    return tech, dict(R=R, L=L, cpad=pad_c(tech), cpin=PACKAGE["c_pin"])


# ---------------------------------------------------------------- figures list
EDGE = {"r": "rise", "f": "fall"}


def rail_of(edge):
    """The rail an edge draws its load current through: rise -> VDD, fall -> VSS."""
    return "vdd" if edge == "r" else "vss"


def comparisons(data, corners, drives, ns, loads, cell_of=cell_of):
    """{(kind, n): {'bounce': [...], 'push': [...], 'glitch': [...]}} with
    (value, where, asym, sym) per corner, drive and load (cell_of(kind, x): the
    bank's cell name)."""
    out = {}
    for n in ns:
        for kind in ASYM:
            se, fe = SLOW_EDGE[kind], FAST_EDGE[kind]
            rl = rail_of(se)
            d = out[(kind, n)] = dict(bounce=[], push=[], glitch=[])
            for c in corners:
                for x in drives:
                    for load in loads:
                        a = data[c][f"{cell_of(kind, x)}_n{n}|{lkey(load)}"]
                        s = data[c][f"{cell_of('sym', x)}_n{n}|{lkey(load)}"]
                        where = f"{c}, x{x}, N={n}, {load * 1e12:g} pF"
                        d["bounce"].append((a[f"{rl}_{se}"] / s[f"{rl}_{se}"], where, a[f"{rl}_{se}"], s[f"{rl}_{se}"]))
                        d["push"].append((a[f"pushout_{fe}"] - s[f"pushout_{fe}"], where,
                                          a[f"pushout_{fe}"], s[f"pushout_{fe}"]))
                        d["glitch"].append((a[f"glitch_{se}"] / s[f"glitch_{se}"], where,
                                            a[f"glitch_{se}"], s[f"glitch_{se}"]))
    return out


def figure_rows(data, corners, drives, ns, loads, scope, cell_of=cell_of):
    rows = []
    for (kind, n), d in sorted(comparisons(data, corners, drives, ns, loads, cell_of).items(),
                               key=lambda t: (t[0][1], t[0][0])):
        se, fe = SLOW_EDGE[kind], FAST_EDGE[kind]
        rl = rail_of(se)
        what = "VSS bounce" if rl == "vss" else "VDD droop"
        w = max(d["bounce"])
        rows.append(dict(id=f"bounce_{kind}_n{n}",
                         figure=f"SSN {kind}, slow edge ({EDGE[se]}): on-die {what} {kind}/sym, N = {n} ({scope})",
                         target=f"<= {BOUNCE_TARGET:g}",
                         value=f"worst {w[0]:.3f} ({w[2] * 1e3:.0f} / {w[3] * 1e3:.0f} mV)",
                         met=w[0] <= BOUNCE_TARGET, worst=w[1]))
        w = max(d["push"])
        rows.append(dict(id=f"pushout_{kind}_n{n}",
                         figure=f"SSN {kind}, fast edge ({EDGE[fe]}): delay push-out minus sym's, N = {n} ({scope})",
                         target=f"<= {PUSHOUT_TARGET * 1e12:g} ps",
                         value=f"worst {w[0] * 1e12:+.1f} ps ({w[2] * 1e12:.1f} vs {w[3] * 1e12:.1f} ps)",
                         met=w[0] <= PUSHOUT_TARGET, worst=w[1]))
        w = max(d["glitch"])
        rows.append(dict(id=f"glitch_{kind}_n{n}",
                         figure=f"SSN {kind}, slow edge ({EDGE[se]}): quiet-pin glitch {kind}/sym, N = {n} ({scope})",
                         target=f"< {GLITCH_TARGET:g}",
                         value=f"worst {w[0]:.3f} ({w[2] * 1e3:.0f} / {w[3] * 1e3:.0f} mV)",
                         met=w[0] < GLITCH_TARGET, worst=w[1]))
    return rows


# ---------------------------------------------------------------- plots
def plots(out_dir, drives):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np
    n, load = PLOT_CASE["n"], PLOT_CASE["load"]
    t1, t2, _ = windows("ours", load)
    vdd = CORNERS.get(PLOT_CASE["corner"]).vdd
    made = []
    for x in drives:
        fig, ax = plt.subplots(4, 2, figsize=(9.6, 7.6), sharex="col", dpi=90)
        for kind, col in zip(KINDS, ("k", "tab:red", "tab:blue")):
            p = os.path.join(out_dir, f"wave_{cell_of(kind, x)}_n{n}.txt")
            d = np.loadtxt(p)
            t = d[:, 0] * 1e9
            sig = [d[:, 1], vdd - d[:, 3], d[:, 5], vdd - d[:, 7]]
            for c, (a, b) in enumerate(((t1 - 0.3e-9, t1 + 4e-9), (t2 - 0.3e-9, t2 + 4e-9))):
                s = (d[:, 0] >= a) & (d[:, 0] <= b)
                for r in range(4):
                    ax[r, c].plot(t[s], sig[r][s] * 1e3, color=col, lw=0.9, label=kind)
        for r, lab in enumerate(("VSS far end [mV]", "VDD droop far end [mV]", "quiet low pin [mV]",
                                 "quiet high pin, VDD - v [mV]")):
            ax[r, 0].set_ylabel(lab, fontsize=8)
        for c, e in enumerate(("rising outputs", "falling outputs")):
            ax[0, c].set_title(e, fontsize=9)
            ax[3, c].set_xlabel("time [ns]")
        for a in ax.flat:
            a.grid(alpha=0.3)
            a.tick_params(labelsize=7)
        ax[0, 0].legend(fontsize=7)
        fig.suptitle(f"{n} x umb_drv_<kind>_x{x} switching through the package, {PLOT_CASE['corner']}, "
                     f"{load * 1e12:g} pF per output", fontsize=9)
        fig.tight_layout()
        png = os.path.join(out_dir, f"ssn_x{x}.png")
        fig.savefig(png)
        plt.close(fig)
        made.append(png)
    return made


# ---------------------------------------------------------------- tables and report
COLS = ("corner", "bench", "N", "load_pF", "vss_r_mV", "vss_f_mV", "vdd_r_mV", "vdd_f_mV",
        "didt_vdd_r_mA_ns", "didt_vdd_f_mA_ns", "didt_vss_r_mA_ns", "didt_vss_f_mA_ns",
        "glitch_ql_r_mV", "glitch_ql_f_mV", "glitch_qh_r_mV", "glitch_qh_f_mV",
        "delay_r_ps", "delay_f_ps", "single_r_ps", "single_f_ps", "pushout_r_ps", "pushout_f_ps",
        "energy_pJ", "energy_per_output_pJ")


def flat(corner, tag, f):
    key, load = tag.split("|")
    bench, n = key.rsplit("_n", 1)
    r = dict(corner=corner, bench=bench, N=int(n), load_pF=float(load[:-1]))
    for k in ("vss", "vdd", "glitch_ql", "glitch_qh"):
        for e in "rf":
            r[f"{k}_{e}_mV"] = f[f"{k}_{e}"] * 1e3
    for k in ("didt_vdd", "didt_vss"):
        for e in "rf":
            r[f"{k}_{e}_mA_ns"] = f[f"{k}_{e}"] * 1e-6
    for k in ("delay", "single", "pushout"):
        for e in "rf":
            r[f"{k}_{e}_ps"] = f[f"{k}_{e}"] * 1e12
    r["energy_pJ"] = f["energy"] * 1e12
    r["energy_per_output_pJ"] = f["energy_per_output"] * 1e12
    return r


def table_rows(data):
    rows = []
    for c in data:
        for tag in data[c]:
            rows.append(flat(c, tag, data[c][tag]))
    order = {b: i for i, b in enumerate([cell_of(k, x) for x in DRIVES for k in KINDS] +
                                        [f"gpio_slow{s}" for s in GPIO_SLOW])}
    cidx = {c: i for i, c in enumerate(CORNERS.NAMES)}
    rows.sort(key=lambda r: (cidx.get(r["corner"], 99), order.get(r["bench"], 99), r["N"], r["load_pF"]))
    return rows


def write_csv(rows, path):
    tmp = path + ".tmp"
    with open(tmp, "w", newline="") as f:
        w = csv.DictWriter(f, fieldnames=COLS)
        w.writeheader()
        for r in rows:
            w.writerow({k: (f"{v:.5g}" if isinstance(v, float) else v) for k, v in r.items()})
    os.replace(tmp, path)


def bench_label(b):
    if b.startswith("gpio_slow"):
        return f"gpiov2 SLOW={b[-1]}"
    return b


def md_table(rows):
    L = ["| bench | N | load (pF) | VSS bounce r / f (mV) | VDD droop r / f (mV) | di/dt VDD r / f (mA/ns) | "
         "di/dt VSS r / f (mA/ns) | quiet low r / f (mV) | quiet high r / f (mV) | delay r / f (ps) | "
         "push-out r / f (ps) | E / cycle / output (pJ) |", "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in rows:
        L.append(f"| {bench_label(r['bench'])} | {r['N']} | {r['load_pF']:g} | {r['vss_r_mV']:.0f} / {r['vss_f_mV']:.0f} | "
                 f"{r['vdd_r_mV']:.0f} / {r['vdd_f_mV']:.0f} | {r['didt_vdd_r_mA_ns']:.0f} / {r['didt_vdd_f_mA_ns']:.0f} | "
                 f"{r['didt_vss_r_mA_ns']:.0f} / {r['didt_vss_f_mA_ns']:.0f} | "
                 f"{r['glitch_ql_r_mV']:.0f} / {r['glitch_ql_f_mV']:.0f} | {r['glitch_qh_r_mV']:.0f} / {r['glitch_qh_f_mV']:.0f} | "
                 f"{r['delay_r_ps']:.0f} / {r['delay_f_ps']:.0f} | "
                 + ("- | " if r["N"] == 1 else f"{r['pushout_r_ps']:+.0f} / {r['pushout_f_ps']:+.0f} | ")
                 + f"{r['energy_per_output_pJ']:.2f} |")
    return L


def scaling(data, corners, drives, loads, cell_of=cell_of, vss="VSS", vdd="VDD"):
    """Per kind and edge: median and range over corner x drive x load of value(N=16) / value(N=8)
    (vss, vdd: the rails' names in the labels)."""
    import statistics
    out = []
    for kind in KINDS:
        for q, lab in (("vss_f", f"{vss} bounce, fall"), ("vdd_r", f"{vdd} droop, rise"),
                       ("glitch_f", "quiet glitch, fall"), ("glitch_r", "quiet glitch, rise"),
                       ("pushout_r", "push-out, rise"), ("pushout_f", "push-out, fall")):
            r = []
            for c in corners:
                for x in drives:
                    for load in loads:
                        a = data[c].get(f"{cell_of(kind, x)}_n8|{lkey(load)}")
                        b = data[c].get(f"{cell_of(kind, x)}_n16|{lkey(load)}")
                        if a and b and a[q] != 0:
                            r.append(b[q] / a[q])
            if r:
                out.append((kind, lab, statistics.median(r), min(r), max(r)))
    return out


def figure_lines(fig_rows, comps, corners):
    """The report's figures section: the figure rows, then per corner the worst over drives and loads."""
    L = ["## Figures", "",
         "| figure | target | measured (worst case) | where | met |", "|---|---|---|---|---|"]
    for r in fig_rows:
        L.append(f"| {r['figure']} | {r['target']} | {r['value']} | {r['worst']} | {'yes' if r['met'] else '**no**'} |")
    L += ["", "Per corner (worst over drives and loads):", "",
          "| corner | kind | N | bounce kind/sym (slow edge) | push-out kind - sym (fast edge, ps) | quiet glitch kind/sym (slow edge) |",
          "|---|---|---|---|---|---|"]
    for c in corners:
        for (kind, n), d in sorted(comps.items(), key=lambda t: (t[0][1], t[0][0])):
            sel = lambda k: [v for v in d[k] if v[1].startswith(c + ",")]      # noqa: E731
            b, p, g = max(sel("bounce")), max(sel("push")), max(sel("glitch"))
            L.append(f"| {c} | {kind} | {n} | {b[0]:.3f} | {p[0] * 1e12:+.1f} | {g[0]:.3f} |")
    return L


def scaling_lines(sc):
    """The report's N = 8 -> 16 section from scaling()."""
    L = ["", "## From N = 8 to N = 16", "",
         "value(N = 16) / value(N = 8) over every corner, drive and load: median (min - max).", "",
         "| kind | quantity | median | range |", "|---|---|---|---|"]
    for kind, lab, med, lo, hi in sc:
        L.append(f"| {kind} | {lab} | {med:.2f} | {lo:.2f} - {hi:.2f} |")
    return L


def report(data, rows, meta, fig_rows, comps):
    tech, pk = meta["tech"], meta["pk"]
    corners, drives, ns, loads = meta["corners"], meta["drives"], meta["ns"], meta["loads"]
    rs = our_strap(tech)
    gs = gpio_strap(tech)
    L = ["# Simultaneous switching through a package", "",
         "Generated by `make ssn` (umbrellapad.ssn) from its own ngspice runs; every number below comes from them. "
         "Full table: `build/ssn/ssn.csv`; plots `build/ssn/ssn_x<drive>.png`.", "",
         "## Bench", "",
         f"- Bank: N = {', '.join(map(str, ns))} identical switching output slices plus two quiet ones of the same slice, "
         "abutted as in the ring, sharing one VDD and one VSS pad pair (umb_vdd, umb_vss) in the middle: "
         "`QL D1 .. D(N/2) PVDD PVSS D(N/2+1) .. DN QH`. The quiet outputs sit at the two ends (farthest "
         "along the straps from the supply pair): QL held low (A = 0), QH held high (A = VDD).",
         "- Every slice is its R+C-extracted netlist `build/cells/<cell>/rc/<cell>_rc.spice`, read as the "
         "build holds it (nothing in the bench is taken from a particular extraction).",
         f"- Straps between neighbouring slices: composed, not extracted as a bank: R = Rsh x pitch / width = "
         f"{rs[0]:.3f} ohm (VDD) and {rs[1]:.3f} ohm (VSS) per slice, {rs[2]}. Why composed: each slice's "
         "extracted netlist already holds the path from its strap to its devices; between slices the strap is a "
         "uniform full-width met3 bar whose resistance is exactly Rsh x L / W, so composing keeps the bench on the "
         "checked per-slice netlists and costs no Magic run per bank (a bank of 20 slices x 9 cells x 3 N). "
         "Within a slice the strap is one node at the slice's port (its label spans the full width), so the "
         "composition errs by at most one pitch's R along the bank.",
         f"- Package, per pin (supply and signal alike): die pad C {pk['cpad'] * 1e15:.1f} fF (a "
         f"{PACKAGE['pad_side'] * 1e6:g} x {PACKAGE['pad_side'] * 1e6:g} um bond pad: met4 area and perimeter capacitance to "
         f"substrate, {tech['m4_area']:g} aF/um^2 and {tech['m4_perim']:g} aF/um from the kit's Magic tech file); "
         f"bond wire {pk['L'] * 1e9:.2f} nH and {pk['R']:.3f} ohm (gold, {PACKAGE['wire_diameter'] * 1e6:g} um diameter, "
         f"{PACKAGE['wire_length'] * 1e3:g} mm: L of a straight round wire, mu0 l / 2pi (ln(2l/r) - 3/4) (Grover), R = rho l / "
         f"(pi r^2), rho = {PACKAGE['rho_gold'] * 1e8:g}e-8 ohm m, DC); package pin C {pk['cpin'] * 1e12:g} pF to board "
         "ground (an assumed typical leaded / QFN pin value: no package is chosen). Mutual inductance between "
         "wires is not modelled. The supply pins end on the ideal board supply (no board impedance); the signal "
         "pins carry the board load to board ground. No on-die decoupling is added: the rails hold only what the "
         "slices themselves carry (n-well, device and wiring capacitance).",
         f"- Inputs: ideal ramps 0 -> VDD, {TR * 1e12:g} ps 10-90 %, from the core side, referred to board "
         f"ground, rising at {T1 * 1e9:g} ns and falling half a period later (half period "
         + ", ".join(f"{THALF[('ours', l)] * 1e9:g} ns at {l * 1e12:g} pF" for l in LOADS) + "; gpiov2 "
         + ", ".join(f"{THALF[('gpio', l)] * 1e9:g} ns" for l in LOADS) + ").",
         "- Measured per edge (rise = the outputs rise, fall = they fall): peak on-die VSS bounce = the largest |v(VSS)| "
         "on the strap at the two bank ends and at the VSS pad; VDD droop = the largest |VDD - v(VDD)| likewise; "
         "peak di/dt in each supply wire = max |v(wire L)| / L; the quiet outputs' glitch at their package pins "
         "(what the board sees); delay from the input at VDD/2 to the latest switching output's package pin at "
         "VDD/2; push-out = that delay minus the delay of one output switching alone in the same package "
         "(the N = 1 bank: one switching output, the two quiet ones, the supply pair); energy per cycle = charge "
         "drawn from the board VDD over the cycle x VDD (static current removed), per switching output.",
         "- ngspice: one session per corner (a `source` of every bank circuit, `alterparam` + `reset` per load), "
         f"`.options method=gear reltol=1e-5 trtol=1` (KLU), `tran {TSTEP * 1e12:g}p <stop> 0 {TMAX * 1e12:g}p` "
         "(the local truncation error sets the step; the ceiling only bounds it in flat stretches). Every output "
         f"is checked within {SETTLE:.0%} of its rail before the rising edge and at the end of each half period; a "
         "failed measure or an unsettled output stops the run with the case named.",
         f"- Corners: {', '.join(corners)} (the library's Liberty corners: process, temperature, VDD). "
         f"Drives x{', x'.join(map(str, drives))}; loads {', '.join(f'{l * 1e12:g} pF' for l in loads)}.", ""]
    gcs = meta["gpio_corners"]
    L += figure_lines(fig_rows, comps, corners)
    sc = scaling(data, corners, drives, loads)
    if sc:
        L += scaling_lines(sc)
        L += ["", "Figure rows at N = 8 and N = 16 side by side:", "", "| row | N = 8 | N = 16 |", "|---|---|---|"]
        for kind in ASYM:
            for q in ("bounce", "pushout", "glitch"):
                a = next((r for r in fig_rows if r["id"] == f"{q}_{kind}_n8"), None)
                b = next((r for r in fig_rows if r["id"] == f"{q}_{kind}_n16"), None)
                if a and b:
                    L.append(f"| {q} {kind} | {a['value']} | {b['value']} |")
    for c in [x for x in corners if x in ("tt_025C_1v80", "ss_100C_1v60")]:
        L += ["", f"## Measured, {c}", ""] + md_table([r for r in rows if r["corner"] == c])
    L += ["", "Other corners: `build/ssn/ssn.csv` (same columns).", ""]
    from .kitref import gpio_facts, our_facts
    gf = gpio_facts()[0]
    o4 = our_facts(cell_of("sym", max(DRIVES)))
    L += ["## Beside the kit: sky130_fd_io__top_gpiov2", "",
          f"Bench (`gpio_bench`): the same bank and package with the output side of `{GPIO}` in every slot: the "
          "kit's own `gpiov2_ctl` and `gpiov2_opath` instances with the top cell's nets, from the kit's SPICE where "
          "it lies (the analog mux, ANALOG_EN = 0, and the input path, INP_DIS = 1, left out), the kit's full ngspice "
          "library for its 5 V-class and ESD devices, the output enabled in push-pull (the ties of "
          "`umbrellapad.kitref`), SLOW = 0 and SLOW = 1, at the same swing: VDDIO = VDDIO_Q = the corner's VDD. "
          "VDDIO and VDDIO_Q share the bank's VDD rail and pad, VSSIO and VSSIO_Q its VSS rail and pad; VCCD, "
          "VCCHIB, VDDA, VSWITCH (and the _H controls) are ideal sources at the corner's VDD, VSSD and VSSA board "
          f"ground: in a ring they come from their own pads. Buses between neighbouring gpiov2 cells: {gs[0]:.3f} ohm "
          f"(VDDIO), {gs[1]:.3f} ohm (VSSIO) per cell ({gs[2]}, the kit's Magic tech sheet resistance). Its energy "
          f"is summed over every supply it draws from. Its output stage is {gf['wn']:.0f} / {gf['wp']:.0f} um "
          f"(n / p, g5v0d10v5 fets on PAD) against {o4['wn']:.1f} / {o4['wp']:.1f} um for our "
          f"{cell_of('sym', max(DRIVES))}.", ""]
    if gcs:
        L.append(f"Corners: {', '.join(gcs)}.")
        for c in gcs:
            rr = [r for r in rows if r["corner"] == c and (r["bench"].startswith("gpio") or r["bench"].endswith(f"_x{max(DRIVES)}"))]
            L += ["", f"### {c}: gpiov2 beside our x{max(DRIVES)}", ""] + md_table(rr)
        L.append("")
    else:
        L += ["**Not measured in this run (blocked).** A bank of gpiov2 at VDDIO = 1.8 V behind the package finds no "
              "operating point in ngspice 45 at reltol = 1e-5. For the smallest bank (one switching gpiov2 and the two "
              "quiet ones), with the kit's top cell and with its output side alone, Newton, gmin stepping and source "
              "stepping fail, and ngspice's transient operating point fails (timestep too small) at 1 ns steps; one "
              "gpiov2 with two of our slices as the quiet outputs fails the same way, also with a 20 ns supply ramp "
              "at 50 ps steps, and at 10 ps steps had not finished after 20 CPU minutes; starting the transient from "
              "one gpiov2's own operating point (.ic on its 576 nodes per instance) aborts at the first step. One "
              "gpiov2 with ideal supplies does converge (the single-pad comparison of `make kitref`, "
              "reports/kitref.md). The bench stays in the module: `python -m umbrellapad.ssn --gpio-corners "
              "tt_025C_1v80` runs it.", ""]
    L += ["## Cost", "",
          f"This run: {meta['runtime']:.0f} s wall, {meta['cpu']:.0f} s of ngspice sessions in all, {meta['jobs']} "
          "sessions side by side. Per corner: " + ", ".join(f"{c} {t:.0f} s" for c, t in meta["times"].items()) + ".",
          f"CI (`make test`, the sign-off stage `ssn (reduced)`) runs `python -m umbrellapad.ssn --reduced`: corners "
          f"{', '.join(REDUCED['corners'])}, drive x{REDUCED['drives'][0]}, N = {REDUCED['ns'][0]}, "
          f"{REDUCED['loads'][0] * 1e12:g} pF, no gpiov2; it writes the figure rows it covers (marked 'reduced set').", ""]
    tmp = REPORT + ".tmp"
    with open(tmp, "w") as f:
        f.write("\n".join(L) + "\n")
    os.replace(tmp, REPORT)


# ---------------------------------------------------------------- main
def run_sessions(order, total, jobs, label, t0, job):
    """job(corner) -> (figures, seconds) for each (k, corner) of order, `jobs` side by
    side, progress printed under label -> ({corner: figures}, {corner: seconds}, errors);
    a failed session's error is printed and listed, the others go on."""
    data, times, errors = {}, {}, []

    def one(k, c):
        print(f"[{label} {k}/{total}] {c.name}: session started ({time.time() - t0:.0f} s)", flush=True)
        try:
            d, dt = job(c)
        except (MeasureError, tools.ToolError) as e:
            print(f"[{label} {k}/{total}] {c.name}: ERROR {e}", flush=True)
            errors.append(str(e))
            return
        data[c.name], times[c.name] = d, dt
        print(f"[{label} {k}/{total}] {c.name}: done in {dt:.0f} s ({time.time() - t0:.0f} s elapsed)", flush=True)
    with ThreadPoolExecutor(jobs) as ex:
        list(ex.map(lambda kc: one(*kc), order))
    if errors:
        print(f"[{label}] FAILED: {len(errors)} session(s) with errors:", flush=True)
        for e in errors:
            print("  " + e)
    return data, times, errors


def summary(label, fig_rows, runtime, times):
    for r in fig_rows:
        print(f"  {'met    ' if r['met'] else 'NOT MET'} {r['figure']}: {r['value']} (target {r['target']}; {r['worst']})")
    print(f"[{label}] done in {runtime:.0f} s (sessions {sum(times.values()):.0f} s)", flush=True)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="umbrellapad.ssn")
    ap.add_argument("--reduced", action="store_true", help="the CI set (REDUCED); writes its figure rows only")
    ap.add_argument("--corners", default=None, help="comma list of corner names, or lv (default: every 1.8 V corner)")
    ap.add_argument("--jobs", type=int, default=None, help="sessions side by side (default: min(corners, cores/2))")
    ap.add_argument("--drives", default=None, help="comma list of drives (default: 1,2,4)")
    ap.add_argument("--no-gpio", action="store_true")
    ap.add_argument("--gpio-corners", default=None,
                    help="corners at which to run the gpiov2 bank too (default none: it finds no operating point)")
    a = ap.parse_args(argv)
    t0 = time.time()
    if a.reduced:
        corners = [CORNERS.get(c) for c in REDUCED["corners"]]
        drives, ns, loads, gcs = REDUCED["drives"], REDUCED["ns"], REDUCED["loads"], ()
    else:
        corners = CORNERS.select(a.corners or "lv")   # the 1.8 V slices: the 1.8 V corners
        drives, ns, loads, gcs = DRIVES, NS, LOADS, GPIO_CORNERS
        if a.drives:
            drives = tuple(int(x) for x in a.drives.split(","))
            bad = [x for x in drives if x not in DRIVES]
            if bad:
                ap.error(f"--drives: {bad} not among the library's drives {DRIVES}")
    if a.gpio_corners and not a.reduced:
        gcs = tuple(CORNERS.get(c.strip(), "--gpio-corners", "gpio-corners").name
                    for c in a.gpio_corners.split(",") if c.strip())
    if a.no_gpio:
        gcs = ()
    names = [c.name for c in corners]
    jobs = a.jobs or max(1, min(len(corners), len(os.sched_getaffinity(0)) // 2))
    tech, pk = package_values()
    out_dir = os.path.join(OUT, "reduced") if a.reduced else OUT
    os.makedirs(out_dir, exist_ok=True)
    plot_on = (not a.reduced) and PLOT_CASE["corner"] in names and PLOT_CASE["n"] in ns and PLOT_CASE["load"] in loads
    print(f"[ssn] {'reduced set' if a.reduced else 'full sweep'}: {len(corners)} corner(s), drives {drives}, N {ns}, "
          f"loads {[f'{l * 1e12:g} pF' for l in loads]}, gpiov2 at {list(gcs) or 'none'}; {jobs} session(s) side by side",
          flush=True)
    # the longest sessions first (gpiov2 corners)
    order = sorted(enumerate(corners, 1), key=lambda kc: kc[1].name not in gcs)
    data, times, errors = run_sessions(
        order, len(corners), jobs, "ssn", t0,
        lambda c: corner_job(c, drives, ns, loads, c.name in gcs, tech, pk, out_dir,
                             plot=plot_on and c.name == PLOT_CASE["corner"]))
    if errors:
        return 1
    data = {c: data[c] for c in names}
    full = not a.reduced and len(names) == len(CORNERS.ALL) and tuple(drives) == DRIVES
    scope = "every corner, drive and load" if full else (
        ("reduced set: " if a.reduced else "partial run: ") + ", ".join(names)
        + f"; x{', x'.join(map(str, drives))}; " + ", ".join(f"{l * 1e12:g} pF" for l in loads))
    rows_fig = figure_rows(data, names, drives, ns, loads, scope)
    figures.write("ssn", rows_fig)
    if full:   # the full sweep's rows stay in the list between runs (the sign-off runs the reduced set)
        figures.write("ssn_full", rows_fig, committed="make ssn")
    rows = table_rows(data)
    tag = "ssn_reduced" if a.reduced else "ssn"
    write_csv(rows, os.path.join(OUT, f"{tag}.csv"))
    with open(os.path.join(OUT, f"{tag}.json"), "w") as f:
        json.dump(dict(data=data, times=times, corners=names, drives=list(drives), ns=list(ns),
                       loads=list(loads), gpio_corners=list(gcs), jobs=jobs), f, indent=1, sort_keys=True)
    runtime = time.time() - t0
    if not a.reduced:
        pngs = plots(out_dir, drives) if plot_on else []
        meta = dict(tech=tech, pk=pk, corners=names, drives=drives, ns=ns, loads=loads, gpio_corners=list(gcs),
                    runtime=runtime, cpu=sum(times.values()), jobs=jobs, times=times)
        report(data, rows, meta, rows_fig, comparisons(data, names, drives, ns, loads))
        print(f"[ssn] reports/ssn.md, build/ssn/ssn.csv, {len(pngs)} plot(s)", flush=True)
    summary("ssn", rows_fig, runtime, times)
    return 0


if __name__ == "__main__":
    sys.exit(main())
