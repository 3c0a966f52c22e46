"""Running the EDA tools in batch (Magic, netgen, KLayout, ngspice)."""
import os
import subprocess

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
PDK = os.environ.get("PDK", "sky130A")
TECH = os.path.join(PDK_ROOT, PDK, "libs.tech")
MAGICRC = os.path.join(TECH, "magic", f"{PDK}.magicrc")
NETGEN_SETUP = os.path.join(TECH, "netgen", f"{PDK}_setup.tcl")
KLAYOUT_DRC = os.path.join(TECH, "klayout", "drc", f"{PDK}_mr.drc")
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
    """The kit's KLayout deck on one GDS (FEOL, BEOL, off-grid; one thread):
    {category: count}.  The deck runs in this process's KLayout (KLayoutDRC):
    a fresh DRC engine per run, the same as `klayout -b -r deck -rd ...`
    (byte-identical report, tests/test_klayout.py) without KLayout's start-up
    (~2.5 s of CPU) per run.  The run's log is report + ".log"."""
    log = report + ".log"
    if not os.path.isfile(gds):
        raise ToolError(f"klayout drc: no GDS {gds}")
    ok = KLayoutDRC.run(dict(input=os.path.abspath(gds), top_cell=top, report=os.path.abspath(report),
                             feol="1", beol="1", offgrid="1", thr="1"), log)
    if not ok or not os.path.exists(report):
        raise ToolError(f"klayout drc failed on {gds}; see {log}")
    return count_lyrdb(report)


def klayout_drc_cmd(gds, top, report):
    """The same run as its own `klayout -b -r` process (the reference KLayoutDRC is compared with)."""
    return ["klayout", "-b", "-r", KLAYOUT_DRC, "-rd", f"input={os.path.abspath(gds)}",
            "-rd", f"top_cell={top}", "-rd", f"report={os.path.abspath(report)}",
            "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1", "-rd", "thr=1"]


# The runner inside KLayout: one job per line on stdin (tab-separated: log path,
# then name=value pairs that become the deck's $globals, as -rd sets them); the
# log of a job is its fd 1 and 2 while it runs; "ok"/"error" per job on fd $ctlfd.
_KL_RUNNER = r"""
ctl = IO.new($ctlfd.to_i, "w")
ctl.sync = true
out0, err0 = STDOUT.dup, STDERR.dup
while (ln = STDIN.gets)
  f = ln.chomp.split("\t")
  log = f.shift
  %w(input top_cell report feol beol offgrid thr).each { |k| eval("$#{k} = nil") }
  f.each { |kv| k, v = kv.split("=", 2); eval("$#{k} = v") }
  STDOUT.flush; STDERR.flush
  STDOUT.reopen(log, "w"); STDERR.reopen(STDOUT)
  res = "ok"
  begin
    RBA::Macro.new($deck).run
  rescue Exception => e
    STDERR.puts "error: #{e.class}: #{e}"
    res = "error"
  end
  STDOUT.flush; STDERR.flush
  STDOUT.reopen(out0); STDERR.reopen(err0)
  ctl.puts res
end
"""


class KLayoutDRC:
    """KLayout processes that run the deck job after job (one per thread that
    asks at once; started on first use; each ends when this process ends and
    closes its stdin).  Their own output: build/klayout/klayout_<pid>_<k>.log."""
    import threading as _threading
    _lock = _threading.Lock()
    _idle = []
    _n = 0

    def __init__(self):
        from . import ROOT
        d = os.path.join(ROOT, "build", "klayout")
        os.makedirs(d, exist_ok=True)
        rb = os.path.join(d, "runner.rb")
        if not os.path.exists(rb) or open(rb).read() != _KL_RUNNER:
            with open(f"{rb}.{os.getpid()}", "w") as f:
                f.write(_KL_RUNNER)
            os.replace(f"{rb}.{os.getpid()}", rb)
        with KLayoutDRC._lock:
            KLayoutDRC._n += 1
            self.log = os.path.join(d, f"klayout_{os.getpid()}_{KLayoutDRC._n}.log")
        r, w = os.pipe()
        with open(self.log, "w") as lg:
            self.p = subprocess.Popen(["klayout", "-b", "-rd", f"deck={KLAYOUT_DRC}", "-rd", f"ctlfd={w}", "-r", rb],
                                      stdin=subprocess.PIPE, stdout=lg, stderr=subprocess.STDOUT, pass_fds=(w,),
                                      text=True, cwd=d)
        os.close(w)
        self.ctl = os.fdopen(r)
        # ended and reaped by this process when it ends (its CPU counts in this
        # process tree's): atexit in a main process, a multiprocessing finalizer in
        # a pool worker (which ends without running atexit)
        import atexit
        import multiprocessing.util
        atexit.register(self.close)
        multiprocessing.util.Finalize(self, KLayoutDRC._close_proc, args=(self.p, self.ctl), exitpriority=10)

    def close(self):
        KLayoutDRC._close_proc(self.p, self.ctl)

    @staticmethod
    def _close_proc(p, ctl):
        """End a KLayout (EOF on its stdin) and reap it."""
        if p.poll() is None:
            try:
                p.stdin.close()
                p.wait(timeout=60)
            except (OSError, subprocess.TimeoutExpired):
                p.kill()
                p.wait()
        ctl.close()

    def job(self, params, log):
        if any("\t" in v or "\n" in v for v in list(params.values()) + [log]):
            raise ToolError(f"klayout drc: a tab or newline in {params}")
        self.p.stdin.write("\t".join([os.path.abspath(log)] + [f"{k}={v}" for k, v in params.items()]) + "\n")
        self.p.stdin.flush()
        res = self.ctl.readline().strip()
        if not res:
            raise ToolError(f"klayout drc failed on {params.get('input')}: KLayout ended (rc={self.p.wait()}); see {log} "
                            f"and {self.log}")
        return res == "ok"

    @classmethod
    def run(cls, params, log):
        with cls._lock:
            k = cls._idle.pop() if cls._idle else None
        if k is None or k.p.poll() is not None:
            k = cls()
        try:
            ok = k.job(params, log)
        except (OSError, ToolError):
            k.p.kill()
            k.close()
            raise
        with cls._lock:
            cls._idle.append(k)
        return ok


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
