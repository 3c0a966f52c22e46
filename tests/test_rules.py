import unittest

from util import case
from umbrellapad import InputError
from umbrellapad.config import Rules
from umbrellapad.kitcheck import cross_check, require_consistent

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


if __name__ == "__main__":
    unittest.main()
