"""The shared-case runner (umbrellapad.cases) can fail: a case folder it has no runner
for is an error, and a case whose README expects a verdict the check does not give is
reported as not as expected (the Verilog case, whose check needs no simulation; the gate
tolerance case; the Liberty function case on the sign-off's simulations)."""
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


class GateTols(unittest.TestCase):
    """The c-gate-tols runner: its verdict is the tests' own (a mutation that does not
    loosen the gate leaves them passing: not as the row expects), an unknown module is an
    error, and every test it names exists."""
    CASE = os.path.join(ROOT, "tests", "fixtures", "cases", "c-gate-tols")

    def run_rows(self, rows):
        with tempfile.TemporaryDirectory() as d:
            dst = os.path.join(d, "c-gate-tols")
            shutil.copytree(self.CASE, dst)
            p = os.path.join(dst, "README.md")
            os.chmod(p, 0o644)
            txt = open(p).read()
            keep = [ln for ln in txt.splitlines() if not ln.startswith("| `umbrellapad.")]
            with open(p, "w") as f:
                f.write("\n".join(keep + rows) + "\n")
            buf = io.StringIO()
            with contextlib.redirect_stdout(buf):
                rc = cases.main([d])
        return rc, buf.getvalue()

    def test_a_mutation_that_does_not_loosen_is_not_a_fail(self):
        rc, out = self.run_rows(["| `umbrellapad.vlogcheck.TOL = 0.02` | 2 % | fail |"])
        self.assertEqual(rc, 1, out)
        self.assertIn("umbrellapad.vlogcheck.TOL = 0.02: pass, expected fail", out)

    def test_unknown_module_is_an_error(self):
        rc, out = self.run_rows(["| `umbrellapad.nomodule.TOL = 0.5` | 10 % | fail |"])
        self.assertEqual(rc, 1, out)
        self.assertIn("no tests known to hold umbrellapad.nomodule", out)

    def test_unknown_constant_is_an_error(self):
        rc, out = self.run_rows(["| `umbrellapad.vlogcheck.NO_SUCH = 0.5` | 2 % | fail |"])
        self.assertEqual(rc, 1, out)
        self.assertIn("error (exit 2)", out)

    def test_every_named_test_exists(self):
        import unittest as ut
        for mod, ids in cases.GATE_TESTS.items():
            for t in ids:
                self.assertEqual(ut.defaultTestLoader.loadTestsFromName(t).countTestCases(), 1, t)


class LibCopies(unittest.TestCase):
    """The Liberty-copy runners (c-lib-swaps, c-lib-function): a README whose verdicts are
    exchanged (the unchanged copy said to fail on umb_drv_sf_x1's function, the negated one
    to pass) is reported as not as expected, on both rows (the simulations are the
    sign-off's, build/libcheck/sims)."""

    def test_exchanged_expectations_caught(self):
        src = os.path.join(ROOT, "tests", "fixtures", "cases", "c-lib-function")
        with tempfile.TemporaryDirectory() as d:
            dst = os.path.join(d, "c-lib-function")
            shutil.copytree(src, dst)
            p = os.path.join(dst, "README.md")
            os.chmod(p, 0o644)
            out = []
            for ln in open(p).read().splitlines():
                if ln.startswith("| tt_unchanged.lib"):
                    ln = "| tt_unchanged.lib | none | fail, naming umb_drv_sf_x1 and its function |"
                elif ln.startswith("| tt_sf_x1_function_negated.lib"):
                    ln = "| tt_sf_x1_function_negated.lib | negated | pass |"
                out.append(ln)
            with open(p, "w") as f:
                f.write("\n".join(out) + "\n")
            buf = io.StringIO()
            with contextlib.redirect_stdout(buf):
                rc = cases.main([d])
        log = buf.getvalue()
        self.assertEqual(rc, 1, log)
        self.assertIn("FAIL tt_sf_x1_function_negated.lib: ", log)
        self.assertIn("FAIL tt_unchanged.lib: passes on umb_drv_sf_x1 function", log)


if __name__ == "__main__":
    unittest.main()
