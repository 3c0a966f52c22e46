"""A real block: an OpenROAD pad ring of umbrellapad I/O cells around a small core.

  python -m umbrellapad.ring          (make ring)
  python -m umbrellapad.ring --hv     (make ring-hv: the mixed ring, build/ring_hv/: the same
                                       core on VCCD / VSSD inside 3.3 V pad cells, ring/top_hv.v;
                                       the merge adds the substrate cut over the core, and a
                                       damaged copy without it must fail LVS)

Steps, all in build/ring/ (the kit's and ORFS's files are used where they lie):
  1. build what the ring uses if missing (umbrellapad.flow build: slices, pad
     cells, the library views in build/lib/);
  2. Yosys + ABC: ring/core.v (8-bit counter) and ring/top.v (its outputs through
     one output I/O of every kind and drive, four input I/Os, a VDD and a VSS
     pad) onto sky130_fd_sc_hd, the I/O cells as black boxes;
  3. OpenROAD, ring/ring.tcl with the library's recipe lib/umbrellapad.tcl:
     I/O rows on the library's sites, the pads, corners, fillers,
     connect_by_abutment, die pins on the bond pads, the core (tapcells, power
     grid joined to the met3 straps, placement), global + detailed route;
     then the same pad ring at make_io_sites' default rotation (misrotated.def);
  4. the ring check (umbrellapad.ringcheck) on ring.def (must pass) and on
     misrotated.def (must fail);
  5. merged GDS (KLayout, the def2stream way): the DEF's routing with our cells'
     Magic-written GDS and the kit's sky130_fd_sc_hd GDS;
  6. checks on the merged GDS: Magic drc(full), the kit's KLayout deck
     sky130A_mr.drc (feol, beol, offgrid), and netgen LVS of the Magic-extracted
     layout against OpenROAD's routed netlist (kit cell SPICE + the library CDL);
     every supply one node of the merged layout by its shapes (umbrellapad.ringnets:
     Magic joins same-named labels, which LVS cannot see through), and the ring
     with a supply pad's column cut from its strap, which that check must fail;
  7. OpenSTA through every pad at the Liberty corners (umbrellapad.ringsta).
Writes build/ring/ring.json and prints a summary; exit status 1 if any check fails."""
import json
import os
import re
import subprocess
import sys
import time

from . import ROOT, tools

OUT = os.path.join(ROOT, "build", "ring")
SRC = os.path.join(ROOT, "ring")
TOP = "ring_top"
FLOW_HOME = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
PLATFORM = os.path.join(FLOW_HOME, "platforms", "sky130hd")
SC = os.path.join(tools.PDK_ROOT, tools.PDK, "libs.ref", "sky130_fd_sc_hd")
SC_LIB = os.path.join(SC, "lib", "sky130_fd_sc_hd__tt_025C_1v80.lib")
SC_GDS = os.path.join(SC, "gds", "sky130_fd_sc_hd.gds")
SC_SPICE = os.path.join(SC, "spice", "sky130_fd_sc_hd.spice")
UMB_LIB = os.path.join(ROOT, "lib", "umbrellapad__tt_025C_1v80.lib")
UMB_LEF = os.path.join(ROOT, "build", "lib", "umbrellapad.lef")
UMB_CDL = os.path.join(ROOT, "build", "lib", "umbrellapad.cdl")
UMB_TCL = os.path.join(ROOT, "lib", "umbrellapad.tcl")

FAMILY = "lv"
TOP_V = os.path.join(SRC, "top.v")
SIGNAL = ([f"umb_io_drv_{k}_x{x}" for k in ("sym", "sf", "sr") for x in (1, 2, 4)]
          + ["umb_io_drv_tsf_x1", "umb_io_rx_st", "umb_io_rx_pu", "umb_io_rx", "umb_io_rx_pd"])
SUPPLY_PADS = ["umb_io_vdd", "umb_io_vss"]
FRAMES = SUPPLY_PADS + ["umb_io_corner"] + [f"umb_io_fill_{w}" for w in (1, 2, 5, 10, 20)]
CELLS = SIGNAL + FRAMES
SUPPLIES = ["VDD", "VSS"]
LV = dict(FAMILY=FAMILY, OUT=OUT, TOP_V=TOP_V, UMB_LIB=UMB_LIB, SIGNAL=SIGNAL, SUPPLY_PADS=SUPPLY_PADS,
          FRAMES=FRAMES, CELLS=CELLS, SUPPLIES=SUPPLIES)


def hv_settings():
    """The mixed ring (make ring-hv): the same 1.8 V core inside a ring of 3.3 V pad
    cells (ring/top_hv.v), in build/ring_hv/, timed with the 3.3 V Liberty."""
    from . import iocells
    hv = iocells.hv_names()
    sig = sorted({m for m in re.findall(r"^\s*(?:\(\* keep \*\)\s*)?(umb_io_hv_\w+)\s",
                                         open(os.path.join(SRC, "top_hv.v")).read(), re.M)})
    sup = [c for c in sig if iocells.kind(c) == "supply"]
    sig = [c for c in sig if c not in sup]
    frames = sup + ["umb_io_hv_corner"] + [c for c in hv if iocells.kind(c) == "fill"]
    return dict(FAMILY="hv", OUT=os.path.join(ROOT, "build", "ring_hv"), TOP_V=os.path.join(SRC, "top_hv.v"),
                UMB_LIB=os.path.join(ROOT, "lib", "umbrellapad_hv__tt_025C_1v80_3v30.lib"),
                SIGNAL=sig, SUPPLY_PADS=sup, FRAMES=frames, CELLS=sig + frames,
                SUPPLIES=["VCCD", "VDDIO", "VSSD", "VSSIO"])


def configure(family):
    """Point the module at one ring: lv (make ring) or hv (make ring-hv)."""
    globals().update(LV if family == "lv" else hv_settings())
# ABC may pick neither the kit's low-power-flow cells nor its probe cells
DONT_USE = ("*lpflow*", "*probe*")


def log(msg):
    print(msg, flush=True)


def cell_file(cell, ext):
    return os.path.join(ROOT, "build", "cells", cell, f"{cell}.{ext}")


# ---------------------------------------------------------------- 2. synthesis
def synth():
    dont = " ".join(f"-dont_use {p}" for p in DONT_USE)
    ys = f"""read_liberty -lib {SC_LIB}
read_verilog -lib {' '.join(cell_file(c, 'v') for c in SIGNAL + SUPPLY_PADS)}
read_verilog {os.path.join(SRC, 'core.v')} {TOP_V}
hierarchy -check -top {TOP}
synth -top {TOP} -flatten
dfflibmap -liberty {SC_LIB} {dont}
abc -liberty {SC_LIB} {dont}
opt_clean -purge
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
splitnets
insbuf -buf sky130_fd_sc_hd__buf_1 A X
opt_clean -purge
check -assert
stat -liberty {SC_LIB}
write_verilog -noattr -noexpr -nohex -nodec ring_synth.v
"""
    with open(os.path.join(OUT, "synth.ys"), "w") as f:
        f.write(ys)
    env = dict(os.environ, TMPDIR="/tmp")      # yosys-abc writes its scratch files there
    rc = tools.run(["yosys", "-q", "-l", "synth.log", "synth.ys"], OUT, os.path.join(OUT, "synth.out"), env=env)
    if rc != 0 or not os.path.exists(os.path.join(OUT, "ring_synth.v")):
        raise tools.ToolError(f"yosys failed (rc={rc}); see {OUT}/synth.log")
    txt = open(os.path.join(OUT, "synth.log")).read()
    m = re.findall(r"Chip area for module '\\?" + TOP + r"':\s*([\d.]+)", txt)
    cells = re.findall(r"^\s+(\d+)\s+[\d.]+\s+(sky130_fd_sc_hd__\w+)", txt, re.M)
    return dict(core_area_um2=float(m[-1]) if m else None,
                core_cells={c: int(n) for n, c in cells})


# ---------------------------------------------------------------- 3. OpenROAD
def openroad(threads, variant):
    """ring/ring.tcl for one variant ("ring" or "misrotated"); (rc, log text)."""
    params = [
        f"set platform {{{PLATFORM}}}",
        f"set umb_lef {{{UMB_LEF}}}",
        f"set umb_tcl {{{UMB_TCL}}}",
        f"set umb_lib {{{UMB_LIB}}}",
        f"set netlist {{{os.path.join(OUT, 'ring_synth.v')}}}",
        f"set variant {variant}",
        f"set family {FAMILY}",
        f"set threads {threads}",
    ]
    pf = os.path.join(OUT, f"params_{variant}.tcl")
    with open(pf, "w") as f:
        f.write("\n".join(params) + "\n")
    lg = os.path.join(OUT, f"openroad_{variant}.log")
    rc = tools.run(["openroad", "-no_init", "-exit", os.path.join(SRC, "ring.tcl")], OUT, lg,
                   env=dict(os.environ, UMB_RING_PARAMS=pf))
    return rc, open(lg).read(), lg


def misrotated(threads):
    """The same pad ring at make_io_sites' default rotation (misrotated.def)."""
    p = os.path.join(OUT, "misrotated.def")
    if os.path.exists(p):
        os.remove(p)
    rc, txt, lg = openroad(threads, "misrotated")
    if rc != 0 or not os.path.exists(p):
        err = [l for l in txt.splitlines() if "ERROR" in l]
        raise tools.ToolError(f"openroad (misrotated ring) failed (rc={rc}): {err[:3]}; see {lg}")
    nets = [dict(net=w[2], type=w[3], iterms=int(w[4])) for w in (l.split() for l in txt.splitlines())
            if w[:2] == ["UMB", "ring_net"]]
    return dict(misrotated_ring_nets=nets)


def pad_ring(threads=1):
    """The pad ring alone (no core placement or routing), built by the recipe
    (padring.def) and at make_io_sites' default rotation (misrotated.def), both
    through the ring check: the cheap part of the ring for the unit tests (a few
    seconds).  Returns dict(nets (abutment), good, bad (ring check results))."""
    os.makedirs(OUT, exist_ok=True)
    if not os.path.exists(os.path.join(OUT, "ring_synth.v")):
        synth()
    from . import ringcheck
    out = {}
    for variant in ("padring", "misrotated"):
        p = os.path.join(OUT, f"{variant}.def")
        if os.path.exists(p):
            os.remove(p)
        rc, txt, lg = openroad(threads, variant)
        if rc != 0 or not os.path.exists(p):
            err = [l for l in txt.splitlines() if "ERROR" in l]
            raise tools.ToolError(f"openroad ({variant}) failed (rc={rc}): {err[:3]}; see {lg}")
        out[variant] = dict(nets=[dict(net=w[2], type=w[3], iterms=int(w[4]))
                                  for w in (l.split() for l in txt.splitlines()) if w[:2] == ["UMB", "ring_net"]],
                            check=ringcheck.check(p, [UMB_LEF]), log=txt)
    return out


def ringchecks():
    from . import ringcheck
    good = ringcheck.check(os.path.join(OUT, "ring.def"), [UMB_LEF])
    bad = ringcheck.check(os.path.join(OUT, "misrotated.def"), [UMB_LEF])
    return dict(ringcheck=good, ringcheck_misrotated=bad)


def pnr(threads):
    for stale in ("ring.def", "ring.odb", "ring_pwr.v", "drt.rpt"):
        if os.path.exists(os.path.join(OUT, stale)):
            os.remove(os.path.join(OUT, stale))
    rc, txt, lg = openroad(threads, "ring")
    if rc != 0 or not os.path.exists(os.path.join(OUT, "ring.def")):
        err = [l for l in txt.splitlines() if "ERROR" in l]
        raise tools.ToolError(f"openroad failed (rc={rc}): {err[:3]}; see {lg}")
    r = dict(ring_nets=[], openroad_errors=[l for l in txt.splitlines() if "[ERROR" in l])
    for ln in txt.splitlines():
        w = ln.split()
        if w[:1] != ["UMB"]:
            continue
        if w[1] == "ring_net":
            r["ring_nets"].append(dict(net=w[2], type=w[3], iterms=int(w[4])))
        elif w[1] == "ring_insts":
            r["ring_insts"] = int(w[2])
        elif w[1] == "pdn_extend":
            r.setdefault("pdn_extend", {})[w[2]] = dict(stripes=int(w[3]), via3_cuts=int(w[4]))
        elif w[1] == "std_insts":
            r["std_insts"] = int(w[2])
        elif w[1] == "die":
            x0, y0, x1, y1 = (int(v) for v in w[2:6])
            r["die_um"] = [(x1 - x0) / 1000, (y1 - y0) / 1000]
    rpt = os.path.join(OUT, "drt.rpt")
    r["drt_violations"] = (sum(1 for l in open(rpt) if "violation type" in l)
                           if os.path.exists(rpt) else 0)
    r["instances"] = def_components(os.path.join(OUT, "ring.def"))
    return r


def def_components(path):
    """{master: count} of the DEF's COMPONENTS."""
    out, on = {}, False
    for ln in open(path):
        if ln.startswith("COMPONENTS"):
            on = True
        elif ln.startswith("END COMPONENTS"):
            break
        elif on and ln.lstrip().startswith("- "):
            m = ln.split()[2]
            out[m] = out.get(m, 0) + 1
    return out


# ---------------------------------------------------------------- 4. merged GDS
def merge(out_gds):
    """DEF -> GDS with KLayout (what ORFS's def2stream.py does): read the DEF with
    the platform's .lyt layer map and the LEFs, empty the cells the DEF made from
    LEF, fill them from our slices' and the kit's GDS, keep the top's tree."""
    import klayout.db as db
    tech = db.Technology()
    tech.load(os.path.join(PLATFORM, "sky130hd.lyt"))
    opt = tech.load_layout_options
    cfg = opt.lefdef_config
    cfg.lef_files = [os.path.join(PLATFORM, "lef", "sky130_fd_sc_hd.tlef"),
                     os.path.join(PLATFORM, "lef", "sky130_fd_sc_hd_merged.lef"), UMB_LEF]
    cfg.read_lef_with_def = True
    opt.lefdef_config = cfg
    ly = db.Layout()
    ly.read(os.path.join(OUT, "ring.def"), opt)
    top = ly.cell(TOP)
    for c in ly.each_cell():
        if c.cell_index() != top.cell_index() and not c.name.startswith("VIA_"):
            c.clear()
    ly.read(SC_GDS)
    # each I/O cell's GDS holds its whole tree (parts, bond pad): a part that
    # several files hold is replaced, not added to, by every later read
    g = db.LoadLayoutOptions()
    g.cell_conflict_resolution = db.LoadLayoutOptions.OverwriteCell
    for c in sorted(k for k in def_components(os.path.join(OUT, "ring.def")) if k.startswith("umb_")):
        ly.read(cell_file(c, "gds"), g)
    out = db.Layout()
    out.dbu = ly.dbu
    out.create_cell(TOP).copy_tree(ly.cell(TOP))
    if FAMILY == "hv":
        substrate_cut(out, out.cell(TOP))
    empty = sorted(c.name for c in out.each_cell() if c.is_empty())
    if empty:
        raise tools.ToolError(f"merged GDS: cells without layout: {empty}")
    out.write(out_gds)
    return dict(gds_cells=out.cells(), gds_bytes=os.path.getsize(out_gds))


SUBCUT_GAP = 5.0       # um: the substrate cut's distance from the pad rows


def substrate_cut(ly, top):
    """The mixed ring's two grounds on one p-substrate: the 3.3 V slices' taps are
    VSSIO, the 1.8 V core's (its tap cells) VSSD.  The kit's substrate-cut layer
    (areaid.substratecut; Magic's isosub, which takes the p-well under it out of the
    global substrate) over the whole core region inside the pad rows, SUBCUT_GAP from
    them, makes the core's substrate a node of its own in the extraction (the kit's
    way of keeping substrate domains apart), so the extracted layout holds VSSD and
    VSSIO as the two nets the schematic has, not one net through the substrate."""
    import klayout.db as db
    from . import iocells
    from .ringcheck import read_def
    from .config import Rules
    d = read_def(os.path.join(OUT, "ring.def"))
    x0, y0, x1, y1 = (v / d["dbu"] for v in d["die"])
    H = iocells.pad_template("umb_io_hv_corner").height / 1000
    a = H + SUBCUT_GAP
    li = ly.layer(*Rules().layers["substratecut"])
    top.shapes(li).insert(db.DBox(x0 + a, y0 + a, x1 - a, y1 - a))


# ---------------------------------------------------------------- 5. checks
def magic_drc_extract(d, gds=None, drc=True):
    """Magic on the merged GDS (or `gds`): extraction for LVS (devices and
    connectivity only: no parasitic capacitance, which over the bond pads' plates
    costs minutes), then full DRC (drc=False: extraction only)."""
    os.makedirs(d, exist_ok=True)
    # extraction first: Magic 8.3.629 extracts no thick-oxide nfet after a drc(full)
    # check in the same session (as flow.magic_checks)
    txt = tools.magic(f"gds read {gds or os.path.join(OUT, TOP + '.gds')}\nload {TOP}\n" + f"""extract no all
extract do local
extract all
feedback save extract_feedback.txt
ext2spice lvs
ext2spice -o {TOP}_lvs.spice
load {TOP}
""" + (tools.MAGIC_DRC if drc else "") + "quit -noprompt\n", d, "magic")
    if not drc:
        if not os.path.exists(os.path.join(d, f"{TOP}_lvs.spice")):
            raise tools.ToolError(f"magic extraction wrote no netlist; see {d}/magic.log")
        return {}
    drc, why = tools.drc_result(txt, f"{d}/magic.log")
    fb = os.path.join(d, "extract_feedback.txt")
    warn = [m.group(1) for m in re.finditer(r'feedback add "(.*)"', open(fb).read())] if os.path.exists(fb) else []
    if not os.path.exists(os.path.join(d, f"{TOP}_lvs.spice")):
        raise tools.ToolError(f"magic extraction wrote no netlist; see {d}/magic.log")
    return dict(magic_drc=drc, magic_why=why, extract_warnings=warn, label_pieces=label_pieces(d))


def label_pieces(d):
    """{cell: {label: number of nodes}} from the .ext files Magic wrote in d: the
    labels a cell carries on more than one of its own nodes (Magic's "attached to
    more than one unconnected node"; it declares them one port by name)."""
    import collections
    out = {}
    for f in sorted(os.listdir(d)):
        if not f.endswith(".ext"):
            continue
        n = collections.Counter(m.group(1) for m in re.finditer(r'^node "([^"]+)" ', open(os.path.join(d, f)).read(),
                                                                re.M))
        many = {k: v for k, v in n.items() if v > 1}
        if many:
            out[f[:-4]] = many
    return out


def lvs(d):
    """netgen: the extracted layout against OpenROAD's routed netlist, read as
    Verilog over the kit's cell SPICE and our hand-written slice CDLs."""
    script = [f"set c1 [readnet spice {os.path.join(d, TOP + '_lvs.spice')}]",
              f"set c2 [readnet spice {SC_SPICE}]", f"readnet spice {UMB_CDL} $c2"]
    script += [f"readnet verilog {os.path.join(OUT, 'ring_pwr.v')} $c2",
               f'lvs "$c1 {TOP}" "$c2 {TOP}" {tools.NETGEN_SETUP} {os.path.join(d, "lvs.out")}']
    with open(os.path.join(d, "lvs.tcl"), "w") as f:
        f.write("\n".join(script) + "\n")
    tools.run(["netgen", "-batch", "source", "lvs.tcl"], d, os.path.join(d, "lvs.log"))
    out = os.path.join(d, "lvs.out")
    txt = open(out).read() if os.path.exists(out) else ""
    ok = ("Circuits match uniquely." in txt and "Netlists match uniquely" in txt
          and "property errors" not in txt.lower() and "Netlists do not match" not in txt)
    # the top cell's summary is the last one netgen writes (instances of subcircuits)
    m = re.findall(r"Number of devices: (\d+)\s*\|Number of devices: (\d+)", txt)
    n = re.findall(r"Number of nets: (\d+)\s*\|Number of nets: (\d+)", txt)
    return dict(lvs="match" if ok else "MISMATCH", lvs_report=os.path.relpath(out, ROOT),
                lvs_devices=[int(v) for v in m[-1]] if m else None,
                lvs_nets=[int(v) for v in n[-1]] if n else None,
                lvs_subcircuits_matched=txt.count("Netlists match uniquely"))


def without_substrate_cut():
    """The damaged case of the mixed ring: its merged GDS without the substrate cut,
    extracted and compared as the ring is.  LVS must fail (the core's VSSD and the
    I/O's VSSIO become one net through the substrate)."""
    import klayout.db as db
    from .config import Rules
    d = os.path.join(OUT, "no_subcut")
    import shutil
    shutil.rmtree(d, ignore_errors=True)
    os.makedirs(d)
    ly = db.Layout()
    ly.read(os.path.join(OUT, TOP + ".gds"))
    li = ly.find_layer(*Rules().layers["substratecut"])
    n = 0
    if li is not None:
        n = ly.cell(TOP).shapes(li).size()
        ly.clear_layer(li)
    gds = os.path.join(d, TOP + ".gds")
    ly.write(gds)
    magic_drc_extract(d, gds, drc=False)
    res = lvs(d)
    return dict(removed_shapes=n, lvs=res["lvs"], caught=res["lvs"] != "match" and n > 0)


def supply_nets(gds=None):
    """Every supply one node in the merged layout itself (umbrellapad.ringnets: Magic's
    extraction joins same-named labels of a cell, so LVS alone cannot see an open
    between them)."""
    from . import ringnets
    return ringnets.check(gds or os.path.join(OUT, TOP + ".gds"), TOP, FAMILY)


# the damaged case of the supply-net check: the core ground's supply pad with its
# supply slice's via2 onto the strap removed (the bond pad and column stand apart
# from the ring's strap; Magic still names both VSSD / VSS)
COLUMN_CUT = {"lv": ("umb_vss", "VSS"), "hv": ("umb_hv_vssd", "VSSD")}


def column_cut(lvs_too=False):
    """The merged GDS with the supply slice's via2 cut from its strap(s) of its net:
    the supply-net check must fail on that net.  lvs_too: also extract it and run
    LVS, whose verdict is recorded (Magic joins the pad cell's same-named labels)."""
    import shutil
    import klayout.db as db
    from .config import Rules, Template, load_template
    cell, net = COLUMN_CUT[FAMILY]
    rules = Rules()
    tpl = load_template("slice_hv") if FAMILY == "hv" else Template(rules=rules)
    d = os.path.join(OUT, "column_cut")
    shutil.rmtree(d, ignore_errors=True)
    os.makedirs(d)
    ly = db.Layout()
    ly.read(os.path.join(OUT, TOP + ".gds"))
    c = ly.cell(cell)
    li = ly.find_layer(*rules.layers["via2"])
    if c is None or li is None:
        raise tools.ToolError(f"merged GDS: no cell {cell} or no via2 in it")
    bands = [db.Box(c.bbox().left, y0, c.bbox().right, y0 + w) for n, y0, w in tpl.straps if n == net]
    cut = [sh for sh in c.shapes(li).each() if any(sh.bbox().inside(b) for b in bands)]
    for sh in cut:
        c.shapes(li).erase(sh)
    gds = os.path.join(d, TOP + ".gds")
    ly.write(gds)
    res = supply_nets(gds)
    out = dict(cell=cell, net=net, removed_via2=len(cut), fails=res["fails"],
               caught=len(cut) > 0 and any(f.startswith(f"{net} is ") for f in res["fails"]))
    if lvs_too:
        magic_drc_extract(d, gds, drc=False)
        out["lvs"] = lvs(d)["lvs"]
    return out


def fails_of(r):
    f = []
    if len(r["ring_nets"]) != len(SUPPLIES) or any(n["iterms"] != r["ring_insts"] for n in r["ring_nets"]):
        f.append(f"connect_by_abutment: ring nets {r['ring_nets']} (want one ring per supply "
                 f"{'/'.join(SUPPLIES)} holding all {r['ring_insts']} pad cells and corners)")
    if r["drt_violations"]:
        f.append(f"detailed route: {r['drt_violations']} violations (build/ring/drt.rpt)")
    if r["magic_drc"]:
        f.append(f"Magic DRC {r['magic_drc']}: {r['magic_why']}")
    if r["klayout_drc"]:
        f.append(f"KLayout DRC {r['klayout_drc']}: {r['klayout_why']}")
    if r["lvs"] != "match":
        f.append(f"LVS mismatch ({r['lvs_report']})")
    if r["ringcheck"]["fails"]:
        f.append(f"ring check on ring.def: {r['ringcheck']['fails']}")
    if not r["ringcheck_misrotated"]["fails"]:
        f.append("ring check passed the misrotated ring (it must fail)")
    for x in r["supply_nets"]["fails"]:
        f.append(f"supply nets: {x}")
    if not r["column_cut"]["caught"]:
        f.append(f"the supply-net check passed the ring with {r['column_cut']['cell']}'s column cut ({r['column_cut']})")
    if "no_subcut" in r and not r["no_subcut"]["caught"]:
        f.append(f"the ring without its substrate cut passed LVS ({r['no_subcut']})")
    for s in r["sta"]["fails"]:
        f.append(f"STA: {s}")
    return f


def run(threads=None, build=True, family="lv"):
    configure(family)
    threads = threads or min(4, len(os.sched_getaffinity(0)))
    os.makedirs(OUT, exist_ok=True)
    t_all = time.time()
    times, r = {}, {}

    def step(name, fn, *a):
        t0 = time.time()
        res = fn(*a)
        times[name] = round(time.time() - t0, 1)
        log(f"[ring] {name}: {times[name]} s")
        return res

    if build:
        # build only what is missing: a rebuild would drop the slices' extraction
        # outputs that other checks read
        from . import flow
        missing = [c for c in CELLS
                   if not all(os.path.exists(os.path.join(flow.CELLS_OUT, c, f"{c}.{e}")) for e in ("gds", "v"))]
        if missing or not os.path.exists(UMB_LEF):
            step("build library", flow.build_all)
    r.update(step("synthesis", synth))
    r.update(step("openroad", pnr, threads))
    r.update(step("openroad misrotated ring", misrotated, threads))
    r.update(step("ring check", ringchecks))
    gds = os.path.join(OUT, TOP + ".gds")
    r.update(step("merge gds", merge, gds))
    md = os.path.join(OUT, "magic")
    # Magic (DRC, extraction) and the KLayout deck read the merged GDS side by side
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(2) as ex:
        fm = ex.submit(step, "magic drc+extract", magic_drc_extract, md)
        fk = ex.submit(step, "klayout drc", tools.klayout_drc, gds, TOP, os.path.join(OUT, "klayout_drc.lyrdb"), OUT)
        r.update(fm.result())
        kl = fk.result()
    r.update(klayout_drc=sum(kl.values()), klayout_why=kl)
    r.update(step("lvs", lvs, md))
    r["supply_nets"] = step("supply nets (flat)", supply_nets)
    r["column_cut"] = step("damaged: supply column cut", column_cut, FAMILY == "hv")
    if FAMILY == "hv":
        r["no_subcut"] = step("damaged: no substrate cut", without_substrate_cut)
    from . import ringsta
    r.update(sta=step("sta", ringsta.run, os.path.join(OUT, "ring.v"), os.path.join(OUT, "sta"), FAMILY))
    r["family"] = FAMILY
    times["total"] = round(time.time() - t_all, 1)
    r["times_s"] = times
    r["threads"] = threads
    r["fails"] = fails_of(r)
    with open(os.path.join(OUT, "ring.json"), "w") as f:
        json.dump(r, f, indent=1, sort_keys=True)
    ring = {k: v for k, v in r["instances"].items() if k.startswith("umb_")}
    log(f"[ring] die {r['die_um'][0]:g} x {r['die_um'][1]:g} um; ring: "
        + ", ".join(f"{v} {k}" for k, v in sorted(ring.items()))
        + f"; core: {sum(r['core_cells'].values())} cells ({r['core_area_um2']:.1f} um^2), "
        f"{r['std_insts']} sky130_fd_sc_hd instances with taps and fill")
    log(f"[ring] abutment: {len(r['ring_nets'])} ring nets "
        + ", ".join(f"{n['type']} {n['iterms']} pins" for n in r["ring_nets"])
        + f"; detailed route violations {r['drt_violations']}")
    log(f"[ring] ring check: ring.def {'PASS' if not r['ringcheck']['fails'] else 'FAIL'}; misrotated.def "
        f"{'FAIL as it must' if r['ringcheck_misrotated']['fails'] else 'PASSED (wrong)'}: "
        + "; ".join(r["ringcheck_misrotated"]["fails"][:4]))
    log(f"[ring] STA: {r['sta']['summary']}")
    sn, cc = r["supply_nets"], r["column_cut"]
    log(f"[ring] supply nets (flat layout): " + ", ".join(f"{k} {v} node(s)" for k, v in sn["nodes"].items())
        + f"; {cc['cell']} cut from its {cc['net']} strap: {'caught' if cc['caught'] else 'NOT caught'}"
        + (f" (LVS {cc['lvs']})" if "lvs" in cc else ""))
    log(f"[ring] Magic DRC {r['magic_drc']}, KLayout DRC {r['klayout_drc']}, LVS {r['lvs']} "
        f"({r['lvs_devices']} devices, {r['lvs_nets']} nets); total {times['total']} s on {threads} threads")
    if r["fails"]:
        log("FAIL:\n  " + "\n  ".join(r["fails"]))
        return 1
    log("PASS: ring placed, routed, DRC clean (Magic, KLayout) and LVS clean")
    return 0


def main(argv=None):
    import argparse
    ap = argparse.ArgumentParser(prog="umbrellapad.ring")
    ap.add_argument("--threads", type=int, default=None)
    ap.add_argument("--no-build", action="store_true", help="use the slices already in build/cells")
    ap.add_argument("--hv", action="store_true",
                    help="the mixed ring: 3.3 V I/O around the 1.8 V core (build/ring_hv/, make ring-hv)")
    a = ap.parse_args(argv)
    try:
        return run(a.threads, build=not a.no_build, family="hv" if a.hv else "lv")
    except (tools.ToolError, subprocess.SubprocessError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
