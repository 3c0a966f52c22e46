"""Receivers and pad clamps: the bench verdicts at every Liberty corner, the
committed reports equal the regenerated ones, and the Verilog models of the
pull receivers and the series-resistor stage agree with the extracted netlists."""
import json
import os
import re
import shutil
import subprocess
import tempfile
import unittest

from util import BUILD, ROOT
from umbrellapad import slices
from umbrellapad import corners as C
from umbrellapad.char.engine import load
from umbrellapad.char.benches import clamp, receiver


def bench(name, cell):
    """{corner: measures} of one bench of a cell at every Liberty corner."""
    return {k.name: load(cell, k.name)[name] for k in C.ALL}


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

    def test_verdicts_every_corner(self):
        for c in receiver.names():
            d = bench("receiver", c)
            for corner, m in d.items():
                ok, why = receiver.verdict(c, m)
                self.assertTrue(ok, f"{c} {corner}: {why}")

    def test_schmitt_hysteresis_and_plain_none(self):
        for c in receiver.names():
            for corner, m in bench("receiver", c).items():
                schmitt = receiver.options(c)["schmitt"]
                self.assertTrue(receiver.hysteresis_ok(m["hysteresis"], m["vdd"], schmitt),
                                f"{c} {corner}: hysteresis {m['hysteresis'] * 1e3:.1f} mV")
                if schmitt:
                    self.assertTrue(receiver.straddles_mid(m["vt_rise"], m["vt_fall"], m["vdd"]),
                                    f"{c} {corner}: thresholds {m['vt_rise']:.3f} / {m['vt_fall']:.3f} V")

    def test_verdict_can_fail(self):
        """The verdict rejects a Schmitt receiver without hysteresis and a pull
        that does not settle the pad (numbers of a plain receiver)."""
        m = bench("receiver", "umb_rx")[C.TYPICAL.name]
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
                for corner in (C.TYPICAL, C.SLOW):
                    m = load(c, corner.name)["receiver"]
                    self.assertEqual("1" if m["yfloat"] > corner.vdd / 2 else "0", v[0], f"{c} {corner.name}")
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

    def test_verdicts_every_corner(self):
        for c in self.pads():
            for corner, m in bench("padclamp", c).items():
                ok, why = clamp.verdict(c, m)
                self.assertTrue(ok, f"{c} {corner}: {why}")

    def test_series_resistance_spread(self):
        """The kit's resistor sets move the series resistance: low < typical < high."""
        m = bench("padclamp", "umb_sres")[C.TYPICAL.name]
        self.assertLess(m["r_series_low"], m["r_series"])
        self.assertLess(m["r_series"], m["r_series_high"])

    def test_diode_clamp_both_sides(self):
        for corner, m in bench("padclamp", "umb_clamp_dio").items():
            self.assertTrue(clamp.holds_step(m), f"{corner}: PAD {m['fast_vmin']:.3f} .. {m['fast_vmax']:.3f} V")

    def test_pad_capacitance_measured(self):
        for c in self.pads():
            for corner, m in bench("padclamp", c).items():
                self.assertTrue(0.1e-15 < m["c_pad"] < 10e-12, f"{c} {corner}: C(PAD) {m['c_pad']}")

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
        ggn = bench("padclamp", "umb_clamp_ggn")[C.TYPICAL.name]
        self.assertFalse(clamp.verdict("umb_clamp_dio", ggn)[0])
        self.assertFalse(clamp.verdict("umb_sres", ggn)[0])

    def test_report_equals_regenerated(self):
        p = os.path.join(ROOT, "reports", "clamp.md")
        with open(p) as f:
            committed = f.read()
        try:
            clamp.report(slices.clamp_names(), hv=slices.hv_clamp_names())   # as `make char` writes it
            with open(p) as f:
                self.assertEqual(f.read(), committed, "reports/clamp.md differs from `make char`'s numbers")
        finally:
            with open(p, "w") as f:
                f.write(committed)

    def test_sres_verilog_follows_pad(self):
        """PADI follows PAD (PAD -> PADI, the direction the Liberty times)."""
        tmp = tempfile.mkdtemp()
        try:
            out = simulate(self, tmp, "umb_sres",
                           "`timescale 1ns/1ps\nmodule tb; reg a = 0; wire q;\n"
                           "umb_sres u (.PAD(a), .PADI(q));\n"
                           "initial begin #1 $display(\"Q %b\", q); a = 1; #1 $display(\"Q %b\", q); $finish; end\n"
                           "endmodule\n")
            self.assertEqual(re.findall(r"Q (\w)", out), ["0", "1"], out)
        finally:
            shutil.rmtree(tmp)


if __name__ == "__main__":
    unittest.main()
