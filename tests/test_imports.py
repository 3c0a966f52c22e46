"""The characterization subpackage has no import circle: every import between its
modules, at module level or inside a function (a deferred import only hides a
circle), follows one direction.  A planted circle is caught."""
import ast
import os
import unittest

from util import ROOT

PKG = "umbrellapad.char"


def modules(root=os.path.join(ROOT, "umbrellapad", "char"), pkg=PKG):
    """{module name: path} of the package and its subpackages."""
    out = {}
    for d, _, files in os.walk(root):
        for f in files:
            if f.endswith(".py"):
                rel = os.path.relpath(os.path.join(d, f), root)[:-3].replace(os.sep, ".")
                name = pkg if rel == "__init__" else pkg + "." + (rel[:-9] if rel.endswith(".__init__") else rel)
                out[name] = os.path.join(d, f)
    return out


def edges(mods, pkg=PKG):
    """{module: set of modules of the package it imports (anywhere in its text)}."""
    out = {}
    for name, path in mods.items():
        is_pkg = path.endswith("__init__.py")
        base = name if is_pkg else name.rsplit(".", 1)[0]
        deps = set()
        with open(path) as f:
            tree = ast.parse(f.read(), path)
        for node in ast.walk(tree):
            if isinstance(node, ast.ImportFrom):
                if node.level:
                    parts = base.split(".")
                    target = ".".join(parts[:len(parts) - node.level + 1])
                    target = target + "." + node.module if node.module else target
                else:
                    target = node.module or ""
                for a in node.names:
                    sub = target + "." + a.name
                    deps.add(sub if sub in mods else target)
            elif isinstance(node, ast.Import):
                deps.update(a.name for a in node.names)
        out[name] = {d for d in deps if d in mods and d != name}
        # importing a submodule runs its package's __init__ first
        out[name] |= {p for d in set(out[name]) for p in _parents(d, mods) if p != name and not name.startswith(p + ".")}
    return out


def _parents(mod, mods):
    parts = mod.split(".")
    return [".".join(parts[:k]) for k in range(2, len(parts)) if ".".join(parts[:k]) in mods]


def cycle(graph):
    """One import circle as a list of modules, or None."""
    state, stack = {}, []

    def visit(n):
        state[n] = 1
        stack.append(n)
        for m in sorted(graph.get(n, ())):
            if state.get(m) == 1:
                return stack[stack.index(m):] + [m]
            if m not in state:
                c = visit(m)
                if c:
                    return c
        stack.pop()
        state[n] = 2
        return None
    for n in sorted(graph):
        if n not in state:
            c = visit(n)
            if c:
                return c
    return None


class NoImportCircle(unittest.TestCase):
    def test_char_has_no_import_circle(self):
        mods = modules()
        self.assertIn("umbrellapad.char.engine", mods)
        self.assertIn("umbrellapad.char.benches.timing", mods)
        c = cycle(edges(mods))
        self.assertIsNone(c, "import circle: " + " -> ".join(c or []))

    def test_planted_circle_is_caught(self):
        """engine imports the benches; a bench importing the engine (even inside a
        function) closes a circle."""
        g = edges(modules())
        g["umbrellapad.char.benches.timing"] = set(g["umbrellapad.char.benches.timing"]) | {"umbrellapad.char.engine"}
        self.assertIsNotNone(cycle(g))


if __name__ == "__main__":
    unittest.main()
