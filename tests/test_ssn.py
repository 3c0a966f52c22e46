"""umbrellapad.ssn without ngspice: the package numbers, the kit numbers read
from the Magic tech file and a LEF (and their damaged copies refused), the
settle and measure checks naming the case, the figure rows (met and not met)."""
import os
import shutil
import tempfile
import unittest

from util import case
from umbrellapad import ssn, tools


def slots8():
    return ssn.slots(8)


def good_measures(sl, vdd=1.8, bounce=0.1):
    """A complete measure set for a clean run of `sl`."""
    m = {}
    ends = [0, len(sl) - 1]
    for e in "rf":
        for j, s in enumerate(sl):
            if s == "D":
                m[f"d{e}{j}"] = 100e-12 + j * 1e-12
        for j in ends + [sl.index("PVSS")]:
            m[f"sx{e}{j}"], m[f"sn{e}{j}"] = bounce, -bounce / 2
        for j in ends + [sl.index("PVDD")]:
            m[f"vx{e}{j}"], m[f"vn{e}{j}"] = vdd + 0.01, vdd - bounce
        m[f"lvx{e}"], m[f"lvn{e}"], m[f"lsx{e}"], m[f"lsn{e}"] = 0.2, -0.1, 0.3, -0.1
        m[f"qx{e}{ends[0]}"], m[f"qn{e}{ends[0]}"] = 0.02, -0.01
        m[f"qx{e}{ends[1]}"], m[f"qn{e}{ends[1]}"] = vdd + 0.01, vdd - 0.03
    for j, s in enumerate(sl):
        if s in ("PVDD", "PVSS"):
            continue
        lv = {"QL": (0, 0, 0), "QH": (vdd, vdd, vdd)}.get(s, (0, vdd, 0))
        for k, v in zip("012", lv):
            m[f"z{k}_{j}"] = v + 0.001
    m["q_vddb"], m["s_vddb"] = -1e-12, 0.0
    return m


class Package(unittest.TestCase):
    def test_wire(self):
        R, L = ssn.wire_rl()
        self.assertAlmostEqual(L * 1e9, 3.254, places=2)       # 3 mm of 25 um wire: ~1.1 nH/mm
        self.assertAlmostEqual(R, 0.149, places=3)
        self.assertTrue(2e-9 <= L <= 5e-9)

    def test_tech_numbers_and_damaged_copy(self):
        t = ssn.tech_numbers()
        self.assertAlmostEqual(t["rsh_metal3"], 0.047, places=4)
        self.assertGreater(t["m4_area"], 0)
        d = tempfile.mkdtemp()
        try:
            bad = os.path.join(d, "damaged.tech")
            with open(ssn.MAGIC_TECH) as f, open(bad, "w") as g:
                for ln in f:
                    if "(allm3)/metal3" in ln and "resist" in ln:
                        continue                                  # the met3 sheet resistance removed
                    g.write(ln)
            with self.assertRaisesRegex(tools.ToolError, r"damaged.tech.*allm3"):
                ssn.tech_numbers(bad)
        finally:
            shutil.rmtree(d)

    def test_strap_from_template(self):
        t = ssn.tech_numbers()
        rd, rs, _ = ssn.our_strap(t)
        self.assertAlmostEqual(rd, t["rsh_metal3"] * 20.0 / 2.0, places=9)
        self.assertAlmostEqual(rs, rd, places=9)

    def test_lef_bands(self):
        b, w = ssn.lef_bands(case("ssn_bus.lef"), "toy_pad", "VDDIO")
        self.assertEqual(w, 80.0)
        self.assertEqual(b, {"met4": [(10.0, 35.0)]})             # met5 does not reach the right edge
        with self.assertRaisesRegex(tools.ToolError, "PIN VSSIO"):
            ssn.lef_bands(case("ssn_bus.lef"), "toy_pad", "VSSIO")


class Kit(unittest.TestCase):
    def test_gpio_output_side(self):
        from umbrellapad import kitref
        w = ssn.gpio_out_wrapper()
        self.assertEqual(w[0].split()[2:], kitref.subckts(kitref.IO_SPICE)[ssn.GPIO][0])   # the top cell's pins
        inst = [ln.split()[-1] for ln in w[1:-1]]
        self.assertEqual(sorted(inst), ["sky130_fd_io__gpiov2_ctl", "sky130_fd_io__gpiov2_opath"])

    def test_gpio_buses(self):
        rd, rs, desc = ssn.gpio_strap(ssn.tech_numbers())
        self.assertTrue(0.01 < rd < 1.0 and 0.01 < rs < 1.0, desc)


class Checks(unittest.TestCase):
    def test_clean_run(self):
        sl = slots8()
        f = ssn.derive("tt case", good_measures(sl), "umb_drv_sym_x1_n8", sl, 5e-12, 1.8, 3e-9)
        self.assertAlmostEqual(f["vss_f"], 0.1)
        self.assertAlmostEqual(f["didt_vss_r"], 0.3 / 3e-9)
        self.assertAlmostEqual(f["glitch_qh_r"], 0.03)

    def test_failed_measure_names_case(self):
        sl = slots8()
        m = good_measures(sl)
        del m["df1"]
        with self.assertRaisesRegex(ssn.MeasureError, r"tt case: measure df1 failed"):
            ssn.derive("tt case", m, "umb_drv_sym_x1_n8", sl, 5e-12, 1.8, 3e-9)
        m = good_measures(sl)
        m["sxr0"] = None
        with self.assertRaisesRegex(ssn.MeasureError, r"sxr0"):
            ssn.derive("tt case", m, "umb_drv_sym_x1_n8", sl, 5e-12, 1.8, 3e-9)

    def test_unsettled_output_names_case(self):
        sl = slots8()
        m = good_measures(sl)
        m["z1_1"] = 1.8 * 0.985                                   # 1.5 % short of VDD
        with self.assertRaisesRegex(ssn.MeasureError, r"ss case: output slot 1 .*end of the rising half"):
            ssn.derive("ss case", m, "umb_drv_sym_x1_n8", sl, 5e-12, 1.8, 3e-9)
        m = good_measures(sl)
        m[f"z2_{len(sl) - 1}"] = 1.7                              # quiet-high pin sagging
        with self.assertRaisesRegex(ssn.MeasureError, r"QH"):
            ssn.derive("ss case", m, "umb_drv_sym_x1_n8", sl, 5e-12, 1.8, 3e-9)


class Rows(unittest.TestCase):
    def data(self, asym_bounce):
        out = {}
        for kind in ssn.KINDS:
            for n in (1, 8):
                sl = ssn.slots(n)
                b = 0.2 if kind == "sym" else asym_bounce
                out[f"umb_drv_{kind}_x1_n{n}|5p"] = ssn.derive("c", good_measures(sl, bounce=b),
                                                               f"x_n{n}", sl, 5e-12, 1.8, 3e-9)
        for tag, f in out.items():
            for e in "rf":
                f[f"pushout_{e}"] = 0.0
        return {"tt_025C_1v80": out}

    def test_met_and_not_met(self):
        rows = ssn.figure_rows(self.data(0.1), ["tt_025C_1v80"], (1,), (8,), (5e-12,), "t")
        self.assertEqual(len(rows), 6)
        b = {r["id"]: r for r in rows}
        self.assertTrue(b["bounce_sf_n8"]["met"])
        self.assertTrue(b["pushout_sr_n8"]["met"])                # equal push-out: no worse than sym
        rows = ssn.figure_rows(self.data(0.12), ["tt_025C_1v80"], (1,), (8,), (5e-12,), "t")
        b = {r["id"]: r for r in rows}
        self.assertFalse(b["bounce_sf_n8"]["met"])                # 0.6 > 0.55
        self.assertIn("tt_025C_1v80, x1, N=8, 5 pF", b["bounce_sf_n8"]["worst"])


if __name__ == "__main__":
    unittest.main()
