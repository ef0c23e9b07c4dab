import itertools
import subprocess
import sys

import pytest

from hitox import euler
from hitox import network as nets
from hitox.network import Network, Transistor

AOI22 = "A*B + C*D"
AOI221 = "A*B + C*D + E"
FIRST_FRAME_FOLDING = {("n", "E"): 1}

# the two cores of the CI machine, because euler.search starts one worker a core by default
JOBS = 2


def least(text, mode, **options):
    return euler.search(text, mode, jobs=JOBS, **options).breaks


def breaks_of(text, mode, order, **options):
    return euler.search(text, mode, order=order.split(), jobs=JOBS, **options).breaks


# claims of the chapter

def test_aoi22_chapter_order_abdc_has_no_break():
    assert breaks_of(AOI22, "chapter", "A B D C") == 0
    assert breaks_of(AOI22, "chapter", "A B C D") == 1
    assert least(AOI22, "chapter") == 0


def test_aoi221_keeps_one_break_in_every_chapter_order():
    assert least(AOI221, "chapter") == 1
    assert least(AOI221, "chapter", split=["E"]) == 1


# free mode

def test_aoi221_free_mode_moves_e_to_the_middle():
    result = euler.search(AOI221, "free", jobs=JOBS)
    assert result.breaks == 0
    assert breaks_of(AOI221, "free", "A B E C D") == 0
    assert result.best.order == ("A", "B", "E", "C", "D")
    chain = {t.gate: t.nodes for t in result.best.pull_up}
    assert "Y" not in chain["E"] and "VDD" not in chain["E"]


def test_aoi221_free_mode_with_e_split():
    assert least(AOI221, "free", split=["E"]) == 0
    assert breaks_of(AOI221, "free", "A B E1 C D E2", split=["E"]) == 0


def test_split_alone_leaves_one_break_with_e_at_either_end():
    for down, up in nets.networks(AOI221, "free", split=["E"]):
        ends = {node for t in up if t.pin == "E" for node in t.nodes}
        strips = euler.Strips(down, up)
        found = euler.Search(strips).cost(strips.initial())[0]
        assert found == (1 if ends & {"VDD", "Y"} else 0), ends


# folded networks

def test_folding_by_two_keeps_the_counts():
    assert least(AOI22, "chapter", fold=2) == 0
    assert breaks_of(AOI22, "chapter", "A B D C C D B A", fold=2) == 0
    assert breaks_of(AOI22, "chapter", "A A B B C C D D", fold=2) == 1
    assert least(AOI221, "chapter", fold=2) == 1
    assert least(AOI221, "chapter", fold=2, split=["E"]) == 1
    assert breaks_of(AOI221, "free", "A B E C D D C E B A", fold=2) == 0
    assert breaks_of(AOI221, "free", "A B E1 C D E2 A B E1 C D E2", fold=2, split=["E"]) == 0


def test_first_frame_aoi221_x1_folding_has_exactly_one_break():
    result = euler.search(AOI221, "chapter", fold=2, fingers=FIRST_FRAME_FOLDING, jobs=JOBS)
    assert result.breaks == 1
    assert len(result.best.order) == 10
    assert [column.n for column in result.best.columns].count(None) == 1


def test_first_frame_folding_needs_no_split_in_the_free_mode():
    order = "A B B A E D C C D E"
    assert breaks_of(AOI221, "free", order, fold=2, fingers=FIRST_FRAME_FOLDING) == 0
    columns = euler.search(AOI221, "free", fold=2, fingers=FIRST_FRAME_FOLDING, order=order.split(), jobs=JOBS).best.columns
    assert columns[-1].n is None


# break table of doc/ordering.rst

SPLIT_FOLDING = {("n", "E1"): 1, ("n", "E2"): 1, ("p", "E1"): 1, ("p", "E2"): 1}


@pytest.mark.parametrize("split, folding, mode, breaks, first, orders", [
    ((), None, "chapter", 1, "A B D C E", 36),
    ((), None, "free", 0, "A B E C D", 8),
    ((), FIRST_FRAME_FOLDING, "chapter", 1, "A A B B C D D C E E", 386),
    ((), FIRST_FRAME_FOLDING, "free", 0, "A B B A E D C C D E", 16),
    (("E",), None, "chapter", 1, "A C D B E1 E2", 88),
    (("E",), None, "free", 0, "A E1 D C E2 B", 48),
    (("E",), SPLIT_FOLDING, "chapter", 1, "A A B B C C D E1 E2 D", 752),
    (("E",), SPLIT_FOLDING, "free", 0, "A A B E1 C D D C E2 B", 80),
])
def test_break_table(split, folding, mode, breaks, first, orders):
    fold = 2 if folding else 1
    result = euler.search(AOI221, mode, fold=fold, fingers=folding, split=split, jobs=JOBS)
    assert (result.breaks, " ".join(result.best.order), len(result.orders)) == (breaks, first, orders)


# interruptions of folded strips

def pair(p_devices, n_devices):
    def network(kind, devices):
        return Network(kind, [Transistor(f"M{kind.upper()}{index}", gate, gate, nodes, 1)
                              for index, (gate, nodes) in enumerate(devices)])
    return network("n", n_devices), network("p", p_devices)


def fixed(strips, order):
    return euler.Search(strips, order.split()).cost(strips.initial())[0]


def test_column_without_a_device_breaks_its_strip_only_mid_row():
    down, up = pair([("A", ("VDD", "Y")), ("B", ("VDD", "Y")), ("C", ("VDD", "Y"))],
                    [("A", ("Y", "VSS")), ("C", ("Y", "VSS"))])
    strips = euler.Strips(down, up)
    assert fixed(strips, "A B C") == 1
    assert fixed(strips, "A C B") == 0
    assert fixed(strips, "B A C") == 0


def test_gap_and_other_strip_break_at_one_boundary_count_once():
    down, up = pair([("A", ("VDD", "Y")), ("B", ("Y", "z")), ("C", ("VDD", "Y"))],
                    [("A", ("Y", "VSS")), ("C", ("Y", "VSS"))])
    assert fixed(euler.Strips(down, up), "A B C") == 1


def test_gap_and_a_later_break_count_twice():
    down, up = pair([("A", ("VDD", "Y")), ("B", ("Y", "VDD")), ("C", ("VDD", "Y")), ("D", ("x", "z"))],
                    [("A", ("Y", "VSS")), ("C", ("Y", "VSS")), ("D", ("VSS", "Y"))])
    assert fixed(euler.Strips(down, up), "A B C D") == 2


def test_least_does_not_depend_on_the_written_order():
    assert least("C*D + A*B", "chapter") == least(AOI22, "chapter") == 0
    assert least("E + C*D + A*B", "chapter") == least(AOI221, "chapter") == 1


# ranking

def ranked(order, contacts, late):
    return euler.Ranked(tuple(order), 0, contacts, late, None, None, ())


@pytest.mark.parametrize("first, second", [((2, 3), (3, 3)), ((2, 2), (2, 3))])
def test_rank_prefers_fewer_output_contacts_then_more_late_inputs(first, second):
    gates = ["A", "B"]
    better = ranked("BA", *first) if first[0] < second[0] else ranked("BA", *second)
    worse = ranked("AB", *second) if first[0] < second[0] else ranked("AB", *first)
    for candidates in ([better, worse], [worse, better]):
        assert sorted(candidates, key=lambda item: euler._rank_key(item, gates))[0] is better


def test_rank_ties_fall_back_to_written_order():
    gates = ["A", "B"]
    for candidates in ([ranked("BA", 2, 2), ranked("AB", 2, 2)], [ranked("AB", 2, 2), ranked("BA", 2, 2)]):
        assert sorted(candidates, key=lambda item: euler._rank_key(item, gates))[0].order == ("A", "B")


def test_every_listed_order_reaches_the_least():
    result = euler.search(AOI221, "chapter", jobs=JOBS)
    for item in result.orders[:6]:
        assert breaks_of(AOI221, "chapter", " ".join(item.order)) == result.breaks


def test_worker_count_does_not_change_the_result():
    alone = euler.search(AOI221, "free", jobs=1)
    shared = euler.search(AOI221, "free", jobs=3)
    assert [item.order for item in alone.orders] == [item.order for item in shared.orders]
    assert alone.best.columns == shared.best.columns


def test_order_that_is_not_the_columns_is_refused():
    with pytest.raises(nets.ExpressionError, match="not a sequence"):
        euler.search(AOI22, "chapter", order="A B C".split(), jobs=JOBS)
    with pytest.raises(nets.ExpressionError, match="not a sequence"):
        euler.search(AOI22, "chapter", order="A B C C".split(), jobs=JOBS)


# second method: plain permutation search on hand-written networks

def parallel_of_chains(chains, top, bottom, prefix):
    edges, count = [], 0
    for chain in chains:
        nodes = [top] + [f"{prefix}{count + index}" for index in range(1, len(chain))] + [bottom]
        count += len(chain)
        edges += [(gate, nodes[index], nodes[index + 1]) for index, gate in enumerate(chain)]
    return edges


def chain_of_groups(groups, top, bottom, prefix):
    nodes = [top] + [f"{prefix}{index}" for index in range(1, len(groups))] + [bottom]
    return [(gate, nodes[index], nodes[index + 1]) for index, group in enumerate(groups) for gate in group]


def plain_least(down_edges, up_edges, stop_at_zero=False):
    down = {gate: (a, b) for gate, a, b in down_edges}
    up = {gate: (a, b) for gate, a, b in up_edges}
    best = len(down)
    for order in itertools.permutations(sorted(down)):
        for flips in itertools.product((False, True), repeat=2 * len(order)):
            count = 0
            ends = []
            for index, gate in enumerate(order):
                a, b = down[gate]
                c, d = up[gate]
                if flips[index]:
                    a, b = b, a
                if flips[len(order) + index]:
                    c, d = d, c
                if ends and (ends[-1][0] != a or ends[-1][1] != c):
                    count += 1
                ends.append((b, d))
            best = min(best, count)
            if stop_at_zero and best == 0:
                return 0
    return best


SUM_OF_PRODUCTS = {
    "AOI21": ([["A", "B"], ["C"]], "A*B + C"),
    "AOI22": ([["A", "B"], ["C", "D"]], AOI22),
    "AOI221": ([["A", "B"], ["C", "D"], ["E"]], AOI221),
}
PRODUCT_OF_SUMS = {
    "OAI21": ([["A", "B"], ["C"]], "(A + B)*C"),
    "NAND3": ([["A"], ["B"], ["C"]], "A*B*C"),
}


def hand_pairs(name, mode):
    """Pull-down and pull-up edge lists written out from the gate's form, every chain order in the free mode."""
    if name in SUM_OF_PRODUCTS:
        terms, _ = SUM_OF_PRODUCTS[name]
        down_choices = [list(itertools.permutations(term)) if mode == "free" else [tuple(term)] for term in terms]
        up_choices = list(itertools.permutations(terms)) if mode == "free" else [tuple(terms)]
        for downs in itertools.product(*down_choices):
            for ups in up_choices:
                yield parallel_of_chains(downs, "Y", "VSS", "n"), chain_of_groups(ups, "VDD", "Y", "p")
    else:
        groups, _ = PRODUCT_OF_SUMS[name]
        down_choices = list(itertools.permutations(groups)) if mode == "free" else [tuple(groups)]
        up_choices = [list(itertools.permutations(group)) if mode == "free" else [tuple(group)] for group in groups]
        for downs in down_choices:
            for ups in itertools.product(*up_choices):
                yield chain_of_groups(downs, "Y", "VSS", "n"), parallel_of_chains(ups, "VDD", "Y", "p")


@pytest.mark.parametrize("name", list(SUM_OF_PRODUCTS) + list(PRODUCT_OF_SUMS))
@pytest.mark.parametrize("mode", ["chapter", "free"])
def test_plain_permutation_search_agrees(name, mode):
    text = {**SUM_OF_PRODUCTS, **PRODUCT_OF_SUMS}[name][1]
    plain = None
    for down, up in hand_pairs(name, mode):
        found = plain_least(down, up, stop_at_zero=True)
        plain = found if plain is None else min(plain, found)
        if plain == 0:
            break
    assert least(text, mode) == plain


def test_plain_search_finds_the_chapter_break_of_aoi221():
    [(down, up)] = hand_pairs("AOI221", "chapter")
    assert plain_least(down, up) == 1


# command line

def run(*args):
    if "--jobs" not in args:
        args = (*args, "--jobs", str(JOBS))
    return subprocess.run([sys.executable, "-m", "hitox.euler", *args], capture_output=True, text=True)


def test_command_prints_breaks_orders_and_a_stick_diagram():
    result = run(AOI22, "--mode", "chapter")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0] == "breaks: 0"
    orders = [line for line in lines if line.startswith("order: ")]
    assert "order: A B D C" in orders
    assert lines.index(orders[-1]) == len(orders)
    assert any(line.startswith("p ") for line in lines) and any(line.startswith("n ") for line in lines)


def test_command_with_one_order():
    result = run(AOI22, "--order", "A B C D")
    assert result.returncode == 0
    assert result.stdout.splitlines()[:2] == ["breaks: 1", "order: A B C D"]
    assert "][" in result.stdout


def test_command_gives_the_first_order_alone():
    result = run(AOI221, "--first", "--fold", "2", "--fingers", "n:E=1")
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    assert lines[:2] == ["breaks: 1", "order: " + " ".join(
        euler.search(AOI221, "chapter", fold=2, fingers=FIRST_FRAME_FOLDING, jobs=JOBS).best.order)]
    assert lines.count("") == 1 and not lines[2].startswith("order: ")


@pytest.mark.parametrize("args", [
    [AOI221, "--first", "--order", "A B C D E"],
    [AOI221, "--first", "--split", "E"],
    [AOI221, "--first", "--mode", "free"],
    ["!A*B + C"],
    ["A*B + C#D"],
    [""],
    ["(A*B + C"],
    [AOI22, "--mode", "loose"],
    [AOI22, "--fold", "0"],
    [AOI22, "--fingers", "q:A=2"],
    [AOI22, "--order", "A B C"],
    [AOI22, "--split", "F"],
    [AOI22, "--jobs", "0"],
])
def test_command_refuses_bad_input(args):
    result = run(*args)
    assert result.returncode == 2
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1


# first order without the listing

@pytest.mark.parametrize("text, fold, fingers", [
    (AOI22, 1, None),
    (AOI221, 1, None),
    (AOI221, 2, FIRST_FRAME_FOLDING),
    (AOI221, 3, None),
    ("A*(B + C) + D*E", 1, None),
    (AOI221, 2, {("p", "E"): 1, ("n", "A"): 1}),
])
def test_first_is_the_order_that_search_ranks_first(text, fold, fingers):
    found = euler.first(text, "chapter", fold, fingers)
    best = euler.search(text, "chapter", fold, fingers, jobs=JOBS).best
    assert (found.order, found.breaks, found.output_contacts) == (best.order, best.breaks, best.output_contacts)
    assert found.columns == best.columns


def test_first_takes_the_least_breaks_before_the_least_contacts():
    found = euler.first(AOI22, "chapter")
    assert found.breaks == 0
    assert euler.search(AOI22, "chapter", order="A B C D".split(), jobs=JOBS).breaks == 1


def test_first_refuses_the_free_mode_and_a_bad_mode():
    with pytest.raises(nets.ExpressionError):
        euler.first(AOI221, "free")
    with pytest.raises(ValueError):
        euler.first(AOI221, "loose")


def test_contact_floor_counts_two_finger_ends_a_contact():
    down, up = nets.networks(AOI221, "chapter")[0]
    bounded = euler.Bounded(euler.Strips(nets.fold(down, 2), nets.fold(up, 2)))
    start = bounded.strips.initial()
    # pull-down ends on Y: A, C twice and E twice, so three contacts; pull-up E twice, so one
    assert bounded.floor(start) == 4
    assert not bounded.feasible(start, 5, 3)
    assert bounded.feasible(start, 5, 4) == (euler.first(AOI221, "chapter", 2).output_contacts == 4)
    # unfolded, the odd end counts round up: three pull-down ends need two contacts, one pull-up end one
    single = euler.Bounded(euler.Strips(down, up))
    assert single.floor(single.strips.initial()) == 3
    assert euler.first(AOI221, "chapter").output_contacts >= 3
