"""Run KLayout-PEX (`kpex`) and record its sidewall capacitors.

  .venv-pex/bin/python umbrellapad/kpex_sidewall.py OUT.json kpex-arguments...

Runs under the KPEX venv (Python 3.12), not the project's: it imports only
klayout_pex.  It changes nothing in KPEX's extraction; it watches every
same-layer sidewall capacitor the 2.5D engine adds to its results and, when
KPEX exits, writes their sum per (layer, net, net) to OUT.json, so that
umbrellapad.extraction can state KPEX's capacitance with the kit's sidewall
coefficient as the kit states it (KPEX 0.6 divides it by two once more than
its own per-edge split; see reports/extraction.md)."""
import atexit
import json
import sys


def main():
    out, args = sys.argv[1], sys.argv[2:]
    from klayout_pex.rcx25 import extraction_results as er
    seen = {}
    add = er.CellExtractionResults.add_sidewall_cap

    def watch(self, cap):
        k = (cap.key.layer, *sorted((cap.key.net1, cap.key.net2)))
        seen[k] = seen.get(k, 0.0) + cap.cap_value
        return add(self, cap)

    er.CellExtractionResults.add_sidewall_cap = watch

    def write():
        rows = [dict(layer=k[0], net1=k[1], net2=k[2], fF=v) for k, v in sorted(seen.items())]
        with open(out + ".tmp", "w") as f:
            json.dump(rows, f, indent=1)
        import os
        os.replace(out + ".tmp", out)

    atexit.register(write)
    from klayout_pex.__main__ import main as kpex_main
    sys.argv = ["kpex"] + args
    return kpex_main()


if __name__ == "__main__":
    sys.exit(main())
