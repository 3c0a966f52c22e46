"""One ngspice session in this process: the shared library (libngspice) driven
through ctypes.

A session is made once per process (ngspice keeps global state) and holds one
circuit at a time: `load(text)` parses a circuit (its models with it) and
`unload()` removes it, so every cell is simulated in a circuit of its own while
the session, its options and its output plumbing stay up.  Analyses are run
with `cmd()`; results are read straight from ngspice's vectors with `vec()`
(numpy copies), so no measure goes through text.

  s = Session.get()
  s.load(circuit_text, "umb_drv_sym_x1 timing tt_025C_1v80")
  s.cmd("tran 1p 10n");  t = s.vec("time");  v = s.vec("v(pad)")
  s.unload()
Errors ngspice reports on stdout/stderr during a command (a missing model, a
timestep too small, a singular matrix) raise SpiceError with the context."""
import ctypes
import os
import re
import tempfile

import numpy as np

LIBS = ("/usr/local/lib/libngspice.so", "libngspice.so", "libngspice.so.0")

_ERR = re.compile(r"(?i)(^|\s)(error|fatal|timestep too small|singular matrix|could not find|unknown (model|subckt)|"
                  r"no such vector|simulation\(s\) aborted|doAnalyses: )")


class SpiceError(Exception):
    pass


class _VecInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("realdata", ctypes.POINTER(ctypes.c_double)), ("compdata", ctypes.c_void_p),
                ("length", ctypes.c_int)]


_SendChar = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SendStat = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_Exit = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


def _load_lib():
    last = None
    for name in LIBS:
        try:
            return ctypes.CDLL(name)
        except OSError as e:
            last = e
    raise SpiceError(f"libngspice not found ({', '.join(LIBS)}): {last}")


class Session:
    _inst = None

    @classmethod
    def get(cls):
        if cls._inst is None:
            cls._inst = cls()
        return cls._inst

    def __init__(self):
        self.lib = _load_lib()
        self.out = []
        self.exited = None
        self.options, self.alters, self.loaded = [], [], None
        self._cb = (_SendChar(self._char), _SendStat(self._stat), _Exit(self._exit))
        L = self.lib
        L.ngSpice_Init.argtypes = [ctypes.c_void_p] * 7
        L.ngSpice_Command.argtypes = [ctypes.c_char_p]
        L.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        L.ngGet_Vec_Info.restype = ctypes.POINTER(_VecInfo)
        rc = L.ngSpice_Init(*(ctypes.cast(c, ctypes.c_void_p) for c in self._cb), None, None, None, None)
        if rc != 0:
            raise SpiceError(f"ngSpice_Init returned {rc}")
        self.tmp = tempfile.mkdtemp(prefix="umb_ngspice_")
        self.cmd("set num_threads=1")       # one core per session: the sessions run side by side
        self.loaded = None

    # callbacks
    def _char(self, s, ident, user):
        self.out.append(s.decode(errors="replace"))
        return 0

    def _stat(self, s, ident, user):
        return 0

    def _exit(self, status, unload, quit_, ident, user):
        self.exited = status
        return 0

    def cmd(self, c, context=""):
        """Run one ngspice command; SpiceError on an error message or an exit."""
        n0 = len(self.out)
        if os.environ.get("UMB_SPICE_TRACE"):
            import sys
            import time
            print(f"[ngspice {time.strftime('%H:%M:%S')}] {c[:160]}", file=sys.stderr, flush=True)
        if c.startswith("option "):
            self.options.append(c)
        elif c.startswith("alter ") and self.loaded is not None:
            self.alters.append(c)
        rc = self.lib.ngSpice_Command(c.encode())
        new = self.out[n0:]
        bad = [ln for ln in new if ln.startswith("stderr") and _ERR.search(ln[6:])]
        if rc != 0 or bad or self.exited is not None:
            raise SpiceError(f"ngspice: `{c}` failed{' (' + context + ')' if context else ''}: "
                             + " | ".join(x[7:].strip() for x in (bad or new[-5:])))
        return new

    def load(self, text, context=""):
        """Parse a circuit (a whole deck: title, models, elements, .end)."""
        if self.loaded is not None:
            self.unload()
        p = os.path.join(self.tmp, "circuit.cir")
        with open(p, "w") as f:
            f.write(text if text.endswith("\n") else text + "\n")
        self.alters = []
        self.cmd(f"source {p}", context)
        self.loaded = context or p

    def unload(self):
        self.cmd("destroy all")
        self.cmd("remcirc")
        self.loaded = None
        self.alters = []

    def vec(self, name):
        """A vector of the current plot: real (numpy float) or complex (an AC run)."""
        p = self.lib.ngGet_Vec_Info(name.encode())
        if not p:
            raise SpiceError(f"ngspice: no vector {name!r} ({self.loaded})")
        v = p.contents
        if v.realdata:
            return np.ctypeslib.as_array(v.realdata, shape=(v.length,)).copy()
        if v.compdata and v.length:
            a = np.ctypeslib.as_array(ctypes.cast(v.compdata, ctypes.POINTER(ctypes.c_double)),
                                      shape=(2 * v.length,)).copy()
            return a[0::2] + 1j * a[1::2]
        raise SpiceError(f"ngspice: vector {name!r} is empty ({self.loaded})")

    def tran(self, tstep, tstop, tmax=None, context=""):
        self.cmd(f"tran {tstep:.12g} {tstop:.12g}" + ("" if tmax is None else f" 0 {tmax:.12g}"), context)

    def op(self, context=""):
        self.solve("op", context)

    # ngspice's defaults (gmin 1e-12 S across every junction, abstol 1e-12 A) put a
    # floor of about 1e-12 A under any DC current: a reverse-biased diode clamp then
    # "leaks" gmin x VDD (1.8e-12 A at 1.8 V), not its own current.  Leakage is
    # measured with both at 1e-18 and the defaults restored for what follows.
    # At gmin 1e-18 Newton may need more than ngspice's default 100 steps (itl1): the
    # 3.3 V tri-state pad at sf_025C_1v80_3v30, A low, ran out of them, then out of
    # gmin and source stepping (80 s of CPU, "Timestep too small" on an nfet's body
    # node); with 1000 it converges directly (VDDIO leakage 0.514 nA, KLU or not).
    LEAK_OPTIONS = "option gmin=1e-18 abstol=1e-18 itl1=1000"
    DEFAULT_OPTIONS = "option gmin=1e-12 abstol=1e-12 itl1=100"

    def op_leakage(self, context=""):
        """An operating point for a leakage current (gmin and abstol at 1e-18)."""
        self.cmd(self.LEAK_OPTIONS, context)
        try:
            self.solve("op", context)
        finally:
            self.cmd(self.DEFAULT_OPTIONS, context)

    # A DC solution (an operating point, a DC sweep's first point) that fails to
    # converge is tried once more with 1000 Newton steps (itl1).  The retry runs only
    # after a failed solution, so one that converged is solved as it always was; one
    # that fails twice is the error it was.
    RETRY_ITL1, DEFAULT_ITL1 = "option itl1=1000", "option itl1=100"

    def solve(self, c, context=""):
        """`op` or `dc ...`: once more with the DC iteration limit at 1000 if it fails.
        A failed solution leaves NaN in the devices' state, and every later analysis of
        the circuit fails from it: the retry first resets the circuit (ngspice `reset`
        parses it again, dropping every `option` and `alter` since) and replays the
        session's options and the alters since it loaded the circuit, in order."""
        try:
            return self.cmd(c, context)
        except SpiceError as e:
            if self.exited is not None:
                raise
            first = str(e)
        self.cmd("reset", context)
        for s in list(self.options) + list(self.alters):
            self.cmd(s, context)
        self.cmd(self.RETRY_ITL1, context)
        try:
            return self.cmd(c, context)
        except SpiceError as e:
            raise SpiceError(f"{e} (and before, at itl1 100: {first[:300]})")
        finally:
            self.cmd(self.DEFAULT_ITL1, context)

    def clear(self):
        """Drop the analyses' output (plots) but keep the circuit."""
        self.cmd("destroy all")
