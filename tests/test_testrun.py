"""The unit-test runner (umbrellapad.testrun, what `make test` runs) reports a
module as a failure when it skips a test (a skip decorator, skipTest, a SkipTest
raised in setUpClass or at import), counts an expected failure, or runs no test;
a module whose tests all pass is ok.  The modules are throwaway files written
into a temporary folder and run through the runner exactly as tests/ is run."""
import contextlib
import io
import os
import tempfile
import unittest

from util import case
from umbrellapad import testrun

def _modules():
    """{module: source} of the throwaway modules (tests/cases/testrun_modules.txt)."""
    with open(case("testrun_modules.txt")) as f:
        lines = f.read().splitlines()
    parts, name = {}, None
    for ln in lines:
        if ln.startswith("### "):
            name = ln[4:].strip()
            parts[name] = []
        elif name is not None:
            parts[name].append(ln)
    # the skip forms the damaged modules use, bound here (see the case file's head)
    head = "\n".join(parts.pop("HEAD") + ["SKIP = unittest.skip", "SKIP_NOW = unittest.TestCase.skipTest"]) + "\n\n\n"
    return {m: head + "\n".join(b) + ("\n" if b else "") for m, b in parts.items()}


MODULES = _modules()


class Runner(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.tmp = tempfile.TemporaryDirectory()
        for m, body in MODULES.items():
            with open(os.path.join(cls.tmp.name, m + ".py"), "w") as f:
                f.write(body)

    @classmethod
    def tearDownClass(cls):
        cls.tmp.cleanup()

    def run_one(self, mod):
        m, rc, out, _ = testrun.run_module(mod, self.tmp.name)
        self.assertEqual(m, mod)
        return rc, out

    def test_passing_module_is_ok(self):
        rc, out = self.run_one("test_tmp_pass")
        self.assertEqual(rc, 0, out)
        self.assertIn("[runner] ran 1, skipped 0, expected failures 0", out)

    def test_skipped_test_fails_the_module(self):
        for mod in ("test_tmp_skip_decorator", "test_tmp_skip_call", "test_tmp_skip_class", "test_tmp_skip_import"):
            with self.subTest(mod=mod):
                rc, out = self.run_one(mod)
                self.assertNotEqual(rc, 0, f"{mod} skips a test and was reported ok:\n{out}")

    def test_expected_failure_fails_the_module(self):
        rc, out = self.run_one("test_tmp_expected_failure")
        self.assertNotEqual(rc, 0, out)

    def test_module_without_tests_fails(self):
        for mod in ("test_tmp_no_test", "test_tmp_empty"):
            with self.subTest(mod=mod):
                rc, out = self.run_one(mod)
                self.assertNotEqual(rc, 0, f"{mod} runs no test and was reported ok:\n{out}")
                self.assertIn("Ran 0 tests", out)

    def test_failing_module_fails(self):
        rc, out = self.run_one("test_tmp_fail")
        self.assertNotEqual(rc, 0, out)

    def test_whole_run_fails_and_names_the_modules(self):
        # the runner's main over the folder, as `make test` calls it over tests/
        buf = io.StringIO()
        with contextlib.redirect_stdout(buf):
            rc = testrun.main(["-j", "2", "--dir", self.tmp.name])
        out = buf.getvalue()
        self.assertEqual(rc, 1, out)
        failed = out.rsplit("FAILED (modules: ", 1)[-1].split(")")[0].split(", ")
        self.assertEqual(sorted(failed), sorted(m for m in MODULES if m != "test_tmp_pass"), out)
        # a run of the passing module alone is ok
        with contextlib.redirect_stdout(io.StringIO()):
            self.assertEqual(testrun.main(["--dir", self.tmp.name, "test_tmp_pass"]), 0)


if __name__ == "__main__":
    unittest.main()
