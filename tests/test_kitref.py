"""The comparison with the kit's references (reports/kitref.md, umbrellapad.kitref):
the kit netlists parse with the right units; kit clkbufs simulate in the
characterization's bench (own small run); the gpiov2 bench's settle and measure
checks fail on damaged waveforms (a stand-in session, no simulator); and the
sign-off's reduced run (`python -m umbrellapad.kitref --ci`, stage "kit
references (reduced)": typical corner, gpiov2 at 3.3 V and one load) is read
from build/kitref/ci/."""
import csv
import json
import os
import shutil
import tempfile
import unittest

import numpy as np

from util import BUILD
from umbrellapad import kitref, kitgpio, kitnet
from umbrellapad import corners as C
from umbrellapad.char.measure import MeasureError

CI = os.path.join(BUILD, "kitref", "ci")
T = C.TYPICAL


class NetlistFacts(unittest.TestCase):
    def test_clkbuf_units_and_area(self):
        kit = kitnet.kit_facts()
        # clkbuf_1: output nfet written w=520000u -> 0.52 um under .option scale=1u
        self.assertAlmostEqual(kit[1]["wn"], 0.52, places=6)
        self.assertAlmostEqual(kit[1]["wp"], 0.79, places=6)
        for a, b in zip(kitnet.CLKBUFS, kitnet.CLKBUFS[1:]):
            self.assertLess(kit[a]["wn"] + kit[a]["wp"], kit[b]["wn"] + kit[b]["wp"])
            self.assertLess(kit[a]["area"], kit[b]["area"])
        self.assertTrue(1.0 < kit[1]["area"] < 50.0)      # um^2, 2.72 um tall row

    def test_gpio_ties_are_pins(self):
        pins = kitnet.subckts(kitnet.IO_SPICE)[kitnet.GPIO][0]
        for p in kitgpio.GPIO_TIES:
            self.assertIn(p, pins)
        facts, (w, h) = kitnet.gpio_facts()
        self.assertEqual((w, h), (80.0, 200.0))
        self.assertGreater(facts["wn"], 10.0)               # a real output driver on PAD

    def test_bad_number_is_an_error(self):
        self.assertEqual(kitnet.spice_num("520000u"), 0.52)
        with self.assertRaises(ValueError):
            kitnet.spice_num("w=1")


class ClkbufSimulates(unittest.TestCase):
    """clkbuf_1 and clkbuf_16 from the kit netlist in the characterization's
    timing bench, N = 10 inverters and 1 pF, typical corner (about 4 s)."""

    def test_output_follows_input(self):
        tmp = tempfile.mkdtemp()
        try:
            res = kitref.clkbuf_session(T, out=tmp, kit=(1, 16), ours=(), loads=(10,))
        finally:
            shutil.rmtree(tmp)
        for n in (1, 16):
            m = res[kitref.wrap(n)]["proof10"]
            self.assertTrue(20e-12 < m["tplh"] < 1e-9 and 20e-12 < m["tphl"] < 1e-9, m)
        big = res[kitref.wrap(16)]["c1p"]
        self.assertTrue(50e-12 < big["tplh"] < 2e-9, big)   # hundreds of ps at 1 pF
        self.assertGreater(res[kitref.wrap(1)]["proof10"]["tplh"], res[kitref.wrap(16)]["proof10"]["tplh"])
        # clkbuf_1 into 1 pF takes many ns: its window grew until the output settled
        self.assertGreater(res[kitref.wrap(1)]["c1p"]["W"], 5 * res[kitref.wrap(16)]["c1p"]["W"])

    def test_step_control_check(self):
        """The fine-step comparison passes within its bounds and fails beyond them
        (the real re-runs are in `make kitref`: the report's step-control line)."""
        ref = dict(tplh=100e-12, tphl=120e-12, trise=50e-12, tfall=40e-12, ipk_vdd_r=1e-3, ipk_vdd_f=1e-5,
                   ipk_vss_r=1e-5, ipk_vss_f=1e-3)
        kitref.check_accuracy("clkbuf_16", T.name, ref, dict(ref, tplh=100.5e-12, trise=50.5e-12))
        for k, f in (("tplh", 1.03), ("tfall", 1.05), ("ipk_vss_f", 1.03)):
            with self.assertRaises(MeasureError) as e:
                kitref.check_accuracy("clkbuf_16", T.name, ref, dict(ref, **{k: ref[k] * f}))
            self.assertIn("clkbuf_16", str(e.exception))


class FakeSession:
    """Stands in for the ngspice session: answers the gpiov2 bench with a made-up
    PAD that follows OUT after `delay` with a linear edge of `edge` (or never
    rises: rise=False), so the bench's checks are exercised without the pad."""

    def __init__(self, delay=1e-9, edge=0.5e-9, rise=True, low=0.0, late=None, tail=0.0):
        self.delay, self.edge, self.rise, self.low = delay, edge, rise, low
        self.late, self.tail = late, tail     # a 1 mA, 1 ns pulse `late` after each edge; a 1/t tail
        self.cmds, self.vio, self.tries = [], kitgpio.VDDIO_RUNS[0], 0

    def load(self, text, context=""):
        self.text = text

    def unload(self):
        pass

    def clear(self):
        pass

    def cmd(self, c, context=""):
        self.cmds.append(c)
        if c.startswith("alter vvddio dc"):
            self.vio = float(c.split("=")[1])
        if c.startswith("alter @vout[pwl]"):
            pts = [float(x) for x in c.split("[", 2)[2].strip(" ]").split()]
            self.pwl = list(zip(pts[0::2], pts[1::2]))

    def tran(self, tstep, tstop, tmax=None, context=""):
        self.tries += 1
        self.t = np.linspace(0, tstop, 40001)
        pt, pv = zip(*self.pwl)
        self.out = np.interp(self.t, pt, pv)
        t1, t2 = self.pwl[1][0], self.pwl[3][0]
        ramp = self.pwl[2][0] - t1
        v = self.vio
        a_r, a_f = t1 + ramp / 2 + self.delay, t2 + ramp / 2 + self.delay
        up = np.clip((self.t - a_r) / self.edge + 0.5, 0, 1) * v if self.rise else 0 * self.t
        dn = np.clip((self.t - a_f) / self.edge + 0.5, 0, 1) * v
        self.pad = np.clip(up - dn, 0, v) + self.low
        # the rails deliver C dV/dt to the pad (one supply) and a little static current
        self.i = -1e-12 * np.gradient(self.pad, self.t) - 1e-6
        for a in (a_r, a_f):
            if self.late:
                self.i -= np.where((self.t > a + self.late) & (self.t < a + self.late + 1e-9), 1e-3, 0.0)
            self.i -= np.where(self.t > a + 1e-9, self.tail * 1e-9 / np.maximum(self.t - a, 1e-9), 0.0)

    def op(self, context=""):
        self.t = np.zeros(1)
        self.i = np.full(1, -1e-6)

    def vec(self, name):
        if name == "time":
            return self.t
        if name == "v(out)":
            return self.out
        if name == "v(pad)":
            return self.pad
        if name == "vvddio#branch":
            return self.i
        return np.full_like(self.t, -1e-6)


class GpioBenchChecks(unittest.TestCase):
    def run_fake(self, sess, loads=(100,)):
        return kitgpio.run(T.name, 1.6e-15, loads, (3.3,), log=lambda s: None, sess=sess)

    def test_measures(self):
        out = self.run_fake(FakeSession(delay=1e-9, edge=0.5e-9))
        m = out["v3.3_proof100"]
        self.assertAlmostEqual(m["tplh"], 1e-9, delta=5e-12)
        self.assertAlmostEqual(m["tphl"], 1e-9, delta=5e-12)
        self.assertAlmostEqual(m["trise"], 0.4e-9, delta=5e-12)      # 10-90 % of a 0.5 ns linear edge
        self.assertAlmostEqual(m["energy_r"], 1e-12 * 3.3 ** 2, delta=1e-14)   # C V^2, DC current removed

    def test_window_grows_until_pad_settles(self):
        # PAD rises 1.3 W_FIRST after the input: not high at the end of the first window; in
        # 2 W_FIRST it is, but its edge's energy falls in the second half; 4 W_FIRST holds both
        s = FakeSession(delay=1.3 * kitgpio.W_FIRST)
        m = self.run_fake(s)["v3.3_proof100"]
        self.assertEqual(s.tries, 3)
        self.assertAlmostEqual(m["W"], 4 * kitgpio.W_FIRST)
        self.assertAlmostEqual(m["tplh"], 1.3 * kitgpio.W_FIRST, delta=20e-12)

    def test_window_grows_until_energy_settles(self):
        s = FakeSession(late=0.7 * kitgpio.W_FIRST)    # a supply pulse in the first window's second half
        m = self.run_fake(s)["v3.3_proof100"]
        self.assertEqual(s.tries, 2)
        self.assertAlmostEqual(m["W"], 2 * kitgpio.W_FIRST)
        self.assertAlmostEqual(m["energy_r"], 1e-12 * 3.3 ** 2 + 1e-12 * 3.3, delta=2e-14)

    def test_energy_never_settles_is_an_error(self):
        with self.assertRaises(MeasureError) as e:
            self.run_fake(FakeSession(tail=1e-3))       # 1/t: every doubling adds the same charge
        self.assertIn("energy", str(e.exception))
        self.assertIn("v3.3_proof100", str(e.exception))

    def test_never_settles_is_an_error(self):
        with self.assertRaises(MeasureError) as e:
            self.run_fake(FakeSession(rise=False))
        self.assertIn(kitnet.GPIO, str(e.exception))
        self.assertIn("v3.3_proof100", str(e.exception))
        self.assertIn("settle", str(e.exception))

    def test_pad_not_low_before_the_edge_is_an_error(self):
        with self.assertRaises(MeasureError) as e:
            self.run_fake(FakeSession(low=0.1))
        self.assertIn("v_before", str(e.exception))

    def test_step_policy_in_the_deck(self):
        s = FakeSession()
        self.run_fake(s)
        self.assertIn(".options method=gear reltol=1e-5 trtol=", s.text)
        self.assertIn("sky130.lib.spice", s.text)


class CutModelSet(unittest.TestCase):
    """gpiov2 on the kit's ngspice library cut to the devices its hierarchy
    instantiates (kitnet.gpio_model_lines, what `make hv-kitref` runs) gives the
    full library's numbers: the sign-off's reduced gpiov2 vector (build/kitref/ci,
    stage "kit references (reduced)": tt_025C_1v80, VDDIO 3.3 V, N = 100, on the
    full library) re-run on the cut set in the same window; every measure and
    every DC supply current equal (measured: bit for bit).  About 75 s of CPU, most
    of it instantiating the pad (the cut set's session loads in about 40 s, the full
    library's in about 70 s: the pad's thousands of devices, not the model files, cost the time)."""

    def test_devices_read_from_the_netlist(self):
        dev = kitnet.leaf_devices(kitnet.GPIO)
        self.assertEqual(sorted(dev), sorted([
            "nfet_01v8", "pfet_01v8", "nfet_01v8_lvt", "pfet_01v8_hvt", "nfet_05v0_nvt", "nfet_g5v0d10v5",
            "pfet_g5v0d10v5", "esd_nfet_g5v0d10v5", "res_generic_po", "res_generic_m1", "res_generic_m2",
            "res_generic_m3", "res_generic_m4"]))
        lines = "\n".join(kitnet.gpio_model_lines(T))
        for d in dev:
            if not d.startswith("res_generic_"):
                self.assertIn(f"sky130_fd_pr__{d}__{T.process}", lines, d)
        self.assertIn("r+c/res_typical__cap_typical.spice", lines)
        self.assertNotIn("sky130.lib.spice", lines)
        self.assertNotIn("all.spice", lines)

    def test_unknown_device_refused(self):
        with self.assertRaises(ValueError) as e:
            C.cut_model_lines(T, ["nfet_01v8", "nfet_99v9"])
        self.assertIn("nfet_99v9", str(e.exception))

    def test_same_numbers_as_the_full_library(self):
        p = os.path.join(CI, "kitref.json")
        if not os.path.exists(p):
            raise AssertionError(f"{p} missing: the sign-off stage `python -m umbrellapad.kitref --ci` "
                                 "runs before the unit tests")
        with open(p) as f:
            ci = json.load(f)
        vio, n = kitref.CI_GPIO_VIOS[0], kitref.CI_GPIO_LOADS[0]
        full, dc = ci["gpio"][kitgpio.tag(vio, n)], ci["gpio"][f"v{vio:g}_dc"]
        got = kitgpio.session(T, ci["cin"][0], (n,), (vio,), models="cut", w_first=full["W"], max_tries=1)
        cut, cdc = got[kitgpio.tag(vio, n)], got[f"v{vio:g}_dc"]
        self.assertEqual(sorted(cut), sorted(full))
        for k, v in full.items():
            self.assertAlmostEqual(cut[k], v, delta=1e-9 * abs(v), msg=k)
        for state in ("lo", "hi"):
            for s, v in dc[state].items():
                self.assertAlmostEqual(cdc[state][s], v, delta=1e-9 * abs(v), msg=f"{state} {s}")


class WorkerErrors(unittest.TestCase):
    def test_measure_error_crosses_the_pool(self):
        """The sessions run in pool workers: a failed measure must reach the caller
        with its cell, corner, vector and quantity (not as a broken pool)."""
        import pickle
        e = pickle.loads(pickle.dumps(MeasureError(kitnet.GPIO, T.name, "v3.3_proof100", "tplh", "no crossing")))
        self.assertEqual((e.cell, e.corner, e.vector, e.quantity), (kitnet.GPIO, T.name, "v3.3_proof100", "tplh"))
        self.assertIn("no crossing", str(e))


class Reduced(unittest.TestCase):
    """The sign-off's reduced run (stage "kit references (reduced)")."""

    @classmethod
    def setUpClass(cls):
        p = os.path.join(CI, "kitref.csv")
        if not os.path.exists(p):
            raise AssertionError(f"{p} missing: the sign-off stage `python -m umbrellapad.kitref --ci` "
                                 "runs before the unit tests")
        with open(p) as f:
            cls.rows = list(csv.DictReader(f))
        with open(os.path.join(CI, "kitref.json")) as f:
            cls.data = json.load(f)

    def test_every_driver_and_clkbuf(self):
        for c in kitref.OURS:
            for src in (kitref.POST, kitref.SCH):
                self.assertTrue(any(r["cell"] == c and r["source"] == src for r in self.rows), (c, src))
        for n in kitnet.CLKBUFS:
            k = [r for r in self.rows if r["cell"] == kitnet.clkbuf(n)]
            self.assertEqual(len(k), 4, n)          # three proof loads and 1 pF
            for r in k:
                self.assertTrue(0 < float(r["tplh_ps"]) and 0 < float(r["tphl_ps"]), r)

    def test_layout_adds_delay(self):
        """Post-layout (R+C) is no faster than the schematic, N = 10."""
        get = {(r["source"], r["cell"], r["load_N"]): r for r in self.rows}
        for c in kitref.OURS:
            sch, post = get[(kitref.SCH, c, "10")], get[(kitref.POST, c, "10")]
            self.assertGreaterEqual(float(post["tplh_ps"]), float(sch["tplh_ps"]), c)

    def test_cin_inv1(self):
        cin, lo, hi = self.data["cin"]
        self.assertTrue(1e-15 < lo <= cin <= hi < 3e-15, self.data["cin"])

    def test_gpio_drives_pad(self):
        g = [r for r in self.rows if r["cell"] == kitnet.GPIO]
        self.assertEqual(len(g), len(kitref.CI_GPIO_LOADS) * len(kitref.CI_GPIO_VIOS))
        for r in g:
            vio = float(r["supply_V"])
            self.assertTrue(100 < float(r["tplh_ps"]) < 20000, r)
            self.assertTrue(100 < float(r["tphl_ps"]) < 20000, r)
            # the supplies deliver at least C V^2 to charge the load (the pad's own C on top)
            self.assertGreater(float(r["e_r_pJ"]), float(r["cload_fF"]) * 1e-3 * vio ** 2)
            m = self.data["gpio"][kitgpio.tag(vio, int(r["load_N"]))]
            self.assertLess(max(m["settle_r"], m["settle_f"]), m["W"])


if __name__ == "__main__":
    unittest.main()


class Corners(unittest.TestCase):
    def test_hv_corner_refused(self):
        """`make kitref` compares the 1.8 V drivers: a 3.3 V corner is an error
        naming the field, and the default is the 1.8 V corners."""
        import contextlib
        import io
        from umbrellapad import kitref
        err = io.StringIO()
        with contextlib.redirect_stderr(err):
            self.assertEqual(kitref.main(["--corners", "tt_025C_1v80_3v30"]), 2)
        self.assertIn("--corners", err.getvalue())
