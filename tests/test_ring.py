"""The demonstration pad ring (umbrellapad.ring, `make ring`): OpenROAD builds a
ring of the library's I/O cells, supply pads, fillers and corners with the
library's recipe (lib/umbrellapad.tcl), the core is routed, and the merged GDS
is clean in Magic DRC, the kit's KLayout deck and netgen LVS; the ring check
passes it and rejects the same ring built at make_io_sites' default rotation;
OpenSTA times every pad at every Liberty corner.  None of the old workarounds is
used (no fake site, no -allow_non_top_layer, no bare clamp on its own pad, no
rail clamp placed by hand).  Also: every ring cell's Magic GDS carries its
implants to the side edges, and the corners' straps meet both rows."""
import json
import os
import re
import shutil
import subprocess
import tempfile
import unittest

from util import ROOT, BUILD, built
from umbrellapad import ring, slices, lef, iocells
from umbrellapad.config import Rules, Template, PadTemplate
from umbrellapad.frames import corner_straps
from umbrellapad import pads

TOOLS = ("openroad", "yosys", "magic", "netgen", "klayout", "sta")


def read(p):
    with open(p) as f:
        return f.read()


class ImplantsReachEdges(unittest.TestCase):
    def test_no_implant_stops_short_of_a_side_edge(self):
        r = Rules()
        for cell in ring.CELLS:
            with self.subTest(cell=cell):
                with open(built(cell, "layout.json")) as f:
                    width = json.load(f)["width"]
                hints = slices.edge_hints(built(cell, f"{cell}.gds"), cell, width, r)
                self.assertEqual({k: rects for k, (_, rects) in hints.items()}, {"nsdm": [], "psdm": []},
                                 f"{cell}: nsdm/psdm stop short of a side edge in the Magic GDS")


class CornerStraps(unittest.TestCase):
    def check(self, rects_of, H, t):
        for net, y0, w in (("VDD", t.vdd_y, t.vdd_w), ("VSS", t.vss_y, t.vss_w)):
            rects = dict(rects_of)[net]
            a, b = H - y0 - w, H - y0       # a row cell turned to face the core
            self.assertIn((a, a, H, b), rects, f"{net}: no arm to the east edge at the south row's strap")
            self.assertIn((a, a, b, H), rects, f"{net}: no arm to the north edge at the west row's strap")

    def test_arms_sit_where_the_rows_put_their_straps(self):
        t = Template(rules=Rules())
        self.check(corner_straps(t), t.height, t)
        pt = PadTemplate()
        self.check(pads.corner_straps(t, pt.height), pt.height, t)

    def test_hv_pad_corner_arms(self):
        """the 3.3 V pad corner: every one of the seven straps an L whose arms sit
        where the 3.3 V rows put theirs"""
        pt = iocells.pad_template("umb_io_hv_corner")
        H = pt.height
        got = pads.corner_straps(pt.slice, H)
        self.assertEqual(len(got), len(pt.slice.straps))
        for (net, rects), (net2, y0, w) in zip(got, reversed(pt.slice.straps)):
            self.assertEqual(net, net2)
            a, b = H - y0 - w, H - y0
            self.assertEqual(rects, [(a, a, H, b), (a, a, b, H)], net)

    def test_corner_lef_class(self):
        self.assertEqual(lef.pad_class("umb_corner"), "ENDCAP TOPLEFT")
        self.assertEqual(lef.pad_class("umb_io_corner"), "ENDCAP TOPLEFT")


class RecipeWithoutWorkarounds(unittest.TestCase):
    def test_no_workaround_in_the_ring_script(self):
        tcl = read(os.path.join(ROOT, "ring", "ring.tcl")) + read(ring.UMB_TCL)
        code = "\n".join(l.split("#")[0] for l in tcl.splitlines())
        self.assertNotIn("make_fake_io_site", code)
        self.assertNotIn("-allow_non_top_layer", code)
        self.assertNotRegex(code, r"place_pad[^\n]*-master")
        top = read(os.path.join(ROOT, "ring", "top.v"))
        for c in re.findall(r"^\s*(?:\(\* keep \*\)\s*)?(umb_\w+)\s", top, re.M):
            self.assertTrue(iocells.is_io(c), f"ring/top.v instantiates {c}, not a placeable I/O cell")


def synth_kept(lib_text, cells, tmp):
    """Yosys as a user runs it: the library's Verilog read as black boxes
    (read_verilog -lib), a top instantiating `cells` with no attribute, synth
    -flatten and opt_clean -purge.  Returns the instance names left in the netlist."""
    lib = os.path.join(tmp, "umbrellapad.v")
    with open(lib, "w") as f:
        f.write(lib_text)
    with open(os.path.join(tmp, "top.v"), "w") as f:
        f.write("module top (input a, output y);\n" + "".join(f"    {c} u_{c} ();\n" for c in cells)
                + "    assign y = ~a;\nendmodule\n")
    p = subprocess.run(["yosys", "-q", "-p", f"read_verilog -lib {lib}; read_verilog top.v; hierarchy -check -top top; "
                        "synth -top top -flatten; opt_clean -purge; write_verilog -noattr out.v"],
                       cwd=tmp, capture_output=True, text=True, timeout=120)
    if p.returncode != 0:
        raise AssertionError(f"yosys failed: {p.stdout}{p.stderr}")
    return set(re.findall(r"^\s*umb_\w+\s+(u_\w+)\s*\(", read(os.path.join(tmp, "out.v")), re.M))


class SupplyPadsKept(unittest.TestCase):
    """A supply pad has only supply pins (under USE_POWER_PINS), so nothing in a
    netlist connects to it; its module in the library Verilog carries (* keep *),
    which Yosys honours for every instance: the user's top needs no attribute
    (ring/top.v and ring/top_hv.v have none).  About 1 s."""

    def setUp(self):
        self.tmp = tempfile.mkdtemp()
        lib = os.path.join(BUILD, "lib", "umbrellapad.v")
        self.assertTrue(os.path.exists(lib), f"{lib} missing: run `make` (the build) before the tests")
        self.lib = read(lib)
        self.pads = [c for c in iocells.names() if iocells.kind(c) == "supply"]

    def tearDown(self):
        shutil.rmtree(self.tmp)

    def test_every_supply_pad_survives_synthesis(self):
        self.assertEqual(len(self.pads), 6, self.pads)       # VDD, VSS; VDDIO, VSSIO, VCCD, VSSD
        got = synth_kept(self.lib, self.pads + ["umb_clamp_rc"], self.tmp)
        self.assertEqual(got, {f"u_{c}" for c in self.pads + ["umb_clamp_rc"]})

    def test_without_keep_they_are_dropped(self):
        """the damaged case: the same library with the attribute removed loses them"""
        bare = self.lib.replace("(* keep *)\n", "")
        self.assertNotEqual(bare, self.lib)
        self.assertEqual(synth_kept(bare, self.pads, self.tmp), set())

    def test_ring_tops_carry_no_attribute(self):
        for top in ("top.v", "top_hv.v"):
            code = "\n".join(l.split("//")[0] for l in read(os.path.join(ROOT, "ring", top)).splitlines())
            self.assertNotIn("(*", code, top)


class Ring(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        missing = [t for t in TOOLS if not shutil.which(t)]
        if missing:     # a missing tool is a failure, never a skip
            raise AssertionError(f"tools not on PATH, needed by the pad ring: {', '.join(missing)}")
        cls.rc = ring.run(threads=2)
        with open(os.path.join(ring.OUT, "ring.json")) as f:
            cls.r = json.load(f)
        cls.log = read(os.path.join(ring.OUT, "openroad_ring.log"))

    def test_passes(self):
        self.assertEqual(self.rc, 0, self.r["fails"])
        self.assertEqual(self.r["fails"], [])

    def test_pad_ring(self):
        inst = self.r["instances"]
        self.assertEqual(self.r["die_um"], [456.0, 456.0])
        self.assertEqual(inst.get("umb_io_corner"), 4)
        for d in ring.SIGNAL:
            self.assertEqual(inst.get(d), 1, d)
        self.assertEqual((inst.get("umb_io_vdd"), inst.get("umb_io_vss")), (1, 1))
        self.assertTrue(any(k.startswith("umb_io_fill_") for k in inst), "place_io_fill placed no filler")
        self.assertFalse(any(k.startswith("umb_") and not iocells.is_io(k) for k in inst),
                         "a bare slice in the ring")
        # every row is full: 4 rows of 300 um between the 78 um corners
        widths = {}
        for c in ring.CELLS:
            with open(built(c, "layout.json")) as f:
                widths[c] = json.load(f)["width"]
        row = sum(n * widths[c] for c, n in inst.items() if c.startswith("umb_") and c != "umb_io_corner")
        self.assertEqual(row, 4 * 300000)

    def test_abutment_makes_one_ring_per_supply(self):
        nets = self.r["ring_nets"]
        self.assertEqual(sorted(n["type"] for n in nets), ["GROUND", "POWER"], nets)
        for n in nets:
            self.assertEqual(n["iterms"], self.r["ring_insts"], n)

    def test_no_workaround_messages(self):
        for code in ("DRT-0302", "PAD-0120", "PAD-0033", "[ERROR"):
            self.assertNotIn(code, self.log, code)
        synth = read(os.path.join(ring.OUT, "ring_synth.v"))
        for i in ("u_vdd", "u_vss"):
            self.assertRegex(synth, rf"umb_io_v[ds]{{2}} {i} ", f"synthesis dropped the supply pad {i}")

    def test_ring_check(self):
        self.assertEqual(self.r["ringcheck"]["fails"], [])
        self.assertEqual(self.r["ringcheck"]["pad_pins"], 16)
        bad = self.r["ringcheck_misrotated"]
        self.assertTrue(any(f.startswith("loops") for f in bad["fails"]), bad["fails"])
        self.assertTrue(any(f.startswith("facing") for f in bad["fails"]), bad["fails"])

    def test_routed_and_clean(self):
        self.assertEqual(self.r["drt_violations"], 0)
        self.assertEqual(self.r["magic_drc"], 0, self.r["magic_why"])
        self.assertEqual(self.r["klayout_drc"], 0, self.r["klayout_why"])

    def test_lvs(self):
        self.assertEqual(self.r["lvs"], "match", self.r["lvs_report"])
        d = self.r["lvs_devices"]
        self.assertEqual(d[0], d[1])
        # the top holds the 16 I/O and supply pads and the synthesized core cells
        # (taps, fill, fillers and corners hold no devices)
        self.assertEqual(d[0], 16 + sum(self.r["core_cells"].values()))

    def test_supply_nets_one_node_each(self):
        """VDD and VSS each one node of the merged layout, by its shapes (not by name:
        umbrellapad.ringnets); the VSS pad cut from its strap is caught"""
        sn = self.r["supply_nets"]
        self.assertEqual(sn["fails"], [])
        self.assertEqual(sn["nodes"], {"VDD": 1, "VSS": 1})
        cut = self.r["column_cut"]
        self.assertGreater(cut["removed_via2"], 0, cut)
        self.assertTrue(cut["caught"], cut)

    def test_ring_check_catches_damaged_rings(self):
        from umbrellapad import iodamage
        rows = iodamage.ring_cases()
        for r in rows:
            self.assertTrue(r["caught"], f"{r['case']}: {r['check']} did not catch it ({r['detail']})")
        self.assertEqual(len(rows), 6)

    def test_sta_every_pad(self):
        s = self.r["sta"]
        self.assertEqual(s["fails"], [])
        self.assertEqual(len(s["corners"]), 8)
        for tag, c in s["corners"].items():
            self.assertEqual(len(c["pads"]), 14, tag)
            self.assertEqual(c["note"] != "", tag.endswith(("sf_025C_1v80", "fs_025C_1v80")), tag)
            for pad, v in c["pads"].items():
                self.assertIsNotNone(v, f"{tag}: {pad} not timed")


if __name__ == "__main__":
    unittest.main()
