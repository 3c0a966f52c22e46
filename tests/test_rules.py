import unittest

from util import case
from umbrellapad import InputError
from umbrellapad.config import Rules
from umbrellapad.kitcheck import cross_check, require_consistent, model_bins

# rules every slice relies on: each must be confirmed by the kit's own decks
KEY = ["poly.1a", "poly.2", "poly.7", "poly.8", "licon.1", "licon.2", "licon.5a", "licon.11",
       "licon.14", "li.1", "li.3", "li.6", "ct.1", "ct.2", "met1.1", "met1.2", "met1.6",
       "via.1a", "via.2", "met2.1", "met2.2", "via2.1a", "met3.1", "met3.2", "difftap.3",
       "nwell.1", "nwell.2a", "npc.1",
       # the bond pad and its via stack
       "via3.1", "via3.2", "via3.4", "via3.5", "met4.1", "met4.2", "met4.3", "via4.1", "via4.2", "via4.4",
       "met5.1", "met5.2", "met5.3", "pad.2"]


class RuleTable(unittest.TestCase):
    def test_cross_check_against_kit(self):
        ok, bad, unknown = cross_check(Rules())
        self.assertEqual(bad, [], f"rule table contradicts the kit: {bad}")
        confirmed = {n for n, _ in ok}
        for k in KEY:
            self.assertIn(k, confirmed, f"{k} not confirmed by the kit's decks")
        self.assertGreaterEqual(len(confirmed), 40)

    def test_typo_is_caught(self):
        r = Rules(case("rules_contradict.toml"))
        with self.assertRaises(InputError) as e:
            require_consistent(r)
        self.assertIn("rules.poly.1a", str(e.exception))
        self.assertIn("rules_contradict.toml", str(e.exception))

    def test_K_from_minimum_geometry(self):
        r = Rules()
        # K = Wmin / Lmin of nfet_01v8 = 0.42 / 0.15
        self.assertAlmostEqual(r.K, 0.42 / 0.15)



# the thick-oxide flavour: every rule of its section must be confirmed by the kit
HV = "g5v0d10v5"
HV_KEY = ["poly.13", "difftap.14", "difftap.15a", "difftap.15b", "difftap.17", "difftap.19", "difftap.20",
          "hvi.1", "hvi.2a", "hvi.5", "hvntm.1", "hvntm.2", "nwell.8", "LU.2", "LU.3"]


class ThickOxideRules(unittest.TestCase):
    def test_cross_check_against_kit(self):
        f = Rules().flavour(HV)
        ok, bad, unknown = cross_check(f)
        self.assertEqual(bad, [], f"thick-oxide rules contradict the kit: {bad}")
        self.assertEqual(unknown, [], f"thick-oxide rules the kit does not state: {unknown}")
        confirmed = {n for n, _ in ok}
        for k in HV_KEY:
            self.assertIn(k, confirmed)

    def test_device_limits_are_the_model_bins(self):
        # Wmin / Lmin of the flavour's devices are the smallest bins of the kit's models
        f = Rules().flavour(HV)
        for d in ("nfet", "pfet"):
            self.assertEqual(model_bins(f.devices[d]),
                             (f.devices[f"{d}_wmin"] / 1000, f.devices[f"{d}_lmin"] / 1000), d)
            self.assertEqual(f.devices[f"{d}_lmin"], f("poly.13"))

    def test_K_hv_from_minimum_geometry(self):
        f = Rules().flavour(HV)
        # K = Wmin / Lmin of nfet_g5v0d10v5 = 0.42 / 0.50 (difftap.2 / poly.13)
        self.assertAlmostEqual(f.K, 0.42 / 0.5)
        self.assertEqual(f.devices["nfet"], "sky130_fd_pr__nfet_g5v0d10v5")
        self.assertEqual(f.marker, "hvi")

    def test_roles_replace_core_rules(self):
        r = Rules()
        f = r.flavour(HV)
        self.assertEqual(f("difftap.3"), f("difftap.15a"))
        self.assertEqual(f("difftap.8"), 330)
        self.assertEqual(f("licon.1"), r("licon.1"))     # not an MV rule: the core table's

    def test_typo_in_flavour_is_caught(self):
        r = Rules(case("rules_hv_contradict.toml"))
        with self.assertRaises(InputError) as e:
            require_consistent(r)
        self.assertIn("flavours.g5v0d10v5.rules.poly.13", str(e.exception))

    def test_unknown_flavour(self):
        with self.assertRaises(InputError) as e:
            Rules().flavour("g9v9")
        self.assertIn("flavour", str(e.exception))


if __name__ == "__main__":
    unittest.main()
