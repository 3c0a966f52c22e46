"""Receivers and pad clamps: the bench verdicts at five corners, the committed
reports equal the regenerated ones, and the Verilog models of the pull
receivers and the series-resistor stage agree with the extracted netlists."""
import json
import os
import re
import shutil
import subprocess
import tempfile
import unittest

from util import BUILD, ROOT
from umbrellapad import clamp, receiver, sim, slices


def bench(out_dir, tag, cell):
    p = os.path.join(out_dir, f"{tag}_{cell}.json")
    if not os.path.exists(p):
        raise AssertionError(f"{p} missing: run `make char` (and the check) first")
    with open(p) as f:
        return json.load(f)


def simulate(tc, tmp, cell, tb_text):
    """Compile a testbench with the cell's committed Verilog (iverilog -gspecify)
    and return what vvp printed."""
    tb = os.path.join(tmp, f"tb_{cell}.v")
    with open(tb, "w") as f:
        f.write(tb_text)
    exe = os.path.join(tmp, cell)
    r = subprocess.run(["iverilog", "-gspecify", "-o", exe, tb, os.path.join(ROOT, "cells", cell, f"{cell}.v")],
                       capture_output=True, text=True)
    tc.assertEqual(r.returncode, 0, r.stderr)
    return subprocess.run(["vvp", "-n", exe], capture_output=True, text=True).stdout


class Receivers(unittest.TestCase):
    def test_every_option_present(self):
        opts = {c: receiver.options(c) for c in receiver.names()}
        self.assertTrue(any(o["schmitt"] for o in opts.values()), "no Schmitt receiver")
        self.assertEqual({o["pull"] for o in opts.values()} >= {"up", "down", None}, True, opts)

    def test_verdicts_five_corners(self):
        for c in receiver.names():
            d = bench(receiver.OUT, "char", c)
            self.assertEqual(sorted(d), sorted(sim.CORNERS), c)
            for corner, m in d.items():
                ok, why = receiver.verdict(c, m)
                self.assertTrue(ok, f"{c} {corner}: {why}")

    def test_schmitt_hysteresis_and_plain_none(self):
        for c in receiver.names():
            for corner, m in bench(receiver.OUT, "char", c).items():
                if receiver.options(c)["schmitt"]:
                    self.assertGreater(m["hysteresis"], receiver.HYST_MIN, f"{c} {corner}")
                    self.assertGreater(m["vt_rise"], 0.5 * sim.VDD, f"{c} {corner}")
                    self.assertLess(m["vt_fall"], 0.5 * sim.VDD, f"{c} {corner}")
                else:
                    self.assertLess(abs(m["hysteresis"]), receiver.HYST_MAX_PLAIN, f"{c} {corner}")

    def test_verdict_can_fail(self):
        """The verdict rejects a Schmitt receiver without hysteresis and a pull
        that does not settle the pad (numbers of a plain receiver)."""
        m = bench(receiver.OUT, "char", "umb_rx")["tt"]
        self.assertFalse(receiver.verdict("umb_rx_st", m)[0])
        self.assertFalse(receiver.verdict("umb_rx_pu", m)[0])
        self.assertFalse(receiver.verdict("umb_rx_pd", m)[0])

    def test_report_equals_regenerated(self):
        p = os.path.join(ROOT, "reports", "receivers.md")
        with open(p) as f:
            committed = f.read()
        try:
            receiver.report(receiver.names())
            with open(p) as f:
                self.assertEqual(f.read(), committed, "reports/receivers.md differs from `make char`'s numbers")
        finally:
            with open(p, "w") as f:
                f.write(committed)

    def test_pull_verilog_vs_extracted(self):
        """An undriven PAD: the Verilog model's pullup / pulldown gives Y, and the
        extracted netlist's floating-pad run (tt, ss) gives the same level."""
        tmp = tempfile.mkdtemp()
        try:
            for c in receiver.names():
                pull = receiver.options(c)["pull"]
                if not pull:
                    continue
                out = simulate(self, tmp, c, f"`timescale 1ns/1ps\nmodule tb; wire p, y; {c} u (.PAD(p), .Y(y));\n"
                               "initial begin #5 $display(\"F %b\", y); $finish; end\nendmodule\n")
                v = re.findall(r"F (\w)", out)
                self.assertEqual(v, ["1" if pull == "up" else "0"], f"{c} Verilog: {out}")
                for corner in ("tt", "ss"):
                    m = bench(receiver.OUT, "post", c)[corner]
                    self.assertEqual("1" if m["yfloat"] > sim.VDD / 2 else "0", v[0], f"{c} {corner}")
        finally:
            shutil.rmtree(tmp)


class PadClamps(unittest.TestCase):
    def pads(self):
        return [c for c in slices.clamp_names() if clamp.kind(c) in ("padclamp", "sres")]

    def test_present(self):
        kinds = {c: slices.load(c)[2] for c in self.pads()}
        self.assertTrue(any(s.ggn_dev and s.kind == "padclamp" for s in kinds.values()), "no grounded-gate clamp")
        self.assertTrue(any(s.diode_dev for s in kinds.values()), "no diode clamp")
        self.assertTrue(any(s.res for s in kinds.values()), "no series-resistor stage")

    def test_verdicts_five_corners(self):
        for c in self.pads():
            d = bench(clamp.OUT, "char", c)
            want = set(sim.CORNERS) | (set(clamp.RES_CORNERS) if clamp.kind(c) == "sres" else set())
            self.assertEqual(set(d), want, c)
            for corner, m in d.items():
                ok, why = clamp.verdict(m, c)
                self.assertTrue(ok, f"{c} {corner}: {why}")

    def test_series_resistance_spread(self):
        """The kit's resistor corners move the series resistance: ll < typical < hh."""
        d = bench(clamp.OUT, "char", "umb_sres")
        self.assertLess(d["ll"]["r_series"], d["tt"]["r_series"])
        self.assertLess(d["tt"]["r_series"], d["hh"]["r_series"])

    def test_diode_clamp_both_sides(self):
        for corner, m in bench(clamp.OUT, "char", "umb_clamp_dio").items():
            self.assertLess(m["fast_vmax"], clamp.OVER - 0.2, corner)
            self.assertGreater(m["fast_vmin"], clamp.UNDER + 0.1, corner)

    def test_extracted_diodes_in_model_units(self):
        """LVS sees Magic's x1e12 / x1e6 units; the simulation netlist um^2 / um."""
        lvs = open(os.path.join(BUILD, "cells", "umb_clamp_dio", "umb_clamp_dio_lvs.spice")).read()
        rc = open(os.path.join(BUILD, "cells", "umb_clamp_dio", "rc", "umb_clamp_dio_rc.spice")).read()
        self.assertIn("area=4.48e+13", lvs)
        self.assertRegex(rc, r"diode_pw2nd_05v5 .*area=44\.8\b")
        self.assertRegex(rc, r"diode_pd2nw_05v5 .*area=91\b")

    def test_verdict_can_fail(self):
        """A diode clamp's numbers do not pass as a series stage, a grounded-gate
        clamp's do not pass as a diode clamp (no positive-side clamping)."""
        ggn = bench(clamp.OUT, "char", "umb_clamp_ggn")["tt"]
        self.assertFalse(clamp.verdict(ggn, "umb_clamp_dio")[0])
        self.assertFalse(clamp.verdict(ggn, "umb_sres")[0])

    def test_report_equals_regenerated(self):
        p = os.path.join(ROOT, "reports", "clamp.md")
        with open(p) as f:
            committed = f.read()
        try:
            clamp.report(slices.clamp_names())
            with open(p) as f:
                self.assertEqual(f.read(), committed, "reports/clamp.md differs from `make char`'s numbers")
        finally:
            with open(p, "w") as f:
                f.write(committed)

    def test_sres_verilog_passes_both_ways(self):
        tmp = tempfile.mkdtemp()
        try:
            out = simulate(self, tmp, "umb_sres",
                           "`timescale 1ns/1ps\nmodule tb; reg a = 0; wire p, q; assign p = a;\n"
                           "umb_sres u (.PAD(p), .PADI(q));\n"
                           "initial begin #1 $display(\"Q %b\", q); a = 1; #1 $display(\"Q %b\", q); $finish; end\n"
                           "endmodule\n")
            self.assertEqual(re.findall(r"Q (\w)", out), ["0", "1"], out)
        finally:
            shutil.rmtree(tmp)


if __name__ == "__main__":
    unittest.main()
