"""POR top layout"""

from __future__ import annotations

import dataclasses
import math
from dataclasses import dataclass, field
from functools import cached_property

from aberset.magic import Rect, Script, snap
from aberset.por import block, detector
from aberset.por.sizes import Sizes, load
from aberset.primitives import CapacitorArray, Device, DeviceRow, GuardRing, PnpArray, ResistorArray
from aberset.primitives.mos_row import RowCell
from aberset.primitives.capacitor_array import STRAP_WIDTH
from aberset.route import HALF, PITCH, Grid, Pin, Router

# nets of the detector's ports inside the block, where they are named otherwise
DETECTOR_NETS = {"clear": "bo"}

# space between cells and between a cell and the block's ring
GAP = 2.8

# the block's p-tap ring, its sides centred on the routing lattice
RING_WIDTH = 1.2

# centre of the ring's left and bottom sides
RING_CENTRE = 0.8

# metal3 keeps this far from a MIM bottom plate unless it is part of it (capm.2b_a, capm.11)
MIM_KEEP_OUT = 1.25

# vdd rail along the top, three lattice rows of metal3
RAIL_ROWS = 3

# via shapes around a landing, relative to the node
VIA2 = Rect(-HALF, -HALF, HALF, HALF)
VIA1_BELOW = Rect(-0.2, -0.35, 0.2, 0.0)
VIA1 = Rect(-0.2, -0.2, 0.2, 0.2)
VIA4 = 1.18


def lattice_up(value: float) -> float:
    """Smallest value on the lattice at or above value."""
    return round(math.ceil(round(value / PITCH, 6)) * PITCH, 6)


def lattice_down(value: float) -> float:
    return round(math.floor(round(value / PITCH, 6)) * PITCH, 6)


def nearest(value: float) -> float:
    return round(round(value / PITCH) * PITCH, 6)


@dataclass
class Placed:
    """One subcell in the block, with the block's net on each of its ports."""

    name: str
    cell: object
    nets: dict[str, str]
    x: float = 0.0
    y: float = 0.0

    @property
    def outline(self) -> Rect:
        return self.cell.outline.moved(self.x, self.y)

    def net(self, port: str) -> str:
        return self.nets.get(port, port)


def device(stack, name: str | None = None, drain: str | None = None, source: str | None = None,
           series: int | None = None) -> Device:
    if stack.size.fingers != 1:
        raise ValueError(f"{stack.name} has {stack.size.fingers} fingers; the layout draws one")
    return Device(name or stack.name, drain or stack.drain, stack.gate, source or stack.source,
                  stack.size.w, stack.size.l, series or stack.size.series)


@dataclass
class PorLayout:
    sizes: Sizes = field(default_factory=load)

    name = "por"
    draws_pnp = True

    # ---- devices ----

    @cached_property
    def stacks(self) -> dict:
        # the detector's own port nets take the names that the block gives them
        found = {}
        for stack in detector.Detector(self.sizes).devices():
            nets = {name: DETECTOR_NETS.get(getattr(stack, name), getattr(stack, name))
                    for name in ("drain", "gate", "source", "bulk")}
            found[stack.name] = dataclasses.replace(stack, **nets)
        for _, stacks in block.Por(self.sizes).groups():
            found.update({stack.name: stack for stack in stacks})
        return found

    def split(self, name: str, parts: int) -> list[Device]:
        """A series stack cut into equal parts, drain side first, for rows of their own."""
        stack = self.stacks[name]
        series = stack.size.series
        if series % parts:
            raise ValueError(f"{name} has {series} gates, not a multiple of {parts}")
        step = series // parts
        tag = name.removeprefix("x")
        nodes = [stack.drain] + [f"{tag}_{series - index * step}" for index in range(1, parts)] + [stack.source]
        return [device(stack, f"{name}_{index}", nodes[index], nodes[index + 1], step) for index in range(parts)]

    def row(self, name: str, kind: str, bulk: str, names: list) -> DeviceRow:
        parts = []
        for entry in names:
            parts.append(entry if isinstance(entry, Device) else device(self.stacks[entry]))
        return DeviceRow(f"por_{name}", kind, bulk, tuple(parts))

    @cached_property
    def rows(self) -> dict[str, DeviceRow]:
        sense = self.split("xpu", 2)
        pulldown = self.split("xmpd", 2)
        return {
            "sense_low": self.row("sense_low", "p", "ve", [sense[1]]),
            "sense_high": self.row("sense_high", "p", "ve", [sense[0]]),
            "timer": self.row("timer", "p", "ve", ["xmt", "xtp", "xip", "xnp2", "xnp1"]),
            "detector_n": self.row("detector_n", "n", "vss", ["xmr", "xmc", "xmb", "xtn", "xin", "xnn1", "xnn2"]),
            "brownout_n": self.row("brownout_n", "n", "vss", ["xm10", pulldown[1]]),
            "logic_p": self.row("logic_p", "p", "vdd", [
                "xm0", "xm13", "xl1pb", "xl1pa", "xl2pb", "xl2pa", "xb1p", "xb3p", "xb4p", "xb2p",
                "xbo1p", "xbo2p", "xo1p", "xo2p", "xo3p"]),
            "logic_n": self.row("logic_n", "n", "vss", [
                "xclamp", pulldown[0], "xmpb", "xl1n", "xmset", "xl2n", "xb1n", "xb3n", "xb4n", "xb2n",
                "xmbo", "xmbn", "xmbp", "xbo1n", "xbo2n", "xo1n", "xo2n", "xo3n"]),
            "brownout_p": self.row("brownout_p", "p", "n4", ["xch", "xm9"]),
        }

    def subcells(self) -> list:
        """Every cell that the block places, each once, primitives first."""
        found = {}
        for placed in self.placed:
            found.setdefault(placed.cell.name, placed.cell)
        return list(found.values())

    # ---- floorplan ----

    @cached_property
    def slots(self) -> list[list[Placed]]:
        """Cells from the bottom slot up, each slot from left to right."""
        sizes = self.sizes
        rows = self.rows
        pair_nets = {"da": "a", "ga": "a", "db": "b", "gb": "b", "s": "s", "bulk": "s"}
        copy_nets = {"da": "det", "ga": "a", "db": "y", "gb": "b", "s": "s", "bulk": "s"}
        return [
            [Placed("xmirror", detector.mirror(sizes),
                    {"in": "y", "out0": "det", "out1": "nb", "s": "vss", "bulk": "vss"})],
            [Placed("xcopies", detector.copy_pair(sizes), copy_nets),
             Placed("xsense_low", rows["sense_low"], {})],
            [Placed("xres", detector.resistor_array(sizes),
                    {"r1a": "b", "r1b": "q1", "r2a": "ve", "r2b": "s", "vss": "vss"}),
             Placed("xpnp", detector.pnp_array(), {"e0": "a", "e1": "q1", "vss": "vss"}),
             Placed("xct", detector.timer_capacitor(sizes), {"top": "t", "bottom": "vss"}),
             Placed("xlogic_n", rows["logic_n"], {}),
             Placed("xlogic_p", rows["logic_p"], {}),
             Placed("xbrownout_p", rows["brownout_p"], {}),
             Placed("xc1", block.LATCH_CAP, {"top": "n1", "bottom": "vdd"}),
             Placed("xchold", block.HOLD_CAP, {"top": "n4", "bottom": "vss"})],
            [Placed("xdiodes", detector.diode_pair(sizes), pair_nets),
             Placed("xsense_high", rows["sense_high"], {})],
            [Placed("xtimer", rows["timer"], {}),
             Placed("xdetector_n", rows["detector_n"], {}),
             Placed("xbrownout_n", rows["brownout_n"], {})],
        ]

    @cached_property
    def placed(self) -> list[Placed]:
        start = RING_CENTRE + RING_WIDTH / 2 + GAP
        y = start
        found = []
        for slot in self.slots:
            x = start
            top = y
            for column in self.stacked(slot):
                width = max(item.cell.outline.width for item in column)
                level = y
                for item in column:
                    self.put(item, x, level)
                    level = item.outline.y1 + GAP
                    top = max(top, item.outline.y1)
                x += width + GAP
            found += slot
            y = top + GAP
        return found

    def stacked(self, slot: list[Placed]) -> list[list[Placed]]:
        """Columns of the slot, one cell each."""
        return [[item] for item in slot]

    def put(self, item: Placed, x: float, y: float) -> None:
        """Place item with its outline's lower left at or just above (x, y), on the lattice where it lands."""
        outline = item.cell.outline
        item.x = snap(x - outline.x0)
        cell = item.cell
        if isinstance(cell, RowCell):
            # the lowest track on a lattice row
            track = cell.row.bottom_track(cell.row.bottom_nets[0])
            item.y = round(lattice_up(y - outline.y0 + track) - track, 6)
        elif isinstance(cell, (PnpArray, ResistorArray)):
            # the ring's bottom side 0.15 um under a lattice row, as for the rows
            centre = cell.guard_ring.outer.y0 + cell.guard_ring.width / 2
            offset = centre + 0.15
            item.y = round(lattice_up(y - outline.y0 + offset) - offset, 6)
        else:
            item.y = snap(y - outline.y0)

    @cached_property
    def ring(self) -> GuardRing:
        """The block's p-tap ring around every cell and the vdd rail, its sides centred on the lattice."""
        right = max(item.outline.x1 for item in self.placed)
        top = max(item.outline.y1 for item in self.placed)
        centre = Rect(RING_CENTRE, RING_CENTRE, lattice_up(right + GAP + RING_WIDTH / 2),
                      lattice_up(top + 2 * GAP + RAIL_ROWS * PITCH + RING_WIDTH / 2))
        inner = centre.grown(-RING_WIDTH / 2)
        return GuardRing(inner, width=RING_WIDTH, kind="p", net="vss", thick_oxide=True)

    @property
    def outline(self) -> Rect:
        return self.ring.outer

    @property
    def area(self) -> float:
        return self.outline.width * self.outline.height

    # ---- routing ----

    @cached_property
    def grid(self) -> Grid:
        return Grid(self.outline, (0.0, 0.0))

    def track_pins(self, item: Placed) -> list[Pin]:
        row = item.cell.row
        ring = row.guard_ring
        pins = []
        tracks = [(net, row.bottom_track(net), "bottom") for net in row.bottom_nets]
        tracks += [(net, row.top_track(net), "top") for net in row.top_nets]
        for port, track, side in tracks:
            left, right = row.track_span(port, side)
            places_x = list(range(self.grid.column(lattice_up(item.x + left + HALF)),
                                  self.grid.column(lattice_down(item.x + right - HALF)) + 1))
            level = self.grid.row(round(item.y + track, 6))
            pins.append(Pin(item.net(port), f"{item.name}.{port}", 0,
                            tuple((column, level) for column in places_x), (("via2", VIA2),)))
        # ring: bottom side, one row under the lowest track
        lowest = min(row.bottom_track(net) for net in row.bottom_nets)
        level = self.grid.row(round(item.y + lowest - PITCH, 6))
        ring_x = list(range(self.grid.column(lattice_up(item.x + ring.outer.x0 + 0.5)),
                            self.grid.column(lattice_down(item.x + ring.outer.x1 - 0.5)) + 1))
        pins.append(Pin(item.net(row.bulk), f"{item.name}.ring", 0, tuple((column, level) for column in ring_x),
                        (("via1", VIA1_BELOW), ("via2", VIA2))))
        return pins

    def ring_pin(self, item: Placed, ring: GuardRing, stubs: list[float] = ()) -> Pin:
        """Landings on the bottom side of a primitive's p-tap ring, clear of the port stubs that cross it."""
        centre = item.y + ring.outer.y0 + ring.width / 2
        level = self.grid.row(round(centre + 0.15, 6))
        columns = range(self.grid.column(lattice_up(item.x + ring.outer.x0 + 0.5)),
                        self.grid.column(lattice_down(item.x + ring.outer.x1 - 0.5)) + 1)
        clear = [column for column in columns
                 if all(abs(self.grid.x(column) - (item.x + stub)) > 1.2 for stub in stubs)]
        return Pin(item.net("vss"), f"{item.name}.ring", 0, tuple((column, level) for column in clear),
                   (("via1", VIA1_BELOW), ("via2", VIA2)))

    def stub_pin(self, item: Placed, port: str, stub: Rect, layer: str, end: int) -> tuple[Pin, list]:
        """A port stub on metal2 or metal3, carried past the cell's outline to the nearest lattice node."""
        stub = stub.moved(item.x, item.y)
        outline = item.outline
        node_x = nearest((stub.x0 + stub.x1) / 2)
        if end == 0:
            node_y = lattice_down(outline.y0 - HALF - 0.3)
            jog = Rect(min(node_x - HALF, stub.x0), node_y - HALF, max(node_x + HALF, stub.x1), stub.y0 + 0.1)
        else:
            node_y = lattice_up(outline.y1 + HALF + 0.3)
            jog = Rect(min(node_x - HALF, stub.x0), stub.y1 - 0.1, max(node_x + HALF, stub.x1), node_y + HALF)
        shapes = [(layer, jog.moved(-node_x, -node_y))]
        if layer == "metal2":
            shapes.append(("via2", VIA2))
        place = (self.grid.column(node_x), self.grid.row(node_y))
        pin = Pin(item.net(port), f"{item.name}.{port}", 0, (place,), tuple(shapes), reserved=True)
        kept = jog if layer == "metal3" else self.grid.node_rect(*place)
        return pin, [(0, kept, item.net(port))]

    def pins(self) -> tuple[list[Pin], list, list]:
        """Pins of every placed cell, the metal they keep from other nets, and the extra drawing."""
        pins, blocks, drawing = [], [], []
        for item in self.placed:
            cell = item.cell
            if isinstance(cell, RowCell):
                pins += self.track_pins(item)
            elif isinstance(cell, PnpArray):
                # e0 leaves on metal2 at the top, e1 on metal3 at the bottom, across the ring
                e1 = cell.e1_stub
                pins.append(self.ring_pin(item, cell.guard_ring, [(e1.x0 + e1.x1) / 2]))
                for port, stub, layer, end in (("e0", cell.e0_lane, "metal2", 1), ("e1", e1, "metal3", 0)):
                    pin, kept = self.stub_pin(item, port, stub, layer, end)
                    pins.append(pin)
                    blocks += kept
                # the e1 bus and its stub are metal3 of q1
                for rect in (cell.e1_bus, e1):
                    blocks.append((0, rect.moved(item.x, item.y), item.net("e1")))
            elif isinstance(cell, ResistorArray):
                terminals = cell.terminals()
                bottom = [(stub.x0 + stub.x1) / 2 for _, end, _, stub, _ in terminals if end == 0]
                pins.append(self.ring_pin(item, cell.guard_ring, bottom))
                for port, end, _, stub, _ in terminals:
                    pin, kept = self.stub_pin(item, port, stub, "metal2", end)
                    pins.append(pin)
                    blocks += kept
            elif isinstance(cell, CapacitorArray):
                made, kept, drawn = self.capacitor_pins(item)
                pins += made
                blocks += kept
                drawing += drawn
        return pins, blocks, drawing

    def capacitor_pins(self, item: Placed) -> tuple[list, list, list]:
        cell = item.cell
        plate = cell.bottom_plate.moved(item.x, item.y)
        stub = cell.bottom_stub.moved(item.x, item.y)
        bus = cell.top_bus.moved(item.x, item.y)
        top_net, bottom_net = item.net("top"), item.net("bottom")
        # metal3 that is not the bottom plate keeps 1.2 um from it (capm.2b_a)
        blocks = [(0, plate, None, MIM_KEEP_OUT), (1, plate.grown(0.1), None)]

        # bottom: the metal3 stub carried down past the keep-out to a lattice node
        node_x = nearest((stub.x0 + stub.x1) / 2)
        node_y = lattice_down(plate.y0 - MIM_KEEP_OUT - HALF - 0.05)
        tail = Rect(node_x - HALF, node_y - HALF, node_x + HALF, stub.y0 + 0.1)
        drawing = [("metal3", tail)]
        blocks.append((0, tail, bottom_net))
        bottom = Pin(bottom_net, f"{item.name}.bottom", 0, ((self.grid.column(node_x), self.grid.row(node_y)),),
                     (), reserved=True)

        # top: the metal5 bus carried up past the plate to a via4 on a metal4 landing
        node_x = lattice_up(bus.x0 + VIA4 / 2 + 0.2)
        node_y = lattice_up(plate.y1 + 0.3 + VIA4 / 2)
        landing = Rect(node_x - VIA4 / 2, node_y - VIA4 / 2, node_x + VIA4 / 2, node_y + VIA4 / 2)
        drawing += [("metal5", Rect(bus.x0, bus.y0, max(bus.x0 + STRAP_WIDTH, landing.x1 + 0.2),
                                    max(bus.y1, landing.y1 + 0.2))),
                    ("via4", landing)]
        blocks.append((1, landing, top_net))
        top = Pin(top_net, f"{item.name}.top", 1, ((self.grid.column(node_x), self.grid.row(node_y)),),
                  (), reserved=True)
        return [bottom, top], blocks, drawing

    @cached_property
    def rail(self) -> Rect:
        """vdd rail on metal3 along the top, inside the ring."""
        inner = self.ring.inner
        y1 = lattice_down(inner.y1 - GAP / 2)
        y0 = round(y1 - (RAIL_ROWS - 1) * PITCH, 6)
        x0, x1 = lattice_up(inner.x0 + GAP), lattice_down(inner.x1 - GAP)
        return Rect(x0 - HALF, y0 - HALF, x1 + HALF, y1 + HALF)

    def fixed_pins(self) -> list[Pin]:
        grid = self.grid
        ring = self.ring
        # the block ring: every lattice node along the centres of its sides
        centre = ring.inner.grown(RING_WIDTH / 2)
        columns = range(grid.column(centre.x0), grid.column(centre.x1) + 1)
        rows = range(grid.row(centre.y0), grid.row(centre.y1) + 1)
        places = {(column, rows[0]) for column in columns} | {(column, rows[-1]) for column in columns}
        places |= {(columns[0], row) for row in rows} | {(columns[-1], row) for row in rows}
        vss = Pin("vss", "ring", 0, tuple(sorted(places)), (("via1", VIA1), ("via2", VIA2)), reserved=True)

        rail = self.rail
        places = [(column, row) for column in range(grid.column(rail.x0 + HALF), grid.column(rail.x1 - HALF) + 1)
                  for row in range(grid.row(rail.y0 + HALF), grid.row(rail.y1 - HALF) + 1)]
        vdd = Pin("vdd", "rail", 0, tuple(places), (), reserved=True)

        # output pads at the right end of the rail's row, under it
        outputs = []
        column = grid.column(rail.x1 - HALF)
        row = grid.row(rail.y0 + HALF) - 2
        for index, net in enumerate(("por", "por_n")):
            outputs.append(Pin(net, f"pad.{net}", 0, ((column - 3 * index, row),), (), reserved=True))
        return [vss, vdd] + outputs

    @cached_property
    def parts(self) -> tuple[list[Pin], list, list]:
        return self.pins()

    @cached_property
    def router(self) -> Router:
        router = Router(self.grid)
        pins, blocks, _ = self.parts
        for layer, rect, net, *margin in blocks:
            router.grid.block(layer, rect, net, *margin)
        for pin in self.fixed_pins() + pins:
            router.add(pin)
        router.run()
        return router

    # ---- drawing ----

    def port_shapes(self) -> list[tuple[str, str, Rect]]:
        grid = self.grid
        ports = []
        bottom = self.ring.sides()[0]
        ports.append(("vss", "metal1", Rect(bottom.x0 + 2, bottom.y0, bottom.x0 + 4, bottom.y1)))
        rail = self.rail
        ports.append(("vdd", "metal3", Rect(rail.x0, rail.y0, rail.x0 + 2, rail.y1)))
        for pin in self.fixed_pins()[2:]:
            column, row = pin.places[0]
            ports.append((pin.net, "metal3", grid.node_rect(column, row)))
        return ports

    def script(self) -> Script:
        script = Script()
        router = self.router

        script.comment("Place cells")
        for item in self.placed:
            script.lines.append("box 0 0 0 0")
            script.lines.append(f"getcell {item.cell.name} child 0 0 parent {snap(item.x):.3f}um {snap(item.y):.3f}um")
            script.lines.append(f"identify {item.name}")

        script.comment("Block ring and vdd rail")
        script.extend(self.ring.script())
        script.paint("metal3", self.rail)

        script.comment("Capacitor landings")
        for layer, rect in self.parts[2]:
            script.paint(layer, rect)

        script.comment("Routes")
        for layer, rect in router.shapes():
            script.paint(layer, rect)

        script.comment("Label ports")
        for net, layer, rect in self.port_shapes():
            script.port(net, layer, rect, ("vdd", "vss", "por_n", "por").index(net) + 1)
        return script

    def magic_tcl(self) -> str:
        return self.script().text()

    def spice(self) -> str:
        return block.Por(self.sizes).spice()
