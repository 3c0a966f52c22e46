"""Kit-copy search (umbrellapad.xor): no slice holds a copy of a kit cell (>= 95 %
coverage of its diff / poly / li1 / met1 at any placement and orientation), and
the search does find kit cells planted into a real slice -- at an offset, rotated,
mirrored, shifted by one 5 nm grid step, as a near-copy with one shape moved, and
a single-transistor kit cell (only the device primitives are not searched) --
while a cell sharing only a contact's few rectangles with a kit cell is not found.
The planted layouts are written at test time into a temporary folder."""
import os
import tempfile
import time
import unittest

import klayout.db as db

from util import built
from umbrellapad import slices, xor

KIT_CELL = "sky130_fd_sc_hd__inv_16"
HOST = "umb_drv_sym_x4"


class KitCopySearch(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.tmp = tempfile.TemporaryDirectory()
        cls.hd = xor.kit_gds()[0]
        for c in slices.cell_names():
            built(c, f"{c}.gds")
        t0 = time.time()
        cls.res = xor.scan(xor.our_gds())
        cls.t_scan = time.time() - t0
        cls.kit = cls.res["kit"]
        xor.write_report(cls.res)

    @classmethod
    def tearDownClass(cls):
        cls.tmp.cleanup()

    def planted(self, tag, trans, nudge=None, keep=None):
        host = built(HOST, f"{HOST}.gds")
        g = xor.plant(host, HOST, self.hd, KIT_CELL, os.path.join(self.tmp.name, f"{tag}.gds"), trans, nudge, keep)
        r = xor.scan([(HOST, g)], kit=self.kit)["results"][HOST]
        return r

    def assertFound(self, r, what):
        cells = {h["cell"] for h in r["found"]}
        self.assertIn(KIT_CELL, cells, f"{what}: {KIT_CELL} not found; best {xor.fmt_hit(r['best'])}")
        best = max((h for h in r["found"] if h["cell"] == KIT_CELL), key=lambda h: h["coverage"])
        return best

    def test_no_slice_holds_a_kit_cell(self):
        s = self.res["stats"]
        print(f"\nkit-copy search: {s}")
        self.assertEqual(s["kit_files"], len(xor.kit_gds()))
        self.assertGreater(s["kit_cells"], 2000, "kit libraries not read")
        self.assertGreater(s["searched"], 400, "too few kit cells searched")
        self.assertEqual(set(self.res["results"]), set(slices.cell_names()))
        for name, r in self.res["results"].items():
            cov, where = xor.fmt_hit(r["best"])
            print(f"  {name}: best {cov} {where}")
            self.assertEqual(r["found"], [], f"{name} holds a kit cell: {r['found']}")
        self.assertLess(self.t_scan, 120)

    def test_planted_at_an_offset(self):
        h = self.assertFound(self.planted("r0", db.Trans(0, False, 3215, 6105)), "planted r0")
        self.assertEqual((h["orient"], h["offset_um"]), ("r0", (3.215, 6.105)))
        self.assertGreater(h["coverage"], 0.999)

    def test_planted_rotated_and_mirrored(self):
        # r90 (rotation code 1) and m45 (mirror, then r90)
        for code, mirror, name in ((1, False, "r90"), (1, True, "m45"), (2, False, "r180")):
            with self.subTest(orient=name):
                h = self.assertFound(self.planted(name, db.Trans(code, mirror, 12005, 1500)), f"planted {name}")
                self.assertEqual(h["orient"], name)
                self.assertGreater(h["coverage"], 0.999)

    def test_planted_one_grid_step_off(self):
        # the same placement moved by 5 nm: found at the 5 nm-shifted offset
        h = self.assertFound(self.planted("shift5", db.Trans(0, False, 3220, 6105)), "planted +5 nm")
        self.assertEqual(h["offset_um"], (3.22, 6.105))

    def test_near_copy_found(self):
        # one inner li1 shape of the kit cell moved by 5 nm before planting
        r = self.planted("nudged", db.Trans(0, False, 3215, 6105), nudge=(67, 20, 5))
        h = self.assertFound(r, "near-copy (one li1 shape moved 5 nm)")
        self.assertLess(h["layers"]["li1"], 1.0)

    def test_single_transistor_cell_searched(self):
        # a kit cell with one transistor and a name of its own is searched (only the
        # device primitives, nfet_CDNS_* and the like, are not) and found when planted
        one = "sky130_fd_sc_hd__lpflow_bleeder_1"
        kc = next((k for k in self.kit.cells if k.name == one), None)
        self.assertIsNotNone(kc, f"{one} not searched")
        self.assertEqual(kc.devices, 1)
        self.assertTrue(all(xor.PRIMITIVE.match(n) for n in self.kit.primitives))
        self.assertGreater(sum(1 for k in self.kit.cells if k.devices == 1), 10)
        host = built(HOST, f"{HOST}.gds")
        g = xor.plant(host, HOST, self.hd, one, os.path.join(self.tmp.name, "bleeder.gds"),
                      db.Trans(1, False, 9005, 2210))
        r = xor.scan([(HOST, g)], kit=self.kit)["results"][HOST]
        self.assertIn(one, {h["cell"] for h in r["found"]}, f"planted {one} not found; best {xor.fmt_hit(r['best'])}")

    def test_half_copy_not_found(self):
        # the left half of the kit cell only: evaluated, well below the threshold
        r = self.planted("half", db.Trans(0, False, 3215, 6105), keep=0.5)
        self.assertNotIn(KIT_CELL, {h["cell"] for h in r["found"]}, r["found"])
        self.assertIsNotNone(r["best"], "nothing evaluated for a half copy")

    def test_few_rectangles_not_found(self):
        for n in (1, 3):
            with self.subTest(contacts=n):
                name = f"few_{n}"
                g = xor.few_rectangles(os.path.join(self.tmp.name, name + ".gds"), name, self.hd, KIT_CELL, n)
                r = xor.scan([(name, g)], kit=self.kit)["results"][name]
                self.assertEqual(r["found"], [], f"{n} contacts of {KIT_CELL} reported as a kit cell")

    def test_report(self):
        with open(xor.REPORT) as f:
            txt = f.read()
        for c in slices.cell_names():
            self.assertIn(f"| {c} |", txt)


if __name__ == "__main__":
    unittest.main()
