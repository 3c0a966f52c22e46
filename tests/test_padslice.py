"""An output pad cell is never faster than its slice (umbrellapad.libcheck.padslice),
and a supply enters an R+C netlist at its straps (umbrellapad.flow: TAP_LAYERS,
split_pieces, join_pieces, port_terminals, extresist_ran)."""
import glob
import os
import re
import shutil
import tempfile
import unittest

from util import ROOT, BUILD
from umbrellapad import flow, tools
from umbrellapad.char import libread, liberty_hv
from umbrellapad import corners as C
from umbrellapad.libcheck import padslice

HV_TT = liberty_hv.lib_path(C.HV_TYPICAL)
PAD, SLICE = "umb_io_hv_drv_tsf_x1", "umb_hv_drv_tsf_x1"


class PadSlice(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.tmp = tempfile.mkdtemp()

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.tmp)

    def check(self, path):
        return padslice.compare(libread.read(path), os.path.basename(path))

    def test_committed_files_hold(self):
        for p in padslice.lib_files():
            bad, n = self.check(p)
            self.assertGreater(n, 0, p)
            self.assertEqual(bad, [], p)

    def test_pairs(self):
        pr = dict(padslice.pairs(libread.read(HV_TT)))
        self.assertEqual(pr[PAD], SLICE)
        self.assertEqual(pr["umb_io_hv_drv_sf_x1"], "umb_hv_drv_sf_x1")
        self.assertFalse(any(p.startswith("umb_io_hv_rx") for p in pr), "input pads are not held")
        self.assertEqual(len(pr), 10)

    def test_a_faster_pad_is_caught_at_its_limit(self):
        # just past the rounding: caught, naming the pad cell, its slice and the table;
        # just inside: not.  Each table held, each timing type held.
        cases = [("cell_fall", None, "A"), ("fall_transition", None, "A"), ("rise_transition", None, "A"),
                 ("cell_rise", "three_state_enable", "OE")]
        for table, ttype, rel in cases:
            # scale the pad cell's table down to the slice's x (1 - ROUND) and below
            lib = libread.read(HV_TT)
            bad0, _ = padslice.compare(lib, "x")
            self.assertEqual(bad0, [])
            for f, caught in ((0.90, True), (0.999, False)):
                dst = os.path.join(self.tmp, f"{table}_{f}.lib")
                # the pad's table as the slice's times f: copy the slice's values in
                self._pad_as_slice(dst, table, ttype, rel, f)
                bad, _ = self.check(dst)
                hit = [b for b in bad if b[0] == PAD and b[1] == SLICE and b[3] == table]
                self.assertEqual(bool(hit), caught, f"{table} x {f}: {bad[:2]}")

    def _pad_as_slice(self, dst, table, ttype, rel, f):
        """dst: the typical 3.3 V file with the pad cell's table replaced by its slice's x f."""
        txt = open(HV_TT).read()

        def block(cell):
            m = re.search(r"\n  cell \(%s\) \{.*?\n  \}" % re.escape(cell), txt, re.S)
            pos = m.start()
            while True:
                t = re.compile(r"timing \(\) \{(.*?)\n      \}", re.S).search(txt, pos, m.end())
                body = t.group(1)
                if f'related_pin : "{rel}"' in body and \
                        ((ttype is None and "three_state" not in body) or (ttype and f"timing_type : {ttype}" in body)):
                    g = re.compile(r"(%s \(\w+\) \{\s*values \()(.*?)(\);)" % table, re.S).search(txt, t.start(), t.end())
                    return g
                pos = t.end()
        gs, gp = block(SLICE), block(PAD)
        vals = re.sub(r"[-\d.eE+]+(?=[,\"])", lambda v: f"{float(v.group(0)) * f:.6g}", gs.group(2))
        with open(dst, "w") as fh:
            fh.write(txt[:gp.start(2)] + vals + txt[gp.end(2):])

    def test_limit_is_stated(self):
        # the README and the module state 0.5 %
        self.assertEqual(padslice.ROUND, 0.005)


SPICE = """* test
.subckt cellx A PAD VSSIO VDDIO
X0 PAD.t0 A.t0 VSSIO VSSIO sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X1 PAD.t1 A.t1 VDDIO.t0 VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
R0 VSSIO__1 VSSIO__1.n0 1.5
R1 VDDIO VDDIO.t0 2.0
X2 PAD.t2 A.t2 VSSIO__1.n0 VSUBS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
.ends
"""


class SupplyEntry(unittest.TestCase):
    def test_port_terminals(self):
        with tempfile.TemporaryDirectory() as d:
            p = os.path.join(d, "x.spice")
            with open(p, "w") as f:
                f.write(SPICE)
            # X0's source on the port node VSSIO (the damage); X1's body on VDDIO is not a terminal
            self.assertEqual(flow.port_terminals(p), [("X0", "source", "VSSIO")])
            flow.join_pieces(p, dict(alias={"VSSIO__1": "VSSIO"}, substrate=("VSUBS", "VSSIO")))
            txt = open(p).read()
            self.assertIn(".subckt cellx A PAD VSSIO VDDIO\n", txt)
            self.assertIn("R0 VSSIO VSSIO.n100000 1.5", txt)      # the piece joined at its port, its node the net's
            self.assertIn("VSSIO.n100000 VSSIO sky130", txt)      # the substrate named as the plain extraction
            self.assertNotRegex(txt, r"\b[A-Za-z]\w*__\d+\b")
            self.assertNotRegex(txt, r"\bVSUBS\b")

    def test_join_pieces_ports_once(self):
        with tempfile.TemporaryDirectory() as d:
            p = os.path.join(d, "x.spice")
            with open(p, "w") as f:
                f.write(".subckt c VSSIO VCCD VSSIO__1 VCCD__1 VSSIO__2\n+ A\nR0 VSSIO__2 A 1\n.ends\n")
            flow.join_pieces(p, dict(alias={"VSSIO__1": "VSSIO", "VSSIO__2": "VSSIO", "VCCD__1": "VCCD"},
                                     substrate=("VSUBS", "VSUBS")))
            self.assertEqual(open(p).read().splitlines()[:2], [".subckt c VSSIO VCCD A", "R0 VSSIO A 1"])

    def test_missing_terminal_is_an_error(self):
        with tempfile.TemporaryDirectory() as d:
            ext = os.path.join(d, "c.ext")
            with open(ext, "w") as f:
                f.write('node "VSSIO" 1 0 0 40 m3\n')
            ok = "Adding  VSSIO\nTotal Nets: 1\n"
            self.assertEqual(flow.extresist_ran(ok, ext, "c", "log"), 1)
            bad = ok + "Missing terminal connection of device at (6367 3840) on net VSSIO\n"
            with self.assertRaisesRegex(tools.ToolError, r"6367 3840.*VSSIO"):
                flow.extresist_ran(bad, ext, "c", "log")
            bad = ok + "Missing substrate connection of device at (1 2) on net VSSIO\n"
            with self.assertRaises(tools.ToolError):
                flow.extresist_ran(bad, ext, "c", "log")

    def test_built_netlists_enter_at_their_straps(self):
        # every R+C netlist of the build: no device terminal on a port node, and the
        # 3.3 V cells (several VSSIO straps, joined only through the substrate) were
        # extracted one piece per strap
        nets = sorted(glob.glob(os.path.join(BUILD, "cells", "*", "rc", "*_rc_full.spice")))
        self.assertGreater(len(nets), 40)
        for p in nets:
            self.assertEqual(flow.port_terminals(p), [], p)
        for c in (SLICE, PAD):
            log = os.path.join(BUILD, "cells", c, "rc", "magic_pieces.log")
            self.assertTrue(os.path.exists(log), f"{c}: no piece pass")
            ext = open(os.path.join(BUILD, "cells", c, "rc", f"{c}.ext")).read()
            self.assertRegex(ext, r'node "VSSIO__1"', c)
            self.assertRegex(ext, r'substrate "VSUBS"', c)
            net = open(os.path.join(BUILD, "cells", c, "rc", f"{c}_rc.spice")).read()
            self.assertNotRegex(net, r"\b[A-Za-z]\w*__\d+\b", c)   # every node named after its net
            self.assertRegex(net, r"\bVSSIO\.[tn][1-9]\d{5}\b", c)   # a further piece's nodes
        # a 1.8 V slice has one strap per supply: nothing split
        self.assertFalse(os.path.exists(os.path.join(BUILD, "cells", "umb_drv_sf_x1", "rc", "magic_pieces.log")))


if __name__ == "__main__":
    unittest.main()
