"""Damaged copies of a built slice must be caught by the named check.

Each damaged copy is made from a copy of the sign-off GDS, the hand CDL, the
committed LEF, the committed Liberty or the sizing file, in build/damage/<case>/;
the real sources (cells/, lib/) and build/cells/ are never touched.  An undamaged
copy runs through the same checks, so a 'caught' means something.
The table is printed and written to build/reports/damage.md."""
import glob
import hashlib
import os
import shutil
import tempfile
import unittest

from util import built, ROOT
from umbrellapad import InputError, cdl, damage, slices, tools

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
                          "H4 VDDIO-VSSIO met3 bridge (undamaged copy)",
                          "L0 CDL copy (undamaged copy)", "L2 CDL W just inside the tolerance",
                          # the 3.3 V pad cell's CDL is composed by port name from the slice's
                          # copy: two exchanged ports are exchanged there too (only the
                          # slice's port order sees them)
                          "L4 CDL two ports swapped"})
        self.assertEqual({r["cell"] for r in rows if r["case"].startswith("L4")}, {"umb_io_hv_drv_sym_x1"})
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

    # copies of the hand CDL that only LVS can tell from the layout (the slice's LVS, netgen
    # and port order, and that of every pad cell instantiating it), on a 1.8 V and a 3.3 V driver
    def lvs_only(self, case):
        rows = self.rows_of(case)
        self.assertEqual({r["cell"] for r in rows}, {CELL, "umb_io_drv_sym_x1", damage.HV, "umb_io_hv_drv_sym_x1"})
        return rows

    def test_l1_w_just_past_the_tolerance(self):
        for r in self.lvs_only("L1"):
            self.assertTrue(r["caught"], f"{r['cell']}: LVS passed W just past the tolerance: {r['value']}")
            self.assertIn("Property errors were found.", r["value"])
            self.assertEqual([p[1] for p in r["props"]], ["w"], r["detail"])
            self.assertIn("x1.012", r["damage"])

    def test_l2_w_just_inside_the_tolerance(self):
        for r in self.lvs_only("L2"):
            self.assertFalse(r["caught"], f"{r['cell']}: LVS failed W inside the tolerance: {r['detail']}")
            self.assertIn("x1.008", r["damage"])

    def test_l3_l_just_past_the_tolerance(self):
        for r in self.lvs_only("L3"):
            self.assertTrue(r["caught"], f"{r['cell']}: LVS passed L just past the tolerance: {r['value']}")
            self.assertEqual([p[1] for p in r["props"]], ["l"], r["detail"])

    def test_l4_two_ports_swapped(self):
        rows = {r["cell"]: r for r in self.lvs_only("L4")}
        for c in (CELL, damage.HV):
            r = rows[c]
            # netgen pairs the slice's pins by name: the port order is what catches it
            self.assertTrue(r["caught"], f"{c}: the slice's LVS passed two swapped ports: {r['value']}")
            self.assertIn("netgen: Circuits match uniquely.;", r["value"])
            self.assertIn("out of order: PAD at 1 (declared A), A at 2 (declared PAD)", r["port_order"])
        # the 1.8 V pad cell's hand CDL instantiates the slice by position
        self.assertTrue(rows["umb_io_drv_sym_x1"]["caught"], rows["umb_io_drv_sym_x1"]["value"])

    def test_report_written(self):
        with open(damage.REPORT) as f:
            txt = f.read()
        for r in self.rows:
            self.assertIn(r["case"], txt)
        self.assertNotIn("FAILED", txt)


class CdlCopies(unittest.TestCase):
    """The CDL damages only LVS can see make what they say (no build needed): one
    device's W or L scaled by the stated factor, two ports exchanged, nothing else;
    the factors straddle the tolerance read from the kit's netgen setup; every
    committed slice CDL lists its ports in the order the slice declares."""
    SRC = os.path.join(ROOT, "cells", "umb_drv_sf_x1", "umb_drv_sf_x1.cdl")

    def setUp(self):
        self.tmp = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.tmp)

    def lines(self, p):
        with open(p) as f:
            return f.read().splitlines()

    def test_kit_tolerances(self):
        self.assertEqual(damage.kit_tolerances("sky130_fd_pr__pfet_01v8"), {"w": 0.01, "l": 0.01})
        self.assertEqual(damage.kit_tolerances("sky130_fd_pr__esd_nfet_g5v0d10v5"), {"w": 0.07, "l": 0.01})
        # a setup without the device's tolerance line: an error naming the file and the device
        bad = os.path.join(self.tmp, "setup.tcl")
        with open(bad, "w") as f:
            f.writelines(ln + "\n" for ln in self.lines(tools.NETGEN_SETUP)
                         if "tolerance {w 0.01} {l 0.01}" not in ln)
        with self.assertRaises(InputError) as e:
            damage.kit_tolerances("sky130_fd_pr__pfet_01v8", bad)
        self.assertIn("setup.tcl", str(e.exception))
        self.assertIn("sky130_fd_pr__pfet_01v8", str(e.exception))

    def test_factors_straddle_the_tolerance(self):
        past, inside = damage.tolerance_factors(0.01)
        self.assertAlmostEqual(past, 1.012, places=12)
        self.assertAlmostEqual(inside, 1.008, places=12)
        with self.assertRaises(tools.ToolError):
            damage.tolerance_factors(0.5)          # 1.6 is not past 50 % relative to the larger value

    def test_widest_device(self):
        self.assertEqual(damage.widest_device(self.SRC, "umb_drv_sf_x1"), ("XMP4", "sky130_fd_pr__pfet_01v8", 22.68))

    def check_scaled(self, src, prop, factor):
        dst = os.path.join(self.tmp, "scaled.cdl")
        model, old, new = damage.scale_cdl_param(src, dst, "umb_drv_sf_x1", "XMP4", prop, factor)
        self.assertEqual(model, "sky130_fd_pr__pfet_01v8")
        self.assertAlmostEqual(float(new) / float(old), factor, places=12)
        a, b = cdl.joined_lines(self.lines(src)), cdl.joined_lines(self.lines(dst))
        self.assertEqual(len(a), len(b))
        diff = [(x, y) for x, y in zip(a, b) if x != y]
        self.assertEqual(len(diff), 1, diff)
        x, y = (ln.split() for ln in diff[0])
        self.assertEqual(x[0], "XMP4")
        changed = [(p, q) for p, q in zip(x, y) if p != q]
        self.assertEqual(changed, [(f"{prop}={old}", f"{prop}={new}")])

    def test_w_and_l_scaled_on_the_named_device_only(self):
        self.check_scaled(self.SRC, "W", 1.012)
        self.check_scaled(self.SRC, "L", 1.012)

    def test_continuation_lines(self):
        src = os.path.join(self.tmp, "cont.cdl")
        with open(src, "w") as f:
            for ln in self.lines(self.SRC):
                f.write(ln.replace(" W=", "\n+ W=") + "\n" if ln.startswith("XM") else ln + "\n")
        self.check_scaled(src, "W", 1.008)

    def test_ports_swapped(self):
        dst = os.path.join(self.tmp, "swapped.cdl")
        old, new = damage.swap_cdl_ports(self.SRC, dst, "umb_drv_sf_x1")
        self.assertEqual((old, new), (["A", "PAD", "VDD", "VSS"], ["PAD", "A", "VDD", "VSS"]))
        a, b = self.lines(self.SRC), self.lines(dst)
        self.assertEqual([x for x, y in zip(a, b) if x != y], [".SUBCKT umb_drv_sf_x1 A PAD VDD VSS"])
        self.assertEqual(cdl.subckt_pins(dst, "umb_drv_sf_x1"), ["PAD", "A", "VDD", "VSS"])
        msg = cdl.port_order_error(dst, "umb_drv_sf_x1", slices.declared_pins("umb_drv_sf_x1"))
        self.assertIn("swapped.cdl", msg)
        self.assertIn("PAD at 1 (declared A), A at 2 (declared PAD)", msg)
        with self.assertRaises(InputError):
            damage.swap_cdl_ports(self.SRC, dst, "umb_drv_sf_x1", 0, 7)

    def test_committed_cdls_in_the_declared_port_order(self):
        from umbrellapad import flow
        bad = {c: flow.port_order(c) for c in slices.cell_names()}
        self.assertEqual({c: m for c, m in bad.items() if m}, {})
        self.assertEqual(len(bad), len(slices.cell_names()))


if __name__ == "__main__":
    unittest.main()
