"""The R+C extraction is settled: extresist runs on every net, each capacitance is
counted once, and the flow's R+C netlist agrees with an independent extractor
(KLayout-PEX, .venv-pex): per net capacitance within extraction.BOUND on every
slice with devices (the diode clamp aside, for the reason the report states and
this module checks), the report's driver's path resistances within
R_BOUND_GATE / R_BOUND_METAL.  Damaged cases are caught: one net's capacitance
doubled, extresist's capacitors as written, extresist without a box, one resistor
of a gate net scaled, a metal path's network scaled.  reports/extraction.md is
regenerated from the same runs (extraction.collect, each layout once per
extractor) and must equal the committed file.  Needs the build and `make check`
(the flow's R+C netlists)."""
import difflib
import os
import shutil
import unittest

from util import BUILD, ROOT, built
from umbrellapad import extraction as E, flow, tools

OUT = os.path.join(BUILD, "extraction", "test")
CELL = E.CELL


def scaled(src, dst, pick, factor):
    """A copy of a netlist with the elements pick(words) selects scaled by factor."""
    with open(src) as f, open(dst, "w") as g:
        for ln in f:
            w = ln.split()
            if w and w[0][0] in "RC" and pick(w):
                v = E._value(w[3], src, 0) * factor
                ln = f"{w[0]} {w[1]} {w[2]} {v * 1e15:.6g}f\n" if w[0][0] == "C" else f"{w[0]} {w[1]} {w[2]} {v:.6g}\n"
            g.write(ln)
    return dst


class Extraction(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.d = E.collect(out=OUT, jobs=max(1, len(os.sched_getaffinity(0))))
        cls.sv = E.survey(cls.d)
        cls.damaged = os.path.join(OUT, "damaged")
        os.makedirs(cls.damaged, exist_ok=True)

    # ------------------------------------------------------------ capacitance
    def test_checked_slices_agree_with_kpex(self):
        # the report's driver and the largest driver (every slice with devices:
        # `make extraction`, reports/extraction_survey.md)
        self.assertEqual(sorted(self.d["cells"]), sorted([CELL, E.BIG]))
        for c in self.d["cells"]:
            with self.subTest(cell=c):
                self.assertGreaterEqual(len(self.sv[c]["rows"]), 3, c)
                self.assertEqual(self.sv[c]["bad"], [], f"{c}: Magic R+C and KPEX disagree beyond {E.BOUND:.0%}")

    def test_committed_field_solve_is_todays(self):
        # the sign-off reads the met1 pair's FastCap2 solves from reports/extraction_fastcap.json;
        # a solve made with other inputs (the field solver changed, another mesh) is refused
        import json
        tmp = os.path.join(OUT, "fastcap_stale.json")
        with open(E.FASTCAP_JSON) as f:
            d = json.load(f)
        for sp in E.PAIR["spacings"]:
            self.assertEqual(d[f"{sp:g}"]["inputs"], E.solve_inputs(sp))
        k = sorted(d)[0]
        d[k]["inputs"]["mesh"] = 0.2
        with open(tmp, "w") as f:
            json.dump(d, f)
        with self.assertRaisesRegex(E.ExtractionError, "other inputs"):
            E.committed_solve(float(k), os.path.join(OUT, "stale"), path=tmp)
        with self.assertRaisesRegex(E.ExtractionError, "no committed FastCap2 solve"):
            E.committed_solve(9.9, os.path.join(OUT, "stale"), path=tmp)

    def test_one_net_doubled_is_caught(self):
        bad_net = scaled(self.d["rc"], os.path.join(self.damaged, f"{CELL}_pad_doubled.spice"),
                         lambda w: w[0][0] == "C" and "PAD" in (E.magic_net(w[1]), E.magic_net(w[2])), 2.0)
        _, bad = E.check(bad_net, self.d["kr"], self.d["kr_sw"])
        self.assertTrue(any(b.startswith("net PAD:") for b in bad), bad)
        self.assertFalse(any(b.startswith("net A:") for b in bad), bad)

    def test_extresist_capacitors_as_written_are_caught(self):
        _, bad = E.check(self.d["raw"], self.d["kr"], self.d["kr_sw"])
        self.assertGreaterEqual(len(bad), 3, bad)

    def test_rc_totals_equal_plain_c(self):
        # the rnode capacitors rescaled to the substrate capacitance: per net the
        # R+C netlist holds what Magic's plain C extraction holds, no more
        big = "umb_drv_sym_x4"
        mc_big, _ = E.magic_c(built(big, f"{big}.mag"), big, os.path.join(OUT, big, "c"))
        for c, rc, mc in ((CELL, self.d["rc"], self.d["c"]), (big, self.d["rc_of"][big], mc_big)):
            a = E.net_totals(E.caps(E.read_spice(rc)[0], E.magic_net), skip_supply_pair=False)
            b = E.net_totals(E.caps(E.read_spice(mc)[0], E.magic_net), skip_supply_pair=False)
            self.assertEqual(sorted(a), sorted(b), c)
            for n in a:
                self.assertTrue(E.same_c(a[n], b[n]), f"{c} net {n}: R+C {a[n]:.5f} fF, plain C {b[n]:.5f} fF")

    def test_every_net_has_its_network(self):
        # every net with a device terminal (a strap that reaches no device, such as
        # VDD of the grounded-gate clamp, has no path to resolve)
        for c in self.d["cells"]:
            with self.subTest(cell=c):
                log = built(c, "rc", "magic_rc.log")
                with open(log) as f:
                    n = flow.extresist_ran(f.read(), built(c, "rc", f"{c}.ext"), c, log)
                els, devs = E.read_spice(self.d["rc_of"][c])
                with_r = {E.magic_net(x) for k, a, b, _ in els if k == "R" for x in (a, b)}
                nets = {E.magic_net(t) for _, ts, _ in devs for t in ts}
                self.assertGreaterEqual(len(with_r), n, c)     # the .ext's nodes, and the substrate net
                self.assertLessEqual(nets, with_r, f"{c}: nets without a resistor network")

    def test_extresist_without_box_is_caught(self):
        # the recipe as it was: no `select top cell`, so extresist finds no cell
        d = os.path.join(self.damaged, "nobox")
        shutil.rmtree(d, ignore_errors=True)
        os.makedirs(d)
        shutil.copy(built(CELL, f"{CELL}.mag"), d)
        txt = tools.magic(flow.RC_EXTRACT.format(cell=CELL, erase="").replace("select top cell\n", ""), d, "magic_rc")
        with self.assertRaisesRegex(tools.ToolError, "no cell under the box"):
            flow.extresist_ran(txt, os.path.join(d, f"{CELL}.ext"), CELL, d)

    def test_rc_netlist_reproducible(self):
        again, _ = E.magic_rc(built(CELL, f"{CELL}.mag"), CELL, os.path.join(OUT, "again"))
        with open(again, "rb") as f, open(self.d["rc"], "rb") as g:
            self.assertEqual(f.read(), g.read(), "same layout, different R+C netlist")

    def test_magic_matches_hand_on_simple_structures(self):
        k = E.kit_coefficients()
        for name, nets, spec in E.structures():
            cc = E.caps(E.read_spice(self.d["structures"][name][0])[0], E.magic_net)
            if spec[0] == "pair":
                hand = k["m1_side"] * spec[2] / (spec[1] + k["m1_side_offset"]) / 1000
                got = cc.get(("A", "B"), 0.0)
            else:
                ca, cp = (k["m1_area"], k["m1_perim"]) if spec[0] == "m1" else (k["po_area"], k["po_perim"])
                hand = (spec[1] * ca + spec[2] * cp) / 1000
                got = E.net_totals(cc).get(next(n for n in nets if n), 0.0)
            self.assertTrue(E.near_hand(got, hand), f"{name}: Magic {got:.4f} fF, hand {hand:.4f} fF "
                            f"(within {E.HAND_TOL:.0%})")

    # ------------------------------------------------------------ resistance
    def test_resistance_agrees_with_kpex(self):
        rows, bad = E.r_compare(self.d["rc"], self.d["kr"])
        self.assertEqual(bad, [], "Magic R+C and KPEX RC path resistances disagree")
        keys = [r[0] for r in rows]
        self.assertEqual(len(keys), 7, keys)
        self.assertEqual(sum(k.endswith("to gates") for k in keys), 4, keys)      # A, n1-n3 through poly

    def test_gate_resistor_scaled_is_caught(self):
        # one resistor of the gate net n2 scaled by 1.5: the one in series with every
        # gate (the path's largest change; a resistor of one finger's branch moves the
        # path by 2-5 %, inside the bound)
        els, devs = E.read_spice(self.d["rc"])
        src, dst = (E.terminals(devs, "n2", r, E.magic_net) for r in ("d", "g"))

        def path(k):
            e2 = [(t, a, b, v * 1.5 if i == k else v) for i, (t, a, b, v) in enumerate(els)]
            return E.resistance(e2, E.magic_net, "n2", src, dst)
        k = max((i for i, (t, a, b, _) in enumerate(els) if t == "R" and E.magic_net(a) == E.magic_net(b) == "n2"),
                key=path)
        _, a, b, _ = els[k]
        bad_net = scaled(self.d["rc"], os.path.join(self.damaged, f"{CELL}_n2_r.spice"),
                         lambda w: w[0][0] == "R" and (w[1], w[2]) == (a, b), 1.5)
        _, bad = E.r_compare(bad_net, self.d["kr"])
        self.assertEqual([x.split(":")[0] for x in bad], ["n2"], bad)

    def test_metal_network_scaled_is_caught(self):
        # every resistor of PAD scaled by 1.5 (a contact resistance taken wrong)
        bad_net = scaled(self.d["rc"], os.path.join(self.damaged, f"{CELL}_pad_r.spice"),
                         lambda w: w[0][0] == "R" and E.magic_net(w[1]) == "PAD", 1.5)
        _, bad = E.r_compare(bad_net, self.d["kr"])
        self.assertEqual([b.split(":")[0] for b in bad], ["PAD"], bad)

    # ------------------------------------------------------------ the report
    def test_report_equals_committed(self):
        txt, bad, bad_raw = E.render(self.d, self.sv)
        self.assertEqual(bad, [])
        self.assertTrue(bad_raw)
        with open(E.REPORT) as f:
            committed = f.read()
        if txt != committed:
            p = os.path.join(OUT, "extraction.md")
            with open(p, "w") as f:
                f.write(txt)
            diff = "".join(list(difflib.unified_diff(committed.splitlines(True), txt.splitlines(True),
                                                     "reports/extraction.md", os.path.relpath(p, ROOT)))[:60])
            self.fail(f"reports/extraction.md differs from the extraction of the build (`make extraction` "
                      f"rewrites it; regenerated: {os.path.relpath(p, ROOT)}):\n{diff}")


if __name__ == "__main__":
    unittest.main()
