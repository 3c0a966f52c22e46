"""The R+C extraction is settled: extresist runs on every net, each capacitance is
counted once, and per net the flow's R+C netlist agrees with an independent
extractor (KLayout-PEX, .venv-pex) within extraction.BOUND; damaged cases (one
net's capacitance doubled, extresist's capacitors as written, extresist without
a box) are caught.  Needs the build and `make check` (the flow's R+C netlists)."""
import os
import shutil
import unittest
from concurrent.futures import ThreadPoolExecutor

from util import BUILD, built
from umbrellapad import extraction as E, flow, tools

OUT = os.path.join(BUILD, "extraction", "test")
CELLS = E.CI_CELLS
_KPEX = {}


def kpex_of(cell):
    if cell not in _KPEX:
        with ThreadPoolExecutor(len(CELLS)) as ex:
            for c, r in zip(CELLS, ex.map(lambda c: E.kpex(built(c, f"{c}.gds"), c, os.path.join(OUT, c, "kpex")),
                                          CELLS)):
                _KPEX[c] = r
    return _KPEX[cell]


def rc(cell):
    """The flow's R+C extraction as Magic wrote it (canonical order); the simulation
    netlist beside it has the sub-0.5-ohm resistors merged (tests/test_char.py)."""
    return built(cell, "rc", f"{cell}_rc_full.spice")


class Extraction(unittest.TestCase):
    def test_rc_netlist_agrees_with_kpex(self):
        for c in CELLS:
            net, sw, _ = kpex_of(c)
            rows, bad = E.check(rc(c), net, sw)
            self.assertTrue(rows, c)
            self.assertEqual(bad, [], f"{c}: Magic R+C and KPEX disagree beyond {E.BOUND:.0%}")

    def test_one_net_doubled_is_caught(self):
        c = CELLS[0]
        net, sw, _ = kpex_of(c)
        os.makedirs(os.path.join(OUT, "damaged"), exist_ok=True)
        bad_net = os.path.join(OUT, "damaged", f"{c}_pad_doubled.spice")
        with open(rc(c)) as f, open(bad_net, "w") as g:
            for ln in f:
                w = ln.split()
                if w and w[0].startswith("C") and "PAD" in (E.magic_net(w[1]), E.magic_net(w[2])):
                    v = E._value(w[3], bad_net, 0) * 2e15
                    ln = f"{w[0]} {w[1]} {w[2]} {v:.6g}f\n"
                g.write(ln)
        _, bad = E.check(bad_net, net, sw)
        self.assertTrue(any(b.startswith("net PAD:") for b in bad), bad)
        self.assertFalse(any(b.startswith("net A:") for b in bad), bad)

    def test_extresist_capacitors_as_written_are_caught(self):
        c = CELLS[0]
        net, sw, _ = kpex_of(c)
        raw, _ = E.magic_rc(built(c, f"{c}.mag"), c, os.path.join(OUT, "damaged", "rc_raw"), caps_once=False)
        _, bad = E.check(raw, net, sw)
        self.assertGreaterEqual(len(bad), 3, bad)

    def test_rc_totals_equal_plain_c(self):
        # the rnode capacitors rescaled to the substrate capacitance: per net the
        # R+C netlist holds what Magic's plain C extraction holds, no more
        for c in CELLS:
            mc, _ = E.magic_c(built(c, f"{c}.mag"), c, os.path.join(OUT, c, "c"))
            a = E.net_totals(E.caps(E.read_spice(rc(c))[0], E.magic_net), skip_supply_pair=False)
            b = E.net_totals(E.caps(E.read_spice(mc)[0], E.magic_net), skip_supply_pair=False)
            self.assertEqual(sorted(a), sorted(b), c)
            for n in a:
                self.assertAlmostEqual(a[n], b[n], delta=1e-3 + 1e-4 * b[n], msg=f"{c} net {n}")

    def test_every_net_has_its_network(self):
        for c in CELLS:
            log = built(c, "rc", "magic_rc.log")
            n = flow.extresist_ran(open(log).read(), built(c, "rc", f"{c}.ext"), c, log)
            els, _ = E.read_spice(rc(c))
            with_r = {E.magic_net(x) for k, a, b, _ in els if k == "R" for x in (a, b)}
            nets = {E.magic_net(x) for _, a, b, _ in els for x in (a, b)}
            self.assertGreaterEqual(len(with_r), n, c)     # the .ext's nodes, and the substrate net
            self.assertEqual(with_r, nets, f"{c}: nets without a resistor network")

    def test_extresist_without_box_is_caught(self):
        # the recipe as it was: no `select top cell`, so extresist finds no cell
        c = CELLS[0]
        d = os.path.join(OUT, "damaged", "nobox")
        shutil.rmtree(d, ignore_errors=True)
        os.makedirs(d)
        shutil.copy(built(c, f"{c}.mag"), d)
        txt = tools.magic(flow.RC_EXTRACT.format(cell=c).replace("select top cell\n", ""), d, "magic_rc")
        with self.assertRaisesRegex(tools.ToolError, "no cell under the box"):
            flow.extresist_ran(txt, os.path.join(d, f"{c}.ext"), c, d)

    def test_rc_netlist_reproducible(self):
        c = CELLS[0]
        again, _ = E.magic_rc(built(c, f"{c}.mag"), c, os.path.join(OUT, "again"))
        with open(again, "rb") as f, open(rc(c), "rb") as g:
            self.assertEqual(f.read(), g.read(), "same layout, different R+C netlist")

    def test_magic_matches_hand_on_simple_structures(self):
        k = E.kit_coefficients()
        for name, nets, spec in E.structures():
            d = os.path.join(OUT, "structures", name)
            shutil.rmtree(d, ignore_errors=True)
            os.makedirs(d)
            E.draw_structure(name, nets, d)
            tools.magic(f"gds read {name}.gds\nload {name}\nsave {name}\nquit -noprompt\n", d, "mag")
            mc, _ = E.magic_c(os.path.join(d, f"{name}.mag"), name, os.path.join(d, "magic"))
            cc = E.caps(E.read_spice(mc)[0], E.magic_net)
            if spec[0] == "pair":
                hand = k["m1_side"] * spec[2] / (spec[1] + k["m1_side_offset"]) / 1000
                got = cc.get(("A", "B"), 0.0)
            else:
                ca, cp = (k["m1_area"], k["m1_perim"]) if spec[0] == "m1" else (k["po_area"], k["po_perim"])
                hand = (spec[1] * ca + spec[2] * cp) / 1000
                got = E.net_totals(cc).get(next(n for n in nets if n), 0.0)
            self.assertAlmostEqual(got, hand, delta=0.01 * hand, msg=name)


if __name__ == "__main__":
    unittest.main()
