"""The values the request states, held to what the library simulates and builds;
and every value the project states in prose, held to the constant it describes.

  python -m umbrellapad.specvalues [--stated] [SPEC.toml ...]

A spec file (tests/cases/request_values.toml, the request's own values, is the
default; tests/fixtures/cases/c-spec-values/spec.toml is the shared case):

  [proof]        loads_min_inverters = [10, 100, 1000]
                 input_transition_ps = 100                 (10-90 %)
                 corners_process     = ["tt", "ss", "ff", "sf", "fs"]
  [min_inverter] nfet, pfet (model names), wn_um, wp_um, l_um
  [driver]       stages = 4, taper = 3, x_allowed = [1, 2, 3, 4, 8]

What the library is read from (never a constant beside the code that uses it):

  proof loads, corners   umbrellapad.proof.evaluate(), the proof as `make proof` runs
                         it, on a stand-in for the characterization results that
                         records every (cell, corner, vector) it reads; each vector
                         is looked up in the cell's timing bench
                         (char.benches.timing.vectors) and applied to a recording
                         stand-in for the ngspice session (timing.run_vector): the
                         load is the current-controlled source's gain + 1 inverters
                         (0 when the inverter branch is cut off), plus the capacitor
                         the vector sets; the same for every 1.8 V output driver's
                         own bench, and the N and corner columns of the committed
                         reports/proof.md;
  input transition       the 10-90 % time of the input ramp run_vector writes into
                         the bench's PWL source, rising and falling, every proof
                         vector of every output driver;
  minimum inverter       the subcircuit the bench's load instance calls (the one
                         in series with the source the CCCS copies), parsed from
                         the bench circuit timing.circuit writes; the parasitics
                         bench's own load inverter; and the vocabulary's INV1 at x = 1
                         as config.Sizing derives it from the rule table's K;
  driver                 the stage count, taper and x of every output driver's
                         sizing file as config.Sizing reads it; config.ALLOWED_X.

--stated (and the default run without a spec argument) also checks every value
the project states in prose -- README.md, docstrings and comments, the headers of
committed reports and views (datasheets, Verilog comments, Liberty templates) --
against what the code uses: the proof's loads and input transition, the load
inverter, the Liberty grids' stated ranges, the step control, the ring's SDC
(the script umbrellapad.ringsta writes, in the units of the Liberty it reads
first).  A statement that is no longer found (reworded) is a difference too.

Prints one line per value: name, the spec's (or prose's) value, the library's,
ok / DIFFERS and where.  Exit 0 when all hold, 1 on any difference, 2 on a
malformed spec (one line naming the file and the field)."""
import argparse
import functools
import math
import os
import re
import sys
import tempfile

from . import ROOT, InputError

SPEC_FILE = os.path.join(ROOT, "tests", "cases", "request_values.toml")
NO_EXTRA_C = 1e-18        # a proof vector adds no capacitor of its own (the bench sets 1e-21 F)
PROOF_REPORT = "reports/proof.md"
DATASHEET_VECTOR = "proof100"          # the vector of a 1.8 V datasheet's timing table (umbrellapad.datasheet)

# ------------------------------------------------------------------ the spec file

FIELDS = {
    "proof": {"loads_min_inverters": "ints", "input_transition_ps": "num", "corners_process": "procs"},
    "min_inverter": {"nfet": "str", "pfet": "str", "wn_um": "num", "wp_um": "num", "l_um": "num"},
    "driver": {"stages": "int", "taper": "num", "x_allowed": "ints"},
}


def load_spec(path):
    """{'section.field': value} of a spec file; InputError naming the file and the
    field when it is malformed, lacks a field or has one this checker does not know."""
    from .config import load_toml
    from .corners import PROCESSES
    d = load_toml(path)
    for sec in d:
        if sec not in FIELDS:
            raise InputError(path, sec, f"unknown section (expected {', '.join(FIELDS)})")
    out = {}
    for sec, fields in FIELDS.items():
        t = d.get(sec)
        if not isinstance(t, dict):
            raise InputError(path, sec, "section missing")
        for k in t:
            if k not in fields:
                raise InputError(path, f"{sec}.{k}", f"unknown field (expected {', '.join(fields)})")
        for k, kind in fields.items():
            f = f"{sec}.{k}"
            if k not in t:
                raise InputError(path, f, "missing")
            v = t[k]
            num = lambda x: isinstance(x, (int, float)) and not isinstance(x, bool)       # noqa: E731
            if kind == "num" and not (num(v) and math.isfinite(v) and v > 0):
                raise InputError(path, f, f"must be a positive number, got {v!r}")
            if kind == "int" and not (isinstance(v, int) and not isinstance(v, bool) and v > 0):
                raise InputError(path, f, f"must be a positive integer, got {v!r}")
            if kind == "str" and not (isinstance(v, str) and v.strip()):
                raise InputError(path, f, f"must be a name, got {v!r}")
            if kind in ("ints", "procs"):
                if not isinstance(v, list) or not v:
                    raise InputError(path, f, f"must be a non-empty list, got {v!r}")
                for i, x in enumerate(v):
                    if kind == "ints" and not (isinstance(x, int) and not isinstance(x, bool) and x > 0):
                        raise InputError(path, f"{f}[{i}]", f"must be a positive integer, got {x!r}")
                    if kind == "procs" and x not in PROCESSES:
                        raise InputError(path, f"{f}[{i}]", f"{x!r} is not a process corner "
                                         f"({', '.join(PROCESSES)})")
                if len(set(v)) != len(v):
                    raise InputError(path, f, f"names a value twice: {v!r}")
            out[f] = v
    return out


# ------------------------------------------------------------------ values and rows

class Conflict(str):
    """A library value that cannot be one number: the places that use it disagree,
    or the value is missing.  Never equal to anything."""


class OneOf(tuple):
    """The prose value must be one of these."""


def same(a, b):
    if isinstance(a, Conflict) or isinstance(b, Conflict):
        return False
    if isinstance(b, OneOf):
        return any(same(a, x) for x in b)
    if isinstance(a, (tuple, list)) or isinstance(b, (tuple, list)):
        return (isinstance(a, (tuple, list)) and isinstance(b, (tuple, list)) and len(a) == len(b)
                and all(same(x, y) for x, y in zip(a, b)))
    if isinstance(a, str) or isinstance(b, str):
        return a == b
    return math.isclose(a, b, rel_tol=1e-6, abs_tol=1e-12)


def fmt(v):
    if isinstance(v, Conflict):
        return str(v)
    if isinstance(v, OneOf):
        return "one of " + ", ".join(fmt(x) for x in v)
    if isinstance(v, (tuple, list)):
        return ", ".join(fmt(x) for x in v)
    if isinstance(v, float):
        return f"{v:.6g}"
    return str(v)


class Row:
    def __init__(self, name, source, spec, lib, ok=None, note=""):
        self.name, self.source, self.spec, self.lib, self.note = name, source, spec, lib, note
        self.ok = same(spec, lib) if ok is None else ok

    def line(self, width=(46, 22, 30), label="spec"):
        a, b, c = width
        return (f"{self.name:<{a}} {label} {fmt(self.spec):<{b}} library {fmt(self.lib):<{c}} "
                f"{'ok' if self.ok else 'DIFFERS'}  [{self.source}]" + (f"  {self.note}" if self.note else ""))


# ------------------------------------------------------------------ what the library uses

class _Stop(Exception):
    pass


class _Recorder:
    """Stands in for an ngspice session (char.ngspice.Session): keeps every
    command and stops the vector at its transient."""

    def __init__(self):
        self.cmds = []

    def cmd(self, c):
        self.cmds.append(c)

    def tran(self, *a):
        raise _Stop()


class _Any(dict):
    """Stands in for a vector's derived figures: any figure is 1."""

    def __getitem__(self, k):
        return 1.0


def _num_unit(s):
    """A SPICE number -> float (suffixes f p n u m k meg)."""
    m = re.fullmatch(r"([-+]?[\d.]+(?:[eE][-+]?\d+)?)(meg|[fpnumk])?", s.strip().lower())
    if not m:
        raise ValueError(f"not a SPICE number: {s!r}")
    return float(m.group(1)) * {None: 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
                                "k": 1e3, "meg": 1e6}[m.group(2)]


def crossing_10_90(pts, swing):
    """(rising, falling) 10-90 % times of a PWL [(t, v)] between 0 and `swing`."""
    def cross(level, up):
        for (t0, v0), (t1, v1) in zip(pts, pts[1:]):
            if (v0 < level <= v1) if up else (v0 > level >= v1):
                return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        return None
    r10, r90 = cross(0.1 * swing, True), cross(0.9 * swing, True)
    f90, f10 = cross(0.9 * swing, False), cross(0.1 * swing, False)
    if None in (r10, r90, f90, f10):
        return None, None
    return r90 - r10, f10 - f90


def subckt_devices(text, name=None):
    """[(model, W um, L um)] of the devices of subcircuit `name` (the first one when
    None) in a netlist text; plain W / L numbers are micrometres (the kit's models)."""
    out, inside = [], False
    for ln in text.splitlines():
        w = ln.split()
        if not w or w[0].startswith("*"):
            continue
        if w[0].lower() == ".subckt":
            inside = name is None or w[1] == name
            continue
        if w[0].lower() == ".ends":
            if inside:
                return out
            continue
        if inside and w[0][0].lower() in "xm":
            params = {k.lower(): v for k, v in (t.split("=", 1) for t in w[1:] if "=" in t)}
            model = [t for t in w[1:] if "=" not in t][-1]
            dims = []
            for k in ("w", "l"):
                x = _num_unit(params[k]) if k in params else float("nan")
                dims.append(x * 1e6 if x < 1e-3 else x)          # metres -> um; plain numbers are um
            out.append((model, dims[0], dims[1]))
    return out if inside else None


def inverter_values(devs, where):
    """{nfet, pfet, wn_um, wp_um, l_um} of an inverter's devices; a Conflict per field
    that the devices do not give as one value."""
    if not devs:
        c = Conflict(f"no subcircuit in {where}")
        return dict(nfet=c, pfet=c, wn_um=c, wp_um=c, l_um=c)
    n = [d for d in devs if "nfet" in d[0]]
    p = [d for d in devs if "pfet" in d[0]]
    out = {}
    for key, ds in (("nfet", n), ("pfet", p)):
        models = sorted({d[0] for d in ds})
        out[key] = models[0] if len(models) == 1 else Conflict(f"{len(models)} {key} models: {models}")
    out["wn_um"] = sum(d[1] for d in n) if n else Conflict("no nfet")
    out["wp_um"] = sum(d[1] for d in p) if p else Conflict("no pfet")
    ls = sorted({round(d[2], 6) for d in devs})
    out["l_um"] = ls[0] if len(ls) == 1 else Conflict(f"L differs between devices: {ls}")
    return out


class Library:
    """What the library simulates and builds, read from the code paths that use it
    (each value computed once per instance: make a new one after changing the code)."""

    # --- cells
    @functools.cached_property
    def rules(self):
        from .config import Rules
        return Rules()

    @functools.lru_cache(maxsize=None)
    def sizing(self, cell):
        from . import slices
        return slices.load(cell, self.rules)[2]

    @functools.cached_property
    def output_drivers(self):
        """1.8 V output drivers (tapered and tri-state): what the request calls drivers."""
        from . import slices
        return [c for c in slices.driver_names() if self.sizing(c).kind in ("tapered", "tristate")]

    @functools.cached_property
    def receivers(self):
        from . import slices
        return [c for c in slices.driver_names() if self.sizing(c).kind == "receiver"]

    @functools.cached_property
    def hv_output_drivers(self):
        from . import slices
        return [c for c in slices.hv_driver_names() if self.sizing(c).kind in ("tapered", "tristate")]

    @functools.cached_property
    def hv_receivers(self):
        from . import slices
        return [c for c in slices.hv_driver_names() if self.sizing(c).kind == "receiver"]

    # --- the timing bench
    @functools.lru_cache(maxsize=None)
    def vectors(self, cell):
        """{tag: (tr, n, c)} of the cell's timing bench, in run order."""
        from .char.benches import timing
        return {t: (tr, n, c) for t, tr, n, c in timing.vectors(cell)}

    @functools.lru_cache(maxsize=None)
    def applied(self, cell, tag):
        """What one vector of the timing bench applies to the circuit: {tr_rise, tr_fall
        (10-90 % of the input PWL), n (load inverters), c (F), elements}."""
        from . import corners as C
        from .char.benches import timing
        from .char.measure import Ctx
        tr, n, c = self.vectors(cell)[tag]
        rec, corner = _Recorder(), C.TYPICAL
        try:
            timing.run_vector(rec, corner, Ctx(cell, corner.name, tag), tr, n, c, 10e-9)
        except _Stop:
            pass
        out = dict(elements={})
        for cmd in rec.cmds:
            m = re.match(r"alter\s+@(\w+)\[pwl\]\s*=\s*\[(.*)\]", cmd)
            if m:
                v = [float(x) for x in m.group(2).split()]
                pts = list(zip(v[0::2], v[1::2]))
                out["tr_rise"], out["tr_fall"] = crossing_10_90(pts, corner.vdd)
                continue
            m = re.match(r"alter\s+(\w+)\s+(\w+)\s*=\s*(\S+)", cmd)
            if m:
                out["elements"][m.group(1).lower()] = (m.group(2).lower(), float(m.group(3)))
        el = out["elements"]
        # the inverter branch: the series resistor is closed (1 mohm) or cut off (1 Tohm);
        # the CCCS adds gain x the one real inverter's input current
        gain = next((v for k, (p, v) in el.items() if p == "gain"), None)
        res = next((v for k, (p, v) in el.items() if p == "r"), None)
        cap = next((v for k, (p, v) in el.items() if p == "c"), None)
        out["n"] = (round(gain) + 1 if res is not None and res < 1.0 else 0) if gain is not None else None
        out["c"] = cap
        return out

    @functools.lru_cache(maxsize=None)
    def bench_text(self, cell):
        """The timing bench circuit of a cell as timing.circuit writes it (on the
        cell's hand CDL: the load side is the same for any netlist of the cell)."""
        from . import corners as C, slices
        from .char.benches import timing
        m, _ = timing.roles(cell)
        cdl = os.path.join(slices.cell_dir(cell), f"{cell}.cdl")
        return timing.circuit(cell, C.TYPICAL, "fet", ref=(cdl, cell, m))

    def load_subckt(self, cell):
        """The name of the subcircuit the bench loads the output with: the instance on
        the source whose current the CCCS (the element run_vector sets the gain of) copies."""
        cell_vecs = [t for t in self.vectors(cell) if t.startswith("proof")]
        if not cell_vecs:
            return Conflict(f"{cell}: no proof vector")
        el = self.applied(cell, cell_vecs[0])["elements"]
        cccs = next((k for k, (p, _) in el.items() if p == "gain"), None)
        lines = [ln.split() for ln in self.bench_text(cell).splitlines() if ln.split()]
        f = next((w for w in lines if cccs and w[0].lower() == cccs), None)
        if f is None or len(f) < 5:
            return Conflict(f"{cell}: no CCCS {cccs!r} in the bench")
        v = next((w for w in lines if w[0].lower() == f[3].lower()), None)
        if v is None:
            return Conflict(f"{cell}: no source {f[3]} in the bench")
        xs = [w for w in lines if w[0][0].lower() == "x" and set(w[1:-1]) & set(v[1:3])]
        if len(xs) != 1:
            return Conflict(f"{cell}: {len(xs)} instances on {v[0]}")
        return xs[0][-1]

    @functools.cached_property
    def load_inverter(self):
        """{nfet, pfet, wn_um, wp_um, l_um} of the bench's load inverter (every output
        driver's bench must load with the same subcircuit)."""
        names = {self.load_subckt(c) for c in self.output_drivers}
        if len(names) != 1 or isinstance(next(iter(names)), Conflict):
            c = Conflict(f"load subcircuits: {sorted(names)}")
            return dict(nfet=c, pfet=c, wn_um=c, wp_um=c, l_um=c)
        name = names.pop()
        cell = self.output_drivers[0]
        return inverter_values(subckt_devices(self.bench_text(cell), name), f"{cell}'s bench ({name})")

    @functools.cached_property
    def parasitics_inverter(self):
        from . import parasitics
        return inverter_values(subckt_devices(parasitics.INV1), "parasitics.INV1")

    @functools.cached_property
    def vocabulary_inv1(self):
        """INV1 of the vocabulary: config.Sizing's derivation at x = 1, stage INV, on the
        rule table (K = Wmin / Lmin)."""
        from .config import Sizing
        with tempfile.TemporaryDirectory() as d:
            p = os.path.join(d, "sizing.toml")
            with open(p, "w") as f:
                f.write('[driver]\nname = "inv1"\nkind = "tapered"\nx = 1\ntaper = 1\nstages = ["INV"]\n')
            st = Sizing(p, self.rules).devices[0]
        dv = self.rules.devices
        return dict(nfet=dv["nfet"], pfet=dv["pfet"], wn_um=st["n"]["W"] / 1000, wp_um=st["p"]["W"] / 1000,
                    l_um=(st["n"]["L"] / 1000 if st["n"]["L"] == st["p"]["L"]
                          else Conflict(f"L {st['n']['L']} / {st['p']['L']} nm")))

    # --- the proof
    @functools.cached_property
    def proof_trace(self):
        """(reads, rows): every (cell, corner, vector tag) umbrellapad.proof.evaluate()
        reads from the characterization results, and the rows it makes of them."""
        from . import proof
        reads = []

        class Results(dict):
            def __init__(self, cell, corner):
                super().__init__()
                self.cell, self.corner = cell, corner

            def __getitem__(self, tag):
                reads.append((self.cell, self.corner, tag))
                return {}

        saved = proof.load, proof.vfig, proof.works
        proof.load = lambda cell, corner: {"timing": Results(cell, corner)}
        proof.vfig, proof.works = (lambda m, V: _Any()), (lambda m, V: True)
        try:
            rows, _ = proof.evaluate()
        except Exception as e:          # the proof asks for more than results: say so, as a difference
            reads, rows = [], []
            self.trace_error = f"the proof could not be followed ({type(e).__name__}: {e})"
        finally:
            proof.load, proof.vfig, proof.works = saved
        return reads, rows

    def _loads_of(self, pairs):
        """The load (inverters) of (cell, tag) pairs as the bench applies them ->
        a sorted tuple, or a Conflict naming what is wrong."""
        ns, bad = set(), []
        for cell, tag in sorted(set(pairs)):
            if tag not in self.vectors(cell):
                bad.append(f"{cell}'s bench runs no vector {tag}")
                continue
            a = self.applied(cell, tag)
            if a["n"] is None:
                bad.append(f"{cell} {tag}: no load inverters set")
                continue
            if a["c"] is not None and a["c"] > NO_EXTRA_C:
                bad.append(f"{cell} {tag}: {a['n']} inverters + {a['c'] * 1e12:g} pF")
            ns.add(a["n"])
        if bad:
            return Conflict("; ".join(bad[:3]) + (f" (+{len(bad) - 3})" if len(bad) > 3 else ""))
        return tuple(sorted(ns))

    @functools.cached_property
    def proof_loads(self):
        """The loads of the vectors the proof compares (and the N it reports for them)."""
        reads, rows = self.proof_trace
        if not reads:
            return Conflict(getattr(self, "trace_error", "the proof reads no vector"))
        got = self._loads_of((c, t) for c, _, t in reads)
        said = tuple(sorted({r["load"] for r in rows}))
        if not isinstance(got, Conflict) and not same(got, said):
            return Conflict(f"the proof reports N = {fmt(said)} for vectors that load {fmt(got)}")
        return got

    def bench_proof_loads(self, cells):
        """The proof vectors' loads, the same for every cell of `cells`, or a Conflict."""
        per = {}
        for c in cells:
            per.setdefault(self._loads_of((c, t) for t in self.vectors(c) if t.startswith("proof")), []).append(c)
        if len(per) == 1:
            return next(iter(per))
        return Conflict("; ".join(f"{fmt(k)} ({', '.join(v)})" for k, v in per.items()))

    @functools.cached_property
    def proof_transition(self):
        """The proof vectors' 10-90 % input transition (s), every output driver, both edges."""
        ts = set()
        for c in self.output_drivers:
            for t in self.vectors(c):
                if t.startswith("proof"):
                    a = self.applied(c, t)
                    if a.get("tr_rise") is None:
                        return Conflict(f"{c} {t}: no input ramp")
                    ts |= {round(a["tr_rise"], 18), round(a["tr_fall"], 18)}
        if len(ts) != 1:
            return Conflict("input transitions " + ", ".join(f"{x * 1e12:.6g} ps" for x in sorted(ts)))
        return ts.pop()

    @functools.cached_property
    def proof_corners(self):
        """The corner names the proof reads, in order."""
        from . import corners as C
        reads, _ = self.proof_trace
        return tuple(dict.fromkeys(C.get(k).name for _, k, _ in reads))

    @functools.cached_property
    def report_table(self):
        """(corners, loads) of the committed proof report's table, or Conflicts."""
        p = os.path.join(ROOT, PROOF_REPORT)
        if not os.path.exists(p):
            c = Conflict(f"{PROOF_REPORT} missing")
            return c, c
        head, corners_, loads = None, [], []
        for ln in open(p).read().splitlines():
            cols = [x.strip() for x in ln.strip().strip("|").split("|")]
            if head is None and cols[:1] == ["corner"] and "N" in cols:
                head = cols
                continue
            if head and ln.startswith("|") and not set(ln) <= set("|-: "):
                row = dict(zip(head, cols))
                corners_.append(row["corner"])
                loads.append(int(row["N"]))
            elif head and not ln.startswith("|"):
                break
        if not loads:
            c = Conflict(f"{PROOF_REPORT}: no proof table")
            return c, c
        return tuple(dict.fromkeys(corners_)), tuple(sorted(set(loads)))

    # --- grids, step control, the ring's SDC
    @functools.lru_cache(maxsize=None)
    def hv_vectors(self, cell):
        """[(tag, tr, n, c)] of a 3.3 V slice's bench (char.benches.hv.vectors)."""
        from .char.benches import hv as hvb
        return tuple(hvb.vectors(cell))

    def bench_grid(self, cells, hv=False):
        """(input transitions, loads) of the Liberty vectors of the cells' bench, the
        same for every cell, or a Conflict."""
        from .char.benches import timing
        per = {}
        for c in cells:
            vs = [v for v in (self.hv_vectors(c) if hv else timing.vectors(c)) if v[0].startswith("lib")]
            g = (tuple(sorted({v[1] for v in vs})), tuple(sorted({v[3] for v in vs})))
            per.setdefault(g, []).append(c)
        if len(per) == 1:
            return next(iter(per))
        return Conflict("the cells' grids differ: " + "; ".join(", ".join(v) for v in per.values()))

    @functools.cached_property
    def pad_grid(self):
        return self.bench_grid(self.output_drivers)

    @functools.cached_property
    def core_grid(self):
        return self.bench_grid(self.receivers + ["umb_sres"])

    @functools.cached_property
    def hv_pad_grid(self):
        return self.bench_grid(self.hv_output_drivers, hv=True)

    @functools.cached_property
    def hv_core_grid(self):
        return self.bench_grid(self.hv_receivers, hv=True)

    def hv_vector(self, cell, tag):
        v = {t: (tr, n, c) for t, tr, n, c in self.hv_vectors(cell)}
        return v.get(tag) or Conflict(f"{cell}'s bench runs no vector {tag}")

    def hv_proof(self, cells, what):
        """The 3.3 V proof vectors' loads (what = 'n': inverters, 'c': F) of `cells`."""
        per = {}
        for c in cells:
            vs = [v for v in self.hv_vectors(c) if v[0].startswith("proof")]
            per.setdefault(tuple(v[2] if what == "n" else v[3] for v in vs), []).append(c)
        return next(iter(per)) if len(per) == 1 else Conflict("the cells' proof loads differ")

    @staticmethod
    def options(kind):
        """{'method', 'reltol', 'trtol'} of the step control the bench of `kind` uses."""
        from .char import grids
        return dict(re.findall(r"(\w+)=(\S+)", grids.options_of(kind)))

    @functools.lru_cache(maxsize=None)
    def sdc(self, family):
        """{'period', 'input_delay' (ns), 'output_delay' (ns), 'load' (pF)} of the
        constraints umbrellapad.ringsta writes for the ring, in the units of the Liberty
        OpenSTA reads first."""
        from . import ringsta
        cs = ringsta.corners(family)
        if not cs:
            c = Conflict("no Liberty corner")
            return dict(period=c, input_delay=c, output_delay=c, load=c)
        ours, kit, _ = cs[0]
        txt = ringsta.script(ours, kit, "ring.v", family)
        first = re.search(r"^read_liberty\s+(\S+)", txt, re.M).group(1)
        t_ns, c_pf = liberty_units(first)
        out = {}
        for key, pat, scale in (("period", r"^create_clock\b[^\n]*?-period\s+(\S+)", t_ns),
                                ("input_delay", r"^set_input_delay\s+(\S+)", t_ns),
                                ("output_delay", r"^set_output_delay\s+(\S+)", t_ns),
                                ("load", r"^set_load\s+(\S+)", c_pf)):
            m = re.search(pat, txt, re.M)
            if not m:
                out[key] = Conflict(f"no {key} in the script ringsta writes")
            elif isinstance(scale, Conflict):
                out[key] = scale
            else:
                out[key] = float(m.group(1)) * scale
        return out


def liberty_units(path):
    """(ns per time unit, pF per capacitance unit) of a Liberty file, or Conflicts."""
    try:
        with open(path) as f:
            head = f.read(20000)
    except OSError:
        c = Conflict(f"cannot read {path}")
        return c, c
    t = re.search(r'time_unit\s*:\s*"1(ps|ns|us)"', head)
    c = re.search(r'capacitive_load_unit\s*\(\s*([\d.]+)\s*,\s*"?(ff|pf)"?\s*\)', head, re.I)
    tn = {"ps": 1e-3, "ns": 1.0, "us": 1e3}[t.group(1)] if t else Conflict(f"no time_unit in {path}")
    cp = (float(c.group(1)) * {"ff": 1e-3, "pf": 1.0}[c.group(2).lower()] if c
          else Conflict(f"no capacitive_load_unit in {path}"))
    return tn, cp


# ------------------------------------------------------------------ the spec check

def check_spec(spec, lib=None):
    """[Row] comparing a spec (load_spec) with the library."""
    from . import corners as C, config
    lib = lib or Library()
    rows = []
    s = spec
    # the proof's loads
    rows.append(Row("proof.loads_min_inverters", "the vectors the proof compares",
                    tuple(sorted(s["proof.loads_min_inverters"])), lib.proof_loads))
    rows.append(Row("proof.loads_min_inverters", f"every 1.8 V output driver's bench ({len(lib.output_drivers)})",
                    tuple(sorted(s["proof.loads_min_inverters"])), lib.bench_proof_loads(lib.output_drivers)))
    rep_corners, rep_loads = lib.report_table
    rows.append(Row("proof.loads_min_inverters", f"{PROOF_REPORT} table",
                    tuple(sorted(s["proof.loads_min_inverters"])), rep_loads))
    # the input transition
    tr = lib.proof_transition
    rows.append(Row("proof.input_transition_ps", "the bench's input ramp, 10-90 %, proof vectors",
                    float(s["proof.input_transition_ps"]), tr if isinstance(tr, Conflict) else tr * 1e12))
    # the corners: each process of the spec among the proof's corners
    want = tuple(s["proof.corners_process"])
    for src, names in (("the corners the proof reads", lib.proof_corners), (f"{PROOF_REPORT} table", rep_corners)):
        if isinstance(names, Conflict):
            rows.append(Row("proof.corners_process", src, want, names))
            continue
        try:
            procs = tuple(dict.fromkeys(C.get(n, src, "corner").process for n in names))
        except InputError as e:
            rows.append(Row("proof.corners_process", src, want, Conflict(e.msg)))
            continue
        missing = [p for p in want if p not in procs]
        rows.append(Row("proof.corners_process", src, want, procs, ok=not missing,
                        note=(f"missing: {', '.join(missing)}" if missing else f"{len(names)} corners")))
    # the minimum inverter
    for src, vals in (("the timing bench's load inverter", lib.load_inverter),
                      ("the parasitics bench's load inverter", lib.parasitics_inverter),
                      ("the vocabulary's INV1 (rule table K)", lib.vocabulary_inv1)):
        for k in ("nfet", "pfet", "wn_um", "wp_um", "l_um"):
            sv = s[f"min_inverter.{k}"]
            rows.append(Row(f"min_inverter.{k}", src, sv if isinstance(sv, str) else float(sv), vals[k]))
    # the drivers
    for fam, cells in (("1.8 V", lib.output_drivers), ("3.3 V", lib.hv_output_drivers)):
        for key, get in (("stages", lambda z: len(z.stages)), ("taper", lambda z: z.taper)):
            per = {}
            for c in cells:
                per.setdefault(get(lib.sizing(c)), []).append(c)
            sv = s[f"driver.{key}"]
            lv = (next(iter(per)) if len(per) == 1
                  else Conflict("; ".join(f"{k} ({', '.join(v)})" for k, v in per.items())))
            bad = [c for c in cells if not same(get(lib.sizing(c)), sv)]
            rows.append(Row(f"driver.{key}", f"{fam} output drivers' sizing files ({len(cells)})", sv, lv,
                            ok=not bad and bool(cells), note=f"differ: {', '.join(bad)}" if bad else ""))
    xs = tuple(s["driver.x_allowed"])
    rows.append(Row("driver.x_allowed", "config.ALLOWED_X (the sizing loader's vocabulary)",
                    tuple(sorted(xs)), tuple(sorted(config.ALLOWED_X))))
    used = tuple(sorted({lib.sizing(c).x for c in lib.output_drivers + lib.hv_output_drivers}))
    out = [x for x in used if x not in xs]
    rows.append(Row("driver.x_allowed", "the drives the output drivers use", tuple(sorted(xs)), used,
                    ok=not out, note=f"not allowed: {fmt(out)}" if out else "each one allowed"))
    return rows


# ------------------------------------------------------------------ values stated in prose

NUM = r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
SLOTS = {
    "num": NUM,
    "list": rf"{NUM}(?:(?:\s*,\s*(?:and\s+)?|\s*/\s*|\s+and\s+){NUM})*",
    "names": r"[A-Za-z0-9_]+(?:,\s*[A-Za-z0-9_]+)*",
    "text": r"[^`\n]+?",
}


@functools.lru_cache(maxsize=None)
def phrase_re(phrase):
    """A phrase with <num> <list> <names> <text> slots -> (regex, slot kinds); any run
    of whitespace in the phrase matches any run of whitespace (line breaks included)."""
    parts, kinds = [], []
    for tok in re.split(r"(<(?:num|list|names|text)>)", phrase):
        m = re.fullmatch(r"<(\w+)>", tok)
        if m:
            kinds.append(m.group(1))
            parts.append(f"({SLOTS[m.group(1)]})")
        else:
            parts.append("".join(r"\s+" if w.isspace() else re.escape(w) for w in re.split(r"(\s+)", tok) if w))
    return re.compile("".join(parts)), tuple(kinds)


def slot_value(kind, s):
    if kind == "num":
        return float(s)
    if kind == "list":
        return tuple(float(x) for x in re.findall(NUM, s))
    if kind == "names":
        return tuple(re.findall(r"[A-Za-z0-9_]+", s))
    return s.strip()


def prose_text(rel, texts=None):
    """A file's text as prose: comment markers at line starts removed (# in Python,
    // in Verilog), so a comment that wraps reads as one sentence."""
    if texts and rel in texts:
        t = texts[rel]
    else:
        p = os.path.join(ROOT, rel)
        if not os.path.exists(p):
            return None
        with open(p) as f:
            t = f.read()
    if rel.endswith(".py"):
        t = re.sub(r"(?m)^[ \t]*# ?", "", t)
    elif rel.endswith(".v"):
        t = re.sub(r"(?m)^[ \t]*// ?", "", t)
    return t


class Stated:
    """A value the project states in prose: the files that state it, the phrase
    (with slots), and what the code uses, want(lib, relpath) -> one value per slot."""

    def __init__(self, name, files, phrase, want):
        self.name, self.files, self.phrase, self.want = name, files, phrase, want

    def paths(self, lib):
        return list(self.files(lib)) if callable(self.files) else [self.files]

    def check(self, lib, texts=None):
        rx, kinds = phrase_re(self.phrase)
        paths = self.paths(lib)
        first = None
        for rel in paths:
            text = prose_text(rel, texts)
            if text is None:
                return Row(self.name, rel, Conflict("file missing"), "-", ok=False)
            want = tuple(self.want(lib, rel))
            found = list(rx.finditer(text))
            if not found:
                return Row(self.name, rel, Conflict("statement not found (reworded?)"), want, ok=False,
                           note=f"phrase: {self.phrase!r}")
            for m in found:
                got = tuple(slot_value(k, g) for k, g in zip(kinds, m.groups()))
                where = f"{rel}:{text.count(chr(10), 0, m.start()) + 1}"
                r = Row(self.name, where, got, want)
                if not r.ok:
                    return r
                first = first or r
        if len(paths) > 1:
            first.source = f"{len(paths)} files: {os.path.dirname(paths[0]) or '.'}/..., like {first.source}"
        return first


def _datasheets(kind):
    def files(lib):
        cells = lib.output_drivers + lib.receivers if kind == "lv" else lib.hv_output_drivers + lib.hv_receivers
        return [f"cells/{c}/{c}_datasheet.md" for c in cells]
    return files


def _verilogs(kind):
    def files(lib):
        cells = lib.output_drivers + lib.receivers if kind == "lv" else lib.hv_output_drivers + lib.hv_receivers
        return [f"cells/{c}/{c}.v" for c in cells]
    return files


def _libs(family):
    def files(lib):
        from . import corners as C
        from .char import liberty, liberty_hv
        return [os.path.relpath((liberty_hv if family == "hv" else liberty).lib_path(c), ROOT)
                for c in (C.HV if family == "hv" else C.ALL)]
    return files


def _cell_of(rel):
    return rel.split("/")[1]


def _ps(x):
    return x if isinstance(x, Conflict) else x * 1e12


def _vec(lib, cell, tag):
    v = lib.vectors(cell).get(tag)
    return v if v else Conflict(f"{cell}'s bench runs no vector {tag}")


def _inv(lib, src="load_inverter"):
    v = getattr(lib, src)
    return v["wn_um"], v["wp_um"], v["l_um"]


def _grid_range(g, c_lo_unit=1e-15):
    """(transitions, lowest ns, highest ns, loads, lowest in c_lo_unit, highest pF)."""
    if isinstance(g, Conflict):
        return (g,) * 6
    tr, c = g
    return len(tr), tr[0] * 1e9, tr[-1] * 1e9, len(c), c[0] / c_lo_unit, c[-1] * 1e12


def _ns(xs):
    return xs if isinstance(xs, Conflict) else tuple(x * 1e9 for x in xs)


def _pf(xs):
    return xs if isinstance(xs, Conflict) else tuple(x * 1e12 for x in xs)


def _grid(g, i):
    return g if isinstance(g, Conflict) else g[i]


def _sdc_both(lib, key):
    a, b = lib.sdc("lv")[key], lib.sdc("hv")[key]
    return a if same(a, b) else Conflict(f"the rings differ: {fmt(a)} / {fmt(b)}")


def _reltol(lib):
    a, b = lib.options("tapered").get("reltol"), lib.options("receiver").get("reltol")
    return float(a) if a == b and a else Conflict(f"reltol {a} / {b}")


def _enable():
    from .char import grids
    return grids.ENABLE


def _datasheet_ref(lib, rel):
    v = _vec(lib, _cell_of(rel), DATASHEET_VECTOR)
    return (v, v) if isinstance(v, Conflict) else (v[0] * 1e12, v[1])


def _vlog_ref(kind):
    """(input transition ns, load pF[, inverters]) of the condition umbrellapad.verilog
    reads a view's delays at: 1.8 V and 3.3 V receivers SPEC_N minimum inverters of
    C_in(INV1) at the typical corner, 3.3 V drivers HV_SPEC_PF."""
    def ref(lib, rel):
        from . import verilog, corners as C
        tr = verilog.SPEC_TR * 1e9
        if kind == "hv_driver":
            return tr, verilog.HV_SPEC_PF
        return tr, round(verilog.SPEC_N * verilog.inv1_cap(C.TYPICAL) * 1e12, 4), verilog.SPEC_N
    return ref


def _hv_ref(lib, rel, tag_of):
    """(input transition ps, load: inverters of a receiver, pF of a driver) of the
    vector tag_of(lib, cell) of a 3.3 V slice's bench."""
    cell = _cell_of(rel)
    v = lib.hv_vector(cell, tag_of(lib, cell))
    if isinstance(v, Conflict):
        return v, v
    return v[0] * 1e12, (v[1] if cell in lib.hv_receivers else v[2] * 1e12)


def _hv_ds_tag(lib, cell):
    """The vector of a 3.3 V datasheet's table (umbrellapad.datasheet: the second proof vector)."""
    return [v[0] for v in lib.hv_vectors(cell) if v[0].startswith("proof")][1]


def _proof():
    from . import proof
    return proof


def _hvproof():
    from . import hvproof
    return hvproof


def _mismatch_nload():
    from . import mismatch
    return mismatch.NLOAD


def _parasitics():
    from . import parasitics
    return parasitics


def _hvmismatch_load():
    from . import hvmismatch
    return hvmismatch.LOAD


def _lc():
    from .libcheck import compare
    return compare


def _lcb():
    from .libcheck import bench
    return bench


def _vc():
    from . import vlogcheck
    return vlogcheck


def _wc():
    from .char import windows
    return windows


def _lvs_only_factors(L, r):
    """(PAST, the W tolerance, its factor, INSIDE, its factor) of the damage cases on
    copies of a driver's CDL (umbrellapad.damage.cdl_lvs_copies, umb_drv_sym_x1)."""
    from . import damage
    _, model, _ = damage.widest_device(damage.cdl_path("umb_drv_sym_x1"), "umb_drv_sym_x1")
    t = damage.kit_tolerances(model)["w"]
    past, inside = damage.tolerance_factors(t)
    return damage.PAST, t, past, damage.INSIDE, inside


def stated_values():
    """Every value the project states in prose, with what the code uses."""
    from .char import grids
    P = "the vectors the proof compares"
    return [
        # --- the proof's conditions
        Stated("proof loads (timing bench)", "README.md", "timing (the proof's <list>-inverter loads",
               lambda L, r: (L.bench_proof_loads(L.output_drivers),)),
        Stated("post-layout verdict loads (drivers, receivers)", "README.md",
               "drivers follow their input at <list> minimum-inverter loads, receivers at <list>",
               lambda L, r: (L.bench_proof_loads(L.output_drivers), L.bench_proof_loads(L.receivers))),
        Stated("proof loads, input transition (docstring)", "umbrellapad/proof.py",
               "every Liberty corner, <list> minimum-inverter loads, <num> ps input",
               lambda L, r: (L.proof_loads, _ps(L.proof_transition))),
        Stated("proof report: corners, input, load inverter", PROOF_REPORT,
               "at every Liberty corner (<names>), <num> ps input (10-90 %), load of N minimum inverters "
               "(INV1: Wn <num>, Wp <num>, L <num> um)",
               lambda L, r: (L.proof_corners, _ps(L.proof_transition)) + _inv(L)),
        Stated("timing bench load inverter (docstring)", "umbrellapad/char/benches/timing.py",
               "N minimum inverters (INV1: Wn <num>, Wp <num>, L <num> um)", lambda L, r: _inv(L)),
        Stated("1.8 V datasheets: input, load of the table", _datasheets("lv"),
               "Post-extraction figures at every Liberty corner, <num> ps input, load of <num> minimum inverters",
               _datasheet_ref),
        Stated("1.8 V Verilog: input, load of the specify delays", _verilogs("lv"),
               "read at input transition <num> ns, load <num> pF (<num> minimum inverters", _vlog_ref("lv")),
        Stated("kit comparison: input, load inverter", "reports/kitref.md",
               "<num> ps input (10-90 %), load of N minimum inverters INV1 (Wn <num>, Wp <num>, L <num> um",
               lambda L, r: (_ps(L.proof_transition),) + _inv(L)),
        Stated("kit comparison: our characterization's step control", "reports/kitref.md",
               "`<text>` for our post-layout characterization",
               lambda L, r: (grids.options_of("tapered"),)),
        Stated("mismatch bench input (docstring)", "umbrellapad/mismatch.py",
               "(umbrellapad.char.benches.timing): <num> ps input", lambda L, r: (_ps(L.proof_transition),)),
        Stated("mismatch report: input, load", "reports/mismatch.md",
               "<num> ps input (10-90 %), load of <num> minimum inverters",
               lambda L, r: (_ps(L.proof_transition), _mismatch_nload())),
        Stated("parasitics bench: loads, input", "README.md", "M = <list> INV1 loads, <num> ps input",
               lambda L, r: (_parasitics().LOADS, _parasitics().TR * 1e12)),
        Stated("parasitics report: input, loads", "reports/parasitics.md",
               "Bench: <num> ps input (10-90 %), M = <list> INV1 loads",
               lambda L, r: (_parasitics().TR * 1e12, _parasitics().LOADS)),
        Stated("parasitics bench: loads, load inverter, input (docstring)", "umbrellapad/parasitics.py",
               "M = <list> minimum inverters (INV1: nfet <num>, pfet <num>, L <num>; one real INV1 plus a "
               "current-controlled source drawing M-1 times its input current), <num> ps input",
               lambda L, r: (_parasitics().LOADS,) + _inv(L, "parasitics_inverter") + (_parasitics().TR * 1e12,)),
        Stated("proof's stated targets (docstring)", "umbrellapad/proof.py",
               "(slow-edge peak ratio <= <num>, fast-edge delay ratio <= <num> at M <= 100)",
               lambda L, r: (_proof().PEAK_RATIO_TARGET, _proof().FAST_RATIO_TARGET)),
        # --- the 3.3 V proof
        Stated("3.3 V proof loads (drivers)", "README.md", "PAD loaded by <list> pF (proof)",
               lambda L, r: (_pf(L.hv_proof(L.hv_output_drivers, "c")),)),
        Stated("3.3 V proof loads (receivers)", "README.md", "Y behind <list> minimum core inverters (proof)",
               lambda L, r: (L.hv_proof(L.hv_receivers, "n"),)),
        Stated("3.3 V proof loads (make hv-proof)", "README.md",
               "PAD at <list> pF: each asymmetric driver's", lambda L, r: (_pf(L.hv_proof(L.hv_output_drivers, "c")),)),
        Stated("3.3 V proof receiver loads (make hv-proof)", "README.md",
               "the receivers behind <list> minimum core inverters",
               lambda L, r: (L.hv_proof(L.hv_receivers, "n"),)),
        Stated("3.3 V bench proof loads and input (docstring)", "umbrellapad/char/benches/hv.py",
               "then the proof vectors (<num> ps input)", lambda L, r: (_ps(L.proof_transition),)),
        Stated("3.3 V bench driver proof loads (docstring)", "umbrellapad/char/benches/hv.py",
               "PAD loaded by <list> pF (PROOF_PF)", lambda L, r: (_pf(L.hv_proof(L.hv_output_drivers, "c")),)),
        Stated("3.3 V bench receiver proof loads (docstring)", "umbrellapad/char/benches/hv.py",
               "Y behind <list> minimum core inverters", lambda L, r: (L.hv_proof(L.hv_receivers, "n"),)),
        Stated("3.3 V proof: loads, input (docstring)", "umbrellapad/hvproof.py",
               "PAD loaded by <list> pF, <num> ps input",
               lambda L, r: (_pf(L.hv_proof(L.hv_output_drivers, "c")), _ps(L.proof_transition))),
        Stated("3.3 V proof report: input, loads", "reports/hv_proof.md",
               "A: 0 -> VCCD, <num> ps (10-90 %); PAD loaded by <list> pF",
               lambda L, r: (_ps(L.proof_transition), _pf(L.hv_proof(L.hv_output_drivers, "c")))),
        Stated("3.3 V proof's stated targets", "README.md", "the stated ratios (<= <num>, <= <num>)",
               lambda L, r: (_hvproof().PEAK_RATIO_TARGET, _hvproof().FAST_RATIO_TARGET)),
        Stated("3.3 V proof's stated targets (docstring)", "umbrellapad/hvproof.py",
               "slow-edge peak ratio <= <num>, fast-edge delay ratio <= <num>",
               lambda L, r: (_hvproof().PEAK_RATIO_TARGET, _hvproof().FAST_RATIO_TARGET)),
        Stated("3.3 V bench report: input edges", "reports/hv_bench.md", "0 with <num> ps edges",
               lambda L, r: (_ps(L.proof_transition),)),
        Stated("3.3 V mismatch bench (docstring)", "umbrellapad/hvmismatch.py",
               "(PAD loaded by <num> pF, <num> ps input)",
               lambda L, r: (_hvmismatch_load() * 1e12, _ps(L.proof_transition))),
        Stated("3.3 V driver datasheets: input, load of the table", lambda L: _datasheets("hv")(L)[
               :len(L.hv_output_drivers)],
               "Post-extraction figures at every 3.3 V corner, <num> ps input, PAD load <num> pF",
               lambda L, r: _hv_ref(L, r, _hv_ds_tag)),
        Stated("3.3 V receiver datasheets: input, load of the table", lambda L: _datasheets("hv")(L)[
               len(L.hv_output_drivers):],
               "Post-extraction figures at every 3.3 V corner, <num> ps input, Y behind <num> minimum core inverters",
               lambda L, r: _hv_ref(L, r, _hv_ds_tag)),
        Stated("3.3 V driver Verilog: input, load of the specify delays",
               lambda L: _verilogs("hv")(L)[:len(L.hv_output_drivers)],
               "read at input transition <num> ns, load <num> pF (on PAD", _vlog_ref("hv_driver")),
        Stated("3.3 V receiver Verilog: input, load of the specify delays",
               lambda L: _verilogs("hv")(L)[len(L.hv_output_drivers):],
               "read at input transition <num> ns, load <num> pF (Y behind <num> minimum core inverters",
               _vlog_ref("hv_receiver")),
        # --- the Liberty grids
        Stated("pad drivers' grid: highest input slew, highest load", "umbrellapad/char/grids.py",
               "input slews up to the core's <num> ns) and drive a board: their output tables reach <num> pF",
               lambda L, r: (_grid_range(L.pad_grid)[2], _grid_range(L.pad_grid)[5])),
        Stated("Liberty grids (pad drivers; receivers and series stage)", "README.md",
               "pad drivers <num> input transitions <num>-<num> ns x <num> loads <num> fF-<num> pF; receivers and "
               "the series stage <num> transitions <num>-<num> ns x <num> loads <num> fF-<num> pF",
               lambda L, r: _grid_range(L.pad_grid) + _grid_range(L.core_grid)),
        Stated("tri-state enable grid", "README.md", "(OE transition <list> ns x load <num> fF, <list> pF",
               lambda L, r: (_ns(_enable()["tr"]), _enable()["c"][0] * 1e15, _pf(_enable()["c"][1:]))),
        Stated("Verilog enable arcs' grid point", "README.md",
               "The Verilog model carries the same arcs at <num> ns / <num> pF",
               lambda L, r: (_enable()["tr"][1] * 1e9, _enable()["c"][1] * 1e12)),
        Stated("datasheets' 25 pF toggle rate load on the grid", "README.md", "<num> pF is a grid load",
               lambda L, r: (OneOf(_pf(_grid(L.pad_grid, 1))),)),
        Stated("3.3 V drivers' grid", "README.md", "(input transition <list> ns x PAD load <list> pF)",
               lambda L, r: (_ns(_grid(L.hv_pad_grid, 0)), _pf(_grid(L.hv_pad_grid, 1)))),
        Stated("3.3 V receivers' grid", "README.md", "grid PAD transition <list> ns x Y load <num> ... <num> pF",
               lambda L, r: (_ns(_grid(L.hv_core_grid, 0)), _grid(L.hv_core_grid, 1)[0] * 1e12
                             if not isinstance(L.hv_core_grid, Conflict) else L.hv_core_grid,
                             _grid(L.hv_core_grid, 1)[-1] * 1e12
                             if not isinstance(L.hv_core_grid, Conflict) else L.hv_core_grid)),
        Stated("3.3 V drivers' grid (docstring)", "umbrellapad/char/benches/hv.py",
               "(input transition <list> ns, PAD load <num> ... <num> pF)",
               lambda L, r: (_ns(_grid(L.hv_pad_grid, 0)),) + (
                   (L.hv_pad_grid,) * 2 if isinstance(L.hv_pad_grid, Conflict)
                   else (L.hv_pad_grid[1][0] * 1e12, L.hv_pad_grid[1][-1] * 1e12))),
        Stated("3.3 V receivers' grid (docstring)", "umbrellapad/char/benches/hv.py",
               "Grid: PAD transition <list> ns, Y load <num> ... <num> pF",
               lambda L, r: (_ns(_grid(L.hv_core_grid, 0)),) + (
                   (L.hv_core_grid,) * 2 if isinstance(L.hv_core_grid, Conflict)
                   else (L.hv_core_grid[1][0] * 1e12, L.hv_core_grid[1][-1] * 1e12))),
        Stated("Liberty: pad drivers' delay template", _libs("lv"),
               'lu_table_template (umb_pad_delay) { variable_1 : input_net_transition; variable_2 : '
               'total_output_net_capacitance; index_1 ("<list>"); index_2 ("<list>");',
               lambda L, r: (_ns(_grid(L.pad_grid, 0)), _pf(_grid(L.pad_grid, 1)))),
        Stated("Liberty: pad drivers' power template", _libs("lv"),
               'power_lut_template (umb_pad_power) { variable_1 : input_transition_time; variable_2 : '
               'total_output_net_capacitance; index_1 ("<list>"); index_2 ("<list>");',
               lambda L, r: (_ns(_grid(L.pad_grid, 0)), _pf(_grid(L.pad_grid, 1)))),
        Stated("Liberty: receivers' delay template", _libs("lv"),
               'lu_table_template (umb_core_delay) { variable_1 : input_net_transition; variable_2 : '
               'total_output_net_capacitance; index_1 ("<list>"); index_2 ("<list>");',
               lambda L, r: (_ns(_grid(L.core_grid, 0)), _pf(_grid(L.core_grid, 1)))),
        Stated("Liberty: enable template", _libs("lv"),
               'lu_table_template (umb_enable_delay) { variable_1 : input_net_transition; variable_2 : '
               'total_output_net_capacitance; index_1 ("<list>"); index_2 ("<list>");',
               lambda L, r: (_ns(_enable()["tr"]), _pf(_enable()["c"]))),
        Stated("3.3 V Liberty: drivers' delay template", _libs("hv"),
               'lu_table_template (umb_hv_pad_delay) { variable_1 : input_net_transition; variable_2 : '
               'total_output_net_capacitance; index_1 ("<list>"); index_2 ("<list>");',
               lambda L, r: (_ns(_grid(L.hv_pad_grid, 0)), _pf(_grid(L.hv_pad_grid, 1)))),
        Stated("3.3 V Liberty: receivers' delay template", _libs("hv"),
               'lu_table_template (umb_hv_core_delay) { variable_1 : input_net_transition; variable_2 : '
               'total_output_net_capacitance; index_1 ("<list>"); index_2 ("<list>");',
               lambda L, r: (_ns(_grid(L.hv_core_grid, 0)), _pf(_grid(L.hv_core_grid, 1)))),
        # --- the views held to simulation: each check's limits as the README states them
        Stated("Liberty entry check: leakage operating points", "README.md",
               "the leakage operating points, gmin and abstol 1e-18 and <num> Newton steps",
               lambda L, r: (_lcb().LEAK_ITL1,)),
        Stated("Liberty entry check: floors", "README.md",
               "within a floor near zero (<num> ps, <num> pJ, <num> pF, <num> nW",
               lambda L, r: (_lc().FLOOR["time"] * 1e3, _lc().FLOOR["energy"], _lc().FLOOR["cap"],
                             _lc().FLOOR["leakage"])),
        Stated("Liberty entry check: delays and transitions", "README.md",
               "delays and transitions <num> % (`compare.TOL`", lambda L, r: (_lc().tol("time") * 100,)),
        Stated("Liberty entry check: pin capacitance", "README.md",
               "pin capacitance <num> % (`compare.TOL`", lambda L, r: (_lc().tol("cap") * 100,)),
        Stated("Liberty entry check: internal energy", "README.md",
               "internal energy <num> % (`compare.TOL_ENERGY`", lambda L, r: (_lc().tol("energy") * 100,)),
        Stated("Liberty entry check: leakage", "README.md",
               "leakage <num> % (`compare.TOL_LEAKAGE`", lambda L, r: (_lc().tol("leakage") * 100,)),
        Stated("Liberty entry check: sibling resolution", "README.md",
               "than <num> % of the larger (`compare.RESOLUTION`)", lambda L, r: (_lc().RESOLUTION * 100,)),
        Stated("Liberty entry check: logic levels and bias", "README.md",
               "biased by <num> kohm to half its swing (`bench.RFB`); `level` reads the output as 1 or 0 "
               "within <num> % of its swing of its rail, Z within <num> % of the bias",
               lambda L, r: (_lcb().RFB / 1e3, _lc().LEVEL * 100, _lc().LEVEL * 100)),
        Stated("Verilog delay check: tolerance and floor", "README.md",
               "must agree within <num> % (`vlogcheck.within`: 4-digit rounding is 0.05 %; a factor of 2 and "
               "exchanged edges are far outside; or within <num> ps, `vlogcheck.FLOOR_NS`)",
               lambda L, r: (_vc().TOL * 100, _vc().FLOOR_NS * 1e3)),
        Stated("window check: tolerance and floors", "README.md",
               "must stay within <num> % (`windows.within`; or within a floor near zero, `windows.FLOORS`: "
               "<num> fF, <num> pJ, <num> ps)",
               lambda L, r: (_wc().TOL * 100, _wc().FLOORS["capacitance"] * 1e15, _wc().FLOORS["energy"] * 1e12,
                             _wc().FLOORS["time"] * 1e12)),
        # --- step control
        Stated("characterization step control", "README.md",
               "(gear, reltol <num>; trtol <num> for the pad drivers, <num> for the receivers",
               lambda L, r: (_reltol(L), float(L.options("tapered")["trtol"]),
                             float(L.options("receiver")["trtol"]))),
        Stated("characterization step control (comment)", "umbrellapad/char/grids.py",
               "the pad drivers hold it with trtol <num>; the receivers' regenerative falling edge needs trtol <num>",
               lambda L, r: (float(L.options("tapered")["trtol"]), float(L.options("receiver")["trtol"]))),
        # --- the ring's SDC
        Stated("ring SDC: clock, output load and delay, input delay (docstring)", "umbrellapad/ringsta.py",
               "Constraints: a <num> ns clock on the clock pad's port, <num> pF and <num> ns of external delay "
               "on every output pad, inputs <num> ns after the clock",
               lambda L, r: tuple(_sdc_both(L, k) for k in ("period", "load", "output_delay", "input_delay"))),
        Stated("1.8 V ring SDC: output load and delay", "README.md",
               "port (<num> pF, <num> ns external delay)",
               lambda L, r: (L.sdc("lv")["load"], L.sdc("lv")["output_delay"])),
        Stated("mixed ring SDC: clock period", "README.md", "at a <num> ns clock",
               lambda L, r: (L.sdc("hv")["period"],)),
        Stated("LVS-only CDL copies: W factors against the kit's tolerance", "README.md",
               "W times 1 + <num> x the W tolerance of the kit's netgen setup (read from `sky130A_setup.tcl`, "
               "<num>: x<num>, caught as a property error) and times 1 + <num> x it (x<num>,", _lvs_only_factors),
    ]


def check_stated(lib=None, texts=None, only=None):
    """[Row] of every stated value (texts: {relpath: text} read instead of the files;
    only: the names to check)."""
    lib = lib or Library()
    return [s.check(lib, texts) for s in stated_values() if only is None or s.name in only]


# ------------------------------------------------------------------ command line

def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m umbrellapad.specvalues", description=__doc__.split("\n\n")[0])
    ap.add_argument("spec", nargs="*", help=f"spec files (default {os.path.relpath(SPEC_FILE, ROOT)}, "
                                            "with --stated)")
    ap.add_argument("--stated", action="store_true", help="also check the values stated in prose")
    a = ap.parse_args(argv)
    files = a.spec or [SPEC_FILE]
    stated = a.stated or not a.spec
    try:
        specs = [(p, load_spec(p)) for p in files]
    except InputError as e:
        print(f"specvalues: {e}")
        return 2
    lib = Library()
    bad = 0
    for p, s in specs:
        print(f"== {os.path.relpath(os.path.abspath(p), ROOT)}: the spec's values against the library")
        for r in check_spec(s, lib):
            print(r.line())
            bad += not r.ok
    if stated:
        print("== values stated in prose against the values the code uses")
        for r in check_stated(lib):
            print(r.line((58, 28, 28), "prose"))
            bad += not r.ok
    print(f"specvalues: {'all values hold' if not bad else f'{bad} value(s) differ'}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
