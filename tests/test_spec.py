"""The request's values held to what the library simulates and builds, and every
value stated in prose held to the constant it describes (umbrellapad.specvalues).
No simulation: the checker reads the proof, the benches' vectors and circuits, the
sizing files and the committed reports and views.

Every check has a damaged case that must fail: the library's proof loads
(10, 100, 300), a bench that applies other loads or another input transition than
its constants say, a proof corner dropped, the load inverter's Wn or device
changed, the drivers' stages, taper and x vocabulary changed, every field of the
spec, every statement in prose changed or reworded, and the constants behind
the stated grids, step control and the ring's SDC changed."""
import contextlib
import io
import os
import re
import tempfile
import unittest
from unittest import mock

from util import ROOT, case
from umbrellapad import InputError
from umbrellapad import specvalues as S
from umbrellapad import proof, config, slices, parasitics, ringsta
from umbrellapad import corners as C
from umbrellapad.char import grids
from umbrellapad.char.benches import timing

FIXTURE = os.path.join(ROOT, "tests", "fixtures", "cases", "c-spec-values", "spec.toml")


def run_main(*args):
    out = io.StringIO()
    with contextlib.redirect_stdout(out):
        rc = S.main(list(args))
    return rc, out.getvalue()


def bad(rows):
    return [r for r in rows if not r.ok]


class Spec(unittest.TestCase):
    """The project's transcription of the request and the shared case hold."""

    def test_request_values_hold(self):
        rows = S.check_spec(S.load_spec(S.SPEC_FILE))
        self.assertEqual([r.line() for r in bad(rows)], [])
        # every value of the spec is compared with at least one place of the library
        names = {r.name for r in rows}
        self.assertEqual(names, {f"{s}.{k}" for s, fs in S.FIELDS.items() for k in fs})

    def test_shared_case_holds(self):
        rc, out = run_main(FIXTURE)
        self.assertEqual(rc, 0, out)
        self.assertIn("all values hold", out)
        self.assertNotIn("DIFFERS", out)

    def test_default_run_holds(self):
        """No argument: the project's request values and every value stated in prose."""
        rc, out = run_main()
        self.assertEqual(rc, 0, out)
        self.assertIn("request_values.toml", out)
        self.assertIn("values stated in prose", out)

    def test_two_transcriptions_agree(self):
        """The project's transcription and the shared case's, made apart, state the same values."""
        self.assertEqual(S.load_spec(S.SPEC_FILE), S.load_spec(FIXTURE))

    def test_spec_with_300_fails(self):
        rc, out = run_main(case("spec_proof_loads_300.toml"))
        self.assertEqual(rc, 1, out)
        diff = [ln for ln in out.splitlines() if "DIFFERS" in ln]
        self.assertTrue(diff)
        for ln in diff:
            self.assertTrue(ln.startswith("proof.loads_min_inverters"), ln)
            self.assertIn("300", ln)
            self.assertIn("1000", ln)

    def test_malformed_specs(self):
        for fname, field in (("spec_loads_not_a_list.toml", "[proof.loads_min_inverters]"),
                             ("spec_no_transition.toml", "[proof.input_transition_ps]"),
                             ("spec_unknown_process.toml", "[proof.corners_process[4]]"),
                             ("spec_misspelt_field.toml", "[min_inverter.wn]"),
                             ("spec_bad_toml.toml", "[-] malformed TOML")):
            with self.subTest(fname):
                rc, out = run_main(case(fname))
                self.assertEqual(rc, 2, out)
                lines = out.strip().splitlines()
                self.assertEqual(len(lines), 1, out)
                self.assertIn(fname, lines[0])
                self.assertIn(field, lines[0])
                self.assertNotIn("Traceback", out)
        with self.assertRaises(InputError):
            S.load_spec(case("no_such_spec.toml"))

    def test_every_spec_field_can_fail(self):
        """Each field of the spec changed: the rows of that field, and only those, differ."""
        base = S.load_spec(S.SPEC_FILE)
        lib = S.Library()
        changed = {"proof.loads_min_inverters": [10, 100, 300], "proof.input_transition_ps": 120,
                   "min_inverter.nfet": "sky130_fd_pr__nfet_01v8_lvt",
                   "min_inverter.pfet": "sky130_fd_pr__pfet_01v8_hvt",
                   "min_inverter.wn_um": 0.5, "min_inverter.wp_um": 1.0, "min_inverter.l_um": 0.18,
                   "driver.stages": 3, "driver.taper": 2, "driver.x_allowed": [1, 2, 8]}
        for f, v in changed.items():
            with self.subTest(f):
                rows = S.check_spec(dict(base, **{f: v}), lib)
                self.assertTrue(bad(rows))
                self.assertEqual({r.name for r in bad(rows)}, {f})
        # a process the proof's corners lack (the spec is a set of processes to cover)
        rows = S.check_spec(dict(base, **{"proof.corners_process": ["tt", "xx"]}), lib)
        self.assertEqual({r.name for r in bad(rows)}, {"proof.corners_process"})
        self.assertIn("missing: xx", bad(rows)[0].line())


class LibraryDamaged(unittest.TestCase):
    """The library changed under an unchanged spec: the checker follows the values to
    where they are used, so each change fails, naming the value and both numbers."""

    spec = None

    @classmethod
    def setUpClass(cls):
        cls.spec = S.load_spec(S.SPEC_FILE)

    def differs(self, name, source_part=None):
        rows = bad(S.check_spec(self.spec))
        got = [r for r in rows if r.name == name and (source_part is None or source_part in r.source)]
        self.assertTrue(got, f"no {name} row differs: {[r.line() for r in rows]}")
        return got, rows

    def test_proof_loads_300(self):
        """The issue's input: PROOF_LOADS = (10, 100, 300)."""
        with mock.patch.object(grids, "PROOF_LOADS", (10, 100, 300)):
            got, rows = self.differs("proof.loads_min_inverters")
            rc, out = run_main(FIXTURE)
        sources = {r.source for r in got}
        self.assertIn("the vectors the proof compares", sources)
        self.assertTrue(any("output driver's bench" in s for s in sources), sources)
        for r in got:
            self.assertIn("300", r.line())
            self.assertIn("1000", r.line())
        self.assertEqual({r.name for r in rows}, {"proof.loads_min_inverters"})
        self.assertEqual(rc, 1, out)

    def test_bench_loads_changed_not_the_constant(self):
        """The bench's own vectors (grids.proof_loads) load 300 while PROOF_LOADS still
        says 1000: the checker reads the vectors, so both the bench and the proof fail
        (the proof reads a vector the bench no longer runs)."""
        real = grids.proof_loads
        with mock.patch.object(grids, "proof_loads",
                               lambda kind: tuple(300 if n == 1000 else n for n in real(kind))):
            got, _ = self.differs("proof.loads_min_inverters")
        lines = " ".join(r.line() for r in got)
        self.assertIn("runs no vector proof1000", lines)
        self.assertTrue(any("output driver's bench" in r.source and "300" in r.line() for r in got))

    def test_proof_vector_with_a_capacitor(self):
        real = timing.vectors
        with mock.patch.object(timing, "vectors", lambda cell: [
                (t, tr, n, 1e-12 if t == "proof1000" else c) for t, tr, n, c in real(cell)]):
            got, _ = self.differs("proof.loads_min_inverters")
        self.assertIn("1000 inverters + 1 pF", got[0].line())

    def test_input_transition_constant(self):
        with mock.patch.object(grids, "PROOF_TR", 150e-12):
            got, rows = self.differs("proof.input_transition_ps")
        self.assertIn("150", got[0].line())
        self.assertEqual({r.name for r in rows}, {"proof.input_transition_ps"})

    def test_input_ramp_of_the_bench(self):
        """The bench ramps over 200 ps (10-90 %) while PROOF_TR says 100 ps: the checker
        measures the PWL the bench writes."""
        real = timing.run_vector
        with mock.patch.object(timing, "run_vector",
                               lambda sess, corner, ctx, tr, n, c, W, fine_tmax=None:
                               real(sess, corner, ctx, 2 * tr, n, c, W, fine_tmax)):
            got, _ = self.differs("proof.input_transition_ps")
        self.assertIn("200", got[0].line())

    def test_proof_corner_dropped(self):
        kept = tuple(c for c in C.ALL if c.process != "sf")
        with mock.patch.object(proof.evaluate, "__defaults__", (kept,)):
            got, _ = self.differs("proof.corners_process", "the corners the proof reads")
        self.assertIn("missing: sf", got[0].line())

    def test_proof_not_followed(self):
        """A proof the checker cannot follow is a difference, not a pass."""
        with mock.patch.object(proof, "evaluate", side_effect=RuntimeError("reads a file")):
            got, _ = self.differs("proof.loads_min_inverters", "the vectors the proof compares")
            self.differs("proof.corners_process", "the corners the proof reads")
        self.assertIn("could not be followed", got[0].line())

    def test_load_inverter_wn(self):
        with mock.patch.object(timing, "INV1", timing.INV1.replace("W=0.42", "W=0.5")):
            got, rows = self.differs("min_inverter.wn_um", "timing bench")
        self.assertIn("0.5", got[0].line())
        self.assertIn("0.42", got[0].line())
        self.assertEqual({r.name for r in rows}, {"min_inverter.wn_um"})

    def test_load_inverter_device_and_length(self):
        inv = timing.INV1.replace("nfet_01v8 ", "nfet_01v8_lvt ").replace("L=0.15", "L=0.18")
        with mock.patch.object(timing, "INV1", inv):
            self.differs("min_inverter.nfet", "timing bench")
            self.differs("min_inverter.l_um", "timing bench")

    def test_load_inverter_other_subcircuit(self):
        """The bench loads with another subcircuit than the one that matches: the checker
        parses the subcircuit the load instance calls."""
        inv = timing.INV1 + "\n" + timing.INV1.replace("umb_load_inv1", "umb_load_big").replace("W=0.42", "W=4.2")
        real = timing.circuit
        with mock.patch.object(timing, "INV1", inv), mock.patch.object(
                timing, "circuit", lambda *a, **k: real(*a, **k).replace(" umb_load_inv1\n", " umb_load_big\n")):
            got, _ = self.differs("min_inverter.wn_um", "timing bench")
        self.assertIn("4.2", got[0].line())

    def test_parasitics_inverter(self):
        with mock.patch.object(parasitics, "INV1", parasitics.INV1.replace("W=0.84", "W=1.0")):
            self.differs("min_inverter.wp_um", "parasitics")

    def test_vocabulary_inv1(self):
        with mock.patch.dict(config.STAGE_KINDS, INV=(2.0, 1.5)):
            self.differs("min_inverter.wn_um", "vocabulary")

    def _sizing_patch(self, cell, **attrs):
        real = slices.load

        def load(c, *a, **k):
            r = real(c, *a, **k)
            if c == cell:
                for k_, v in attrs.items():
                    setattr(r[2], k_, v(getattr(r[2], k_)))
            return r
        return mock.patch.object(slices, "load", load)

    def test_driver_stages_taper_x(self):
        with self._sizing_patch("umb_drv_sf_x2", stages=lambda s: s + ["INV"]):
            got, _ = self.differs("driver.stages", "1.8 V")
        self.assertIn("umb_drv_sf_x2", got[0].line())
        with self._sizing_patch("umb_hv_drv_sr_x4", taper=lambda t: 2.5):
            got, _ = self.differs("driver.taper", "3.3 V")
        self.assertIn("umb_hv_drv_sr_x4", got[0].line())
        with self._sizing_patch("umb_drv_sym_x4", x=lambda x: 16):
            got, _ = self.differs("driver.x_allowed", "drives")
        self.assertIn("not allowed: 16", got[0].line())
        with mock.patch.object(config, "ALLOWED_X", (1, 2, 4, 8)):
            self.differs("driver.x_allowed", "ALLOWED_X")

    def test_committed_report_table(self):
        """A committed proof report whose rows load 300 fails against the spec."""
        with open(os.path.join(ROOT, S.PROOF_REPORT)) as f:
            txt = f.read()
        damaged = re.sub(r"^(\| \w+ \| x\d \| s[fr] \| )1000 \|", r"\g<1>300 |", txt, flags=re.M)
        self.assertNotEqual(damaged, txt)
        with tempfile.TemporaryDirectory() as d:
            p = os.path.join(d, "proof.md")
            with open(p, "w") as f:
                f.write(damaged)
            with mock.patch.object(S, "PROOF_REPORT", p):
                got, _ = self.differs("proof.loads_min_inverters", p)
            self.assertIn("300", got[0].line())
            with open(p, "w") as f:
                f.write(txt.replace("| sf_025C_1v80 |", "| xx_025C_1v80 |"))
            with mock.patch.object(S, "PROOF_REPORT", p):
                got, _ = self.differs("proof.corners_process", p)
            self.assertIn("xx_025C_1v80", got[0].line())


def damage_first_slot(text, stated):
    """The text with the first slot of the statement's first occurrence changed."""
    rx, kinds = S.phrase_re(stated.phrase)
    m = rx.search(text)
    a, b = m.span(1)
    slot = text[a:b]
    if kinds[0] in ("num", "list"):
        n = re.search(S.NUM, slot)
        new = slot[:n.start()] + "7" + slot[n.start():]              # 1000 -> 71000, 0.05 -> 70.05
    elif kinds[0] == "names":
        new = "xx_999C_9v99, " + slot
    else:
        new = slot + " x"
    return text[:a] + new + text[b:]


class Stated(unittest.TestCase):
    """Every value stated in prose holds, and each statement fails when its value
    (or the constant behind it) changes, or when it is no longer found."""

    lib = None

    @classmethod
    def setUpClass(cls):
        cls.lib = S.Library()

    def prose(self, rel):
        return S.prose_text(rel)

    def test_every_statement_holds(self):
        rows = S.check_stated(self.lib)
        self.assertEqual([r.line() for r in bad(rows)], [])
        self.assertEqual(len(rows), len(S.stated_values()))
        self.assertEqual(len({s.name for s in S.stated_values()}), len(rows), "statement names must be unique")

    def test_each_statement_fails_on_a_changed_value(self):
        for st in S.stated_values():
            rel = st.paths(self.lib)[0]
            with self.subTest(st.name):
                damaged = damage_first_slot(self.prose(rel), st)
                [row] = S.check_stated(self.lib, {rel: damaged}, only={st.name})
                self.assertFalse(row.ok, row.line())

    def test_each_statement_fails_when_reworded(self):
        for st in S.stated_values():
            rel = st.paths(self.lib)[0]
            with self.subTest(st.name):
                rx, _ = S.phrase_re(st.phrase)
                [row] = S.check_stated(self.lib, {rel: rx.sub("(reworded)", self.prose(rel))}, only={st.name})
                self.assertFalse(row.ok, row.line())
                self.assertIn("not found", row.line())

    def test_proof_constants_changed(self):
        with mock.patch.object(grids, "PROOF_LOADS", (10, 100, 300)):
            names = {r.name for r in bad(S.check_stated())}
        for n in ("proof loads (timing bench)", "post-layout verdict loads (drivers, receivers)",
                  "proof loads, input transition (docstring)"):
            self.assertIn(n, names)
        with mock.patch.object(grids, "PROOF_TR", 150e-12):
            names = {r.name for r in bad(S.check_stated())}
        for n in ("proof report: corners, input, load inverter", "1.8 V datasheets: input, load of the table",
                  "kit comparison: input, load inverter", "3.3 V proof report: input, loads"):
            self.assertIn(n, names)
        # the Verilog views' condition is the view writer's own (read from the Liberty there)
        from umbrellapad import verilog
        for attr, val, want in (("SPEC_TR", 150e-12, ("1.8 V Verilog: input, load of the specify delays",
                                                       "3.3 V driver Verilog: input, load of the specify delays",
                                                       "3.3 V receiver Verilog: input, load of the specify delays")),
                                ("SPEC_N", 50, ("1.8 V Verilog: input, load of the specify delays",
                                                "3.3 V receiver Verilog: input, load of the specify delays")),
                                ("HV_SPEC_PF", 5.0, ("3.3 V driver Verilog: input, load of the specify delays",))):
            with mock.patch.object(verilog, attr, val):
                names = {r.name for r in bad(S.check_stated())}
            for n in want:
                self.assertIn(n, names, attr)
        with mock.patch.object(timing, "INV1", timing.INV1.replace("W=0.84", "W=1.0")):
            names = {r.name for r in bad(S.check_stated())}
            self.assertIn("Wp 1, ", proof.load_inverter_text())
        self.assertTrue({"timing bench load inverter (docstring)", "proof report: corners, input, load inverter",
                         "kit comparison: input, load inverter"} <= names, names)
        with mock.patch.object(proof, "PEAK_RATIO_TARGET", 0.6):
            names = {r.name for r in bad(S.check_stated())}
        self.assertIn("proof's stated targets (docstring)", names)

    def test_proof_report_header_from_the_bench(self):
        """The proof report states the input transition and the load inverter the bench
        uses (umbrellapad.proof writes them from grids.PROOF_TR and timing.INV1)."""
        with open(os.path.join(ROOT, S.PROOF_REPORT)) as f:
            head = f.read(2000)
        self.assertIn(f"{grids.PROOF_TR * 1e12:g} ps input (10-90 %),", head)
        self.assertIn(f"load of N minimum inverters ({proof.load_inverter_text()}).", head)

    def test_grid_constants_changed(self):
        pad = dict(grids.GRIDS["pad_out"], c=grids.GRIDS["pad_out"]["c"][:-1] + (20e-12,))
        with mock.patch.dict(grids.GRIDS, pad_out=pad):
            names = {r.name for r in bad(S.check_stated())}
        for n in ("pad drivers' grid: highest input slew, highest load",
                  "Liberty grids (pad drivers; receivers and series stage)",
                  "datasheets' 25 pF toggle rate load on the grid", "Liberty: pad drivers' delay template",
                  "Liberty: pad drivers' power template"):
            self.assertIn(n, names)
        core = dict(grids.GRIDS["core_out"], tr=grids.GRIDS["core_out"]["tr"][:-1] + (3e-9,))
        with mock.patch.dict(grids.GRIDS, core_out=core):
            names = {r.name for r in bad(S.check_stated())}
        self.assertIn("Liberty: receivers' delay template", names)
        with mock.patch.dict(grids.ENABLE, c=(0.005e-12, 0.5e-12, 3e-12, 25e-12)):
            names = {r.name for r in bad(S.check_stated())}
        self.assertTrue({"tri-state enable grid", "Verilog enable arcs' grid point",
                         "Liberty: enable template"} <= names, names)

    def test_step_control_changed(self):
        with mock.patch.dict(grids.OPTIONS, pad_out=grids.OPTIONS["pad_out"].replace("trtol=3", "trtol=2")):
            names = {r.name for r in bad(S.check_stated())}
        self.assertTrue({"characterization step control", "characterization step control (comment)",
                         "kit comparison: our characterization's step control"} <= names, names)

    def test_ring_sdc_changed(self):
        for attr, value, want in (("PERIOD", 25.0, {"ring SDC: clock, output load and delay, input delay (docstring)",
                                                   "mixed ring SDC: clock period"}),
                                  ("LOAD", 2.0, {"ring SDC: clock, output load and delay, input delay (docstring)",
                                                 "1.8 V ring SDC: output load and delay"}),
                                  ("EXT", 0.5, {"1.8 V ring SDC: output load and delay"})):
            with self.subTest(attr), mock.patch.object(ringsta, attr, value):
                names = {r.name for r in bad(S.check_stated())}
                self.assertTrue(want <= names, names)
        real = ringsta.script
        with mock.patch.object(ringsta, "script",
                               lambda *a: real(*a).replace("set_input_delay 0 ", "set_input_delay 2 ")):
            names = {r.name for r in bad(S.check_stated())}
        self.assertIn("ring SDC: clock, output load and delay, input delay (docstring)", names)

    def test_sdc_units(self):
        """The SDC's numbers are in the units of the Liberty OpenSTA reads first."""
        with tempfile.TemporaryDirectory() as d:
            p = os.path.join(d, "a.lib")
            with open(p, "w") as f:
                f.write('library (x) {\n  time_unit : "1ps";\n  capacitive_load_unit(1.0, "ff");\n')
            self.assertEqual(S.liberty_units(p), (1e-3, 1e-3))
            with mock.patch.object(S, "liberty_units", lambda path: (1e-3, 1.0)):
                names = {r.name for r in bad(S.check_stated())}
            self.assertIn("mixed ring SDC: clock period", names)
            with open(p, "w") as f:
                f.write("library (x) {\n")
            self.assertTrue(all(isinstance(u, S.Conflict) for u in S.liberty_units(p)))


if __name__ == "__main__":
    unittest.main()
