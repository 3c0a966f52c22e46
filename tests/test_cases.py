"""The shared-case runner (umbrellapad.cases) can fail: a case folder it has no runner
for is an error, and a case whose README expects a verdict the check does not give is
reported as not as expected (the Verilog case, whose check needs no simulation)."""
import contextlib
import io
import os
import shutil
import tempfile
import unittest

from util import ROOT
from umbrellapad import cases

CASE = os.path.join(ROOT, "tests", "fixtures", "cases", "c-verilog-delays")


class Runner(unittest.TestCase):
    def run_dir(self, d):
        buf = io.StringIO()
        with contextlib.redirect_stdout(buf):
            rc = cases.main([d])
        return rc, buf.getvalue()

    def test_the_fixture_case_as_expected(self):
        with tempfile.TemporaryDirectory() as d:
            shutil.copytree(CASE, os.path.join(d, "c-verilog-delays"))
            rc, out = self.run_dir(d)
        self.assertEqual(rc, 0, out)

    def test_unknown_case_is_an_error(self):
        with tempfile.TemporaryDirectory() as d:
            os.makedirs(os.path.join(d, "c-unknown"))
            rc, out = self.run_dir(d)
        self.assertEqual(rc, 1, out)
        self.assertIn("no runner for case c-unknown", out)

    def test_wrong_expectation_is_caught(self):
        """The README's table says the swapped view passes: the runner must say the case is
        not as expected."""
        with tempfile.TemporaryDirectory() as d:
            dst = os.path.join(d, "c-verilog-delays")
            shutil.copytree(CASE, dst)
            p = os.path.join(dst, "README.md")
            os.chmod(p, 0o644)
            txt = open(p).read()
            row = [ln for ln in txt.splitlines() if ln.startswith("| umb_drv_sf_x1_swapped.v")][0]
            with open(p, "w") as f:
                f.write(txt.replace(row, row.rsplit("|", 2)[0] + "| pass |"))
            rc, out = self.run_dir(d)
        self.assertEqual(rc, 1, out)
        self.assertIn("umb_drv_sf_x1_swapped.v: fail, expected pass", out)


if __name__ == "__main__":
    unittest.main()
