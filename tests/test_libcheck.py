"""The checks that hold the views to simulation, each at its limit and on damaged copies:

  * umbrellapad.libcheck: every Liberty entry type against an independent simulation
    (the committed typical 1.8 V and 3.3 V files, copies with one entry damaged, copies
    with one table scaled just past and just inside its kind's tolerance, copies with
    every sibling pair closer than 10 % exchanged, copies with a function, three_state
    or timing_sense changed), and the Liberty expressions' parser;
  * umbrellapad.vlogcheck: every Verilog specify delay against the Liberty it names
    (the committed views; copies with delays exchanged, doubled, just past / inside 2 %);
  * umbrellapad.char.arccheck: the sign-off's arc re-simulation on copies scaled just
    past / inside 10 %, both tables, both sides;
  * umbrellapad.char.windows: no entry moves with the window (and the window-dependent
    measure it replaced does).
Each verdict function is fed values just past and just inside the limits the project
states (LIB_TOL ... ARC_TOL below, the README's numbers), so a limit loosened in its module
fails here (the shared case c-gate-tols runs these tests with each loosened).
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

# Every limit as the project states it (README, "Views held to simulation, and every gate at
# its limit"), written here, not read from the module it holds: a gate loosened in its
# module (its constant scaled, `<=` for `<`, one side dropped) fails below.
LIB_TOL = {"time": 0.10, "cap": 0.10, "energy": 0.05, "leakage": 0.01}   # libcheck.compare.within
LIB_FLOOR = {"time": 1e-4, "energy": 1e-6, "cap": 1e-5, "leakage": 1e-4}  # ns, pJ, pF, nW
LIB_KIND = {"cell_rise": "time", "cell_fall": "time", "rise_transition": "time", "fall_transition": "time",
            "rise_power": "energy", "fall_power": "energy", "capacitance": "cap", "leakage_power": "leakage",
            "cell_leakage_power": "leakage"}
LIB_RESOLUTION = 0.01        # libcheck.compare.ordered: sibling pairs judged beyond 1 % apart
LIB_LEVEL = 0.10             # libcheck.compare.level: a logic level within 10 % of the swing
VLOG_TOL, VLOG_FLOOR_NS = 0.02, 0.001                                      # vlogcheck.within
WIN_TOL = 0.05                                                             # char.windows.within
WIN_FLOORS = {"capacitance": 1e-17, "energy": 1e-16, "time": 1e-13}       # F, J, s
ARC_TOL = 0.10                                                             # char.arccheck.within (strict)
# just past a limit: 10 % of its distance beyond it; just inside: 10 % short of it
PAST, INSIDE = 1.1, 0.9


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


def _swap_leakage(text, cell, pg, wa, wb):
    """Exchange the values of two `when` states of one pg pin of `cell`."""
    a = text.index(f"  cell ({cell}) {{")
    b = text.index("\n  cell (", a + 1) if "\n  cell (" in text[a + 1:] else len(text)
    body = text[a:b]
    pat = r'(leakage_power \(\) \{{ when : "{}"; value : )([^;]+)(; related_pg_pin : {}; }})'
    ma = re.search(pat.format(re.escape(wa), re.escape(pg)), body)
    mb = re.search(pat.format(re.escape(wb), re.escape(pg)), body)
    spans = sorted([(ma.start(2), ma.end(2), mb.group(2)), (mb.start(2), mb.end(2), ma.group(2))], reverse=True)
    for s0, s1, new in spans:
        body = body[:s0] + new + body[s1:]
    return text[:a] + body + text[b:]


def _set_attr(text, cell, pin, attr, value):
    """`cell`'s pin `pin` with its simple attribute `attr` set to value (the first one)."""
    a = text.index(f"  cell ({cell}) {{")
    k = text.index(f"    pin ({pin}) {{", a)
    m = re.compile(rf"({attr} : )([^;]*)(;)").search(text, k)
    return text[:m.start(2)] + value + text[m.end(2):]


def close_pairs(res, limit=0.10):
    """[(cell, order entry, where-or-None)] of the sibling pairs whose two simulations differ
    by more than the resolution at some point and by less than `limit` at every point (10 %:
    the one tolerance the check had for every entry, which an exchange there passed)."""
    vals = {(r["cell"], r["entry"], r["where"]): r for r in res.rows if r["check"] == "value"}
    out = set()
    for r in res.rows:
        if r["check"] != "order":
            continue
        if r["entry"].startswith("leakage_power"):
            wa, wb = r["where"].split(" / ")
            pts = [(vals[(r["cell"], r["entry"], wa)], vals[(r["cell"], r["entry"], wb)])]
            key = (r["cell"], r["entry"], r["where"])
        else:
            left, b = r["entry"].split(" / ")
            label, a = left.rsplit(" ", 1) if " " in left else ("", left)
            vlabel = "" if label.startswith("internal_power") else (label + " " if label else "")
            pts = [(v, vals[(r["cell"], vlabel + b, w)]) for (c, e, w), v in vals.items()
                   if c == r["cell"] and e == vlabel + a and (c, vlabel + b, w) in vals]
            key = (r["cell"], r["entry"], None)
        seps = [abs(x["sim"] - y["sim"]) / max(abs(x["sim"]), abs(y["sim"])) for x, y in pts]
        if all(sp < limit for sp in seps) and max(seps) > LIB_RESOLUTION:
            out.add(key)
    return sorted(out)


def _exchange(text, cell, entry, where):
    """The Liberty text with the sibling pair of a close_pairs() row exchanged."""
    if entry.startswith("leakage_power"):
        pg = entry[entry.index("(") + 1:entry.index(")")]
        wa, wb = (w[len("when "):] for w in where.split(" / "))
        return _swap_leakage(text, cell, pg, wa, wb)
    left, b = entry.split(" / ")
    label, a = left.rsplit(" ", 1) if " " in left else ("", left)
    if label.startswith("internal_power"):
        return _swap_groups(text, cell, a, b)
    return _swap_groups(text, cell, a, b, label or "combinational")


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
            sm = res.summary()
            self.assertEqual(set(sm["value"]), {"time", "energy", "cap", "leakage"}, p)
            self.assertGreater(sm["order"], 100, p)
            self.assertGreater(sm["logic"], 50, p)
            self.assertEqual([compare.fmt(r) for r in res.bad], [], os.path.basename(p))

    def test_close_edges_exchanged_caught(self):
        """Every sibling pair of the typical files (both families) whose two edges (or leakage
        states) differ by less than 10 % everywhere -- which the check's one 10 % tolerance
        let through exchanged -- but by more than the resolution somewhere, exchanged (all
        of them in one copy per family): each is caught as exchanged, naming cell and pair,
        and no other cell fails."""
        from umbrellapad.libcheck import compare
        for src in (self.lv, self.hv):
            pairs = close_pairs(self.base[src])
            with self.subTest(os.path.basename(src)):
                self.assertGreater(len(pairs), 5, "the close pairs of the typical file")
                txt = open(src).read()
                for cell, entry, where in pairs:
                    txt = _exchange(txt, cell, entry, where)
                res = self.damaged(src, "close_exchanged", txt)
                for cell, entry, where in pairs:
                    hit = [r for r in res.bad if r["cell"] == cell and r["entry"] == entry and r["check"] == "order"
                           and (where is None or r["where"] == where) and "exchanged" in r["note"]]
                    self.assertTrue(hit, f"{cell} {entry} {where or ''} exchanged, not caught")
                new = self.fresh(res, src)
                self.assertEqual({r["cell"] for r in new} - {c for c, _, _ in pairs}, set(),
                                 [compare.fmt(r) for r in new])

    def test_one_value_for_both(self):
        """One state's value given for another (both leakage states, both power edges the
        same table): caught."""
        txt = open(self.lv).read()
        lk = re.search(r'(cell \(umb_drv_sym_x2\).*?when : "!A"; value : )([\d.e+-]+)(;.*?when : "A"; value : )'
                       r'([\d.e+-]+)', txt, re.S)
        same = txt[:lk.start(4)] + lk.group(2) + txt[lk.end(4):]
        res = self.damaged(self.lv, "same_leakage", same)
        self.assertTrue(any(r["cell"] == "umb_drv_sym_x2" and r["check"] == "order" and "one value" in r["note"]
                            for r in self.fresh(res, self.lv)), [r["entry"] for r in res.bad])
        a = txt.index("  cell (umb_drv_sym_x4) {")
        m = re.compile(r"rise_power \([^)]*\) \{\s*values \((.*?)\);", re.S).search(txt, a)
        f = re.compile(r"fall_power \([^)]*\) \{\s*values \((.*?)\);", re.S).search(txt, a)
        same = txt[:f.start(1)] + m.group(1) + txt[f.end(1):]
        res = self.damaged(self.lv, "same_power", same)
        self.assertTrue(any(r["cell"] == "umb_drv_sym_x4" and r["check"] == "order" and "one value" in r["note"]
                            for r in self.fresh(res, self.lv)), [r["entry"] for r in res.bad])

    def test_function_checked(self):
        """A function, three_state or timing_sense that says other than the simulated cell
        does fails, naming cell, pin and expression; both families."""
        from umbrellapad.libcheck import compare
        lv, hv = open(self.lv).read(), open(self.hv).read()
        for src, txt, cell, pin, attr, value, words in (
                (self.lv, lv, "umb_drv_sf_x1", "PAD", "function", '"!A"', ['function "!A"']),
                (self.lv, lv, "umb_rx", "Y", "function", '"1"', ['function "1"']),
                (self.lv, lv, "umb_drv_tsf_x1", "PAD", "three_state", '"OE"', ['three_state "OE"']),
                (self.hv, hv, "umb_io_hv_rx", "Y", "function", '"!PAD"', ['function "!PAD"']),
                (self.hv, hv, "umb_hv_drv_tsf_x1", "PAD", "three_state", '"OE"', ['three_state "OE"']),
                (self.lv, lv, "umb_drv_sym_x2", "PAD", "timing_sense", "negative_unate", ["timing_sense"])):
            with self.subTest(cell=cell, attr=attr, value=value):
                res = self.damaged(src, f"{cell}_{attr}", _set_attr(txt, cell, pin, attr, value))
                self.assert_caught(res, cell, words, src)

    def test_three_state_on_a_pin_that_enables_nothing_is_an_error(self):
        """A three_state naming a pin whose level does not switch the output between driven
        and high-impedance: the check cannot hold the enable arcs; an error naming cell,
        pin and expression."""
        from umbrellapad.libcheck.bench import SimError
        txt = _set_attr(open(self.lv).read(), "umb_drv_tsf_x1", "PAD", "three_state", '"!A"')
        p = os.path.join(self.tmp, "ts_on_a.lib")
        with open(p, "w") as f:
            f.write(txt)
        with self.assertRaises(SimError) as cm:
            self.lc.check(p, log=lambda s: None)
        for w in ("umb_drv_tsf_x1", "pin PAD", "three_state '!A'", "no level of A"):
            self.assertIn(w, str(cm.exception))

    def test_bad_expression_is_an_error(self):
        from umbrellapad.libcheck.claims import ClaimError
        txt = open(self.lv).read()
        for value, said in (('"A &"', "an operand expected"), ('"A + B"', "B not an input pin"),
                            ('"A # 1"', "cannot read")):
            p = os.path.join(self.tmp, "bad_expr.lib")
            with open(p, "w") as f:
                f.write(_set_attr(txt, "umb_drv_sf_x2", "PAD", "function", value))
            with self.subTest(value=value):
                with self.assertRaises(ClaimError) as cm:
                    self.lc.check(p, log=lambda s: None)
                msg = str(cm.exception)
                for w in ("bad_expr.lib", "umb_drv_sf_x2", "pin PAD", "function", said):
                    self.assertIn(w, msg)

    def fresh(self, res, src):
        """The failures of a damaged copy of src that src itself does not have."""
        known = {(r["cell"], r["entry"], r["where"]) for r in self.base[src].bad}
        return [r for r in res.bad if (r["cell"], r["entry"], r["where"]) not in known]

    def assert_caught(self, res, cell, words, src=None):
        """The damaged cell fails on an entry naming every one of words, and nothing fails
        that the committed file does not fail on already, but on that cell."""
        from umbrellapad.libcheck import compare
        new = self.fresh(res, src or self.lv)
        hit = [r for r in new if r["cell"] == cell and all(w in r["entry"] for w in words)]
        self.assertTrue(hit, f"{cell} {words} not caught: {[compare.fmt(r) for r in new]}")
        self.assertEqual({r["cell"] for r in new}, {cell}, "only the damaged cell fails")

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
        """A table scaled just past the kind's stated tolerance fails, just inside passes, both
        sides, for every kind of entry (delay, transition, power, capacitance, leakage)."""
        from umbrellapad.libcheck import compare
        txt = open(self.lv).read()
        for cell, what, kind, make in (
                ("umb_drv_sym_x1", "cell_rise", "time", lambda f: _scale_group(txt, "umb_drv_sym_x1", "cell_rise", f)),
                ("umb_rx", "fall_transition", "time", lambda f: _scale_group(txt, "umb_rx", "fall_transition", f)),
                ("umb_drv_sf_x2", "rise_power", "energy", lambda f: _scale_group(txt, "umb_drv_sf_x2", "rise_power", f)),
                ("umb_rx_pu", "PAD capacitance", "cap", lambda f: re.sub(
                    r"(cell \(umb_rx_pu\).*?pin \(PAD\).*?capacitance : )([\d.e+-]+)",
                    lambda m: m.group(1) + f"{float(m.group(2)) * f:.6g}", txt, count=1, flags=re.S)),
                ("umb_drv_sr_x1", "leakage_power", "leakage", lambda f: re.sub(
                    r"(cell \(umb_drv_sr_x1\).*?when : \"!A\"; value : )([\d.e+-]+)",
                    lambda m: m.group(1) + f"{float(m.group(2)) * f:.6g}", txt, count=1, flags=re.S))):
            tol = LIB_TOL[kind]
            for f, bad in ((1 + PAST * tol, True), (1 - PAST * tol, True), (1 + 0.5 * tol, False),
                           (1 - 0.5 * tol, False)):
                with self.subTest(cell=cell, what=what, factor=f):
                    res = self.damaged(self.lv, f"{cell}_{f:.4f}", make(f))
                    hit = [r for r in res.bad if r["cell"] == cell and what in r["entry"] and r["check"] == "value"]
                    self.assertEqual(bool(hit), bad, [compare.fmt(r) for r in res.bad])

    def test_hv_damage_caught(self):
        txt = open(self.hv).read()
        res = self.damaged(self.hv, "hv_power", _scale_group(txt, "umb_hv_drv_sym_x1", "rise_power", 2.0))
        self.assert_caught(res, "umb_hv_drv_sym_x1", ["rise_power"], self.hv)
        res = self.damaged(self.hv, "hv_trans", _swap_groups(txt, "umb_io_hv_drv_sf_x1", "rise_transition",
                                                             "fall_transition", "combinational"))
        self.assert_caught(res, "umb_io_hv_drv_sf_x1", ["transition"], self.hv)


class Verdicts(unittest.TestCase):
    """Each check's verdict function just past and just inside each limit the project
    states (the literal values above), both sides, every kind and every floor."""

    def judge(self, fn, cases, what):
        for args, want in cases:
            with self.subTest(what=what, args=args):
                self.assertEqual(fn(*args), want, f"{what}{args}: expected {want}")

    def relative(self, tol, floor, sims=(1.0, -1.0, 3e3)):
        """[(table, sim, verdict)] just past / inside tol on both sides of sims that are far
        above the floor, and just past / inside the floor near zero and where the floor
        exceeds the relative tolerance."""
        out = []
        for s0 in sims:
            sim = s0 * 1e3 * floor / tol
            for side in (1, -1):
                out += [(sim + side * PAST * tol * abs(sim), sim, False),
                        (sim + side * INSIDE * tol * abs(sim), sim, True)]
        for sim in (0.0, 0.5 * floor / tol):
            for side in (1, -1):
                out += [(sim + side * PAST * floor, sim, False), (sim + side * INSIDE * floor, sim, True)]
        return out

    def test_libcheck_within(self):
        from umbrellapad.libcheck import compare
        self.assertEqual(set(compare.FLOOR), set(LIB_FLOOR), "the kinds of entry")
        self.assertEqual(compare.KIND, LIB_KIND, "each entry's kind")
        for kind in LIB_TOL:
            cases = [((t, s, kind), ok) for t, s, ok in self.relative(LIB_TOL[kind], LIB_FLOOR[kind])]
            self.judge(compare.within, cases, f"libcheck {kind}")

    def test_libcheck_identity(self):
        """Sibling entries: judged where their simulations differ by more than 1 % of the
        larger (and more than the floor); then the tables must order them as the
        simulation does (exchanged, or one value for both: fails)."""
        from umbrellapad.libcheck.compare import ordered
        for kind, floor in LIB_FLOOR.items():
            big = 1e4 * floor
            cases = []
            for side in (1, -1):
                for k, judged in ((PAST, True), (INSIDE, False)):
                    sa = big
                    sb = big * (1 + side * k * LIB_RESOLUTION) if side > 0 else big * (1 - k * LIB_RESOLUTION)
                    for ta, tb, ok in ((sa, sb, True), (sb, sa, False), (sa, sa, False), (sb, sb, False)):
                        cases.append(((ta, tb, sa, sb, kind), ok if judged else None))
                # near zero the floor decides whether the pair is judged
                for k, judged in ((PAST, True), (INSIDE, False)):
                    sa, sb = 0.0, side * k * floor
                    cases.append(((sb, sa, sa, sb, kind), False if judged else None))
                    cases.append(((sa, sb, sa, sb, kind), True if judged else None))
            self.judge(ordered, cases, f"ordered {kind}")

    def test_libcheck_level(self):
        from umbrellapad.libcheck.compare import level
        for sw in (1.8, 3.3):
            d = LIB_LEVEL * sw
            cases = []
            for ref, name in ((0.0, "0"), (sw, "1"), (sw / 2, "Z")):
                for side in (1, -1):
                    cases += [((ref + side * INSIDE * d, sw), name), ((ref + side * PAST * d, sw), "X")]
            self.judge(level, cases, f"level at {sw} V")

    def test_vlogcheck_within(self):
        from umbrellapad.vlogcheck import within
        self.judge(within, [((t, s), ok) for t, s, ok in self.relative(VLOG_TOL, VLOG_FLOOR_NS)], "vlogcheck")

    def test_arccheck_within(self):
        from umbrellapad.char.arccheck import within
        cases = [((0.5 * (1 + side * k * ARC_TOL), 0.5), ok) for side in (1, -1)
                 for k, ok in ((PAST, False), (INSIDE, True))]
        # strict: the limit itself fails (10 +- 1 against 10: exactly 10 % in binary too)
        cases += [((10.0 + 10.0 * ARC_TOL, 10.0), False), ((10.0 - 10.0 * ARC_TOL, 10.0), False)]
        self.judge(within, cases, "arccheck")

    def test_windows_within(self):
        from umbrellapad.char import windows
        self.assertEqual(set(windows.FLOORS), set(WIN_FLOORS), "the kinds of entry")
        for name, kind in (("input capacitance", "capacitance"), ("rise_power at 0.3 ns / 1 pF", "energy"),
                           ("fall_power at 0.3 ns / 1 pF", "energy"), ("cell_rise at 0.3 ns / 1 pF", "time"),
                           ("fall_transition at 0.3 ns / 1 pF", "time")):
            self.assertEqual(windows.kind_of(name), kind, name)
        for kind, floor in WIN_FLOORS.items():
            cases = [((a, b, kind), ok) for a, b, ok in self.relative(WIN_TOL, floor)]
            self.judge(windows.within, cases, f"windows {kind}")

    def test_ci_time_figure(self):
        from umbrellapad.signoff import ci_time_met, CI_CORES, CI_SECONDS
        self.assertTrue(ci_time_met(CI_CORES, CI_SECONDS))
        self.assertTrue(ci_time_met(CI_CORES, 0.9 * CI_SECONDS))
        self.assertFalse(ci_time_met(CI_CORES, 1.1 * CI_SECONDS))
        self.assertFalse(ci_time_met(CI_CORES + 1, 0.5 * CI_SECONDS), "a run on more cores is not the figure")


class Expressions(unittest.TestCase):
    """The Liberty boolean expressions (libcheck.logic): operators, precedence, errors."""

    def test_values(self):
        from umbrellapad.libcheck.logic import parse, vectors
        cases = {"A": lambda v: v["A"], "!A": lambda v: 1 - v["A"], "A'": lambda v: 1 - v["A"],
                 "A B": lambda v: v["A"] & v["B"], "A*B": lambda v: v["A"] & v["B"], "A&B": lambda v: v["A"] & v["B"],
                 "A+B": lambda v: v["A"] | v["B"], "A|B": lambda v: v["A"] | v["B"], "A^B": lambda v: v["A"] ^ v["B"],
                 "A + B C": lambda v: v["A"] | (v["B"] & v["C"]), "A ^ B C": lambda v: (v["A"] ^ v["B"]) & v["C"],
                 "!(A + B)": lambda v: 1 - (v["A"] | v["B"]), "(A+B)'": lambda v: 1 - (v["A"] | v["B"]),
                 "!A B": lambda v: (1 - v["A"]) & v["B"], "A | 0": lambda v: v["A"], "A & 1": lambda v: v["A"],
                 "1": lambda v: 1, "0": lambda v: 0}
        for text, f in cases.items():
            e = parse(text)
            for v in vectors(["A", "B", "C"]):
                self.assertEqual(e.value(v), f(v), (text, v))

    def test_sense(self):
        from umbrellapad.libcheck.logic import parse, sense
        for text, pin, want in (("A", "A", "positive_unate"), ("!A", "A", "negative_unate"),
                                ("A ^ B", "A", "non_unate"), ("A & !OE", "OE", "negative_unate"),
                                ("B", "A", None)):
            self.assertEqual(sense(parse(text), pin, ["A", "B", "OE"]), want, (text, pin))

    def test_errors(self):
        from umbrellapad.libcheck.logic import parse, ExprError
        for text in ("", "A &", "(A", "A)", "& A", "A ++ B", "A # B", "2"):
            with self.assertRaises(ExprError, msg=repr(text)):
                parse(text)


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
        tol = VLOG_TOL
        with tempfile.TemporaryDirectory() as d:
            for name, (r2, f2), bad in (("swapped", (f, r), True), ("doubled", (2 * r, 2 * f), True),
                                        ("rise+", (r * (1 + PAST * tol), f), True), ("rise-", (r * (1 - PAST * tol), f), True),
                                        ("fall+", (r, f * (1 + PAST * tol)), True), ("fall-", (r, f * (1 - PAST * tol)), True),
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
        tol = ARC_TOL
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
