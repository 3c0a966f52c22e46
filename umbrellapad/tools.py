"""Running the EDA tools in batch (Magic, netgen, KLayout, ngspice)."""
import os
import subprocess

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
PDK = os.environ.get("PDK", "sky130A")
TECH = os.path.join(PDK_ROOT, PDK, "libs.tech")
MAGICRC = os.path.join(TECH, "magic", "sky130A.magicrc")
NETGEN_SETUP = os.path.join(TECH, "netgen", "sky130A_setup.tcl")
KLAYOUT_DRC = os.path.join(TECH, "klayout", "drc", "sky130A_mr.drc")
SPICE_LIB = os.path.join(TECH, "combined", "sky130.lib.spice")


class ToolError(Exception):
    pass


def run(cmd, cwd, log, timeout=1800, env=None):
    with open(log, "w") as f:
        p = subprocess.run(cmd, cwd=cwd, stdout=f, stderr=subprocess.STDOUT, timeout=timeout,
                           env=env)
    return p.returncode


_NORANDOM = None


def norandom_prefix():
    """['setarch', '-R'] if this machine lets a process turn address randomization off."""
    global _NORANDOM
    if _NORANDOM is None:
        try:
            ok = subprocess.run(["setarch", "-R", "true"], capture_output=True).returncode == 0
        except OSError:
            ok = False
        _NORANDOM = ["setarch", "-R"] if ok else []
    return _NORANDOM


def magic(script_text, cwd, name, norandom=False):
    path = os.path.join(cwd, name + ".tcl")
    with open(path, "w") as f:
        f.write(script_text)
    log = os.path.join(cwd, name + ".log")
    pre = norandom_prefix() if norandom else []
    env = None
    if norandom:
        # Tcl copies the environment onto the heap: a fixed, minimal environment
        # keeps the heap layout (and Magic's summation order) the same in every run
        import shutil as _sh
        mg = _sh.which("magic") or "/usr/bin/magic"
        env = {"PATH": os.pathsep.join([os.path.dirname(mg), "/usr/bin", "/bin"]),
               "PDK_ROOT": PDK_ROOT, "PDK": PDK, "HOME": cwd, "LANG": "C"}
    rc = run(pre + ["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, os.path.basename(path)], cwd, log,
             env=env)
    with open(log) as f:
        txt = f.read()
    if rc != 0:
        raise ToolError(f"magic {name} failed (rc={rc}); see {log}")
    return txt


def klayout_drc(gds, top, report, cwd):
    log = report + ".log"
    rc = run(["klayout", "-b", "-r", KLAYOUT_DRC, "-rd", f"input={os.path.abspath(gds)}",
              "-rd", f"top_cell={top}", "-rd", f"report={os.path.abspath(report)}",
              "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1", "-rd", "thr=1"], cwd, log)
    if rc != 0 or not os.path.exists(report):
        raise ToolError(f"klayout drc failed on {gds}; see {log}")
    return count_lyrdb(report)


def count_lyrdb(report):
    """Count violations per category in a KLayout report database."""
    import xml.etree.ElementTree as ET
    root = ET.parse(report).getroot()
    counts = {}
    items = root.find("items")
    for it in (items if items is not None else []):
        cat = (it.findtext("category") or "?").strip("'")
        counts[cat] = counts.get(cat, 0) + 1
    return counts


def spiceinit(cwd):
    """ngspice starts two OpenMP threads whatever OMP_NUM_THREADS says; with one
    session per core that oversubscribes the machine.  A .spiceinit in the run
    folder sets one thread (same numbers, tested)."""
    p = os.path.join(cwd, ".spiceinit")
    if not os.path.exists(p):
        with open(p, "w") as f:
            f.write("set num_threads=1\n")


def netgen_lvs(layout_spice, schematic, cell, cwd, name="lvs"):
    out = os.path.join(cwd, name + ".out")
    log = os.path.join(cwd, name + ".log")
    run(["netgen", "-batch", "lvs", f"{layout_spice} {cell}", f"{schematic} {cell}",
         NETGEN_SETUP, out], cwd, log)
    txt = ""
    if os.path.exists(out):
        with open(out) as f:
            txt = f.read()
    # netgen's "Final result: Circuits match uniquely." also follows "Netlists match
    # uniquely with property errors." (device W/L differ): that is a mismatch too.
    ok = ("Circuits match uniquely." in txt and "Netlists match uniquely" in txt
          and "property errors" not in txt.lower())
    return ok, out


# Magic full DRC of the top cell (whatever is loaded), printing the count and the
# reasons for drc_result(); used by the slice, array, ring and damage checks
MAGIC_DRC = """select top cell
drc style drc(full)
drc check
drc catchup
puts "UMB_DRC [drc list count total]"
foreach {msg boxes} [drc listall why] { puts "UMB_WHY $msg ([llength $boxes])" }
"""


def drc_result(txt, where):
    """(count, [why]) from a Magic run's output that ran MAGIC_DRC."""
    if "UMB_DRC " not in txt:
        raise ToolError(f"magic DRC printed no count; see {where}")
    n = int(txt.split("UMB_DRC ")[1].split()[0])
    return n, [l[8:] for l in txt.splitlines() if l.startswith("UMB_WHY ")]
