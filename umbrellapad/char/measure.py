"""Measures on simulated waveforms (numpy), the way `meas` does them but with
every failure an error that names what was measured.

  cross(t, v, level, edge, after)   first crossing time after `after` (linear
                                    interpolation between the two samples)
  integ(t, y, a, b)                 trapezoidal integral over [a, b]
  peak(t, y, a, b, sign)            largest sample of sign*y over [a, b]
  value_at(t, v, at)                linear interpolation
A MeasureError carries cell, corner, vector and quantity."""
import math

import numpy as np


class MeasureError(Exception):
    def __init__(self, cell, corner, vector, quantity, why):
        self.cell, self.corner, self.vector, self.quantity = cell, corner, vector, quantity
        self.why = why
        super().__init__(f"{cell} at {corner}, vector {vector}: {quantity}: {why}")

    def __reduce__(self):
        # raised in a worker process: it must cross back to the parent whole (the
        # default pickling calls __init__ with the message alone, which breaks the
        # pool and loses cell, corner and vector)
        return type(self), (self.cell, self.corner, self.vector, self.quantity, self.why)


class Ctx:
    """Where a measure belongs (for its error message)."""

    def __init__(self, cell, corner, vector):
        self.cell, self.corner, self.vector = cell, corner, vector

    def fail(self, quantity, why):
        raise MeasureError(self.cell, self.corner, self.vector, quantity, why)

    def finite(self, quantity, x):
        if x is None or not math.isfinite(x):
            self.fail(quantity, f"not a number ({x})")
        return float(x)


def cross(ctx, q, t, v, level, edge, after=0.0, before=None):
    """Time of the first `edge` ('rise'/'fall') crossing of `level` after `after`."""
    i0 = int(np.searchsorted(t, after, side="left"))
    i1 = len(t) if before is None else int(np.searchsorted(t, before, side="right"))
    if i1 - i0 < 2:
        ctx.fail(q, f"no samples between {after:.4g} s and {before}")
    tt, vv = t[max(i0 - 1, 0):i1], v[max(i0 - 1, 0):i1]
    d = vv - level
    if edge == "rise":
        idx = np.nonzero((d[:-1] < 0) & (d[1:] >= 0))[0]
    else:
        idx = np.nonzero((d[:-1] > 0) & (d[1:] <= 0))[0]
    idx = idx[tt[idx + 1] >= after]
    if not len(idx):
        ctx.fail(q, f"v never {edge}s through {level:.4g} V after {after:.4g} s"
                 + (f" before {before:.4g} s" if before is not None else ""))
    k = idx[0]
    t0, t1, a, b = tt[k], tt[k + 1], d[k], d[k + 1]
    x = t1 if b == a else t0 + (t1 - t0) * (-a) / (b - a)
    return ctx.finite(q, max(x, after))


def _window(t, a, b):
    i0 = int(np.searchsorted(t, a, side="left"))
    i1 = int(np.searchsorted(t, b, side="right"))
    return i0, i1


def integ(ctx, q, t, y, a, b):
    """Trapezoidal integral of y over [a, b] (end points interpolated)."""
    eps = 1e-9 * max(abs(t[-1]), 1e-12)
    b = min(b, t[-1]) if b <= t[-1] + eps else b
    if not (t[0] <= a < b <= t[-1]):
        ctx.fail(q, f"window [{a:.4g}, {b:.4g}] s outside the run [{t[0]:.4g}, {t[-1]:.4g}] s")
    i0, i1 = _window(t, a, b)
    ts = np.concatenate(([a], t[i0:i1], [b]))
    ys = np.concatenate(([np.interp(a, t, y)], y[i0:i1], [np.interp(b, t, y)]))
    return ctx.finite(q, float(np.trapezoid(ys, ts)))


def peak(ctx, q, t, y, a, b, sign=1.0):
    i0, i1 = _window(t, a, b)
    if i1 <= i0:
        ctx.fail(q, f"no samples in [{a:.4g}, {b:.4g}] s")
    return ctx.finite(q, float(np.max(sign * y[i0:i1])))


def value_at(ctx, q, t, v, at):
    eps = 1e-9 * max(abs(t[-1]), 1e-12)
    if not (t[0] - eps <= at <= t[-1] + eps):
        ctx.fail(q, f"{at:.4g} s outside the run [{t[0]:.4g}, {t[-1]:.4g}] s")
    at = min(max(at, t[0]), t[-1])
    return ctx.finite(q, float(np.interp(at, t, v)))


def median_step(t, a, b):
    """Median time step of the samples in [a, b] (the step the solver took there)."""
    i0, i1 = _window(t, a, b)
    d = np.diff(t[max(i0 - 1, 0):i1 + 1])
    return float(np.median(d)) if len(d) else float("nan")


# A run against another of the same vector (a re-run with the step capped ten times
# finer: tests/test_char.py and tests/test_hv_views.py; the netlist with its small
# resistors merged against the full one: flow.R_MERGE_TOL), quantity by kind: a
# relative deviation |run - ref| / |ref| strictly below its kind's tolerance.
STEP_TOL = dict(delay=0.01, transition=0.02, peak=0.02)
KINDS = dict(tplh="delay", tphl="delay", trise="transition", tfall="transition")


def kind_of(q):
    """'delay' (tplh, tphl), 'transition' (trise, tfall) or 'peak' (ipk_*)."""
    if q in KINDS:
        return KINDS[q]
    if q.startswith("ipk_"):
        return "peak"
    raise KeyError(f"{q}: no deviation kind")


def off_by(run, ref, quantities, tol=STEP_TOL):
    """[(quantity, run, ref, relative deviation, tolerance)] of the quantities whose
    relative deviation from ref is not below its kind's tolerance ([] when all are)."""
    out = []
    for q in quantities:
        rel = abs(run[q] - ref[q]) / abs(ref[q])
        t = tol[kind_of(q)]
        if not rel < t:
            out.append((q, run[q], ref[q], rel, t))
    return out
