"""Sign-off: every check of the library in one run (what `make test` and CI run).

Stages (each timed): build + check (Magic DRC, KLayout deck, LVS, extraction,
post-layout benches, arrays, the 8-slice strip), characterization (5 corners),
the proof, the unit tests (views equal the regenerated ones, arc re-simulation,
Verilog vs extraction, XOR against the kit, damaged copies, the pad ring, ...).
Prints a summary (cell x check, damaged copy -> check that caught it, stage
times) and exits non-zero on any failure."""
import json
import os
import re
import subprocess
import sys
import time

from . import ROOT

PY = sys.executable


def stage(name, args):
    t0 = time.time()
    print(f"\n===== [signoff] {name}: {' '.join(args)}", flush=True)
    p = subprocess.Popen([PY, "-m"] + args, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    out = []
    for ln in p.stdout:
        print(ln, end="", flush=True)
        out.append(ln)
    rc = p.wait()
    return dict(name=name, rc=rc, t=time.time() - t0, out="".join(out))


def main():
    t_all = time.time()
    stages = [stage("build + check", ["umbrellapad.flow", "all"]),
              stage("characterization", ["umbrellapad.char"]),
              stage("proof", ["umbrellapad.proof"]),
              stage("unit tests", ["unittest", "discover", "-s", "tests", "-v"]),
              stage("ssn (reduced)", ["umbrellapad.ssn", "--reduced", "--jobs", "2"])]
    print("\n===== [signoff] summary\n")
    try:
        with open(os.path.join(ROOT, "build", "reports", "check.json")) as f:
            chk = json.load(f)
    except FileNotFoundError:
        chk = {"cells": [], "arrays": []}
    arrays = {a["array"]: a for a in chk["arrays"]}

    def arr(name):
        a = arrays.get(name)
        if not a:
            return "-"
        return "ok" if not (a["magic_drc"] or a["klayout_drc"]) and a.get("lvs") in (None, "match") else "FAIL"
    hdr = f"{'cell':22s} {'Magic DRC':>9s} {'KLayout':>8s} {'LVS':>6s} {'abut x3':>8s} {'in spacers':>10s} {'post-layout':>12s}"
    print(hdr)
    print("-" * len(hdr))
    for r in chk["cells"]:
        c = r["cell"]
        sims = r.get("sim", {})
        simfail = any(f_.startswith(c + " ") and ("sim" in f_ or "bench" in f_) for f_ in chk.get("fails", []))
        post = "FAIL" if simfail or r.get("bench") == "FAIL" else ("ok" if sims or r.get("bench") else "-")
        print(f"{c:22s} {r['magic_drc']:9d} {r['klayout_drc']:8d} {'ok' if r['lvs'] == 'match' else 'FAIL':>6s} "
              f"{arr(c + '_abut3'):>8s} {arr(c + '_in_spacers'):>10s} {post:>12s}")
    if "strip8" in arrays:
        print(f"{'strip of 8 slices':22s} {arrays['strip8']['magic_drc']:9d} {arrays['strip8']['klayout_drc']:8d} "
              f"{'ok' if arrays['strip8'].get('lvs') == 'match' else 'FAIL':>6s}")
    fails_chk = chk.get("fails", [])
    for f_ in fails_chk:
        print("  FAIL " + f_)
    tests = re.findall(r"^(test_\w+) \(([\w.]+)\)[^\n]*?(?:\n[^\n]*?)?\.\.\. (ok|FAIL|ERROR|skipped[^\n]*)",
                       stages[3]["out"], re.M)
    print(f"\n{'unit test':64s} result")
    print("-" * 72)
    for name, where, res in tests:
        print(f"{where.split('.', 1)[-1] + '.' + name if not where.endswith(name) else where:64s} {res}")
    verdict = re.findall(r"^(Ran \d+ tests.*|OK.*|FAILED.*)$", stages[3]["out"], re.M)
    print("unittest: " + "; ".join(verdict[-2:]) + " (tests whose output interleaves are counted there)")
    dm = os.path.join(ROOT, "build", "reports", "damage.md")
    if os.path.exists(dm):
        print("\ndamaged copies (each must be caught):\n")
        print(open(dm).read())
    print(f"\n{'stage':24s} {'time (s)':>9s} result")
    for s in stages:
        print(f"{s['name']:24s} {s['t']:9.1f} {'ok' if s['rc'] == 0 else 'FAIL'}")
    total = time.time() - t_all
    print(f"{'total':24s} {total:9.1f}")
    bad = [s["name"] for s in stages if s["rc"] != 0]
    os.makedirs(os.path.join(ROOT, "build", "reports"), exist_ok=True)
    with open(os.path.join(ROOT, "build", "reports", "signoff.json"), "w") as f:
        json.dump(dict(stages=[{k: v for k, v in s.items() if k != "out"} for s in stages],
                       tests=tests, total_s=total), f, indent=1)
    if bad:
        print(f"\nSIGN-OFF FAILED: {', '.join(bad)}")
        return 1
    print("\nSIGN-OFF PASSED")
    return 0


if __name__ == "__main__":
    sys.exit(main())
