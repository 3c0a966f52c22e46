"""The demonstration pad ring (umbrellapad.ring, `make ring`): OpenROAD places our
slices with corners and spacers, the straps join by abutment, the core is routed,
and the merged GDS is clean in Magic DRC, the kit's KLayout deck and netgen LVS.
Also: every slice's Magic GDS carries its implants to the side edges (what lets
slices abut outside Magic), and the corner's straps meet both rows."""
import json
import os
import shutil
import unittest

from util import ROOT, built
from umbrellapad import ring, slices, lef
from umbrellapad.config import Rules, Template
from umbrellapad.frames import corner_straps

TOOLS = ("openroad", "yosys", "magic", "netgen", "klayout")


class ImplantsReachEdges(unittest.TestCase):
    def test_no_implant_stops_short_of_a_side_edge(self):
        r = Rules()
        for cell in ring.CELLS:
            with self.subTest(cell=cell):
                with open(built(cell, "layout.json")) as f:
                    width = json.load(f)["width"]
                hints = slices.edge_hints(built(cell, f"{cell}.gds"), cell, width, r)
                self.assertEqual({k: rects for k, (_, rects) in hints.items()}, {"nsdm": [], "psdm": []},
                                 f"{cell}: nsdm/psdm stop short of a side edge in the Magic GDS")


class CornerStraps(unittest.TestCase):
    def test_arms_sit_where_the_rows_put_their_straps(self):
        t = Template(rules=Rules())
        H = t.height
        for net, y0, w in (("VDD", t.vdd_y, t.vdd_w), ("VSS", t.vss_y, t.vss_w)):
            rects = dict(corner_straps(t))[net]
            a, b = H - y0 - w, H - y0       # a row slice turned to face the core
            self.assertIn((a, a, H, b), rects, f"{net}: no arm to the east edge at the south row's strap")
            self.assertIn((a, a, b, H), rects, f"{net}: no arm to the north edge at the west row's strap")

    def test_corner_lef_class(self):
        self.assertEqual(lef.pad_class("umb_corner"), "ENDCAP TOPLEFT")


class Ring(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        missing = [t for t in TOOLS if not shutil.which(t)]
        if missing:     # a missing tool is a failure, never a skip
            raise AssertionError(f"tools not on PATH, needed by the pad ring: {', '.join(missing)}")
        cls.rc = ring.run(threads=2)
        with open(os.path.join(ring.OUT, "ring.json")) as f:
            cls.r = json.load(f)

    def test_passes(self):
        self.assertEqual(self.rc, 0, self.r["fails"])
        self.assertEqual(self.r["fails"], [])

    def test_pad_ring(self):
        inst = self.r["instances"]
        self.assertEqual(self.r["die_um"], [130.0, 130.0])
        self.assertEqual(inst.get("umb_corner"), 4)
        for d in ring.DRIVERS:
            self.assertEqual(inst.get(d), 1, d)
        self.assertEqual((inst.get("umb_vdd"), inst.get("umb_vss")), (2, 2))
        self.assertTrue(any(k.startswith("umb_spacer_") for k in inst), "place_io_fill placed no spacer")
        # every row is full: 4 rows of 100 um between the 15 um corners
        widths = {}
        for c in ring.CELLS:
            with open(built(c, "layout.json")) as f:
                widths[c] = json.load(f)["width"]
        row = sum(n * widths[c] for c, n in inst.items() if c.startswith("umb_") and c != "umb_corner")
        self.assertEqual(row, 4 * 100000)

    def test_abutment_makes_one_ring_per_supply(self):
        nets = self.r["ring_nets"]
        self.assertEqual(sorted(n["type"] for n in nets), ["GROUND", "POWER"], nets)
        for n in nets:
            self.assertEqual(n["iterms"], self.r["ring_insts"], n)

    def test_routed_and_clean(self):
        self.assertEqual(self.r["drt_violations"], 0)
        self.assertEqual(self.r["magic_drc"], 0, self.r["magic_why"])
        self.assertEqual(self.r["klayout_drc"], 0, self.r["klayout_why"])

    def test_lvs(self):
        self.assertEqual(self.r["lvs"], "match", self.r["lvs_report"])
        d = self.r["lvs_devices"]
        self.assertEqual(d[0], d[1])
        # the top holds the 10 drivers, 2 receivers and the synthesized core cells
        # (taps, fill, spacers, supply slices and corners hold no devices)
        self.assertEqual(d[0], 12 + sum(self.r["core_cells"].values()))


if __name__ == "__main__":
    unittest.main()
