"""Field-solver reference for a pair of parallel met1 lines over the substrate.

  .venv-pex/bin/python umbrellapad/fieldsolve.py OUT.json SPACING_UM [MESH_UM]

Runs under the KPEX venv (fastcap2, the FastCap2 boundary-element solver, from
PyPI).  Two met1 lines (the kit's minimum width) at the given spacing above a
ground plane (the substrate), in one homogeneous dielectric of permittivity 1:
the capacitance scales with the dielectric constant, so the caller states the
result for the kit's dielectrics around met1.  met1's height and thickness come
from KLayout-PEX's sky130A process stack.  The lines are solved at two lengths
and differenced, so the ends drop out: OUT.json holds the coupling and the
capacitance to ground per um of line (aF/um at k = 1), and the stack numbers used."""
import json
import os
import sys
import time

U = 1e-6


def stack():
    import klayout_pex_protobuf
    d = os.path.dirname(klayout_pex_protobuf.__file__)
    t = json.load(open(os.path.join(d, "sky130A_tech.pb.json")))
    layers = {l["name"]: l for l in t["process_stack"]["layers"]}
    m1 = layers["met1"]["metal_layer"]
    k = {n: layers[n]["simple_dielectric_layer"]["dielectric_k"] for n in ("nild2", "nild3")}
    return dict(z=m1["z"], t=m1["thickness"], k_below=k["nild2"], k_above=k["nild3"])


def box(fc, name, x0, y0, z0, x1, y1, z1, md):
    s = fc.Surface(name=name)

    def P(x, y, z):
        return (x * U, y * U, z * U)
    for a, b, c in [((x0, y0, z0), (x1, y0, z0), (x0, y1, z0)), ((x0, y0, z1), (x1, y0, z1), (x0, y1, z1)),
                    ((x0, y0, z0), (x1, y0, z0), (x0, y0, z1)), ((x0, y1, z0), (x1, y1, z0), (x0, y1, z1)),
                    ((x0, y0, z0), (x0, y1, z0), (x0, y0, z1)), ((x1, y0, z0), (x1, y1, z0), (x1, y0, z1))]:
        s.add_meshed_quad(P(*a), P(*b), P(*c), max_dim=md * U)
    return s


def pair(length, s, w, st, md):
    import fastcap2 as fc
    p = fc.Problem(title="met1 pair")
    z0, z1 = st["z"], st["z"] + st["t"]
    p.add(box(fc, "A", 0, 0, z0, length, w, z1, md), outside_perm=1.0)
    p.add(box(fc, "B", 0, w + s, z0, length, 2 * w + s, z1, md), outside_perm=1.0)
    g = fc.Surface(name="G")
    m = 6.0     # the ground plane reaches 6 um past the lines on every side
    g.add_meshed_quad((-m * U, -m * U, 0), ((length + m) * U, -m * U, 0), (-m * U, (m + 2 * w + s) * U, 0),
                      max_dim=0.6 * U)
    p.add(g, outside_perm=1.0)
    C = p.solve()
    return -C[0][1], C[0][0] + C[0][1]          # coupling A-B, A to ground (F)


def main():
    out, s = sys.argv[1], float(sys.argv[2])
    md = float(sys.argv[3]) if len(sys.argv) > 3 else 0.1
    w = 0.14
    st = stack()
    t0 = time.time()
    l1, l2 = 3.0, 6.0
    a, b = pair(l1, s, w, st, md), pair(l2, s, w, st, md)
    res = dict(spacing=s, width=w, mesh=md, lengths=[l1, l2], stack=st,
               coupling_aF_per_um_k1=(b[0] - a[0]) / (l2 - l1) * 1e18,
               ground_aF_per_um_k1=(b[1] - a[1]) / (l2 - l1) * 1e18, seconds=time.time() - t0)
    with open(out + ".tmp", "w") as f:
        json.dump(res, f, indent=1)
    os.replace(out + ".tmp", out)


if __name__ == "__main__":
    main()
