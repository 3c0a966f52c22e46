"""umbrellapad: SKY130 I/O slices with edge-shaped (asymmetric) output drivers."""
import os
import sys
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def kit_error(env=None, root=ROOT):
    """None when the environment names a kit this library is built for, else one
    line naming the variable and its value: PDK_ROOT must be a folder, PDK a kit
    under it for which the library has a rule table (rules/<PDK>.toml)."""
    env = os.environ if env is None else env
    pdk_root, pdk = env.get("PDK_ROOT", "/opt/pdk"), env.get("PDK", "sky130A")
    have = sorted(f[:-5] for f in os.listdir(os.path.join(root, "rules")) if f.endswith(".toml"))
    if not os.path.isdir(pdk_root):
        return f"PDK_ROOT={pdk_root}: no such folder (the process kits' root)"
    if not pdk or os.sep in pdk or not os.path.isdir(os.path.join(pdk_root, pdk, "libs.tech")):
        return (f"PDK={pdk}: no kit of that name under PDK_ROOT={pdk_root} "
                f"(umbrellapad is built for {', '.join(have)})")
    if pdk not in have:
        return (f"PDK={pdk}: umbrellapad has no rule table for this kit (rules/{pdk}.toml); "
                f"it is built for {', '.join(have)}")
    return None


# `python -m umbrellapad.<module>`: refuse a kit the library is not built for before
# anything runs (one line, no traceback, nothing written)
if sys.argv[:1] == ["-m"]:
    _e = kit_error()
    if _e:
        sys.exit(f"error: {_e}")


class InputError(Exception):
    """Bad input: names the file and the field."""

    def __init__(self, path, field, msg):
        self.path, self.field = path, field
        self.msg = msg
        super().__init__(f"{os.path.relpath(path, ROOT) if os.path.isabs(path) else path}: "
                         f"[{field}] {msg}")

    def __reduce__(self):            # picklable across worker processes
        return (InputError, (self.path, self.field, self.msg))
