"""OpenSTA on the routed demonstration ring, at every Liberty corner of lib/.

  python -m umbrellapad.ringsta            (run by umbrellapad.ring, `make ring`)

The routed netlist (build/ring/ring.v) instantiates the I/O cells; their
structural Verilog (cells/<cell>/<cell>.v) links them down to the parts, and the
parts' Liberty (lib/umbrellapad__<corner>.lib) with the kit's sky130_fd_sc_hd
Liberty times the paths.  For each of our corners the kit library of the same
process at the nearest supply voltage (then temperature) is used; sf / fs pair
with tt.  Constraints: a 20 ns clock, 1 pF and 1 ns of external delay on every
output pad, 0.1 ns input transitions.

What is timed, per pad: every output I/O from its flop through the driver part
to the pad port; every input I/O from the receiver part's PAD pin into the core
(the clock of the Schmitt I/O is defined there and propagated: every
flop's clock runs through that receiver).  The clamps and the series
stage carry no Liberty arcs (their benches are DC / transient tests), so the
input path's first stage, pad port -> series resistor -> receiver PAD, is not
in the timing graph; it is listed as not timed.
Fails (as an error naming the pad and corner) when a pad has no timed path or a
path has negative slack."""
import glob
import os
import re
import subprocess
import sys

from . import ROOT, tools

SC_LIBDIR = os.path.join(tools.PDK_ROOT, tools.PDK, "libs.ref", "sky130_fd_sc_hd", "lib")
OUTPUTS = [f"u_p{k}" for k in range(10)]
INPUTS = {"u_clk": None, "u_rst": "rst", "u_en": "en", "u_clr": "clr"}
PERIOD, LOAD, EXT = 20.0, 1.0, 1.0


def _corner(name):
    """(process, temp C, volts) from a Liberty name's corner part (either order)."""
    m = re.search(r"(tt|ss|ff|sf|fs)_(?:(\d)v(\d\d)_(n?)(\d+)C|(n?)(\d+)C_(\d)v(\d\d))", name)
    if not m:
        return None
    g = m.groups()
    if g[1] is not None:
        return g[0], (-1 if g[3] else 1) * int(g[4]), float(f"{g[1]}.{g[2]}")
    return g[0], (-1 if g[5] else 1) * int(g[6]), float(f"{g[7]}.{g[8]}")


def corners():
    """[(our Liberty, the kit's sky130_fd_sc_hd Liberty paired with it)]."""
    kit = [(p, _corner(os.path.basename(p))) for p in glob.glob(os.path.join(SC_LIBDIR, "*.lib"))
           if "ccsnoise" not in p and _corner(os.path.basename(p))]
    out = []
    for ours in sorted(glob.glob(os.path.join(ROOT, "lib", "umbrellapad__*.lib"))):
        c = _corner(os.path.basename(ours))
        if not c:
            continue
        proc, temp, v = c
        same = [k for k in kit if k[1][0] == proc] or [k for k in kit if k[1][0] == "tt"]
        best = min(same, key=lambda k: (abs(k[1][2] - v), abs(k[1][1] - temp), k[0]))
        out.append((ours, best[0]))
    return out


def script(ours, kit, netlist, io_verilog):
    io_pins = " ".join(f"{i}/u_2/PAD" for i, n in INPUTS.items() if n)
    L = [f"read_liberty {kit}", f"read_liberty {ours}"]
    L += [f"read_verilog {v}" for v in io_verilog]
    L += [f"read_verilog {netlist}", "link_design ring_top",
          f"create_clock -name clk -period {PERIOD} [get_pins u_clk/u_2/PAD]",
          f"set_input_delay 0 -clock clk [get_pins {{{io_pins}}}]",
          f"set_output_delay {EXT} -clock clk [get_ports pad*]",
          "set_propagated_clock [all_clocks]",
          f"set_load {LOAD} [get_ports pad*]"]
    for i in OUTPUTS:
        L.append(f'puts "UMB_PAD {i}"')
        L.append(f"report_checks -through [get_pins {i}/u_1/PAD] -path_delay max -digits 3")
    for i, n in INPUTS.items():
        L.append(f'puts "UMB_PAD {i}"')
        if n:
            L.append(f"report_checks -through [get_pins {i}/u_2/Y] -path_delay max -digits 3")
        else:
            # the clock I/O: the worst path with its clock network expanded runs through it
            L.append("report_checks -path_delay max -format full_clock_expanded -digits 3")
    L.append('puts "UMB_END"')
    return "\n".join(L) + "\n"


def parse(txt):
    """{pad: (arrival ns, slack ns) or None}"""
    out = {}
    for block in txt.split("UMB_PAD ")[1:]:
        name = block.split()[0]
        a = re.search(r"^\s*(-?[\d.]+)\s+data arrival time", block, re.M)
        s = re.search(r"^\s*(-?[\d.]+)\s+slack", block, re.M)
        through = f"{name}/u_2/Y" if name in INPUTS else f"{name}/u_1/PAD"
        ok = a and s and through in block
        out[name] = (float(a.group(1)), float(s.group(1))) if ok else None
    return out


def run(netlist=None, out=None):
    netlist = netlist or os.path.join(ROOT, "build", "ring", "ring.v")
    out = out or os.path.join(ROOT, "build", "ring", "sta")
    os.makedirs(out, exist_ok=True)
    from . import iocells
    io_v = [os.path.join(iocells.cell_dir(c), f"{c}.v") for c in iocells.names()
            if iocells.kind(c) in ("signal", "supply")]
    res, fails, rows = {}, [], []
    cs = corners()
    if not cs:
        fails.append("no Liberty in lib/")
    for ours, kit in cs:
        tag = os.path.basename(ours)[:-4]
        tcl = os.path.join(out, f"{tag}.tcl")
        with open(tcl, "w") as f:
            f.write(script(ours, kit, netlist, io_v))
        p = subprocess.run(["sta", "-no_init", "-exit", tcl], capture_output=True, text=True, timeout=300)
        txt = p.stdout + p.stderr
        with open(os.path.join(out, f"{tag}.log"), "w") as f:
            f.write(txt)
        if p.returncode != 0 or "UMB_END" not in txt:
            fails.append(f"{tag}: sta failed (rc {p.returncode}); see {out}/{tag}.log")
            continue
        r = parse(txt)
        res[tag] = dict(kit=os.path.basename(kit), pads=r)
        for pad, v in sorted(r.items()):
            if v is None:
                fails.append(f"{tag}: no timed path through {pad}")
            elif v[1] < 0:
                fails.append(f"{tag}: {pad} slack {v[1]} ns")
    worst = min((v[1] for t in res.values() for v in t["pads"].values() if v), default=None)
    n = sum(1 for t in res.values() for v in t["pads"].values() if v)
    summary = (f"{n} pad paths timed at {len(res)} corners ({len(OUTPUTS)} output and {len(INPUTS)} input "
               f"I/Os each), worst slack {worst} ns; not timed: pad port -> series stage of the "
               "input I/Os (no Liberty arc)")
    return dict(corners=res, fails=fails, summary=summary, not_timed=["input I/O: PAD -> umb_sres -> receiver PAD"])


def main():
    r = run()
    print(r["summary"])
    for f in r["fails"]:
        print("FAIL " + f)
    return 1 if r["fails"] else 0


if __name__ == "__main__":
    sys.exit(main())
