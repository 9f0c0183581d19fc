"""Switch-level logic of a cell"""

import re
from itertools import combinations, product

from .errors import ObolError
from .model import Cell
from .stages import conducts, find_stages

# the rails seen as gate values
CONSTANTS = {"VGND": 0, "VNB": 0, "VPB": 1, "VPWR": 1}


def evaluate(cell: Cell, vector: dict[str, int]) -> dict[str, int]:
    """Value of every stage output net for one input vector."""
    _check_vector(cell, vector)
    values = dict(CONSTANTS)
    values.update(vector)
    result: dict[str, int] = {}

    # evaluate stages in topological order
    for stage in find_stages(cell):
        down = conducts(stage.pulldown, values)
        up = conducts(stage.pullup, values)
        if down == up:
            state = "both networks conduct" if down else "neither network conducts"
            raise ObolError(f"cell {cell.name}: stage {stage.output} is not driven to a rail at {_vector_text(vector)}: {state}")
        values[stage.output] = 1 if up else 0
        result[stage.output] = values[stage.output]
    return result


def vectors(inputs: tuple[str, ...]) -> list[dict[str, int]]:
    """Every input vector in binary order, the first input as the top bit."""
    return [dict(zip(inputs, bits)) for bits in product((0, 1), repeat=len(inputs))]


def truth_table(cell: Cell, output: str) -> tuple[int, ...]:
    """Output values over every input vector in binary order."""
    if output not in cell.outputs:
        raise ObolError(f"cell {cell.name}: {output} is not an output")
    return tuple(evaluate(cell, vector)[output] for vector in vectors(cell.inputs))


def function(cell: Cell) -> dict[str, str]:
    """Liberty expression of every output."""
    return {output: expression(cell.inputs, truth_table(cell, output)) for output in cell.outputs}


def expression(inputs: tuple[str, ...], table: tuple[int, ...]) -> str:
    """Shortest readable Liberty expression of a truth table."""
    size = len(inputs)
    if len(table) != 2 ** size or any(value not in (0, 1) for value in table):
        raise ObolError(f"truth table of {len(table)} entries does not fit inputs {', '.join(inputs)}")
    ones = [index for index, value in enumerate(table) if value]
    zeros = [index for index, value in enumerate(table) if not value]
    if not zeros:
        return "1"
    if not ones:
        return "0"

    # pick the shorter form
    direct = _sum_text(_cover(ones, size), inputs)
    inverse = _sum_text(_cover(zeros, size), inputs)
    inverse = "!" + inverse if re.fullmatch(r"\w+", inverse) else "!(" + inverse + ")"
    if _reading_cost(inverse) < _reading_cost(direct):
        return inverse
    return direct


def table_of(text: str, inputs: tuple[str, ...]) -> tuple[int, ...]:
    """Truth table of a Liberty expression over the inputs, in binary order."""
    tokens = re.findall(r"[A-Za-z_][A-Za-z0-9_]*|[01]|[!&|^()]|\S", text)
    tree = _Parser(text, tokens, inputs).parse()
    return tuple(_value(tree, vector) for vector in vectors(inputs))


class _Parser:
    """Liberty operators with ! above & above ^ above |."""

    def __init__(self, text: str, tokens: list[str], inputs: tuple[str, ...]):
        self.text = text
        self.tokens = tokens
        self.inputs = inputs
        self.position = 0

    def parse(self):
        tree = self._binary(0)
        if self.position != len(self.tokens):
            raise ObolError(f"expression {self.text!r}: unexpected {self.tokens[self.position]!r}")
        return tree

    def _peek(self) -> str | None:
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def _binary(self, level: int):
        operators = ("|", "^", "&")
        if level == len(operators):
            return self._unary()
        tree = self._binary(level + 1)
        while self._peek() == operators[level]:
            self.position += 1
            tree = (operators[level], tree, self._binary(level + 1))
        return tree

    def _unary(self):
        token = self._peek()
        if token is None:
            raise ObolError(f"expression {self.text!r} ends too early")
        self.position += 1
        if token == "!":
            return ("!", self._unary())
        if token == "(":
            tree = self._binary(0)
            if self._peek() != ")":
                raise ObolError(f"expression {self.text!r}: missing )")
            self.position += 1
            return tree
        if token in ("0", "1"):
            return int(token)
        if token in self.inputs:
            return token
        raise ObolError(f"expression {self.text!r}: {token!r} is no input")


def _value(tree, vector: dict[str, int]) -> int:
    if isinstance(tree, int):
        return tree
    if isinstance(tree, str):
        return vector[tree]
    if tree[0] == "!":
        return 1 - _value(tree[1], vector)
    first, second = _value(tree[1], vector), _value(tree[2], vector)
    if tree[0] == "&":
        return first & second
    if tree[0] == "|":
        return first | second
    return first ^ second


def _check_vector(cell: Cell, vector: dict[str, int]) -> None:
    missing = [pin for pin in cell.inputs if pin not in vector]
    extra = [pin for pin in vector if pin not in cell.inputs]
    if missing or extra:
        raise ObolError(f"cell {cell.name}: input vector {vector} misses {missing} or names non-inputs {extra}")
    for pin, value in vector.items():
        if value not in (0, 1):
            raise ObolError(f"cell {cell.name}: input {pin} has value {value}, not 0 or 1")


def _vector_text(vector: dict[str, int]) -> str:
    return " ".join(f"{pin}={value}" for pin, value in vector.items())


# a cube is a pair (care mask, value bits) over the inputs, top bit first
def _cover(minterms: list[int], size: int) -> list[tuple[int, int]]:
    full = (1 << size) - 1
    cubes = {(full, term) for term in minterms}
    primes: set[tuple[int, int]] = set()

    # combine adjacent cubes
    while cubes:
        used: set[tuple[int, int]] = set()
        larger: set[tuple[int, int]] = set()
        for (first_mask, first_bits), (second_mask, second_bits) in combinations(sorted(cubes), 2):
            difference = first_bits ^ second_bits
            if first_mask == second_mask and difference and difference & (difference - 1) == 0:
                larger.add((first_mask & ~difference, first_bits & ~difference))
                used.update({(first_mask, first_bits), (second_mask, second_bits)})
        primes |= cubes - used
        cubes = larger

    # find the smallest cover
    ordered = sorted(primes, key=lambda cube: (-_width(cube, size), cube))
    best = None
    for count in range(1, len(ordered) + 1):
        for chosen in combinations(ordered, count):
            if all(any(term & mask == bits for mask, bits in chosen) for term in minterms):
                if best is None or _cost(list(chosen)) < _cost(best):
                    best = list(chosen)
        if best is not None:
            return best
    raise ObolError("no cover found for a truth table")


def _width(cube: tuple[int, int], size: int) -> int:
    return size - bin(cube[0]).count("1")


def _cost(cover: list[tuple[int, int]]) -> tuple[int, int]:
    return (len(cover), sum(bin(mask).count("1") for mask, _ in cover))


def _reading_cost(text: str) -> tuple[int, int, int]:
    literals = len(re.findall(r"\w+", text))
    return (literals, text.count("!"), text.count("|"))


def _sum_text(cover: list[tuple[int, int]], inputs: tuple[str, ...]) -> str:
    size = len(inputs)
    terms = []
    for mask, bits in cover:
        literals = []
        for position, pin in enumerate(inputs):
            bit = 1 << (size - 1 - position)
            if mask & bit:
                literals.append((position, 0 if bits & bit else 1, pin if bits & bit else "!" + pin))
        terms.append(literals)

    # order terms by input
    terms.sort(key=lambda literals: [literal[:2] for literal in literals])
    texts = ["&".join(literal[2] for literal in literals) for literals in terms]
    if len(texts) == 1:
        return texts[0]
    return " | ".join(text if len(literals) == 1 else "(" + text + ")" for text, literals in zip(texts, terms))


def unateness(cell: Cell, pin: str, output: str) -> str:
    """positive_unate, negative_unate or non_unate over every side state."""
    if pin not in cell.inputs:
        raise ObolError(f"cell {cell.name}: {pin} is not an input")
    table = truth_table(cell, output)
    bit = 1 << (len(cell.inputs) - 1 - cell.inputs.index(pin))
    rises = falls = False
    for index, value in enumerate(table):
        if index & bit:
            continue
        high = table[index | bit]
        rises |= high > value
        falls |= high < value
    if not rises and not falls:
        raise ObolError(f"cell {cell.name}: {pin} never changes {output}")
    if rises and falls:
        return "non_unate"
    return "negative_unate" if falls else "positive_unate"
