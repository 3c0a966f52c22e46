"""The checks that hold the views to simulation, each at its limit and on damaged copies:

  * umbrellapad.libcheck: every Liberty entry type against an independent simulation
    (the committed typical 1.8 V and 3.3 V files, copies with one entry damaged, and
    copies with one table scaled just past and just inside the tolerance, each kind);
  * umbrellapad.vlogcheck: every Verilog specify delay against the Liberty it names
    (the committed views; copies with delays exchanged, doubled, just past / inside 2 %);
  * umbrellapad.char.arccheck: the sign-off's arc re-simulation on copies scaled just
    past / inside 10 %, both tables, both sides;
  * umbrellapad.char.windows: no entry moves with the window (and the window-dependent
    measure it replaced does).
The simulations are the sign-off's own (build/libcheck/sims, build/reports/arccheck.json,
build/char_windows), made again where they are missing."""
import os
import re
import shutil
import tempfile
import unittest

from util import ROOT

from umbrellapad import corners as C
from umbrellapad.char import liberty, liberty_hv


def _scale_group(text, cell, group, factor, nth=0):
    """The Liberty text with the nth `group` table of `cell` scaled by factor."""
    a = text.index(f"  cell ({cell}) {{")
    b = text.index("\n  cell (", a + 1) if "\n  cell (" in text[a + 1:] else len(text)
    body = text[a:b]
    m = [x for x in re.finditer(rf"{group} \([^)]*\) {{\s*values \((.*?)\);", body, re.S)][nth]

    def sc(mm):
        return f"{float(mm.group(0)) * factor:.6g}"
    vals = re.sub(r"-?\d+\.?\d*(?:e[-+]?\d+)?", sc, m.group(1))
    body = body[:m.start(1)] + vals + body[m.end(1):]
    return text[:a] + body + text[b:]


def _swap_groups(text, cell, g1, g2, timing_type=None):
    """Exchange the values of two tables of one arc of `cell`."""
    a = text.index(f"  cell ({cell}) {{")
    b = text.index("\n  cell (", a + 1)
    body = text[a:b]
    if timing_type:
        k = body.index(f"timing_type : {timing_type};")
        lo, hi = body.rindex("timing ()", 0, k), body.index("\n      }", k)
    else:
        lo, hi = 0, len(body)
    seg = body[lo:hi]
    v1 = re.search(rf"{g1} \([^)]*\) {{\s*values \((.*?)\);", seg, re.S)
    v2 = re.search(rf"{g2} \([^)]*\) {{\s*values \((.*?)\);", seg, re.S)
    x1, x2 = v1.group(1), v2.group(1)
    spans = sorted([(v1.start(1), v1.end(1), x2), (v2.start(1), v2.end(1), x1)], reverse=True)
    for s0, s1, new in spans:
        seg = seg[:s0] + new + seg[s1:]
    return text[:a] + body[:lo] + seg + body[hi:] + text[b:]


class LibertyEntries(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        from umbrellapad import libcheck
        cls.lc = libcheck
        cls.tmp = tempfile.mkdtemp()
        cls.lv = liberty.lib_path(C.TYPICAL)
        cls.hv = liberty_hv.lib_path(C.HV_TYPICAL)
        cls.base = {p: libcheck.check(p, log=lambda s: None) for p in (cls.lv, cls.hv)}

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.tmp)

    def damaged(self, src, name, text):
        p = os.path.join(self.tmp, os.path.basename(src).replace(".lib", f"_{name}.lib"))
        with open(p, "w") as f:
            f.write(text)
        return self.lc.check(p, log=lambda s: None)

    def test_committed_files_hold(self):
        from umbrellapad.libcheck import compare
        for p, res in self.base.items():
            kinds = {r["kind"] for r in res.rows}
            self.assertEqual(kinds, {"time", "energy", "cap", "leakage"}, p)
            self.assertEqual([compare.fmt(r) for r in res.bad], [], os.path.basename(p))

    def assert_caught(self, res, cell, words):
        hit = [r for r in res.bad if r["cell"] == cell and all(w in r["entry"] for w in words)]
        self.assertTrue(hit, f"{cell} {words} not caught: {[r['entry'] for r in res.bad]}")
        self.assertEqual({r["cell"] for r in res.bad}, {cell}, "only the damaged cell fails")

    def test_damaged_entries_caught(self):
        txt = open(self.lv).read()
        cases = [
            ("transitions", _swap_groups(txt, "umb_drv_sf_x1", "rise_transition", "fall_transition", "combinational"),
             "umb_drv_sf_x1", ["transition"]),
            ("rise_power", _scale_group(txt, "umb_rx_st", "rise_power", 0.5), "umb_rx_st", ["rise_power"]),
            ("fall_power", _scale_group(txt, "umb_drv_sym_x2", "fall_power", 2.0), "umb_drv_sym_x2", ["fall_power"]),
            ("enable", _swap_groups(txt, "umb_drv_tsf_x1", "cell_rise", "cell_fall", "three_state_enable"),
             "umb_drv_tsf_x1", ["three_state_enable"]),
            ("disable", _scale_group(txt, "umb_drv_tsf_x1", "cell_fall", 2.0, nth=2), "umb_drv_tsf_x1",
             ["three_state_disable"]),
        ]
        # a pin capacitance doubled, the two leakage states exchanged
        cap = re.sub(r"(cell \(umb_drv_sr_x2\).*?pin \(A\).*?capacitance : )([\d.e+-]+)",
                     lambda m: m.group(1) + f"{float(m.group(2)) * 2:.4g}", txt, count=1, flags=re.S)
        cases.append(("cap", cap, "umb_drv_sr_x2", ["pin A capacitance"]))
        lk = re.search(r"(cell \(umb_drv_sym_x4\).*?)when : \"!A\"; value : ([\d.e+-]+);(.*?)when : \"A\"; value : "
                       r"([\d.e+-]+);", txt, re.S)
        sw = txt[:lk.start()] + lk.group(1) + f'when : "!A"; value : {lk.group(4)};' + lk.group(3) + \
            f'when : "A"; value : {lk.group(2)};' + txt[lk.end():]
        cases.append(("leakage", sw, "umb_drv_sym_x4", ["leakage_power"]))
        for name, text, cell, words in cases:
            with self.subTest(name):
                self.assert_caught(self.damaged(self.lv, name, text), cell, words)

    def test_each_kind_at_its_limit(self):
        """A table scaled just past the tolerance fails, just inside passes, both sides, for
        every kind of entry (delay, transition, power, capacitance, leakage)."""
        from umbrellapad.libcheck import compare
        tol = compare.TOL
        txt = open(self.lv).read()
        for cell, what, make in (
                ("umb_drv_sym_x1", "cell_rise", lambda f: _scale_group(txt, "umb_drv_sym_x1", "cell_rise", f)),
                ("umb_rx", "fall_transition", lambda f: _scale_group(txt, "umb_rx", "fall_transition", f)),
                ("umb_drv_sf_x2", "rise_power", lambda f: _scale_group(txt, "umb_drv_sf_x2", "rise_power", f)),
                ("umb_rx_pu", "PAD capacitance", lambda f: re.sub(
                    r"(cell \(umb_rx_pu\).*?pin \(PAD\).*?capacitance : )([\d.e+-]+)",
                    lambda m: m.group(1) + f"{float(m.group(2)) * f:.6g}", txt, count=1, flags=re.S)),
                ("umb_drv_sr_x1", "leakage_power", lambda f: re.sub(
                    r"(cell \(umb_drv_sr_x1\).*?when : \"!A\"; value : )([\d.e+-]+)",
                    lambda m: m.group(1) + f"{float(m.group(2)) * f:.6g}", txt, count=1, flags=re.S))):
            for f, bad in ((1 + 1.1 * tol, True), (1 - 1.1 * tol, True), (1 + 0.5 * tol, False),
                           (1 - 0.5 * tol, False)):
                with self.subTest(cell=cell, what=what, factor=f):
                    res = self.damaged(self.lv, f"{cell}_{f:.3f}", make(f))
                    hit = [r for r in res.bad if r["cell"] == cell and what in r["entry"]]
                    self.assertEqual(bool(hit), bad, [compare.fmt(r) for r in res.bad])

    def test_hv_damage_caught(self):
        txt = open(self.hv).read()
        res = self.damaged(self.hv, "hv_power", _scale_group(txt, "umb_hv_drv_sym_x1", "rise_power", 2.0))
        self.assert_caught(res, "umb_hv_drv_sym_x1", ["rise_power"])
        res = self.damaged(self.hv, "hv_trans", _swap_groups(txt, "umb_io_hv_drv_sf_x1", "rise_transition",
                                                             "fall_transition", "combinational"))
        self.assert_caught(res, "umb_io_hv_drv_sf_x1", ["transition"])


class Verdicts(unittest.TestCase):
    """Each check's one verdict function, just past and just inside its limit, both sides."""

    def test_libcheck_within(self):
        from umbrellapad.libcheck.compare import within, TOL, FLOOR
        for kind in FLOOR:
            sim = 1000 * FLOOR[kind]
            for d, ok in ((1.1 * TOL, False), (-1.1 * TOL, False), (0.9 * TOL, True), (-0.9 * TOL, True)):
                self.assertEqual(within(sim * (1 + d), sim, kind), ok, (kind, d))
            # near zero the floor judges: just past it fails, inside passes, both sides
            for d, ok in ((1.1, False), (-1.1, False), (0.9, True), (-0.9, True)):
                self.assertEqual(within(d * FLOOR[kind], 0.0, kind), ok, (kind, d))

    def test_vlogcheck_within(self):
        from umbrellapad.vlogcheck import within, TOL, FLOOR_NS
        for d, ok in ((1.1 * TOL, False), (-1.1 * TOL, False), (0.9 * TOL, True), (-0.9 * TOL, True)):
            self.assertEqual(within(0.5 * (1 + d), 0.5), ok, d)
        for d, ok in ((1.1, False), (-1.1, False), (0.9, True), (-0.9, True)):
            self.assertEqual(within(d * FLOOR_NS, 0.0), ok, d)

    def test_arccheck_within(self):
        from umbrellapad.char.arccheck import within, TOL
        for d, ok in ((1.1 * TOL, False), (-1.1 * TOL, False), (0.9 * TOL, True), (-0.9 * TOL, True)):
            self.assertEqual(within(0.5 * (1 + d), 0.5), ok, d)
        self.assertFalse(within(0.5 * (1 + TOL), 0.5), "the limit itself fails (strict)")

    def test_ci_time_figure(self):
        from umbrellapad.signoff import ci_time_met, CI_CORES, CI_SECONDS
        self.assertTrue(ci_time_met(CI_CORES, CI_SECONDS))
        self.assertTrue(ci_time_met(CI_CORES, 0.9 * CI_SECONDS))
        self.assertFalse(ci_time_met(CI_CORES, 1.1 * CI_SECONDS))
        self.assertFalse(ci_time_met(CI_CORES + 1, 0.5 * CI_SECONDS), "a run on more cores is not the figure")

    def test_windows_within(self):
        from umbrellapad.char.windows import within, TOL
        for d, ok in ((1.1 * TOL, False), (-1.1 * TOL, False), (0.9 * TOL, True), (-0.9 * TOL, True)):
            self.assertEqual(within(1e-12 * (1 + d), 1e-12), ok, d)


class VerilogDelays(unittest.TestCase):
    def test_committed_views_hold(self):
        from umbrellapad import vlogcheck
        rows = [r for p in vlogcheck.views() for r in vlogcheck.check_view(p)]
        self.assertGreater(len(rows), 60)
        self.assertEqual([r for r in rows if not r[4]], [])

    def test_damaged_views_caught(self):
        from umbrellapad import vlogcheck
        src = os.path.join(ROOT, "cells", "umb_drv_sf_x1", "umb_drv_sf_x1.v")
        txt = open(src).read()
        m = re.search(r"\(A => PAD\) = \(([\d.]+), ([\d.]+)\)", txt)
        r, f = float(m.group(1)), float(m.group(2))
        tol = vlogcheck.TOL
        with tempfile.TemporaryDirectory() as d:
            for name, (r2, f2), bad in (("swapped", (f, r), True), ("doubled", (2 * r, 2 * f), True),
                                        ("rise+", (r * (1 + 1.1 * tol), f), True), ("rise-", (r * (1 - 1.1 * tol), f), True),
                                        ("fall+", (r, f * (1 + 1.1 * tol)), True), ("fall-", (r, f * (1 - 1.1 * tol)), True),
                                        ("inside", (r * (1 + 0.5 * tol), f * (1 - 0.5 * tol)), False)):
                p = os.path.join(d, f"{name}.v")
                with open(p, "w") as fh:
                    fh.write(txt[:m.start()] + f"(A => PAD) = ({r2:.6g}, {f2:.6g})" + txt[m.end():])
                rows = vlogcheck.check_view(p)
                with self.subTest(name):
                    self.assertEqual(any(not x[4] for x in rows), bad, rows)
                    if bad:
                        self.assertTrue(all(x[0] == "umb_drv_sf_x1" for x in rows))

    def test_tristate_enable_delays_held(self):
        from umbrellapad import vlogcheck
        src = os.path.join(ROOT, "cells", "umb_drv_tsf_x1", "umb_drv_tsf_x1.v")
        txt = open(src).read()
        m = re.search(r"\(OE => PAD\) = \(([^)]*)\)", txt)
        v = [float(x) for x in m.group(1).split(",")]
        v[0], v[1] = v[1], v[0]          # 01 and 10 exchanged
        with tempfile.TemporaryDirectory() as d:
            p = os.path.join(d, "tsf.v")
            with open(p, "w") as fh:
                fh.write(txt[:m.start(1)] + ", ".join(f"{x:.4g}" for x in v) + txt[m.end(1):])
            rows = vlogcheck.check_view(p)
        self.assertTrue(any(not x[4] and "OE" in x[1] for x in rows), rows)


class ArcCheckLimits(unittest.TestCase):
    """The sign-off's arc check (as it runs: its re-simulation) on copies of the committed
    typical Liberty with one driver's cell_rise or cell_fall scaled."""

    def test_both_tables_both_sides(self):
        import json
        from umbrellapad.char import arccheck
        rep = os.path.join(ROOT, "build", "reports", arccheck.REPORT)
        rows = None
        if os.path.exists(rep):
            with open(rep) as f:
                rows = json.load(f)["cells"]
        if not rows or not all("corner" in r for r in rows.values()):
            rows = arccheck.simulate()
        txt = open(liberty.lib_path(C.TYPICAL)).read()
        tol = arccheck.TOL
        with tempfile.TemporaryDirectory() as d:
            for grp in ("cell_rise", "cell_fall"):
                for f, bad in ((1 + 1.2 * tol, True), (1 - 1.2 * tol, True), (1 + 0.5 * tol, False),
                               (1 - 0.5 * tol, False)):
                    p = os.path.join(d, f"{grp}_{f:.3f}.lib")
                    with open(p, "w") as fh:
                        fh.write(_scale_group(txt, "umb_drv_sym_x1", grp, f))
                    errs = arccheck.judge(p, rows)
                    with self.subTest(grp=grp, factor=f):
                        self.assertEqual(any(e[0] == "umb_drv_sym_x1" and e[1] == grp for e in errs), bad, errs)


class Windows(unittest.TestCase):
    def test_pull_receiver_entries_do_not_move_and_the_old_measure_did(self):
        """umb_rx_pu with every window doubled: no entry moves; the same comparison on the
        window's raw charges (what the Liberty took before: the pull's DC current over
        the window) moves its PAD capacitance and fall_power."""
        from umbrellapad.char import windows
        from umbrellapad.char.results import load
        cell = "umb_rx_pu"
        p = os.path.join(windows.OUT, C.TYPICAL.name, f"{cell}.json")
        rows = windows.run([cell], log=lambda s: None) if not os.path.exists(p) else None
        base = load(cell, C.TYPICAL.name)["timing"]
        dbl = load(cell, C.TYPICAL.name, out=windows.OUT)["timing"]
        if rows is None:
            rows = windows.compare(cell, C.TYPICAL, base, dbl)
        self.assertEqual([r for r in rows if not r[4]], [])

        def raw(res):
            out = {}
            for k, m in res.items():
                if isinstance(m, dict) and "qin_raw_r" in m:
                    m = dict(m, **{f"{q}_{e}": m[f"{q}_raw_{e}"] for q in ("qin", "qdd") for e in "rf"})
                out[k] = m
            return out
        moved = [r for r in windows.compare(cell, C.TYPICAL, raw(base), raw(dbl)) if not r[4]]
        self.assertTrue(any(r[1] == "input capacitance" for r in moved), moved[:3])
        self.assertTrue(any(r[1].startswith("fall_power") for r in moved), moved[:3])


if __name__ == "__main__":
    unittest.main()
