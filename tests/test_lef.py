"""LEF view: committed LEF is reproducible, pins lie on drawn metal, OpenROAD abuts the
slices on the library's own sites."""
import os
import shutil
import subprocess
import tempfile
import json
import unittest

from util import ROOT, built
from umbrellapad import flow, slices, lef
from umbrellapad.cdl import subckt_pins
from umbrellapad.config import Rules

FLOW_HOME = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
TLEF = os.path.join(FLOW_HOME, "platforms", "sky130hd", "lef", "sky130_fd_sc_hd.tlef")


def committed(cell):
    return os.path.join(ROOT, "cells", cell, f"{cell}.lef")


lef_pins = lef.lef_pins


class Reproducible(unittest.TestCase):
    def test_committed_equals_regenerated(self):
        # the build stage (`make`, the sign-off's first stage) generated build/ from
        # these very sources when its stamp matches them: read that generation;
        # else generate every slice again here
        fresh = flow.build_is_fresh()
        tmp = tempfile.mkdtemp()
        try:
            for cell in slices.cell_names():
                with self.subTest(cell=cell):
                    d = os.path.dirname(built(cell, f"{cell}.gds")) if fresh else os.path.join(tmp, cell)
                    if not fresh:
                        slices.generate(cell, d)
                    txt = lef.lef_text(cell, d)
                    with open(committed(cell), newline="") as f:
                        self.assertEqual(f.read(), txt, f"{cell}: committed LEF differs from sources")
                    with open(built(cell, f"{cell}.lef"), newline="") as f:
                        self.assertEqual(f.read(), txt, f"{cell}: build/ LEF differs from sources")
        finally:
            shutil.rmtree(tmp)


class PinsOnMetal(unittest.TestCase):
    def test_pins_inside_drawn_shapes(self):
        r = Rules()
        for cell in slices.cell_names():
            pins = lef_pins(committed(cell))
            want = sorted(subckt_pins(os.path.join(slices.cell_dir(cell), f"{cell}.cdl"), cell))
            self.assertEqual(sorted(set(p for p, _, _ in pins)), want, cell)
            with open(built(cell, "layout.json")) as f:
                width = json.load(f)["width"]
            off = lef.pins_off_metal(committed(cell), built(cell, f"{cell}.gds"), cell, r)
            for name, layer, (x0, y0, x1, y1) in pins:
                with self.subTest(cell=cell, pin=name):
                    self.assertNotIn((name, layer, (x0, y0, x1, y1)), off,
                                     f"{cell}: pin {name} {layer} not on drawn {layer}")
                    if name in ("VDD", "VSS") and layer == "met3" and lef.pad_class(cell).startswith("PAD"):
                        self.assertEqual((x0, x1), (0, width), f"{cell}: {name} strap not full width")
            if lef.pad_class(cell).startswith("ENDCAP"):
                # the corner: each strap is an L with one arm on the east and one on the north edge
                for net in sorted({p for p, l, _ in pins if l == "met3"}):     # every strap of its template
                    rs = [r for p, l, r in pins if p == net and l == "met3"]
                    self.assertTrue(any(r[2] == width for r in rs), f"{cell}: {net} misses the east edge")
                    self.assertTrue(any(r[3] == width for r in rs), f"{cell}: {net} misses the north edge")


class OpenROADRing(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        # a missing tool is a failure, never a skip
        if not shutil.which("openroad"):
            raise AssertionError("openroad not on PATH: the OpenROAD abutment test needs it")
        if not os.path.exists(TLEF):
            raise AssertionError(f"{TLEF} missing (FLOW_HOME={FLOW_HOME}): the sky130hd tech LEF is needed")

    def test_pads_abut(self):
        # the output drivers (input A from the core, PAD to the pad)
        cells = [c for c in slices.driver_names() if slices.load(c)[2].pins["in"] == "A"]
        insts = [f"u{k}" for k in range(len(cells))]
        tmp = tempfile.mkdtemp()
        try:
            ports = ", ".join(f"a{k}, p{k}" for k in range(len(cells)))
            v = [f"module top ({ports});"]
            for k, c in enumerate(cells):
                oe = f", .OE(a{k})" if slices.load(c)[2].kind == "tristate" else ""
                v += [f"  input a{k}; output p{k};", f"  {c} u{k} (.A(a{k}), .PAD(p{k}){oe});"]
            with open(os.path.join(tmp, "top.v"), "w") as f:
                f.write("\n".join(v + ["endmodule", ""]))
            # the slices' own sites (lib/umbrellapad_sites.lef): no make_fake_io_site
            tcl = [f"read_lef {TLEF}", f"read_lef {lef.SITES_LEF}"] + [f"read_lef {committed(c)}" for c in cells] + [
                "read_verilog top.v",
                "link_design top",
                "initialize_floorplan -die_area {0 0 300 300} -core_area {40 40 260 260} -site unithd",
                "make_io_sites -horizontal_site UMB_SLICE -vertical_site UMB_SLICE -corner_site UMB_SLICE_CORNER"
                " -offset 0 -rotation_horizontal R180 -rotation_vertical R180",
            ]
            tcl += [f"place_pad -row IO_SOUTH -location {60 + 20 * k} {i}" for k, i in enumerate(insts)]
            tcl += ["connect_by_abutment",
                    "set b [ord::get_db_block]",
                    f"foreach i {{{' '.join(insts)}}} {{",
                    "  foreach p {VDD VSS A} {",
                    "    set n [[[$b findInst $i] findITerm $p] getNet]",
                    '    puts "UMB $i $p [expr {$n eq {NULL} ? {-} : [$n getName]}]"',
                    "  }",
                    "}", ""]
            with open(os.path.join(tmp, "ring.tcl"), "w") as f:
                f.write("\n".join(tcl))
            p = subprocess.run(["openroad", "-no_init", "-exit", "ring.tcl"], cwd=tmp,
                               capture_output=True, text=True, timeout=120)
            log = p.stdout + p.stderr
            self.assertEqual(p.returncode, 0, log)
            self.assertNotIn("[ERROR", log)
            nets = {}
            for ln in log.splitlines():
                w = ln.split()
                if w[:1] == ["UMB"]:
                    nets.setdefault(w[2], {})[w[1]] = w[3]
            for pin in ("VDD", "VSS"):
                got = set(nets[pin].values())
                self.assertEqual(len(nets[pin]), len(insts), log)
                self.assertEqual(len(got), 1, f"{pin} not joined by abutment: {nets[pin]}")
                self.assertNotIn("-", got)
            self.assertNotEqual(nets["VDD"]["u0"], nets["VSS"]["u0"])
            self.assertEqual(nets["A"], {i: f"a{k}" for k, i in enumerate(insts)})
        finally:
            shutil.rmtree(tmp)


if __name__ == "__main__":
    unittest.main()
