"""Lattice router"""

import itertools

import pytest

from aberset.magic import Rect
from aberset.route import HALF, PITCH, SPACING, Grid, Pin, RouteError, Router


def grid(columns=20, rows=10):
    return Grid(Rect(0, 0, columns * PITCH, rows * PITCH))


def pin(net, name, places, layer=0, shapes=(("via2", Rect(-HALF, -HALF, HALF, HALF)),), reserved=True):
    return Pin(net, name, layer, tuple(places), shapes, reserved)


def gap(a: Rect, b: Rect) -> float:
    dx = max(a.x0 - b.x1, b.x0 - a.x1, 0)
    dy = max(a.y0 - b.y1, b.y0 - a.y1, 0)
    return (dx * dx + dy * dy) ** 0.5


def test_two_pins_joined_straight():
    print("route: two pins on one lattice row")
    router = Router(grid())
    router.add(pin("a", "left", [(2, 5)]))
    router.add(pin("a", "right", [(12, 5)]))
    router.run()
    path = router.routes["a"].paths[0]
    assert {node[0] for node in path} == {0}, "a straight run across stays on metal3"
    assert len(path) == 11


def test_block_forces_a_detour_and_wrong_net_never_crosses():
    print("route: a blocked column between two pins")
    router = Router(grid())
    router.grid.block(0, Rect(6 * PITCH - 0.1, 0, 6 * PITCH + 0.1, 10 * PITCH), None)
    router.grid.block(1, Rect(6 * PITCH - 0.1, 0, 6 * PITCH + 0.1, 7 * PITCH), None)
    router.add(pin("a", "left", [(2, 2)]))
    router.add(pin("a", "right", [(10, 2)]))
    router.run()
    path = router.routes["a"].paths[0]
    assert all(not (node[1] == 6 and (node[0] == 0 or node[2] < 8)) for node in path)
    assert max(node[2] for node in path) >= 8


def test_unreachable_pin_fails():
    print("route: a pin walled in")
    router = Router(grid())
    for layer in (0, 1):
        router.grid.block(layer, Rect(8 * PITCH, 0, 8 * PITCH + 0.1, 10 * PITCH), None)
    router.add(pin("a", "left", [(2, 2)]))
    router.add(pin("a", "right", [(14, 2)]))
    with pytest.raises(RouteError, match="no way found to right"):
        router.run()


def test_single_pin_net_fails():
    router = Router(grid())
    router.add(pin("a", "only", [(2, 2)]))
    with pytest.raises(RouteError, match="only 1 pin"):
        router.run()


def test_pin_without_place_or_off_grid_fails():
    with pytest.raises(RouteError, match="no place"):
        pin("a", "empty", [])
    router = Router(grid())
    with pytest.raises(RouteError, match="off the grid"):
        router.add(pin("a", "outside", [(40, 2)]))
    with pytest.raises(RouteError, match="off the lattice"):
        router.grid.column(0.5)


def test_no_via_on_a_pad_place():
    print("route: pins on metal3 pads one above the other")
    router = Router(grid())
    router.add(pin("a", "low", [(5, 1)]))
    router.add(pin("a", "high", [(5, 8)]))
    router.run()
    path = router.routes["a"].paths[0]
    for node, following in zip(path, path[1:]):
        if node[0] != following[0]:
            assert node[1:] not in {(5, 1), (5, 8)}, "a via3 on a via2 pad leaves under 0.24 um2 of metal3"


def test_nets_keep_their_spacing():
    print("route: three crossing nets")
    router = Router(grid(24, 16))
    router.add(pin("a", "a0", [(1, 8)]))
    router.add(pin("a", "a1", [(22, 8)]))
    router.add(pin("b", "b0", [(11, 1)]))
    router.add(pin("b", "b1", [(11, 14)]))
    router.add(pin("c", "c0", [(3, 3)]))
    router.add(pin("c", "c1", [(20, 13)]))
    router.run()
    shapes = {}
    for net, route in router.routes.items():
        single = Router(router.grid)
        single.routes = {net: route}
        shapes[net] = single.shapes()
    for first, second in itertools.combinations(shapes, 2):
        for layer_a, rect_a in shapes[first]:
            for layer_b, rect_b in shapes[second]:
                same = layer_a == layer_b or "via3" in (layer_a, layer_b)
                if same and layer_a != "via2" and layer_b != "via2":
                    assert gap(rect_a, rect_b) >= SPACING - 1e-9, f"{first} and {second} too close"


def test_track_pin_lands_once_and_other_places_stay_open():
    print("route: a track with many places")
    router = Router(grid())
    router.add(pin("a", "track", [(column, 2) for column in range(2, 15)], reserved=False))
    router.add(pin("a", "stub", [(8, 7)]))
    router.run()
    landings = router.routes["a"].landings
    assert [landing[0].name for landing in landings] == ["stub", "track"] or \
        [landing[0].name for landing in landings] == ["track", "stub"]
    # no via3 may sit on either pad, so the route steps one column aside before it drops
    track_place = [place for found, place in landings if found.name == "track"][0]
    assert track_place[1] == 2 and abs(track_place[0] - 8) <= 1
