"""Sign-off: every check of the library in one run (what `make test` and CI run).

Stages (each timed): build + check (Magic DRC, KLayout deck, LVS, extraction,
post-layout benches, arrays, the 8-slice strip), parasitics (post-layout vs
schematic, reports/parasitics.md), characterization (8 corners),
the proof, the kit references (reduced: typical corner, gpiov2 at one load;
tests/test_kitref.py reads it), the unit tests (views equal the regenerated ones, arc re-simulation,
Verilog vs extraction, XOR against the kit, damaged copies, the pad ring, ...).
Stages that do not read each other's output run side by side (STAGES: what
each reads), the unit tests last (one process per test module on every core,
umbrellapad.testrun); each stage's output lines carry its tag.
Prints a summary (cell x check, damaged copy -> check that caught it, stage
wall and CPU seconds) and exits non-zero on any failure."""
import hashlib
import json
import os
import re
import subprocess
import sys
import threading
import time

from . import ROOT

PY = sys.executable

# (name, module args, the stages whose output it reads).  A stage starts as soon as
# every stage it reads has passed; at most len(cores) stages run side by side (each
# stage runs its own jobs on every core), the one that the most work waits on first,
# so both cores stay busy to the end.  Every stage runs, also after a failed one
# (as when they ran one after the other): the summary names every failure.
STAGES = [
    ("build + check", ["umbrellapad.flow", "all", "--no-sim"], []),
    ("characterization", ["umbrellapad.char"], ["build + check"]),
    ("post-layout verdicts", ["umbrellapad.flow", "postlayout"], ["characterization"]),
    ("bench reports", ["umbrellapad.char.reports"], ["characterization"]),
    ("parasitics", ["umbrellapad.parasitics"], ["build + check"]),
    ("Liberty sanity", ["umbrellapad.char.sanity"], []),
    ("Liberty arcs", ["umbrellapad.char.arccheck"], ["build + check"]),
    # every Liberty entry type against the check's own simulation (typical and slow corner)
    ("Liberty entries", ["umbrellapad.libcheck"], ["build + check"]),
    # every output pad cell at least as slow as its slice, every corner file of both families
    ("pad cells vs slices", ["umbrellapad.libcheck.padslice"], []),
    # every Verilog specify delay against the Liberty it names
    ("Verilog delays", ["umbrellapad.vlogcheck"], []),
    # no Liberty entry depends on the window: the cells with a DC current in some state
    ("window check", ["umbrellapad.char.windows", "--signoff"], ["characterization"]),
    ("proof", ["umbrellapad.proof"], ["characterization"]),
    ("kit references (reduced)", ["umbrellapad.kitref", "--ci"], ["characterization"]),
    ("mismatch (vs committed)", ["umbrellapad.mismatch", "--ci"], ["characterization"]),
    ("ssn (reduced)", ["umbrellapad.ssn", "--reduced", "--jobs", "2"], ["build + check"]),
    ("3.3 V proof", ["umbrellapad.hvproof"], ["characterization"]),
    ("3.3 V mismatch (vs committed)", ["umbrellapad.hvmismatch", "--ci"],
     ["characterization"]),   # reads the nominal runs of build/char
    ("unit tests", ["umbrellapad.testrun"], None),          # None: after every other stage
]
# seconds of CPU per stage on this machine (2 cores): which ready stage starts first
_COST = {"build + check": 900, "characterization": 2100, "unit tests": 1000, "kit references (reduced)": 200,
         "ssn (reduced)": 160, "mismatch (vs committed)": 40, "parasitics": 90, "Liberty arcs": 25,
         "3.3 V mismatch (vs committed)": 60, "Liberty entries": 460, "window check": 90, "Verilog delays": 5,
         "pad cells vs slices": 10}


# committed outputs the sign-off regenerates (reports, Liberty, views): what a run
# writes there must equal what is committed, or the committed file is stale
WATCH = ("reports", "lib", "cells")


def _normal(rel, data):
    """A committed file's content as compared: the figures list without its `ci`
    rows (the run's own wall time) and its row count."""
    if rel == os.path.join("reports", "figures.md"):
        lines = data.decode().splitlines(keepends=True)
        data = "".join(ln for ln in lines if not ln.startswith(("| ci |", "Rows: "))).encode()
    return hashlib.sha256(data).hexdigest()


def snapshot(root=ROOT, watch=WATCH):
    """{path relative to root: content digest} of every file under the watched folders."""
    out = {}
    for d in watch:
        for dp, _, files in os.walk(os.path.join(root, d)):
            for f in files:
                p = os.path.join(dp, f)
                rel = os.path.relpath(p, root)
                with open(p, "rb") as fh:
                    out[rel] = _normal(rel, fh.read())
    return out


def changed(before, after):
    """Files the run changed, added or removed (sorted)."""
    return sorted(p for p in set(before) | set(after) if before.get(p) != after.get(p))


class _Stage:
    def __init__(self, name, args, tag):
        self.name, self.args, self.tag = name, args, tag
        self.t0 = time.time()
        print(f"\n===== [signoff] {name}: {' '.join(args)}", flush=True)
        self.p = subprocess.Popen([PY, "-m"] + args, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                  text=True)
        self.out = []
        self.reader = threading.Thread(target=self._read, daemon=True)
        self.reader.start()

    def _read(self):
        for ln in self.p.stdout:
            print(f"{self.tag}| {ln}", end="", flush=True)
            self.out.append(ln)

    def poll(self):
        """The result dict once the stage ended (wall and CPU seconds of the
        stage's process tree), else None."""
        pid, status, ru = os.wait4(self.p.pid, os.WNOHANG)
        if pid == 0:
            return None
        self.p.returncode = os.waitstatus_to_exitcode(status)
        self.reader.join()
        t = time.time() - self.t0
        cpu = ru.ru_utime + ru.ru_stime
        print(f"===== [signoff] {self.name}: {'ok' if self.p.returncode == 0 else 'FAIL'} in {t:.1f} s "
              f"({cpu:.0f} s CPU)", flush=True)
        return dict(name=self.name, rc=self.p.returncode, t=t, cpu=cpu, out="".join(self.out))


def stage(name, args):
    """One stage on its own (the shared cases, the figures list at the end)."""
    s = _Stage(name, args, "".join(w[0] for w in re.findall(r"[A-Za-z]+", name))[:4])
    while True:
        r = s.poll()
        if r:
            return r
        time.sleep(0.2)


def run_stages(spec, slots):
    names = [n for n, _, _ in spec]
    deps = {n: (d if d is not None else [m for m in names if m != n]) for n, _, d in spec}
    args = {n: a for n, a, _ in spec}
    tags = {n: "".join(w[0] for w in re.findall(r"[A-Za-z]+", n))[:4] for n in names}

    def weight(n):      # the stage's CPU plus the most that waits on it
        after = [m for m in names if n in deps[m]]
        return _COST.get(n, 60) + max((weight(m) for m in after), default=0)
    todo = sorted(names, key=lambda n: (-weight(n), names.index(n)))
    done, running = {}, {}
    while todo or running:
        for n in list(todo):
            if len(running) >= slots:
                break
            if all(d in done for d in deps[n]):
                todo.remove(n)
                running[n] = _Stage(n, args[n], tags[n])
        for n, s in list(running.items()):
            r = s.poll()
            if r:
                done[n] = r
                del running[n]
        time.sleep(0.2)
    return [done[n] for n in names]


CI_CORES, CI_SECONDS = 2, 1800          # the figure: make test within 30 min on 2 cores


def ci_time_met(ncpu, wall):
    """The ci_time figure: a run on at most CI_CORES cores that took at most CI_SECONDS."""
    return ncpu <= CI_CORES and wall <= CI_SECONDS


def main():
    t_all = time.time()
    before = snapshot()
    stages = run_stages(STAGES, max(1, len(os.sched_getaffinity(0))))
    tests_out = stages[-1]["out"]
    # the shared cases last: each runs the library's own checks on outside inputs (one
    # builds with a wrong kit name and must leave build/ untouched: nothing else runs then)
    stages.append(stage("shared cases", ["umbrellapad.cases"]))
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
    print(f"\n{'stage':24s} {'time (s)':>9s} {'CPU (s)':>8s} result")
    for s in stages:
        print(f"{s['name']:24s} {s['t']:9.1f} {s['cpu']:8.0f} {'ok' if s['rc'] == 0 else 'FAIL'}")
    # the sign-off's own time is a figure: make test within 30 min on 2 cores
    from . import figures
    ncpu, wall = len(os.sched_getaffinity(0)), time.time() - t_all
    figures.write("ci", [dict(id="ci_time", figure="make test (the sign-off) wall time on 2 cores",
                              target="<= 1800 s on 2 cores",
                              value=f"{wall:.0f} s on {ncpu} core(s)" + ("" if ncpu <= 2 else
                                                                          " (not a 2-core run: not the figure)"),
                              met=ci_time_met(ncpu, wall))])
    # the figures list: every stated target with its measured value; the rows not met
    fig = stage("figures list", ["umbrellapad.figures"])
    stages.append(fig)
    total = time.time() - t_all
    print(f"{'total':24s} {total:9.1f} {sum(s['cpu'] for s in stages):8.0f}   "
          f"(stages side by side on {len(os.sched_getaffinity(0))} cores)")
    bad = [s["name"] for s in stages if s["rc"] != 0]
    moved = changed(before, snapshot())
    if moved:
        print("\ncommitted outputs this run regenerated differently (the committed ones are stale: commit "
              "the regenerated files, or find what moved):")
        for p in moved:
            print(f"  {p}")
        bad.append(f"{len(moved)} committed output(s) differ from this run's")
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
