"""The project's files name only the installed kit (umbrellapad.kitnames): no other
foundry's process or kit, no kit library that is not under $PDK_ROOT/$PDK."""
import hashlib
import os
import unittest

from util import ROOT  # noqa: F401  (puts the project on the path)
from umbrellapad import kitnames


class KitNames(unittest.TestCase):
    def setUp(self):
        self.kit = kitnames.kit_names()
        self.libs, self.others, self.pdk = self.kit
        self.assertTrue(self.libs, "no libs.ref under $PDK_ROOT/$PDK")

    def test_tree_names_only_the_installed_kit(self):
        bad = kitnames.scan_files(kitnames.tracked_files(), kit=self.kit)
        self.assertEqual(bad, [], "\n".join(f"{f}:{ln}: {w}: {why}" for f, ln, w, why in bad))

    def test_every_kit_library_named_is_installed(self):
        ok = "the kit's sky130_fd_pr__nfet_01v8, sky130_fd_sc_hd__inv_1, sky130_ef_io__gpiov2_pad, sky130_fd_sc_hd_merged.lef"
        self.assertEqual(kitnames.scan_text(ok, self.libs, self.others, self.pdk), [])
        # damaged: a library the kit does not hold, a variant that is not installed
        # (the damaged words are built here, so that this file names no such library)
        kit = "sky" + "130"
        for w in (kit + "_zz_io", kit + "_fd_zz__inv_1", kit + "Z"):
            got = kitnames.scan_text(f"uses {w} here", self.libs, self.others, self.pdk)
            self.assertEqual([g[1] for g in got], [w], w)

    def test_foreign_names_are_caught(self):
        # every digest is a real word's: a digest no word can give would catch nothing
        self.assertTrue(all(len(h) == 16 and int(h, 16) >= 0 for h in kitnames.FOREIGN))
        # a damaged text: a word whose digest is in the list (found among the process
        # folders beside the kit, where there are any) and the other folders' words
        words = sorted(self.others)
        listed = [w for w in words if hashlib.sha256(w.encode()).hexdigest()[:16] in kitnames.FOREIGN]
        for w in words:
            got = kitnames.scan_text(f"a line naming {w.upper()}_io and more", self.libs, self.others, self.pdk)
            self.assertTrue(got and "another foundry" in got[0][2], w)
        # and a listed word caught with the run-time folders left out
        for w in listed:
            got = kitnames.scan_text(f"see {w} there", self.libs, set(), self.pdk)
            self.assertTrue(got, w)
        self.assertTrue(words, f"no other process folder under $PDK_ROOT to damage a text with")

    def test_the_family_is_not_foreign(self):
        got = kitnames.scan_text("sky130A skywater-pdk sky130_fd_io PDK_ROOT pdk", self.libs, self.others, self.pdk)
        self.assertEqual(got, [])


if __name__ == "__main__":
    unittest.main()
