"""The unit tests on every usable core: one `unittest` process per test module,
the modules run side by side, the longest first (so no core idles at the end).

  python -m umbrellapad.testrun [-j N] [--durations K] [--dir TESTS] [test_mod ...]

Every test of every module runs, exactly as `python -m unittest discover -s tests -v`
would run it (the same loader, one module per process: a module's classes and
their setUpClass keep their order).  Each module's verbose output is printed
whole when the module ends (no interleaving), with one timing line per test
(the seconds since the previous test ended, so a setUpClass counts in its class's first test);
the K slowest tests and the seconds per module are printed at the end, and
build/reports/testtimes.json keeps the module times for the next run's order.
Exits non-zero if any module fails, errors, skips a test (a skip decorator,
skipTest, a SkipTest in setUpClass or at import), counts an expected failure
(a waiver) or runs no test (tests/test_testrun.py runs throwaway modules
through this runner).
Progress: module, k of N, seconds, elapsed."""
import argparse
import json
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed

from . import ROOT

TESTS = os.path.join(ROOT, "tests")
TIMES = os.path.join(ROOT, "build", "reports", "testtimes.json")

# seconds per module measured two at a time on 2 cores (taskset -c 0,1) after a sign-off:
# the order on a clean clone; a module not listed here runs first
COST = {
    "test_char": 100, "test_extraction": 25, "test_ring": 90, "test_ring_hv": 70, "test_xor": 50, "test_damage": 43,
    "test_hv": 40, "test_iocells": 31, "test_klayout": 30, "test_hv_views": 18, "test_layout": 18,
    "test_lef": 10, "test_views": 8, "test_mismatch": 8, "test_parasitics": 4, "test_kitref": 4,
    "test_io": 2, "test_netcheck": 2, "test_inputs": 2, "test_ssn": 1, "test_sizing": 1, "test_rules": 1,
    "test_figures": 1, "test_imports": 1, "test_testrun": 2, "test_spec": 7, "test_gates": 8, "test_cases": 9, "test_tree": 3, "test_padslice": 5,
}


def modules(tests=TESTS):
    return sorted(f[:-3] for f in os.listdir(tests) if re.fullmatch(r"test_\w+\.py", f))


def order(mods):
    """Longest first: the last run's seconds where known, else COST, else first of all."""
    last = {}
    if os.path.exists(TIMES):
        try:
            with open(TIMES) as f:
                last = json.load(f)
        except (OSError, ValueError):
            last = {}
    return sorted(mods, key=lambda m: (-last.get(m, COST.get(m, 1e9)), m))


# run inside the worker process: the verbose runner plus a time per test
_ONE = r"""
import sys, time, unittest
sys.path.insert(0, {tests!r})
class R(unittest.TextTestResult):
    _last = time.time()
    def stopTest(self, t):
        super().stopTest(t)
        now = time.time()
        self.stream.writeln(f"[time] {{t.id()}} {{now - R._last:.2f}} s"); self.stream.flush()
        R._last = now
suite = unittest.defaultTestLoader.loadTestsFromName({mod!r})
r = unittest.TextTestRunner(stream=sys.stdout, verbosity=2, resultclass=R).run(suite)
print(f"[runner] ran {{r.testsRun}}, skipped {{len(r.skipped)}}, expected failures {{len(r.expectedFailures)}}")
sys.exit(0 if r.wasSuccessful() and r.testsRun and not r.skipped and not r.expectedFailures else 1)
"""


def run_module(mod, tests=TESTS):
    t0 = time.time()
    p = subprocess.run([sys.executable, "-c", _ONE.format(tests=tests, mod=mod)], cwd=tests,
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                       env=dict(os.environ, PYTHONUNBUFFERED="1"))
    return mod, p.returncode, p.stdout, time.time() - t0


def main(argv=None):
    ap = argparse.ArgumentParser(prog="umbrellapad.testrun")
    ap.add_argument("-j", "--jobs", type=int, default=len(os.sched_getaffinity(0)))
    ap.add_argument("--durations", type=int, default=25, help="print the K slowest tests")
    ap.add_argument("--dir", default=TESTS, help="the test folder (default tests/)")
    ap.add_argument("mods", nargs="*")
    a = ap.parse_args(argv)
    tests = os.path.abspath(a.dir)
    mods = a.mods or modules(tests)
    unknown = [m for m in mods if not os.path.exists(os.path.join(tests, m + ".py"))]
    if unknown:
        print(f"error: no test module {', '.join(unknown)} in {tests}", file=sys.stderr)
        return 2
    mods = order(mods)
    t0 = time.time()
    print(f"[tests] {len(mods)} modules, {a.jobs} at a time, longest first: {' '.join(mods)}", flush=True)
    res, times, per_test = {}, {}, []
    with ThreadPoolExecutor(max(1, a.jobs)) as ex:
        futs = [ex.submit(run_module, m, tests) for m in mods]
        for k, f in enumerate(as_completed(futs), 1):
            mod, rc, out, dt = f.result()
            res[mod], times[mod] = (rc, out), round(dt, 1)
            print(f"\n===== [tests {k}/{len(mods)}] {mod}: {'ok' if rc == 0 else 'FAIL'} in {dt:.1f} s "
                  f"(elapsed {time.time() - t0:.1f} s)", flush=True)
            print(out, end="" if out.endswith("\n") else "\n", flush=True)
            per_test += [(float(s), n) for n, s in re.findall(r"^\[time\] (\S+) ([\d.]+) s$", out, re.M)]
    ran = sum(int(n) for _, out in res.values() for n in re.findall(r"^Ran (\d+) tests? in", out, re.M))
    bad = sorted(m for m, (rc, _) in res.items() if rc != 0)
    print(f"\n[tests] slowest {a.durations} tests (s since the previous test ended: a class's setUpClass counts in its first test):")
    for s, n in sorted(per_test, reverse=True)[:a.durations]:
        print(f"  {s:8.2f}  {n}")
    print("[tests] seconds per module: " + ", ".join(f"{m} {times[m]:.0f}" for m in sorted(times, key=times.get,
                                                                                        reverse=True)))
    if not a.mods and tests == TESTS:
        os.makedirs(os.path.dirname(TIMES), exist_ok=True)
        with open(TIMES + ".tmp", "w") as f:
            json.dump(times, f, indent=1, sort_keys=True)
        os.replace(TIMES + ".tmp", TIMES)
    print(f"\nRan {ran} tests in {time.time() - t0:.1f}s (all modules, {a.jobs} at a time)")
    if bad:
        print(f"FAILED (modules: {', '.join(bad)})")
        return 1
    print("OK")
    return 0


if __name__ == "__main__":
    sys.exit(main())
