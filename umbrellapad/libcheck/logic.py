"""Liberty boolean expressions (a pin's `function`, `three_state`, a `when`): parsed into a
tree, evaluated at an input vector, and the unateness of an expression in one pin.

The Liberty syntax: pin names, the constants 0 and 1, parentheses and the operators, by
precedence, highest first:
  !x  x'      inversion (prefix `!`, postfix `'`)
  ^           exclusive or
  & * space   and (two operands side by side, with nothing between, are and-ed)
  | +         or
Operators of one precedence associate left to right.

  e = parse('!(A & B) + C')      # raises ExprError on what does not parse
  e.pins()                       # {'A', 'B', 'C'}
  e.value({'A': 1, 'B': 1, 'C': 0})   # 0
  sense(e, 'A')                  # 'negative_unate'"""
import itertools
import re


class ExprError(ValueError):
    pass


_TOK = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_\[\]\.]*)|([01])(?![A-Za-z0-9_])|([!'^&*|+()]))")


def _tokens(text):
    out, pos = [], 0
    while pos < len(text):
        if text[pos:].strip() == "":
            break
        m = _TOK.match(text, pos)
        if not m:
            raise ExprError(f"cannot read at {text[pos:].strip()[:20]!r}")
        name, const, op = m.groups()
        out.append(("name", name) if name else ("const", int(const)) if const is not None else ("op", op))
        pos = m.end()
    return out


class Expr:
    """A node: ('name', pin), ('const', 0/1), ('not', e), ('and'|'or'|'xor', a, b)."""

    def __init__(self, *node):
        self.node = node

    def pins(self):
        k = self.node[0]
        if k == "name":
            return {self.node[1]}
        if k == "const":
            return set()
        return set().union(*(e.pins() for e in self.node[1:]))

    def value(self, v):
        """0 or 1 at the vector v {pin: 0/1} (every pin of the expression given)."""
        k = self.node[0]
        if k == "name":
            return int(v[self.node[1]])
        if k == "const":
            return self.node[1]
        if k == "not":
            return 1 - self.node[1].value(v)
        a, b = self.node[1].value(v), self.node[2].value(v)
        return {"and": a & b, "or": a | b, "xor": a ^ b}[k]

    def __repr__(self):
        k = self.node[0]
        if k in ("name", "const"):
            return str(self.node[1])
        if k == "not":
            return f"!{self.node[1]!r}"
        return f"({self.node[1]!r} {dict(xor='^', **{'and': '&', 'or': '|'})[k]} {self.node[2]!r})"


def parse(text):
    """The expression tree of a Liberty boolean expression; ExprError when it does not
    parse (an empty expression, an unbalanced parenthesis, an operator without an
    operand, an unknown character)."""
    toks = _tokens(text or "")
    if not toks:
        raise ExprError("empty expression")
    pos = [0]

    def peek():
        return toks[pos[0]] if pos[0] < len(toks) else (None, None)

    def take():
        t = peek()
        pos[0] += 1
        return t

    def primary():
        kind, v = take()
        if kind == "name":
            e = Expr("name", v)
        elif kind == "const":
            e = Expr("const", v)
        elif (kind, v) == ("op", "!"):
            e = Expr("not", primary())
        elif (kind, v) == ("op", "("):
            e = or_()
            if take() != ("op", ")"):
                raise ExprError("a '(' without its ')'")
        else:
            raise ExprError(f"an operand expected, found {v!r}" if kind else "an operand expected at the end")
        while peek() == ("op", "'"):
            take()
            e = Expr("not", e)
        return e

    def xor_():
        e = primary()
        while peek() == ("op", "^"):
            take()
            e = Expr("xor", e, primary())
        return e

    def starts_operand():
        kind, v = peek()
        return kind in ("name", "const") or (kind, v) in (("op", "!"), ("op", "("))

    def and_():
        e = xor_()
        while True:
            if peek() in (("op", "&"), ("op", "*")):
                take()
            elif not starts_operand():       # two operands side by side: and
                return e
            e = Expr("and", e, xor_())

    def or_():
        e = and_()
        while peek() in (("op", "|"), ("op", "+")):
            take()
            e = Expr("or", e, and_())
        return e
    e = or_()
    if pos[0] != len(toks):
        raise ExprError(f"unexpected {toks[pos[0]][1]!r}")
    return e


def vectors(pins):
    """Every assignment of 0/1 to pins (sorted), as {pin: level} dicts."""
    pins = sorted(pins)
    return [dict(zip(pins, lv)) for lv in itertools.product((0, 1), repeat=len(pins))]


def sense(expr, pin, pins=None):
    """The unateness of expr in pin over every vector of `pins` (default: the expression's
    own): 'positive_unate', 'negative_unate', 'non_unate' (the output moves both ways),
    or None (it does not depend on pin)."""
    others = sorted(set(pins or expr.pins()) - {pin})
    up = down = False
    for v in vectors(others):
        a, b = expr.value(dict(v, **{pin: 0})), expr.value(dict(v, **{pin: 1}))
        up |= b > a
        down |= b < a
    if up and down:
        return "non_unate"
    return "positive_unate" if up else ("negative_unate" if down else None)
