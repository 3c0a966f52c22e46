"""What the Liberty takes from a cell's timing results (benches.timing), shared by the
writers (char.liberty, char.ioliberty) and the window check (char.windows)."""


def input_cap(res, g, V):
    """An input pin's capacitance (F): the input's charge on the edge at the grid's middle
    transition and lightest load (qin: less the input's DC current along the edge,
    benches.timing), the larger edge, / the input's swing V."""
    m = res[f"lib{len(g['tr']) // 2}_0"]
    return max(abs(m["qin_r"]), abs(m["qin_f"])) / V


def energy_rows(res, g, V, edge, passive=False):
    """The internal energy (J) over a grid of a 1.8 V cell's results (benches.timing
    internal_energy at every point)."""
    from .benches.timing import internal_energy
    return [[internal_energy(res[f"lib{i}_{j}"], c, V, edge, passive=passive) for j, c in enumerate(g["c"])]
            for i in range(len(g["tr"]))]
