import argparse
import itertools
import multiprocessing
import os
import signal
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from functools import lru_cache

from hitox import network as nets
from hitox.network import OUTPUT, ExpressionError

MODES = ("chapter", "free")


@dataclass(frozen=True)
class Column:
    gate: str
    p: tuple = None
    n: tuple = None


@dataclass(frozen=True)
class Ranked:
    order: tuple
    breaks: int
    output_contacts: int
    late: int
    pull_down: object
    pull_up: object
    columns: tuple


@dataclass(frozen=True)
class Result:
    breaks: int
    orders: tuple

    @property
    def best(self):
        return self.orders[0]


class Strips:
    """Fingers of a pull-down and pull-up pair and the columns they share, one column a poly gate."""

    def __init__(self, pull_down, pull_up):
        self.pull_down, self.pull_up = pull_down, pull_up
        self.fingers = {"p": [], "n": []}
        for kind, network in (("p", pull_up), ("n", pull_down)):
            for transistor in network:
                self.fingers[kind].append((transistor.name, transistor.gate, transistor.nodes, transistor.fingers))
        self.gates = []
        for kind in ("p", "n"):
            for _, gate, _, _ in self.fingers[kind]:
                if gate not in self.gates:
                    self.gates.append(gate)
        self.columns = {gate: max(self._count("p", gate), self._count("n", gate)) for gate in self.gates}
        self.total = sum(self.columns.values())
        self.members = {kind: {gate: [index for index, finger in enumerate(self.fingers[kind]) if finger[1] == gate]
                               for gate in self.gates} for kind in ("p", "n")}

    def _count(self, kind, gate):
        return sum(count for _, finger_gate, _, count in self.fingers[kind] if finger_gate == gate)

    def initial(self):
        return (tuple(f[3] for f in self.fingers["p"]), tuple(f[3] for f in self.fingers["n"]),
                (None, 0), (None, 0), 0)

    def remaining(self, counts, kind, gate):
        return sum(counts[index] for index in self.members[kind][gate])

    def options(self, counts, kind, gate, columns_left):
        choices = []
        for index in self.members[kind][gate]:
            if counts[index]:
                left, right = self.fingers[kind][index][2]
                choices.append((index, left, right))
                choices.append((index, right, left))
        if self.remaining(counts, kind, gate) < columns_left:
            choices.append(None)
        return choices


def _strip_step(state, option):
    """New strip state, whether an unserved interruption closes here, contacts added on Y."""
    last, gap = state
    if option is None:
        if last is None:
            return state, False, 0
        return (last, gap or 1), False, 0
    _, left, right = option
    if last is None:
        return (right, 0), False, (left == OUTPUT) + (right == OUTPUT)
    if gap == 0 and last == left:
        return (right, 0), False, right == OUTPUT
    return (right, 0), gap != 2, (left == OUTPUT) + (right == OUTPUT)


def _take(counts, option):
    if option is None:
        return counts
    index = option[0]
    return counts[:index] + (counts[index] - 1,) + counts[index + 1:]


def _transitions(strips, state, order, breaks=None, contacts=None):
    """Every next column from a state: (gate, p option, n option, breaks added, Y contacts added, next state).

    With budgets of breaks and contacts, a strip's move past them is dropped before the strips are paired.
    """
    p_counts, n_counts, p_state, n_state, placed = state
    first = placed == 0
    gates = [order[placed]] if order is not None else strips.gates
    bounded = breaks is not None
    moves = []
    for gate in gates:
        left = max(strips.remaining(p_counts, "p", gate), strips.remaining(n_counts, "n", gate))
        if not left:
            continue
        steps = {}
        for kind, counts, strip_state in (("p", p_counts, p_state), ("n", n_counts, n_state)):
            steps[kind] = []
            for option in strips.options(counts, kind, gate, left):
                following, close, added = _strip_step(strip_state, option)
                if bounded and (added > contacts or (close and not first and breaks == 0)):
                    continue
                steps[kind].append((option, _take(counts, option), following, close, added))
        for p_option, p_counts_next, p_next, p_close, p_contacts in steps["p"]:
            for n_option, n_counts_next, n_next, n_close, n_contacts in steps["n"]:
                if p_option is None and n_option is None:
                    continue
                if bounded and p_contacts + n_contacts > contacts:
                    continue
                added = 0
                p_after, n_after = p_next, n_next
                if not first and (p_close or n_close):
                    added = 1
                    if p_after[1] == 1:
                        p_after = (p_after[0], 2)
                    if n_after[1] == 1:
                        n_after = (n_after[0], 2)
                # without an order only the first column is told apart, so equal states meet in the memo
                placed_next = placed + 1 if order is not None else 1
                moves.append((gate, p_option, n_option, added, p_contacts + n_contacts,
                              (p_counts_next, n_counts_next, p_after, n_after, placed_next)))
    return moves


class Search:
    """Least breaks, then least contacts on Y, over every column order and finger orientation."""

    def __init__(self, strips, order=None):
        self.strips = strips
        self.order = tuple(order) if order is not None else None
        self.cost = lru_cache(maxsize=None)(self._cost)
        self.suffixes = lru_cache(maxsize=None)(self._suffixes)
        self.moves = lru_cache(maxsize=None)(lambda state: _transitions(self.strips, state, self.order))

    def _done(self, state):
        return not any(state[0]) and not any(state[1])

    def _cost(self, state):
        if self._done(state):
            return (0, 0)
        best = None
        for *_, breaks, contacts, following in self.moves(state):
            rest = self.cost(following)
            if rest is None:
                continue
            total = (breaks + rest[0], contacts + rest[1])
            if best is None or total < best:
                best = total
        return best

    def _suffixes(self, state):
        """Every gate sequence from a state that keeps the least breaks, with its least Y contacts."""
        if self._done(state):
            return {(): 0}
        target = self.cost(state)[0]
        found = {}
        for gate, _, _, breaks, contacts, following in self.moves(state):
            rest = self.cost(following)
            if rest is None or breaks + rest[0] != target:
                continue
            for suffix, suffix_contacts in self.suffixes(following).items():
                key = (gate,) + suffix
                value = contacts + suffix_contacts
                if key not in found or value < found[key]:
                    found[key] = value
        return found

    def arrangement(self):
        """Columns of one arrangement at the least cost."""
        state = self.strips.initial()
        columns = []
        while not self._done(state):
            target = self.cost(state)
            for gate, p_option, n_option, breaks, contacts, following in self.moves(state):
                rest = self.cost(following)
                if rest is not None and (breaks + rest[0], contacts + rest[1]) == target:
                    columns.append(Column(gate, self._finger("p", p_option), self._finger("n", n_option)))
                    state = following
                    break
        return tuple(columns)

    def _finger(self, kind, option):
        if option is None:
            return None
        index, left, right = option
        return (self.strips.fingers[kind][index][0], left, right)


def late_score(pull_down, pull_up, late):
    return sum(1 for network in (pull_down, pull_up) for transistor in network
               if OUTPUT in transistor.nodes and transistor.pin in late)


def _rank_key(ranked, gates):
    return (ranked.breaks, ranked.output_contacts, -ranked.late, tuple(gates.index(gate) for gate in ranked.order))


def _orders_of(pair, order):
    """Least breaks of one network pair and every gate sequence that reaches it, with its least Y contacts."""
    strips = Strips(*pair)
    solver = Search(strips, order)
    cost = solver.cost(strips.initial())
    if cost is None:
        return None, {}
    return cost[0], solver.suffixes(strips.initial())


def _folded_pairs(tree, mode, fold, fingers, split):
    pairs = []
    for pull_down, pull_up in nets.networks(tree, mode, split):
        folded = []
        for kind, network in (("n", pull_down), ("p", pull_up)):
            counts = {gate: fold for gate in {t.gate for t in network}}
            for (finger_kind, gate), count in (fingers or {}).items():
                if finger_kind == kind and gate in counts:
                    counts[gate] = count
            folded.append(nets.fold(network, counts))
        pairs.append(tuple(folded))
    return pairs


def search(text, mode, fold=1, fingers=None, split=(), order=None, jobs=None):
    """Least breaks of Y = !F over every column order, and every order that reaches it, best first.

    fold folds every transistor of both networks; fingers maps (kind, gate) to a finger count that
    overrides it. With order given, only that gate sequence is searched. The network pairs of the
    free mode are shared among jobs worker processes, one a core by default.
    """
    if mode not in MODES:
        raise ValueError(f"mode must be chapter or free, not {mode!r}")
    tree = nets.parse(text)
    late = nets.late_inputs(tree)
    pairs = _folded_pairs(tree, mode, fold, fingers, split)

    gates = Strips(*pairs[0]).gates
    if order is not None:
        order = tuple(order)
        wanted = sorted(gate for gate, count in Strips(*pairs[0]).columns.items() for _ in range(count))
        if sorted(order) != wanted:
            raise ExpressionError(f"order {' '.join(order)} is not a sequence of the columns {' '.join(wanted)}")

    jobs = max(1, min(jobs or len(os.sched_getaffinity(0)), len(pairs)))
    if jobs == 1:
        found = [_orders_of(pair, order) for pair in pairs]
    else:
        with ProcessPoolExecutor(jobs, mp_context=multiprocessing.get_context("forkserver")) as pool:
            found = list(pool.map(_orders_of, pairs, itertools.repeat(order)))

    ranked = {}
    for (pull_down, pull_up), (breaks, sequences) in zip(pairs, found):
        if breaks is None:
            continue
        score = late_score(pull_down, pull_up, late)
        for sequence, contacts in sequences.items():
            candidate = (breaks, contacts, -score)
            if sequence not in ranked or candidate < ranked[sequence][0]:
                ranked[sequence] = (candidate, pull_down, pull_up)
    if not ranked:
        raise ExpressionError("no arrangement exists")

    least = min(value[0][0] for value in ranked.values())
    results = []
    for sequence, ((breaks, contacts, negative), pull_down, pull_up) in ranked.items():
        if breaks == least:
            results.append(Ranked(sequence, breaks, contacts, -negative, pull_down, pull_up, ()))
    results.sort(key=lambda item: _rank_key(item, gates))
    first = results[0]
    columns = Search(Strips(first.pull_down, first.pull_up), first.order).arrangement()
    results[0] = Ranked(first.order, first.breaks, first.output_contacts, first.late,
                        first.pull_down, first.pull_up, columns)
    return Result(least, tuple(results))


# first order of one network pair

class Bounded:
    """Whether the columns can be completed within a number of breaks and of contacts on Y.

    A strip's move that breaks or adds contacts past the budget is dropped before the strips are
    paired, which keeps the proof that no order has fewer breaks affordable at four fingers a gate.
    """

    def __init__(self, strips):
        self.strips = strips
        self.terminals = {kind: [OUTPUT in finger[2] for finger in strips.fingers[kind]] for kind in ("p", "n")}
        self.feasible = lru_cache(maxsize=None)(self._feasible)

    def floor(self, state):
        """Least contacts on Y still to come: a contact serves at most two finger ends."""
        total = 0
        for kind, counts, (last, gap) in (("p", state[0], state[2]), ("n", state[1], state[3])):
            ends = sum(count for count, on_y in zip(counts, self.terminals[kind]) if on_y)
            if ends and last == OUTPUT and gap == 0:
                ends -= 1
            total += (ends + 1) // 2
        return total

    def moves(self, state, breaks, contacts):
        return _transitions(self.strips, state, None, breaks, contacts)

    def _feasible(self, state, breaks, contacts):
        if not any(state[0]) and not any(state[1]):
            return True
        if self.floor(state) > contacts:
            return False
        return any(self.feasible(following, breaks - cost, contacts - added)
                   for *_, cost, added, following in self.moves(state, breaks, contacts))


def first(text, mode, fold=1, fingers=None):
    """The order that search ranks first, for a mode with one network pair.

    The least breaks, then the least contacts on Y, are found as the least budgets that a completion
    fits, and the order is then built one column at a time from the earliest gate that still fits them.
    It gives search's first order without listing every order that reaches the least breaks.
    """
    if mode not in MODES:
        raise ValueError(f"mode must be chapter or free, not {mode!r}")
    tree = nets.parse(text)
    pairs = _folded_pairs(tree, mode, fold, fingers, ())
    if len(pairs) != 1:
        raise ExpressionError(f"the {mode} mode gives {len(pairs)} network pairs; first takes one")
    strips = Strips(*pairs[0])
    bounded = Bounded(strips)
    start = strips.initial()
    # no finger has Y at both ends, so no arrangement has more contacts on Y than finger ends on Y
    most = sum(count for index, kind in ((0, "p"), (1, "n"))
               for count, on_y in zip(start[index], bounded.terminals[kind]) if on_y)
    breaks = next(count for count in range(strips.total + 1) if bounded.feasible(start, count, most))
    contacts = next(count for count in range(most + 1) if bounded.feasible(start, breaks, count))

    frontier = {(start, breaks, contacts)}
    order = []
    while not any(not any(state[0]) and not any(state[1]) for state, _, _ in frontier):
        moves = [(move, left, room) for state, left, room in frontier for move in bounded.moves(state, left, room)]
        for gate in strips.gates:
            following = {(after, left - cost, room - added)
                         for (move_gate, _, _, cost, added, after), left, room in moves
                         if move_gate == gate and bounded.feasible(after, left - cost, room - added)}
            if following:
                frontier = following
                order.append(gate)
                break
    columns = Search(strips, order).arrangement()
    return Ranked(tuple(order), breaks, contacts, late_score(*pairs[0], nets.late_inputs(tree)),
                  pairs[0][0], pairs[0][1], columns)


# stick diagram

def stick(columns):
    """Text stick diagram: the gate of every column and each strip's nets, ][ where a strip is interrupted."""
    nodes = [node for column in columns for finger in (column.p, column.n) if finger for node in finger[1:]]
    slot = 2 * max(len(node) for node in nodes) + 2
    mark = max(len(column.gate) for column in columns) + 2
    lines = ["gate " + "".join(" " * slot + column.gate.center(mark) for column in columns).rstrip()]
    for kind in ("p", "n"):
        text, last = "", None
        for index, column in enumerate(columns):
            finger = getattr(column, kind)
            if finger is None:
                text += (last or "").center(slot) + "." .center(mark)
                last = ""
                continue
            _, left, right = finger
            if index == 0 or last is None or last == left:
                text += left.center(slot)
            else:
                text += (last.rjust(slot // 2 - 1) + "][" + left.ljust(slot // 2 - 1)) if last else left.center(slot)
            text += ("-" + column.gate + "-").center(mark, "-")
            last = right
        text += (last or "").center(slot)
        lines.append(f"{kind}    " + text.rstrip())
    return "\n".join(lines)


# command line

class _Parser(argparse.ArgumentParser):
    def error(self, message):
        raise ExpressionError(message)


def _fingers(text):
    kind, _, rest = text.partition(":")
    gate, _, count = rest.partition("=")
    if kind not in ("n", "p") or not gate or not count.isdigit() or int(count) < 1:
        raise ExpressionError(f"--fingers takes n:GATE=COUNT or p:GATE=COUNT, not {text!r}")
    return (kind, gate), int(count)


def main(argv=None):
    signal.signal(signal.SIGPIPE, signal.SIG_DFL)
    parser = _Parser(prog="python -m hitox.euler",
                     description="Gate orders with the fewest diffusion breaks for Y = !F.")
    parser.add_argument("expression")
    parser.add_argument("--mode", default="chapter",
                        help="chapter (series chains as written, the default here) or free")
    parser.add_argument("--fold", default="1", help="fingers for every transistor of both networks")
    parser.add_argument("--fingers", action="append", default=[], help="n:GATE=COUNT or p:GATE=COUNT")
    parser.add_argument("--split", action="append", default=[], help="input split into two parallel halves")
    parser.add_argument("--order", help='one gate sequence to evaluate, as "A B D C"')
    parser.add_argument("--jobs", default=str(len(os.sched_getaffinity(0))), help="worker processes, one a core by default")
    parser.add_argument("--first", action="store_true",
                        help="only the first order, found without listing the others (chapter mode)")
    try:
        args = parser.parse_args(argv)
        if args.mode not in MODES:
            raise ExpressionError(f"--mode must be chapter or free, not {args.mode!r}")
        if not args.fold.isdigit() or int(args.fold) < 1:
            raise ExpressionError(f"--fold takes a whole number of at least 1, not {args.fold!r}")
        if not args.jobs.isdigit() or int(args.jobs) < 1:
            raise ExpressionError(f"--jobs takes a whole number of at least 1, not {args.jobs!r}")
        fingers = dict(_fingers(text) for text in args.fingers)
        order = args.order.split() if args.order is not None else None
        if args.first:
            if order is not None or args.split:
                raise ExpressionError("--first takes neither --order nor --split")
            best = first(args.expression, args.mode, int(args.fold), fingers)
            result = Result(best.breaks, (best,))
        else:
            result = search(args.expression, args.mode, int(args.fold), fingers, args.split, order, int(args.jobs))
    except ExpressionError as error:
        print(f"hitox.euler: {error}", file=sys.stderr)
        return 2

    print(f"breaks: {result.breaks}")
    for ranked in result.orders:
        print("order: " + " ".join(ranked.order))
    best = result.best
    print()
    print(f"{' '.join(best.order)}: {best.output_contacts} diffusion contacts on Y, "
          f"{best.late} late-input transistors on Y")
    print(stick(best.columns))
    return 0


if __name__ == "__main__":
    sys.exit(main())
