"""The 3.3 V clamps and spacers: the devices Magic extracts against the sizing
(thick-oxide fets, the 11 V diodes under hvi), pins and rails from the io
region, the clamp benches' verdicts at every 3.3 V corner, a rail clamp without
its timer resistor caught by the power-up bench, the diode models the benches
load, and the inputs refused (a clamp without its region, spacer widths).

Cost: about 3 s (one ngspice session for the damaged rail clamp; the
characterization itself runs in the sign-off's characterization stage)."""
import os
import re
import shutil
import tempfile
import unittest

from util import built, case
from umbrellapad import InputError, slices, frames
from umbrellapad import corners as C
from umbrellapad.config import Rules, load_template
from umbrellapad.char.engine import load
from umbrellapad.char.benches import clamp
from umbrellapad.char.measure import MeasureError

CLAMPS = ("umb_hv_clamp_dio", "umb_hv_clamp_ggn", "umb_hv_clamp_rc")
SPACERS = tuple(f"umb_hv_spacer_{w}" for w in (1, 2, 5, 10, 20))


def devices(cell):
    out = []
    for ln in open(built(cell, f"{cell}_lvs.spice")):
        w = ln.split()
        if w and w[0].startswith("X") and any("sky130_fd_pr__" in x for x in w):
            model = [x for x in w if x.startswith("sky130_fd_pr__")][0]
            nets = w[1:w.index(model)]
            out.append((model, nets, dict(re.findall(r"(\w+)=([0-9.eE+-]+)", ln))))
    return out


class Slices(unittest.TestCase):
    def test_registered(self):
        self.assertEqual(sorted(slices.hv_clamp_names()), sorted(CLAMPS))
        for c in CLAMPS + SPACERS:
            self.assertIn(c, slices.hv_names())
        for c in CLAMPS:
            self.assertNotIn(c, slices.hv_driver_names())
            self.assertNotIn(c, slices.clamp_names())          # the 1.8 V clamps' list

    def test_pins_and_rails(self):
        for c in CLAMPS:
            sz = slices.load(c)[2]
            self.assertEqual((sz.pins["vdd"], sz.pins["vss"]), ("VDDIO", "VSSIO"), c)
            want = (["PAD"] if sz.kind == "padclamp" else []) + ["VCCD", "VDDIO", "VSSD", "VSSIO"]
            self.assertEqual(sz.pin_list(), want, c)

    def test_every_device_thick_oxide_on_the_io_rails(self):
        for c in ("umb_hv_clamp_ggn", "umb_hv_clamp_rc"):
            for model, nets, p in devices(c):
                self.assertRegex(model, r"_g5v0d10v5$", c)
                self.assertGreaterEqual(float(p["l"]), 0.5, c)
                self.assertFalse({"VCCD", "VSSD"} & set(nets), (c, nets))

    def test_ggn_size(self):
        d = devices("umb_hv_clamp_ggn")
        for m, n, _ in d:
            self.assertEqual(m, "sky130_fd_pr__nfet_g5v0d10v5")
            self.assertEqual((sorted([n[0], n[2]]), n[1], n[3]), (["PAD", "VSSIO"], "VSSIO", "VSSIO"))
        self.assertAlmostEqual(sum(float(p["w"]) for _, _, p in d), 38.4, places=6)

    def test_rc_timer_and_clamp_sizes(self):
        sz = slices.load("umb_hv_clamp_rc")[2]
        d = devices("umb_hv_clamp_rc")
        big = [p for m, n, p in d if n[1] == "g" and "nfet" in m]
        self.assertAlmostEqual(sum(float(p["w"]) for p in big), sz.m_dev["n"]["W"] / 1000, places=6)
        res = [p for m, n, p in d if n[1] == "VDDIO" and "nfet" in m]
        self.assertEqual([(float(p["w"]), float(p["l"])) for p in res],
                         [(sz.r_dev["n"]["W"] / 1000, sz.r_dev["n"]["L"] / 1000)])
        cap = [p for m, n, p in d if n[1] == "trig" and n[0] == "VDDIO" and "pfet" in m]
        self.assertAlmostEqual(sum(float(p["w"]) for p in cap), sz.c_dev["p"]["W"] / 1000, places=6)

    def test_diodes_are_the_kits_11v0_under_hvi(self):
        d = devices("umb_hv_clamp_dio")
        got = sorted((m, tuple(n), p["area"]) for m, n, p in d)
        self.assertEqual(got, [("sky130_fd_pr__diode_pd2nw_11v0", ("PAD", "VDDIO"), "9.1e+13"),
                               ("sky130_fd_pr__diode_pw2nd_11v0", ("VSSIO", "PAD"), "4.48e+13")])
        rc = open(built("umb_hv_clamp_dio", "rc", "umb_hv_clamp_dio_rc.spice")).read()
        self.assertRegex(rc, r"diode_pw2nd_11v0 .*area=44\.8\b")


class Benches(unittest.TestCase):
    def test_verdicts_every_3v3_corner(self):
        for c in CLAMPS:
            name = "clamp" if clamp.kind(c) == "rcclamp" else "padclamp"
            for k in C.HV:
                m = load(c, k.name)[name]
                self.assertEqual(m["vdd"], k.vddio, (c, k.name))
                ok, why = clamp.verdict(c, m)
                self.assertTrue(ok, f"{c} {k.name}: {why}")

    def test_rail_clamp_on_time_reported(self):
        for k in C.HV:
            m = load("umb_hv_clamp_rc", k.name)["clamp"]
            self.assertTrue(clamp.on_time_ok(m["fast_ton"]), (k.name, m["fast_ton"]))

    def test_diode_clamp_both_sides(self):
        for k in C.HV:
            m = load("umb_hv_clamp_dio", k.name)["padclamp"]
            # above VDDIO the grounded-gate clamp does not conduct (no snapback in the
            # kit's models): the diodes hold PAD below its level on the same step
            g = load("umb_hv_clamp_ggn", k.name)["padclamp"]
            self.assertTrue(clamp.holds_step(m, top=g["fast_vmax"] - clamp.HOLD_TOP_GGN),
                            f"{k.name}: PAD {m['fast_vmin']:.3f} .. {m['fast_vmax']:.3f} V, grounded-gate clamp "
                            f"{g['fast_vmax']:.3f} V")
            self.assertGreater(m["i_dcp"], clamp.ON_DC, k.name)

    def test_timer_resistor_removed_is_caught(self):
        """The rail clamp with its timer resistor cut out of the extracted netlist:
        the trigger node follows VDDIO up and the power-up bench sees the clamp on."""
        from umbrellapad.char.ngspice import Session
        cell = "umb_hv_clamp_rc"
        src = built(cell, "rc", f"{cell}_rc.spice")
        tmp = tempfile.mkdtemp()
        try:
            lines, cut = [], 0
            for ln in open(src):
                w = ln.split()
                if w and w[0].startswith("X") and "nfet_g5v0d10v5" in ln and w[2].split(".")[0] == "VDDIO" \
                        and "trig" in (w[1].split(".")[0], w[3].split(".")[0]):
                    cut += 1
                    continue
                lines.append(ln)
            self.assertEqual(cut, 1, "no single timer resistor found")
            p = os.path.join(tmp, f"{cell}_rc.spice")
            with open(p, "w") as f:
                f.writelines(lines)
            orig = clamp.rc_netlist
            clamp.rc_netlist = lambda c: p
            try:
                # without the resistor nothing discharges the trigger node: the fast
                # ramp leaves the clamp on (its gate never falls: a measurement error
                # naming the on-time), and the slow power-up turns it on too
                with self.assertRaises(MeasureError) as e:
                    clamp.rail_clamp(Session.get(), cell, C.HV_TYPICAL)
                self.assertIn("fast_ton", str(e.exception))
                self.assertIn(cell, str(e.exception))
                m = clamp.rail_clamp(Session.get(), cell, C.HV_TYPICAL, ton=False)
            finally:
                clamp.rc_netlist = orig
            ok, why = clamp.rail_verdict(m)
            self.assertFalse(ok, m)
            self.assertTrue(any("slow ramp" in w for w in why), why)
        finally:
            shutil.rmtree(tmp)

    def test_diode_models_are_the_kits_files(self):
        for k in C.HV:
            L = C.model_lines(k, "hvpad")
            inc = [ln.split()[1] for ln in L if ln.startswith(".include")]
            for dn in C.HV_DIODES:
                f = [x for x in inc if x.endswith(f"sky130_fd_pr__diode_{dn}.model.spice")]
                self.assertEqual(len(f), 1, (k.name, dn))
                self.assertTrue(os.path.exists(f[0]))
            self.assertEqual(L[-1], f".temp {k.temp:g}")


class Inputs(unittest.TestCase):
    def test_clamp_without_region_refused(self):
        with self.assertRaises(InputError) as e:
            slices.load("umb_hv_clamp_ggn", sizing_path=case("hv_clamp_no_region.toml"))
        self.assertIn("driver.region", str(e.exception))
        self.assertIn("hv_clamp_no_region.toml", str(e.exception))

    def test_spacer_widths(self):
        r = Rules()
        t = load_template("slice_hv", r)
        for name in ("hv_spacer_half_site.toml", "hv_spacer_too_wide.toml"):
            with self.assertRaises(InputError) as e:
                frames.load_spec(case(name), t, r)
            self.assertIn("slice.width", str(e.exception), name)
        for c in SPACERS:
            spec = frames.load_spec(os.path.join(slices.cell_dir(c), "slice.toml"), t, r)
            self.assertEqual(spec["width"], int(c.rsplit("_", 1)[1]) * 1000)


if __name__ == "__main__":
    unittest.main()
