"""Bandgap top layout"""

from __future__ import annotations

from dataclasses import dataclass, field
from functools import cached_property

from aberset.bandgap import block
from aberset.bandgap.sizes import Sizes, load
from aberset.magic import GRID, Rect, Script, snap
from aberset.por.layout import (GAP, RING_CENTRE, RING_WIDTH, VIA1, VIA1_BELOW, VIA2, Placed, PorLayout, device,
                                lattice_down, lattice_up, nearest)
from aberset.primitives import CapacitorArray, DeviceRow, DeviceStack, GuardRing, PnpArray, ResistorArray
from aberset.primitives.mos_row import RowCell, RowStack
from aberset.route import HALF, PITCH, SPACING, Grid, Pin, Router

# nets of the matched cells' ports in the block
SOURCE_NETS = {"g": "pg", "out0": "a", "out1": "b", "out2": "vref", "out3": "tail", "s": "vdd", "bulk": "vdd"}
PAIR_NETS = {"da": "fa", "ga": "a", "db": "fb", "gb": "b", "s": "tail", "bulk": "tail"}
RESISTOR_NETS = {"r1a": "b", "r1b": "e1", "r2a": "vref", "r2b": "e2", "vss": "vss"}
PNP_NETS = {"e0": "a", "e1": "e1", "e2": "e2", "vss": "vss"}
CAPACITOR_NETS = {"top": "pg", "bottom": "vdd"}

# the amplifier's inputs, laid by this layout itself rather than the router, as a pair of wires of equal length
INPUTS = ("a", "b")

# nets kept at least one free track from the inputs on the inputs' own layer
NOISY = ("pg", "vdd")
NOISY_MARGIN = PITCH + SPACING

PORTS = ("vdd", "vss", "vref")

# series stacks drawn as the two rows of a stack
HALVED = ("xsinka", "xsinkd", "xsinkb", "xsup")


@dataclass
class Wire:
    """One net's wire laid outside the router: metal3 and metal4 on the lattice, and the metal2 and vias that join it."""

    net: str
    segments: list[tuple[int, tuple[int, int], tuple[int, int]]] = field(default_factory=list)
    shapes: list[tuple[str, Rect]] = field(default_factory=list)

    def length(self, grid: Grid) -> float:
        """Centre-line length of the metal3 and metal4 segments."""
        total = 0.0
        for _, start, end in self.segments:
            total += abs(grid.x(end[0]) - grid.x(start[0])) + abs(grid.y(end[1]) - grid.y(start[1]))
        return round(total, 6)


@dataclass
class BandgapLayout(PorLayout):
    sizes: Sizes = field(default_factory=load)

    name = "bandgap"
    draws_pnp = True

    # ---- devices ----

    @cached_property
    def stacks(self) -> dict:
        found = {}
        for _, stacks in block.Bandgap(self.sizes).groups():
            found.update({stack.name: stack for stack in stacks})
        return found

    def devices(self, names: list) -> tuple:
        return tuple(entry if not isinstance(entry, str) else device(self.stacks[entry]) for entry in names)

    def halves(self, name: str) -> tuple:
        """A series stack cut in two, as the two rows of a stack."""
        first, second = self.split(name, 2)
        return (first,), (second,)

    @cached_property
    def joins(self) -> set[str]:
        """Nodes between the halves of a cut stack, which only the stack's own strap joins."""
        return {self.halves(name)[0][0].source for name in HALVED}

    @cached_property
    def rows(self) -> dict[str, object]:
        # An n-diffusion keeps within 15 um of a p-tap (LU.2), so an NMOS stack has two rows at most
        return {
            "sink_a": DeviceStack("bandgap_sink_a", "n", "vss", self.halves("xsinka")),
            "sink_diode": DeviceStack("bandgap_sink_diode", "n", "vss", self.halves("xsinkd")),
            "sink_b": DeviceStack("bandgap_sink_b", "n", "vss", self.halves("xsinkb")),
            "cascode_a": DeviceRow("bandgap_cascode_a", "n", "vss", self.devices(["xcasca"])),
            "cascode_b": DeviceRow("bandgap_cascode_b", "n", "vss", self.devices(["xcascb"])),
            "amplifier_p": DeviceStack("bandgap_amplifier_p", "p", "vdd", (
                self.devices(["xloadb"]), self.devices(["xloada"]), self.devices(["xbias1", "xbias2"]))),
            "cascode_diode": DeviceRow("bandgap_cascode_diode", "n", "vss", self.devices(["xcascd"])),
            "startup_p": DeviceStack("bandgap_startup_p", "p", "vdd", self.halves("xsup")),
            "startup_n": DeviceRow("bandgap_startup_n", "n", "vss", self.devices(["xsense", "xpull"])),
        }

    @cached_property
    def cells(self) -> dict[str, object]:
        return block.Bandgap(self.sizes).cells()

    # ---- floorplan ----

    @cached_property
    def bands(self) -> list[list[Placed]]:
        """Instances from the bottom band up, each band from left to right."""
        rows, cells = self.rows, self.cells
        return [
            [Placed("xsink_a", rows["sink_a"], {}),
             Placed("xsink_diode", rows["sink_diode"], {}),
             Placed("xsink_b", rows["sink_b"], {})],
            [Placed("xcascode_a", rows["cascode_a"], {}),
             Placed("xsources", cells["sources"], SOURCE_NETS),
             Placed("xcascode_b", rows["cascode_b"], {})],
            [Placed("xpair", cells["pair"], PAIR_NETS)],
            [Placed("xamplifier_p", rows["amplifier_p"], {}),
             Placed("xcascode_diode", rows["cascode_diode"], {}),
             Placed("xpnp", cells["pnp"], PNP_NETS),
             Placed("xcomp", cells["compensation"], CAPACITOR_NETS),
             Placed("xstartup_n", rows["startup_n"], {}),
             Placed("xstartup_p", rows["startup_p"], {})],
            [Placed("xres", cells["resistors"], RESISTOR_NETS)],
        ]

    @cached_property
    def axis(self) -> float:
        """Vertical line on which every matched cell is centred, far enough right for every band's left side."""
        bottom, middle, pair, core, top = self.bands
        amplifier, diode, pnp, comp, startup_n, startup_p = core
        space = GAP + GRID

        def left(items: list[Placed], centre: int) -> float:
            return items[centre].cell.outline.width / 2 + sum(item.cell.outline.width + space for item in items[:centre])

        reach = max(left(bottom, 1), left(middle, 1), left(pair, 0), left([amplifier, pnp], 1), left(top, 0))
        return round(RING_CENTRE + RING_WIDTH / 2 + GAP + reach, 6)

    @cached_property
    def placed(self) -> list[Placed]:
        start = RING_CENTRE + RING_WIDTH / 2 + GAP
        axis = self.axis
        bottom, middle, pair, core, top = self.bands

        def width(item):
            return item.cell.outline.width

        def centred(items: list[Placed], centre: int, level: float) -> float:
            """Place the items side by side, the one at centre on the axis, and return the next band's level."""
            # one grid step more than the gap, so that snapping to Magic's grid never eats into it
            space = GAP + GRID
            x = axis - width(items[centre]) / 2
            for item in reversed(items[:centre]):
                x -= width(item) + space
            for item in items:
                self.put(item, x, level)
                x += width(item) + space
            return max(item.outline.y1 for item in items) + GAP

        # the sinks' diode on the axis, a sink at each side
        y = centred(bottom, 1, start)

        # M1 to M3 and the tail on the axis, a cascode at each side
        y = centred(middle, 1, y)
        y = centred(pair, 0, y)

        # the PNP array on the axis, the amplifier's PMOS at its left, the capacitor and start-up at its right
        amplifier, diode, pnp, comp, startup_n, startup_p = core
        ceiling = centred([amplifier, pnp, comp, startup_n], 1, y)
        self.put(diode, amplifier.outline.x0, amplifier.outline.y1 + GAP)
        self.put(startup_p, comp.outline.x0, max(comp.outline.y1, startup_n.outline.y1) + GAP)
        y = max(ceiling, diode.outline.y1 + GAP, startup_p.outline.y1 + GAP)

        centred(top, 0, y)
        return [item for band in self.bands for item in band]

    def put(self, item: Placed, x: float, y: float) -> None:
        cell = item.cell
        if isinstance(cell, RowCell) and isinstance(cell.row, RowStack):
            # the lowest track of the bottom row on a lattice row, as for a single row
            outline = cell.outline
            first = cell.row.rows[0]
            track = first.bottom_track(first.bottom_nets[0])
            item.x = snap(x - outline.x0)
            item.y = round(lattice_up(y - outline.y0 + track) - track, 6)
            return
        super().put(item, x, y)

    @cached_property
    def ring(self) -> GuardRing:
        """The block's p-tap ring around every cell, its sides centred on the lattice."""
        right = max(item.outline.x1 for item in self.placed)
        top = max(item.outline.y1 for item in self.placed)
        centre = Rect(RING_CENTRE, RING_CENTRE, lattice_up(right + GAP + RING_WIDTH / 2),
                      lattice_up(top + GAP + RING_WIDTH / 2))
        inner = centre.grown(-RING_WIDTH / 2)
        return GuardRing(inner, width=RING_WIDTH, kind="p", net="vss", thick_oxide=True)

    def instance(self, name: str) -> Placed:
        for item in self.placed:
            if item.name == name:
                return item
        raise KeyError(name)

    # ---- pins ----

    def stack_pins(self, item: Placed) -> list[Pin]:
        """One pin for each net of a stack, on every track of that net, and the ring's bottom side."""
        stack = item.cell.row
        ring = stack.guard_ring
        places = {}
        for net, height, _, right in stack.tracks():
            # land inside the ring, clear of the via to the net's strap
            columns = range(self.grid.column(lattice_up(item.x + ring.outer.x0 + HALF)),
                            self.grid.column(lattice_down(item.x + right - HALF)) + 1)
            level = self.grid.row(round(item.y + height, 6))
            places.setdefault(net, []).extend((column, level) for column in columns)
        pins = [Pin(item.net(net), f"{item.name}.{net}", 0, tuple(found), (("via2", VIA2),))
                for net, found in places.items()]
        first = stack.rows[0]
        lowest = min(first.bottom_track(net) for net in first.bottom_nets)
        level = self.grid.row(round(item.y + lowest - PITCH, 6))
        ring_x = range(self.grid.column(lattice_up(item.x + ring.outer.x0 + 0.5)),
                       self.grid.column(lattice_down(item.x + ring.outer.x1 - 0.5)) + 1)
        pins.append(Pin(item.net(stack.bulk), f"{item.name}.ring", 0, tuple((column, level) for column in ring_x),
                        (("via1", VIA1_BELOW), ("via2", VIA2))))
        return pins

    def pins(self) -> tuple[list[Pin], list, list]:
        """Pins of every placed cell but the inputs', the metal they keep from other nets, and the extra drawing."""
        pins, blocks, drawing = [], [], []
        for item in self.placed:
            cell = item.cell
            if isinstance(cell, RowCell):
                pins += self.stack_pins(item) if isinstance(cell.row, RowStack) else self.track_pins(item)
            elif isinstance(cell, PnpArray):
                # e1 leaves on metal3 at the bottom and e2 at the top; e0 is the input a
                e1 = cell.e1_stub
                pins.append(self.ring_pin(item, cell.guard_ring, [(e1.x0 + e1.x1) / 2]))
                for port, stub, end in (("e1", e1, 0), ("e2", cell.e2_stub, 1)):
                    pin, kept = self.stub_pin(item, port, stub, "metal3", end)
                    pins.append(pin)
                    blocks += kept
                for rect, port in ((cell.e1_bus, "e1"), (e1, "e1"), (cell.e2_bar, "e2"), (cell.e2_stub, "e2")):
                    blocks.append((0, rect.moved(item.x, item.y), item.net(port)))
            elif isinstance(cell, ResistorArray):
                terminals = cell.terminals()
                bottom = [(stub.x0 + stub.x1) / 2 for _, end, _, stub, _ in terminals if end == 0]
                pins.append(self.ring_pin(item, cell.guard_ring, bottom))
                for port, end, _, stub, _ in terminals:
                    if item.net(port) in INPUTS:
                        continue
                    pin, kept = self.stub_pin(item, port, stub, "metal2", end)
                    pins.append(pin)
                    blocks += kept
            elif isinstance(cell, CapacitorArray):
                made, kept, drawn = self.capacitor_pins(item)
                pins += made
                blocks += kept
                drawing += drawn
        # a node that only joins the two halves of a stack is joined by the stack's strap
        pins = [pin for pin in pins if pin.net not in INPUTS and pin.net not in self.joins]
        return pins, blocks, drawing

    @cached_property
    def pads(self) -> dict[str, tuple[int, int]]:
        """Landings of vdd and vref at the top left, two lattice rows inside the ring's centre line."""
        centre = self.ring.inner.grown(RING_WIDTH / 2)
        row = self.grid.row(centre.y1) - 2
        column = self.grid.column(lattice_up(self.ring.inner.x0 + GAP))
        return {"vref": (column, row), "vdd": (column + 3, row)}

    def fixed_pins(self) -> list[Pin]:
        grid = self.grid
        centre = self.ring.inner.grown(RING_WIDTH / 2)
        columns = range(grid.column(centre.x0), grid.column(centre.x1) + 1)
        rows = range(grid.row(centre.y0), grid.row(centre.y1) + 1)
        places = {(column, rows[0]) for column in columns} | {(column, rows[-1]) for column in columns}
        places |= {(columns[0], row) for row in rows} | {(columns[-1], row) for row in rows}
        vss = Pin("vss", "ring", 0, tuple(sorted(places)), (("via1", VIA1), ("via2", VIA2)), reserved=True)
        pads = [Pin(net, f"pad.{net}", 0, (place,), (), reserved=True) for net, place in self.pads.items()]
        return [vss] + pads

    # ---- the inputs ----

    def input_rows(self) -> dict[str, int]:
        """Lattice rows of the tracks that each input lands on: its gate in the pair and its source in M1 or M2."""
        grid = self.grid
        pair, sources = self.instance("xpair"), self.instance("xsources")
        found = {}
        row = pair.cell.row
        for port in ("ga", "gb"):
            found[f"pair.{pair.net(port)}"] = grid.row(round(pair.y + row.top_track(port), 6))

        # the highest row of the sources that holds both M1 and M2
        stack = sources.cell.row
        for index in reversed(range(len(stack.rows))):
            member = stack.rows[index]
            if {"out0", "out1"} <= set(member.bottom_nets):
                _, dy = stack.offset(index)
                for port in ("out0", "out1"):
                    found[f"sources.{sources.net(port)}"] = grid.row(round(sources.y + dy + member.bottom_track(port), 6))
                break
        else:
            raise ValueError("no row of the sources holds both M1 and M2")
        return found

    @cached_property
    def input_wires(self) -> dict[str, Wire]:
        """a from the PNP array's e0 and b from the resistor array's r1a, each along its own row above the
        PNP array to its own column, then down over the pair to M1 or M2, both of the same length."""
        grid = self.grid
        pnp, res = self.instance("xpnp"), self.instance("xres")

        # the emitter lane of Q0 and the stub of R1's free end
        lane = pnp.cell.e0_lane.moved(pnp.x, pnp.y)
        stub = next(stub for port, _, _, stub, _ in res.cell.terminals() if port == "r1a").moved(res.x, res.y)
        low = lattice_up(pnp.outline.y1 + HALF + 0.3)
        high = lattice_down(res.outline.y0 - HALF - 0.3)
        if high - low < PITCH:
            raise ValueError(f"the gap above the PNP array leaves no row for the inputs ({low} to {high} um)")
        level = grid.row(round(low + PITCH, 6))
        start_a = grid.column(nearest((lane.x0 + lane.x1) / 2))
        start_b = grid.column(nearest((stub.x0 + stub.x1) / 2))

        # columns that leave both runs of the same length, a's to the right of b's
        apart = 1 if (start_a + start_b + 1) % 2 == 0 else 2
        column_a = (start_a + start_b + apart) // 2
        column_b = column_a - apart
        if not start_b < column_b < column_a < start_a:
            raise ValueError("the inputs' pins leave no room for their columns between them")

        rows = self.input_rows()
        end = min(rows.values())
        wires = {}
        for net, start, column, step, join in (
                ("a", start_a, column_a, 1, Rect(min(grid.x(start_a) - HALF, lane.x0), lane.y1 - 0.1,
                                                 max(grid.x(start_a) + HALF, lane.x1), grid.y(level) + HALF)),
                ("b", start_b, column_b, -1, Rect(min(grid.x(start_b) - HALF, stub.x0), grid.y(level) - HALF,
                                                  max(grid.x(start_b) + HALF, stub.x1), stub.y0 + 0.1))):
            wire = Wire(net)
            wire.shapes.append(("metal2", join))
            wire.shapes.append(("via2", grid.node_rect(start, level)))
            wire.segments.append((0, (start, level), (column, level)))
            wire.segments.append((1, (column, level), (column, end)))
            wire.shapes.append(("via3", grid.node_rect(column, level)))
            for name, landing in rows.items():
                if not name.endswith(f".{net}"):
                    continue
                wire.segments.append((0, (column, landing), (column + step, landing)))
                wire.shapes.append(("via3", grid.node_rect(column, landing)))
                wire.shapes.append(("via2", grid.node_rect(column + step, landing)))
            wires[net] = wire
        return wires

    def wire_rects(self, wire: Wire) -> list[tuple[int, Rect]]:
        grid = self.grid
        found = []
        for layer, start, end in wire.segments:
            a, b = grid.node_rect(*start), grid.node_rect(*end)
            found.append((layer, Rect(min(a.x0, b.x0), min(a.y0, b.y0), max(a.x1, b.x1), max(a.y1, b.y1))))
        return found

    @cached_property
    def router(self) -> Router:
        router = Router(self.grid)
        pins, blocks, _ = self.parts
        for layer, rect, net, *margin in blocks:
            router.grid.block(layer, rect, net, *margin)
        for wire in self.input_wires.values():
            for layer, rect in self.wire_rects(wire):
                router.grid.block(layer, rect, wire.net)
                router.grid.keep_away(layer, rect, NOISY, NOISY_MARGIN)
        for pin in self.fixed_pins() + pins:
            router.add(pin)
        router.run()
        return router

    # ---- drawing ----

    def port_shapes(self) -> list[tuple[str, str, Rect]]:
        bottom = self.ring.sides()[0]
        ports = [("vss", "metal1", Rect(bottom.x0 + 2, bottom.y0, bottom.x0 + 4, bottom.y1))]
        for net, place in self.pads.items():
            ports.append((net, "metal3", self.grid.node_rect(*place)))
        return ports

    def script(self) -> Script:
        script = Script()
        router = self.router

        script.comment("Place cells")
        for item in self.placed:
            script.lines.append("box 0 0 0 0")
            script.lines.append(f"getcell {item.cell.name} child 0 0 parent {snap(item.x):.3f}um {snap(item.y):.3f}um")
            script.lines.append(f"identify {item.name}")

        script.comment("Block ring")
        script.extend(self.ring.script())

        script.comment("Capacitor landings")
        for layer, rect in self.parts[2]:
            script.paint(layer, rect)

        script.comment("Inputs")
        for wire in self.input_wires.values():
            for layer, rect in self.wire_rects(wire):
                script.paint(("metal3", "metal4")[layer], rect)
            for layer, rect in wire.shapes:
                script.paint(layer, rect)

        script.comment("Routes")
        for layer, rect in router.shapes():
            script.paint(layer, rect)

        script.comment("Label ports")
        for net, layer, rect in self.port_shapes():
            script.port(net, layer, rect, PORTS.index(net) + 1)
        return script

    def spice(self) -> str:
        return block.Bandgap(self.sizes).spice()
