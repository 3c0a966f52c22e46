"""The figures list: rows are collected into reports/figures.md, rows not met are
printed, a registered group the run did not write fails, and a release is
refused while a row is not met."""
import io
import os
import shutil
import tempfile
import unittest
from contextlib import redirect_stdout

from util import ROOT  # noqa: F401 (sys.path)
from umbrellapad import figures


class FiguresList(unittest.TestCase):
    def setUp(self):
        self.tmp = tempfile.mkdtemp()
        self.saved = (figures.OUT, figures.REPORT, dict(figures.GROUPS), list(figures.MODULES), figures.FULL)
        figures.OUT = os.path.join(self.tmp, "figures")
        figures.FULL = os.path.join(self.tmp, "figures_full")
        figures.REPORT = os.path.join(self.tmp, "figures.md")
        figures.GROUPS.clear()
        figures.MODULES[:] = []

    def tearDown(self):
        figures.OUT, figures.REPORT, figures.FULL = self.saved[0], self.saved[1], self.saved[4]
        figures.GROUPS.clear()
        figures.GROUPS.update(self.saved[2])
        figures.MODULES[:] = self.saved[3]
        shutil.rmtree(self.tmp)

    def run_main(self, argv):
        buf = io.StringIO()
        with redirect_stdout(buf):
            rc = figures.main(argv)
        return rc, buf.getvalue()

    def test_long_sweep_rows_stay_listed(self):
        """a long sweep's committed rows are listed (marked) when the run did not
        write the group; the run's own rows win when it did"""
        figures.write("long", [dict(id="a", figure="bounce", target="<= 0.55", value="0.6", met=False)],
                      committed="make long")
        shutil.rmtree(figures.OUT)
        rc, out = self.run_main([])
        self.assertEqual(rc, 0)
        self.assertIn("NOT MET  [long] bounce: 0.6 (committed run of `make long`)", out)
        rc, out = self.run_main(["--release"])
        self.assertEqual(rc, 1)
        figures.write("long", [dict(id="a", figure="bounce", target="<= 0.55", value="0.5", met=True)])
        rc, out = self.run_main(["--release"])
        self.assertEqual(rc, 0, out)

    def test_unmet_rows_printed_and_release_refused(self):
        figures.register("g", "make g")
        figures.write("g", [dict(id="a", figure="a thing", target="<= 1", value="0.5", met=True),
                            dict(id="b", figure="another", target="<= 1", value="1.7", met=False, worst="x1 tt")])
        rc, out = self.run_main([])
        self.assertEqual(rc, 0)
        self.assertIn("NOT MET  [g] another: 1.7", out)
        self.assertNotIn("a thing", out)
        self.assertIn("another", open(figures.REPORT).read())
        rc, out = self.run_main(["--release"])
        self.assertEqual(rc, 1)
        self.assertIn("release refused", out)

    def test_missing_group_fails(self):
        figures.register("g", "make g")
        figures.register("h", "make h")
        figures.write("g", [dict(id="a", figure="a", target="x", value="y", met=True)])
        rc, out = self.run_main([])
        self.assertEqual(rc, 1)
        self.assertIn("MISSING  figures group 'h'", out)

    def test_bad_rows_refused(self):
        with self.assertRaises(ValueError):
            figures.write("g", [dict(id="a", figure="a", target="x", value="y")])
        with self.assertRaises(ValueError):
            figures.write("g", [dict(id="a", figure="a", target="x", value="y", met=True)] * 2)


if __name__ == "__main__":
    unittest.main()


class CommittedOutputs(unittest.TestCase):
    """The sign-off fails when it regenerates a committed report, Liberty file or
    view differently (signoff.snapshot / changed); the figures list's own `ci` row
    (the run's wall time) is not compared."""

    def test_a_changed_report_is_caught(self):
        import shutil
        import tempfile
        from umbrellapad import signoff
        tmp = tempfile.mkdtemp()
        try:
            os.makedirs(os.path.join(tmp, "reports"))
            fig = os.path.join(tmp, "reports", "figures.md")
            rep = os.path.join(tmp, "reports", "proof.md")
            with open(fig, "w") as f:
                f.write("# Figures list\nRows: 2; not met: 1.\n| ci | make test | <= 1800 s | 1900 s |  | **no** |\n"
                        "| proof | ratio | <= 0.55 | 0.60 |  | **no** |\n")
            with open(rep, "w") as f:
                f.write("proof\n")
            a = signoff.snapshot(tmp)
            with open(fig, "w") as f:       # only the run's own time moved
                f.write("# Figures list\nRows: 2; not met: 0.\n| ci | make test | <= 1800 s | 1700 s |  | yes |\n"
                        "| proof | ratio | <= 0.55 | 0.60 |  | **no** |\n")
            self.assertEqual(signoff.changed(a, signoff.snapshot(tmp)), [])
            with open(rep, "w") as f:       # a regenerated report differs
                f.write("proof, another number\n")
            with open(os.path.join(tmp, "reports", "new.md"), "w") as f:
                f.write("x\n")
            self.assertEqual(signoff.changed(a, signoff.snapshot(tmp)),
                             [os.path.join("reports", "new.md"), os.path.join("reports", "proof.md")])
            with open(fig, "a") as f:       # a figure row changed
                f.write("| ssn | bounce | <= 0.55 | 0.61 |  | **no** |\n")
            self.assertIn(os.path.join("reports", "figures.md"), signoff.changed(a, signoff.snapshot(tmp)))
        finally:
            shutil.rmtree(tmp)
