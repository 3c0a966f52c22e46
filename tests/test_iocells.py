"""The pad cells: bond pad, I/O cells composed of slices, supply pads, fillers,
corner.  Their views equal the regenerated ones, every signal I/O has exactly
one PAD pin, on met5 over the bond pad's opening, the library views hold every
cell, each cell folder holds one GDS, bad io.toml files are refused, the cells
are DRC / LVS clean alone and abutted (umbrellapad.iocheck), and the damaged
copies are caught (umbrellapad.iodamage)."""
import glob
import json
import os
import re
import tomllib
import shutil
import tempfile
import unittest

from util import ROOT, BUILD, built, case
from umbrellapad import InputError, iocells, ioviews, iocheck, iodamage, lef, slices
from umbrellapad.cdl import subckt_pins
from umbrellapad.config import PadTemplate, Rules

SIGNAL = [c for c in iocells.names() if iocells.kind(c) == "signal" and not iocells.is_hv(c)]
HV = iocells.hv_names()


def read(p):
    with open(p) as f:
        return f.read()


class Registry(unittest.TestCase):
    def test_one_io_per_driver_and_receiver(self):
        """every driver, tri-state and receiver slice has its I/O cell, with pad clamps"""
        have = {iocells.load_spec(c)["parts"][1 if "drv" in c else 2] for c in SIGNAL}
        self.assertEqual(have, set(slices.driver_names()))
        for c in SIGNAL:
            parts = iocells.load_spec(c)["parts"]
            self.assertIn("umb_clamp_dio", parts, c)
            if "_rx" in c:
                self.assertIn("umb_sres", parts, c)
        for s in ("umb_io_vdd", "umb_io_vss"):
            self.assertIn("umb_clamp_rc", iocells.load_spec(s)["parts"])

    def test_one_hv_pad_cell_per_hv_slice(self):
        """every 3.3 V slice but the clamps has its pad cell (picked up from the slice
        list), 60 um wide: a signal pad the pad clamps of templates/pad_hv.toml
        [compose] and its slice, a supply pad its slice and the rail clamps of its
        net, spacers filling the rest evenly either side"""
        with open(iocells.PAD_TEMPLATE_HV, "rb") as f:
            comp = tomllib.load(f)["compose"]
        self.assertTrue(comp["pad_clamps"], "3.3 V signal pads without a pad clamp")
        self.assertIn("umb_hv_clamp_rc", comp["rail_clamps"].get("VDDIO", []))
        want = set()
        for c in slices.hv_names():
            if c in slices._sized() and slices.sized_kind(c) in slices.CLAMP_KINDS:
                continue
            k = slices._toml(c, "slice.toml")["slice"]["kind"] if c not in slices._sized() else "signal"
            want.add("umb_io_hv_corner" if k == "corner" else
                     "umb_io_hv_fill_" + c.rsplit("_", 1)[1] if k == "spacer" else "umb_io_hv_" + c[len("umb_hv_"):])
        self.assertEqual(set(HV), want)
        for c in HV:
            spec = iocells.load_spec(c)
            if spec["kind"] not in ("signal", "supply"):
                continue
            parts = spec["parts"]
            sl = spec["slice"]
            if spec["kind"] == "signal":
                group = comp["pad_clamps"] + [sl]
            else:
                net = slices._toml(sl, "slice.toml")["slice"]["net"]
                group = [sl] + comp["rail_clamps"].get(net, [])
            k = next(i for i in range(len(parts)) if parts[i:i + len(group)] == group)
            left, right = parts[:k], parts[k + len(group):]
            self.assertTrue(all(re.fullmatch(r"umb_hv_spacer_\d+", p) for p in left + right), (c, parts))
            w = lambda ps: sum(int(p.rsplit("_", 1)[1]) for p in ps)
            self.assertLessEqual(abs(w(left) - w(right)), 1, f"{c}: group not centred: {parts}")
            self.assertEqual(w(left + right) + 30 * len(group), 60, f"{c}: {parts} do not fill 60 um")
            if spec["kind"] == "signal":
                pads = sorted(int(r.split(".")[0]) for r in spec["nets"]["PAD"])
                self.assertEqual(pads, list(range(k, k + len(group))), f"{c}: a clamp's PAD not on the pad net")

    def test_cdl_composed_of_parts(self):
        """the CDL (hand-written; a 3.3 V pad cell's from its composition) instantiates
        exactly the parts"""
        for c in iocells.names():
            spec = iocells.load_spec(c)
            lines = read(iocells.cdl_path(c)).splitlines()
            inst = sorted(ln.split()[-1] for ln in lines if ln.upper().startswith("X"))
            self.assertEqual(inst, sorted(spec["parts"]), c)


class Views(unittest.TestCase):
    def test_committed_equal_regenerated(self):
        for c in iocells.names():
            with self.subTest(cell=c):
                txt = lef.lef_text(c, os.path.join(BUILD, "cells", c))
                self.assertEqual(read(os.path.join(iocells.cell_dir(c), f"{c}.lef")), txt, f"{c}: LEF")
                self.assertEqual(read(os.path.join(iocells.cell_dir(c), f"{c}.v")), ioviews.verilog_text(c),
                                 f"{c}: Verilog")
        self.assertEqual(read(lef.SITES_LEF), lef.sites_text())

    def test_every_lef_names_its_site(self):
        for c in slices.cell_names() + iocells.names():
            txt = read(os.path.join(iocells.cell_dir(c), f"{c}.lef"))
            site = lef.site_of(c)
            if site:
                self.assertIn(f"  SITE {site} ;", txt, c)
                self.assertIn(f"SITE {site}\n  CLASS PAD ;", lef.sites_text())
            self.assertNotIn("make_fake_io_site", txt, c)

    def test_one_pad_pin_on_met5_over_the_opening(self):
        for c in SIGNAL + ["umb_io_vdd", "umb_io_vss"] + [h for h in HV if iocells.kind(h) in ("signal", "supply")]:
            pt = iocells.pad_template(c)
            ox0, oy0, ox1, oy1 = pt.opening_rect()
            opening = (pt.bx + ox0, pt.by + oy0, pt.bx + ox1, pt.by + oy1)
            pad = iocells.load_spec(c)["pad"]
            pins = [(l, r) for p, l, r in lef.lef_pins(os.path.join(iocells.cell_dir(c), f"{c}.lef")) if p == pad]
            top = [r for l, r in pins if l == "met5"]
            self.assertEqual(len(top), 1, f"{c}: {pad} has {len(top)} met5 shapes")
            r = top[0]
            self.assertTrue(r[0] <= opening[0] and r[1] <= opening[1] and r[2] >= opening[2] and r[3] >= opening[3],
                            f"{c}: {pad} pin {r} does not hold the opening {opening}")
            if pad == "PAD":
                self.assertEqual([l for l, _ in pins], ["met5"], f"{c}: PAD on more than the top metal")

    def test_pins_on_drawn_metal(self):
        for c in iocells.names():
            off = lef.pins_off_metal(os.path.join(iocells.cell_dir(c), f"{c}.lef"), built(c, f"{c}.gds"), c)
            self.assertEqual(off, [], c)

    def test_liberty_data(self):
        for c in iocells.names():
            d = ioviews.liberty_data(c)
            with open(built(c, "layout.json")) as f:
                info = json.load(f)
            self.assertAlmostEqual(d["area"], info["width"] * info["height"] / 1e6)
            pads = [p for p, v in d["pins"].items() if v.get("is_pad")]
            cdl = subckt_pins(iocells.cdl_path(c), c)
            self.assertEqual(sorted(list(d["pins"]) + list(d["pg_pins"])), sorted(cdl), c)
            if d["kind"] == "signal":
                self.assertEqual(pads, ["PAD"], c)
                self.assertEqual(d["pg_pins"], {"VCCD": "primary_power", "VDDIO": "primary_power",
                                                "VSSD": "primary_ground", "VSSIO": "primary_ground"}
                                 if iocells.is_hv(c) else {"VDD": "primary_power", "VSS": "primary_ground"})
                self.assertTrue(any("function" in v for v in d["pins"].values()), c)
        self.assertEqual(ioviews.liberty_data("umb_io_drv_tsf_x1")["pins"]["PAD"]["three_state"], "!OE")


class Library(unittest.TestCase):
    def test_one_gds_per_cell_folder(self):
        """A recursive glob of build/cells finds one GDS per cell, <cell>/<cell>.gds:
        no generator stream (<cell>_gen.gds, _hint.gds: the cell's own top-cell name)
        and no copy of it (the pad cells' R+C extraction input) beside it."""
        for d in sorted(glob.glob(os.path.join(BUILD, "cells", "*"))):
            c = os.path.basename(d)
            if c.endswith(".tmp"):
                continue
            self.assertEqual(sorted(os.path.relpath(p, d) for p in glob.glob(os.path.join(d, "**", "*.gds"),
                                                                              recursive=True)), [f"{c}.gds"])

    def test_library_views_hold_every_cell(self):
        cells = slices.cell_names() + iocells.names()
        lef_txt = read(os.path.join(BUILD, "lib", "umbrellapad.lef"))
        cdl = read(os.path.join(BUILD, "lib", "umbrellapad.cdl"))
        v = read(os.path.join(BUILD, "lib", "umbrellapad.v"))
        for c in cells:
            self.assertEqual(lef_txt.count(f"\nMACRO {c}\n"), 1, c)
            self.assertEqual(cdl.count(f".SUBCKT {c} "), 1, c)
            self.assertEqual(v.count(f"\nmodule {c} ("), 1, c)
        for s, _ in lef.SITES:
            self.assertIn(f"SITE {s}\n", lef_txt)
        self.assertEqual(read(os.path.join(BUILD, "lib", "umbrellapad.tcl")),
                         read(os.path.join(ROOT, "lib", "umbrellapad.tcl")))


class BadInput(unittest.TestCase):
    def bad(self, name, field):
        tmp = tempfile.mkdtemp()
        try:
            out = os.path.join(tmp, "cell")
            with self.assertRaises(InputError) as e:
                iocells.generate("umb_io_drv_sym_x1", out, spec_path=case(name))
            self.assertIn(name, str(e.exception))
            self.assertIn(f"[{field}", str(e.exception))
            self.assertEqual(os.listdir(tmp), [], "a refused input left output behind")
        finally:
            shutil.rmtree(tmp)

    def test_unknown_part(self):
        self.bad("io_unknown_part.toml", "io.parts[1]")

    def test_pin_on_two_nets(self):
        self.bad("io_pin_twice.toml", "nets.X")

    def test_core_pin_on_the_pad(self):
        self.bad("io_core_pin_on_pad.toml", "nets.PAD")

    def test_too_narrow(self):
        self.bad("io_too_narrow.toml", "io.parts")

    def test_pin_left_out(self):
        self.bad("io_pin_left_out.toml", "nets")

    def test_hv_pad_clamp_not_a_slice(self):
        with self.assertRaises(InputError) as e:
            iocells.hv_specs(case("pad_hv_unknown_clamp.toml"))
        self.assertIn("pad_hv_unknown_clamp.toml", str(e.exception))
        self.assertIn("[compose.pad_clamps]", str(e.exception))

    def test_pad_template_too_low(self):
        with self.assertRaises(InputError) as e:
            PadTemplate(case("pad_too_low.toml"))
        self.assertIn("[io.height]", str(e.exception))


class Checks(unittest.TestCase):
    """DRC (Magic, KLayout), LVS and R+C extraction of every pad cell alone and in
    the abutted strip (about 30 s, unless `make check` just ran it), and the
    damaged copies (about 20 s)."""

    @classmethod
    def setUpClass(cls):
        # `make check` (the sign-off's first stage) has run the check when its report is
        # newer than every pad cell's GDS; otherwise run it here
        newest = max(os.path.getmtime(built(c, f"{c}.gds")) for c in iocells.names())
        if not os.path.exists(iocheck.REPORT) or os.path.getmtime(iocheck.REPORT) < newest:
            iocheck.run()
        with open(iocheck.REPORT) as f:
            cls.r = json.load(f)

    def test_clean_alone_and_abutted(self):
        r = self.r
        self.assertEqual(r["fails"], [])
        names = {row["name"] for row in r["rows"]}
        self.assertEqual(names, set(iocells.names()) | {iocheck.STRIP, iocheck.STRIP_HV})
        for key, hv in (("strip", False), ("strip_hv", True)):
            self.assertEqual(set(r[key]), {c for c in iocells.names() if iocells.kind(c) != "bondpad"
                                           and iocells.kind(c) != "corner" and iocells.is_hv(c) == hv})
            # every ordered pair of kinds abuts in the strip
            kinds = {c: ("F" if iocells.kind(c) == "fill" else "S" if iocells.kind(c) == "supply"
                         else "R" if "_rx" in c else "D") for c in r[key]}
            pairs = {kinds[a] + kinds[b] for a, b in zip(r[key], r[key][1:])}
            self.assertEqual(pairs, {a + b for a in "DRSF" for b in "DRSF"}, key)

    def test_rc_netlists(self):
        from umbrellapad.cdl import netlist_ports
        for c in iocells.names():
            # the signal pad cells (simulated, composed Liberty checked on them); the
            # bond pad's plain C extraction holds no devices and is read for its C only
            if iocells.kind(c) == "signal":
                p = built(c, "rc", f"{c}_rc.spice")
                self.assertEqual(sorted(netlist_ports(p, c)), sorted(subckt_pins(iocells.cdl_path(c), c)), c)

    def test_damaged_copies_caught(self):
        # the ring's damaged copies need the ring: tests/test_ring.py runs them
        rows = iodamage.run_all(ring=False)
        for r in rows:
            self.assertTrue(r["caught"], f"{r['case']}: {r['check']} did not catch it ({r['detail']})")
        self.assertEqual([r["case"] for r in rows], ["stub_cut", "hv_stub_cut", "pad_spacing", "lef_pad_off"])



def _io_resim(cell, roles, tr, c):
    from umbrellapad.char.ngspice import Session
    from umbrellapad.char.benches import timing
    from umbrellapad import corners as C
    net = os.path.join(ROOT, "build", "cells", cell, "rc", f"{cell}_rc.spice")
    r = timing.run_all(Session.get(), cell, C.TYPICAL, {}, models="pad", vecs=[("x", tr, 0, c)],
                       ref=(net, cell, roles))
    return r["x"]


class PadCellLiberty(unittest.TestCase):
    """The pad cells' Liberty (composed from their parts, char.ioliberty, or, for the
    input pads, characterized on their own netlists): one arc of an output and of an
    input pad cell re-simulated on the pad cell's own R+C-extracted netlist, within
    10 % of the table (every entry of every pad cell: umbrellapad.libcheck)."""

    def check(self, cell, roles, out_pin, tr, c):
        from concurrent.futures import ProcessPoolExecutor
        from umbrellapad import corners as C
        from umbrellapad.char import liberty, libread
        lib = libread.read(liberty.lib_path(C.TYPICAL))
        (cg,) = lib.find("cell", cell)
        (pin,) = cg.find("pin", out_pin)
        comb = [t for t in pin.find("timing") if t.attrs.get("timing_type") == "combinational"][0]
        with ProcessPoolExecutor(1, max_tasks_per_child=1) as ex:
            m = ex.submit(_io_resim, cell, roles, tr, c).result()
        for q, tab in (("tplh", "cell_rise"), ("tphl", "cell_fall")):
            i1, i2, rows = libread.table(comb.one(tab), lib)
            want = libread.interp(i1, i2, rows, tr * 1e9, c * 1e12)
            got = m[q] * 1e9
            self.assertLess(abs(got - want) / got, 0.10, f"{cell} {tab}: simulated {got:.4f} ns, table {want:.4f} ns")

    def test_output_pad_cell(self):
        self.check("umb_io_drv_sf_x2", {"A": "a", "PAD": "pad", "VDD": "vdd", "VSS": "vss"}, "PAD", 0.2e-9, 2e-12)

    def test_input_pad_cell(self):
        self.check("umb_io_rx_st", {"PAD": "a", "Y": "pad", "VDD": "vdd", "VSS": "vss"}, "Y", 0.5e-9, 0.03e-12)

    def test_hv_output_pad_cell(self):
        """a 3.3 V pad cell's A -> PAD (the slice's tables at C + the pad cell's PAD
        wiring) against the pad cell's own R+C netlist in the slice's bench, at the
        typical 3.3 V corner, between grid loads (0.3 ns, 2 pF) and at the lightest
        load (where the bond pad's wiring weighs most)"""
        from concurrent.futures import ProcessPoolExecutor
        from umbrellapad import corners as C
        from umbrellapad.char import liberty_hv, libread
        cell = "umb_io_hv_drv_sym_x1"
        lib = libread.read(liberty_hv.lib_path(C.HV[0]))
        (cg,) = lib.find("cell", cell)
        (pin,) = cg.find("pin", "PAD")
        comb = [t for t in pin.find("timing") if t.attrs.get("timing_type") == "combinational"][0]
        for tr, c in ((0.3e-9, 2e-12), (0.05e-9, 5e-15)):
            with ProcessPoolExecutor(1, max_tasks_per_child=1) as ex:
                m = ex.submit(_hv_resim, cell, tr, c).result()
            for q, tab in (("tplh", "cell_rise"), ("tphl", "cell_fall")):
                i1, i2, rows = libread.table(comb.one(tab), lib)
                want = libread.interp(i1, i2, rows, tr * 1e9, c * 1e12)
                got = m[q] * 1e9
                self.assertLess(abs(got - want) / got, 0.10,
                                f"{cell} {tab} at {tr * 1e9:g} ns, {c * 1e12:g} pF: simulated {got:.4f} ns, "
                                f"table {want:.4f} ns")


class HvPadCellLibertyComposition(unittest.TestCase):
    """The 3.3 V pad cells' Liberty adds their clamps as the 1.8 V pad cells' does
    (char.liberty_hv): on every 3.3 V corner, a signal pad's PAD capacitance (a
    receiver's) holds its slice's and its pad clamps' C(PAD); its VDDIO leakage in
    each input state is its slice's plus its pad clamps' PAD current at that rail
    (a receiver's at PAD low only: at PAD high its clamps leak from PAD's driver);
    the VDDIO supply pad's leakage is its rail clamp's; a pad characterized on its
    own netlist (the tri-state pad) is not composed (0.4 s)"""

    def test_clamps_in_the_pad_cells(self):
        from umbrellapad import corners as C
        from umbrellapad.char import liberty_hv, libread
        from umbrellapad.char.engine import load
        for corner in C.HV:
            lib = libread.read(liberty_hv.lib_path(corner))

            def cell(n):
                (g,) = lib.find("cell", n)
                return g

            def vddio_leak(g):
                return {lk.attrs.get("when", "").strip('"'): float(lk.attrs["value"])
                        for lk in g.find("leakage_power") if lk.attrs["related_pg_pin"] == "VDDIO"}
            for c in HV:
                spec = iocells.load_spec(c)
                clamps = [p for p in spec["parts"] if slices.is_driver(p) and slices.sized_kind(p) == "padclamp"]
                if spec["kind"] == "supply":
                    rail = [p for p in spec["parts"] if slices.is_driver(p) and slices.sized_kind(p) == "rcclamp"]
                    want = sum(load(p, corner.name)["clamp"]["leak"] for p in rail) * corner.vddio * 1e9
                    got = float(cell(c).attrs["cell_leakage_power"])
                    self.assertAlmostEqual(got, want, delta=1e-3 * max(want, 1e-9), msg=f"{c} {corner.name}")
                    continue
                if spec["kind"] != "signal":
                    continue
                self.assertTrue(clamps, c)
                sl = spec["slice"]
                b = {p: load(p, corner.name)["padclamp"] for p in clamps}
                mine, its = vddio_leak(cell(c)), vddio_leak(cell(sl))
                if c in iocells.char_names():
                    continue            # characterized on its own netlist, clamps and all
                rx = "PAD" in [p.name for p in cell(sl).find("pin") if p.attrs.get("direction") == "input"]
                for when in mine:
                    key = "i_lk0" if when.startswith("!") else "i_lkv"
                    # a receiver's PAD is held from outside: at PAD high its clamps leak from PAD's
                    # driver into VSSIO, not from VDDIO (liberty_hv.pad_leak)
                    add = 0.0 if rx and key == "i_lkv" else sum(abs(v[key]) for v in b.values()) * corner.vddio * 1e9
                    self.assertAlmostEqual(mine[when] - its[when], add, delta=2e-3 * its[when] + 1e-3 * add + 1e-4,
                                           msg=f"{c} {corner.name} when {when}")
                if "PAD" in [p.name for p in cell(sl).find("pin") if p.attrs.get("direction") == "input"]:
                    cp = float(cell(c).one("pin", "PAD").attrs["capacitance"])
                    cs = float(cell(sl).one("pin", "PAD").attrs["capacitance"])
                    self.assertGreaterEqual(cp, cs + sum(v["c_pad"] for v in b.values()) * 1e12 - 1e-4,
                                            f"{c} {corner.name}: C(PAD) {cp} pF")


def _hv_resim(cell, tr, c):
    from umbrellapad.char.ngspice import Session
    from umbrellapad.char.benches import hv
    from umbrellapad import corners as C
    return hv.run_all(Session.get(), cell, C.HV[0], {}, vecs=[("x", tr, 0, c)])["x"]


if __name__ == "__main__":
    unittest.main()
