"""Local mismatch (Monte Carlo) on the drivers, post-extraction.

The kit's core fets carry a per-instance Vth mismatch term
  sw_mm_vth0_* * mismatch_factor * MC_MM_SWITCH * AGAUSS(0,1,1) / sqrt(l*w*mult)
in their subcircuit (.param of sky130_fd_pr__nfet_01v8 / __pfet_01v8), so every
finger of the Magic-extracted netlists draws its own value.  With
MC_MM_SWITCH=1 (mismatch_factor=1, the kit's tt_mm section) every `reset`
re-expands the circuit and draws new values; `setseed N` before the circuit is
loaded makes a chunk of samples repeatable.

Engine: the characterization's (umbrellapad.char): one ngspice session per
worker process, each cell in a circuit of its own, the same step control
(gear, reltol 1e-5, trtol 1) and settle checks as the Liberty grid.  Samples
of a cell are split into fixed chunks (CHUNK samples, seed = f(corner, cell,
chunk)), so the numbers do not depend on the number of cores.  The
asymmetric driver's sample k is compared with the symmetric driver's sample k
(independent draws of both).

Bench: the proof bench (umbrellapad.char.benches.timing): 100 ps input
(10-90 %), load of NLOAD minimum inverters = one real INV1 plus a CCCS drawing
(N-1)x its input current; the window is the characterization's accepted window
of that vector at that corner, and a sample is accepted only when its output
settles within 1 % of the rail (else the window is doubled, then an error).

  python -m umbrellapad.mismatch [--samples 200] [--corners tt_025C_1v80] [--jobs N]
writes build/mismatch/mismatch.csv, build/mismatch/mismatch_hist.png,
reports/mismatch.md and the figure rows (group mismatch: fast-edge
3 sigma / mean <= 5 % under mismatch)."""
import argparse
import csv
import json
import math
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed

from . import ROOT, figures as FIG
from . import corners as C
from .char import grids

OUT = os.path.join(ROOT, "build", "mismatch")
DRIVES = (1, 2, 4)
KINDS = ("sym", "sf", "sr")
NLOAD = 100
CHUNK = 25
SAMPLES = 200
CI_SAMPLES = 5               # what `make test` runs: the first samples of every cell's chunk 0,
                             # compared with the committed full run's (SAMPLES_JSON)
SAMPLES_JSON = os.path.join(ROOT, "reports", "mismatch_samples.json")
CI_RTOL = 1e-6               # the same seed, circuit and simulator give the same sample
BASE_SEED = 1000
NREPEAT = 3
NNOM = 2
SIGMA_TARGET = 0.05          # fast-edge 3 sigma / mean
# slow edge ("r"/"f") and fast-edge delay of each kind
SLOW = {"sf": "f", "sr": "r"}
FAST = {"sym": ("tplh", "tphl"), "sf": ("tplh",), "sr": ("tphl",)}

FIG.register("mismatch", "make mismatch")


def cell_name(kind, x):
    return f"umb_drv_{kind}_x{x}"


def mm_lines(corner, mm):
    lines = C.model_lines(corner)
    lines[0] = (f".param MC_MM_SWITCH={int(mm)} MC_PR_SWITCH=0 corner_factor=1 "
                "process_mc_factor=1 mismatch_factor=1")
    return lines


def circuit(cell, corner, mm):
    from .char.benches import timing
    txt = timing.circuit(cell, corner, "fet")
    head = C.model_lines(corner)
    return txt.replace("\n".join(head), "\n".join(mm_lines(corner, mm)), 1)


def run_chunk(tag, cell, corner, nsamp, seed, text, label, W0, run, keys, what):
    """nsamp samples of one circuit in the worker's ngspice session: `setseed`, load
    text, then per sample `reset` (a new mismatch draw) and run(sess, ctx, W) ->
    (measures, settled), the window W doubled from W0 until the output settles
    (else an error naming `what`) -> [{key: value}]."""
    from .char.ngspice import Session
    from .char.benches.timing import MAX_TRIES
    from .char.measure import Ctx
    sess = Session.get()
    sess.cmd(f"setseed {seed}")
    sess.load(text, label)
    out = []
    try:
        for k in range(nsamp):
            sess.cmd("reset")
            ctx = Ctx(cell, corner.name, f"{tag} sample {k}")
            W = W0
            for _ in range(MAX_TRIES):
                m, ok = run(sess, ctx, W)
                if ok:
                    break
                W *= 2
            else:
                ctx.fail("settle", f"{what} not settled in a {W * 1e9:.3g} ns window")
            out.append({q: m[q] for q in keys})
    finally:
        sess.unload()
    return out


def run_session(args):
    """One chunk: (tag, cell, corner name, nsamp, seed, mm) -> (tag, [measures], seconds).
    The worker's ngspice session loads the cell's circuit after `setseed`."""
    tag, cell, corner_name, nsamp, seed, mm = args
    from .char.engine import load
    from .char.benches import timing
    corner = C.get(corner_name)
    t0 = time.time()
    W0 = load(cell, corner.name)["timing"][f"proof{NLOAD}"]["W"]
    out = run_chunk(tag, cell, corner, nsamp, seed, circuit(cell, corner, mm), f"{cell} mismatch {tag}", W0,
                    lambda sess, ctx, W: timing.run_vector(sess, corner, ctx, grids.PROOF_TR, NLOAD, 0.0, W),
                    ("tplh", "tphl", "ipk_vdd_r", "ipk_vdd_f", "ipk_vss_r", "ipk_vss_f"), "output")
    return tag, out, time.time() - t0


def usable_cpus():
    return len(os.sched_getaffinity(0))


def cell_chunks(corner, ci, ki, x, cell, samples, base_seed=BASE_SEED):
    """The chunks of one cell at one corner (ci, ki, x: the corner's, the kind's index
    and the drive, which fix the seeds) -> (mismatch chunks, [nominal, repeat])."""
    main = []
    for j in range(math.ceil(samples / CHUNK)):
        n = min(CHUNK, samples - j * CHUNK)
        main.append((f"{corner.name}_{cell}_c{j}", cell, corner.name, n,
                     base_seed + 10000 * ci + 1000 * ki + 100 * x + j, 1))
    extra = [(f"nom_{corner.name}_{cell}", cell, corner.name, NNOM, base_seed, 0),
             (f"repeat_{corner.name}_{cell}_c0", cell, corner.name, min(NREPEAT, samples),
              base_seed + 10000 * ci + 1000 * ki + 100 * x, 1)]
    return main, extra


def sessions(corners, samples):
    """Per corner and cell: ceil(samples/CHUNK) mismatch chunks (seed fixed per
    corner, cell and chunk), one nominal chunk (MC_MM_SWITCH=0, NNOM samples: must
    all be equal) and one repeat of the start of chunk 0 (same seed: must be equal)."""
    plan, extra = [], []
    for ci, corner in enumerate(corners):
        for x in DRIVES:
            for ki, kind in enumerate(KINDS):
                p, e = cell_chunks(corner, ci, ki, x, cell_name(kind, x), samples)
                plan += p
                extra += e
    return plan, extra


def sample_row(corner, x, index, by_kind):
    r = dict(corner=corner, drive=x, sample=index)
    for kind in KINDS:
        m = by_kind[kind]
        r[f"{kind}_tplh_ps"] = m["tplh"] * 1e12
        r[f"{kind}_tphl_ps"] = m["tphl"] * 1e12
        for e in ("r", "f"):
            r[f"{kind}_ipk_{e}_mA"] = max(m[f"ipk_vdd_{e}"], m[f"ipk_vss_{e}"]) * 1e3
        r[f"{kind}_works"] = m["tplh"] > 0 and m["tphl"] > 0
    return r


def run_chunks(fn, chunks, jobs, label, **pool):
    """fn(chunk) -> (tag, samples, seconds) over the chunks in `jobs` worker processes
    (pool: more ProcessPoolExecutor options), progress as each ends -> ({tag: samples}, cpu seconds)."""
    res, cpu, t0 = {}, 0.0, time.time()
    with ProcessPoolExecutor(jobs, **pool) as ex:
        futs = [ex.submit(fn, a) for a in chunks]
        for k, fu in enumerate(as_completed(futs), 1):
            tag, smp, dt = fu.result()
            res[tag] = smp
            cpu += dt
            print(f"[{label} {k}/{len(chunks)}] {tag}: {len(smp)} samples, {dt:.1f} s "
                  f"(elapsed {time.time() - t0:.0f} s)", flush=True)
    return res, cpu


def ci_chunks(chunks, extra, nsamp=CI_SAMPLES):
    """The sign-off's chunks from a full run's plan: the start of every cell's
    chunk 0 (its seed: the full run's first samples) and the nominal chunks."""
    first = [(tag, cell, corner, min(nsamp, n), seed, mm) for tag, cell, corner, n, seed, mm in chunks
             if tag.endswith("_c0")]
    return first + [e for e in extra if e[0].startswith("nom_")]


def first_samples(res, chunks, nsamp=CI_SAMPLES):
    """{chunk-0 tag: its first nsamp samples} of a run's results."""
    return {tag: res[tag][:nsamp] for tag, *_ in chunks if tag.endswith("_c0")}


def write_samples(path, samples, what):
    """The committed first samples of a full run (what the sign-off re-runs); a run
    at other corners adds its chunks to the file's."""
    os.makedirs(os.path.dirname(path), exist_ok=True)
    old = {}
    if os.path.exists(path):
        with open(path) as f:
            old = json.load(f)["samples"]
    with open(path + ".tmp", "w") as f:
        json.dump(dict(what=what, samples=dict(old, **samples)), f, indent=1, sort_keys=True)
        f.write("\n")
    os.replace(path + ".tmp", path)


def compare_samples(path, got, rtol=CI_RTOL):
    """The sign-off's samples against the committed first samples of the full run:
    [differences] (a missing file, chunk or sample is one too)."""
    if not os.path.exists(path):
        return [f"{os.path.relpath(path, ROOT)} missing: run the full sweep (it commits the first samples)"]
    with open(path) as f:
        ref = json.load(f)["samples"]
    bad = []
    for tag, smp in sorted(got.items()):
        want = ref.get(tag)
        if want is None:
            bad.append(f"{tag}: not in the committed run")
            continue
        for k, (a, b) in enumerate(zip(smp, want)):
            for q in sorted(b):
                x, y = a.get(q), b[q]
                if x is None or abs(x - y) > rtol * max(abs(x), abs(y)):
                    bad.append(f"{tag} sample {k} {q}: {x!r} now, {y!r} committed")
        if len(want) < len(smp):
            bad.append(f"{tag}: {len(want)} committed samples, {len(smp)} run")
    return bad


def simulate(corners, samples, jobs):
    plan, extra = sessions(corners, samples)
    allp = plan + extra
    jobs = max(1, min(jobs, len(allp)))
    print(f"[mismatch] {len(DRIVES) * len(KINDS)} cells, {samples} samples per cell, corners "
          f"{','.join(c.name for c in corners)}: {len(plan)} chunks of <= {CHUNK} samples "
          f"(+ {len(extra)} short nominal/repeat chunks), {jobs} sessions in parallel", flush=True)
    # the heaviest circuits (x4) first, so that no long chunk is left for the end
    order = sorted(plan, key=lambda a: -int(a[1].rsplit("_x", 1)[1])) + extra
    res, cpu = run_chunks(run_session, order, jobs, "mismatch")
    nch = math.ceil(samples / CHUNK)
    rows, checks = [], []
    for corner in corners:
        for x in DRIVES:
            per = {kind: sum((res[f"{corner.name}_{cell_name(kind, x)}_c{j}"] for j in range(nch)), [])
                   for kind in KINDS}
            rows += [sample_row(corner.name, x, i, {k: per[k][i] for k in KINDS}) for i in range(samples)]
            nom = {k: res[f"nom_{corner.name}_{cell_name(k, x)}"] for k in KINDS}
            checks.append(dict(corner=corner.name, drive=x,
                               nominal=sample_row(corner.name, x, -1, {k: nom[k][0] for k in KINDS}),
                               off_equal=all(all(v == nom[k][0] for v in nom[k][1:]) for k in KINDS),
                               repeat_equal=all(res[f"repeat_{corner.name}_{cell_name(k, x)}_c0"]
                                                == res[f"{corner.name}_{cell_name(k, x)}_c0"][:NREPEAT]
                                                for k in KINDS),
                               nrep=min(NREPEAT, samples)))
    return rows, checks, jobs, len(allp), cpu, first_samples(res, plan)


def run_ci(corners, jobs, plan_of, run, label, samples_json):
    """The sign-off's check of a committed full run: the first CI_SAMPLES samples of
    every cell's chunk 0 (the full run's seeds) must equal the committed ones, the
    samples must spread (mismatch on) and the nominal chunks (mismatch off) must
    not.  plan_of(corners) -> (chunks, extra) of the full run.  Returns 0 / 1."""
    plan, extra = plan_of(corners)
    chunks = ci_chunks(plan, extra)
    jobs = max(1, min(jobs, len(chunks)))
    print(f"[{label}] sign-off check: {CI_SAMPLES} samples of each cell's first chunk and the nominal "
          f"chunks ({len(chunks)} chunks, {jobs} sessions) against {os.path.relpath(samples_json, ROOT)}",
          flush=True)
    t0 = time.time()
    res, cpu = run_chunks(run, chunks, jobs, label, max_tasks_per_child=1)
    got = first_samples(res, chunks)
    bad = compare_samples(samples_json, got)
    flat = [s for tag, *_ in chunks if tag.startswith("nom_") for s in [res[tag]] if any(x != s[0] for x in s[1:])]
    spread = [tag for tag, smp in got.items() if len(smp) > 1 and all(x == smp[0] for x in smp[1:])]
    for b in bad[:20]:
        print(f"[{label}] DIFFERS {b}", flush=True)
    print(f"[{label}] {len(got)} chunks x {CI_SAMPLES} samples: "
          + ("equal to the committed full run" if not bad else f"{len(bad)} difference(s) from the committed run"
             " (re-run the full sweep and commit it, or find what moved)")
          + f"; mismatch off -> {'no spread' if not flat else 'SPREAD in ' + ', '.join(flat)}"
          + f"; mismatch on -> {'spread' if not spread else 'NO spread in ' + ', '.join(spread)}"
          + f" ({time.time() - t0:.0f} s, session time {cpu:.0f} s)", flush=True)
    return 1 if bad or flat or spread else 0


def stats(v):
    v = [a for a in v if a == a]
    n = len(v)
    mu = sum(v) / n
    sd = math.sqrt(sum((a - mu) ** 2 for a in v) / (n - 1)) if n > 1 else 0.0
    return n, mu, sd, min(v), max(v)


def summarize(rows, checks, corners):
    """Per corner and cell: delay statistics (with the nominal run); per asym
    cell: paired slow-edge peak counts."""
    delay, adv = [], []
    nom = {(c["corner"], c["drive"]): c["nominal"] for c in checks}
    for corner in corners:
        for x in DRIVES:
            rs = [r for r in rows if r["corner"] == corner and r["drive"] == x]
            for kind in KINDS:
                for q in FAST[kind]:
                    n, mu, sd, lo, hi = stats([r[f"{kind}_{q}_ps"] for r in rs])
                    delay.append(dict(corner=corner, cell=cell_name(kind, x), edge=q, n=n, mean=mu,
                                      sigma=sd, min=lo, max=hi, nominal=nom[corner, x][f"{kind}_{q}_ps"],
                                      works=sum(r[f"{kind}_works"] for r in rs)))
            for kind in ("sf", "sr"):
                e = SLOW[kind]
                ok = sum(1 for r in rs if r[f"{kind}_works"] and r["sym_works"]
                         and r[f"{kind}_ipk_{e}_mA"] < r[f"sym_ipk_{e}_mA"])
                ratio = [r[f"{kind}_ipk_{e}_mA"] / r[f"sym_ipk_{e}_mA"] for r in rs]
                _, pa, sa, _, _ = stats([r[f"{kind}_ipk_{e}_mA"] for r in rs])
                _, ps, ss, _, _ = stats([r[f"sym_ipk_{e}_mA"] for r in rs])
                adv.append(dict(corner=corner, drive=x, kind=kind, edge="fall" if e == "f" else "rise",
                                n=len(rs), ok=ok, asym_mean=pa, asym_sigma=sa, sym_mean=ps, sym_sigma=ss,
                                asym_nom=nom[corner, x][f"{kind}_ipk_{e}_mA"],
                                sym_nom=nom[corner, x][f"sym_ipk_{e}_mA"],
                                ratio_max=max(ratio), ratio_min=min(ratio)))
    return delay, adv


def write_csv(rows, path):
    with open(path, "w", newline="") as f:
        w = csv.DictWriter(f, fieldnames=list(rows[0]))
        w.writeheader()
        for r in rows:
            w.writerow({k: (f"{v:.6g}" if isinstance(v, float) else v) for k, v in r.items()})


def plot(rows, corner, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np
    colors = {"sym": "tab:gray", "sf": "tab:blue", "sr": "tab:red"}
    fig, axs = plt.subplots(1, len(DRIVES), figsize=(10, 3.0), dpi=80)
    for ax, x in zip(axs, DRIVES):
        rs = [r for r in rows if r["corner"] == corner and r["drive"] == x]
        series = [(kind, q, [r[f"{kind}_{q}_ps"] for r in rs]) for kind in KINDS for q in FAST[kind]]
        lo = min(min(v) for _, _, v in series)
        hi = max(max(v) for _, _, v in series)
        bins = np.linspace(lo, hi, 61)          # one bin width per panel
        for kind, q, v in series:
            dashed = kind == "sym" and q == "tphl"
            ax.hist(v, bins=bins, histtype="step" if dashed else "stepfilled",
                    alpha=1.0 if dashed else 0.55, color=colors[kind],
                    linestyle="--" if dashed else "-", label=f"{kind} {q}")
        ax.set_title(f"x{x}, {corner}, {len(rs)} samples", fontsize=9)
        ax.set_xlabel("fast-edge delay (ps)", fontsize=8)
        ax.tick_params(labelsize=7)
    axs[0].set_ylabel("samples", fontsize=8)
    axs[-1].legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def report(delay, adv, checks, samples, corners, wall, cpu, jobs, nsess, path):
    nrep = checks[0]["nrep"]
    rep_ok = all(c["repeat_equal"] for c in checks)
    off_ok = all(c["off_equal"] for c in checks)
    L = ["# Mismatch: local (per-device) variation of the drivers", "",
         "Generated by `make mismatch` (umbrellapad.mismatch); every number below is from the run.",
         "",
         "- Models: the kit's continuous core-fet models with `MC_MM_SWITCH=1 mismatch_factor=1`",
         "  (what the kit's `tt_mm` section sets): a per-instance AGAUSS Vth term on every fet finger",
         "  of the Magic **R+C-extracted** netlists (the netlist level of the proof; not reduced).",
         f"- Corner(s): {', '.join(corners)}; {samples} samples per driver.",
         "- Bench and step control: the characterization's proof bench and engine (gear, reltol 1e-5,",
         f"  trtol 1; settle check): 100 ps input (10-90 %), load of {NLOAD} minimum inverters (one INV1 +",
         f"  a CCCS drawing {NLOAD - 1}x its input current).  The load inverter is one draw (the CCCS copies",
         "  its current), so the load's own spread is that of one inverter.",
         "- Each driver is a circuit of its own; sample k of an asymmetric driver is compared with",
         "  sample k of the symmetric one (independent draws of both).",
         f"- Sessions: {nsess} chunks (<= {CHUNK} samples each: `setseed` fixed per corner, cell and chunk,",
         "  then `reset` per sample, so the numbers do not depend on the number of cores; plus the",
         f"  short checks below), {jobs} sessions in parallel.",
         f"- Wall time of this run: **{wall:.0f} s** with {jobs} parallel sessions on {usable_cpus()} "
         f"usable cores (of {os.cpu_count()});",
         f"  session time summed over all chunks {cpu:.0f} s (about {cpu / 2:.0f} s of wall time on 2 cores).",
         f"- Seeded and repeatable: the first {nrep} samples of each drive's chunk 0, re-run in a new",
         f"  session with the same seed: **{'identical' if rep_ok else 'DIFFERENT'}** (every measure as printed).",
         f"- Mismatch active: spread > 0 below; with `MC_MM_SWITCH=0` ({NNOM} samples per drive) every",
         f"  sample is **{'identical' if off_ok else 'NOT identical'}** (the 'nominal' columns).",
         "", "## Fast-edge delay", "",
         "| corner | cell | edge | N | working | nominal (ps) | mean (ps) | sigma (ps) | sigma/mean | "
         "min (ps) | max (ps) |",
         "|---|---|---|---|---|---|---|---|---|---|---|"]
    for d in delay:
        L.append(f"| {d['corner']} | {d['cell']} | {d['edge']} | {d['n']} | {d['works']} | {d['nominal']:.1f} | "
                 f"{d['mean']:.1f} | {d['sigma']:.2f} | {100 * d['sigma'] / d['mean']:.2f} % | "
                 f"{d['min']:.1f} | {d['max']:.1f} |")
    L += ["", "Histogram: `build/mismatch/mismatch_hist.png` (one panel per drive); samples:",
          "`build/mismatch/mismatch.csv`.", "",
          "## Slow-edge peak supply current, paired samples", "",
          "Peak = the larger of the driver's VDD and VSS rail peaks during the edge.", "",
          "| corner | drive | driver | slow edge | N | asym < sym | peak sym nominal; mean +- sigma (mA) | "
          "peak asym nominal; mean +- sigma (mA) | asym/sym min..max |",
          "|---|---|---|---|---|---|---|---|---|"]
    for a in adv:
        L.append(f"| {a['corner']} | x{a['drive']} | {a['kind']} | {a['edge']} | {a['n']} | "
                 f"**{a['ok']}/{a['n']}** | {a['sym_nom']:.3f}; {a['sym_mean']:.3f} +- {a['sym_sigma']:.3f} | "
                 f"{a['asym_nom']:.3f}; {a['asym_mean']:.3f} +- {a['asym_sigma']:.3f} | "
                 f"{a['ratio_min']:.3f}..{a['ratio_max']:.3f} |")
    allok = all(a["ok"] == a["n"] for a in adv)
    L += ["", f"Slow-edge peak advantage holds in every sample: **{'yes' if allok else 'NO'}**.", ""]
    with open(path, "w") as f:
        f.write("\n".join(L) + "\n")
    return allok and rep_ok and off_ok


def figure_rows(delay, samples):
    worst = max(delay, key=lambda d: 3 * d["sigma"] / d["mean"])
    v = 3 * worst["sigma"] / worst["mean"]
    return [dict(id="fast_edge_3sigma", figure=f"fast-edge delay 3 sigma / mean under local mismatch "
                 f"({samples} samples per driver, worst driver and edge)", target=f"<= {SIGMA_TARGET:.0%}",
                 value=f"{v:.2%}", met=v <= SIGMA_TARGET,
                 worst=f"{worst['cell']} {worst['edge']} {worst['corner']}")]


def main(argv=None):
    ap = argparse.ArgumentParser(prog="umbrellapad.mismatch")
    ap.add_argument("--samples", type=int, default=SAMPLES)
    ap.add_argument("--corners", default=C.TYPICAL.name)
    ap.add_argument("--jobs", type=int, default=usable_cpus())
    ap.add_argument("--report", default=os.path.join(ROOT, "reports", "mismatch.md"))
    ap.add_argument("--ci", action="store_true",
                    help="the sign-off's check: the first samples of the full run, against the committed ones")
    a = ap.parse_args(argv)
    cs = [c for c in C.select(a.corners) if not c.hv]     # the 1.8 V drivers
    if a.ci:
        return run_ci(cs, a.jobs, lambda cs_: sessions(cs_, SAMPLES), run_session, "mismatch", SAMPLES_JSON)
    corners = [c.name for c in cs]
    t0 = time.time()
    os.makedirs(OUT, exist_ok=True)
    rows, checks, jobs, nsess, cpu, first = simulate(cs, a.samples, a.jobs)
    write_samples(SAMPLES_JSON, first, f"make mismatch: the first {CI_SAMPLES} samples of each cell's first "
                  f"chunk ({a.samples} samples per cell, {', '.join(corners)}), re-run by the sign-off")
    write_csv(rows, os.path.join(OUT, "mismatch.csv"))
    plot(rows, corners[0], os.path.join(OUT, "mismatch_hist.png"))
    delay, adv = summarize(rows, checks, corners)
    wall = time.time() - t0
    os.makedirs(os.path.join(ROOT, "reports"), exist_ok=True)
    os.makedirs(os.path.dirname(os.path.abspath(a.report)), exist_ok=True)
    ok = report(delay, adv, checks, a.samples, corners, wall, cpu, jobs, nsess, a.report)
    FIG.write("mismatch", figure_rows(delay, a.samples), committed="make mismatch")
    for d in delay:
        print(f"[mismatch] {d['corner']} {d['cell']} {d['edge']}: nominal {d['nominal']:.1f} ps, "
              f"mean {d['mean']:.1f} ps, sigma {d['sigma']:.2f} ps ({d['works']}/{d['n']} working)")
    for x in adv:
        print(f"[mismatch] {x['corner']} x{x['drive']} {x['kind']} slow {x['edge']}: "
              f"asym peak < sym peak in {x['ok']}/{x['n']} samples")
    for c in checks:
        print(f"[mismatch] {c['corner']} x{c['drive']}: same seed -> "
              f"{'identical' if c['repeat_equal'] else 'DIFFERENT'}; MC_MM_SWITCH=0 -> "
              f"{'no spread' if c['off_equal'] else 'SPREAD'}")
    print(f"[mismatch] done in {wall:.0f} s (session time {cpu:.0f} s); reports/mismatch.md, "
          "build/mismatch/mismatch.csv, build/mismatch/mismatch_hist.png")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
