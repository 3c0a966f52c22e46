"""The datasheets (`make datasheet`, cells/<cell>/<cell>_datasheet.md): every
committed datasheet equals a fresh generation from the build and its
characterization (build/char), so a stale table fails, and a changed number in a
committed table or in the characterization behind it is caught; the DC output
bench behind the drivers' first table (VOH / VOL at 2, 4, 8 mA, the current at the
LVCMOS levels, C(PAD)) is consistent at every corner and re-simulates to the
stored numbers; the toggle rate is defined and said to come from the Liberty
grid; the absolute maximum ratings name the kit file of every number.  About 9 s."""
import copy
import os
import re
import unittest
from concurrent.futures import ProcessPoolExecutor
from unittest import mock

from util import ROOT  # noqa: F401 (sys.path)
from umbrellapad import datasheet, kitlimits, slices
from umbrellapad import corners as C
from umbrellapad.char import engine
from umbrellapad.char.benches import dcout

DRIVER = "umb_drv_sf_x2"
DRIVERS = [c for c in slices.driver_names()
           if not slices.is_hv(c) and slices.sized_kind(c) in ("tapered", "tristate")]


def read(p):
    with open(p) as f:
        return f.read()


def _rerun_dcout(cell, corner_name):
    from umbrellapad.char.ngspice import Session
    return dcout.run(Session.get(), cell, C.get(corner_name))


class Committed(unittest.TestCase):
    def test_every_datasheet_equals_regenerated(self):
        cells = datasheet.writers()
        self.assertGreater(len(cells), 90)
        for c, fn in cells:
            with self.subTest(cell=c):
                self.assertTrue(os.path.exists(datasheet.path(c)), f"{c}: no datasheet (make datasheet)")
                self.assertEqual(datasheet.stale(c, fn=fn), [], f"{c}: the committed datasheet differs from the "
                                                         "regenerated one (make datasheet)")

    def test_stale_table_fails(self):
        """a committed DC output table whose VOH at 2 mA at tt is off by 1 mV"""
        txt = read(datasheet.path(DRIVER))
        row = re.search(rf"^\| {C.TYPICAL.name} \| ([0-9.]+) \|.*$", txt, re.M)
        self.assertIsNotNone(row, "no tt row in the DC output table")
        v = float(row.group(1))
        bad = txt[:row.start(1)] + f"{v + 0.001:.3f}" + txt[row.end(1):]
        got = datasheet.stale(DRIVER, committed=bad)
        self.assertEqual(len(got), 2, got)
        self.assertTrue(all(ln[1:].startswith(f"| {C.TYPICAL.name} | ") for ln in got), got)

    def test_changed_characterization_fails(self):
        """the committed datasheet against a characterization whose C(PAD) at ss
        grew by 10 fF: the table is stale"""
        real = engine.load

        def load(cell, corner, *a):
            b = real(cell, corner, *a)
            if cell == DRIVER and corner == C.SLOW.name:
                b = copy.deepcopy(b)
                b["dcout"]["c_pad"] += 10e-15
            return b
        with mock.patch.object(datasheet, "load", load):
            got = datasheet.stale(DRIVER)
        self.assertTrue(got and all(f"| {C.SLOW.name} | " in ln for ln in got), got)


class DcOut(unittest.TestCase):
    def test_consistent_at_every_corner(self):
        self.assertEqual(len(DRIVERS), 10)
        for c in DRIVERS:
            for k in C.ALL:
                with self.subTest(cell=c, corner=k.name):
                    self.assertEqual(dcout.check(engine.load(c, k.name)["dcout"], k.vdd), [])

    def test_damaged_results_caught(self):
        m = engine.load(DRIVER, C.TYPICAL.name)["dcout"]
        bad = dict(m, voh_4mA=m["voh_2mA"] + 0.01)
        self.assertTrue(any(e.startswith("voh: ") and "at 4 mA not below" in e
                            for e in dcout.check(bad, C.TYPICAL.vdd)), dcout.check(bad, C.TYPICAL.vdd))
        # the current at the VOL level cut below 2 mA while VOL at 2 mA meets the level
        self.assertLess(m["vol_2mA"], dcout.VLIMIT)
        bad = dict(m, i_vol_limit=1.5e-3)
        self.assertTrue(any(e.startswith("vol: ") and "i_vol_limit" in e for e in dcout.check(bad, C.TYPICAL.vdd)))
        self.assertIn("c_pad", " ".join(dcout.check(dict(m, c_pad=0.0), C.TYPICAL.vdd)))

    def test_drive_orders_the_current(self):
        """x1 < x2 < x4 of each kind at every corner: the current at both LVCMOS levels"""
        for kind in ("sym", "sf", "sr"):
            for k in C.ALL:
                for q in ("i_voh_limit", "i_vol_limit"):
                    i = [engine.load(f"umb_drv_{kind}_x{x}", k.name)["dcout"][q] for x in (1, 2, 4)]
                    self.assertTrue(i[0] < i[1] < i[2], f"{kind} {k.name} {q}: {i}")

    def test_rerun_equals_characterization(self):
        """the bench re-run in a fresh ngspice session gives the stored numbers"""
        for corner in (C.TYPICAL.name, C.SLOW.name):
            with ProcessPoolExecutor(1, max_tasks_per_child=1) as ex:
                got = ex.submit(_rerun_dcout, DRIVER, corner).result()
            want = engine.load(DRIVER, corner)["dcout"]
            self.assertEqual(sorted(got), sorted(want))
            for q in want:
                self.assertAlmostEqual(got[q], want[q], delta=1e-9 * abs(want[q]), msg=f"{corner} {q}")


class Text(unittest.TestCase):
    def test_toggle_rate_defined_and_not_measured(self):
        for c in (DRIVER, "umb_io_drv_sf_x2", "umb_io_hv_drv_sf_x2"):
            txt = read(datasheet.path(c))
            self.assertIn("f max = 0.8 / (2 x max(tr, tf))", txt, c)
            self.assertIn("It is not measured by a toggling simulation", txt, c)
            self.assertIn("interpolated linearly in load", txt, c)

    def test_fmax_from_the_grid(self):
        """the tt row's f max at 25 pF (a grid load) is 0.8 / (2 x the slower transition)"""
        res = engine.load(DRIVER, C.TYPICAL.name)["timing"]
        j = list(datasheet.grids.GRIDS["pad_out"]["c"]).index(25e-12)
        m = res[f"lib1_{j}"]
        want = 0.8 / (2 * max(m["trise"], m["tfall"])) / 1e6
        row = re.search(rf"^\| {C.TYPICAL.name} \|.*\| (\d+) \| (\d+) \|$", read(datasheet.path(DRIVER)), re.M)
        self.assertEqual(int(row.group(2)), round(want))


class Ratings(unittest.TestCase):
    def test_every_rating_names_its_kit_file(self):
        """every row of the ratings table names a kit file that exists, and its
        numbers are in that file"""
        for c in (DRIVER, "umb_io_rx_pu", "umb_io_vdd", "umb_io_hv_drv_sym_x1", "umb_io_hv_rx"):
            txt = read(datasheet.path(c))
            self.assertNotIn("VSS - 0.3 V", txt)
            table = txt[txt.index("| what | the kit states"):].split("\n\n")[0]
            rows = re.findall(r"^\| (.+?) \| (.+?) \| (.+?) \|$", table, re.M)[1:]
            self.assertGreaterEqual(len(rows), 3, c)      # a supply and two devices at least
            for what, says, where in rows:
                files = re.findall(r"(libs\.(?:ref|tech)/\S+?\.(?:lib|lvs|spice))", where)
                self.assertTrue(files, f"{c}: {what}: no kit file")
                body = "".join(read(os.path.join(kitlimits.KIT, f)) for f in files)
                # every decimal but a fraction of a supply ("1.05 x VDD") and the name of the
                # kit's library ("the kit's 1.8 V standard cells")
                says = re.sub(r"the kit's [\d.]+ V standard cells", "", says)
                for num in re.findall(r"(?<![\w.])(-?\d+\.\d+)(?!\d)(?! x )", says):
                    self.assertTrue(re.search(rf"(?<![\d.]){re.escape(num)}0*(?!\d)", body),
                                    f"{c}: {what}: {num} not in {files}")

    def test_device_without_a_class_says_so(self):
        """a device the LVS deck names with no voltage (the poly resistor) is 'no voltage class'"""
        self.assertEqual(kitlimits.device_class("sky130_fd_pr__res_generic_po")[1], [])
        self.assertIn("| sky130_fd_pr__res_generic_po | no voltage class; no SOA limit |",
                      read(datasheet.path("umb_io_rx")))

    def test_limit_missing_from_the_kit_is_not_stated(self):
        """a kit whose Liberty states no pin limits: the pin rows say 'not stated'"""
        with mock.patch.object(kitlimits, "_group", lambda *a: {}):
            kitlimits.rail.cache_clear()
            try:
                rows = datasheet.ratings(DRIVER)
            finally:
                kitlimits.rail.cache_clear()
        self.assertTrue(any(r.startswith("| A (input) | not stated") for r in rows), rows)
        self.assertTrue(any(r.startswith("| PAD (output) | not stated") for r in rows), rows)


if __name__ == "__main__":
    unittest.main()
