import itertools

import networkx as nx
import pytest

from hitox import network as nets
from hitox import plan, template
from hitox.network import And, ExpressionError, Literal, Or

GATES = {
    "AOI21": "A*B + C",
    "AOI22": "A*B + C*D",
    "AOI221": "A*B + C*D + E",
    "OAI21": "(A + B)*C",
    "NAND3": "A*B*C",
    "nested": "(A + B*C)*D + E",
}


def edges(network):
    return {transistor.name: transistor.nodes for transistor in network}


# parser

@pytest.mark.parametrize("text", ["A*B + C*D + E", "A·B+C·D+E", "A&B | C&D | E", "AB+CD+E", "(A B) + (C*D) + (E)"])
def test_every_spelling_of_aoi221_gives_one_tree(text):
    a, b, c, d, e = (Literal(name) for name in "ABCDE")
    assert nets.parse(text) == Or((And((a, b)), And((c, d)), e))


def test_and_binds_tighter_than_or():
    a, b, c = (Literal(name) for name in "ABC")
    assert nets.parse("A + B*C") == Or((a, And((b, c))))
    assert nets.parse("(A + B)*C") == And((Or((a, b)), c))


@pytest.mark.parametrize("text, words", [
    ("!A + B", "inverted literal"),
    ("~A*B", "inverted literal"),
    ("A' + B", "inverted literal"),
    ("A $ B", "unknown character"),
    ("A + 1", "unknown character"),
    ("", "empty"),
    ("   ", "empty"),
    ("(A + B", "unbalanced"),
    ("A + B)", "unbalanced"),
    ("((A)", "unbalanced"),
    ("A +", "ends where"),
    ("()", "unexpected"),
    ("Y + A", "output"),
])
def test_bad_expression_is_refused(text, words):
    with pytest.raises(ExpressionError, match=words):
        nets.parse(text)


def test_late_inputs_are_the_first_factor_of_every_product():
    assert nets.late_inputs(nets.parse("A*B + C*D + E")) == {"A", "C", "E"}
    assert nets.late_inputs(nets.parse("B*A + D*C + E")) == {"B", "D", "E"}


# networks

def test_aoi221_networks_in_the_chapter_order():
    [(down, up)] = nets.networks("A*B + C*D + E", "chapter")
    assert edges(down) == {"MNA": ("Y", "n1"), "MNB": ("n1", "VSS"), "MNC": ("Y", "n2"),
                           "MND": ("n2", "VSS"), "MNE": ("Y", "VSS")}
    assert edges(up) == {"MPA": ("VDD", "p1"), "MPB": ("VDD", "p1"), "MPC": ("p1", "p2"),
                         "MPD": ("p1", "p2"), "MPE": ("p2", "Y")}


def test_free_mode_permutes_every_series_chain():
    pairs = nets.networks("A*B + C*D + E", "free")
    assert len(pairs) == 2 * 2 * 6
    assert edges(pairs[0][0]) == edges(nets.networks("A*B + C*D + E", "chapter")[0][0])
    up_orders = {tuple(sorted(t.gate for t in up if "Y" in t.nodes)) for _, up in pairs}
    assert up_orders == {("A", "B"), ("C", "D"), ("E",)}


def test_mode_is_never_guessed():
    with pytest.raises(ValueError, match="mode"):
        nets.networks("A*B", "chapters")


def test_split_makes_two_parallel_halves_in_both_networks():
    [(down, up)] = nets.networks("A*B + C*D + E", "chapter", split=["E"])
    assert edges(down)["MNE1"] == edges(down)["MNE2"] == ("Y", "VSS")
    assert edges(up)["MPE1"] == edges(up)["MPE2"] == ("p2", "Y")
    assert {t.pin for t in up if t.gate.startswith("E")} == {"E"}


def test_split_of_a_missing_input_is_refused():
    with pytest.raises(ExpressionError, match="not in the expression"):
        nets.networks("A*B + C*D + E", "chapter", split=["F"])


def conducts(network, on):
    multigraph = nx.MultiGraph()
    multigraph.add_nodes_from((network.top, network.bottom))
    multigraph.add_edges_from(t.nodes for t in network if on(t.gate))
    return nx.has_path(multigraph, network.top, network.bottom)


@pytest.mark.parametrize("name", GATES)
def test_exactly_one_network_conducts_for_every_input_vector(name):
    tree = nets.parse(GATES[name])
    names = nets.inputs(tree)
    for mode in ("chapter", "free"):
        for down, up in nets.networks(tree, mode):
            for values in itertools.product((0, 1), repeat=len(names)):
                level = dict(zip(names, values))
                expected = eval(GATES[name].replace("*", " and ").replace("+", " or "), {}, level)
                assert conducts(down, lambda gate: level[gate]) == bool(expected)
                assert conducts(up, lambda gate: not level[gate]) == (not expected)


# sizing

def graph(network):
    """networkx MultiGraph of a network, nets as nodes and one edge a transistor, keyed by its name."""
    multigraph = nx.MultiGraph()
    multigraph.add_nodes_from((network.top, network.bottom))
    for transistor in network:
        multigraph.add_edge(*transistor.nodes, key=transistor.name)
    return multigraph


def longest_through(network):
    """Second method: the longest top-to-bottom simple path through each transistor, from networkx."""
    multigraph = graph(network)
    longest = {t.name: 0 for t in network}
    for path in nx.all_simple_edge_paths(multigraph, network.top, network.bottom):
        for _, _, key in path:
            longest[key] = max(longest[key], len(path))
    return longest


@pytest.mark.parametrize("name", GATES)
def test_stack_depth_matches_networkx_longest_path(name):
    for mode in ("chapter", "free"):
        for pair in nets.networks(GATES[name], mode):
            for network in pair:
                assert {t.name: t.stack for t in network} == longest_through(network)


def test_aoi221_sizes_by_the_chapter_rule():
    [(down, up)] = nets.networks("A*B + C*D + E", "chapter")
    down, up = nets.size(down, 0.30, 3.422), nets.size(up, 0.30, 3.422)
    assert {t.name: t.width for t in down} == {"MNA": 0.6, "MNB": 0.6, "MNC": 0.6, "MND": 0.6, "MNE": 0.3}
    assert {t.width for t in up} == {3.08}


def test_split_halves_keep_the_least_width():
    [(down, up)] = nets.networks("A*B + C*D + E", "chapter", split=["E"])
    down, up = nets.size(down, 0.30, 3.422), nets.size(up, 0.30, 3.422)
    assert nets.finger_widths(down)["MNE1"] == 0.30
    assert nets.finger_widths(up)["MPE2"] == 1.54


def test_fold_by_gate_and_by_count():
    [(down, up)] = nets.networks("A*B + C*D + E", "chapter")
    down = nets.fold(nets.size(down, 0.30, 3.422), {"A": 2, "B": 2, "C": 2, "D": 2})
    assert nets.finger_widths(down) == {"MNA": 0.3, "MNB": 0.3, "MNC": 0.3, "MND": 0.3, "MNE": 0.3}
    assert {t.name: t.fingers for t in nets.fold(up, 2)} == {"MPA": 2, "MPB": 2, "MPC": 2, "MPD": 2, "MPE": 2}


@pytest.mark.parametrize("count", [0, -1, 1.5, "2"])
def test_bad_finger_count_is_refused(count):
    [(down, _)] = nets.networks("A*B", "chapter")
    with pytest.raises(ValueError, match="finger count"):
        nets.fold(down, count)


def test_network_sizes_agree_with_the_planned_aoi221_cells():
    frame = template.load()
    planned = {cell.name: cell for cell in plan.planned_cells(frame)}
    for cell, split in (("AOI221_X1", ()), ("AOI221_SPLIT_X1", ("E",))):
        [(down, up)] = nets.networks("A*B + C*D + E", "chapter", split=split)
        widths = []
        for network in (down, up):
            sized = nets.fold(nets.size(network, frame.unit, frame.mu), 1)
            widths += [(t.name, t.fingers, nets.finger_widths(sized)[t.name]) for t in sized]
        expected = {}
        for finger in planned[cell].fingers:
            device = finger.device.split(".")[0]
            expected.setdefault(device, []).append(finger.width)
        assert {name: [width] * count for name, count, width in widths} == expected


def test_rename_puts_a_stage_on_the_cell_nets():
    pull_down, _ = nets.networks("A*B", "chapter")[0]
    stage = nets.rename(pull_down, {"Y": "ab_y", "n1": "ab_n1", "A": "x", "B": "B"}, {"MNB": "MNAB_B"})
    assert [(t.name, t.gate, t.pin, t.nodes) for t in stage] == [
        ("MNx", "x", "x", ("ab_y", "ab_n1")),
        ("MNAB_B", "B", "B", ("ab_n1", "VSS")),
    ]
    assert stage.kind == "n"


def test_rename_keeps_nets_it_is_not_given():
    _, pull_up = nets.networks("A*B", "chapter")[0]
    stage = nets.rename(pull_up, {})
    assert [(t.name, t.nodes) for t in stage] == [(t.name, t.nodes) for t in pull_up]
