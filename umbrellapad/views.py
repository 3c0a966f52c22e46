"""Write the views from the characterization: one Liberty file per corner
(every 1.8 V slice; lib/umbrellapad__<corner>.lib), one per 3.3 V corner (every
3.3 V slice; lib/umbrellapad_hv__<corner>.lib), the Verilog of every slice, the LEF.

  python -m umbrellapad.views [--hv]"""
import os
import sys

from . import ROOT, slices, lef, verilog
from . import corners as C
from .char import liberty, liberty_hv
from .char.engine import result_path


def timing_cells():
    return slices.driver_names()


def liberty_cells():
    """Every 1.8 V slice and pad cell (the 3.3 V slices and pad cells have their own corners)."""
    from . import iocells
    return [c for c in slices.cell_names() if not slices.is_hv(c)] + [c for c in iocells.names()
                                                                       if not iocells.is_hv(c)]


def write_hv():
    """The 3.3 V views: Liberty per 3.3 V corner, Verilog, LEF of the 3.3 V slices."""
    out = [liberty_hv.write(corner) for corner in C.HV]
    from . import iocells
    lef.write_views(slices.hv_names() + iocells.hv_names(), committed=True)
    return out + verilog.write_hv(slices.hv_names())


def main(argv=None):
    """python -m umbrellapad.views [--hv]   (--hv: the 3.3 V slices' views only)"""
    from .char.benches import names_for
    argv = sys.argv[1:] if argv is None else argv
    hv_only = "--hv" in argv
    cells = [] if hv_only else liberty_cells()
    from . import iocells
    charred = set(iocells.char_names())         # pad cells characterized on their own netlists
    missing = [(c, k.name) for k in C.ALL for c in cells
               if (not iocells.is_io(c) or c in charred) and names_for(c) and not os.path.exists(result_path(c, k.name))]
    missing += [(c, k.name) for k in C.HV for c in liberty_hv.cells()
                if (not iocells.is_io(c) or c in charred) and names_for(c)
                and not os.path.exists(result_path(c, k.name))]
    if missing:
        print(f"error: no characterization for {len(missing)} (cell, corner) pairs, e.g. {missing[0]}: "
              "run `make char`", file=sys.stderr)
        return 2
    if not hv_only:
        for corner in C.ALL:
            p = liberty.write(corner, cells)
            print(f"[views] {os.path.relpath(p, ROOT)}")
        lef.write_views(slices.cell_names(), committed=True)
        print("[views] cells/*/*.lef")
        for p in verilog.write(timing_cells()) + verilog.write_frames(slices.frame_names() + slices.clamp_names()):
            print(f"[views] {os.path.relpath(p, ROOT)}")
    for p in write_hv():
        print(f"[views] {os.path.relpath(p, ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
