"""Local mismatch (umbrellapad.mismatch): the kit's MC_MM_SWITCH really draws
per-instance values (spread > 0 with 1, none with 0) and `setseed` makes a
chunk repeatable.  One cell, a few samples, the characterization's engine."""
import unittest
from concurrent.futures import ProcessPoolExecutor

from util import built
from umbrellapad import mismatch
from umbrellapad import corners as C

CELL = "umb_drv_sym_x1"
N = 4


class Mismatch(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        built(CELL, "rc", f"{CELL}_rc.spice")
        cls.ex = ProcessPoolExecutor(1)

    @classmethod
    def tearDownClass(cls):
        cls.ex.shutdown()

    def session(self, tag, mm, seed=7):
        _, samples, _ = self.ex.submit(mismatch.run_session, (tag, CELL, C.TYPICAL.name, N, seed, mm)).result()
        self.assertEqual(len(samples), N)
        for s in samples:
            self.assertTrue(s["tplh"] > 0 and s["tphl"] > 0, s)
        return samples

    def test_mismatch_on_spreads_and_repeats(self):
        a = self.session("on_a", 1)
        tplh = [s["tplh"] for s in a]
        self.assertGreater(len(set(tplh)), 1, f"no spread with MC_MM_SWITCH=1: {tplh}")
        self.assertGreater(max(tplh) - min(tplh), 1e-12, tplh)   # > 1 ps
        b = self.session("on_b", 1)
        self.assertEqual(a, b, "same seed, different numbers")
        c = self.session("on_c", 1, seed=8)
        self.assertNotEqual(a, c, "another seed, same numbers")

    def test_mismatch_off_has_no_spread(self):
        a = self.session("off", 0)
        for s in a[1:]:
            self.assertEqual(s, a[0], "spread with MC_MM_SWITCH=0")


class CommittedSamples(unittest.TestCase):
    """The sign-off re-runs the first samples of the committed full run
    (mismatch.run_ci); its comparison catches a changed sample, a missing chunk and
    a missing file, and the committed file holds every cell of both families."""

    def test_compare_catches_a_change(self):
        import json
        import os
        import tempfile
        from umbrellapad import hvmismatch
        for path in (mismatch.SAMPLES_JSON, hvmismatch.SAMPLES_JSON):
            with open(path) as f:
                ref = json.load(f)["samples"]
            self.assertTrue(ref, path)
            self.assertEqual(mismatch.compare_samples(path, ref), [])
            tag = sorted(ref)[0]
            bad = {tag: [dict(s) for s in ref[tag]]}
            bad[tag][0]["tplh"] *= 1.0 + 1e-4
            self.assertTrue(any("sample 0 tplh" in b for b in mismatch.compare_samples(path, bad)))
            self.assertTrue(mismatch.compare_samples(path, {"nosuch_c0": ref[tag]}))
        self.assertTrue(mismatch.compare_samples(os.path.join(tempfile.mkdtemp(), "none.json"), {}))

    def test_committed_run_covers_every_driver(self):
        import json
        plan, _ = mismatch.sessions([C.TYPICAL], mismatch.SAMPLES)
        with open(mismatch.SAMPLES_JSON) as f:
            ref = json.load(f)["samples"]
        for tag, *_ in plan:
            if tag.endswith("_c0"):
                self.assertIn(tag, ref)
                self.assertEqual(len(ref[tag]), mismatch.CI_SAMPLES, tag)


if __name__ == "__main__":
    unittest.main()
