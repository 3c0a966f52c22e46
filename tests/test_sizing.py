"""The generated devices realise the sizing file (W/L per stage), checked on the
Magic-extracted netlist of the built layout."""
import re
import unittest
from collections import defaultdict

from util import built
from umbrellapad import slices
from umbrellapad.config import Rules, STAGE_KINDS


def extracted(cell):
    devs = defaultdict(lambda: {"W": 0.0, "L": set(), "n": 0})
    for ln in open(built(cell, f"{cell}_lvs.spice")):
        w = ln.split()
        if not w or not w[0].startswith("X") or len(w) < 6:
            continue
        d, g, s, b, model = w[1:6]
        if "fet" not in model:          # diodes and resistors (checked by LVS)
            continue
        p = dict(re.findall(r"(\w+)=([0-9.eE+-]+)", ln))
        t = "n" if "nfet" in model else "p"
        k = (g, t)
        devs[k]["W"] += float(p["w"])
        devs[k]["L"].add(float(p["l"]))
        devs[k]["n"] += 1
    return devs


class Sizing(unittest.TestCase):
    def test_vocabulary_and_long_L_rule(self):
        r = Rules()
        for cell in slices.driver_names():
            _, _, sz = slices.load(cell, r)
            f = sz.rules           # the sizing's device flavour: its K and minimum geometry
            for i, st in enumerate(sz.devices):
                pm, nm = STAGE_KINDS[st["kind"]]
                for t, m in (("p", pm), ("n", nm)):
                    want = m * f.K * sz.x * sz.taper ** i
                    W, L = st[t]["W"], st[t]["L"]
                    self.assertAlmostEqual(W / L, want, delta=want * 0.01, msg=f"{cell} stage {i} {t}")
                    wmin = f.devices["nfet_wmin" if t == "n" else "pfet_wmin"]
                    lmin = f.devices["nfet_lmin" if t == "n" else "pfet_lmin"]
                    if L > lmin:     # a long L only where W is already minimal
                        self.assertEqual(W, wmin, f"{cell} stage {i} {t}: long L on a wide device")

    def test_extracted_devices_match_sizing(self):
        r = Rules()
        for cell in slices.driver_names() + slices.clamp_names():
            _, _, sz = slices.load(cell, r)
            want = defaultdict(float)
            lmap = {}
            for ls in sz.layout_stages():
                dev = ls["dev"]
                if ls["role"] == "diode":       # no gate (diodes: checked by LVS)
                    continue
                gates = [(ls["net_in"], "n"), (ls["net_in"], "p")]
                if ls["role"] == "stack":      # enable devices: footer (EN) and header (ENB)
                    gates += [(sz.pins["en"], "n"), (sz.pins["en"] + "B", "p")]
                for g, t in gates:
                    if dev[t]["W"] == 0:        # one-row stages (clamp, capacitor, resistor)
                        continue
                    want[(g, t)] += dev[t]["W"] / 1000
                    lmap.setdefault((g, t), set()).add(dev[t]["L"] / 1000)
            devs = extracted(cell)
            self.assertEqual(sorted(devs), sorted(want), f"{cell}: devices by gate net")
            for k, w in want.items():
                self.assertAlmostEqual(devs[k]["W"], w, places=3, msg=f"{cell} {k} W")
                self.assertEqual(devs[k]["L"], lmap[k], f"{cell} {k} L")


    def test_thick_oxide_vocabulary(self):
        """K = 0.42/0.50 for g5v0d10v5: the vocabulary at x = 1, taper 3, and the
        long-L rule below K (only INVU's n at x = 1: K/2 = 0.42 -> W 0.42, L 1.0)."""
        from umbrellapad.config import Sizing
        from util import case
        r = Rules()
        sz = Sizing(case("hv_vocabulary.toml"), r)
        self.assertEqual(sz.rules.name, "g5v0d10v5")
        got = [(s["kind"], s["n"]["W"], s["n"]["L"], s["p"]["W"], s["p"]["L"]) for s in sz.devices]
        self.assertEqual(got, [("INVU", 420, 1000, 840, 500),      # n: K/2 < K -> Wmin, L = 2 Lmin
                               ("INVD", 1260, 500, 1260, 500),     # 3K / 3K
                               ("INV", 3780, 500, 7560, 500)])     # 9K / 18K


if __name__ == "__main__":
    unittest.main()
