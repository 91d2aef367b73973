import re
from itertools import product

TOKEN = re.compile(r"\s*(?:([A-Za-z_]\w*(?:\[\d+\])?)|(\d\w*)|(.))")
BINARY = {"^": "xor", "&": "and", "*": "and", "|": "or", "+": "or"}


class BooleanError(Exception):
    pass


def _tokens(body):
    tokens = []
    for match in TOKEN.finditer(body):
        name, number, char = match.groups()
        if name:
            tokens.append(("name", name, match.start(1)))
        elif number:
            if number not in ("0", "1"):
                raise BooleanError(f"Boolean expression {body!r}: bad constant {number!r} at position {match.start(2)}")
            tokens.append(("const", int(number), match.start(2)))
        elif char:
            if char not in "!'()" and char not in BINARY:
                raise BooleanError(f"Boolean expression {body!r}: unexpected {char!r} at position {match.start(3)}")
            tokens.append((char, char, match.start(3)))
    tokens.append(("end", None, len(body)))
    return tokens


def parse(text):
    if not isinstance(text, str):
        raise BooleanError(f"Boolean expression {text!r} is not text")
    body = text.strip().strip('"').strip()
    tokens = _tokens(body)
    at = 0

    def fail(what):
        kind, value, position = tokens[at]
        found = "end of text" if kind == "end" else repr(value)
        raise BooleanError(f"Boolean expression {body!r}: expected {what}, found {found} at position {position}")

    def binary(operand, kinds):
        nonlocal at
        left = operand()
        while True:
            kind = tokens[at][0]
            if kind in kinds:
                at += 1
            elif not ("&" in kinds and kind in ("name", "const", "(", "!")):
                return left
            left = (BINARY.get(kind, "and"), left, operand())

    def unary():
        nonlocal at
        if tokens[at][0] == "!":
            at += 1
            return ("not", unary())
        kind, value, _ = tokens[at]
        if kind == "name":
            at += 1
            node = ("var", value)
        elif kind == "const":
            at += 1
            node = ("const", value)
        elif kind == "(":
            at += 1
            node = disjunction()
            if tokens[at][0] != ")":
                fail("')'")
            at += 1
        else:
            fail("a pin, constant, '!' or '('")
        while tokens[at][0] == "'":
            at += 1
            node = ("not", node)
        return node

    def xor():
        return binary(unary, ("^",))

    def conjunction():
        return binary(xor, ("&", "*"))

    def disjunction():
        return binary(conjunction, ("|", "+"))

    expression = disjunction()
    if tokens[at][0] != "end":
        fail("an operator or end of text")
    return expression


def _parsed(expression):
    return parse(expression) if isinstance(expression, str) else expression


def variables(expression):
    names = set()

    def walk(node):
        if node[0] == "var":
            names.add(node[1])
        for child in node[1:]:
            if isinstance(child, tuple):
                walk(child)

    walk(_parsed(expression))
    return tuple(sorted(names))


def evaluate(expression, assignment):
    node = _parsed(expression)
    op = node[0]
    if op == "var":
        if node[1] not in assignment:
            raise BooleanError(f"pin {node[1]!r} has no value")
        return 1 if assignment[node[1]] else 0
    if op == "const":
        return node[1]
    values = [evaluate(child, assignment) for child in node[1:]]
    if op == "not":
        return 1 - values[0]
    if op == "xor":
        return values[0] ^ values[1]
    if op == "and":
        return values[0] & values[1]
    return values[0] | values[1]


def truth_table(expression, pins):
    """Values over all assignments of pins, the first pin the most significant bit."""
    node = _parsed(expression)
    pins = tuple(pins)
    missing = sorted(set(variables(node)) - set(pins))
    if missing:
        raise BooleanError(f"expression names pins {missing} not among {list(pins)}")
    return tuple(evaluate(node, dict(zip(pins, bits))) for bits in product((0, 1), repeat=len(pins)))


def equivalent(a, b, pins=None):
    a, b = _parsed(a), _parsed(b)
    if pins is None:
        pins = sorted(set(variables(a)) | set(variables(b)))
    return truth_table(a, pins) == truth_table(b, pins)
