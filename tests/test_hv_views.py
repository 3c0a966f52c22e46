"""Views of the 3.3 V slices: Liberty per 3.3 V corner (committed == regenerated
from the characterization, every 3.3 V slice, four pg_pins with their
voltage_map, sane tables, a damaged table caught, OpenSTA and Yosys read every
file, OpenSTA times a driver and the receiver), Verilog (committed ==
regenerated, function and specify delay in iverilog); the 3.3 V benches' step
control against a ten times finer step.

Cost: a few seconds (the characterization itself runs in the sign-off's
characterization stage, every 3.3 V corner)."""
import filecmp
import os
import re
import shutil
import subprocess
import tempfile
import unittest

from util import ROOT
from umbrellapad import slices, verilog
from umbrellapad import corners as C
from umbrellapad.char import liberty_hv, sanity
from umbrellapad.char.benches import hv
from umbrellapad.char.engine import load
from umbrellapad.char.measure import off_by
from test_views import run_sta

LIBS = [liberty_hv.lib_path(c) for c in C.HV]
TT = liberty_hv.lib_path(C.HV_TYPICAL)


class Regenerated(unittest.TestCase):
    def test_liberty_equals_regenerated(self):
        tmp = tempfile.mkdtemp()
        try:
            for corner in C.HV:
                p = liberty_hv.write(corner, out_dir=tmp)
                ref = liberty_hv.lib_path(corner)
                self.assertTrue(os.path.exists(ref), f"{ref} missing")
                self.assertTrue(filecmp.cmp(p, ref, shallow=False), f"{ref} differs from the regenerated Liberty")
        finally:
            shutil.rmtree(tmp)

    def test_one_file_per_3v3_corner(self):
        got = sorted(f for f in os.listdir(os.path.join(ROOT, "lib")) if f.startswith("umbrellapad_hv__"))
        self.assertEqual(got, sorted(os.path.basename(p) for p in LIBS))
        for c, p in zip(C.HV, LIBS):
            txt = open(p).read()
            self.assertIn(f"operating_conditions ({c.name})", txt)
            for net, v in (("VCCD", c.vdd), ("VDDIO", c.vddio), ("VSSIO", 0.0), ("VSSD", 0.0)):
                self.assertIn(f"voltage_map ({net}, {v:.2f});", txt)

    def test_every_3v3_slice_in_every_file(self):
        """every 3.3 V slice and every 3.3 V pad cell"""
        from umbrellapad import iocells
        want = set(slices.hv_names()) | set(iocells.hv_names())
        for p in LIBS:
            txt = open(p).read()
            self.assertEqual(set(re.findall(r"^  cell \((\w+)\)", txt, re.M)), want, p)
            self.assertEqual(txt.count("pg_pin (VDDIO)"), len(want), p)

    def test_pins_on_their_own_supply(self):
        txt = open(TT).read()
        drv = txt[txt.index("cell (umb_hv_drv_sym_x1)"):]
        self.assertRegex(drv, r"pin \(A\) \{[^}]*related_power_pin : VCCD;")
        self.assertRegex(drv, r"pin \(PAD\) \{[^}]*related_power_pin : VDDIO;")
        rx = txt[txt.index("cell (umb_hv_rx)"):]
        self.assertRegex(rx, r"pin \(PAD\) \{[^}]*related_power_pin : VDDIO;")
        self.assertRegex(rx, r"pin \(Y\) \{[^}]*related_power_pin : VCCD;")

    def test_tristate_pins(self):
        """The 3.3 V tri-state driver: OE on VCCD, PAD three-state on !OE with
        enable and disable arcs from OE."""
        txt = open(TT).read()
        c = txt[txt.index("cell (umb_hv_drv_tsf_x1)"):]
        c = c[:c.index("\n  cell (")] if "\n  cell (" in c else c
        self.assertRegex(c, r"pin \(OE\) \{[^}]*related_power_pin : VCCD;")
        self.assertIn('three_state : "!OE";', c)
        for tt in ("three_state_enable", "three_state_disable"):
            self.assertIn(f"timing_type : {tt};", c)

    def test_driver_grid_reaches_25pF(self):
        self.assertGreaterEqual(max(hv.GRIDS["tapered"]["c"]), 25e-12)
        self.assertIn('index_2 ("0.005, 0.05, 0.3, 1, 3, 10, 25")', open(TT).read())

    def test_verilog_equals_regenerated(self):
        for c in slices.hv_names():
            with open(os.path.join(ROOT, "cells", c, f"{c}.v")) as f:
                self.assertEqual(f.read(), verilog.hv_text(c), c)


class Sanity(unittest.TestCase):
    def test_every_table_sane(self):
        errs = [e for p in LIBS for e in sanity.check(p)]
        self.assertEqual(errs, [], "\n".join(errs[:20]))

    def test_damaged_table_caught(self):
        tmp = tempfile.mkdtemp()
        try:
            txt = open(TT).read()
            m = re.search(r"cell_rise \(umb_hv_pad_delay\) \{\s*values \(\"([^\"]+)\"", txt)
            vals = m.group(1).split(", ")
            bad = [vals[0], str(float(vals[0]) / 3)] + vals[2:]
            p = os.path.join(tmp, "damaged.lib")
            with open(p, "w") as f:
                f.write(txt[:m.start(1)] + ", ".join(bad) + txt[m.end(1):])
            errs = sanity.check(p)
            self.assertTrue(any("decreases with load" in e for e in errs), errs[:3])
        finally:
            shutil.rmtree(tmp)


class Tools(unittest.TestCase):
    def test_opensta_reads_every_liberty(self):
        insts = "\n".join(f"  {c} u{k} ();" for k, c in enumerate(slices.hv_names()))
        for lib in LIBS:
            rc, out = run_sta([lib], f"module top();\n{insts}\nendmodule\n", "report_checks\n")
            self.assertEqual(rc, 0, out)
            self.assertNotRegex(out, r"(?i)error|warning|black box", f"{lib}: {out}")

    def test_opensta_times_driver_and_receiver(self):
        """A -> PAD of the symmetric driver at 10 pF and PAD -> Y of the receiver: the
        reported delay is the table's (the proof vector's 100 ps input is between the
        grid's 50 and 300 ps; compare against the Liberty's own interpolation)."""
        rc, out = run_sta([TT], "module top(input a, output p, input q, output y);\n"
                          "  umb_hv_drv_sym_x1 u0 (.A(a), .PAD(p));\n  umb_hv_rx u1 (.PAD(q), .Y(y));\nendmodule\n",
                          "create_clock -name vclk -period 100\nset_input_delay 0 -clock vclk [get_ports {a q}]\n"
                          "set_output_delay 0 -clock vclk [get_ports {p y}]\nset_input_transition 0.1 [all_inputs]\n"
                          "set_load 10 [get_ports p]\nset_load 0.05 [get_ports y]\n"
                          "report_checks -from [get_ports a] -path_delay max -format full -digits 4\n"
                          "report_checks -from [get_ports q] -path_delay max -format full -digits 4\n")
        self.assertEqual(rc, 0, out)
        self.assertNotRegex(out, r"(?i)error|warning", out)
        got = [float(x) for x in re.findall(r"^\s*[0-9.]+\s+([0-9.]+)\s+[\^v]\s+[py] \(out\)", out, re.M)]
        self.assertEqual(len(got), 2, out)
        m = load("umb_hv_drv_sym_x1", C.HV_TYPICAL.name)["hv_timing"]["proof10pF"]
        self.assertAlmostEqual(got[0], max(m["tplh"], m["tphl"]) * 1e9, delta=0.05 * got[0], msg=out)
        self.assertGreater(got[1], 0)

    def test_yosys_reads_every_liberty(self):
        for lib in LIBS:
            p = subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {lib}"], capture_output=True, text=True,
                               timeout=120)
            self.assertEqual(p.returncode, 0, p.stdout + p.stderr)
            self.assertNotRegex(p.stdout + p.stderr, r"(?i)error|warning", lib)


class VerilogFunction(unittest.TestCase):
    def test_follows_with_specify_delay(self):
        tmp = tempfile.mkdtemp()
        try:
            for c in slices.hv_driver_names():
                sz = slices.load(c)[2]
                ip, op = sz.pins["in"], sz.pins["out"]
                tri = sz.kind == "tristate"
                en = f", .{sz.pins['en']}(e)" if tri else ""
                # a tri-state driver: enabled first, then disabled (Z) at the end
                z = '  #50 e = 0; #50 $display("SZ %b", y);\n' if tri else ""
                tb = os.path.join(tmp, f"tb_{c}.v")
                with open(tb, "w") as f:
                    f.write(f"""`timescale 1ns/1ps
module tb; reg a = 0; reg e = 1; wire y; {c} u (.{ip}(a){en}, .{op}(y));
initial begin
  #50 $display("S0 %b", y); a = 1; #50 $display("S1 %b", y); a = 0; #50 $display("S2 %b", y);
  a = 1; #0.01 $display("EARLY %b", y);
{z}  $finish;
end
endmodule
""")
                exe = os.path.join(tmp, c)
                p = subprocess.run(["iverilog", "-gspecify", "-o", exe, tb, os.path.join(ROOT, "cells", c, f"{c}.v")],
                                   capture_output=True, text=True)
                self.assertEqual(p.returncode, 0, p.stderr)
                out = subprocess.run(["vvp", "-n", exe], capture_output=True, text=True).stdout
                self.assertEqual(re.findall(r"S\d (\w)", out), ["0", "1", "0"], f"{c}: {out}")
                self.assertIn("EARLY 0", out, f"{c}: specify delay not applied")
                if tri:
                    self.assertIn("SZ z", out, f"{c}: not high impedance with OE = 0")
        finally:
            shutil.rmtree(tmp)



def _hv_accuracy(cell, corner_name, tags):
    """(production, fine) measures of vectors `tags`: the production measures are
    the characterization's (build/char); the fine run caps the step at a tenth of
    the smallest median step the production run took on its edges."""
    from umbrellapad.char.ngspice import Session
    from umbrellapad.char.measure import Ctx
    corner = C.get(corner_name)
    sess = Session.get()
    vecs = {v[0]: v for v in hv.vectors(cell)}
    done = load(cell, corner_name)["hv_timing"]
    sess.load(hv.circuit(cell, corner), cell)
    out = []
    try:
        for tag in tags:
            _, tr, n, c = vecs[tag]
            # the production run is the characterization's, read back (a re-run of the
            # vector in its window gives the same numbers to the last bit)
            m = done[tag]
            ctx = Ctx(cell, corner_name, tag)
            f, ok2 = hv.run_vector(sess, cell, corner, ctx, tr, n, c, m["W"],
                                   fine_tmax=min(m["step_r"], m["step_f"]) / 10)
            out.append((tag, m, f, ok2))
    finally:
        sess.unload()
    return out


class StepAccuracy(unittest.TestCase):
    """The 3.3 V benches' step control (the grids' options: drivers trtol 3,
    receiver trtol 1) against a step capped at a tenth of the one taken, slow
    3.3 V corner, lightest and heaviest load: delay within 1 %, transition and
    peak current within 2 %."""

    def test_driver_and_receiver(self):
        from concurrent.futures import ProcessPoolExecutor
        k = C.HV_SLOW
        for cell, tags, out in (("umb_hv_drv_sym_x1", ["lib0_0", "lib2_6"], "vddio"),
                                ("umb_hv_rx", ["lib0_0", "lib2_5"], "vccd")):
            with ProcessPoolExecutor(1, max_tasks_per_child=1) as ex:
                res = ex.submit(_hv_accuracy, cell, k.name, tags).result()
            for tag, m, f, ok in res:
                self.assertTrue(ok, f"{cell} {tag}: did not settle")
                bad = off_by(m, f, ("tplh", "tphl", "trise", "tfall", f"ipk_{out}_r", "ipk_vssio_f"))
                self.assertEqual(bad, [], "; ".join(f"{cell} {k.name} {tag} {q}: {a:.5g} vs finer {b:.5g} "
                                                    f"({rel:.2%}, tolerance {t:.1%})" for q, a, b, rel, t in bad))


if __name__ == "__main__":
    unittest.main()
