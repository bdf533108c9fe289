"""Grid router on metal3 and metal4"""

from __future__ import annotations

import heapq
import math
from dataclasses import dataclass, field

from aberset.magic import Rect

# one lattice for both layers: 0.4 um wires keep 0.4 um apart, over the 0.3 um that both need
PITCH = 0.8
HALF = 0.2
SPACING = 0.3
LAYERS = ("metal3", "metal4")
VIA = "via3"

# metal3 runs across and metal4 up; a wire the other way costs this much more
WRONG_WAY = 4.0
VIA_COST = 2.0

# a route over another net's free pin place costs this much more, so the place stays open
PIN_PENALTY = 6.0

BLOCKED = "#"


class RouteError(Exception):
    pass


@dataclass(frozen=True)
class Pin:
    """Places on the lattice where a net may land, and what joins each place to the pin's own metal."""

    net: str
    name: str
    layer: int
    places: tuple[tuple[int, int], ...]
    shapes: tuple = ()          # (layer, Rect) drawn at the chosen place, given in the place's own offsets
    reserved: bool = False      # the places are kept from other nets

    def __post_init__(self):
        if not self.places:
            raise RouteError(f"pin {self.name} of {self.net} has no place on the lattice")


@dataclass
class Route:
    net: str
    paths: list[list[tuple[int, int, int]]] = field(default_factory=list)
    landings: list[tuple[Pin, tuple[int, int]]] = field(default_factory=list)


class Grid:
    def __init__(self, area: Rect, origin: tuple[float, float] = (0.0, 0.0)):
        self.x0, self.y0 = origin
        self.columns = math.floor((area.x1 - self.x0) / PITCH) + 1
        self.rows = math.floor((area.y1 - self.y0) / PITCH) + 1
        self.first = (max(0, math.ceil((area.x0 - self.x0) / PITCH)), max(0, math.ceil((area.y0 - self.y0) / PITCH)))
        self.owner: list[dict[tuple[int, int], str]] = [{}, {}]
        self.soft: list[dict[tuple[int, int], set[str]]] = [{}, {}]
        # places where a via2 lands on a small pad; a via3 there would leave too little metal3
        self.pads: set[tuple[int, int]] = set()
        # nodes that the named nets must not take, to keep them off a sensitive wire
        self.avoid: list[dict[tuple[int, int], set[str]]] = [{}, {}]

    def x(self, column: int) -> float:
        return round(self.x0 + column * PITCH, 6)

    def y(self, row: int) -> float:
        return round(self.y0 + row * PITCH, 6)

    def column(self, x: float) -> int:
        index = round((x - self.x0) / PITCH)
        if abs(self.x(index) - x) > 1e-6:
            raise RouteError(f"x {x} is off the lattice")
        return index

    def row(self, y: float) -> int:
        index = round((y - self.y0) / PITCH)
        if abs(self.y(index) - y) > 1e-6:
            raise RouteError(f"y {y} is off the lattice")
        return index

    def inside(self, column: int, row: int) -> bool:
        return self.first[0] <= column < self.columns and self.first[1] <= row < self.rows

    def node_rect(self, column: int, row: int) -> Rect:
        x, y = self.x(column), self.y(row)
        return Rect(x - HALF, y - HALF, x + HALF, y + HALF)

    def nodes_near(self, rect: Rect, margin: float) -> list[tuple[int, int]]:
        """Nodes whose wire square comes within margin of rect."""
        reach = HALF + margin
        low_column = math.ceil((rect.x0 - reach - self.x0) / PITCH - 1e-9)
        high_column = math.floor((rect.x1 + reach - self.x0) / PITCH + 1e-9)
        low_row = math.ceil((rect.y0 - reach - self.y0) / PITCH - 1e-9)
        high_row = math.floor((rect.y1 + reach - self.y0) / PITCH + 1e-9)
        found = []
        for column in range(low_column, high_column + 1):
            for row in range(low_row, high_row + 1):
                x, y = self.x(column), self.y(row)
                # strictly closer than the margin; touching at the margin is legal
                if (x + reach > rect.x0 + 1e-9 and x - reach < rect.x1 - 1e-9
                        and y + reach > rect.y0 + 1e-9 and y - reach < rect.y1 - 1e-9):
                    found.append((column, row))
        return found

    def claim(self, layer: int, node: tuple[int, int], net: str) -> None:
        held = self.owner[layer].get(node)
        if held is None or held == net:
            self.owner[layer][node] = net
        else:
            self.owner[layer][node] = BLOCKED

    def block(self, layer: int, rect: Rect, net: str | None = None, margin: float = SPACING) -> None:
        """Metal of net (None: of no net a route may join) on one layer; nodes nearer than margin are kept from others."""
        for node in self.nodes_near(rect, margin):
            self.claim(layer, node, net or BLOCKED)

    def keep_away(self, layer: int, rect: Rect, nets: tuple[str, ...], margin: float) -> None:
        """Keep the nets' wires on one layer at least margin from rect."""
        for node in self.nodes_near(rect, margin):
            self.avoid[layer].setdefault(node, set()).update(nets)

    def free(self, layer: int, node: tuple[int, int], net: str) -> bool:
        if not self.inside(*node):
            return False
        if net in self.avoid[layer].get(node, ()):
            return False
        held = self.owner[layer].get(node)
        return held is None or held == net

    def cost_over(self, layer: int, node: tuple[int, int], net: str) -> float:
        nets = self.soft[layer].get(node)
        if nets and (len(nets) > 1 or net not in nets):
            return PIN_PENALTY
        return 0.0


class Router:
    def __init__(self, grid: Grid):
        self.grid = grid
        self.pins: dict[str, list[Pin]] = {}
        self.routes: dict[str, Route] = {}

    def add(self, pin: Pin) -> None:
        if pin.layer == 0 and pin.shapes:
            self.grid.pads.update(pin.places)
        for place in pin.places:
            if not self.grid.inside(*place):
                raise RouteError(f"pin {pin.name} of {pin.net} lies off the grid at {place}")
            if pin.reserved:
                self.grid.claim(pin.layer, place, pin.net)
            else:
                self.grid.soft[pin.layer].setdefault(place, set()).add(pin.net)
        self.pins.setdefault(pin.net, []).append(pin)

    def order(self) -> list[str]:
        """Nets with the smallest span first, so that short local nets find the direct way."""
        def span(net):
            places = [place for pin in self.pins[net] for place in pin.places]
            columns = [place[0] for place in places]
            rows = [place[1] for place in places]
            return (max(columns) - min(columns)) + (max(rows) - min(rows))
        return sorted(self.pins, key=lambda net: (span(net), net))

    def run(self) -> dict[str, Route]:
        for net in self.order():
            self.routes[net] = self.connect(net)
        return self.routes

    def connect(self, net: str) -> Route:
        pins = sorted(self.pins[net], key=lambda pin: len(pin.places))
        route = Route(net)
        if len(pins) < 2:
            raise RouteError(f"net {net} has only {len(pins)} pin")
        start = pins[0]
        tree: dict[tuple[int, int, int], Pin | None] = {(start.layer, *place): start for place in start.places}
        waiting = pins[1:]
        while waiting:
            targets = {}
            for pin in waiting:
                for place in pin.places:
                    targets[(pin.layer, *place)] = pin
            path = self.search(net, tree, targets)
            if path is None:
                names = ", ".join(pin.name for pin in waiting)
                raise RouteError(f"net {net}: no way found to {names}")
            head, tail = path[0], path[-1]
            if tree.get(head) is not None:
                route.landings.append((tree[head], head[1:]))
            reached = targets[tail]
            route.landings.append((reached, tail[1:]))
            route.paths.append(path)
            for node in path:
                tree.setdefault(node, None)
                self.grid.claim(node[0], node[1:], net)
            for place in reached.places:
                tree.setdefault((reached.layer, *place), reached)
            waiting.remove(reached)
        # a pin's place where no route landed stays open to other nets
        return route

    def search(self, net: str, tree: dict, targets: dict) -> list | None:
        grid = self.grid
        columns = [node[1] for node in targets]
        rows = [node[2] for node in targets]
        box = (min(columns), max(columns), min(rows), max(rows))

        def guess(node):
            column, row = node[1], node[2]
            dx = max(box[0] - column, 0, column - box[1])
            dy = max(box[2] - row, 0, row - box[3])
            return (dx + dy) * PITCH

        frontier = []
        best = {}
        came = {}
        for node in tree:
            if grid.free(node[0], node[1:], net):
                best[node] = 0.0
                came[node] = None
                heapq.heappush(frontier, (guess(node), 0.0, node))
        while frontier:
            _, cost, node = heapq.heappop(frontier)
            if cost > best.get(node, math.inf):
                continue
            if node in targets and node not in tree:
                path = [node]
                while came[path[-1]] is not None:
                    path.append(came[path[-1]])
                return path[::-1]
            layer, column, row = node
            steps = []
            for dc, dr in ((1, 0), (-1, 0), (0, 1), (0, -1)):
                along = (dc != 0) == (layer == 0)
                steps.append(((layer, column + dc, row + dr), PITCH * (1 if along else WRONG_WAY)))
            if (column, row) not in grid.pads:
                steps.append(((1 - layer, column, row), VIA_COST))
            for following, step in steps:
                if not grid.free(following[0], following[1:], net):
                    continue
                if following[0] != layer and not grid.free(layer, (column, row), net):
                    continue
                total = cost + step + grid.cost_over(following[0], following[1:], net)
                if total < best.get(following, math.inf) - 1e-9:
                    best[following] = total
                    came[following] = node
                    heapq.heappush(frontier, (total + guess(following), total, following))
        return None

    def shapes(self) -> list[tuple[str, Rect]]:
        """Wires, vias and pin landings of every route."""
        grid = self.grid
        drawn = []
        for route in self.routes.values():
            for path in route.paths:
                for node, following in zip(path, path[1:]):
                    if node[0] != following[0]:
                        drawn.append((VIA, grid.node_rect(*node[1:])))
                        continue
                    a, b = grid.node_rect(*node[1:]), grid.node_rect(*following[1:])
                    drawn.append((LAYERS[node[0]], Rect(min(a.x0, b.x0), min(a.y0, b.y0),
                                                        max(a.x1, b.x1), max(a.y1, b.y1))))
            for pin, place in route.landings:
                x, y = grid.x(place[0]), grid.y(place[1])
                for layer, rect in pin.shapes:
                    drawn.append((layer, rect.moved(x, y)))
        return drawn
