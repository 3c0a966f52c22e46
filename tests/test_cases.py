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

from util import ROOT, built
from umbrellapad import cases, damage

CASE = os.path.join(ROOT, "tests", "fixtures", "cases", "c-verilog-delays")
LVS = os.path.join(ROOT, "tests", "fixtures", "cases", "c-lvs-only")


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


class LvsOnly(unittest.TestCase):
    """The LVS-only case: each CDL copy in place of the slice's hand CDL through the
    slice's LVS (netgen and port order) and that of every pad cell instantiating it
    (needs the sign-off's extraction of the slices and the pad cells' GDS)."""

    def run_case(self, d):
        for c in ("umb_drv_sf_x1", "umb_drv_sym_x1"):
            built(c, f"{c}_lvs.spice")
            built(f"umb_io_{c[4:]}", f"umb_io_{c[4:]}.gds")
        buf = io.StringIO()
        with contextlib.redirect_stdout(buf):
            rc = cases.main([d])
        return rc, buf.getvalue()

    def copy(self, d, readme=None):
        dst = os.path.join(d, "c-lvs-only")
        shutil.copytree(LVS, dst)
        if readme:
            p = os.path.join(dst, "README.md")
            os.chmod(p, 0o644)
            txt = open(p).read()
            for a, b in readme:
                self.assertIn(a, txt)
                txt = txt.replace(a, b)
            with open(p, "w") as f:
                f.write(txt)
        return dst

    def test_the_fixture_case_as_expected(self):
        with tempfile.TemporaryDirectory() as d:
            self.copy(d)
            rc, out = self.run_case(d)
        self.assertEqual(rc, 0, out)
        # every copy through the slice's LVS and the pad cell's
        for f in ("unchanged", "w_past", "w_inside", "ports_swapped"):
            self.assertIn(f"umb_drv_sf_x1_{f}.cdl (umb_drv_sf_x1,", out)
        self.assertEqual(out.count("umb_io_drv_sf_x1: pad cell LVS"), 4, out)
        self.assertIn("ports NOT as declared", out)

    def test_wrong_expectations_are_caught(self):
        """The README says the swapped ports pass, and the W copy fails on L: both not as expected."""
        with tempfile.TemporaryDirectory() as d:
            self.copy(d, [("(two ports swapped in the subcircuit line) | fail |",
                           "(two ports swapped in the subcircuit line) | pass |"),
                          ("fail (property error on W)", "fail (property error on L)")])
            rc, out = self.run_case(d)
        self.assertEqual(rc, 1, out)
        self.assertIn("umb_drv_sf_x1_ports_swapped.cdl: fail, expected pass", out)
        self.assertIn("umb_drv_sf_x1_w_past.cdl: the slice's LVS found no property error on L (found: w)", out)

    def test_the_slice_is_named_by_the_copies(self):
        """Copies of another slice's CDL: the runner checks that slice and its pad cell."""
        src = os.path.join(ROOT, "cells", "umb_drv_sym_x1", "umb_drv_sym_x1.cdl")
        with tempfile.TemporaryDirectory() as d:
            dst = os.path.join(d, "c-lvs-only")
            os.makedirs(dst)
            shutil.copyfile(src, os.path.join(dst, "sym_unchanged.cdl"))
            damage.swap_cdl_ports(src, os.path.join(dst, "sym_swapped.cdl"), "umb_drv_sym_x1", 1, 2)
            with open(os.path.join(dst, "README.md"), "w") as f:
                f.write("| file | damage | verdict |\n|---|---|---|\n| sym_unchanged.cdl | none | pass |\n"
                        "| sym_swapped.cdl | PAD and VDD swapped | fail |\n")
            rc, out = self.run_case(d)
        self.assertEqual(rc, 0, out)
        self.assertIn("sym_swapped.cdl (umb_drv_sym_x1,", out)
        self.assertIn("umb_io_drv_sym_x1: pad cell LVS (reference from the CDL copy): MISMATCH", out)
        self.assertNotIn("umb_drv_sf_x1", out)


if __name__ == "__main__":
    unittest.main()
