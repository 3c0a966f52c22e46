"""The characterization design the library used before its engine (kept only to
measure the engine against it, umbrellapad.speed): every cell in ONE circuit per
corner (a shared matrix), vectors by alterparam + reset, a fixed 8 ns half
period and `tran 20p` (which also caps the step at 20 ps), measures by `meas`
in a batch ngspice run.  Not used for any view."""
import os
import re

from .. import corners as C
from .. import tools

T1, THALF, TSTEP = 0.2e-9, 8e-9, 20e-12
TSTOP = T1 + 2 * THALF


def deck(cells, corner, vectors, out_path):
    """cells: [(name, netlist, pins)]; vectors: [(tag, tr, nload, cload)]."""
    from .benches.timing import INV1
    V = corner.vdd
    t2 = T1 + THALF
    L = [f"* legacy characterization, corner {corner.name}"] + C.model_lines(corner) + [INV1]
    for p in sorted(set(p for (_, p, _) in cells)):
        L.append(f".include {p}")
    tag0, tr0, n0, c0 = vectors[0]
    L.append(f".param tr={tr0} nload={max(n0, 1)} cload={max(c0, 1e-21)} rsw={1e-3 if n0 else 1e12}")
    L.append(f"VA a 0 DC 0 PWL(0 0 {T1} 0 {{{T1}+tr/0.8}} {V} {t2} {V} {{{t2}+tr/0.8}} 0)")
    L.append(f"VDDL vddl 0 {V}")
    for k, (name, _, pins) in enumerate(cells):
        conn = {"VDD": f"vdd{k}", "VSS": f"vss{k}", "A": f"a{k}", "PAD": f"pad{k}"}
        L += [f"VA{k} a a{k} 0", f"VDD{k} vdd{k} 0 {V}", f"VSS{k} vss{k} 0 0",
              f"X{k} " + " ".join(conn[p] for p in pins) + f" {name}", f"CL{k} pad{k} 0 {{cload}}",
              f"RL{k} pad{k} li{k} {{rsw}}", f"VS{k} li{k} lg{k} 0", f"XL{k} lg{k} lo{k} vddl 0 umb_load_inv1",
              f"FL{k} li{k} 0 VS{k} {{nload-1}}"]
    L += [".control", "set noaskquit", "option method=gear"]
    for tag, tr, n, c in vectors:
        L += [f"alterparam tr={tr}", f"alterparam nload={max(n, 1)}", f"alterparam cload={max(c, 1e-21)}",
              f"alterparam rsw={1e-3 if n else 1e12}", "reset", f"tran {TSTEP} {TSTOP}"]
        for k, (name, _, _) in enumerate(cells):
            p = f"v(pad{k})"
            for q, expr in (("tplh", f"trig v(a) val={V / 2} rise=1 targ {p} val={V / 2} rise=1"),
                            ("tphl", f"trig v(a) val={V / 2} fall=1 targ {p} val={V / 2} fall=1"),
                            ("trise", f"trig {p} val={0.1 * V} rise=1 targ {p} val={0.9 * V} rise=1"),
                            ("tfall", f"trig {p} val={0.9 * V} fall=1 targ {p} val={0.1 * V} fall=1")):
                L += [f"meas tran {q} {expr}", f'echo "MEAS {name}:{tag}:{q} $&{q}"']
        L.append("destroy all")
    L += ["quit", ".endc", ".end"]
    with open(out_path, "w") as f:
        f.write("\n".join(L) + "\n")


def run(deck_path, cwd):
    log = deck_path + ".log"
    tools.spiceinit(cwd)
    tools.run(["ngspice", "-b", deck_path], cwd, log, timeout=7200, env=dict(os.environ, OMP_NUM_THREADS="1"))
    res = {}
    for m in re.finditer(r"^MEAS (\S+):(\S+):(\w+) (\S+)", open(log).read(), re.M):
        cell, tag, q, v = m.groups()
        try:
            res.setdefault(cell, {}).setdefault(tag, {})[q] = float(v)
        except ValueError:
            res.setdefault(cell, {}).setdefault(tag, {})[q] = None
    return res
