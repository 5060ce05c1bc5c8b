# ============================================================================
# function.py    Liberty function expressions
# ============================================================================

import re

from tidy_margins.characterise.liberty.model import LibertyError

# ----------------------------------------------------------------------------
# Function expressions
# ----------------------------------------------------------------------------

FUNCTION_TOKEN = re.compile(r"""\s*(?:
    (?P<name>[A-Za-z_][A-Za-z0-9_\[\]]*)
  | (?P<const>[01](?![A-Za-z0-9_]))
  | (?P<op>[!'&*|+^()])
)""", re.VERBOSE)


def parse_function(text):
    """Liberty function as a tree: ('const', 0|1), ('pin', name), ('not', x), ('and'|'or'|'xor', [x, ...])."""
    items, position = [], 0
    text = text.strip()
    while position < len(text):
        match = FUNCTION_TOKEN.match(text, position)
        if not match or match.end() == position:
            raise LibertyError(f"function {text!r}: can't read {text[position:]!r}")
        kind = match.lastgroup
        items.append((kind, match[kind]))
        position = match.end()
        while position < len(text) and text[position].isspace():
            position += 1
    if not items:
        raise LibertyError("empty function")
    stream = _FunctionParser(items, text)
    tree = stream.disjunction()
    if stream.position != len(items):
        raise LibertyError(f"function {text!r}: unexpected {items[stream.position][1]!r}")
    return tree


class _FunctionParser:
    def __init__(self, items, text):
        self.items, self.text, self.position = items, text, 0

    def peek(self):
        return self.items[self.position] if self.position < len(self.items) else (None, None)

    def fail(self):
        found = self.peek()[1]
        raise LibertyError(f"function {self.text!r}: unexpected {found if found else 'end'!r}")

    def chain(self, kind, operators, lower):
        terms = [lower()]
        while True:
            token = self.peek()
            if token[0] == "op" and token[1] in operators:
                self.position += 1
                terms.append(lower())
            elif kind == "and" and (token[0] in ("name", "const") or token == ("op", "(") or token == ("op", "!")):
                terms.append(lower())
            else:
                break
        flat = []
        for term in terms:
            flat += term[1] if term[0] == kind else [term]
        return flat[0] if len(flat) == 1 else (kind, flat)

    def disjunction(self):
        return self.chain("or", "|+", self.conjunction)

    def conjunction(self):
        return self.chain("and", "&*", self.exclusive)

    def exclusive(self):
        return self.chain("xor", "^", self.unary)

    def unary(self):
        token = self.peek()
        if token == ("op", "!"):
            self.position += 1
            return ("not", self.unary())
        node = self.primary()
        while self.peek() == ("op", "'"):
            self.position += 1
            node = ("not", node)
        return node

    def primary(self):
        kind, value = self.peek()
        if kind == "name":
            self.position += 1
            return ("pin", value)
        if kind == "const":
            self.position += 1
            return ("const", int(value))
        if (kind, value) == ("op", "("):
            self.position += 1
            node = self.disjunction()
            if self.peek() != ("op", ")"):
                self.fail()
            self.position += 1
            return node
        self.fail()


def function_pins(tree):
    if tree[0] == "pin":
        return {tree[1]}
    if tree[0] == "const":
        return set()
    if tree[0] == "not":
        return function_pins(tree[1])
    return set().union(*(function_pins(term) for term in tree[1]))


def evaluate(tree, levels):
    """Value 0 or 1 of a function tree with every pin at its level in levels."""
    kind = tree[0]
    if kind == "const":
        return tree[1]
    if kind == "pin":
        if tree[1] not in levels:
            raise LibertyError(f"function needs a level for pin {tree[1]}")
        return levels[tree[1]]
    if kind == "not":
        return 1 - evaluate(tree[1], levels)
    values = [evaluate(term, levels) for term in tree[1]]
    if kind == "and":
        return int(all(values))
    if kind == "or":
        return int(any(values))
    return sum(values) % 2
