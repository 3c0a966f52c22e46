"""Post-extraction bench of the 3.3 V slices (thick-oxide g5v0d10v5 devices).

Corners are named as the kit's I/O libraries name theirs, with the core and
the I/O voltage:  <process>_<[n]TTT>C_<core>v<VV>_<io>v<VV>
(sky130_ef_io__gpiov2_pad_tt_tt_025C_1v80_3v30 -> tt_025C_1v80_3v30).  The
kit's full ngspice library is loaded (libs.tech/ngspice/sky130.lib.spice, one
section per process): the combined library fails on the g5v0d10v5 ESD fet.

One ngspice session per corner runs every driver and receiver (loads by
alterparam + reset; loading the full library costs most of a session).

Driver bench:
A is driven 0 -> VCCD -> 0 with 100 ps edges (10-90 %), PAD carries C =
5, 10 and 25 pF; VDDIO, VCCD, VSSIO and VSSD are separate sources so each
supply's current is measured alone.  Measures: tpLH / tpHL (A at VCCD/2 to
PAD at VDDIO/2), 10-90 % rise and fall at PAD, PAD's level before, high and
after (the swing), peak VDDIO and VSSIO currents, VDDIO charge per edge.
A measure that fails (no crossing) is an error naming cell, corner and load.

  python -m umbrellapad.hvbench [--corners tt_025C_1v80_3v30,...] [CELL ...]
Receiver bench: PAD pulses
0 -> VDDIO -> 0 into the receiver, Y loaded by 10, 100 and 1000 minimum core
inverters; a DC sweep of PAD up and down gives the input thresholds.

writes build/hv/<cell>_<corner>.json and, for the full corner set,
reports/hv_bench.md."""
import argparse
import json
import os
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass

from . import ROOT, InputError, tools

OUT = os.path.join(ROOT, "build", "hv")
REPORT = os.path.join(ROOT, "reports", "hv_bench.md")
_NAME = re.compile(r"^(tt|ss|ff|sf|fs)_(n?)(\d{2,3})C_(\d)v(\d{2})_(\d)v(\d{2})$")
OPTIONS = ".options method=gear reltol=1e-5 trtol=1"


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vccd: float
    vddio: float


def parse(name, where="corner", field="corner"):
    m = _NAME.match(name or "")
    if not m:
        raise InputError(where, field, f"unknown 3.3 V corner {name!r}: expected "
                         "<tt|ss|ff|sf|fs>_<[n]TTT>C_<core>v<VV>_<io>v<VV>")
    p, neg, t, a, b, c, d = m.groups()
    return Corner(name, p, (-1 if neg else 1) * float(t), float(f"{a}.{b}"), float(f"{c}.{d}"))


ALL = tuple(parse(n) for n in ("tt_025C_1v80_3v30", "ss_100C_1v60_3v00", "ff_n40C_1v95_3v60",
                                "sf_025C_1v80_3v30", "fs_025C_1v80_3v30"))
NAMES = tuple(c.name for c in ALL)
CHECK = (ALL[0], ALL[1])          # the sign-off check corners: typical and slow
LOADS = (5e-12, 10e-12, 25e-12)   # PAD loads
TR = 100e-12                      # input transition (10-90 %)
T1, THALF = 5e-9, 100e-9          # A rises at T1, falls at T1 + THALF
TSTOP = T1 + 2 * THALF


def get(name, where="--corners"):
    for c in ALL:
        if c.name == name:
            return c
    parse(name, where, "corners")
    raise InputError(where, "corners", f"{name!r} is not one of the 3.3 V corners ({', '.join(NAMES)})")


def lib_lines(c):
    return [f".lib {os.path.join(tools.TECH, 'ngspice', 'sky130.lib.spice')} {c.process}", f".temp {c.temp:g}"]


def rc_netlist(cell):
    p = os.path.join(ROOT, "build", "cells", cell, "rc", f"{cell}_rc.spice")
    if not os.path.exists(p):
        raise tools.ToolError(f"{p} missing: run the check (R+C extraction) of {cell} first")
    return p


def _ports(cell, conn):
    from .cdl import netlist_ports
    ports = netlist_ports(rc_netlist(cell), cell)
    missing = [p for p in ports if p not in conn]
    if missing:
        raise tools.ToolError(f"{cell}: bench has no node for port(s) {missing}")
    return " ".join(conn[p] for p in ports)


def driver_parts(cells, c, loads=LOADS):
    """(circuit lines, measure lines of the timing tran) of the driver bench:
    one instance of every level-shifted driver per load, each on its own supply
    sources and its own PAD load, all driven by one A (no alterparam / reset:
    with the full library a reset costs a library parse)."""
    from . import slices
    t2 = T1 + THALF
    vc, vi = c.vccd, c.vddio
    ckt = [f"VA a 0 PWL(0 0 {T1} 0 {T1 + TR / 0.8} {vc} {t2} {vc} {t2 + TR / 0.8} 0)"]
    ms = []
    h, l = 0.9 * vi, 0.1 * vi
    for k, cell in enumerate(cells):
        sz = slices.load(cell)[2]
        for j, cl in enumerate(loads):
            n = f"{k}_{j}"
            tag = f"{cl * 1e12:g}pF"
            conn = {sz.pins["in"]: f"a{n}", sz.pins["out"]: f"pad{n}", "VCCD": f"vccd{n}", "VDDIO": f"vddio{n}",
                    "VSSIO": f"vssio{n}", "VSSD": f"vssd{n}"}
            ckt += [f"VA{n} a a{n} 0", f"VCCD{n} vccd{n} 0 {vc}", f"VDDIO{n} vddio{n} 0 {vi}",
                    f"VSSIO{n} vssio{n} 0 0", f"VSSD{n} vssd{n} 0 0",
                    f"X{n} {_ports(cell, conn)} {cell}", f"CL{n} pad{n} 0 {cl}"]
            p = f"v(pad{n})"
            m = {"tplh": f"trig v(a) val={vc / 2} rise=1 targ {p} val={vi / 2} rise=1",
                 "tphl": f"trig v(a) val={vc / 2} fall=1 targ {p} val={vi / 2} fall=1",
                 "trise": f"trig {p} val={l} rise=1 targ {p} val={h} rise=1",
                 "tfall": f"trig {p} val={h} fall=1 targ {p} val={l} fall=1",
                 "vlo0": f"find {p} at={T1 - 1e-9}",
                 "vhi": f"find {p} at={t2 - 1e-9}",
                 "vlo": f"find {p} at={TSTOP - 1e-9}",
                 "iddio_r": f"min i(VDDIO{n}) from={T1} to={t2}",
                 "iddio_f": f"min i(VDDIO{n}) from={t2} to={TSTOP}",
                 "issio_r": f"max i(VSSIO{n}) from={T1} to={t2}",
                 "issio_f": f"max i(VSSIO{n}) from={t2} to={TSTOP}",
                 "qddio_r": f"integ i(VDDIO{n}) from={T1} to={t2}",
                 "qccd_r": f"integ i(VCCD{n}) from={T1} to={t2}"}
            for q, expr in m.items():
                ms += [f"meas tran {q} {expr}", f'echo "MEAS {cell}:{tag}:{q} $&{q}"']
    return ckt, ms


RX_LOADS = (10, 100, 1000)         # minimum core inverters behind the receiver
RX_TR = 1e-9                       # PAD edge (10-90 %) of the timing vector
RX_T1, RX_THALF = 2e-9, 20e-9
RX_DV = 0.01                       # DC sweep step of PAD (thresholds), V


def rx_parts(cells, c, loads=RX_LOADS):
    """(circuit lines, measure lines of the timing tran, measure lines of the
    ramp tran) of the receiver bench: per load an instance whose PAD pulses
    0 -> VDDIO -> 0 (1 ns edges) and whose Y drives N minimum core inverters
    (one real INV1 of the core vocabulary on VCCD plus a current-controlled
    source drawing N-1 times its input current, as the 1.8 V benches do); one
    more instance (10 inverters) on a DC source swept up and then down gives
    the input thresholds (the sweep starts each point from the last solution,
    so a hysteresis would show)."""
    from . import slices
    t2 = RX_T1 + RX_THALF
    tstop = RX_T1 + 2 * RX_THALF
    vc, vi = c.vccd, c.vddio
    from .char.benches.timing import INV1
    ckt = [INV1, f"VP p 0 PWL(0 0 {RX_T1} 0 {RX_T1 + RX_TR / 0.8} {vi} {t2} {vi} {t2 + RX_TR / 0.8} 0)",
           "VT pt 0 DC 0", f"VCCL vccl 0 {vc}"]
    ms, mr = [], []
    for k, cell in enumerate(cells):
        sz = slices.load(cell)[2]
        for j, nl in enumerate(loads + (loads[0],)):
            n = f"{k}_{j}"
            src = "p" if j < len(loads) else "pt"
            conn = {sz.pins["in"]: f"rpad{n}", sz.pins["out"]: f"ry{n}", "VCCD": f"rvccd{n}",
                    "VDDIO": f"rvddio{n}", "VSSIO": f"rvssio{n}", "VSSD": f"rvssd{n}"}
            ckt += [f"VPR{n} {src} rpad{n} 0", f"VCCDR{n} rvccd{n} 0 {vc}", f"VDDIOR{n} rvddio{n} 0 {vi}",
                    f"VSSIOR{n} rvssio{n} 0 0", f"VSSDR{n} rvssd{n} 0 0",
                    f"XR{n} {_ports(cell, conn)} {cell}",
                    f"VSR{n} ry{n} rlg{n} 0", f"XLR{n} rlg{n} rlo{n} vccl 0 umb_load_inv1",
                    f"FLR{n} ry{n} 0 VSR{n} {nl - 1}"]
            y = f"v(ry{n})"
            if src == "pt":
                mr += [(f"meas dc vt_rise when {y}={vc / 2} rise=1", f'echo "MEAS {cell}:dc:vt_rise $&vt_rise"'),
                       (f"meas dc vt_fall when {y}={vc / 2} fall=1", f'echo "MEAS {cell}:dc:vt_fall $&vt_fall"')]
                continue
            m = {"tplh": f"trig v(p) val={vi / 2} rise=1 targ {y} val={vc / 2} rise=1",
                 "tphl": f"trig v(p) val={vi / 2} fall=1 targ {y} val={vc / 2} fall=1",
                 "trise": f"trig {y} val={0.1 * vc} rise=1 targ {y} val={0.9 * vc} rise=1",
                 "tfall": f"trig {y} val={0.9 * vc} fall=1 targ {y} val={0.1 * vc} fall=1",
                 "vlo0": f"find {y} at={RX_T1 - 0.5e-9}",
                 "vhi": f"find {y} at={t2 - 0.5e-9}",
                 "vlo": f"find {y} at={tstop - 0.5e-9}"}
            for q, expr in m.items():
                ms += [f"meas tran {q} {expr}", f'echo "MEAS {cell}:{nl}inv:{q} $&{q}"']
    return ckt, ms, mr


def bench_deck(cells, c, path):
    """One session at corner c for every 3.3 V driver and receiver of `cells`:
    the kit's full library is parsed once; one timing tran (every driver and
    receiver instance, TSTOP of the drivers) and, with receivers, one ramp tran."""
    rx = [x for x in cells if is_receiver(x)]
    drv = [x for x in cells if x not in rx]
    L = [f"* umbrellapad 3.3 V bench, corner {c.name}: {' '.join(cells)}"] + lib_lines(c) + [OPTIONS]
    L += [f".include {rc_netlist(x)}" for x in cells]
    ms, mr = [], []
    if drv:
        ckt, m = driver_parts(drv, c)
        L += ckt
        ms += m
    if rx:
        ckt, m, r = rx_parts(rx, c)
        L += ckt
        ms += m
        mr += r
    tstop = TSTOP if drv else RX_T1 + 2 * RX_THALF
    L += [".control", "set noaskquit", f"tran 10p {tstop} 0 {'1n' if drv else '0.5n'}"] + ms + ["destroy all"]
    if mr:
        # thresholds: PAD swept up (rising threshold), then down (falling)
        vi = c.vddio
        L += [f"dc VT 0 {vi} {RX_DV}"] + [x for m, e in mr[0::2] for x in (m, e)] + ["destroy all"]
        L += [f"dc VT {vi} 0 {-RX_DV}"] + [x for m, e in mr[1::2] for x in (m, e)] + ["destroy all"]
    L += ["quit", ".endc", ".end"]
    with open(path, "w") as f:
        f.write("\n".join(L) + "\n")


def run_corner(cells, corner):
    """{cell: result} at one corner (one ngspice session for every cell)."""
    c = corner if isinstance(corner, Corner) else get(corner)
    os.makedirs(OUT, exist_ok=True)
    p = os.path.join(OUT, f"bench_{c.name}.spice")
    bench_deck(cells, c, p)
    tools.spiceinit(OUT)
    t0 = time.time()
    tools.run(["ngspice", "-b", p], OUT, p + ".log", env=dict(os.environ, OMP_NUM_THREADS="1"))
    dt = time.time() - t0
    with open(p + ".log") as f:
        txt = f.read()
    res = {}
    for m in re.finditer(r"^MEAS (\S+):(\S+):(\w+) (\S+)", txt, re.M):
        cell, tag, q, v = m.groups()
        try:
            val = float(v)
        except ValueError:
            raise tools.ToolError(f"{cell} {c.name} {tag}: measure {q} failed (no crossing); see {p}.log")
        res.setdefault(cell, {}).setdefault(tag, {})[q] = val
    out = {}
    for cell in cells:
        if cell not in res:
            raise tools.ToolError(f"{cell} {c.name}: ngspice printed no measures; see {p}.log")
        r = {"cell": cell, "corner": c.name, "vccd": c.vccd, "vddio": c.vddio, "t_s": dt, "loads": {}}
        for tag, m in res[cell].items():
            if tag == "dc":
                r.update(m)
            elif is_receiver(cell):
                r["loads"][tag] = m
            else:
                r["loads"][tag] = dict(m, ipeak_vddio_r=-m["iddio_r"], ipeak_vddio_f=-m["iddio_f"],
                                       ipeak_vssio_r=m["issio_r"], ipeak_vssio_f=m["issio_f"],
                                       energy_r=-m["qddio_r"] * c.vddio)
        if is_receiver(cell) and "vt_rise" not in r:
            raise tools.ToolError(f"{cell} {c.name}: no threshold measures; see {p}.log")
        with open(os.path.join(OUT, f"{cell}_{c.name}.json"), "w") as f:
            json.dump(r, f, indent=1, sort_keys=True)
        out[cell] = r
    return out


def rx_verdict(res):
    """(ok, [why]): Y follows PAD with the full core swing at every load, and
    both input thresholds lie inside 10-90 % of VDDIO."""
    why = []
    vc, vi = res["vccd"], res["vddio"]
    for tag, m in sorted(res["loads"].items()):
        if not (m["vlo0"] < 0.1 * vc and m["vhi"] > 0.9 * vc and m["vlo"] < 0.1 * vc):
            why.append(f"{tag}: Y levels {m['vlo0']:.3f} / {m['vhi']:.3f} / {m['vlo']:.3f} V")
        for q in ("tplh", "tphl"):
            if not (0 < m[q] < RX_THALF):
                why.append(f"{tag}: {q} {m[q] * 1e9:.2f} ns outside (0, {RX_THALF * 1e9:g} ns)")
    for q in ("vt_rise", "vt_fall"):
        if not (0.1 * vi < res[q] < 0.9 * vi):
            why.append(f"{q} {res[q]:.3f} V outside 10-90 % of VDDIO")
    return not why, why


def verdict(res):
    """(ok, [why]): PAD follows A with the full I/O swing at every load."""
    why = []
    vi = res["vddio"]
    for tag, m in sorted(res["loads"].items()):
        if not (m["vlo0"] < 0.1 * vi and m["vhi"] > 0.9 * vi and m["vlo"] < 0.1 * vi):
            why.append(f"{tag}: PAD levels {m['vlo0']:.3f} / {m['vhi']:.3f} / {m['vlo']:.3f} V "
                       f"(need < {0.1 * vi:.2f}, > {0.9 * vi:.2f}, < {0.1 * vi:.2f})")
        for q in ("tplh", "tphl"):
            if not (0 < m[q] < THALF):
                why.append(f"{tag}: {q} {m[q] * 1e9:.2f} ns outside (0, {THALF * 1e9:g} ns)")
    return not why, why


def is_receiver(cell):
    from . import slices
    return slices.load(cell)[2].kind == "receiver"


def run_all(cells, corners):
    """{cell: {corner: result}}: one session per corner, corners in parallel."""
    out = {c: {} for c in cells}
    if not cells or not corners:
        return out
    with ProcessPoolExecutor(max(1, min(len(corners), len(os.sched_getaffinity(0))))) as ex:
        for res in ex.map(run_corner, [cells] * len(corners), corners):
            for c, r in res.items():
                out[c][r["corner"]] = r
    return out


def judge(res):
    """The verdict of a driver or a receiver result."""
    return rx_verdict(res) if "vt_rise" in res else verdict(res)


def report(res, path=REPORT):
    L = ["# 3.3 V slices: post-extraction bench", "",
         "Generated by `python -m umbrellapad.hvbench` (all corners) on the Magic R+C-extracted netlist.",
         f"A: 0 -> VCCD -> 0, {TR * 1e12:g} ps edges, {THALF * 1e9:g} ns apart; PAD loaded by C; the kit's full",
         "ngspice library at each corner (`.options method=gear reltol=1e-5 trtol=1`).",
         "Delays from A at VCCD/2 to PAD at VDDIO/2; edges 10-90 % of VDDIO; peak currents of the VDDIO",
         "source (rising PAD) and of VSSIO (falling PAD).", "",
         "| cell | corner | C (pF) | tpLH (ns) | tpHL (ns) | tr (ns) | tf (ns) | PAD high (V) | PAD low (V) "
         "| peak I VDDIO rise (mA) | peak I VSSIO fall (mA) | E rise (pJ) | follows |",
         "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for cell in sorted(c for c in res if not is_receiver(c)):
        for cn in NAMES:
            r = res[cell].get(cn)
            if not r:
                continue
            ok, _ = verdict(r)
            for tag in sorted(r["loads"], key=lambda s: float(s[:-2])):
                m = r["loads"][tag]
                L.append(f"| {cell} | {cn} | {tag[:-2]} | {m['tplh'] * 1e9:.2f} | {m['tphl'] * 1e9:.2f} | "
                         f"{m['trise'] * 1e9:.2f} | {m['tfall'] * 1e9:.2f} | {m['vhi']:.3f} | {m['vlo']:.4f} | "
                         f"{m['ipeak_vddio_r'] * 1e3:.2f} | {m['ipeak_vssio_f'] * 1e3:.2f} | "
                         f"{m['energy_r'] * 1e12:.1f} | {'yes' if ok else '**no**'} |")
    rx = sorted(c for c in res if is_receiver(c))
    if rx:
        L += ["", "## Level-shifting receivers", "",
              f"PAD: 0 -> VDDIO -> 0 with {RX_TR * 1e9:g} ns edges; Y loaded by N minimum core inverters (INV1 on VCCD).",
              "Delays from PAD at VDDIO/2 to Y at VCCD/2; thresholds: PAD voltage when Y crosses VCCD/2 in a",
              f"DC sweep of PAD up and then down ({RX_DV * 1e3:g} mV steps, 10 minimum inverters).", "",
              "| cell | corner | N | tpLH (ns) | tpHL (ns) | tr (ns) | tf (ns) | Y high (V) | Y low (V) "
              "| Vt rise (V) | Vt fall (V) | follows |", "|---|---|---|---|---|---|---|---|---|---|---|---|"]
        for cell in rx:
            for cn in NAMES:
                r = res[cell].get(cn)
                if not r:
                    continue
                ok, _ = rx_verdict(r)
                for tag in sorted(r["loads"], key=lambda s: int(s[:-3])):
                    m = r["loads"][tag]
                    L.append(f"| {cell} | {cn} | {tag[:-3]} | {m['tplh'] * 1e9:.3f} | {m['tphl'] * 1e9:.3f} | "
                             f"{m['trise'] * 1e9:.3f} | {m['tfall'] * 1e9:.3f} | {m['vhi']:.3f} | {m['vlo']:.4f} | "
                             f"{r['vt_rise']:.3f} | {r['vt_fall']:.3f} | {'yes' if ok else '**no**'} |")
    L.append("")
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path + ".tmp", "w") as f:
        f.write("\n".join(L) + "\n")
    os.replace(path + ".tmp", path)
    return path


# the technique's pairs: (asymmetric cell, its slow edge) against the symmetric driver
PROOF = (("umb_hv_drv_sf_x1", "f"), ("umb_hv_drv_sr_x1", "r"))
SYM = "umb_hv_drv_sym_x1"
GROUP = "hv"


def figure_rows(res):
    """Rows of the figures list from a bench result {cell: {corner: result}}.
    A row is met only where every one of the five corners was measured and holds."""
    rows = []
    measured = sorted({cn for c in res for cn in res[c]}, key=NAMES.index)
    every = set(measured) == set(NAMES)
    at = f"at {', '.join(measured)}" + ("" if every else f" only ({len(measured)} of {len(NAMES)} corners)")
    drv = [c for c in res if not is_receiver(c)]
    rx = [c for c in res if is_receiver(c)]
    if drv:
        bad = [f"{c} {cn}" for c in drv for cn, r in res[c].items() if not verdict(r)[0]]
        n = sum(len(r["loads"]) for c in drv for r in res[c].values())
        rows.append(dict(id="hv_drivers_follow", figure="3.3 V drivers: PAD follows A with the full I/O swing at "
                         "5, 10 and 25 pF (post-extraction)", target="every corner and load",
                         value=f"{n - len(bad)} of {n} corner x load points {at}", met=every and not bad,
                         worst=", ".join(bad)))
    if rx:
        bad = [f"{c} {cn}" for c in rx for cn, r in res[c].items() if not rx_verdict(r)[0]]
        lo = min(min(r["vt_rise"], r["vt_fall"]) / r["vddio"] for c in rx for r in res[c].values())
        hi = max(max(r["vt_rise"], r["vt_fall"]) / r["vddio"] for c in rx for r in res[c].values())
        rows.append(dict(id="hv_receivers", figure="3.3 V level-shifting receivers: Y follows PAD with the core "
                         "swing behind 10/100/1000 core inverters; thresholds inside 10-90 % of VDDIO",
                         target="every corner", value=f"thresholds {lo * 100:.1f}-{hi * 100:.1f} % of VDDIO {at}",
                         met=every and not bad, worst=", ".join(bad)))
        vt = [(min(r["vt_rise"], r["vt_fall"]), f"{c} {cn}") for c in rx for cn, r in res[c].items()]
        vh = [(max(r["vt_rise"], r["vt_fall"]), f"{c} {cn}") for c in rx for cn, r in res[c].items()]
        lo, hi = min(vt), max(vh)
        rows.append(dict(id="hv_receiver_lvcmos33", figure="3.3 V receivers: input thresholds inside the LVCMOS "
                         "3.3 V input levels (VIL 0.8 V, VIH 2.0 V)", target="0.8 V < Vt < 2.0 V at every corner",
                         value=f"{lo[0]:.3f}-{hi[0]:.3f} V {at}", met=every and lo[0] > 0.8 and hi[0] < 2.0,
                         worst=lo[1] if lo[0] <= 0.8 else (hi[1] if hi[0] >= 2.0 else "")))
    if SYM in res:
        for cell, slow in PROOF:
            if cell not in res:
                continue
            fast = "r" if slow == "f" else "f"
            ip = {"r": "ipeak_vddio_r", "f": "ipeak_vssio_f"}
            tp = {"r": "tplh", "f": "tphl"}
            pk, dl = [], []
            for cn in res[cell]:
                if cn not in res[SYM]:
                    continue
                for tag, m in res[cell][cn]["loads"].items():
                    s = res[SYM][cn]["loads"][tag]
                    pk.append((m[ip[slow]] / s[ip[slow]], f"{cn} {tag}"))
                    dl.append((m[tp[fast]] / s[tp[fast]], f"{cn} {tag}"))
            if not pk:
                continue
            wp, wd = max(pk), max(dl)
            edge = {"r": "rise", "f": "fall"}
            rows.append(dict(id=f"hv_proof_peak_{cell}", figure=f"{cell}: slow-edge ({edge[slow]}) peak supply "
                             f"current / symmetric driver's", target="< 1 at every corner and load",
                             value=f"worst {wp[0]:.3f} {at}", met=every and wp[0] < 1, worst=wp[1]))
            rows.append(dict(id=f"hv_proof_fast_{cell}", figure=f"{cell}: fast-edge ({edge[fast]}) delay / "
                             f"symmetric driver's", target="<= 1 at every corner and load",
                             value=f"worst {wd[0]:.3f} {at}", met=every and wd[0] <= 1, worst=wd[1]))
    return rows


def write_figures(res):
    from . import figures
    return figures.write(GROUP, figure_rows(res))


def _register():
    from . import figures
    figures.register(GROUP, "make check (tt, ss) / make hv (every corner)")


_register()


def main(argv=None):
    from . import slices
    ap = argparse.ArgumentParser(prog="umbrellapad.hvbench")
    ap.add_argument("--corners", default="all")
    ap.add_argument("cells", nargs="*")
    a = ap.parse_args(argv)
    corners = list(ALL) if a.corners == "all" else [get(n.strip()) for n in a.corners.split(",") if n.strip()]
    cells = a.cells or slices.hv_driver_names()
    t0 = time.time()
    res = run_all(cells, corners)
    fails = 0
    for c in cells:
        for k in corners:
            r = res[c][k.name]
            ok, why = judge(r)
            fails += not ok
            print(f"[hv] {c} {k.name}: " + ("follows its input, full swing at " + ", ".join(sorted(r["loads"]))
                                            if ok else "; ".join(why)) + f"  ({r['t_s']:.1f} s)", flush=True)
    if set(k.name for k in corners) == set(NAMES):
        print(f"[hv] report: {os.path.relpath(report(res), ROOT)}")
    print(f"[hv] figures: {os.path.relpath(write_figures(res), ROOT)}")
    print(f"[hv] {len(cells)} cells x {len(corners)} corners in {time.time() - t0:.1f} s")
    return 1 if fails else 0


if __name__ == "__main__":
    sys.exit(main())
