import itertools
from dataclasses import dataclass, replace

from hitox.template import snap

OUTPUT, POWER, GROUND = "Y", "VDD", "VSS"
AND_SIGNS = "*·&"
OR_SIGNS = "+|"
INVERSION_SIGNS = "!~'¬/"


class ExpressionError(ValueError):
    pass


@dataclass(frozen=True)
class Literal:
    name: str


@dataclass(frozen=True)
class And:
    parts: tuple


@dataclass(frozen=True)
class Or:
    parts: tuple


# parser

def parse(text):
    """Expression tree of F for Y = !F, with AND binding tighter than OR."""
    if text is None or not text.strip():
        raise ExpressionError("empty expression")
    tokens = []
    depth = 0
    for position, char in enumerate(text):
        if char.isspace():
            continue
        if char in INVERSION_SIGNS:
            raise ExpressionError(f"inverted literal at position {position + 1} ({char!r}); give the true input only")
        if char == "(":
            depth += 1
        elif char == ")":
            depth -= 1
            if depth < 0:
                raise ExpressionError(f"unbalanced parentheses: ')' at position {position + 1} has no '('")
        elif not (char.isascii() and char.isalpha()) and char not in AND_SIGNS + OR_SIGNS:
            raise ExpressionError(f"unknown character {char!r} at position {position + 1}")
        tokens.append((position + 1, char))
    if depth:
        raise ExpressionError(f"unbalanced parentheses: {depth} '(' not closed")
    tree, rest = _sum(tokens)
    if rest:
        position, char = rest[0]
        raise ExpressionError(f"unexpected {char!r} at position {position}")
    return tree


def _sum(tokens):
    terms = []
    term, tokens = _product(tokens)
    terms.append(term)
    while tokens and tokens[0][1] in OR_SIGNS:
        term, tokens = _product(tokens[1:])
        terms.append(term)
    return (terms[0] if len(terms) == 1 else Or(tuple(terms))), tokens


def _product(tokens):
    factors = []
    factor, tokens = _factor(tokens)
    factors.append(factor)
    while tokens and (tokens[0][1] in AND_SIGNS or tokens[0][1] == "(" or tokens[0][1].isalpha()):
        if tokens[0][1] in AND_SIGNS:
            tokens = tokens[1:]
        factor, tokens = _factor(tokens)
        factors.append(factor)
    return (factors[0] if len(factors) == 1 else And(tuple(factors))), tokens


def _factor(tokens):
    if not tokens:
        raise ExpressionError("expression ends where an input or '(' is expected")
    position, char = tokens[0]
    if char == "(":
        inner, rest = _sum(tokens[1:])
        if not rest or rest[0][1] != ")":
            raise ExpressionError(f"unbalanced parentheses: '(' at position {position} not closed")
        return inner, rest[1:]
    if char.isalpha():
        if char.upper() == OUTPUT:
            raise ExpressionError(f"input {char!r} at position {position} is the output's name")
        return Literal(char), tokens[1:]
    raise ExpressionError(f"unexpected {char!r} at position {position}")


def dual(tree):
    if isinstance(tree, Literal):
        return tree
    parts = tuple(dual(part) for part in tree.parts)
    return Or(parts) if isinstance(tree, And) else And(parts)


def inputs(tree):
    if isinstance(tree, Literal):
        return [tree.name]
    names = []
    for part in tree.parts:
        names += [name for name in inputs(part) if name not in names]
    return names


def late_inputs(tree):
    """Inputs that the latest-input rule puts next to Y: the first factor of every product."""
    if isinstance(tree, Literal):
        return {tree.name}
    if isinstance(tree, And):
        return late_inputs(tree.parts[0])
    return set().union(*(late_inputs(part) for part in tree.parts))


def longest(tree):
    if isinstance(tree, Literal):
        return 1
    lengths = [longest(part) for part in tree.parts]
    return sum(lengths) if isinstance(tree, And) else max(lengths)


# networks

@dataclass(frozen=True)
class Transistor:
    name: str
    gate: str
    pin: str
    nodes: tuple
    stack: int
    share: float = 1.0
    fingers: int = 1
    width: float = None


class Network:
    """One pull network: transistors, each joining two nets, between the network's top and bottom nets."""

    def __init__(self, kind, transistors):
        self.kind = kind
        self.top, self.bottom = (OUTPUT, GROUND) if kind == "n" else (POWER, OUTPUT)
        self.transistors = list(transistors)
        names = [transistor.name for transistor in self.transistors]
        if len(set(names)) != len(names):
            raise ValueError(f"repeated transistor name in {names}")

    def __iter__(self):
        return iter(self.transistors)

    def __repr__(self):
        return f"Network({self.kind!r}, {self.transistors!r})"


def _build(tree, kind, top, bottom, outside, names, split, counter):
    """Transistors of a network tree (AND in series, OR in parallel) between two nodes."""
    if isinstance(tree, Literal):
        prefix = "MN" if kind == "n" else "MP"
        halves = [f"{tree.name}1", f"{tree.name}2"] if tree.name in split else [tree.name]
        built = []
        for gate in halves:
            name = prefix + gate
            occurrence = names.count(name)
            names.append(name)
            label = name if occurrence == 0 else f"{name}_{occurrence + 1}"
            built.append(Transistor(label, gate, tree.name, (top, bottom), outside + 1, 1 / len(halves)))
        return built
    built = []
    if isinstance(tree, And):
        lengths = [longest(part) for part in tree.parts]
        joints = [top]
        for _ in tree.parts[:-1]:
            counter[0] += 1
            joints.append(f"{kind}{counter[0]}")
        joints.append(bottom)
        for index, part in enumerate(tree.parts):
            extra = outside + sum(lengths) - lengths[index]
            built += _build(part, kind, joints[index], joints[index + 1], extra, names, split, counter)
    else:
        for part in tree.parts:
            built += _build(part, kind, top, bottom, outside, names, split, counter)
    return built


def build(tree, kind, split=()):
    """Network of a network tree: the pull-down (kind n) from F with series chains from Y to VSS,
    or the pull-up (kind p) from the dual of F with series chains from VDD to Y, in written order."""
    top, bottom = (OUTPUT, GROUND) if kind == "n" else (POWER, OUTPUT)
    return Network(kind, _build(tree, kind, top, bottom, 0, [], set(split), [0]))


def _orders(tree):
    """Every network tree reached by permuting its series chains."""
    if isinstance(tree, Literal):
        yield tree
        return
    choices = [list(_orders(part)) for part in tree.parts]
    for combination in itertools.product(*choices):
        orders = itertools.permutations(combination) if isinstance(tree, And) else [combination]
        for parts in orders:
            yield type(tree)(tuple(parts))


def networks(text, mode, split=()):
    """Pull-down and pull-up network pairs of Y = !F that the mode allows, the written order first."""
    if mode not in ("chapter", "free"):
        raise ValueError(f"mode must be chapter or free, not {mode!r}")
    tree = parse(text) if isinstance(text, str) else text
    missing = [name for name in split if name not in inputs(tree)]
    if missing:
        raise ExpressionError(f"split input {' '.join(missing)} is not in the expression")
    if mode == "chapter":
        return [(build(tree, "n", split), build(dual(tree), "p", split))]
    pairs = []
    for down in _unique(_orders(tree)):
        for up in _unique(_orders(dual(tree))):
            pairs.append((build(down, "n", split), build(up, "p", split)))
    return pairs


def _unique(trees):
    seen = []
    for tree in trees:
        if tree not in seen:
            seen.append(tree)
    return seen


# sizing and folding

def size(network, unit, mu, least=None):
    """Wn = k·u and Wp = mu·k·u, with k the longest series path through the device.

    A split half gets its share of that width, but never less than the least legal width.
    """
    least = unit if least is None else least
    scale = unit if network.kind == "n" else mu * unit
    sized = []
    for transistor in network:
        width = max(transistor.stack * scale * transistor.share, least)
        sized.append(replace(transistor, width=snap(width)))
    return Network(network.kind, sized)


def fold(network, fingers):
    """Fold every transistor into a number of fingers, given as one count or by gate."""
    folded = []
    for transistor in network:
        count = fingers.get(transistor.gate, 1) if isinstance(fingers, dict) else fingers
        if not isinstance(count, int) or count < 1:
            raise ValueError(f"{transistor.name}: finger count must be a whole number of at least 1, not {count!r}")
        folded.append(replace(transistor, fingers=count))
    return Network(network.kind, folded)


def finger_widths(network):
    return {transistor.name: snap(transistor.width / transistor.fingers) for transistor in network}


def rename(network, nets, names=None):
    """The network of one stage of a cell: its nets renamed by nets (old name to new), and its
    transistors by names, which defaults to the prefix MN or MP and the new name of the gate."""
    names = names or {}
    renamed = []
    for transistor in network:
        gate = nets.get(transistor.gate, transistor.gate)
        label = names.get(transistor.name, transistor.name[:2] + gate)
        renamed.append(replace(transistor, name=label, gate=gate, pin=nets.get(transistor.pin, transistor.pin),
                               nodes=tuple(nets.get(node, node) for node in transistor.nodes)))
    return Network(network.kind, renamed)
