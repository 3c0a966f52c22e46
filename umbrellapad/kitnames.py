"""Every process and kit the project's files name is one installed under $PDK_ROOT/$PDK.

  python -m umbrellapad.kitnames [FILE ...]     (default: every file git tracks)
Two rules, each on whole words of every text file:
  1. a kit library name (<kit>_<two letters>_<name>, with or without a __cell suffix)
     must be a library of the installed kit: a folder of libs.ref, or the stem of one
     of its files (the kit's sky130_ef_io cells live in its sky130_fd_io folder), or of
     libs.tech; a process variant word (the kit's name and one capital) must be the
     installed one (sky130A);
  2. no word may name another foundry's process or kit: the names below are kept as
     SHA-256 digests (so this file names none of them), and every other process folder
     found beside the installed one under $PDK_ROOT is added at run time.
Exit 1 naming file, line and word for each finding."""
import hashlib
import os
import re
import subprocess
import sys

from . import ROOT

# sha256(word)[:16] of other foundries' process and kit names (lower case)
FOREIGN = {
    "92d8eeb4e118494f", "6fbee507762dc919", "4015e5ba1ac10084", "cdff9ff0f5957624",
    "cdee4a05b429cdf6", "0a8af6d79ec64952", "f875acaa3cbfc416", "6dad5b400a3a9802",
    "df8217e03f80575b", "e90e39007181955f", "db6ffbe0518e3fd5", "714261429704cbec",
    "070a6a7f0eb2d735", "17b7a45dc3a95bfd", "a80e36114584b53a", "a9d870acf8eca53c",
    "e47773bf7de70ac7", "e7335dfaf1b6b283", "eea40d55d7cf1b05", "0faea38fce7e6592",
    "b69d13353d70b1c6", "f711a16868f5593b", "506f00c9ee89b195", "47679f81beb4cebd",
    "f9da68a20d88a5a0", "e258746a49a5069a", "c99523c0fa012521", "ac615fbfcd36e196",
    "e1401bc4339b5212", "1c533d1496c8350d", "7f4a168333444749", "7f673186ea89595c",
    "ff022baaf94db259", "4201518cb215e21b", "a147802cf14ed7f5", "f0aba1804cd97f06",
    "221d029877df7bed", "b1c32eba1979fba3",
}

_WORD = re.compile(r"[A-Za-z0-9_]+")
_LIB = re.compile(r"^sky130_[a-z]{2}_[a-z0-9_]+$")
_VARIANT = re.compile(r"^sky130[A-Z]$")


def _digest(w):
    return hashlib.sha256(w.encode()).hexdigest()[:16]


def kit_names(pdk_root=None, pdk=None):
    """(the installed kit's library names, the other process folders' words)."""
    pdk_root = pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")
    pdk = pdk or os.environ.get("PDK", "sky130A")
    libs = set()
    for sub in ("libs.ref", "libs.tech"):
        top = os.path.join(pdk_root, pdk, sub)
        if not os.path.isdir(top):
            continue
        for dp, dns, fs in os.walk(top):
            for n in dns + fs:
                libs.add(n.split(".")[0])
    others = set()
    # the installed kit's family is every folder sharing its leading letters (sky130A,
    # sky130_fd_sc_hdll, skywater-pdk, ...); any other folder is another process
    family = re.match(r"[A-Za-z]*", pdk).group(0).lower()
    if os.path.isdir(pdk_root) and family:
        for d in os.listdir(pdk_root):
            if os.path.isdir(os.path.join(pdk_root, d)) and not d.lower().startswith(family):
                others.update(w for w in re.split(r"[^a-z0-9]+", d.lower()) if len(w) > 2)
    return libs, others, pdk


def _known(word, libs):
    """The word, or its library part (up to a __cell suffix, or a prefix of at least three
    parts ending at an underscore: sky130_fd_sc_hd_merged), is a name of the kit."""
    lib = word.split("__")[0]
    parts = lib.split("_")
    return any("_".join(parts[:k]) in libs for k in range(3, len(parts) + 1))


def scan_text(text, libs, others, pdk="sky130A"):
    """[(line number, word, why)] of every word breaking a rule."""
    out = []
    for i, ln in enumerate(text.splitlines(), 1):
        for w in _WORD.findall(ln):
            lw = w.lower()
            for part in {lw, *lw.split("_")}:
                if part and (_digest(part) in FOREIGN or part in others):
                    out.append((i, w, "names another foundry's process or kit"))
                    break
            else:
                if _VARIANT.match(w) and w != pdk:
                    out.append((i, w, f"a process variant other than the installed {pdk}"))
                elif _LIB.match(w) and not _known(w, libs):
                    out.append((i, w, f"not a library of the installed kit ({pdk}/libs.ref)"))
    return out


def tracked_files(root=ROOT):
    try:
        p = subprocess.run(["git", "ls-files", "-z"], cwd=root, capture_output=True, check=True)
        files = [f for f in p.stdout.decode().split("\0") if f]
    except (OSError, subprocess.CalledProcessError):
        files = []
        for dp, dns, fs in os.walk(root):
            dns[:] = [d for d in dns if not d.startswith(".") and d != "build"]
            files += [os.path.relpath(os.path.join(dp, f), root) for f in fs]
    return sorted(files)


def scan_files(files, root=ROOT, kit=None):
    libs, others, pdk = kit or kit_names()
    if not libs:
        raise SystemExit(f"kitnames: no libs.ref under PDK_ROOT={os.environ.get('PDK_ROOT')} PDK={pdk}")
    out = []
    for f in files:
        p = os.path.join(root, f)
        try:
            with open(p, "rb") as fh:
                data = fh.read()
        except OSError:
            continue
        if b"\0" in data[:8192]:
            continue
        for ln, w, why in scan_text(data.decode("utf-8", "replace"), libs, others, pdk):
            out.append((f, ln, w, why))
    return out


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    files = argv or tracked_files()
    bad = scan_files(files)
    for f, ln, w, why in bad:
        print(f"{f}:{ln}: {w}: {why}")
    print(f"kitnames: {len(files)} files, {len(bad)} findings")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
