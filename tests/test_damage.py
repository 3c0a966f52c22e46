"""Damaged copies of a built slice must be caught by the named check.

Each damaged copy is made from a copy of the sign-off GDS, the hand CDL, the
committed LEF, the committed Liberty or the sizing file, in build/damage/<case>/;
the real sources (cells/, lib/) and build/cells/ are never touched.  An undamaged
copy runs through the same checks, so a 'caught' means something.
The table is printed and written to build/reports/damage.md."""
import glob
import hashlib
import os
import unittest

from util import built, ROOT
from umbrellapad import damage

CELL = "umb_drv_sym_x1"
ASYM = ("umb_drv_sf_x1", "umb_drv_sf_x2", "umb_drv_tsf_x1", "umb_clamp_rc", "umb_clamp_dio", "umb_rx_st",
        "umb_hv_drv_sym_x1", "umb_hv_clamp_rc", "umb_hv_clamp_dio", "umb_hv_rx_st", "umb_hv_drv_tsf_x1")
FRAMES = ("umb_vdd", "umb_spacer_5", "umb_corner", "umb_hv_vddio")


def digest(paths):
    h = hashlib.sha256()
    for p in sorted(paths):
        if os.path.isfile(p):
            h.update(p.encode())
            with open(p, "rb") as f:
                h.update(f.read())
    return h.hexdigest()


def guarded():
    out = glob.glob(os.path.join(ROOT, "lib", "*"))
    for c in (CELL,) + ASYM + FRAMES:
        out += (glob.glob(os.path.join(ROOT, "build", "cells", c, "*"))
                + glob.glob(os.path.join(ROOT, "cells", c, "*")))
    return out


class DamagedCopies(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        for c in (CELL,) + ASYM + FRAMES:
            built(c, f"{c}.gds")
        before = digest(guarded())
        cls.rows = damage.run_all(CELL)
        cls.sources_unchanged = before == digest(guarded())
        print("\n" + damage.table(cls.rows) + f"\n(written to {os.path.relpath(damage.REPORT, ROOT)})")

    def rows_of(self, case):
        r = [x for x in self.rows if x["case"].startswith(case)]
        self.assertTrue(r, f"case {case} did not run")
        return r

    def test_sources_untouched(self):
        self.assertTrue(self.sources_unchanged, "a damage case modified cells/ or build/cells/")

    def test_clean_copy_passes(self):
        rows = [r for r in self.rows if not r["expect"]]
        self.assertEqual({r["case"] for r in rows},
                         {"clean copy", f"clean copy {ASYM[1]}", f"clean copy {damage.HV}",
                          "4 LEF pin A moved (undamaged copy)",
                          "5 Liberty delay halved (undamaged copy)",
                          "6 sf_x1 INVD<->INVU stages exchanged (undamaged copy)",
                          "N1 VDD-VSS met3 bridge (undamaged copy)", "N2 VDD strap cut (undamaged copy)",
                          "N3 corner VDD arm cut (undamaged copy)",
                          "H4 VDDIO-VSSIO met3 bridge (undamaged copy)"})
        for r in rows:
            self.assertFalse(r["caught"], f"undamaged copy {r['case']} fails {r['check']}: {r['value']} {r['detail']}")

    def test_1_met1_spacing(self):
        rows = {r["check"]: r for r in self.rows_of("1 met1 spacing")}
        self.assertEqual(set(rows), {"Magic DRC", "KLayout DRC"})
        for r in rows.values():
            self.assertTrue(r["caught"], f"{r['check']} missed the met1 spacing cut: {r['value']}")
        self.assertTrue(any("met1.2" in w for w in rows["Magic DRC"]["detail"]), rows["Magic DRC"]["detail"])
        self.assertIn("m1.2", rows["KLayout DRC"]["detail"])

    def check_lvs_caught(self, case):
        for r in self.rows_of(case):
            self.assertEqual(r["check"], "netgen LVS")
            self.assertTrue(r["caught"], f"LVS matched the damaged copy ({case}): {r['detail']}")
            self.assertNotIn("match uniquely", r["value"], r["detail"])

    def test_2a_pin_via_removed(self):
        self.check_lvs_caught("2a")

    def test_2b_gate_licon_removed(self):
        self.check_lvs_caught("2b")

    def test_3a_inner_node_cut(self):
        self.check_lvs_caught("3a")

    def test_3b_cdl_swapped(self):
        self.check_lvs_caught("3b")

    def damaged(self, case):
        return [r for r in self.rows_of(case) if r["expect"]]

    def test_4_lef_pin_moved(self):
        (r,) = self.damaged("4 LEF pin A moved")
        self.assertTrue(r["caught"], f"pin-on-metal check missed the moved A pin: {r['detail']}")
        self.assertEqual([p for p, _, _ in r["detail"]], ["A"], r["detail"])

    def test_5_liberty_delay_halved(self):
        rows = {r["check"].split(" (")[0]: r for r in self.damaged("5 Liberty delay halved")}
        self.assertEqual(set(rows), {"Liberty == regenerated", "arc re-simulation"})
        for r in rows.values():
            self.assertTrue(r["caught"], f"{r['check']} missed the halved delay: {r['value']} {r['detail']}")
        self.assertIn("umb_drv_sym_x1 cell_rise", rows["arc re-simulation"]["detail"])

    def test_6_stage_swap(self):
        (r,) = self.damaged("6 sf_x1 INVD<->INVU")
        self.assertEqual(r["cell"], "umb_drv_sf_x1")
        self.assertTrue(r["caught"], f"LVS matched the INVD<->INVU exchanged layout: {r['value']} {r['detail']}")

    def test_7_sf_x2_inner_node_cut(self):
        self.check_lvs_caught("7")
        self.assertEqual(self.rows_of("7")[0]["cell"], "umb_drv_sf_x2")

    def test_8_a_oe_swapped_tristate(self):
        self.check_lvs_caught("8")
        self.assertEqual(self.rows_of("8")[0]["cell"], "umb_drv_tsf_x1")

    def test_9_clamp_trigger_cut(self):
        self.check_lvs_caught("9")
        self.assertEqual(self.rows_of("9")[0]["cell"], "umb_clamp_rc")

    def test_d1_diode_marker_removed(self):
        self.check_lvs_caught("D1")
        self.assertEqual(self.rows_of("D1")[0]["cell"], "umb_clamp_dio")

    def test_d2_schmitt_feedback_cut(self):
        self.check_lvs_caught("D2")
        self.assertEqual(self.rows_of("D2")[0]["cell"], "umb_rx_st")

    def test_h7_hv_schmitt_feedback_cut(self):
        self.check_lvs_caught("H7")
        self.assertEqual(self.rows_of("H7")[0]["cell"], "umb_hv_rx_st")

    def net_caught(self, case, cell, why):
        rows = self.rows_of(case)
        (bad,) = [r for r in rows if r["expect"]]
        self.assertEqual(bad["cell"], cell)
        self.assertTrue(bad["caught"], f"net check passed the damaged {cell} ({case}): {bad['detail']}")
        self.assertIn(why, bad["detail"])
        self.assertEqual(len(rows), 2, "the undamaged copy must run through the net check too")

    def test_n1_supply_short(self):
        self.net_caught("N1", "umb_vdd", "VDD and VSS are one net")

    def test_n2_strap_cut(self):
        self.net_caught("N2", "umb_spacer_5", "VDD met3 strap")

    def test_n3_corner_arm_cut(self):
        self.net_caught("N3", "umb_corner", "strap not continuous")

    def test_t1_ntap_removed(self):
        (r,) = self.rows_of("T1")
        self.assertEqual((r["check"], r["cell"]), ("Magic DRC", CELL))
        self.assertTrue(r["caught"], f"Magic DRC missed the removed n-well tap: {r['detail']}")
        self.assertIn("nwell.4", r["detail"])

    # the 3.3 V faults (umb_hv_drv_sym_x1)
    def test_h1_level_shifter_inputs_swapped(self):
        self.check_lvs_caught("H1")
        (r,) = self.rows_of("H1")
        self.assertEqual(r["cell"], damage.HV)
        self.assertIn("Magic DRC of the copy: 0", r["damage"])     # a clean layout: only LVS sees the fault

    def test_h2_thick_oxide_without_marker(self):
        self.check_lvs_caught("H2")
        self.assertEqual(self.rows_of("H2")[0]["cell"], damage.HV)

    def test_h3_vddio_vccd_short(self):
        self.check_lvs_caught("H3")
        self.assertEqual(self.rows_of("H3")[0]["cell"], damage.HV)

    def test_h5_hv_clamp_trigger_cut(self):
        self.check_lvs_caught("H5")
        self.assertEqual(self.rows_of("H5")[0]["cell"], damage.HV_RC)

    def test_h6_hv_diode_marker_removed(self):
        self.check_lvs_caught("H6")
        self.assertEqual(self.rows_of("H6")[0]["cell"], damage.HV_DIO)

    def test_h4_vddio_vssio_bridge(self):
        self.net_caught("H4", damage.HV_SUPPLY, "VDDIO and VSSIO are one net")

    def test_h8_tristate_enable_link_cut(self):
        self.check_lvs_caught("H8")
        self.assertEqual(self.rows_of("H8")[0]["cell"], damage.HV_TRI)

    def test_report_written(self):
        with open(damage.REPORT) as f:
            txt = f.read()
        for r in self.rows:
            self.assertIn(r["case"], txt)
        self.assertNotIn("FAILED", txt)


if __name__ == "__main__":
    unittest.main()
