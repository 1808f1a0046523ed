"""Placement and channel routing"""

import networkx as nx
import pytest

from icdualrail import route
from icdualrail.devices import Device
from icdualrail.layout import access_count
from icdualrail.place import alignment_cost, place, strips_of, trails
from icdualrail.rules import default as default_rules
from icdualrail.template import build as build_template


def nmos(name, drain, gate, source, width=0.6):
    return Device(name, "sg13_lv_nmos", drain, gate, source, "VBN", width)


XOR = [nmos("MB", "X", "B", "VSS"), nmos("MBN", "Z", "B_N", "VSS"), nmos("M1", "Y_N", "A", "Z"),
       nmos("M2", "Y_N", "A_N", "X"), nmos("M3", "Y", "A", "X"), nmos("M4", "Y", "A_N", "Z")]


def check_trail(nets, devices):
    assert len(nets) == len(devices) + 1
    for index, device in enumerate(devices):
        assert {nets[index], nets[index + 1]} == {device.drain, device.source}


def test_xor_is_one_trail():
    print("place: the shared XOR network shares diffusion along one Euler path")
    found = trails(XOR)
    assert len(found) == 1
    check_trail(*found[0])
    assert sorted(device.name for device in found[0][1]) == sorted(device.name for device in XOR)


def test_four_odd_nodes_give_two_trails():
    print("place: a network with four odd nodes breaks into two trails")
    devices = [nmos("M0", "P", "A", "Q"), nmos("M1", "Q", "B", "R"), nmos("M2", "Q", "C", "S")]
    found = trails(devices)
    assert len(found) == 2
    for nets, items in found:
        check_trail(nets, items)


def test_trails_are_repeatable():
    print("place: the same devices give the same trails")
    names = [[device.name for device in items] for _, items in trails(XOR)]
    assert names == [[device.name for device in items] for _, items in trails(list(XOR))]


def test_widths_make_separate_strips():
    print("place: devices of two widths go into two strips")
    devices = [nmos("M0", "P", "A", "Q", 0.6), nmos("M1", "Q", "B", "R", 0.8)]
    assert sorted(strip.width for strip in strips_of(devices, "nmos")) == [0.6, 0.8]


@pytest.mark.parametrize("order", [1, -1])
def test_pmos_row_takes_the_best_alignment(order):
    print("place: the PMOS row lands on the columns of its nets, whichever way the loads are listed")
    pmos = [Device("P0", "sg13_lv_pmos", "Y", "Y_N", "VDD", "VDD", 0.4),
            Device("P1", "sg13_lv_pmos", "Y_N", "Y", "VDD", "VDD", 0.4)][::order]
    placement = place(XOR, pmos, 0.845, 0.255, -2, -2)
    nmos_strips = [strip for strip in placement.strips if strip.kind == "nmos"]
    pmos_strips = [strip for strip in placement.strips if strip.kind == "pmos"]
    assert alignment_cost(nmos_strips, pmos_strips) == 0


def test_access_count_by_hand():
    print("route: access points of a pin bar against a hand count")
    rules, template = default_rules(), build_template("vbn")

    # a via box reaches 0.145 um each way, so a bar from 0.095 to 0.865 holds x = 0.24 and 0.72
    assert access_count(0.095, 0.865, rules, template) == 2
    assert access_count(0.100, 0.865, rules, template) == 1
    assert access_count(0.095, 0.860, rules, template) == 1
    assert access_count(0.095, 1.345, rules, template) == 3


def small_grid(columns=6):
    return route.Grid(range(columns), lambda c: 0.255 * c, lambda j: 0.42 * j, [],
                      lambda c, j: True, lambda c, j: j in (6, 7, 8))


def terminal(name, *nodes):
    return route.Terminal(name, frozenset(nodes))


def test_router_joins_terminals_without_collisions():
    print("route: two nets that cross are routed apart")
    grid = small_grid()
    nets = [route.Net("P", [terminal("p0", ("m1", 0, 7)), terminal("p1", ("m1", 5, 7))]),
            route.Net("Q", [terminal("q0", ("m1", 2, 4)), terminal("q1", ("m1", 2, 10))])]
    routes = route.Router(grid, nets).route()
    owners = {}
    for node, net in routes.owner.items():
        owners.setdefault(net, set()).add(node)
    for name in ("P", "Q"):
        graph = nx.Graph(list(routes.edges[name]))
        assert nx.is_connected(graph)
    for node in owners["P"]:
        assert not ({node} | set(route.neighbours(node))) & owners["Q"]


def test_router_gives_up_after_its_rounds():
    print("route: a net with no way through fails after the fixed number of rounds")
    grid = route.Grid(range(3), lambda c: 0.255 * c, lambda j: 0.42 * j, [], lambda c, j: True, lambda c, j: False)
    nets = [route.Net("P", [terminal("p0", ("m1", 0, 7)), terminal("p1", ("m1", 2, 7))]),
            route.Net("Q", [terminal("q0", ("m1", 1, 2)), terminal("q1", ("m1", 1, 12))])]
    with pytest.raises(route.RouteError, match=f"{route.ROUNDS} rounds"):
        route.Router(grid, nets).route()
