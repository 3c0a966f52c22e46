"""A reader for Liberty files (ours, and enough of the syntax for any): groups,
simple and complex attributes, tables with their templates' indices.

  lib = read(path)           # Group tree
  for cell, arcs in tables(lib): ...
Group: .kind ('cell'), .name ('umb_drv_sym_x1'), .attrs {name: value text},
.complex {name: [args text]}, .groups [Group]."""
import re

_TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|([{}();:,])|(\\\n)|([^\s{}();:,"]+))', re.S)


class Group:
    def __init__(self, kind, name):
        self.kind, self.name = kind, name
        self.attrs, self.complex, self.groups = {}, {}, []

    def find(self, kind, name=None):
        return [g for g in self.groups if g.kind == kind and (name is None or g.name == name)]

    def one(self, kind, name=None):
        g = self.find(kind, name)
        if len(g) != 1:
            raise KeyError(f"{self.kind}({self.name}): {len(g)} groups {kind}({name or ''})")
        return g[0]


def _tokens(txt):
    pos = 0
    n = len(txt)
    while pos < n:
        m = _TOKEN.match(txt, pos)
        if not m or m.end() == pos:
            if txt[pos:].strip() == "":
                return
            raise ValueError(f"Liberty: cannot read at offset {pos}: {txt[pos:pos + 40]!r}")
        pos = m.end()
        com, s, p, cont, w = m.groups()
        if com or cont:
            continue
        yield s if s is not None else (p if p is not None else w)


def read(path):
    with open(path) as f:
        toks = list(_tokens(f.read()))
    root = Group("root", "")
    stack = [root]
    i = 0

    def args_until_close(i):
        out = []
        while toks[i] != ")":
            if toks[i] != ",":
                out.append(toks[i].strip('"'))
            i += 1
        return out, i + 1
    while i < len(toks):
        t = toks[i]
        if t == "}":
            stack.pop()
            i += 1
            continue
        if t == ";":
            i += 1
            continue
        name = t
        if toks[i + 1] == ":":
            # simple attribute: name : value ;
            j = i + 2
            val = []
            while toks[j] != ";":
                val.append(toks[j])
                j += 1
            stack[-1].attrs[name] = " ".join(v.strip('"') for v in val)
            i = j + 1
            continue
        if toks[i + 1] == "(":
            args, j = args_until_close(i + 2)
            if j < len(toks) and toks[j] == "{":
                g = Group(name, ",".join(args))
                stack[-1].groups.append(g)
                stack.append(g)
                i = j + 1
            else:
                stack[-1].complex.setdefault(name, []).append(args)
                i = j
            continue
        raise ValueError(f"{path}: unexpected token {t!r} near token {i}")
    if len(stack) != 1:
        raise ValueError(f"{path}: unbalanced braces")
    libs = root.find("library")
    if len(libs) != 1:
        raise ValueError(f"{path}: {len(libs)} library groups")
    return libs[0]


def floats(s):
    return [float(x) for x in s.replace("\\", " ").split(",") if x.strip()]


def table(group, lib):
    """(index_1, index_2 or None, rows) of a table group (values with the
    template's indices unless the table gives its own)."""
    rows = [floats(r) for r in group.complex["values"][0]]
    tmpl = group.name
    idx1 = idx2 = None
    if tmpl != "scalar":
        t = [g for g in lib.groups if g.kind in ("lu_table_template", "power_lut_template") and g.name == tmpl]
        if not t:
            raise KeyError(f"table template {tmpl} not in the library")
        t = t[0]
        idx1 = floats(t.complex["index_1"][0][0]) if "index_1" in t.complex else None
        idx2 = floats(t.complex["index_2"][0][0]) if "index_2" in t.complex else None
    if "index_1" in group.complex:
        idx1 = floats(group.complex["index_1"][0][0])
    if "index_2" in group.complex:
        idx2 = floats(group.complex["index_2"][0][0])
    return idx1, idx2, rows


def interp(idx1, idx2, rows, x, y):
    """Bilinear interpolation (the NLDM way) inside the table."""
    def seg(idx, v):
        for k in range(len(idx) - 1):
            if idx[k] <= v <= idx[k + 1]:
                return k
        raise ValueError(f"{v} outside {idx}")
    i, j = seg(idx1, x), seg(idx2, y)
    u = (x - idx1[i]) / (idx1[i + 1] - idx1[i])
    w = (y - idx2[j]) / (idx2[j + 1] - idx2[j])
    return ((1 - u) * (1 - w) * rows[i][j] + u * (1 - w) * rows[i + 1][j]
            + (1 - u) * w * rows[i][j + 1] + u * w * rows[i + 1][j + 1])


def read_at(tab, x, y=None):
    """A table (index_1, index_2 or None, rows) read at (x, y) as a timing tool reads it:
    bilinear over a 2-D table, linear along a table indexed by index_1 only."""
    i1, i2, rows = tab
    if i2 is None:
        row = rows[0] if len(rows) == 1 else [r[0] for r in rows]
        for k in range(len(i1) - 1):
            if i1[k] <= x <= i1[k + 1]:
                u = (x - i1[k]) / (i1[k + 1] - i1[k])
                return row[k] + u * (row[k + 1] - row[k])
        if len(i1) == 1 and x == i1[0]:
            return row[0]
        raise ValueError(f"{x} outside {i1}")
    return interp(i1, i2, rows, x, y)
