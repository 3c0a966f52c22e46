"""Liberty / Verilog views: committed == regenerated (8 corners, every slice),
one arc per cell re-simulated within 10 % of its table, OpenSTA and Yosys read
every Liberty file with no warning, every table sane (and a damaged table is
caught), the Verilog model agrees with the post-extraction simulation on
function."""
import filecmp
import os
import re
import shutil
import subprocess
import tempfile
import unittest

from util import ROOT
from umbrellapad import slices, verilog, views
from umbrellapad import corners as C
from umbrellapad.char import liberty, arccheck, sanity, grids
from umbrellapad.char.engine import load

CELLS = views.timing_cells()
LIBS = [liberty.lib_path(c) for c in C.ALL]
TT = liberty.lib_path(C.TYPICAL)


class Regenerated(unittest.TestCase):
    def test_liberty_equals_regenerated(self):
        tmp = tempfile.mkdtemp()
        try:
            for corner in C.ALL:
                p = liberty.write(corner, views.liberty_cells(), out_dir=tmp)
                ref = liberty.lib_path(corner)
                self.assertTrue(os.path.exists(ref), f"{ref} missing")
                self.assertTrue(filecmp.cmp(p, ref, shallow=False), f"{ref} differs from the regenerated Liberty")
        finally:
            shutil.rmtree(tmp)

    def test_one_file_per_kit_corner(self):
        got = sorted(f for f in os.listdir(os.path.join(ROOT, "lib")) if f.endswith(".lib")
                     and f.startswith("umbrellapad__"))      # (the 3.3 V files: test_hv_views)
        self.assertEqual(got, sorted(os.path.basename(p) for p in LIBS))
        for c, p in zip(C.ALL, LIBS):
            txt = open(p).read()
            self.assertIn(f"operating_conditions ({c.name})", txt)
            self.assertIn(f"nom_temperature : {c.temp:.1f};", txt)
            self.assertIn(f"nom_voltage : {c.vdd:.2f};", txt)

    def test_every_slice_in_every_file(self):
        want = set(views.liberty_cells())
        for p in LIBS:
            got = set(re.findall(r"^  cell \((\w+)\)", open(p).read(), re.M))
            self.assertEqual(got, want, p)

    def test_verilog_equals_regenerated(self):
        for c in CELLS:
            with open(os.path.join(ROOT, "cells", c, f"{c}.v")) as f:
                self.assertEqual(f.read(), verilog.text(c, load(c, C.TYPICAL.name)), c)


class Sanity(unittest.TestCase):
    def test_every_table_sane(self):
        errs = [e for p in LIBS for e in sanity.check(p)]
        self.assertEqual(errs, [], "\n".join(errs[:20]))

    def test_damaged_table_caught(self):
        """A table entry replaced (a delay below its lighter-load neighbour, and a
        NaN) in a copy must be caught."""
        tmp = tempfile.mkdtemp()
        try:
            txt = open(TT).read()
            m = re.search(r"cell_rise \(umb_pad_delay\) \{\s*values \(\"([^\"]+)\"", txt)
            vals = m.group(1).split(", ")
            bad = [vals[0], str(float(vals[0]) / 3)] + vals[2:]
            for new, why in ((", ".join(bad), "decreases with load"), (", ".join(["nan"] + vals[1:]), "not finite")):
                p = os.path.join(tmp, "damaged.lib")
                with open(p, "w") as f:
                    f.write(txt[:m.start(1)] + new + txt[m.end(1):])
                errs = sanity.check(p)
                self.assertTrue(any(why in e for e in errs), f"damaged table not caught ({why}): {errs[:3]}")
        finally:
            shutil.rmtree(tmp)


class ArcResim(unittest.TestCase):
    """The sign-off's Liberty arcs stage (python -m umbrellapad.char.arccheck)
    re-simulated one arc per timing slice between its grid points in a fresh
    session: every arc within 10 % of its table.  (Its damaged case, a halved
    table entry, is in test_damage.)"""

    def test_one_arc_per_cell_within_10pct(self):
        import json
        p = os.path.join(ROOT, "build", "reports", "arccheck.json")
        self.assertTrue(os.path.exists(p), f"{p} missing: run python -m umbrellapad.char.arccheck (a sign-off stage)")
        d = json.load(open(p))
        self.assertEqual(d["errors"], [])
        from umbrellapad.char.benches import hv
        rx_hv = [c for c in slices.hv_driver_names() if hv.is_receiver(c)]
        self.assertEqual(sorted(d["cells"]), sorted(CELLS + ["umb_sres"] + rx_hv))


def run_sta(libs, verilog_text, script, top="top"):
    tmp = tempfile.mkdtemp()
    try:
        v = os.path.join(tmp, "top.v")
        with open(v, "w") as f:
            f.write(verilog_text)
        tcl = os.path.join(tmp, "s.tcl")
        with open(tcl, "w") as f:
            for lib in libs:
                f.write(f"read_liberty {lib}\n")
            f.write(f"read_verilog {v}\nlink_design {top}\n" + script)
        p = subprocess.run(["sta", "-no_init", "-exit", tcl], capture_output=True, text=True, timeout=300)
        return p.returncode, p.stdout + p.stderr
    finally:
        shutil.rmtree(tmp)


class Tools(unittest.TestCase):
    def test_opensta_reads_every_liberty(self):
        insts = "\n".join(f"  {c} u{k} ();" for k, c in enumerate(views.liberty_cells()))
        for lib in LIBS:
            rc, out = run_sta([lib], f"module top();\n{insts}\nendmodule\n", "report_checks\n")
            self.assertEqual(rc, 0, out)
            self.assertNotRegex(out, r"(?i)error|warning|black box", f"{lib}: {out}")

    def test_opensta_times_a_driver(self):
        rc, out = run_sta([TT], "module top(input a, output y);\n  umb_drv_sym_x1 u0 (.A(a), .PAD(y));\nendmodule\n",
                          "create_clock -name vclk -period 10\nset_input_delay 0 -clock vclk [get_ports a]\n"
                          "set_output_delay 0 -clock vclk [get_ports y]\nset_load 0.3 [get_ports y]\n"
                          "report_checks -path_delay max -format full\n")
        self.assertEqual(rc, 0, out)
        self.assertNotRegex(out, r"(?i)error|warning", out)
        self.assertIn("umb_drv_sym_x1", out)

    def test_opensta_times_the_sres_path(self):
        """PAD -> umb_sres -> umb_rx -> core is timed (no black box)."""
        rc, out = run_sta([TT], "module top(input p, output y);\n  wire pi;\n  umb_sres s (.PAD(p), .PADI(pi));\n"
                          "  umb_rx r (.PAD(pi), .Y(y));\nendmodule\n",
                          "create_clock -name vclk -period 10\nset_input_delay 0 -clock vclk [get_ports p]\n"
                          "set_output_delay 0 -clock vclk [get_ports y]\nreport_checks -path_delay max -format full\n")
        self.assertEqual(rc, 0, out)
        self.assertNotRegex(out, r"(?i)error|warning|black box", out)
        self.assertRegex(out, r"s/PADI \(umb_sres\)")

    def test_opensta_times_the_enable_arc(self):
        """OE -> PAD of the tri-state slice: the longest OE arc is the tt table's
        enable value at OE transition index 1, load index 2 (or the disable arc's)."""
        from umbrellapad.char.benches.tristate import enable_tables
        t = enable_tables(load("umb_drv_tsf_x1", C.TYPICAL.name)["enable"])
        E = grids.ENABLE
        rc, out = run_sta([TT], "module top(input a, input oe, output y);\n"
                          "  umb_drv_tsf_x1 u0 (.A(a), .OE(oe), .PAD(y));\nendmodule\n",
                          "create_clock -name vclk -period 10\n"
                          "set_input_delay 0 -clock vclk [get_ports {a oe}]\nset_output_delay 0 -clock vclk [get_ports y]\n"
                          f"set_input_transition {E['tr'][1] * 1e9:g} [get_ports {{a oe}}]\n"
                          f"set_load {E['c'][1] * 1e12:g} [get_ports y]\n"
                          "report_checks -from [get_ports oe] -path_delay max -format full -digits 4\n")
        self.assertEqual(rc, 0, out)
        self.assertNotRegex(out, r"(?i)error|warning", out)
        m = re.search(r"^\s*([0-9.]+)\s+([0-9.]+)\s+[\^v]\s+y \(out\)", out, re.M)
        self.assertIsNotNone(m, out)
        got = float(m.group(2))
        ref = max([t[("en", e)][1][1] for e in ("r", "f")] + [t[("dis", e)][1] for e in ("r", "f")]) * 1e9
        self.assertAlmostEqual(got, ref, delta=0.002, msg=out)

    def test_yosys_reads_every_liberty(self):
        for lib in LIBS:
            p = subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {lib}"], capture_output=True, text=True,
                               timeout=120)
            self.assertEqual(p.returncode, 0, p.stdout + p.stderr)
            self.assertNotRegex(p.stdout + p.stderr, r"(?i)error|warning", lib)


class VerilogFunction(unittest.TestCase):
    """iverilog: the output follows the input with the specify delays; the
    post-extraction simulations at the check corners show the same function."""

    def test_verilog_vs_extracted(self):
        from umbrellapad.char.benches import tristate
        tmp = tempfile.mkdtemp()
        try:
            for c in CELLS:
                tb = os.path.join(tmp, f"tb_{c}.v")
                sz = slices.load(c)[2]
                tri = sz.kind == "tristate"
                oe = ", .OE(oe)" if tri else ""
                ip, op = sz.pins["in"], sz.pins["out"]
                with open(tb, "w") as f:
                    f.write(f"""`timescale 1ns/1ps
module tb; reg a = 0; reg oe = 1; wire y; {c} u (.{ip}(a), .{op}(y){oe});
initial begin
  #5 $display("S0 %b", y); a = 1; #5 $display("S1 %b", y); a = 0; #5 $display("S2 %b", y);
  a = 1; #0.01 $display("EARLY %b", y); #5 oe = 0; #4 $display("Z %b", y); $finish;
end
endmodule
""")
                exe = os.path.join(tmp, c)
                p = subprocess.run(["iverilog", "-gspecify", "-o", exe, tb, os.path.join(ROOT, "cells", c, f"{c}.v")],
                                   capture_output=True, text=True)
                self.assertEqual(p.returncode, 0, p.stderr)
                out = subprocess.run(["vvp", "-n", exe], capture_output=True, text=True).stdout
                seq = re.findall(r"S\d (\w)", out)
                self.assertEqual(seq, ["0", "1", "0"], f"{c} Verilog: {out}")
                self.assertIn("EARLY 0", out, f"{c}: specify delay not applied")
                if tri:
                    self.assertIn("Z z", out, f"{c}: Verilog model does not float PAD when OE = 0")
                for corner in (C.TYPICAL, C.SLOW):
                    b = load(c, corner.name)
                    m = b["timing"]["proof100"]
                    # the timing bench accepts a vector only when the output settled at
                    # each rail: low before A rises, high after, low after A falls
                    self.assertGreater(m["tplh"], 0, f"{c} {corner.name}")
                    self.assertGreater(m["tphl"], 0, f"{c} {corner.name}")
                    if tri:
                        self.assertTrue(tristate.floats(b["tristate"]["v_z1"], corner.vdd), f"{c} {corner.name}: not Z")
        finally:
            shutil.rmtree(tmp)


if __name__ == "__main__":
    unittest.main()
