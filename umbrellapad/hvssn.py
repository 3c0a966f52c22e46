"""Simultaneous switching at 3.3 V: a bank of 3.3 V output slices through a package.

  python -m umbrellapad.hvssn [--reduced] [--corners ...] [--jobs J]      (make hv-ssn)

The bench of umbrellapad.ssn (its package, slot order, measures, settling
checks, session deck and figure rows), with the 3.3 V slices:

  slots   QL  D1 .. D(N/2)  PVDDIO PVSSIO  D(N/2+1) .. DN  QH

  - every D and Q slot is a 3.3 V driver's R+C-extracted netlist
    (umb_hv_drv_<kind>_x<d>), PVDDIO / PVSSIO the VDDIO and VSSIO supply slices
    (umb_hv_vddio, umb_hv_vssio, theirs too); QL has A = 0, QH A = VCCD;
  - the VDDIO and VSSIO straps between neighbouring slots are composed as in
    umbrellapad.ssn: R = Rsh(met3) x pitch / (summed width of the net's straps
    in templates/slice_hv.toml; the slice joins its straps of one net);
  - VDDIO and VSSIO reach the board through the VDDIO / VSSIO pads' package
    (die pad C, bond wire R + L, package pin C, ideal board supply), every PAD
    through its own package pin to the board load (5 or 25 pF);
  - VCCD and VSSD (the level shifters' core side) are ideal sources at the
    corner's core voltage and board ground: in a ring they come from their
    own pads, and the level shifter draws a small share of the current;
  - inputs: 0 -> VCCD ramps, 100 ps 10-90 %; outputs swing VDDIO.  Delays from
    the input at VCCD/2 to the latest switching output's package pin at
    VDDIO/2; push-out against one output switching alone (the N = 1 bank);
    energy per cycle = charge from the board VDDIO x VDDIO (static removed).

Corners: the 3.3 V corners (corners.HV).  Writes build/hvssn/hv_ssn.json,
hv_ssn.csv, reports/hv_ssn.md (full sweep) and the figure rows of group
hv_ssn.  --reduced: the smallest set (REDUCED), not in `make test` (its cost:
reports/hv_ssn.md)."""
import argparse
import json
import os
import sys
import time

from . import ROOT, corners as CORNERS, figures, tools
from . import ssn as S

OUT = os.path.join(ROOT, "build", "hvssn")
REPORT = os.path.join(ROOT, "reports", "hv_ssn.md")
GROUP = "hv_ssn"
TEMPLATE = "slice_hv"
KINDS = S.KINDS
NS = S.NS
LOADS = S.LOADS
SUPPLY_SLICES = {"PVDD": "umb_hv_vddio", "PVSS": "umb_hv_vssio"}
REDUCED = dict(corners=(CORNERS.HV_TYPICAL.name,), drives=(1,), ns=(8,), loads=(5e-12,))

# not a group the sign-off must produce (figures.register): the smallest useful set, one corner, x1,
# N = 8, 5 pF, costs about 140 s of ngspice; `make hv-ssn` writes the rows


def cell_of(kind, x):
    return f"umb_hv_drv_{kind}_x{x}"


def drives():
    """The drives for which the 3.3 V slice list holds sym, sf and sr."""
    from .hvproof import driver_cells
    cells = driver_cells()
    return tuple(sorted(x for x in {x for _, x in cells} if all((k, x) in cells for k in KINDS)))


def hv_strap(tech, tpl=None):
    """(R per slice pitch of VDDIO, of VSSIO, description) from the 3.3 V template's met3 straps."""
    from .config import load_template
    tpl = tpl or load_template(TEMPLATE)
    w = tpl.width / 1000
    r = tech["rsh_metal3"]
    width = {net: sum(sw for n, _, sw in tpl.straps if n == net) / 1000 for net in ("VDDIO", "VSSIO")}
    if not all(width.values()):
        raise tools.ToolError(f"templates/{TEMPLATE}.toml: no VDDIO or VSSIO strap")
    cnt = {net: sum(1 for n, _, _ in tpl.straps if n == net) for net in width}
    return (r * w / width["VDDIO"], r * w / width["VSSIO"],
            f"met3 {r * 1000:g} mohm/sq (kit Magic tech), pitch {w:g} um, VDDIO {cnt['VDDIO']} strap(s) "
            f"{width['VDDIO']:g} um in all, VSSIO {cnt['VSSIO']} straps {width['VSSIO']:g} um in all")


def input_of(s):
    return {"QL": "0", "QH": "vccd"}.get(s, "vin")


def hv_bench(cell, n, corner, rstrap, pk, load0, path):
    drv = S.rc_netlist(cell)
    pins = ("A", "PAD", "VCCD", "VDDIO", "VSSIO", "VSSD")
    dp = S.ports(drv, cell, pins)
    fr = {s: S.rc_netlist(s) for s in SUPPLY_SLICES.values()}
    fp = {s: S.ports(p, s, ("VCCD", "VDDIO", "VSSIO", "VSSD")) for s, p in fr.items()}
    L = [f"* umbrellapad 3.3 V SSN bank: {n} x {cell} + 2 quiet, {corner.name}"] + CORNERS.model_lines(corner, "hv")
    L += [f".include {drv}"] + [f".include {p}" for p in fr.values()]
    sl = S._common(L, corner, n, rstrap, pk, "hv", load0, vdd=corner.vddio, vin=corner.vdd)
    L += [f"VVCCD vccd 0 {corner.vdd:g}", "* VSSD: board ground (its own pad in a ring)"]
    for j, s in enumerate(sl):
        con = {"VDDIO": f"vdd{j}", "VSSIO": f"vss{j}", "VCCD": "vccd", "VSSD": "0"}
        if s in SUPPLY_SLICES:
            c = SUPPLY_SLICES[s]
            L.append(f"X{j} " + " ".join(con[p] for p in fp[c]) + f" {c}")
        else:
            con.update(A=input_of(s), PAD=f"pad{j}")
            L.append(f"X{j} " + " ".join(con[p] for p in dp) + f" {cell}")
    L.append(".end")
    S._write(path, L)
    return sl


def corner_job(corner, drv, ns, loads, tech, pk, out_dir, logs=None):
    """One corner's session -> ({tag: figures}, seconds).  logs: directories to
    read a finished session's log from instead of running it (the first that
    holds hvssn_<corner>.spice.log)."""
    os.makedirs(out_dir, exist_ok=True)
    rs = hv_strap(tech)
    benches = S.driver_benches(corner, drv, ns, out_dir, cell_of,
                               lambda cell, n, p: hv_bench(cell, n, corner, rs[:2], pk, loads[0], p))
    runs = [(path, [S.load_item(key, sl, extra, load, corner.vddio, vin=corner.vdd) for load in loads])
            for key, path, sl, extra in benches]
    deck = os.path.join(out_dir, f"hvssn_{corner.name}.spice")
    t0 = time.time()
    if logs is not None:
        found = [os.path.join(d, os.path.basename(deck) + ".log") for d in logs]
        found = [p for p in found if os.path.exists(p)]
        if not found:
            raise tools.ToolError(f"no session log hvssn_{corner.name}.spice.log in {', '.join(logs)}")
        res = S.read_log(found[0])
    else:
        S._write(deck, S.control(runs))
        res = S.run_deck(deck, out_dir, lambda m: print(f"[hv-ssn] {corner.name}: {m}", flush=True),
                         sum(len(i) for _, i in runs))
    return S.collect(corner, res, benches, loads, pk["L"], vdd=corner.vddio), time.time() - t0


def report(data, rows, meta, fig_rows, comps):
    tech, pk = meta["tech"], meta["pk"]
    corners, drv, ns, loads = meta["corners"], meta["drives"], meta["ns"], meta["loads"]
    rs = hv_strap(tech)
    L = ["# Simultaneous switching at 3.3 V through a package", "",
         "Generated by `make hv-ssn` (umbrellapad.hvssn on the bench of umbrellapad.ssn) from its own ngspice "
         "runs; every number below comes from them. Full table: `build/hvssn/hv_ssn.csv`.", "",
         "## Bench", "",
         f"- Bank: N = {', '.join(map(str, ns))} identical switching 3.3 V output slices plus two quiet ones of the "
         "same slice, abutted as in the ring, sharing one VDDIO and one VSSIO pad pair (the supply slices "
         "umb_hv_vddio, umb_hv_vssio) in the middle: `QL D1 .. D(N/2) PVDDIO PVSSIO D(N/2+1) .. DN QH`; QL held "
         "low (A = 0), QH held high (A = VCCD), at the two ends.",
         "- Every slice is its R+C-extracted netlist `build/cells/<cell>/rc/<cell>_rc.spice`; models: the kit's "
         "ngspice models of the slices' fets at the corner (corners.hv_model_lines).",
         f"- Straps between neighbouring slices, composed as in reports/ssn.md: {rs[0]:.3f} ohm (VDDIO) and "
         f"{rs[1]:.3f} ohm (VSSIO) per slice ({rs[2]}).",
         f"- Package per pin, as reports/ssn.md: die pad C {pk['cpad'] * 1e15:.1f} fF, bond wire "
         f"{pk['L'] * 1e9:.2f} nH and {pk['R']:.3f} ohm (gold, {S.PACKAGE['wire_diameter'] * 1e6:g} um, "
         f"{S.PACKAGE['wire_length'] * 1e3:g} mm, Grover), package pin C {pk['cpin'] * 1e12:g} pF (assumed); no "
         "mutual inductance, no on-die decoupling. VDDIO and VSSIO pins end on the ideal board supply, every PAD "
         "pin on its board load.",
         "- VCCD and VSSD (the level shifters' core side): ideal sources at the corner's core voltage and board "
         "ground (their own pads in a ring; not the subject here).",
         f"- Inputs: 0 -> VCCD ramps, {S.TR * 1e12:g} ps 10-90 %, rising at {S.T1 * 1e9:g} ns, falling half a period "
         "later (" + ", ".join(f"{S.THALF[('hv', l)] * 1e9:g} ns at {l * 1e12:g} pF" for l in LOADS) + ").",
         "- Measured as reports/ssn.md states, with VDDIO for VDD and VSSIO for VSS: on-die VSSIO bounce and "
         "VDDIO droop at the bank ends and the supply pads, di/dt in the supply wires, the quiet pins' glitch at "
         "their package pins, delay from the input at VCCD/2 to the latest switching output at VDDIO/2, push-out "
         "against the N = 1 bank, energy per cycle from the board VDDIO (static current removed), per output.",
         f"- ngspice: one session per corner, `.options method=gear reltol=1e-5 trtol=1` (KLU), step ceiling "
         f"{S.TMAX * 1e12:g} ps, every output within {S.SETTLE:.0%} of its rail before each edge and at the end of "
         "each half period, else the run stops naming the case.",
         f"- Corners: {', '.join(corners)}; drives x{', x'.join(map(str, drv))}; loads "
         f"{', '.join(f'{l * 1e12:g} pF' for l in loads)}."
         + (f" **Not in this run: {', '.join(c for c in CORNERS.HV_NAMES if c not in corners)}** (the figure rows "
            "say 'partial run')." if set(corners) != set(CORNERS.HV_NAMES) else ""), ""]
    L += S.figure_lines(fig_rows, comps, corners)
    sc = S.scaling(data, corners, drv, loads, cell_of, "VSSIO", "VDDIO")
    if sc:
        L += S.scaling_lines(sc)
    for c in corners[:2]:
        L += ["", f"## Measured, {c}", "", "(VSS = VSSIO, VDD = VDDIO.)", ""]
        L += S.md_table([r for r in rows if r["corner"] == c])
    cost = (f"This report was read from finished session logs ({', '.join(meta['logs'])}); the sessions' own "
            "times are not in the logs" if meta.get("logs") else
            f"This run: {meta['runtime']:.0f} s wall, {meta['cpu']:.0f} s of ngspice sessions, {meta['jobs']} side by "
            "side. Per corner: " + ", ".join(f"{c} {t:.0f} s" for c, t in meta["times"].items()))
    L += ["", "## Cost", "", cost
          + ". Not in `make test` (over the sign-off's budget); `python -m umbrellapad.hvssn --reduced` runs the "
          f"smallest set: {', '.join(REDUCED['corners'])}, x{REDUCED['drives'][0]}, N = {REDUCED['ns'][0]}, "
          f"{REDUCED['loads'][0] * 1e12:g} pF.", ""]
    with open(REPORT + ".tmp", "w") as f:
        f.write("\n".join(L) + "\n")
    os.replace(REPORT + ".tmp", REPORT)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="umbrellapad.hvssn")
    ap.add_argument("--reduced", action="store_true", help="the smallest set (REDUCED): one corner, x1, N = 8, 5 pF")
    ap.add_argument("--corners", default="hv")
    ap.add_argument("--jobs", type=int, default=None)
    ap.add_argument("--out", default=None, help="where the session decks and logs go (default build/hvssn)")
    ap.add_argument("--logs", default=None,
                    help="comma list of directories: read each corner's finished session log there, run nothing")
    a = ap.parse_args(argv)
    t0 = time.time()
    if a.reduced:
        corners = [CORNERS.get(c) for c in REDUCED["corners"]]
        drv, ns, loads = REDUCED["drives"], REDUCED["ns"], REDUCED["loads"]
    else:
        corners = CORNERS.select(a.corners)
        drv, ns, loads = drives(), NS, LOADS
    if any(not c.hv for c in corners):
        ap.error(f"--corners: 3.3 V corners only ({', '.join(CORNERS.HV_NAMES)})")
    if not drv:
        print("error: the slice list holds no drive with sym, sf and sr 3.3 V drivers", file=sys.stderr)
        return 2
    names = [c.name for c in corners]
    jobs = a.jobs or max(1, min(len(corners), len(os.sched_getaffinity(0)) // 2))
    tech, pk = S.package_values()
    out_dir = os.path.abspath(a.out) if a.out else (os.path.join(OUT, "reduced") if a.reduced else OUT)
    logs = [os.path.abspath(d.strip()) for d in a.logs.split(",")] if a.logs else None
    print(f"[hv-ssn] {'reduced set' if a.reduced else 'full sweep'}: {len(corners)} corner(s), drives {drv}, N {ns}, "
          f"loads {[f'{l * 1e12:g} pF' for l in loads]}; {jobs} session(s) side by side", flush=True)
    data, times, errors = S.run_sessions(enumerate(corners, 1), len(corners), jobs, "hv-ssn", t0,
                                         lambda c: corner_job(c, drv, ns, loads, tech, pk, out_dir, logs))
    if errors:
        return 1
    data = {c: data[c] for c in names}
    full = not a.reduced and set(names) == set(CORNERS.HV_NAMES)
    scope = "every 3.3 V corner, drive and load" if full else (
        ("reduced set: " if a.reduced else "partial run: ") + ", ".join(names)
        + f"; x{', x'.join(map(str, drv))}; " + ", ".join(f"{l * 1e12:g} pF" for l in loads))
    fig = S.figure_rows(data, names, drv, ns, loads, "3.3 V, " + scope, cell_of=cell_of)
    if not a.reduced and not full:   # a sweep short of a corner is itself a figure not met
        fig.append(dict(id="hv_ssn_coverage", figure="3.3 V SSN sweep: corners run", target=f"all {len(CORNERS.HV_NAMES)}",
                        value=f"{len(names)} of {len(CORNERS.HV_NAMES)} (not run: "
                        + ", ".join(c for c in CORNERS.HV_NAMES if c not in names) + ")", met=False, worst=", ".join(c for c in CORNERS.HV_NAMES if c not in names)))
    figures.write(GROUP, fig, committed=None if a.reduced else "make hv-ssn")
    rows = []
    for c in data:
        for tag, f in data[c].items():
            rows.append(S.flat(c, tag, f))
    order = {cell_of(k, x): i for i, (x, k) in enumerate((x, k) for x in drv for k in KINDS)}
    rows.sort(key=lambda r: (names.index(r["corner"]), order.get(r["bench"], 99), r["N"], r["load_pF"]))
    tag = "hv_ssn_reduced" if a.reduced else "hv_ssn"
    os.makedirs(OUT, exist_ok=True)
    S.write_csv(rows, os.path.join(OUT, f"{tag}.csv"))
    with open(os.path.join(OUT, f"{tag}.json"), "w") as f:
        json.dump(dict(data=data, times=times, corners=names, drives=list(drv), ns=list(ns), loads=list(loads)),
                  f, indent=1, sort_keys=True)
    runtime = time.time() - t0
    if not a.reduced:
        meta = dict(tech=tech, pk=pk, corners=names, drives=drv, ns=ns, loads=loads, runtime=runtime,
                    cpu=sum(times.values()), jobs=jobs, times=times,
                    logs=[os.path.relpath(d, ROOT) for d in logs] if logs else None)
        report(data, rows, meta, fig, S.comparisons(data, names, drv, ns, loads, cell_of))
        print(f"[hv-ssn] {os.path.relpath(REPORT, ROOT)}, build/hvssn/hv_ssn.csv", flush=True)
    S.summary("hv-ssn", fig, runtime, times)
    return 0


if __name__ == "__main__":
    sys.exit(main())
