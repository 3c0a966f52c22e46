"""Net check of the device-less slices (umbrellapad.netcheck): every spacer, supply
slice and the corner passes; copies changed in memory (KLayout only, no Magic:
the Magic-extraction side is exercised by test_damage's N cases) fail it with the
reason named: a stray met1 island (another net), a transistor (device layers), a
pin label moved off its strap, a VDD-VSS met3 bridge, a strap notch; in the 3.3 V
template a VDDIO-VSSIO bridge, the VCCD slice without its join, a corner arm short
of the edge, and hvi, which only a thick-oxide template may draw."""
import os
import tempfile
import time
import unittest

import klayout.db as db

from util import built
from umbrellapad import netcheck, slices
from umbrellapad.config import Rules, Template, load_template


class NetCheck(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.r = Rules()
        cls.t = Template(rules=cls.r)
        cls.hv = load_template("slice_hv", cls.r)
        cls.tmp = tempfile.TemporaryDirectory()

    @classmethod
    def tearDownClass(cls):
        cls.tmp.cleanup()

    def test_every_deviceless_slice_passes(self):
        cells = slices.frame_names()
        self.assertEqual(len(cells), 8, cells)
        t0 = time.time()
        for c in cells:
            with self.subTest(cell=c):
                res = netcheck.check(built(c, f"{c}.gds"), c, rules=self.r)
                self.assertEqual(res["net_check"], netcheck.VERDICT_OK, res["net_errors"])
                self.assertEqual(res["n_nets"], 2)
        print(f"\nnet check of {len(cells)} slices: {time.time() - t0:.2f} s")

    def test_every_hv_deviceless_slice_passes(self):
        """The 3.3 V spacer, supply slices and corner in their own template: four
        supply nets; VCCD (two straps) and VSSIO (three) are one net each in their
        supply slice, and in the others as many nets as the template has straps
        of that name at most (VSSIO's meet in the substrate)."""
        cells = slices.hv_frame_names()
        self.assertEqual(len(cells), 10, cells)      # 5 spacers, 4 supply slices, the corner
        for c in cells:
            with self.subTest(cell=c):
                res = netcheck.check(built(c, f"{c}.gds"), c, rules=self.r)
                self.assertEqual(res["net_check"], netcheck.VERDICT_OK, res["net_errors"])
                self.assertEqual(sorted(res["nets"]), ["VCCD", "VDDIO", "VSSD", "VSSIO"])
                joined = {"umb_hv_vccd": "VCCD", "umb_hv_vssio": "VSSIO"}.get(c)
                if joined:
                    self.assertEqual(len(res["nets"][joined]), 1, res["nets"])
        self.assertEqual(len(netcheck.check(built("umb_hv_spacer_5", "umb_hv_spacer_5.gds"), "umb_hv_spacer_5",
                                            rules=self.r)["nets"]["VCCD"]), 2)

    def changed(self, cell, edit):
        ly = db.Layout()
        ly.read(built(cell, f"{cell}.gds"))
        top = ly.cell(cell)
        edit(ly, top)
        p = os.path.join(self.tmp.name, f"{cell}_{edit.__name__}.gds")
        ly.write(p)
        return netcheck.check(p, cell, rules=self.r)

    def fails(self, cell, edit, why):
        res = self.changed(cell, edit)
        self.assertEqual(res["net_check"], "FAIL", f"{edit.__name__} on {cell} passed")
        self.assertTrue(any(why in e for e in res["net_errors"]), res["net_errors"])

    def L(self, ly, name):
        return ly.layer(*self.r.layers[name])

    def test_stray_met1_island(self):
        def stray(ly, top):
            top.shapes(self.L(ly, "met1")).insert(db.Box(2000, 6000, 2500, 6500))
        self.fails("umb_spacer_5", stray, "besides the pins")

    def test_transistor(self):
        def fet(ly, top):
            top.shapes(self.L(ly, "diff")).insert(db.Box(1000, 3000, 2000, 3420))
            top.shapes(self.L(ly, "poly")).insert(db.Box(1400, 2800, 1550, 3620))
        self.fails("umb_spacer_5", fet, "layer 65/20 drawn")

    def test_label_off_strap(self):
        def move(ly, top):
            li = self.L(ly, "met3_label")
            for s in list(top.shapes(li).each()):
                if s.is_text() and s.text_string == "VDD":
                    s.text = db.Text("VDD", db.Trans(s.text.trans.disp.x, 7000))
        self.fails("umb_vss", move, "label VDD")

    def test_bridge(self):
        def bridge(ly, top):
            top.shapes(self.L(ly, "met3")).insert(db.Box(4000, 2100, 5000, 12600))
        self.fails("umb_spacer_20", bridge, "VDD and VSS are one net")

    def test_notch(self):
        def notch(ly, top):
            m3 = db.Region(top.shapes(self.L(ly, "met3")))
            top.shapes(self.L(ly, "met3")).clear()
            top.shapes(self.L(ly, "met3")).insert(m3 - db.Region(db.Box(500, 100, 800, 1000)))
        self.fails("umb_spacer_1", notch, "VSS met3 strap")

    def test_corner_arm_short_of_edge(self):
        def short(ly, top):
            m3 = db.Region(top.shapes(self.L(ly, "met3")))
            top.shapes(self.L(ly, "met3")).clear()
            top.shapes(self.L(ly, "met3")).insert(m3 - db.Region(db.Box(14800, 0, 15000, 15000)))
        self.fails("umb_corner", short, "does not reach the edge")

    # ---- the 3.3 V template
    def test_hv_vddio_vssio_bridge(self):
        def bridge(ly, top):
            top.shapes(self.L(ly, "met3")).insert(db.Box(2000, 19600, 3000, 30900))
        self.fails("umb_hv_spacer_5", bridge, "VDDIO and VSSIO are one net")

    def test_hv_vccd_straps_not_joined_in_its_supply_slice(self):
        """The VCCD slice's column joins the core and the rx VCCD straps: without
        its via2 on the core strap, VCCD is two nets there (allowed elsewhere)."""
        def unjoin(ly, top):
            li = self.L(ly, "via2")
            y0, w = min((y, w) for n, y, w in self.hv.straps if n == "VCCD")
            keep = db.Region(top.shapes(li)) - db.Region(db.Box(10000, y0, 20000, y0 + w))
            top.shapes(li).clear()
            top.shapes(li).insert(keep)
        self.fails("umb_hv_vccd", unjoin, "the labels VCCD lie on 2 different nets")

    def test_hv_corner_arm_short_of_edge(self):
        def short(ly, top):
            H = self.hv.height
            m3 = db.Region(top.shapes(self.L(ly, "met3")))
            top.shapes(self.L(ly, "met3")).clear()
            top.shapes(self.L(ly, "met3")).insert(m3 - db.Region(db.Box(H - 200, 0, H, H)))
        self.fails("umb_hv_corner", short, "does not reach the edge")

    def test_hv_marker_is_no_stray(self):
        """hvi is allowed in the 3.3 V template, not in the 1.8 V one."""
        def hvi(ly, top):
            top.shapes(self.L(ly, "hvi")).insert(db.Box(1000, 3000, 3000, 6000))
        self.fails("umb_spacer_5", hvi, "layer 75/20 drawn")


if __name__ == "__main__":
    unittest.main()
