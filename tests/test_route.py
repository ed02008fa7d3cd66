"""Grid router tests"""

import pytest

from anquo.route import METAL1, Grid, Net, Router, RouteError

PIN_LEVELS = [1]


def node(h, level):
    return (h, level, METAL1)


def net(name, *terminals, pin=False):
    nodes = [node(*terminal) for terminal in terminals]
    return Net(name, [{item} for item in nodes], set(nodes), pin)


# A runs up slot 0 through level 1. B must lay its two-slot pin run on level 1,
# and in three slots every such run touches slot 1, which A's Metal1 spacing denies.
def crossing_nets():
    return [net("A", (0, 0), (0, 2)), net("B", (2, 0), pin=True)]


def test_two_nets_through_one_slot_fail_after_pass_limit():
    router = Router(Grid(3, 3), crossing_nets(), PIN_LEVELS, limit=5)
    with pytest.raises(RouteError) as caught:
        router.run()
    print(caught.value)
    assert "after 5 passes" in str(caught.value)


def test_same_nets_with_one_more_slot_route():
    result = Router(Grid(4, 3), crossing_nets(), PIN_LEVELS, limit=5).run()
    print(f"routed in {result.iterations} passes, pins {result.pins}")
    assert node(0, 1) in result.nodes["A"]
    assert all(h >= 2 for h, level, _ in result.nodes["B"] if level == 1)
    assert result.pins["B"][1] in PIN_LEVELS


def test_terminal_inside_other_metal1_neighbourhood_fails():
    nets = [net("A", (0, 0), (0, 2)), net("B", (1, 0), (3, 0))]
    with pytest.raises(RouteError) as caught:
        Router(Grid(4, 3), nets, PIN_LEVELS).run()
    print(caught.value)
    assert "B at (1, 0, 0)" in str(caught.value)
