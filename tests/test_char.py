"""The characterization engine: a cell's numbers depend on that cell alone; the
step control agrees with a ten times finer step; a window that does not settle,
a measure that fails and an unknown corner are errors that name what failed,
and leave no half-written Liberty behind."""
import json
import re
import os
import shutil
import tempfile
import unittest
from concurrent.futures import ProcessPoolExecutor

from util import ROOT
from umbrellapad import InputError
from umbrellapad import corners as C
from umbrellapad.char import engine, liberty
from umbrellapad import flow
from umbrellapad.char.measure import MeasureError, off_by

# the quantities the step control and the reduced netlist are held to (measure.off_by)
STEP_QUANTITIES = ("tplh", "tphl", "trise", "tfall", "ipk_vdd_r", "ipk_vss_f", "ipk_vdd_f", "ipk_vss_r")
MERGE_QUANTITIES = ("tplh", "tphl", "trise", "tfall", "ipk_vdd_r", "ipk_vss_f")


def _raise_measure():
    from umbrellapad.char.measure import Ctx
    Ctx("umb_rx", C.TYPICAL.name, "en0_0_r").fail("v_start", "planted")


def _in_session(fn, *args):
    with ProcessPoolExecutor(1, max_tasks_per_child=1) as ex:
        return ex.submit(fn, *args).result()


def _accuracy(cell, corner_name, tags):
    """(production, fine) measures of vectors `tags`: the production measures are the
    characterization's (build/char); the fine run caps the step at a tenth of the
    smallest median step the production run took on its output edges."""
    from umbrellapad.char.ngspice import Session
    from umbrellapad.char.benches import timing
    from umbrellapad.char.measure import Ctx
    corner = C.get(corner_name)
    sess = Session.get()
    vecs = {v[0]: v for v in timing.vectors(cell)}
    done = engine.load(cell, corner_name)["timing"]
    sess.load(timing.circuit(cell, corner, "fet"), cell)
    out = []
    try:
        for tag in tags:
            _, tr, n, c = vecs[tag]
            # the production run is the characterization's, read back (a re-run of the
            # vector in its window gives the same numbers to the last bit)
            m = done[tag]
            ctx = Ctx(cell, corner_name, tag)
            f, ok2 = timing.run_vector(sess, corner, ctx, tr, n, c, m["W"],
                                       fine_tmax=min(m["step_r"], m["step_f"]) / 10)
            out.append((tag, m, f, ok2))
    finally:
        sess.unload()
    return out


def _reduced_vs_full(cell, corner_name, tags):
    """The timing bench on the simulation netlist (resistors below flow.R_MERGE
    merged) and on the full R+C netlist, same vectors and windows."""
    from umbrellapad.char.ngspice import Session
    from umbrellapad.char.benches import timing
    corner = C.get(corner_name)
    vecs = [v for v in timing.vectors(cell) if v[0] in tags]
    full = engine.rc_netlist(cell).replace("_rc.spice", "_rc_full.spice")
    roles, _ = timing.roles(cell)
    sess = Session.get()
    a = timing.run_all(sess, cell, corner, {}, vecs=vecs)
    b = timing.run_all(sess, cell, corner, {}, vecs=vecs, ref=(full, cell, roles))
    return a, b


def _short_window(cell, corner_name):
    """A vector forced into a window too short to settle: the bench must refuse it."""
    from umbrellapad.char.ngspice import Session
    from umbrellapad.char.benches import timing
    timing.MAX_TRIES = 1
    timing.W_MIN = 0.05e-9
    timing.w_estimate = lambda prev, tr, n, c: 0.05e-9
    try:
        timing.run_all(Session.get(), cell, C.get(corner_name), {}, vecs=[("lib0_5", 0.05e-9, 0, 0.3e-12)])
    except MeasureError as e:
        return str(e)
    return None


def _no_crossing(cell, corner_name):
    import numpy as np
    from umbrellapad.char.measure import Ctx, cross
    t = np.linspace(0, 1e-9, 11)
    try:
        cross(Ctx(cell, corner_name, "lib0_0"), "tplh", t, np.zeros_like(t), 0.9, "rise", 0.0)
    except MeasureError as e:
        return str(e)
    return None


class Independence(unittest.TestCase):
    def test_cell_results_do_not_depend_on_other_cells(self):
        """umb_rx characterized alone and after another cell in the same session:
        identical results, and identical Liberty text for the cell."""
        tmp = tempfile.mkdtemp()
        try:
            a, b = os.path.join(tmp, "alone"), os.path.join(tmp, "with")
            engine.characterize(["umb_rx"], [C.TYPICAL], out=a, jobs=1)
            engine.characterize(["umb_rx_st", "umb_rx"], [C.TYPICAL], out=b, jobs=1)
            ra = json.load(open(engine.result_path("umb_rx", C.TYPICAL.name, a)))
            rb = json.load(open(engine.result_path("umb_rx", C.TYPICAL.name, b)))
            self.assertEqual(ra, rb)
            # the cell's Liberty group from each run, and from the committed library
            # (characterized with every other cell of the library: adding and removing
            # cells leaves the cell's text byte-identical)
            texts = [cell_group(out) for out in (a, b)]
            with open(liberty.lib_path(C.TYPICAL)) as f:
                committed = re.search(r"^  cell \(umb_rx\) \{\n.*?^  \}\n", f.read(), re.M | re.S).group(0)
            self.assertEqual(texts[0], texts[1])
            self.assertEqual(texts[0], committed, "umb_rx characterized alone: Liberty text differs from the "
                             "committed library's (characterized with every cell)")
        finally:
            shutil.rmtree(tmp)


def cell_group(out, cell="umb_rx", corner=C.TYPICAL):
    """The Liberty text of one cell from the characterization results in `out`."""
    saved = liberty.load
    liberty.load = lambda c, k: engine.load(c, k, out)
    try:
        w = liberty.Writer(corner)
        liberty.cell_text(w, cell)
    finally:
        liberty.load = saved
    return "\n".join(w.L) + "\n"


class StepAccuracy(unittest.TestCase):
    """Lightest and heaviest loads of a pad driver and a receiver, typical and
    slow corner: delay within 1 %, transition and peak within 2 % of a run whose
    step is capped at a tenth of the step the production run took (measure.STEP_TOL)."""

    def check(self, cell, corner, tags):
        for tag, m, f, ok in _in_session(_accuracy, cell, corner.name, tags):
            self.assertTrue(ok, f"{cell} {corner.name} {tag}: did not settle")
            bad = off_by(m, f, STEP_QUANTITIES)         # measure.STEP_TOL: delay 1 %, transition and peak 2 %
            self.assertEqual(bad, [], "; ".join(
                f"{cell} {corner.name} {tag} {q}: {a:.5g} vs finer {b:.5g} ({rel:.2%}, tolerance {t:.1%}; "
                f"{m['npts']} vs {f['npts']} points)" for q, a, b, rel, t in bad))

    def test_pad_driver(self):
        for corner in (C.TYPICAL, C.SLOW):
            self.check("umb_drv_sym_x1", corner, ["lib0_0", "lib2_6"])

    def test_receiver(self):
        for corner in (C.TYPICAL, C.SLOW):
            self.check("umb_rx_st", corner, ["lib0_0", "lib3_5"])


class ReducedNetlist(unittest.TestCase):
    """Merging the extraction's sub-0.5-ohm resistors (flow.merge_small_r) moves
    delays by less than 0.5 % and transitions and peaks by less than 1 % (flow.R_MERGE_TOL)."""

    def test_merged_netlist_matches_full(self):
        for cell in ("umb_drv_sr_x4", "umb_rx_st"):
            tags = ["proof10", "lib0_0"]
            a, b = _in_session(_reduced_vs_full, cell, C.TYPICAL.name, tags)
            for tag in tags:
                bad = off_by(a[tag], b[tag], MERGE_QUANTITIES, flow.R_MERGE_TOL)
                self.assertEqual(bad, [], "; ".join(f"{cell} {tag} {q}: merged {x:.5g} vs full {y:.5g} "
                                                    f"({rel:.2%}, tolerance {t:.1%})" for q, x, y, rel, t in bad))


class Errors(unittest.TestCase):
    def test_unsettled_window_is_an_error(self):
        msg = _in_session(_short_window, "umb_rx", C.TYPICAL.name)
        self.assertIsNotNone(msg, "a window too short to settle was accepted")
        for word in ("umb_rx", C.TYPICAL.name, "lib0_5", "settle"):
            self.assertIn(word, msg)

    def test_failed_measure_is_an_error(self):
        msg = _no_crossing("umb_rx", C.TYPICAL.name)
        self.assertIsNotNone(msg)
        for word in ("umb_rx", C.TYPICAL.name, "lib0_0", "tplh", "never"):
            self.assertIn(word, msg)

    def test_measure_error_crosses_the_pool(self):
        """A measure failing in a worker reaches the parent whole (naming cell,
        corner and vector), not as a broken process pool."""
        with self.assertRaises(MeasureError) as e:
            _in_session(_raise_measure)
        self.assertEqual((e.exception.cell, e.exception.corner, e.exception.vector),
                         ("umb_rx", C.TYPICAL.name, "en0_0_r"))
        self.assertIn("v_start", str(e.exception))

    def test_unknown_corner(self):
        for bad in ("tt", "tt_027C_1v80", "xx_025C_1v80"):
            with self.assertRaises(InputError) as e:
                C.get(bad, "--corners", "corners")
            self.assertIn("corners", str(e.exception))
        self.assertEqual(engine.main(["--corners", "tt_027C_1v80", "umb_rx"]), 2)

    def test_no_half_written_liberty(self):
        """A cell without results: the writer stops and leaves no file."""
        tmp = tempfile.mkdtemp()
        try:
            out = os.path.join(tmp, "lib")
            real = engine.CHAR
            engine_load = liberty.load
            liberty.load = lambda cell, corner: engine.load(cell, corner, out=os.path.join(tmp, "nochar"))
            try:
                with self.assertRaises(Exception):
                    liberty.write(C.TYPICAL, ["umb_rx"], out_dir=out)
            finally:
                liberty.load = engine_load
            self.assertFalse(os.path.exists(out) and os.listdir(out), os.listdir(out) if os.path.exists(out) else "")
            self.assertEqual(real, engine.CHAR)
        finally:
            shutil.rmtree(tmp)


if __name__ == "__main__":
    unittest.main()
