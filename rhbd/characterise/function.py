# ----------------------------------------------------------------------------
# function.py  Boolean cell functions, unateness and side states
# ----------------------------------------------------------------------------
import itertools
import re
from dataclasses import dataclass

from rhbd import RhbdError

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|([!&|^()]))")
NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
SENSES = {(True, False): "positive_unate", (False, True): "negative_unate", (True, True): "non_unate"}


@dataclass(frozen=True)
class Arc:
    input: str
    output: str
    sense: str
    side_states: tuple
    rising: tuple

    def input_edge(self, state_index, output_rises):
        """True where the input rises for the given output edge under one side state."""
        return self.rising[state_index] == output_rises


# ----------------------------------------------------------------------------
# Parser
# ----------------------------------------------------------------------------

class _Parser:
    def __init__(self, text, where):
        self.text, self.where = text, where
        self.tokens = self._tokenise(text)
        self.at = 0

    def _fail(self, why):
        raise RhbdError(f"{self.where}: cannot read function '{self.text}' ({why})")

    def _tokenise(self, text):
        tokens, position = [], 0
        while position < len(text):
            if not text[position:].strip():
                break
            match = TOKEN.match(text, position)
            if not match:
                self._fail(f"unexpected '{text[position:].strip()[0]}'")
            name, constant, symbol = match.groups()
            tokens.append(("pin", name) if name else ("const", int(constant)) if constant else (symbol, symbol))
            position = match.end()
        return tokens

    def _peek(self):
        return self.tokens[self.at][0] if self.at < len(self.tokens) else None

    def _take(self):
        token = self.tokens[self.at]
        self.at += 1
        return token

    def parse(self):
        if not self.tokens:
            self._fail("empty expression")
        tree = self._binary()
        if self.at != len(self.tokens):
            self._fail(f"unexpected '{self.tokens[self.at][1]}'")
        return tree

    def _binary(self):
        operands, operators = [self._unary()], []
        while self._peek() in ("&", "|", "^"):
            operators.append(self._take()[0])
            operands.append(self._unary())
        if not operators:
            return operands[0]

        # Liberty binds ^ tighter than &, C and Verilog the other way round,
        # so a mix without parentheses is refused rather than guessed.
        if "^" in operators and set(operators) != {"^"}:
            self._fail("^ mixed with & or | needs parentheses")
        if set(operators) == {"^"}:
            return ("xor", tuple(operands))

        terms, current = [], [operands[0]]
        for operator, operand in zip(operators, operands[1:]):
            if operator == "&":
                current.append(operand)
            else:
                terms.append(current)
                current = [operand]
        terms.append(current)
        products = [term[0] if len(term) == 1 else ("and", tuple(term)) for term in terms]
        return products[0] if len(products) == 1 else ("or", tuple(products))

    def _unary(self):
        kind = self._peek()
        if kind is None:
            self._fail("expression ends early")
        if kind == "!":
            self._take()
            return ("not", self._unary())
        if kind == "(":
            self._take()
            inner = self._binary()
            if self._peek() != ")":
                self._fail("missing ')'")
            self._take()
            return inner
        if kind in ("pin", "const"):
            return self._take()
        self._fail(f"unexpected '{self.tokens[self.at][1]}'")


# ----------------------------------------------------------------------------
# Expression trees
# ----------------------------------------------------------------------------

def evaluate(tree, levels):
    kind = tree[0]
    if kind == "const":
        return tree[1]
    if kind == "pin":
        return levels[tree[1]]
    if kind == "not":
        return 1 - evaluate(tree[1], levels)
    values = [evaluate(operand, levels) for operand in tree[1]]
    if kind == "and":
        return int(all(values))
    if kind == "or":
        return int(any(values))
    return sum(values) % 2


def pins_of(tree):
    if tree[0] == "pin":
        return [tree[1]]
    if tree[0] == "const":
        return []
    operands = [tree[1]] if tree[0] == "not" else tree[1]
    return list(dict.fromkeys(pin for operand in operands for pin in pins_of(operand)))


def liberty(tree):
    """The expression in Liberty syntax, with every mixed operator in parentheses."""
    kind = tree[0]
    if kind == "const":
        return str(tree[1])
    if kind == "pin":
        return tree[1]
    if kind == "not":
        inner = liberty(tree[1])
        return f"!{inner}" if tree[1][0] in ("pin", "const", "not") else f"!({inner})"
    symbol = {"and": "&", "or": "|", "xor": "^"}[kind]
    parts = [liberty(operand) if operand[0] in ("pin", "const", "not", kind) else f"({liberty(operand)})"
             for operand in tree[1]]
    return symbol.join(parts)


# ----------------------------------------------------------------------------
# Cell functions
# ----------------------------------------------------------------------------

@dataclass
class Function:
    text: str
    outputs: dict
    inputs: list

    def output_function(self, output):
        return liberty(self.outputs[output])

    def value(self, output, levels):
        return evaluate(self.outputs[output], levels)

    def arcs(self):
        found = []
        for output, tree in self.outputs.items():
            support = [pin for pin in self.inputs if pin in pins_of(tree)]
            for pin in support:
                others = [other for other in support if other != pin]
                states, rising = [], []
                for levels in itertools.product((0, 1), repeat=len(others)):
                    side = dict(zip(others, levels))
                    low, high = evaluate(tree, {**side, pin: 0}), evaluate(tree, {**side, pin: 1})
                    if low != high:
                        states.append(side)
                        rising.append(high > low)
                if states:
                    sense = SENSES[(any(rising), not all(rising))]
                    found.append(Arc(pin, output, sense, tuple(states), tuple(rising)))
        return found


def parse(text, where="function", order=None):
    """A cell function such as 'Y = !(A & B)'; several outputs are separated by ';'."""
    if not isinstance(text, str) or not text.strip():
        raise RhbdError(f"{where}: the cell has no function")
    outputs = {}
    for statement in text.split(";"):
        if not statement.strip():
            continue
        if statement.count("=") != 1:
            raise RhbdError(f"{where}: cannot read function '{statement.strip()}' (one 'OUTPUT = expression' each)")
        name, expression = (part.strip() for part in statement.split("="))
        if not NAME.match(name):
            raise RhbdError(f"{where}: '{name}' is no pin name in function '{statement.strip()}'")
        if name in outputs:
            raise RhbdError(f"{where}: output {name} is given twice")
        outputs[name] = _Parser(expression, where).parse()

    named = list(dict.fromkeys(pin for tree in outputs.values() for pin in pins_of(tree)))
    looped = [pin for pin in named if pin in outputs]
    if looped:
        raise RhbdError(f"{where}: output {looped[0]} is also an input of the function")
    if order is not None:
        named = [pin for pin in order if pin in named] + [pin for pin in named if pin not in order]
    function = Function(text, outputs, named)

    driving = {arc.input for arc in function.arcs()}
    idle = [pin for pin in named if pin not in driving]
    if idle:
        raise RhbdError(f"{where}: input {idle[0]} never changes an output of '{text}'")
    return function


def when(state):
    """A Liberty condition for a set of input levels, such as '!A&B'."""
    return "&".join(pin if level else f"!{pin}" for pin, level in state.items())
