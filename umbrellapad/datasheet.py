"""One-page datasheet per slice: cells/<cell>/<cell>_datasheet.md (committed,
figures from build/char) and a plot build/datasheets/<cell>.png of PAD voltage
and supply current for the three proof loads at tt (from a waveform session)."""
import json
import os

from . import ROOT, slices
from . import corners as C
from .char import grids
from .char.engine import load
from .char.benches.timing import figures as vfig

OUT = os.path.join(ROOT, "build", "datasheets")

FUNCTION = {
    "sym": "Symmetric 4-stage tapered output driver (INV stages, tapering factor 3).",
    "sf": "Slow-fall asymmetric tapered driver (INVD/INVU stages): fast rise, deliberately slow fall.",
    "sr": "Slow-rise asymmetric tapered driver (INVU/INVD stages): fast fall, deliberately slow rise.",
    "tsf": "Tri-state slow-fall asymmetric tapered driver: PAD = A when OE = 1, high impedance when OE = 0; "
           "the output stage is stacked with enable devices (nfet gated by OE on the PAD side, pfet gated by OEB on the VDD side).",
    "rx": "Plain input receiver: two inverters tapered by 3 from the pad to the core.",
    "rx_st": "Schmitt receiver: two inverters (x2, then tapered by 1.5) and a weak feedback inverter from Y back "
             "to the first stage's output (a ratioed latch the pad overdrives), so the input threshold moves up "
             "while Y is low and down while Y is high.",
    "rx_pu": "Input receiver with a weak pull-up: the plain receiver plus an always-on long-L pfet (gate on VSS) "
             "from VDD to PAD.  The pull option is chosen by the slice placed: `umb_rx` (none), `umb_rx_pu` (up), "
             "`umb_rx_pd` (down).",
    "rx_pd": "Input receiver with a weak pull-down: the plain receiver plus an always-on long-L nfet (gate on VDD) "
             "from PAD to VSS.  The pull option is chosen by the slice placed: `umb_rx` (none), `umb_rx_pu` (up), "
             "`umb_rx_pd` (down).",
}


def path(cell):
    return os.path.join(ROOT, "cells", cell, f"{cell}_datasheet.md")


def _emit(cell, L, write):
    """The datasheet's text; written to cells/<cell>/<cell>_datasheet.md when `write`."""
    txt = "\n".join(L) + "\n"
    if write:
        p = path(cell)
        os.makedirs(os.path.dirname(p), exist_ok=True)
        with open(p + ".tmp", "w") as fh:
            fh.write(txt)
        os.replace(p + ".tmp", p)
    return txt


def writers(hv_only=False):
    """[(cell, the function that writes its datasheet)], in `make datasheet` order:
    every cell whose datasheet is generated (from build/ and build/char)."""
    from . import iocells
    out = []
    if not hv_only:
        out += [(c, io_markdown) for c in iocells.names() if not iocells.is_hv(c)]
    out += [(c, hv_io_markdown) for c in iocells.hv_names()]
    if not hv_only:
        out += [(c, frame_markdown) for c in slices.frame_names() + slices.clamp_names()]
        out += [(c, markdown) for c in slices.driver_names()]
    out += [(c, hv_frame_markdown) for c in slices.hv_frame_names()]
    out += [(c, hv_clamp_markdown) for c in slices.hv_clamp_names()]
    out += [(c, hv_markdown) for c in slices.hv_driver_names()]
    return out


def text(cell, fn=None):
    """The datasheet of `cell` as `make datasheet` writes it (nothing written);
    fn: its writer from writers() (looked up when not given)."""
    fn = fn or dict(writers())[cell]
    return fn(cell, write=False)


def stale(cell, committed=None, fn=None):
    """The lines in which the committed datasheet (or the text `committed`) differs
    from a fresh generation: [] when it is current."""
    import difflib
    old = committed if committed is not None else (open(path(cell)).read() if os.path.exists(path(cell)) else "")
    new = text(cell, fn)
    return [ln for ln in difflib.unified_diff(old.splitlines(), new.splitlines(), "committed", "regenerated",
                                              n=0, lineterm="") if ln[:1] in "+-" and ln[:3] not in ("---", "+++")]


def _wave_worker(cells):
    from .char.ngspice import Session
    from .char.benches import timing
    import numpy as np
    sess = Session.get()
    corner = C.TYPICAL
    for cell in cells:
        res = load(cell, corner.name)["timing"]
        vecs = [(f"proof{n}", grids.PROOF_TR, n, 0.0, res[f"proof{n}"]["W"])
                for n in grids.proof_loads(slices.load(cell)[2].kind)]
        w = timing.waveforms(sess, cell, corner, vecs)
        np.savez_compressed(os.path.join(OUT, f"wave_{cell}.npz"),
                            **{f"{k}_{q}": a for k, (t, v, i) in w.items() for q, a in (("t", t), ("v", v), ("i", i))})
    return len(cells)


def waveforms(cells):
    """The proof vectors' waveforms at the typical corner (one session per core)."""
    from concurrent.futures import ProcessPoolExecutor
    os.makedirs(OUT, exist_ok=True)
    jobs = max(1, min(len(cells), len(os.sched_getaffinity(0))))
    with ProcessPoolExecutor(jobs, max_tasks_per_child=1) as ex:
        list(ex.map(_wave_worker, [cells[k::jobs] for k in range(jobs)]))


def plot(cell):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np
    d = np.load(os.path.join(OUT, f"wave_{cell}.npz"))
    fig, ax = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True, dpi=90)
    tmax = 0
    for n in grids.proof_loads(slices.load(cell)[2].kind):
        t = d[f"proof{n}_t"] * 1e9
        tmax = max(tmax, t[-1])
        ax[0].plot(t, d[f"proof{n}_v"], label=f"N={n}")
        ax[1].plot(t, d[f"proof{n}_i"] * 1e3, label=f"N={n}")
    ax[0].set_ylabel("V(out) [V]")
    ax[1].set_ylabel("-I(VDD) [mA]")
    ax[1].set_xlabel("time [ns]")
    ax[0].legend(fontsize=7)
    ax[0].set_title(f"{cell}, {C.TYPICAL.name}, 100 ps input, N minimum-inverter loads", fontsize=9)
    for a in ax:
        a.grid(alpha=0.3)
        a.set_xlim(0, tmax)
    fig.tight_layout()
    os.makedirs(OUT, exist_ok=True)
    fig.savefig(os.path.join(OUT, f"{cell}.png"))
    plt.close(fig)


def markdown(cell, write=True):
    from . import slices, lef
    sz = slices.load(cell)[2]
    parts = cell.split("_")
    kind = parts[2] if parts[1] == "drv" else "_".join(parts[1:])
    info = json.load(open(os.path.join(ROOT, "build", "cells", cell, "layout.json")))
    ip, op = sz.pins["in"], sz.pins["out"]
    func = f"{op} = {ip}" + (f" when {sz.pins['en']} = 1, else Z" if sz.kind == "tristate" else "")
    L = [f"# {cell}", "", FUNCTION.get(kind, ""), f"{func}.  Generated by `make datasheet` from our own runs; "
         "plot: `build/datasheets/" + cell + ".png`.", "",
         "| pin | direction | layer | where |", "|---|---|---|---|"]
    dirs = {k: v.lower() for k, v in sz.directions().items()}
    dirs.update(VDD="power", VSS="ground")
    for layer, r, name in info["pins"]:
        if name in ("VDD", "VSS") and layer == "met3":
            where = "met3 strap, full width"
        else:
            where = "core side (y = 0)" if r[1] == 0 else "pad side (top edge)"
        L.append(f"| {name} | {dirs[name]} | {layer} | {where} |")
    L += ["", f"Size: {info['width'] / 1000:g} x {info['height'] / 1000:g} um, CLASS {lef.pad_class(cell)}; abuts on the met3 straps.",
          "", "Stages (W/L in um, total over fingers):", "",
          "| stage | kind | nfet W/L | pfet W/L | fingers |", "|---|---|---|---|---|"]
    for i, (d, p) in enumerate(zip(info["sizing"], info["placement"])):
        L.append(f"| {i + 1} | {d['kind']} | {d['n']['W'] / 1000:g}/{d['n']['L'] / 1000:g} | "
                 f"{d['p']['W'] / 1000:g}/{d['p']['L'] / 1000:g} | {p['nf']} |")
    L += ["", "Post-extraction figures at every Liberty corner, 100 ps input, load of 100 minimum inverters:", "",
          "| corner | tpLH (ps) | tpHL (ps) | tr (ps) | tf (ps) | tf/tr | peak I rise (mA) | peak I fall (mA) | "
          "E rise (pJ) | E fall (pJ) | C(A) (fF) | leakage (nW) |",
          "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for k in C.ALL:
        res = load(cell, k.name)["timing"]
        corner = k.name
        f = vfig(res["proof100"], k.vdd)
        leak = (res["dc"]["leak_lo"] + res["dc"]["leak_hi"]) / 2 * k.vdd * 1e9
        L.append(f"| {corner} | {f['tplh'] * 1e12:.1f} | {f['tphl'] * 1e12:.1f} | {f['trise'] * 1e12:.1f} | "
                 f"{f['tfall'] * 1e12:.1f} | {f['tf_tr']:.2f} | {f['ipeak_r'] * 1e3:.2f} | {f['ipeak_f'] * 1e3:.2f} | "
                 f"{f['energy_r'] * 1e12:.3f} | {f['energy_f'] * 1e12:.3f} | {max(f['cin_r'], f['cin_f']) * 1e15:.2f} | "
                 f"{leak:.2f} |")
    if sz.kind in ("tapered", "tristate"):
        L += board_tables(cell)
    if sz.kind == "tristate":
        from .char.benches.tristate import enable_tables
        E = grids.ENABLE
        L += ["", f"Enable arcs OE -> PAD at OE transition {E['tr'][1] * 1e9:g} ns (enable: load {E['c'][1] * 1e12:g} pF, "
              "from Z held by a 10 kohm pull to the opposite rail; disable: the driver's PAD current into a "
              "VDD/2 source falling to 10 % of its enabled value):", "",
              "| corner | Z -> 1 (ps) | Z -> 0 (ps) | 1 -> Z (ps) | 0 -> Z (ps) |", "|---|---|---|---|---|"]
        for k in C.ALL:
            t = enable_tables(load(cell, k.name)["enable"])
            L.append(f"| {k.name} | {t[('en', 'r')][1][1] * 1e12:.1f} | {t[('en', 'f')][1][1] * 1e12:.1f} | "
                     f"{t[('dis', 'f')][1] * 1e12:.1f} | {t[('dis', 'r')][1] * 1e12:.1f} |")
    if sz.kind == "receiver":
        from .char.benches import receiver
        L += ["", f"Input thresholds (Y crosses VDD/2 on a {receiver.RAMP * 1e6:g} us triangle at PAD), pull current "
              "(DC, PAD at the opposite rail) and a floating PAD (1 pF, from VDD/2, after "
              f"{receiver.FLOAT_T * 1e6:g} us), post-extraction:", "",
              "| corner | rising threshold (V) | falling threshold (V) | hysteresis (mV) | I at PAD = 0 V (uA) | "
              "I at PAD = VDD (uA) | floating PAD (V) |", "|---|---|---|---|---|---|---|"]
        for k in C.ALL:
            corner = k.name
            m = load(cell, corner)["receiver"]
            if True:
                L.append(f"| {corner} | {m['vt_rise']:.3f} | {m['vt_fall']:.3f} | {m['hysteresis'] * 1e3:.0f} | "
                         f"{m['i_pad_at_0'] * 1e6:.3f} | {m['i_pad_at_vdd'] * 1e6:.3f} | {m['vfloat']:.3f} |")
    if kind in ("sym", "sf", "sr"):
        x = cell.rsplit("_x", 1)[1]
        L += ["", f"Simultaneous switching (banks of 8 and 16 of this slice, through a package, every corner): "
              f"`reports/ssn.md`; rails and quiet pins, sym vs sf vs sr: `build/ssn/ssn_x{x}.png` "
              "(`make ssn`)."]
    L += ["", "Views: `" + cell + ".lef`, `" + cell + ".v`, `lib/umbrellapad__<corner>.lib`; "
          "layout `build/cells/" + cell + "/" + cell + ".mag`.  No ESD rating is claimed."]
    return _emit(cell, L, write)


def _devices_of(cell):
    """The kit devices of a cell: its hand CDL, or its parts' for a pad cell."""
    from . import iocells, kitlimits
    if iocells.is_io(cell):
        parts = iocells.load_spec(cell).get("parts", [])
        return kitlimits.devices([os.path.join(slices.cell_dir(p), f"{p}.cdl") for p in parts])
    return kitlimits.devices([os.path.join(slices.cell_dir(cell), f"{cell}.cdl")])


def _pins_of(cell):
    """{signal pin: direction} of a slice or pad cell."""
    from . import iocells
    sup = {"VDD", "VSS", "VCCD", "VSSD", "VDDIO", "VSSIO"}
    if iocells.is_io(cell):
        d = iocells.directions(cell) if iocells.kind(cell) == "signal" else {}
    else:
        d = slices.load(cell)[2].directions()
    return {p: v.lower() for p, v in d.items() if p not in sup}


def _num(x):
    return f"{x:.4f}".rstrip("0").rstrip(".")


def ratings(cell):
    """The datasheet's ratings: the characterized operating range (the library's
    Liberty corners) and the absolute maximum ratings as the kit states them for the
    cell's devices, supplies and pins, each with the kit file it is read from
    (umbrellapad.kitlimits); a limit the kit does not state is said to be not stated."""
    from . import iocells, kitlimits as K
    hv = iocells.is_hv(cell) if iocells.is_io(cell) else slices.is_hv(cell)
    if hv:
        ks = C.HV
        op = (f"VCCD {min(k.vdd for k in ks):.2f}-{max(k.vdd for k in ks):.2f} V, VDDIO "
              f"{min(k.vddio for k in ks):.2f}-{max(k.vddio for k in ks):.2f} V")
        libs = "lib/umbrellapad_hv__<corner>.lib"
        rails = [("VCCD", "core"), ("VDDIO", "io")]
    else:
        ks = C.ALL
        op = f"VDD {min(k.vdd for k in ks):.2f}-{max(k.vdd for k in ks):.2f} V"
        libs = "lib/umbrellapad__<corner>.lib"
        rails = [("VDD", "core")]
    t0, t1 = min(k.temp for k in ks), max(k.temp for k in ks)
    L = ["", "Ratings (no ESD rating is claimed):", "",
         f"- Operating range: {op}, junction temperature {t0:g} to {t1:g} C: the range the library is characterized "
         f"over (its Liberty corners, {libs}); outside it nothing here is characterized.",
         "- Absolute maximum ratings: this library claims only what the kit states, read from the kit's own files "
         "(paths below $PDK_ROOT/sky130A, by `umbrellapad/kitlimits.py`): for the supplies and pins, the Liberty of "
         "the kit's own cells built of the same devices; for the devices, the kit's LVS deck and models.  Where the "
         "kit states no limit the row says so and none is claimed here.", "",
         "| what | the kit states | kit file |", "|---|---|---|"]
    pins = _pins_of(cell)
    for net, kind in rails:
        r = K.rail(kind)
        if r["vmax"] is None:
            L.append(f"| {net} | not stated | {K.rel(r['pattern'])} (no file) |")
            continue
        L.append(f"| {net} (supply) | no absolute maximum stated; the highest supply in the Liberty of {r['what']} "
                 f"({K.RAILS[kind]['devices']}): {_num(r['vmax'])} V | {K.rel(r['vmax_file'])} "
                 f"(voltage_map {K.RAILS[kind]['rail']}, the highest of {r['files']} files) |")
        side = [p for p in pins if (p == "PAD") == (kind == "io")] if hv else list(pins)
        for p in side:
            lo, hi = ("vimin", "vimax") if pins[p] == "input" else ("vomin", "vomax")
            a, b = r["pins"].get(lo), r["pins"].get(hi)
            if not (a and b):
                L.append(f"| {p} ({pins[p]}) | not stated ({lo} / {hi} in no file) | {K.rel(r['pattern'])} |")
                continue
            if a["frac"] is not None and b["frac"] is not None:
                rng = (f"{_num(a['frac'])} x {net} to {_num(b['frac'])} x {net} (at {_num(a['supply'])} V: "
                       f"{_num(a['value'])} to {_num(b['value'])} V)")
            else:
                rng = f"{_num(a['value'])} to {_num(b['value'])} V at {net} = {_num(a['supply'])} V"
            grp = "input_voltage" if lo == "vimin" else "output_voltage"
            L.append(f"| {p} ({pins[p]}) | {rng}: {lo} / {hi} of {r['what']} | {K.rel(a['file'])} ({grp} "
                     f"{K.RAILS[kind]['group']}; stated in {a['stated_in']} of {r['files']} files"
                     + (", the same fraction of the supply in each" if a["frac"] is not None else "") + ") |")
    soa_anywhere = []
    for dev in _devices_of(cell):
        desc, volts = K.device_class(dev)
        keys, soa_anywhere = K.soa(dev)
        bv, bvf = K.breakdown(dev)
        what = [f'device class "{desc}"' if volts else "no voltage class"]
        what.append(f"SOA limits: {', '.join(sorted(k + '_max' for k in keys))}" if keys else "no SOA limit")
        files = [K.rel(K.LVS_DECK)]
        if bv is not None:
            what.append(f"reverse breakdown in its model bv = {_num(bv)} V")
            files.append(K.rel(bvf))
        L.append(f"| {dev} | {'; '.join(what)} | {'; '.join(files)} |")
    if soa_anywhere:
        L += ["", "SOA: the kit states terminal-voltage limits (`<device>__vds_max`, `vgs_max`, `vbs_max`, ...) in "
              + " and ".join(f"`{K.rel(p)}`" for p in K.PARAMS if os.path.exists(p)) + " for "
              + ", ".join(soa_anywhere) + " only; for the devices above neither there nor in their model files "
              "(`libs.ref/sky130_fd_pr/spice/<device>__*.spice`).  A device class is the LVS deck's name for the "
              "device (its `Extracting ...` line), not a stated limit."]
    return L


def _lvl(v, vdd):
    """An output level, or 'not held' when the driver cannot hold PAD inside the rails."""
    return f"{v:.3f}" if 0.0 <= v <= vdd else "not held"


def _interp(xs, ys, x):
    k = max(j for j in range(len(xs) - 1) if xs[j] <= x) if x > xs[0] else 0
    k = min(k, len(xs) - 2)
    return ys[k] + (x - xs[k]) / (xs[k + 1] - xs[k]) * (ys[k + 1] - ys[k])


FMAX_SWING = 0.8          # a 10-90 % transition covers 0.8 of the swing


def fmax(tr, tf):
    """The maximum toggle rate (Hz): half a period holds one full output edge, the
    slower of the rising and falling 10-90 % transitions scaled to the full swing."""
    return 1.0 / (2 * max(tr, tf) / FMAX_SWING)


def fmax_note(grid, tr_in):
    """How f max is obtained (the datasheets say it under their tables)."""
    loads = ", ".join(f"{c * 1e12:g}" for c in grid["c"])
    return (f"f max: the toggle rate whose half period holds one full output edge, f max = {FMAX_SWING:g} / "
            f"(2 x max(tr, tf)), tr / tf the 10-90 % transitions at {tr_in * 1e9:g} ns input.  It is not measured "
            "by a toggling simulation: tr and tf are the characterization's Liberty-grid transitions (single edges "
            f"from a settled output; loads {loads} pF), interpolated linearly in load between grid loads (5 pF "
            "lies between 3 and 10 pF; 25 pF is a grid load).")


def board_tables(cell):
    """What a board designer reads first: output levels vs current, the current at
    the LVCMOS levels, PAD capacitance, maximum toggle rate into 5 and 25 pF,
    ratings and temperature range (every Liberty corner)."""
    from .char.benches import dcout
    g = grids.GRIDS["pad_out"]
    io = sorted(dcout.IOUT)
    L = ["", "DC output levels (PAD with a current source drawing IOH from / pushing IOL into it; "
         "'not held' where the driver cannot hold the level inside the rails at that current), the current "
         f"at the LVCMOS 1.8 V levels (PAD forced to VDD - {dcout.VLIMIT} V high, {dcout.VLIMIT} V low), "
         f"the output's small-signal C(PAD) (output low, {dcout.F_AC / 1e6:g} MHz) and the maximum toggle rate "
         "into 5 and 25 pF (f max, defined below the table):", "",
         "| corner | " + " | ".join(f"VOH @ {i * 1e3:g} mA (V)" for i in io) + " | "
         + " | ".join(f"VOL @ {i * 1e3:g} mA (V)" for i in io)
         + " | I @ VOH limit (mA) | I @ VOL limit (mA) | C(PAD) (pF) | f max 5 pF (MHz) | f max 25 pF (MHz) |",
         "|---|" + "---|" * (2 * len(io) + 5)]
    for k in C.ALL:
        b = load(cell, k.name)
        m = b["dcout"]

        def lvl(v):
            return _lvl(v, k.vdd)
        res = b["timing"]
        i = 1                      # the grid's 0.3 ns input transition
        fm = []
        for c in (5e-12, 25e-12):
            tr = _interp(g["c"], [res[f"lib{i}_{j}"]["trise"] for j in range(len(g["c"]))], c)
            tf = _interp(g["c"], [res[f"lib{i}_{j}"]["tfall"] for j in range(len(g["c"]))], c)
            fm.append(fmax(tr, tf) / 1e6)
        L.append(f"| {k.name} | " + " | ".join(lvl(m[f"voh_{x * 1e3:g}mA"]) for x in io) + " | "
                 + " | ".join(lvl(m[f"vol_{x * 1e3:g}mA"]) for x in io)
                 + f" | {m['i_voh_limit'] * 1e3:.2f} | {m['i_vol_limit'] * 1e3:.2f} | {m['c_pad'] * 1e12:.3f} | "
                 f"{fm[0]:.0f} | {fm[1]:.0f} |")
    L += ["", fmax_note(g, g["tr"][1])]
    return L + ratings(cell)


def frame_markdown(cell, write=True):
    from . import lef
    import tomllib
    info = json.load(open(os.path.join(ROOT, "build", "cells", cell, "layout.json")))
    if cell in slices.clamp_names():
        return clamp_markdown(cell, info, write)
    with open(os.path.join(slices.cell_dir(cell), "slice.toml"), "rb") as f:
        kind = tomllib.load(f)["slice"]["kind"]
    what = {"spacer": "Spacer: fills the ring between slices and carries the met3 VDD/VSS straps, "
                      "guard bands and n-well across.",
            "vdd": "VDD supply slice: the VDD met3 strap is brought to the pad edge on a met2 column.",
            "vss": "VSS supply slice: the VSS met3 strap is brought to the pad edge on a met2 column.",
            "corner": "Corner: the met3 VDD and VSS straps turn the corner between two ring rows."}[kind]
    L = [f"# {cell}", "", what, "No devices; no ESD rating is claimed.  Generated by `make datasheet`.", "",
         f"Size: {info['width'] / 1000:g} x {info['height'] / 1000:g} um, CLASS {lef.pad_class(cell)}.", "",
         "| pin | layer | rectangle (um) |", "|---|---|---|"]
    for layer, r, name in info["pins"]:
        L.append(f"| {name} | {layer} | {', '.join(f'{v / 1000:g}' for v in r)} |")
    L += ["", "Checks: Magic DRC, KLayout deck, alone, abutted and between spacers; no devices, so no LVS: the net check (VDD and VSS distinct, labels on their straps, straps continuous edge to edge, no device, no other net)."]
    return _emit(cell, L, write)


PADCLAMP_TEXT = {
    "umb_clamp_ggn": "Grounded-gate nfet pad clamp: a wide nfet from PAD to VSS, gate, source and body on VSS.  "
                     "Off between the rails; its drain-body junction (and channel) conducts when PAD goes below VSS.  "
                     "Above VDD it does not conduct in the kit's models (no snapback is modelled).",
    "umb_clamp_dio": "Dual-diode pad clamp: diode_pw2nd (n+ island in the substrate, VSS to PAD) and diode_pd2nw "
                     "(p+ island in the n-well, PAD to VDD) sharing their contact columns.",
    "umb_sres": "Secondary series-resistor stage: a kit poly resistor (res_generic_po) from PAD to PADI and a "
                "secondary grounded-gate nfet clamp on PADI.  Place it between a primary clamp and a receiver.",
}


def padclamp_markdown(cell, info, write=True):
    from . import lef
    from .char.benches import clamp
    d = {k.name: load(cell, k.name)["padclamp"] for k in C.ALL}
    sz = slices.load(cell)[2]
    L = [f"# {cell}", "", PADCLAMP_TEXT.get(cell, ""), "No ESD rating is claimed.", "",
         f"Size: {info['width'] / 1000:g} x {info['height'] / 1000:g} um, CLASS {lef.pad_class(cell)}; "
         f"pins {', '.join(sz.pin_list())} (PAD on the pad side" + (", PADI on the core side" if sz.kind == "sres" else "")
         + ", VDD / VSS met3 straps).", "", "Devices (um):", ""]
    if sz.ggn_dev:
        L.append(f"- grounded-gate nfet W/L {sz.ggn_dev['n']['W'] / 1000:g}/{sz.ggn_dev['n']['L'] / 1000:g}")
    if sz.diode_dev:
        for t, nm in (("n", "diode_pw2nd_05v5"), ("p", "diode_pd2nw_05v5")):
            if sz.diode_dev[t]["W"]:
                a, b = sz.diode_dev[t]["W"] / 1000, sz.diode_dev[t]["L"] / 1000
                L.append(f"- {nm}: {a:g} x {b:g} island, area {a * b:g} um^2, perimeter {2 * (a + b):g} um")
    if sz.res:
        L.append(f"- res_generic_po: body {sz.res['w'] / 1000:g} wide, {sz.res['l'] / 1000:g} long "
                 f"({sz.res['l'] / sz.res['w']:g} squares, drawn {clamp.r_nominal(cell):.0f} ohm at {clamp.SHEET} ohm/sq)")
    L += ["", f"Post-extraction at every Liberty corner; PAD through {clamp.RSRC:g} ohm; fast step 0 -> VDD + "
          f"{clamp.OVER:g} V then -> {clamp.UNDER:g} V in {clamp.FAST * 1e9:g} ns; currents into PAD; PAD capacitance "
          "at VDD/2:", "",
          "| corner | leak 0 V (nA) | leak VDD (nA) | I at -1 V (mA) | I at VDD + 1 V (mA) | fast: PAD max / min (V) | "
          "C(PAD) (fF) |" + (" R (ohm) | fast: PADI min (V) |" if sz.res else ""),
          "|---|---|---|---|---|---|---|" + ("---|---|" if sz.res else "")]
    for corner, m in d.items():
        L.append(f"| {corner} | {m['i_lk0'] * 1e9:.3f} | {m['i_lkv'] * 1e9:.3f} | {m['i_dcn'] * 1e3:.3f} | "
                 f"{m['i_dcp'] * 1e3:.3f} | {m['fast_vmax']:.3f} / {m['fast_vmin']:.3f} | {m['c_pad'] * 1e15:.1f} |"
                 + (f" {m['r_series']:.0f} | {m['fast_vimin']:.3f} |" if sz.res else ""))
    if sz.res:
        m = d[C.TYPICAL.name]
        L += ["", f"The kit's resistor spread at {C.TYPICAL.name}: R = {m['r_series_low']:.0f} ohm (low set), "
              f"{m['r_series']:.0f} (typical), {m['r_series_high']:.0f} (high set)."]
    return _emit(cell, L, write)


def clamp_markdown(cell, info, write=True):
    from . import lef
    from .char.benches import clamp
    if slices.load(cell)[2].kind != "rcclamp":
        return padclamp_markdown(cell, info, write)
    d = {k.name: load(cell, k.name)["clamp"] for k in C.ALL}
    L = [f"# {cell}", "", "RC-triggered VDD-VSS rail clamp: a C-R timer (pfet capacitor from VDD, long-L nfet "
         "resistor to VSS) and two inverters gate a 36 um nfet across the rails.  No ESD rating is claimed.", "",
         f"Size: {info['width'] / 1000:g} x {info['height'] / 1000:g} um, CLASS {lef.pad_class(cell)}; "
         "pins VDD, VSS (met3 straps).", "",
         "| stage | kind | nfet W/L | pfet W/L | fingers |", "|---|---|---|---|---|"]
    for i, (s, p) in enumerate(zip(info["sizing"], info["placement"])):
        L.append(f"| {i + 1} | {s['kind']} | {s['n']['W'] / 1000:g}/{s['n']['L'] / 1000:g} | "
                 f"{s['p']['W'] / 1000:g}/{s['p']['L'] / 1000:g} | {p['nf']} |")
    L += ["", f"Post-extraction, slow ramp 0 -> VDD in {clamp.SLOW * 1e6:g} us, fast ramp in {clamp.FAST * 1e9:g} ns:", "",
          "| corner | slow: peak I (uA) | fast: peak I (mA) | fast: gate max (V) | leakage at VDD (nA) |",
          "|---|---|---|---|---|"]
    for corner, m in d.items():
        if True:
            L.append(f"| {corner} | {m['slow_ipk'] * 1e6:.3f} | {m['fast_ipk'] * 1e3:.2f} | {m['fast_gmax']:.3f} | "
                     f"{m['leak'] * 1e9:.3f} |")
    return _emit(cell, L, write)


def io_markdown(cell, write=True):
    """A pad cell's datasheet: what it is made of, its pins and, from its parts'
    characterization at every Liberty corner (composed as its Liberty is), what a
    board designer reads first."""
    from . import iocells, lef
    from .char import ioliberty as IO
    spec = IO.spec(cell)
    info = json.load(open(os.path.join(ROOT, "build", "cells", cell, "layout.json")))
    k = spec["kind"]
    what = {"signal": "Placeable I/O: the parts below abutted under the library's bond pad; one PAD pin on met5 "
                      "over the passivation opening.",
            "supply": "Supply pad: the rail brought to the bond pad, with the RC rail clamp.",
            "bondpad": "Bond pad: met5 plate with the passivation opening (the kit's pad layer) and the via stack "
                       "down to a met2 landing.",
            }.get(k, "Pad-height ring part (no devices).")
    L = [f"# {cell}", "", what, "Generated by `make datasheet` from our own runs; no ESD rating is claimed.", "",
         f"Size: {info['width'] / 1000:g} x {info['height'] / 1000:g} um, CLASS {lef.pad_class(cell)}"
         + (f"; parts: {', '.join(spec['parts'])}." if spec.get("parts") else "."), ""]
    dirs = iocells.directions(cell) if k == "signal" else {}
    if k == "signal" and "A" in dirs:
        g = grids.GRIDS["pad_out"]
        L += ["A -> PAD at every Liberty corner (input 0.3 ns), composed from the driver's characterization with "
              "the pad cell's own PAD load C_x (its clamps' C(PAD) and the wiring the pad cell adds):", "",
              "| corner | C_x (pF) | tpLH / tpHL 5 pF (ns) | tpLH / tpHL 25 pF (ns) | tr / tf 25 pF (ns) | "
              "f max 5 pF (MHz) | f max 25 pF (MHz) | VOH @ 2 mA (V) | VOL @ 2 mA (V) |",
              "|---|---|---|---|---|---|---|---|---|"]
        for c in C.ALL:
            t = IO.output_tables(cell, c)
            dc = load(t["driver"], c.name)["dcout"]

            def at(q, cl):
                return _interp(g["c"], t[q][1], cl)
            fm = [fmax(at("trise", cl), at("tfall", cl)) / 1e6 for cl in (5e-12, 25e-12)]
            L.append(f"| {c.name} | {t['cx'] * 1e12:.3f} | {at('tplh', 5e-12) * 1e9:.3f} / {at('tphl', 5e-12) * 1e9:.3f} | "
                     f"{at('tplh', 25e-12) * 1e9:.3f} / {at('tphl', 25e-12) * 1e9:.3f} | "
                     f"{at('trise', 25e-12) * 1e9:.3f} / {at('tfall', 25e-12) * 1e9:.3f} | {fm[0]:.0f} | {fm[1]:.0f} | "
                     f"{_lvl(dc['voh_2mA'], c.vdd)} | {_lvl(dc['vol_2mA'], c.vdd)} |")
        L += ["", fmax_note(g, g["tr"][1]) + "  The loads are external (the pad cell's C_x comes on top).",
              "", f"More on the driver: `cells/{[p for p in spec['parts'] if p.startswith('umb_drv_')][0]}/"
              f"{[p for p in spec['parts'] if p.startswith('umb_drv_')][0]}_datasheet.md`; clamps: reports/clamp.md."]
    elif k == "signal":
        g = grids.GRIDS["core_out"]
        L += ["PAD -> Y at every Liberty corner (PAD transition 1 ns, Y load 20 fF), characterized on the pad cell's "
              "own R+C-extracted netlist (clamps, series stage and receiver), PAD capacitance:", "",
              "| corner | C(PAD) (pF) | tpLH / tpHL (ns) | tr / tf Y (ns) | thresholds rise / fall (V) |",
              "|---|---|---|---|---|"]
        for c in C.ALL:
            t = IO.input_tables(cell, c)
            m = t["rx_bench"]["receiver"]
            i, j = 2, 2
            L.append(f"| {c.name} | {t['cpad'] * 1e12:.3f} | {t['tplh'][i][j] * 1e9:.3f} / {t['tphl'][i][j] * 1e9:.3f} | "
                     f"{t['trise'][i][j] * 1e9:.3f} / {t['tfall'][i][j] * 1e9:.3f} | {m['vt_rise']:.3f} / "
                     f"{m['vt_fall']:.3f} |")
    elif k == "supply":
        L += ["Rail clamp: see `cells/umb_clamp_rc/umb_clamp_rc_datasheet.md` (slow / fast ramps, leakage at every "
              "corner)."]
    elif k == "bondpad":
        L += [f"PAD capacitance (plain C extraction of the plate and stack): "
              f"{IO.net_c(IO._rc(cell), 'PAD') * 1e12:.3f} pF."]
    if k in ("signal", "supply"):
        L += ratings(cell)
    return _emit(cell, L, write)


# ---------------------------------------------------------------- 3.3 V slices
_HV_DRV = {
    "sym": "3.3 V symmetric 4-stage tapered output driver (INV stages on thick oxide, tapering 3, drive x = {x}) "
           "behind a 1.8 -> 3.3 V level shifter (core inverter on VCCD, cross-coupled thick-oxide latch on VDDIO).",
    "sf": "3.3 V slow-fall asymmetric tapered driver (INVD/INVU stages on thick oxide, drive x = {x}): fast rise, "
          "deliberately slow fall; behind a 1.8 -> 3.3 V level shifter.",
    "sr": "3.3 V slow-rise asymmetric tapered driver (INVU/INVD stages on thick oxide, drive x = {x}): fast fall, "
          "deliberately slow rise; behind a 1.8 -> 3.3 V level shifter.",
}
HV_FUNCTION = {f"umb_hv_drv_{k}_x{x}": t.format(x=x) for k, t in _HV_DRV.items() for x in (1, 2, 4)}
HV_FUNCTION.update({
    "umb_hv_drv_tsf_x1": "3.3 V tri-state slow-fall asymmetric tapered driver (INVD/INVU stages on thick oxide, "
                         "drive x = 1): PAD = A when OE = 1, high impedance when OE = 0.  A and OE each pass a "
                         "1.8 -> 3.3 V level shifter; the output stage is stacked with enable devices (nfet gated "
                         "by the OE latch's output on the PAD side, pfet gated by a thick-oxide enable inverter on "
                         "the VDDIO side).",
    "umb_hv_rx": "Level-shifting receiver: a thick-oxide inverter on VDDIO takes the 3.3 V PAD (its threshold "
                 "sits inside the LVCMOS 3.3 V input levels), a thick-oxide inverter on VCCD shifts it down, two "
                 "core inverters drive the 1.8 V core (Y = PAD).",
    "umb_hv_rx_st": "Level-shifting Schmitt receiver: two thick-oxide inverters on VDDIO with a weak feedback "
                    "inverter (hysteresis), a thick-oxide inverter on VCCD shifts down, a core inverter drives "
                    "the 1.8 V core (Y = PAD).",
    "umb_hv_rx_pu": "Level-shifting receiver (as umb_hv_rx) with a weak pull-up: an always-on long-L thick-oxide "
                    "pfet from VDDIO to PAD; an open PAD reads high.",
    "umb_hv_rx_pd": "Level-shifting receiver (as umb_hv_rx) with a weak pull-down: an always-on long-L thick-oxide "
                    "nfet from PAD to VSSIO; an open PAD reads low.",
})


HV_CLAMP_TEXT = {
    "umb_hv_clamp_ggn": "3.3 V grounded-gate pad clamp: a wide thick-oxide nfet (nfet_g5v0d10v5) from PAD to VSSIO, "
                        "gate, source and body on VSSIO.  Off between the rails; its drain-body junction conducts "
                        "when PAD goes below VSSIO.  Above VDDIO it does not conduct in the kit's models (no snapback "
                        "is modelled), so it is held to the negative side only.",
    "umb_hv_clamp_dio": "3.3 V dual-diode pad clamp: an n+ island in the substrate (VSSIO to PAD) and a p+ island in "
                        "the VDDIO n-well (PAD to VDDIO) sharing their contact columns.  The io region lies under hvi "
                        "(the thick-oxide marker the VDDIO n-well takes), where the kit reads these islands as its "
                        "11 V diodes diode_pw2nd_11v0 / diode_pd2nw_11v0 (the kit's 05v5 diodes are the same islands "
                        "without hvi; its own gpiov2 pad uses the 11v0 ones).",
    "umb_hv_clamp_rc": "3.3 V RC-triggered VDDIO-VSSIO rail clamp, all thick oxide: a C-R timer (pfet capacitor from "
                       "VDDIO, long-L nfet resistor to VSSIO with its gate on VDDIO) and two inverters gate a wide "
                       "nfet across VDDIO and VSSIO.",
}


def hv_clamp_markdown(cell, write=True):
    """A 3.3 V clamp's datasheet: devices, pins, the clamp bench at every 3.3 V corner."""
    from . import lef
    from .char.benches import clamp
    info = json.load(open(os.path.join(ROOT, "build", "cells", cell, "layout.json")))
    sz = slices.load(cell)[2]
    rail = sz.kind == "rcclamp"
    L = [f"# {cell}", "", HV_CLAMP_TEXT.get(cell, ""), "No ESD rating is claimed.  Generated by `make datasheet`.",
         "", f"Size: {info['width'] / 1000:g} x {info['height'] / 1000:g} um (the 3.3 V slice), CLASS "
         f"{lef.pad_class(cell)}; pins {', '.join(sz.pin_list())} (" + ("PAD met2 on the pad side; " if not rail
                                                                       else "") + "VDDIO / VSSIO / VCCD / VSSD met3 "
         "straps; the devices sit in the io region between the VSSIO and VDDIO guard bands, under hvi).", ""]
    if rail:
        L += ["| stage | kind | nfet W/L | pfet W/L | fingers |", "|---|---|---|---|---|"]
        for i, (s_, p_) in enumerate(zip(info["sizing"], info["placement"])):
            L.append(f"| {i + 1} | {s_['kind']} | {s_['n']['W'] / 1000:g}/{s_['n']['L'] / 1000:g} | "
                     f"{s_['p']['W'] / 1000:g}/{s_['p']['L'] / 1000:g} | {p_['nf']} |")
        d = {k.name: load(cell, k.name)["clamp"] for k in C.HV}
        L += ["", f"Post-extraction at every 3.3 V corner: VDDIO 0 -> VDDIO in {clamp.SLOW * 1e6:g} us (a normal "
              f"power-up: the clamp must stay off) and in {clamp.FAST * 1e9:g} ns through 1 ohm (an ESD-like edge: "
              "it must turn on); on-time: the clamp gate above VDDIO / 2 after the fast ramp; leakage: DC current "
              "at VDDIO:", "",
              "| corner | slow: peak I (uA) | slow: gate max (V) | fast: peak I (mA) | fast: gate max (V) | "
              "fast: on-time (ns) | leakage at VDDIO (nA) |", "|---|---|---|---|---|---|---|"]
        for corner, m in d.items():
            L.append(f"| {corner} | {m['slow_ipk'] * 1e6:.3f} | {m['slow_gmax']:.3f} | {m['fast_ipk'] * 1e3:.2f} | "
                     f"{m['fast_gmax']:.3f} | {m['fast_ton'] * 1e9:.2f} | {m['leak'] * 1e9:.3f} |")
        L += ["", "The timer holds the clamp on for a few ns only: the resistor that keeps the trigger node low "
              "through a slow power-up (it conducts from VDDIO above its threshold) and the capacitor the 30 um "
              "slice has room for set it.  An event that lasts longer (an ESD pulse of some 100 ns) needs a "
              "larger timer than this slice holds."]
    else:
        L += ["Devices (um):", ""]
        if sz.ggn_dev:
            L.append(f"- grounded-gate nfet_g5v0d10v5 W/L {sz.ggn_dev['n']['W'] / 1000:g}/"
                     f"{sz.ggn_dev['n']['L'] / 1000:g}")
        if sz.diode_dev:
            for t, nm in (("n", "diode_pw2nd_11v0"), ("p", "diode_pd2nw_11v0")):
                if sz.diode_dev[t]["W"]:
                    a, b = sz.diode_dev[t]["W"] / 1000, sz.diode_dev[t]["L"] / 1000
                    L.append(f"- {nm}: {a:g} x {b:g} island, area {a * b:g} um^2, perimeter {2 * (a + b):g} um")
        d = {k.name: load(cell, k.name)["padclamp"] for k in C.HV}
        L += ["", f"Post-extraction at every 3.3 V corner, rails at the corner's VDDIO; PAD through {clamp.RSRC:g} ohm; "
              f"fast step 0 -> VDDIO + {clamp.OVER:g} V then -> {clamp.UNDER:g} V in {clamp.FAST * 1e9:g} ns; "
              "currents into PAD; PAD capacitance at VDDIO / 2:", "",
              "| corner | leak 0 V (nA) | leak VDDIO (nA) | I at -1 V (mA) | I at VDDIO + 1 V (mA) | "
              "fast: PAD max / min (V) | C(PAD) (fF) |", "|---|---|---|---|---|---|---|"]
        for corner, m in d.items():
            L.append(f"| {corner} | {m['i_lk0'] * 1e9:.3f} | {m['i_lkv'] * 1e9:.3f} | {m['i_dcn'] * 1e3:.3f} | "
                     f"{m['i_dcp'] * 1e3:.3f} | {m['fast_vmax']:.3f} / {m['fast_vmin']:.3f} | "
                     f"{m['c_pad'] * 1e15:.1f} |")
        L += ["", "I-V: DC current into PAD (mA) below VSSIO and above VDDIO:", "",
              "| corner | " + " | ".join(f"{v:g} V" for v in clamp.IV_BELOW) + " | "
              + " | ".join(f"VDDIO + {d:g} V" for d in clamp.IV_ABOVE) + " |",
              "|---|" + "---|" * (len(clamp.IV_BELOW) + len(clamp.IV_ABOVE))]
        for corner, m in d.items():
            L.append(f"| {corner} | " + " | ".join(f"{i * 1e3:.4g}" for _, i in m["iv"]) + " |")
    L += ["", "Checks: Magic DRC (full) and the kit's KLayout deck alone and abutted between 3.3 V spacers, netgen "
          "LVS against the hand CDL, R+C extraction; the bench above on the extracted netlist (reports/clamp.md)."]
    return _emit(cell, L, write)


def _hv_wave_worker(cells):
    from .char.ngspice import Session
    from .char.benches import hv
    import numpy as np
    sess = Session.get()
    corner = C.HV_TYPICAL
    for cell in cells:
        res = load(cell, corner.name)["hv_timing"]
        vecs = [(tag, grids.PROOF_TR, res[tag]["n"], res[tag]["c"], res[tag]["W"]) for tag in hv.proof_tags(cell)]
        w = hv.waveforms(sess, cell, corner, vecs)
        np.savez_compressed(os.path.join(OUT, f"wave_{cell}.npz"),
                            **{f"{k}_{q}": a for k, (t, v, i) in w.items() for q, a in (("t", t), ("v", v), ("i", i))})
    return len(cells)


def hv_plot(cell):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np
    from .char.benches import hv
    d = np.load(os.path.join(OUT, f"wave_{cell}.npz"))
    fig, ax = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True, dpi=90)
    tmax = 0
    for tag in hv.proof_tags(cell):
        t = d[f"{tag}_t"] * 1e9
        tmax = max(tmax, t[-1])
        ax[0].plot(t, d[f"{tag}_v"], label=tag[5:])
        ax[1].plot(t, d[f"{tag}_i"] * 1e3, label=tag[5:])
    rx = hv.is_receiver(cell)
    ax[0].set_ylabel(f"V({'Y' if rx else 'PAD'}) [V]")
    ax[1].set_ylabel(f"-I({'VCCD' if rx else 'VDDIO'}) [mA]")
    ax[1].set_xlabel("time [ns]")
    ax[0].legend(fontsize=7)
    ax[0].set_title(f"{cell}, {C.HV_TYPICAL.name}, 100 ps input, proof loads", fontsize=9)
    for a in ax:
        a.grid(alpha=0.3)
        a.set_xlim(0, tmax)
    fig.tight_layout()
    fig.savefig(os.path.join(OUT, f"{cell}.png"))
    plt.close(fig)


def hv_markdown(cell, write=True):
    from . import lef
    from .char.benches import hv
    sz = slices.load(cell)[2]
    rx = hv.is_receiver(cell)
    info = json.load(open(os.path.join(ROOT, "build", "cells", cell, "layout.json")))
    ip, op = sz.pins["in"], sz.pins["out"]
    func = f"{op} = {ip}" + (f" when {sz.pins['en']} = 1, else Z" if sz.kind == "tristate" else "")
    L = [f"# {cell}", "", HV_FUNCTION.get(cell, ""),
         f"{func}.  Generated by `make datasheet` from our own runs (umbrellapad.char.benches.hv); "
         f"plot: `build/datasheets/{cell}.png`.", "",
         "| pin | direction | layer | where |", "|---|---|---|---|"]
    dirs = {k: v.lower() for k, v in sz.directions().items()}
    dirs.update(VCCD="power (1.8 V core)", VDDIO="power (3.3 V I/O)", VSSIO="ground (substrate, every device)",
                VSSD="ground (core, carried across)")
    for layer, r, name in info["pins"]:
        where = "met3 strap, full width" if layer == "met3" else (
            "core side (y = 0)" if r[1] == 0 else "pad side (top edge)")
        L.append(f"| {name} | {dirs.get(name, '')} | {layer} | {where} |")
    L += ["", f"Size: {info['width'] / 1000:g} x {info['height'] / 1000:g} um, CLASS {lef.pad_class(cell)}; "
          "abuts on the met3 straps (template slice_hv).", "",
          "Stages (W/L in um, total over fingers; the level shifter first):", "",
          "| stage | region | kind | nfet W/L | pfet W/L | fingers |", "|---|---|---|---|---|---|"]
    for i, (d, p) in enumerate(zip(info["sizing"], info["placement"])):
        L.append(f"| {i + 1} | {p.get('region', '')} | {d.get('kind', '')} | {d['n']['W'] / 1000:g}/{d['n']['L'] / 1000:g} | "
                 f"{d['p']['W'] / 1000:g}/{d['p']['L'] / 1000:g} | {p['nf']} |")
    ref = hv.proof_tags(cell)[1]
    out_sup = "VCCD" if rx else "VDDIO"
    L += ["", f"Post-extraction figures at every 3.3 V corner, 100 ps input, "
          + ("Y behind 100 minimum core inverters" if rx else "PAD load 10 pF")
          + f"; delays input 50 % -> output 50 %, edges 10-90 %; peak currents of {out_sup} (rising output) and "
          "VSSIO (falling output); E: energy from the supplies of the cell's devices per edge:", "",
          "| corner | VCCD / VDDIO (V) | tpLH (ns) | tpHL (ns) | tr (ns) | tf (ns) | peak I rise (mA) | "
          "peak I fall (mA) | E rise (pJ) | E fall (pJ) | C(" + ip + ") (fF) | leakage (nW) |",
          "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for k in C.HV:
        res = load(cell, k.name)["hv_timing"]
        m = res[ref]
        vin = k.vddio if rx else k.vdd
        sups = ("vccd",) if rx else ("vccd", "vddio")
        V = {"vccd": k.vdd, "vddio": k.vddio}
        e = {x: sum(m[f"q{s}_{x}"] * V[s] for s in sups) for x in ("r", "f")}
        dc = res["dc"]
        leak = sum((dc[f"leak_{s}_lo"] + dc[f"leak_{s}_hi"]) / 2 * V[s] for s in ("vccd", "vddio")) * 1e9
        L.append(f"| {k.name} | {k.vdd:.2f} / {k.vddio:.2f} | {m['tplh'] * 1e9:.3f} | {m['tphl'] * 1e9:.3f} | "
                 f"{m['trise'] * 1e9:.3f} | {m['tfall'] * 1e9:.3f} | {m['ipk_' + out_sup.lower() + '_r'] * 1e3:.2f} | "
                 f"{m['ipk_vssio_f'] * 1e3:.2f} | {e['r'] * 1e12:.3f} | {e['f'] * 1e12:.3f} | "
                 f"{max(abs(m['qin_r']), abs(m['qin_f'])) / vin * 1e15:.2f} | {leak:.3f} |")
    if sz.kind == "tristate":
        from .char.benches.tristate import enable_tables
        E, en = grids.ENABLE, sz.pins["en"]
        L += ["", f"Post-extraction figures above with {en} = 1.  Enable arcs {en} -> {op} at {en} transition "
              f"{E['tr'][1] * 1e9:g} ns ({en} swings VCCD; enable: load {E['c'][1] * 1e12:g} pF, from Z held by a "
              "10 kohm pull to the opposite rail; disable: the driver's PAD current into a VDDIO/2 source falling "
              "to 10 % of its enabled value):", "",
              "| corner | Z -> 1 (ns) | Z -> 0 (ns) | 1 -> Z (ns) | 0 -> Z (ns) |", "|---|---|---|---|---|"]
        for k in C.HV:
            t = enable_tables(load(cell, k.name)["enable"])
            L.append(f"| {k.name} | {t[('en', 'r')][1][1] * 1e9:.3f} | {t[('en', 'f')][1][1] * 1e9:.3f} | "
                     f"{t[('dis', 'f')][1] * 1e9:.3f} | {t[('dis', 'r')][1] * 1e9:.3f} |")
    if rx:
        L += ["", f"Input thresholds (PAD swept DC up and then down, {hv.DV * 1e3:g} mV steps; PAD where Y crosses "
              "VCCD/2), pull current (DC, PAD held at 0 V / at VDDIO) and, with a pull, an open PAD (1 pF, from "
              "VDDIO/2, read after 2 us), post-extraction:", "",
              "| corner | rising threshold (V) | falling threshold (V) | hysteresis (mV) | I at PAD = 0 V (uA) | "
              "I at PAD = VDDIO (uA) | open PAD (V) |", "|---|---|---|---|---|---|---|"]
        for k in C.HV:
            m = load(cell, k.name)["hv_receiver"]
            L.append(f"| {k.name} | {m['vt_rise']:.3f} | {m['vt_fall']:.3f} | {m['hysteresis'] * 1e3:.1f} | "
                     f"{m['i_pad_at_0'] * 1e6:.3f} | {m['i_pad_at_vddio'] * 1e6:.3f} | "
                     + (f"{m['vfloat']:.3f} |" if "vfloat" in m else "- |"))
        g = hv.GRIDS["receiver"]
        i = len(g["tr"]) - 1
        low = min(min(m["tplh"], m["tphl"]) for k in C.HV
                  for tag, m in load(cell, k.name)["hv_timing"].items() if tag.startswith(f"lib{i}_"))
        L += ["", f"Liberty tables hold PAD transitions up to {max(g['tr']) * 1e9:g} ns (lowest 50 % delay there "
              f"{low * 1e9:.3f} ns over every load and 3.3 V corner)."]
    L += ["", "Views: `" + cell + ".lef`, `" + cell + ".v`, `lib/umbrellapad_hv__<corner>.lib`; "
          "layout `build/cells/" + cell + "/" + cell + ".mag`.  No ESD rating is claimed."]
    return _emit(cell, L, write)


def hv_frame_markdown(cell, write=True):
    from . import lef
    import tomllib
    info = json.load(open(os.path.join(ROOT, "build", "cells", cell, "layout.json")))
    with open(os.path.join(slices.cell_dir(cell), "slice.toml"), "rb") as f:
        s = tomllib.load(f)["slice"]
    kind = s["kind"]
    what = {"spacer": "3.3 V spacer: fills the ring between 3.3 V slices and carries the seven met3 straps "
                      "(VDDIO, VSSIO x 3, VCCD x 2, VSSD), guard bands, n-wells and the thick-oxide marker across.",
            "supply": f"3.3 V {s.get('net')} supply slice: a met2 column joins every {s.get('net')} strap "
                      "and brings it to the pad edge.",
            "corner": "3.3 V corner: the met3 straps turn the corner between two ring rows (L-shaped)."}[kind]
    L = [f"# {cell}", "", what, "No devices; no ESD rating is claimed.  Generated by `make datasheet`.", "",
         f"Size: {info['width'] / 1000:g} x {info['height'] / 1000:g} um, CLASS {lef.pad_class(cell)}.", "",
         "| pin | layer | rectangle (um) |", "|---|---|---|"]
    for layer, r, name in info["pins"]:
        L.append(f"| {name} | {layer} | {', '.join(f'{v / 1000:g}' for v in r)} |")
    L += ["", "Checks: Magic DRC, KLayout deck, alone, abutted and between 3.3 V spacers; no devices, so no LVS: "
          "the net check (the four supplies distinct, labels on their straps, every strap continuous edge to edge, "
          "the straps of one net joined in that net's supply slice, no device, no other net)."]
    return _emit(cell, L, write)


def hv_io_markdown(cell, write=True):
    """A 3.3 V pad cell's datasheet, from its slice's characterization at every 3.3 V
    corner, composed as its Liberty is (umbrellapad.char.liberty_hv)."""
    from . import iocells, lef
    from .char import liberty_hv as LH
    from .char.benches import hv
    spec = iocells.load_spec(cell)
    info = json.load(open(os.path.join(ROOT, "build", "cells", cell, "layout.json")))
    k = spec["kind"]
    what = {"signal": "3.3 V placeable I/O: the pad clamp and the 3.3 V slice under the library's bond pad "
                      "(templates/pad_hv.toml [compose]); one PAD pin on met5 over the passivation opening.",
            "supply": f"3.3 V supply pad: the {spec['pad']} strap brought to the bond pad by its supply slice"
                      + (", with the RC rail clamp." if any("clamp_rc" in p for p in spec["parts"]) else "."),
            "fill": "3.3 V pad-height filler: 3.3 V spacers under an empty pad region (no devices).",
            "corner": "3.3 V pad corner: the seven met3 straps turn the corner (no devices)."}[k]
    L = [f"# {cell}", "", what, "Generated by `make datasheet` from our own runs; no ESD rating is claimed.", "",
         f"Size: {info['width'] / 1000:g} x {info['height'] / 1000:g} um, CLASS {lef.pad_class(cell)}, "
         f"SITE {lef.site_of(cell)}" + (f"; parts: {', '.join(spec['parts'])}." if spec.get("parts") else "."),
         "Supplies: VCCD (1.8 V core), VDDIO (3.3 V I/O), VSSIO (the substrate: every device's ground), VSSD "
         "(core ground, carried across) on the met3 straps of templates/slice_hv.toml.", ""]
    sl = spec.get("slice")
    if k == "signal" and not hv.is_receiver(sl):
        L += ["A -> PAD at every 3.3 V corner (input 0.3 ns), the slice's characterization at each external load "
              "C plus C_x, what the pad cell adds on PAD: the pad clamp's C(PAD) and the wiring (its extracted PAD net "
              "less its parts'):", "",
              "| corner | C_x (pF) | tpLH / tpHL 5 pF (ns) | tpLH / tpHL 25 pF (ns) | tr / tf 25 pF (ns) | "
              "f max 5 pF (MHz) | f max 25 pF (MHz) |", "|---|---|---|---|---|---|---|"]
        for c in C.HV:
            t = LH.io_tables(cell, c)
            g = t["grid"]
            i = list(g["tr"]).index(0.3e-9)

            def at(q, cl):
                return _interp(g["c"], t[q][i], cl)
            fm = [fmax(at("trise", cl), at("tfall", cl)) / 1e6 for cl in (5e-12, 25e-12)]
            L.append(f"| {c.name} | {t['cx'] * 1e12:.3f} | {at('tplh', 5e-12) * 1e9:.3f} / {at('tphl', 5e-12) * 1e9:.3f} | "
                     f"{at('tplh', 25e-12) * 1e9:.3f} / {at('tphl', 25e-12) * 1e9:.3f} | "
                     f"{at('trise', 25e-12) * 1e9:.3f} / {at('tfall', 25e-12) * 1e9:.3f} | {fm[0]:.0f} | {fm[1]:.0f} |")
        L += ["", fmax_note(g, 0.3e-9) + "  The loads are external (the pad cell's C_x comes on top).",
              "VOH / VOL at load current: not characterized for the 3.3 V drivers (no DC output bench at the "
              "3.3 V corners yet)."]
    elif k == "signal":
        gy = hv.grid_of(sl)
        L += [f"PAD -> Y at every 3.3 V corner (PAD transition {gy['tr'][1] * 1e9:g} ns, Y load "
              f"{gy['c'][len(gy['c']) // 2] * 1e12:g} pF), the receiver's "
              "characterization; C(PAD) = the receiver's input capacitance plus the pad clamp's C(PAD) and the wiring the "
              "pad cell adds; "
              "thresholds: PAD swept DC up and down (PAD where Y crosses VCCD / 2):", "",
              "| corner | C(PAD) (pF) | tpLH / tpHL (ns) | tr / tf Y (ns) | thresholds rise / fall (V) |",
              "|---|---|---|---|---|"]
        for c in C.HV:
            _, extra, _ = LH.pad_extra(cell, c)
            b = load(sl, c.name)
            res, g = b["hv_timing"], hv.grid_of(sl)
            i, j = 1, len(g["c"]) // 2
            m = res[f"lib{len(g['tr']) // 2}_0"]
            cin = max(abs(m["qin_r"]), abs(m["qin_f"])) / c.vddio
            v = res[f"lib{i}_{j}"]
            th = b["hv_receiver"]
            L.append(f"| {c.name} | {(cin + extra) * 1e12:.4f} | {v['tplh'] * 1e9:.3f} / {v['tphl'] * 1e9:.3f} | "
                     f"{v['trise'] * 1e9:.3f} / {v['tfall'] * 1e9:.3f} | {th['vt_rise']:.3f} / {th['vt_fall']:.3f} |")
    if sl and k == "signal":
        L += ["", f"More on the slice: `cells/{sl}/{sl}_datasheet.md`."]
    if k in ("signal", "supply"):
        L += ratings(cell)
    return _emit(cell, L, write)


def main(argv=None):
    """python -m umbrellapad.datasheet [--hv] [--no-plots]   (--hv: the 3.3 V slices and
    pad cells only; --no-plots: the datasheets' text only, no waveform sessions)"""
    import sys
    from concurrent.futures import ProcessPoolExecutor
    argv = sys.argv[1:] if argv is None else argv
    hv_only = "--hv" in argv
    for c, fn in writers(hv_only):
        fn(c)
    if "--no-plots" in argv:
        return 0
    cells = [] if hv_only else slices.driver_names()
    hv = slices.hv_driver_names()
    if cells:
        waveforms(cells)
    os.makedirs(OUT, exist_ok=True)
    with ProcessPoolExecutor(1, max_tasks_per_child=1) as ex:
        ex.submit(_hv_wave_worker, hv).result()
    for k, c in enumerate(cells + hv, 1):
        (hv_plot if c in hv else plot)(c)
        print(f"[datasheet {k}/{len(cells) + len(hv)}] {c}", flush=True)
    return 0


if __name__ == "__main__":
    import sys
    sys.exit(main())
