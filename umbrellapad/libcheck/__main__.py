"""python -m umbrellapad.libcheck [FILE.lib ...] [--jobs N]: see umbrellapad.libcheck."""
import argparse
import json
import os
import sys
import time

from .. import ROOT, InputError
from . import check_many, signoff_files, compare
from .bench import SimError
from .claims import ClaimError


def main(argv=None):
    ap = argparse.ArgumentParser(prog="umbrellapad.libcheck")
    ap.add_argument("files", nargs="*")
    ap.add_argument("--jobs", type=int, default=None)
    a = ap.parse_args(argv)
    files = a.files or signoff_files()
    t0 = time.time()
    report, bad_files = {}, []
    print(f"[libcheck] {len(files)} file(s): " + ", ".join(os.path.relpath(os.path.abspath(p), ROOT) for p in files),
          flush=True)
    try:
        results = check_many(files, a.jobs, log=lambda s: print(s, flush=True))
    except (SimError, ClaimError, InputError) as e:
        print(f"[libcheck] ERROR {e}", flush=True)
        return 1
    for p in files:
        rel = os.path.relpath(os.path.abspath(p), ROOT)
        res = results[p]
        sm = res.summary()
        print(f"[libcheck] {rel}: {len(res.rows)} verdicts: "
              + ", ".join(f"{n} {k} entries within {compare.tol(k):.0%}" for k, n in sorted(sm["value"].items()))
              + f", {sm['order']} sibling pairs in their simulated order (apart by more than "
              f"{compare.RESOLUTION:.0%}), {sm['logic']} logic levels and timing senses; {len(res.bad)} failing",
              flush=True)
        for r in res.bad:
            print("  " + compare.fmt(r), flush=True)
        if res.bad:
            bad_files.append(rel)
        report[rel] = dict(compared=len(res.rows), off=[compare.fmt(r) for r in res.bad])
    if not a.files:
        os.makedirs(os.path.join(ROOT, "build", "reports"), exist_ok=True)
        with open(os.path.join(ROOT, "build", "reports", "libcheck.json"), "w") as f:
            json.dump(report, f, indent=1, sort_keys=True)
    print(f"[libcheck] {len(files)} file(s), {len(bad_files)} failing, {time.time() - t0:.0f} s", flush=True)
    return 1 if bad_files else 0


if __name__ == "__main__":
    sys.exit(main())
