"""Every gate of the sign-off at its limit: for each tolerance, bound and verdict
limit, a value just past the limit on each side (and for each kind of quantity
the gate judges) must fail, and one just inside must pass.  A gate loosened (its
limit scaled, a strict comparison made lax, one side dropped) fails here.

The values are fed to the verdict functions the sign-off itself calls, as
synthetic measurement records of their real format; no simulator runs.  "Just
past" is 10 % of the limit's distance from its reference beyond it (a 10 %
bound: 11 %), "just inside" 10 % short of it (9 %); a limit at zero or between
two levels is crossed by a small step.  Inputs written as files (a ring's LEF and
DEF, a Liberty cell) come from tests/cases/ and are varied in a temporary folder."""
import json
import os
import shutil
import tempfile
import unittest

import klayout.db as db

from util import case
from umbrellapad import corners as C
from umbrellapad import extraction as E
from umbrellapad import flow, kitgpio, kitref, mismatch, hvmismatch, parasitics, proof, hvproof, ssn, xor
from umbrellapad import hvbench, ringcheck, ringnets
from umbrellapad.char import measure, sanity
from umbrellapad.char.benches import clamp, dcout, hv, receiver, timing, tristate
from umbrellapad.char.measure import MeasureError

PAST, INSIDE = 1.1, 0.9


def within(lim, ref=0.0):
    """A bound the value must not pass, ref on its passing side:
    [(just past lim, False), (just inside, True)], 10 % of |lim - ref| either way."""
    return [(ref + PAST * (lim - ref), False), (ref + INSIDE * (lim - ref), True)]


def beyond(lim, ref=0.0):
    """A bound the value must pass, ref on its failing side:
    [(just short of lim, False), (just past it, True)]."""
    return [(ref + INSIDE * (lim - ref), False), (ref + PAST * (lim - ref), True)]


def band(ref, dev):
    """A symmetric bound ref +- dev: just past and just inside on both sides."""
    return within(ref + dev, ref) + within(ref - dev, ref)


class GateCase(unittest.TestCase):
    def judge(self, ok_of, base, key, cases, what=""):
        """ok_of(record) -> bool for the record `base` with `key` set to each case's
        value; each must give the case's verdict."""
        for v, want in cases:
            m = dict(base, **{key: v})
            with self.subTest(what=what, key=key, value=v):
                self.assertEqual(bool(ok_of(m)), want, f"{what} {key} = {v!r}: verdict should be "
                                 f"{'pass' if want else 'fail'}")

    def raises(self, fn, exc=MeasureError):
        """True when fn() raises exc (the gate refused), False when it returns."""
        try:
            fn()
        except exc:
            return True
        return False


# ---------------------------------------------------------------- settling
class Settle(GateCase):
    """An output within SETTLE (1 %) of the swing of its rail: the timing benches
    (1.8 V, 3.3 V, the tri-state enable arc: timing.settled), the kit's gpiov2
    bench (kitgpio.settled), the parasitics benches (parasitics._check and the
    attribution) and the SSN banks (ssn.derive)."""

    def levels(self, settled, swing):
        tol = 0.01 * swing
        for rail in (0.0, swing):
            for v, want in band(rail, tol):
                with self.subTest(rail=rail, v=v):
                    self.assertEqual(settled(v, rail, swing), want, f"{v} V against the rail {rail} V")

    def test_timing_benches(self):
        self.assertEqual(timing.SETTLE, 0.01)
        for vdd in (1.8, 1.6, 3.3):
            self.levels(timing.settled, vdd)
        self.assertTrue(timing.settled(timing.SETTLE * 1.8, 0.0, 1.8))      # at the limit: settled

    def test_gpio_and_parasitics_benches(self):
        self.assertEqual((kitgpio.SETTLE, parasitics.SETTLE, ssn.SETTLE), (0.01, 0.01, 0.01))
        self.levels(kitgpio.settled, 3.3)
        self.levels(parasitics.settled, 1.8)

    def test_gpio_energy(self):
        """The window's second half adds at most ENERGY_SETTLE (2 %) to an edge's energy."""
        self.assertEqual(kitgpio.ENERGY_SETTLE, 0.02)
        for e in "rf":
            for late, want in within(kitgpio.ENERGY_SETTLE):
                for sign in (1, -1):
                    m = dict(energy_r=1e-12, energy_half_r=1e-12, energy_f=2e-12, energy_half_f=2e-12)
                    m[f"energy_half_{e}"] = m[f"energy_{e}"] * (1 - sign * late)
                    with self.subTest(edge=e, late=sign * late):
                        self.assertEqual(kitgpio.energy_settled(kitgpio.energy_late(m)), want)

    def test_parasitics_check(self):
        V = 1.8
        internal = ["n1"]
        need = {f"{v}_{q}": 1e-12 for v in "ps" for q in ("tplh", "tphl", "trise", "tfall", "idd_r", "iss_r",
                                                           "idd_f", "iss_f", "qin_r", "qin_f")}
        need.update({f"s_qg_{n}_{e}": 1e-15 for n in internal for e in "rf"})
        for v in "ps":
            need.update({f"{v}_v0": 0.0, f"{v}_v1": V, f"{v}_v2": 0.0})
        self.assertFalse(self.raises(lambda: parasitics._check("c", "tt", 100, need, internal, V, "log"),
                                     parasitics.MeasureError))
        for v in "ps":
            for q, rail in (("v0", 0.0), ("v1", V), ("v2", 0.0)):
                self.judge(lambda m: not self.raises(lambda: parasitics._check("c", "tt", 100, m, internal, V, "log"),
                                                     parasitics.MeasureError),
                           need, f"{v}_{q}", band(rail, parasitics.SETTLE * V), "parasitics")

    def test_ssn_banks(self):
        from test_ssn import good_measures, slots8
        sl = slots8()
        vdd = 1.8
        base = good_measures(sl, vdd)
        for j, s in enumerate(sl):
            if s in ("PVDD", "PVSS"):
                continue
            lv = {"QL": (0, 0, 0), "QH": (vdd, vdd, vdd)}.get(s, (0, vdd, 0))
            for k, v in zip("012", lv):
                base[f"z{k}_{j}"] = v
        for j in (0, 1, len(sl) - 1):
            lv = {"QL": (0, 0, 0), "QH": (vdd, vdd, vdd)}.get(sl[j], (0, vdd, 0))
            for k, rail in zip("012", lv):
                self.judge(lambda m: not self.raises(
                    lambda: ssn.derive("tt", m, "umb_drv_sym_x1_n8", sl, 5e-12, vdd, 3e-9), ssn.MeasureError),
                    base, f"z{k}_{j}", band(rail, ssn.SETTLE * vdd), f"ssn slot {j}")


# ---------------------------------------------------------------- receivers
def rx_record(vdd=1.8, **kw):
    m = dict(vdd=vdd, vt_rise=0.5 * vdd, vt_fall=0.5 * vdd, hysteresis=0.0, i_pad_at_0=1e-9, i_pad_at_vdd=1e-9,
             vfloat=0.5 * vdd, yfloat=0.5 * vdd)
    m.update(kw)
    return m


class Receiver(GateCase):
    """benches.receiver.verdict: thresholds strictly inside 10-90 % of VDD (each
    threshold, each end), Schmitt hysteresis >= 10 % of VDD, other receivers
    |hysteresis| <= 20 mV (either sign), a pull's current 1-100 uA (pull-up and
    pull-down, each end), the floating pad and Y within 10 % of VDD of the pull's
    rail after 2 us (each side)."""

    def ok(self, cell):
        return lambda m: receiver.verdict(cell, m)[0]

    def test_thresholds(self):
        for vdd in (1.8, 1.6):
            for cell, h in (("umb_rx", 0.0), ("umb_rx_st", 0.3 * vdd)):
                base = rx_record(vdd, vt_rise=0.5 * vdd + h / 2, vt_fall=0.5 * vdd - h / 2, hysteresis=h)
                for k in ("vt_rise", "vt_fall"):
                    cases = [(0.09 * vdd, False), (0.11 * vdd, True), (0.91 * vdd, False), (0.89 * vdd, True),
                             (receiver.VT_MIN_FRAC * vdd, False), (receiver.VT_MAX_FRAC * vdd, False)]
                    self.judge(self.ok(cell), base, k, cases, cell)

    def test_schmitt_hysteresis(self):
        for vdd in (1.8, 1.6):
            lim = receiver.HYST_MIN_FRAC * vdd
            base = rx_record(vdd)
            cases = beyond(lim) + [(lim, True), (-lim, False), (0.0, False)]
            self.judge(self.ok("umb_rx_st"), base, "hysteresis", cases, "Schmitt")

    def test_plain_hysteresis(self):
        for cell in ("umb_rx", "umb_rx_pu", "umb_rx_pd"):
            base = rx_record(vfloat=1.8 if cell == "umb_rx_pu" else 0.0, yfloat=1.8 if cell == "umb_rx_pu" else 0.0,
                             i_pad_at_0=10e-6, i_pad_at_vdd=10e-6)
            self.judge(self.ok(cell), base, "hysteresis", band(0.0, receiver.HYST_MAX_PLAIN) +
                       [(receiver.HYST_MAX_PLAIN, True), (-receiver.HYST_MAX_PLAIN, True)], cell)

    def test_pull_current(self):
        for cell, key, other, rail in (("umb_rx_pu", "i_pad_at_0", "i_pad_at_vdd", 1.8),
                                       ("umb_rx_pd", "i_pad_at_vdd", "i_pad_at_0", 0.0)):
            base = rx_record(vfloat=rail, yfloat=rail, **{key: 10e-6, other: 1e-9})
            lo, hi = receiver.PULL_MIN, receiver.PULL_MAX
            cases = beyond(lo) + within(hi) + [(lo, True), (hi, True), (-10e-6, False)]
            self.judge(self.ok(cell), base, key, cases, cell)
            # the other rail's current is not the pull's: a leakage there passes
            self.judge(self.ok(cell), base, other, [(1e-9, True)], cell)

    def test_floating_pad(self):
        for vdd in (1.8, 1.6):
            for cell, rail in (("umb_rx_pu", vdd), ("umb_rx_pd", 0.0)):
                base = rx_record(vdd, vfloat=rail, yfloat=rail, i_pad_at_0=10e-6, i_pad_at_vdd=10e-6)
                for k in ("vfloat", "yfloat"):
                    self.judge(self.ok(cell), base, k, band(rail, receiver.FLOAT_TOL_FRAC * vdd), cell)

    def test_schmitt_thresholds_straddle_half_vdd(self):
        """tests/test_io.py: a Schmitt receiver's rising threshold above VDD/2, its
        falling one below (receiver.straddles_mid)."""
        for vdd in (1.8, 1.6):
            mid = receiver.MID_FRAC * vdd
            for vr, want in beyond(mid, 0.2 * vdd) + [(mid, False)]:
                self.assertEqual(receiver.straddles_mid(vr, 0.4 * vdd, vdd), want, vr)
            for vf, want in within(mid, 0.2 * vdd) + [(mid, False)]:
                self.assertEqual(receiver.straddles_mid(0.6 * vdd, vf, vdd), want, vf)

    def test_quantity_functions(self):
        self.assertEqual((receiver.VT_MIN_FRAC, receiver.VT_MAX_FRAC, receiver.HYST_MIN_FRAC, receiver.HYST_MAX_PLAIN,
                          receiver.PULL_MIN, receiver.PULL_MAX, receiver.FLOAT_TOL_FRAC),
                         (0.1, 0.9, 0.1, 0.02, 1e-6, 100e-6, 0.1))
        self.assertFalse(receiver.threshold_ok(0.1 * 3.3, 3.3))
        self.assertTrue(receiver.at_rail(0.1 * 3.3, 0.0, 3.3))


class HvReceiver(GateCase):
    """benches.hv.verdict on a 3.3 V receiver: thresholds inside 10-90 % of VDDIO,
    hysteresis (Schmitt >= 10 % of VDDIO, others <= 20 mV), Y below 10 % / above
    90 % of VCCD, a pull 1-100 uA, the floating pad within 10 % of VDDIO and Y
    within 10 % of VCCD of their rails."""
    K = C.HV_TYPICAL

    def base(self, cell, **kw):
        vin, vout = hv.swings(cell, self.K)
        pull = hv.options(cell)["pull"]
        rail, yrail = ((vin, vout) if pull == "up" else (0.0, 0.0))
        m = dict(vddio=vin, vccd=vout, vt_rise=0.5 * vin, vt_fall=0.5 * vin, hysteresis=0.0, y_low=0.0,
                 y_high=vout, i_pad_at_0=10e-6 if pull == "up" else 1e-9,
                 i_pad_at_vddio=10e-6 if pull == "down" else 1e-9, vfloat=rail, yfloat=yrail)
        m.update(kw)
        return m

    def ok(self, cell):
        t = {tag: dict(tplh=1e-10, tphl=1e-10, trise=1e-10, tfall=1e-10) for tag in hv.proof_tags(cell)}
        return lambda m: hv.verdict(cell, self.K, {"hv_timing": t, "hv_receiver": m})[0]

    def test_thresholds_and_hysteresis(self):
        vin = self.K.vddio
        for cell, h in (("umb_hv_rx", 0.0), ("umb_hv_rx_st", 0.3 * vin)):
            b = self.base(cell, vt_rise=0.5 * vin + h / 2, vt_fall=0.5 * vin - h / 2, hysteresis=h)
            for k in ("vt_rise", "vt_fall"):
                self.judge(self.ok(cell), b, k, [(0.09 * vin, False), (0.11 * vin, True), (0.91 * vin, False),
                                                 (0.89 * vin, True), (0.1 * vin, False), (0.9 * vin, False)], cell)
        lim = receiver.HYST_MIN_FRAC * vin
        self.judge(self.ok("umb_hv_rx_st"), self.base("umb_hv_rx_st"), "hysteresis",
                   beyond(lim) + [(lim, True)], "Schmitt")
        self.judge(self.ok("umb_hv_rx"), self.base("umb_hv_rx"), "hysteresis",
                   band(0.0, hv.HYST_MAX_PLAIN) + [(hv.HYST_MAX_PLAIN, True)], "plain")

    def test_core_swing(self):
        vout = self.K.vdd
        b = self.base("umb_hv_rx")
        self.judge(self.ok("umb_hv_rx"), b, "y_low", within(hv.Y_LOW_FRAC * vout) + [(0.1 * vout, False)])
        self.judge(self.ok("umb_hv_rx"), b, "y_high", within(hv.Y_HIGH_FRAC * vout, vout) + [(0.9 * vout, False)])

    def test_pulls(self):
        vin, vout = self.K.vddio, self.K.vdd
        for cell, key, rail, yrail in (("umb_hv_rx_pu", "i_pad_at_0", vin, vout),
                                       ("umb_hv_rx_pd", "i_pad_at_vddio", 0.0, 0.0)):
            b = self.base(cell)
            lo, hi = receiver.PULL_MIN, receiver.PULL_MAX
            self.judge(self.ok(cell), b, key, beyond(lo) + within(hi), cell)
            self.judge(self.ok(cell), b, "vfloat", band(rail, 0.1 * vin), cell)
            self.judge(self.ok(cell), b, "yfloat", band(yrail, 0.1 * vout), cell)

    def test_follows(self):
        """A proof vector follows with both delays strictly positive."""
        for tplh, want in ((1e-15, True), (0.0, False), (-1e-15, False)):
            self.assertEqual(hv.follows(dict(tplh=tplh, tphl=1e-10), 3.3), want)
            self.assertEqual(timing.works(dict(tplh=tplh, tphl=1e-10), 1.8), want)
            self.assertEqual(timing.works(dict(tplh=1e-10, tphl=tplh), 1.8), want)


# ---------------------------------------------------------------- tri-state
class Tristate(GateCase):
    """benches.tristate.verdict: enabled output within 0.1 V of its rail (each
    level, both vectors), disabled output within 50 mV of VDD/2 (each side, both
    vectors), the shared gate n3 within 0.1 V of its rail while OE switches; the
    disable arc's current decay (below 1 % of the enabled current)."""

    def base(self, vdd):
        return dict(vdd=vdd, v_en_lo=0.0, v_en_lo2=0.0, v_en_hi=vdd, v_en_hi2=vdd, v_z1=vdd / 2, v_z2=vdd / 2,
                    g_hi_max=0.0, g_hi_max2=0.0, g_lo_min=vdd, iss_dis=0.0, iss_drive=0.0, iss_st=0.0, q_oe=0.0)

    def ok(self, m):
        return tristate.verdict(m)[0]

    def test_levels(self):
        self.assertEqual((tristate.V_DRIVEN, tristate.V_Z, tristate.V_GATE), (0.1, 0.05, 0.1))
        for vdd in (1.8, 3.3):
            b = self.base(vdd)
            for k in ("v_en_lo", "v_en_lo2"):
                self.judge(self.ok, b, k, within(tristate.V_DRIVEN), "enabled low")
            for k in ("v_en_hi", "v_en_hi2"):
                self.judge(self.ok, b, k, within(vdd - tristate.V_DRIVEN, vdd), "enabled high")
            for k in ("v_z1", "v_z2"):
                self.judge(self.ok, b, k, band(vdd / 2, tristate.V_Z), "Z")
            for k in ("g_hi_max", "g_hi_max2"):
                self.judge(self.ok, b, k, within(tristate.V_GATE), "gate held low")
            self.judge(self.ok, b, "g_lo_min", within(vdd - tristate.V_GATE, vdd), "gate held high")

    def test_floats(self):
        """tristate.floats (the verdict's Z test, and tests/test_views.py's)."""
        for vdd in (1.8, 3.3):
            for v, want in band(vdd / 2, tristate.V_Z):
                self.assertEqual(tristate.floats(v, vdd), want, v)

    def test_disable_decay(self):
        on = 2e-3
        for off, want in within(tristate.I_OFF_FRAC * on):
            self.assertEqual(tristate.decayed(off, on), want, off)
        self.assertFalse(tristate.decayed(tristate.I_OFF_FRAC * on, on))         # strictly below
        self.assertEqual((tristate.I_OFF_FRAC, tristate.I_ON_MIN), (0.01, 1e-4))
        for on, want in beyond(tristate.I_ON_MIN) + [(tristate.I_ON_MIN, False)]:
            self.assertEqual(tristate.carries(on), want, on)


# ---------------------------------------------------------------- clamps
class Clamps(GateCase):
    """benches.clamp.rail_verdict (off under the slow ramp: gate < 30 % of VDD and
    < 100 uA; on under the fast ramp: gate > 70 % of VDD and > 1 mA; leakage < 1 uA)
    and pad_verdict (leakage and slow-ramp current |I| < 1 uA either way, each
    state; > 100 uA 1 V beyond a clamped rail and > 1 mA on the fast step, each
    side; the series stage's R strictly within 0.5-2 x drawn and PADI held more
    than 0.2 V above PAD), for the 1.8 V and the 3.3 V clamps."""

    def test_rail_clamp(self):
        for vdd in (1.8, 3.3):
            b = dict(vdd=vdd, slow_gmax=0.0, slow_ipk=1e-9, fast_gmax=vdd, fast_ipk=10e-3, leak=1e-9)
            ok = lambda m: clamp.rail_verdict(m)[0]     # noqa: E731
            self.judge(ok, b, "slow_gmax", within(clamp.RAIL_OFF_GATE * vdd), "slow gate")
            self.judge(ok, b, "slow_ipk", within(clamp.RAIL_OFF_I), "slow current")
            self.judge(ok, b, "fast_gmax", beyond(clamp.RAIL_ON_GATE * vdd), "fast gate")
            self.judge(ok, b, "fast_ipk", beyond(clamp.RAIL_ON_I) + [(clamp.RAIL_ON_I, False)], "fast current")
            self.judge(ok, b, "leak", within(clamp.OFF) + [(clamp.OFF, False)], "leakage")
        self.assertEqual((clamp.RAIL_OFF_GATE, clamp.RAIL_OFF_I, clamp.RAIL_ON_GATE, clamp.RAIL_ON_I, clamp.OFF),
                         (0.3, 100e-6, 0.7, 1e-3, 1e-6))

    def test_diode_clamp_holds_the_step(self):
        """clamp.holds_step (tests/test_io.py, tests/test_hv_clamps.py): PAD more than
        0.2 V below the step's top (or 0.1 V below the grounded-gate clamp's), more
        than 0.1 V above its bottom; clamp.on_time_ok: 0 < on-time < the window."""
        self.assertEqual((clamp.HOLD_TOP, clamp.HOLD_BOTTOM, clamp.HOLD_TOP_GGN), (0.2, 0.1, 0.1))
        for vdd in (1.8, 3.3):
            top = vdd + clamp.OVER
            b = dict(vdd=vdd, fast_vmax=vdd + 0.5, fast_vmin=-0.7)
            self.judge(clamp.holds_step, b, "fast_vmax", within(top - clamp.HOLD_TOP, vdd + 0.5))
            self.judge(clamp.holds_step, b, "fast_vmin", beyond(clamp.UNDER + clamp.HOLD_BOTTOM, clamp.UNDER))
            ggn = vdd + 1.0
            self.judge(lambda m: clamp.holds_step(m, top=ggn - clamp.HOLD_TOP_GGN), b, "fast_vmax",
                       within(ggn - clamp.HOLD_TOP_GGN, vdd + 0.5))
        for t, want in within(clamp.HV_FAST_STOP, 0.5 * clamp.HV_FAST_STOP) + [(0.0, False), (1e-12, True)]:
            self.assertEqual(clamp.on_time_ok(t), want, t)

    def pad_base(self, cell, vdd):
        m = dict(vdd=vdd, i_lk0=1e-10, i_lkv=-1e-10, slow_iin=1e-10, slow_iout=-1e-10, i_dcn=-10e-3, i_dcp=10e-3,
                 fast_iin=20e-3, fast_iout=-20e-3, fast_vmin=-1.0, fast_vimin=-0.5, fast_vmax=vdd + 1)
        if clamp.kind(cell) == "sres":
            m["r_series"] = clamp.r_nominal(cell)
        return m

    def test_pad_clamps(self):
        for cell, vdd in (("umb_clamp_dio", 1.8), ("umb_clamp_ggn", 1.8), ("umb_sres", 1.8),
                          ("umb_hv_clamp_dio", 3.3), ("umb_hv_clamp_ggn", 3.3)):
            ok = lambda m, c=cell: clamp.pad_verdict(c, m)[0]       # noqa: E731
            b = self.pad_base(cell, vdd)
            for k in ("i_lk0", "i_lkv", "slow_iin", "slow_iout"):
                self.judge(ok, b, k, band(0.0, clamp.OFF), cell)
            sd = clamp.sides(cell)
            if "neg" in sd:
                self.judge(ok, b, "i_dcn", beyond(-clamp.ON_DC), cell)
                if clamp.kind(cell) != "sres":
                    self.judge(ok, b, "fast_iout", beyond(-clamp.ON_FAST), cell)
            if "pos" in sd:
                self.judge(ok, b, "i_dcp", beyond(clamp.ON_DC), cell)
                self.judge(ok, b, "fast_iin", beyond(clamp.ON_FAST), cell)
            else:
                # a side the clamp does not clamp is not judged
                self.judge(ok, b, "i_dcp", [(0.0, True)], cell)
            if clamp.kind(cell) == "sres":
                rn = clamp.r_nominal(cell)
                lo, hi = clamp.R_SPAN
                self.judge(ok, b, "r_series", within(lo * rn, rn) + within(hi * rn, rn)
                           + [(lo * rn, False), (hi * rn, False)], cell)
                self.judge(ok, b, "fast_vimin", beyond(-1.0 + clamp.PADI_MARGIN, -1.0), cell)
        self.assertEqual((clamp.ON_DC, clamp.ON_FAST, clamp.R_SPAN, clamp.PADI_MARGIN), (100e-6, 1e-3, (0.5, 2.0), 0.2))


# ---------------------------------------------------------------- DC output levels
class DcOut(GateCase):
    """benches.dcout.check: VOH at IOH at or above VDD - VLIMIT exactly when the
    current at that level is at least IOH (VOL likewise): a level just past
    VLIMIT, or a current just short of IOH, disagrees with the other."""

    def base(self, vdd=1.8):
        m = dict(c_pad=1e-12, i_voh_limit=6e-3, i_vol_limit=6e-3)
        for k, i in enumerate(dcout.IOUT):
            m[f"voh_{i * 1e3:g}mA"] = vdd - 0.1 - 0.2 * k      # 2 and 4 mA held, 8 mA not
            m[f"vol_{i * 1e3:g}mA"] = 0.1 + 0.2 * k
        m["voh_8mA"], m["vol_8mA"] = vdd - 0.7, 0.7
        return m

    def test_levels(self):
        vdd = 1.8
        lim = dcout.VLIMIT
        b = self.base(vdd)
        self.assertEqual(dcout.check(b, vdd), [])
        ok = lambda m: not dcout.check(m, vdd)      # noqa: E731
        # the 4 mA point: held while the current at the level is 6 mA >= 4 mA
        self.judge(ok, dict(b, voh_2mA=vdd - 0.05), "voh_4mA",
                   [(vdd - lim - 0.01, False), (vdd - lim + 0.01, True), (vdd - lim, True)], "VOH")
        self.judge(ok, dict(b, vol_2mA=0.05), "vol_4mA", [(lim + 0.01, False), (lim - 0.01, True), (lim, True)], "VOL")
        # the current at the level just under / over the load current the level holds at
        for tag in ("voh", "vol"):
            self.judge(ok, b, f"i_{tag}_limit", beyond(4e-3) + [(4e-3, True)], tag)


# ---------------------------------------------------------------- proof
class Proof(GateCase):
    """proof.judge (the request's verdicts: the slow edge's peak strictly below the
    symmetric driver's, the fast edge no slower) and the figure rows: slow-edge
    peak ratio <= 0.55, fast-edge delay ratio <= 0.85 at M <= 100 (1.8 V,
    proof.figure_rows; 3.3 V, hvproof.figure_rows)."""

    def row(self, ipk, tf, unit="ps"):
        return {"ipk_sym_mA": 10.0, "ipk_asy_mA": 10.0 * ipk, f"tfast_sym_{unit}": 100.0,
                f"tfast_asy_{unit}": 100.0 * tf}

    def test_judge(self):
        for unit in ("ps", "ns"):
            for ipk, want in ((1.01, False), (0.99, True), (1.0, False)):
                r = self.row(ipk, 0.5, unit)
                self.assertEqual(proof.judge(r, True, unit, "w", 1) == [], want, ipk)
                self.assertEqual(r["peak_ok"], want)
            for tf, want in ((1.01, False), (0.99, True), (1.0, True)):
                r = self.row(0.5, tf, unit)
                self.assertEqual(proof.judge(r, True, unit, "w", 1) == [], want, tf)
                self.assertEqual(r["fast_ok"], want)
            self.assertNotEqual(proof.judge(self.row(0.5, 0.5, unit), False, unit, "w", 1), [])

    def rows(self, ipk, fast, load_of_worst=100, corners=(C.TYPICAL.name,)):
        out = []
        for k, corner in enumerate(corners):
            for load in (10, 100, 1000):
                r = dict(corner=corner, drive=1, kind="sf", load=load, cell="umb_hv_drv_sf_x1", load_pF=load / 10,
                         ipk_ratio=0.3, fast_ratio=0.5, peak_ok=True, fast_ok=True)
                if load == load_of_worst and k == 0:
                    r.update(ipk_ratio=ipk, fast_ratio=fast)
                out.append(r)
        return out

    def met(self, rows, rid, fn):
        return {r["id"]: r["met"] for r in fn(rows)}[rid]

    def test_figure_rows(self):
        self.assertEqual((proof.PEAK_RATIO_TARGET, proof.FAST_RATIO_TARGET), (0.55, 0.85))
        f18 = proof.figure_rows
        f33 = lambda rows: hvproof.figure_rows(rows, [], C.HV)      # noqa: E731
        for fn, ids, corners in ((f18, ("slow_peak_ratio", "fast_delay_ratio"), (C.TYPICAL.name,)),
                                 (f33, ("hv_slow_peak_ratio", "hv_fast_delay_ratio"), C.HV_NAMES)):
            for v, want in within(proof.PEAK_RATIO_TARGET) + [(proof.PEAK_RATIO_TARGET, True)]:
                with self.subTest(fn=fn, peak=v):
                    self.assertEqual(self.met(self.rows(v, 0.5, corners=corners), ids[0], fn), want)
            for v, want in within(proof.FAST_RATIO_TARGET) + [(proof.FAST_RATIO_TARGET, True)]:
                with self.subTest(fn=fn, fast=v):
                    self.assertEqual(self.met(self.rows(0.3, v, corners=corners), ids[1], fn), want)
        # the 1.8 V fast-edge ratio is held at M <= 100: a load of 1000 is not judged
        self.assertTrue(self.met(self.rows(0.3, 0.95, load_of_worst=1000), "fast_delay_ratio", f18))
        # the 3.3 V rows are met only with every 3.3 V corner
        self.assertFalse(self.met(self.rows(0.3, 0.5, corners=C.HV_NAMES[:1]), "hv_slow_peak_ratio", f33))


# ---------------------------------------------------------------- figures of the other reports
class Figures(GateCase):
    """The figure rows' targets: post-layout vs schematic delay within 10 %, the
    fast-edge ratio within 0.03, C(pin) / C(gate) <= 2 (parasitics); fast-edge
    3 sigma / mean <= 5 % under mismatch (1.8 V and 3.3 V); SSN bounce ratio
    <= 0.55, push-out <= 0 ps, glitch ratio < 1; the 3.3 V receivers' thresholds
    strictly between VIL 0.8 V and VIH 2.0 V, the 3.3 V proof's peak ratio < 1
    and fast ratio <= 1 (hvbench)."""

    def test_parasitics(self):
        self.assertEqual((parasitics.TARGET_DELAY, parasitics.TARGET_RATIO, parasitics.TARGET_CIN), (0.10, 0.03, 2.0))
        for v, want in band(0.0, parasitics.TARGET_DELAY):
            self.assertEqual(parasitics.delay_met(v), want, v)
        for v, want in band(0.0, parasitics.TARGET_RATIO):
            self.assertEqual(parasitics.ratio_met(v), want, v)
        for v, want in within(parasitics.TARGET_CIN, 1.0) + [(parasitics.TARGET_CIN, True)]:
            self.assertEqual(parasitics.cin_met(v), want, v)
        # through the rows: one corner's delay 11 % / 9 % above and below the schematic's
        for dv, want in band(0.0, parasitics.TARGET_DELAY):
            per = {}
            for corner in parasitics.CORNERS:
                f = dict(tplh=1e-10, tphl=1e-10)
                per[corner] = {parasitics.M_TARGET: dict(s=f, p=dict(f))}
            per[parasitics.CORNERS[-1]][parasitics.M_TARGET]["p"] = dict(tplh=1e-10 * (1 + dv), tphl=1e-10)
            data = {"umb_rx": dict(kind="receiver", nodes=[], per=per)}
            with self.subTest(dv=dv):
                self.assertEqual(parasitics.rows(data)[0]["met"], want)

    def test_mismatch(self):
        self.assertEqual(mismatch.SIGMA_TARGET, 0.05)
        for v, want in within(mismatch.SIGMA_TARGET):
            delay = [dict(sigma=v * 100 / 3, mean=100.0, cell="a", edge="tplh", corner="tt"),
                     dict(sigma=0.5, mean=100.0, cell="b", edge="tplh", corner="tt")]
            with self.subTest(v=v):
                self.assertEqual(mismatch.figure_rows(delay, 5)[0]["met"], want)
                self.assertEqual(hvmismatch.figure_rows(delay, [], 5, [C.HV_TYPICAL])[0]["met"], want)

    def ssn_data(self, kind, bounce=0.3, push=-1e-12, glitch=0.5):
        se, fe = ssn.SLOW_EDGE[kind], ssn.FAST_EDGE[kind]
        rl = ssn.rail_of(se)
        base = {f"{r}_{e}": 0.1 for r in ("vdd", "vss") for e in "rf"}
        base.update({f"pushout_{e}": 10e-12 for e in "rf"}, **{f"glitch_{e}": 0.05 for e in "rf"})
        a = dict(base)
        a[f"{rl}_{se}"] = 0.1 * bounce
        a[f"pushout_{fe}"] = 10e-12 + push
        a[f"glitch_{se}"] = 0.05 * glitch
        d = {}
        for k in ssn.KINDS:
            d[f"{ssn.cell_of(k, 1)}_n8|{ssn.lkey(5e-12)}"] = a if k == kind else dict(base)
        return {"tt": d}

    def ssn_met(self, kind, rid, **kw):
        rows = ssn.figure_rows(self.ssn_data(kind, **kw), ["tt"], (1,), (8,), (5e-12,), "test")
        return {r["id"]: r["met"] for r in rows}[f"{rid}_{kind}_n8"]

    def test_ssn(self):
        self.assertEqual((ssn.BOUNCE_TARGET, ssn.PUSHOUT_TARGET, ssn.GLITCH_TARGET), (0.55, 0.0, 1.0))
        for kind in ssn.ASYM:
            for v, want in within(ssn.BOUNCE_TARGET) + [(ssn.BOUNCE_TARGET, True)]:
                self.assertEqual(self.ssn_met(kind, "bounce", bounce=v), want, (kind, v))
            for v, want in ((1e-13, False), (-1e-13, True), (0.0, True)):
                self.assertEqual(self.ssn_met(kind, "pushout", push=v), want, (kind, v))
            for v, want in within(ssn.GLITCH_TARGET) + [(ssn.GLITCH_TARGET, False)]:
                self.assertEqual(self.ssn_met(kind, "glitch", glitch=v), want, (kind, v))

    def hv_res(self, vt=(1.4, 1.6), peak=0.5, fast=0.8, rx_delay=1e-10):
        g = hv.GRIDS["receiver"]
        lib = {f"lib{i}_0": dict(tplh=1e-10, tphl=1e-10) for i in range(len(g["tr"]))}
        lib[f"lib{len(g['tr']) - 1}_0"] = dict(tplh=1e-10, tphl=rx_delay)
        res = {}
        for cn in C.HV_NAMES:
            res.setdefault("umb_hv_rx", {})[cn] = dict(ok=True, vt_rise=vt[1], vt_fall=vt[0], vddio=3.3, lib=lib)
            loads = {"proof5pF": dict(ipeak_vddio_r=1e-3, ipeak_vssio_f=1e-3, tplh=1e-9, tphl=1e-9)}
            res.setdefault("umb_hv_drv_sym_x1", {})[cn] = dict(ok=True, loads=loads)
            res.setdefault("umb_hv_drv_sf_x1", {})[cn] = dict(ok=True, loads={"proof5pF": dict(
                ipeak_vddio_r=1e-3, ipeak_vssio_f=1e-3 * peak, tplh=1e-9 * fast, tphl=1e-9)})
        return res

    def hv_met(self, rid, **kw):
        return {r["id"]: r["met"] for r in hvbench.figure_rows(self.hv_res(**kw))}[rid]

    def test_hvbench(self):
        self.assertEqual((hvbench.VIL, hvbench.VIH), (0.8, 2.0))
        for v, want in ((0.79, False), (0.81, True), (hvbench.VIL, False)):
            self.assertEqual(self.hv_met("hv_receiver_lvcmos33", vt=(v, 1.6)), want, v)
        for v, want in ((2.01, False), (1.99, True), (hvbench.VIH, False)):
            self.assertEqual(self.hv_met("hv_receiver_lvcmos33", vt=(1.4, v)), want, v)
        for v, want in ((1.01, False), (0.99, True), (1.0, False)):
            self.assertEqual(self.hv_met("hv_proof_peak_umb_hv_drv_sf_x1", peak=v), want, v)
        for v, want in ((1.01, False), (0.99, True), (1.0, True)):
            self.assertEqual(self.hv_met("hv_proof_fast_umb_hv_drv_sf_x1", fast=v), want, v)
        # the receiver's 50 % delay positive at the slowest PAD transition of its grid
        for d, want in ((1e-15, True), (0.0, False), (-1e-15, False)):
            self.assertEqual(self.hv_met("hv_rx_slew", rx_delay=d), want, d)


# ---------------------------------------------------------------- step control
class StepControl(GateCase):
    """measure.off_by with measure.STEP_TOL (a run against its ten-times-finer-step
    re-run: delay < 1 %, transition and peak < 2 %; tests/test_char.py,
    tests/test_hv_views.py) and with flow.R_MERGE_TOL (the merged netlist against
    the full one: 0.5 % / 1 % / 1 %); kitref.check_accuracy (the kit references'
    fine-step check, ACC_BOUNDS 1 % / 2 % / 2 %)."""
    REF = dict(tplh=100e-12, tphl=120e-12, trise=50e-12, tfall=40e-12, ipk_vdd_r=1e-3, ipk_vdd_f=1e-5,
               ipk_vss_r=1e-5, ipk_vss_f=1e-3, ipk_vddio_r=2e-3, ipk_vssio_f=2e-3)

    def test_tolerances(self):
        self.assertEqual(measure.STEP_TOL, dict(delay=0.01, transition=0.02, peak=0.02))
        self.assertEqual(flow.R_MERGE_TOL, dict(delay=0.005, transition=0.01, peak=0.01))
        qs = list(self.REF)
        for tol in (measure.STEP_TOL, flow.R_MERGE_TOL):
            self.assertEqual(measure.off_by(self.REF, self.REF, qs, tol), [])
            for q in qs:
                t = tol[measure.kind_of(q)]
                for rel, want in band(0.0, t):
                    run = dict(self.REF, **{q: self.REF[q] * (1 + rel)})
                    with self.subTest(tol=tol, q=q, rel=rel):
                        self.assertEqual(measure.off_by(run, self.REF, qs, tol) == [], want)
                # at the tolerance itself (100 + 100 t against 100: exact in binary): not below it
                self.assertNotEqual(measure.off_by({q: 100.0 + 100.0 * t}, {q: 100.0}, [q], tol), [], q)

    def test_kitref_fine_step(self):
        self.assertEqual(kitref.ACC_BOUNDS, dict(delay=0.01, transition=0.02, peak=0.02))
        fine = {k: v for k, v in self.REF.items() if "io" not in k}
        for q, kind in (("tplh", "delay"), ("tphl", "delay"), ("trise", "transition"), ("tfall", "transition"),
                        ("ipk_vdd_r", "peak"), ("ipk_vdd_f", "peak"), ("ipk_vss_r", "peak"), ("ipk_vss_f", "peak")):
            b = kitref.ACC_BOUNDS[kind]
            for rel, want in band(0.0, b):
                ref = dict(fine, **{q: fine[q] * (1 + rel)})
                with self.subTest(q=q, rel=rel):
                    self.assertEqual(not self.raises(lambda: kitref.check_accuracy("clkbuf_16", "tt", ref, fine)),
                                     want)


# ---------------------------------------------------------------- extraction
class Extraction(GateCase):
    """extraction.compare (per-net total C within BOUND = 20 % of KPEX, each way;
    a net in one extraction only fails), extraction.r_check (a path through poly
    within R_BOUND_GATE = 10 %, a metal path within R_BOUND_METAL = 5 ohm, each
    way, each kind held to its own bound), and the checks of tests/test_extraction.py:
    Magic against the hand calculation within HAND_TOL (1 %), the R+C netlist's
    totals against the plain C extraction within 1e-3 fF + 1e-4."""

    def test_capacitance(self):
        self.assertEqual(E.BOUND, 0.20)
        k = {"A": 2.0, "PAD": 50.0, "n1": 5.0}
        for net in k:
            for rel, want in band(0.0, E.BOUND):
                m = dict(k, **{net: k[net] * (1 + rel)})
                with self.subTest(net=net, rel=rel):
                    self.assertEqual(E.compare(m, k)[1] == [], want)
        self.assertTrue(E.compare(dict(k, extra=1.0), k)[1])
        self.assertTrue(E.compare(k, dict(k, extra=1.0))[1])

    def test_resistance(self):
        self.assertEqual((E.R_BOUND_GATE, E.R_BOUND_METAL), (0.10, 5.0))
        rk = {"A: pin to gates": 400.0, "n2: drains to gates": 150.0, "PAD: pin to drains": 14.0,
              "VDD: pin to sources": 12.0}
        for key in rk:
            gate = key.endswith("to gates")
            cases = [(rk[key] * (1 + r), w) for r, w in band(0.0, E.R_BOUND_GATE)] if gate else \
                    [(rk[key] + d, w) for d, w in band(0.0, E.R_BOUND_METAL)]
            for v, want in cases:
                with self.subTest(path=key, ohm=v):
                    self.assertEqual(E.r_check(dict(rk, **{key: v}), rk)[1] == [], want)
        # each kind to its own bound: a metal path 4 ohm (+29 %) off passes, a poly path 4 ohm (+27 %) off fails
        self.assertEqual(E.r_check(dict(rk, **{"PAD: pin to drains": 18.0}), rk)[1], [])
        small = {"n3: drains to gates": 15.0}
        self.assertTrue(E.r_check({"n3: drains to gates": 19.0}, small)[1])
        self.assertTrue(E.r_check(rk, {})[1])

    def test_hand_and_plain_c(self):
        self.assertEqual((E.HAND_TOL, E.SAME_C_ABS, E.SAME_C_REL), (0.01, 1e-3, 1e-4))
        for hand in (0.5, 7.0, 40.0):
            for rel, want in band(0.0, E.HAND_TOL):
                self.assertEqual(E.near_hand(hand * (1 + rel), hand), want, (hand, rel))
            for plain in (0.0, 3.0, 200.0):
                d = E.SAME_C_ABS + E.SAME_C_REL * plain
                for v, want in band(plain, d):
                    self.assertEqual(E.same_c(v, plain), want, (plain, v))


# ---------------------------------------------------------------- committed samples
class MismatchSamples(GateCase):
    """mismatch.compare_samples: the sign-off's samples equal the committed ones
    within CI_RTOL (1e-6 relative), each quantity, either way."""

    def test_rtol(self):
        self.assertEqual(mismatch.CI_RTOL, 1e-6)
        ref = {"tt_umb_drv_sym_x1_c0": [dict(tplh=1.234e-10, tphl=1.111e-10, ipk_r=2.5e-3),
                                        dict(tplh=1.25e-10, tphl=1.1e-10, ipk_r=2.4e-3)]}
        tmp = tempfile.mkdtemp()
        try:
            p = os.path.join(tmp, "samples.json")
            with open(p, "w") as f:
                json.dump(dict(what="test", samples=ref), f)
            self.assertEqual(mismatch.compare_samples(p, ref), [])
            tag = next(iter(ref))
            for k in (0, 1):
                for q in ref[tag][k]:
                    for rel, want in band(0.0, mismatch.CI_RTOL):
                        got = json.loads(json.dumps(ref))
                        got[tag][k][q] *= 1 + rel
                        with self.subTest(sample=k, q=q, rel=rel):
                            self.assertEqual(mismatch.compare_samples(p, got) == [], want)
        finally:
            shutil.rmtree(tmp)


# ---------------------------------------------------------------- kit-copy search
class KitCopy(GateCase):
    """xor.found: a placement is a find at >= THRESHOLD (95 %) coverage on every
    layer the kit cell uses (each layer; a layer it does not use is not judged);
    xor.fits: the sound size prefilter at the same threshold; and the coverage of
    a kit cell moved by a few nm inside a slice, measured by xor.coverage."""

    def test_found(self):
        self.assertEqual(xor.THRESHOLD, 0.95)
        for k in range(4):
            for c, want in within(xor.THRESHOLD, 1.0) + [(xor.THRESHOLD, True)]:
                cov = [1.0, 1.0, 1.0, 1.0]
                cov[k] = c
                with self.subTest(layer=k, c=c):
                    self.assertEqual(xor.found(cov), want)
        # a layer the kit cell does not use is not judged
        self.assertTrue(xor.found([1.0, 0.96, None, None]))
        self.assertFalse(xor.found([0.94, None, None, None]))

    def test_fits(self):
        kit = [1.0, 2.0, 0.5, 0.0]
        for k in range(3):
            for f, want in within(xor.THRESHOLD, 1.0):
                sl = [10.0, 10.0, 10.0, 10.0]
                sl[k] = kit[k] * f
                with self.subTest(layer=k, f=f):
                    self.assertEqual(xor.fits(kit, sl), want)

    def test_coverage_of_a_moved_cell(self):
        """A kit cell of one 1 um square per layer in a slice holding the same
        squares moved along x on one layer by 4 % / 6 % of the width (coverage 96 % / 94 %)."""
        sq = db.Region(db.Box(0, 0, 1000, 1000))
        kc = xor.KitCell("kit", "test", [sq.dup() for _ in xor.LAYERS])

        class Sl:
            pass
        for k in range(len(xor.LAYERS)):
            for dx, want in ((60, False), (40, True)):
                sl = Sl()
                sl.regions = [sq.moved(dx, 0) if i == k else sq.dup() for i in range(len(xor.LAYERS))]
                with self.subTest(layer=xor.LAYERS[k][0], dx=dx):
                    self.assertEqual(xor.found(xor.coverage(kc, 0, (0, 0), sl)), want)


# ---------------------------------------------------------------- Liberty sanity
class LibertySanity(GateCase):
    """char.sanity.check on one cell (tests/cases/sanity_cell.lib): delays and
    transitions > 0, internal power over a cycle (rise + fall) >= 0, delays and transitions not decreasing
    with load, max_transition at least the table's, max_capacitance the tables'
    largest load."""

    def errors(self, **kw):
        with open(case("sanity_cell.lib")) as f:
            txt = f.read()
        vals = dict(d00="0.10", d01="0.20", p00="0.01", mt="0.50", mc="1.0")
        vals.update(kw)
        for k, v in vals.items():
            txt = txt.replace("{" + k + "}", v)
        d = tempfile.mkdtemp()
        try:
            p = os.path.join(d, "cell.lib")
            with open(p, "w") as f:
                f.write(txt)
            return sanity.check(p)
        finally:
            shutil.rmtree(d)

    def test_limits(self):
        self.assertEqual(self.errors(), [])
        for kw, want in ((dict(d00="0.0"), False), (dict(d00="1e-6"), True), (dict(d00="-1e-6"), False),
                         (dict(p00="-0.0101"), False), (dict(p00="-0.0099"), True), (dict(p00="-0.01"), True),
                         (dict(d01="0.0999"), False), (dict(d01="0.1"), True),
                         (dict(mt="0.399"), False), (dict(mt="0.4"), True),
                         (dict(mc="0.999"), False), (dict(mc="1.001"), False)):
            with self.subTest(**kw):
                self.assertEqual(self.errors(**kw) == [], want, self.errors(**kw))


# ---------------------------------------------------------------- pad ring checks
# the small ring the ring checks read: a hand-written placement (four side cells, one signal
# pad with its bond pad and die pin), written to a temporary folder by the test, never committed
# as a DEF file (the project commits no placed or routed design)
GATES_RING_DEF = """\
VERSION 5.8 ;
DESIGN gates_ring ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 100000 100000 ) ;
COMPONENTS 6 ;
- u_s SIDE + FIXED ( 0 0 ) N ;
- u_n SIDE + FIXED ( 0 90000 ) S ;
- u_w SIDE + FIXED ( 0 0 ) E ;
- u_e SIDE + FIXED ( 90000 0 ) W ;
- u_sig SIG + FIXED ( 47000 22000 ) N ;
- u_bp BP + COVER ( 47000 22000 ) N ;
END COMPONENTS
PINS 1 ;
- p_sig + NET sig + DIRECTION INOUT + USE SIGNAL + LAYER met5 ( -500 -500 ) ( 500 500 ) + PLACED ( 50000 25000 ) N ;
END PINS
NETS 1 ;
- sig ( u_sig PAD ) ( PIN p_sig ) ;
END NETS
END DESIGN
"""


class RingCheck(GateCase):
    """ringcheck.check on a small ring (tests/cases/gates_ring.lef, GATES_RING_DEF): two
    supply straps of different supplies 1 nm apart pass and touching is a short;
    a strap 1 nm short of its neighbour opens its loop, 1 nm of overlap closes it;
    a die pin overlapping its bond pad by 1 nm passes, one touching it does not;
    exactly one die pin per signal pad."""

    def run_ring(self, lef_sub=(), def_sub=()):
        d = tempfile.mkdtemp()
        try:
            out = []
            for name, subs in (("gates_ring.lef", lef_sub), ("gates_ring.def", def_sub)):
                if name.endswith(".def"):
                    txt = GATES_RING_DEF
                else:
                    with open(case(name)) as f:
                        txt = f.read()
                for a, b in subs:
                    self.assertIn(a, txt)
                    txt = txt.replace(a, b)
                p = os.path.join(d, name)
                with open(p, "w") as f:
                    f.write(txt)
                out.append(p)
            return ringcheck.check(out[1], [out[0]])
        finally:
            shutil.rmtree(d)

    def test_clean(self):
        r = self.run_ring()
        self.assertEqual(r["fails"], [])
        self.assertEqual(r["pad_pins"], 1)
        self.assertEqual({n: v["closed"] for n, v in r["loops"].items()}, {"VDD": 1, "VSS": 1})

    def test_short(self):
        vss = "RECT 6 6 94 8 ;"
        for new, want in (("RECT 6 4 94 8 ;", False), ("RECT 6 4.001 94 8 ;", True), ("RECT 6 3.999 94 8 ;", False)):
            r = self.run_ring(lef_sub=[(vss, new)])
            with self.subTest(vss=new):
                self.assertEqual(not any(f.startswith("short") for f in r["fails"]), want, r["fails"])

    def test_loop(self):
        vdd = "RECT 2 2 98 4 ;"
        for new, want in (("RECT 4.001 2 95.999 4 ;", False), ("RECT 3.999 2 96.001 4 ;", True)):
            r = self.run_ring(lef_sub=[(vdd, new)])
            with self.subTest(vdd=new):
                self.assertEqual(not any(f.startswith("loops") for f in r["fails"]), want, r["fails"])

    def test_bondpad(self):
        pin = "PLACED ( 50000 25000 ) N"
        for x, want in ((53500, False), (53499, True), (46500, False), (46501, True)):
            r = self.run_ring(def_sub=[(pin, f"PLACED ( {x} 25000 ) N")])
            with self.subTest(x=x):
                self.assertEqual(r["fails"] == [], want, r["fails"])
        r = self.run_ring(def_sub=[("PINS 1 ;", "PINS 2 ;"),
                                   ("END PINS", "- p_sig2 + NET sig + DIRECTION INOUT + USE SIGNAL + LAYER met5 "
                                    "( -500 -500 ) ( 500 500 ) + PLACED ( 50000 25000 ) N ;\nEND PINS")])
        self.assertTrue(any("2 die pins" in f for f in r["fails"]), r["fails"])


class RingNets(GateCase):
    """ringnets.check on a small layout: two met1 shapes of one supply touching
    are one node, 1 nm apart two (a failure); a VSS shape 1 nm from VDD passes,
    touching it is a short."""

    def gds(self, d, gap_vdd, gap_vss):
        from umbrellapad.config import Rules
        r = Rules()
        ly = db.Layout()
        ly.dbu = 0.001
        top = ly.create_cell("TOP")
        m1 = ly.layer(*r.layers["met1"])
        lab = ly.layer(r.layers["met1"][0], 5)
        a = db.Box(0, 0, 1000, 200)
        b = db.Box(1000 + gap_vdd, 0, 2000 + gap_vdd, 200)
        c = db.Box(0, 200 + gap_vss, 1000, 400 + gap_vss)
        for box, name in ((a, "VDD"), (b, "VDD"), (c, "VSS")):
            top.shapes(m1).insert(box)
            top.shapes(lab).insert(db.Text(name, db.Trans(box.center().x, box.center().y)))
        p = os.path.join(d, "ring.gds")
        ly.write(p)
        return p

    def test_nodes(self):
        d = tempfile.mkdtemp()
        try:
            for gv, gs, nodes, short in ((0, 1, 1, False), (1, 1, 2, False), (0, 0, 1, True), (-1, 5, 1, False)):
                r = ringnets.check(self.gds(d, gv, gs), "TOP", "lv")
                with self.subTest(gap_vdd=gv, gap_vss=gs):
                    self.assertEqual(r["nodes"]["VDD"], nodes, r)
                    self.assertEqual(any("short" in f for f in r["fails"]), short, r["fails"])
                    self.assertEqual(r["fails"] == [], nodes == 1 and not short, r["fails"])
        finally:
            shutil.rmtree(d)


if __name__ == "__main__":
    unittest.main()
