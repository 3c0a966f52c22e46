"""OpenSTA on the routed demonstration ring, at every Liberty corner of lib/.

  python -m umbrellapad.ringsta            (run by umbrellapad.ring, `make ring`)

The routed netlist (build/ring/ring.v) instantiates the pad cells, which are
leaf cells of our Liberty (lib/umbrellapad__<corner>.lib, composed from their
parts: umbrellapad.char.ioliberty), timed with the kit's sky130_fd_sc_hd
Liberty of the same corner name (tt_025C_1v80, tt_100C_1v80, ss_100C_1v60,
ss_n40C_1v60, ff_n40C_1v95, ff_100C_1v95: the kit's own; the kit has no sf / fs
library, so sf_025C_1v80 and fs_025C_1v80 pair with its tt_025C_1v80, and the
report says so).  Constraints: a 20 ns clock on the clock pad's port, 1 pF and
1 ns of external delay on every output pad, inputs 0 ns after the clock.

What is timed, per pad: every output pad cell from its flop to the pad port;
every input pad cell from its pad port (through the series stage and the
receiver) into the core; the clock pad's path is the clock network.
Fails (as an error naming the pad and corner) when a pad has no timed path or a
path has negative slack.

The mixed ring (family hv, `make ring-hv`): the 3.3 V pad cells are leaf cells of
lib/umbrellapad_hv__<corner>.lib, timed at every 3.3 V corner with the kit's
sky130_fd_sc_hd Liberty of the corner's core part (tt_025C_1v80_3v30 with
tt_025C_1v80, ss_100C_1v60_3v00 with ss_100C_1v60, ff_n40C_1v95_3v60 with
ff_n40C_1v95; sf / fs with tt_025C_1v80, said in the report); the same ten output
pads (every 3.3 V driver kind and drive and the 3.3 V tri-state pad)."""
import glob
import os
import re
import subprocess
import sys

from . import ROOT, tools
from . import corners as C

SC_LIBDIR = os.path.join(tools.PDK_ROOT, tools.PDK, "libs.ref", "sky130_fd_sc_hd", "lib")
OUTPUTS = [f"u_p{k}" for k in range(10)]
INPUTS = {"u_clk": "clk_pad", "u_rst": "rst_pad", "u_en": "en_pad", "u_clr": "clr_pad"}
PERIOD, LOAD, EXT = 20.0, 1.0, 1.0


def corners(family="lv"):
    """[(our Liberty, the kit's sky130_fd_sc_hd Liberty paired with it, note)]."""
    from .char import liberty, liberty_hv
    out = []
    for c in (C.HV if family == "hv" else C.ALL):
        ours = (liberty_hv if family == "hv" else liberty).lib_path(c)
        core = c.name.rsplit("_", 1)[0] if c.hv else c.name      # the corner without its I/O voltage
        kit = os.path.join(SC_LIBDIR, f"sky130_fd_sc_hd__{core}.lib")
        note = ""
        if not os.path.exists(kit):
            kit = os.path.join(SC_LIBDIR, f"sky130_fd_sc_hd__{C.TYPICAL.name}.lib")
            note = f"the kit has no {c.name} library: its {C.TYPICAL.name} times the standard cells"
        out.append((ours, kit, note))
    return out


def outputs(family="lv"):
    return OUTPUTS


def script(ours, kit, netlist, family="lv"):
    ins = " ".join(p for i, p in INPUTS.items() if i != "u_clk")
    L = [f"read_liberty {kit}", f"read_liberty {ours}", f"read_verilog {netlist}", "link_design ring_top",
         f"create_clock -name clk -period {PERIOD} [get_ports clk_pad]",
         f"set_input_delay 0 -clock clk [get_ports {{{ins}}}]",
         f"set_output_delay {EXT} -clock clk [get_ports pad*]",
         "set_propagated_clock [all_clocks]",
         f"set_load {LOAD} [get_ports pad*]"]
    for i in outputs(family):
        L.append(f'puts "UMB_PAD {i}"')
        L.append(f"report_checks -through [get_pins {i}/PAD] -path_delay max -digits 3")
    for i in INPUTS:
        L.append(f'puts "UMB_PAD {i}"')
        if i != "u_clk":
            L.append(f"report_checks -through [get_pins {i}/Y] -path_delay max -digits 3")
        else:
            # the clock pad: the worst path with its clock network expanded runs through it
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
        through = f"{name}/Y" if name in INPUTS else f"{name}/PAD"
        ok = a and s and through in block
        out[name] = (float(a.group(1)), float(s.group(1))) if ok else None
    return out


def run(netlist=None, out=None, family="lv"):
    netlist = netlist or os.path.join(ROOT, "build", "ring", "ring.v")
    out = out or os.path.join(ROOT, "build", "ring", "sta")
    os.makedirs(out, exist_ok=True)
    res, fails, rows = {}, [], []
    cs = corners(family)
    if not cs:
        fails.append("no Liberty in lib/")
    for ours, kit, note in cs:
        tag = os.path.basename(ours)[:-4]
        tcl = os.path.join(out, f"{tag}.tcl")
        with open(tcl, "w") as f:
            f.write(script(ours, kit, netlist, family))
        p = subprocess.run(["sta", "-no_init", "-exit", tcl], capture_output=True, text=True, timeout=300)
        txt = p.stdout + p.stderr
        with open(os.path.join(out, f"{tag}.log"), "w") as f:
            f.write(txt)
        if p.returncode != 0 or "UMB_END" not in txt:
            fails.append(f"{tag}: sta failed (rc {p.returncode}); see {out}/{tag}.log")
            continue
        r = parse(txt)
        # the kit's physical-only cells (fillers, tap cells) have no Liberty anywhere:
        # OpenSTA's black box note for them is expected; any other warning is a failure
        warn = [ln for ln in txt.splitlines() if re.search(r"(?i)warning|black box|error", ln)
                and not re.search(r"module sky130_fd_sc_hd__(fill_\d+|tapvpwrvgnd_1) not found", ln)]
        if warn:
            fails.append(f"{tag}: sta warned ({warn[0].strip()[:120]}); see {out}/{tag}.log")
        res[tag] = dict(kit=os.path.basename(kit), note=note, pads=r)
        for pad, v in sorted(r.items()):
            if v is None:
                fails.append(f"{tag}: no timed path through {pad}")
            elif v[1] < 0:
                fails.append(f"{tag}: {pad} slack {v[1]} ns")
    worst = min((v[1] for t in res.values() for v in t["pads"].values() if v), default=None)
    n = sum(1 for t in res.values() for v in t["pads"].values() if v)
    summary = (f"{n} pad paths timed at {len(res)} corners ({len(outputs(family))} output and {len(INPUTS)} input "
               f"pads each, the input pads from their pad port), worst slack {worst} ns")
    return dict(corners=res, fails=fails, summary=summary, not_timed=[])


def main():
    r = run()
    print(r["summary"])
    for f in r["fails"]:
        print("FAIL " + f)
    return 1 if r["fails"] else 0


if __name__ == "__main__":
    sys.exit(main())
