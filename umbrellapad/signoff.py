"""Sign-off: every check of the library in one run (what `make test` and CI run).

Stages (each timed): build + check (Magic DRC, KLayout deck, LVS, extraction,
post-layout benches, arrays, the 8-slice strip), parasitics (post-layout vs
schematic, reports/parasitics.md), characterization (8 corners),
the proof, the kit references (reduced: typical corner, gpiov2 at one load;
tests/test_kitref.py reads it), the unit tests (views equal the regenerated ones, arc re-simulation,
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
    stages = [stage("build + check", ["umbrellapad.flow", "all", "--no-sim"]),
              stage("characterization", ["umbrellapad.char"]),
              stage("post-layout verdicts", ["umbrellapad.flow", "postlayout"]),
              stage("bench reports", ["umbrellapad.char.reports"]),
              stage("parasitics", ["umbrellapad.parasitics"]),
              stage("Liberty sanity", ["umbrellapad.char.sanity"]),
              stage("Liberty arcs", ["umbrellapad.char.arccheck"]),
              stage("proof", ["umbrellapad.proof"]),
              stage("kit references (reduced)", ["umbrellapad.kitref", "--ci"]),
              stage("mismatch (reduced)", ["umbrellapad.mismatch", "--samples", "25", "--report",
                                           os.path.join(ROOT, "build", "reports", "mismatch_ci.md")]),
              stage("ssn (reduced)", ["umbrellapad.ssn", "--reduced", "--jobs", "2"]),
              stage("unit tests", ["unittest", "discover", "-s", "tests", "-v"])]
    tests_out = stages[-1]["out"]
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
    def conn(r):
        """(LVS, net check) columns: a device-less slice has no LVS, only its net check."""
        if r.get("lvs") is None and "net_check" in r:
            return "-", "ok" if r["net_check"] == "nets ok" else "FAIL"
        return ("ok" if r.get("lvs") == "match" else "FAIL"), "-"
    try:
        with open(os.path.join(ROOT, "build", "reports", "postlayout.json")) as f:
            pl = json.load(f)
    except FileNotFoundError:
        pl = {"fails": [], "cells": []}
    hdr = (f"{'cell':22s} {'Magic DRC':>9s} {'KLayout':>8s} {'LVS':>6s} {'net check':>9s} "
           f"{'row (sp c c c sp)':>17s} {'post-layout':>12s}")
    print(hdr)
    print("-" * len(hdr))
    for r in chk["cells"]:
        c = r["cell"]
        from .flow import has_bench
        post = ("FAIL" if any(f_.startswith(c + " ") for f_ in pl["fails"]) else
                ("ok" if c in pl["cells"] and has_bench(c) else "-"))
        lvs, nets = conn(r)
        row = arr(c + "_row") if (c + "_row") in arrays else arr(c + "_abut3")
        print(f"{c:22s} {r['magic_drc']:9d} {r['klayout_drc']:8d} {lvs:>6s} {nets:>9s} {row:>17s} {post:>12s}")
    if "strip8" in arrays:
        print(f"{'strip of 8 slices':22s} {arrays['strip8']['magic_drc']:9d} {arrays['strip8']['klayout_drc']:8d} "
              f"{'ok' if arrays['strip8'].get('lvs') == 'match' else 'FAIL':>6s} {'-':>9s}")
    io = os.path.join(ROOT, "build", "reports", "iocheck.json")
    if os.path.exists(io):
        with open(io) as f:
            ioc = json.load(f)
        print(f"\n{'pad cell':22s} {'Magic DRC':>9s} {'KLayout':>8s} {'LVS':>6s}   (alone; io_strip: abutted)")
        for r in ioc["rows"]:
            print(f"{r['name']:22s} {r['magic_drc']:9d} {r['klayout_drc']:8d} "
                  f"{'ok' if r['lvs'].startswith('match') else 'FAIL':>6s}")
        for f_ in ioc["fails"]:
            print("  FAIL " + f_)
    fails_chk = chk.get("fails", [])
    for f_ in fails_chk:
        print("  FAIL " + f_)
    tests = re.findall(r"^(test_\w+) \(([\w.]+)\)[^\n]*?(?:\n[^\n]*?)?\.\.\. (ok|FAIL|ERROR|skipped[^\n]*)",
                       tests_out, re.M)
    print(f"\n{'unit test':64s} result")
    print("-" * 72)
    for name, where, res in tests:
        print(f"{where.split('.', 1)[-1] + '.' + name if not where.endswith(name) else where:64s} {res}")
    verdict = re.findall(r"^(Ran \d+ tests.*|OK.*|FAILED.*)$", tests_out, re.M)
    print("unittest: " + "; ".join(verdict[-2:]) + " (tests whose output interleaves are counted there)")
    dm = os.path.join(ROOT, "build", "reports", "damage.md")
    if os.path.exists(dm):
        print("\ndamaged copies (each must be caught):\n")
        print(open(dm).read())
    print(f"\n{'stage':24s} {'time (s)':>9s} result")
    for s in stages:
        print(f"{s['name']:24s} {s['t']:9.1f} {'ok' if s['rc'] == 0 else 'FAIL'}")
    # the figures list: every stated target with its measured value; the rows not met
    fig = stage("figures list", ["umbrellapad.figures"])
    stages.append(fig)
    total = time.time() - t_all
    print(f"{'total':24s} {total:9.1f}")
    bad = [s["name"] for s in stages if s["rc"] != 0]
    skipped = [t for t in tests if t[2].startswith("skipped")]
    if skipped:
        bad.append(f"{len(skipped)} skipped unit test(s): nothing may be skipped")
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
