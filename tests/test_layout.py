"""Geometry invariants on the sign-off GDS (written by Magic), determinism, solvers."""
import filecmp
import os
import shutil
import tempfile
import unittest
from collections import defaultdict

import gdstk

from util import built
from umbrellapad import slices
from umbrellapad.config import Rules, Template
from umbrellapad.place import place, _problem, solve_cpsat, solve_z3


def polys(cell, layer, dt):
    return [p for p in cell.polygons if p.layer == layer and p.datatype == dt]


def bbox(p):
    (x0, y0), (x1, y1) = p.bounding_box()
    return round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000)


class FingerInvariant(unittest.TestCase):
    """Every finger of a wide output device sees the same contact count and the
    same contact-to-gate spacing."""

    def check_cell(self, cell):
        lib = gdstk.read_gds(built(cell, f"{cell}.gds"))
        top = [c for c in lib.top_level() if c.name == cell][0]
        top = top.copy(cell + "_flat").flatten()
        r = Rules()
        diff = gdstk.boolean(polys(top, *r.layers["diff"]), [], "or")
        poly = polys(top, *r.layers["poly"])
        licon = [bbox(p) for p in polys(top, *r.layers["licon1"])]
        islands = []
        for isl in diff:
            gates = sorted(bbox(g) for g in gdstk.boolean([isl], poly, "and"))
            islands.append((len(gates), bbox(isl), gates))
        islands.sort(reverse=True)
        checked = 0
        for ng, ib, gates in islands[:2]:          # the output nfet and pfet
            self.assertGreaterEqual(ng, 2, f"{cell}: output device has one finger")
            x0, y0, x1, y1 = ib
            cols = defaultdict(list)
            for c in licon:
                if c[0] >= x0 and c[2] <= x1 and c[1] >= y0 and c[3] <= y1:
                    cols[(c[0] + c[2]) // 2].append(c)
            xs = sorted(cols)
            self.assertEqual(len(xs), ng + 1, f"{cell}: contact columns != fingers + 1")
            counts = {len(cols[x]) for x in xs}
            self.assertEqual(len(counts), 1, f"{cell}: contact counts differ per column {counts}")
            spac = set()
            for g in gates:
                left = max(x for x in xs if x < g[0])
                right = min(x for x in xs if x > g[2])
                spac.add(g[0] - max(c[2] for c in cols[left]))
                spac.add(min(c[0] for c in cols[right]) - g[2])
            self.assertEqual(len(spac), 1, f"{cell}: contact-to-gate spacings differ {spac}")
            checked += 1
        self.assertEqual(checked, 2)

    def test_all_drivers(self):
        # the output drivers (a receiver's small stages have single fingers)
        for cell in [c for c in slices.driver_names() if slices.load(c)[2].kind != "receiver"]:
            with self.subTest(cell=cell):
                self.check_cell(cell)


class Determinism(unittest.TestCase):
    def test_same_sources_same_mag(self):
        tmp = tempfile.mkdtemp()
        try:
            a, b = os.path.join(tmp, "a"), os.path.join(tmp, "b")
            slices.generate("umb_drv_sym_x2", a)
            slices.generate("umb_drv_sym_x2", b)
            for f in ("umb_drv_sym_x2.mag", "layout.json"):
                self.assertTrue(filecmp.cmp(os.path.join(a, f), os.path.join(b, f), shallow=False), f)
            for d in (a, b):
                # the generator's streams (<cell>_gen.gds, _hint.gds) are gone: one GDS, Magic's
                self.assertEqual(sorted(f for _, _, fs in os.walk(d) for f in fs if f.endswith(".gds")),
                                 ["umb_drv_sym_x2.gds"])
            self.assertTrue(filecmp.cmp(os.path.join(a, "umb_drv_sym_x2.mag"),
                                        built("umb_drv_sym_x2", "umb_drv_sym_x2.mag"), shallow=False),
                            "build/ .mag differs from a fresh generation")
        finally:
            shutil.rmtree(tmp)


class Solvers(unittest.TestCase):
    def test_cpsat_and_z3_agree(self):
        r = Rules()
        t = Template(rules=r)
        for cell in slices.driver_names():
            _, _, sz = slices.load(cell, r)
            P = _problem(r, t, sz, sz.path)
            self.assertEqual(solve_cpsat(P), solve_z3(P), cell)

    def test_fits_slice(self):
        r = Rules()
        t = Template(rules=r)
        for cell in slices.driver_names():
            _, _, sz = slices.load(cell, r)
            pl = place(r, t, sz)
            right = pl[-1]["x"] + 2 * pl[-1]["end"] + pl[-1]["nf"] * pl[-1]["pitch"]
            self.assertLessEqual(right, t.width - t.ring_w - t.dev_gap)
            for ls, p in zip(sz.layout_stages(), pl):
                k = p["nf"] // 2 if p.get("stack") else p["nf"]
                self.assertEqual(k * p["wn"], ls["dev"]["n"]["W"])
                self.assertEqual(k * p["wp"], ls["dev"]["p"]["W"])


if __name__ == "__main__":
    unittest.main()
