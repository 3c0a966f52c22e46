"""The mixed ring (umbrellapad.ring --hv, `make ring-hv`): the 1.8 V core of the
demonstration ring inside a ring of 3.3 V pad cells, built once (setUpClass:
synthesis, OpenROAD with the recipe at umb_io_family hv, the core routed, the
merged GDS) and every assertion read from that one run: one ring net per supply
holding every ring cell, the ring check passes ring.def and rejects the
misrotated ring, Magic DRC and the kit's KLayout deck clean, netgen LVS matches,
every supply one node of the merged layout itself (umbrellapad.ringnets: Magic
joins same-named labels, so LVS cannot see an open between them) and a supply
pad cut from its strap caught by that check, the copy without the substrate cut
fails LVS, OpenSTA times every pad at every 3.3 V corner.  About 60 s on 2 threads."""
import json
import os
import re
import shutil
import unittest

from util import ROOT
from umbrellapad import ring, slices, iocells
from umbrellapad import corners as C

TOOLS = ("openroad", "yosys", "magic", "netgen", "klayout", "sta")
SUPPLIES = ["VCCD", "VDDIO", "VSSD", "VSSIO"]


def read(p):
    with open(p) as f:
        return f.read()


class HvRing(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        missing = [t for t in TOOLS if not shutil.which(t)]
        if missing:     # a missing tool is a failure, never a skip
            raise AssertionError(f"tools not on PATH, needed by the mixed ring: {', '.join(missing)}")
        try:
            cls.rc = ring.run(threads=2, family="hv")
            cls.cells = list(ring.CELLS)
            cls.out = ring.OUT
        finally:
            ring.configure("lv")
        with open(os.path.join(cls.out, "ring.json")) as f:
            cls.r = json.load(f)
        cls.log = read(os.path.join(cls.out, "openroad_ring.log"))

    def test_passes(self):
        self.assertEqual(self.rc, 0, self.r["fails"])
        self.assertEqual(self.r["fails"], [])
        self.assertEqual(self.r["family"], "hv")

    def test_only_hv_pad_cells(self):
        for c in self.cells:
            self.assertTrue(iocells.is_hv(c), c)
        for c in self.r["instances"]:
            if c.startswith("umb_"):
                self.assertTrue(iocells.is_hv(c) and iocells.is_io(c), f"{c} in the mixed ring")

    def test_every_hv_pad_kind_in_the_ring(self):
        """ring/top_hv.v places every 3.3 V signal pad of the library and the supply pads
        (one each in the routed ring), the VDDIO pad with its rail clamp; every signal
        pad carries a pad clamp"""
        want = {c for c in iocells.hv_names() if iocells.kind(c) in ("signal", "supply")}
        self.assertEqual(want - set(self.cells), set(), "3.3 V pads missing from ring/top_hv.v")
        inst = self.r["instances"]
        for c in want:
            self.assertEqual(inst.get(c), 1, c)
        self.assertEqual(inst.get("umb_io_hv_corner"), 4)
        self.assertTrue(any(k.startswith("umb_io_hv_fill_") for k in inst), "place_io_fill placed no filler")
        for c in self.cells:
            parts = iocells.load_spec(c).get("parts", [])
            if iocells.kind(c) == "signal":
                self.assertTrue(any(slices.is_driver(p) and slices.sized_kind(p) == "padclamp" for p in parts),
                                f"{c}: no pad clamp in {parts}")
        self.assertIn("umb_hv_clamp_rc", iocells.load_spec("umb_io_hv_vddio")["parts"])
        self.assertEqual(self.r["die_um"], [543.0, 543.0])

    def test_abutment_makes_one_ring_per_supply(self):
        nets = self.r["ring_nets"]
        self.assertEqual(sorted(n["net"].split(".")[-1] for n in nets),
                         [f"{s}_RING" for s in SUPPLIES], nets)
        for n in nets:
            self.assertEqual(n["iterms"], self.r["ring_insts"], n)
        for code in ("DRT-0302", "PAD-0120", "PAD-0033", "[ERROR"):
            self.assertNotIn(code, self.log, code)
        # the core's met4 stripes reach the core supply's straps
        self.assertEqual(sorted(self.r["pdn_extend"]), ["VCCD", "VSSD"])
        for net, p in self.r["pdn_extend"].items():
            self.assertGreater(p["via3_cuts"], 0, net)

    def test_ring_check(self):
        good = self.r["ringcheck"]
        self.assertEqual(good["fails"], [])
        self.assertEqual(good["loops"]["VSSIO"], dict(pieces=3, closed=3, straps=3))
        self.assertEqual(good["loops"]["VCCD"], dict(pieces=2, closed=2, straps=2))
        self.assertEqual(good["pad_pins"], 18)      # 10 output, 4 input, 4 supply pads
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
        # the top holds the pads with devices (the 14 signal pads and the VDDIO pad with its
        # rail clamp; the VSSIO, VCCD and VSSD pads hold spacers and a supply slice only)
        # and the synthesized core cells
        pads = [c for c in self.cells if iocells.kind(c) in ("signal", "supply")
                and any(slices.is_driver(p) for p in iocells.load_spec(c)["parts"])]
        self.assertEqual(len(pads), 15, pads)
        self.assertEqual(d[0], len(pads) + sum(self.r["core_cells"].values()))

    def test_substrate_cut_needed(self):
        """without the substrate cut over the core, VSSD and VSSIO are one net: LVS fails"""
        n = self.r["no_subcut"]
        self.assertGreater(n["removed_shapes"], 0, n)
        self.assertEqual(n["lvs"], "MISMATCH", n)

    def test_supply_nets_one_node_each(self):
        """every supply one node of the merged layout, joined by shapes, not by name"""
        sn = self.r["supply_nets"]
        self.assertEqual(sn["fails"], [])
        self.assertEqual(sn["nodes"], {s: 1 for s in SUPPLIES})

    def test_magic_label_warnings_are_supplies_only(self):
        """the labels Magic finds on several nodes of one cell are supply labels only
        (a signal label in pieces would be a real open the names hide), and the flat
        check above proves every supply one node in the ring"""
        pieces = self.r["label_pieces"]
        self.assertTrue(pieces)
        for cell, labs in pieces.items():
            self.assertTrue(cell.startswith("umb_"), cell)
            self.assertLessEqual(set(labs), set(SUPPLIES), f"{cell}: {labs}")
        warn = [w for w in self.r["extract_warnings"] if "attached to more than one unconnected node" in w]
        for w in warn:
            self.assertIn(re.search(r'Label \\?"(\w+)\\?"', w).group(1), SUPPLIES, w)

    def test_supply_column_cut_caught(self):
        """the VSSD pad with its supply slice's via2 onto the strap removed: the bond pad
        and the strap are apart in the layout; the supply-net check names VSSD
        (LVS, which Magic's by-name join blinds, is recorded)"""
        cut = self.r["column_cut"]
        self.assertEqual((cut["cell"], cut["net"]), ("umb_hv_vssd", "VSSD"))
        self.assertGreater(cut["removed_via2"], 0, cut)
        self.assertTrue(cut["caught"], cut)
        self.assertIn("lvs", cut)

    def test_sta_every_pad_every_hv_corner(self):
        s = self.r["sta"]
        self.assertEqual(s["fails"], [])
        self.assertEqual(sorted(k.split("__")[-1] for k in s["corners"]), sorted(C.HV_NAMES))
        for tag, c in s["corners"].items():
            self.assertEqual(len(c["pads"]), 14, tag)
            self.assertEqual(c["note"] != "", tag.endswith(("sf_025C_1v80_3v30", "fs_025C_1v80_3v30")), tag)
            for pad, v in c["pads"].items():
                self.assertIsNotNone(v, f"{tag}: {pad} not timed")

    def test_times_recorded(self):
        t = self.r["times_s"]
        for k in ("openroad", "magic drc+extract", "klayout drc", "lvs", "supply nets (flat)",
                  "damaged: supply column cut", "damaged: no substrate cut", "sta"):
            self.assertIn(k, t)


if __name__ == "__main__":
    unittest.main()
