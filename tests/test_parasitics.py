"""The parasitics comparison: the schematic's junction convention against what
Magic extracts, the placer's wiring model, the kit's capacitance numbers, and a
bench that does not settle (it must be an error naming cell, corner and vector)."""
import os
import shutil
import tempfile
import unittest
from collections import Counter

from util import built, case
from umbrellapad import InputError, slices, parasitics
from umbrellapad.config import Rules, Template
from umbrellapad.fingers import finger_lines
from umbrellapad.kitcheck import require_consistent, cross_check_caps
from umbrellapad.place import place, _wiring


def _canon(lines):
    """Devices as (model, gate, {(net, area, perim)} of both terminals, w, l)."""
    c = Counter()
    for ln in lines:
        w = ln.split()
        if not w or w[0][0] != "X":
            continue
        kv = dict(t.split("=") for t in w[6:])
        terms = tuple(sorted([(w[1], round(float(kv["ad"]), 4), round(float(kv["pd"]), 3)),
                              (w[3], round(float(kv["as"]), 4), round(float(kv["ps"]), 3))]))
        c[(w[5], w[2], terms, round(float(kv["w"]), 3), round(float(kv["l"]), 3))] += 1
    return c


class JunctionConvention(unittest.TestCase):
    def test_fingers_match_magic(self):
        """The per-finger schematic (sizing + rules + template only) carries the
        same devices, nets, widths and AD/AS/PD/PS as Magic's extraction."""
        r = Rules()
        t = Template(rules=r)
        for cell in slices.driver_names():
            with self.subTest(cell=cell):
                sz = slices.load(cell, r, t)[2]
                _, mine = finger_lines(r, t, sz, os.path.join(slices.cell_dir(cell), f"{cell}.cdl"))
                ext = open(built(cell, f"{cell}_lvs.spice")).read().splitlines()
                self.assertEqual(_canon(mine), _canon(ext))

    def test_unsized_cdl_device_is_named(self):
        r = Rules()
        t = Template(rules=r)
        sz = slices.load("umb_drv_sym_x1", r, t)[2]
        with self.assertRaises(InputError) as e:
            finger_lines(r, t, sz, case("unsized_device.cdl"))
        self.assertIn("unsized_device.cdl", str(e.exception))
        self.assertIn("XMN2", str(e.exception))


class KitCapacitance(unittest.TestCase):
    def test_table_equals_kit(self):
        self.assertEqual(cross_check_caps(Rules()), [])

    def test_typo_is_caught(self):
        with self.assertRaises(InputError) as e:
            require_consistent(Rules(case("rules_cap_typo.toml")))
        self.assertIn("parasitics.met1.area", str(e.exception))
        self.assertIn("rules_cap_typo.toml", str(e.exception))


class Placement(unittest.TestCase):
    def test_inverters_sit_at_the_channel_and_abut(self):
        r = Rules()
        t = Template(rules=r)
        for cell in slices.driver_names():
            sz = slices.load(cell, r, t)[2]
            pl = place(r, t, sz)
            for ls, p in zip(sz.layout_stages(), pl):
                if ls["role"] == "chain":
                    self.assertEqual(p["align"], "channel", f"{cell}: {ls['net_in']} -> {ls['net_out']}")
            chain = [k for k, ls in enumerate(sz.layout_stages()) if ls["role"] in ("chain", "stack")]
            for a, b in zip(chain, chain[1:]):
                right = pl[a]["x"] + 2 * pl[a]["end"] + pl[a]["nf"] * pl[a]["pitch"]
                self.assertEqual(pl[b]["x"] - pl[b].get("margin", 0) - right, r("difftap.3"),
                                 f"{cell}: stages {a} and {b} do not abut")

    def test_channel_alignment_costs_less(self):
        r = Rules()
        t = Template(rules=r)
        sz = slices.load("umb_drv_sf_x1", r, t)[2]
        ls = sz.layout_stages()[0]
        ch = _wiring(r, t, ls, 1, "channel", t.nrow_h, t.prow_h)
        rail = _wiring(r, t, ls, 1, "rail", t.nrow_h, t.prow_h)
        self.assertLess(ch[0], rail[0] / 3)
        self.assertLess(ch[1], rail[1] / 3)


class Bench(unittest.TestCase):
    def test_unsettled_output_is_an_error(self):
        """A half period far too short for M = 1000: the output never reaches its
        rail, and the run stops with an error naming cell, corner and vector."""
        keep = (parasitics.OUT, parasitics.LOADS, dict(parasitics.THALF))
        tmp = tempfile.mkdtemp()
        try:
            parasitics.OUT = tmp
            parasitics.LOADS = (1000,)
            parasitics.THALF[1000] = 0.3e-9
            cell, corner = "umb_drv_sym_x1", "tt_025C_1v80"
            _, res, info, _, log = parasitics.run_corner((corner, [cell]))
            with self.assertRaises(parasitics.MeasureError) as e:
                parasitics._check(cell, corner, 1000, res[cell]["1000"], info[cell]["internal"],
                                  info[cell]["vdd"], log)
            msg = str(e.exception)
            for s in (cell, corner, "M=1000", "not settled"):
                self.assertIn(s, msg)
        finally:
            parasitics.OUT, parasitics.LOADS = keep[0], keep[1]
            parasitics.THALF.clear()
            parasitics.THALF.update(keep[2])
            shutil.rmtree(tmp)

    def test_missing_measure_is_an_error(self):
        with self.assertRaises(parasitics.MeasureError) as e:
            parasitics._check("umb_drv_sf_x2", "ss_100C_1v60", 10, {"p_v0": 0.0}, ["n1"], 1.6, "x.log")
        self.assertIn("umb_drv_sf_x2", str(e.exception))
        self.assertIn("ss_100C_1v60", str(e.exception))
        self.assertIn("M=10", str(e.exception))


if __name__ == "__main__":
    unittest.main()
