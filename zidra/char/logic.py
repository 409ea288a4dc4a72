import itertools
import re
from dataclasses import dataclass

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|([!*&+|^()']))")
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


class LogicError(Exception):
    pass


def tokens(function: str) -> list[str]:
    found, position = [], 0
    text = function.rstrip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise LogicError(f"function '{function}' has an unknown character at {position}")
        found.append(match.group(match.lastindex))
        position = match.end()
    return found


def parse(function: str, inputs) -> tuple:
    """Tree of a Liberty function: ! and ' bind closest, then ^, then * & or a space, then + |."""
    stream = tokens(function)
    position = 0

    def peek():
        return stream[position] if position < len(stream) else None

    def take():
        nonlocal position
        token = peek()
        if token is None:
            raise LogicError(f"function '{function}' ends early")
        position += 1
        return token

    def primary():
        token = take()
        if token == "!":
            return ("not", primary())
        if token == "(":
            node = disjunction()
            if take() != ")":
                raise LogicError(f"function '{function}' has an unclosed parenthesis")
        elif token in ("0", "1"):
            node = ("const", int(token))
        elif NAME.fullmatch(token):
            if token not in inputs:
                raise LogicError(f"function '{function}' reads {token}, which is not an input")
            node = ("pin", token)
        else:
            raise LogicError(f"function '{function}' has '{token}' where an operand belongs")
        while peek() == "'":
            take()
            node = ("not", node)
        return node

    def exclusive():
        node = primary()
        while peek() == "^":
            take()
            node = ("xor", node, primary())
        return node

    def conjunction():
        node = exclusive()
        while peek() is not None and peek() not in ("+", "|", ")"):
            if peek() in ("*", "&"):
                take()
            node = ("and", node, exclusive())
        return node

    def disjunction():
        node = conjunction()
        while peek() in ("+", "|"):
            take()
            node = ("or", node, conjunction())
        return node

    tree = disjunction()
    if position != len(stream):
        raise LogicError(f"function '{function}' has '{stream[position]}' left over")
    return tree


def value(tree: tuple, values: dict[str, int]) -> int:
    kind = tree[0]
    if kind == "const":
        return tree[1]
    if kind == "pin":
        return values[tree[1]]
    if kind == "not":
        return 1 - value(tree[1], values)
    left, right = value(tree[1], values), value(tree[2], values)
    return {"and": left & right, "or": left | right, "xor": left ^ right}[kind]


def evaluate(function: str, values: dict[str, int]) -> int:
    return value(parse(function, values), values)


def verilog(tree: tuple) -> str:
    """Verilog text with every binary operation in parentheses, since Verilog ranks & above ^."""
    kind = tree[0]
    if kind == "const":
        return f"1'b{tree[1]}"
    if kind == "pin":
        return tree[1]
    if kind == "not":
        return f"~{verilog(tree[1])}"
    operator = {"and": "&", "or": "|", "xor": "^"}[kind]
    return f"({verilog(tree[1])} {operator} {verilog(tree[2])})"


@dataclass(frozen=True)
class Arc:
    pin: str
    output: str
    side: tuple[tuple[str, int], ...]
    sense: str

    def when(self) -> str:
        return "*".join(name if level else f"!{name}" for name, level in self.side)


def arcs(function: dict[str, str], inputs: list[str]) -> dict[tuple[str, str], list[Arc]]:
    """Each input to output pair with every side state in which the input toggles the output."""
    found = {}
    for output, text in function.items():
        for pin in inputs:
            others = [name for name in inputs if name != pin]
            states = []
            for levels in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, levels))
                low = evaluate(text, {**side, pin: 0})
                high = evaluate(text, {**side, pin: 1})
                if low != high:
                    sense = "positive_unate" if high else "negative_unate"
                    states.append(Arc(pin, output, tuple(sorted(side.items())), sense))
            if states:
                found[(pin, output)] = states
    return found


def timing_sense(states: list[Arc]) -> str:
    senses = {arc.sense for arc in states}
    if not senses:
        raise LogicError("an arc with no side state has no sense")
    return senses.pop() if len(senses) == 1 else "non_unate"


def input_states(inputs: list[str]) -> list[dict[str, int]]:
    return [dict(zip(inputs, levels)) for levels in itertools.product((0, 1), repeat=len(inputs))]
