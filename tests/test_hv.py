"""The 3.3 V slices: the template's thick-oxide checks, the devices Magic extracts
against the sizing (flavour, W and L per gate net), the kit-named 3.3 V corners,
and the 1.8 V slices untouched by the region generator."""
import re
import os
import unittest
from collections import defaultdict

from util import built, case
from umbrellapad import InputError, slices
from umbrellapad import corners as C
from umbrellapad.config import Rules, load_template, CORE


def extracted(cell):
    """{(gate net, model): {"W": total, "L": {L}}} from Magic's LVS netlist."""
    devs = defaultdict(lambda: {"W": 0.0, "L": set()})
    for ln in open(built(cell, f"{cell}_lvs.spice")):
        w = ln.split()
        if not w or not w[0].startswith("X") or len(w) < 6 or "fet" not in w[5]:
            continue
        p = dict(re.findall(r"(\w+)=([0-9.eE+-]+)", ln))
        k = (w[2], w[5])
        devs[k]["W"] += float(p["w"])
        devs[k]["L"].add(float(p["l"]))
    return devs


class Template(unittest.TestCase):
    def test_regions_and_flavours(self):
        t = load_template("slice_hv", Rules())
        self.assertEqual([(r.region_name, r.flavour, r.nnet) for r in t.regions],
                         [("core", CORE, "VCCD"), ("rx", "g5v0d10v5", "VCCD"), ("io", "g5v0d10v5", "VDDIO")])
        self.assertEqual(t.supplies, ["VCCD", "VDDIO", "VSSD", "VSSIO"])

    def test_mv_diffusion_near_lv_nwell_is_refused(self):
        with self.assertRaises(InputError) as e:
            load_template(case("template_hv_lv_too_close.toml"), Rules())
        self.assertIn("hvi.5+nsd/psd.5", str(e.exception))
        self.assertIn("region[1].ptap_y", str(e.exception))
        self.assertIn("template_hv_lv_too_close.toml", str(e.exception))

    def test_every_3v3_slice_same_size(self):
        import json
        t = load_template("slice_hv", Rules())
        for c in slices.hv_names():
            with open(built(c, "layout.json")) as f:
                d = json.load(f)
            if slices.template_name(c) and "corner" not in c:
                self.assertEqual((d["height"], d["width"] if "spacer" not in c else t.width),
                                 (t.height, t.width), c)


class Devices(unittest.TestCase):
    def test_extracted_devices_match_sizing(self):
        """Every device of a 3.3 V slice is extracted with its flavour's model,
        W (total) and L from the sizing: the thick-oxide stages as g5v0d10v5."""
        r = Rules()
        for cell in slices.hv_driver_names():
            _, tpl, sz = slices.load(cell, r)
            regions = {x.region_name: x.flavour for x in tpl.regions}
            want = defaultdict(lambda: {"W": 0.0, "L": set()})
            for ls in sz.layout_stages():
                fl = r.flavour(regions[ls["region"]])
                gates = [("n", ls["net_in"]), ("p", ls.get("net_pin", ls["net_in"]))]
                if ls["role"] == "stack":          # the tri-state's enable devices, as wide
                    gates += [("n", ls["en_n"]), ("p", ls["en_p"])]
                for t, gate in gates:
                    d = ls["dev"][t]
                    if not d["W"]:
                        continue        # a one-device stage (the receivers' pull)
                    k = (gate, fl.devices["nfet" if t == "n" else "pfet"])
                    want[k]["W"] += d["W"] / 1000
                    want[k]["L"].add(d["L"] / 1000)
            got = extracted(cell)
            self.assertEqual(sorted(got), sorted(want), f"{cell}: devices by gate net and model")
            for k, v in want.items():
                self.assertAlmostEqual(got[k]["W"], v["W"], places=3, msg=f"{cell} {k} W")
                self.assertEqual(got[k]["L"], v["L"], f"{cell} {k} L")

    def test_thick_oxide_everywhere_but_the_core_region(self):
        for cell in slices.hv_driver_names():
            models = {m for (_, m) in extracted(cell)}
            self.assertTrue(any("g5v0d10v5" in m for m in models), cell)


class AbutOutsideMagic(unittest.TestCase):
    def test_implants_and_hvi_reach_the_side_edges(self):
        """Magic's GDS of every 3.3 V slice carries nsdm / psdm and hvi to both
        side edges, so slices abutted by another tool (a KLayout merge of an
        OpenROAD ring) leave no gap at the seams."""
        import json
        import gdstk
        r = Rules()
        for cell in slices.hv_names():
            if "corner" in cell:
                continue
            with self.subTest(cell=cell):
                with open(built(cell, "layout.json")) as f:
                    width = json.load(f)["width"]
                hints = slices.edge_hints(built(cell, f"{cell}.gds"), cell, width, r)
                self.assertEqual({k: rects for k, (_, rects) in hints.items()}, {"nsdm": [], "psdm": []})
                lib = gdstk.read_gds(built(cell, f"{cell}.gds"))
                top = [c for c in lib.top_level() if c.name == cell][0]
                hvi = gdstk.boolean([p for p in top.get_polygons() if (p.layer, p.datatype) == r.layers["hvi"]],
                                    [], "or")
                self.assertTrue(hvi, cell)
                (x0, _), (x1, _) = hvi[0].bounding_box()
                self.assertLessEqual(x0, 0)
                self.assertGreaterEqual(round(x1 * 1000), width)


class Deterministic(unittest.TestCase):
    def test_same_sources_same_mag(self):
        import filecmp
        import os
        import tempfile
        cell = "umb_hv_drv_sym_x1"
        with tempfile.TemporaryDirectory() as tmp:
            a, b = os.path.join(tmp, "a"), os.path.join(tmp, "b")
            slices.generate(cell, a)
            slices.generate(cell, b)
            for f in (f"{cell}.mag", "layout.json"):
                self.assertTrue(filecmp.cmp(os.path.join(a, f), os.path.join(b, f), shallow=False), f)
            self.assertTrue(filecmp.cmp(os.path.join(a, f"{cell}.mag"), built(cell, f"{cell}.mag"), shallow=False),
                            "the build's .mag differs from a regeneration")


class Corners(unittest.TestCase):
    def test_kit_named(self):
        c = C.parse("ss_100C_1v60_3v00")
        self.assertEqual((c.process, c.temp, c.vdd, c.vddio, c.hv), ("ss", 100.0, 1.6, 3.0, True))
        self.assertEqual(C.parse("ff_n40C_1v95_3v60").temp, -40.0)
        self.assertFalse(C.get("tt_025C_1v80").hv)
        self.assertEqual([k.name for k in C.for_cell("umb_hv_rx", C.select("all"))], list(C.HV_NAMES))
        self.assertEqual([k.name for k in C.for_cell("umb_rx", C.select("all"))], list(C.NAMES))

    def test_bad_name(self):
        for bad in ("tt_025C_1v80_3v", "tt_025C_1v80_3v31"):
            with self.assertRaises(InputError) as e:
                C.get(bad, "--corners", "corners")
            self.assertIn("corners", str(e.exception))
        from umbrellapad import hvbench
        self.assertEqual(hvbench.main(["--no-run", "--corners", "tt_025C_1v80", "umb_hv_rx"]), 2)

    def test_hv_models_are_the_kits_files(self):
        """The fast model set names, per process, the kit's own corner and
        mismatch files of exactly the four fets (read from corners/<p>.spice)."""
        for k in C.HV:
            L = C.model_lines(k, "hv")
            inc = [ln.split()[1] for ln in L if ln.startswith(".include")]
            for dev in C.HV_DEVICES:
                self.assertTrue(any(f"sky130_fd_pr__{dev}__{k.process}" in p for p in inc), (k.name, dev))
                self.assertTrue(any(f"sky130_fd_pr__{dev}__mismatch" in p for p in inc), (k.name, dev))
            for p in inc:
                self.assertTrue(os.path.exists(p), p)
            self.assertIn(f".temp {k.temp:g}", L)

    def test_hv_models_match_the_full_library(self):
        """A thick-oxide inverter (the latch pull-down's size) driving a core
        inverter, 50 fF: delays with the fast model set equal those with the
        kit's whole ngspice library section (tt; the full load costs ~35 s)."""
        import subprocess
        import tempfile
        from umbrellapad import tools
        k = C.HV_TYPICAL
        ckt = ["VDD vdd 0 3.3", "VC vc 0 1.8", "VIN a 0 PULSE(0 3.3 1n 0.1n 0.1n 5n 10n)",
               "XN y a 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2.52 L=0.5",
               "XP y a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=5.04 L=0.5",
               "XN2 z y 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15",
               "XP2 z y vc vc sky130_fd_pr__pfet_01v8 W=0.84 L=0.15", "C1 y 0 50f",
               ".options method=gear reltol=1e-5 trtol=1", ".control", "tran 1p 12n",
               "meas tran tphl trig v(a) val=1.65 rise=1 targ v(y) val=1.65 fall=1",
               "meas tran tplh trig v(a) val=1.65 fall=1 targ v(y) val=1.65 rise=1",
               "meas tran tz trig v(a) val=1.65 rise=1 targ v(z) val=0.9 rise=1",
               'echo "RES $&tphl $&tplh $&tz"', ".endc", ".end"]
        out = {}
        with tempfile.TemporaryDirectory() as d:
            for name, models in (("fast", C.model_lines(k, "hv")), ("full", C.full_lib_lines(k))):
                p = os.path.join(d, f"{name}.sp")
                with open(p, "w") as f:
                    f.write("\n".join([f"* {name}"] + models + ckt) + "\n")
                tools.spiceinit(d)
                r = subprocess.run(["ngspice", "-b", p], cwd=d, capture_output=True, text=True, timeout=300)
                m = re.search(r"^RES (\S+) (\S+) (\S+)", r.stdout, re.M)
                self.assertIsNotNone(m, f"{name}: {r.stdout[-2000:]} {r.stderr[-2000:]}")
                out[name] = [float(x) for x in m.groups()]
        for a, b in zip(out["fast"], out["full"]):
            self.assertAlmostEqual(a / b, 1.0, places=6, msg=out)


class CoreSlicesUntouched(unittest.TestCase):
    def test_1v8_lists_exclude_3v3(self):
        hv = set(slices.hv_names())
        for c in slices.driver_names() + slices.clamp_names() + slices.frame_names():
            self.assertNotIn(c, hv)
        self.assertTrue(hv <= set(slices.cell_names()))


if __name__ == "__main__":
    unittest.main()
