"""ngspice engine: one session per corner loads the models once and runs every
vector (input transition, load) for every cell of that corner (alterparam +
reset), printing one MEAS line per cell, vector and quantity.

Bench per cell k (all cells share the input source, each has its own rails so
its supply currents are measured alone):
  VA -> VAk (0 V, input charge) -> A;  VDDk, VSSk (0 V) driver rails;
  PAD -> C = {cload}  and  -> R = {rsw} -> N minimum inverters (INV1 of the
  vocabulary: Wn = 0.42, Wp = 0.84, L = 0.15) on their own rail.
N identical inverters driven by one node draw N times the input current of one:
one real INV1 is simulated and a current-controlled source draws (N-1) times
its input current from the node (exact for identical loads; ngspice ignores m
on subcircuit calls and nf changes the model bin, both tested).
The input ramp is linear 0-100 % over tr/0.8, so its 10-90 % transition is tr."""
import os
import re

from . import tools

CORNERS = ("tt", "ss", "ff", "sf", "fs")
VDD = 1.8
T1 = 0.2e-9             # A rises
THALF = 8e-9            # A falls at T1 + THALF
TSTOP = T1 + 2 * THALF
TSTEP = 20e-12
QUANTITIES = ("tplh", "tphl", "trise", "tfall", "ivdd_r", "ivdd_f", "ivss_r", "ivss_f",
              "qdd_r", "qdd_f", "qin_r", "qin_f", "vhi", "vlo", "vlo0", "qci")


def model_lines(corner):
    """Core fets only: the continuous-model files of the combined library."""
    d = os.path.join(tools.TECH, "combined", "continuous")
    return [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
            f".include {d}/parameters_fet_{corner}.spice",
            f".include {d}/parameters_res_nom.spice",
            f".include {d}/parameters_cap_nom.spice",
            f".include {d}/models_global.spice",
            f".include {d}/models_fet.spice"]


INV1 = """* load: the K-sized minimum inverter INV1 of the vocabulary (real devices)
.subckt umb_load_inv1 a y vdd vss
XN y a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XP y a vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
.ends
"""


def _roles(cell, k):
    """Bench nodes of a slice's signal pins by role: input -> a<k>, output ->
    pad<k> (the loaded node), enable tied on (tri-state timing)."""
    from . import slices
    if not slices.is_driver(cell):
        return {"A": f"a{k}", "PAD": f"pad{k}"}       # a reference cell wrapped onto A / PAD
    sz = slices.load(cell)[2]
    m = {sz.pins["in"]: f"a{k}", sz.pins["out"]: f"pad{k}"}
    if sz.kind == "tristate":
        m[sz.pins["en"]] = f"vdd{k}"
    return m


def deck(cells, corner, vectors, out_path, models=None):
    """cells: [(name, netlist_path, pins)]; vectors: [(tag, tr_s, nload, cload_F)].
    nload = 0 disconnects the inverter load (R = 1 Tohm)."""
    t2 = T1 + THALF
    L = [f"* umbrellapad characterization, corner {corner}"] + (models or model_lines(corner))
    L.append(INV1)
    for p in sorted(set(p for (_, p, _) in cells)):
        L.append(f".include {p}")
    tag0, tr0, n0, c0 = vectors[0]
    L.append(f".param tr={tr0} nload={max(n0, 1)} cload={c0} rsw={1e-3 if n0 else 1e12}")
    L.append(f".param t1={T1} t2={t2}")
    ramp = "{tr/0.8}"
    L.append(f"VA a 0 DC 0 PWL(0 0 {{t1}} 0 {{t1+tr/0.8}} {VDD} {{t2}} {VDD} {{t2+tr/0.8}} 0)")
    L.append(f"VCI ci 0 PWL(0 0 {{t1}} 0 {{t1+tr/0.8}} {VDD} {{t2}} {VDD} {{t2+tr/0.8}} 0)")
    L.append(f"VDDL vddl 0 {VDD}")
    L.append("XCI ci cio vddl 0 umb_load_inv1")
    for k, (name, _, pins) in enumerate(cells):
        conn = {"VDD": f"vdd{k}", "VSS": f"vss{k}"}
        conn.update(_roles(name, k))
        L.append(f"VA{k} a a{k} 0")
        L.append(f"VDD{k} vdd{k} 0 {VDD}")
        L.append(f"VSS{k} vss{k} 0 0")
        L.append(f"X{k} " + " ".join(conn[p] for p in pins) + f" {name}")
        L.append(f"CL{k} pad{k} 0 {{cload}}")
        L.append(f"RL{k} pad{k} li{k} {{rsw}}")
        L.append(f"VS{k} li{k} lg{k} 0")
        L.append(f"XL{k} lg{k} lo{k} vddl 0 umb_load_inv1")
        L.append(f"FL{k} li{k} 0 VS{k} {{nload-1}}")
    L.append(".control")
    L.append("set noaskquit")
    L.append("option method=gear")
    # leakage: DC operating points with A low and A high
    for lvl, tag in ((0, "lo"), (VDD, "hi")):
        L.append(f"alter @VA[dc]={lvl}")
        L.append("op")
        for k, (name, _, _) in enumerate(cells):
            L.append(f"let ilk = -i(vdd{k})")
            L.append(f'echo "MEAS {name}:dc:leak_{tag} $&ilk"')
        L.append("destroy all")
    L.append("alter @VA[dc]=0")
    for tag, tr, n, c in vectors:
        L.append(f"alterparam tr={tr}")
        L.append(f"alterparam nload={max(n, 1)}")
        L.append(f"alterparam cload={c}")
        L.append(f"alterparam rsw={1e-3 if n else 1e12}")
        L.append("reset")
        L.append(f"tran {TSTEP} {TSTOP}")
        L.append(f"meas tran qci integ i(vci) from={T1} to={t2}")
        L.append(f'echo "MEAS _inv1:{tag}:qci $&qci"')
        for k, (name, _, _) in enumerate(cells):
            p = f"v(pad{k})"
            h, l = 0.9 * VDD, 0.1 * VDD
            m = {"tplh": f"trig v(a) val={VDD/2} rise=1 targ {p} val={VDD/2} rise=1",
                 "tphl": f"trig v(a) val={VDD/2} fall=1 targ {p} val={VDD/2} fall=1",
                 "trise": f"trig {p} val={l} rise=1 targ {p} val={h} rise=1",
                 "tfall": f"trig {p} val={h} fall=1 targ {p} val={l} fall=1",
                 "ivdd_r": f"min i(vdd{k}) from={T1} to={t2}",
                 "ivdd_f": f"min i(vdd{k}) from={t2} to={TSTOP}",
                 "ivss_r": f"max i(vss{k}) from={T1} to={t2}",
                 "ivss_f": f"max i(vss{k}) from={t2} to={TSTOP}",
                 "qdd_r": f"integ i(vdd{k}) from={T1} to={t2}",
                 "qdd_f": f"integ i(vdd{k}) from={t2} to={TSTOP}",
                 "qin_r": f"integ i(va{k}) from={T1} to={t2}",
                 "qin_f": f"integ i(va{k}) from={t2} to={TSTOP}",
                 "vhi": f"find {p} at={t2 - 0.05e-9}",
                 "vlo": f"find {p} at={TSTOP - 0.05e-9}",
                 "vlo0": f"find {p} at={T1 - 0.05e-9}",
                 }
            for q, expr in m.items():
                L.append(f"meas tran {q} {expr}")
                L.append(f'echo "MEAS {name}:{tag}:{q} $&{q}"')
        L.append("destroy all")
    L.append("quit")
    L.append(".endc")
    L.append(".end")
    with open(out_path, "w") as f:
        f.write("\n".join(L) + "\n")


def run(deck_path, cwd):
    log = deck_path + ".log"
    env = dict(os.environ, OMP_NUM_THREADS="1")
    tools.spiceinit(cwd)
    rc = tools.run(["ngspice", "-b", deck_path], cwd, log, timeout=3000, env=env)
    txt = open(log).read()
    res = {}
    for m in re.finditer(r"^MEAS (\S+):(\S+):(\w+) (\S+)", txt, re.M):
        cell, tag, q, v = m.groups()
        try:
            val = float(v)
        except ValueError:
            val = None
        res.setdefault(cell, {}).setdefault(tag, {})[q] = val
    if rc != 0 and not res:
        raise tools.ToolError(f"ngspice failed on {deck_path}; see {log}")
    return res


def figures(m):
    """Derived per-edge figures.  Currents into a source's + node are positive in
    ngspice, so current drawn from VDD is -i(VDDk); VSSk (0 V, + at the cell)
    carries the cell's ground current as +i(VSSk)."""
    f = dict(m)

    def g(k):
        v = m.get(k)
        return v if v is not None else float("nan")
    for e in ("r", "f"):
        f[f"ipeak_vdd_{e}"] = -g(f"ivdd_{e}")
        f[f"ipeak_vss_{e}"] = g(f"ivss_{e}")
        f[f"ipeak_{e}"] = max(f[f"ipeak_vdd_{e}"], f[f"ipeak_vss_{e}"])
        f[f"energy_{e}"] = -g(f"qdd_{e}") * VDD
        f[f"cin_{e}"] = abs(g(f"qin_{e}")) / VDD
    if m.get("trise") and m.get("tfall"):
        f["tf_tr"] = m["tfall"] / m["trise"]
    return f


def works(m, vdd=VDD):
    """Output follows input: low before, high after A rises, low after A falls."""
    try:
        return (m["vlo0"] < 0.1 * vdd and m["vhi"] > 0.9 * vdd and m["vlo"] < 0.1 * vdd
                and m["tplh"] and m["tphl"] and 0 < m["tplh"] < THALF and 0 < m["tphl"] < THALF)
    except (KeyError, TypeError):
        return False


def run_bench(deck_fn, out_dir, cell, corner, tag):
    """One single-cell bench (tri-state, clamp): write the deck with deck_fn(cell,
    corner, path), run it in out_dir and return its 'MEAS name value' lines."""
    os.makedirs(out_dir, exist_ok=True)
    p = os.path.join(out_dir, f"{tag}_{cell}_{corner}.spice")
    deck_fn(cell, corner, p)
    tools.spiceinit(out_dir)
    tools.run(["ngspice", "-b", p], out_dir, p + ".log", env=dict(os.environ, OMP_NUM_THREADS="1"))
    res = {}
    with open(p + ".log") as f:
        txt = f.read()
    for m in re.finditer(r"^MEAS (\w+) (\S+)", txt, re.M):
        try:
            res[m.group(1)] = float(m.group(2))
        except ValueError:
            res[m.group(1)] = None
    return res


def run_bench_all(run_fn, out_dir, cells, corners, tag):
    """run_fn(cell, corner, tag) for every cell and corner; one JSON per cell."""
    import json
    from concurrent.futures import ProcessPoolExecutor
    out = {c: {} for c in cells}
    jobs = [(c, corner) for c in cells for corner in corners]
    if not jobs:
        return out
    with ProcessPoolExecutor(max(1, min(len(jobs), len(os.sched_getaffinity(0))))) as ex:
        for (c, corner), m in zip(jobs, ex.map(run_fn, *zip(*jobs), [tag] * len(jobs))):
            out[c][corner] = m
    for c in cells:
        with open(os.path.join(out_dir, f"{tag}_{c}.json"), "w") as f:
            json.dump(out[c], f, indent=1, sort_keys=True)
    return out
