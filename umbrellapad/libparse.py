"""A small reader for our own Liberty files (tables, indices, pin caps)."""
import re


def read(path):
    txt = open(path).read()
    idx1 = [float(v) for v in re.search(r'index_1 \("([^"]+)"\)', txt).group(1).split(",")]
    idx2 = [float(v) for v in re.search(r'index_2 \("([^"]+)"\)', txt).group(1).split(",")]
    cells = {}
    for m in re.finditer(r"\n  cell \((\w+)\) \{(.*?)\n  \}", txt, re.S):
        name, body = m.groups()
        c = {"tables": {}}
        for t in re.finditer(r"(cell_rise|cell_fall|rise_transition|fall_transition|rise_power|fall_power)"
                             r" \(\w+\) \{\s*values \((.*?)\);", body, re.S):
            rows = re.findall(r'"([^"]+)"', t.group(2))
            # the first table of a kind is the input pin's arc (a tri-state slice's
            # OE arcs follow it)
            c["tables"].setdefault(t.group(1), [[float(v) for v in r.split(",")] for r in rows])
        cap = re.search(r"pin \(A\) \{.*?capacitance : ([0-9.eE+-]+);", body, re.S)
        c["cap_A"] = float(cap.group(1)) if cap else None
        cells[name] = c
    return idx1, idx2, cells


def interp(idx1, idx2, tab, x, y):
    """Bilinear interpolation (the NLDM way) inside the table."""
    def seg(idx, v):
        for k in range(len(idx) - 1):
            if idx[k] <= v <= idx[k + 1]:
                return k
        raise ValueError(f"{v} outside {idx}")
    i, j = seg(idx1, x), seg(idx2, y)
    u = (x - idx1[i]) / (idx1[i + 1] - idx1[i])
    w = (y - idx2[j]) / (idx2[j + 1] - idx2[j])
    return ((1 - u) * (1 - w) * tab[i][j] + u * (1 - w) * tab[i + 1][j]
            + (1 - u) * w * tab[i][j + 1] + u * w * tab[i + 1][j + 1])
