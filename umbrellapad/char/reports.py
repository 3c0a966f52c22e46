"""The benches' reports from the characterization: reports/receivers.md and
reports/clamp.md (every Liberty corner).

  python -m umbrellapad.char.reports"""
import os
import sys

from .. import ROOT, slices
from .benches import receiver, clamp


def main():
    for p in (receiver.report(receiver.names()), clamp.report(slices.clamp_names())):
        print(f"[reports] {os.path.relpath(p, ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
