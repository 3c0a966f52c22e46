"""The kit's sky130_fd_io__top_gpiov2 output path in a bench of ours (a reference
for umbrellapad.kitref).

The pad netlist (libs.ref/sky130_fd_io/spice, read where it lies) holds ESD and
5 V-class devices the combined library does not model, so it runs on the kit's
full ngspice library (libs.tech/ngspice/sky130.lib.spice, the corner's process
section; 85-120 s to load on this machine).  One libngspice session in a process of its
own: the pad is parsed once, loads and supplies change with `alter`, and every
transient starts from its own operating point.

Mode: DM = 110 (strong push-pull), OE_N = 0, SLOW = 0 (fast slew), hold off,
pad enabled (GPIO_TIES).  OUT is driven from 1.8 V logic with the proof's input
(100 ps 10-90 %), PAD drives C = N x C_in(INV1) (inverters would see the 3.3 V
swing on their 1.8 V gates).

Steps: as the characterization (gear, reltol 1e-5, truncation-error control),
trtol TRTOL (see ACCURACY), the step capped only at W / TMAX_DIV.  A vector is
accepted when PAD is within SETTLE of its rail before the rising input, at the
end of the high half and at the end; otherwise the window W is doubled (up to
MAX_TRIES), then it is an error naming cell, corner and vector.  Every measure
failure is an error (umbrellapad.char.measure), never a number."""

import numpy as np

from . import corners as C
from .char.grids import PROOF_TR
from .char.measure import Ctx, cross, integ, peak, value_at, median_step
from .kitnet import GPIO, IO_SPICE, subckts

VCCD = 1.8                      # core logic (OUT, DM, OE_N ... are VCCD-domain)
VDDIO_RUNS = (3.3, 1.8)         # native supply first; 1.8 V = our drivers' swing
# trtol 3 as the pad drivers' grid (umbrellapad.char.grids.OPTIONS["pad_out"]):
# the pad's edges are slow (ns) and its nodes heavy.  `make kitref` re-runs
# VDDIO 3.3 V, N = 100 with the step capped at a tenth of the step taken on the
# edges and stops unless delays are within 1 %, transitions and peaks within 2 %
# (measured: 0.01 %, 0.06 %, 0.04 %; trtol 1 takes 1.5x the points).
TRTOL = 3
# The pad on ngspice's default sparse solver, not KLU: with `.options klu` the operating
# point (the transient op below) took more than 750 s at the typical corner and did
# not finish, against 14-18 s without it (measured, cut model set, tt_025C_1v80).
OPTIONS = f".options method=gear reltol=1e-5 trtol={TRTOL}"
# The operating point: ngspice's gmin stepping and source stepping both fail on
# the pad and it falls back to its transient op, which converges; going straight
# to it gives the same point in 9 s instead of 32 s (measured, typical corner).
OP_OPTIONS = ".options noopiter gminsteps=0 srcsteps=0"
SETTLE = 0.01                   # PAD within 1 % of VDDIO of its rail
# The pad's supplies keep drawing after PAD has settled (VDDIO: about 0.6 mA for
# some 6 ns after the falling edge, then a tail of microamps over tens of ns
# against a DC current of nanoamps, typical corner): an edge's energy counts the
# charge over the window, and the window is accepted when its second half adds
# at most ENERGY_SETTLE to each edge's energy.
ENERGY_SETTLE = 0.02
TMAX_DIV = 25                   # step cap: W / TMAX_DIV
MAX_TRIES = 4
W_FIRST = 20e-9                 # first window of a supply; a heavier load starts from the last one
T1 = 0.5e-9                     # rising input starts here

GPIO_TIES = {
    # pin: (net, why)
    "DM[2]": ("vccd", "DM = 110: strong pull-up and strong pull-down (push-pull)"),
    "DM[1]": ("vccd", ""), "DM[0]": ("0", ""),
    "OE_N": ("0", "output enabled"),
    "SLOW": ("0", "fast slew"),
    "HLD_H_N": ("hldh", "VDDIO high: hold latches transparent (no hold)"),
    "ENABLE_H": ("enh", "VDDIO high: pad enabled (not in power-up reset)"),
    "ENABLE_INP_H": ("0", "only matters with ENABLE_H low"),
    "ENABLE_VDDA_H": ("0", "analog mux off"), "ENABLE_VSWITCH_H": ("0", "analog mux off"),
    "ENABLE_VDDIO": ("vccd", "VCCD high (input buffer enable, buffer is disabled anyway)"),
    "INP_DIS": ("vccd", "input buffer disabled"),
    "IB_MODE_SEL": ("0", "input buffer mode (unused)"), "VTRIP_SEL": ("0", "(unused)"),
    "HLD_OVR": ("0", "no hold override"),
    "ANALOG_EN": ("0", "analog mux off"), "ANALOG_SEL": ("0", ""), "ANALOG_POL": ("0", ""),
    "OUT": ("out", "driven from 1.8 V logic, 100 ps ramp"), "PAD": ("pad", "load C"),
    "VCCD": ("vccd", ""), "VCCHIB": ("vcchib", ""), "VDDIO": ("vddio", ""),
    "VDDIO_Q": ("vddioq", ""), "VDDA": ("vdda", ""), "VSWITCH": ("vswitch", ""),
    "VSSIO": ("vssio", ""), "VSSD": ("vssd", ""), "VSSA": ("vssa", ""), "VSSIO_Q": ("vssioq", ""),
}
SUPPLY_PINS = {"VCCD", "VCCHIB", "VDDIO", "VDDIO_Q", "VDDA", "VSWITCH", "VSSIO", "VSSD", "VSSA", "VSSIO_Q"}
# positive supplies (source, node, level): all are metered for the energy
SUPPLIES = (("vvddio", "vddio", "vio"), ("vvddioq", "vddioq", "vio"), ("vvdda", "vdda", "vio"),
            ("vvswitch", "vswitch", "vio"), ("vvccd", "vccd", VCCD), ("vvcchib", "vcchib", VCCD))
GROUNDS = (("vvssio", "vssio"), ("vvssd", "vssd"), ("vvssa", "vssa"), ("vvssioq", "vssioq"))
VIO_SOURCES = [s for s, _, lvl in SUPPLIES if lvl == "vio"] + ["venh", "vhldh"]


def tag(vio, n):
    return f"v{vio:g}_proof{n}"


def level(lvl, vio, vccd=VCCD):
    """A supply's voltage: VDDIO-side ("vio") or VCCD-side."""
    return vio if lvl == "vio" else vccd


def ties(slow=0):
    """GPIO_TIES with the SLOW pin at 0 (fast slew) or VCCD (slow slew)."""
    t = dict(GPIO_TIES)
    if slow:
        t["SLOW"] = ("vccd", "slow slew")
    return t


MODELS = ("full", "cut")


def model_lines(corner, models="full"):
    """full: the kit's whole ngspice library section (85-120 s to load); cut: the
    same files cut to the devices the gpiov2 hierarchy instantiates
    (kitnet.gpio_model_lines; tests/test_kitref.py: the same numbers)."""
    if models not in MODELS:
        raise ValueError(f"unknown gpiov2 model set {models!r} ({', '.join(MODELS)})")
    if models == "cut":
        from .kitnet import gpio_model_lines
        return gpio_model_lines(corner)
    return C.full_lib_lines(corner)


def circuit(corner, vio=VDDIO_RUNS[0], options=OPTIONS, vccd=VCCD, slow=0, models="full"):
    pins = subckts(IO_SPICE)[GPIO][0]
    missing = [p for p in GPIO_TIES if p not in pins]
    if missing:
        raise ValueError(f"{IO_SPICE}: {GPIO} has no pin(s) {missing}")
    tie = ties(slow)
    conn = [tie.get(p, (p.lower().replace("[", "_").replace("]", ""), ""))[0] for p in pins]
    L = ([f"* gpiov2 output path {corner.name}"] + model_lines(corner, models)
         + [options, OP_OPTIONS, f".include {IO_SPICE}"])
    for s, node, lvl in SUPPLIES:
        L.append(f"{s} {node} 0 {level(lvl, vio, vccd)}")
    L += [f"{s} {node} 0 0" for s, node in GROUNDS]
    L += [f"venh enh 0 {vio}", f"vhldh hldh 0 {vio}", "vout out 0 PWL(0 0 1 0)",
          f"XG {' '.join(conn)} {GPIO}", "cl pad 0 1e-15", ".end"]
    return "\n".join(L) + "\n"


def set_supply(sess, vio):
    for s in VIO_SOURCES:
        sess.cmd(f"alter {s} dc = {vio:.6g}")


def dc_currents(sess, ctx, level):
    """{supply: DC current drawn (A)} with OUT held at `level` (operating point)."""
    sess.cmd(f"alter @vout[pwl] = [ 0 {level:.6g} 1 {level:.6g} ]")
    sess.op(ctx.vector)
    out = {s: ctx.finite(f"idc_{s}", -float(sess.vec(f"{s}#branch")[0])) for s, _, _ in SUPPLIES}
    sess.clear()
    return out


def run_vector(sess, corner, ctx, vio, c, W, dc, fine_tmax=None, energy_settle=True, vccd=VCCD):
    """Rise then fall of PAD in windows of W; returns (measures, settled).
    dc = {"lo": {supply: A}, "hi": {...}}: the DC currents with OUT low / high."""
    t1, ramp = T1, PROOF_TR / 0.8
    t2, tstop = t1 + W, t1 + 2 * W
    sess.cmd("alter @vout[pwl] = [ " + " ".join(f"{t:.12g} {v:.12g}" for t, v in (
        (0, 0), (t1, 0), (t1 + ramp, vccd), (t2, vccd), (t2 + ramp, 0), (tstop, 0))) + " ]")
    sess.cmd(f"alter cl c={c:.9g}")
    sess.tran(tstop / 1000, tstop, fine_tmax or W / TMAX_DIV, ctx.vector)
    t, vo, vp = sess.vec("time"), sess.vec("v(out)"), sess.vec("v(pad)")
    cur = {s: sess.vec(f"{s}#branch") for s, _, _ in SUPPLIES}
    iss = sess.vec("vvssio#branch")
    sess.clear()
    tol = SETTLE * vio
    v1 = value_at(ctx, "v_before", t, vp, t1)
    v2 = value_at(ctx, "v_high", t, vp, t2)
    v3 = value_at(ctx, "v_end", t, vp, tstop)
    if not settled(v1, 0.0, vio):
        ctx.fail("v_before", f"PAD at {v1:.4g} V before the rising input (not within {SETTLE:.0%} of 0)")
    if not (settled(v2, vio, vio) and settled(v3, 0.0, vio)):
        return dict(v_high=v2, v_end=v3, why="PAD"), False
    h = vio / 2
    a_r = cross(ctx, "out_rise", t, vo, vccd / 2, "rise", t1)
    a_f = cross(ctx, "out_fall", t, vo, vccd / 2, "fall", t2)
    m = {"tplh": cross(ctx, "tplh", t, vp, h, "rise", t1, t2) - a_r,
         "tphl": cross(ctx, "tphl", t, vp, h, "fall", t2, tstop) - a_f}
    r10 = cross(ctx, "trise", t, vp, 0.1 * vio, "rise", t1, t2)
    r90 = cross(ctx, "trise", t, vp, 0.9 * vio, "rise", r10, t2)
    f90 = cross(ctx, "tfall", t, vp, 0.9 * vio, "fall", t2, tstop)
    f10 = cross(ctx, "tfall", t, vp, 0.1 * vio, "fall", f90, tstop)
    m["trise"], m["tfall"] = r90 - r10, f10 - f90
    levels = {s: level(lvl, vio, vccd) for s, _, lvl in SUPPLIES}
    for e, (a, b), state in (("r", (t1, t2), "hi"), ("f", (t2, tstop), "lo")):
        m[f"ipk_vdd_{e}"] = peak(ctx, f"ipk_vdd_{e}", t, cur["vvddio"], a, b, -1.0)
        m[f"ipk_vss_{e}"] = peak(ctx, f"ipk_vss_{e}", t, iss, a, b, 1.0)
        # energy of the edge: charge drawn from each positive supply over the window
        # above its DC current in the state the edge leads to, x its voltage; the
        # same over the window's first half tells whether the edge has died out
        full = half = 0.0
        for s, lvl in levels.items():
            q = -integ(ctx, f"q_{s}_{e}", t, cur[s], a, b)
            qh = -integ(ctx, f"q_{s}_{e}", t, cur[s], a, a + W / 2)
            m[f"q_{s}_{e}"] = q
            full += (q - dc[state][s] * W) * lvl
            half += (qh - dc[state][s] * W / 2) * lvl
            if s == "vvddio":
                m[f"energy_io_{e}"] = (q - dc[state][s] * W) * lvl
        m[f"energy_{e}"], m[f"energy_half_{e}"] = full, half
    if energy_settle:
        late = energy_late(m)
        if not energy_settled(late):
            return dict(late=late, why="energy"), False
    for e, (a, b, rail) in (("r", (a_r, t2, vio)), ("f", (a_f, tstop, 0.0))):
        i0, i1 = t.searchsorted(a), t.searchsorted(b)
        off = np.nonzero(np.abs(vp[i0:i1] - rail) > tol)[0]
        m[f"settle_{e}"] = float((t[i0 + off[-1] + 1] if len(off) else t[i0]) - a)
    m.update(W=W, npts=int(len(t)), step_r=median_step(t, r10, r90), step_f=median_step(t, f90, f10))
    for k, x in m.items():
        ctx.finite(k, x)
    return m, True


def settled(v, rail, vio):
    """The settle test: PAD within SETTLE of VDDIO of its rail."""
    return abs(v - rail) <= SETTLE * vio


def energy_late(m):
    """What the window's second half adds to an edge's energy, relative (the larger
    edge); the window has settled when it is at most ENERGY_SETTLE."""
    return max(abs(m[f"energy_{e}"] - m[f"energy_half_{e}"]) / abs(m[f"energy_{e}"]) for e in "rf")


def energy_settled(late):
    return late <= ENERGY_SETTLE


def figures(m):
    f = dict(m)
    for e in ("r", "f"):
        f[f"ipeak_{e}"] = max(m[f"ipk_vdd_{e}"], m[f"ipk_vss_{e}"])
    return f


def run(corner_name, cin, loads, vios=VDDIO_RUNS, accuracy=None, log=print, sess=None, vccd=VCCD, slow=0,
        w_first=W_FIRST, max_tries=MAX_TRIES, models="full"):
    """Worker (its own process): {tag: measures} for every supply in `vios` and
    load N in `loads` (C = N x cin).  accuracy = (vio, n): re-run that vector with
    the step capped at a tenth of the step taken on its edges -> out['accuracy'].
    vccd: the core supply (OUT's swing, the VCCD-side controls); slow: SLOW = 0 / 1;
    w_first: the first window; max_tries: how many windows (each twice the last)."""
    import time
    from .char.ngspice import Session
    corner = C.get(corner_name)
    sess = sess or Session.get()
    t0 = time.time()
    sess.load(circuit(corner, vios[0], vccd=vccd, slow=slow, models=models), f"{GPIO} {corner.name} SLOW={slow}")
    log(f"[kitref gpiov2] {corner.name} SLOW={slow}: pad netlist and {models} ngspice library loaded in "
        f"{time.time() - t0:.1f} s")
    out = {}
    k, total = 0, len(vios) * len(loads)
    try:
        dcs = {}
        for vio in vios:
            set_supply(sess, vio)
            ctx = Ctx(GPIO, corner.name, f"v{vio:g}_dc")
            dcs[vio] = dc = {"lo": dc_currents(sess, ctx, 0.0), "hi": dc_currents(sess, ctx, vccd)}
            out[f"v{vio:g}_dc"] = dc
            W = w_first
            for n in loads:
                k += 1
                tb = time.time()
                ctx = Ctx(GPIO, corner.name, tag(vio, n))
                for _ in range(max_tries):
                    m, ok = run_vector(sess, corner, ctx, vio, cin * n, W, dc, vccd=vccd)
                    if ok:
                        break
                    log(f"[kitref gpiov2] {corner.name} SLOW={slow} {tag(vio, n)}: not settled in a {W * 1e9:.3g} ns window "
                        + (f"(PAD {m['v_high']:.4g} V high, {m['v_end']:.4g} V end)" if m["why"] == "PAD" else
                           f"(the window's second half adds {m['late']:.1%} to an edge's energy)")
                        + ": doubled")
                    W *= 2
                else:
                    ctx.fail("settle", f"not settled after a {W / 2 * 1e9:.3g} ns window: " +
                             (f"PAD not within {SETTLE:.0%} of its rail (high {m['v_high']:.4g} V, end "
                              f"{m['v_end']:.4g} V)" if m["why"] == "PAD" else
                              f"the window's second half adds {m['late']:.1%} to an edge's energy "
                              f"(at most {ENERGY_SETTLE:.0%})"))
                m.update(vio=vio, n=n, c=cin * n)
                out[tag(vio, n)] = m          # the next (heavier) load starts from this window
                log(f"[kitref gpiov2 {k}/{total}] {corner.name} SLOW={slow} {tag(vio, n)}: W {W * 1e9:.3g} ns, {m['npts']} points, "
                    f"{time.time() - tb:.1f} s (elapsed {time.time() - t0:.1f} s)")
        if accuracy:
            vio, n = accuracy
            ref = out[tag(vio, n)]
            set_supply(sess, vio)
            tmax = min(ref["step_r"], ref["step_f"]) / 10
            # the fine run's window: the edges and their settling with a margin (the
            # flat rest of the accepted window costs a fine run most of its points)
            W = min(ref["W"], 1.5 * max(ref["settle_r"], ref["settle_f"]) + PROOF_TR / 0.8)
            tb = time.time()
            ctx = Ctx(GPIO, corner.name, tag(vio, n) + " (fine step)")
            # the energy is not compared (the window is shorter): delays, transitions, peaks
            m, ok = run_vector(sess, corner, ctx, vio, cin * n, W, dcs[vio], fine_tmax=tmax, energy_settle=False,
                               vccd=vccd)
            if not ok:
                ctx.fail("settle", f"fine-step run did not settle in its {W * 1e9:.3g} ns window")
            out["accuracy"] = dict(vector=tag(vio, n), tmax=tmax, fine=m, seconds=time.time() - tb)
            log(f"[kitref gpiov2] accuracy run {tag(vio, n)} (step <= {tmax * 1e12:.2g} ps, window "
                f"{W * 1e9:.3g} ns): {m['npts']} points, {time.time() - tb:.1f} s")
    finally:
        sess.unload()
    return out


def session(corner, cin, loads, vios=VDDIO_RUNS, accuracy=None, vccd=VCCD, slow=0, w_first=W_FIRST,
            max_tries=MAX_TRIES, models="full"):
    """run() in a process of its own (ngspice keeps global state)."""
    from concurrent.futures import ProcessPoolExecutor
    name = corner if isinstance(corner, str) else corner.name
    with ProcessPoolExecutor(1, max_tasks_per_child=1) as ex:
        return ex.submit(_run_flushed, name, cin, tuple(loads), tuple(vios), accuracy, vccd, slow, w_first,
                         max_tries, models).result()


def _run_flushed(name, cin, loads, vios, accuracy, vccd=VCCD, slow=0, w_first=W_FIRST, max_tries=MAX_TRIES,
                 models="full"):
    return run(name, cin, loads, vios, accuracy, log=lambda s: print(s, flush=True), vccd=vccd, slow=slow,
               w_first=w_first, max_tries=max_tries, models=models)
