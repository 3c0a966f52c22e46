"""A signal pad cell's Verilog model carries the pad cell's own delays: its specify
paths read from its own Liberty entry (ioviews.signal_text), held by vlogcheck like
every view, and what a simulator shows equals that entry (vlogcheck.simulate)."""
import os
import shutil
import tempfile
import unittest

from util import ROOT  # noqa: F401
from umbrellapad import iocells, ioviews, vlogcheck
from umbrellapad.verilog import lib_delays
from umbrellapad.char import libread

SIGNAL = [c for c in iocells.names() if iocells.kind(c) == "signal"]


def structural(cell):
    """A damaged model: the pad cell as instances of its parts (their delays, none of its own)."""
    spec = iocells.load_spec(cell)
    part = ioviews.logic_part(cell, spec)
    good = open(os.path.join(iocells.cell_dir(cell), f"{cell}.v")).read()
    head = good[:good.index("module ")]
    ports = good[good.index("module "):good.index(");") + 2]
    pins = [ln.split()[-1].rstrip(",") for ln in ports.splitlines() if ln.strip().startswith(("input", "output"))]
    conn = ", ".join(f".{p}({p})" for p in pins)
    keep = "\n".join(ln for ln in head.splitlines() if not ln.startswith("// Delays"))
    return keep + "\n" + ports + f"\n    {part} u_1 ({conn});\nendmodule\n`endcelldefine\n"


class PadModels(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.tmp = tempfile.mkdtemp()

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.tmp)

    def test_every_signal_pad_has_its_own_delays(self):
        self.assertEqual(len(SIGNAL), 28)
        for c in SIGNAL:
            rows = vlogcheck.check_view(os.path.join(iocells.cell_dir(c), f"{c}.v"))
            self.assertTrue(rows, c)
            self.assertTrue(all(r[0] == c for r in rows), c)
            self.assertEqual([r for r in rows if not r[4]], [], c)
            arcs = vlogcheck.liberty_arcs(c)
            self.assertTrue(arcs, c)
            self.assertTrue(all(any(f"({a} => {b})" in r[1] for r in rows) for a, b in arcs), c)

    def test_structural_model_fails(self):
        # the damage the shared case c-pad-verilog found: a model whose delays are its parts'
        for c in ("umb_io_drv_sf_x1", "umb_io_rx", "umb_io_hv_drv_tsf_x1"):
            p = os.path.join(self.tmp, f"{c}.v")
            with open(p, "w") as f:
                f.write(structural(c))
            rows = vlogcheck.check_view(p)
            self.assertTrue(rows and not any(r[4] for r in rows), f"{c}: {rows}")
            self.assertIn("no specify path", rows[0][1])
            self.assertEqual(vlogcheck.main([p]), 1)

    def test_simulator_sees_the_pad_cells_delays(self):
        # iverilog -gspecify, the pad cell's model with its parts': the delay it shows
        # is the pad cell's own Liberty entry at the stated condition (within 2 %)
        libs = {}
        for c in ("umb_io_drv_sf_x1", "umb_io_drv_tsf_x1", "umb_io_rx_pu", "umb_io_hv_drv_tsf_x1", "umb_io_hv_rx"):
            spec = iocells.load_spec(c)
            view = os.path.join(iocells.cell_dir(c), f"{c}.v")
            _, h, _ = vlogcheck.parse(view)
            lp, _, tr, c_pf, _ = vlogcheck.condition(view, c, h)
            libs.setdefault(lp, libread.read(lp))
            parts = [os.path.join(iocells.cell_dir(p), f"{p}.v") for p in spec["parts"]]
            for (a, y), got in vlogcheck.simulate(view, parts, tmp=self.tmp).items():
                want = lib_delays(libs[lp], c, a, y, "combinational", tr, c_pf)
                for g, w in zip(got, want):
                    self.assertTrue(vlogcheck.within(g, w), f"{c} {a}->{y}: {g} vs {w}")
        # the damaged (structural) model: the simulator shows the slice's delays, off by more
        c = "umb_io_drv_sf_x1"
        p = os.path.join(self.tmp, f"{c}_struct.v")
        with open(p, "w") as f:
            f.write(structural(c).replace(f"module {c} (", f"module {c} ("))
        part = ioviews.logic_part(c)
        got = vlogcheck.simulate(p, [os.path.join(iocells.cell_dir(part), f"{part}.v")], tmp=self.tmp)
        view = os.path.join(iocells.cell_dir(c), f"{c}.v")
        lp, _, tr, c_pf, _ = vlogcheck.condition(view, c, vlogcheck.parse(view)[1])
        want = lib_delays(libs.get(lp) or libread.read(lp), c, "A", "PAD", "combinational", tr, c_pf)
        self.assertFalse(all(vlogcheck.within(g, w) for g, w in zip(got[("A", "PAD")], want)))

    def test_logic_part(self):
        self.assertEqual(ioviews.logic_part("umb_io_rx"), "umb_rx")
        self.assertEqual(ioviews.logic_part("umb_io_drv_sf_x1"), "umb_drv_sf_x1")
        self.assertEqual(ioviews.logic_part("umb_io_hv_drv_tsf_x1"), "umb_hv_drv_tsf_x1")
        self.assertIsNone(ioviews.logic_part("umb_io_vdd"))


if __name__ == "__main__":
    unittest.main()
