"""Every Verilog specify delay held to the Liberty file it comes from.

A view states where its delays come from (umbrellapad.verilog): the Liberty file (or the
corner, whose file it names), the input transition and the load.  Each specify path is
read back from that file at that condition (bilinear, as a timing tool reads it) and
must agree within TOL:

  (IN => OUT) = (rise, fall)                         combinational cell_rise / cell_fall
  (OE => OUT) = (01, 10, 0z, z1, 1z, z0)             three_state_enable cell_rise (01, z1)
                                                     and cell_fall (10, z0) at the stated OE
                                                     transition and load; three_state_disable
                                                     cell_rise (0z) and cell_fall (1z)
A cell with timing arcs in its family's typical Liberty must have a specify path for
each (a view without one -- a structural model whose delays are its parts' -- fails,
naming the arc); a cell without arcs (a clamp, a supply pad, a spacer) has none to hold.  The condition is read from the view's header in the words umbrellapad.verilog
writes ("read at input transition T ns, load C pF"), or in the words of earlier views
("corner K, 100 ps input transition, load of N minimum inverters": N x C_in(INV1) at K,
the characterization's own; "PAD load C pF"; "PAD transition T ns, PADI load C pF").

  python -m umbrellapad.vlogcheck [FILE.v ...]   (default: every committed cells/*/*.v)
exit 0 when every delay holds, 1 when one does not (each named: cell, path, edge, both
numbers), 2 when a view states no condition or names no Liberty."""
import glob
import os
import re
import sys

from . import ROOT, InputError
from . import corners as C

TOL = 0.02               # a specify delay within 2 % of the Liberty (4-digit rounding is 0.05 %)
FLOOR_NS = 0.001         # or within 1 ps of it (a delay near zero)


def within(view_ns, lib_ns):
    """The verdict on one delay: the view's value within TOL of the Liberty's (relative
    to the Liberty), or within FLOOR_NS of it (both read when called)."""
    return abs(view_ns - lib_ns) <= max(TOL * abs(lib_ns), FLOOR_NS)


def _header(text):
    return " ".join(ln[2:].strip() for ln in text.splitlines() if ln.startswith("//"))


def parse(path):
    """(cell, header text, [(frm, to, values)]) of a view."""
    text = open(path).read()
    m = re.search(r"^\s*module\s+(\w+)", text, re.M)
    if not m:
        raise InputError(path, "module", "no module")
    paths = []
    sp = re.search(r"specify(.*?)endspecify", text, re.S)
    if sp:
        for a, b, vals in re.findall(r"\(\s*(\w+)\s*=>\s*(\w+)\s*\)\s*=\s*\(([^)]*)\)\s*;", sp.group(1)):
            try:
                paths.append((a, b, [float(v) for v in vals.split(",")]))
            except ValueError:
                raise InputError(path, f"specify ({a} => {b})", f"not numbers: ({vals})")
    return m.group(1), _header(text), paths


def _num(pat, h):
    m = re.search(pat, h)
    return float(m.group(1)) if m else None


def condition(path, cell, h):
    """(Liberty path, corner, tr_ns, c_pf, oe (tr_ns, c_pf) or None) stated by a view."""
    m = re.search(r"Delays:\s*(\S+\.lib)", h) or re.search(r"delays:\s*(\S+\.lib)", h, re.I)
    corner = None
    if m:
        lp = os.path.join(ROOT, m.group(1))
        cm = re.search(r"__(\w+?)\.lib$", m.group(1))
        corner = C.get(cm.group(1), path, "Liberty file") if cm else None
    else:
        cm = re.search(r"corner (\w+)", h)
        if not cm:
            raise InputError(path, "header", "names neither the Liberty file nor the corner of its delays")
        corner = C.get(cm.group(1), path, "corner")
        from .char import liberty, liberty_hv
        lp = (liberty_hv if corner.hv else liberty).lib_path(corner)
    tr = (_num(r"read at input transition ([\d.]+) ns", h) or _num(r"PAD transition ([\d.]+) ns", h)
          or (_num(r"(\d+) ps input", h) or 0) / 1000 or None)
    c_pf = _num(r"read at input transition [\d.]+ ns, load ([\d.eE+-]+) pF", h) or _num(r"PADI load ([\d.]+) pF", h) \
        or _num(r"PAD load ([\d.]+) pF", h)
    if c_pf is None:
        n = _num(r"load of (\d+) minimum inverters", h) or _num(r"behind (\d+) minimum core inverters", h)
        if n is not None:
            from .verilog import inv1_cap
            c_pf = n * inv1_cap(C.TYPICAL if corner.hv else corner) * 1e12
    if tr is None or c_pf is None:
        raise InputError(path, "header", "states no input transition and load for its delays")
    om = re.search(r"(?:three_state_enable|enable / disable arcs) at \w+ transition ([\d.]+) ns, load ([\d.]+) pF", h)
    oe = (float(om.group(1)), float(om.group(2))) if om else None
    return lp, corner, tr, c_pf, oe


_ARCS = {}


def liberty_arcs(cell):
    """{(from, to)} of the cell's timing arcs (combinational, three_state_enable) in the
    typical Liberty of its family; empty for a cell without arcs or not in either file."""
    from .char import libread, liberty, liberty_hv
    if not _ARCS:
        for lp in (liberty.lib_path(C.TYPICAL), liberty_hv.lib_path(C.HV_TYPICAL)):
            if not os.path.exists(lp):
                raise InputError(lp, "file", "the typical Liberty file is missing")
            for cg in libread.read(lp).find("cell"):
                arcs = _ARCS.setdefault(cg.name, set())
                for pin in cg.find("pin"):
                    for t in pin.find("timing"):
                        if t.attrs.get("timing_type", "combinational") in ("combinational", "three_state_enable"):
                            arcs.add((t.attrs.get("related_pin"), pin.name))
    return _ARCS.get(cell, set())


def check_view(path):
    """[(cell, what, view ns, Liberty ns, ok)] of every specify delay of a view; an arc
    the cell's Liberty holds and the view has no specify path for is a row that fails
    (view nan): a view without delays of its own (a structural model over parts, whose
    delays are the parts' and not the cell's) does not stand for the cell's timing."""
    from .verilog import lib_delays
    from .char import libread
    cell, h, paths = parse(path)
    have = {(a, b) for a, b, _ in paths}
    missing = [(cell, f"({a} => {b}) no specify path", float("nan"), float("nan"), False)
               for a, b in sorted(liberty_arcs(cell) - have)]
    if not paths:
        return missing
    lp, corner, tr, c_pf, oe = condition(path, cell, h)
    if not os.path.exists(lp):
        raise InputError(path, "header", f"the Liberty file {os.path.relpath(lp, ROOT)} does not exist")
    lib = libread.read(lp)
    rows = []
    for frm, to, vals in paths:
        try:
            if len(vals) == 2:
                want = lib_delays(lib, cell, frm, to, "combinational", tr, c_pf)
                names = ("rise", "fall")
            elif len(vals) == 6:
                if oe is None:
                    raise InputError(path, "header", f"states no condition for ({frm} => {to})")
                en = lib_delays(lib, cell, frm, to, "three_state_enable", *oe)
                dis = lib_delays(lib, cell, frm, to, "three_state_disable", oe[0])
                want = (en[0], en[1], dis[0], en[0], dis[1], en[1])
                names = ("01", "10", "0z", "z1", "1z", "z0")
            else:
                raise InputError(path, f"specify ({frm} => {to})", f"{len(vals)} delays (2 or 6 read)")
        except (KeyError, ValueError) as e:
            raise InputError(path, f"specify ({frm} => {to})", f"no such arc in {os.path.basename(lp)}: {e}")
        for nm, v, w in zip(names, vals, want):
            rows.append((cell, f"({frm} => {to}) {nm}", v, w, within(v, w)))
    return rows + missing


def simulate(view, extra=(), tmp=None):
    """What a simulator shows: the view compiled with `iverilog -gspecify` (with the
    views in extra, e.g. its parts'), its input toggled with the enable on, each path's
    delay from the input's edge to the output's (ns).  {(from, to): (rise, fall)} for
    the combinational path of a driver (A -> PAD) or receiver (PAD -> Y)."""
    import subprocess
    import tempfile
    cell, _, paths = parse(view)
    text = open(view).read()
    ins = re.findall(r"^\s*input\s+(\w+)", text, re.M)
    outs = re.findall(r"^\s*output\s+(\w+)", text, re.M)
    if len(outs) != 1 or not ins:
        raise InputError(view, "ports", f"{len(outs)} outputs, {len(ins)} inputs (one output, an input read)")
    en = [p for p in ins if p == "OE"]
    data = [p for p in ins if p not in en]
    if len(data) != 1:
        raise InputError(view, "ports", f"inputs {ins}: one data input (and OE) read")
    a, y = data[0], outs[0]
    conn = ", ".join([f".{a}(a)", f".{y}(y)"] + [f".{p}(oe)" for p in en])
    tb = f"""`timescale 1ns/1ps
module tb; reg a = 0; reg oe = 1; wire y;
  {cell} u ({conn});
  initial begin #100 a = 1; #100 a = 0; #100 $finish; end
  always @(y) $display("UMB %0.4f %b", $realtime, y);
endmodule
"""
    d = tempfile.mkdtemp(dir=tmp)
    try:
        tbp, exe = os.path.join(d, "tb.v"), os.path.join(d, "sim")
        with open(tbp, "w") as f:
            f.write(tb)
        p = subprocess.run(["iverilog", "-gspecify", "-o", exe, tbp, view, *extra], capture_output=True, text=True)
        if p.returncode != 0:
            raise InputError(view, "iverilog", (p.stdout + p.stderr).strip()[-500:])
        out = subprocess.run(["vvp", "-n", exe], capture_output=True, text=True).stdout
    finally:
        import shutil
        shutil.rmtree(d, ignore_errors=True)
    ev = [(float(t), v) for t, v in re.findall(r"^UMB ([\d.]+) (\w)", out, re.M)]
    rise = [t - 100 for t, v in ev if 100 <= t < 200 and v == "1"]
    fall = [t - 200 for t, v in ev if 200 <= t < 300 and v == "0"]
    if not rise or not fall:
        raise InputError(view, "simulation", f"{y} did not follow {a} (events {ev})")
    return {(a, y): (rise[0], fall[0])}


def views():
    out = []
    for p in sorted(glob.glob(os.path.join(ROOT, "cells", "*", "*.v"))):
        if os.path.basename(p)[:-2] == os.path.basename(os.path.dirname(p)):
            out.append(p)
    return out


def main(argv=None):
    files = (sys.argv[1:] if argv is None else argv) or views()
    bad, n, err = [], 0, 0
    for p in files:
        rel = os.path.relpath(os.path.abspath(p), ROOT)
        try:
            rows = check_view(p)
        except InputError as e:
            print(f"[vlogcheck] {rel}: error: {e}")
            err += 1
            continue
        n += len(rows)
        off = [r for r in rows if not r[4]]
        bad += off
        for cell, what, v, w, _ in off:
            if v != v:
                print(f"[vlogcheck] {rel}: {cell} {what}: the Liberty has the arc, the view no delay for it")
                continue
            print(f"[vlogcheck] {rel}: {cell} {what}: view {v:.4g} ns, Liberty {w:.4g} ns "
                  f"({(v - w) / abs(w):+.1%}, limit {TOL:.0%})")
        if rows and not off:
            print(f"[vlogcheck] {rel}: {len(rows)} delays within {TOL:.0%} of the Liberty")
    print(f"[vlogcheck] {len(files)} views, {n} delays, {len(bad)} off, {err} without a readable condition")
    return 2 if err else (1 if bad else 0)


if __name__ == "__main__":
    sys.exit(main())
