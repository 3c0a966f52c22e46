"""Liberty / Verilog views: committed == regenerated, one arc per cell re-simulated
within 10 % of its table, OpenSTA and Yosys read the Liberty, the Verilog model
agrees with the post-extraction simulation on function."""
import filecmp
import json
import os
import re
import shutil
import subprocess
import tempfile
import unittest

from util import ROOT, BUILD
from umbrellapad import slices, sim, liberty, verilog, arccheck
from umbrellapad.char import load

CELLS = slices.driver_names()
LIBS = [os.path.join(ROOT, "lib", liberty.lib_name(c) + ".lib") for c in sim.CORNERS]


class Regenerated(unittest.TestCase):
    def test_liberty_equals_regenerated(self):
        tmp = tempfile.mkdtemp()
        try:
            for corner in sim.CORNERS:
                p = liberty.write(corner, CELLS, out_dir=tmp)
                ref = os.path.join(ROOT, "lib", os.path.basename(p))
                self.assertTrue(filecmp.cmp(p, ref, shallow=False), f"{ref} differs from the regenerated Liberty")
        finally:
            shutil.rmtree(tmp)

    def test_verilog_equals_regenerated(self):
        data = load("char", "tt")
        for c in CELLS:
            with open(os.path.join(ROOT, "cells", c, f"{c}.v")) as f:
                self.assertEqual(f.read(), verilog.text(c, data[c]), c)


class ArcResim(unittest.TestCase):
    """A point between the table's grid points (tr = 0.2 ns, C = 0.5 pF) is
    re-simulated in a fresh ngspice run and compared with the table."""
    TR, C = 0.2e-9, 0.5e-12

    def test_one_arc_per_cell_within_10pct(self):
        errs = arccheck.arc_errors(LIBS[0], CELLS, self.TR, self.C)       # tt
        self.assertEqual(errs, [], arccheck.fmt(errs))


class Tools(unittest.TestCase):
    def test_opensta_reads_liberty(self):
        tmp = tempfile.mkdtemp()
        try:
            v = os.path.join(tmp, "top.v")
            with open(v, "w") as f:
                f.write("module top(input a, output y);\n  umb_drv_sym_x1 u0 (.A(a), .PAD(y));\nendmodule\n")
            tcl = os.path.join(tmp, "s.tcl")
            with open(tcl, "w") as f:
                for lib in LIBS:
                    f.write(f"read_liberty {lib}\n")
                f.write(f"read_verilog {v}\nlink_design top\ncreate_clock -name vclk -period 10\n"
                        "set_input_delay 0 -clock vclk [get_ports a]\nset_output_delay 0 -clock vclk [get_ports y]\n"
                        "set_load 0.3 [get_ports y]\nreport_checks -path_delay max -format full\n")
            p = subprocess.run(["sta", "-no_init", "-exit", tcl], capture_output=True, text=True, timeout=120)
            out = p.stdout + p.stderr
            self.assertEqual(p.returncode, 0, out)
            self.assertNotRegex(out, r"(?i)error|warning", out)
            self.assertIn("umb_drv_sym_x1", out)
        finally:
            shutil.rmtree(tmp)

    def test_opensta_times_the_enable_arc(self):
        """OE -> PAD of the tri-state slice: OpenSTA times the OE arcs and the
        longest is the tt table's value at OE transition 0.1 ns, load 0.3 pF."""
        from umbrellapad import tristate
        want = tristate.enable_tables("umb_drv_tsf_x1", "tt")
        tmp = tempfile.mkdtemp()
        try:
            v = os.path.join(tmp, "top.v")
            with open(v, "w") as f:
                f.write("module top(input a, input oe, output y);\n"
                        "  umb_drv_tsf_x1 u0 (.A(a), .OE(oe), .PAD(y));\nendmodule\n")
            tcl = os.path.join(tmp, "s.tcl")
            with open(tcl, "w") as f:
                f.write(f"read_liberty {LIBS[0]}\nread_verilog {v}\nlink_design top\n"
                        "create_clock -name vclk -period 10\n"
                        "set_input_delay 0 -clock vclk [get_ports {a oe}]\nset_output_delay 0 -clock vclk [get_ports y]\n"
                        "set_input_transition 0.1 [get_ports {a oe}]\nset_load 0.3 [get_ports y]\n"
                        "report_checks -from [get_ports oe] -path_delay max -format full -digits 4\n")
            p = subprocess.run(["sta", "-no_init", "-exit", tcl], capture_output=True, text=True, timeout=120)
            out = p.stdout + p.stderr
            self.assertEqual(p.returncode, 0, out)
            self.assertNotRegex(out, r"(?i)error|warning", out)
            m = re.search(r"^\s*([0-9.]+)\s+([0-9.]+)\s+[\^v]\s+y \(out\)", out, re.M)
            self.assertIsNotNone(m, out)
            got = float(m.group(2))
            # the longest OE arc: OpenSTA times enable and disable arcs alike
            ref = max(want[(q, e)][1][2] for q in ("en", "dis") for e in ("r", "f")) * 1e9
            self.assertAlmostEqual(got, ref, delta=0.002, msg=out)
        finally:
            shutil.rmtree(tmp)

    def test_yosys_reads_liberty(self):
        for lib in LIBS:
            p = subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {lib}"], capture_output=True, text=True,
                               timeout=120)
            self.assertEqual(p.returncode, 0, p.stdout + p.stderr)
            self.assertNotRegex(p.stdout + p.stderr, r"(?i)error|warning", lib)


class VerilogFunction(unittest.TestCase):
    """iverilog: PAD follows A with the specify delays; the post-extraction sims at
    tt and ss show the same function (PAD low, high after A rises, low after A falls)."""

    def test_verilog_vs_extracted(self):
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
                    for corner in ("tt", "ss"):
                        with open(os.path.join(BUILD, "tristate", f"post_{c}.json")) as fh:
                            m = json.load(fh)[corner]
                        self.assertLess(abs(m["v_z1"] - sim.VDD / 2), 0.05, f"{c} {corner}: not Z")
                for corner in ("tt", "ss"):
                    m = load("post", corner)[c]["proof100"]
                    spice = ["1" if v > sim.VDD / 2 else "0" for v in (m["vlo0"], m["vhi"], m["vlo"])]
                    self.assertEqual(spice, seq, f"{c} {corner}: extracted netlist disagrees with Verilog")
        finally:
            shutil.rmtree(tmp)


if __name__ == "__main__":
    unittest.main()
