"""Local mismatch (Monte Carlo) on the 3.3 V drivers, post-extraction.

The machinery of umbrellapad.mismatch (fixed chunks of samples with a seed per
corner, cell and chunk, `reset` per sample, a nominal and a repeat check per
cell, sample k of an asymmetric driver paired with sample k of the symmetric
one of the same drive), on the 3.3 V bench (umbrellapad.char.benches.hv).

Models: the kit's ngspice library cut to the slices' four fets
(corners.hv_model_lines) with `mc_mm_switch=1` -- what the kit's `<corner>_mm`
sections set and nothing else.  The thick-oxide fets (nfet / pfet_g5v0d10v5)
then carry per-instance AGAUSS terms on toxe, voff and nfactor (and vth0, whose
slope the kit sets to 0 for them), each scaled by the kit's slope / sqrt(l w
mult): the slopes are read from the kit's
sky130_fd_pr__{n,p}fet_g5v0d10v5__mismatch.corner.spice and stated in the
report; the core fets (level shifter's input inverter) carry theirs.  Every
finger of the Magic R+C-extracted netlist draws its own values.

Bench: the 3.3 V proof vector at LOAD (PAD loaded by 10 pF, 100 ps input); the
window is the characterization's accepted window of that vector at that corner,
and a sample is accepted only when PAD settles within 1 % of its rail (else the
window is doubled, then an error naming cell, corner and sample).

  python -m umbrellapad.hvmismatch [--samples 200] [--corners tt_025C_1v80_3v30] [--jobs N] [--report PATH]
writes build/hvmismatch/hv_mismatch.csv, reports/hv_mismatch.md (or PATH) and
the figure rows of group hv_mismatch."""
import argparse
import math
import os
import re
import sys
import time

from . import ROOT, tools, figures as FIG
from . import corners as C
from . import mismatch as MM
from .hvproof import driver_cells, slow_edge

OUT = os.path.join(ROOT, "build", "hvmismatch")
REPORT = os.path.join(ROOT, "reports", "hv_mismatch.md")
GROUP = "hv_mismatch"
LOAD = 10e-12
SAMPLES = 200
SAMPLES_JSON = os.path.join(ROOT, "reports", "hv_mismatch_samples.json")
CHUNK = MM.CHUNK
BASE_SEED = 3000
SIGMA_TARGET = MM.SIGMA_TARGET

FIG.register(GROUP, "make hv-mismatch")


def tag_of():
    return f"proof{LOAD * 1e12:g}pF"


def circuit(cell, corner, mm):
    from .char.benches import hv
    txt = hv.circuit(cell, corner)
    off = ".param mc_mm_switch=0"
    if txt.count(off) != 1:
        raise tools.ToolError(f"{cell} {corner.name}: the 3.3 V model lines hold {txt.count(off)} "
                              f"'{off}' lines (expected 1)")
    return txt.replace(off, f".param mc_mm_switch={int(mm)}")


def mismatch_slopes(tech=None):
    """{device: {parameter: value}} of the kit's g5v0d10v5 mismatch slopes."""
    tech = tech or tools.TECH
    ref = os.path.join(os.path.dirname(tech), "libs.ref", "sky130_fd_pr", "spice")
    out = {}
    for d in ("nfet_g5v0d10v5", "pfet_g5v0d10v5"):
        p = os.path.join(ref, f"sky130_fd_pr__{d}__mismatch.corner.spice")
        with open(p) as f:
            txt = f.read()
        v = dict(re.findall(rf"sky130_fd_pr__{d}__(\w+_slope\d?)\s*=\s*([-+0-9.eE]+)", txt))
        if not v:
            raise tools.ToolError(f"{p}: no mismatch slopes")
        out[d] = {k: float(x) for k, x in v.items()}
    return out


def run_session(args):
    """One chunk: (tag, cell, corner name, nsamp, seed, mm) -> (tag, [measures], seconds)."""
    tag, cell, corner_name, nsamp, seed, mm = args
    from .char.engine import load
    from .char.benches import hv
    from .char import grids
    corner = C.get(corner_name)
    t0 = time.time()
    W0 = load(cell, corner.name)["hv_timing"][tag_of()]["W"]
    out = MM.run_chunk(tag, cell, corner, nsamp, seed, circuit(cell, corner, mm), f"{cell} hv mismatch {tag}", W0,
                       lambda sess, ctx, W: hv.run_vector(sess, cell, corner, ctx, grids.PROOF_TR, 0, LOAD, W),
                       ("tplh", "tphl", "ipk_vddio_r", "ipk_vddio_f", "ipk_vssio_r", "ipk_vssio_f"), "PAD")
    return tag, out, time.time() - t0


def plan(corners, samples, cells):
    main, extra = [], []
    for ci, corner in enumerate(corners):
        for ki, ((kind, x), cell) in enumerate(sorted(cells.items())):
            p, e = MM.cell_chunks(corner, ci, ki, x, cell, samples, BASE_SEED)
            main += p
            extra += e
    return main, extra


def simulate(corners, samples, jobs, cells):
    main, extra = plan(corners, samples, cells)
    allp = main + extra
    jobs = max(1, min(jobs, len(allp)))
    print(f"[hv-mismatch] {len(cells)} cells, {samples} samples per cell, corners "
          f"{','.join(c.name for c in corners)}: {len(main)} chunks of <= {CHUNK} samples "
          f"(+ {len(extra)} short nominal/repeat chunks), {jobs} sessions in parallel", flush=True)
    res, cpu = MM.run_chunks(run_session, main + extra, jobs, "hv-mismatch", max_tasks_per_child=1)
    nch = math.ceil(samples / CHUNK)
    per, checks = {}, []
    for corner in corners:
        for cell in cells.values():
            per[corner.name, cell] = sum((res[f"{corner.name}_{cell}_c{j}"] for j in range(nch)), [])
            nom = res[f"nom_{corner.name}_{cell}"]
            checks.append(dict(corner=corner.name, cell=cell, nominal=nom[0],
                               off_equal=all(v == nom[0] for v in nom[1:]),
                               repeat_equal=res[f"repeat_{corner.name}_{cell}_c0"]
                               == per[corner.name, cell][:MM.NREPEAT], nrep=min(MM.NREPEAT, samples)))
    return per, checks, jobs, len(allp), cpu, MM.first_samples(res, main)


def peak(m, e):
    return max(m[f"ipk_vddio_{e}"], m[f"ipk_vssio_{e}"])


FAST = {"r": ("tplh",), "f": ("tphl",), None: ("tplh", "tphl")}


def summarize(per, checks, corners, cells):
    nom = {(c["corner"], c["cell"]): c["nominal"] for c in checks}
    delay, adv, rows = [], [], []
    for corner in corners:
        for (kind, x), cell in sorted(cells.items(), key=lambda t: (t[0][1], t[0][0])):
            s = per[corner.name, cell]
            se = slow_edge(kind)
            fast = None if se is None else ("r" if se == "f" else "f")
            for q in FAST[fast]:
                n, mu, sd, lo, hi = MM.stats([m[q] * 1e9 for m in s])
                delay.append(dict(corner=corner.name, cell=cell, edge=q, n=n, mean=mu, sigma=sd, min=lo, max=hi,
                                  nominal=nom[corner.name, cell][q] * 1e9,
                                  works=sum(m["tplh"] > 0 and m["tphl"] > 0 for m in s)))
            for i, m in enumerate(s):
                rows.append(dict(corner=corner.name, cell=cell, sample=i, tplh_ns=m["tplh"] * 1e9,
                                 tphl_ns=m["tphl"] * 1e9, ipk_r_mA=peak(m, "r") * 1e3, ipk_f_mA=peak(m, "f") * 1e3))
            sym = cells.get(("sym", x))
            if se is None or sym is None:
                continue
            y = per[corner.name, sym]
            a = [peak(m, se) * 1e3 for m in s]
            b = [peak(m, se) * 1e3 for m in y]
            ratio = [p / q for p, q in zip(a, b)]
            _, pa, sa, _, _ = MM.stats(a)
            _, ps, ss, _, _ = MM.stats(b)
            adv.append(dict(corner=corner.name, cell=cell, sym=sym, edge="fall" if se == "f" else "rise",
                            n=len(a), ok=sum(p < q for p, q in zip(a, b)), asym_mean=pa, asym_sigma=sa,
                            sym_mean=ps, sym_sigma=ss, asym_nom=peak(nom[corner.name, cell], se) * 1e3,
                            sym_nom=peak(nom[corner.name, sym], se) * 1e3, ratio_min=min(ratio),
                            ratio_max=max(ratio)))
    return delay, adv, rows


def report(delay, adv, checks, samples, corners, wall, cpu, jobs, nsess, path):
    sl = mismatch_slopes()
    rep_ok = all(c["repeat_equal"] for c in checks)
    off_ok = all(c["off_equal"] for c in checks)
    L = ["# Mismatch at 3.3 V: local (per-device) variation of the 3.3 V drivers", "",
         "Generated by `make hv-mismatch` (umbrellapad.hvmismatch, on the machinery of umbrellapad.mismatch); "
         "every number below is from the run.", "",
         "- Models: the kit's ngspice library cut to the slices' fets (corners.hv_model_lines) with "
         "`mc_mm_switch=1`, what the kit's `<corner>_mm` sections set: a per-instance AGAUSS term on every fet "
         "finger of the Magic **R+C-extracted** netlists. Thick-oxide mismatch slopes, from the kit's "
         "`sky130_fd_pr__{n,p}fet_g5v0d10v5__mismatch.corner.spice` (each term scales as slope / sqrt(l w mult)):",
         ""]
    L += ["| device | " + " | ".join(sorted(sl["nfet_g5v0d10v5"])) + " |",
          "|---|" + "---|" * len(sl["nfet_g5v0d10v5"])]
    for d, v in sl.items():
        L.append(f"| {d} | " + " | ".join(f"{v.get(k, float('nan')):g}" for k in sorted(sl["nfet_g5v0d10v5"])) + " |")
    zero = [k for k in sorted(sl["nfet_g5v0d10v5"]) if all(v.get(k) == 0 for v in sl.values())]
    L += ["", f"  (zero for both devices, so no mismatch through them: {', '.join(zero) or 'none'}.)",
          f"- Corner(s): {', '.join(c.name for c in corners)}; {samples} samples per driver.",
          f"- Bench: the 3.3 V proof vector (umbrellapad.char.benches.hv): A 0 -> VCCD, 100 ps; PAD loaded by "
          f"{LOAD * 1e12:g} pF; window = the characterization's accepted window, a sample accepted only when PAD "
          "settles within 1 % of its rail. Peak = the larger of the VDDIO and VSSIO source peaks during the edge.",
          "- Each driver is a circuit of its own; sample k of an asymmetric driver is paired with sample k of the "
          "symmetric driver of the same drive (independent draws of both).",
          f"- Sessions: {nsess} chunks (<= {CHUNK} samples, `setseed` fixed per corner, cell and chunk, `reset` per "
          f"sample, so the numbers do not depend on the number of cores), {jobs} in parallel.",
          f"- Wall time: **{wall:.0f} s** with {jobs} sessions on {MM.usable_cpus()} usable cores; session time "
          f"summed {cpu:.0f} s (about {cpu / 2:.0f} s of wall time on 2 cores).",
          f"- Seeded and repeatable: the first {checks[0]['nrep']} samples of chunk 0 re-run in a new session with "
          f"the same seed: **{'identical' if rep_ok else 'DIFFERENT'}**.",
          f"- Mismatch active: spread > 0 below; with `mc_mm_switch=0` ({MM.NNOM} samples per cell) every sample is "
          f"**{'identical' if off_ok else 'NOT identical'}** (the 'nominal' column).",
          "", "## Fast-edge delay (both edges for the symmetric drivers)", "",
          "| corner | cell | edge | N | working | nominal (ns) | mean (ns) | sigma (ps) | sigma/mean | min (ns) | "
          "max (ns) |", "|---|---|---|---|---|---|---|---|---|---|---|"]
    for d in delay:
        L.append(f"| {d['corner']} | {d['cell']} | {d['edge']} | {d['n']} | {d['works']} | {d['nominal']:.3f} | "
                 f"{d['mean']:.3f} | {d['sigma'] * 1e3:.1f} | {100 * d['sigma'] / d['mean']:.2f} % | "
                 f"{d['min']:.3f} | {d['max']:.3f} |")
    L += ["", "## Slow-edge peak I/O supply current, paired samples", "",
          "| corner | driver | against | slow edge | N | asym < sym | sym nominal; mean +- sigma (mA) | "
          "asym nominal; mean +- sigma (mA) | asym/sym min..max |", "|---|---|---|---|---|---|---|---|---|"]
    for a in adv:
        L.append(f"| {a['corner']} | {a['cell']} | {a['sym']} | {a['edge']} | {a['n']} | **{a['ok']}/{a['n']}** | "
                 f"{a['sym_nom']:.3f}; {a['sym_mean']:.3f} +- {a['sym_sigma']:.3f} | "
                 f"{a['asym_nom']:.3f}; {a['asym_mean']:.3f} +- {a['asym_sigma']:.3f} | "
                 f"{a['ratio_min']:.3f}..{a['ratio_max']:.3f} |")
    allok = all(a["ok"] == a["n"] for a in adv)
    L += ["", f"Slow-edge peak advantage holds in every sample: **{'yes' if allok else 'NO'}**.",
          "", "Samples: `build/hvmismatch/hv_mismatch.csv`.", ""]
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    with open(path + ".tmp", "w") as f:
        f.write("\n".join(L) + "\n")
    os.replace(path + ".tmp", path)
    return rep_ok and off_ok            # the advantage is a figure row; these two are the engine's checks


def figure_rows(delay, adv, samples, corners):
    where = ", ".join(c.name for c in corners)
    w = max(delay, key=lambda d: 3 * d["sigma"] / d["mean"])
    v = 3 * w["sigma"] / w["mean"]
    rows = [dict(id="hv_fast_edge_3sigma", figure=f"3.3 V drivers: fast-edge delay 3 sigma / mean under local "
                 f"mismatch ({samples} samples per driver, {LOAD * 1e12:g} pF, {where})",
                 target=f"<= {SIGMA_TARGET:.0%}", value=f"{v:.2%}", met=v <= SIGMA_TARGET,
                 worst=f"{w['cell']} {w['edge']} {w['corner']}")]
    if adv:
        n_ok, n = sum(a["ok"] for a in adv), sum(a["n"] for a in adv)
        a = max(adv, key=lambda a: a["ratio_max"])
        rows.append(dict(id="hv_slow_peak_every_sample", figure=f"3.3 V asymmetric drivers: slow-edge peak below the "
                         f"symmetric driver's in every paired mismatch sample ({samples} samples, {where})",
                         target="all samples", value=f"{n_ok}/{n} samples, worst ratio {a['ratio_max']:.3f}",
                         met=n_ok == n, worst=f"{a['cell']} {a['corner']}"))
    return rows


def main(argv=None):
    ap = argparse.ArgumentParser(prog="umbrellapad.hvmismatch")
    ap.add_argument("--samples", type=int, default=SAMPLES)
    ap.add_argument("--corners", default=C.HV_TYPICAL.name)
    ap.add_argument("--jobs", type=int, default=MM.usable_cpus())
    ap.add_argument("--report", default=REPORT)
    ap.add_argument("--ci", action="store_true",
                    help="the sign-off's check: the first samples of the full run, against the committed ones")
    a = ap.parse_args(argv)
    if a.samples < 2:
        ap.error("--samples: at least 2")
    corners = C.select(a.corners)
    if any(not k.hv for k in corners):
        ap.error(f"--corners: 3.3 V corners only ({', '.join(C.HV_NAMES)})")
    cells = driver_cells()
    if a.ci:
        return MM.run_ci(corners, a.jobs, lambda cs: plan(cs, SAMPLES, cells), run_session, "hv-mismatch",
                         SAMPLES_JSON)
    t0 = time.time()
    os.makedirs(OUT, exist_ok=True)
    per, checks, jobs, nsess, cpu, first = simulate(corners, a.samples, a.jobs, cells)
    MM.write_samples(SAMPLES_JSON, first, f"make hv-mismatch: the first {MM.CI_SAMPLES} samples of each cell's "
                     f"first chunk ({a.samples} samples per cell, {', '.join(c.name for c in corners)}), "
                     "re-run by the sign-off")
    delay, adv, rows = summarize(per, checks, corners, cells)
    MM.write_csv(rows, os.path.join(OUT, "hv_mismatch.csv"))
    wall = time.time() - t0
    ok = report(delay, adv, checks, a.samples, corners, wall, cpu, jobs, nsess, a.report)
    FIG.write(GROUP, figure_rows(delay, adv, a.samples, corners), committed="make hv-mismatch")
    for d in delay:
        print(f"[hv-mismatch] {d['corner']} {d['cell']} {d['edge']}: nominal {d['nominal']:.3f} ns, mean "
              f"{d['mean']:.3f} ns, sigma {d['sigma'] * 1e3:.1f} ps")
    for x in adv:
        print(f"[hv-mismatch] {x['corner']} {x['cell']} slow {x['edge']}: asym < sym in {x['ok']}/{x['n']} samples")
    for c in checks:
        print(f"[hv-mismatch] {c['corner']} {c['cell']}: same seed -> "
              f"{'identical' if c['repeat_equal'] else 'DIFFERENT'}; mc_mm_switch=0 -> "
              f"{'no spread' if c['off_equal'] else 'SPREAD'}")
    print(f"[hv-mismatch] done in {wall:.0f} s (session time {cpu:.0f} s); {os.path.relpath(a.report, ROOT)}")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
