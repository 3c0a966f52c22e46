"""The 3.3 V proof, mismatch, SSN and kit-comparison modules without long runs:
verdicts from fabricated engine results (a damaged one must fail, naming the
case), the SSN bench's 3.3 V pieces (straps, input swing, settle check), the
mismatch switch in the 3.3 V models, gpiov2's SLOW and VCCD ties, a blocked
gpiov2 session listed as not met."""
import os
import unittest
from unittest import mock

from util import built
from umbrellapad import hvproof, hvssn, hvmismatch, hvkitref, kitgpio, ssn, tools
from umbrellapad import corners as C

CELLS = ["umb_hv_drv_sym_x1", "umb_hv_drv_sf_x1", "umb_hv_drv_sr_x1", "umb_hv_rx"]


def vector(tplh, tphl, ipk_r, ipk_f):
    m = dict(tplh=tplh, tphl=tphl, trise=2 * tplh, tfall=2 * tphl, W=50e-9)
    for e, ipk in (("r", ipk_r), ("f", ipk_f)):
        m[f"ipk_vddio_{e}"] = ipk if e == "r" else 0.1 * ipk
        m[f"ipk_vssio_{e}"] = ipk if e == "f" else 0.1 * ipk
        m[f"ipk_vccd_{e}"] = 1e-4
        m[f"qvddio_{e}"], m[f"qvccd_{e}"] = 1e-11, 1e-13
    return m


def fake(sf_fall_peak=2e-3):
    """{cell: timing} of a sym, sf and sr driver and a receiver."""
    out = {}
    for cell, (tplh, tphl, ir, i_f) in {"umb_hv_drv_sym_x1": (5e-9, 4e-9, 3e-3, 4e-3),
                                        "umb_hv_drv_sf_x1": (4.5e-9, 8e-9, 3e-3, sf_fall_peak),
                                        "umb_hv_drv_sr_x1": (9e-9, 3.9e-9, 2e-3, 4e-3)}.items():
        out[cell] = {f"proof{c}pF": vector(tplh * c / 5, tphl * c / 5, ir, i_f) for c in (5, 10, 25)}
    out["umb_hv_rx"] = {f"proof{n}": vector(1e-10, 1e-10, 1e-4, 1e-4) for n in (10, 100, 1000)}
    return out


class Proof(unittest.TestCase):
    def run_with(self, data):
        with mock.patch.object(hvproof, "_timing", lambda cell, corner: data[cell]), \
                mock.patch("umbrellapad.char.benches.hv.is_receiver", lambda c: c == "umb_hv_rx"):
            rows, fails = hvproof.evaluate(C.HV, CELLS)
            rx = hvproof.receiver_rows(C.HV, CELLS)
        return rows, fails, hvproof.figure_rows(rows, rx, C.HV)

    def test_kinds(self):
        self.assertEqual(hvproof.slow_edge("sf"), "f")
        self.assertEqual(hvproof.slow_edge("tsf"), "f")
        self.assertEqual(hvproof.slow_edge("sr"), "r")
        self.assertIsNone(hvproof.slow_edge("sym"))

    def test_holds(self):
        rows, fails, fig = self.run_with(fake())
        self.assertEqual(len(rows), len(C.HV) * 2 * 3)
        self.assertEqual(fails, [])
        f = {r["id"]: r for r in fig}
        self.assertTrue(f["hv_slow_peak_below_sym"]["met"])
        self.assertTrue(f["hv_fast_edge_no_slower"]["met"])
        self.assertTrue(f["hv_rx_core_loads"]["met"])

    def test_damaged_peak_fails_and_names_case(self):
        rows, fails, fig = self.run_with(fake(sf_fall_peak=4.5e-3))      # sf's slow edge above sym's
        self.assertTrue(any("umb_hv_drv_sf_x1" in x and "slow-edge peak" in x for x in fails), fails)
        f = {r["id"]: r for r in fig}
        self.assertFalse(f["hv_slow_peak_below_sym"]["met"])
        self.assertIn("umb_hv_drv_sf_x1", f["hv_slow_peak_ratio"]["worst"])

    def test_missing_sym_is_an_error(self):
        with mock.patch.object(hvproof, "_timing", lambda cell, corner: fake()[cell]), \
                mock.patch("umbrellapad.char.benches.hv.is_receiver", lambda c: False):
            with self.assertRaisesRegex(tools.ToolError, "umb_hv_drv_sym_x2"):
                hvproof.evaluate(C.HV[:1], ["umb_hv_drv_sym_x1", "umb_hv_drv_sf_x2"])


class Ssn(unittest.TestCase):
    def test_strap_from_template(self):
        rd, rs, desc = hvssn.hv_strap(ssn.tech_numbers())
        self.assertAlmostEqual(rd, 0.047 * 30 / 2, places=4)         # one 2 um VDDIO strap
        self.assertAlmostEqual(rs, 0.047 * 30 / 6, places=4)         # three 2 um VSSIO straps
        self.assertIn("VSSIO 3 straps", desc)

    def test_input_swing_is_vccd(self):
        sl = ssn.slots(8)
        m = dict(ssn.measures("umb_hv_drv_sym_x1_n8", sl, 5e-12, 3.3, vin=1.8))
        d = [v for k, v in m.items() if k.startswith("dr")][0]
        self.assertIn("trig v(vin) val=0.9 ", d)
        self.assertIn("targ v(pin1) val=1.65 ", d)
        self.assertEqual(ssn.thalf("umb_hv_drv_sym_x1_n8", 25e-12), ssn.THALF[("hv", 25e-12)])

    def test_bench_text(self):
        for c in ("umb_hv_drv_sym_x1", "umb_hv_vddio", "umb_hv_vssio"):
            built(c, "rc", f"{c}_rc.spice")
        import tempfile
        tech, pk = ssn.package_values()
        with tempfile.TemporaryDirectory() as d:
            p = os.path.join(d, "bank.cir")
            hvssn.hv_bench("umb_hv_drv_sym_x1", 8, C.HV_TYPICAL, (0.7, 0.2), pk, 5e-12, p)
            with open(p) as f:
                txt = f.read()
        self.assertIn(".param vdd=3.3 cl=5e-12", txt)
        self.assertIn("vin=1.8", txt)
        self.assertIn("{vin}", txt)
        self.assertEqual(txt.count(" umb_hv_vddio\n"), 1)
        self.assertEqual(txt.count(" umb_hv_drv_sym_x1\n"), 10)          # 8 switching + 2 quiet

    def test_unsettled_output_at_3v3_names_case(self):
        from test_ssn import good_measures
        sl = ssn.slots(8)
        m = good_measures(sl, vdd=3.3)
        ssn.derive("tt case", m, "umb_hv_drv_sym_x1_n8", sl, 5e-12, 3.3, 3e-9)
        m["z1_1"] = 1.8                                              # a 1.8 V high level on a 3.3 V output
        with self.assertRaisesRegex(ssn.MeasureError, r"tt case: output slot 1"):
            ssn.derive("tt case", m, "umb_hv_drv_sym_x1_n8", sl, 5e-12, 3.3, 3e-9)


class Mismatch(unittest.TestCase):
    def test_switch_in_models(self):
        built("umb_hv_drv_sf_x1", "rc", "umb_hv_drv_sf_x1_rc.spice")
        on = hvmismatch.circuit("umb_hv_drv_sf_x1", C.HV_TYPICAL, 1)
        self.assertIn(".param mc_mm_switch=1", on)
        self.assertNotIn(".param mc_mm_switch=0", on)
        off = hvmismatch.circuit("umb_hv_drv_sf_x1", C.HV_TYPICAL, 0)
        self.assertIn(".param mc_mm_switch=0", off)

    def test_damaged_models_refused(self):
        with mock.patch.object(C, "hv_model_lines", lambda c, tech=None: [".option scale=1.0u"]):
            with self.assertRaisesRegex(tools.ToolError, "mc_mm_switch"):
                hvmismatch.circuit("umb_hv_drv_sf_x1", C.HV_TYPICAL, 1)

    def test_kit_slopes(self):
        s = hvmismatch.mismatch_slopes()
        self.assertEqual(s["nfet_g5v0d10v5"]["vth0_slope"], 0.0)
        self.assertGreater(s["nfet_g5v0d10v5"]["toxe_slope1"], 0.0)
        self.assertGreater(s["pfet_g5v0d10v5"]["voff_slope"], 0.0)


class KitRef(unittest.TestCase):
    def test_slow_and_vccd_ties(self):
        k = C.HV_SLOW
        fast = kitgpio.circuit(k, k.vddio, vccd=k.vdd, slow=0)
        slow = kitgpio.circuit(k, k.vddio, vccd=k.vdd, slow=1)
        self.assertIn("vvccd vccd 0 1.6", fast)
        self.assertIn("vvddio vddio 0 3", fast)
        self.assertNotEqual(fast.splitlines()[-3], slow.splitlines()[-3])   # the XG line: SLOW moved
        self.assertEqual(kitgpio.ties(1)["SLOW"][0], "vccd")
        self.assertEqual(kitgpio.ties(0)["SLOW"][0], "0")

    def test_blocked_session_is_listed(self):
        runs = [dict(ok=True, corner=c, slow=s) for c in C.HV_NAMES for s in (0, 1)]
        self.assertTrue(hvkitref.figure_rows(runs, C.HV_NAMES)[0]["met"])
        runs[3] = dict(ok=False, corner=runs[3]["corner"], slow=1, error="SpiceError: no operating point")
        r = hvkitref.figure_rows(runs, C.HV_NAMES)[0]
        self.assertFalse(r["met"])
        self.assertIn(f"{runs[3]['corner']} SLOW=1", r["value"])
        self.assertEqual(hvkitref.gpio_rows(runs[3]), [])


if __name__ == "__main__":
    unittest.main()
