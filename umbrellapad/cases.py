"""The shared cases: inputs from outside the project, each with its expected verdict
(its README), run through the library's own checks as the sign-off runs them.

  python -m umbrellapad.cases [DIR]     (default: ../shared/cases when it exists, else
                                         tests/fixtures/cases, their copies)
Every case folder must have a runner here; a folder without one is an error (a case is
never skipped).  Each runner prints what it ran and its verdict against the README's;
exit 0 when every case gives its expected verdict.

  c-nokit           `make` with PDK=nokit: non-zero, one line naming PDK and nokit, no
                    traceback, nothing written under build/
  c-spec-values     umbrellapad.specvalues on the case's spec.toml: passes; the library's
                    proof loads set to (10, 100, 300) in a copy of the process: fails
  c-verilog-delays  umbrellapad.vlogcheck on each view: the README's verdict, naming the cell
  c-lib-entries     umbrellapad.libcheck on each Liberty copy: each damaged copy fails on
                    its damaged entry (cell and entry named); the unchanged copy fails on
                    nothing its damaged siblings do not also fail on; the pull receivers'
                    PAD capacitance is reported in every copy
  c-gate-limits     umbrellapad.char.arccheck --lib on each copy: the README's verdict
  c-pull-cap        the committed typical Liberty's PAD capacitance of each listed cell in
                    its range; every listed cell characterized with every window doubled
                    (umbrellapad.char.windows): no entry moves by more than 5 %
  c-lvs-only        each CDL copy in place of its slice's hand CDL (the slice named by its
                    .SUBCKT line) through the sign-off's LVS: the slice's (netgen with the
                    kit's setup, and the port order) and that of every pad cell that
                    instantiates the slice: the README's verdict (a property error on the
                    parameter it names); work in build/cases/c-lvs-only/
  c-hv-tsf          every output pad cell at least as slow as its slice at every point of
                    every committed Liberty file (umbrellapad.libcheck.padslice), and no
                    device terminal on a port node of their R+C netlists
  c-pad-verilog     every signal pad cell's committed model simulated (iverilog -gspecify,
                    with its parts' models): each path's delay within 2 % of the pad
                    cell's own Liberty entry at its logic part's stated condition
  c-gate-tols       each row's mutation (`module.CONST = value`) applied in a process of its
                    own before the tests import anything, the tests that hold that gate
                    (GATE_TESTS) run there: their unittest verdict must be the row's (the same
                    tests unmutated must pass; an unknown module or constant is an error)
  c-lib-swaps       umbrellapad.libcheck on each Liberty copy (c-lib-entries' rule: each
  c-lib-function    damaged copy fails on its damaged cell, and on nothing the unchanged copy
                    does not also fail on; the unchanged copy as its README says)"""
import ast
import os
import re
import shutil
import subprocess
import sys
import time

from . import ROOT, InputError

PY = sys.executable


def default_dir():
    shared = os.path.normpath(os.path.join(ROOT, "..", "shared", "cases"))
    return shared if os.path.isdir(shared) else os.path.join(ROOT, "tests", "fixtures", "cases")


def readme_table(d):
    """[(file, middle columns, expected verdict text)] of the README's table rows whose
    first cell names a file of the case."""
    rows = []
    for ln in open(os.path.join(d, "README.md")):
        if not ln.startswith("|"):
            continue
        cols = [c.strip() for c in ln.strip().strip("|").split("|")]
        f = cols[0].strip("`")
        if os.path.isfile(os.path.join(d, f)):
            rows.append((f, cols[1:-1], cols[-1]))
    if not rows:
        raise CaseError(f"{d}/README.md: no table row names a file of the case")
    return rows


class CaseError(Exception):
    pass


def _run(args, env=None, timeout=3600):
    p = subprocess.run(args, cwd=ROOT, capture_output=True, text=True, env=env, timeout=timeout)
    return p.returncode, p.stdout + p.stderr


def _listing(d):
    out = {}
    for dp, dns, fs in os.walk(d):
        for f in fs + dns:
            p = os.path.join(dp, f)
            st = os.lstat(p)
            out[os.path.relpath(p, d)] = (st.st_mtime_ns, st.st_size)
    return out


# ------------------------------------------------------------------ the runners
def c_nokit(d, log):
    build = os.path.join(ROOT, "build")
    before = _listing(build)
    env = dict(os.environ, PDK="nokit")
    rc, out = _run(["make", f"PY={PY}"], env=env, timeout=120)
    lines = [ln for ln in out.splitlines() if ln.strip()]
    mine = [ln for ln in lines if not ln.startswith(("make", PY, os.path.relpath(PY, ROOT)))
            and "umbrellapad.flow" not in ln]
    log(f"  make (PDK=nokit): exit {rc}; said: {' | '.join(lines)}")
    fails = []
    if rc == 0:
        fails.append("make succeeded")
    if "Traceback" in out:
        fails.append("a Python traceback")
    if len(mine) != 1 or not ("PDK" in mine[0] and "nokit" in mine[0]):
        fails.append(f"not one line naming PDK and nokit: {mine}")
    if _listing(build) != before:
        fails.append("something was written under build/")
    return fails


def c_spec_values(d, log):
    fails = []
    spec = os.path.join(d, "spec.toml")
    rc, out = _run([PY, "-m", "umbrellapad.specvalues", spec])
    log(f"  specvalues {os.path.basename(spec)}: exit {rc} (expected 0)")
    if rc != 0:
        fails.append(f"the library's values differ from {spec}:\n" + out[-2000:])
    code = ("import sys, umbrellapad.char.grids as g; g.PROOF_LOADS = (10, 100, 300); "
            f"from umbrellapad import specvalues as s; sys.exit(s.main([{spec!r}]))")
    rc2, out2 = _run([PY, "-c", code])
    named = "1000" in out2 and "300" in out2
    log(f"  specvalues with the proof loads (10, 100, 300): exit {rc2} (expected 1), names 300 and 1000: {named}")
    if rc2 != 1 or not named:
        fails.append("the proof loads (10, 100, 300) were not caught:\n" + out2[-2000:])
    return fails


def c_verilog_delays(d, log):
    from . import vlogcheck
    fails = []
    for f, _, verdict in readme_table(d):
        rows = vlogcheck.check_view(os.path.join(d, f))
        off = [r for r in rows if not r[4]]
        want_fail = verdict.lower().startswith("fail")
        cells = set(re.findall(r"umb_\w+", verdict))
        named = all(any(r[0] == c for r in off) for c in cells)
        got = "fail" if off else "pass"
        log(f"  {f}: {got} ({len(off)} of {len(rows)} delays off){'' if not off else ': ' + '; '.join(f'{r[0]} {r[1]} view {r[2]:.4g} Liberty {r[3]:.4g}' for r in off)}"
            f" -- expected {verdict}")
        if bool(off) != want_fail or (want_fail and not named):
            fails.append(f"{f}: {got}, expected {verdict}")
    return fails


# the entry words a README's verdict may name, as libcheck names the entries
_ENTRY_WORDS = ("transition", "rise_power", "capacitance", "leakage", "three_state_enable")


def c_lib_entries(d, log):
    from . import libcheck
    from .libcheck import compare
    rows = readme_table(d)
    t0 = time.time()
    results = {}
    for f, _, _ in rows:
        try:
            res = libcheck.check(os.path.join(d, f), log=lambda s: None)
        except _libcheck_errors() as e:
            return [f"{f}: the check could not run: {e}"]
        results[f] = {(r["cell"], r["entry"], r["where"]): r for r in res.bad}
    log(f"  {len(rows)} Liberty copies checked in {time.time() - t0:.0f} s")
    base = [f for f, _, v in rows if v.lower().startswith("pass")]
    if len(base) != 1:
        raise CaseError(f"{d}/README.md: {len(base)} rows expected to pass, the check reads one")
    base = base[0]
    fails = []
    known = results[base]
    for cell in ("umb_rx_pu", "umb_rx_pd"):
        if not any(k[0] == cell and "PAD capacitance" in k[1] for k in known):
            fails.append(f"{base}: {cell}'s PAD capacitance not reported")
    log(f"  {base}: off in {len(known)} entries, none of them damaged by the case (entries wrong at the "
        f"copy's commit, each fixed in the committed Liberty):")
    for cell in sorted({k[0] for k in known}):
        ks = sorted({k[1] for k in known if k[0] == cell})
        log(f"    {cell}: {', '.join(ks)}")
    for f, mid, verdict in rows:
        if f == base:
            continue
        new = {k: r for k, r in results[f].items() if k not in known}
        gone = [k for k in known if k not in results[f]]
        cells = set(re.findall(r"umb_\w+", verdict + " " + " ".join(mid)))
        words = [w for w in _ENTRY_WORDS if w in verdict]
        hit = [r for r in new.values() if r["cell"] in cells and all(w in r["entry"] for w in words)]
        stray = [r for r in new.values() if r["cell"] not in cells]
        log(f"  {f}: {len(new)} entries off beyond the unchanged copy's"
            + (": " + "; ".join(compare.fmt(r) for r in list(new.values())[:4]) if new else "") + f" -- expected {verdict}")
        if not hit:
            fails.append(f"{f}: the damaged entry ({', '.join(sorted(cells))} {' '.join(words)}) not caught")
        if stray or gone:
            fails.append(f"{f}: entries beyond the damage changed verdict: {[compare.fmt(r) for r in stray]} {gone}")
    return fails


def _libcheck_errors():
    """The errors libcheck raises on an input it cannot judge (a case's verdict then: not
    as expected, naming the error)."""
    from .libcheck.bench import SimError
    from .libcheck.claims import ClaimError
    return SimError, ClaimError, InputError


def _lib_copies(d, log, words=()):
    """Each Liberty copy of a case through umbrellapad.libcheck (the copies' cells
    simulated once, side by side).  The README's one passing row (the unchanged copy) must
    pass; each failing row's copy must fail on the cell(s) its verdict names (an entry
    holding every one of `words` found in the verdict), and on nothing the unchanged copy
    does not also fail on (so a damaged copy's verdict is its damage's, also where the
    unchanged copy is off)."""
    from . import libcheck
    from .libcheck import compare
    rows = readme_table(d)
    base = [f for f, _, v in rows if v.lower().startswith("pass")]
    if len(base) != 1:
        raise CaseError(f"{d}/README.md: {len(base)} rows expected to pass, the check reads one")
    base = base[0]
    t0 = time.time()
    try:
        res = libcheck.check_many([os.path.join(d, f) for f, _, _ in rows], log=lambda s: None)
    except _libcheck_errors() as e:
        return [f"the check could not run: {e}"]
    bad = {f: {(r["cell"], r["entry"], r["where"]): r for r in res[os.path.join(d, f)].bad} for f, _, _ in rows}
    n = len(res[os.path.join(d, base)].rows)
    log(f"  {len(rows)} Liberty copies checked in {time.time() - t0:.0f} s ({n} entries each)")
    fails = []
    known = bad[base]
    log(f"  {base}: {'fail' if known else 'pass'} ({len(known)} entries off)"
        + ("".join("\n    " + compare.fmt(r) for r in known.values()) if known else "") + " -- expected pass")
    if known:
        fails.append(f"{base}: {len(known)} entries off: " + "; ".join(compare.fmt(r) for r in list(known.values())[:6]))
    for f, mid, verdict in rows:
        if f == base:
            continue
        if not verdict.lower().startswith("fail"):
            raise CaseError(f"{d}/README.md: {f}: verdict {verdict!r} (the unchanged copy passes, the others fail)")
        cells = set(re.findall(r"umb_\w+", verdict))
        if not cells:
            raise CaseError(f"{d}/README.md: {f}: the verdict names no cell")
        want = [w for w in words if w in verdict]
        new = [r for k, r in bad[f].items() if k not in known]
        gone = [k for k in known if k not in bad[f]]
        hit = [r for r in new if r["cell"] in cells and all(w in r["entry"] + " " + r["where"] for w in want)]
        stray = [r for r in new if r["cell"] not in cells]
        log(f"  {f}: {'fail' if bad[f] else 'pass'}, {len(new)} entries off beyond the unchanged copy's"
            + "".join("\n    " + compare.fmt(r) for r in new[:6]) + f"\n    -- expected {verdict}")
        if not hit:
            fails.append(f"{f}: passes on {', '.join(sorted(cells))}{' ' + ' '.join(want) if want else ''} "
                         f"(expected {verdict})")
        if stray or gone:
            fails.append(f"{f}: entries beyond the damage changed verdict: {[compare.fmt(r) for r in stray]} {gone}")
    return fails


def c_lib_swaps(d, log):
    return _lib_copies(d, log)


def c_lib_function(d, log):
    return _lib_copies(d, log, words=("function", "three_state", "timing_sense"))


def c_gate_limits(d, log):
    fails = []
    cells = set(re.findall(r"umb_\w+", open(os.path.join(d, "README.md")).read()))
    for f, _, verdict in readme_table(d):
        rc, out = _run([PY, "-m", "umbrellapad.char.arccheck", "--lib", os.path.join(d, f)])
        line = [ln for ln in out.splitlines() if ln.startswith("[arccheck]") and f in ln]
        got = "fail" if rc == 1 else ("pass" if rc == 0 else f"error (exit {rc})")
        log(f"  {f}: {got}: {line[-1] if line else out[-300:]} -- expected {verdict}")
        if got != verdict.split()[0].lower() or (got == "fail" and not any(c in (line[-1] if line else "") for c in cells)):
            fails.append(f"{f}: {got}, expected {verdict}")
    return fails


def c_pull_cap(d, log):
    from .char import libread, liberty
    from .char import windows
    from . import corners as C
    fails = []
    txt = open(os.path.join(d, "README.md")).read()
    lib = libread.read(liberty.lib_path(C.TYPICAL))
    ranges = re.findall(r"^\|\s*(umb_\w+)\s*\|\s*([\d.]+)-([\d.]+) fF", txt, re.M)
    if not ranges:
        raise CaseError(f"{d}/README.md: no expected ranges")
    for cell, lo, hi in ranges:
        (cg,) = lib.find("cell", cell)
        (pin,) = cg.find("pin", "PAD")
        c = float(pin.attrs["capacitance"]) * 1e3
        ok = float(lo) <= c <= float(hi)
        log(f"  {cell}: PAD capacitance {c:.2f} fF (expected {lo}-{hi} fF): {'ok' if ok else 'OUT OF RANGE'}")
        if not ok:
            fails.append(f"{cell}: PAD capacitance {c:.2f} fF outside {lo}-{hi} fF")
    listed = re.search(r"Inputs:.*?\n\n", txt, re.S).group(0)
    cells = sorted(set(re.findall(r"`(umb_\w+)`", listed)))
    rows = windows.run(cells, log=log)
    for cell in cells:
        mine = [r for r in rows if r[0] == cell]
        worst = max(mine, key=lambda r: abs(r[2] - r[3]) / max(abs(r[3]), 1e-30))
        log(f"  {cell}: every window doubled: {len(mine)} entries, largest change {worst[1]} "
            f"{(worst[2] - worst[3]) / abs(worst[3]):+.2%} (limit {windows.TOL:.0%})")
    for cell, k, v2, v1, ok in rows:
        if not ok:
            fails.append(f"{cell} {k}: {v1:.4g} -> {v2:.4g} with every window doubled")
    return fails


# the tests that hold each gate's constants (tests/test_libcheck.py): what c-gate-tols runs
# for a mutation of that module
GATE_TESTS = {
    "umbrellapad.libcheck.compare": ["test_libcheck.Verdicts.test_libcheck_within",
                                     "test_libcheck.Verdicts.test_libcheck_identity",
                                     "test_libcheck.Verdicts.test_libcheck_level"],
    "umbrellapad.vlogcheck": ["test_libcheck.Verdicts.test_vlogcheck_within",
                              "test_libcheck.VerilogDelays.test_damaged_views_caught"],
    "umbrellapad.char.windows": ["test_libcheck.Verdicts.test_windows_within"],
    "umbrellapad.char.arccheck": ["test_libcheck.Verdicts.test_arccheck_within"],
}

# run in a process of its own: the mutation applied before the tests import anything,
# then the tests; exit 0 all passed, 1 a test failed (and none erred), 2 anything else
# (an error, a skip, a test not found, a constant the module does not have)
_GATE_RUN = r"""
import importlib, sys, unittest
sys.path.insert(0, {tests!r})
mut = {mutation!r}
if mut is not None:
    mod, const, value = mut
    m = importlib.import_module(mod)
    if not hasattr(m, const):
        print(f"error: {{mod}} has no {{const}}")
        sys.exit(2)
    setattr(m, const, value)
    print(f"[mutation] {{mod}}.{{const}} = {{value!r}}")
suite = unittest.defaultTestLoader.loadTestsFromNames({ids!r})
r = unittest.TextTestRunner(stream=sys.stdout, verbosity=2).run(suite)
print(f"[runner] ran {{r.testsRun}}, failures {{len(r.failures)}}, errors {{len(r.errors)}}, skipped {{len(r.skipped)}}")
if r.errors or r.skipped or r.expectedFailures or r.testsRun != {n}:
    sys.exit(2)
sys.exit(0 if r.wasSuccessful() else 1)
"""

_MUTATION = re.compile(r"^`?\s*((?:\w+\.)+)(\w+)\s*=\s*([^`]+?)\s*`?$")


def gate_mutations(d):
    """[(module, constant, value, stated limit, expected verdict)] of the README's rows
    whose first cell is a mutation `module.CONST = value`."""
    rows = []
    for ln in open(os.path.join(d, "README.md")):
        if not ln.startswith("|"):
            continue
        cols = [c.strip() for c in ln.strip().strip("|").split("|")]
        m = _MUTATION.match(cols[0])
        if not m:
            continue
        mod, const = m.group(1)[:-1], m.group(2)
        try:
            value = ast.literal_eval(m.group(3))
        except (ValueError, SyntaxError):
            raise CaseError(f"{d}/README.md: row {cols[0]}: the value {m.group(3)!r} is not a literal")
        verdict = cols[-1].split()[0].lower() if cols[-1] else ""
        if verdict not in ("pass", "fail"):
            raise CaseError(f"{d}/README.md: row {cols[0]}: expected verdict {cols[-1]!r} (pass or fail)")
        rows.append((mod, const, value, cols[1] if len(cols) > 2 else "", verdict))
    if not rows:
        raise CaseError(f"{d}/README.md: no row states a mutation `module.CONST = value`")
    return rows


def run_gate_tests(ids, mutation=None):
    """(exit status, output) of the tests `ids` in a process of their own, with
    mutation (module, constant, value) applied before they import anything."""
    code = _GATE_RUN.format(tests=os.path.join(ROOT, "tests"), mutation=mutation, ids=list(ids), n=len(ids))
    return _run([PY, "-c", code], timeout=1800)


def c_gate_tols(d, log):
    rows = gate_mutations(d)
    fails = []
    unknown = sorted({r[0] for r in rows} - set(GATE_TESTS))
    if unknown:
        raise CaseError(f"{d}/README.md: no tests known to hold {', '.join(unknown)} (umbrellapad.cases.GATE_TESTS)")
    for mod in sorted({r[0] for r in rows}):
        rc, out = run_gate_tests(GATE_TESTS[mod])
        log(f"  {mod} unmutated: {len(GATE_TESTS[mod])} tests, exit {rc} (expected 0)")
        if rc != 0:
            fails.append(f"{mod}: its tests do not pass unmutated (exit {rc}):\n" + out[-1500:])
    for mod, const, value, limit, verdict in rows:
        rc, out = run_gate_tests(GATE_TESTS[mod], (mod, const, value))
        got = {0: "pass", 1: "fail"}.get(rc, f"error (exit {rc})")
        failed = sorted(set(re.findall(r"^(?:FAIL|ERROR): (\S+)", out, re.M)))
        log(f"  {mod}.{const} = {value!r} (stated limit {limit}): {got}"
            + (f" ({', '.join(failed)})" if failed else "") + f" -- expected {verdict}")
        if got != verdict:
            fails.append(f"{mod}.{const} = {value!r}: {got}, expected {verdict}" +
                         ("" if rc in (0, 1) else ":\n" + out[-1500:]))
    return fails


def _subckt_name(path):
    """The name of the first .SUBCKT of a CDL."""
    with open(path) as f:
        for ln in f:
            w = ln.split()
            if len(w) >= 2 and w[0].upper() == ".SUBCKT":
                return w[1]
    raise CaseError(f"{path}: [.SUBCKT] no subcircuit line")


def c_lvs_only(d, log):
    """Each CDL of the case (a copy of a slice's hand CDL; the slice named by its
    .SUBCKT line) in place of the slice's hand CDL, through the sign-off's LVS
    (damage.cdl_copy_lvs: the slice's, netgen and port order, and that of every pad
    cell instantiating the slice, its reference composed with the copy): 'pass' when
    every one matches; a verdict naming a property error on W or L needs netgen's
    property error on that parameter in the slice's report."""
    from concurrent.futures import ThreadPoolExecutor
    from . import damage, slices, iocheck, tools
    rows = readme_table(d)
    out = os.path.join(ROOT, "build", "cases", os.path.basename(os.path.normpath(d)))
    fails = []
    shutil.rmtree(out, ignore_errors=True)
    cells = {}
    for f, _, _ in rows:
        src = os.path.join(d, f)
        cell = cells[f] = _subckt_name(src)
        if cell not in slices.cell_names():
            raise CaseError(f"{src}: [.SUBCKT {cell}] not a slice of the library")
        sp = os.path.join(ROOT, "build", "cells", cell, f"{cell}_lvs.spice")
        if not os.path.exists(sp):
            raise CaseError(f"{sp} missing: the sign-off's check (make check) extracts the slice first")
    # every pad cell instantiating one of the slices, extracted once (side by side)
    pads = sorted({p for c in set(cells.values()) for p in iocheck.instantiating(c)})
    t0 = time.time()
    try:
        with ThreadPoolExecutor(max(1, len(os.sched_getaffinity(0)))) as ex:
            spice = dict(zip(pads, ex.map(lambda p: iocheck.extract_one(p, os.path.join(out, f"extract_{p}")),
                                          pads)))
    except tools.ToolError as e:
        raise CaseError(str(e))
    log(f"  {len(pads)} pad cell(s) instantiating {', '.join(sorted(set(cells.values())))} extracted in "
        f"{time.time() - t0:.1f} s: {', '.join(pads) or 'none'}")
    for f, _, verdict in rows:
        cell = cells[f]
        w = os.path.join(out, os.path.splitext(f)[0])
        os.makedirs(w)
        cdl = os.path.join(w, f"{cell}.cdl")            # in place of cells/<cell>/<cell>.cdl, a copy
        shutil.copyfile(os.path.join(d, f), cdl)
        t0 = time.time()
        try:
            res = damage.cdl_copy_lvs(cell, cdl, w, pad_spice=spice)
        except tools.ToolError as e:
            raise CaseError(f"{f}: {e}")
        got = "pass" if all(r["ok"] for r in res) else "fail"
        log(f"  {f} ({cell}, {time.time() - t0:.1f} s): {got} -- expected {verdict}")
        for r in res:
            log(f"    {r['cell']}: {r['check']}: {'match' if r['ok'] else 'MISMATCH'}: {r['value']}"
                + (f" [{r['detail']}]" if not r["ok"] else ""))
        want = verdict.split()[0].lower()
        if want not in ("pass", "fail"):
            raise CaseError(f"{d}/README.md: [{f}] verdict {verdict!r} is neither pass nor fail")
        if got != want:
            fails.append(f"{f}: {got}, expected {verdict}")
            continue
        m = re.search(r"property error on (\w+)", verdict, re.I)
        if m and want == "fail":
            props = {k.lower() for _, k, _, _, _, _ in res[0]["props"]}
            if m.group(1).lower() not in props:
                fails.append(f"{f}: the slice's LVS found no property error on {m.group(1)} "
                             f"(found: {', '.join(sorted(props)) or 'none'}), expected {verdict}")
    return fails


def c_hv_tsf(d, log):
    """Every output pad cell at least as slow as its slice in every committed Liberty
    file (umbrellapad.libcheck.padslice), and every R+C netlist of an output pad and
    of its slice with its supplies entering at their straps: no device terminal on a
    port node (flow.port_terminals)."""
    from .libcheck import padslice
    from .char import libread
    from . import flow, iocells
    fails = []
    pads = set()
    for p in padslice.lib_files():
        rel = os.path.relpath(p, ROOT)
        lib = libread.read(p)
        bad, n = padslice.compare(lib, rel)
        pr = padslice.pairs(lib)
        pads.update(pr)
        log(f"  {rel}: {len(pr)} output pad cells, {n} points, {len(bad)} where the pad is faster than its slice")
        for pad, sl, arc, g, pt, vp, vs in bad:
            fails.append(f"{rel}: {pad} {arc} {g} at {pt}: {vp:.4g} ns < {sl} {vs:.4g} ns ({(vp - vs) / vs:+.1%})")
    if not any(iocells.is_hv(p) for p, _ in pads) or not any(not iocells.is_hv(p) for p, _ in pads):
        fails.append("the Liberty files hold no output pad cell of one of the families")
    cells = sorted({c for pr in pads for c in pr})
    for c in cells:
        net = os.path.join(ROOT, "build", "cells", c, "rc", f"{c}_rc_full.spice")
        if not os.path.exists(net):
            raise CaseError(f"{net}: missing (run the build and check first)")
        at = flow.port_terminals(net)
        if at:
            fails.append(f"{c}: {len(at)} device terminals on a port node of its R+C netlist "
                         f"(e.g. {' '.join(at[0])})")
    log(f"  {len(cells)} R+C netlists (the output pads and their slices): "
        f"{sum(1 for f in fails if 'port node' in f)} with a device terminal on a port node")
    return fails


def c_pad_verilog(d, log):
    """Every signal pad cell's committed model, compiled with `iverilog -gspecify` with
    its parts' models, its input toggled: each path's delay as the simulator shows it
    against the pad cell's own Liberty entry (the family's typical file) at the
    condition its logic part's view states, within vlogcheck.within (2 %).  The
    README's table lists the views as they were at its commit; the expected verdict
    (its "Expected") is that every pad cell agrees."""
    from . import vlogcheck, iocells, ioviews
    from .verilog import lib_delays
    from .char import libread
    fails, n = [], 0
    libs = {}
    named = set(re.findall(r"^\|\s*(umb_io_\w+)\s*\|", open(os.path.join(d, "README.md")).read(), re.M))
    cells = [c for c in iocells.names() if iocells.kind(c) == "signal"]
    if not named or not named <= set(cells):
        raise CaseError(f"{d}/README.md: its rows name {sorted(named - set(cells))}, not signal pad cells")
    for c in cells:
        spec = iocells.load_spec(c)
        view = os.path.join(iocells.cell_dir(c), f"{c}.v")
        parts = [os.path.join(iocells.cell_dir(p), f"{p}.v") for p in spec["parts"]]
        part = ioviews.logic_part(c, spec)
        pv = os.path.join(iocells.cell_dir(part), f"{part}.v")
        _, h, _ = vlogcheck.parse(pv)
        lp, _, tr, c_pf, _ = vlogcheck.condition(pv, part, h)
        if lp not in libs:
            libs[lp] = libread.read(lp)
        sim = vlogcheck.simulate(view, parts)
        for (a, y), got in sim.items():
            want = lib_delays(libs[lp], c, a, y, "combinational", tr, c_pf)
            for edge, g, w in zip(("rise", "fall"), got, want):
                n += 1
                ok = vlogcheck.within(g, w)
                if not ok or c in named:
                    log(f"  {c} {a} -> {y} {edge}: simulator {g:.4f} ns, its Liberty {w:.4f} ns at {tr:g} ns / "
                        f"{c_pf:g} pF ({(g - w) / w:+.1%}): {'pass' if ok else 'FAIL'}")
                if not ok:
                    fails.append(f"{c} {a} -> {y} {edge}: simulator {g:.4f} ns, its own Liberty {w:.4f} ns")
    log(f"  {len(cells)} signal pad cells, {n} delays simulated, {len(fails)} off by more than "
        f"{vlogcheck.TOL:.0%}")
    return fails


RUNNERS = {"c-nokit": c_nokit, "c-spec-values": c_spec_values, "c-verilog-delays": c_verilog_delays,
           "c-lib-entries": c_lib_entries, "c-gate-limits": c_gate_limits, "c-pull-cap": c_pull_cap,
           "c-lvs-only": c_lvs_only, "c-hv-tsf": c_hv_tsf,
           "c-pad-verilog": c_pad_verilog,
           "c-gate-tols": c_gate_tols, "c-lib-swaps": c_lib_swaps, "c-lib-function": c_lib_function}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    d = os.path.abspath(argv[0]) if argv else default_dir()
    cases = sorted(c for c in os.listdir(d) if os.path.isdir(os.path.join(d, c)))
    print(f"[cases] {len(cases)} cases in {d}", flush=True)
    bad, t0 = [], time.time()
    for k, c in enumerate(cases, 1):
        t = time.time()
        print(f"[cases {k}/{len(cases)}] {c}", flush=True)
        run = RUNNERS.get(c)
        if run is None:
            print(f"  error: no runner for case {c} (umbrellapad.cases.RUNNERS)", flush=True)
            bad.append(c)
            continue
        try:
            fails = run(os.path.join(d, c), lambda s: print(s, flush=True))
        except CaseError as e:
            fails = [str(e)]
        for f in fails:
            print(f"  FAIL {f}", flush=True)
        print(f"[cases {k}/{len(cases)}] {c}: {'as expected' if not fails else 'NOT as expected'} "
              f"({time.time() - t:.0f} s, elapsed {time.time() - t0:.0f} s)", flush=True)
        if fails:
            bad.append(c)
    print(f"[cases] {len(cases) - len(bad)}/{len(cases)} cases gave their expected verdicts"
          + (f"; not: {', '.join(bad)}" if bad else ""), flush=True)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
