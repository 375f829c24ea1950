import dataclasses
import itertools
import re

SENSES = ("positive_unate", "negative_unate", "non_unate")

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*(?:\[[0-9]+\])?)|([01])|([!~'&*|+^()]))")


class FunctionError(ValueError):
    pass


# PARSING
def _tokens(text):
    tokens = []
    position = 0
    while position < len(text):
        if text[position:].isspace():
            break
        match = TOKEN.match(text, position)
        if not match:
            raise FunctionError(f"function {text!r}: unknown character {text[position:].lstrip()[0]!r}")
        name, constant, operator = match.groups()
        if name:
            tokens.append(("name", name))
        elif constant:
            tokens.append(("constant", int(constant)))
        else:
            tokens.append((operator, operator))
        position = match.end()
    return tokens


class _Parser:
    """Recursive descent in Liberty's precedence: not, then xor, then and, then or."""

    STARTS = ("name", "constant", "(", "!", "~")

    def __init__(self, text):
        self.text = text
        self.tokens = _tokens(text)
        self.position = 0

    def peek(self):
        return self.tokens[self.position][0] if self.position < len(self.tokens) else None

    def take(self):
        token = self.tokens[self.position]
        self.position += 1
        return token

    def fail(self, what):
        found = f"{self.tokens[self.position][1]!r}" if self.position < len(self.tokens) else "the end"
        raise FunctionError(f"function {self.text!r}: expected {what} but found {found}")

    def parse(self):
        if not self.tokens:
            raise FunctionError(f"function {self.text!r} is empty")
        tree = self.disjunction()
        if self.peek() is not None:
            self.fail("an operator")
        return tree

    def disjunction(self):
        terms = [self.conjunction()]
        while self.peek() in ("|", "+"):
            self.take()
            terms.append(self.conjunction())
        return terms[0] if len(terms) == 1 else ("or", *terms)

    def conjunction(self):
        factors = [self.exclusive()]
        while self.peek() in ("&", "*") or self.peek() in self.STARTS:
            if self.peek() in ("&", "*"):
                self.take()
            factors.append(self.exclusive())
        return factors[0] if len(factors) == 1 else ("and", *factors)

    def exclusive(self):
        operands = [self.inversion()]
        while self.peek() == "^":
            self.take()
            operands.append(self.inversion())
        return operands[0] if len(operands) == 1 else ("xor", *operands)

    def inversion(self):
        if self.peek() in ("!", "~"):
            self.take()
            return ("not", self.inversion())
        tree = self.primary()
        while self.peek() == "'":
            self.take()
            tree = ("not", tree)
        return tree

    def primary(self):
        kind = self.peek()
        if kind == "name":
            return ("name", self.take()[1])
        if kind == "constant":
            return ("constant", self.take()[1])
        if kind == "(":
            self.take()
            tree = self.disjunction()
            if self.peek() != ")":
                self.fail("')'")
            self.take()
            return tree
        self.fail("a name, a constant or '('")


def _names(tree):
    if tree[0] == "name":
        return {tree[1]}
    if tree[0] == "constant":
        return set()
    return set().union(*(_names(branch) for branch in tree[1:]))


def _evaluate(tree, values):
    kind = tree[0]
    if kind == "name":
        return values[tree[1]]
    if kind == "constant":
        return bool(tree[1])
    if kind == "not":
        return not _evaluate(tree[1], values)
    branches = [_evaluate(branch, values) for branch in tree[1:]]
    if kind == "and":
        return all(branches)
    if kind == "or":
        return any(branches)
    return sum(branches) % 2 == 1


@dataclasses.dataclass(frozen=True)
class Function:
    text: str
    inputs: tuple
    tree: tuple = dataclasses.field(repr=False, compare=False)

    def value(self, values):
        levels = {}
        for name in self.inputs:
            if name not in values:
                raise FunctionError(f"function {self.text!r}: no value for {name}")
            level = values[name]
            if level not in (0, 1):
                raise FunctionError(f"function {self.text!r}: {name} is {level!r}, not 0 or 1")
            levels[name] = bool(level)
        return _evaluate(self.tree, levels)


def parse(text):
    if not isinstance(text, str):
        raise FunctionError(f"function {text!r} is not text")
    tree = _Parser(text).parse()
    return Function(text, tuple(sorted(_names(tree))), tree)


def _function(function):
    return function if isinstance(function, Function) else parse(function)


def output_value(function, values):
    """The output level, 0 or 1, for an assignment of every input."""
    return int(_function(function).value(values))


# SENSE
@dataclasses.dataclass(frozen=True)
class SideState:
    values: tuple
    sense: str

    def when(self):
        return "&".join(name if level else f"!{name}" for name, level in self.values)

    def sdf_cond(self):
        return " && ".join(f"{name} == 1'b{level}" for name, level in self.values)


def _toggles(function, pin, others):
    for levels in itertools.product((0, 1), repeat=len(others)):
        values = dict(zip(others, levels))
        low = function.value({**values, pin: 0})
        high = function.value({**values, pin: 1})
        if low != high:
            yield tuple(zip(others, levels)), "positive_unate" if high else "negative_unate"


def sense(function, pin):
    function = _function(function)
    if pin not in function.inputs:
        raise FunctionError(f"function {function.text!r} does not name {pin}")
    senses = {toggle for _, toggle in _toggles(function, pin, [name for name in function.inputs if name != pin])}
    if not senses:
        raise FunctionError(f"function {function.text!r} never depends on {pin}")
    return senses.pop() if len(senses) == 1 else "non_unate"


def side_states(function, pin, inputs):
    """The states of the other inputs in which the output toggles with pin.

    A pin that the function does not name gives no states.
    """
    function = _function(function)
    inputs = list(inputs)
    if pin not in inputs:
        raise FunctionError(f"{pin} is not among the inputs {' '.join(inputs)}")
    unknown = [name for name in function.inputs if name not in inputs]
    if unknown:
        raise FunctionError(f"function {function.text!r} names {' '.join(unknown)}, not among the inputs {' '.join(inputs)}")
    others = [name for name in inputs if name != pin]
    return [SideState(values, toggle) for values, toggle in _toggles(function, pin, others)]
