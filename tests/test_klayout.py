"""The kit's KLayout deck run in a long-lived KLayout (tools.KLayoutDRC, what
every check uses) gives the same report, byte for byte, as `klayout -b -r deck`
in a process of its own, on a damaged copy with violations run after a clean
slice in the same KLayout (the clean one reports nothing); a run that
fails (no such GDS, a file that is no GDS) is an error naming the file, and the next run still works."""
import filecmp
import os
import subprocess
import tempfile
import unittest

import gdstk

from util import built
from umbrellapad import tools

CELL = "umb_drv_sym_x1"


class KLayoutRunner(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.tmp = tempfile.TemporaryDirectory()
        d = cls.tmp.name
        # a damaged copy: met1 bars 0.10 um wide (m1.1) and 0.10 um apart (m1.2)
        lib = gdstk.read_gds(built(CELL, f"{CELL}.gds"))
        (top,) = [c for c in lib.top_level() if c.name == CELL]
        top.add(gdstk.rectangle((1.0, 1.0), (1.1, 3.0), layer=68, datatype=20),
                gdstk.rectangle((1.2, 1.0), (1.5, 3.0), layer=68, datatype=20))
        cls.bad = os.path.join(d, f"{CELL}_bad.gds")
        lib.write_gds(cls.bad)
        cls.cases = [("clean", built(CELL, f"{CELL}.gds")), ("bad", cls.bad)]

    @classmethod
    def tearDownClass(cls):
        cls.tmp.cleanup()

    def test_same_report_as_a_klayout_process(self):
        d = self.tmp.name
        # both runs in one KLayout, the damaged one after the clean one
        counts = {tag: tools.klayout_drc(gds, CELL, os.path.join(d, f"{tag}.srv.lyrdb"), d) for tag, gds in self.cases}
        self.assertEqual(counts["clean"], {})
        self.assertGreater(counts["bad"].get("m1.1", 0), 0, counts["bad"])
        self.assertGreater(counts["bad"].get("m1.2", 0), 0, counts["bad"])
        one = os.path.join(d, "bad.one.lyrdb")
        p = subprocess.run(tools.klayout_drc_cmd(self.bad, CELL, one), capture_output=True, text=True, timeout=600)
        self.assertEqual(p.returncode, 0, p.stdout[-2000:] + p.stderr[-2000:])
        srv = os.path.join(d, "bad.srv.lyrdb")
        self.assertTrue(filecmp.cmp(srv, one, shallow=False), f"reports differ ({srv} vs {one})")

    def test_failed_run_is_an_error_and_the_next_runs(self):
        d = self.tmp.name
        missing = os.path.join(d, "no_such.gds")
        with self.assertRaises(tools.ToolError) as e:
            tools.klayout_drc(missing, CELL, os.path.join(d, "missing.lyrdb"), d)
        self.assertIn("no_such.gds", str(e.exception))
        junk = os.path.join(d, "junk.gds")
        with open(junk, "wb") as f:
            f.write(b"not a GDS file\n" * 10)
        with self.assertRaises(tools.ToolError) as e:
            tools.klayout_drc(junk, CELL, os.path.join(d, "junk.lyrdb"), d)
        self.assertIn("junk.gds", str(e.exception))
        self.assertEqual(tools.klayout_drc(built(CELL, f"{CELL}.gds"), CELL, os.path.join(d, "after.lyrdb"), d), {})


if __name__ == "__main__":
    unittest.main()
