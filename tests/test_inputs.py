"""Bad input: a clear error naming the file and the field, and no outputs left behind."""
import os
import shutil
import tempfile
import unittest

from util import case, ROOT
from umbrellapad import InputError
from umbrellapad.config import Rules, Template, Sizing
from umbrellapad import slices


class BadInput(unittest.TestCase):
    def setUp(self):
        self.tmp = tempfile.mkdtemp()
        self.out = os.path.join(self.tmp, "cell")

    def tearDown(self):
        shutil.rmtree(self.tmp)

    def gen_fails(self, field, fname, **kw):
        with self.assertRaises(InputError) as e:
            slices.generate("umb_drv_sym_x1", self.out, **kw)
        msg = str(e.exception)
        self.assertIn(field, msg)
        self.assertIn(fname, msg)
        self.assertEqual(os.listdir(self.tmp), [], "half-written output left behind")
        return msg

    def test_malformed_sizing(self):
        self.gen_fails("-", "sizing_malformed.toml", sizing_path=case("sizing_malformed.toml"))

    def test_x_outside_vocabulary(self):
        self.gen_fails("driver.x", "sizing_bad_x.toml", sizing_path=case("sizing_bad_x.toml"))

    def test_unknown_stage(self):
        self.gen_fails("driver.stages[1]", "sizing_bad_stage.toml", sizing_path=case("sizing_bad_stage.toml"))

    def test_below_minimum_geometry(self):
        self.gen_fails("driver.stages[0]", "sizing_below_min.toml", sizing_path=case("sizing_below_min.toml"))

    def test_template_too_narrow(self):
        r = Rules()
        t = Template(case("template_narrow.toml"), rules=r)
        with self.assertRaises(InputError) as e:
            slices.generate("umb_drv_sym_x4", self.out, rules=r, tpl=t)
        msg = str(e.exception)
        self.assertIn("infeasible", msg)
        self.assertIn("slice.width", msg)
        self.assertIn("x_s + w_s <= slice width", msg)
        self.assertEqual(os.listdir(self.tmp), [])

    def test_cdl_missing_pin(self):
        msg = self.gen_fails(".SUBCKT umb_drv_sym_x1", "missing_pin.cdl", cdl_path=case("missing_pin.cdl"))
        self.assertIn("PAD", msg)

    def cell_fails(self, cell, field, fname, words=()):
        with self.assertRaises(InputError) as e:
            slices.generate(cell, self.out, sizing_path=case(fname))
        msg = str(e.exception)
        self.assertIn(field, msg)
        self.assertIn(fname, msg)
        for w in words:
            self.assertIn(w, msg)
        self.assertEqual(os.listdir(self.tmp), [], "half-written output left behind")

    def test_clamp_taller_than_the_row(self):
        self.cell_fails("umb_clamp_dio", "padclamp.dn", "clamp_too_tall.toml", ("rows.nrow_height",))

    def test_clamp_wider_than_the_slice(self):
        self.cell_fails("umb_clamp_ggn", "slice.width", "clamp_ggn_too_wide.toml", ("infeasible",))

    def test_series_resistor_too_long(self):
        self.cell_fails("umb_sres", "sres.res", "sres_too_long.toml", ("poly.9",))

    def test_receiver_unknown_pull(self):
        self.cell_fails("umb_rx_pu", "pull.direction", "rx_bad_pull.toml")

    def test_hysteresis_long_l_on_wide_device(self):
        self.cell_fails("umb_rx_st", "hysteresis.n", "rx_bad_hysteresis.toml", ("W is already minimal",))

    # the 3.3 V slices
    def test_level_shifter_needs_thick_oxide(self):
        self.cell_fails("umb_hv_drv_sym_x1", "driver.flavour", "hv_ls_core_flavour.toml")

    def test_level_shifter_long_l_on_wide_pullup(self):
        self.cell_fails("umb_hv_drv_sym_x1", "levelshift.p", "hv_ls_long_l_wide.toml", ("W is already minimal",))

    def test_enable_latch_only_on_a_tristate(self):
        self.cell_fails("umb_hv_drv_sym_x1", "levelshift.en_p", "hv_ls_enable_on_tapered.toml",
                        ("only a tri-state driver",))

    def test_stage_flavour_matches_its_region(self):
        self.cell_fails("umb_hv_rx", "driver.stages[1]", "hv_rx_wrong_region.toml", ("region rx",))

    def test_failed_generation_keeps_previous_output(self):
        os.makedirs(self.out)
        open(os.path.join(self.out, "keep"), "w").write("old")
        with self.assertRaises(InputError):
            slices.generate("umb_drv_sym_x1", self.out, sizing_path=case("sizing_bad_x.toml"))
        self.assertEqual(os.listdir(self.out), ["keep"])
        self.assertEqual(sorted(os.listdir(self.tmp)), ["cell"])


if __name__ == "__main__":
    unittest.main()


class WrongKit(unittest.TestCase):
    """A kit name the library is not built for: one line naming PDK and the value,
    a non-zero exit, no traceback, nothing written under build/ (the name used is
    made up: `nokit` is no kit anywhere)."""

    def run_build(self, **env):
        """`python -m umbrellapad.flow build` in a copy of the package (the sources and
        the rule tables: other tests write under this checkout's build/ meanwhile)."""
        import subprocess
        import sys
        with tempfile.TemporaryDirectory() as d:
            for sub in ("umbrellapad", "rules", "templates"):
                shutil.copytree(os.path.join(ROOT, sub), os.path.join(d, sub),
                                ignore=shutil.ignore_patterns("__pycache__"))
            p = subprocess.run([sys.executable, "-m", "umbrellapad.flow", "build"], cwd=d, capture_output=True,
                               text=True, env=dict(os.environ, PYTHONDONTWRITEBYTECODE="1", **env), timeout=60)
            self.assertFalse(os.path.exists(os.path.join(d, "build")), "the refused build wrote build/")
            return p

    def test_nokit_build_refused_in_one_line(self):
        p = self.run_build(PDK="nokit")
        self.assertNotEqual(p.returncode, 0)
        self.assertNotIn("Traceback", p.stderr + p.stdout)
        lines = [ln for ln in (p.stderr + p.stdout).splitlines() if ln.strip()]
        self.assertEqual(len(lines), 1, lines)
        self.assertIn("PDK=nokit", lines[0])

    def test_missing_kit_root_refused(self):
        p = self.run_build(PDK_ROOT=os.path.join(tempfile.gettempdir(), "nokit-root-absent"))
        self.assertNotEqual(p.returncode, 0)
        self.assertNotIn("Traceback", p.stderr)
        self.assertIn("PDK_ROOT=", p.stderr)

    def test_kit_without_rule_table(self):
        """A folder called nokit that looks like a kit: the library has no rule table for it."""
        from umbrellapad import kit_error
        with tempfile.TemporaryDirectory() as d:
            self.assertIn("no kit of that name", kit_error(dict(PDK_ROOT=d, PDK="nokit")))
            os.makedirs(os.path.join(d, "nokit", "libs.tech"))
            e = kit_error(dict(PDK_ROOT=d, PDK="nokit"))
            self.assertIn("PDK=nokit", e)
            self.assertIn("rules/nokit.toml", e)

    def test_the_kit_in_use_passes(self):
        from umbrellapad import kit_error
        self.assertIsNone(kit_error())
